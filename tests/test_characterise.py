import math
import os
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import characterise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNITS = {(3.4, 3.4): 25e-15, (3.44, 3.44): 26e-15}


def test_aitken_finds_the_limit_of_a_geometric_sequence():
    values = [0.3 + 0.2 * 0.45 ** n for n in range(6)]
    assert characterise.aitken(values) == pytest.approx(0.3, abs=1e-12)
    assert characterise.aitken([-v for v in values]) == pytest.approx(-0.3, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_three_point_tau_of_an_exponential(sign):
    time = np.linspace(0, 5e-6, 5001)
    value = 0.5 + sign * 0.2 * np.exp(-time / 0.9e-6)
    assert characterise.three_point_tau(time, value, 0.3e-6, 1e-6) == pytest.approx(0.9e-6, rel=1e-3)


def test_three_point_tau_refuses_a_ramp():
    time = np.linspace(0, 5e-6, 5001)
    with pytest.raises(characterise.CharacteriseError):
        characterise.three_point_tau(time, 1e3 * time, 0.3e-6, 1e-6)


def test_core_capacitances_by_group():
    rows = characterise.core_capacitances(os.path.join(CASES, "model_core.spice"))
    assert len(rows) == 8
    side_b, side_in = {"xnet_b", "xnet_c1b"}, {"xnet_c1a", "IN"}
    c1 = characterise.group_capacitance(rows, UNITS, side_b, side_in)
    assert c1 == pytest.approx(26e-15 + 2e-16)
    nodes = {node for one, other, _, _ in rows for node in (one, other)}
    around_b = characterise.group_capacitance(rows, UNITS, side_b, nodes - side_b - side_in)
    assert around_b == pytest.approx(3 * 25e-15 + 1e-16 + 3e-16)
    c3 = characterise.group_capacitance(rows, UNITS, side_b, {"VO", "xnet_t3", "xnet_r"})
    assert c3 == pytest.approx(2 * 25e-15 + 3e-16)
    assert characterise.group_capacitance(rows, UNITS, {"IN"}, {"VO"}) == pytest.approx(25e-15)


def test_unmeasured_mim_size_fails():
    rows = characterise.core_capacitances(os.path.join(CASES, "model_core.spice"))
    with pytest.raises(characterise.CharacteriseError, match="no measured unit"):
        characterise.group_capacitance(rows, {(3.4, 3.4): 25e-15}, {"xnet_c1b"}, {"xnet_c1a"})


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core A B\nX1 A B sky130_fd_pr__cap_mim_m3_1 l=3.4 w=3.4\nC1 A B 1e-1x6\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.core_capacitances(str(path))


def test_core_without_mim_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core A B\nC1 A B 1e-16\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match="no MIM"):
        characterise.core_capacitances(str(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        characterise.core_capacitances(str(tmp_path / "none.spice"))


def test_environment_must_be_set(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(characterise.CharacteriseError, match="not set"):
        characterise.environment()
    assert characterise.main(["model"]) == 1


def test_clock_points_stop_after_the_last_fall():
    points = [float(value) for value in characterise.clock_points(1.8).split()]
    times, levels = points[0::2], points[1::2]
    assert times == sorted(times)
    assert times[-1] == pytest.approx(characterise.CLOCK_LAST_FALL + characterise.CLOCK_EDGE)
    assert levels[-1] == 0 and max(levels) == 1.8
    rises = [times[i] for i in range(1, len(times)) if levels[i] == 1.8 and levels[i - 1] == 0]
    assert np.diff(rises) == pytest.approx([characterise.PERIOD] * (len(rises) - 1))


def test_divider_follows_the_model_form():
    parameters = {"k": 1e4, "c1": 125e-15, "c2_100m": 200e-15, "c3_100m": 1000e-15}
    x = characterise.divider(parameters, "100m")
    assert x == pytest.approx(0.75481, rel=1e-4)
    assert 1 / (x * 125e-15 * 1e5) / 1e6 == pytest.approx(106.0, rel=1e-3)


def test_unfilled_marker_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ROOT", str(tmp_path))
    (tmp_path / "benches" / "model").mkdir(parents=True)
    (tmp_path / "benches" / "model" / "deck.sp").write_text("title\n.include @HEADER@\n.include @OTHER@\n.end\n")
    with pytest.raises(characterise.CharacteriseError, match="@OTHER@"):
        characterise.run_deck("deck", str(tmp_path), {"HEADER": "h.spice"})


def synthetic_core(path, z=0.45, tau=0.9e-6, gain=-1.02, pole=0.1, x100=0.74, xb100=0.735, x1g=0.074, swap=False):
    """core.dat as the core bench writes it, from the loop and filter equations with known figures."""
    c = characterise
    cycles = c.FIRST_CYCLES + c.SECOND_CYCLES + c.THIRD_CYCLES
    loaded = -0.3
    uo = []
    for n in range(cycles):
        if n < c.FIRST_CYCLES:
            uo.append(-0.001 + 0.05 * z ** n)
        elif n < c.FIRST_CYCLES + c.SECOND_CYCLES:
            uo.append(loaded + (-0.001 - loaded) * z ** (n - c.FIRST_CYCLES + 1))
        else:
            uo.append(uo[-1] + 0.04)
    uo = np.array(uo)
    y = np.zeros(cycles)
    previous = 0.0
    for n in range(cycles):
        y[n] = pole * previous + (1 - pole) * (gain * uo[n] + 0.0005)
        previous = y[n]
    time = np.arange(0, c.RELEASE + cycles * c.PERIOD + 1e-6, 10e-9)
    vo = np.zeros_like(time)
    out = np.zeros_like(time)
    ratio = np.zeros_like(time)
    direct = np.zeros_like(time)
    for index, moment in enumerate(time):
        cycle = int(np.floor((moment - c.RELEASE) / c.PERIOD))
        if cycle < 0:
            continue
        cycle = min(cycle, cycles - 1)
        start = c.RELEASE + cycle * c.PERIOD + c.NONOVERLAP + 6e-9
        into = moment - start
        if 0 <= into <= c.T1:
            vo[index] = uo[cycle] + 0.1 * (np.exp(-into / tau) - np.exp(-(c.T1 - c.NONOVERLAP - 6e-9) / tau))
        else:
            vo[index] = uo[cycle]
        out[index] = y[cycle - 1] if cycle > 0 else 0.0
        high = cycle >= c.FIRST_CYCLES + c.SECOND_CYCLES
        ratio[index] = x1g if high else xb100
        direct[index] = (x1g if high else x100) - ratio[index]
    vcm = np.full_like(time, 0.9)
    ui = -direct * vo
    b = ratio * vo
    columns = [ui, vo, out, vcm, b]
    if swap:
        columns[1], columns[2] = columns[2], columns[1]
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {column[index] + (0.9 if column is not vcm else 0):.12e}"
                                  for column in columns) + "\n")
    return uo


def test_core_analysis_reads_the_known_figures(tmp_path):
    path = tmp_path / "core.dat"
    uo = synthetic_core(path)
    result = characterise.analyse_core(str(path))
    fs = 1 / characterise.PERIOD
    assert result["xc1_100"] == pytest.approx(3e-9 / (0.299 * fs), rel=1e-3)
    assert result["pole"] == pytest.approx(0.45, rel=1e-3)
    assert result["cf"] == pytest.approx(0.45 * result["xc1_100"] / 0.55, rel=1e-3)
    assert result["tau_t1"] == pytest.approx(0.9e-6, rel=1e-2)
    assert result["x_100"] == pytest.approx(0.74, rel=1e-4)
    assert result["xb_100"] == pytest.approx(0.735, rel=1e-4)
    assert result["x_1g"] == pytest.approx(0.074, rel=1e-4)
    assert result["filter_gain"] == pytest.approx(-1.02, rel=1e-3)
    assert result["filter_pole"] == pytest.approx(0.1, abs=0.005)
    assert result["uo_zero"] == pytest.approx(-0.001, abs=1e-6)


def test_core_analysis_with_other_figures(tmp_path):
    path = tmp_path / "core.dat"
    synthetic_core(path, z=0.6, tau=0.5e-6, gain=-0.5, pole=0.3)
    result = characterise.analyse_core(str(path))
    assert result["pole"] == pytest.approx(0.6, rel=1e-3)
    assert result["tau_t1"] == pytest.approx(0.5e-6, rel=1e-2)
    # the gain's limit is extrapolated as one geometric mode, so a slow filter pole leaves 0.4%
    assert result["filter_gain"] == pytest.approx(-0.5, rel=1e-2)
    assert result["filter_pole"] == pytest.approx(0.3, abs=0.02)


def test_core_analysis_refuses_swapped_columns(tmp_path):
    path = tmp_path / "core.dat"
    synthetic_core(path, swap=True)
    with pytest.raises(characterise.CharacteriseError):
        characterise.analyse_core(str(path))


def test_core_analysis_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "core.dat"
    path.write_text("0 0.9 0 0.9\n1e-6 x 1e-6 0.9\n")
    with pytest.raises(characterise.measure.MeasureError):
        characterise.analyse_core(str(path))


def test_transimpedance_from_two_levels():
    assert characterise.transimpedance(0.260, -0.250, 0.3e-9) == pytest.approx(850e6)
    assert characterise.transimpedance(0.2605, 0.0005, 3e-9) == pytest.approx(43.3333e6, rel=1e-5)


@pytest.mark.parametrize("positive, negative, current", [
    (-0.250, 0.260, 0.3e-9),
    (0.1, 0.1, 0.3e-9),
    (float("nan"), -0.250, 0.3e-9),
    (0.260, -0.250, 0.0),
    (0.260, -0.250, float("inf")),
])
def test_transimpedance_refuses_swapped_or_garbled_levels(positive, negative, current):
    with pytest.raises(characterise.CharacteriseError):
        characterise.transimpedance(positive, negative, current)


def offset_run(monkeypatch, tmp_path, levels):
    """command_offset with the benches and the model replaced by known levels on 1 GOhm."""
    parameters = {"vos_main": 1e-4, "vos_buffer": -2e-4, "q_inj": 3e-17}
    monkeypatch.setattr(characterise, "environment", lambda: ("header", "netlist", str(tmp_path)))
    monkeypatch.setattr(characterise, "characterise", lambda *args, **options: ({}, (parameters, {})))
    monkeypatch.setattr(characterise, "model_steady",
                        lambda folder, params, current, range_select, settle: {"out": levels[(current, range_select)]})
    characterise.command_offset(None)


def printed(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_offset_is_divided_by_the_sample_transimpedance(monkeypatch, tmp_path, capsys):
    # 850 MOhm and an output offset of 5 mV: 5.88 pA, where the nameplate would give 5.00
    levels = {(0.0, 1): 0.005, (0.3e-9, 1): 0.260, (-0.3e-9, 1): -0.250}
    offset_run(monkeypatch, tmp_path, levels)
    figures = printed(capsys.readouterr().out)
    assert figures["tz1g_mohm"] == pytest.approx(850.0, rel=1e-5)
    assert figures["input_pa"] == pytest.approx(5.88235, rel=1e-4)
    assert figures["offset_mv"] == pytest.approx(5.0)


def test_offset_follows_the_sign_of_the_output(monkeypatch, tmp_path, capsys):
    levels = {(0.0, 1): -0.006, (0.3e-9, 1): 0.354, (-0.3e-9, 1): -0.366}
    offset_run(monkeypatch, tmp_path, levels)
    figures = printed(capsys.readouterr().out)
    assert figures["tz1g_mohm"] == pytest.approx(1200.0, rel=1e-5)
    assert figures["input_pa"] == pytest.approx(-5.0, rel=1e-5)


def test_offset_with_swapped_levels_fails(monkeypatch, tmp_path):
    levels = {(0.0, 1): 0.005, (0.3e-9, 1): -0.250, (-0.3e-9, 1): 0.260}
    with pytest.raises(characterise.CharacteriseError, match="no positive transimpedance"):
        offset_run(monkeypatch, tmp_path, levels)


def deck_values(monkeypatch, values):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(characterise, "run_deck", lambda name, folder, substitutions: dict(values))


def test_overrange_thresholds_are_read(monkeypatch, tmp_path):
    deck_values(monkeypatch, {"over_low": 0.187, "over_high": 0.193, "over_start_v": 1e-4})
    assert characterise.overrange_bench("h", "n", str(tmp_path)) == (0.187, 0.193)


@pytest.mark.parametrize("values, says", [
    ({"over_low": 0.29, "over_high": 0.19, "over_start_v": 0.0}, "over_low"),
    ({"over_low": 0.19, "over_high": 0.05, "over_start_v": 0.0}, "over_high"),
    ({"over_low": 0.19, "over_high": 0.19, "over_start_v": 1.8}, "OVER high"),
    ({"over_low": 0.19, "over_start_v": 0.0}, "printed no over_high"),
])
def test_overrange_refuses_a_threshold_outside_the_sweep(monkeypatch, tmp_path, values, says):
    deck_values(monkeypatch, values)
    with pytest.raises(characterise.CharacteriseError, match=says):
        characterise.overrange_bench("h", "n", str(tmp_path))


def test_bias_start_is_read(monkeypatch, tmp_path):
    deck_values(monkeypatch, {"bias_start": 4.2e-6, "biasok_pd_v": 1e-5})
    assert characterise.bias_bench("h", "n", str(tmp_path)) == 4.2e-6


@pytest.mark.parametrize("values, says", [
    ({"bias_start": 4.2e-6, "biasok_pd_v": 1.7}, "while powered down"),
    ({"bias_start": -1e-7, "biasok_pd_v": 0.0}, "rose"),
    ({"bias_start": float("nan"), "biasok_pd_v": 0.0}, "printed bias_start = nan"),
])
def test_bias_start_refuses_a_wrong_reading(monkeypatch, tmp_path, values, says):
    deck_values(monkeypatch, values)
    with pytest.raises(characterise.CharacteriseError, match=says):
        characterise.bias_bench("h", "n", str(tmp_path))


@pytest.mark.parametrize("bench, first", [("bias_bench", "bias_start"), ("overrange_bench", "over_low")])
def test_new_decks_have_every_marker_filled(monkeypatch, tmp_path, bench, first):
    # ngspice is left out: an unfilled marker would stop the deck before the missing figures do
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(characterise.subprocess, "run", lambda *args, **kwargs: types.SimpleNamespace(returncode=0))
    with pytest.raises(characterise.CharacteriseError, match=f"printed no {first}"):
        getattr(characterise, bench)("header.spice", "cells.spice", str(tmp_path))


def test_timing_parameters_read_from_a_file(tmp_path):
    path = tmp_path / "corner.params"
    path.write_text("# a header\nk = 1e4\nclock_loss = 2.2e-05\nbias_start = 2e-6  # trailing\n"
                    "over_low = 0.195\nover_high = 0.1944\n")
    values = characterise.read_parameters(str(path), characterise.TIMING_PARAMETERS)
    assert values == {"clock_loss": 2.2e-5, "bias_start": 2e-6, "over_low": 0.195, "over_high": 0.1944}


def test_timing_parameters_from_the_typical_file():
    values = characterise.read_parameters(characterise.TYPICAL_PARAMS, characterise.TIMING_PARAMETERS)
    assert 0.17 < values["over_low"] < 0.21 and 0.17 < values["over_high"] < 0.21
    assert 0 < values["bias_start"] < 59e-6


@pytest.mark.parametrize("case", ["garbled_number.params", "repeated_name.params", "unit_suffix.params",
                                  "empty_value.params"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_parameters(os.path.join(CASES, case), ("k",))


def test_parameter_file_without_a_name_fails(tmp_path):
    path = tmp_path / "corner.params"
    path.write_text("clock_loss = 2.2e-05\nbias_start = 2e-6\nover_low = 0.195\n")
    with pytest.raises(characterise.CharacteriseError, match="over_high"):
        characterise.read_parameters(str(path), characterise.TIMING_PARAMETERS)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_parameters(str(tmp_path / "none.params"), characterise.TIMING_PARAMETERS)
