// Self-checking testbench of bias_cal around a behavioural model of the calibration loop.

`timescale 1ns / 1ps

module bias_cal_tb;

  localparam real Period      = 20.0;
  localparam logic [5:0] ResetCode = 6'd32;
  localparam int  DoneCycles  = 27;
  localparam int  SteadyCycles = 16;
  localparam real Base        = 14.0;    // mA at code 0
  localparam real Lsb         = 0.17;    // mA a code
  localparam real Marginal    = 0.1;     // overdrive in LSB that resolves late
  localparam real Far         = 1.0e6;   // mA, pins cmp whatever the code
  localparam int  Seed        = 1597;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [5:0] code;
  logic       done;

  real    threshold = 0.0;   // target plus offset, mA
  int     threshold_epoch = 0;
  real    settle = 26.0;     // ns, comparator response at its slowest corner
  logic   comparator;
  logic   cmp_unknown = 1'b0;
  logic   resting = 1'b0;    // comparator off in hold, cmp low
  int     generation = 0;
  integer seed = Seed;
  int     taken_settled = 0;
  int     taken_other = 0;
  int     failures = 0;

  always #(Period / 2) clk = ~clk;

  assign cmp = cmp_unknown ? 1'bx : (resting ? 1'b0 : comparator);

  bias_cal dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .code  (code),
    .done  (done)
  );

  // DAC, REPLICA AND COMPARATOR
  function automatic real current(int value);
    return Base + value * Lsb;
  endfunction

  function automatic int expected_code(real level);
    int best = 0;
    for (int value = 0; value < 64; value++)
      if (current(value) <= level) best = value;
    return best;
  endfunction

  // Near equality the comparator resolves late, so its crossing is placed on
  // the third edge after the code step, the one whose sample the search uses.
  // The seeded choice puts the crossing 1 ps before that edge, so the first
  // flop takes the settled value, or 1 ps after, so it takes the other one.
  task automatic respond(int mine, logic [5:0] value);
    logic settled;
    real  overdrive;

    settled = current(value) > threshold;
    overdrive = (current(value) - threshold) / Lsb;

    if ($isunknown(value)) begin
      comparator = 1'bx;
    end else if (overdrive > Marginal || overdrive < -Marginal) begin
      #(settle);
      if (mine == generation) comparator = settled;
    end else begin
      repeat (2) @(posedge clk);
      #1;
      if (mine == generation) comparator = !settled;
      #(Period - 1.001);
      if (mine == generation) begin
        if ($random(seed) & 1) begin
          comparator = settled;
          taken_settled++;
        end else begin
          taken_other++;
        end
      end
      #0.002;
      if (mine == generation) comparator = settled;
    end
  endtask

  always @(code or threshold_epoch) begin
    generation++;
    fork
      respond(generation, code);
    join_none
  end

  task automatic set_threshold(real level);
    threshold = level;
    threshold_epoch++;
  endtask

  // CHECKS
  task automatic fail(string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check_reset(string label);
    if (code !== ResetCode || done !== 1'b0)
      fail($sformatf("%s: code %b done %b in reset", label, code, done));
  endtask

  // Reset normally moves 3 ns after a falling edge, clear of the rising edges
  // and of the comparator's own events.
  task automatic assert_reset(string label);
    rst_n = 1'b0;
    #1 check_reset(label);
  endtask

  task automatic hold_reset(string label, int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1 check_reset(label);
    end
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    cmp_unknown = 1'b0;
  endtask

  // Done must rise on the 27th rising edge after release, and code and done
  // must then hold while the target swings far to either side.
  task automatic follow(string label, int low, int high, output int final_code);
    for (int edge_count = 1; edge_count <= DoneCycles; edge_count++) begin
      @(posedge clk);
      #1;
      if (edge_count < DoneCycles && done !== 1'b0)
        fail($sformatf("%s: done %b after %0d cycles", label, done, edge_count));
      if (edge_count == DoneCycles && done !== 1'b1)
        fail($sformatf("%s: done %b after %0d cycles", label, done, edge_count));
    end

    final_code = code;
    if ($isunknown(code) || code < low || code > high)
      fail($sformatf("%s: code %0d, expected %0d to %0d", label, code, low, high));

    for (int cycle = 0; cycle < SteadyCycles; cycle++) begin
      if (cycle % 4 == 0) set_threshold((cycle % 8 == 0) ? -Far : Far);
      @(posedge clk);
      #1;
      if (code !== final_code[5:0] || done !== 1'b1)
        fail($sformatf("%s: code %b done %b, %0d cycles after done", label, code, done, cycle + 1));
    end
  endtask

  task automatic calibrate(string label, real level, int low, int high, int hold);
    int final_code;
    @(negedge clk);
    #3 assert_reset(label);
    set_threshold(level);
    hold_reset(label, hold);
    @(negedge clk);
    #3 release_reset();
    follow(label, low, high, final_code);
  endtask

  task automatic calibrate_exact(string label, real level);
    int expected = expected_code(level);
    calibrate(label, level, expected, expected, 3);
  endtask

  // SEQUENCES
  initial begin
    int   final_code;
    real  level;
    real  offset;

    #1 assert_reset("power-up");
    hold_reset("power-up", 3);

    // every target, comparator offset both ways
    for (int pass = 0; pass < 2; pass++) begin
      offset = (pass == 0) ? 0.3 * Lsb : -0.3 * Lsb;
      for (int k = 0; k < 64; k++) begin
        level = current(k) + 0.5 * Lsb + offset;
        if (expected_code(level) != k)
          fail($sformatf("bench: target %0d maps to code %0d", k, expected_code(level)));
        calibrate_exact($sformatf("target %0d, offset %0.1f LSB", k, offset / Lsb), level);
      end
    end

    // beyond both ends
    calibrate("below code 0 by 3 LSB", current(0) - 3.0 * Lsb, 0, 0, 3);
    calibrate("below code 0, cmp stuck at 1", -Far, 0, 0, 3);
    calibrate("above code 63 by 3 LSB", current(63) + 3.0 * Lsb, 63, 63, 3);
    calibrate("above code 63, cmp stuck at 0", Far, 63, 63, 3);

    // cmp crossing at the sampling edge
    for (int pass = 0; pass < 2; pass++)
      for (int k = 0; k < 64; k++)
        calibrate($sformatf("target on code %0d, pass %0d", k, pass), current(k),
                  (k > 0) ? k - 1 : 0, k, 3);
    if (taken_settled == 0 || taken_other == 0)
      fail($sformatf("sampling edge choices: %0d settled, %0d other", taken_settled, taken_other));

    // reset at every cycle of a search and after done, cmp unknown in reset
    for (int cut = 1; cut <= DoneCycles + 3; cut++) begin
      @(negedge clk);
      #3 assert_reset("restart");
      set_threshold(current(50) + 0.5 * Lsb);
      hold_reset("restart", 2);
      @(negedge clk);
      #3 release_reset();
      repeat (cut) @(posedge clk);

      @(negedge clk);
      #3 assert_reset($sformatf("reset after %0d cycles", cut));
      cmp_unknown = cut % 2;
      level = current(13) + 0.5 * Lsb;
      set_threshold(level);
      hold_reset($sformatf("reset after %0d cycles", cut), 2);
      @(negedge clk);
      #3 release_reset();
      follow($sformatf("search after a reset at cycle %0d", cut), 13, 13, final_code);
    end

    // short reset pulses within one cycle
    for (int cut = 4; cut <= DoneCycles + 2; cut += 5) begin
      @(negedge clk);
      #3 assert_reset("restart");
      set_threshold(current(40) + 0.5 * Lsb);
      hold_reset("restart", 2);
      @(negedge clk);
      #3 release_reset();
      repeat (cut) @(posedge clk);

      #4 assert_reset($sformatf("2 ns pulse at cycle %0d", cut));
      level = current(21) + 0.5 * Lsb;
      set_threshold(level);
      #1 release_reset();
      follow($sformatf("search after a 2 ns pulse at cycle %0d", cut), 21, 21, final_code);
    end

    // long reset, cmp unknown throughout
    @(negedge clk);
    #3 assert_reset("long reset");
    cmp_unknown = 1'b1;
    set_threshold(current(45) + 0.5 * Lsb);
    hold_reset("long reset", 500);
    @(negedge clk);
    #3 release_reset();
    follow("search after a long reset", 45, 45, final_code);

    // release 1 ps either side of a rising edge
    @(negedge clk);
    #3 assert_reset("release before an edge");
    set_threshold(current(9) + 0.5 * Lsb);
    hold_reset("release before an edge", 2);
    @(posedge clk);
    #(Period - 0.001) release_reset();
    follow("release 1 ps before an edge", 9, 9, final_code);

    @(negedge clk);
    #3 assert_reset("release after an edge");
    set_threshold(current(58) + 0.5 * Lsb);
    hold_reset("release after an edge", 2);
    @(posedge clk);
    #0.001 release_reset();
    follow("release 1 ps after an edge", 58, 58, final_code);

    // slow comparator, still inside three cycles
    settle = 55.0;
    for (int k = 0; k < 64; k++)
      calibrate_exact($sformatf("target %0d, 55 ns comparator", k), current(k) + 0.5 * Lsb);
    settle = 26.0;

    // recalibration from hold, rst_n low for 1 us
    for (int k = 3; k < 64; k += 12) begin
      int first_code;
      level = current(k) + 0.5 * Lsb;
      @(negedge clk);
      #3 assert_reset("before recalibration");
      set_threshold(level);
      hold_reset("before recalibration", 3);
      @(negedge clk);
      #3 release_reset();
      follow($sformatf("first search, target %0d", k), k, k, first_code);
      resting = 1'b1;
      repeat (20) @(posedge clk);

      @(negedge clk);
      #3 assert_reset($sformatf("recalibration, target %0d", k));
      resting = 1'b0;
      set_threshold(level);
      hold_reset($sformatf("recalibration, target %0d", k), 50);
      @(negedge clk);
      #3 release_reset();
      follow($sformatf("recalibration, target %0d", k), (first_code > 0) ? first_code - 1 : 0,
             (first_code < 63) ? first_code + 1 : 63, final_code);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
