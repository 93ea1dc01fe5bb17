"""Command-bench runner"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.edges import crossings  # noqa: E402
from measure.wave import WaveError, check_time  # noqa: E402

LEVELS = ("gc_ring", "gc_monitor", "gerbera_top")
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK / "asap7/models/osdi/bsimcmg.osdi"
ERROR = re.compile(r"(?i)^(error|.*\bfatal\b|.*timestep too small|.*simulation\(s\) aborted)")


BANDS = 16
WINDOW = 0.22          # control window: WINDOW to VDD - WINDOW (charge-pump compliance)
SWEEP_DWELL = 1.2e-9   # band sweep: time on each band
SWEEP_START = 1.0e-9   # band sweep: start-up before the first band is measured
VCTL_POINTS = 7        # control run: VCTL levels across the window, SWEEP_DWELL each
VCTL_FROM, VCTL_STOP = 1.2e-9, 3.0e-9  # single-level runs: frequency measured over this span
P1, N1 = "v(xtop.xring.o1p)", "v(xtop.xring.o1n)"
# Timing decks of the ring with its divider or the whole IP take 2 ps: at 1 ps the cap, not the edges,
# set every step (doc/failures.md L23).
TIME_STEP = 2e-12


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or a figure that could not be measured."""


def arguments(description, fref=False, flags=None):
    """The corner comes from signoff's environment; flags serve design runs outside signoff.
    fref: the bench runs at a reference frequency, signoff's `at` point (SIGNOFF_FREF) or --fref.
    flags: the bench's own on/off options, name to help text (off unless given)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="leaf cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--levels", default=str(ROOT / "spice"), help="folder of the level files (default spice/)")
    parser.add_argument("--stand-in", default="", help="comma-separated leaves to replace by spice/behavioural/ stand-ins")
    if fref:
        parser.add_argument("--fref", type=float, default=os.environ.get("SIGNOFF_FREF"), help="Hz (default $SIGNOFF_FREF)")
    for name, text in (flags or {}).items():
        parser.add_argument(f"--{name}", action="store_true", help=text)
    args = parser.parse_args()
    for name in ("dir", "header", "netlist") + (("fref",) if fref else ()):
        if not getattr(args, name):
            parser.error(f"--{name} is not given and SIGNOFF_{name.upper()} is not set")
    if fref:
        args.fref = float(args.fref)
    return args


class Runner:
    """Writes and runs decks in one folder, each with the corner's header, the cells and the levels."""

    def __init__(self, args):
        self.dir = Path(args.dir).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = Path(args.header).resolve()
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or _param(self.header, "vdd"))
        self.cells = self._cells(Path(args.netlist).resolve(), [n for n in args.stand_in.split(",") if n])
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {OSDI}\n")
        self.levels = Path(args.levels).resolve()
        self.count = 0
        self.seconds = {}  # deck name: (wall seconds, simulated seconds)
        self.cpu = {}      # deck name: ngspice's user + system seconds

    def _cells(self, netlist, stand_in, tag="stand_in"):
        if not stand_in:
            return netlist
        text = netlist.read_text()
        for name in stand_in:
            beh = ROOT / "spice/behavioural" / f"{name}.sp"
            if not beh.exists():
                raise BenchError(f"no behavioural stand-in {beh}")
            text, found = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
            if not found:
                raise BenchError(f"{name} is not in {netlist}")
            text += "\n" + beh.read_text()
        path = self.dir / f"cells_{tag}.spice"
        path.write_text(text)
        return path

    def cells_with(self, stand_in, tag):
        """The run's cells with the named leaves replaced by their spice/behavioural/ stand-ins (a file)."""
        return self._cells(Path(self.cells), stand_in, tag)

    def deck(self, name, body, stop, levels=LEVELS, header=None, cells=None, include=()):
        """Run `body` (sources, instances, .tran/.control) and return the log; stop is the end time (s).
        header: another corner header in place of the run's (a bench that checks a second condition);
        cells: another cells file (cells_with); include: further files to include after the levels."""
        self.count += 1
        includes = "".join(f".include {self.levels / level}.sp\n" for level in levels)
        includes += "".join(f".include {Path(path).resolve()}\n" for path in include)
        deck = self.dir / f"{name}.sp"
        deck.write_text(f"* gerbera-clock {name}\n.include {header or self.header}\n.include {cells or self.cells}\n{includes}"
                        f".options method=trap rshunt=1e12 chgtol=1e-16\n{body}\n.end\n")
        log = self.dir / f"{name}.log"
        began = time.monotonic()
        with open(log, "w") as out:
            done = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out, stderr=subprocess.STDOUT)
            # Reap the child here for its own rusage, because ngspice's timing lines are wall time.
            _, status, usage = os.wait4(done.pid, 0)
            done.returncode = os.waitstatus_to_exitcode(status)
        self.seconds[name] = (time.monotonic() - began, stop)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        bad = [line for line in text.split("\n") if ERROR.match(line.strip())]
        if done.returncode or bad:
            raise BenchError(f"{deck.name}: ngspice {'exit ' + str(done.returncode) if done.returncode else bad[0]}; see {log}")
        if stop is not None and not end_reached(text, stop, max_step(body)):
            raise BenchError(f"{deck.name}: the transient stopped before {stop:g} s; see {log}")
        return text

    def cost(self):
        """Print the run's cost: wall and CPU seconds of all its ngspice runs and the simulated ns (D9)."""
        figure("cost_wall_s", sum(wall for wall, _ in self.seconds.values()))
        figure("cost_cpu_s", sum(self.cpu.values()))
        figure("cost_sim_ns", sum(stop or 0 for _, stop in self.seconds.values()) * 1e9)

    def table(self, name, names):
        """The vectors a deck wrote with `set wr_singlescale` and `wrdata NAME.txt ...`: (t, {name: values})."""
        path = self.dir / f"{name}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as err:
            raise BenchError(f"{path}: {err}") from err
        if data.shape[0] < 10 or data.shape[1] != len(names) + 1:
            raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} vectors")
        # ngspice writes a breakpoint's time twice (before and after the source's corner): keep the later
        data = data[np.append(np.diff(data[:, 0]) != 0, True)]
        try:
            t = check_time(data[:, 0])
        except WaveError as err:
            raise BenchError(f"{path}: {err}") from err
        return t, {key: data[:, k + 1] for k, key in enumerate(names)}


