"""Plots for the datasheet from finished runs: `python3 doc/plots.py RUN_FOLDER [RUN_FOLDER ...] doc`.

A run folder is what `signoff run` or `signoff sim --out` leaves (the file sought may be in any).

Reads the files the benches leave in their run folders:
  loop  lock_trace.txt     per reference edge: time, VCTL, alignment at the mux (benches/loop.py)
  osc   tuning_curves.txt  per band: frequency at both ends of the control window (benches/osc.py)
and writes doc/lock_transient.png (tt, 500 MHz) and doc/tuning_curves.png (tt, both temperatures).
Each plot names the run folder it came from.
"""

import sys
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


def lock(runs, out):
    path = find(runs, "loop", "lock_trace.txt", "tt_", "fref_500000000")
    t, vctl, align = np.loadtxt(path, unpack=True)
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(t * 1e9, vctl * 1e3, ".-")
    ax[0].set_ylabel("VCTL (mV)")
    ax[1].plot(t * 1e9, align * 1e12, ".-")
    ax[1].axhline(3, color="grey", lw=0.8, ls="--")
    ax[1].axhline(-3, color="grey", lw=0.8, ls="--")
    ax[1].set_ylabel("ring - REF at mux (ps)")
    ax[1].set_xlabel("time (ns)")
    ax[0].set_title(f"lock transient, tt, 500 MHz ({path.parent})", fontsize=6)
    fig.tight_layout()
    fig.savefig(out / "lock_transient.png", dpi=90)


def tuning(runs, out):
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
    ax.set_title("16 bands across the control window, tt, with all tap loads (benches/osc.py)", fontsize=7)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "tuning_curves.png", dpi=90)


if __name__ == "__main__":
    runs, out = [Path(a).resolve() for a in sys.argv[1:-1]], Path(sys.argv[-1]).resolve()
    lock(runs, out)
    tuning(runs, out)
