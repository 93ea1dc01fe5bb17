"""Command-bench runner"""

import argparse
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from contextlib import contextmanager, nullcontext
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
OP_TIME = "2n"           # every deck's operating point: a pseudo-transient this long (doc/failures.md F7)


class BenchError(RuntimeError):
    """A simulation that did not run to its end, or a figure that could not be measured."""


class CoreSlots:
    """At most one ngspice run a core on the whole machine, shared by every bench process (a sign-off runs eight
    benches at once, each with two or three decks in threads). Past one run a core each run's CPU seconds grow:
    on this machine one whole-IP deck took 8.7 s of CPU alone, 11.9 s as one of eight at once and 15.1 s as one of
    sixteen, about 20 % slower at sixteen than at eight, though the machine's own load moved a later try by as much
    (doc/failures.md C15). Waiting decks take
    a core in the order they asked for one (a ticket file each in a queue folder); a core is a lock on a slot file,
    which the kernel frees when its process ends, however it ends. GERBERA_NGSPICE_CORES sets the count."""

    POLL = 0.1   # seconds between looks at the queue

    def __init__(self, count=None, folder=None):
        self.count = max(1, int(count or os.environ.get("GERBERA_NGSPICE_CORES") or len(os.sched_getaffinity(0))))
        self.folder = Path(folder or Path(tempfile.gettempdir()) / f"gerbera-ngspice-cores-{os.getuid()}")
        (self.folder / "queue").mkdir(parents=True, exist_ok=True)

    @staticmethod
    def _alive(pid):
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            return False
        except PermissionError:
            return True
        return True

    def _head(self, ticket):
        """True when `ticket` is the oldest live ticket; drops tickets whose process has ended."""
        for entry in sorted(os.listdir(self.folder / "queue")):
            if entry == ticket.name:
                return True
            try:
                pid = int(entry.split("-")[1])
            except (IndexError, ValueError):
                pid = -1
            if pid <= 0 or not self._alive(pid):
                (self.folder / "queue" / entry).unlink(missing_ok=True)
                continue
            return False
        return False

    @contextmanager
    def take(self):
        """Wait for a core; yields the seconds waited."""
        began = time.monotonic()
        ticket = self.folder / "queue" / f"{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        ticket.touch()
        held = None
        try:
            while held is None:
                if self._head(ticket):
                    for k in range(self.count):
                        handle = open(self.folder / f"core{k}", "a")
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            handle.close()
                            continue
                        held = handle
                        break
                if held is None:
                    time.sleep(self.POLL)
        finally:
            ticket.unlink(missing_ok=True)
        try:
            yield time.monotonic() - began
        finally:
            held.close()


CORES = CoreSlots()