def end_check():
    """ngspice control lines that print the time the transient reached, for Runner.deck to compare."""
    return "let gc_t_end = time[length(time)-1]\necho \"gc_end_time = $&gc_t_end\""


def max_step(body):
    """The max step of a deck body's .tran line (or its control block's first tran): the fourth argument, else the step."""
    match = re.search(r"(?im)^\.?tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+)[ \t]+(\S+))?", body)
    if not match:
        raise BenchError("the deck has no .tran line")
    return spice_number(match[4] or match[1])


def spice_number(text):
    """A SPICE number with its scale suffix (1p, 2.5n, 1e-12)."""
    match = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*", text.strip())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def end_reached(log, stop, step):
    """Whether the transient reached its stop: the echoed end time (6 printed digits, design review R5)
    within one time step of the stop. A missing echo is a run that did not reach its end."""
    reached = re.findall(r"(?m)^gc_end_time\s*=\s*(\S+)", log)
    return bool(reached) and float(reached[-1]) >= stop - step


def control(stop, name, save, step=1e-12, usage=False, op_step="1p"):
    """The transient and its control block: operating point by a 2 ns pseudo-transient at 1 ps steps (optran; at
    ff the kit flops and the TSPC divider defeat gmin and source stepping), then the run (max step `step`), the
    end-time check and `wrdata NAME.txt` of the saved vectors, one time column. usage: print ngspice's
    `rusage all` after the run (time points and ngspice's own timings in the deck's log). op_step: the
    pseudo-transient's step in place of 1p."""
    tmax = "1p" if step == 1e-12 else f"{step:.4e}"
    return "\n".join([f".tran {tmax} {stop:.6e} 0 {tmax}", ".control", "set wr_singlescale",
                      f"optran 0 0 0 {op_step} 2n 0", "run"]
                     + (["rusage all"] if usage else []) + [end_check(), f"wrdata {name}.txt {' '.join(save)}", ".endc"])


