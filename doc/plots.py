"""Plots for the datasheet from a finished sign-off run: `python3 doc/plots.py RUN_FOLDER doc`.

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


def find(run, bench, name, *words):
    """The one file `name` under RUN/spec/BENCH whose folder path holds every word."""
    hits = [p for p in sorted((run / "spec" / bench).rglob(name)) if all(w in str(p.parent.relative_to(run)) for w in words)]
    if len(hits) != 1:
        raise SystemExit(f"plots: {len(hits)} files {name} under {run}/spec/{bench} with {words}; expected one")
    return hits[0]


def lock(run, out):
    path = find(run, "loop", "lock_trace.txt", "tt", "500")
    t, vctl, align = np.loadtxt(path, unpack=True)
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ax[0].plot(t * 1e9, vctl * 1e3, ".-")
    ax[0].set_ylabel("VCTL (mV)")
    ax[1].plot(t * 1e9, align * 1e12, ".-")
    ax[1].axhline(3, color="grey", lw=0.8, ls="--")
    ax[1].axhline(-3, color="grey", lw=0.8, ls="--")
    ax[1].set_ylabel("ring - REF at mux (ps)")
    ax[1].set_xlabel("time (ns)")
    ax[0].set_title(f"lock transient, tt, 500 MHz ({path.parent.relative_to(run.parent)})", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "lock_transient.png", dpi=90)


def tuning(run, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for temp, style in (("-40", "--"), ("125", "-")):
        path = find(run, "osc", "tuning_curves.txt", "tt", f"temp={temp}")
        band, flo, fhi = np.loadtxt(path, unpack=True)
        for b, a, c in zip(band, flo, fhi):
            ax.plot([0, 1], [a, c], style, lw=0.8, color=plt.cm.viridis(b / 15))
        ax.plot([], [], style, color="k", label=f"{temp} C")
    ax.axhspan(3.5, 4.5, color="grey", alpha=0.15, lw=0)
    ax.set_xticks([0, 1], ["window low", "window high"])
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title(f"16 bands across the control window, tt ({run.name})", fontsize=7)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "tuning_curves.png", dpi=90)


if __name__ == "__main__":
    run, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    lock(run, out)
    tuning(run, out)
