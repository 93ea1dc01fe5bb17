"""The logic bench's cases: gc_logic on Verilator closed around the model's plant (tests/logic/rig.py).

Each case is one cocotb test; a failed check fails its case and the case stays in the count. Figures
each case measured go to the file named by $LOGIC_FIGS (one JSON object a line) for benches/logic.py.
"""

import math
from dataclasses import replace

import cocotb

from model.pkg import PKG
from model.plant import ring_freq
from rig import A_BAND, A_CTRL, A_DUTY, A_FREQ, A_SELFTEST, A_STATUS, A_TRIM, PARAMS, STATES, Rig
from unit import fig

COLD_CAP = 8000            # reference periods a cold start may take in the bench (about 14-18 us)


class Checks:
    def __init__(self, dut, case):
        self.dut, self.case, self.bad = dut, case, []

    def __call__(self, ok, what):
        self.dut._log.info("%s: %s", "ok  " if ok else "FAIL", what)
        if not ok:
            self.bad.append(what)

    def done(self):
        fig(self.case, failed_checks=self.bad)
        assert not self.bad, "; ".join(self.bad)


def ready_or_error(r):
    return r.state in ("READY", "ERROR")


async def regs(r):
    st = await r.read(A_STATUS)
    return {
        "status": st, "state": STATES[st & 0xF], "locked": (st >> 4) & 1, "ready": (st >> 5) & 1,
        "error": (st >> 6) & 1, "lol": (st >> 7) & 1, "tries": (st >> 8) & 3, "trim_invalid": (st >> 10) & 1,
        "band": (await r.read(A_BAND) >> 8) & 0xF, "trim": (await r.read(A_TRIM)) & 0x1F,
        "selftest": await r.read(A_SELFTEST), "duty": await r.read(A_DUTY), "freq": await r.read(A_FREQ),
    }


def bands_near(p, fref, vmid):
    """Bands whose frequency at VMID is within one count (1/W) of the nearest band's distance to 8 fref."""
    dist = [abs(math.log(ring_freq(p, b, vmid) / (8 * fref))) for b in range(PKG.BANDS)]
    best = min(dist)
    return [b for b in range(PKG.BANDS) if dist[b] <= best + 1.0 / PKG.W]


