"""gerbera-clock's phase-domain model (NumPy, SciPy). Modules:

params      the loop's parameters: one record a corner (TYPICAL for use before a corner is measured)
plant       ring, divider, PFD, pump and filter, lock window, monitor, one reference period a call (the
            logic's cocotb bench answers the RTL's outputs from it)
loop        the loop equations: PLL L(s), the MDLL recursion with the R kick, roots, crossovers, the step
            response and D11's comparison
noise       per-cycle jitter from .noise and the ISF; the time-domain integration of the output's TIE
coldstart   the sequencer and band search as the RTL does them, on the plant
pkg         the RTL's timing constants, read from rtl/gc_pkg.sv
plot_phase_noise  doc/phase_noise.png from a model bench run
"""
