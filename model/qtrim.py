"""The doubler trim walk of rtl/gc_qtrim.sv, for the doubler bench (tests/logic/qtrim_cases.py holds it to the RTL)."""

from typing import NamedTuple

from model.pkg import PKG


class Walk(NamedTuple):
    code: int          # the code kept
    reads: list        # the codes read, in order
    invalid: bool      # a read was invalid and stopped the walk
    best_sum: int      # cA + cB of the kept code (its last valid read)


def walk(read, start=PKG.TRIM_MID, top=(1 << PKG.TRIM_BITS) - 1, mid=PKG.DUTY_MID2):
    """Walk TRIM as gc_qtrim does. read(code) -> (cA + cB, valid) is the monitor's read at that code.

    From `start`, step against the sign of (read - mid) until the sign changes (or a read equals mid),
    then keep the nearer of the last two codes by their reads; stop at an end code (0 or top) that still
    reads on the same side; stop on an invalid read, keeping the last valid code (the start if none)."""
    code, reads = start, [start]
    total, valid = read(code)
    if not valid:
        return Walk(code, reads, True, 0)
    high = total > mid
    if total == mid or (high and code == 0) or (not high and code == top):
        return Walk(code, reads, False, total)
    up = not high
    prev_code, prev_dev = code, abs(total - mid)
    code += 1 if up else -1
    while True:
        reads.append(code)
        total, valid = read(code)
        if not valid:
            return Walk(prev_code, reads, True, mid - prev_dev if up else mid + prev_dev)
        high, dev = total > mid, abs(total - mid)
        if total == mid or high == up:
            if prev_dev < dev:
                return Walk(prev_code, reads, False, mid - prev_dev if up else mid + prev_dev)
            return Walk(code, reads, False, total)
        if (up and code == top) or (not up and code == 0):
            return Walk(code, reads, False, total)
        prev_code, prev_dev = code, dev
        code += 1 if up else -1