async def cold_start(dut, case, fref, divider=(0, 0, 0, 0), duty0=0.53, seed=1):
    c = Checks(dut, case)
    r = Rig(dut, fref, divider=divider, duty0=duty0, seed=seed)
    await r.start()
    n = await r.run(COLD_CAP, until=ready_or_error)
    g = await regs(r)
    locked_at = r.first("LOCKED")
    lock_us = None if locked_at is None else (locked_at - r.reset_cycles) * r.T * 1e-6   # from reset release
    c(g["state"] == "READY", f"READY within {COLD_CAP} periods (state {g['state']} after {n})")
    c(g["error"] == 0 and g["lol"] == 0 and g["tries"] == 0, f"no error, LOL or hop (STATUS {g['status']:#06x})")
    bs = r.entries("BAND_SEARCH")
    c(len(bs) == 1, f"one band search ({len(bs)})")
    c(all(any(r.trace[i][5] == 0 for i in range(e, min(e + 3, len(r.trace)))) for e in bs),
      "RSTB low at every BAND_SEARCH entry")
    near = bands_near(r.p, fref, r.p.vmid)
    c(g["band"] in near, f"band {g['band']} is the nearer of the bracketing bands {near} (D6)")
    v = r.plant.filter.vctl
    c(r.p.window[0] <= v <= r.p.window[1], f"VCTL {v:.3f} V in the control window {r.p.window}")
    st = g["selftest"]
    c(st & 0b0101 == 0b0101, f"FREQ_OK with a valid count (SELFTEST {st:#x}, count {g['freq'] & 0x3FF})")
    c((st >> 1) & 1 == 1, f"DUTY_OK after trim (DUTY_CODE {g['duty'] & 0xFF}, trim {g['trim']})")
    best = min(abs(r.duty(k) - 0.5) for k in range(32))
    c(abs(r.duty(g["trim"]) - 0.5) <= best + 0.4 / 128, f"trim {g['trim']} within a ladder step of the best code (D10)")
    # hand-over: INJ_EN rose after a run of LOCK_COUNT INWIN (seen through the two-flop synchroniser),
    # and the first injections found the ring's own edge inside the lock window (D6)
    e = r.first("MDLL_ACQ")
    run = 0
    if e is not None:
        for j in range(1, 6):
            k, n_run = e - j, 0
            while k >= 0 and r.trace[k][4] == 1:
                n_run, k = n_run + 1, k - 1
            run = max(run, n_run)
    c(e is not None and run >= PKG.LOCK_COUNT, f"MDLL_ACQ entered after {run} INWIN in a row (>= {PKG.LOCK_COUNT})")
    lk = r.first("LOCKED")
    c(e is not None and lk is not None and lk - e >= PKG.LOCK_COUNT,
      f"MDLL_ACQ lasted {None if lk is None or e is None else lk - e} periods (>= {PKG.LOCK_COUNT}: its own run, D7)")
    pe = r.first("PLL_ACQ")
    c(pe is not None and e is not None and e - pe >= PKG.LOCK_COUNT,
      f"PLL_ACQ lasted {None if pe is None or e is None else e - pe} periods (>= {PKG.LOCK_COUNT})")
    errs = [abs(x[7]) for x in r.trace[e:e + 8] if x[7] is not None] if e is not None else []
    first_err_ps = max(errs) * 1e12 if errs else None
    c(first_err_ps is not None and first_err_ps < r.p.lockwin * 1e12,
      f"first injections: |FB - REF| {first_err_ps} ps < lock window {r.p.lockwin * 1e12:.0f} ps")
    tail = [abs(x[7]) for x in r.trace[-8:] if x[7] is not None]
    end_err_ps = max(tail) * 1e12 if tail else None
    states = {st: r.first(st) for st in ("BAND_SEARCH", "PLL_ACQ", "MDLL_ACQ", "LOCKED", "TRIM")}
    fig(case, fref=fref, band=g["band"], trim=g["trim"], duty_code=g["duty"] & 0xFF, freq_count=g["freq"] & 0x3FF,
        lock_us=lock_us, ready_cycles=n, vctl=v, first_inj_err_ps=first_err_ps, end_err_ps=end_err_ps,
        entries=states)
    return c, r


@cocotb.test()
async def cold_437(dut):
    c, _ = await cold_start(dut, "cold_437", 437.5e6, duty0=0.5335, seed=1)
    c.done()


@cocotb.test()
async def cold_500(dut):
    c, _ = await cold_start(dut, "cold_500", 500e6, duty0=0.47, seed=2)
    c.done()


@cocotb.test()
async def cold_562(dut):
    c, _ = await cold_start(dut, "cold_562", 562.5e6, duty0=0.545, seed=3)
    c.done()


def boundary_fref(p, b):
    """fref whose 8 fref lies midway (geometrically) between bands b and b + 1 at VMID."""
    return math.sqrt(ring_freq(p, b, p.vmid) * ring_freq(p, b + 1, p.vmid)) / 8


@cocotb.test()
async def boundary_5_6(dut):
    c, _ = await cold_start(dut, "boundary_5_6", boundary_fref(PARAMS, 5), seed=4)
    c.done()


@cocotb.test()
async def boundary_7_8(dut):
    c, _ = await cold_start(dut, "boundary_7_8", boundary_fref(PARAMS, 7), seed=5)
    c.done()


@cocotb.test()
async def divider_illegal_start(dut):
    """R17: the divider stand-in starts in an illegal state (0101); RSTB at BAND_SEARCH entry clears it."""
    c, r = await cold_start(dut, "divider_illegal_start", 500e6, divider=(0, 1, 0, 1), seed=6)
    c(r.plant.div.legal, "divider in its legal cycle at the end")
    c.done()


