import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from model_bench import ModelError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = 25e-15
FS = 100e3


def attenuation(k, c1, c2, c3):
    return (k * c3 + c2 + c3) / (k * (c1 + c2 + c3))


def feedback_resistance(k, c1, c2, c3, fs=FS):
    return 1 / (attenuation(k, c1, c2, c3) * c1 * fs)


# the project's design point in units, as tests/cases/project.params holds it
PROJECT = {"k": 1e4, "c1": 5 * UNIT, "cf": 3 * UNIT, "c_in": 6.25e-12,
           0: {"c2": 8 * UNIT, "c3": 40 * UNIT}, 1: {"c2": 44 * UNIT, "c3": 4 * UNIT}}


def project_resistance(range_select, fs=FS):
    return feedback_resistance(PROJECT["k"], PROJECT["c1"], PROJECT[range_select]["c2"],
                               PROJECT[range_select]["c3"], fs)


@pytest.fixture(scope="session")
def vvp(tmp_path_factory):
    return model_bench.build(str(tmp_path_factory.mktemp("model") / "picoamp_bench.vvp"))


def variant(folder, base, **values):
    """A copy of a parameter file of tests/cases with some of its values replaced."""
    lines = []
    replaced = set()
    with open(os.path.join(CASES, base)) as handle:
        for line in handle:
            name = line.split("=")[0].strip()
            if "=" in line and not line.startswith("#") and name in values:
                line = f"{name} = {values[name]!r}\n"
                replaced.add(name)
            lines.append(line)
    assert replaced == set(values), f"{base} lacks {set(values) - replaced}"
    path = folder / f"variant_{len(list(folder.glob('variant_*')))}.params"
    path.write_text("".join(lines))
    return str(path)


def steady(vvp, params, folder, current, range_select=0, duty=0.5, period=10e-6):
    settle = {0: 100, 1: 200}[range_select]
    return model_bench.steady_state(vvp, params, str(folder / "trace.txt"), current, settle, 50,
                                    period=period, duty=duty, range_select=range_select)


def trace(vvp, params, folder, **plusargs):
    return model_bench.run(vvp, params, str(folder / "trace.txt"), **plusargs)


# equation of the feedback resistance

def test_paper_design_point(vvp, tmp_path):
    x = attenuation(1300, 10e-12, 990e-12, 9.3e-12)
    resistance = 1 / (x * 10e-12 * FS)
    assert x == pytest.approx(0.0099759, abs=1e-7)
    assert resistance == pytest.approx(100.2e6, rel=1e-3)

    result = steady(vvp, os.path.join(CASES, "paper.params"), tmp_path, 3e-9)
    assert result["x"] == pytest.approx(x, rel=1e-9)
    assert result["out"] / 3e-9 == pytest.approx(resistance, rel=0.005)


def test_project_design_point_100m(vvp, tmp_path):
    c2, c3 = PROJECT[0]["c2"], PROJECT[0]["c3"]
    x = attenuation(PROJECT["k"], PROJECT["c1"], c2, c3)
    assert x == pytest.approx(0.7548, abs=1e-4)
    assert project_resistance(0) == pytest.approx(106.0e6, rel=1e-3)

    # the specification's x with C1 left out of C2 reads 96.0 MOhm, which a 1% test must refuse
    literal = (c2 + PROJECT["k"] * c3) / (PROJECT["k"] * (c2 + c3))
    assert 1 / (literal * PROJECT["c1"] * FS) == pytest.approx(96.0e6, rel=1e-3)

    result = steady(vvp, os.path.join(CASES, "project.params"), tmp_path, 3e-9)
    measured = result["out"] / 3e-9
    assert measured == pytest.approx(project_resistance(0), rel=0.01)
    assert abs(measured / 96.0e6 - 1) > 0.05


