#!/usr/bin/env python3
"""Duty-cycle monitor bench"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcm  # noqa: E402
import gcsim  # noqa: E402
from dcm import AVG_NODES, clock_source, value  # noqa: E402
from gcsim import ROOT, BenchError  # noqa: E402
SEEDS = [1, 2, 3, 4, 5, 6]
DUTIES = [44.0, 50.0, 56.0]
FREQS = [7e9, 9e9]
SIGMA = 0.015
T_SAMPLE = 7e-9        # from the input's mean level the averager's slowest mode (2.1 ns at ss) leaves 0.2 mV
T_HOLD = 7.5e-9
TRACK_STEP = 2e-12      # held sample within 10 uV of the 1 ps run (doc/failures.md C10)
# ngspice runs at once, one thread each. gcsim's core slots keep the sign-off at one ngspice a core, so more
# runs here only shorten the monitor fault's rerun, which runs its corners beside few other decks.
WORKERS = 4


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


def phase2(run, duty, freq, seed, held, netlist_seed):
    tag = f"p2_s{seed}_d{duty:.0f}_f{freq / 1e9:.0f}"
    return dcm.sar(run, tag, clock_source(duty, freq, run.vdd), held, netlist_seed,
                   f"seed {seed}, {duty} % at {freq / 1e9} GHz")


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
        read = dcm.read_pct(ca, cb)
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
