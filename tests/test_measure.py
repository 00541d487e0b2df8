import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure.py")


def write_wrdata(path, time, *values):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {value[index]:.12e}" for value in values) + "\n")


def run(folder, *args):
    return subprocess.run([sys.executable, SCRIPT, "--dir", str(folder), *args],
                          capture_output=True, text=True)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# reading

@pytest.mark.parametrize("case", ["garbled.dat", "short_row.dat", "not_finite.dat", "backwards.dat", "empty.dat"])
def test_bad_data_fails(case):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, case), ["out", "vcm"])


def test_missing_file_fails():
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.read_wrdata(os.path.join(CASES, "absent.dat"), ["out"])


def test_columns_are_paired_by_name(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_wrdata(tmp_path / "two.dat", time, np.full(5, 1.0), np.full(5, 2.0))
    _, wave = measure.read_wrdata(str(tmp_path / "two.dat"), ["first", "second"])
    assert wave["first"][0] == 1.0 and wave["second"][0] == 2.0


# window mean and peak to peak

def test_mean_is_time_weighted():
    # a ramp sampled densely in its first half must still average to its midpoint
    time = np.concatenate((np.linspace(0, 0.5, 1001), np.linspace(0.51, 1, 6)))
    assert measure.window_mean(time, time, 0, 1) == pytest.approx(0.5, abs=1e-3)


def test_mean_of_offset_sine_over_whole_periods():
    time = np.linspace(0, 1e-3, 20001)
    value = 0.3 + 0.1 * np.sin(2 * np.pi * 1e4 * time)
    assert measure.window_mean(time, value, 2e-4, 7e-4) == pytest.approx(0.3, abs=1e-5)


def test_window_outside_data_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.6, 0.5)


def test_peak_to_peak_of_known_sine():
    time = np.linspace(0, 1e-3, 20001)
    value = 0.9 + 0.004 * np.sin(2 * np.pi * 1e4 * time)
    assert measure.peak_to_peak(time, value, 0, 1e-3) == pytest.approx(0.008, rel=1e-3)


def test_peak_to_peak_sees_a_narrow_spike():
    time = np.linspace(0, 1e-4, 10001)
    value = np.full_like(time, 1.2)
    value[5000] = 1.205
    assert measure.peak_to_peak(time, value, 0, 1e-4) == pytest.approx(0.005)


# rise and settling

def test_rise_time_of_linear_ramp():
    time = np.linspace(0, 100e-6, 10001)
    value = np.clip((time - 10e-6) / 50e-6, 0, 1) * 0.3 + 0.9
    assert measure.rise_time(time, value, 5e-6, 0.9, 1.2) == pytest.approx(40e-6, rel=1e-3)


def test_rise_time_of_falling_step_is_positive():
    time = np.linspace(0, 100e-6, 10001)
    value = 1.2 - np.clip((time - 10e-6) / 50e-6, 0, 1) * 0.3
    assert measure.rise_time(time, value, 5e-6, 1.2, 0.9) == pytest.approx(40e-6, rel=1e-3)


def test_rise_time_of_exponential():
    time = np.linspace(0, 200e-6, 20001)
    tau = 10e-6
    value = np.where(time > 20e-6, 1 - np.exp(-(time - 20e-6) / tau), 0)
    assert measure.rise_time(time, value, 0, 0, 1) == pytest.approx(tau * math.log(9), rel=1e-3)


def test_rise_time_with_swapped_direction_fails():
    time = np.linspace(0, 100e-6, 1001)
    value = np.clip((time - 10e-6) / 50e-6, 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(time, value, 0, 1, 0)


def test_settle_time_of_exponential():
    time = np.linspace(0, 500e-6, 50001)
    tau = 20e-6
    value = 0.3 * (1 - np.exp(-(time - 10e-6) / tau)) * (time > 10e-6)
    expected = tau * math.log(100)
    assert measure.settle_time(time, value, 10e-6, 0.3, 0.003) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_above():
    time = np.linspace(0, 500e-6, 50001)
    tau = 20e-6
    value = 0.3 + 0.3 * np.exp(-time / tau)
    assert measure.settle_time(time, value, 0, 0.3, 0.003) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 300e-6, 30001)
    value = np.full_like(time, 0.3)
    value[(time > 150e-6) & (time < 151e-6)] = 0.31
    assert measure.settle_time(time, value, 0, 0.3, 0.003) == pytest.approx(151e-6, abs=0.02e-6)


def test_unsettled_signal_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time * 1e3, 0, 0.05, 0.001)


# transimpedance

def square_wave(time, current, gain, offset, period, delay=10e-6):
    # the output follows its input a cycle late, as the circuit does
    sign = np.where(((time - delay) % period) < period / 2, 1.0, -1.0)
    return 0.9 + offset + gain * current * sign


def test_transimpedance_error_of_known_gain():
    time = np.linspace(0, 1e-3, 100001)
    out = square_wave(time, 3e-9, 103e6, 0.002, 500e-6)
    vcm = np.full_like(time, 0.9)
    error = measure.transimpedance_error_pct(time, out, vcm, (700e-6, 750e-6), (950e-6, 1000e-6), 3e-9, 100e6)
    assert error == pytest.approx(3.0, abs=1e-6)


