vcode5 code5_drive 0 {vddd*(int(code/32)-2*int(code/64))}
vcode4 code4_drive 0 {vddd*(int(code/16)-2*int(code/32))}
vcode3 code3_drive 0 {vddd*(int(code/8)-2*int(code/16))}
vcode2 code2_drive 0 {vddd*(int(code/4)-2*int(code/8))}
vcode1 code1_drive 0 {vddd*(int(code/2)-2*int(code/4))}
vcode0 code0_drive 0 {vddd*(code-2*int(code/2))}
rcode5 code5_drive code5 50
rcode4 code4_drive code4 50
rcode3 code3_drive code3 50
rcode2 code2_drive code2 50
rcode1 code1_drive code1 50
rcode0 code0_drive code0 50

* DONE PIN
* Low while a search runs, high to hold the code with the replica and comparator off
.param done=0
vdone done_drive 0 {vddd*done}
rdone done_drive done 50
