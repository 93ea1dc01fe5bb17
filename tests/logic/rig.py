"""The logic bench's rig: gc_logic (clocked by REF) closed around the model's plant.

Each reference period the rig reads gc_logic's outputs, advances model.plant.Plant by one period with
them (ring f(band, VCTL), gc_div8's counter with RSTB, PFD, pump, filter with FORCE, lock window) and
drives back what the plant made: DIV's edges at their times, INWIN after the REF/FB pair, and the
monitor's comparator (model.plant.Monitor) at each CMPCK rise, from the duty held at SAMPLE's fall.

The doubler is a stand-in here (the plant holds none): duty(trim) = duty0 + TRIM_STEP (trim - 16),
a higher code a longer high time, as gc_doubler's netlist says.

Plant time t maps to simulation time t + T/2: window k of the plant, [k T - T/2, k T + T/2), is
simulation [k T, (k + 1) T); REF rises in its middle. Simulation time is in ps.
"""

import heapq
import math
import random
from dataclasses import replace

from cocotb.triggers import Timer

from model.params import TYPICAL
from model.pkg import PKG
from model.plant import Monitor, Plant, ring_freq

# FORCE settles the filter with the slowest measured time constant: char_force at ss, 10.4-12.5 ns
# (VMID buffer and FORCE gates on VCTL and VZ, review R13); TYPICAL holds tt's 6.7 ns.
PARAMS = replace(TYPICAL, tau_force=12.5e-9)
TRIM_STEP = 0.005          # duty per trim code (plan: +-8 % in <= 0.5 % steps)

STATES = ["RESET", "BIAS", "BAND_SEARCH", "PLL_ACQ", "MDLL_ACQ", "LOCKED", "TRIM", "READY", "ERROR"]
A_CTRL, A_STATUS, A_BAND, A_TRIM, A_SELFTEST, A_DUTY, A_FREQ = range(7)