def test_project_design_point_1g(vvp, tmp_path):
    assert attenuation(PROJECT["k"], PROJECT["c1"], PROJECT[1]["c2"], PROJECT[1]["c3"]) == pytest.approx(0.07556, abs=1e-5)
    assert project_resistance(1) == pytest.approx(1058.7e6, rel=1e-3)

    result = steady(vvp, os.path.join(CASES, "project.params"), tmp_path, 0.3e-9, range_select=1)
    assert result["out"] / 0.3e-9 == pytest.approx(project_resistance(1), rel=0.01)


@pytest.mark.parametrize("current", [3e-9, -3e-9])
def test_output_follows_the_sign_of_the_current(vvp, tmp_path, current):
    result = steady(vvp, os.path.join(CASES, "project.params"), tmp_path, current)
    assert np.sign(result["out"]) == np.sign(current)
    assert abs(result["out"]) == pytest.approx(project_resistance(0) * 3e-9, rel=0.01)
    # VO is inverted, the filter inverts once more
    assert np.sign(result["vo_max"]) == -np.sign(current)


def test_transimpedance_scales_with_filter_gain(vvp, tmp_path):
    params = variant(tmp_path, "project.params", filter_gain=-1.25)
    result = steady(vvp, params, tmp_path, 2e-9)
    assert result["out"] / 2e-9 == pytest.approx(1.25 * project_resistance(0), rel=0.005)


def test_clock_is_measured(vvp, tmp_path):
    result = steady(vvp, os.path.join(CASES, "project.params"), tmp_path, 2e-9, period=7e-6, duty=0.3)
    assert result["period"] == pytest.approx(7e-6, rel=1e-9)
    assert result["t1"] == pytest.approx(2.1e-6, rel=1e-9)
    assert result["r_feq"] == pytest.approx(project_resistance(0, 1 / 7e-6), rel=1e-6)
    assert result["out"] / 2e-9 == pytest.approx(project_resistance(0, 1 / 7e-6), rel=0.005)


# dynamics within and across cycles

def test_loop_pole_from_step_response(vvp, tmp_path):
    # the step lands a third into the T1 at 200 us
    run = trace(vvp, os.path.join(CASES, "project.params"), tmp_path, current=0, step_current=3e-9,
                step_time=203.3e-6, stop=500e-6)
    falls = run.times("fall")
    samples = run.column("fall", "vo")
    final = np.mean(samples[-5:])
    errors = samples[(falls > 210e-6) & (falls < 260e-6)] - final
    ratios = errors[1:] / errors[:-1]

    x = attenuation(PROJECT["k"], PROJECT["c1"], PROJECT[0]["c2"], PROJECT[0]["c3"])
    cf = PROJECT["cf"]
    assert len(ratios) >= 4
    assert ratios == pytest.approx(np.full(len(ratios), cf / (cf + x * PROJECT["c1"])), rel=0.02)
    # with the input node's share through the finite gain, the pole is exact
    loaded = cf + (PROJECT["c_in"] + cf) / PROJECT["k"]
    assert ratios == pytest.approx(np.full(len(ratios), loaded / (loaded + x * PROJECT["c1"])), rel=0.001)


def test_vo_ramps_in_t2(vvp, tmp_path):
    # T1 and T2 unequal, so that a swapped phase shows
    run = trace(vvp, os.path.join(CASES, "project.params"), tmp_path, current=1.5e-9, duty=0.3, stop=400e-6)
    rises, falls = run.times("rise"), run.column("fall", "vo")
    fall_times = run.times("fall")
    ends = run.column("rise", "vo")
    late = fall_times > 300e-6
    starts = falls[late][:-1]
    following = np.array([ends[np.argmax(rises > moment)] for moment in fall_times[late][:-1]])
    excursion = following - starts

    t2 = 0.7 * 10e-6
    cf = PROJECT["cf"]
    assert excursion == pytest.approx(np.full(len(excursion), -1.5e-9 * t2 / cf), rel=0.015)
    loaded = cf + (PROJECT["c_in"] + cf) / PROJECT["k"]
    assert excursion == pytest.approx(np.full(len(excursion), -1.5e-9 * t2 / loaded), rel=1e-4)


