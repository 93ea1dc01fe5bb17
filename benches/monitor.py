#!/usr/bin/env python3
"""Duty-cycle monitor bench"""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from gcsim import ROOT, BenchError  # noqa: E402
SEEDS = [1, 2, 3, 4, 5, 6]
DUTIES = [44.0, 50.0, 56.0]
FREQS = [7e9, 9e9]
SIGMA = 0.015
EDGE = 10e-12
T_SAMPLE = 7e-9        # from the input's mean level the averager's slowest mode (2.1 ns at ss) leaves 0.2 mV
T_HOLD = 7.5e-9
TRACK_STEP = 2e-12      # held sample within 10 uV of the 1 ps run (doc/failures.md C10)
T_STEP = 0.35e-9        # OUT is read at the end of CK's 0.3 ns high phase
CK_AT = 0.05e-9
CK_HIGH = 0.3e-9
SAR_MAX_STEP = 2e-12     # the latch decides a half-step input well within the trial (codes equal to 1 ps: doc/failures.md L13)
STEP_PCT = 0.3125
AVG_NODES = ["n1", "n2", "n3"]
WORKERS = 2             # ngspice runs at once, one thread each


def clock_source(duty, freq, vdd):
    per = 1.0 / freq
    pw = duty / 100.0 * per - EDGE  # 50 % crossings: high time = pw + (tr + tf)/2
    return f"vclk CLK 0 pulse(0 {vdd} 0 {EDGE:.4e} {EDGE:.4e} {pw:.6e} {per:.6e})"


def value(text, name):
    m = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise BenchError(f"{name} not printed")
    return float(m[-1])


def average_ic(duty, vdd):
    """The averager's nodes started at the input's mean level."""
    level = duty / 100.0 * vdd
    return ".ic " + " ".join(f"v(xavg.{n})={level:.6f}" for n in AVG_NODES) + f" v(vavg)={level:.6f}"


def phase1(run, duty, freq):
    """Track then sample one input; return the averager's held node voltages."""
    vdd = run.vdd
    tag = f"p1_d{duty:.0f}_f{freq / 1e9:.0f}"
    text = run.deck(tag, f"""* monitor phase 1: track and hold {duty} % at {freq / 1e9} GHz
vdd VDD 0 {{vdd}}
{clock_source(duty, freq, vdd)}
vsmp SAMPLE 0 pwl(0 {{vdd}} {T_SAMPLE:.4e} {{vdd}} {T_SAMPLE + 20e-12:.4e} 0)
vref VREF 0 {{vdd/2}}
vsw SWAP 0 0
vck CK 0 0
ibc VDD VBC 10u
NMBC VBC VBC 0 0 nmos_lvt nfin=2 l=40n
xavg CLK SAMPLE VAVG VDD 0 gc_dcm_avg
xcmp VAVG VREF SWAP CK OUT VBC VDD 0 gc_dcm_cmp
{average_ic(duty, vdd)}
.control
tran {TRACK_STEP:.0e} {T_HOLD:.4e} 0 {TRACK_STEP:.0e}
{gcsim.end_check()}
meas tran vtrk avg v(vavg) from={T_SAMPLE - 2e-9:.4e} to={T_SAMPLE:.4e}
print v(vavg)[length(time)-1] v(xavg.n1)[length(time)-1] v(xavg.n2)[length(time)-1] v(xavg.n3)[length(time)-1]
.endc""", T_HOLD, levels=())
    held = {"vavg": value(text, "v(vavg)[length(time)-1]")}
    for n in AVG_NODES:
        held[n] = value(text, f"v(xavg.{n})[length(time)-1]")
    held["vtrk"] = value(text, "vtrk")
    return held


def sar_control():
    """ngspice control script: 7-bit SAR in each order, one transient per trial code (unrolled)."""
    lines = ["save out vdd", "let codes = vector(2)", "let code = 0", "let trial = 0", "let bad = 0"]
    for order in (0, 1):
        lines += [f"alter vsw dc = {order}", "let const.code = 0"]
        for bit in range(6, -1, -1):
            lines.append(f"let const.trial = const.code + {2 ** bit}")
            for i in range(7):
                lines.append(f"let b{i} = floor(const.trial/{2 ** i}) - 2*floor(const.trial/{2 ** (i + 1)})")
                lines.append(f"alter vb{i} dc = $&b{i}")
            lines += [f"tran 1p {T_STEP:.4e} 0 {SAR_MAX_STEP:.0e}",
                      "let last = length(time) - 1",
                      f"if time[last] < {T_STEP - SAR_MAX_STEP:.6e}",  # within one time step (design review R5)
                      "  let const.bad = const.bad + 1",
                      "end",
                      "if v(out)[last] > v(vdd)[last]/2",
                      "  let const.code = const.trial",
                      "end"]
        lines.append(f"let const.codes[{order}] = const.code")
    lines += ["let code_a = const.codes[0]", "let code_b = const.codes[1]", "let steps_bad = const.bad",
              "print code_a code_b steps_bad"]
    return "\n".join(lines)


