"""D11: the model's answer to a reference phase step against the transistor loop's, recorded by
tests/make_step_case.py from model_check runs in tests/cases/step_*.txt; and the planted fault
tests/faults/model_icp_double.patch (the model's MDLL pump charge doubled) must fail that comparison."""

import json
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("step_*.txt"))
LIMIT = 20.0    # % (row model_agrees)


def load(path):
    head, rows = {}, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("# ") and len(line.split()) == 3 and not line.startswith("# cycle"):
            _, k, v = line.split()
            try:
                head[k] = tuple(float(x) for x in v.split(",")) if "," in v else float(v)
            except ValueError:
                pass
        elif line and not line.startswith("#"):
            rows.append([float(x) for x in line.split()])
    data = np.array(rows)
    return head, data[:, 1], data[:, 2]


def step_error(path):
    """The comparison as model_check makes it, with the model importable from sys.path."""
    from model import loop
    from model.params import TYPICAL
    head, de, dv = load(path)
    band = int(head["band"])
    f_v0 = list(TYPICAL.f_v0)
    f_v0[band] = head["f_v0_band"]
    p = replace(TYPICAL, f_v0=tuple(f_v0), curve_v=head["curve_v"], curve_lnf=head["curve_lnf"],
                icp_mdll=head["icp_mdll"], c1=head["c1"], c2=head["c2"], r_mdll=head["r_mdll"], beta=head["beta"],
                v0=head["v0"], mismatch=head["mismatch"], t_on=head["t_on"],
                **{k: head[k] for k in ("beta_early", "beta_late", "clip_early", "clip_late", "lockwin", "share_mdll", "charge_e",
                                        "charge_mdll") if k in head})
    e_mod, dv_mod = loop.mdll_response(p, band, head["vctl"], head["fref"], head["delta"], len(de), head["e_prev"],
                                       window=head["window"])
    return loop.step_error(de, dv, e_mod, dv_mod)


def test_a_step_case_is_recorded():
    assert CASES, "no tests/cases/step_*.txt: run model_check and tests/make_step_case.py"


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_model_agrees_with_transistors(case):
    err = step_error(case)
    assert max(err.values()) <= LIMIT, f"{case.name}: {err}"


@pytest.mark.parametrize("case", CASES, ids=[c.stem for c in CASES])
def test_doubled_icp_is_rejected(case, tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model")
    shutil.copy(ROOT / "rtl" / "gc_pkg.sv", tmp_path / "gc_pkg.sv")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "gc_pkg.sv", tmp_path / "rtl" / "gc_pkg.sv")
    patch = ROOT / "tests" / "faults" / "model_icp_double.patch"
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    code = ("import json, sys; sys.path.insert(0, sys.argv[1]); sys.path.insert(1, sys.argv[2]); "
            "from test_model_step import step_error; print(json.dumps(step_error(sys.argv[3])))")
    out = subprocess.run([sys.executable, "-c", code, str(tmp_path), str(ROOT / "tests"), str(case)],
                         capture_output=True, text=True, cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    err = json.loads(out.stdout.strip().splitlines()[-1])
    assert max(err.values()) > LIMIT, f"the doubled Icp passed the comparison: {err}"