def test_c1_shares_charge_with_the_input_at_t1_start(vvp, tmp_path):
    # VO stays at the follower's offset through the first T1, so IN moves only by the charge that
    # the empty C1 and the floating node b take from it
    params = variant(tmp_path, "project.params", vos_main=10e-3, tau_t1=1e3)
    run = trace(vvp, params, tmp_path, current=0.0, clock_start=10e-6, pd_fall=1e-6, stop=23e-6)
    before = [row[4] for row in run.rows if row[0] == "rise" and row[1] > 19e-6][0]
    assert run.times("t1")[0] == pytest.approx(20e-6 + 30e-9, abs=2e-12)
    after = [row[4] for row in run.rows if row[0] == "t1"][0]

    c1, c2, c3, cf, c_in = PROJECT["c1"], PROJECT[0]["c2"], PROJECT[0]["c3"], PROJECT["cf"], PROJECT["c_in"]
    # charge on b: C1 (ub - ui) + C2 ub + C3 (ub - uo) = 0 with ui = uo = vos before
    # charge at IN: c_in ui + Cf (ui - uo) + C1 (ui - ub) = c_in vos
    uo = 10e-3
    matrix = np.array([[c_in + cf + c1, -c1], [-c1, c1 + c2 + c3]])
    ui, _ = np.linalg.solve(matrix, [c_in * 10e-3 + cf * uo, c3 * uo])
    assert before == pytest.approx(10e-3, abs=1e-12)
    assert after - before == pytest.approx(ui - 10e-3, rel=1e-6)
    assert after - before == pytest.approx(-29.3e-6, rel=0.01)


def test_clipped_charge_stays_on_the_input(vvp, tmp_path):
    # the clock stops after the fall at 295 us; VO reaches its limit and IN takes the rest
    run = trace(vvp, os.path.join(CASES, "project.params"), tmp_path, current=3e-9, clock_start=10e-6,
                pd_fall=1e-6, clock_stop=300e-6, stop=310e-6)
    start = [row for row in run.rows if row[0] == "fall" and abs(row[1] - 295e-6) < 1e-9][0]
    end = run.rows[-1]
    cf, c_in = PROJECT["cf"], PROJECT["c_in"]
    assert end[2] == pytest.approx(-0.55, abs=1e-12)
    rise = (3e-9 * (end[1] - start[1]) + cf * (end[2] - start[2])) / (c_in + cf)
    assert end[4] - start[4] == pytest.approx(rise, rel=1e-6)
    assert rise == pytest.approx(4.3e-3, rel=0.02)


# offsets, each alone

def test_main_amplifier_offset(vvp, tmp_path):
    params = variant(tmp_path, "project.params", vos_main=2e-3)
    c1, c2, c3 = PROJECT["c1"], PROJECT[0]["c2"], PROJECT[0]["c3"]
    input_current = -2e-3 * c1 * FS * (c2 + c3) / (c1 + c2 + c3)
    assert input_current == pytest.approx(-22.6e-12, rel=1e-3)
    result = steady(vvp, params, tmp_path, 0.0)
    assert result["out"] == pytest.approx(project_resistance(0) * input_current, rel=0.01)


def test_switch_injection(vvp, tmp_path):
    params = variant(tmp_path, "project.params", q_inj=1e-15)
    result = steady(vvp, params, tmp_path, 0.0)
    assert result["out"] == pytest.approx(project_resistance(0) * 1e-15 * FS, rel=0.01)
    assert result["out"] == pytest.approx(10.6e-3, rel=0.01)


