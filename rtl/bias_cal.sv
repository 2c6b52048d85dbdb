// Successive-approximation search for the bias DAC code at power-up.

// 100 ps precision, the co-simulation image's tick (bias_cal_cosim.sv)
`timescale 1ns / 100ps

module bias_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       done
);

  localparam logic [5:0] MidCode = 6'b100000;

  logic [1:0] reset_pipe;
  logic       core_rst_n;
  logic       cmp_meta;
  logic [1:0] phase;
  logic [5:0] trial;       // one-hot bit under test

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign core_rst_n = reset_pipe[1];

  // COMPARATOR FIRST STAGE
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) cmp_meta <= 1'b0;
    else             cmp_meta <= cmp;
  end

  // SEARCH
  // The code register is the second synchroniser stage for cmp. Sampling
  // cmp_meta straight into it gives the DAC and comparator three cycles to
  // settle within four cycles a bit, and cmp_meta still has a full cycle to
  // resolve.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      phase <= 2'd0;
      trial <= MidCode;
      code  <= MidCode;
      done  <= 1'b0;
    end else begin
      if (trial != 6'd0) phase <= phase + 2'd1;

      if (phase == 2'd3) begin
        code  <= (cmp_meta ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;
      end

      done <= (trial == 6'd0);
    end
  end

endmodule
