import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import couplings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "couplings.py")


def figures(path):
    return dict(couplings.report(path))


def test_known_couplings_in_either_order():
    values = figures(os.path.join(CASES, "couplings.spice"))
    assert values["P1_c1a_ff"] == pytest.approx(0.15)
    assert values["P1B_c1a_ff"] == pytest.approx(0.05)
    assert values["P1_pair_c1a_ff"] == pytest.approx(0.10)
    assert values["P2_pair_c1b_ff"] == pytest.approx(-0.10)
    assert values["b_t3_ff"] == pytest.approx(3.0)
    assert values["b_VO_ff"] == pytest.approx(0.02)
    assert values["c1a_t3_ff"] == 0.0


def write(tmp_path, body):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core VO P1\n" + body + ".ends core\n")
    return str(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "C0 xnet_c1a P1 0.1x\nC1 xnet_b VO 1f\nC2 xnet_c1b VO 1f\n")
    with pytest.raises(couplings.CouplingError, match="not a capacitance"):
        couplings.report(path)


def test_short_line_fails(tmp_path):
    path = write(tmp_path, "C0 xnet_c1a P1\n")
    with pytest.raises(couplings.CouplingError, match="two nets and a value"):
        couplings.report(path)


def test_missing_floating_net_fails(tmp_path):
    path = write(tmp_path, "C0 xnet_c1a P1 0.1f\nC1 xnet_b VO 1f\n")
    with pytest.raises(couplings.CouplingError, match="xnet_c1b"):
        couplings.report(path)


def test_not_a_netlist_fails(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("C0 xnet_c1a P1 0.1f\n")
    with pytest.raises(couplings.CouplingError, match="no subcircuit"):
        couplings.report(str(path))


def test_missing_file_fails_the_command(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "couplings:" in result.stderr
    assert result.stdout == ""
