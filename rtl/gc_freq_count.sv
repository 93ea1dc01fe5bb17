// gc_freq_count: counts DIV rising edges over a window of LEN REF cycles. The window is made in the
// REF domain and crosses to the DIV domain by a two-flop synchroniser; the DIV-domain count returns by
// a toggle handshake (the count is held still until the next window, the toggle crosses by two flops).
// A DIV that does not run (no toggle within DEAD_WAIT REF cycles after the window) reads as count 0.
module gc_freq_count
  import gc_pkg::*;
(
  input  logic                clk,        // REF
  input  logic                rst_n,      // REF-domain reset, asynchronous assert
  input  logic                abort,      // drop a window or a wait in progress (no DONE for it)
  input  logic                start,      // one REF cycle: open a window
  input  logic [CNT_BITS-1:0] len,        // window length in REF cycles (>= 1)
  input  logic                div,        // DIV = ring / 8, the counted clock
  output logic                busy,
  output logic                done,       // one REF cycle: count is new
  output logic [CNT_BITS-1:0] count
);
  // Longest wait for the handshake after the window closes: 2 flops each way plus a DIV period far
  // below fref / 8; a DIV slower than that counts as dead.
  localparam int DEAD_WAIT = 32;

  // ---- REF domain ----
  typedef enum logic [1:0] {C_IDLE, C_WIN, C_WAIT} cstate_t;
  cstate_t               cst;
  logic [CNT_BITS-1:0]   left;
  logic                  win_ref;
  logic                  tgl_s1, tgl_s2, tgl_seen;
  // DIV domain
  logic                  div_rst_s1, div_rst_n;   // reset released in step with DIV
  logic                  win_s1, win_s2, win_d;
  logic                  tgl_div;
  logic [CNT_BITS-1:0]   cnt;
  logic [CNT_BITS-1:0]   result_div;   // held between windows

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cst      <= C_IDLE;
      left     <= '0;
      win_ref  <= 1'b0;
      tgl_s1   <= 1'b0;
      tgl_s2   <= 1'b0;
      tgl_seen <= 1'b0;
      done     <= 1'b0;
      count    <= '0;
    end else begin
      tgl_s1 <= tgl_div;
      tgl_s2 <= tgl_s1;
      done   <= 1'b0;
      if (abort) begin
        // the DIV side closes its window and toggles a few DIV cycles later; IDLE and WIN follow
        // the toggle into tgl_seen, so that late handshake is never taken for a new count
        win_ref <= 1'b0;
        cst     <= C_IDLE;
      end else case (cst)
        C_IDLE: begin
          tgl_seen <= tgl_s2;
          if (start) begin
            win_ref <= 1'b1;
            left    <= len - 1'b1;
            cst     <= C_WIN;
          end
        end
        C_WIN: begin
          tgl_seen <= tgl_s2;
          if (left == '0) begin
            win_ref <= 1'b0;
            left    <= CNT_BITS'(DEAD_WAIT);
            cst     <= C_WAIT;
          end else begin
            left <= left - 1'b1;
          end
        end
        C_WAIT: begin
          if (tgl_s2 != tgl_seen) begin
            tgl_seen <= tgl_s2;
            count    <= result_div;      // held still by the DIV side since the toggle
            done     <= 1'b1;
            cst      <= C_IDLE;
          end else if (left == '0) begin
            count <= '0;                  // DIV dead: no handshake
            done  <= 1'b1;
            cst   <= C_IDLE;
          end else begin
            left <= left - 1'b1;
          end
        end
        default: cst <= C_IDLE;
      endcase
    end
  end

  assign busy = (cst != C_IDLE);

  // ---- DIV domain ----

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_rst_s1 <= 1'b0;
      div_rst_n  <= 1'b0;
    end else begin
      div_rst_s1 <= 1'b1;
      div_rst_n  <= div_rst_s1;
    end
  end

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      win_s1     <= 1'b0;
      win_s2     <= 1'b0;
      win_d      <= 1'b0;
      cnt        <= '0;
      result_div <= '0;
      tgl_div    <= 1'b0;
    end else begin
      win_s1 <= win_ref;
      win_s2 <= win_s1;
      win_d  <= win_s2;
      if (win_s2 && !win_d) begin
        cnt <= CNT_BITS'(1);               // window opened: this edge is the first
      end else if (win_s2 && cnt != '1) begin
        cnt <= cnt + 1'b1;                 // saturates at all ones
      end
      if (!win_s2 && win_d) begin
        result_div <= cnt;                 // window closed: hand the count over
        tgl_div    <= ~tgl_div;
      end
    end
  end
endmodule
