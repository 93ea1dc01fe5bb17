"""Loop bench: settling run and whole-IP lock run"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from measure.wave import WaveError  # noqa: E402
from gcsim import BenchError, ROOT, control, diff_cross, figure, nearest, ring_freq  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.spur import ref_spur, whole_ref_periods  # noqa: E402
sys.path.insert(0, str(ROOT))
import model.params  # noqa: E402,F401  (the package, before benches/model.py can shadow it)

# Simulated time a run, max step in brackets: ring alone about 29 ns (2 ps), whole IP at VMID about 4 ns,
# one lock-point run of about 1.5 ns + sum(N_LOCK) Tref and run 2 of about 1.5 ns + (N_RUN2 + 1) Tref (all
# three at WHOLE_STEP), beside the settling run of its estimated length (10 ps).
# whole IP from its lock point: reference periods, of which the last N_MEAS are measured. The 4 before them
# carry the hold (N_HOLD) and the injection's start from REF's first edge, which at ss 562.5 MHz still reads
# 6.4 / 1.7 / 0.46 ps at edges 2 / 3 / 4 from the lock point (F31)
N_RUN2, N_MEAS = 12, 8
N_HOLD = 2             # run 2: periods with VCTL held at the lock point while the pump's first pulses pass (L17)
G_HOLD = 0.1           # run 2: the hold's conductance (S): 0.3 mA of MDLL pump moves VCTL by 3 mV, 5 ps with C2
START_AFTER = 2.5e-9   # settling run: the first REF edge comes after the bias and pump have settled
LOCK_START = 1.5e-9    # whole IP (lock-point runs and run 2): the first REF edge comes after this
# lock-point run: reference edges at each VCTL level; the last one is measured. Each edge keeps part of the
# previous edge's error from its steady value, 0.13-0.5 of it at ss 562.5 MHz (F31: 47.5, 21.7, 1.4, -3.2,
# -3.8, -3.85 ps at a held VCTL), so the reading needs about 4 edges after the first REF edge's 36-59 ps and 2
# after level 1's step in mid-period, whose first edge starts about half the step's move from its steady value.
N_LOCK = (5, 3)
LOCK_DV = 0.003        # lock-point run: VCTL levels v_est -+ LOCK_DV
RST_RELEASE = 100e-12
TRIM_MID = 16          # doubler trim code before calibration
FIT_STEP = 2e-12       # ring-alone band sweep and tuning curve: max step (frequency only)
LEVEL_AT = 0.3e-9      # whole IP: VCTL leaves VMID here, once the divider's first count after reset is decided
SETTLE_STEP = 10e-12   # settling run: max step (the phase-domain ring has no ring-rate node)
WHOLE_STEP = gcsim.TIME_STEP  # 62 steps a cycle of the 8 GHz CLKOUT
SETTLE_MARGIN = 1.2    # settling run: length over the estimate of its hand-over and MDLL settling
SETTLED_PS, DRIFT_PS = 3.0, 0.5
G_SKIP = 2             # settle_g: periods after the hand-over left out (the injection's transient)
G_MIN_SPAN = 0.3e-12   # below this error span after the hand-over, no decay is measurable
LOCK_COUNT_DEFAULT = 32
# The monitor's ladder and comparator idle in every whole-IP deck (ladder code 0, SWAP, CMPCK and SAMPLE low): their
# 172 transistors are a sixth of gerbera_top's 997 and reach no loop node (the comparator's inputs are the held
# average and the ladder tap, its bias VBC feeds nothing else), so the whole-IP decks take their
# spice/behavioural/ stand-ins, and the two cells' idle draw, measured alone (monitor_idle), is added to power.
# The averager stays on transistors, as CLKOUT's load.
IDLE_MONITOR = ("gc_dcm_ladder", "gc_dcm_cmp")
IDLE_STOP = 0.2e-9     # monitor_idle: the run after its operating point, of which the second half is read
TOP_OP_STEP = "2p"     # whole-IP decks: the operating point's pseudo-transient step (1 ps elsewhere; C13, C16)
RING = ["v(xtop.xring.o1p)", "v(xtop.xring.o1n)"]


def lock_count():
    """LOCK_COUNT from rtl/gc_pkg.sv (the logic's one source of its constants) if the branch has it."""
    pkg = ROOT / "rtl" / "gc_pkg.sv"
    if pkg.exists():
        match = re.search(r"(?i)\bLOCK_COUNT\b\s*=\s*(\d+)", pkg.read_text())
        if not match:
            raise BenchError(f"{pkg} has no LOCK_COUNT")
        return int(match[1]), 1
    return LOCK_COUNT_DEFAULT, 0


def handover_file(run, count):
    """spice/behavioural/gc_handover.sp with its counter written for `count` samples in a row."""
    bits = max(1, int(np.ceil(np.log2(count))))
    lines, carry = ["an0 [hwin hq0b] hn0 h_and", "af0 hn0 hrefb NULL hrst hq0 hq0b h_ff"], "hq0"
    for i in range(1, bits):  # bit i toggles when all lower bits are 1 (carry); a sample out of the window clears all
        if i > 1:
            lines.append(f"ac{i} [{carry} hq{i - 1}] hc{i} h_and")
            carry = f"hc{i}"
        lines += [f"ax{i} [hq{i} {carry}] hs{i} h_xor", f"an{i} [hwin hs{i}] hn{i} h_and",
                  f"af{i} hn{i} hrefb NULL hrst hq{i} hq{i}b h_ff"]
    pattern = " ".join(f"hq{i}" if (count - 1) >> i & 1 else f"hq{i}b" for i in range(bits))
    lines.append(f"aeq [{pattern} hwin] heq h_and")
    lines.append("ado [hinj heq] hnd h_or")
    lines.append("afd hnd hrefb NULL hrst hinj hinjb h_ff")
    text = (ROOT / "spice/behavioural/gc_handover.sp").read_text()
    if "*GC_HANDOVER_COUNTER" not in text:
        raise BenchError("spice/behavioural/gc_handover.sp has no *GC_HANDOVER_COUNTER line")
    path = run.dir / "gc_handover.sp"
    path.write_text(text.replace("*GC_HANDOVER_COUNTER", "\n".join(lines)))
    return path


VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
LOGIC_WRAPPER = Path(__file__).resolve().parent / "gc_logic_cosim.sv"
# d_cosim's node order, MSB first as the wrapper's vectors: REF, RSTB, INWIN in; the rest out
LOGIC_IN = ["REF", "RSTB", "INWIN"]
LOGIC_OUT = ["INJ_EN", "CP_EN", "LFORCE", "LRSTB", "LLOCK", "LS3", "LS2", "LS1", "LS0", "LB3", "LB2", "LB1", "LB0"]
LOGIC_DELAY = 1e-12    # d_cosim and adc_bridge delays: the XSPICE default of 1 ns would shift every edge
LOGIC_EDGE = 20e-12    # dac_bridge rise and fall, as the deck's other sources
# INWIN reaches the lock detector through a two-flop synchroniser and INJ_EN is a flop output
LOGIC_LATENCY = 3
LOGIC_START_MAX = 120  # REF periods the logic may take from reset to PLL_ACQ (BIAS, BAND_SEARCH with the preset)


def vlnggen():
    """ngspice's Verilator script: in ngspice's own scripts folder next to its binary, else the usual install."""
    ngspice = shutil.which("ngspice")
    places = [Path(ngspice).resolve().parent.parent / "share/ngspice/scripts/vlnggen"] if ngspice else []
    for path in places + [VLNGGEN]:
        if path.exists():
            return path
    raise BenchError("ngspice's vlnggen script is not found: the logic cannot be built for d_cosim")


def logic_sources():
    """The RTL files of gc_logic in rtl/Makefile's SRC (their compile order), then the bench's wrapper."""
    text = (ROOT / "rtl" / "Makefile").read_text().replace("\\\n", " ")
    match = re.search(r"(?m)^SRC\s*:=\s*(.+)$", text)
    if not match:
        raise BenchError("rtl/Makefile has no SRC line")
    return [ROOT / "rtl" / name for name in match[1].split()] + [LOGIC_WRAPPER]


def build_logic(run, band):
    """Verilate gc_logic in its wrapper, BAND.PRESET = band, into a d_cosim library in the run folder."""
    if not shutil.which("verilator"):
        raise BenchError("verilator is not on PATH: the logic cannot be built for d_cosim")
    folder = run.dir / "logic_build"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    began = time.monotonic()
    command = ["ngspice", "-b", str(vlnggen()), "--", "-Wall", "--top-module", "gc_logic_cosim",
               f"-GPRESET_BAND={band}"] + [str(path) for path in logic_sources()]
    with open(folder / "build.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "build.log").read_text(errors="replace")
    # vlnggen names the library after the first *.v source; with SystemVerilog only it is ".so"
    built = folder / ".so"
    if done.returncode or "%Error" in text or "%Warning" in text or not built.exists():
        raise BenchError(f"the logic's d_cosim build failed (exit {done.returncode}); see {folder / 'build.log'}")
    library = folder / "gc_logic_cosim.so"
    built.rename(library)
    figure("logic_build_wall_s", time.monotonic() - began)
    return library


def logic_lines(library):
    """gc_logic through d_cosim: REF, RSTB and INWIN in through adc_bridge, INJ_EN, CP_EN and the reported
    bits (LFORCE, LRSTB, LLOCK, LS3-LS0 = STATUS.STATE, LB3-LB0 = BAND) out through dac_bridge."""
    digital_in = [f"l_{name.lower()}" for name in LOGIC_IN]
    digital_out = [f"l_{name.lower()}" for name in LOGIC_OUT]
    return [f".model l_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={LOGIC_DELAY:g} "
            f"fall_delay={LOGIC_DELAY:g})",
            f".model l_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise={LOGIC_EDGE:g} t_fall={LOGIC_EDGE:g})",
            f'.model l_logic d_cosim(simulation="{library}" delay={LOGIC_DELAY:g})',
            f"alogic_in [{' '.join(LOGIC_IN)}] [{' '.join(digital_in)}] l_adc",
            f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] l_logic",
            f"alogic_out [{' '.join(digital_out)}] [{' '.join(LOGIC_OUT)}] l_dac"]


def logic_word(w, names, at, vdd):
    """The unsigned number that the reported logic nodes (MSB first) hold at sample index `at`."""
    return int(sum(int(w[f"v({name})"][at] > vdd / 2) << k for k, name in enumerate(reversed(names))))


def logic_start(run, library, fref, band):
    """The logic alone from reset, INWIN low: the REF edge (0 = the first after RSTB rises) at which it
    enables the pump and releases FORCE for PLL_ACQ, after BIAS and BAND_SEARCH with the preset band."""
    vdd, per = run.vdd, 1.0 / fref
    stop = 1e-9 + (LOGIC_START_MAX + 2) * per
    save = ["v(REF)", "v(CP_EN)", "v(LFORCE)", "v(INJ_EN)"] + [f"v({name})" for name in LOGIC_OUT[4:]]
    lines = ["vdd VDD 0 {vdd}",
             f"vref REF 0 pulse(0 {{vdd}} 1e-9 20p 20p {per / 2 - 20e-12:.6e} {per:.6e})",
             f"vrstb RSTB 0 pwl(0 0 {RST_RELEASE:.3e} 0 {RST_RELEASE + 20e-12:.3e} {{vdd}})",
             "vinwin INWIN 0 0"] + logic_lines(library) + [control(stop, "logic_start", save, SETTLE_STEP)]
    run.deck("logic_start", "\n".join(lines), stop, levels=())
    t, w = run.table("logic_start", save)
    ref = crossings(t, w["v(REF)"], vdd / 2, "rise")
    cp = crossings(t, w["v(CP_EN)"], vdd / 2, "rise")
    force = crossings(t, w["v(LFORCE)"], vdd / 2, "fall")
    if not cp.size or not force.size:
        raise BenchError(f"logic_start: the logic did not reach PLL_ACQ within {LOGIC_START_MAX} REF periods")
    edge = int(np.count_nonzero(ref < cp[0])) - 1
    if abs(force[0] - cp[0]) > per / 4 or np.any(w["v(INJ_EN)"] > vdd / 2):
        raise BenchError("logic_start: FORCE does not fall with CP_EN's rise, or INJ_EN rose with INWIN low")
    got = logic_word(w, LOGIC_OUT[9:], -1, vdd)
    if got != band:
        raise BenchError(f"logic_start: the logic drives band {got}, not the preset {band}")
    figure("logic_pll_start_edge", edge)
    return edge


def commit():
    """The commit the bench runs from, for the plot's title ('-dirty' when tracked files differ)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                               text=True, check=True)
        return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def model_bench():
    """benches/model.py as a module (its block decks), with its figures printed under fit_."""
    spec = importlib.util.spec_from_file_location("gc_model_bench", Path(__file__).resolve().parent / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.figure = lambda name, value, unit="": figure("fit_" + name, value)
    return module


def top_deck(run, *, ref_delay, fref, band, vctl=None, cp_en=True, inj_at=None, stop, save, ic_vctl=None, step=WHOLE_STEP,
             hold=None, hold_c1=None):
    """Sources, gerbera_top and its 15 fF clock-driver load; band is a code or a list of (time, code).
    hold: (level steps, release time): a G_HOLD conductance from VCTL and from C1's node to the level
    ((time, level) steps), faded out over 50 ps from the release time (a bench element: it holds the start point while the pump's first
    pulses pass). hold_c1: (time, level) steps of an ideal source on C1's node (xtop.VZ) beside VCTL's."""
    vdd = run.vdd
    per = 1.0 / fref
    lines = [
        "vdd VDD 0 {vdd}",
        f"vref REF 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {per / 2 - 20e-12:.6e} {per:.6e})",
        f"vrstb RSTB 0 pwl(0 0 {RST_RELEASE:.3e} 0 {RST_RELEASE + 20e-12:.3e} {{vdd}})",
    ]
    lines += gcsim.sources(vdd, band, vctl, TRIM_MID)
    lines.append(f"vinj INJ_EN 0 pwl(0 0 {inj_at:.6e} 0 {inj_at + 20e-12:.6e} {{vdd}})" if inj_at else "vinj INJ_EN 0 0")
    lines.append(_cp_en(cp_en))
    lines.append("vforce FORCE 0 0")
    lines += ["vsample SAMPLE 0 0", "vswap SWAP 0 0", "vcmpck CMPCK 0 0"] + [f"vd{k} D{k} 0 0" for k in range(7)]
    lines.append("xtop REF B0 B1 B2 B3 T0 T1 T2 T3 T4 INJ_EN CP_EN FORCE RSTB SAMPLE D0 D1 D2 D3 D4 D5 D6 "
                 "SWAP CMPCK CLKOUT DIV INWIN CMP VCTL VDD 0 gerbera_top")
    lines.append("cload CLKOUT 0 15f")
    if hold_c1 is not None:
        lines.append(f"vhz xtop.VZ 0 {gcsim.pwl(hold_c1)}")
    if hold is not None:
        level, release = hold
        # Hold C1's node as well, because the MDLL pump charges C1 directly.
        lines += [f"vhctl HCTL 0 pwl(0 1 {release:.6e} 1 {release + 50e-12:.6e} 0)", f"vhlvl HLVL 0 {gcsim.pwl(level)}",
                  f"bhold VCTL 0 I = {G_HOLD:g}*v(HCTL)*(v(VCTL)-v(HLVL))",
                  f"bholdz xtop.VZ 0 I = {G_HOLD:g}*v(HCTL)*(v(xtop.VZ)-v(HLVL))"]
    # Start values: the ring's kick, and the slow nodes that the 2 ns pseudo-transient of the
    # operating point cannot settle (the filter's 10 pF, VMID's 100 k divider, the pump's replica
    # and dump nodes, which its amplifiers hold at VCTL).
    if vctl is not None:
        ic_vctl = vctl if isinstance(vctl, float) else vctl[0][1]
    elif ic_vctl is None:
        ic_vctl = vdd / 2
    ic = ["v(xtop.xring.o1p)={vdd}", "v(xtop.xring.o1n)=0", f"v(xtop.VMID)={vdd / 2:.6f}"]
    ic += [f"v({node})={ic_vctl:.6f}" for node in ("xtop.xcp.rep", "xtop.xcp.dump")]
    if vctl is None:
        ic += [f"v(VCTL)={ic_vctl:.6f}", f"v(xtop.VZ)={ic_vctl:.6f}"]
    lines.append(".ic " + " ".join(ic))
    lines.append(control(stop, "DECKNAME", save, step, op_step=TOP_OP_STEP))
    return "\n".join(lines), save


def top_cells(run):
    """The run's cells with the idle monitor's ladder and comparator as stand-ins (IDLE_MONITOR), for the
    whole-IP decks. Decks run in threads, so each writes its own copy and moves it into place whole."""
    path = run.dir / "cells_top.spice"
    made = run.cells_with(list(IDLE_MONITOR), f"top_{os.getpid()}_{threading.get_ident()}")
    os.replace(made, path)
    return path


def monitor_idle(run):
    """The idle draw (W) of the monitor's ladder and comparator that the whole-IP decks hold as stand-ins: the
    two transistor cells on a supply of their own with gerbera_top's idle inputs (ladder code 0, SWAP and the
    comparator's clock low, its bias VBC from gc_bias, its held input at half supply)."""
    lines = ["vdd VDD 0 {vdd}", "vddm VDDM 0 {vdd}", "vin VIN 0 {vdd/2}",
             "xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
             "xlad 0 0 0 0 0 0 0 VREF VDDM 0 gc_dcm_ladder",
             "xcmp VIN VREF 0 0 CMP VBC VDDM 0 gc_dcm_cmp",
             control(IDLE_STOP, "monitor_idle", ["i(vddm)"], WHOLE_STEP)]
    run.deck("monitor_idle", "\n".join(lines), IDLE_STOP)
    t, w = run.table("monitor_idle", ["i(vddm)"])
    idle = -float(np.mean(w["i(vddm)"][t >= IDLE_STOP / 2])) * run.vdd
    figure("power_monitor_idle_mw", idle * 1e3)
    return idle


def whole_ip_curve(curve, f_probe, vdd, target):
    """The ring alone's tuning curve (band_and_vctl's) scaled to the whole IP by its probe at VMID (f_probe):
    (levels, frequencies, the scale, and the level for `target` Hz, the lock point's estimate)."""
    ratio = f_probe / float(np.interp(vdd / 2, curve["levels"], curve["f"]))
    levels, f_fit = curve["levels"], curve["f"] * ratio
    return levels, f_fit, ratio, float(np.interp(target, f_fit, levels))


def _cp_en(cp_en):
    if cp_en is True:
        return "vcpen CP_EN 0 {vdd}"
    if cp_en:  # the time the pump is enabled
        return f"vcpen CP_EN 0 pwl(0 0 {cp_en:.6e} 0 {cp_en + 20e-12:.6e} {{vdd}})"
    return "vcpen CP_EN 0 0"


def run_top(run, name, stop, **kw):
    body, save = top_deck(run, stop=stop, **kw)
    run.deck(name, body.replace("DECKNAME", name), stop, cells=top_cells(run))
    return run.table(name, save)


def ring_rig(run, name, stop, band, vctl, step=1e-12):
    """The ring alone (gc_ring and gc_bias on transistors, mux A idle); band and vctl: codes/levels or steps."""
    vdd = run.vdd
    lines = ["vdd VDD 0 {vdd}", "vrefp REFP 0 0", "vrefn REFN 0 {vdd}", "vsel SEL 0 0", "vselb SELB 0 {vdd}"]
    lines += gcsim.sources(vdd, band, vctl, TRIM_MID)
    lines += ["xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
              "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
              ".ic v(xring.o1p)={vdd} v(xring.o1n)=0", control(stop, name, ["v(xring.o1p)", "v(xring.o1n)"], step)]
    run.deck(name, "\n".join(lines), stop, levels=("gc_ring",))
    t, w = run.table(name, ["v(xring.o1p)", "v(xring.o1n)"])
    return t, {RING[0]: w["v(xring.o1p)"], RING[1]: w["v(xring.o1n)"]}


def staircase_freqs(t, w, n, p=RING[0], q=RING[1]):
    """Ring frequency on each level of a gcsim.staircase of n levels (SWEEP_START, SWEEP_DWELL)."""
    s, d = gcsim.SWEEP_START, gcsim.SWEEP_DWELL
    return np.array([ring_freq(t, w, s + (k + 0.3) * d, s + (k + 1) * d, p, q) for k in range(n)])


def tap_delay(t, w, vdd, t0, t1, o4p, o4n, t4n):
    """Mean delay from the (o4n - o4p) rising crossing to T4N's rising half-supply crossing in [t0, t1]."""
    own = diff_cross(t, w[o4n], w[o4p])
    tap = crossings(t, w[t4n], vdd / 2, "rise")
    tap = tap[(tap >= t0) & (tap <= t1)]
    delays = []
    for x in tap:
        before = own[own < x]
        if before.size:
            delays.append(x - before[-1])
    if len(delays) < 2:
        raise BenchError("tap delay: too few T4N edges")
    return float(np.mean(delays))


def edge_errors(per, refp, own, refg, fbg):
    """Per REF edge at mux A: (time, error at the mux, error at the PFD pins). The mux error is the nearest own
    edge within per/16; the PFD error the nearest FBG to the REFG edge within half a reference period."""
    rows = []
    for r in refp:
        near = own[np.abs(own - r) <= per / 16]
        g = refg[(refg > r - per / 2) & (refg <= r + per / 2)]
        if not near.size or not g.size:
            continue
        g = g[np.argmin(np.abs(g - r))]
        fb = fbg[np.abs(fbg - g) <= per / 2]
        if not fb.size:
            continue
        rows.append((r, near[np.argmin(np.abs(near - r))] - r, fb[np.argmin(np.abs(fb - g))] - g))
    return np.array(rows).reshape(-1, 3)


def meeting_delay(t, w, vdd, ref, refg, fbg, after):
    """From a run with REF's pulse delayed by some time and no injection: the REF delay that puts REFG's
    rising edge on FBG's first one after `after`, and that FBG edge. REF's pulse starts 10 ps before its
    half-supply crossing (20 ps rise)."""
    ref_up = crossings(t, w[ref], vdd / 2, "rise")
    refg_up = crossings(t, w[refg], vdd / 2, "rise")
    fbg_up = crossings(t, w[fbg], vdd / 2, "rise")
    fbg_up = fbg_up[fbg_up > after]
    if ref_up.size < 1 or refg_up.size < 1 or fbg_up.size < 1:
        raise BenchError(f"start phase: REF, REFG or FBG has no edge after {after:g} s")
    d_ref = refg_up[0] - (ref_up[0] - 10e-12)  # from the pulse's start (its delay) to REFG's crossing
    return fbg_up[0] - d_ref, fbg_up[0]


def pll_start_delay(t, w, vdd, per, edge, lead, after):
    """From a run of the settling circuit with the pump off (REF's pulse delayed by some time, no injection):
    the REF delay in [after - per/2, after - per/2 + T_FB) that puts REFG's edge number `edge` (0 = the first)
    `lead` ahead of an FBG edge. The FBG edges keep the period T_FB that they have after `after` (VCTL stays
    at the preset until the logic enables the pump), so the run needs a few of them."""
    ref_up = crossings(t, w["v(REF)"], vdd / 2, "rise")
    refg_up = crossings(t, w["v(REFG)"], vdd / 2, "rise")
    fbg_up = crossings(t, w["v(FBG)"], vdd / 2, "rise")
    late = fbg_up[fbg_up > after]
    if ref_up.size < 1 or refg_up.size < 1 or late.size < 3:
        raise BenchError(f"start phase: REF or REFG has no edge, or FBG fewer than 3 after {after:g} s")
    d_ref = refg_up[0] - (ref_up[0] - 10e-12)  # from the pulse's start (its delay) to REFG's crossing
    t_fb = float(np.mean(np.diff(late)))
    base = late[0] - lead - d_ref - edge * per
    j = int(np.ceil((after - per / 2 - base) / t_fb))
    return base + j * t_fb, t_fb


def predicted_delay(delay, fb_edge, f_probe, f_level, since=0.0):
    """The REF delay that meets the same FBG edge in a run whose VCTL moves to another level at `since`: the
    ring cycles from then to that edge are the same, so that span scales with the ring's period."""
    return delay + (fb_edge - since) * (f_probe / f_level - 1.0)


def fit_g(err, skip=G_SKIP, min_span=G_MIN_SPAN):
    """MDLL gain a cycle from the PFD-pin errors after the hand-over: least squares of
    e[k+1] - e_inf = (1 - g)(e[k] - e_inf) over the periods from `skip` on. None when the error spans less
    than min_span there (no decay to measure)."""
    e = np.asarray(err, dtype=float)[skip:]
    if e.size < 4 or not np.all(np.isfinite(e)):
        raise BenchError(f"settle_g: {e.size} errors after the transient, or not all finite")
    if np.ptp(e) < min_span:
        return None
    a, _ = np.polyfit(e[:-1], e[1:], 1)
    return 1.0 - float(a)


PAIR_SKEW = 20e-12     # pump pairs: FB late (UP longer) or early (DN longer) by this beside the pairs


def pump_pairs(run, v):
    """The PLL and MDLL pumps as the loop drives them, VCTL and VZ held at v: gc_pfd (its REFG through a
    second gc_pfd's gate, gc_lockwin on its outputs) makes UP and DN pairs at FB = REF, then with FB late and
    early by PAIR_SKEW, three of each 1 ns apart, into one gc_cp with INJ_EN low and one with it high. Each
    train's mean net charge (its first pulse left out) at its mean pin error e gives Icp_up and Icp_dn from
    the pairs, and the pair offset, the error at which a pair's net charge is zero (as benches/model.py
    reads its pump deck, at one level and without the replay)."""
    vdd = run.vdd
    n, gap, t0 = 3, 1e-9, 1.5e-9
    times = [t0 + k * gap for k in range(3 * n)]
    skews = [0.0] * n + [PAIR_SKEW] * n + [-PAIR_SKEW] * n
    trains = {"pair": slice(1, n), "up": slice(n + 1, 2 * n), "dn": slice(2 * n + 1, 3 * n)}

    stop = times[-1] + gap
    lines = ["vdd VDD 0 {vdd}", "vhi HI 0 {vdd}", "vmidx VMIDX 0 {vdd/2}",
             f"vref REF 0 {gcsim.pulse_train(vdd, times, 0.5e-9)}",
             f"vfb FB 0 {gcsim.pulse_train(vdd, [t + s for t, s in zip(times, skews)], 125e-12)}",
             "xr VDD REF HI ru rub rd rdb REFG VDD 0 gc_pfd",
             "xpfd REFG FB HI UP UPB DN DNB FBG VDD 0 gc_pfd",
             "xlw REFG FBG INWIN VDD 0 gc_lockwin"]
    for mode in (0, 1):
        lines += [f"xb{mode} VDD ib{mode} vbp{mode} vbc{mode} vm{mode} VDD 0 gc_bias",
                  f"xcp{mode} UP UPB DN DNB ib{mode} HI 0 {'HI' if mode else '0'} VMIDX vc{mode} vz{mode} VDD 0 gc_cp",
                  f"vc{mode} vc{mode} 0 {v:.5f}", f"vz{mode} vz{mode} 0 {v:.5f}"]
    save = ["v(REFG)", "v(FBG)", "i(vc0)", "i(vz0)", "i(vc1)", "i(vz1)"]
    lines.append(control(stop, "pump_pairs", save))
    run.deck("pump_pairs", "\n".join(lines), stop)
    t, w = run.table("pump_pairs", save)
    refg = crossings(t, w["v(REFG)"], vdd / 2, "rise")
    fbg = crossings(t, w["v(FBG)"], vdd / 2, "rise")
    err = []
    for t1 in times:
        r = refg[(refg > t1) & (refg < t1 + 0.3e-9)]
        f = fbg[(fbg > t1 - 0.1e-9) & (fbg < t1 + 0.4e-9)]
        if not r.size or not f.size:
            raise BenchError(f"pump_pairs: no REFG or FBG edge after the REF edge at {t1:g} s")
        err.append(f[0] - r[0])
    err = np.array(err)
    e = {k: float(np.mean(err[sl])) for k, sl in trains.items()}
    out = {}
    for mode, label in ((0, "pll"), (1, "mdll")):
        icp, offset = pair_offset(t, w[f"i(vc{mode})"] + w[f"i(vz{mode})"], times, trains, e)  # the pump's output
        out[f"icp_{label}"], out[f"offset_{label}"] = icp, offset
        figure(f"fit_icp_{label}_ua", icp * 1e6)
        figure(f"fit_pair_offset_{label}_ps", offset * 1e12)
    figure("fit_pfd_err_pair_ps", e["pair"] * 1e12)
    return out


def pair_offset(t, i, times, trains, e):
    """Pump current and pair offset from its output current i(t): each train's mean net charge over
    [edge - 20 ps, edge + 0.75 ns] less the current 0.5 ns before the first edge, against the train's mean
    pin error e[train]. Icp = mean of (Q_up - Q_pair)/(e_up - e_pair) and (Q_dn - Q_pair)/(e_dn - e_pair);
    the offset is the error at which a pair's net charge is zero, -(Q_pair - Icp e_pair)/Icp."""
    base = np.interp(times[0] - 0.5e-9, t, i)
    q = {}
    for key, sl in trains.items():
        spans = [(t >= a - 20e-12) & (t <= a + 0.75e-9) for a in times[sl]]
        if not spans or any(np.count_nonzero(m) < 3 for m in spans):
            raise BenchError(f"pump pairs: the {key} train has a pulse with no samples")
        q[key] = np.mean([np.trapezoid(i[m] - base, t[m]) for m in spans])
    i_up = (q["up"] - q["pair"]) / (e["up"] - e["pair"])
    i_dn = (q["dn"] - q["pair"]) / (e["dn"] - e["pair"])
    icp = (i_up + i_dn) / 2
    if not icp > 0:
        raise BenchError(f"pump pairs: pump current {icp * 1e6:.3g} uA from the trains")
    return float(icp), float(-(q["pair"] - icp * e["pair"]) / icp)


def pll_handover(f_of_v, fref, v0, e0, icp, r, c1, c2, window, count, limit=4000, sub=40):
    """PLL mode from the preset, a reference period at a time: the pump's charge Icp e on C2 at each edge,
    C2 and C1 sharing through R, the ring's phase over the period from f(VCTL). Returns the period at which
    `count` samples in a row inside the lock window complete, the error then, and C1's node (VCTL's mean)."""
    per = 1.0 / fref
    vc = vz = v0
    e, run_len, dt = e0, 0, per / sub
    for k in range(limit):
        vc += icp * e / c2  # e > 0: FB late, UP
        cycles = 0.0
        for _ in range(sub):
            i = (vc - vz) / r
            vc -= i * dt / c2
            vz += i * dt / c1
            cycles += f_of_v(vc) * dt
        e += (8.0 - cycles) / f_of_v(vc)
        run_len = run_len + 1 if abs(e) < window else 0
        if run_len >= count:
            return k + 1, e, vz
    raise BenchError(f"settling length: PLL mode does not reach {count} periods in the lock window within {limit}")


def settle_length(f_of_v, dfdv, fref, v0, e0, pump, filt, window, count, latency=None):
    """Reference periods the settling run needs from the start of PLL mode: PLL pull-in to the hand-over
    (pll_handover) and the logic's latency, then the MDLL loop (g = 8 K_T Icp_M / (C1 + C2)) from the
    frequency error it is handed until |e| and its drift over N_MEAS periods are half their limits, times
    SETTLE_MARGIN, then N_MEAS measured periods. With the logic in the loop (latency given, not None) the
    run also needs, if longer, the hand-over times SETTLE_MARGIN and then the `count` samples and the
    latency that the logic takes in MDLL mode to LOCKED."""
    per = 1.0 / fref
    k_ho, _, v_ho = pll_handover(f_of_v, fref, v0, e0, pump["icp_pll"], filt["r"], filt["c1"], filt["c2"], window, count)
    f = f_of_v(v_ho)
    k_t = dfdv(v_ho) / f ** 2
    g = 8 * k_t * pump["icp_mdll"] / (filt["c1"] + filt["c2"])
    if not 0 < g < 1:
        raise BenchError(f"settling length: MDLL gain {g:.4f} a cycle from the measured pump and curve")
    e_mdll = abs(8 / f - per)
    tol = min(SETTLED_PS / 2, DRIFT_PS / (2 * N_MEAS * g)) * 1e-12
    n_mdll = int(np.ceil(np.log(max(e_mdll, tol) / tol) / -np.log(1 - g)))
    n_ho = k_ho + (latency or 0) + 1
    n = int(np.ceil(SETTLE_MARGIN * (n_ho + n_mdll))) + N_MEAS
    if latency is not None:
        n = max(n, int(np.ceil(SETTLE_MARGIN * n_ho)) + count + latency + 1)
    return n, dict(k_ho=k_ho, v_ho=v_ho, f_ho=f, g=g, e_mdll=e_mdll, n_mdll=n_mdll)


def ring_params(levels, f_fit, tap_delay, sel_open, sel_close):
    """The deck lines that set the phase-domain ring's curve, tap delay and SEL's points."""
    pairs = ", ".join(f"{v:.6f}, {f:.6e}" for v, f in zip(levels, f_fit))
    return (f".func gc_ring_freq(v) {{pwl(v, {pairs})}}\n"
            f".param gc_tap_delay={tap_delay:.4e} gc_sel_open={sel_open:.4e} gc_sel_close={sel_close:.4e}")


def settle_deck(run, *, fref, band, ref_delay, stop, save, ring_lines, logic=None, cp_en=False, inj=True,
                step=SETTLE_STEP, v_start=None):
    """The settling circuit: transistor bias, reference buffer, PFD, pump, filter and lock window around
    the phase-domain ring and divider. Its hand-over drives INJ_EN: the counter (inj=True), INJ_EN low
    (inj=False) or high from a time (inj a time), with cp_en setting CP_EN the same way; or, given logic
    (gc_logic's d_cosim library), the logic drives CP_EN and INJ_EN from REF, RSTB and INWIN. It starts
    from VCTL at VMID (the preset) unless v_start is given."""
    vdd = run.vdd
    per = 1.0 / fref
    lines = ["vdd VDD 0 {vdd}",
             f"vref REF 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {per / 2 - 20e-12:.6e} {per:.6e})",
             f"vrstb RSTB 0 pwl(0 0 {RST_RELEASE:.3e} 0 {RST_RELEASE + 20e-12:.3e} {{vdd}})"]
    if logic:
        lines += ["vforce FORCE 0 0", ring_lines,
                  # Lower trtol to 2, because the run stopped with "timestep too small" at the default 7 (at
                  # the phase-domain ring's FB and WIN edges) and at 3 (ff, 437.5 MHz, while the logic holds
                  # the pump off before PLL mode); xtrtol is the same for the logic's bridges.
                  ".options trtol=2 xtrtol=2"]
        lines += logic_lines(logic)
    else:
        lines += [_cp_en(cp_en), "vforce FORCE 0 0", ring_lines,
                  # trtol 3: at the default 7 the run stopped at the phase-domain ring's FB and WIN edges with
                  # "timestep too small"; xtrtol is the value used once the hand-over's XSPICE counter is in
                  ".options trtol=3 xtrtol=3"]
    lines += gcsim.sources(vdd, band, None, TRIM_MID)
    lines += ["xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
              "xref REF REFP REFN REFG VCTL VBP B0 B1 B2 B3 VDD 0 gc_refbuf",
              "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
              "xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD 0 gc_div8",
              "xpfd REFG T4N WIN UP UPB DN DNB FBG VDD 0 gc_pfd",
              "xcp UP UPB DN DNB IBN CP_EN FORCE INJ_EN VMID VCTL VZ VDD 0 gc_cp",
              "xlpf VCTL VZ 0 gc_lpf",
              "xlw REFG FBG INWIN VDD 0 gc_lockwin"]
    if not logic:
        lines.append(_inj_source(inj))
    v0 = vdd / 2 if v_start is None else v_start
    ic = ["v(xring.x)=1", "v(xring.y)=0", "v(xring.jmp)=0", "v(xring.tm)=0", f"v(VMID)={vdd / 2:.6f}", f"v(VCTL)={v0:.6f}",
          f"v(VZ)={v0:.6f}"]
    ic += [f"v({node})={v0:.6f}" for node in ("xcp.rep", "xcp.dump")]
    lines.append(".ic " + " ".join(ic))
    lines.append(control(stop, "DECKNAME", save, step))
    return "\n".join(lines)


def _inj_source(inj):
    if inj is True:
        return "xho REF INWIN RSTB INJ_EN VDD 0 gc_handover"
    if inj:
        return f"vinj INJ_EN 0 pwl(0 0 {inj:.6e} 0 {inj + 20e-12:.6e} {{vdd}})"
    return "vinj INJ_EN 0 0"


def run_settle(run, name, stop, cells, handover=None, **kw):
    """A settling deck; handover: the counter's file (handover_file), which the deck includes."""
    body = settle_deck(run, stop=stop, **kw).replace("DECKNAME", name)
    include = [ROOT / "spice/behavioural/gc_ring.sp"] + ([handover] if handover else [])
    run.deck(name, body, stop, levels=(), cells=cells, include=include)
    return run.table(name, kw["save"])


class StartPhaseMiss(BenchError):
    """The first REF edge missed SEL's window by about a ring cycle: shift is the move that meets it."""

    def __init__(self, shift):
        super().__init__(f"the first REF edge lies {shift * 1e12:.1f} ps from the edge that SEL selects")
        self.shift = shift


def replaced_shift(refp, own, sel_up, sel_dn, delay, per):
    """The own edge inside SEL's first window after `delay` less the REF edge at mux A nearest it."""
    ups = sel_up[sel_up > delay - per / 2]
    if not ups.size:
        raise BenchError("no SEL window after the first REF edge")
    downs = sel_dn[sel_dn > ups[0]]
    inside = own[(own >= ups[0]) & (own <= (downs[0] if downs.size else ups[0] + per / 8))]
    if not inside.size or not refp.size:
        raise BenchError("no own edge inside SEL's first window")
    return float(inside[0] - refp[np.argmin(np.abs(refp - inside[0]))])


def lock_point_run(run, name, levels, delay, fref, band):
    """The whole IP with the injection on from the first REF edge (placed on the replaced edge) and the pump
    enabled from the start, VCTL and C1's node held by ideal sources: at VMID until LEVEL_AT (as in the fit), then at
    levels[0] for N_LOCK[0] reference edges and at levels[1] (stepped in mid-period) for N_LOCK[1] more. Per level,
    from its last edge: the pump's net charge over that reference period (what the two sources take in), the
    PFD-pin error, SEL's half-supply points against the own edge at mux B, and the tap's delay."""
    vdd, per = run.vdd, 1.0 / fref
    t_step = delay + (N_LOCK[0] - 0.5) * per
    stop = delay + (sum(N_LOCK) - 0.5) * per + 0.05e-9
    save = ["v(xtop.REFP)", "v(xtop.REFN)", "v(xtop.xring.o4p)", "v(xtop.xring.o4n)", "v(xtop.t4n)", "v(xtop.REFG)",
            "v(xtop.FBG)", "v(xtop.SEL)", "i(vctl)", "i(vhz)"]
    steps = [(0.0, vdd / 2), (LEVEL_AT, float(levels[0])), (t_step, float(levels[1]))]
    # Enable the pump from the start, as the sequencer does in PLL mode: enabled with the injection, the MDLL
    # pump's balance loop starts from off and its charge drifts for periods (doc/failures.md L24).
    t, w = run_top(run, name, stop, ref_delay=delay, fref=fref, band=band, vctl=steps, cp_en=True,
                   inj_at=delay - per / 2, save=save, hold_c1=steps)
    refp = diff_cross(t, w["v(xtop.REFP)"], w["v(xtop.REFN)"])
    own = diff_cross(t, w["v(xtop.xring.o4n)"], w["v(xtop.xring.o4p)"])
    rows = edge_errors(per, refp, own, crossings(t, w["v(xtop.REFG)"], vdd / 2, "rise"),
                       crossings(t, w["v(xtop.FBG)"], vdd / 2, "rise"))
    sel_up = crossings(t, w["v(xtop.SEL)"], vdd / 2, "rise")
    sel_dn = crossings(t, w["v(xtop.SEL)"], vdd / 2, "fall")
    shift = replaced_shift(refp, own, sel_up, sel_dn, delay, per)
    if abs(shift) > per / 32:
        raise StartPhaseMiss(shift)
    index = np.rint((rows[:, 0] - delay) / per).astype(int)   # the REF edge each row belongs to (0 = the first)
    current = w["i(vctl)"] + w["i(vhz)"]
    out = dict(errs=[], e_ss=[], charge=[], sel_open=[], sel_close=[], d_tap=[])
    for lv in range(2):
        k = sum(N_LOCK[:lv + 1]) - 1
        if not np.any(index == k):
            raise BenchError(f"{name}: REF edge {k} has no own edge and FBG edge near it (edges found: {index.tolist()})")
        row = rows[int(np.nonzero(index == k)[0][0])]
        out["errs"].append([float(rows[index == j, 2][0]) if np.any(index == j) else float("nan")
                            for j in range(sum(N_LOCK[:lv]), k + 1)])
        out["e_ss"].append(float(row[2]))
        # the charge from half a period before the edge; 20 ps short of the step before level 1
        lo, hi = delay + (k - 0.5) * per, delay + (k + 0.5) * per - (20e-12 if lv == 0 else 0.0)
        span = (t >= lo) & (t <= hi)
        out["charge"].append(float(np.trapezoid(current[span], t[span])))
        replaced = nearest(own, row[0], per / 16)
        out["sel_open"].append(nearest(sel_up, replaced, per / 8) - replaced)
        out["sel_close"].append(nearest(sel_dn, replaced, per / 8) - replaced)
        end = t_step if lv == 0 else stop
        out["d_tap"].append(tap_delay(t, w, vdd, row[0] - per / 2, end, "v(xtop.xring.o4p)", "v(xtop.xring.o4n)",
                                      "v(xtop.t4n)"))
    return dict(errs=out["errs"], e_ss=out["e_ss"], charge=out["charge"],
                sel_open=float(np.mean(out["sel_open"])), sel_close=float(np.mean(out["sel_close"])),
                d_tap=float(np.mean(out["d_tap"])))


def find_lock_point(run, held, delay, fref, band):
    """The whole IP's MDLL lock point from lock_point_run at the two held levels (run again with REF moved
    where REF missed SEL): the run's record, the level where the pump's net charge a period is zero, the
    PFD-pin error there, and the REF delay of the run that was used."""
    try:
        point = lock_point_run(run, "lock_point", held, delay, fref, band)
    except StartPhaseMiss as miss:
        print(f"lock_point: {miss}; run again with REF moved by that", file=sys.stderr)
        figure("lock_point_moved_ps", miss.shift * 1e12)
        delay += miss.shift
        point = lock_point_run(run, "lock_point_moved", held, delay, fref, band)
    for k, lv in enumerate(held):
        figure(f"lock_point_{k}_vctl_v", lv)
        if np.isfinite(point["errs"][k][0]):
            figure(f"lock_point_{k}_first_err_ps", point["errs"][k][0] * 1e12)
        figure(f"lock_point_{k}_err_ps", point["e_ss"][k] * 1e12)
        for j, e in enumerate(point["errs"][k]):  # every edge of the level: how fast the injection forgets
            if np.isfinite(e):
                figure(f"lock_point_{k}_edge_{j}_err_ps", e * 1e12)
        figure(f"lock_point_{k}_charge_fc", point["charge"][k] * 1e15)
    (q1, q2), (e1, e2) = point["charge"], point["e_ss"]
    if abs(e2 - e1) < 0.2e-12 or q1 == q2:
        raise BenchError(f"lock point: the error moves {abs(e2 - e1) * 1e12:.3f} ps and the charge "
                         f"{abs(q2 - q1) * 1e15:.3f} fC between the two levels")

    # interpolate to the level where the pump's net charge a period is zero
    v_lock = held[0] - q1 * (held[1] - held[0]) / (q2 - q1)
    e_lock = e1 - q1 * (e2 - e1) / (q2 - q1)
    figure("lock_point_vctl_v", v_lock)
    figure("lock_point_err_ps", e_lock * 1e12)
    return point, v_lock, e_lock, delay


def main():
    args = gcsim.arguments("loop bench", fref=True, flags={
        "logic": "settling run with gc_logic through d_cosim in place of the hand-over counter (the loop_logic rig)"})
    fref = args.fref
    run = gcsim.Runner(args)
    vdd, per = run.vdd, 1.0 / fref
    target = 8 * fref
    tr = per / 8
    corner = os.environ.get("SIGNOFF_CORNER", "dev")
    blocks = model_bench()
    pool = ThreadPoolExecutor(max_workers=2)
    began = time.monotonic()

    # ---- fits: pump pairs and lock window beside the ring's band and tuning curve and the whole IP at VMID ----
    def pump_and_window():
        return pump_pairs(run, vdd / 2), blocks.measure_lockwin(run)["lockwin"]
    side = pool.submit(pump_and_window)
    idle = pool.submit(monitor_idle, run)
    filt = blocks.filter_values(run.cells, run.header)

    curve, vmid_hz, ip_runs = {}, [], {}
    probe_end = LOCK_START + per + 0.3e-9

    def fit_ip(b):
        """The whole IP in band b, VCTL held at VMID, pump and injection off: its frequency against the ring
        alone's, and the FBG edges that place REF in the runs below (the start-phase probe)."""
        # Run it at the lock-point run's step, so that the divider's first count after reset is the same.
        probe = RING + ["v(REF)", "v(xtop.REFG)", "v(xtop.FBG)"]
        return run_top(run, f"fit_ip_{b}", probe_end, ref_delay=1e-9, fref=fref, band=b, cp_en=False, save=probe,
                       vctl=vdd / 2)

    def sweep(name, stop, steps):
        t, w = ring_rig(run, name, stop, steps, vdd / 2, FIT_STEP)
        s, d = gcsim.SWEEP_START, gcsim.SWEEP_DWELL
        vmid_hz.extend(ring_freq(t, w, s + (k + 0.3) * d, s + (k + 1) * d) for k in range(gcsim.BANDS))
        b = int(np.argmin(np.abs(np.array(vmid_hz) - target)))  # the band that band_and_vctl tries first
        ip_runs[b] = pool.submit(fit_ip, b)
        return t, w

    band, v0, slope = gcsim.band_and_vctl(sweep, lambda name, stop, b, steps: ring_rig(run, name, stop, b, steps, FIT_STEP),
                                          target, vdd, curve=curve)

    def logic_for_band():
        library = build_logic(run, band)
        return library, logic_start(run, library, fref, band)
    if args.logic:
        logic = pool.submit(logic_for_band)
    if band not in ip_runs:
        ip_runs[band] = pool.submit(fit_ip, band)
    t, w = ip_runs[band].result()
    f_probe = ring_freq(t, w, 1.2e-9, probe_end)
    levels, f_fit, ratio, v_est = whole_ip_curve(curve, f_probe, vdd, target)

    def f_of_v(v):
        return float(np.interp(v, levels, f_fit))

    def dfdv(v):
        k = int(np.clip(np.searchsorted(levels, v), 1, levels.size - 1))
        return float((f_fit[k] - f_fit[k - 1]) / (levels[k] - levels[k - 1]))
    figure("fit_ip_over_ring_alone", ratio)
    figure("fit_vctl_for_8fref_v", v_est)
    figure("fit_kvco_local_ghz_per_v", dfdv(v_est) / 1e9)
    lock_probe = meeting_delay(t, w, vdd, "v(REF)", "v(xtop.REFG)", "v(xtop.FBG)", LOCK_START)
    pump, window = side.result()
    figure("cost_fits_wall_s", time.monotonic() - began)

    # ---- the whole IP's MDLL lock point: injection and pump on, VCTL held at two levels ----
    began = time.monotonic()
    held = (v_est - LOCK_DV, v_est + LOCK_DV)
    # The divider's count after reset can differ by one ring edge from the fit's, so REF misses SEL there.
    lock_delay = predicted_delay(*lock_probe, f_probe, f_of_v(held[0]), LEVEL_AT)
    point, v_lock, e_lock, lock_delay = find_lock_point(run, held, lock_delay, fref, band)
    figure("pair_offset_mdll_ps", pump["offset_mdll"] * 1e12)
    sel_open, sel_close, d_tap = point["sel_open"], point["sel_close"], point["d_tap"]
    figure("lock_point_sel_open_ps", sel_open * 1e12)
    figure("lock_point_sel_close_ps", sel_close * 1e12)
    figure("lock_point_tap_delay_ps", d_tap * 1e12)
    lock_wall = time.monotonic() - began
    figure("cost_lock_point_wall_s", lock_wall)

    # ---- run 2 (whole IP from its lock point) beside run 1 (settling) ----
    ref2 = predicted_delay(lock_delay, lock_delay, f_of_v(held[0]), f_of_v(v_lock), LEVEL_AT)
    stop2 = ref2 + N_RUN2 * per
    save2 = RING + ["v(xtop.xring.o4p)", "v(xtop.xring.o4n)", "v(xtop.REFP)", "v(xtop.REFN)", "v(xtop.REFG)",
                    "v(xtop.FBG)", "v(xtop.SEL)", "v(VCTL)", "v(CLKOUT)", "i(vdd)"]
    whole = pool.submit(run_top, run, "whole_ip", stop2, ref_delay=ref2, fref=fref, band=band, inj_at=ref2 - per / 2,
                        save=save2, ic_vctl=vdd / 2, cp_en=True,
                        hold=([(0.0, vdd / 2), (LEVEL_AT, v_lock)], ref2 + (N_HOLD - 0.5) * per))
    figure("run2_hold_periods", N_HOLD)

    count, from_pkg = lock_count()
    figure("settle_lock_count", count)
    figure("settle_lock_count_from_pkg", from_pkg)
    cells = run.cells_with(["gc_div8"], "settle")
    ring_lines = ring_params(levels, f_fit, d_tap, sel_open, sel_close)
    if args.logic:
        t, w, n_settle, start_edge = settle_with_logic(run, logic, cells, ring_lines, fref, band, tr, f_of_v, dfdv,
                                                       pump, filt, window, count)
    else:
        n_settle, est = settle_length(f_of_v, dfdv, fref, vdd / 2, tr / 4, pump, filt, window, count)
        figure("settle_est_handover_cycle", est["k_ho"])
        figure("settle_est_g", est["g"])
        figure("settle_est_mdll_cycles", est["n_mdll"])
        handover = handover_file(run, count)
        probe_stop = START_AFTER + per + 0.5e-9
        save = ["v(REF)", "v(REFG)", "v(FBG)"]
        t, w = run_settle(run, "settle_phase", probe_stop, cells, handover, fref=fref, band=band, ref_delay=1e-9,
                          cp_en=False, save=save, ring_lines=ring_lines, inj=False)
        ref_delay = meeting_delay(t, w, vdd, "v(REF)", "v(REFG)", "v(FBG)", START_AFTER)[0] - tr / 4
        # REF a quarter ring period ahead of the feedback edge
        while ref_delay > START_AFTER + per:
            ref_delay -= per
        while ref_delay < START_AFTER - per / 2:
            ref_delay += per
        figure("settle_start_phase_ps", tr / 4 * 1e12)
        stop = ref_delay + n_settle * per
        save = ["v(REFP)", "v(REFN)", "v(xring.pu)", "v(REFG)", "v(FBG)", "v(VCTL)", "v(INJ_EN)", "v(INWIN)"]
        t, w = run_settle(run, "settle", stop, cells, handover, fref=fref, band=band, ref_delay=ref_delay,
                          cp_en=ref_delay + per / 8, save=save, ring_lines=ring_lines)
    figure("settle_cost_wall_s", run.seconds["settle"][0] + run.seconds["settle_phase"][0])
    figure("settle_cost_sim_ns", run.seconds["settle"][1] * 1e9)
    rows = edge_errors(per, diff_cross(t, w["v(REFP)"], w["v(REFN)"]), crossings(t, w["v(xring.pu)"], 0.0, "rise"),
                       crossings(t, w["v(REFG)"], vdd / 2, "rise"), crossings(t, w["v(FBG)"], vdd / 2, "rise"))
    t_pll = None
    if args.logic:
        rows, t_pll = logic_report(t, w, rows, per, vdd, band, start_edge)
    settled_run1 = settle_report(run, t, w, rows, per, n_settle, vdd, corner, fref, t_pll)

    t, w = whole.result()
    whole_ip_report(run, t, w, per, stop2, vdd, fref, e_lock, settled_run1, idle.result())
    wall, sim = run.seconds["whole_ip"]
    figure("cost_run2_wall_s", wall)
    figure("cost_whole_ip_wall_s", lock_wall + wall)
    figure("cost_whole_ip_s_per_20ns", wall / sim * 20e-9)
    run.cost()


def settle_with_logic(run, logic, cells, ring_lines, fref, band, tr, f_of_v, dfdv, pump, filt, window, count):
    """The settling run with gc_logic through d_cosim (logic: the future of its build and logic-alone start),
    REF placed a quarter ring period ahead of the feedback edge where the logic enables the pump. Returns
    the run's table, its length in REF periods from PLL mode and the REF edge that starts PLL mode."""
    vdd, per = run.vdd, 1.0 / fref
    library, start_edge = logic.result()
    probe_stop = START_AFTER + 4 * per + 0.5e-9
    save = ["v(REF)", "v(REFG)", "v(FBG)", "v(VCTL)"]
    t, w = run_settle(run, "settle_phase", probe_stop, cells, fref=fref, band=band, ref_delay=1e-9, save=save,
                      ring_lines=ring_lines, inj=False)
    ref_delay, t_fb = pll_start_delay(t, w, vdd, per, start_edge, tr / 4, START_AFTER)
    figure("settle_start_phase_ps", tr / 4 * 1e12)
    figure("settle_fb_period_ps", t_fb * 1e12)
    v_preset = float(np.mean(w["v(VCTL)"][t >= probe_stop - per]))
    figure("settle_preset_vctl_v", v_preset)
    n_settle, est = settle_length(f_of_v, dfdv, fref, v_preset, tr / 4, pump, filt, window, count, LOGIC_LATENCY)
    figure("settle_est_handover_cycle", est["k_ho"] + LOGIC_LATENCY)
    figure("settle_est_g", est["g"])
    figure("settle_est_mdll_cycles", est["n_mdll"])
    stop = ref_delay + (start_edge + n_settle) * per
    save = ["v(REFP)", "v(REFN)", "v(xring.pu)", "v(REFG)", "v(FBG)", "v(VCTL)", "v(INJ_EN)", "v(INWIN)", "v(REF)",
            "v(CP_EN)"] + [f"v({name})" for name in LOGIC_OUT[2:]]
    t, w = run_settle(run, "settle", stop, cells, fref=fref, band=band, ref_delay=ref_delay, save=save,
                      ring_lines=ring_lines, logic=library)
    return t, w, n_settle, start_edge


def logic_report(t, w, rows, per, vdd, band, start_edge):
    """The logic's part of the settling run: the REF edge at which it enabled the pump (PLL_ACQ), the
    state, LOCK and band it ended in and the period of PLL mode at which LOCK rose. Returns the rows
    (edge_errors) from the start of PLL mode on, and that REF edge's time."""
    ref = crossings(t, w["v(REF)"], vdd / 2, "rise")
    cp = crossings(t, w["v(CP_EN)"], vdd / 2, "rise")
    if not cp.size:
        raise BenchError("settling run: the logic never enabled the pump")
    edge = int(np.count_nonzero(ref < cp[0])) - 1
    figure("settle_pll_start_edge", edge)
    if edge != start_edge:
        print(f"settle: the logic enabled the pump at REF edge {edge}, the logic-alone run at {start_edge}: "
              "the start phase differs from the aim", file=sys.stderr)
    t_pll = ref[edge]
    figure("logic_state", logic_word(w, LOGIC_OUT[5:9], -1, vdd))
    figure("logic_locked", int(w["v(LLOCK)"][-1] > vdd / 2))
    figure("logic_band", logic_word(w, LOGIC_OUT[9:], -1, vdd))
    figure("logic_force_end", int(w["v(LFORCE)"][-1] > vdd / 2))
    lock = crossings(t, w["v(LLOCK)"], vdd / 2, "rise")
    figure("logic_locked_cycle", int(np.rint((lock[0] - t_pll) / per)) if lock.size else -1)
    rows = rows[rows[:, 0] > t_pll - per / 2]
    if rows.size:
        figure("settle_start_err_ps", rows[0, 2] * 1e12)
    return rows, t_pll


def settle_report(run, t, w, rows, per, n_settle, vdd, corner, fref, t0=None):
    """Figures of the settling run, and settle_trace.txt for the lock plot. Cycles count from t0 (the REF
    edge that starts PLL mode), else from the first row."""
    if rows.shape[0] < n_settle // 2:
        raise BenchError(f"settling run: only {rows.shape[0]} reference edges with a ring edge near them")
    r, align, pfd = rows[:, 0], rows[:, 1], rows[:, 2]
    cycle = np.rint((r - (r[0] if t0 is None else t0)) / per).astype(int)
    inj = crossings(t, w["v(INJ_EN)"], vdd / 2, "rise")
    vctl = np.interp(r, t, w["v(VCTL)"])
    inj_state = np.interp(r, t, w["v(INJ_EN)"]) > vdd / 2
    header = (f"generated by benches/loop.py, settling run: corner {corner}, fref {fref:.6g} Hz, commit {commit()}\n"
              "time_s vctl_v align_mux_s err_pfd_s inj_en")
    np.savetxt(run.dir / "settle_trace.txt", np.column_stack([r, vctl, align, pfd, inj_state]), header=header)
    figure("settle_reference_periods", n_settle)
    if inj.size:
        k0 = int(np.searchsorted(r, inj[0]))  # first REF edge after INJ_EN rose
        figure("settle_handover_cycle", cycle[min(k0, cycle.size - 1)])
        after = pfd[k0:]
        for k, e in enumerate(after[:8]):
            figure(f"settle_err_after_{k}_ps", e * 1e12)
        g = fit_g(after) if after.size >= G_SKIP + 4 else None
        figure("settle_g_measurable", int(g is not None))
        if g is not None:
            figure("settle_g", g)
        else:
            span = np.ptp(after[G_SKIP:]) if after.size > G_SKIP else 0.0
            print(f"settle: the PFD-pin error after the hand-over's transient spans {span * 1e12:.3f} ps over "
                  f"{max(after.size - G_SKIP, 0)} periods: no decay to measure g from", file=sys.stderr)
    else:
        figure("settle_handover_cycle", -1)  # INJ_EN never rose: the run stays in PLL mode
        figure("settle_g_measurable", 0)
    bad = np.nonzero(np.abs(align) > SETTLED_PS * 1e-12)[0]
    settle = cycle[bad[-1] + 1] if bad.size and bad[-1] + 1 < cycle.size else (0 if not bad.size else n_settle)
    figure("settle_cycles", settle)
    if inj.size:
        figure("settle_cycles_after_handover", settle - cycle[min(k0, cycle.size - 1)])
    last = r >= r[-1] - (N_MEAS - 0.5) * per
    worst, drift, settled = settled_span(r[last], align[last], per)
    figure("settle_vctl_v", float(np.mean(w["v(VCTL)"][t >= r[last][0]])))
    figure("settle_align_ps", worst * 1e12)
    figure("settle_align_pfd_ps", np.max(np.abs(pfd[last])) * 1e12)
    figure("settle_drift_ps", abs(drift) * 1e12)
    figure("settle_settled", int(settled))
    return settled


def settled_span(times, align, per):
    """Worst |align| and its drift over the measured span, and whether both are inside their bars."""
    times, align = np.asarray(times, float), np.asarray(align, float)
    if align.size < 2 or not np.all(np.isfinite(align)):
        raise BenchError(f"settled: {align.size} aligned edges in the measured span, or a gap among them")
    worst = float(np.max(np.abs(align)))
    drift = float(np.polyfit(times - times[0], align, 1)[0] * (N_MEAS - 1) * per)
    return worst, drift, worst <= SETTLED_PS * 1e-12 and abs(drift) <= DRIFT_PS * 1e-12


def fall_dip(ups, fall):
    """The stage-1 period that ends at the first edge after REF's fall, less the median of the six periods that
    end at neither that edge nor the injected edge (ups: the nine stage-1 rises of one REF period, the first and
    last of them the injected edges)."""
    periods = np.diff(ups)
    if periods.size != 8:
        raise BenchError(f"fall_dip: {ups.size} stage-1 edges in a REF period, not 9")
    after = int(np.searchsorted(ups, fall))
    if not 1 <= after <= 7:
        raise BenchError(f"fall_dip: REF's fall at {fall:g} s lies outside the REF period's inner edges")
    at_fall = after - 1
    others = [k for k in range(7) if k != at_fall]
    return float(periods[at_fall] - np.median(periods[others]))


def lock_figure(worst, settled_run2, settled_run1):
    """align_ps, the lock rows' figure, only from runs that have settled; otherwise the reason, and no figure."""
    figure("align_max_ps", worst * 1e12)
    if settled_run2 and settled_run1:
        figure("align_ps", worst * 1e12)
        return
    which = " and ".join(name for name, ok in (("run 2", settled_run2), ("the settling run", settled_run1)) if not ok)
    print(f"lock: {which} did not settle (|align| <= {SETTLED_PS} ps and drift <= {DRIFT_PS} ps over "
          f"{N_MEAS} periods), so align_ps is not given and the lock rows fail", file=sys.stderr, flush=True)


def whole_ip_report(run, t, w, per, stop, vdd, fref, e_lock, settled_run1, idle_w):
    """Run 2's figures; power is the whole-IP deck's supply draw over the measured span and the idle monitor's
    ladder and comparator (monitor_idle), which the deck holds as stand-ins."""
    meas_from = stop - N_MEAS * per
    refp = diff_cross(t, w["v(xtop.REFP)"], w["v(xtop.REFN)"])
    fbmux = diff_cross(t, w["v(xtop.xring.o4n)"], w["v(xtop.xring.o4p)"])
    refg = crossings(t, w["v(xtop.REFG)"], vdd / 2, "rise")
    fbg = crossings(t, w["v(xtop.FBG)"], vdd / 2, "rise")
    stage1 = diff_cross(t, w["v(xtop.xring.o1p)"], w["v(xtop.xring.o1n)"])
    sel_up = crossings(t, w["v(xtop.SEL)"], vdd / 2, "rise")
    sel_dn = crossings(t, w["v(xtop.SEL)"], vdd / 2, "fall")
    window = refp[(refp >= meas_from - 1e-12) & (refp < stop - per / 2)]
    if window.size < N_MEAS - 1:
        raise BenchError(f"only {window.size} reference edges in the measured span")
    align = np.array([nearest(fbmux, r, per / 16) - r for r in window])
    g_edges = refg[(refg >= meas_from) & (refg < stop - per / 2)]
    align_pfd = np.array([nearest(fbg, r, per / 16) - r for r in g_edges])
    cycles = np.array([np.sum((fbmux > a + per / 16) & (fbmux <= b + per / 16)) for a, b in zip(window[:-1], window[1:])])
    ref_fall = diff_cross(t, w["v(xtop.REFP)"], w["v(xtop.REFN)"], "fall")
    pattern, dips = [], []
    for a, b in zip(window[:-1], window[1:]):
        ups = stage1[(stage1 > a - per / 16) & (stage1 <= b + per / 16)]
        if ups.size == 9:
            periods = np.diff(ups)
            pattern.append(np.max(np.abs(periods - np.mean(periods))))
            fall = ref_fall[(ref_fall > a) & (ref_fall < b)]
            if fall.size == 1:
                dips.append(fall_dip(ups, fall[0]))
    opens = [nearest(sel_up, r, per / 8) - r for r in window if np.any(np.abs(sel_up - r) <= per / 8)]
    closes = [nearest(sel_dn, r, per / 8) - r for r in window if np.any(np.abs(sel_dn - r) <= per / 8)]
    clk = crossings(t, w["v(CLKOUT)"], vdd / 2, "rise")
    clk = clk[clk >= meas_from]
    sel = t >= meas_from
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    first = (t >= meas_from) & (t < meas_from + per)
    lastp = t >= stop - per
    dv = float(np.mean(w["v(VCTL)"][lastp]) - np.mean(w["v(VCTL)"][first]))
    worst, drift, settled = settled_span(window, align, per)

    lock_figure(worst, settled, settled_run1)
    figure("align_mean_ps", np.mean(align) * 1e12)
    figure("align_drift_ps", abs(drift) * 1e12)
    figure("settled", int(settled))
    figure("align_pfd_ps", np.max(np.abs(align_pfd)) * 1e12)
    figure("align_pfd_mean_ps", np.mean(align_pfd) * 1e12)
    for k, a in enumerate(align):
        figure(f"align_{k}_ps", a * 1e12)
    for k, a in enumerate(align_pfd):
        figure(f"align_pfd_{k}_ps", a * 1e12)
    figure("ring_cycles_per_ref_min", cycles.min())
    figure("ring_cycles_per_ref_max", cycles.max())
    if not pattern:
        raise BenchError("no reference period holds exactly 8 ring periods at stage 1")
    figure("pattern_ps", np.max(pattern) * 1e12)
    if len(dips) != len(pattern):
        raise BenchError(f"REF falls once inside only {len(dips)} of the {len(pattern)} REF periods with 8 ring periods")
    figure("ref_fall_dip_ps", dips[int(np.argmax(np.abs(dips)))] * 1e12)
    if len(opens) < window.size or len(closes) < window.size:
        raise BenchError(f"SEL crosses half supply near only {min(len(opens), len(closes))} of {window.size} replaced edges")
    figure("sel_open_ps", np.max(opens) * 1e12)
    figure("sel_close_ps", np.min(closes) * 1e12)
    figure("quarter_ring_ps", per / 32 * 1e12)
    figure("power_whole_ip_deck_mw", power * 1e3)
    figure("power_mw", (power + idle_w) * 1e3)
    figure("vctl_v", float(np.mean(w["v(VCTL)"][sel])))
    figure("vctl_drift_mv", dv * 1e3)
    # the pump's net charge is zero at the pair offset, so the correction is judged against it
    figure("correction_right_sign", int(np.sign(dv) == np.sign(np.mean(align_pfd) - e_lock) and dv != 0))
    spurs = ref_spur(whole_ref_periods(clk, fref), fref)
    figure("spur_dbc", spurs.worst_dbc)
    figure("halfrate_spur_dbc", spurs.halfrate_dbc)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as err:
        sys.exit(f"loop: {err}")
