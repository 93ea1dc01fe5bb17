#!/usr/bin/env python3
"""Logic bench: gc_logic's cocotb cases on Verilator around the model's plant (tests/logic/logic_cases.py),
the shared counter and self-test on Verilator (tests/logic/selftest_cases.py), gc_qtrim against the
doubler bench's trim walk on Verilator (tests/logic/qtrim_cases.py), gc_dcm_read on Icarus against the
transistor monitor's decisions in both comparator orders (tests/logic/dcm_read_cases.py), and a reset test of
gc_logic on Icarus that fails on any X or Z output (tests/logic/reset_cases.py). Before them: Verilator
lint (-Wall) and the Yosys synthesis with its latch check (rtl/synth.ys); each is one more case.

Prints each case with its result and figures, then `cases = N`, `failures = N`. A case that cannot run
(a missing tool, a build that fails, a results file that is missing or unreadable) counts as failed.
Builds go under $SIGNOFF_DIR (or build/logic), never in the source tree. Exits 0 once it has printed
its count; signoff judges `failures`.
"""

import json
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
SRC = ["gc_pkg.sv", "gc_freq_count.sv", "gc_lock_det.sv", "gc_dcm_read.sv", "gc_qtrim.sv", "gc_selftest.sv",
       "gc_band_search.sv", "gc_seq.sv", "gc_regs.sv", "gc_logic.sv"]
# benches/ holds model.py (the model bench): keep it off the path so `model` is the package.
sys.path[:] = [p for p in sys.path if Path(p or ".").resolve() != Path(__file__).resolve().parent]
sys.path.insert(0, str(ROOT))
OUT = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()

results = []          # (case, passed, note)


def record(case, passed, note=""):
    results.append((case, bool(passed), note))
    print(f"case {case}: {'pass' if passed else 'FAIL'}{'  ' + note if note else ''}", flush=True)


def tool_case(name, cmd, cwd, log):
    if shutil.which(cmd[0]) is None:
        record(name, False, f"{cmd[0]} not on PATH")
        return None
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(p.stdout + p.stderr)
    return p


def lint():
    p = tool_case("lint_verilator_wall", ["verilator", "--lint-only", "-Wall", "--top-module", "gc_logic", *SRC],
                  RTL, OUT / "lint.log")
    if p is not None:
        warn = (p.stdout + p.stderr).count("%Warning") + (p.stdout + p.stderr).count("%Error")
        record("lint_verilator_wall", p.returncode == 0 and warn == 0, f"{warn} warnings/errors (lint.log)")


def synth():
    script = (RTL / "synth.ys").read_text().replace("../build/rtl/synth_stat.txt", str(OUT / "synth_stat.txt"))
    (OUT / "synth.ys").write_text(script)
    p = tool_case("synth_no_latch", ["yosys", "-q", "-l", str(OUT / "synth.log"), "-s", str(OUT / "synth.ys")],
                  RTL, OUT / "synth.out")
    if p is None:
        return
    cells = flops = None
    stat = OUT / "synth_stat.txt"
    if stat.exists():
        for line in stat.read_text().splitlines():
            w = line.split()
            if len(w) == 2 and w[1] == "cells":
                cells = int(w[0])
            if len(w) == 2 and w[1].startswith("$_DFF"):
                flops = (flops or 0) + int(w[0])
    ok = p.returncode == 0 and cells is not None
    print(f"synth_cells = {cells}", flush=True)
    print(f"synth_flops = {flops}", flush=True)
    record("synth_no_latch", ok, f"generic cells {cells}, flops {flops}, no latch" if ok else "yosys failed or no statistics (synth.log)")


