import csv
import math
import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import model_bench  # noqa: E402
import sweep  # noqa: E402
from model_bench import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# 1/(x C1 fs) of tests/cases/project.params at 100 kHz
PROJECT_100M = 105.987e6


def write_params(folder, corner, base, **values):
    target = folder / corner
    target.mkdir(parents=True, exist_ok=True)
    lines = []
    with open(os.path.join(CASES, base)) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if "=" in line and name in values:
                line = f"{name} = {values[name]!r}\n"
            lines.append(line)
    (target / "model.params").write_text("".join(lines))


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return sweep.Runner(str(tmp_path_factory.mktemp("sweep")), os.cpu_count() or 1)


def by_corner(rows, **match):
    return {row["corner"]: row for row in rows if all(row[name] == value for name, value in match.items())}


# trace and steady-state mean

def write_trace(path, rows):
    with open(path, "w") as handle:
        for kind, moment, out in rows:
            handle.write(f"{kind} {moment:.12e} 0 {out:.12e} 0 0 0 1 0\n")


def test_mean_over_whole_cycles(tmp_path):
    # OUT is 0.1 V for the first 3 us of each 10 us cycle and 0.4 V for the rest
    rows = []
    for cycle in range(6):
        start = cycle * 10e-6
        rows += [("rise", start, 0.4), ("out", start, 0.1), ("out", start + 3e-6, 0.4)]
    rows.append(("end", 60e-6, 0.4))
    write_trace(tmp_path / "trace.txt", rows)
    run = model_bench.Run(model_bench.read_trace(str(tmp_path / "trace.txt")), {}, 10e-6)
    assert run.cycle_means(4) == pytest.approx(np.full(4, 0.31), rel=1e-9)
    assert run.mean_out(3e-6, 10e-6) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(ModelError, match="rising edges"):
        run.cycle_means(6)


def test_garbled_trace_fails(tmp_path):
    (tmp_path / "trace.txt").write_text("rise 1e-6 0 x 0 0 0 1 0\nend 2e-6 0 0 0 0 0 1 0\n")
    with pytest.raises(ModelError, match="not a number"):
        model_bench.read_trace(str(tmp_path / "trace.txt"))
    (tmp_path / "short.txt").write_text("rise 1e-6 0 0 0 0 0 1 0\n")
    with pytest.raises(ModelError, match="no end row"):
        model_bench.read_trace(str(tmp_path / "short.txt"))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ModelError, match="no trace"):
        model_bench.read_trace(str(tmp_path / "absent.txt"))


# known answers of the sweeps

def test_duty_sweep(runner, tmp_path):
    # unequal corners, so that a mix-up shows: a filter gain 2% high, and an offset that must cancel
    write_params(tmp_path, "tt", "project.params")
    write_params(tmp_path, "ss_cold", "project.params", filter_gain=-1.02)
    write_params(tmp_path, "ff_hot", "project.params", vos_main=1e-3)
    rows = sweep.sweep_duty(runner, sweep.params_files(str(tmp_path)), duties=(0.1, 0.5))
    assert len(rows) == 6

    middle = by_corner(rows, duty=0.5)
    assert middle["tt"]["tz_mohm"] == pytest.approx(PROJECT_100M / 1e6, rel=1e-4)
    assert middle["tt"]["error_pct"] == pytest.approx(5.987, abs=0.01)
    assert middle["ss_cold"]["tz_mohm"] == pytest.approx(1.02 * PROJECT_100M / 1e6, rel=1e-4)
    assert middle["ff_hot"]["tz_mohm"] == pytest.approx(PROJECT_100M / 1e6, rel=1e-4)
    assert middle["ff_hot"]["offset_mv"] == pytest.approx(-1.2, rel=0.01)
    assert middle["tt"]["status"] == "ok" and middle["tt"]["clipped"] == "no"

    # at d = 0.1 VO needs VCM - 0.68 V: the point is kept and marked
    low = by_corner(rows, duty=0.1)
    assert low["tt"]["clipped"] == "yes" and low["tt"]["status"] == "clipped"
    assert low["tt"]["vo_min_v"] == pytest.approx(-0.55, abs=1e-9)


