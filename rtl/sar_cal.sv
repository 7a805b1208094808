// ---------------------------------------------------------------------------
// sar_cal.sv  quiescent-current calibration search
// ---------------------------------------------------------------------------

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       cmp_clk,
    output logic [4:0] code,
    output logic       done
);

  localparam logic [4:0] MID_SCALE    = 5'b10000;
  localparam logic [2:0] SETTLE_LAST  = 3'd7;
  localparam logic [2:0] STROBE_PHASE = 3'd4;
  localparam logic [2:0] DECIDE_PHASE = 3'd5;

  typedef enum logic [1:0] {
    SETTLE = 2'd0,
    SEARCH = 2'd1,
    FINISH = 2'd2
  } state_t;

  // Cycle count, edge 1 being the first clk rise after rst_n rises (or after
  // en rises for a restart):
  //   edges  1-2   synchronisers
  //   edges  3-10  settle at mid-scale, count 1..7 then the move to SEARCH
  //   edges 11-40  five decisions of six cycles, strobe after the fifth
  //                edge, cmp read on the sixth (edges 16, 22, 28, 34, 40)
  //   edge  41     done
  // done trails the last decision by one cycle, so that code is stable for a
  // full period before done rises.

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic       core_rst_n;
  logic       enabled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  // Reset by rst_n rather than core_rst_n so that both chains release on
  // the same edge and the search starts two cycles after reset release.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_sync <= 2'b00;
    else        enable_sync <= {enable_sync[0], en};
  end

  assign core_rst_n = reset_sync[1];
  assign enabled    = enable_sync[1];

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  state_t     state;
  logic [2:0] count;
  logic [4:0] trial;

  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      state   <= SETTLE;
      count   <= 3'd0;
      trial   <= MID_SCALE;
      code    <= MID_SCALE;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else if (!enabled && !done) begin
      // restart from the settle wait
      state   <= SETTLE;
      count   <= 3'd0;
      trial   <= MID_SCALE;
      code    <= MID_SCALE;
      cmp_clk <= 1'b0;
    end else begin
      cmp_clk <= 1'b0;

      case (state)
        SETTLE: begin
          count <= count + 3'd1;
          if (count == SETTLE_LAST) begin
            state <= SEARCH;
            count <= 3'd0;
          end
        end

        SEARCH: begin
          count   <= count + 3'd1;
          cmp_clk <= (count == STROBE_PHASE);
          if (count == DECIDE_PHASE) begin
            // cmp high means the replica current is too high
            code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
            trial <= trial >> 1;
            count <= 3'd0;
            if (trial[0]) state <= FINISH;
          end
        end

        FINISH: done <= 1'b1;

        default: state <= SETTLE;
      endcase
    end
  end

endmodule
