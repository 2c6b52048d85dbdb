* CONTROLLER AND ITS CLOCK
* The clock is a triangle that crosses the bridge's threshold at 20 ns, 40 ns
* and so on. A pulse with 100 ps edges put four breakpoints in every period,
* after each of which ngspice cuts the step to a tenth, and that took a quarter
* of the calibrate bench's time. Only the bridge sees the clock.
vclock clock_drive 0 pulse(0 {vddd} 15n 10n 10n 0 20n)
rclock clock_drive clk 50

.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bias_cal.vvp"] delay=100p
abridge_in [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic
acontroller [clk_d rst_n_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d done_d] controller
abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d done_d]
+ [code5 code4 code3 code2 code1 code0 done] to_analog