def cocotb_run(sim, top, module, sources, names, tag):
    """Build and run one cocotb module; record each expected case from its results file."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        for n in names:
            record(n, False, f"cocotb not importable: {e}")
        return
    build = OUT / f"{tag}_build"
    xml = OUT / f"{tag}_results.xml"
    if xml.exists():
        xml.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS)]), "LOGIC_FIGS": str(OUT / "figures.jsonl"),
           "PYTHONDONTWRITEBYTECODE": "1"}
    try:
        r = get_runner(sim)
        kw = {"timescale": ("1ns", "1ps")}
        r.build(sources=[str(s) for s in sources], hdl_toplevel=top, build_dir=str(build), always=True,
                build_args=["-Wno-fatal"] if sim == "verilator" else [], **kw)
        r.test(hdl_toplevel=top, test_module=module, test_dir=str(TESTS), build_dir=str(build),
               results_xml=str(xml), extra_env=env, seed=1, timescale=kw["timescale"] if sim == "icarus" else None)
    except Exception as e:           # a build or run that breaks fails every case it holds
        for n in names:
            record(n, False, f"{sim} {module} did not run: {type(e).__name__}: {e}".replace("\n", " ")[:300])
        return
    got = {}
    try:
        for tc in ET.parse(xml).getroot().iter("testcase"):
            failed = tc.find("failure") is not None or tc.find("error") is not None
            msg = ""
            f = tc.find("failure")
            if f is not None:
                msg = (f.get("message") or "")[:300]
            got[tc.get("name")] = (not failed, msg)
    except (OSError, ET.ParseError) as e:
        for n in names:
            record(n, False, f"no results file: {e}")
        return
    for n in names:
        if n in got:
            record(n, got[n][0], got[n][1])
        else:
            record(n, False, "not in the results file (did not run)")


LOGIC_CASES = ["cold_437", "cold_500", "cold_562", "boundary_5_6", "boundary_7_8", "divider_illegal_start",
               "divider_upset_in_ready", "no_band_holds_8fref", "monitor_stuck_high", "monitor_stuck_low",
               "misses_in_acquisition", "lol_in_ready", "trim_end_low", "trim_end_high", "band_preset_and_hold",
               "lol_during_selftest", "restart_during_search", "monitor_offset_cancels", "monitor_offset_clips"]
SELFTEST_CASES = ["freq_ok_at_8fref", "freq_low_3pct", "freq_high_3pct", "freq_within_1p5pct", "freq_div_dead"]
RESET_CASES = ["reset_no_x_or_z"]
DCM_READ_CASES = ["dcm_read_transistor_sense", "dcm_read_monitor_bench"]
QTRIM_CASES = ["qtrim_rising_from_low", "qtrim_rising_from_high", "qtrim_falling", "qtrim_saturates_low",
               "qtrim_saturates_high", "qtrim_invalid_read", "qtrim_invalid_first_read", "qtrim_exactly_mid",
               "qtrim_reaches_mid"]


def main():
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    figs = OUT / "figures.jsonl"
    if figs.exists():
        figs.unlink()
    lint()
    synth()
    rtl = [RTL / s for s in SRC]
    cocotb_run("verilator", "gc_logic", "logic_cases", rtl, LOGIC_CASES, "logic")
    cocotb_run("verilator", "tb_selftest", "selftest_cases", rtl + [TESTS / "tb_selftest.sv"], SELFTEST_CASES, "selftest")
    cocotb_run("icarus", "gc_logic", "reset_cases", rtl, RESET_CASES, "reset")
    cocotb_run("icarus", "gc_dcm_read", "dcm_read_cases", [RTL / "gc_pkg.sv", RTL / "gc_dcm_read.sv"], DCM_READ_CASES,
               "dcm_read")
    cocotb_run("verilator", "gc_qtrim", "qtrim_cases", [RTL / "gc_pkg.sv", RTL / "gc_qtrim.sv"], QTRIM_CASES, "qtrim")
    if figs.exists():
        for line in figs.read_text().splitlines():
            d = json.loads(line)
            if d.get("failed_checks") == []:
                continue
            print("figures", json.dumps(d), flush=True)
    failures = sum(1 for _, ok, _ in results if not ok)
    print(f"cases = {len(results)}")
    print(f"passed = {len(results) - failures}")
    print(f"cost_wall_s = {time.time() - t0:.0f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