def diff_cross(t, a, b, direction="rise"):
    """Crossings of the difference a - b through zero."""
    return crossings(t, a - b, 0.0, direction)


def ring_freq(t, w, t0, t1, p=P1, n=N1):
    """Mean ring frequency from stage-1 differential crossings (both directions) within [t0, t1].
    Two crossings (half a period) are the least: a slow band at ss runs at 1.3 GHz."""
    both = diff_cross(t, w[p], w[n], "both")
    both = both[(both >= t0) & (both <= t1)]
    if both.size < 2:
        raise BenchError(f"ring does not oscillate between {t0:g} and {t1:g} s ({both.size} crossings)")
    return (both.size - 1) / (both[-1] - both[0]) / 2


def replaced_edges(t, w, vdd, after):
    """The ring's replaced edges in a run with the divider: the stage-1 mux B input's (o4n - o4p) rising
    crossings that fall inside a WIN pulse, later than `after` (the injection's REF must meet one)."""
    own = diff_cross(t, w["v(xring.o4n)"], w["v(xring.o4p)"])
    win_up = crossings(t, w["v(WIN)"], vdd / 2, "rise")
    win_dn = crossings(t, w["v(WIN)"], vdd / 2, "fall")
    if not win_up.size:
        return np.array([])
    pulses = list(zip(win_up, win_dn[win_dn > win_up[0]]))
    return np.array([e for e in own if e > after and any(a < e < b for a, b in pulses)])


def nearest(edges, t, limit):
    """The edge of `edges` nearest t, within limit."""
    later = edges[(edges >= t - limit) & (edges <= t + limit)]
    if not later.size:
        raise BenchError(f"no edge within {limit:g} s of {t:g} s")
    return later[np.argmin(np.abs(later - t))]


def pwl(steps, edge=10e-12):
    """PWL source text of (time, level) steps, each step an edge of `edge` seconds."""
    out = []
    for k, (time, level) in enumerate(steps):
        if k:
            out += [f"{time:.6e} {out[-1].split()[1]}", f"{time + edge:.6e} {level:.6f}"]
        else:
            out.append(f"0 {level:.6f}")
    return "pwl(" + " ".join(out) + ")"