@cocotb.test()
async def divider_upset_in_ready(dut):
    """R17: an upset puts the divider in an illegal cycle while READY; LOL, one re-search with RSTB, READY."""
    c = Checks(dut, "divider_upset_in_ready")
    r = Rig(dut, 500e6, seed=7)
    await r.start()
    await r.run(COLD_CAP, until=ready_or_error)
    c(r.state == "READY", "READY before the upset")
    r.plant.div.q = (0, 1, 0, 1)
    k0 = r.k
    await r.run(COLD_CAP, until=lambda x: x.k > k0 + 20 and ready_or_error(x))
    g = await regs(r)
    c(g["state"] == "READY", f"READY again (state {g['state']})")
    c(len(r.entries("BAND_SEARCH")) == 2, f"one re-search ({len(r.entries('BAND_SEARCH')) - 1})")
    c(g["lol"] == 1, "LOL sticky set")
    c(r.plant.div.legal, "divider back in its legal cycle")
    c.done()


@cocotb.test()
async def no_band_holds_8fref(dut):
    """Calibration that cannot succeed: every band too slow at 562.5 MHz even with VCTL at the rail."""
    c = Checks(dut, "no_band_holds_8fref")
    p = replace(PARAMS, f_v0=tuple(0.35 * f for f in PARAMS.f_v0))
    fmax = ring_freq(p, 0, p.vdd)
    r = Rig(dut, 562.5e6, params=p, seed=8)
    await r.start()
    n = await r.run(4 * COLD_CAP, until=ready_or_error)
    g = await regs(r)
    c(fmax < 8 * 562.5e6, f"stand-in: fastest band at the rail {fmax / 1e9:.2f} GHz < 4.5 GHz")
    c(g["state"] == "ERROR" and g["error"] == 1, f"error status (state {g['state']} after {n} periods)")
    bs = r.entries("BAND_SEARCH")
    c(len(bs) == PKG.MAX_TRIES, f"{PKG.MAX_TRIES} tries ({len(bs)} band searches)")
    c(len(r.entries("READY")) == 0, "never READY")
    bands = sorted({r.trace[i][2] for e in r.entries("PLL_ACQ") for i in [e]})
    c(len(bands) == len(r.entries("PLL_ACQ")), f"each try on its own band {bands}")
    await r.run(200)
    c(r.state == "ERROR" and len(r.entries("BAND_SEARCH")) == PKG.MAX_TRIES, "stays in ERROR")
    fig("no_band_holds_8fref", tries=len(bs), bands=bands, error_cycles=n)
    c.done()


async def stuck_monitor(dut, case, level):
    c = Checks(dut, case)
    r = Rig(dut, 500e6, seed=9)
    r.cmp_stuck = level
    await r.start()
    await r.run(COLD_CAP, until=ready_or_error)
    g = await regs(r)
    c(g["state"] == "READY", f"READY (state {g['state']}): the clock is locked, only the trim failed")
    c(g["trim_invalid"] == 1, "STATUS.TRIM_INVALID set")
    c((g["selftest"] >> 1) & 1 == 0 and (g["selftest"] >> 4) & 1 == 1, f"DUTY_OK false with a read done (SELFTEST {g['selftest']:#x})")
    c((g["duty"] >> 8) & 1 == 0, "DUTY_CODE marked invalid")
    c(g["trim"] == PKG.TRIM_MID, f"trim left at mid code ({g['trim']})")
    c.done()


@cocotb.test()
async def monitor_stuck_high(dut):
    await stuck_monitor(dut, "monitor_stuck_high", 1)


@cocotb.test()
async def monitor_stuck_low(dut):
    await stuck_monitor(dut, "monitor_stuck_low", 0)


