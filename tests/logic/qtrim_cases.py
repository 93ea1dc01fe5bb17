"""gc_qtrim against model.qtrim.walk (the doubler bench's walk): the same read tables, the same codes read and kept.

Each case resets gc_qtrim, starts one walk and answers each read request (rd_start) after a few cycles
from its table of cA + cB against the code in place. The case fails unless the RTL reads exactly the
codes walk() reads, in order, and keeps the same code with the same INVALID and kept read.
"""

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from model.pkg import PKG
from model.qtrim import walk
from unit import fig, reset

MID = PKG.DUTY_MID2
TOP = (1 << PKG.TRIM_BITS) - 1
READ_CYCLES = 5      # a read's latency, cycles from rd_start to rd_done
CAP = 2000           # cycles a walk may take


async def rtl_walk(dut, table):
    """Run one walk on the RTL; table[code] = (cA + cB, valid). Returns (code, reads, invalid, best_sum)."""
    await reset(dut, ["clear", "start", "rd_done", "rd_sum", "rd_valid"])
    await FallingEdge(dut.clk)
    dut.start.value = 1
    reads, wait = [], None
    for _ in range(CAP):
        await FallingEdge(dut.clk)
        dut.start.value = 0
        dut.rd_done.value = 0
        if int(dut.done.value):
            return int(dut.trim.value), reads, bool(int(dut.invalid.value)), int(dut.best_sum.value)
        if int(dut.rd_start.value):
            reads.append(int(dut.trim.value))
            wait = READ_CYCLES
        elif wait is not None:
            wait -= 1
            if wait == 0:
                total, valid = table[reads[-1]]
                dut.rd_sum.value = total
                dut.rd_valid.value = int(valid)
                dut.rd_done.value = 1
                wait = None
    raise AssertionError(f"no done within {CAP} cycles (reads {reads})")


async def compare(dut, case, table):
    want = walk(lambda code: table[code])
    code, reads, invalid, best = await rtl_walk(dut, table)
    dut._log.info("%s: RTL reads %s keeps %d (invalid %d, read %d); walk() reads %s keeps %d (invalid %d, read %d)",
                  case, reads, code, invalid, best, want.reads, want.code, want.invalid, want.best_sum)
    bad = []
    if reads != want.reads:
        bad.append(f"codes read {reads} against {want.reads}")
    if code != want.code:
        bad.append(f"kept {code} against {want.code}")
    if invalid != want.invalid:
        bad.append(f"INVALID {invalid} against {want.invalid}")
    if not (want.invalid and len(want.reads) == 1) and best != want.best_sum:
        bad.append(f"kept read {best} against {want.best_sum}")
    fig(case, rtl_reads=reads, rtl_code=code, walk_reads=want.reads, walk_code=want.code, failed_checks=bad)
    assert not bad, "; ".join(bad)


def line(at16, slope):
    """cA + cB against code: at16 at the mid code, slope half codes a code, clipped to valid reads."""
    return {c: (min(max(int(round(at16 + slope * (c - PKG.TRIM_MID))), 2), 252), True) for c in range(TOP + 1)}


@cocotb.test()
async def qtrim_rising_from_low(dut):
    await compare(dut, "qtrim_rising_from_low", line(MID - 10, 3.0))


@cocotb.test()
async def qtrim_rising_from_high(dut):
    await compare(dut, "qtrim_rising_from_high", line(MID + 11, 3.4))


@cocotb.test()
async def qtrim_falling(dut):
    await compare(dut, "qtrim_falling", line(MID + 5, -2.0))


@cocotb.test()
async def qtrim_saturates_low(dut):
    await compare(dut, "qtrim_saturates_low", line(MID + 60, 1.5))


@cocotb.test()
async def qtrim_saturates_high(dut):
    await compare(dut, "qtrim_saturates_high", line(MID - 60, 1.5))


@cocotb.test()
async def qtrim_invalid_read(dut):
    table = line(MID - 12, 2.5)
    table[19] = (table[19][0], False)
    await compare(dut, "qtrim_invalid_read", table)


@cocotb.test()
async def qtrim_invalid_first_read(dut):
    table = line(MID - 12, 2.5)
    table[PKG.TRIM_MID] = (table[PKG.TRIM_MID][0], False)
    await compare(dut, "qtrim_invalid_first_read", table)


@cocotb.test()
async def qtrim_exactly_mid(dut):
    await compare(dut, "qtrim_exactly_mid", line(MID, 3.0))


@cocotb.test()
async def qtrim_reaches_mid(dut):
    await compare(dut, "qtrim_reaches_mid", line(MID - 9, 3.0))
