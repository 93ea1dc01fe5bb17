"""The loop-under-mismatch record: a seed whose run failed or stopped fails the make target."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRITER = ROOT / "doc" / "loop_mismatch.py"
FIGURES = {"spur_dbc": -27.5, "halfrate_spur_dbc": -41.0, "pattern_ps": 6.1, "fit_pair_offset_mdll_ps": -2.4,
           "fit_pair_offset_pll_ps": 3.3, "fit_icp_mdll_ua": 310.0, "align_max_ps": 1.1, "settled": 1, "vctl_v": 0.41,
           "band": 12, "cost_wall_s": 1150.0, "cost_cpu_s": 2010.0}


def seed_run(out, seed, exit_code=0, figures=FIGURES):
    """One seed's folder as the make target leaves it; seed None is the nominal run."""
    name = f"seed{seed}" if seed is not None else "nominal"
    folder = out / name / "spec" / "loop_mismatch" / "ss_fref_562500000.0"
    folder.mkdir(parents=True)
    (out / "commit").write_text("abc1234\n")
    draws = f"mismatch_seed = {seed}\nmismatch_devices = 715\n" if seed is not None else "mismatch_devices = 0\n"
    (folder / "command.log").write_text(draws + "".join(f"{key} = {value}\n" for key, value in figures.items()))
    (out / f"{name}.log").write_text(f"signoff sim output\nsignoff_exit = {exit_code}\n")


def write(out, seeds, nominal=False):
    doc = out / "loop_mismatch.md"
    done = subprocess.run([sys.executable, str(WRITER), str(out), str(doc), "--seeds", *map(str, seeds)]
                          + (["--nominal"] if nominal else []), capture_output=True, text=True)
    return done.returncode, doc.read_text() if doc.exists() else ""


def test_finished_seeds_are_written(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    seed_run(tmp_path, 1)
    seed_run(tmp_path, 2, figures=dict(FIGURES, spur_dbc=-31.2))
    code, text = write(tmp_path, [1, 2])
    assert code == 0
    assert "| 1 | abc1234 | -27.50 |" in text and "| 2 | abc1234 | -31.20 |" in text
    assert "misses -30 dBc at seed 1 of the 2 seeds run" in text
    assert "Seeds 3, 4, 5, 6, 7, 8 were not run" in text


def test_failed_run_fails(tmp_path):
    seed_run(tmp_path, 1)
    seed_run(tmp_path, 2, exit_code=1)
    code, text = write(tmp_path, [1, 2])
    assert code == 1
    assert "Seed 2 has no figures: failed" in text


def test_missing_figure_fails(tmp_path):
    seed_run(tmp_path, 1, figures={k: v for k, v in FIGURES.items() if k != "pattern_ps"})
    code, text = write(tmp_path, [1])
    assert code == 1
    assert "no pattern_ps" in text


def test_unfinished_run_fails(tmp_path):
    seed_run(tmp_path, 1)
    (tmp_path / "seed2.log.part").write_text("running\n")
    code, text = write(tmp_path, [1, 2])
    assert code == 1
    assert "stopped before it finished" in text


def test_nominal_row(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    seed_run(tmp_path, None, figures=dict(FIGURES, spur_dbc=-19.6))
    (tmp_path / "nominal.commit").write_text("def5678\n")
    seed_run(tmp_path, 1)
    code, text = write(tmp_path, [1], nominal=True)
    assert code == 0
    assert "| none | def5678 | -19.60 |" in text and "| 1 | abc1234 | -27.50 |" in text


def test_missing_nominal_fails(tmp_path):
    seed_run(tmp_path, 1)
    code, text = write(tmp_path, [1], nominal=True)
    assert code == 1
    assert "The nominal run has no figures: not run" in text
