# gc_logic registers

Register port of `gc_logic` (rtl/gc_regs.sv), in the REF domain: `reg_addr[2:0]`, `reg_wdata[15:0]` and
`reg_we` are sampled at a REF rising edge (a write takes one REF cycle); `reg_rdata[15:0]` is
combinational from `reg_addr`. `rst_n` resets every register asynchronously; its release reaches the
logic through a two-flop synchroniser, so writes count from the third REF edge after `rst_n` rises.
Bits not listed read 0 and ignore writes. Access: RW read/write, RO read-only, W1 write-one pulse
(reads 0), W1C sticky, write one to clear.

With the reset values the IP calibrates by itself (CTRL.EN = 1): RESET → BIAS → BAND_SEARCH → PLL_ACQ →
MDLL_ACQ → LOCKED → TRIM → READY, with no register access.

| addr | name | bits | field | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | EN | RW | 1 | 0 holds the sequencer in RESET (pump off, FORCE off, RSTB low) |
| | | 1 | HOLD | RW | 0 | the sequencer stays in BIAS (FORCE on) once it is there; set with RESTART to stop before a calibration |
| | | 2 | BAND_PRESET | RW | 0 | BAND_SEARCH takes BAND.PRESET instead of counting (RSTB pulse and FORCE settle still run) |
| | | 3 | RESTART | W1 | 0 | back to BIAS from any state, try count cleared |
| 1 | STATUS | 3:0 | STATE | RO | 0 | 0 RESET, 1 BIAS, 2 BAND_SEARCH, 3 PLL_ACQ, 4 MDLL_ACQ, 5 LOCKED, 6 TRIM, 7 READY, 8 ERROR |
| | | 4 | LOCK | RO | 0 | STATE is LOCKED, TRIM or READY |
| | | 5 | READY | RO | 0 | STATE is READY |
| | | 6 | ERROR | RO | 0 | STATE is ERROR: MAX_TRIES (3) acquisitions timed out; left by RESTART, EN low or reset |
| | | 7 | LOL | W1C | 0 | a loss of lock (LOL_MISSES = 8 INWIN misses in a row in LOCKED, TRIM or READY) happened; status only, the sequencer never reads it |
| | | 9:8 | TRIES | RO | 0 | acquisition timeouts in this calibration (the band hop in use: 0 nearer band, 1 the other bracketing band, 2 the band beyond the nearer one) |
| | | 10 | TRIM_INVALID | RO | 0 | the last trim ended on an invalid duty read (an end code in either comparator order) |
| 2 | BAND | 3:0 | PRESET | RW | 8 | band used when CTRL.BAND_PRESET is set (0 fastest, 15 slowest) |
| | | 11:8 | BAND | RO | 8 | band driven on BAND[3:0] |
| 3 | TRIM | 4:0 | TRIM | RO | 16 | doubler trim driven on TRIM[4:0] (16 mid; a higher code raises the duty) |
| 4 | SELFTEST | 0 | FREQ_OK | RO | 0 | the DIV count over W_ST = 256 REF cycles in LOCKED was within ±FREQ_TOL = 5 counts (±1.95 %) of 256 |
| | | 1 | DUTY_OK | RO | 0 | the kept trim code's duty read was valid and within 50 ± 3 % (cA + cB within 127 ± 19) |
| | | 2 | FREQ_VALID | RO | 0 | the frequency count finished |
| | | 3 | DUTY_VALID | RO | 0 | the duty read was valid (no end code in either order) |
| | | 4 | DUTY_DONE | RO | 0 | a duty read finished (valid or not) |
| 5 | DUTY_CODE | 7:0 | SUM | RO | 0 | cA + cB of the kept read, in half ladder codes: duty = 30 % + (SUM + 2) × 0.15625 % (each code's reading is the midpoint between its tap and the next), 126 = 50 % |
| | | 8 | VALID | RO | 0 | as SELFTEST.DUTY_VALID |
| 6 | FREQ_COUNT | 9:0 | COUNT | RO | 0 | the self-test's DIV count (256 in lock) |

SELFTEST, DUTY_CODE and FREQ_COUNT are cleared when a calibration enters BAND_SEARCH. The timing
constants behind the fields (W_ST, FREQ_TOL, LOL_MISSES, MAX_TRIES, the duty tolerance) are in
rtl/gc_pkg.sv, their one source.

## Sequencer timing

Constants from rtl/gc_pkg.sv (REF periods; 1.78-2.29 ns). Figures measured by the logic bench
(`signoff sim signoff/gerbera.toml logic --corner tt`, commit 6e2b859's RTL, the model's typical plant with
FORCE tau = 10 ns): cold start from VCTL = 0 V to LOCKED.

| step | constant | periods | at 437.5 MHz | measured (cold_437 / cold_500 / cold_562) |
|---|---|---|---|---|
| reset release, RESET | two-flop synchroniser, 1 | 3 | 7 ns | |
| BIAS (gc_bias settles < 50 ns) | BIAS_SETTLE | 30 | 69 ns | |
| BAND_SEARCH: RSTB low, FORCE settle (>= 5 tau at tau <= 10 ns) | RSTB_CYCLES + FORCE_SETTLE | 2 + 32 | 78 ns | |
| BAND_SEARCH: 4 counts of W, BAND_SETTLE each, handshake ~7 | W = 32, BAND_SETTLE = 4 | ~174 | | whole search 208 / 209 / 210 periods (0.475 / 0.418 / 0.373 us) |
| PLL_ACQ until LOCK_COUNT INWIN in a row | LOCK_COUNT = 32, PLL_TIMEOUT = 512 | >= 32 | | 88 / 86 / 86 periods |
| MDLL_ACQ until LOCK_COUNT INWIN in a row | LOCK_COUNT = 32, MDLL_TIMEOUT = 256 | >= 32 | | 33 periods each |
| to LOCKED from reset release | | | | 0.83 / 0.72 / 0.64 us |
| LOCKED: frequency self-test | W_ST = 256 | ~264 | | |
| TRIM: one duty read = SAMPLE + 2 x 7 SAR steps of 5 periods | DCM_SAMPLE = 8, TRIM_DWELL = 8 between reads | 79 a read | | |
