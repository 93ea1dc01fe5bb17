"""Head bias study"""

# Not part of the sign-off run. Cost: a deck is 3 runs (or 1) x 3 ns at 1 ps, about 25 s of CPU.

import argparse
import itertools
import os
import queue
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk") + "/asap7"
MODELS = PDK + "/models/ngspice/7nm_{}.pm"
# process, supply, temperature, R and C scale
POINTS = {"tt25": ("TT", 0.70, 25, 1.0), "tt-40": ("TT", 0.70, -40, 1.0), "tt125": ("TT", 0.70, 125, 1.0),
          "ss125": ("SS", 0.665, 125, 1.2), "ss-40": ("SS", 0.665, -40, 1.2),
          "ff-40": ("FF", 0.735, -40, 0.8), "ff125": ("FF", 0.735, 125, 0.8)}
BAND = 7
# the VCTL window's ends: VCTL 0.22 V and VDD - 0.22 V
EDGE = 0.22
# band 7 decks run this long, the others at least 6 ns (--stop-ns): a ring under 2.5 GHz needs more than 3 ns for 7 rises
STOP_NS = 3


def netlist(path):
    """A cell file as signoff writes it: comments dropped, transistors as OSDI instances."""
    out = []
    for line in Path(path).read_text().splitlines():
        code = line.split(" $ ")[0].rstrip()
        if not code or code.startswith("*"):
            continue
        out.append("N" + code if code[:1] in "Mm" else code)
    return "\n".join(out)


def deck(point, current, slope, shift, floor_held, resistor_set, bias=None, spread_run=False, cell=None, band=BAND,
         vctl=None, diode_length="20n"):
    proc, vdd, temp, scale = POINTS[point]
    if resistor_set:
        current = f"({current}/{scale})"
    if bias is not None and spread_run:
        shift = 0.0
    files = [ROOT / "spice" / f"{c}.sp" for c in ("gc_inj_mux", "gc_delay_cell", "gc_tap", "gc_ring")]
    if cell is not None:
        files[1] = cell
    cells = "\n".join(netlist(f) for f in files)
    # sense the head current through a 0 V source in the cell
    cells = re.sub(r"^(NMPH \S+ \S+) VDD", r"\1 hs", cells, count=1, flags=re.M)
    cells = cells.replace(".subckt gc_delay_cell INP INN OUTP OUTN VCTL VBP B0 B1 B2 B3 VDD VSS",
                          ".subckt gc_delay_cell INP INN OUTP OUTN VCTL VBP B0 B1 B2 B3 VDD VSS\nVHS VDD hs 0")
    if floor_held:
        # the delay cell's floor gate on a fixed source instead of VDD
        cells = cells.replace("NMNF T VDD VSS VSS", "NMNF T vfl VSS VSS")
    if vctl is None:
        vctl = vdd / 2 if shift is not None else 0.35
    elif vctl == "top":
        vctl = vdd - EDGE
    if bias is None:
        head = (f"NMPD VBP VBP VDD VDD pmos_lvt nfin=1 l={diode_length} delvtrand={shift or 0}\n"
                f"BHEAD VBP 0 I={{{current}*(1+{slope}*(v(VDD)/vdd-1))}}")
    else:
        head = bias + "\nVBIAS VDD VDDB 0\nXBIAS VDD IBN VBP VBC VMID VDDB 0 gc_bias"
    bits = [(band >> k) & 1 for k in range(4)]
    runs = [("n", 1.0)] if shift is not None or band != BAND else [("n", 1.0), ("lo", 0.98), ("hi", 1.02)]
    # the slow bands make fewer periods: the range decks run 6 ns
    stop, start = (STOP_NS, STOP_NS / 3) if band == BAND else (max(6, STOP_NS), 2)
    control = []
    for k, (tag, factor) in enumerate(runs):
        if k:
            control += [f"alterparam vsc={factor}", "reset"]
        control += ["run", "let vd4 = v(xring.o4n)-v(xring.o4p)",
                    f"meas tran t{tag} trig vd4 val=0 rise=3 targ vd4 val=0 rise=7",
                    f"meas tran vbp{tag} avg v(vbp) from={start}n to={stop}n",
                    f"meas tran iring{tag} avg i(vring) from={start}n to={stop}n",
                    f"meas tran h{tag} avg v(xring.xc1.h) from={start}n to={stop}n",
                    f"meas tran ih{tag} avg i(v.xring.xc1.vhs) from={start}n to={stop}n"]
        if bias is not None:
            control.append(f"meas tran ibias{tag} avg i(vbias) from={start}n to={stop}n")
    return f"""* head bias study, {point}
.include {MODELS.format(proc)}
.option seed=1 method=trap rshunt=1e12 chgtol=1e-16
.temp {temp}
.param vdd={vdd} rscale={scale} cscale={scale} cwire=0.15e-15 vsc=1
.global vfl
{cells}
VR VDD 0 {{vdd*vsc}}
VFL vfl 0 {vdd}
{head}
VSEL SEL 0 pwl(0 {{vdd}} 40p {{vdd}} 45p 0)
VSELB SELB 0 pwl(0 0 40p 0 45p {{vdd}})
VRP REFP 0 pwl(0 0 10p 0 15p {{vdd}})
VRN REFN 0 pwl(0 {{vdd}} 10p {{vdd}} 15p 0)
VCTL VCTL 0 {vctl}
VB0 B0 0 {{{bits[0]}*vdd}}
VB1 B1 0 {{{bits[1]}*vdd}}
VB2 B2 0 {{{bits[2]}*vdd}}
VB3 B3 0 {{{bits[3]}*vdd}}
VRING VDD VDDR 0
XRING REFP REFN SEL SELB VCTL VBP B0 B1 B2 B3 T1P T1N T2P T2N T3P T3N T4P T4N VDDR 0 gc_ring
{chr(10).join(f"CL{k}{s} T{k}{s} 0 0.5f" for k in range(1, 5) for s in "PN")}
.tran 0.5p {stop}n 0 1p
.control
{chr(10).join(control)}
.endc
.end
"""