class Rig:
    def __init__(self, dut, fref, params=PARAMS, vctl0=0.0, divider=(0, 0, 0, 0), duty0=0.53, seed=1):
        self.dut, self.p, self.fref = dut, params, float(fref)
        rnd = random.Random(seed)
        self.T = 1e12 / self.fref                       # ps
        self.plant = Plant(params, self.fref, vctl=vctl0, phase=rnd.uniform(0, 1 / 4e9), divider=divider)
        self.mon = Monitor(params)
        self.duty0 = duty0
        self.k = 0
        self.events = []                                # (time ps, seq, signal, value)
        self.seq = 0
        self.held = 0.5                                 # the averager's held duty
        self.cmpck_q = 0
        self.cmp_stuck = None                           # None, or 0/1: a monitor stuck at one answer
        self.inwin_force = None                         # None, or f(rig) -> None/0/1 overriding INWIN
        self.trace = []                                 # per cycle: (k, state, band, vctl, inwin, rstb, trim)
        self.pending_write = None
        self.reg_addr = A_STATUS

    # ---- stand-ins ----
    def duty(self, trim):
        return self.duty0 + TRIM_STEP * (trim - PKG.TRIM_MID)

    # ---- register port ----
    def status(self):
        return int(self.dut.reg_rdata.value) if self.reg_addr == A_STATUS else None

    @property
    def state(self):
        return STATES[int(self.dut.reg_rdata.value) & 0xF] if self.reg_addr == A_STATUS else None

    async def read(self, addr):
        d = self.dut
        d.reg_addr.value = addr
        await Timer(1, "ps")
        v = int(d.reg_rdata.value)
        d.reg_addr.value = self.reg_addr
        await Timer(1, "ps")
        self.now += 2
        return v

    def write(self, addr, data):
        """Write at the next REF edge (applied by the cycle loop)."""
        self.pending_write = (addr, data)

    # ---- the loop ----
    def _push(self, t, sig, val):
        heapq.heappush(self.events, (int(round(t)), self.seq, sig, val))
        self.seq += 1

    async def start(self):
        d = self.dut
        d.clk.value = 0
        d.div.value = 0
        d.inwin.value = 0
        d.cmp.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = self.reg_addr
        d.reg_wdata.value = 0
        d.rst_n.value = 0
        await Timer(1, "ns")
        self.now = 1000
        self.t0 = self.now
        self.reset_cycles = 4
        for _ in range(self.reset_cycles):
            await self.cycle(reset=True)
        d.rst_n.value = 1

    async def cycle(self, reset=False):
        d = self.dut
        s0 = self.t0 + round(self.k * self.T)
        s1 = self.t0 + round((self.k + 1) * self.T)
        # outputs, registered at the last REF rise
        band = int(d.band.value)
        trim = int(d.trim.value)
        inj, cp, frc, rstb = (int(d.inj_en.value), int(d.cp_en.value), int(d.force_o.value), int(d.rstb.value))
        if reset:
            inj, cp, frc, rstb = 0, 0, 0, 0
        # monitor: the averager tracks while SAMPLE is high; the comparator decides at CMPCK's rise
        if int(d.dcm_sample.value):
            self.held = self.duty(trim)
        ck = int(d.dcm_cmpck.value)
        if ck and not self.cmpck_q:
            c = self.mon.cmp(self.held, int(d.dcm_d.value), int(d.dcm_swap.value))
            if self.cmp_stuck is not None:
                c = self.cmp_stuck
            self._push(s0, "cmp", c)
        self.cmpck_q = ck
        out = self.plant.cycle(band, inj_en=inj, cp_en=cp, force=frc, rstb=rstb)
        # the pump cannot drive VCTL beyond the rails (the plant's filter has no compliance limit)
        fl = self.plant.filter
        fl.vctl = min(max(fl.vctl, 0.0), self.p.vdd)
        fl.vz = min(max(fl.vz, 0.0), self.p.vdd)
        f_ring = ring_freq(self.p, band, out.vctl)
        for tr in out.div_rises:
            t = tr * 1e12 + self.T / 2 + self.t0
            self._push(max(t, s0), "div", 1)
            self._push(max(t, s0) + 4e12 / f_ring, "div", 0)
        iw = int(out.inwin)
        if self.inwin_force is not None:
            o = self.inwin_force(self)
            if o is not None:
                iw = int(o)
        self._push(s0, "clk", 0)
        if self.pending_write is not None:
            a, v = self.pending_write
            self.pending_write = None
            self._push(s0, "we", (a, v))
            self._push(s0 + self.T * 0.75, "we", None)
        self._push(s0 + self.T / 2, "clk", 1)
        self._push(s0 + self.T * 0.75, "inwin", iw)
        st = self.state
        self.trace.append((self.k, st, band, out.vctl, iw, rstb, trim, out.err))
        while self.events and self.events[0][0] < s1:
            t, _, sig, val = heapq.heappop(self.events)
            if t > self.now:
                await Timer(t - self.now, "ps")
                self.now = t
            if sig == "clk":
                d.clk.value = val
            elif sig == "div":
                d.div.value = val
            elif sig == "inwin":
                d.inwin.value = val
            elif sig == "cmp":
                d.cmp.value = val
            elif sig == "we":
                if val is None:
                    d.reg_we.value = 0
                    d.reg_addr.value = self.reg_addr
                else:
                    d.reg_addr.value, d.reg_wdata.value, d.reg_we.value = val[0], val[1], 1
        if s1 > self.now:
            await Timer(s1 - self.now, "ps")
            self.now = s1
        self.k += 1

    async def run(self, cycles, until=None):
        """Run up to `cycles` reference periods; stop early when until(rig) is true. Returns cycles run."""
        for n in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return n + 1
        return cycles

    # ---- what the trace shows ----
    def entries(self, state):
        """Cycles at which the sequencer entered `state`."""
        return [self.trace[i][0] for i in range(1, len(self.trace))
                if self.trace[i][1] == state and self.trace[i - 1][1] != state]

    def first(self, state):
        e = self.entries(state)
        return e[0] if e else None

    def rstb_pulses(self):
        return sum(1 for i in range(1, len(self.trace)) if self.trace[i][5] == 0 and self.trace[i - 1][5] == 1)
