"""Delay-cell variants of the head bias study"""

# Each variant is spice/gc_delay_cell.sp with the device lines below in place of its own (None: the line
# removed; a name the cell lacks: the line added before the band bank). Run it to write every variant
# into build/ring_cells/, where benches/bias_study.py --cell reads them.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

VARIANTS = {
    "both40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=160 l=40n  $ head: 80 fins at VDD-VBP ~0.40 V; VBP from gc_bias moves the head current against the supply push (D8)',
        "MNT": 'MNT T VCTL VSS VSS nmos_lvt nfin=160 l=40n $ tail on VCTL: 80 fins put band-0 top (VCTL = VDD-0.22) under 26 ps at ss 125 C',
    },
    "both40_nofloor": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=160 l=40n  $ head: 80 fins at VDD-VBP ~0.40 V; VBP from gc_bias moves the head current against the supply push (D8)',
        "MNT": 'MNT T VCTL VSS VSS nmos_lvt nfin=160 l=40n $ tail on VCTL: 80 fins put band-0 top (VCTL = VDD-0.22) under 26 ps at ss 125 C',
        "MNF": None,
    },
    "head16l20": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=16 l=20n   $ head as a current source: 16 fins, l=20n',
    },
    "head24l20": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=24 l=20n   $ head as a current source: 24 fins, l=20n',
    },
    "head24l20c20": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=24 l=20n   $ head as a current source: 24 fins, l=20n',
        "CH": 'CH H VSS {20f*cscale}   $ reservoir on H: holds H near its mean, so the head stays saturated',
    },
    "head24l40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=24 l=40n   $ head as a current source: 24 fins, l=40n',
    },
    "head24l40c20": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=24 l=40n   $ head as a current source: 24 fins, l=40n',
        "CH": 'CH H VSS {20f*cscale}   $ reservoir on H: holds H near its mean, so the head stays saturated',
    },
    "head32l40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=32 l=40n   $ head as a current source: 32 fins, l=40n',
    },
    "head32l40nf": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=32 l=40n   $ head as a current source: 32 fins, l=40n',
        "MNF": None,
    },
    "head40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=160 l=40n  $ head: 80 fins at VDD-VBP ~0.40 V; VBP from gc_bias moves the head current against the supply push (D8)',
    },
    "head40l20": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=40 l=20n   $ head as a current source: 40 fins, l=20n',
    },
    "head40l40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=40 l=40n   $ head as a current source: 40 fins, l=40n',
    },
    "head40l40c20": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=40 l=40n   $ head as a current source: 40 fins, l=40n',
        "CH": 'CH H VSS {20f*cscale}   $ reservoir on H: holds H near its mean, so the head stays saturated',
    },
    "head40l40c20fh": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=40 l=40n   $ head as a current source: 40 fins, l=40n',
        "CH": 'CH H VSS {20f*cscale}   $ reservoir on H: holds H near its mean, so the head stays saturated',
        "MNF": 'MNF T H VSS VSS nmos_lvt nfin=12 l=40n    $ floor gate on H: H follows VDD by half, so the floor pushes less',
    },
    "head40l40c20nf": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=40 l=40n   $ head as a current source: 40 fins, l=40n',
        "CH": 'CH H VSS {20f*cscale}   $ reservoir on H: holds H near its mean, so the head stays saturated',
        "MNF": None,
    },
    "head40l40fh": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=40 l=40n   $ head as a current source: 40 fins, l=40n',
        "MNF": 'MNF T H VSS VSS nmos_lvt nfin=12 l=40n    $ floor gate on H: H follows VDD by half, so the floor pushes less',
    },
    "head48l40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=48 l=40n   $ head as a current source: 48 fins, l=40n',
    },
    "head56l40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=56 l=40n   $ head as a current source: 56 fins, l=40n',
    },
    "head64l40": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=64 l=40n   $ head as a current source: 64 fins, l=40n',
    },
    "head64l40nf": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=64 l=40n   $ head as a current source: 64 fins, l=40n',
        "MNF": None,
    },
    "head68l40f3": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": "MNF T VDD VSS VSS nmos_lvt nfin=3 l=40n    $ small floor: keeps the ring running at VCTL = 0.22 V with less of the floor's supply push",
    },
    "head68l40f4": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": "MNF T VDD VSS VSS nmos_lvt nfin=4 l=40n    $ small floor: keeps the ring running at VCTL = 0.22 V with less of the floor's supply push",
    },
    "head68l40f6": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": "MNF T VDD VSS VSS nmos_lvt nfin=6 l=40n    $ small floor: keeps the ring running at VCTL = 0.22 V with less of the floor's supply push",
    },
    "head68l40fd": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": 'MNF T T VSS VSS nmos_lvt nfin=12 l=40n    $ floor as a diode on T: keeps the ring running at VCTL = 0.22 V without a gate on VDD',
    },
    "head68l40fds": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": 'MNF T T VSS VSS nmos_slvt nfin=12 l=40n   $ floor as an slvt diode on T: holds T lower than the lvt diode, so the ring keeps running at VCTL = 0.22 V',
    },
    "head68l40fs2": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": 'MNF T VDD VSS VSS nmos_slvt nfin=2 l=40n   $ small slvt floor: its current follows VDD less than an lvt floor of the same current',
    },
    "head68l40fs3": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": 'MNF T VDD VSS VSS nmos_slvt nfin=3 l=40n   $ small slvt floor: its current follows VDD less than an lvt floor of the same current',
    },
    "head68l40fv": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": 'MNF T VCTL VSS VSS nmos_slvt nfin=12 l=40n  $ floor as an slvt device on VCTL: conducts at VCTL = 0.22 V where MNT (lvt) is off, no gate on VDD',
    },
    "head68l40fv48": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNF": 'MNF T VCTL VSS VSS nmos_slvt nfin=48 l=40n  $ floor as an slvt device on VCTL: conducts at VCTL = 0.22 V where MNT (lvt) is off, no gate on VDD',
    },
    "head68l40r1k": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "RF": 'RF T VSS {1k*rscale}                        $ floor as a resistor: keeps the ring running at VCTL = 0.22 V with no gate on VDD',
        "MNF": None,
    },
    "head68l40r2k": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "RF": 'RF T VSS {2k*rscale}                        $ floor as a resistor: keeps the ring running at VCTL = 0.22 V with no gate on VDD',
        "MNF": None,
    },
    "head68t40f4": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNT": 'MNT T VCTL VSS VSS nmos_lvt nfin=128 l=40n $ tail on VCTL at l=40n for less DIBL; 128 fins carry about what 80 at l=20n do',
        "MNF": "MNF T VDD VSS VSS nmos_lvt nfin=4 l=40n    $ small floor: keeps the ring running at VCTL = 0.22 V with less of the floor's supply push",
    },
    "head68t40nf": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNT": 'MNT T VCTL VSS VSS nmos_lvt nfin=128 l=40n $ tail on VCTL at l=40n for less DIBL; 128 fins carry about what 80 at l=20n do',
        "MNF": None,
    },
    "head68ts48": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=68 l=40n   $ head as a current source: 68 fins, l=40n',
        "MNT": 'MNT T VCTL VSS VSS nmos_slvt nfin=48 l=20n $ tail on VCTL, slvt: conducts at VCTL = 0.22 V at ss -40 C, so no floor is needed',
        "MNF": None,
    },
    "head80l40fd24": {
        "MPH": 'MPH H VBP VDD VDD pmos_lvt nfin=80 l=40n   $ head as a current source: 80 fins, l=40n',
        "MNF": 'MNF T T VSS VSS nmos_lvt nfin=24 l=40n    $ floor as a diode on T: keeps the ring running at VCTL = 0.22 V without a gate on VDD',
    },
    "nofloor": {
        "MNF": None,
    },
    "tail40": {
        "MNT": 'MNT T VCTL VSS VSS nmos_lvt nfin=160 l=40n $ tail on VCTL: 80 fins put band-0 top (VCTL = VDD-0.22) under 26 ps at ss 125 C',
    },
}


def variant(name):
    """The variant's netlist text."""
    edits = VARIANTS[name]
    lines, added = [], [line for key, line in edits.items() if line is not None
                         and key not in {l.split()[0] for l in CELL if l.strip() and not l.startswith("*")}]
    for line in CELL:
        key = line.split()[0] if line.strip() and not line.startswith("*") else None
        if key in edits:
            if edits[key] is not None:
                lines.append(edits[key])
            continue
        if line.startswith("* band bank"):
            lines += added
        lines.append(line)
    return "\n".join(lines) + "\n"


CELL = (ROOT / "spice" / "gc_delay_cell.sp").read_text().splitlines()


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    for name in VARIANTS:
        (out / f"{name}.sp").write_text(variant(name))
        print(f"ring cells: wrote {out / name}.sp", flush=True)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "ring_cells")
