// Icarus top level of bias_cal for the ngspice d_cosim model.

// The finest precision of the image is its co-simulation tick, so it is 100 ps
// here and in bias_cal. ngspice steps back a few ps when it rejects an analog
// step after a clock event, and its Icarus shim stops the run at any step back
// longer than one tick.
`timescale 1ns / 100ps

module bias_cal_cosim (
  input  wire [2:0] pins_in,   // clk, rst_n, cmp
  output wire [6:0] pins_out   // code[5:0], done
);

  // d_cosim maps the first node of each vector to its MSB, so a deck lists
  // [clk rst_n cmp] and [code5 code4 code3 code2 code1 code0 done]. One vector
  // each way keeps that order fixed whatever the simulator does to ports.
  bias_cal calibration (
    .clk   (pins_in[2]),
    .rst_n (pins_in[1]),
    .cmp   (pins_in[0]),
    .code  (pins_out[6:1]),
    .done  (pins_out[0])
  );

endmodule