WORKERS = queue.Queue()


def simulate(out, name, text, need_period=True):
    # one folder a worker
    folder = WORKERS.get()
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    finally:
        WORKERS.put(folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}
    if "tn" not in values and need_period:
        raise SystemExit(f"bias_study: {name} gave no period (see {path.with_suffix('.log')})")
    return values


def main():
    parser = argparse.ArgumentParser(description="The ring of four at band 7 with an ideal head bias (a 1-fin pmos_lvt "
                                     "diode carrying I0 * (1 + slope * (VDD / VDD0 - 1))) or a gc_bias file: the ring "
                                     "frequency and s from VDD -/+ 2 % (ring and bias together, VCTL 0.35 V held), or "
                                     "the frequency under a diode shift or seeds at VCTL = VDD/2.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bias_study")
    parser.add_argument("--current", nargs="+", default=["15u"], help="diode currents at nominal VDD")
    parser.add_argument("--slope", nargs="+", type=float, default=[0.0], help="(dI/I)/(dV/V) of the diode current")
    parser.add_argument("--points", nargs="+", default=list(POINTS), choices=list(POINTS))
    parser.add_argument("--shift", action="store_true", help="diode threshold -/+ 15 mV at VCTL = VDD/2")
    parser.add_argument("--resistor-set", action="store_true", help="the diode current scales as 1/R over the corners")
    parser.add_argument("--bias", type=Path, help="a gc_bias file in place of the ideal bias")
    parser.add_argument("--seeds", type=int, default=0, help="with --bias: seeds 1..N of delvtrand N(0, 15 mV) on gc_bias at VCTL = VDD/2; none: s at VCTL 0.35 V")
    parser.add_argument("--floor-held", action="store_true", help="the delay cell's floor gate held at nominal VDD")
    parser.add_argument("--cell", type=Path, help="a delay cell file in place of spice/gc_delay_cell.sp")
    parser.add_argument("--diode-length", default="20n", help="the ideal bias diode's length (as the heads')")
    parser.add_argument("--range", action="store_true", help="band 0 at VCTL = VDD - 0.22 V and band 15 at 0.22 V: "
                        "the range's ends and the ring's power")
    parser.add_argument("--ends", nargs="+", default=["top0", "bottom15"], choices=["top0", "bottom15"],
                        help="with --range: which ends")
    parser.add_argument("--start", action="store_true", help="with --bias: gc_bias alone on the four cells' heads, EN "
                        "rising at 1 ns: VBP and the bias current with EN low, VBP's settling to 1 %% from EN")
    parser.add_argument("--stop-ns", type=float, default=3, help="length of the band 7 decks")
    parser.add_argument("--dc", action="store_true", help="with --bias: gc_bias alone at VDD -/+ 2 %%, operating points: "
                        "the replica's Vsg and current and their supply slopes")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2, 3), help="ngspice runs at once")
    args = parser.parse_args()
    global STOP_NS
    STOP_NS = args.stop_ns
    args.out.mkdir(parents=True, exist_ok=True)
    for k in range(args.workers):
        folder = args.out / f"worker{k}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                           f"osdi {PDK}/models/osdi/bsimcmg.osdi\n")
        WORKERS.put(folder)
    if args.range:
        ends(args)
        return
    if args.start:
        start(args)
        return
    if args.dc:
        replica_dc(args)
        return
    if args.bias:
        spread(args)
        return
    shifts = (-0.015, 0.0, 0.015) if args.shift else (None,)
    jobs = list(itertools.product(args.current, args.slope, args.points, shifts))

    # args.workers decks at a time
    def one(job):
        current, slope, point, shift = job
        name = f"{point}_{current}_{slope:g}" + (f"_{shift * 1e3:+.0f}mV" if shift is not None else "")
        name += "_floor" if args.floor_held else ""
        name += "_rset" if args.resistor_set else ""
        print(f"bias_study: {name} started", file=sys.stderr, flush=True)
        name += f"_{args.cell.stem}" if args.cell else ""
        return job, simulate(args.out, name, deck(point, current, slope, shift, args.floor_held, args.resistor_set,
                                                  cell=args.cell, diode_length=args.diode_length))

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = dict(pool.map(one, jobs))

    # one line a point
    for current, slope, point in itertools.product(args.current, args.slope, args.points):
        if args.shift:
            f = {d: 4e-9 / results[(current, slope, point, d)]["tn"] for d in shifts}
            print(f"{point} I0 {current} slope {slope:g}: f_ghz {f[0.0]:.4f} shift_minus_pct "
                  f"{(f[-0.015] / f[0.0] - 1) * 100:+.2f} shift_plus_pct {(f[0.015] / f[0.0] - 1) * 100:+.2f}")
        else:
            v = results[(current, slope, point, None)]
            print(f"{point} I0 {current} slope {slope:g}: f_ghz {4e-9 / v['tn']:.4f} "
                  f"s {(v['tlo'] - v['thi']) / v['tn'] / 0.04:+.3f} vbp_v {v['vbpn']:.4f} "
                  f"ring_mw {v['iringn'] * POINTS[point][1] * 1e3:.3f} h_v {v['hn']:.4f} dh_dv {(v['hhi'] - v['hlo']) / (0.04 * POINTS[point][1]):.3f}")


