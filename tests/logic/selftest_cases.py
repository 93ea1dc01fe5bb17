"""FREQ_OK (D5): the shared counter and gc_selftest, DIV at 8 fref / 8 and 3 % off either way (W_ST window)."""

import cocotb
from cocotb.triggers import Timer

from model.pkg import PKG
from unit import fig

T_PS = 2000     # REF 500 MHz


async def measure(dut, ratio):
    """DIV at ratio x fref; returns (freq_ok, freq_valid, count)."""
    dut.clk.value = 0
    dut.div.value = 0
    dut.start.value = 0
    dut.rst_n.value = 0
    events = []
    td = T_PS / ratio if ratio else None
    span = (PKG.W_ST + 80) * T_PS
    for k in range(int(span / T_PS) + 20):
        events.append((k * T_PS, "clk", 0))
        events.append((k * T_PS + T_PS // 2, "clk", 1))
    if td:
        t, n = 333.0, 0
        while t < span + 20 * T_PS:
            events.append((int(round(t)), "div", 1))
            events.append((int(round(t + td / 2)), "div", 0))
            t += td
    events.append((5 * T_PS, "rst_n", 1))
    events.append((10 * T_PS, "start", 1))
    events.append((11 * T_PS, "start", 0))
    events.sort()
    now = 0
    for t, sig, v in events:
        if t > now:
            await Timer(t - now, "ps")
            now = t
        getattr(dut, sig).value = v
    return int(dut.freq_ok.value), int(dut.freq_valid.value), int(dut.count.value)


async def case(dut, name, ratio, want_ok):
    ok, valid, count = await measure(dut, ratio)
    fig(name, ratio=ratio, count=count, freq_ok=ok)
    dut._log.info("DIV %.3f x fref: count %d of W_ST %d, FREQ_OK %d", ratio, count, PKG.W_ST, ok)
    assert valid == 1, "count finished"
    assert ok == want_ok, f"FREQ_OK {ok}, wanted {want_ok} (count {count})"


@cocotb.test()
async def freq_ok_at_8fref(dut):
    await case(dut, "freq_ok_at_8fref", 1.0, 1)


@cocotb.test()
async def freq_low_3pct(dut):
    await case(dut, "freq_low_3pct", 0.97, 0)


@cocotb.test()
async def freq_high_3pct(dut):
    await case(dut, "freq_high_3pct", 1.03, 0)


@cocotb.test()
async def freq_within_1p5pct(dut):
    await case(dut, "freq_within_1p5pct", 1.015, 1)


@cocotb.test()
async def freq_div_dead(dut):
    await case(dut, "freq_div_dead", 0.0, 0)
