"""Cold start with the RTL's band search"""

from dataclasses import dataclass

from model.pkg import PKG
from model.plant import Plant

COUNT_LATENCY = 6    # REF cycles from a count window's end to its result (2 + 2 flops and the toggle)


@dataclass
class Start:
    locked: bool
    lock_s: float        # time of entry to LOCKED (s), or the time the run ended
    band: int
    tries: int
    states: list         # (cycle, state name) at each entry
    counts: list         # (band, count) of each probe
    vctl: float          # VCTL at the end (V)


def _count(plant, band, cycles, force, rstb=1):
    """DIV rises over `cycles` REF cycles with the plant in band search (FORCE on, pump off)."""
    n = 0
    for _ in range(cycles):
        n += len(plant.cycle(band, inj_en=0, cp_en=0, force=force, rstb=rstb).div_rises)
    return n


def band_search(plant, try_n, counts):
    """gc_band_search from its start pulse: returns (band, REF cycles used)."""
    picks, used = search(plant, counts)
    return picks[min(try_n, 2)], used


def search(plant, counts):
    """The search's bands in the order the tries take them (the nearer bracketing band, the other one, the
    band beyond the nearer one) and the REF cycles used."""
    used = 0
    band, b, k = 8, 0, 3
    have_s = have_f = False
    cnt_s = cnt_f = 0
    while True:
        for _ in range(PKG.BAND_SETTLE):
            plant.cycle(band, inj_en=0, cp_en=0, force=1)
        n = _count(plant, band, PKG.W, force=1)
        for _ in range(COUNT_LATENCY):
            plant.cycle(band, inj_en=0, cp_en=0, force=1)
        used += PKG.BAND_SETTLE + PKG.W + COUNT_LATENCY
        counts.append((band, n))
        if n >= PKG.W:
            b, have_s, cnt_s = band, True, n
        else:
            have_f, cnt_f = True, n
        if k == 0:
            break
        band = (band if n >= PKG.W else b) | (1 << (k - 1))
        k -= 1
    if not have_s:
        nearer, other = 0, 1
    elif not have_f:
        nearer, other = 15, 14
    elif cnt_s - PKG.W <= PKG.W - cnt_f:
        nearer, other = b, b + 1
    else:
        nearer, other = b + 1, b
    if nearer < other:
        beyond = other + 1 if nearer == 0 else nearer - 1
    else:
        beyond = other - 1 if nearer == 15 else nearer + 1
    plant.cycle(band, inj_en=0, cp_en=0, force=1)
    return (nearer, other, beyond), used + 1


def search_bands(p, fref, phase=0.3e-9):
    """The bands the logic can run PLL mode in after a cold start at fref: the search's pick, then the two
    bands that a PLL or MDLL timeout hops to."""
    plant = Plant(p, fref, vctl=0.0, phase=phase, divider=(0, 1, 0, 0))
    plant.filter.vz = 0.0
    plant.cycle(8, inj_en=0, cp_en=0, force=0, rstb=0)
    for _ in range(PKG.BIAS_SETTLE + PKG.RSTB_CYCLES):
        plant.cycle(8, inj_en=0, cp_en=0, force=1, rstb=0)
    for _ in range(PKG.FORCE_SETTLE):
        plant.cycle(8, inj_en=0, cp_en=0, force=1, rstb=1)
    return search(plant, [])[0]


def cold_start(p, fref, ripple=(0.0, 0.0), phase=0.3e-9, max_cycles=4000):
    """Run the start-up from cold, one REF cycle a step, as rtl/gc_seq.sv and rtl/gc_band_search.sv do it
    with the timing constants of rtl/gc_pkg.sv; returns a Start.

    RESET (1 cycle), BIAS (FORCE on, RSTB low, BIAS_SETTLE cycles), BAND_SEARCH (RSTB low RSTB_CYCLES,
    then FORCE_SETTLE cycles before the first count; binary search MSB first for the slowest band whose
    DIV count over W REF cycles is still >= W, BAND_SETTLE cycles after each band change, then the nearer
    of the two bracketing counts), PLL_ACQ (pump on, until LOCK_COUNT INWIN in a row, or PLL_TIMEOUT),
    MDLL_ACQ (INJ_EN high, until LOCK_COUNT in a row, or MDLL_TIMEOUT), LOCKED. A timeout re-enters the
    band search with the next try (the other bracketing band, then the band beyond the nearer one); the
    third ends in ERROR. The counter's handshake (gc_freq_count: two flops each way) is taken as
    COUNT_LATENCY REF cycles after each window, and each state's registered outputs as one cycle late.
    The ring starts cold: VCTL and C1's node at 0 V."""
    plant = Plant(p, fref, vctl=0.0, phase=phase, divider=(0, 1, 0, 0), ripple=ripple)
    plant.filter.vz = 0.0
    cyc, states, counts, tries, band = 0, [], [], 0, 8

    def run(state, n, **kw):
        nonlocal cyc
        for _ in range(n):
            plant.cycle(band, **kw)
            cyc += 1

    states.append((cyc, "RESET"))
    run("RESET", 1, inj_en=0, cp_en=0, force=0, rstb=0)
    states.append((cyc, "BIAS"))
    run("BIAS", PKG.BIAS_SETTLE, inj_en=0, cp_en=0, force=1, rstb=0)
    while True:
        states.append((cyc, "BAND_SEARCH"))
        run("BAND_SEARCH", PKG.RSTB_CYCLES, inj_en=0, cp_en=0, force=1, rstb=0)
        run("BAND_SEARCH", PKG.FORCE_SETTLE, inj_en=0, cp_en=0, force=1, rstb=1)
        band, used = band_search(plant, tries, counts)
        cyc += used
        ok = True
        for name, inj, timeout in (("PLL_ACQ", 0, PKG.PLL_TIMEOUT), ("MDLL_ACQ", 1, PKG.MDLL_TIMEOUT)):
            states.append((cyc, name))
            run_len = 0
            for t in range(timeout):
                out = plant.cycle(band, inj_en=inj, cp_en=1, force=0)
                cyc += 1
                run_len = run_len + 1 if out.inwin else 0
                if run_len >= PKG.LOCK_COUNT:
                    break
            else:
                ok = False
                break
        if ok:
            states.append((cyc, "LOCKED"))
            return Start(True, cyc / fref, band, tries, states, counts, plant.filter.vctl)
        tries += 1
        if tries >= PKG.MAX_TRIES or cyc > max_cycles:
            states.append((cyc, "ERROR"))
            return Start(False, cyc / fref, band, tries, states, counts, plant.filter.vctl)