def spread(args):
    """The ring at band 7 and VCTL = VDD/2 with the given gc_bias, nominal and under seeds 1..N."""
    sys.path.insert(0, str(ROOT / "benches"))
    import gcsim
    nominal = netlist(args.bias)
    jobs = list(itertools.product(args.points, range(args.seeds + 1)))

    # args.workers decks at a time
    def one(job):
        point, seed = job
        text = nominal if seed == 0 else gcsim.with_mismatch(nominal, seed, 0.015, cells=["gc_bias"])[0]
        name = f"{point}_{args.bias.stem}_seed{seed}" + (f"_{args.cell.stem}" if args.cell else "")
        print(f"bias_study: {name} started", file=sys.stderr, flush=True)
        return job, simulate(args.out, name, deck(point, None, 0.0, None, args.floor_held, False, bias=text, spread_run=args.seeds > 0,
                                                  cell=args.cell),
                             need_period=seed == 0)

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = dict(pool.map(one, jobs))

    # one line a point
    for point in args.points:
        # a seed whose ring makes fewer than 7 rises in 3 ns counts as stopped
        f = [4e-9 / results[(point, seed)]["tn"] if "tn" in results[(point, seed)] else float("nan")
             for seed in range(args.seeds + 1)]
        moved = [(x / f[0] - 1) * 100 for x in f[1:]]
        # no VBP average: the deck found no operating point
        failed = [seed for seed in range(1, args.seeds + 1) if "vbpn" not in results[(point, seed)]]
        stopped = [seed for seed, x in enumerate(moved, 1) if x != x and seed not in failed]
        moved_run = [x for x in moved if x == x]
        vbp = [results[(point, seed)].get("vbpn", float("nan")) for seed in range(args.seeds + 1)]
        line = f"{point} {args.bias.name}: f_ghz {f[0]:.4f} vbp_v {vbp[0]:.4f}"
        if not args.seeds:
            v = results[(point, 0)]
            line += (f" s {(v['tlo'] - v['thi']) / v['tn'] / 0.04:+.3f} (VCTL 0.35 V) ring_mw "
                     f"{v['iringn'] * POINTS[point][1] * 1e3:.3f} bias_mw {v['ibiasn'] * POINTS[point][1] * 1e3:.3f} "
                     f"h_v {v['hn']:.4f} dh_dv {(v['hhi'] - v['hlo']) / (0.04 * POINTS[point][1]):.3f} "
                     f"head_ua {v['ihn'] * 1e6:.1f} head_slope {(v['ihhi'] - v['ihlo']) / v['ihn'] / 0.04:+.2f}")
        if moved_run:
            vbp_run = [x for x in vbp[1:] if x == x]
            line += (f" spread_pct {min(moved_run):+.2f} to {max(moved_run):+.2f} vbp_v {min(vbp_run):.4f} to "
                     f"{max(vbp_run):.4f} seeds {' '.join(f'{x:+.1f}' for x in moved)}")
        if stopped:
            line += f" stopped_seeds {' '.join(map(str, stopped))}"
        if failed:
            line += f" no_operating_point_seeds {' '.join(map(str, failed))}"
        print(line)