@pytest.mark.parametrize("gain", [-1.0, -1.25])
def test_buffer_offset(vvp, tmp_path, gain):
    params = variant(tmp_path, "project.params", vos_buffer=1e-3, filter_gain=gain)
    result = steady(vvp, params, tmp_path, 0.0)
    assert result["out"] == pytest.approx((1 - gain) * 1e-3, rel=0.001)


def test_filter_injection(vvp, tmp_path):
    params = variant(tmp_path, "project.params", filter_injection=1.5e-3)
    result = steady(vvp, params, tmp_path, 0.0)
    assert result["out"] == pytest.approx(1.5e-3, rel=0.001)


# swing limit and T1 settling at the low end of the duty sweep

@pytest.mark.parametrize("current", [3e-9, -3e-9])
def test_clipped_charge_returns_when_t1_settles(vvp, tmp_path, current):
    params = variant(tmp_path, "project.params", vo_low=-0.45, vo_high=0.45)
    result = steady(vvp, params, tmp_path, current, duty=0.1)
    assert result["clipped"]
    assert result["out"] / current == pytest.approx(project_resistance(0), rel=5e-4)


@pytest.mark.parametrize("current", [3e-9, -3e-9])
def test_clip_reads_low_against_the_free_swing(vvp, tmp_path, current):
    free = variant(tmp_path, "project.params", tau_t1=1.1e-6, vo_low=-1.0, vo_high=1.0)
    near = {"vo_low": -0.45, "vo_high": 1.0} if current > 0 else {"vo_low": -1.0, "vo_high": 0.45}
    far = {"vo_low": -1.0, "vo_high": 0.45} if current > 0 else {"vo_low": -0.45, "vo_high": 1.0}
    unclipped = steady(vvp, free, tmp_path, current, duty=0.1)
    clipped = steady(vvp, variant(tmp_path, "project.params", tau_t1=1.1e-6, **near), tmp_path, current, duty=0.1)
    other_side = steady(vvp, variant(tmp_path, "project.params", tau_t1=1.1e-6, **far), tmp_path, current, duty=0.1)

    assert not unclipped["clipped"] and clipped["clipped"] and not other_side["clipped"]
    assert clipped["out"] / current < 0.99 * unclipped["out"] / current
    assert other_side["out"] == pytest.approx(unclipped["out"], rel=1e-6)


@pytest.mark.parametrize("current", [3e-9, -3e-9])
def test_slow_t1_transfer_reads_high(vvp, tmp_path, current):
    fast = variant(tmp_path, "project.params", tau_t1=10e-9, vo_low=-1.0, vo_high=1.0)
    slow = variant(tmp_path, "project.params", tau_t1=10e-6, vo_low=-1.0, vo_high=1.0)
    quick = steady(vvp, fast, tmp_path, current, duty=0.1)
    lagging = steady(vvp, slow, tmp_path, current, duty=0.1)
    assert quick["out"] / current == pytest.approx(project_resistance(0), rel=5e-4)
    assert lagging["out"] / current > 1.1 * quick["out"] / current


# power-down, wake-up and clock loss

@pytest.mark.parametrize("pd_fall, release", [(13e-6, 30e-6), (1e-6, 20e-6)])
def test_wake_releases_at_the_second_rising_edge(vvp, tmp_path, pd_fall, release):
    params = variant(tmp_path, "project.params", vos_main=1e-3)
    run = trace(vvp, params, tmp_path, current=3e-9, clock_start=10e-6, pd_fall=pd_fall, pd_rise=80e-6,
                stop=120e-6)

    # VO is at VCM while powered down and at the follower's offset from PD's fall to the release
    for row in run.rows:
        if row[0] in ("rise", "fall") and row[1] < pd_fall:
            assert row[2] == 0.0
        elif row[0] in ("rise", "fall") and row[1] < release:
            assert row[2] == pytest.approx(1e-3, abs=1e-12)
    first_t1 = run.times("t1")[0]
    assert first_t1 == pytest.approx(release + 30e-9, abs=2e-12)

    # the filter is empty through the first T1 and shows the first sample at the next T1
    changes = [row for row in run.rows if row[0] == "out" and row[3] != 0.0]
    assert changes[0][1] == pytest.approx(release + 10e-6 + 30e-9, abs=2e-12)

    # PD again: everything at VCM
    after = [row for row in run.rows if row[1] > 80e-6 + 1e-9]
    assert all(row[2] == 0.0 and row[3] == 0.0 and row[4] == 0.0 and row[5] == 0 for row in after)
    assert not any(row[0] == "t1" for row in after)


