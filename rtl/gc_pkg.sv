// gc_pkg: the one source of gerbera-clock's timing constants. Every count is in REF cycles
// (437.5-562.5 MHz, 1.78-2.29 ns) unless it says otherwise. model/pkg.py reads the `localparam int`
// lines below into Python for the model and the logic bench, so each constant is a plain decimal
// literal on a line of its own.
package gc_pkg;

  // ---- band search (gc_band_search, D6) ----
  // Count window: DIV edges over W REF cycles; DIV = ring/8, so a band that holds 8 fref counts W.
  // Basis: one count of W = 32 is 3.1 %, under half a band step (plan: 16 bands over >= 2.2:1 at
  // VMID, steps >= 5.4 %; the model's typical step is 8.7 %), so the nearer-of-two choice errs only
  // between two bands about equally near 8 fref, both of which hold it (overlap >= 40 %). Time: RSTB
  // and FORCE settle (34) + 4 counts x (BAND_SETTLE 4 + W 32 + handshake ~8) = ~210 REF cycles,
  // 0.48 us at 437.5 MHz, inside the plan's 0.5 us band-search budget (W = 40 took 240 cycles,
  // 0.55 us: logic bench, cold_437, commit 20a0297).
  localparam int W = 32;
  localparam int BANDS = 16;           // band 0 is the fastest, 15 the slowest
  localparam int BAND_SETTLE = 4;      // REF cycles after a band change before a count (switched caps)

  // ---- FORCE settle (gc_seq, R13) ----
  // FORCE ties VCTL and C1's node to VMID (gc_bias's VMID buffer, gc_cp's FORCE gates). Measured time
  // constant (char_force): 5.3-6.7 ns tt, 10.4-12.5 ns ss, 2.2-3.3 ns ff. 5 tau at ss = 62.5 ns =
  // 35.2 REF cycles at 562.5 MHz (the shortest REF period), so 40 cycles are >= 5 measured tau at every
  // fref and corner (71.1-91.4 ns).
  localparam int FORCE_SETTLE = 40;
  // Bias start-up before the band search: gc_bias settles < 50 ns; 30 cycles are >= 53 ns at
  // 562.5 MHz and 69 ns at 437.5 MHz, inside the plan's 0.07 us bias budget.
  localparam int BIAS_SETTLE = 30;
  // RSTB low on every entry to BAND_SEARCH (R17): gc_div8 returns to 0000 within 4 ring periods,
  // less than one REF cycle; 2 REF cycles leave margin.
  localparam int RSTB_CYCLES = 2;

  // ---- lock (gc_lock_det, D7) ----
  // PLL -> MDLL hand-over after LOCK_COUNT INWIN cycles in a row. Basis: the lock window accepts
  // 25-55 ps each side (row lockwin_window); a run of 32 in-window cycles (57-73 ns) bounds the
  // residual frequency error to 2 x 25 ps / 32 cycles, 0.8 ps a reference cycle (0.04 % of Tref), so
  // the first injection moves the ring by less than the lock window (D6). The same run in MDLL mode
  // declares LOCKED.
  localparam int LOCK_COUNT = 32;
  // Loss of lock: 8 INWIN misses in a row, armed only in LOCKED, TRIM, READY.
  localparam int LOL_MISSES = 8;

  // ---- acquisition timeouts (gc_seq) ----
  // PLL pull-in budget 0.4 us = 225 REF cycles at 562.5 MHz; 512 cycles (0.91-1.17 us) is > 2x it.
  localparam int PLL_TIMEOUT = 512;
  // MDLL hand-over budget 0.1 us = 57 cycles; 256 cycles leaves room for LOCK_COUNT after a disturbance.
  localparam int MDLL_TIMEOUT = 256;
  // Tries of one calibration: the searched band, then a hop on each timeout; the third timeout ends
  // in the error status.
  localparam int MAX_TRIES = 3;

  // ---- self-test (gc_selftest, D5) ----
  // In lock DIV = fref, so the count over W_ST REF cycles is W_ST; +-2 % of 256 is +-5.12 counts:
  // FREQ_OK when |count - W_ST| <= FREQ_TOL (5 counts, 1.95 %); 3 % off is >= 7 counts away.
  localparam int W_ST = 256;
  localparam int FREQ_TOL = 5;

  // ---- duty monitor and trim (gc_dcm_read, gc_qtrim, D4, D10) ----
  // Ladder code D (7 bits) sets VREF = VDD x (0.30 + 0.40 (D + 0.5) / 128) (gc_dcm_ladder): 0.3125 %
  // a code, 50 % between codes 63 and 64.
  // A read is cA + cB (one SAR code per comparator input order), in half codes; it reads
  // 30 % + (cA + cB + 2) x 0.15625 %, so 50 % reads 126 and 127 is 50.16 %.
  localparam int DCM_BITS = 7;
  localparam int DUTY_MID2 = 127;      // the trim's aim, cA + cB: 50.16 %
  // DUTY_OK: |cA + cB - 127| <= 19 half codes (2.97 %), i.e. within 50 +- 3 %.
  localparam int DUTY_TOL2 = 19;
  // Averager settles < 10 ns (gc_dcm_avg): SAMPLE high 8 REF cycles (>= 14.2 ns).
  localparam int DCM_SAMPLE = 8;
  // SAR step: D set, one REF cycle for the ladder (1.04 ns), CMPCK high one cycle, the result read
  // after the two-flop synchroniser.
  localparam int DCM_LADDER = 1;
  // Trim: 5 bits, code 16 is mid; a higher code delays Q more and raises the duty (gc_doubler).
  localparam int TRIM_BITS = 5;
  localparam int TRIM_MID = 16;
  // Dwell after a trim step before the next read: the doubler settles in a few ring cycles and the
  // averager in < 10 ns, so 8 REF cycles (>= 14.2 ns).
  localparam int TRIM_DWELL = 8;

  // ---- counter widths ----
  localparam int CNT_BITS = 10;        // counts up to 1023 (W_ST + 3 % = 264; W x 2.4 = 77)

  // Sequencer states (STATUS[3:0]).
  typedef enum logic [3:0] {
    S_RESET       = 4'd0,
    S_BIAS        = 4'd1,
    S_BAND_SEARCH = 4'd2,
    S_PLL_ACQ     = 4'd3,
    S_MDLL_ACQ    = 4'd4,
    S_LOCKED      = 4'd5,
    S_TRIM        = 4'd6,
    S_READY       = 4'd7,
    S_ERROR       = 4'd8
  } state_t;

endpackage