class SharedDecks:
    """Decks that two runs of one sign-off would simulate alike, simulated once. The model and model_check
    runs of a corner measure the same blocks in the same decks, and the loop's three runs of a corner the same
    ring sweep, pump pairs and lock window. A deck's key is the SHA-256 of what ngspice reads: the deck with every
    .include written in, comments and the output file's name left out, and a `.param` that nothing reads (the
    header's fref, where the deck has no REF at fref) left out, and of the subcircuits only those the deck
    instantiates, so that two benches whose cells files list other cells beside them (supply's and the doubler's)
    share their decks too; then .spiceinit and the OSDI model's bytes. The
    first run to ask for a key simulates it while holding the key's lock, and stores its log, its output and its
    cost; a run that asks later waits on the lock and copies them. A deck that failed is stored by nobody, so each
    run that needs it simulates it itself. The store is a folder of the sign-off's own output, which every sign-off
    run empties first, beside the benches' run folders (GERBERA_DECK_STORE names another; "off" turns it off).
    A planted fault's rerun (signoff's OUT/faults/<fault>/run/spec/<bench>/<point>) keeps its decks in the store of
    the sign-off's own spec part (OUT/spec/shared-decks): a deck that reaches the patched cell has a key of its
    own and is simulated, and a deck that does not reach it is the same deck that the spec part simulated."""

    INCLUDE = re.compile(r"(?im)^\s*\.include\s+(\S+)\s*$")
    PARAM = re.compile(r"(?i)^\s*\.param\s+(\w+)\s*=\s*\S+\s*$")

    def __init__(self, run_dir):
        where = os.environ.get("GERBERA_DECK_STORE")
        if where == "off" or (not where and not os.environ.get("SIGNOFF_CORNER")):
            self.folder = None
        else:
            # signoff runs each bench point in OUT/<part>/<bench>/<point>: the store sits in OUT/<part>
            self.folder = Path(where) if where else self.default_folder(run_dir)
            self.folder.mkdir(parents=True, exist_ok=True)

    @staticmethod
    def default_folder(run_dir):
        """OUT/<part>/shared-decks for a run in OUT/<part>/<bench>/<point>; for a fault's rerun in
        OUT/faults/<fault>/run/<part>/<bench>/<point>, OUT/<part>/shared-decks where the spec part made it."""
        run_dir = Path(run_dir).resolve()
        own = run_dir.parents[1] / "shared-decks"
        up = run_dir.parents
        if len(up) > 5 and up[2].name == "run" and up[4].name == "faults":
            clean = up[5] / up[1].name / "shared-decks"
            if clean.is_dir():
                return clean
        return own

    @classmethod
    def _expanded(cls, path, seen=()):
        lines = []
        for line in Path(path).read_text(errors="replace").splitlines():
            match = cls.INCLUDE.match(line)
            if match and Path(match[1]).resolve() not in seen:
                target = Path(match[1]).resolve()
                lines += cls._expanded(target, (*seen, target))
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.rstrip())
        return lines

    @staticmethod
    def _instanced(line):
        """The subcircuit an X line instantiates (its last word that is not a parameter), else None."""
        words = re.split(r"\s\$|;", line, maxsplit=1)[0].split()   # an inline comment starts at " $" or ";"
        if not words or words[0][0].lower() != "x":
            return None
        names = [word for word in words[1:] if "=" not in word]
        return names[-1].lower() if names else None

    def key(self, deck, name):
        lines = []
        for line in self._expanded(deck):   # continuation lines joined to their line
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line)
        lines = [re.sub(rf"(?i)\bwrdata\s+{re.escape(name)}\.txt\b", "wrdata DECK.txt", line) for line in lines]
        # subcircuits by name, and the lines outside them; only the subcircuits the deck reaches count
        blocks, top, inside = {}, [], None
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                inside = words[1].lower()
                blocks[inside] = [line]
            elif inside is not None:
                blocks[inside].append(line)
                if words and words[0].lower() == ".ends":
                    inside = None
            else:
                top.append(line)
        reached, waiting = set(), [self._instanced(line) for line in top]
        while waiting:
            cell = waiting.pop()
            if cell in blocks and cell not in reached:
                reached.add(cell)
                waiting += [self._instanced(line) for line in blocks[cell][1:]]
        kept = top + [line for cell in sorted(reached) for line in blocks[cell]]
        text = "\n".join(kept)
        digest = hashlib.sha256()
        for line in kept:
            param = self.PARAM.match(line)
            if param and len(re.findall(rf"(?i)\b{re.escape(param[1])}\b", text)) == 1:
                continue
            digest.update(line.encode() + b"\n")
        digest.update((Path(deck).parent / ".spiceinit").read_bytes())
        digest.update(OSDI.read_bytes())
        return digest.hexdigest()

    @contextmanager
    def entry(self, deck, name):
        """Yields (the stored entry's folder or None, whether it is already complete) while holding its lock."""
        if self.folder is None:
            yield None, False
            return
        key = self.key(deck, name)
        place = self.folder / key
        with open(self.folder / f"{key}.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            yield place, (place / "done").exists()

    @staticmethod
    def store(place, run_dir, name, cpu, wall):
        place.mkdir(parents=True, exist_ok=True)
        for suffix in (".txt", ".log"):
            if (run_dir / f"{name}{suffix}").exists():
                shutil.copyfile(run_dir / f"{name}{suffix}", place / f"out{suffix}")
        (place / "made").write_text(f"{run_dir / name}\n{cpu:.3f}\n{wall:.3f}\n")
        (place / "done").write_text("")

    @staticmethod
    def fetch(place, run_dir, name):
        """Copy a stored entry into the run's folder; returns (the deck it came from, its CPU seconds)."""
        for suffix in (".txt", ".log"):
            if (place / f"out{suffix}").exists():
                shutil.copyfile(place / f"out{suffix}", run_dir / f"{name}{suffix}")
        made, cpu, _ = (place / "made").read_text().splitlines()
        return made, float(cpu)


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
        self.waited = {}   # deck name: seconds it waited for a core (CoreSlots)
        self.slots = None  # a semaphore that bounds the ngspice runs at once, for benches that run decks in threads
        self.shared = SharedDecks(self.dir)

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
        with self.shared.entry(deck, name) as (place, ready):
            if ready:
                made, cpu_there = self.shared.fetch(place, self.dir, name)
                self.seconds[name], self.cpu[name], self.waited[name] = (0.0, stop), 0.0, 0.0
                print(f"deck {name}: simulated {(stop or 0) * 1e9:8.2f} ns, shared: the same deck as {made}, "
                      f"{cpu_there:.1f} s of CPU there", flush=True)
                return self._checked(deck, log, stop, body, 0)
            with self.slots or nullcontext(), CORES.take() as waited, open(log, "w") as out:
                began = time.monotonic()
                done = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.dir, stdout=out, stderr=subprocess.STDOUT)
                # Reap the child here for its own rusage, because ngspice's timing lines are wall time.
                _, status, usage = os.wait4(done.pid, 0)
                done.returncode = os.waitstatus_to_exitcode(status)
                self.seconds[name] = (time.monotonic() - began, stop)
            self.cpu[name] = usage.ru_utime + usage.ru_stime
            self.waited[name] = waited
            wall = self.seconds[name][0]
            print(f"deck {name}: wall {wall:7.1f} s, cpu {self.cpu[name]:7.1f} s, simulated {(stop or 0) * 1e9:8.2f} ns, "
                  f"waited {waited:6.1f} s for a core", flush=True)
            text = self._checked(deck, log, stop, body, done.returncode)
            if place is not None:
                self.shared.store(place, self.dir, name, self.cpu[name], wall)
            return text

    @staticmethod
    def _checked(deck, log, stop, body, returncode):
        """The deck's log, once it shows no error and the transient's end."""
        text = log.read_text(errors="replace")
        bad = [line for line in text.split("\n") if ERROR.match(line.strip())]
        if returncode or bad:
            raise BenchError(f"{deck.name}: ngspice {'exit ' + str(returncode) if returncode else bad[0]}; see {log}")
        if stop is not None and not end_reached(text, stop, max_step(body)):
            raise BenchError(f"{deck.name}: the transient stopped before {stop:g} s; see {log}")
        return text

    def cost(self):
        """Print the run's cost: wall and CPU seconds of all its ngspice runs and the simulated ns (D9)."""
        figure("cost_wall_s", sum(wall for wall, _ in self.seconds.values()))
        figure("cost_cpu_s", sum(self.cpu.values()))
        figure("cost_sim_ns", sum(stop or 0 for _, stop in self.seconds.values()) * 1e9)
        figure("cost_core_wait_s", sum(self.waited.values()))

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