@pytest.mark.parametrize("clock_loss", [20e-6, 35e-6])
def test_clock_loss(vvp, tmp_path, clock_loss):
    params = variant(tmp_path, "project.params", clock_loss=clock_loss)
    run = trace(vvp, params, tmp_path, current=3e-9, clock_start=10e-6, pd_fall=1e-6, clock_stop=300e-6,
                clock_restart=400e-6, stop=600e-6)
    lost = [(row[1], row[5]) for row in run.rows if row[0] == "lost" and row[1] > 0]

    # the last edge is the fall at 295 us; the first edge after the restart is the rise at 400 us
    assert [flag for _, flag in lost] == [1, 0]
    assert lost[0][0] == pytest.approx(295e-6 + clock_loss, abs=2e-12)
    assert lost[1][0] == pytest.approx(400e-6, abs=2e-12)
    assert run.out_at(294e-6) == pytest.approx(project_resistance(0) * 3e-9, rel=0.01)
    assert run.out_at(lost[0][0] + 1e-9) == 0.0

    t1_after = [moment for moment in run.times("t1") if moment > 300e-6]
    assert t1_after[0] == pytest.approx(420e-6 + 30e-9, abs=2e-12)
    assert run.out_at(599e-6) == pytest.approx(project_resistance(0) * 3e-9, rel=0.01)


def test_running_clock_never_trips_the_timer(vvp, tmp_path):
    run = trace(vvp, os.path.join(CASES, "project.params"), tmp_path, current=3e-9, period=19e-6, duty=0.1,
                stop=600e-6)
    assert not any(row[0] == "lost" and row[5] == 1 for row in run.rows)


@pytest.mark.parametrize("bias_start, release", [(0.0, 30e-6), (12e-6, 40e-6)])
def test_release_counts_from_biasok(vvp, tmp_path, bias_start, release):
    params = variant(tmp_path, "project.params", bias_start=bias_start)
    run = trace(vvp, params, tmp_path, current=3e-9, clock_start=10e-6, pd_fall=13e-6, pd_rise=80e-6,
                stop=100e-6)
    changes = [(row[1], row[7]) for row in run.rows if row[0] == "biasok" and row[1] > 0]
    assert changes == [(pytest.approx(13e-6 + bias_start, abs=2e-12), 1), (pytest.approx(80e-6, abs=2e-12), 0)]
    assert run.times("t1")[0] == pytest.approx(release + 30e-9, abs=2e-12)
    # held, and so never over-range, until the release
    assert not any(row[8] for row in run.rows if row[1] < release + 1e-9)


def flag_at(run, moment):
    """OVER as the trace's over rows give it at a moment."""
    level = 0
    for row in run.rows:
        if row[1] > moment:
            break
        if row[0] == "over":
            level = row[8]
    return level


def over_after_release(run, release=20e-6):
    """VO and the clip at each rise after the release, with OVER one gap after it."""
    return [(row[2], row[6], flag_at(run, row[1] + 30e-9)) for row in run.rows
            if row[0] == "rise" and row[1] > release + 1e-9]


