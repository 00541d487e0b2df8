import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ctrl_sim  # noqa: E402

FINISH = "tests/ctrl/ctrl_tb.sv:153: $finish called at 4425002000 (1ps)\n"


def test_counts_are_read():
    output = "FAIL at 10 ns: something\nfailures = 3\nunknown_outputs = 0\n" + FINISH
    assert ctrl_sim.read_figures(output) == {"failures": 3, "unknown_outputs": 0}


def test_counts_in_the_other_order():
    output = "unknown_outputs = 2\nfailures = 0\n" + FINISH
    assert ctrl_sim.read_figures(output) == {"failures": 0, "unknown_outputs": 2}


@pytest.mark.parametrize("output", [
    "failures = 0\n" + FINISH,
    "unknown_outputs = 0\n" + FINISH,
    "failures = 0\nunknown_outputs = 0\n",
    "failures = zero\nunknown_outputs = 0\n" + FINISH,
    "failures = 0\nfailures = 0\nunknown_outputs = 0\n" + FINISH,
    "failures = 0\nunknown_outputs = 0\nsettle = 3\n" + FINISH,
    "",
])
def test_incomplete_or_garbled_output_fails(output):
    with pytest.raises(ctrl_sim.SimulationError):
        ctrl_sim.read_figures(output)


def test_missing_parameter_file_fails(tmp_path):
    assert ctrl_sim.main(["--dir", str(tmp_path), "--params", "tests/cases/no_such.params"]) == 1


def test_bench_passes_at_the_design_point(tmp_path, capsys):
    assert ctrl_sim.main(["--dir", str(tmp_path), "--params", "tests/cases/project.params"]) == 0
    printed = capsys.readouterr().out
    assert "failures = 0" in printed and "unknown_outputs = 0" in printed
