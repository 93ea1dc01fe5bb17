"""gerbera-clock's phase-domain model (NumPy, SciPy). Modules:

params    the loop's parameters (one record a corner; TYPICAL for use before a corner is measured)
plant     ring, divider, pump and filter, lock window, monitor, one reference period a call (the
          logic's cocotb bench answers the RTL's outputs from it)
"""