def control(stop, name, save, step=1e-12, usage=False, op_step="1p", op_time=OP_TIME):
    """The transient and its control block: operating point by a 2 ns pseudo-transient at 1 ps steps (optran; at
    ff the kit flops and the TSPC divider defeat gmin and source stepping), then the run (max step `step`), the
    end-time check and `wrdata NAME.txt` of the saved vectors, one time column. usage: print ngspice's
    `rusage all` after the run (time points and ngspice's own timings in the deck's log). op_step, op_time: the
    pseudo-transient's step and length in place of 1p and 2n."""
    tmax = "1p" if step == 1e-12 else f"{step:.4e}"
    return "\n".join([f".tran {tmax} {stop:.6e} 0 {tmax}", ".control", "set wr_singlescale",
                      f"optran 0 0 0 {op_step} {op_time} 0", "run"]
                     + (["rusage all"] if usage else []) + [end_check(), f"wrdata {name}.txt {' '.join(save)}", ".endc"])


def diff_cross(t, a, b, direction="rise"):
    """Crossings of the difference a - b through zero."""
    return crossings(t, a - b, 0.0, direction)


def ring_freq(t, w, t0, t1, p=P1, n=N1):
    """Mean ring frequency from stage-1 differential crossings (both directions) within [t0, t1], over whole
    periods: an odd count of half-periods weighs the stage's rise and fall unequally, which read a mismatched
    ring up to 0.44 % off over 1.2-3.0 ns (doc/failures.md B8). Two crossings (half a period) are the least: a
    slow band at ss runs at 1.3 GHz."""
    both = diff_cross(t, w[p], w[n], "both")
    both = both[(both >= t0) & (both <= t1)]
    if both.size < 2:
        raise BenchError(f"ring does not oscillate between {t0:g} and {t1:g} s ({both.size} crossings)")
    if both.size > 2 and (both.size - 1) % 2:
        both = both[:-1]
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
    """Sources of the band bits B0..B3 and the trim bits T0..T4 (each a code, or (time, code) steps)
    and, unless None, VCTL (a level, or (time, level) steps)."""
    steps = [(0.0, band)] if isinstance(band, (int, np.integer)) else band
    lines = [f"vb{bit} B{bit} 0 {pwl([(t, vdd if int(code) >> bit & 1 else 0.0) for t, code in steps])}" for bit in range(4)]
    if isinstance(trim, (int, np.integer)):
        lines += [f"vt{bit} T{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(5)]
    else:
        lines += [f"vt{bit} T{bit} 0 {pwl([(t, vdd if int(code) >> bit & 1 else 0.0) for t, code in trim])}"
                  for bit in range(5)]
    if vctl is not None:
        lines.append(f"vctl VCTL 0 {vctl:.6f}" if isinstance(vctl, float) else f"vctl VCTL 0 {pwl(vctl)}")
    return lines


def staircase(values, start, dwell):
    """(time, value) steps: the first value from 0, the k-th from start + k * dwell."""
    return [(0.0 if k == 0 else start + k * dwell, v) for k, v in enumerate(values)]


def band_and_vctl(sweep, at_vctl, target, vdd, p=P1, n=N1, curve=None, band_dwell=None, prefix="", band=None):
    """The band and control voltage that put the ring at `target` (Hz), as the logic finds them.

    sweep(name, stop, steps) runs the rig with VCTL at VMID and the band code stepping 0..15 (steps:
    (time, code) pairs); the band nearest the target is taken (the band search's nearer-of-two rule).
    at_vctl(name, stop, band, steps) runs it in one band with VCTL stepping across the control window
    (VCTL_POINTS levels); the tuning curve, linear between its points, gives the VCTL for the target.
    The band steps while the target lies outside the band's window. Prints each band's frequency at
    VMID; returns (band, vctl, local slope in Hz/V). curve: a dict that receives the band's tuning curve
    (levels in V, f in Hz) and each band's frequency at VMID (vmid_hz). band_dwell: (settle, window) in
    seconds for each band code of the sweep, in place of SWEEP_DWELL with its first 30 % left to settle.
    prefix: put before every deck and figure name (a bench that searches more than once). band: start the
    control-voltage search in this band, with no sweep (vmid_hz then holds the curves' frequencies).
    """
    levels = np.linspace(WINDOW, vdd - WINDOW, VCTL_POINTS)
    if band is not None:
        return _vctl_search(at_vctl, target, levels, band, p, n, curve, prefix, [])
    band, fb = band_sweep(sweep, target, p, n, band_dwell, prefix)
    return _vctl_search(at_vctl, target, levels, band, p, n, curve, prefix, fb)


def band_sweep(sweep, target, p=P1, n=N1, band_dwell=None, prefix=""):
    """band_and_vctl's sweep at VMID: the band nearest the target and every band's frequency (Hz)."""
    if band_dwell is None:
        band_dwell = [(0.3 * SWEEP_DWELL, 0.7 * SWEEP_DWELL)] * BANDS
    ends = SWEEP_START + np.cumsum([settle + window for settle, window in band_dwell])
    begins = np.concatenate([[SWEEP_START], ends[:-1]])
    t, w = sweep(f"{prefix}band_sweep", float(ends[-1]), [(0.0 if k == 0 else float(begins[k]), k) for k in range(BANDS)])
    fb = np.array([ring_freq(t, w, begins[k] + band_dwell[k][0], ends[k], p, n) for k in range(BANDS)])
    for k, f in enumerate(fb):
        figure(f"{prefix}band_{k}_vmid_ghz", f / 1e9)
    return int(np.argmin(np.abs(fb - target))), fb


def _vctl_search(at_vctl, target, levels, band, p, n, curve, prefix, vmid_hz):
    """band_and_vctl's tuning curves from `band` on."""
    tried, seen = set(), []
    while band not in tried and 0 <= band < BANDS:
        tried.add(band)
        stop = SWEEP_START + VCTL_POINTS * SWEEP_DWELL
        t, w = at_vctl(f"{prefix}vctl_{band}", stop, band, staircase(levels, SWEEP_START, SWEEP_DWELL))
        f = np.array([ring_freq(t, w, SWEEP_START + (k + 0.3) * SWEEP_DWELL, SWEEP_START + (k + 1) * SWEEP_DWELL, p, n)
                      for k in range(VCTL_POINTS)])
        seen.append(f[VCTL_POINTS // 2])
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
            figure(f"{prefix}band", band)
            figure(f"{prefix}vctl_curve_v", v0)
            figure(f"{prefix}kvco_ghz_per_v", slope / 1e9)
            if curve is not None:
                curve.update(levels=levels, f=f, vmid_hz=np.asarray(vmid_hz if len(vmid_hz) else seen))
            return band, v0, slope
    raise BenchError(f"no band holds {target / 1e9:.3f} GHz inside the control window {WINDOW}..{vdd - WINDOW:.3f} V")


# Held-VCTL rig of the supply and doubler benches: ring + div8 + doubler + outbuf into 15 fF, ideal REF
RIG_P1, RIG_N1 = "v(xring.o1p)", "v(xring.o1n)"
RIG_SETTLED = 2.0e-9     # VBP within 0.02 mV of its end value (ss 437.5 MHz): REF may meet a ring edge from here
RIG_FREQ_STEP = 2e-12    # band sweep and control run: they measure frequency
RIG_STEPS_PER_CYCLE = 50
RIG_BAND_SETTLE = 0.25e-9
RIG_WINDOW_BAND0 = 0.3e-9
RIG_PERIOD_GROWTH = 0.13  # the slowest corner's period grows about 13 % a band code (ss 125 C)


def rig(run, *, fref, band, vctl, ref_delay, inj_at=None, ripple=None, vdd_scale=1.0, trim=16, extra=(), stop, save,
        name, step=1e-12, cells=None, op_time=OP_TIME):
    """Run the held-VCTL rig and return (t, {vector: values}). ripple: (amplitude, frequency, start) of a sine on
    VDD; trim: a code or (time, code) steps; extra: further deck lines (loads on CLKOUT, their sources and .ic);
    cells: another cells file (a seed's mismatch). Every deck's operating point takes TIME_STEP; op_time: the
    length of its pseudo-transient."""
    vdd, per = run.vdd, 1.0 / fref
    supply = (f"vdd VDD 0 sin({vdd * vdd_scale:.6f} {ripple[0]} {ripple[1]:.6e} {ripple[2]:.6e})" if ripple
              else f"vdd VDD 0 {vdd * vdd_scale:.6f}")
    edge = 15e-12
    lines = [
        supply,
        f"vrefp REFP 0 pulse(0 {{vdd}} {ref_delay:.6e} {edge:.3e} {edge:.3e} {per / 2 - edge:.6e} {per:.6e})",
        f"vrefn REFN 0 pulse({{vdd}} 0 {ref_delay:.6e} {edge:.3e} {edge:.3e} {per / 2 - edge:.6e} {per:.6e})",
        "vrstb RSTB 0 pwl(0 0 100p 0 120p {vdd})",
        f"vinj INJ_EN 0 pwl(0 0 {inj_at:.6e} 0 {inj_at + 20e-12:.6e} {{vdd}})" if inj_at else "vinj INJ_EN 0 0",
    ]
    lines += sources(vdd, band, vctl, trim)
    lines += [
        "xbias VDD IBN VBP VBC VMID VDD 0 gc_bias",
        "xring REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDD 0 gc_ring",
        "xdiv T4N T2N RSTB INJ_EN SEL SELB WIN DIV VDD 0 gc_div8",
        "xdbl T1P T1N T3P T3N T0 T1 T2 T3 T4 DBL VDD 0 gc_doubler",
        "xob DBL CLKOUT VDD 0 gc_outbuf",
        "cload CLKOUT 0 15f",
        *extra,
        ".ic v(xring.o1p)={vdd} v(xring.o1n)=0",
        control(stop, name, save, step, op_step=f"{TIME_STEP:.4e}", op_time=op_time),
    ]
    levels = ("gc_ring", "gc_monitor") if any("gc_monitor" in line for line in extra) else ("gc_ring",)
    # a cells file with its own gc_ring (a seed's per-instance copy) takes the level file's place
    if cells and re.search(r"(?im)^\.subckt\s+gc_ring\s", Path(cells).read_text()):
        levels = tuple(level for level in levels if level != "gc_ring")
    run.deck(name, "\n".join(lines), stop, levels=levels, cells=cells)
    return run.table(name, save)


def _rig_decks(run, fref, cells):
    """The rig's band sweep and tuning-curve runs, as band_and_vctl calls them."""
    ring = [RIG_P1, RIG_N1]

    def sweep(name, stop, steps):
        return rig(run, fref=fref, band=steps, vctl=run.vdd / 2, ref_delay=1e-9, stop=stop, save=ring, name=name,
                   step=RIG_FREQ_STEP, cells=cells)

    def at_vctl(name, stop, band, steps):
        return rig(run, fref=fref, band=band, vctl=steps, ref_delay=1e-9, stop=stop, save=ring, name=name,
                   step=RIG_FREQ_STEP, cells=cells)

    dwell = [(RIG_BAND_SETTLE, RIG_WINDOW_BAND0 * (1 + RIG_PERIOD_GROWTH * b)) for b in range(BANDS)]
    return sweep, at_vctl, dwell


def rig_band(run, fref, cells=None, prefix=""):
    """The band that the rig's sweep at VMID finds nearest 8 fref."""
    sweep, _, dwell = _rig_decks(run, fref, cells)
    return band_sweep(sweep, 8 * fref, RIG_P1, RIG_N1, dwell, prefix)[0]


def rig_lock(run, fref, cells=None, prefix="", band=None):
    """The band and held VCTL that put the rig's free-running ring at 8 fref, and the REF start phase.

    The band and the curve come from band_and_vctl; the held VCTL is refined until the ring is within
    0.02 % of 8 fref; REF is placed on the first replaced edge after RIG_SETTLED, within one REF period of
    it. Prints the band figures, ring_err_pct and vctl_lock_v; returns (band, vctl, ref_delay). cells: another
    cells file (a seed's mismatch); prefix: put before every deck and figure name; band: start the tuning
    curves in this band, with no sweep."""
    vdd, per, target = run.vdd, 1.0 / fref, 8 * fref
    ring = [RIG_P1, RIG_N1]
    sweep, at_vctl, dwell = _rig_decks(run, fref, cells)
    curve = {}
    band, v0, slope = band_and_vctl(sweep, at_vctl, target, vdd, RIG_P1, RIG_N1, curve=curve, band_dwell=dwell,
                                     prefix=prefix, band=band)

    # check the frequency decks' step against their fastest band
    fastest = max(curve["vmid_hz"].max(), curve["f"].max())
    if fastest * RIG_FREQ_STEP * RIG_STEPS_PER_CYCLE > 1:
        raise BenchError(f"{fastest / 1e9:.3f} GHz gets fewer than {RIG_STEPS_PER_CYCLE} steps a cycle at {RIG_FREQ_STEP:g} s")

    # refine the held VCTL until the free-running ring is within 0.02 % of 8 fref
    # Each lock run doubles as the start-phase deck at its VCTL, so the run that meets the tolerance also
    # places REF. The lock figure reads 1.2-3 ns only, and the longer stop leaves that span unchanged.
    # The first correction takes its slope from a parabola through the three curve levels nearest v0, and
    # later ones from the last two lock runs, because the curve's chord slope (its kvco figure) can be a
    # quarter low at the lock value and leave a third lock run.
    probe = RIG_SETTLED + per + 0.3e-9
    phase_save = ring + ["v(xring.o4n)", "v(xring.o4p)", "v(WIN)"]
    middle = min(max(int(np.argmin(np.abs(curve["levels"] - v0))), 1), VCTL_POINTS - 2)
    near = slice(middle - 1, middle + 2)
    parabola = np.polyfit(curve["levels"][near], curve["f"][near], 2)
    local = float(np.polyval(np.polyder(parabola), v0))
    slope = local if local > 0 else slope
    tried = []
    for k in range(3):
        t, w = rig(run, fref=fref, band=band, vctl=v0, ref_delay=1e-9, stop=probe, save=phase_save,
                   name=f"{prefix}lock_{k}", step=TIME_STEP, cells=cells)
        f0 = ring_freq(t, w, VCTL_FROM, VCTL_STOP, RIG_P1, RIG_N1)
        if abs(f0 / target - 1) <= 2e-4:
            break
        tried.append((v0, f0))
        if len(tried) > 1:
            secant = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            slope = secant if secant > 0 else slope
        v0 += (target - f0) / slope
    else:
        t, w = rig(run, fref=fref, band=band, vctl=v0, ref_delay=1e-9, stop=probe, save=phase_save,
                   name=f"{prefix}start_phase", step=TIME_STEP, cells=cells)
    figure(f"{prefix}ring_err_pct", (f0 / target - 1) * 100)
    figure(f"{prefix}vctl_lock_v", v0)

    # place REF on the stage-1 B input's (o4n - o4p) first replaced edge after RIG_SETTLED
    replaced = replaced_edges(t, w, vdd, RIG_SETTLED)
    if not replaced.size:
        raise BenchError("start phase: no ring edge inside WIN")
    ref_delay = replaced[0] - 7.5e-12  # REFP/REFN cross half-way through their 15 ps edge
    while ref_delay > RIG_SETTLED + per:
        ref_delay -= per
    return band, v0, ref_delay


def per_instance(netlist_text, tops):
    """The netlist with every instance inside the subcircuits `tops`, to any depth, given a copy of its cell of
    its own (CELL__INSTANCE), so that with_mismatch draws each instance apart. Instance names stay as they were."""
    blocks, order, name = {}, [], None
    for line in netlist_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name = low.split()[1]
            blocks[name] = [line]
            order.append(name)
        elif name is not None:
            blocks[name].append(line)
            if low.startswith(".ends"):
                name = None
    missing = [top for top in tops if top not in blocks]
    if missing:
        raise BenchError(f"per_instance: no subcircuit {', '.join(missing)} in the netlist")
    copies = []

    def rewrite(lines, path):
        out = [lines[0]]
        for line in lines[1:]:
            code, sep, comment = line.partition(" $ ")
            words = code.split()
            if words and words[0][:1].lower() == "x":
                cell = [w for w in words[1:] if "=" not in w][-1]
                if cell.lower() in blocks:
                    copy = f"{cell.lower()}__{path}{words[0].lower()}"
                    body = rewrite(blocks[cell.lower()], f"{path}{words[0].lower()}_")
                    head = body[0].split()
                    head[1] = copy
                    copies.append("\n".join([" ".join(head)] + body[1:]))
                    words[words.index(cell)] = copy
                    line = " ".join(words) + (sep + comment if sep else "")
            out.append(line)
        return out

    text = []
    for name in order:
        text.append("\n".join(rewrite(blocks[name], "") if name in tops else blocks[name]))
    return "\n".join(text + copies) + "\n"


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
