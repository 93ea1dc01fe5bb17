// gc_dcm_read: one duty read of the monitor (D4). SAMPLE tracks the clock's average for DCM_SAMPLE
// cycles and then holds it; a 7-bit SAR runs once in each comparator input order (SWAP 0, then 1).
// The comparator decides at CMPCK's rise and its latch holds CMP; CMP reaches here through the top's
// two-flop synchroniser, so a decision is read three cycles after CMPCK. CMP is high when the average
// is above the ladder tap in both orders: gc_dcm_cmp exchanges its inputs in front of the preamp and
// its output mux takes the other latch rail, so only the offset changes sign with SWAP. cA = D + off
// and cB = D - off; the read is cA + cB (half codes). An end code (0 or 127) in either order makes
// the read invalid.
module gc_dcm_read
  import gc_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,      // abandon a read (sequencer left the state that asked)
  input  logic                start,
  input  logic                cmp,        // synchronised CMP
  output logic                sample,
  output logic [DCM_BITS-1:0] d,
  output logic                swap,
  output logic                cmpck,
  output logic                done,       // one cycle
  output logic [DCM_BITS:0]   sum,        // cA + cB
  output logic                valid
);
  localparam int READ_AT = DCM_LADDER + 4;   // ladder settle, CMPCK high, low, two sync flops
  localparam int TBITS = $clog2(DCM_SAMPLE + READ_AT + 1);
  localparam logic [DCM_BITS-1:0] TOP = '1;

  typedef enum logic [1:0] {R_IDLE, R_SAMPLE, R_BIT} rstate_t;
  rstate_t              rst;
  logic [TBITS-1:0]     t;
  logic [$clog2(DCM_BITS)-1:0] bitn;
  logic [DCM_BITS-1:0]  code, code_a;
  logic                 above;

  assign above = cmp;                        // the average above the tap, in either order

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst    <= R_IDLE;
      t      <= '0;
      bitn   <= '0;
      code   <= '0;
      code_a <= '0;
      sample <= 1'b0;
      d      <= '0;
      swap   <= 1'b0;
      cmpck  <= 1'b0;
      done   <= 1'b0;
      sum    <= '0;
      valid  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (clear) begin
        rst    <= R_IDLE;
        sample <= 1'b0;
        cmpck  <= 1'b0;
        swap   <= 1'b0;
      end else begin
        case (rst)
          R_IDLE: if (start) begin
            rst    <= R_SAMPLE;
            sample <= 1'b1;
            swap   <= 1'b0;
            t      <= '0;
          end
          R_SAMPLE: begin
            if (t == TBITS'(DCM_SAMPLE - 1)) begin
              sample <= 1'b0;                          // hold the average
              rst    <= R_BIT;
              bitn   <= ($clog2(DCM_BITS))'(DCM_BITS - 1);
              code   <= '0;
              d      <= TOP ^ (TOP >> 1);              // first trial: MSB only
              t      <= '0;
            end else begin
              t <= t + 1'b1;
            end
          end
          R_BIT: begin
            t <= t + 1'b1;
            if (t == TBITS'(DCM_LADDER - 1)) cmpck <= 1'b1;
            if (t == TBITS'(DCM_LADDER))     cmpck <= 1'b0;
            if (t == TBITS'(READ_AT - 1)) begin
              t <= '0;
              if (above) code <= d;                    // keep the trial bit
              if (bitn != '0) begin
                bitn <= bitn - 1'b1;
                d    <= (above ? d : code) | (DCM_BITS'(1) << (bitn - 1'b1));
              end else begin
                // one order finished: its code is d if kept, else code
                if (!swap) begin
                  code_a <= above ? d : code;
                  swap   <= 1'b1;
                  bitn   <= ($clog2(DCM_BITS))'(DCM_BITS - 1);
                  code   <= '0;
                  d      <= TOP ^ (TOP >> 1);
                end else begin
                  sum   <= {1'b0, code_a} + {1'b0, (above ? d : code)};
                  valid <= (code_a != '0) && (code_a != TOP) &&
                           ((above ? d : code) != '0) && ((above ? d : code) != TOP);
                  swap  <= 1'b0;
                  done  <= 1'b1;
                  rst   <= R_IDLE;
                end
              end
            end
          end
          default: rst <= R_IDLE;
        endcase
      end
    end
  end
endmodule