def ends(args):
    """Band 0 at the window's top and band 15 at its bottom, with the ideal bias (first current and slope) or gc_bias."""
    bias = netlist(args.bias) if args.bias else None
    settings = {"top0": (0, "top"), "bottom15": (15, EDGE)}
    settings = {k: v for k, v in settings.items() if k in args.ends}
    jobs = list(itertools.product(args.points, settings))

    # args.workers decks at a time
    def one(job):
        point, end = job
        band, vctl = settings[end]
        label = args.bias.stem if args.bias else f"{args.current[0]}_{args.slope[0]:g}"
        name = f"{point}_{label}_{end}" + (f"_{args.cell.stem}" if args.cell else "")
        name += "_floor" if args.floor_held else ""
        name += "_rset" if args.resistor_set else ""
        print(f"bias_study: {name} started", file=sys.stderr, flush=True)
        text = deck(point, args.current[0], args.slope[0], None, args.floor_held, args.resistor_set, bias=bias,
                    cell=args.cell, band=band, vctl=vctl, diode_length=args.diode_length)
        return job, simulate(args.out, name, text)

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = dict(pool.map(one, jobs))

    # one line a point
    for point in args.points:
        vdd = POINTS[point][1]
        line = f"{point}:"
        for end, v in ((end, results[(point, end)]) for end in settings):
            label = "band0_top" if end == "top0" else "band15_bottom"
            line += f" {label}_ghz {4e-9 / v['tn']:.4f} ring_mw {v['iringn'] * vdd * 1e3:.3f} h_v {v['hn']:.4f}"
            if args.bias:
                line += f" bias_mw {v['ibiasn'] * vdd * 1e3:.3f}"
        print(line)