def test_fs_sweep(runner, tmp_path):
    for corner in sweep.CORNERS:
        write_params(tmp_path, corner, "project.params")
    rows = sweep.sweep_fs(runner, sweep.params_files(str(tmp_path)), frequencies=(50e3, 200e3))
    slow = by_corner(rows, fs_khz=50.0)["tt"]
    fast = by_corner(rows, fs_khz=200.0)["tt"]
    assert slow["tz_mohm"] == pytest.approx(2 * PROJECT_100M / 1e6, rel=1e-4)
    assert fast["tz_mohm"] == pytest.approx(0.5 * PROJECT_100M / 1e6, rel=1e-4)
    assert slow["r_feq_mohm"] == pytest.approx(2 * PROJECT_100M / 1e6, rel=1e-5)
    for row in (slow, fast):
        assert row["error_feq_pct"] == pytest.approx(0.0, abs=0.01)
        assert row["error_nameplate_pct"] == pytest.approx(5.987, abs=0.01)
    assert slow["current_na"] == pytest.approx(1.5) and fast["current_na"] == pytest.approx(6.0)


def test_linearity_picks_the_worst_end(runner, tmp_path):
    # VO's limit stops the sampled output at -FS on one corner and at +FS on the other
    write_params(tmp_path, "tt", "project.params", vo_high=0.25)
    write_params(tmp_path, "ss_cold", "project.params", vo_low=-0.25)
    write_params(tmp_path, "ff_hot", "project.params")
    rows = sweep.sweep_linearity(runner, sweep.params_files(str(tmp_path)), steps=3)
    assert len(rows) == 3 * 2 * 7

    hundred = [row for row in rows if row["range"] == "100 MOhm"]
    worst = {}
    for corner in sweep.CORNERS:
        chosen = [row for row in hundred if row["corner"] == corner]
        peak = max(chosen, key=lambda row: abs(row["fit_dev_pct_fs"]))
        worst[corner] = (peak["current_pct_fs"], peak["max_fit_dev_pct_fs"], peak["fit_dev_pct_fs"])
        assert peak["max_fit_dev_pct_fs"] == pytest.approx(abs(peak["fit_dev_pct_fs"]), rel=1e-12)
    assert worst["tt"][0] == -100 and worst["ss_cold"][0] == 100
    assert worst["tt"][1] == pytest.approx(worst["ss_cold"][1], rel=1e-6)
    assert worst["tt"][1] > 5
    assert worst["ff_hot"][1] < 1e-6
    clipped = [row for row in hundred if row["corner"] == "tt" and row["current_pct_fs"] == -100]
    assert clipped[0]["clipped"] == "yes"


def test_line_deviation_known_answer():
    currents = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    outputs = 3.0 * currents + np.array([0.0, 0.0, 0.0, 0.0, 0.6])
    slope, fit, endpoint = sweep.line_deviation(currents, outputs)
    assert endpoint[-1] == pytest.approx(0.0) and endpoint[0] == pytest.approx(0.0)
    # the end-point line has slope 3.15 and passes 0.3 above the origin
    assert endpoint[2] == pytest.approx(100 * (0.0 - 0.3) / (3.15 * 2.0))
    assert slope == pytest.approx(3.12)
    assert np.sum(fit) == pytest.approx(0.0, abs=1e-9)


# command line

def run_script(*args):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "sweep.py"), *args], capture_output=True, text=True)


def test_missing_corner_params_fail(tmp_path):
    write_params(tmp_path, "tt", "project.params")
    write_params(tmp_path, "ff_hot", "project.params")
    result = run_script("duty", "--params-dir", str(tmp_path), "--out", str(tmp_path / "doc"),
                        "--work", str(tmp_path / "work"))
    assert result.returncode != 0
    assert os.path.join(str(tmp_path), "ss_cold", "model.params") in result.stderr
    assert "tt" + os.sep + "model.params" not in result.stderr
    assert not (tmp_path / "doc").exists()


def test_failed_corner_is_written_and_fails(tmp_path):
    write_params(tmp_path, "tt", "project.params")
    write_params(tmp_path, "ff_hot", "project.params")
    (tmp_path / "ss_cold").mkdir()
    shutil.copy(os.path.join(CASES, "garbled_number.params"), tmp_path / "ss_cold" / "model.params")
    result = run_script("fs", "--params-dir", str(tmp_path), "--out", str(tmp_path / "doc"),
                        "--work", str(tmp_path / "work"))
    assert result.returncode != 0
    with open(tmp_path / "doc" / "sweep_fs.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 3 * len(sweep.FREQUENCIES)
    failed = [row for row in rows if row["corner"] == "ss_cold"]
    assert all(row["status"].startswith("failed") and "c1" in row["status"] for row in failed)
    assert all(math.isnan(float(row["tz_mohm"])) for row in failed)
    assert all(row["status"] == "ok" for row in rows if row["corner"] != "ss_cold")

    header = (tmp_path / "doc" / "sweep_fs.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (600, 400)