def test_inverted_transimpedance_reads_minus_two_hundred():
    time = np.linspace(0, 1e-3, 100001)
    out = square_wave(time, 3e-9, -100e6, 0, 500e-6)
    vcm = np.full_like(time, 0.9)
    error = measure.transimpedance_error_pct(time, out, vcm, (700e-6, 750e-6), (950e-6, 1000e-6), 3e-9, 100e6)
    assert error == pytest.approx(-200.0, abs=1e-6)


# bench commands

def test_gain_bench_end_to_end(tmp_path):
    time = np.linspace(0, 1e-3, 100001)
    write_wrdata(tmp_path / "gain.dat", time, square_wave(time, 3e-9, 98e6, 0, 500e-6), np.full_like(time, 0.9))
    result = run(tmp_path, "gain", "--current", "3e-9", "--nominal", "100e6", "--period", "500e-6", "--first", "500e-6")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["error_pct"] == pytest.approx(-2.0, abs=1e-4)


def test_gain_bench_judges_the_second_period_only(tmp_path):
    time = np.linspace(0, 1e-3, 100001)
    out = square_wave(time, 3e-9, 100e6, 0, 500e-6)
    out[time < 510e-6] = 0.0
    write_wrdata(tmp_path / "gain.dat", time, out, np.full_like(time, 0.9))
    result = run(tmp_path, "gain", "--current", "3e-9", "--nominal", "100e6", "--period", "500e-6", "--first", "500e-6")
    assert figures(result.stdout)["error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_function_bench_keeps_the_sign(tmp_path):
    time = np.linspace(0, 800e-6, 8001)
    out = np.where(time < 310e-6, 0.9 + 0.3, 0.9 - 0.3)
    write_wrdata(tmp_path / "function.dat", time, out, np.full_like(time, 0.9))
    result = run(tmp_path, "function", "--first-current", "3e-9", "--first-window", "250e-6", "300e-6",
                 "--second-current", "0.3e-9", "--second-window", "750e-6", "800e-6")
    values = figures(result.stdout)
    assert values["tz100_mohm"] == pytest.approx(100.0, rel=1e-3)
    assert values["tz1g_mohm"] == pytest.approx(-1000.0, rel=1e-3)


def test_step_bench(tmp_path):
    time = np.linspace(0, 250e-6, 25001)
    out = 0.9 + 0.3 * np.clip((time - 103.3e-6) / 25e-6, 0, 1) + 0.002 * np.sin(2 * np.pi * 1e5 * time)
    vo = 0.9 - 0.3 - 0.1 * ((time % 10e-6) / 10e-6)
    idd = np.full_like(time, 55e-6)
    write_wrdata(tmp_path / "step.dat", time, out, vo, idd)
    values = figures(run(tmp_path, "step", "--step", "103.3e-6", "--period", "10e-6").stdout)
    assert values["rise_us"] == pytest.approx(20.0, rel=0.05)
    assert values["ripple_mv"] == pytest.approx(4.0, rel=0.01)
    assert values["idd_ua"] == pytest.approx(55.0)
    assert values["vo_min_v"] == pytest.approx(0.5, abs=1e-3)
    assert values["vo_max_v"] == pytest.approx(0.6, abs=1e-3)


def test_wake_bench(tmp_path):
    time = np.linspace(0, 300e-6, 30001)
    tau = 15e-6
    out = 0.9 + 0.3 * (1 - np.exp(-(time - 9e-6) / tau)) * (time > 9e-6)
    write_wrdata(tmp_path / "wake.dat", time, out, np.full_like(time, 0.9))
    values = figures(run(tmp_path, "wake", "--release", "9e-6", "--period", "10e-6").stdout)
    assert values["settle_us"] == pytest.approx(1e6 * tau * math.log(100), rel=0.01)


def range_record(tmp_path, end, tau=-10e-6 / math.log(0.89)):
    """OUT after a RANGE edge, leaving 0.89 of its error after each 10 us cycle, as the 1 GOhm loop does."""
    time = np.linspace(0, end, int(round(end / 10e-9)) + 1)
    out = 0.93 + 0.27 * (1 - np.exp(-(time - 104.5e-6) / tau)) * (time > 104.5e-6)
    write_wrdata(tmp_path / "range.dat", time, out, np.full_like(time, 0.9))
    return run(tmp_path, "range", "--change", "104.5e-6", "--period", "10e-6")


def test_range_bench(tmp_path):
    tau = -10e-6 / math.log(0.89)
    values = figures(range_record(tmp_path, 1000e-6).stdout)
    # the final value is the mean of the last five cycles, 870.5 to 895.5 us after the edge
    assert values["final_mv"] == pytest.approx(300 - 270 * math.exp(-(1000e-6 - 104.5e-6 - 25e-6) / tau), abs=1e-3)
    assert values["settle_us"] == pytest.approx(1e6 * tau * math.log(270 / 3.0), rel=0.01)


def test_range_bench_ending_before_out_has_settled_fails(tmp_path):
    # 495 us after the edge OUT is still 0.84 mV short: the 1% band would be centred short of final
    result = range_record(tmp_path, 600e-6)
    assert result.returncode != 0 and "before OUT has settled" in result.stderr


def test_range_bench_shorter_than_its_windows_fails(tmp_path):
    result = range_record(tmp_path, 200e-6, tau=5e-6)
    assert result.returncode != 0 and "shorter than the 15 cycles" in result.stderr


def test_out_that_keeps_ramping_fails(tmp_path):
    time = np.linspace(0, 300e-6, 30001)
    out = 1.2 + 100.0 * time
    write_wrdata(tmp_path / "wake.dat", time, out, np.full_like(time, 0.9))
    result = run(tmp_path, "wake", "--release", "9e-6", "--period", "10e-6")
    assert result.returncode != 0 and "does not settle towards a limit" in result.stderr


@pytest.mark.parametrize("means, remaining", [((0.0, 0.5, 0.75), 0.25), ((1.0, 0.5, 0.25), 0.25),
                                              ((0.0, 0.8, 0.96), 0.04), ((0.0, 0.2, 0.36), 0.64)])
def test_remaining_drift_of_geometric_settling(means, remaining):
    assert measure.remaining_drift(*means, 1e-6) == pytest.approx(remaining)


def test_settled_record_with_noise_on_its_window_means_passes(tmp_path):
    # a settled OUT whose five-cycle means wander by 30 uV either way, on a 1 mV band
    time = np.linspace(0, 300e-6, 30001)
    out = 1.0 + 30e-6 * ((time // 50e-6) % 2)
    write_wrdata(tmp_path / "wake.dat", time, out, np.full_like(time, 0.9))
    values = figures(run(tmp_path, "wake", "--release", "9e-6", "--period", "10e-6").stdout)
    assert values["final_mv"] == pytest.approx(100.0, abs=0.05)
    assert values["settle_us"] == 0.0


def test_remaining_drift_within_the_floor_is_settled():
    assert measure.remaining_drift(0.300, 0.30002, 0.29999, 5e-5) == 0.0


@pytest.mark.parametrize("means", [(0.0, 0.1, 0.3), (0.0, 0.1, -0.05), (0.2, 0.2, 0.3)])
def test_remaining_drift_of_growing_or_swinging_steps_fails(means):
    with pytest.raises(measure.MeasureError, match="does not settle"):
        measure.remaining_drift(*means, 1e-6)


def wake_with_ready(tmp_path, ready_at, vdd=1.8):
    time = np.linspace(0, 300e-6, 30001)
    tau = 15e-6
    out = 0.9 + 0.3 * (1 - np.exp(-(time - 9e-6) / tau)) * (time > 9e-6)
    ready = vdd * np.clip((time - ready_at) / 2e-9, 0, 1)
    write_wrdata(tmp_path / "wake.dat", time, out, np.full_like(time, 0.9), ready)
    return run(tmp_path, "wake", "--release", "9e-6", "--period", "10e-6", "--ready")


@pytest.mark.parametrize("ready_at", [100e-6, 180e-6])
def test_ready_time_and_margin(tmp_path, ready_at):
    values = figures(wake_with_ready(tmp_path, ready_at).stdout)
    settle = 1e6 * 15e-6 * math.log(100)
    assert values["ready_us"] == pytest.approx(1e6 * (ready_at - 9e-6) + 0.001, abs=0.01)
    assert values["ready_margin_us"] == pytest.approx(values["ready_us"] - settle, rel=0.01)


def test_ready_before_settling_gives_a_negative_margin(tmp_path):
    values = figures(wake_with_ready(tmp_path, 40e-6).stdout)
    assert values["ready_margin_us"] < 0


def test_ready_threshold_follows_the_supply(tmp_path):
    values = figures(wake_with_ready(tmp_path, 150e-6, vdd=1.62).stdout)
    assert values["ready_us"] == pytest.approx(141.0, abs=0.01)


def test_ready_that_never_rises_fails(tmp_path):
    result = wake_with_ready(tmp_path, 400e-6)
    assert result.returncode != 0 and "READY never rose" in result.stderr


def test_ready_high_at_release_fails(tmp_path):
    result = wake_with_ready(tmp_path, 5e-6)
    assert result.returncode != 0 and "already high" in result.stderr


def test_ready_that_falls_again_fails(tmp_path):
    time = np.linspace(0, 300e-6, 30001)
    out = 0.9 + 0.3 * (1 - np.exp(-(time - 9e-6) / 15e-6)) * (time > 9e-6)
    ready = 1.8 * ((time > 150e-6) & (time < 200e-6))
    write_wrdata(tmp_path / "wake.dat", time, out, np.full_like(time, 0.9), ready)
    result = run(tmp_path, "wake", "--release", "9e-6", "--period", "10e-6", "--ready")
    assert result.returncode != 0 and "fell again" in result.stderr


def test_ready_column_missing_fails(tmp_path):
    time = np.linspace(0, 300e-6, 30001)
    write_wrdata(tmp_path / "wake.dat", time, np.full_like(time, 1.2), np.full_like(time, 0.9))
    result = run(tmp_path, "wake", "--release", "9e-6", "--period", "10e-6", "--ready")
    assert result.returncode != 0 and "columns" in result.stderr


def test_startup_ignores_a_switching_spike_but_not_a_slow_start(tmp_path):
    time = np.linspace(0, 140e-6, 140001)
    final = 55e-6
    ramp = final * (1 - np.exp(-(time - 10e-6) / 2e-6)) * (time > 10e-6)
    release = final * (1 - np.exp(-(time - 80e-6) / 6e-6)) * (time > 80e-6)
    idd = 4e-9 + np.where(time < 60e-6, ramp, np.where(time < 80e-6, 0.0, release))
    spike = (time > 36e-6) & (time < 36.005e-6)
    write_wrdata(tmp_path / "startup.dat", time, idd + 20e-6 * spike)
    values = figures(run(tmp_path, "startup", "--ramp-end", "10e-6", "--power-down", "60e-6",
                         "--release", "80e-6").stdout)
    assert values["ramp_us"] == pytest.approx(2 * math.log(10), rel=0.15)
    assert values["pd_release_us"] == pytest.approx(6 * math.log(10), rel=0.1)
    assert values["bias_us"] == values["pd_release_us"]


@pytest.mark.parametrize("ramp_tau, release_tau", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_startup_takes_the_later_of_the_two(tmp_path, ramp_tau, release_tau):
    time = np.linspace(0, 140e-6, 14001)
    final = 55e-6
    ramp = final * (1 - np.exp(-(time - 10e-6) / ramp_tau)) * (time > 10e-6)
    release = final * (1 - np.exp(-(time - 80e-6) / release_tau)) * (time > 80e-6)
    idd = 4e-9 + np.where(time < 60e-6, ramp, np.where(time < 80e-6, 0.0, release))
    write_wrdata(tmp_path / "startup.dat", time, idd)
    result = run(tmp_path, "startup", "--ramp-end", "10e-6", "--power-down", "60e-6", "--release", "80e-6")
    values = figures(result.stdout)
    assert values["pd_na"] == pytest.approx(4.0, rel=0.01)
    # the 1 us ammeter average lags a settling by half its width
    assert values["ramp_us"] == pytest.approx(1e6 * ramp_tau * math.log(10) + 0.5, abs=0.05)
    assert values["pd_release_us"] == pytest.approx(1e6 * release_tau * math.log(10) + 0.5, abs=0.05)
    assert values["bias_us"] == pytest.approx(1e6 * max(ramp_tau, release_tau) * math.log(10) + 0.5, abs=0.05)


def test_startup_fails_on_a_bias_that_never_starts(tmp_path):
    time = np.linspace(0, 140e-6, 14001)
    write_wrdata(tmp_path / "startup.dat", time, np.full_like(time, 4e-9))
    result = run(tmp_path, "startup", "--ramp-end", "10e-6", "--power-down", "60e-6", "--release", "80e-6")
    assert result.returncode != 0
    assert "never started" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("starts_after_ramp", [True, False])
def test_startup_fails_when_one_start_is_missing(tmp_path, starts_after_ramp):
    time = np.linspace(0, 140e-6, 14001)
    running = 4e-9 + 55e-6 * (1 - np.exp(-(time - 10e-6) / 2e-6)) * (time > 10e-6)
    asleep = np.full_like(time, 4e-9)
    first, second = (running, asleep) if starts_after_ramp else (asleep, running)
    idd = np.where(time < 60e-6, first, np.where(time < 80e-6, 4e-9, second))
    write_wrdata(tmp_path / "startup.dat", time, idd)
    result = run(tmp_path, "startup", "--ramp-end", "10e-6", "--power-down", "60e-6", "--release", "80e-6")
    assert result.returncode != 0
    assert "never started" in result.stderr


def test_missing_data_fails_the_bench(tmp_path):
    result = run(tmp_path, "wake", "--release", "9e-6", "--period", "10e-6")
    assert result.returncode != 0
    assert "no such data file" in result.stderr
    assert result.stdout == ""


def test_garbled_data_fails_the_bench(tmp_path):
    (tmp_path / "gain.dat").write_text(open(os.path.join(CASES, "garbled.dat")).read())
    result = run(tmp_path, "gain", "--current", "3e-9", "--nominal", "100e6", "--period", "500e-6", "--first", "0")
    assert result.returncode != 0
    assert "not a number" in result.stderr


# clock loss

STOP = 187e-6
RESTART = 1192e-6
GAP = 1397e-6
END = 1660e-6


def edge(time, at, vdd=1.8):
    # one sample step wide and centred on `at`, so that it crosses half at `at` on the 0.1 us grid
    return vdd * np.clip((time - at) / 0.1e-6 + 0.5, 0, 1)


def clock_loss_case(trip=20e-6, clear=5e-9, ready_back=170e-6, tau=15e-6, vdd=1.8, reset_lag=0.5e-6,
                    gap_fall=20.2e-6, gap_back=170e-6):
    time = np.concatenate((np.arange(0, END, 0.1e-6), [END]))
    tripped = STOP + trip
    released = RESTART + 20e-6
    reset = tripped + clear + reset_lag
    disturbed = GAP + 25e-6
    woken = 0.9 + 0.3 * (1 - np.exp(-np.clip(time - 22e-6, 0, None) / tau))
    emptied = 0.9 + (woken - 0.9) * np.exp(-np.clip(time - reset, 0, None) / 20e-6)
    recovered = 0.9 + 0.3 * (1 - np.exp(-np.clip(time - released, 0, None) / tau))
    out = np.where(time < released, emptied, recovered)
    # one period missing: OUT 150 mV low from 25 us after the gap, settling with 10 us
    out = out - np.where(time >= disturbed, 0.15 * np.exp(-np.clip(time - disturbed, 0, None) / 10e-6), 0.0)
    lost = edge(time, tripped, vdd) - edge(time, RESTART + 10e-9, vdd)
    hold = vdd - edge(time, 22e-6, vdd) + edge(time, tripped, vdd) - edge(time, released, vdd)
    ready = edge(time, 172e-6, vdd) - edge(time, tripped + clear, vdd) + edge(time, RESTART + ready_back, vdd) \
        - edge(time, GAP + gap_fall, vdd) + edge(time, GAP + gap_back, vdd)
    return time, {"out": out, "vcm": np.full_like(time, 0.9), "ready": ready, "lost": lost, "hold": hold}


def run_clock_loss(tmp_path, time, wave, names=("out", "vcm", "ready", "lost", "hold"), gap=GAP):
    write_wrdata(tmp_path / "clock_loss.dat", time, *(wave[name] for name in names))
    return run(tmp_path, "clock_loss", "--stop", str(STOP), "--restart", str(RESTART), "--period", "10e-6",
               "--gap", str(gap))


@pytest.mark.parametrize("trip", [12e-6, 24e-6])
def test_clock_loss_figures(tmp_path, trip):
    result = run_clock_loss(tmp_path, *clock_loss_case(trip=trip))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    recovery = 20 + 15 * math.log(100)
    assert values["final_mv"] == pytest.approx(300, rel=1e-3)
    assert values["lost_us"] == pytest.approx(1e6 * trip, abs=0.01)
    assert values["ready_during_stop_v"] == pytest.approx(0, abs=1e-6)
    assert values["hold_release_us"] == pytest.approx(20, abs=0.01)
    assert values["recovery_us"] == pytest.approx(recovery, rel=1e-3)
    assert values["ready_us"] == pytest.approx(170, abs=0.01)
    assert values["ready_margin_us"] == pytest.approx(170 - recovery, rel=1e-3)
    # OUT leaves its 3 mV band -20 us x ln(0.99) after its reset, which starts 0.5 us after READY's fall
    assert values["ready_lead_us"] == pytest.approx(0.5 - 20 * math.log(0.99), abs=0.01)
    assert values["gap_error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("lag, lead", [(-0.3e-6, -0.3 - 20 * math.log(0.99)), (2e-6, 2 - 20 * math.log(0.99))])
def test_clock_loss_lead_keeps_its_sign(tmp_path, lag, lead):
    values = figures(run_clock_loss(tmp_path, *clock_loss_case(reset_lag=lag)).stdout)
    assert values["ready_lead_us"] == pytest.approx(lead, abs=0.01)


def test_clock_loss_ready_late_at_the_gap_is_seen(tmp_path):
    # READY falls 5 us after OUT has stepped 150 mV away: half the 300 mV signal
    values = figures(run_clock_loss(tmp_path, *clock_loss_case(gap_fall=30e-6)).stdout)
    assert values["gap_error_pct"] == pytest.approx(50, rel=0.01)


def test_clock_loss_ready_back_early_after_the_gap_is_seen(tmp_path):
    # back 30 us after the disturbance: 150 mV x exp(-3) is left
    values = figures(run_clock_loss(tmp_path, *clock_loss_case(gap_back=55e-6)).stdout)
    assert values["gap_error_pct"] == pytest.approx(50 * math.exp(-3), rel=0.02)


def test_clock_loss_ready_low_before_the_gap_fails(tmp_path):
    result = run_clock_loss(tmp_path, *clock_loss_case(gap_fall=-10e-6))
    assert result.returncode != 0 and "fell again" in result.stderr


def test_clock_loss_gap_before_restart_fails(tmp_path):
    result = run_clock_loss(tmp_path, *clock_loss_case(), gap=1000e-6)
    assert result.returncode != 0 and "not after the restart" in result.stderr


def test_clock_loss_ready_before_recovery_gives_a_negative_margin(tmp_path):
    values = figures(run_clock_loss(tmp_path, *clock_loss_case(ready_back=40e-6)).stdout)
    assert values["ready_margin_us"] == pytest.approx(40 - 20 - 15 * math.log(100), rel=1e-3)


def test_clock_loss_ready_that_stays_high_is_seen(tmp_path):
    time, wave = clock_loss_case()
    wave["ready"] = edge(time, 172e-6) - edge(time, RESTART - 1e-6) + edge(time, RESTART + 170e-6)
    values = figures(run_clock_loss(tmp_path, time, wave).stdout)
    assert values["ready_during_stop_v"] == pytest.approx(1.8, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_clock_loss_takes_the_highest_ready_during_the_stop(tmp_path, first, second):
    time, wave = clock_loss_case()
    wave["ready"] = wave["ready"] + np.where((time > 400e-6) & (time < 401e-6), first, 0) \
        + np.where((time > 900e-6) & (time < 901e-6), second, 0)
    values = figures(run_clock_loss(tmp_path, time, wave).stdout)
    assert values["ready_during_stop_v"] == pytest.approx(0.6, rel=1e-6)


def test_clock_loss_slow_clear_of_ready_is_seen(tmp_path):
    values = figures(run_clock_loss(tmp_path, *clock_loss_case(clear=5e-6)).stdout)
    assert values["ready_during_stop_v"] == pytest.approx(1.8, rel=1e-6)


def test_clock_loss_lost_that_never_rises_fails(tmp_path):
    time, wave = clock_loss_case()
    wave["lost"] = np.zeros_like(time)
    result = run_clock_loss(tmp_path, time, wave)
    assert result.returncode != 0 and "LOST never rose" in result.stderr


def test_clock_loss_inverted_lost_fails(tmp_path):
    time, wave = clock_loss_case()
    wave["lost"] = 1.8 - wave["lost"]
    result = run_clock_loss(tmp_path, time, wave)
    assert result.returncode != 0 and "already high" in result.stderr


def test_clock_loss_ready_low_at_the_stop_fails(tmp_path):
    time, wave = clock_loss_case()
    wave["ready"] = edge(time, RESTART + 170e-6)
    result = run_clock_loss(tmp_path, time, wave)
    assert result.returncode != 0 and "not high at the stop" in result.stderr


def test_clock_loss_hold_that_never_rises_fails(tmp_path):
    time, wave = clock_loss_case()
    wave["hold"] = 1.8 - edge(time, 22e-6)
    result = run_clock_loss(tmp_path, time, wave)
    assert result.returncode != 0 and "HOLD is not high" in result.stderr


def test_clock_loss_ready_that_never_returns_fails(tmp_path):
    result = run_clock_loss(tmp_path, *clock_loss_case(ready_back=300e-6))
    assert result.returncode != 0 and "no rising crossing" in result.stderr


def test_clock_loss_missing_column_fails(tmp_path):
    result = run_clock_loss(tmp_path, *clock_loss_case(), names=("out", "vcm", "ready", "lost"))
    assert result.returncode != 0 and "columns" in result.stderr
    assert result.stdout == ""


def test_clock_loss_garbled_data_fails(tmp_path):
    (tmp_path / "clock_loss.dat").write_text(open(os.path.join(CASES, "garbled_clock_loss.dat")).read())
    result = run(tmp_path, "clock_loss", "--stop", str(STOP), "--restart", str(RESTART), "--period", "10e-6",
                 "--gap", str(GAP))
    assert result.returncode != 0 and "not a number" in result.stderr


def test_clock_loss_restart_before_stop_fails(tmp_path):
    time, wave = clock_loss_case()
    write_wrdata(tmp_path / "clock_loss.dat", time, *wave.values())
    result = run(tmp_path, "clock_loss", "--stop", str(RESTART), "--restart", str(STOP), "--period", "10e-6",
                 "--gap", str(GAP))
    assert result.returncode != 0 and "not after the stop" in result.stderr


# offset: each level is the limit of its window's settling cycles

OFFSET_ARGS = ["offset", "--period", "10e-6", "--zero", "52e-6", "102e-6", "--step", "102e-6",
               "--signal", "122e-6", "172e-6", "--current", "3e-9"]


def offset_record(path, offset=1.5e-3, signal=0.3015, ratio=0.46, kick=-35e-3, vcm=0.9):
    """OUT settling by `ratio` a cycle from a kick after wake and from a step at 102 us, with a
    zero-mean ripple in every cycle and a reference that is not exactly 0.9 V. Each cycle's level
    changes at its clock edge, written as two points at the same time."""
    times, outs = [0.0], [vcm]
    for cycle in range(17):
        start = 2e-6 + cycle * 10e-6
        if start < 102e-6:
            level = offset + kick * ratio ** max(cycle - 1, 0)
        else:
            level = signal + (offset - signal) * ratio ** (cycle - 10)
        phase = np.linspace(0, 1, 201)
        times.extend(start + 10e-6 * phase)
        outs.extend(vcm + level + 0.4e-3 * np.sin(2 * np.pi * phase))
    time = np.array(times)
    write_wrdata(path / "offset.dat", time, np.array(outs), np.full_like(time, vcm))


def test_offset_known_levels(tmp_path):
    offset_record(tmp_path)
    result = run(tmp_path, *OFFSET_ARGS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ratio"] == pytest.approx(0.46, rel=1e-3)
    assert values["offset_mv"] == pytest.approx(1.5, abs=2e-3)
    tz = (0.3015 - 1.5e-3) / 3e-9
    assert values["tz_mohm"] == pytest.approx(tz / 1e6, rel=1e-4)
    assert values["input_pa"] == pytest.approx(1e12 * 1.5e-3 / tz, rel=2e-3)


@pytest.mark.parametrize("offset", [4e-3, -2e-3])
def test_offset_sign_and_size_follow_the_record(tmp_path, offset):
    offset_record(tmp_path, offset=offset, signal=0.3 + offset)
    values = figures(run(tmp_path, *OFFSET_ARGS).stdout)
    assert values["input_pa"] == pytest.approx(1e12 * offset / 100e6, rel=2e-3)


def test_offset_does_not_wait_for_the_zero_window_to_settle(tmp_path):
    # a plain mean of the zero window would read this kick's tail as offset
    offset_record(tmp_path, offset=0.0, kick=-200e-3)
    values = figures(run(tmp_path, *OFFSET_ARGS).stdout)
    assert abs(values["input_pa"]) < 0.05


def test_offset_current_scales_the_transimpedance(tmp_path):
    offset_record(tmp_path)
    doubled = [value if value != "3e-9" else "6e-9" for value in OFFSET_ARGS]
    single = figures(run(tmp_path, *OFFSET_ARGS).stdout)
    double = figures(run(tmp_path, *doubled).stdout)
    assert double["tz_mohm"] == pytest.approx(single["tz_mohm"] / 2, rel=2e-5)
    assert double["input_pa"] == pytest.approx(2 * single["input_pa"], rel=2e-5)


def test_offset_negative_step_fails(tmp_path):
    offset_record(tmp_path, signal=-0.3)
    result = run(tmp_path, *OFFSET_ARGS)
    assert result.returncode == 1 and "not positive" in result.stderr


def test_offset_signal_that_does_not_settle_fails(tmp_path):
    offset_record(tmp_path, ratio=1.2, kick=0.0)
    result = run(tmp_path, *OFFSET_ARGS)
    assert result.returncode == 1


def test_offset_window_that_is_not_first_order_fails(tmp_path):
    offset_record(tmp_path)
    time, wave = measure.read_wrdata(str(tmp_path / "offset.dat"), ["out", "vcm"])
    out = wave["out"] + np.where((time > 72e-6) & (time < 82e-6), 5e-3, 0.0)
    write_wrdata(tmp_path / "offset.dat", time, out, wave["vcm"])
    result = run(tmp_path, *OFFSET_ARGS)
    assert result.returncode == 1 and "first-order" in result.stderr


def test_offset_windows_out_of_order_fail(tmp_path):
    offset_record(tmp_path)
    swapped = ["offset", "--period", "10e-6", "--zero", "122e-6", "172e-6", "--step", "102e-6",
               "--signal", "52e-6", "102e-6", "--current", "3e-9"]
    assert run(tmp_path, *swapped).returncode == 1


def test_offset_part_cycle_window_fails(tmp_path):
    offset_record(tmp_path)
    odd = [value if value != "52e-6" else "55e-6" for value in OFFSET_ARGS]
    result = run(tmp_path, *odd)
    assert result.returncode == 1 and "whole number" in result.stderr


def test_offset_missing_and_garbled_data_fail(tmp_path):
    assert run(tmp_path, *OFFSET_ARGS).returncode == 1
    (tmp_path / "offset.dat").write_text("0 0.9 0 0.9\n1e-6 x 1e-6 0.9\n2e-6 0.9 2e-6 0.9\n")
    assert run(tmp_path, *OFFSET_ARGS).returncode == 1


@pytest.mark.parametrize("ratio", [0.3, 0.6])
def test_settling_ratio_known_answer(ratio):
    values = 2.0 - 0.5 * ratio ** np.arange(6)
    assert measure.settling_ratio(values) == pytest.approx(ratio, rel=1e-9)
    limit, residual = measure.settled_limit(values, ratio)
    assert limit == pytest.approx(2.0, abs=1e-12) and residual < 1e-12


# overload and power-up

def overload_case(ready_at=360e-6, ovr_fall=200e-6):
    time = np.concatenate((np.arange(0, 460e-6, 0.1e-6), [460e-6]))
    out = np.where(time < 200e-6, 1.5, 1.0 + 0.5 * np.exp(-np.clip(time - 200e-6, 0, None) / 15e-6))
    ovr = edge(time, 30e-6) - edge(time, ovr_fall)
    ready = edge(time, ready_at)
    return time, {"out": out, "vcm": np.full_like(time, 0.9), "ready": ready, "ovr": ovr}


def run_overload(tmp_path, time, wave, names=("out", "vcm", "ready", "ovr")):
    write_wrdata(tmp_path / "overload.dat", time, *(wave[name] for name in names))
    return run(tmp_path, "overload", "--release", "9e-6", "--end", "189e-6", "--period", "10e-6")


def test_overload_figures(tmp_path):
    result = run_overload(tmp_path, *overload_case())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["final_mv"] == pytest.approx(100, rel=1e-3)
    assert values["ovr_fall_us"] == pytest.approx(11, abs=0.01)
    assert values["ready_us"] == pytest.approx(171, abs=0.01)
    assert values["error_pct"] == pytest.approx(100 * 0.5 * math.exp(-160 / 15) / 0.1, rel=0.02)


def test_overload_early_ready_is_seen(tmp_path):
    # READY 50 us after the recovery starts: 0.5 V x exp(-50/15) from final, on a 100 mV signal
    values = figures(run_overload(tmp_path, *overload_case(ready_at=250e-6)).stdout)
    assert values["error_pct"] == pytest.approx(100 * 0.5 * math.exp(-50 / 15) / 0.1, rel=0.02)


def test_overload_without_ovr_fails(tmp_path):
    time, wave = overload_case()
    wave["ovr"] = np.zeros_like(time)
    result = run_overload(tmp_path, time, wave)
    assert result.returncode != 0 and "OVR never rose" in result.stderr


def test_overload_ovr_low_at_the_end_fails(tmp_path):
    result = run_overload(tmp_path, *overload_case(ovr_fall=100e-6))
    assert result.returncode != 0 and "not high at the overload's end" in result.stderr


def test_overload_ready_that_never_rises_fails(tmp_path):
    result = run_overload(tmp_path, *overload_case(ready_at=500e-6))
    assert result.returncode != 0 and "READY never rose" in result.stderr


def test_overload_missing_column_fails(tmp_path):
    result = run_overload(tmp_path, *overload_case(), names=("out", "vcm", "ready"))
    assert result.returncode != 0 and "columns" in result.stderr


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_error_while_ready_takes_the_largest(first, second):
    time = np.linspace(0, 100e-6, 1001)
    out = 1.0 + np.where(np.abs(time - 40e-6) < 1e-7, first, 0.0) + np.where(np.abs(time - 70e-6) < 1e-7, -second, 0.0)
    ready = np.where(time > 30e-6, 1.8, 0.0)
    assert measure.error_while_ready(time, out, ready, 0.0, 1.0) == pytest.approx(0.05)


def test_error_while_ready_ignores_error_with_ready_low():
    time = np.linspace(0, 100e-6, 1001)
    out = np.where(time < 50e-6, 1.5, 1.0)
    ready = np.where(time > 50e-6, 1.8, 0.0)
    assert measure.error_while_ready(time, out, ready, 0.0, 1.0) == pytest.approx(0.0)


def powerup_case(ready_at=200e-6, tau=15e-6, signal=0.3):
    time = np.concatenate((np.arange(0, 320e-6, 0.1e-6), [320e-6]))
    out = 0.9 + signal * (1 - np.exp(-np.clip(time - 30e-6, 0, None) / tau))
    vcm = np.minimum(time / 20e-6, 1.0) * 0.9
    ready = edge(time, ready_at)
    return time, {"out": out, "vcm": vcm, "ready": ready, "vcm_source": vcm.copy()}


def run_powerup(tmp_path, time, wave, names=("out", "vcm", "ready", "vcm_source")):
    write_wrdata(tmp_path / "powerup.dat", time, *(wave[name] for name in names))
    return run(tmp_path, "powerup", "--ramp-end", "20e-6", "--period", "10e-6")


def test_powerup_figures(tmp_path):
    result = run_powerup(tmp_path, *powerup_case())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    settle = 10 + 15 * math.log(100)
    assert values["final_mv"] == pytest.approx(300, rel=1e-3)
    assert values["settle_us"] == pytest.approx(settle, rel=1e-3)
    assert values["ready_us"] == pytest.approx(180, abs=0.01)
    assert values["ready_margin_us"] == pytest.approx(180 - settle, rel=1e-3)


def test_powerup_error_while_ready_is_tiny_once_settled(tmp_path):
    values = figures(run_powerup(tmp_path, *powerup_case()).stdout)
    assert values["error_pct"] == pytest.approx(100 * math.exp(-170 / 15), rel=1e-2)


@pytest.mark.parametrize("signal", [0.3, -0.3])
def test_powerup_early_ready_gives_the_error_at_its_rise(tmp_path, signal):
    values = figures(run_powerup(tmp_path, *powerup_case(ready_at=50e-6, signal=signal)).stdout)
    assert values["error_pct"] == pytest.approx(100 * math.exp(-20 / 15), rel=1e-2)


def test_powerup_error_reads_the_reference_source_not_the_pin(tmp_path):
    time, wave = powerup_case()
    wave["vcm"] = wave["vcm"] + np.where(np.abs(time - 250e-6) < 0.05e-6, 0.05, 0.0)
    values = figures(run_powerup(tmp_path, time, wave).stdout)
    assert values["error_pct"] < 0.01


def test_powerup_ready_in_a_slow_ramp_against_the_moving_reference(tmp_path):
    # READY rises while the reference still ramps; OUT follows it 0.3 V above, 3 mV low until 150 us
    time = np.concatenate((np.arange(0, 320e-6, 0.1e-6), [320e-6]))
    vcm = np.minimum(time / 200e-6, 1.0) * 0.9
    out = vcm + 0.3 - np.where(time < 150e-6, 0.003, 0.0)
    wave = {"out": out, "vcm": vcm, "ready": edge(time, 120e-6), "vcm_source": vcm.copy()}
    values = figures(run_powerup(tmp_path, time, wave).stdout)
    assert values["error_pct"] == pytest.approx(1.0, rel=1e-2)


def test_powerup_without_the_reference_source_fails(tmp_path):
    result = run_powerup(tmp_path, *powerup_case(), names=("out", "vcm", "ready"))
    assert result.returncode != 0 and "columns" in result.stderr


def test_powerup_early_ready_gives_a_negative_margin(tmp_path):
    values = figures(run_powerup(tmp_path, *powerup_case(ready_at=50e-6)).stdout)
    assert values["ready_margin_us"] == pytest.approx(30 - 10 - 15 * math.log(100), rel=1e-3)


def test_powerup_ready_during_the_ramp_fails(tmp_path):
    time, wave = powerup_case()
    wave["ready"] = wave["ready"] + edge(time, 5e-6) - edge(time, 12e-6)
    result = run_powerup(tmp_path, time, wave)
    assert result.returncode != 0 and "fell again" in result.stderr


def test_powerup_ready_high_from_the_start_fails(tmp_path):
    time, wave = powerup_case()
    wave["ready"] = np.full_like(time, 1.8)
    result = run_powerup(tmp_path, time, wave)
    assert result.returncode != 0 and "already high" in result.stderr


def test_powerup_missing_data_fails(tmp_path):
    result = run(tmp_path, "powerup", "--ramp-end", "20e-6", "--period", "10e-6")
    assert result.returncode != 0 and "no such data file" in result.stderr
