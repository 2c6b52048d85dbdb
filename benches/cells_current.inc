* Cells' current, summed at their common-base collectors
let cell1 = @q.xdut.xcore.xcb1_1.qnpn13g2[ic] + @q.xdut.xcore.xcb1_2.qnpn13g2[ic] + @q.xdut.xcore.xcb1_3.qnpn13g2[ic] + @q.xdut.xcore.xcb1_4.qnpn13g2[ic] + @q.xdut.xcore.xcb1_5.qnpn13g2[ic] + @q.xdut.xcore.xcb1_6.qnpn13g2[ic] + @q.xdut.xcore.xcb1_7.qnpn13g2[ic] + @q.xdut.xcore.xcb1_8.qnpn13g2[ic] + @q.xdut.xcore.xcb1_9.qnpn13g2[ic] + @q.xdut.xcore.xcb1_10.qnpn13g2[ic] + @q.xdut.xcore.xcb1_11.qnpn13g2[ic] + @q.xdut.xcore.xcb1_12.qnpn13g2[ic]
let cell2 = @q.xdut.xcore.xcb2_1.qnpn13g2[ic] + @q.xdut.xcore.xcb2_2.qnpn13g2[ic] + @q.xdut.xcore.xcb2_3.qnpn13g2[ic]
let cell3 = @q.xdut.xcore.xcb3_1.qnpn13g2[ic] + @q.xdut.xcore.xcb3_2.qnpn13g2[ic]
let cell4 = @q.xdut.xcore.xcb4_1.qnpn13g2[ic]
let cells = cell1 + cell2 + cell3 + cell4
