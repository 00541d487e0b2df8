#!/usr/bin/env python3
"""Figures of the transient benches, read from the data that each deck writes with wrdata.

Each function takes sampled waveforms as written by ngspice, at full time resolution,
and raises MeasureError rather than return a number it could not measure.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding one (time, value) column pair for each name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file (did the simulation run?)")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if len(values) != 2 * len(names):
                raise MeasureError(
                    f"{path}:{number}: {len(values)} columns, expected {2 * len(names)} for {', '.join(names)}")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def _window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than two samples")


def _clip(time, value, start, stop):
    """Samples of value inside [start, stop] with the end points interpolated."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return times, values


def window_mean(time, value, start, stop):
    """Time-weighted mean over [start, stop], so that uneven time steps do not bias it."""
    times, values = _clip(time, value, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def peak_to_peak(time, value, start, stop):
    _, values = _clip(time, value, start, stop)
    return float(values.max() - values.min())


def extremes(time, value, start, stop):
    _, values = _clip(time, value, start, stop)
    return float(values.min()), float(values.max())


def crossing(time, value, level, after, rising):
    """First time after `after` at which value crosses level in the given direction, interpolated."""
    sign = 1.0 if rising else -1.0
    shifted = sign * (value - level)
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if shifted[index - 1] < 0 <= shifted[index]:
            fraction = -shifted[index - 1] / (shifted[index] - shifted[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def rise_time(time, value, after, initial, final):
    """10 to 90% transition time of a step from initial to final, either sign."""
    if initial == final:
        raise MeasureError("a step with no height has no rise time")
    rising = final > initial
    low = initial + 0.1 * (final - initial)
    high = initial + 0.9 * (final - initial)
    start = crossing(time, value, low, after, rising)
    stop = crossing(time, value, high, start, rising)
    return stop - start


def settle_time(time, value, after, final, band):
    """Time from `after` until value stays within final +- band to the end of the data."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    outside = (np.abs(value - final) > band) & (time >= after)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(time) - 1:
        raise MeasureError(f"still outside {final:g} +- {band:g} at the end of the data")
    level = final + band if value[last] > final else final - band
    edge = time[last] + (level - value[last]) / (value[last + 1] - value[last]) * (time[last + 1] - time[last])
    return float(edge - after)


def transimpedance_error_pct(time, out, vcm, high_window, low_window, current, nominal):
    """Error of (V(OUT) - V(VCM)) per ampere against the nameplate, from a +-current square wave."""
    if current <= 0 or nominal <= 0:
        raise MeasureError("current and nominal transimpedance must be positive")
    difference = out - vcm
    swing = window_mean(time, difference, *high_window) - window_mean(time, difference, *low_window)
    return 100.0 * (swing / (2.0 * current) / nominal - 1.0)


# bench figures

def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def bench_gain(folder, args):
    time, wave = read_wrdata(os.path.join(folder, "gain.dat"), ["out", "vcm"])
    half = args.period / 2
    first = args.first
    high = (first + half - args.window * half, first + half)
    low = (first + args.period - args.window * half, first + args.period)
    error = transimpedance_error_pct(time, wave["out"], wave["vcm"], high, low, args.current, args.nominal)
    _print("error_pct", error)
    _print("tz_mohm", args.nominal * (1 + error / 100) / 1e6)


def bench_function(folder, args):
    time, wave = read_wrdata(os.path.join(folder, "function.dat"), ["out", "vcm"])
    difference = wave["out"] - wave["vcm"]
    low_range = window_mean(time, difference, args.first_window[0], args.first_window[1])
    high_range = window_mean(time, difference, args.second_window[0], args.second_window[1])
    _print("tz100_mohm", low_range / args.first_current / 1e6)
    _print("tz1g_mohm", high_range / args.second_current / 1e6)


def bench_step(folder, args):
    time, wave = read_wrdata(os.path.join(folder, "step.dat"), ["out", "vo", "idd"])
    end = time[-1]
    cycles = args.cycles * args.period
    initial = window_mean(time, wave["out"], args.step - cycles, args.step)
    final = window_mean(time, wave["out"], end - cycles, end)
    _print("rise_us", 1e6 * rise_time(time, wave["out"], args.step, initial, final))
    _print("ripple_mv", 1e3 * peak_to_peak(time, wave["out"], end - cycles, end))
    _print("idd_ua", 1e6 * window_mean(time, wave["idd"], end - cycles, end))
    low, high = extremes(time, wave["vo"], end - cycles, end)
    _print("vo_min_v", low)
    _print("vo_max_v", high)


def ready_time(time, ready, after):
    """First rise of READY after `after`; READY must start low and stay high once it rises."""
    rise = flag_rise(time, ready, after, "READY")
    if np.any(ready[time > rise] < 0.5 * float(np.max(ready))):
        raise MeasureError(f"READY fell again after rising at {rise:g} s")
    return rise


def remaining_drift(first, second, third, floor):
    """How far OUT still has to go after three successive window means, read as geometric settling.

    The windows' steps shrink by q = (third - second) / (second - first), so the limit lies
    (third - second) q / (1 - q) beyond the last window. A last step within `floor` counts as
    settled, since the steps of a settled record are the simulator's noise and give no ratio.
    """
    last = third - second
    if abs(last) <= floor:
        return 0.0
    ratio = last / (second - first) if second != first else math.inf
    # a ratio near 1 is a ramp, whose limit lies beyond any record
    if not 0 < ratio < 0.99:
        raise MeasureError(f"OUT still moves by {last:.3g} V between its last windows and does not "
                           f"settle towards a limit within the record (step ratio {ratio:.3g})")
    return abs(last) * ratio / (1 - ratio)


def settled_level(time, wave, cycles, period, after):
    """OUT's mean over the last whole cycles, the signal against VCM there, and the 1% band.

    The final value is read only once OUT has settled: the last three windows of `cycles` cycles
    must leave OUT within a tenth of the band of its limit, or the record is too short.
    """
    end = time[-1]
    window = cycles * period
    if end - 3 * window < after:
        raise MeasureError(f"the record ends {end - after:g} s after the event, shorter than the "
                           f"{3 * cycles} cycles that the final value is judged on")
    means = cycle_means(time, wave["out"], end - 3 * window, end, window)
    final = means[-1]
    signal = final - window_mean(time, wave["vcm"], end - window, end)
    # the band is 1% of the signal, applied to OUT itself: the reset kicks on the reference
    # pin's source resistance are the bench's, and OUT holds through them
    band = 0.01 * abs(signal)
    # window means of a settled record still wander by some 10 to 30 uV, the simulator's noise
    remaining = remaining_drift(*means, 0.05 * band)
    if remaining > 0.1 * band:
        raise MeasureError(f"OUT is still about {1e3 * remaining:.3g} mV from its limit at the end of the "
                           f"record, more than a tenth of the {1e3 * band:.3g} mV band; the record "
                           f"ends before OUT has settled")
    return final, signal, band


def bench_settle(folder, args):
    names = ["out", "vcm", "ready"] if args.ready else ["out", "vcm"]
    time, wave = read_wrdata(os.path.join(folder, f"{args.bench}.dat"), names)
    final, signal, band = settled_level(time, wave, args.cycles, args.period, args.event)
    _print("final_mv", 1e3 * signal)
    settle = settle_time(time, wave["out"], args.event, final, band)
    _print("settle_us", 1e6 * settle)
    if args.ready:
        ready = ready_time(time, wave["ready"], args.event) - args.event
        _print("ready_us", 1e6 * ready)
        _print("ready_margin_us", 1e6 * (ready - settle))


def band_exit(time, value, after, final, band):
    """First time after `after` at which value leaves final +- band, interpolated."""
    outside = (np.abs(value - final) > band) & (time > after)
    if not np.any(outside):
        raise MeasureError(f"never leaves {final:g} +- {band:g} after {after:g} s")
    index = int(np.nonzero(outside)[0][0])
    if np.abs(value[index - 1] - final) > band:
        raise MeasureError(f"already outside {final:g} +- {band:g} at {after:g} s")
    level = final + band if value[index] > final else final - band
    return float(time[index - 1] + (level - value[index - 1]) / (value[index] - value[index - 1])
                 * (time[index] - time[index - 1]))


def error_while_ready(time, out, ready, after, final):
    """Largest |OUT - final| at the samples after `after` where READY is above half its high level."""
    high = float(np.max(ready))
    if not high > 0.5:
        raise MeasureError(f"READY never rose (highest {high:.3g} V)")
    valid = (time > after) & (ready > 0.5 * high)
    if not np.any(valid):
        raise MeasureError(f"READY is never high after {after:g} s")
    return float(np.max(np.abs(out[valid] - final)))


def bench_overload(folder, args):
    if not args.end > args.release:
        raise MeasureError(f"the overload's end at {args.end:g} s is not after the release at {args.release:g} s")
    time, wave = read_wrdata(os.path.join(folder, "overload.dat"), ["out", "vcm", "ready", "ovr"])
    final, signal, band = settled_level(time, wave, args.cycles, args.period, args.end)
    _print("final_mv", 1e3 * signal)
    ovr = wave["ovr"]
    flag_rise(time, ovr, args.release, "OVR")
    ovr_level = 0.5 * float(np.max(ovr))
    if not np.interp(args.end, time, ovr) > ovr_level:
        raise MeasureError(f"OVR is not high at the overload's end at {args.end:g} s")
    _print("ovr_fall_us", 1e6 * (crossing(time, ovr, ovr_level, args.end, rising=False) - args.end))
    _print("ready_us", 1e6 * (ready_time(time, wave["ready"], args.release) - args.end))
    _print("error_pct", 100.0 * error_while_ready(time, wave["out"], wave["ready"], args.release, final) / abs(signal))


def bench_powerup(folder, args):
    """Settling from the ramp's end, READY's first rise from the start of the data against it, and
    the largest error of OUT against the host's reference source while READY is high."""
    time, wave = read_wrdata(os.path.join(folder, "powerup.dat"), ["out", "vcm", "ready", "vcm_source"])
    final, signal, band = settled_level(time, wave, args.cycles, args.period, args.ramp_end)
    _print("final_mv", 1e3 * signal)
    settle = settle_time(time, wave["out"], args.ramp_end, final, band)
    _print("settle_us", 1e6 * settle)
    rise = ready_time(time, wave["ready"], time[0]) - args.ramp_end
    _print("ready_us", 1e6 * rise)
    _print("ready_margin_us", 1e6 * (rise - settle))

    # in a slow ramp READY can rise before the ramp ends, while the reference still moves, so the
    # signal is read against the reference's source, which carries none of the pin's kicks
    start = time[-1] - args.cycles * args.period
    source_signal = final - window_mean(time, wave["vcm_source"], start, time[-1])
    error = error_while_ready(time, wave["out"] - wave["vcm_source"], wave["ready"], time[0], source_signal)
    _print("error_pct", 100.0 * error / abs(source_signal))


def flag_rise(time, flag, after, name):
    """First rise of a logic flag through half its high level after `after`; the flag must be low then."""
    high = float(np.max(flag))
    if not high > 0.5:
        raise MeasureError(f"{name} never rose (highest {high:.3g} V)")
    level = 0.5 * high
    if np.interp(after, time, flag) > level:
        raise MeasureError(f"{name} is already high at {after:g} s")
    return crossing(time, flag, level, after, rising=True)


def bench_clock_loss(folder, args):
    if not args.restart > args.stop:
        raise MeasureError(f"restart at {args.restart:g} s is not after the stop at {args.stop:g} s")
    if not args.gap > args.restart:
        raise MeasureError(f"the missing period at {args.gap:g} s is not after the restart at {args.restart:g} s")
    time, wave = read_wrdata(os.path.join(folder, "clock_loss.dat"), ["out", "vcm", "ready", "lost", "hold"])
    final, signal, band = settled_level(time, wave, args.cycles, args.period, args.gap)
    _print("final_mv", 1e3 * signal)

    lost = flag_rise(time, wave["lost"], args.stop, "LOST")
    if lost > args.restart:
        raise MeasureError(f"LOST rose at {lost:g} s, after the restart at {args.restart:g} s")
    _print("lost_us", 1e6 * (lost - args.stop))

    # READY must be high when the clock stops, or the stop shows nothing; ctrl is given
    # args.clear to drop it after LOST rises
    ready = wave["ready"]
    ready_level = 0.5 * float(np.max(ready))
    if not np.interp(args.stop, time, ready) > ready_level:
        raise MeasureError(f"READY is not high at the stop at {args.stop:g} s")
    _, highest = extremes(time, ready, lost + args.clear, args.restart)
    _print("ready_during_stop_v", highest)

    hold = wave["hold"]
    if not np.interp(args.restart, time, hold) > 0.5 * float(np.max(hold)):
        raise MeasureError(f"HOLD is not high at the restart at {args.restart:g} s")
    release = crossing(time, hold, 0.5 * float(np.max(hold)), args.restart, rising=False)
    _print("hold_release_us", 1e6 * (release - args.restart))

    # READY must fall before the reset moves OUT out of its band
    fall = crossing(time, ready, ready_level, args.stop, rising=False)
    leaves = band_exit(time, wave["out"], args.stop, final, band)
    _print("ready_lead_us", 1e6 * (leaves - fall))

    # the restart, judged on the data before the missing period
    before = time <= args.gap
    recovery = settle_time(time[before], wave["out"][before], args.restart, final, band)
    _print("recovery_us", 1e6 * recovery)
    rise = ready_time(time[before], ready[before], args.restart) - args.restart
    _print("ready_us", 1e6 * rise)
    _print("ready_margin_us", 1e6 * (rise - recovery))

    # one period missing: OUT while READY is high from the gap on
    if not np.interp(args.gap, time, ready) > ready_level:
        raise MeasureError(f"READY is not high at the missing period at {args.gap:g} s")
    _print("gap_error_pct", 100.0 * error_while_ready(time, wave["out"], ready, args.gap, final) / abs(signal))


def running_mean(time, value, width, step=10e-9):
    """Mean of value over the `width` before each point of a uniform grid: an ammeter of that bandwidth."""
    if not width > step:
        raise MeasureError(f"averaging width {width:g} s is not longer than the {step:g} s grid")
    grid = np.arange(time[0], time[-1], step)
    sampled = np.interp(grid, time, value)
    count = int(round(width / step))
    total = np.concatenate(([0.0], np.cumsum(sampled)))
    mean = np.empty_like(sampled)
    mean[:count] = total[1:count + 1] / np.arange(1, count + 1)
    mean[count:] = (total[count + 1:] - total[1:-count]) / count
    return grid, mean


def bench_startup(folder, args):
    time, wave = read_wrdata(os.path.join(folder, "startup.dat"), ["idd"])
    # the supply current is read through a 1 us average, so that the nanosecond spikes of logic
    # switching (clkgen's clock-loss timer trips in this bench, whose clock is stopped) are not
    # taken for the bias settling
    time, current = running_mean(time, wave["idd"], args.average)
    powered = window_mean(time, current, args.power_down - args.hold, args.power_down)
    asleep = window_mean(time, current, args.release - args.hold, args.release)
    woken = window_mean(time, current, time[-1] - args.hold, time[-1])
    # each settling time is judged against its own final current, so a bias that never
    # starts would settle at once: both finals must stand far above the power-down current
    # and agree with each other
    for name, value in (("after the ramp", powered), ("after PD release", woken)):
        if not value > args.started_ratio * abs(asleep):
            raise MeasureError(f"the bias never started {name}: {value:.3g} A against {asleep:.3g} A powered down")
    if abs(woken - powered) > args.agree * abs(powered):
        raise MeasureError(f"running current {woken:.3g} A after PD release differs from {powered:.3g} A after the ramp")
    before = time < args.power_down
    ramp = settle_time(time[before], current[before], args.ramp_end, powered, 0.1 * powered)
    release = settle_time(time, current, args.release, woken, 0.1 * woken)
    _print("idd_ua", 1e6 * woken)
    _print("pd_na", 1e9 * asleep)
    _print("ramp_us", 1e6 * ramp)
    _print("pd_release_us", 1e6 * release)
    _print("bias_us", 1e6 * max(ramp, release))


def cycle_means(time, value, start, stop, period):
    """Mean of value over each whole period from start to stop."""
    count = int(round((stop - start) / period))
    if count < 1 or abs(start + count * period - stop) > 1e-3 * period:
        raise MeasureError(f"{start:g} to {stop:g} s is not a whole number of {period:g} s periods")
    return np.array([window_mean(time, value, start + index * period, start + (index + 1) * period)
                     for index in range(count)])


def settling_ratio(values):
    """The ratio by which successive steps of a first-order settling shrink, fitted to their logarithms."""
    steps = np.diff(values)
    if len(steps) < 3:
        raise MeasureError(f"{len(values)} cycles are too few to fit a settling ratio")
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the cycles do not settle in one direction, so no settling ratio can be fitted")
    slope = np.polyfit(np.arange(len(steps)), np.log(np.abs(steps)), 1)[0]
    ratio = float(np.exp(slope))
    if not 0 < ratio < 1:
        raise MeasureError(f"the cycles grow by {ratio:.3g} a cycle instead of settling")
    return ratio


def settled_limit(values, ratio):
    """Least-squares limit of values[n] = limit + amplitude * ratio**n, and the fit's largest residual."""
    powers = ratio ** np.arange(len(values))
    basis = np.column_stack((np.ones(len(values)), powers))
    (limit, amplitude), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = float(np.max(np.abs(values - basis @ np.array([limit, amplitude]))))
    return float(limit), residual


def bench_offset(folder, args):
    """Offset at zero input over the transimpedance of the same run, each from its settling cycles.

    The loop settles by a fixed ratio a cycle. The ratio is fitted to the cycles after the current
    step, where the signal is large, and both levels are their windows' least-squares limits with
    that ratio, so that neither window has to wait for the loop to settle in full.
    """
    if not args.zero[1] <= args.step <= args.signal[0]:
        raise MeasureError("the zero window must end before the step and the signal window start after it")
    time, wave = read_wrdata(os.path.join(folder, "offset.dat"), ["out", "vcm"])
    difference = wave["out"] - wave["vcm"]
    zero = cycle_means(time, difference, args.zero[0], args.zero[1], args.period)
    signal = cycle_means(time, difference, args.signal[0], args.signal[1], args.period)
    ratio = settling_ratio(signal)
    offset, zero_residual = settled_limit(zero, ratio)
    level, signal_residual = settled_limit(signal, ratio)
    # a residual above a twentieth of the span shows a window that is not first-order settling
    for name, values, residual in (("zero", zero, zero_residual), ("signal", signal, signal_residual)):
        allowed = args.residual + 0.05 * float(np.ptp(values))
        if residual > allowed:
            raise MeasureError(f"the {name} window departs by {residual:.3g} V from first-order settling "
                               f"(allowed {allowed:.3g} V)")
    transimpedance = (level - offset) / args.current
    if not transimpedance > 0:
        raise MeasureError(f"the transimpedance is {transimpedance:.3g} ohm, not positive")
    _print("ratio", ratio)
    _print("offset_mv", 1e3 * offset)
    _print("signal_mv", 1e3 * level)
    _print("tz_mohm", transimpedance / 1e6)
    _print("input_pa", 1e12 * offset / transimpedance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding the data")
    benches = parser.add_subparsers(dest="bench", required=True)

    gain = benches.add_parser("gain")
    gain.add_argument("--current", type=float, required=True)
    gain.add_argument("--nominal", type=float, required=True)
    gain.add_argument("--period", type=float, required=True)
    gain.add_argument("--first", type=float, required=True, help="start of the judged period")
    gain.add_argument("--window", type=float, default=0.2, help="judged share at the end of each plateau")

    function = benches.add_parser("function")
    function.add_argument("--first-current", type=float, required=True)
    function.add_argument("--first-window", type=float, nargs=2, required=True)
    function.add_argument("--second-current", type=float, required=True)
    function.add_argument("--second-window", type=float, nargs=2, required=True)

    step = benches.add_parser("step")
    step.add_argument("--step", type=float, required=True, help="time of the current step")
    step.add_argument("--period", type=float, required=True)
    step.add_argument("--cycles", type=int, default=5)

    wake = benches.add_parser("wake")
    wake.add_argument("--release", dest="event", type=float, required=True, help="time of PD release")
    wake.add_argument("--period", type=float, required=True)
    wake.add_argument("--cycles", type=int, default=5)
    wake.add_argument("--ready", action="store_true", help="the data holds READY as a third column")

    change = benches.add_parser("range")
    change.add_argument("--change", dest="event", type=float, required=True, help="time of the RANGE edge")
    change.add_argument("--period", type=float, required=True)
    change.add_argument("--cycles", type=int, default=5)
    change.add_argument("--ready", action="store_true", help="the data holds READY as a third column")

    loss = benches.add_parser("clock_loss")
    loss.add_argument("--stop", type=float, required=True, help="time of the last CLK edge before the stop")
    loss.add_argument("--restart", type=float, required=True, help="time of the first CLK edge after the stop")
    loss.add_argument("--period", type=float, required=True)
    loss.add_argument("--cycles", type=int, default=5)
    loss.add_argument("--clear", type=float, default=1e-6, help="time allowed for READY to fall after LOST rises")
    loss.add_argument("--gap", type=float, required=True,
                      help="time of the last CLK edge before the missing period, after READY has risen again")

    overload = benches.add_parser("overload")
    overload.add_argument("--release", type=float, required=True, help="time of PD release")
    overload.add_argument("--end", type=float, required=True, help="time the overload ends")
    overload.add_argument("--period", type=float, required=True)
    overload.add_argument("--cycles", type=int, default=5)

    powerup = benches.add_parser("powerup")
    powerup.add_argument("--ramp-end", type=float, required=True, help="time the supply reaches its value")
    powerup.add_argument("--period", type=float, required=True)
    powerup.add_argument("--cycles", type=int, default=5)

    startup = benches.add_parser("startup")
    startup.add_argument("--ramp-end", type=float, required=True, help="time the supply reaches its value")
    startup.add_argument("--power-down", type=float, required=True, help="time PD is raised after the ramp")
    startup.add_argument("--release", type=float, required=True, help="time of PD release")
    startup.add_argument("--hold", type=float, default=10e-6, help="averaging time for the final current")
    startup.add_argument("--started-ratio", type=float, default=100.0,
                         help="least ratio of a running current to the power-down current")
    startup.add_argument("--agree", type=float, default=0.2,
                         help="largest relative difference of the two running currents")
    startup.add_argument("--average", type=float, default=1e-6, help="ammeter averaging time")

    offset = benches.add_parser("offset")
    offset.add_argument("--period", type=float, required=True)
    offset.add_argument("--zero", type=float, nargs=2, required=True, help="whole cycles at zero input")
    offset.add_argument("--step", type=float, required=True, help="time the current steps up")
    offset.add_argument("--signal", type=float, nargs=2, required=True, help="whole cycles after the step")
    offset.add_argument("--current", type=float, required=True)
    offset.add_argument("--residual", type=float, default=20e-6, help="fit residual allowed beside 5%% of the span")

    args = parser.parse_args(argv)
    handlers = {"offset": bench_offset, "gain": bench_gain, "function": bench_function, "step": bench_step, "wake": bench_settle, "range": bench_settle,
                "clock_loss": bench_clock_loss, "startup": bench_startup, "overload": bench_overload,
                "powerup": bench_powerup}
    try:
        handlers[args.bench](args.dir, args)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