@pytest.mark.parametrize("current, threshold, expected", [
    (3e-9, {"over_low": 0.3}, False),
    (3e-9, {"over_low": 0.5}, True),
    (-3e-9, {"over_high": 0.3}, False),
    (-3e-9, {"over_high": 0.5}, True),
])
def test_over_range_thresholds_from_each_rail(vvp, tmp_path, current, threshold, expected):
    # VO ends t2 near 0.38 V at +3 nA and near 1.42 V at -3 nA, and is never clipped
    params = variant(tmp_path, "project.params", vo_low=-1.0, vo_high=1.0, **threshold)
    run = trace(vvp, params, tmp_path, current=current, clock_start=10e-6, pd_fall=1e-6, stop=300e-6)
    rises = over_after_release(run)
    low = threshold.get("over_low", 0.19)
    high = 1.8 - threshold.get("over_high", 0.19)
    # VO of the rise row is still the end of t2, where the comparators decide
    for vo, clipped, over in rises:
        assert not clipped
        assert over == int(0.9 + vo <= low or 0.9 + vo >= high)
    assert rises[-1][2] == int(expected)


def test_vo_at_its_swing_limit_counts_as_over_range(vvp, tmp_path):
    params = variant(tmp_path, "project.params", vo_low=-0.45, vo_high=0.45)
    run = trace(vvp, params, tmp_path, current=3e-9, clock_start=10e-6, pd_fall=1e-6, stop=300e-6)
    vo, clipped, over = over_after_release(run)[-1]
    assert clipped and over and 0.9 + vo > 0.19


def test_over_range_at_twice_full_scale(vvp, tmp_path):
    run = trace(vvp, os.path.join(CASES, "project.params"), tmp_path, current=3e-9, clock_start=10e-6,
                pd_fall=1e-6, step_current=6e-9, step_time=203e-6, stop=400e-6)
    changes = [(row[1], row[8]) for row in run.rows if row[0] == "over" and row[1] > 0]
    # the first rise after a whole t2 at 6 nA decides it, one gap later, and it holds while 6 nA flows
    assert changes == [(pytest.approx(210e-6 + 30e-9, abs=2e-12), 1)]


@pytest.mark.parametrize("edge, latched", [(302.5e-6, 305e-6 + 30e-9), (307e-6, 307e-6)])
def test_range_passes_in_t2_only(vvp, tmp_path, edge, latched):
    run = trace(vvp, os.path.join(CASES, "project.params"), tmp_path, current=0.3e-9, range_edge=edge,
                stop=320e-6)
    changes = [row[1] for row in run.rows if row[0] == "range1"]
    assert changes == [pytest.approx(latched, abs=2e-12)]


# parameter file

@pytest.mark.parametrize("case, name", [
    ("missing_name.params", "vos_buffer"),
    ("garbled_number.params", "c1"),
    ("unit_suffix.params", "cf"),
    ("empty_value.params", "vo_low"),
    ("unknown_name.params", "c4"),
    ("repeated_name.params", "c_in"),
])
def test_bad_parameter_file_stops_the_simulation(vvp, tmp_path, case, name):
    path = os.path.join(CASES, case)
    with pytest.raises(ModelError, match="vvp exited with 1") as failure:
        trace(vvp, path, tmp_path, stop=50e-6)
    assert "FATAL" in str(failure.value)
    assert path in str(failure.value) and f" {name}" in str(failure.value)


@pytest.mark.parametrize("name, value", [("over_low", 0.0), ("over_high", -0.19), ("bias_start", -1e-6)])
def test_threshold_or_start_out_of_range_stops_the_simulation(vvp, tmp_path, name, value):
    params = variant(tmp_path, "project.params", **{name: value})
    with pytest.raises(ModelError, match=f"parameter {name} must"):
        trace(vvp, params, tmp_path, stop=50e-6)


def test_missing_parameter_file_stops_the_simulation(vvp, tmp_path):
    path = os.path.join(CASES, "absent.params")
    with pytest.raises(ModelError, match="cannot open parameter file " + path):
        trace(vvp, path, tmp_path, stop=50e-6)