def pulse_train(vdd, starts, width):
    """PWL text of full-swing pulses with 20 ps edges, each `width` long between its half-supply points."""
    pts = ["0 0"]
    for t in starts:
        pts += [f"{t - 10e-12:.6e} 0", f"{t + 10e-12:.6e} {vdd:.4f}", f"{t + width - 10e-12:.6e} {vdd:.4f}",
                f"{t + width + 10e-12:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def sources(vdd, band, vctl=None, trim=16):
    """Sources of the band bits B0..B3 (a code, or (time, code) steps), the trim bits T0..T4 (a code)
    and, unless None, VCTL (a level, or (time, level) steps)."""
    steps = [(0.0, band)] if isinstance(band, (int, np.integer)) else band
    lines = [f"vb{bit} B{bit} 0 {pwl([(t, vdd if int(code) >> bit & 1 else 0.0) for t, code in steps])}" for bit in range(4)]
    lines += [f"vt{bit} T{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(5)]
    if vctl is not None:
        lines.append(f"vctl VCTL 0 {vctl:.6f}" if isinstance(vctl, float) else f"vctl VCTL 0 {pwl(vctl)}")
    return lines


def staircase(values, start, dwell):
    """(time, value) steps: the first value from 0, the k-th from start + k * dwell."""
    return [(0.0 if k == 0 else start + k * dwell, v) for k, v in enumerate(values)]


def band_and_vctl(sweep, at_vctl, target, vdd, p=P1, n=N1, curve=None, band_dwell=None):
    """The band and control voltage that put the ring at `target` (Hz), as the logic finds them.

    sweep(name, stop, steps) runs the rig with VCTL at VMID and the band code stepping 0..15 (steps:
    (time, code) pairs); the band nearest the target is taken (the band search's nearer-of-two rule).
    at_vctl(name, stop, band, steps) runs it in one band with VCTL stepping across the control window
    (VCTL_POINTS levels); the tuning curve, linear between its points, gives the VCTL for the target.
    The band steps while the target lies outside the band's window. Prints each band's frequency at
    VMID; returns (band, vctl, local slope in Hz/V). curve: a dict that receives the band's tuning curve
    (levels in V, f in Hz) and each band's frequency at VMID (vmid_hz). band_dwell: (settle, window) in
    seconds for each band code of the sweep, in place of SWEEP_DWELL with its first 30 % left to settle.
    """
    if band_dwell is None:
        band_dwell = [(0.3 * SWEEP_DWELL, 0.7 * SWEEP_DWELL)] * BANDS
    ends = SWEEP_START + np.cumsum([settle + window for settle, window in band_dwell])
    begins = np.concatenate([[SWEEP_START], ends[:-1]])
    t, w = sweep("band_sweep", float(ends[-1]), [(0.0 if k == 0 else float(begins[k]), k) for k in range(BANDS)])
    fb = np.array([ring_freq(t, w, begins[k] + band_dwell[k][0], ends[k], p, n) for k in range(BANDS)])
    for k, f in enumerate(fb):
        figure(f"band_{k}_vmid_ghz", f / 1e9)
    band = int(np.argmin(np.abs(fb - target)))
    levels = np.linspace(WINDOW, vdd - WINDOW, VCTL_POINTS)
    tried = set()
    while band not in tried and 0 <= band < BANDS:
        tried.add(band)
        stop = SWEEP_START + VCTL_POINTS * SWEEP_DWELL
        t, w = at_vctl(f"vctl_{band}", stop, band, staircase(levels, SWEEP_START, SWEEP_DWELL))
        f = np.array([ring_freq(t, w, SWEEP_START + (k + 0.3) * SWEEP_DWELL, SWEEP_START + (k + 1) * SWEEP_DWELL, p, n)
                      for k in range(VCTL_POINTS)])
        if np.any(np.diff(f) <= 0):
            raise BenchError(f"band {band}: ring frequency does not rise with VCTL ({np.round(f / 1e9, 3)} GHz)")
        if target < f[0]:
            band += 1  # too fast at the window's low end: a slower band (higher code)
        elif target > f[-1]:
            band -= 1
        else:
            v0 = float(np.interp(target, f, levels))
            k = min(int(np.searchsorted(f, target)), VCTL_POINTS - 1)
            slope = (f[k] - f[k - 1]) / (levels[k] - levels[k - 1])
            figure("band", band)
            figure("vctl_curve_v", v0)
            figure("kvco_ghz_per_v", slope / 1e9)
            if curve is not None:
                curve.update(levels=levels, f=f, vmid_hz=fb)
            return band, v0, slope
    raise BenchError(f"no band holds {target / 1e9:.3f} GHz inside the control window {WINDOW}..{vdd - WINDOW:.3f} V")


def with_mismatch(netlist_text, seed, sigma=0.015, cells=None):
    """The cells' netlist with delvtrand ~ N(0, sigma) written on every transistor line, drawn in file order
    from the seed; cells: only inside these subcircuits (all when None). Returns (text, devices)."""
    rng = np.random.default_rng(seed)
    out, inside, n = [], cells is None, 0
    for line in netlist_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = cells is None or low.split()[1] in cells
        elif low.startswith(".ends"):
            inside = cells is None
        elif inside and low[:1] in ("m", "n") and "delvtrand" not in low:
            code, sep, comment = line.partition(" $ ")
            line = f"{code.rstrip()} delvtrand={rng.normal(0.0, sigma):.6e}" + (f" $ {comment}" if sep else "")
            n += 1
        out.append(line)
    if n == 0:
        raise BenchError(f"no transistor lines found in {', '.join(cells) if cells else 'the netlist'}")
    return "\n".join(out) + "\n", n


def _param(header, name):
    match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)", header.read_text())
    if not match:
        raise BenchError(f"{header} has no .param {name}")
    return float(match[1])


def figure(name, value, unit=""):
    """Print one figure as signoff reads it: 'name = number'."""
    if value != value:  # NaN
        raise BenchError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}", flush=True)
