"""cp_mismatch: the charge pump's up/down balance under device offsets (design review R12).

For each seed 1-8, every transistor of gc_cp gets an instance parameter delvtrand drawn from
N(0, 15 mV) by numpy default_rng(seed), in the order of the cell's device lines; every gc_cp in the
seed's deck is that one die. Per seed, one ngspice run at this corner:

- PLL mode (INJ_EN low), DC: at VCTL = 0.22 V, 0.35 V and VDD - 0.22 V a pump with UP held on and one
  with DN held on, each at VCTL from a source: Iup, Idn, mismatch = (Iup - Idn) / mean.
- MDLL mode (INJ_EN high), transient: at VZ = 0.22 V, 0.35 V and VDD - 0.22 V (VCTL and VZ from one
  source) a pump sees a 30 ps UP pulse, a 30 ps DN pulse, a 30 ps UP+DN pair and a 130 ps pair (ideal
  pulses, 8 ps edges, 1 ns apart). q_up, q_dn: charge of the single pulses; mismatch = (q_up - q_dn) /
  mean; q_pair: net charge of the 30 ps pair, and q_pair / (Iup t) in ps, the static offset the pair
  leaves (the loop must move the edges by that much to cancel it); i_pair: net current of the pair state
  from the 130 ps and 30 ps pairs.

Cost: per seed an operating point of 6 pumps and a 4.2 ns transient of 3 pumps at 0.5 ps max step;
8 seeds, two ngspice runs at once.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gcsim import BenchError, Runner, arguments, end_check, figure  # noqa: E402

SEEDS = range(1, 9)
SIGMA = 15e-3
STOP = 4.2e-9
TW, TR = 30e-12, 8e-12
EVENTS = {"up": 0.3e-9, "dn": 1.3e-9, "pair": 2.3e-9, "pair_long": 3.3e-9}


def with_mismatch(text, seed):
    """The cells' netlist with delvtrand on every device line of gc_cp; returns (text, devices)."""
    rng = np.random.default_rng(seed)
    out, inside, n = [], False, 0
    for line in text.split("\n"):
        low = line.strip().lower()
        if low.startswith(".subckt gc_cp "):
            inside = True
        elif inside and low.startswith(".ends"):
            inside = False
        elif inside and re.match(r"(?i)^n\S*\s", line) and "nfin=" in low:
            code, sep, comment = line.partition("$")
            line = f"{code.rstrip()} delvtrand={rng.normal(0.0, SIGMA):.6e}" + (f" $ {comment}" if sep else "")
            n += 1
        out.append(line)
    if not n:
        raise BenchError("no gc_cp device lines found in the netlist")
    return "\n".join(out), n


def decks(vdd):
    """(DC deck, transient deck, points): the PLL pumps need only an operating point, so they stay out
    of the transient."""
    top = vdd - 0.22
    points = {"022": 0.22, "035": 0.35, "top": top}
    common = [f"vdd VDD 0 {vdd}", f"vmid VMID 0 {vdd / 2}", f"ven EN 0 {vdd}", "vfo FORCE 0 0",
              f"vhi HI 0 {vdd}", f"vinj INJ 0 {vdd}", "I1 VDD ib 10u", "N1 ib ib 0 0 nmos_lvt nfin=2 l=40n"]
    dc = list(common)
    tr = list(common)
    for key, v in points.items():
        dc += [f"Xp{key}u HI 0 0 HI ib EN FORCE 0 VMID vp{key}u vp{key}u VDD 0 gc_cp",
               f"Xp{key}d 0 HI HI 0 ib EN FORCE 0 VMID vp{key}d vp{key}d VDD 0 gc_cp",
               f"vp{key}u vp{key}u 0 {v}", f"vp{key}d vp{key}d 0 {v}"]
        tr += [f"Xm{key} U UB D DB ib EN FORCE INJ VMID vm{key} vm{key} VDD 0 gc_cp", f"vm{key} vm{key} 0 {v}"]
    dc += [".control", "op"]
    for key in points:
        dc += [f"let iup_{key} = i(vp{key}u)", f"let idn_{key} = -i(vp{key}d)",
               f"echo \"gc pll {key} $&iup_{key} $&idn_{key}\""]
    dc.append(".endc")

    def pulse(name, node, t0, width):
        return f"{name} {node} 0 pulse(0 {vdd} {t0:.4e} {TR:.4e} {TR:.4e} {width:.4e} 10)"

    up = [(EVENTS["up"], TW), (EVENTS["pair"], TW), (EVENTS["pair_long"], TW + 100e-12)]
    dn = [(EVENTS["dn"], TW), (EVENTS["pair"], TW), (EVENTS["pair_long"], TW + 100e-12)]
    for sig, events in (("U", up), ("D", dn)):
        parts = []
        for k, (t0, w) in enumerate(events):
            tr.append(pulse(f"v{sig}{k}", f"{sig}{k}", t0, w))
            parts.append(f"v({sig}{k})")
        tr.append(f"B{sig} {sig} 0 V = {' + '.join(parts)}")
        tr.append(f"B{sig}B {sig}B 0 V = {vdd} - ({' + '.join(parts)})")
    tr += [".control", f"tran 0.5p {STOP:.4e}"]
    ends = list(EVENTS.values()) + [STOP + 0.1e-9]
    for key in points:
        for k, name in enumerate(EVENTS):
            tr.append(f"meas tran q_{name}_{key} integ i(vm{key}) from={ends[k] - 0.1e-9:.4e} to={ends[k + 1] - 0.1e-9:.4e}")
        tr.append(f"echo \"gc mdll {key} $&q_up_{key} $&q_dn_{key} $&q_pair_{key} $&q_pair_long_{key}\"")
    tr += [end_check(), ".endc"]
    return "\n".join(dc), "\n".join(tr), points


