"""Plots for the datasheet from finished runs:
`python3 doc/plots.py [--commit HASH] RUN_FOLDER [RUN_FOLDER ...] doc`.

A run folder is what `signoff run` or `signoff sim --out` leaves (the file sought may be in any).

Reads the files the benches leave in their run folders and draws each plot whose files it finds:
  loop  settle_trace.txt   the settling run, per reference edge: time, VCTL, error at the mux inputs and
                           at the PFD pins, INJ_EN (benches/loop.py; its header names corner, fref, commit)
  osc   tuning_curves.txt  per band: frequency at both ends of the control window (benches/osc.py)
and writes doc/lock_transient.png (tt, 500 MHz) and doc/tuning_curves.png (tt, both temperatures).
Each title names its run: bench, corner, point and commit (design review R7), never a machine path;
the osc trace names no commit, so --commit (the commit the runs were made from) is needed for it.
"""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def find(runs, bench, name, *words):
    """The one file `name` under RUN/spec/BENCH, in any of the runs, whose folder name holds every word."""
    hits = [p for run in runs for p in sorted((run / "spec" / bench).rglob(name)) if all(w in p.parent.name for w in words)]
    if len(hits) != 1:
        raise SystemExit(f"plots: {len(hits)} files {name} under spec/{bench} with {words} in {[str(r) for r in runs]}; expected one")
    return hits[0]


def trace_run(path):
    """corner, fref (Hz) and commit from a trace's first line ('... corner C, fref F Hz, commit H')."""
    first = path.read_text().split("\n", 1)[0]
    match = re.search(r"corner (\S+), fref (\S+) Hz, commit (\S+)", first)
    if not match:
        raise SystemExit(f"plots: {path.name} does not name its run in its first line")
    return match[1], float(match[2]), match[3]


def lock(runs, out, _commit):
    path = find(runs, "loop", "settle_trace.txt", "tt_", "fref_500000000")
    corner, fref, commit = trace_run(path)
    t, vctl, align, pfd, inj = np.loadtxt(path, unpack=True)
    cycle = np.rint((t - t[0]) * fref)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    ax[0].plot(cycle, vctl * 1e3, ".-", ms=3)
    ax[0].set_ylabel("VCTL (mV)")
    ax[1].plot(cycle, pfd * 1e12, ".-", ms=3, label="FBG - REFG at the PFD")
    ax[1].plot(cycle, align * 1e12, ".-", ms=3, label="own edge - REF at the mux (nearest edge, wraps at Tr/2)")
    ax[1].axhline(3, color="grey", lw=0.8, ls="--")
    ax[1].axhline(-3, color="grey", lw=0.8, ls="--")
    if np.any(inj > 0.5):
        k = cycle[np.argmax(inj > 0.5)]
        for a in ax:
            a.axvline(k, color="k", lw=0.8)
        ax[0].annotate("INJ_EN rises (MDLL) ", (k, ax[0].get_ylim()[1]), fontsize=7, va="top", ha="right")
    ax[1].set_ylabel("phase error (ps)")
    ax[1].set_xlabel("reference period from the first REF edge (PLL mode from the preset)")
    ax[1].legend(fontsize=7)
    ax[0].set_title(f"loop bench, settling run (behavioural ring and divider), {corner}, fref {fref / 1e6:g} MHz, "
                    f"commit {commit}", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "lock_transient.png", dpi=90)


def tuning(runs, out, commit):
    if not commit:
        raise SystemExit("plots: the tuning curves need --commit (the osc trace does not name its commit)")
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for temp, style in (("-40", "--"), ("125", "-")):
        path = find(runs, "osc", "tuning_curves.txt", "tt_", f"temp_{temp}")
        band, flo, fhi = np.loadtxt(path, unpack=True)
        for b, a, c in zip(band, flo, fhi):
            ax.plot([0, 1], [a, c], style, lw=0.8, color=plt.cm.viridis(b / 15))
        ax.plot([], [], style, color="k", label=f"{temp} C")
    ax.axhspan(3.5, 4.5, color="grey", alpha=0.15, lw=0)
    ax.set_xticks([0, 1], ["window low", "window high"])
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"osc bench, tt, -40 and 125 C, commit {commit}: 16 bands across the control window", fontsize=7)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "tuning_curves.png", dpi=90)


def has(runs, bench, name):
    return any(True for run in runs for _ in (run / "spec" / bench).rglob(name))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--commit", default="", help="the commit the runs were made from (osc's plot)")
    parser.add_argument("paths", nargs="+", help="run folders, then the output folder")
    args = parser.parse_args()
    if len(args.paths) < 2:
        parser.error("give at least one run folder and the output folder")
    runs, out = [Path(a).resolve() for a in args.paths[:-1]], Path(args.paths[-1]).resolve()
    drawn = []
    for bench, name, plot in (("loop", "settle_trace.txt", lock), ("osc", "tuning_curves.txt", tuning)):
        if has(runs, bench, name):
            plot(runs, out, args.commit)
            drawn.append(plot.__name__)
    if not drawn:
        raise SystemExit("plots: none of the runs holds a loop or osc trace")
    print("plots drawn:", ", ".join(drawn))
