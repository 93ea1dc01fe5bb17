#!/usr/bin/env python3
"""Loop bench under mismatch"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gcsim  # noqa: E402
from gcsim import ROOT, BenchError  # noqa: E402

SIGMA = 0.015


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def main():
    seed = setting("LOOP_SEED")
    run_dir = Path(setting("SIGNOFF_DIR"))
    header = setting("SIGNOFF_HEADER")
    fref = setting("SIGNOFF_FREF")
    netlist = Path(setting("SIGNOFF_NETLIST"))

    # write the corner's cells with this seed's draws (none for the nominal run)
    if seed == "nominal":
        cells, devices = netlist, 0
        print(f"# nominal devices: {cells}", flush=True)
    else:
        seed = int(seed)
        text, devices = gcsim.with_mismatch(netlist.read_text(), seed, SIGMA)
        cells = run_dir / f"cells_seed{seed}.spice"
        cells.write_text(text)
        print(f"# delvtrand N(0, {SIGMA * 1e3:.0f} mV) on {devices} transistor lines, seed {seed}: {cells}", flush=True)
        print(f"mismatch_seed = {seed}")
    print(f"mismatch_devices = {devices}", flush=True)

    # run the loop bench on them
    folder = run_dir / ("nominal" if seed == "nominal" else f"seed{seed}")
    command = [sys.executable, str(ROOT / "benches" / "loop.py"), "--netlist", str(cells), "--dir", str(folder),
               "--header", header, "--fref", fref]
    print("# " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode:
        raise BenchError(f"loop.py exited {done.returncode} on seed {seed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as err:
        print(f"loop mismatch bench failed: {err}", file=sys.stderr)
        sys.exit(1)