@cocotb.test()
async def misses_in_acquisition(dut):
    """D7: 20 INWIN misses in a row early in PLL_ACQ and in MDLL_ACQ raise no LOL and no re-search."""
    c = Checks(dut, "misses_in_acquisition")
    r = Rig(dut, 500e6, seed=10)

    def force(rig):
        for st in ("PLL_ACQ", "MDLL_ACQ"):
            e = rig.entries(st)
            if e and rig.state == st and e[-1] + 5 <= rig.k < e[-1] + 25:
                return 0
        return None

    r.inwin_force = force
    await r.start()
    await r.run(COLD_CAP, until=ready_or_error)
    g = await regs(r)
    c(g["state"] == "READY", f"READY (state {g['state']})")
    c(g["lol"] == 0, "no LOL raised")
    c(len(r.entries("BAND_SEARCH")) == 1, "no re-search")
    c.done()


@cocotb.test()
async def lol_in_ready(dut):
    """D7: 7 misses in READY do nothing; a run of 12 re-searches once, sets LOL (sticky, write-one-to-clear)."""
    c = Checks(dut, "lol_in_ready")
    r = Rig(dut, 500e6, seed=11)
    await r.start()
    await r.run(COLD_CAP, until=ready_or_error)
    c(r.state == "READY", "READY")
    k0 = r.k
    r.inwin_force = lambda x: 0 if k0 + 10 <= x.k < k0 + 10 + PKG.LOL_MISSES - 1 else None
    await r.run(60)
    g = await regs(r)
    c(g["state"] == "READY" and g["lol"] == 0, f"{PKG.LOL_MISSES - 1} misses: still READY, no LOL")
    k1 = r.k
    r.inwin_force = lambda x: 0 if k1 + 10 <= x.k < k1 + 22 else None
    await r.run(COLD_CAP, until=lambda x: x.k > k1 + 30 and ready_or_error(x))
    g = await regs(r)
    c(g["state"] == "READY", f"READY again (state {g['state']})")
    c(len(r.entries("BAND_SEARCH")) == 2, f"one re-search ({len(r.entries('BAND_SEARCH')) - 1})")
    c(g["lol"] == 1, "LOL sticky")
    await r.run(300)
    c(len(r.entries("BAND_SEARCH")) == 2 and r.state == "READY", "once: no further search")
    r.write(A_STATUS, 0x0000)
    await r.run(4)
    c((await regs(r))["lol"] == 1, "writing 0 leaves LOL set")
    r.write(A_STATUS, 0x0080)
    await r.run(4)
    c((await regs(r))["lol"] == 0, "writing 1 clears LOL")
    await r.run(20)
    c((await regs(r))["lol"] == 0, "LOL stays clear")
    c.done()


async def trim_end(dut, case, duty0, code):
    c = Checks(dut, case)
    r = Rig(dut, 500e6, duty0=duty0, seed=12)
    await r.start()
    await r.run(COLD_CAP, until=ready_or_error)
    g = await regs(r)
    c(g["state"] == "READY", f"READY (state {g['state']})")
    c(g["trim"] == code, f"trim saturates at {code} ({g['trim']})")
    c(g["trim_invalid"] == 0, "reads valid")
    c((g["selftest"] >> 1) & 1 == 0, f"DUTY_OK false: duty {r.duty(code) * 100:.1f} % at the end code")
    fig(case, trim=g["trim"], duty_code=g["duty"] & 0xFF)
    c.done()


@cocotb.test()
async def trim_end_low(dut):
    await trim_end(dut, "trim_end_low", 0.62, 0)


@cocotb.test()
async def trim_end_high(dut):
    await trim_end(dut, "trim_end_high", 0.38, 31)


@cocotb.test()
async def band_preset_and_hold(dut):
    """CTRL.HOLD keeps the sequencer in BIAS; CTRL.BAND_PRESET skips the counts and uses the BAND register."""
    c = Checks(dut, "band_preset_and_hold")
    r = Rig(dut, 500e6, seed=13)
    await r.start()
    await r.run(4)                   # writes count from the third REF edge after reset
    r.write(A_CTRL, 0b1011)          # EN, HOLD, RESTART: back to BIAS and stay there
    await r.run(200)
    c(r.state == "BIAS", f"held in BIAS ({r.state})")
    near = bands_near(r.p, 500e6, r.p.vmid)
    r.write(A_BAND, near[0])
    await r.run(2)
    r.write(A_CTRL, 0b0101)          # EN, BAND_PRESET
    await r.run(COLD_CAP, until=ready_or_error)
    g = await regs(r)
    c(g["state"] == "READY" and g["band"] == near[0], f"READY on the preset band {near[0]} ({g['state']}, {g['band']})")
    c.done()


