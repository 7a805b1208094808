// ---------------------------------------------------------------------------
// logic_bench.sv  self-checking sar_cal bench around the analog loop
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

  // ---------------------------------------------------------------------------
  // Loop parameters
  // ---------------------------------------------------------------------------

  localparam real PERIOD_NS  = 50.0;
  localparam real CODE0      = 0.527;   // replica current at code 0, per code-15 current
  localparam real CODE31     = 1.505;
  localparam real LSB        = (CODE31 - CODE0) / 31.0;
  localparam real TAU_NS     = 30.0;    // replica settling after a code step
  localparam real DECIDE_NS  = 3.0;     // strobe to comparator answer
  localparam real RELEASE_NS = 2.0;     // strobe fall to comparator reset
  localparam int  DONE_CYCLE = 41;
  localparam int  CYCLE_LIMIT = 64;
  localparam logic [4:0] MID_SCALE = 5'd16;

  // ---------------------------------------------------------------------------
  // Design under test
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b1;
  logic       cmp;
  logic       cmp_clk;
  logic [4:0] code;
  logic       done;

  sar_cal dut (.*);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Analog loop model
  // ---------------------------------------------------------------------------

  // The replica current moves towards the DAC's value for the present code
  // with one time constant. The comparator answers a strobe after its
  // decision time and goes unknown again soon after the strobe falls, so a
  // read at any other edge than the decision edge leaves an unknown bit.

  real reference = 1.0;
  real offset = 0.0;
  real current = CODE0 + 16.0 * LSB;
  real target_current = CODE0 + 16.0 * LSB;
  realtime moved_at = 0.0;
  bit  noisy_comparator = 1'b0;

  function automatic real dac_current(input logic [4:0] value);
    return CODE0 + LSB * value;
  endfunction

  function automatic real replica_now();
    return target_current + (current - target_current) * $exp(-($realtime - moved_at) / TAU_NS);
  endfunction

  always @(code) begin
    current = replica_now();
    target_current = (^code === 1'bx) ? current : dac_current(code);
    moved_at = $realtime;
  end

  always @(posedge cmp_clk) begin : strobe
    real sampled;
    sampled = replica_now();
    #(DECIDE_NS) cmp = (sampled > reference + offset);
  end

  always @(negedge cmp_clk) begin
    #(RELEASE_NS) if (!cmp_clk && !noisy_comparator) cmp = 1'bx;
  end

  initial cmp = 1'bx;

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s (code %b, done %b, cmp_clk %b)", $time, what, code, done,
               cmp_clk);
    end
  endtask

  // ideal result: the highest code whose replica current does not pass the
  // comparator's threshold, or 0 when every code passes it
  function automatic logic [4:0] ideal_code(input real threshold);
    logic [4:0] best;
    best = 5'd0;
    for (int value = 0; value < 32; value++) begin
      if (dac_current(value[4:0]) <= threshold) best = value[4:0];
    end
    return best;
  endfunction

  task automatic settle_model(input logic [4:0] value);
    current = dac_current(value);
    target_current = current;
    moved_at = $realtime;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // rising edges from now until done, or limit + 1 when done never rises
  task automatic edges_to_done(output int count, input int limit);
    count = 0;
    while (count <= limit) begin
      @(posedge clk);
      #1;
      count++;
      if (done === 1'b1) return;
    end
  endtask

  task automatic release_reset();
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic apply_reset();
    #7 rst_n = 1'b0;
    #3;
    check(code === MID_SCALE && done === 1'b0 && cmp_clk === 1'b0, "reset values");
  endtask

  // one whole search from reset release, checked against the ideal code
  task automatic search(input real threshold, input string name);
    int count;
    logic [4:0] expected;
    expected = ideal_code(threshold);
    release_reset();
    edges_to_done(count, CYCLE_LIMIT);
    check(count == DONE_CYCLE, $sformatf("%s: done after %0d edges", name, count));
    check(code === expected, $sformatf("%s: code %b, ideal %b", name, code, expected));
  endtask

  // ---------------------------------------------------------------------------
  // Tests
  // ---------------------------------------------------------------------------

  initial begin
    int count;
    logic [4:0] held;

    $timeformat(-9, 1, " ns", 0);
    #3;

    // every target code, with the comparator offset on either side
    for (int target = -1; target < 32; target++) begin
      for (int side = 0; side < 2; side++) begin
        real threshold;
        offset = (side == 0 ? -0.3 : 0.3) * LSB;
        reference = CODE0 + (target + 0.5) * LSB;
        threshold = reference + offset;
        apply_reset();
        settle_model(MID_SCALE);
        search(threshold, $sformatf("target %0d, offset %0.1f LSB", target, offset / LSB));
      end
    end

    // frozen after done, whatever the comparator does
    offset = 0.0;
    reference = CODE0 + 9.5 * LSB;
    apply_reset();
    settle_model(MID_SCALE);
    search(reference, "freeze run");
    held = code;
    noisy_comparator = 1'b1;
    for (int cycle = 0; cycle < 60; cycle++) begin
      cmp = $urandom_range(1, 0);
      @(posedge clk);
      #1;
      check(code === held && done === 1'b1 && cmp_clk === 1'b0, "frozen after done");
    end
    noisy_comparator = 1'b0;

    // en falling after done keeps the code
    en = 1'b0;
    cycles(10);
    en = 1'b1;
    for (int cycle = 0; cycle < 60; cycle++) begin
      cycles(1);
      check(code === held && done === 1'b1 && cmp_clk === 1'b0, "no restart by en after done");
    end

    // en falling before done restarts the search, at every cycle of it
    // (en falling after edge 39 is seen only after done at edge 41)
    for (int stop = 1; stop < DONE_CYCLE - 2; stop++) begin
      reference = CODE0 + (stop % 32 + 0.5) * LSB;
      apply_reset();
      settle_model(MID_SCALE);
      release_reset();
      cycles(stop);
      en = 1'b0;
      cycles(3);
      check(done === 1'b0 && cmp_clk === 1'b0, $sformatf("en low at cycle %0d: stopped", stop));
      @(negedge clk);
      en = 1'b1;
      edges_to_done(count, CYCLE_LIMIT);
      check(count == DONE_CYCLE, $sformatf("restart at cycle %0d: done after %0d edges", stop,
                                           count));
      check(code === ideal_code(reference), $sformatf("restart at cycle %0d: code %b", stop, code));
    end

    // en low through reset release, raised later
    apply_reset();
    reference = CODE0 + 22.5 * LSB;
    en = 1'b0;
    settle_model(MID_SCALE);
    release_reset();
    cycles(20);
    check(done === 1'b0 && code === MID_SCALE, "held while en is low");
    @(negedge clk);
    en = 1'b1;
    edges_to_done(count, CYCLE_LIMIT);
    check(count == DONE_CYCLE && code === 5'd22, "search after a late en");

    // reset asserted in every cycle of a search and after done
    for (int stop = 0; stop < DONE_CYCLE + 5; stop++) begin
      reference = CODE0 + ((3 * stop) % 32 + 0.5) * LSB;
      apply_reset();
      settle_model(MID_SCALE);
      release_reset();
      cycles(stop);
      apply_reset();
      search(reference, $sformatf("search after a reset at cycle %0d", stop));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // a hung bench must not pass
  initial begin
    #(20.0e6);
    $display("error: the bench did not finish");
    $fatal(1);
  end

endmodule
