"""Reset test (Icarus): from time 0, with reset asserted and then released, no output of gc_logic is ever
X or Z, at any register address, over 400 reference periods of inputs that move."""

import random

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ["band", "trim", "inj_en", "cp_en", "force_o", "rstb", "dcm_sample", "dcm_d", "dcm_swap",
           "dcm_cmpck", "reg_rdata"]


def bad_bits(dut):
    out = []
    for name in OUTPUTS:
        s = str(getattr(dut, name).value)
        if any(ch not in "01" for ch in s):
            out.append(f"{name}={s}")
    return out


@cocotb.test()
async def reset_no_x_or_z(dut):
    rnd = random.Random(42)
    dut.rst_n.value = 0
    dut.clk.value = 0
    dut.div.value = 0
    dut.inwin.value = 0
    dut.cmp.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await Timer(100, "ps")
    seen = []
    for k in range(400):
        if k == 5:
            dut.rst_n.value = 1
        dut.reg_addr.value = k % 8
        dut.inwin.value = rnd.getrandbits(1)
        dut.cmp.value = rnd.getrandbits(1)
        dut.clk.value = 0
        dut.div.value = k % 2
        await Timer(1000, "ps")
        seen += [(k, b) for b in bad_bits(dut)]
        dut.clk.value = 1
        await Timer(1000, "ps")
        seen += [(k, b) for b in bad_bits(dut)]
    assert not seen, f"X or Z outputs: {seen[:10]}"
