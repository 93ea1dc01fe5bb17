"""doc/phase_noise.png from a model bench run: the output's phase noise by source (model estimate).

    python3 model/plot_phase_noise.py RUN_DIR/phase_noise.txt "model bench, tt, 500 MHz, commit X" doc/phase_noise.png

phase_noise.txt (written by benches/model.py) holds f and the TIE PSD (s^2/Hz, one-sided) of each source
alone and of all; the output's phase noise is L(f) = 10 log10((2 pi f_out)^2 S_x(f) / 2), f_out = 16 fref.
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(src, title, dest):
    with open(src) as fh:
        head = fh.readline().split()
    fref = float(head[head.index("fref") + 1])
    names = head[head.index("columns") + 1:]
    data = np.loadtxt(src)
    f = data[:, 0]
    sel = (f >= 1e5) & (f <= 4e9)
    f_out = 16 * fref
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for k, name in enumerate(names[1:], 1):
        lf = 10 * np.log10((2 * np.pi * f_out) ** 2 * np.maximum(data[sel, k], 1e-60) / 2)
        # smooth on a log grid for reading
        edges = np.logspace(5, np.log10(f[sel][-1]), 80)
        idx = np.digitize(f[sel], edges)
        fx = [np.mean(f[sel][idx == i]) for i in range(1, len(edges)) if np.any(idx == i)]
        ly = [10 * np.log10(np.mean(10 ** (lf[idx == i] / 10))) for i in range(1, len(edges)) if np.any(idx == i)]
        ax.semilogx(fx, ly, label=name, lw=1.6 if name == "total" else 1.0)
    ax.axvspan(1e6, 250e6, color="0.92", zorder=0, label="1-250 MHz (rj)")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title(f"Phase noise by source (estimate): {title}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(dest, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
