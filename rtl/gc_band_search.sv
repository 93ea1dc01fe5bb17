// gc_band_search: chooses the ring's band with FORCE on and INJ_EN low (the sequencer holds them).
// Binary search, MSB first, for the slowest band b whose DIV count over W REF cycles is still >= W
// (band 0 is the fastest): 4 counts. The band above it (b + 1) was always one of the probes that
// failed, so both bracketing counts are known; the nearer of the two to W is kept (D6). With no band
// fast enough the answer is band 0, with every band fast enough band 15.
// TRY selects the band of this calibration try: 0 the nearer, 1 the other bracketing band, 2 the
// band beyond the nearer one (away from the other). PRESET skips the counts: nearer = PRESET_BAND,
// other = the next slower band (the next faster at 15).
module gc_band_search
  import gc_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,       // abandon a search (sequencer left BAND_SEARCH)
  input  logic                start,
  input  logic [1:0]          try_n,
  input  logic                preset,
  input  logic [3:0]          preset_band,
  // counter (gc_freq_count)
  output logic                cnt_start,
  input  logic                cnt_done,
  input  logic [CNT_BITS-1:0] cnt_value,
  output logic [3:0]          band,
  output logic                done         // one cycle; BAND holds the choice
);
  localparam logic [CNT_BITS-1:0] TARGET = CNT_BITS'(W);
  localparam int SBITS = $clog2(BAND_SETTLE + 1);
  localparam logic [3:0] LAST = 4'(BANDS - 1);   // the slowest band

  typedef enum logic [1:0] {B_IDLE, B_SETTLE, B_COUNT, B_CHOOSE} bstate_t;
  bstate_t             bst;
  logic [SBITS-1:0]    t;
  logic [1:0]          k;             // bit under test (3..0)
  logic [3:0]          b;             // accepted bits
  logic                have_s, have_f;
  logic [CNT_BITS-1:0] cnt_s, cnt_f;  // counts of the last passing and the last failing probe
  logic [3:0]          nearer, other, beyond;

  // choice from the bracketing pair
  always_comb begin
    if (preset) begin
      nearer = preset_band;
      other  = (preset_band == LAST) ? LAST - 4'd1 : preset_band + 4'd1;
    end else if (!have_s) begin
      nearer = 4'd0;
      other  = 4'd1;
    end else if (!have_f) begin
      nearer = LAST;
      other  = LAST - 4'd1;
    end else if ((cnt_s - TARGET) <= (TARGET - cnt_f)) begin
      nearer = b;
      other  = b + 4'd1;
    end else begin
      nearer = b + 4'd1;
      other  = b;
    end
    if (nearer < other) beyond = (nearer == 4'd0) ? other + 4'd1 : nearer - 4'd1;
    else                beyond = (nearer == LAST) ? other - 4'd1 : nearer + 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bst       <= B_IDLE;
      t         <= '0;
      k         <= '0;
      b         <= '0;
      have_s    <= 1'b0;
      have_f    <= 1'b0;
      cnt_s     <= '0;
      cnt_f     <= '0;
      band      <= 4'd8;
      cnt_start <= 1'b0;
      done      <= 1'b0;
    end else begin
      cnt_start <= 1'b0;
      done      <= 1'b0;
      if (clear) bst <= B_IDLE;
      else case (bst)
        B_IDLE: if (start) begin
          b      <= '0;
          have_s <= 1'b0;
          have_f <= 1'b0;
          k      <= 2'd3;
          if (preset) begin
            bst <= B_CHOOSE;
          end else begin
            band <= 4'd8;                 // first probe: MSB
            t    <= '0;
            bst  <= B_SETTLE;
          end
        end
        B_SETTLE: begin
          if (t == SBITS'(BAND_SETTLE - 1)) begin
            cnt_start <= 1'b1;
            bst       <= B_COUNT;
          end else begin
            t <= t + 1'b1;
          end
        end
        B_COUNT: if (cnt_done) begin
          if (cnt_value >= TARGET) begin
            b      <= band;               // fast enough: keep this bit
            have_s <= 1'b1;
            cnt_s  <= cnt_value;
          end else begin
            have_f <= 1'b1;
            cnt_f  <= cnt_value;
          end
          if (k == 2'd0) begin
            bst <= B_CHOOSE;
          end else begin
            band <= ((cnt_value >= TARGET) ? band : b) | (4'd1 << (k - 2'd1));
            k    <= k - 2'd1;
            t    <= '0;
            bst  <= B_SETTLE;
          end
        end
        B_CHOOSE: begin
          case (try_n)
            2'd0:    band <= nearer;
            2'd1:    band <= other;
            default: band <= beyond;
          endcase
          done <= 1'b1;
          bst  <= B_IDLE;
        end
        default: bst <= B_IDLE;
      endcase
    end
  end
endmodule
