#!/usr/bin/env python3
"""Characterisation of the real-number model from block benches at one corner or sample.

Run by signoff as a command bench: the decks under benches/model include $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, run in $SIGNOFF_DIR, and their figures become the model's parameter file.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import model_bench  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"

# timing of benches/model/core.sp: cycles 1 to 6 at zero and 7 to 12 at 3 nA on 100 MOhm, then
# 1 GOhm at -0.3 nA from cycle 13; the current and RANGE change in the middle of a t2
PERIOD = 10e-6
T1 = 5e-6
RELEASE = 12e-6
NONOVERLAP = 30e-9
FIRST_CURRENT = 0.0
SECOND_CURRENT = 3e-9
THIRD_CURRENT = -0.3e-9
INPUT_CAPACITANCE = 6.25e-12
FIRST_CYCLES = 6
SECOND_CYCLES = 6
THIRD_CYCLES = 5

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=2
"""


class CharacteriseError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set: run this as a signoff command bench")
    for name in names[:2]:
        if not os.path.isfile(os.environ[name]):
            raise CharacteriseError(f"{name} names {os.environ[name]}, which does not exist")
    folder = os.environ["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder


# netlist capacitances

def core_capacitances(netlist):
    """MIM units and plain capacitors of the extracted core, as (node, node, kind, value) rows."""
    rows = []
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            head = fields[0].lower()
            if head == ".subckt":
                inside = len(fields) > 1 and fields[1] == "core"
                continue
            if head == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if head.startswith("x") and MIM in fields:
                values = dict(re.findall(r"(\w+)=([^\s]+)", line))
                try:
                    geometry = (float(values["w"]), float(values["l"]))
                except (KeyError, ValueError):
                    raise CharacteriseError(f"{netlist}: MIM without a readable w and l: {line.strip()}") from None
                rows.append((fields[1], fields[2], "mim", geometry))
            elif head.startswith("c"):
                if len(fields) < 4:
                    raise CharacteriseError(f"{netlist}: capacitor line too short: {line.strip()}")
                try:
                    value = float(fields[3])
                except ValueError:
                    raise CharacteriseError(f"{netlist}: capacitor value {fields[3]!r} is not a number") from None
                rows.append((fields[1], fields[2], "c", value))
    if not any(kind == "mim" for _, _, kind, _ in rows):
        raise CharacteriseError(f"{netlist}: no MIM units found in subcircuit core")
    return rows


def group_capacitance(rows, units, first, second):
    """Total capacitance between a node of `first` and a node of `second`."""
    total = 0.0
    for one, other, kind, value in rows:
        if (one in first and other in second) or (one in second and other in first):
            if kind == "mim":
                if value not in units:
                    raise CharacteriseError(f"no measured unit for MIM {value[0]} x {value[1]} um")
                total += units[value]
            else:
                total += value
    return total


# decks

def run_deck(name, folder, substitutions):
    template = os.path.join(ROOT, "benches", "model", f"{name}.sp")
    with open(template) as handle:
        text = handle.read()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise CharacteriseError(f"{template}: {', '.join(sorted(set(left)))} not filled in")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise CharacteriseError(f"ngspice {name}.sp failed ({detail}); see {log}")
    values = {}
    for line in output.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{log}: {line.strip()!r} is not a number") from None
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{deck}.sp printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise CharacteriseError(f"{deck}.sp printed {name} = {values[name]}")
    return [values[name] for name in names]


def mim_lines(geometries):
    units, measures = [], []
    for index, (width, length) in enumerate(sorted(geometries)):
        units.append(f"xmim{index} mim{index} 0 {MIM} w={width:g} l={length:g}")
        units.append(f"vmim{index} mim{index} 0 dc 0 ac 1")
        measures.append(f"let c_mim{index} = mag(i(vmim{index})) / (2 * pi * 1e6)")
        measures.append(f'echo "c_mim{index} = $&c_mim{index}"')
    measures.insert(0, "ac lin 1 1meg 1meg")
    return "\n".join(units), "\n".join(measures)


def static_bench(header, netlist, folder, geometries):
    units, measures = mim_lines(geometries)
    values = run_deck("static", folder, {"HEADER": header, "NETLIST": netlist,
                                          "MIM_UNITS": units, "MIM_MEASURES": measures})
    vos_main, vos_buffer, idd = need(values, ["vos_main", "vos_buffer", "idd"], "static")
    if not idd > 10e-6:
        raise CharacteriseError(f"static.sp: supply current {idd:.3g} A, the bias did not start")
    capacitance = {}
    for index, geometry in enumerate(sorted(geometries)):
        (value,) = need(values, [f"c_mim{index}"], "static")
        capacitance[geometry] = value
    return vos_main, vos_buffer, capacitance


# clkgen bench: rising edges every period from 2 us, the last falling edge at 27 us
CLOCK_FIRST = 2e-6
CLOCK_LAST_FALL = 27e-6
CLOCK_EDGE = 5e-9


def clock_points(vdd):
    points = [(0.0, 0.0)]
    rise = CLOCK_FIRST
    while rise + T1 <= CLOCK_LAST_FALL + 1e-12:
        fall = rise + T1
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vdd), (fall, vdd), (fall + CLOCK_EDGE, 0.0)]
        rise += PERIOD
    return " ".join(f"{time:.9g} {level:g}" for time, level in points)


