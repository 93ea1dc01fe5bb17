// gc_lock_det: INWIN runs (D7). ALIGNED after LOCK_COUNT INWIN cycles in a row; LOL (one cycle) after
// LOL_MISSES misses in a row, counted only while ARM (LOCKED, TRIM, READY). CLEAR (the edge of every
// state change) empties both counters, so no run carries over from one state to the next.
module gc_lock_det
  import gc_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic clear,     // the sequencer's state changes at this edge
  input  logic inwin,     // INWIN, already synchronised to REF
  input  logic arm,       // LOL armed
  output logic aligned,
  output logic lol
);
  localparam int RUN_BITS  = $clog2(LOCK_COUNT + 1);
  localparam int MISS_BITS = $clog2(LOL_MISSES + 1);
  logic [RUN_BITS-1:0]  run;
  logic [MISS_BITS-1:0] miss;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run  <= '0;
      miss <= '0;
      lol  <= 1'b0;
    end else begin
      lol <= 1'b0;
      if (clear) begin
        run  <= '0;
        miss <= '0;
      end else if (inwin) begin
        if (run != RUN_BITS'(LOCK_COUNT)) run <= run + 1'b1;
        miss <= '0;
      end else begin
        run <= '0;
        if (arm) begin
          if (miss == MISS_BITS'(LOL_MISSES - 1)) begin
            lol  <= 1'b1;
            miss <= '0;
          end else begin
            miss <= miss + 1'b1;
          end
        end
      end
    end
  end

  assign aligned = (run == RUN_BITS'(LOCK_COUNT));
endmodule
