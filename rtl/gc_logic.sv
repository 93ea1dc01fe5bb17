// gc_logic: gerbera-clock's control logic. REF domain throughout; the DIV domain lives only inside
// gc_freq_count. INWIN and CMP come from analog blocks and enter through two-flop synchronisers.
// Outputs to the analog blocks are flop outputs.
module gc_logic
  import gc_pkg::*;
(
  input  logic                 clk,        // REF
  input  logic                 rst_n,      // asynchronous assert, released in step with REF here
  // register port
  input  logic                 reg_we,
  input  logic [2:0]           reg_addr,
  input  logic [15:0]          reg_wdata,
  output logic [15:0]          reg_rdata,
  // from the analog blocks
  input  logic                 div,        // gc_div8 DIV (ring / 8)
  input  logic                 inwin,      // gc_lockwin INWIN
  input  logic                 cmp,        // gc_dcm_cmp OUT
  // to the analog blocks
  output logic [3:0]           band,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 inj_en,
  output logic                 cp_en,
  output logic                 force_o,    // FORCE
  output logic                 rstb,
  output logic                 dcm_sample,
  output logic [DCM_BITS-1:0]  dcm_d,
  output logic                 dcm_swap,
  output logic                 dcm_cmpck
);
  // reset: asynchronous assert, synchronous release
  logic rst_s1, rst_q;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_s1 <= 1'b0;
      rst_q  <= 1'b0;
    end else begin
      rst_s1 <= 1'b1;
      rst_q  <= rst_s1;
    end
  end

  // two-flop synchronisers for the analog flags
  logic inwin_s1, inwin_s, cmp_s1, cmp_s;
  always_ff @(posedge clk or negedge rst_q) begin
    if (!rst_q) begin
      inwin_s1 <= 1'b0;
      inwin_s  <= 1'b0;
      cmp_s1   <= 1'b0;
      cmp_s    <= 1'b0;
    end else begin
      inwin_s1 <= inwin;
      inwin_s  <= inwin_s1;
      cmp_s1   <= cmp;
      cmp_s    <= cmp_s1;
    end
  end

  state_t              state;
  logic                change, to_search, lol_arm, aligned, lol;
  logic                bs_start, bs_done, st_start, trim_start, trim_done;
  logic [1:0]          tries;
  logic                en, hold, preset, restart;
  logic [3:0]          preset_band;

  // one counter, shared: the band search's W windows and the self-test's W_ST window
  logic                bs_cnt_start, cnt_start, cnt_busy, cnt_done;
  logic [CNT_BITS-1:0] cnt_len, cnt_value;
  logic                in_search;
  assign in_search = (state == S_BAND_SEARCH);
  assign cnt_start = bs_cnt_start | st_start;
  assign cnt_len   = in_search ? CNT_BITS'(W) : CNT_BITS'(W_ST);

  gc_freq_count u_cnt (
    .clk, .rst_n(rst_q), .abort(change), .start(cnt_start), .len(cnt_len), .div,
    .busy(cnt_busy), .done(cnt_done), .count(cnt_value)
  );

  gc_seq u_seq (
    .clk, .rst_n(rst_q), .en, .hold, .restart, .aligned, .lol,
    .bs_done, .st_done(cnt_done && state == S_LOCKED), .trim_done,
    .state, .change, .to_search, .force_o, .cp_en, .inj_en, .rstb, .lol_arm,
    .bs_start, .st_start, .trim_start, .tries
  );

  gc_band_search u_bs (
    .clk, .rst_n(rst_q), .clear(!in_search), .start(bs_start), .try_n(tries), .preset, .preset_band,
    .cnt_start(bs_cnt_start), .cnt_done(cnt_done && in_search), .cnt_value,
    .band, .done(bs_done)
  );

  gc_lock_det u_ld (
    .clk, .rst_n(rst_q), .clear(change), .inwin(inwin_s), .arm(lol_arm), .aligned, .lol
  );

  logic                rd_start, rd_done, rd_valid;
  logic [DCM_BITS:0]   rd_sum;
  logic                trim_invalid, best_valid;
  logic [DCM_BITS:0]   best_sum;
  logic                not_trim;
  assign not_trim = (state != S_TRIM);

  gc_dcm_read u_rd (
    .clk, .rst_n(rst_q), .clear(not_trim), .start(rd_start), .cmp(cmp_s),
    .sample(dcm_sample), .d(dcm_d), .swap(dcm_swap), .cmpck(dcm_cmpck),
    .done(rd_done), .sum(rd_sum), .valid(rd_valid)
  );

  gc_qtrim u_qt (
    .clk, .rst_n(rst_q), .clear(not_trim), .start(trim_start),
    .rd_start, .rd_done, .rd_sum, .rd_valid,
    .trim, .done(trim_done), .invalid(trim_invalid), .best_sum, .best_valid
  );

  logic                freq_ok, freq_valid, duty_ok, duty_done_q, duty_valid_q;
  logic [CNT_BITS-1:0] freq_q;
  logic [DCM_BITS:0]   duty_q;

  // Self-test results are cleared when a calibration starts (BAND_SEARCH entry).
  gc_selftest u_st (
    .clk, .rst_n(rst_q), .clear(to_search),
    .freq_done(cnt_done && state == S_LOCKED), .freq_count(cnt_value),
    .duty_done(trim_done), .duty_sum(best_sum), .duty_valid(best_valid),
    .freq_ok, .freq_valid, .freq_q, .duty_ok, .duty_done_q, .duty_valid_q, .duty_q
  );

  gc_regs u_regs (
    .clk, .rst_n(rst_q), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .en, .hold, .preset, .preset_band, .restart,
    .state, .tries, .lol, .band, .trim, .trim_invalid,
    .freq_ok, .freq_valid, .duty_ok, .duty_done(duty_done_q), .duty_valid(duty_valid_q), .duty_sum(duty_q), .freq_count(freq_q)
  );

  // cnt_busy is for debug visibility only
  logic unused;
  assign unused = cnt_busy;
endmodule