def supply():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise CharacteriseError("SIGNOFF_VDD is not set to a supply voltage")
    return vdd


def clock_loss_bench(header, netlist, folder):
    vdd = supply()
    values = run_deck("clkgen", folder, {"HEADER": header, "NETLIST": netlist, "CLOCK": clock_points(vdd),
                                         "HALF_VDD": f"{vdd / 2:g}", "LAST_EDGE": f"{CLOCK_LAST_FALL + CLOCK_EDGE / 2:g}"})
    (delay,) = need(values, ["clock_loss"], "clkgen")
    if not 0 < delay < 100e-6:
        raise CharacteriseError(f"clkgen.sp: the clock-loss flag rose {delay:.3g} s after the last edge")
    return delay


def bias_bench(header, netlist, folder):
    vdd = supply()
    values = run_deck("bias", folder, {"HEADER": header, "NETLIST": netlist, "HALF_VDD": f"{vdd / 2:g}"})
    start, low = need(values, ["bias_start", "biasok_pd_v"], "bias")
    if not low < vdd / 2:
        raise CharacteriseError(f"bias.sp: BIASOK reached {low:.3g} V while powered down")
    if not 0 < start < 59e-6:
        raise CharacteriseError(f"bias.sp: BIASOK rose {start:.3g} s after the PD release")
    return start


# overrange bench: VO swept from 0.29 V to 0.09 V above VSS and below VDD
SWEEP_INSIDE = 0.29
SWEEP_OUTSIDE = 0.09


def overrange_bench(header, netlist, folder):
    vdd = supply()
    values = run_deck("overrange", folder, {"HEADER": header, "NETLIST": netlist, "HALF_VDD": f"{vdd / 2:g}",
                                            "VDD": f"{vdd:g}"})
    low, high, start = need(values, ["over_low", "over_high", "over_start_v"], "overrange")
    if not start < vdd / 2:
        raise CharacteriseError(f"overrange.sp: OVER high at {start:.3g} V with VO 0.29 V above VSS")
    for name, value in (("over_low", low), ("over_high", high)):
        if not SWEEP_OUTSIDE < value < SWEEP_INSIDE:
            raise CharacteriseError(f"overrange.sp: {name} {value:.3g} V lies outside the swept span")
    return low, high


def core_parameters():
    return "\n".join([
        f".param period={PERIOD:g} t1={T1:g} release={RELEASE:g}",
        f".param first_current={FIRST_CURRENT:g} second_current={SECOND_CURRENT:g}",
        f".param third_current={THIRD_CURRENT:g}",
        f".param change_current={RELEASE + (FIRST_CYCLES - 0.25) * PERIOD:g}",
        f".param change_range={RELEASE + (FIRST_CYCLES + SECOND_CYCLES - 0.25) * PERIOD:g}",
        f".param input_capacitance={INPUT_CAPACITANCE:g}",
    ])


