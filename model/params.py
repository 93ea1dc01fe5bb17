"""The loop's parameters: one record of the blocks as measured at a corner.

`TYPICAL` holds round typical (tt) values from the blocks' design runs (the datasheet's block table:
char_ring, char_cp, char_lockwin, gc_lpf's sizing), for use before a corner is measured (the logic's
cocotb bench). The model bench (benches/model.py) measures every field at its corner and builds its own
record with `replace(TYPICAL, ...)`; the figures it prints come from that record, never from TYPICAL.

Units are SI: s, Hz, V, A, ohm, F. Band 0 is the fastest, band 15 the slowest.
"""

import math
from dataclasses import dataclass, field, replace  # noqa: F401  (replace re-exported for callers)

import numpy as np

BANDS = 16
DIVIDE = 8          # ring periods per reference period


def _bands(f_band7=3.72e9, step=1.087):
    """Ring frequency at v0 for each band: a geometric band step (band 0 fastest)."""
    return tuple(f_band7 * step ** (7 - b) for b in range(BANDS))


@dataclass(frozen=True)
class Params:
    # ring: f(band, V) = f_v0[band] exp(phi(V)), phi the tuning curve's shape (one for every band: the
    # bands scale the load), monotone cubic through (curve_v, curve_lnf) with phi(v0) = 0; K_T = dT/dV
    f_v0: tuple = field(default_factory=_bands)       # Hz at V = v0, per band
    curve_v: tuple = (0.22, 0.35, 0.48)                # V
    curve_lnf: tuple = (-0.186, 0.0, 0.186)            # ln(f / f(v0)) (span 45 % over the window)
    v0: float = 0.35                                   # V, the window's middle at tt (VDD/2)
    window: tuple = (0.22, 0.48)                       # V, the pump's compliance (mismatch <= 3 %)
    vdd: float = 0.70
    # pump and filter
    icp_pll: float = 20e-6                             # A, PLL mode (two IBN units)
    icp_mdll: float = 296e-6                           # A, MDLL mode pump (model bench tt, from 60 ps pulses, commit aae5b96)
    mismatch: float = 0.0034                           # signed Q_pair/(Icp t_on) of the MDLL pump at the loop's VCTL (model bench); e_lock = -mismatch t_on
    t_on: float = 32e-12                               # s, the PFD's minimum pulse (both pumps on)
    # each pump's net charge a reference period (C) at the PFD's errors charge_e (s, FB - REF, UP wider
    # for e > 0), from the PFD's own pulses (model bench); None: Icp (e + mismatch t_on)
    charge_e: tuple | None = None
    charge_pll: tuple | None = None
    charge_mdll: tuple | None = None
    r: float = 4e3                                     # ohm
    c1: float = 10e-12                                 # F
    c2: float = 0.5e-12                                # F
    r_mdll: float = 4e3 * 980 / (4e3 + 980)            # ohm, R with the MDLL bypass gate across it (0.98 k: model bench tt)
    share_mdll: float = 1.0                            # share of the MDLL pump's charge that enters at VCTL, the rest at C1's node
    # FORCE: VCTL to VMID through the gate and VMID's source impedance
    vmid: float = 0.35                                 # V
    tau_force: float = 6.7e-9                          # s, FORCE to VMID (char_force tt: 5.3-6.7 ns; 0.59 us before review R13)
    # injection and phase detection
    beta: float = 1.0                                  # injection strength: share of the error a injection removes
    # pull at each sign: strength with REF early (error > 0) and late (None: beta), and the largest error
    # SEL's window lets the mux remove before (early) and after (late) the replaced edge
    beta_early: float | None = None
    beta_late: float | None = None
    clip_early: float = math.inf                       # s
    clip_late: float = math.inf                        # s
    delta: float = 0.0                                 # s, the injected path's static offset
    lockwin: float = 35e-12                            # s, effective lock window each side (char_lockwin tt)
    # supply and noise
    s: float = 0.23                                    # |s| = (df/f)/(dV/V) with VCTL held (gc_bias tt)
    sigma_white: float = 0.05e-12                      # s rms, white jitter of one ring half-cycle
    flicker_a: float = 0.0                             # s^2/Hz at 1 MHz: one-sided PSD of a half-cycle's flicker deviation
    temp_k: float = 298.15                             # K, for the filter's kT/C
    # monitor
    cmp_offset: float = 0.0                            # V, comparator offset behind the swap (positive: the average reads high in order 0)

    def with_corner_spread(self, rs, cs):
        """The same record with R scaled by rs and both capacitors by cs."""
        return replace(self, r=self.r * rs, c1=self.c1 * cs, c2=self.c2 * cs, r_mdll=self.r_mdll * rs)

    @property
    def f_array(self):
        return np.asarray(self.f_v0, float)


TYPICAL = Params()