@cocotb.test()
async def lol_during_selftest(dut):
    """A loss of lock while LOCKED's W_ST count runs: the re-search must count afresh (not take the
    self-test's window as its first probe) and come back to READY on the right band."""
    c = Checks(dut, "lol_during_selftest")
    r = Rig(dut, 500e6, seed=14)
    await r.start()
    await r.run(COLD_CAP, until=lambda x: x.state == "LOCKED")
    k0 = r.k
    r.inwin_force = lambda x: 0 if k0 + 20 <= x.k < k0 + 20 + PKG.LOL_MISSES + 4 else None
    await r.run(COLD_CAP, until=lambda x: x.k > k0 + 40 and ready_or_error(x))
    g = await regs(r)
    near = bands_near(r.p, 500e6, r.p.vmid)
    c(g["state"] == "READY", f"READY again (state {g['state']})")
    c(len(r.entries("BAND_SEARCH")) == 2 and g["tries"] == 0, f"one re-search, no hop ({len(r.entries('BAND_SEARCH')) - 1}, tries {g['tries']})")
    c(g["band"] in near, f"band {g['band']} in {near}")
    c.done()


@cocotb.test()
async def restart_during_search(dut):
    """CTRL.RESTART in the middle of a band search: the next calibration runs to READY."""
    c = Checks(dut, "restart_during_search")
    r = Rig(dut, 500e6, seed=15)
    await r.start()
    await r.run(COLD_CAP, until=lambda x: x.state == "BAND_SEARCH")
    await r.run(60)
    c(r.state == "BAND_SEARCH", f"still counting ({r.state})")
    r.write(A_CTRL, 0b1001)          # EN, RESTART
    await r.run(COLD_CAP, until=ready_or_error)
    g = await regs(r)
    c(g["state"] == "READY", f"READY (state {g['state']})")
    c(g["band"] in bands_near(r.p, 500e6, r.p.vmid), f"band {g['band']}")
    c.done()


async def monitor_offset(dut, case, offset, duty0):
    c = Checks(dut, case)
    r = Rig(dut, 500e6, params=replace(PARAMS, cmp_offset=offset), duty0=duty0, seed=16)
    await r.start()
    await r.run(COLD_CAP, until=ready_or_error)
    g = await regs(r)
    c(g["state"] == "READY", f"READY (state {g['state']})")
    return c, r, g


@cocotb.test()
async def monitor_offset_cancels(dut):
    """D4: a comparator offset of 20 mV (about 9 ladder codes) cancels in the two-order mean: the trim
    lands within a ladder step of the best code and DUTY_OK holds."""
    c, r, g = await monitor_offset(dut, "monitor_offset_cancels", 0.020, 0.5335)
    best = min(abs(r.duty(k) - 0.5) for k in range(32))
    c(g["trim_invalid"] == 0 and abs(r.duty(g["trim"]) - 0.5) <= best + 0.4 / 128,
      f"trim {g['trim']} ({r.duty(g['trim']) * 100:.2f} %) within a ladder step of the best")
    c((g["selftest"] >> 1) & 1 == 1, f"DUTY_OK (DUTY_CODE {g['duty'] & 0xFF})")
    c.done()


@cocotb.test()
async def monitor_offset_clips(dut):
    """D4: an offset of 150 mV clips one comparator order at the ladder's end: the read is invalid
    (TRIM_INVALID, DUTY_OK false), never a silently wrong duty."""
    c, r, g = await monitor_offset(dut, "monitor_offset_clips", 0.150, 0.5335)
    c(g["trim_invalid"] == 1, "STATUS.TRIM_INVALID set")
    c((g["selftest"] >> 1) & 1 == 0 and (g["duty"] >> 8) & 1 == 0, "DUTY_OK false, DUTY_CODE invalid")
    c.done()