def start(args):
    """gc_bias alone with the four cells' heads on VBP (drains at the ring's H), EN rising at 1 ns."""
    bias = netlist(args.bias)

    # args.workers decks at a time
    def one(point):
        proc, vdd, temp, scale = POINTS[point]
        name = f"{point}_{args.bias.stem}_start"
        print(f"bias_study: {name} started", file=sys.stderr, flush=True)
        heads = "\n".join(f"NMPH{k} HH VBP VDD VDD pmos_lvt nfin=80 l=20n" for k in range(1, 5))
        text = f"""* head bias start, {point}
.include {MODELS.format(proc)}
.option seed=1 method=trap rshunt=1e12 chgtol=1e-16
.temp {temp}
.param vdd={vdd} rscale={scale} cscale={scale} cwire=0.15e-15
{bias}
VR VDD 0 {vdd}
VEN EN 0 pwl(0 0 1n 0 1.02n {vdd})
VBIAS VDD VDDB 0
XBIAS EN IBN VBP VBC VMID VDDB 0 gc_bias
{heads}
VHH HH 0 {vdd - 0.05}
.tran 10p 101n 0 10p
.control
run
meas tran vbplow avg v(vbp) from=0.5n to=0.9n
meas tran ibiaslow avg i(vbias) from=0.5n to=0.9n
meas tran ibiashigh avg i(vbias) from=91n to=101n
wrdata {name}.txt v(vbp)
.endc
.end
"""
        values = simulate(args.out, name, text, need_period=False)
        folder = next(f for f in (args.out / f"worker{k}" for k in range(args.workers)) if (f / f"{name}.txt").exists())
        rows = [tuple(map(float, line.split()[:2])) for line in (folder / f"{name}.txt").read_text().splitlines() if line.strip()]
        final = rows[-1][1]
        late = [t for t, v in rows if abs(v - final) > 0.01 * final]
        return point, values, final, (late[-1] - 1e-9) * 1e9 if late else 0.0

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one, args.points))

    # one line a point
    for point, values, final, settle in results:
        vdd = POINTS[point][1]
        print(f"{point} {args.bias.name}: en_low vbp_v {values['vbplow']:.4f} bias_ua {values['ibiaslow'] * 1e6:.3f} "
              f"en_high vbp_v {final:.4f} bias_mw {values['ibiashigh'] * vdd * 1e3:.3f} settle_1pct_ns {settle:.2f}")


def replica_dc(args):
    """gc_bias alone, EN high, operating points at VDD -/+ 2 %: the replica's Vsg, current and nodes."""
    bias = netlist(args.bias)
    # sense the replica's current through a 0 V source
    bias = re.sub(r"^(NMPD[A-D] W VBP) VDD", r"\1 rs", bias, flags=re.M)
    bias = bias.replace(".subckt gc_bias EN IBN VBP VBC VMID VDD VSS", ".subckt gc_bias EN IBN VBP VBC VMID VDD VSS\nVRS VDD rs 0", 1)
    probes = ["v(vdd)-v(vbp)", "i(v.xbias.vrs)", "v(xbias.a)", "v(xbias.x)", "v(xbias.w)"]

    # args.workers decks at a time
    def one(point):
        proc, vdd, temp, scale = POINTS[point]
        name = f"{point}_{args.bias.stem}_dc"
        print(f"bias_study: {name} started", file=sys.stderr, flush=True)
        control = []
        for tag, factor in (("lo", 0.98), ("n", 1.0), ("hi", 1.02)):
            control += [f"alter VR dc={vdd * factor}", "op"]
            control += [f"let {key}{tag} = {probe}" for key, probe in zip(("vsg", "irep", "a", "x", "w"), probes)]
            control += [f"print {key}{tag}" for key in ("vsg", "irep", "a", "x", "w")]
        text = f"""* replica bias operating points, {point}
.include {MODELS.format(proc)}
.temp {temp}
.param vdd={vdd} rscale={scale} cscale={scale} cwire=0.15e-15
{bias}
VR VDD 0 {vdd}
XBIAS VDD IBN VBP VBC VMID VDD 0 gc_bias
.control
{chr(10).join(control)}
.endc
.end
"""
        return point, simulate(args.out, name, text, need_period=False)

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(one, args.points))

    # one line a point
    for point, v in results:
        vdd = POINTS[point][1]
        print(f"{point} {args.bias.name}: vsg_v {v['vsgn']:.4f} dvsg_mv {(v['vsghi'] - v['vsglo']) * 1e3:+.2f} "
              f"replica_ua {v['irepn'] * 1e6:.2f} replica_slope {(v['irephi'] - v['ireplo']) / v['irepn'] / 0.04:+.2f} "
              f"vdd_minus_x_v {vdd - v['xn']:.3f} vdd_minus_w_v {vdd - v['wn']:.3f}")


if __name__ == "__main__":
    main()