def phase2(run, duty, freq, seed, held, netlist_seed):
    vdd = run.vdd
    tag = f"p2_s{seed}_d{duty:.0f}_f{freq / 1e9:.0f}"
    ic = " ".join([f"v(xmon.vavg)={held['vavg']:.9e}"] +
                  [f"v(xmon.xavg.{n})={held[n]:.9e}" for n in AVG_NODES])
    bits = "\n".join(f"vb{i} b{i} 0 0\nBD{i} D{i} 0 V = {{vdd}}*v(b{i})" for i in range(7))
    text = run.deck(tag, f"""* monitor phase 2: SAR, seed {seed}, {duty} % at {freq / 1e9} GHz
vdd VDD 0 {{vdd}}
{clock_source(duty, freq, vdd)}
vsmp SAMPLE 0 0
vsw sw 0 0
BSW SWAP 0 V = {{vdd}}*v(sw)
{bits}
vck CK 0 pulse(0 {{vdd}} {CK_AT:.4e} 10p 10p {CK_HIGH:.4e} 1n)
ibc VDD VBC 10u
NMBC VBC VBC 0 0 nmos_lvt nfin=2 l=40n
xmon CLK SAMPLE D0 D1 D2 D3 D4 D5 D6 SWAP CK OUT VBC VDD 0 gc_monitor
.ic {ic}
* Go straight to gmin stepping with steps of up to 20x for each trial's operating point, because a direct
* Newton solve from zero never converges on these devices. Only the output latch's start state can differ.
.options noopiter gminfactor=20
.control
{sar_control()}
.endc""", None, levels=("gc_monitor",), cells=netlist_seed)
    run.seconds[tag] = (run.seconds[tag][0], 14 * T_STEP)  # its 14 SAR transients, checked by steps_bad
    if value(text, "steps_bad") != 0:
        raise BenchError(f"{tag}: a SAR transient stopped early")
    codes = int(round(value(text, "code_a"))), int(round(value(text, "code_b")))
    print(f"# {tag} done: cA {codes[0]} cB {codes[1]}", flush=True)
    return codes


def main():
    args = gcsim.arguments(__doc__.split("\n")[0])
    run = gcsim.Runner(args)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = run.vdd
    net_text = Path(run.cells).read_text()
    if not (ROOT / "spice" / "gc_monitor.sp").is_file():
        raise BenchError("spice/gc_monitor.sp missing")

    began = time.monotonic()
    pool = ThreadPoolExecutor(WORKERS)
    try:
        # track and hold every input
        inputs = [(d, f) for f in FREQS for d in DUTIES]
        held = dict(zip(inputs, pool.map(lambda x: phase1(run, *x), inputs)))
        for (d, f), h in held.items():
            print(f"# corner {corner} input {d:.0f} % {f / 1e9:.0f} GHz: tracked {h['vtrk'] / vdd * 100:.4f} %, "
                  f"held {h['vavg'] / vdd * 100:.4f} % of VDD", flush=True)

        # write one cells file a seed
        seed_nets = {}
        for s in SEEDS:
            text, n = gcsim.with_mismatch(net_text, s, SIGMA, cells=("gc_dcm_cmp",))
            path = run.dir / f"cells_seed{s}.spice"
            path.write_text(text)
            seed_nets[s] = path
        print(f"# delvtrand N(0, {SIGMA * 1e3:.0f} mV) on {n} devices of gc_dcm_cmp, seeds {SEEDS}", flush=True)

        # convert every seed and input
        tasks = [(s, d, f) for s in SEEDS for (d, f) in inputs]
        codes = list(pool.map(lambda t: phase2(run, t[1], t[2], t[0], held[t[1:]], seed_nets[t[0]]), tasks))
    finally:
        pool.shutdown(cancel_futures=True)
    track_cpu = sum(cpu for name, cpu in run.cpu.items() if name.startswith("p1_"))
    sar_cpu = sum(cpu for name, cpu in run.cpu.items() if name.startswith("p2_"))
    print(f"# {len(inputs)} tracking runs and {len(tasks)} SAR runs, {WORKERS} at once, in "
          f"{time.monotonic() - began:.0f} s (CPU {track_cpu:.0f} s tracking, {sar_cpu:.0f} s SAR)")

    worst, invalid = 0.0, 0
    for (s, d, f), (ca, cb) in zip(tasks, codes):
        ok = 0 < ca < 127 and 0 < cb < 127
        read = 30.0 + ((ca + cb) / 2.0 + 1.0) * STEP_PCT
        err = abs(read - d)
        off_lsb = (ca - cb) / 2.0
        print(f"# seed {s} duty {d:.0f} % {f / 1e9:.0f} GHz: cA {ca} cB {cb} offset {off_lsb:+.1f} steps "
              f"read {read:.4f} % err {err:.4f} %{'' if ok else ' INVALID (end code)'}")
        if not ok:
            invalid += 1
        worst = max(worst, err)
    print(f"monitor_invalid_reads = {invalid}")
    if invalid:
        print(f"# {invalid} reads hit an end code: counted as failures (read_err_pct set to 100)")
        worst = 100.0
    print(f"read_err_pct = {worst:.4f}")
    run.cost()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as err:
        print(f"monitor bench failed: {err}", file=sys.stderr)
        sys.exit(1)
