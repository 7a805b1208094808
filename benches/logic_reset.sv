// ---------------------------------------------------------------------------
// logic_reset.sv  sar_cal outputs known from reset onwards
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD_NS = 50.0;
  localparam int  RUN_CYCLES = 120;

  // Every input starts unknown; reset is asserted before the clock runs, and
  // en and cmp stay unknown until reset is released.
  logic       clk;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic       cmp_clk;
  logic [4:0] code;
  logic       done;

  sar_cal dut (.*);

  logic [6:0] outputs;
  logic [6:0] unknown = 7'b0;
  assign outputs = {done, cmp_clk, code};

  // outputs sampled after every clock edge from the reset onwards
  task automatic sample();
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        if (!unknown[bit_index]) $display("unknown output bit %0d at %0t", bit_index, $time);
        unknown[bit_index] = 1'b1;
      end
    end
  endtask

  task automatic tick();
    #(PERIOD_NS / 2.0 - 1.0) clk = 1'b1;
    #1 sample();
    #(PERIOD_NS / 2.0 - 1.0) clk = 1'b0;
    #1 sample();
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #5 rst_n = 1'b0;
    #5 sample();

    // clock starts under reset
    clk = 1'b0;
    repeat (4) tick();

    // release with known inputs, the comparator toggling every cycle
    en  = 1'b1;
    cmp = 1'b0;
    #10 rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      cmp = ~cmp;
      tick();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
