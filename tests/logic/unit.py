"""What the logic's unit cases share: the figure file that benches/logic.py reads, and a unit's reset."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge


def fig(case, **kw):
    """One case's figures, a JSON object a line, into the file named by $LOGIC_FIGS (if set)."""
    path = os.environ.get("LOGIC_FIGS")
    if path:
        with open(path, "a") as f:
            f.write(json.dumps({"case": case, **kw}) + "\n")


async def reset(dut, inputs):
    """Start the 500 MHz clock, hold rst_n low for three cycles with `inputs` low, release it and wait a cycle."""
    cocotb.start_soon(Clock(dut.clk, 2, "ns").start())
    dut.rst_n.value = 0
    for name in inputs:
        getattr(dut, name).value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
