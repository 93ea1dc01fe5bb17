"""gc_dcm_read (Icarus) against the transistor monitor's decisions, in both comparator orders.

The comparator here is not the model's: its answers come from transistor runs.
- dcm_read_transistor_sense: CMP's sense as gc_monitor drove it in each SWAP order at tt, ss and ff
  (tests/cases/cmp_sense.txt, the rig cmp_sense): at a trial code the comparator answers what the transistors
  answered with the average on the same side of that code's tap. A read of a held duty must keep the same
  code in both orders, the largest code whose tap lies below the average.
- dcm_read_monitor_bench: every read of the monitor bench's transistor runs at tt, ss and ff
  (tests/cases/monitor_codes.txt): at trial code t the comparator answers (t <= cA) in order 0 and
  (t <= cB) in order 1, which are the decisions that the bench's SAR took on the transistors. The logic's
  read must be cA + cB, valid unless an end code, and its duty must carry the bench's read error.
"""

from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from model.params import TYPICAL
from model.plant import Monitor
from unit import fig, reset

CASES = Path(__file__).resolve().parent.parent / "cases"
TOP = 127
CAP = 400            # cycles a read may take (8 sample + 14 x 5 SAR)


def tap(vdd, code):
    """gc_dcm_ladder's tap of a code (V), as the model gives it."""
    return Monitor(replace(TYPICAL, vdd=vdd)).ladder(code)


def read_pct(total):
    """The duty (%) that a read cA + cB gives: the midpoint between the kept code's tap and the next one's."""
    return 30.0 + (total / 2.0 + 1.0) * 0.3125


def rows(name):
    lines = (CASES / name).read_text().splitlines()
    return [l.split() for l in lines if l and not l.startswith("#")], [l for l in lines if l.startswith("#")]


async def start(dut):
    await reset(dut, ["clear", "start", "cmp"])


async def one_read(dut, answer):
    """One duty read; answer(code, swap) -> CMP, taken at CMPCK's rise. Returns (sum, valid)."""
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    ck_q = 0
    for _ in range(CAP):
        ck = int(dut.cmpck.value)
        if ck and not ck_q:
            dut.cmp.value = answer(int(dut.d.value), int(dut.swap.value))
        ck_q = ck
        if int(dut.done.value):
            return int(dut.sum.value), bool(int(dut.valid.value))
        await FallingEdge(dut.clk)
    return None, False


def ideal_code(vdd, avg):
    below = [c for c in range(128) if tap(vdd, c) < avg]
    return max(below) if below else 0


@cocotb.test()
async def dcm_read_transistor_sense(dut):
    data, _ = rows("cmp_sense.txt")
    sense, vdds = {}, {}
    for corner, vdd, _tap, level, _vavg, _k, order, cmp in data:
        vdds[corner] = float(vdd)
        sense.setdefault((corner, int(order), level), set()).add(int(cmp))
    bad = [k for k, v in sense.items() if len(v) != 1]
    assert not bad, f"the transistors' CMP changed within an order: {bad}"
    await start(dut)
    fails, reads = [], 0
    for corner, vdd in vdds.items():
        for duty in (25.0, 44.0, 50.0, 56.0, 75.0):
            avg = duty / 100 * vdd

            def answer(code, swap, corner=corner, vdd=vdd, avg=avg):
                level = "above" if avg > tap(vdd, code) else "below"
                return next(iter(sense[(corner, swap, level)]))

            total, valid = await one_read(dut, answer)
            reads += 1
            c = ideal_code(vdd, avg)
            want_valid = 0 < c < TOP
            dut._log.info("%s %.0f %%: sum %s valid %s (want %d, %s)", corner, duty, total, valid, 2 * c, want_valid)
            if total != 2 * c or valid != want_valid:
                fails.append(f"{corner} {duty:.0f} %: sum {total} valid {valid}, want {2 * c} {want_valid}")
    fig("dcm_read_transistor_sense", reads=reads, corners=sorted(vdds))
    assert not fails, "; ".join(fails)


@cocotb.test()
async def dcm_read_monitor_bench(dut):
    data, head = rows("monitor_codes.txt")
    bench_err = {}
    for h in head:
        w = h.split()
        if len(w) == 4 and w[1] == "read_err_pct":
            bench_err[w[2]] = float(w[3])
    await start(dut)
    fails, worst = [], {}
    for corner, seed, duty, freq, ca, cb, _read in data:
        ca, cb, duty = int(ca), int(cb), float(duty)

        def answer(code, swap, ca=ca, cb=cb):
            return int(code <= (cb if swap else ca))

        total, valid = await one_read(dut, answer)
        want_valid = 0 < ca < TOP and 0 < cb < TOP
        if total != ca + cb or valid != want_valid:
            fails.append(f"{corner} seed {seed} {duty:.0f} % {freq} GHz: sum {total} valid {valid}, "
                         f"bench cA {ca} cB {cb}")
            continue
        err = abs(read_pct(total) - duty) if valid else 100.0
        worst[corner] = max(worst.get(corner, 0.0), err)
    for corner, e in bench_err.items():
        got = worst.get(corner)
        dut._log.info("%s: worst read error %s %% from the logic's reads, %.4f %% in the bench", corner, got, e)
        if got is None or abs(got - e) > 1e-3:
            fails.append(f"{corner}: the logic's reads give {got} %, the bench {e} %")
    fig("dcm_read_monitor_bench", reads=len(data), read_err_pct=worst, bench_read_err_pct=bench_err)
    assert not fails, "; ".join(fails[:6]) + (f" and {len(fails) - 6} more" if len(fails) > 6 else "")