def run_seed(args, seed, netlist_text):
    run = Runner(args)
    text, n = with_mismatch(netlist_text, seed)
    cells = run.dir / f"cells_seed{seed}.spice"
    cells.write_text(text)
    run.cells = cells
    dc, tr, points = decks(run.vdd)
    log = run.deck(f"cp_seed{seed}_dc", dc, None, levels=()) + run.deck(f"cp_seed{seed}_tr", tr, STOP, levels=())
    return seed, n, log, points, run.seconds


def parse(log, points):
    pll = {m[1]: (float(m[2]), float(m[3])) for m in re.finditer(r"(?m)^gc pll (\w+) (\S+) (\S+)", log)}
    mdll = {m[1]: tuple(float(x) for x in m.groups()[1:]) for m in
            re.finditer(r"(?m)^gc mdll (\w+) (\S+) (\S+) (\S+) (\S+)", log)}
    if set(pll) != set(points) or set(mdll) != set(points):
        raise BenchError(f"missing results: pll {sorted(pll)}, mdll {sorted(mdll)}")
    return pll, mdll


def main():
    args = arguments(__doc__.split("\n")[0])
    netlist_text = Path(args.netlist).read_text()
    print(f"# delvtrand N(0, {SIGMA * 1e3:.0f} mV) on every gc_cp device, numpy default_rng(seed), seeds {list(SEEDS)}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda s: run_seed(args, s, netlist_text), SEEDS))
    worst = {"pll": 0.0, "mdll": 0.0, "pair_ps": 0.0, "pair_i": 0.0}
    wall = 0.0
    for seed, n, log, points, seconds in results:
        wall += sum(w for w, _ in seconds.values())
        pll, mdll = parse(log, points)
        row = []
        for key in points:
            iup, idn = pll[key]
            mm = 200 * (iup - idn) / (iup + idn)
            q_up, q_dn, q_pair, q_long = mdll[key]
            q_dn = -q_dn
            mmm = 200 * (q_up - q_dn) / (q_up + q_dn)
            i_mdll = (q_up + q_dn) / 2 / (TW + TR)       # mean current of a single pulse (charge over its span)
            pair_ps = q_pair / i_mdll * 1e12
            i_pair = (q_long - q_pair) / 100e-12
            pair_i_pct = 100 * i_pair / i_mdll
            figure(f"s{seed}_pll_mm_pct_{key}", mm)
            figure(f"s{seed}_mdll_mm_pct_{key}", mmm)
            figure(f"s{seed}_mdll_pair_fc_{key}", q_pair * 1e15)
            figure(f"s{seed}_mdll_pair_ps_{key}", pair_ps)
            figure(f"s{seed}_mdll_pair_state_pct_{key}", pair_i_pct)
            row.append(f"{key}: PLL Iup {iup * 1e6:.2f} Idn {idn * 1e6:.2f} uA ({mm:+.1f} %), MDLL q_up {q_up * 1e15:.2f} "
                       f"q_dn {q_dn * 1e15:.2f} fC ({mmm:+.1f} %), pair {q_pair * 1e15:+.3f} fC = {pair_ps:+.2f} ps, "
                       f"pair state {pair_i_pct:+.1f} %")
            worst["pll"] = max(worst["pll"], abs(mm))
            worst["mdll"] = max(worst["mdll"], abs(mmm))
            worst["pair_ps"] = max(worst["pair_ps"], abs(pair_ps))
            worst["pair_i"] = max(worst["pair_i"], abs(pair_i_pct))
        print(f"# seed {seed} ({n} devices): " + "; ".join(row), flush=True)
    figure("pll_mm_pct_worst", worst["pll"])
    figure("mdll_mm_pct_worst", worst["mdll"])
    figure("mdll_pair_ps_worst", worst["pair_ps"])
    figure("mdll_pair_state_pct_worst", worst["pair_i"])
    figure("cost_wall_s", wall)
    figure("cost_sim_ns", STOP * 1e9 * len(SEEDS))


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"cp_mismatch: {err}", file=sys.stderr)
        sys.exit(1)