def core_stop():
    return RELEASE + (FIRST_CYCLES + SECOND_CYCLES + THIRD_CYCLES - 1) * PERIOD + T1 + 0.1e-6


# analysis of the core bench

def t1_end(cycle):
    """5 ns before P1 starts to fall in the given cycle (counted from 1)."""
    return RELEASE + (cycle - 1) * PERIOD + T1


def sample(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise CharacteriseError(f"sample at {at:g} s lies outside the data")
    return float(np.interp(at, time, value))


def three_point_tau(time, value, start, spacing):
    first, second, third = (sample(time, value, start + index * spacing) for index in range(3))
    if (first - second) * (second - third) <= 0 or abs(first - second) <= abs(second - third):
        raise CharacteriseError("t1 settling is not a decaying exponential at the sampled points")
    return spacing / math.log((first - second) / (second - third))


def aitken(values):
    """Limit of a geometric sequence from its last three terms."""
    first, second, third = values[-3:]
    curvature = third - 2 * second + first
    if abs(curvature) < 1e-12:
        return float(third)
    return float(third - (third - second) ** 2 / curvature)


def analyse_core(path):
    time, wave = measure.read_wrdata(path, ["in", "vo", "out", "vcm", "b"])
    cycles = FIRST_CYCLES + SECOND_CYCLES + THIRD_CYCLES
    ends = [t1_end(n) for n in range(1, cycles + 1)]
    vcm = np.array([sample(time, wave["vcm"], moment) for moment in ends])
    uo = np.array([sample(time, wave["vo"], moment) for moment in ends]) - vcm
    ui = np.array([sample(time, wave["in"], moment) for moment in ends]) - vcm
    ub = np.array([sample(time, wave["b"], moment) for moment in ends]) - vcm
    # out follows the buffer in the t1 after the sample that it holds
    filtered = FIRST_CYCLES + SECOND_CYCLES
    y = np.array([sample(time, wave["out"], ends[n] + PERIOD - T1 / 2) for n in range(filtered)]) - vcm[:filtered]

    # 100 MOhm: zero input settles from the hold, the 3 nA step's limit is extrapolated
    # the 3 nA step decays by the loop's pole, so its limit is extrapolated from its last three
    # cycles; the zero segment's millivolts are fitted with that pole instead, because three nearly
    # settled samples make the extrapolation ill-conditioned
    zero = FIRST_CYCLES - 1
    loaded = slice(FIRST_CYCLES, filtered)
    uo_loaded = aitken(uo[loaded])
    errors = uo[FIRST_CYCLES:FIRST_CYCLES + 4] - uo_loaded
    pole = float(np.sum(errors[1:] * errors[:-1]) / np.sum(errors[:-1] ** 2))
    if not 0 < pole < 1:
        raise CharacteriseError(f"loop pole {pole:.3g} read from the step is not between 0 and 1")
    uo_zero, _ = measure.settled_limit(uo[1:FIRST_CYCLES], pole)
    step = uo_loaded - uo_zero
    if not step < -0.1:
        raise CharacteriseError(f"VO moved {step:.3g} V for +3 nA; the loop is not working")
    fs = 1.0 / PERIOD
    xc1_100 = -(SECOND_CURRENT - FIRST_CURRENT) / (step * fs)

    # cf from the sampled pole z = Cf/(Cf + x C1): in t2 the input node shares the charge with
    # its 6 pF while the loop settles, so VO's t2 slope would read Cf about 50% high
    cf = pole * xc1_100 / (1 - pole)

    hundred = slice(zero, filtered)
    x_100 = float(np.polyfit(uo[hundred], ub[hundred] - ui[hundred], 1)[0])
    xb_100 = float(np.polyfit(uo[hundred], ub[hundred], 1)[0])

    t1_start = RELEASE + (filtered - 1) * PERIOD + NONOVERLAP + 6e-9
    tau_t1 = three_point_tau(time, wave["vo"], t1_start + 0.3e-6, 1.0e-6)

    third = slice(filtered, cycles)
    if np.ptp(uo[third]) < 0.05:
        raise CharacteriseError(f"VO moved only {np.ptp(uo[third]):.3g} V on 1 GOhm; x can't be read")
    x_1g = float(np.polyfit(uo[third], ub[third] - ui[third], 1)[0])
    xb_1g = float(np.polyfit(uo[third], ub[third], 1)[0])

    # filter: y[n] = p y[n-1] + (1 - p) (G uo[n] + c), G from the two limits, p from the step; the
    # sample of the last 100 MOhm cycle is read after the RANGE edge and is left out
    y_zero, _ = measure.settled_limit(y[2:FIRST_CYCLES], pole)
    y_loaded, _ = measure.settled_limit(y[FIRST_CYCLES + 2:filtered - 1], pole)
    gain = (y_loaded - y_zero) / step
    offset = y_zero - gain * uo_zero
    index = np.arange(FIRST_CYCLES, FIRST_CYCLES + 4)
    target = gain * uo[index] + offset
    after = y[index] - target
    before = y[index - 1] - target
    filter_pole = float(np.sum(after * before) / np.sum(before ** 2))

    return {
        "xc1_100": xc1_100, "cf": cf, "x_100": x_100, "xb_100": xb_100, "x_1g": x_1g, "xb_1g": xb_1g,
        "pole": pole, "tau_t1": tau_t1, "uo_zero": uo_zero, "filter_gain": gain,
        "filter_output_zero": y_zero, "filter_pole": filter_pole,
    }


def model_parameters(core, vos_main, vos_buffer, k_main, swing, rows, units):
    side_b = {"xnet_b", "xnet_c1b"}
    side_in = {"xnet_c1a", "IN"}
    nodes = {node for one, other, _, _ in rows for node in (one, other)}
    for node in side_b | side_in:
        if node not in nodes:
            raise CharacteriseError(f"net {node} is not in the extracted core; were its labels lost?")
    around_b = group_capacitance(rows, units, side_b, nodes - side_b - side_in)
    c1_drawn = group_capacitance(rows, units, side_b, side_in)
    c3_drawn = {"100m": group_capacitance(rows, units, side_b, {"VO", "xnet_t3", "xnet_r"}),
                "1g": group_capacitance(rows, units, side_b, {"VO", "xnet_t3"})}

    c1 = core["xc1_100"] / core["x_100"]
    total = c1 + around_b
    parameters = {"k": k_main, "c1": c1, "cf": core["cf"], "c_in": INPUT_CAPACITANCE}
    for name, ratio in (("100m", core["xb_100"]), ("1g", core["xb_1g"])):
        c3 = ratio * total
        parameters[f"c3_{name}"] = c3
        parameters[f"c2_{name}"] = total - c1 - c3
    offset_share = c1 * (total - c1) / total
    parameters.update({
        "tau_t1": core["tau_t1"],
        "q_inj": vos_main * offset_share - core["uo_zero"] * core["xc1_100"],
        "vos_main": vos_main,
        "vos_buffer": vos_buffer,
        "filter_gain": core["filter_gain"],
        "filter_pole": core["filter_pole"],
        "filter_injection": core["filter_output_zero"] - core["filter_gain"] * core["uo_zero"]
        - (1 - core["filter_gain"]) * vos_buffer,
        "vo_low": swing[0],
        "vo_high": swing[1],
        "nonoverlap": NONOVERLAP,
    })
    drawn = {"c1_drawn": c1_drawn, "cf_drawn": group_capacitance(rows, units, {"IN"}, {"VO"}), "c3_100m_drawn": c3_drawn["100m"], "c3_1g_drawn": c3_drawn["1g"],
             "around_b_drawn": around_b}
    return parameters, drawn


def divider(parameters, name):
    k, c1 = parameters["k"], parameters["c1"]
    c2, c3 = parameters[f"c2_{name}"], parameters[f"c3_{name}"]
    return (k * c3 + c2 + c3) / (k * (c1 + c2 + c3))


def write_parameters(path, parameters, corner):
    with open(path, "w") as handle:
        handle.write(f"# written by scripts/characterise.py from the block benches at {corner}\n")
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")


# a steady-state offset depends on none of these, so a mismatch sample takes them from the
# typical corner's parameter file in place of running the clock-loss, bias and over-range benches
TYPICAL_PARAMS = os.path.join(ROOT, "model", "params", "tt.params")
TIMING_PARAMETERS = ("clock_loss", "bias_start", "over_low", "over_high")


def read_parameters(path, names):
    """The named values of a parameter file: one 'name = number' a line, '#' starts a comment."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CharacteriseError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        try:
            if not (equals and name):
                raise ValueError
            value_number = float(value)
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: not 'name = number': {line.strip()!r}") from None
        if not math.isfinite(value_number):
            raise CharacteriseError(f"{path}:{number}: {name} is not a finite number")
        if name in values:
            raise CharacteriseError(f"{path}:{number}: {name} is given twice")
        values[name] = value_number
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def characterise(header, netlist, folder, timing=True):
    rows = core_capacitances(netlist)
    geometries = {value for _, _, kind, value in rows if kind == "mim"}
    vos_main, vos_buffer, units = static_bench(header, netlist, folder, geometries)
    k_main, vo_low, vo_high = need(run_deck("ota", folder, {"HEADER": header, "NETLIST": netlist}),
                                   ["k_main", "vo_low", "vo_high"], "ota")
    run_deck("core", folder, {"HEADER": header, "NETLIST": netlist, "PARAMS": core_parameters(),
                              "STOP": f"{core_stop():g}"})
    core = analyse_core(os.path.join(folder, "core.dat"))
    parameters, drawn = model_parameters(core, vos_main, vos_buffer, k_main, (vo_low, vo_high), rows, units)
    if timing:
        parameters["clock_loss"] = clock_loss_bench(header, netlist, folder)
        parameters["bias_start"] = bias_bench(header, netlist, folder)
        parameters["over_low"], parameters["over_high"] = overrange_bench(header, netlist, folder)
    else:
        parameters.update(read_parameters(TYPICAL_PARAMS, TIMING_PARAMETERS))
    return core, (parameters, drawn)


# the whole circuit at 3 nA DC, woken at 9 us, OUT averaged over whole cycles once settled
WHOLE_CURRENT = 3e-9
WHOLE_STOP = 200e-6
WHOLE_WINDOW = (150e-6, 200e-6)

# the model's own 1 GOhm transimpedance, from +- full scale
FULL_SCALE_1G = 0.3e-9


def whole_circuit(header, netlist, folder):
    with open(os.path.join(ROOT, "benches", "ctrl_logic.spice")) as handle:
        logic = handle.read().replace("$ROOT", ROOT)
    if not os.path.isfile(os.path.join(ROOT, "build", "ctrl", "ctrl.vvp")):
        raise CharacteriseError("build/ctrl/ctrl.vvp is missing: run make ctrl-vvp")
    with open(os.path.join(folder, "ctrl_logic.spice"), "w") as handle:
        handle.write(logic)
    ramp = WHOLE_CURRENT / 1.25e-12 * WHOLE_STOP
    run_deck("whole", folder, {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
                               "STOP": f"{WHOLE_STOP:g}", "RAMP_END": f"{ramp:g}"})
    time, wave = measure.read_wrdata(os.path.join(folder, "whole.dat"), ["out", "vcm"])
    return measure.window_mean(time, wave["out"] - wave["vcm"], *WHOLE_WINDOW)


def model_steady(folder, params, current, range_select, settle):
    vvp = os.path.join(folder, "model.vvp")
    if not os.path.isfile(vvp):
        model_bench.build(vvp)
    trace = os.path.join(folder, "model.trace")
    return model_bench.steady_state(vvp, params, trace, current, settle=settle, average=5,
                                    range_select=range_select)


def transimpedance(positive, negative, current):
    """(V(+I) - V(-I)) / 2I from two settled levels, so that the offset drops out."""
    if not (math.isfinite(current) and current > 0):
        raise CharacteriseError(f"test current {current!r} A is not a positive number")
    resistance = (positive - negative) / (2 * current)
    if not (math.isfinite(resistance) and resistance > 0):
        raise CharacteriseError(f"levels {positive!r} V at +I and {negative!r} V at -I give no positive transimpedance")
    return resistance


def show(name, value):
    if not math.isfinite(value):
        raise CharacteriseError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def command_model(args):
    header, netlist, folder = environment()
    core, (parameters, drawn) = characterise(header, netlist, folder)
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    path = os.path.join(folder, "model.params")
    write_parameters(path, parameters, corner)

    show("k", parameters["k"])
    show("x100", divider(parameters, "100m"))
    show("x1g", divider(parameters, "1g"))
    show("c1_ff", 1e15 * parameters["c1"])
    show("c1_fs_ns", 1e9 * parameters["c1"] / PERIOD)
    show("cf_ff", 1e15 * parameters["cf"])
    show("c1_drawn_ff", 1e15 * drawn["c1_drawn"])
    show("cf_drawn_ff", 1e15 * drawn["cf_drawn"])
    show("pole", core["pole"])
    show("tau_t1_us", 1e6 * parameters["tau_t1"])
    show("q_inj_fc", 1e15 * parameters["q_inj"])
    show("vos_main_mv", 1e3 * parameters["vos_main"])
    show("vos_buffer_mv", 1e3 * parameters["vos_buffer"])
    show("filter_gain", parameters["filter_gain"])
    show("filter_pole", parameters["filter_pole"])
    show("vo_low_v", parameters["vo_low"])
    show("vo_high_v", parameters["vo_high"])
    show("bias_start_us", 1e6 * parameters["bias_start"])
    show("over_low_v", parameters["over_low"])
    show("over_high_v", parameters["over_high"])

    # the 1 GOhm loop settles by about 0.9 a cycle, so it is given 120 cycles
    # transimpedance from +- full scale, so that the offset drops out
    low = model_steady(folder, path, WHOLE_CURRENT, 0, settle=20)
    low_negative = model_steady(folder, path, -WHOLE_CURRENT, 0, settle=20)
    high = model_steady(folder, path, FULL_SCALE_1G, 1, settle=120)
    high_negative = model_steady(folder, path, -FULL_SCALE_1G, 1, settle=120)
    show("tz100_mohm", transimpedance(low["out"], low_negative["out"], WHOLE_CURRENT) / 1e6)
    show("tz1g_mohm", transimpedance(high["out"], high_negative["out"], FULL_SCALE_1G) / 1e6)
    transistors = whole_circuit(header, netlist, folder)
    show("model_mv", 1e3 * low["out"])
    show("transistor_mv", 1e3 * transistors)
    show("agree_mv", 1e3 * abs(low["out"] - transistors))


def command_offset(args):
    header, netlist, folder = environment()
    core, (parameters, drawn) = characterise(header, netlist, folder, timing=False)
    path = os.path.join(folder, "model.params")
    write_parameters(path, parameters, os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    show("vos_main_mv", 1e3 * parameters["vos_main"])
    show("vos_buffer_mv", 1e3 * parameters["vos_buffer"])
    show("q_inj_fc", 1e15 * parameters["q_inj"])
    # divided by this sample's own transimpedance, so that the MIM corner does not scale the figure
    zero = model_steady(folder, path, 0.0, 1, settle=120)
    high = model_steady(folder, path, FULL_SCALE_1G, 1, settle=120)
    low = model_steady(folder, path, -FULL_SCALE_1G, 1, settle=120)
    resistance = transimpedance(high["out"], low["out"], FULL_SCALE_1G)
    show("offset_mv", 1e3 * zero["out"])
    show("tz1g_mohm", resistance / 1e6)
    show("input_pa", 1e12 * zero["out"] / resistance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model", help="parameters at the corner, and the model against the transistors")
    commands.add_parser("offset", help="parameters of one mismatch sample, and the model's offset on 1 GOhm")
    args = parser.parse_args(argv)
    try:
        {"model": command_model, "offset": command_offset}[args.command](args)
    except (CharacteriseError, measure.MeasureError, model_bench.ModelError) as error:
        print(f"characterise {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
