// gc_seq: start-up sequencer RESET -> BIAS -> BAND_SEARCH -> PLL_ACQ -> MDLL_ACQ -> LOCKED -> TRIM -> READY.
//   BIAS         FORCE on, bias settles for BIAS_SETTLE cycles; CTRL.HOLD keeps the sequencer here.
//   BAND_SEARCH  FORCE on, pump off, INJ_EN low; RSTB low for RSTB_CYCLES on every entry (R17), then
//                FORCE_SETTLE cycles (>= 5 FORCE time constants, R13) before the first count.
//   PLL_ACQ      pump on, INJ_EN low, until ALIGNED (LOCK_COUNT INWIN in a row) or PLL_TIMEOUT.
//   MDLL_ACQ     INJ_EN high, until ALIGNED again or MDLL_TIMEOUT.
//   LOCKED       frequency self-test (DIV over W_ST cycles), then TRIM (duty trim and read), READY.
// A timeout ends the try: the next try re-enters BAND_SEARCH and takes the next band of the hop order;
// the MAX_TRIES-th timeout ends in ERROR (FORCE on, pump off) until RESTART or reset.
// LOL (armed in LOCKED, TRIM, READY) re-enters BAND_SEARCH with a fresh try count. The sticky LOL bit
// of STATUS is written by gc_regs and never read here.
module gc_seq
  import gc_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,          // CTRL.EN: low holds RESET
  input  logic       hold,        // CTRL.HOLD: stay in BIAS
  input  logic       restart,     // CTRL.RESTART (one cycle)
  input  logic       aligned,
  input  logic       lol,
  input  logic       bs_done,
  input  logic       st_done,     // frequency self-test count done
  input  logic       trim_done,
  output state_t     state,
  output logic       change,      // the state changes at this edge (clears gc_lock_det with it)
  output logic       to_search,   // ... and the next state is BAND_SEARCH
  output logic       force_o,
  output logic       cp_en,
  output logic       inj_en,
  output logic       rstb,
  output logic       lol_arm,
  output logic       bs_start,
  output logic       st_start,
  output logic       trim_start,
  output logic [1:0] tries        // timeouts in this calibration
);
  localparam int TBITS = $clog2(PLL_TIMEOUT + 1);

  state_t           nxt;
  logic [TBITS-1:0] t;
  logic             started;      // the state's job was started
  logic             timeout;
  logic             last_try;
  assign last_try = (tries == 2'(MAX_TRIES - 1));

  always_comb begin
    case (state)
      S_PLL_ACQ:  timeout = (t == TBITS'(PLL_TIMEOUT - 1));
      S_MDLL_ACQ: timeout = (t == TBITS'(MDLL_TIMEOUT - 1));
      default:    timeout = 1'b0;
    endcase
  end

  always_comb begin
    nxt = state;
    if (!en) begin
      nxt = S_RESET;
    end else if (restart) begin
      nxt = S_BIAS;
    end else begin
      case (state)
        S_RESET:       nxt = S_BIAS;
        S_BIAS:        if (!hold && t >= TBITS'(BIAS_SETTLE - 1)) nxt = S_BAND_SEARCH;
        S_BAND_SEARCH: if (bs_done) nxt = S_PLL_ACQ;
        S_PLL_ACQ:     if (aligned) nxt = S_MDLL_ACQ;
                       else if (timeout && last_try) nxt = S_ERROR;
                       else if (timeout) nxt = S_BAND_SEARCH;
        S_MDLL_ACQ:    if (aligned) nxt = S_LOCKED;
                       else if (timeout && last_try) nxt = S_ERROR;
                       else if (timeout) nxt = S_BAND_SEARCH;
        S_LOCKED:      if (lol) nxt = S_BAND_SEARCH; else if (st_done) nxt = S_TRIM;
        S_TRIM:        if (lol) nxt = S_BAND_SEARCH; else if (trim_done) nxt = S_READY;
        S_READY:       if (lol) nxt = S_BAND_SEARCH;
        S_ERROR:       nxt = S_ERROR;
        default:       nxt = S_RESET;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= S_RESET;
      t          <= '0;
      started    <= 1'b0;
      tries      <= '0;
      bs_start   <= 1'b0;
      st_start   <= 1'b0;
      trim_start <= 1'b0;
    end else begin
      state      <= nxt;
      bs_start   <= 1'b0;
      st_start   <= 1'b0;
      trim_start <= 1'b0;
      if (nxt != state) begin
        t       <= '0;
        started <= 1'b0;
        if (timeout && nxt != S_ERROR) tries <= tries + 1'b1;
        if (nxt == S_BIAS || nxt == S_RESET || (lol && nxt == S_BAND_SEARCH)) tries <= '0;
      end else begin
        if (t != '1) t <= t + 1'b1;
        case (state)
          S_BAND_SEARCH: if (!started && t == TBITS'(RSTB_CYCLES + FORCE_SETTLE - 1)) begin
            bs_start <= 1'b1;
            started  <= 1'b1;
          end
          S_LOCKED: if (!started) begin
            st_start <= 1'b1;
            started  <= 1'b1;
          end
          S_TRIM: if (!started) begin
            trim_start <= 1'b1;
            started    <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  // The lock detector's counters are cleared at the same edge that changes the state, so no run
  // or miss count of the old state is seen in the new one (D7).
  assign change    = (nxt != state);
  assign to_search = change && (nxt == S_BAND_SEARCH);

  // Outputs decoded from the state register (and the BAND_SEARCH timer for RSTB), registered below.
  logic force_d, cp_en_d, inj_en_d, rstb_d;
  always_comb begin
    force_d  = 1'b0;
    cp_en_d  = 1'b0;
    inj_en_d = 1'b0;
    rstb_d   = 1'b1;
    case (nxt)
      S_RESET:       rstb_d = 1'b0;
      S_BIAS:        begin force_d = 1'b1; rstb_d = 1'b0; end
      S_BAND_SEARCH: begin
        force_d = 1'b1;
        rstb_d  = !(nxt != state || t < TBITS'(RSTB_CYCLES - 1));
      end
      S_PLL_ACQ:     cp_en_d = 1'b1;
      S_MDLL_ACQ, S_LOCKED, S_TRIM, S_READY: begin cp_en_d = 1'b1; inj_en_d = 1'b1; end
      S_ERROR:       force_d = 1'b1;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      force_o <= 1'b0;
      cp_en   <= 1'b0;
      inj_en  <= 1'b0;
      rstb    <= 1'b0;
      lol_arm <= 1'b0;
    end else begin
      force_o <= force_d;
      cp_en   <= cp_en_d;
      inj_en  <= inj_en_d;
      rstb    <= rstb_d;
      lol_arm <= (nxt == S_LOCKED || nxt == S_TRIM || nxt == S_READY);
    end
  end
endmodule
