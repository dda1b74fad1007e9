#!/usr/bin/env python3
"""Figures of the bgr benches, computed from the tables that the decks write."""

import argparse
import cmath
import math
import os
import sys

VREF_VALID = (1.0, 1.4)


class FigureError(Exception):
    pass


def read_table(path, columns):
    # ngspice wrdata with wr_singlescale and wr_vecnames: one header line, then numbers
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")
    if len(lines) < 2:
        raise FigureError(f"{path}: no data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FigureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise FigureError(f"{path}:{number}: nan or inf")
        for name in columns:
            table[name].append(values[header.index(name)])
    return table


def check_valid(name, values):
    low, high = VREF_VALID
    bad = [value for value in values if not low <= value <= high]
    if bad:
        raise FigureError(f"{name} leaves {low} to {high} V (e.g. {bad[0]:.4g} V)")


def read_value(path):
    return read_values(path, 1)[0]


def read_values(path, count):
    try:
        with open(path) as handle:
            text = handle.read().split()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}")
    if len(text) != count:
        raise FigureError(f"{path}: expected {count} value(s), found {len(text)}")
    try:
        values = [float(field) for field in text]
    except ValueError:
        raise FigureError(f"{path}: not a number")
    if any(math.isnan(value) for value in values):
        raise FigureError(f"{path}: nan")
    return values


# BOX-METHOD TC
def box_tc_ppm(temps, vref, span=(-40.0, 105.0)):
    if min(temps) > span[0] or max(temps) < span[1]:
        raise FigureError(f"sweep covers {min(temps)} to {max(temps)} C, not {span[0]} to {span[1]} C")
    check_valid("VREF", vref)
    top, bottom = max(vref), min(vref)
    return (top - bottom) / ((top + bottom) / 2) / (max(temps) - min(temps)) * 1e6


# SETTLING
def settle_us(times, vref, final, ramp_end, hold=20e-6, band=0.01, open_end=False):
    """Time after ramp_end until VREF stays within band of final. A record whose last hold leaves the band
    fails, or with open_end gives None."""
    check_valid("operating-point VREF", [final])
    if times[-1] - ramp_end < hold:
        raise FigureError("record ends before the hold time after the ramp")
    last_out = None
    for time, value in zip(times, vref):
        if abs(value - final) > band * final:
            last_out = time
    if last_out is not None and last_out > times[-1] - hold:
        if open_end:
            return None
        raise FigureError(f"VREF does not hold within {band:.0%} of {final:.4f} V at the end of the record")
    if last_out is None or last_out < ramp_end:
        return 0.0
    return (last_out - ramp_end) * 1e6


# PSRR
def psrr_db(freqs, real, imag, band=(0.1, 1000.0)):
    if min(freqs) > band[0] * 1.001 or max(freqs) < band[1] * 0.999:
        raise FigureError(f"sweep covers {min(freqs)} to {max(freqs)} Hz, not {band[0]} to {band[1]} Hz")
    worst = None
    for freq, re, im in zip(freqs, real, imag):
        if band[0] * 0.999 <= freq <= band[1] * 1.001:
            gain = abs(complex(re, im))
            if gain == 0:
                raise FigureError(f"zero supply gain at {freq} Hz")
            value = -20 * math.log10(gain)
            worst = value if worst is None else min(worst, value)
    return worst


# LOOP GAIN (Tian's double injection)
def tian_loop_gain(v1, i1, v2, i2):
    # run 1: voltage probe 1, current probe 0; run 2: voltage probe 0, current probe 1
    # v is the voltage at the injection node x, i is ngspice's current through the probe,
    # whose + node is x, so i flows from x into the driving side
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin_deg(freqs, gains):
    # T is the loop gain with the loop's own sign taken out, so T > 0 at DC
    if abs(gains[0]) <= 1:
        raise FigureError("loop gain is below 1 at the lowest frequency")
    if gains[0].real <= 0:
        raise FigureError("loop gain is not negative feedback at the lowest frequency")
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        phase = math.degrees(cmath.phase(gain))
        while phase - phases[-1] > 180:
            phase -= 360
        while phase - phases[-1] < -180:
            phase += 360
        phases.append(phase)
    for index in range(1, len(freqs)):
        low, high = abs(gains[index - 1]), abs(gains[index])
        if high <= 1 < low:
            share = math.log(low) / (math.log(low) - math.log(high))
            return 180 + phases[index - 1] + share * (phases[index] - phases[index - 1])
    raise FigureError("loop gain never falls below 1")


def dc_gain_db(freqs, gains, lowest=1.0):
    """Loop gain at the lowest frequency of the sweep, which must lie below the loop's dominant pole."""
    if not freqs or freqs[0] > lowest:
        raise FigureError(f"sweep starts above {lowest} Hz")
    if gains[0].real <= 0:
        raise FigureError("loop gain is not negative feedback at the lowest frequency")
    return 20 * math.log10(abs(gains[0]))


def loop_gains(path):
    names = ["frequency", "v1_re", "v1_im", "i1_re", "i1_im", "v2_re", "v2_im", "i2_re", "i2_im"]
    table = read_table(path, names)
    gains = []
    for row in zip(*(table[name] for name in names[1:])):
        v1, i1, v2, i2 = (complex(row[k], row[k + 1]) for k in range(0, 8, 2))
        gains.append(tian_loop_gain(v1, i1, v2, i2))
    return table["frequency"], gains


def loop_pm(path):
    return phase_margin_deg(*loop_gains(path))


def loop_dc_gain_db(path):
    return dc_gain_db(*loop_gains(path))


# The loop bench measures a hand-wired copy of bgr_analog, whose operating
# point must be the macro's.
COPY_TOLERANCE = 0.5e-3


def check_opened_copy(copy, macro):
    check_valid("operating-point VREF", [copy, macro])
    if abs(copy - macro) > COPY_TOLERANCE:
        raise FigureError(f"opened copy at {copy:.5f} V, bgr_analog at {macro:.5f} V")


def worst(values):
    if not values:
        raise FigureError("no values")
    return min(values)


# BENCH POST-PROCESSING
def in_run(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def post(bench):
    figures = []
    if bench in ("tc", "tc_on"):
        table = read_table(in_run("tc_m6on.txt"), ["temp-sweep", "v(vref)", "v(xdut.vg)", "v(xdut.xea.out)", "v(vdda)"])
        figures.append(("tc_ppm", box_tc_ppm(table["temp-sweep"], table["v(vref)"])))
        figures.append(("vg_min_v", min(table["v(xdut.vg)"])))
        figures.append(("amp_out_min_v", min(table["v(xdut.xea.out)"])))
        figures.append(("amp_top_v", min(top - out for top, out in zip(table["v(vdda)"], table["v(xdut.xea.out)"]))))
        if bench == "tc":
            table = read_table(in_run("tc_m6off.txt"), ["temp-sweep", "v(vref)"])
            figures.append(("tc_m6off_ppm", box_tc_ppm(table["temp-sweep"], table["v(vref)"])))
    elif bench == "codes":
        conditions = run_conditions()
        problems = slope_problems(slope_codes_response(in_run(".")), model_slope_step(*conditions))
        problems += knee_problems(knee_code_response(in_run(".")), model_trim_step(*conditions))
        for problem in problems:
            print(f"code check failed: {problem}")
        figures.append(("code_failures", len(problems)))
    elif bench == "startup":
        final = read_value(in_run("op_vref.txt"))
        table = read_table(in_run("fast.txt"), ["time", "v(vref)"])
        figures.append(("settle_us", settle_us(table["time"], table["v(vref)"], final, FAST_RAMP_END)))
        table = read_table(in_run("slow.txt"), ["time", "v(vref)"])
        figures.append(("slow_vref_v", table["v(vref)"][-1]))
        table = read_table(in_run("vccd_off.txt"), ["time", "v(vref)", "v(test)"])
        problems = vccd_off_checks(table, final)
        for problem in problems:
            print(f"vccd-absent check failed: {problem}")
        figures.append(("vccd_off_failures", len(problems)))
    elif bench == "restart":
        table = read_table(in_run("restart.txt"), ["time", "v(vref)", "v(vdda)"])
        times = restart_settle_times(table)
        for case, (value, settled) in times.items():
            if not settled:
                print(f"restart check failed: VREF not within 1 % of its running level at the end of the {case} "
                      f"record, read as its {value:.0f} us after the ramp")
            figures.append((f"settle_{case}_us", value))
        figures.append(("settle_us", max(value for value, _ in times.values())))
    elif bench == "psrr":
        check_valid("operating-point VREF", [read_value(in_run("op_vref.txt"))])
        table = read_table(in_run("psrr.txt"), ["frequency", "re_vref", "im_vref"])
        figures.append(("psrr_db", psrr_db(table["frequency"], table["re_vref"], table["im_vref"])))
    elif bench == "loop":
        for phase in (0, 1):
            check_opened_copy(*read_values(in_run(f"op_chop{phase}.txt"), 2))
        figures.append(("pm_deg", worst([loop_pm(in_run(f"loop_chop{phase}.txt")) for phase in (0, 1)])))
        figures.append(("dc_gain_db", worst([loop_dc_gain_db(in_run(f"loop_chop{phase}.txt")) for phase in (0, 1)])))
    elif bench == "mismatch":
        vref = read_value(in_run("op_vref.txt"))
        chopped = read_value(in_run("op_vref_chop1.txt"))
        check_valid("operating-point VREF", [vref, chopped])
        figures.append(("vref_v", vref))
        figures.append(("vref_mean_v", (vref + chopped) / 2))
    elif bench == "noise":
        check_valid("operating-point VREF", [read_value(in_run("op_vref.txt"))])
        table = read_table(in_run("noise.txt"), ["frequency", "onoise_spectrum"])
        figures.append(("vn_1k_uv", density_at(table["frequency"], table["onoise_spectrum"], 1e3) * 1e6))
    elif bench == "system":
        table = read_table(in_run("system.txt"), SYSTEM_COLUMNS)
        corner, temp, vdd = run_conditions()
        model_step = model_trim_step(corner, temp, vdd)
        slope_model = model_slope_step(corner, temp, vdd)
        vref, problems = system_checks(table, temp, model_step, slope_model)
        step, _ = trim_response(table)
        slope_steps = slope_response(table)
        transients, late = mode_transients(table)
        problems += late
        for problem in problems:
            print(f"system check failed: {problem}")
        figures.append(("vref_v", vref))
        figures.append(("failures", len(problems)))
        figures.append(("trim_step_mv", step * 1e3))
        figures.append(("trim_model_step_mv", model_step * 1e3))
        for window in SLOPE_CODES:
            figures.append((f"{window}_mv", slope_steps[window] * 1e3))
        figures.append(("slope_model_step_mv", slope_model * 1e3))
        figures += transients
    elif bench == "chop":
        vref = {(case, phase): read_value(in_run(f"vref_u{case}_c{phase}.txt")) for case in (0, 1) for phase in (0, 1)}
        problems = chop_checks(vref)
        for problem in problems:
            print(f"chop check failed: {problem}")
        figures.append(("failures", len(problems)))
    elif bench == "idd":
        table = read_table(in_run("idd.txt"), ["time", "i(vdda_src)", "v(vref)"])
        figures.append(("idd_ua", average_current(table, *IDD_WINDOW) * 1e6))
    else:
        raise FigureError(f"no bench {bench}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def density_at(freqs, density, target):
    if any(value <= 0 for value in density):
        raise FigureError("noise density is not positive")
    for index in range(1, len(freqs)):
        low, high = freqs[index - 1], freqs[index]
        if low <= target <= high:
            share = math.log(target / low) / math.log(high / low)
            return math.exp(math.log(density[index - 1]) + share * math.log(density[index] / density[index - 1]))
    raise FigureError(f"sweep does not reach {target} Hz")


# LOGIC SUPPLY ABSENT
def vccd_off_checks(table, final):
    check_valid("operating-point VREF", [final])
    vref = sample(table, "v(vref)", table["time"][-1])
    pin = sample(table, "v(test)", table["time"][-1])
    problems = []
    if abs(vref - final) > 0.01 * final:
        problems.append(f"VREF {vref:.4f} V with vccd at 0 V, operating point {final:.4f} V")
    if abs(pin) > 0.05:
        problems.append(f"test pin at {pin:.3f} V with vccd at 0 V")
    return problems


# CHOPPER
def chop_checks(vref):
    # vref[(unbalance, phase)]; the unbalance sinks extra current from dp, which lowers VREF in phase 0
    # A reading outside the valid window is a failed chopper phase (a loop that lost its sign
    # latches), and the shifts between such readings mean nothing.
    low, high = VREF_VALID
    problems = [f"VREF {value:.4f} V with unbalance {case} in phase {phase}, outside {low} to {high} V"
                for (case, phase), value in sorted(vref.items()) if not low <= value <= high]
    if problems:
        return problems
    shift = {phase: vref[(1, phase)] - vref[(0, phase)] for phase in (0, 1)}
    if shift[0] > -2e-3:
        problems.append(f"phase 0 moved by {shift[0] * 1e3:+.2f} mV, expected below -2 mV")
    if shift[1] < 2e-3:
        problems.append(f"phase 1 moved by {shift[1] * 1e3:+.2f} mV, expected above +2 mV")
    step = (vref[(1, 0)] - vref[(1, 1)]) - (vref[(0, 0)] - vref[(0, 1)])
    if abs(step - 2 * shift[0]) > 0.2 * abs(2 * shift[0]):
        problems.append(f"step {step * 1e3:+.2f} mV is not twice the phase-0 offset {shift[0] * 1e3:+.2f} mV")
    return problems


# SYSTEM SEQUENCE
# End of each mode's settled window (s): the frames start 2 us after the previous window. The slope
# frames follow every 15 us, because a tap change kicks nothing that the 1 % band sees; each window's
# last 5 us are judged against VREF's level at the window's end, not against its operating point.
SYSTEM_WINDOWS = {"normal": 60e-6, "vref": 100e-6, "vbe": 140e-6, "vptat": 180e-6, "m6off": 220e-6,
                  "chop": 260e-6, "dropped": 300e-6, "back": 340e-6, "trim": 380e-6, "untrim": 420e-6,
                  "trim_minus16": 460e-6, "untrim_minus16": 500e-6, "trim_minus1": 540e-6, "untrim_minus1": 580e-6,
                  "slope_plus31": 595e-6, "slope_back_plus31": 610e-6, "slope_minus32": 625e-6,
                  "slope_back_minus32": 640e-6, "slope_minus22": 655e-6, "slope_back_minus22": 670e-6}
PIN_ERROR = 5e-3       # a mode works; the test-path row judges the 3 mV
HOT = 85.0             # M6 carries its correction only at a hot insertion

# Level of each shifted control line in each window: the test lines, then the knee code's five bits and
# the slope code's six, each from bit 0
CONTROL_LINES = ("tm", "sel_vref", "sel_vbe", "sel_vptat", "m6off", "chop", "trim0", "trim1", "trim2", "trim3",
                 "trim4", "slope0", "slope1", "slope2", "slope3", "slope4", "slope5")
TEST_LEVELS = {"normal": (0, 0, 0, 0, 0, 0), "vref": (1, 1, 0, 0, 0, 0), "vbe": (1, 0, 1, 0, 0, 0),
               "vptat": (1, 0, 0, 1, 0, 0), "m6off": (1, 1, 0, 0, 1, 0), "chop": (1, 1, 0, 0, 0, 1),
               "dropped": (1, 1, 0, 0, 0, 1)}
KNEE_CODES = {"trim": 15, "trim_minus16": -16, "trim_minus1": -1}
SLOPE_CODES = {"slope_plus31": 31, "slope_minus32": -32, "slope_minus22": -22}


def code_bits(code, width):
    """Two's-complement bits of a code, bit 0 first."""
    if not -(1 << (width - 1)) <= code < 1 << (width - 1):
        raise FigureError(f"code {code} does not fit in {width} bits")
    return tuple((code >> bit) & 1 for bit in range(width))


CONTROL_LEVELS = {mode: TEST_LEVELS.get(mode, (0, 0, 0, 0, 0, 0)) + code_bits(KNEE_CODES.get(mode, 0), 5)
                  + code_bits(SLOPE_CODES.get(mode, 0), 6) for mode in SYSTEM_WINDOWS}
NORMAL_WINDOWS = tuple(mode for mode in SYSTEM_WINDOWS if not CONTROL_LEVELS[mode][0])  # tm low
LINE_MARGIN = 0.1      # share of vdda
VDDA_MIN = 2.7

# A buffer left on holds the pin at VREF and drives about 120 nA into 10 MOhm.
# Released, the pin decays through its own load and the macro drives nothing.
PIN_RELEASED = 10e-9

# Each mode change: the frame-end clock (16 bits of 100 ns and half a period
# after the frame start) and the window that settles after it
MODE_CHANGES = {"enter": (63.65e-6, "vref"), "vbe": (103.65e-6, "vbe"), "vptat": (143.65e-6, "vptat"),
                "m6off": (183.65e-6, "m6off"), "chop": (223.65e-6, "chop"), "exit": (303.65e-6, "back"),
                "trim": (343.65e-6, "trim"), "untrim": (383.65e-6, "untrim"),
                "trim_minus16": (423.65e-6, "trim_minus16"), "untrim_minus16": (463.65e-6, "untrim_minus16"),
                "trim_minus1": (503.65e-6, "trim_minus1"), "untrim_minus1": (543.65e-6, "untrim_minus1"),
                "slope_plus31": (583.65e-6, "slope_plus31"), "slope_back_plus31": (598.65e-6, "slope_back_plus31"),
                "slope_minus32": (613.65e-6, "slope_minus32"),
                "slope_back_minus32": (628.65e-6, "slope_back_minus32"),
                "slope_minus22": (643.65e-6, "slope_minus22"),
                "slope_back_minus22": (658.65e-6, "slope_back_minus22")}
FIRST_FRAME = 62e-6
SETTLE_BAND = 0.01
FINE_BAND = 0.1e-3     # V, the resolution at which a tester reads VREF
SETTLE_HOLD = 5e-6     # VREF must hold within each band this long before a window ends

SYSTEM_COLUMNS = (["time", "v(vref)", "v(test)", "v(xdut.vbe)", "v(xdut.vptat)", "v(vdda)", "i(vpin)"]
                  + [f"v(xdut.{line}{suffix})" for line in CONTROL_LINES for suffix in ("_h", "_hb")])

# KNEE TRIM
# VREF step of code +15 in normal mode, from the model at each corner's temperature and supply, with the
# parameters that the model bench fitted on the schematic core (trim_step_mv of signoff sim
# signoff/bgr.toml model --schematic): (C, V, step in V)
TRIM_CODE = 15
TRIM_MODEL_STEP = {"tt": (27.0, 3.3, 4.5642e-3), "ss_cold": (-40.0, 3.0, 0.0449e-3), "ff_hot": (105.0, 3.6, 13.4297e-3)}
# The model leaves out that R4 also degenerates M1 to M3, which moves VREF by 0.2 to 0.3 mV at code +15
# with M6 off, and it counts the switches at code 0 only. Its knee reads the hottest steps up to 13 % high.
TRIM_TOLERANCE = (0.5e-3, 0.15)  # absolute, and relative to the model's step
TRIM_RETURN = 0.2e-3  # code 0 written again against code 0 before
# Window of each code written back to 0, and the code that it follows
CODE_ZERO_AGAIN = {"untrim": "knee code +15", "untrim_minus16": "knee code -16", "untrim_minus1": "knee code -1",
                   "slope_back_plus31": "slope code +31", "slope_back_minus32": "slope code -32",
                   "slope_back_minus22": "slope code -22"}

# SLOPE TRIM
# VREF step of slope code +31 in normal mode, from the model at each corner's temperature and supply
# (slope_step_mv of signoff sim signoff/bgr.toml model --schematic): (C, V, step in V). The model's
# step is linear in the code.
SLOPE_CODE = 31
SLOPE_MODEL_STEP = {"tt": (27.0, 3.3, 8.0029e-3), "ss_cold": (-40.0, 3.0, 6.2049e-3),
                    "ff_hot": (105.0, 3.6, 10.1136e-3)}
# The model reads R2 and its step at the pins and met the circuit within 10 uV at each corner, so the
# tolerance stays under one code at -22 (0.2 mV at -40 C).
SLOPE_TOLERANCE = (0.05e-3, 0.02)  # absolute, and relative to the model's step
# Each code is read against code 0 in the window before the first of them.
SLOPE_REFERENCE = "untrim_minus1"
# Code -22 (101010) differs from both neighbours in every bit, so two crossed bits move it by one code
# or more from the line through the run's own steps of +31 and -32.
SLOPE_LINEARITY = 0.4  # code steps


def run_conditions():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise FigureError("SIGNOFF_CORNER is not set")
    try:
        return corner, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise FigureError(f"{error.args[0]} is not set")
    except ValueError:
        raise FigureError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number")


def model_step(steps, name, corner, temp, vdd):
    if corner not in steps:
        raise FigureError(f"no model step of the {name} at corner {corner}")
    model_temp, model_vdd, step = steps[corner]
    if abs(temp - model_temp) > 0.01 or abs(vdd - model_vdd) > 0.001:
        raise FigureError(f"the model step of the {name} at {corner} is for {model_temp:g} C and {model_vdd:g} V, "
                          f"not {temp:g} C and {vdd:g} V")
    return step


def model_trim_step(corner, temp, vdd):
    return model_step(TRIM_MODEL_STEP, "trim", corner, temp, vdd)


def model_slope_step(corner, temp, vdd):
    return model_step(SLOPE_MODEL_STEP, "slope", corner, temp, vdd)


def sample(table, column, end, span=2e-6):
    values = [v for t, v in zip(table["time"], table[column]) if end - span <= t <= end]
    if not values:
        raise FigureError(f"no samples of {column} before {end * 1e6:.0f} us")
    return sum(values) / len(values)


def line_problems(at, mode):
    vdda = at["v(vdda)"]
    if vdda < VDDA_MIN:
        return [f"vdda at {vdda:.3f} V in mode {mode}"]
    problems = []
    for line, level in zip(CONTROL_LINES, CONTROL_LEVELS[mode]):
        for suffix, high in (("_h", level), ("_hb", 1 - level)):
            value = at[f"v(xdut.{line}{suffix})"]
            if high and value < (1 - LINE_MARGIN) * vdda:
                problems.append(f"{line}{suffix} at {value:.3f} V in mode {mode}, expected high")
            if not high and value > LINE_MARGIN * vdda:
                problems.append(f"{line}{suffix} at {value:.3f} V in mode {mode}, expected low")
    return problems


def trim_response(table):
    """VREF step of the trim code against code 0 just before, and what is left in each window once code 0
    is back."""
    before = sample(table, "v(vref)", SYSTEM_WINDOWS["back"])
    left = {window: sample(table, "v(vref)", SYSTEM_WINDOWS[window]) - before for window in CODE_ZERO_AGAIN}
    return sample(table, "v(vref)", SYSTEM_WINDOWS["trim"]) - before, left


def slope_response(table):
    """VREF step of each slope code against code 0 before the slope codes."""
    before = sample(table, "v(vref)", SYSTEM_WINDOWS[SLOPE_REFERENCE])
    return {window: sample(table, "v(vref)", SYSTEM_WINDOWS[window]) - before for window in SLOPE_CODES}


def slope_codes_response(folder):
    """VREF steps of the slope codes against code 0 from the operating points of the codes bench,
    which writes one file a code."""
    values = {}
    for code in [0] + list(SLOPE_CODES.values()):
        table = read_table(os.path.join(folder, f"slope_code{code}.txt"), ["v(vref)"])
        if len(table["v(vref)"]) != 1:
            raise FigureError(f"slope code {code}: not one operating point")
        values[code] = table["v(vref)"][0]
    check_valid("VREF", list(values.values()))
    return {window: values[code] - values[0] for window, code in SLOPE_CODES.items()}


def knee_code_response(folder):
    """VREF step of knee code +15 against code 0 from the operating points of the codes bench."""
    steps = []
    for name in ("slope_code0.txt", f"knee_code{TRIM_CODE}.txt"):
        table = read_table(os.path.join(folder, name), ["v(vref)"])
        if len(table["v(vref)"]) != 1:
            raise FigureError(f"{name}: not one operating point")
        steps.append(table["v(vref)"][0])
    check_valid("VREF", steps)
    return steps[1] - steps[0]


def knee_problems(step, model_step):
    allowed = TRIM_TOLERANCE[0] + TRIM_TOLERANCE[1] * abs(model_step)
    if abs(step - model_step) > allowed:
        return [f"knee code {TRIM_CODE:+d} moved VREF by {step * 1e3:.3f} mV, the model {model_step * 1e3:.3f} mV, "
                f"allowed {allowed * 1e3:.2f} mV apart"]
    return []


def slope_problems(steps, model_step):
    """Each slope code's step against the model's, and code -22 against the line through codes +31 and -32."""
    problems = []
    per_code = model_step / SLOPE_CODE
    for window, code in SLOPE_CODES.items():
        model = code * per_code
        allowed = SLOPE_TOLERANCE[0] + SLOPE_TOLERANCE[1] * abs(model)
        if abs(steps[window] - model) > allowed:
            problems.append(f"slope code {code:+d} moved VREF by {steps[window] * 1e3:.3f} mV, the model "
                            f"{model * 1e3:.3f} mV, allowed {allowed * 1e3:.2f} mV apart")
    # Differences between the codes leave out the reading at code 0.
    line = (steps["slope_plus31"] - steps["slope_minus32"]) / 63
    miss = steps["slope_minus22"] - steps["slope_minus32"] - 10 * line
    if line <= 0 or abs(miss) > SLOPE_LINEARITY * line:
        problems.append(f"slope code -22 moved VREF by {steps['slope_minus22'] * 1e3:.3f} mV, "
                        f"{miss * 1e3:+.3f} mV off the line through codes +31 and -32 "
                        f"({line * 1e3:.4f} mV a code)")
    return problems


def system_checks(table, temp, trim_step, slope_step):
    at = {name: {column: sample(table, column, end) for column in table if column != "time"}
          for name, end in SYSTEM_WINDOWS.items()}
    problems = []

    def expect(condition, text):
        if not condition:
            problems.append(text)

    for mode in SYSTEM_WINDOWS:
        problems += line_problems(at[mode], mode)
    normal = at["normal"]["v(vref)"]
    expect(VREF_VALID[0] <= normal <= VREF_VALID[1], f"VREF {normal:.4f} V after start-up")
    expect(abs(at["normal"]["v(test)"]) < 0.05, "test pin driven in normal mode")
    for mode, node in (("vref", "v(vref)"), ("vbe", "v(xdut.vbe)"), ("vptat", "v(xdut.vptat)")):
        error = at[mode]["v(test)"] - at[mode][node]
        expect(abs(error) < PIN_ERROR, f"test pin misses {node} by {error * 1e3:.2f} mV")
    step = at["vref"]["v(vref)"] - at["m6off"]["v(vref)"]
    if temp >= HOT:
        expect(2e-3 <= step <= 20e-3, f"m6off step {step * 1e3:.2f} mV at {temp} C, expected 2 to 20 mV")
    else:
        expect(-0.5e-3 <= step <= 2e-3, f"m6off step {step * 1e3:.2f} mV at {temp} C, expected -0.5 to 2 mV")
    chop = at["chop"]["v(vref)"] - at["vref"]["v(vref)"]
    expect(abs(chop) <= 10e-3, f"chop step {chop * 1e3:.2f} mV")
    for mode in ("m6off", "chop", "dropped"):
        error = at[mode]["v(test)"] - at[mode]["v(vref)"]
        expect(abs(error) < PIN_ERROR, f"test pin misses VREF by {error * 1e3:.2f} mV in mode {mode}")
    drift = at["dropped"]["v(vref)"] - at["chop"]["v(vref)"]
    expect(abs(drift) < 0.5e-3, f"15-bit frame changed VREF by {drift * 1e3:.2f} mV")
    back = at["back"]["v(vref)"] - normal
    expect(abs(back) < 1e-3, f"VREF back in normal mode differs by {back * 1e3:.2f} mV")
    step, left = trim_response(table)
    allowed = TRIM_TOLERANCE[0] + TRIM_TOLERANCE[1] * abs(trim_step)
    expect(abs(step - trim_step) <= allowed, f"trim {TRIM_CODE:+d} moved VREF by {step * 1e3:.3f} mV, "
           f"the model {trim_step * 1e3:.3f} mV, allowed {allowed * 1e3:.2f} mV apart")
    for window, code in CODE_ZERO_AGAIN.items():
        back = left[window]
        expect(abs(back) < TRIM_RETURN, f"VREF back at code 0 after {code} differs by {back * 1e3:.3f} mV")
    problems += slope_problems(slope_response(table), slope_step)
    for mode in NORMAL_WINDOWS:
        current = at[mode]["i(vpin)"]
        expect(abs(current) < PIN_RELEASED, f"macro drives {current * 1e9:.1f} nA into the pin in mode {mode}")
    return normal, problems


# MODE-CHANGE TRANSIENTS
def last_outside(rows, level, band):
    last = None
    for time, value in rows:
        if abs(value - level) > band:
            last = time
    return last


def recovery(table, start, end):
    """Lowest and highest VREF after a change at start, and the times until it stays within 1 % and within
    0.1 mV of its level at end. The bands that VREF leaves in the last SETTLE_HOLD of the window are listed."""
    rows = [(t, v) for t, v in zip(table["time"], table["v(vref)"]) if start <= t <= end]
    if len(rows) < 2:
        raise FigureError(f"no record from {start * 1e6:.2f} to {end * 1e6:.2f} us")
    settled = sample(table, "v(vref)", end)
    check_valid("settled VREF", [settled])
    result = {"low": min(value for _, value in rows), "high": max(value for _, value in rows)}
    late = []
    for name, band in (("settle", SETTLE_BAND * settled), ("settle_fine", FINE_BAND)):
        last = last_outside(rows, settled, band)
        result[name] = 0.0 if last is None else last - start
        if last is not None and last > end - SETTLE_HOLD:
            late.append(name)
    return result, late


def mode_transients(table):
    start_up = [v for t, v in zip(table["time"], table["v(vref)"]) if t <= FIRST_FRAME]
    if not start_up or table["time"][-1] < max(SYSTEM_WINDOWS.values()) - 1e-9:
        raise FigureError("record does not cover the sequence")
    figures = [("vref_peak_v", max(start_up))]
    problems = []
    settles = {"settle": [], "settle_fine": []}
    bands = {"settle": f"{SETTLE_BAND:.0%}", "settle_fine": f"{FINE_BAND * 1e3:g} mV"}
    for name, (start, window) in MODE_CHANGES.items():
        result, late = recovery(table, start, SYSTEM_WINDOWS[window])
        figures.append((f"low_{name}_v", result["low"]))
        figures.append((f"high_{name}_v", result["high"]))
        for kind in settles:
            figures.append((f"{kind}_{name}_us", result[kind] * 1e6))
            settles[kind].append(result[kind] * 1e6)
        for kind in late:
            problems.append(f"VREF not within {bands[kind]} for the last {SETTLE_HOLD * 1e6:.0f} us after {name}")
    figures.append(("settle_max_us", max(settles["settle"])))
    figures.append(("settle_fine_max_us", max(settles["settle_fine"])))
    return figures, problems


FAST_RAMP_END = 11e-6
IDD_WINDOW = (300e-6, 400e-6)


def average_current(table, start, stop):
    rows = [(t, -i, v) for t, i, v in zip(table["time"], table["i(vdda_src)"], table["v(vref)"]) if start <= t <= stop]
    if len(rows) < 2:
        raise FigureError("window holds fewer than two samples")
    check_valid("VREF", [v for _, _, v in rows])
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(rows, rows[1:]))
    return area / (rows[-1][0] - rows[0][0])


# RESTART
# Each case of benches/restart.sp, one after the other in one record: the time at which vdda leaves its
# running level, the time that it then stays at the case's level, and that level (V). vdda reaches the
# level 2 us after it leaves, comes back on the 10 us ramp, and the next case starts 80 us after the ramp.
RESTART_CASES = {"off5": (100e-6, 5e-6, 0.0), "off20": (197e-6, 20e-6, 0.0), "off100": (309e-6, 100e-6, 0.0),
                 "dip03": (501e-6, 20e-6, 0.3), "dip06": (613e-6, 20e-6, 0.6)}
RESTART_FALL = 2e-6
RESTART_RAMP = 10e-6
RESTART_RECORD = 80e-6  # after the ramp
RESTART_SUPPLY = 0.02  # V, the supply's level against the case's


def restart_settle_us(table, start, off, low, supply, level):
    """Settling after the ramp of one restart case against VREF's running level, and whether VREF settled
    before the next case. A case that did not settle reads as the whole 80 us, which its time to settle
    exceeds."""
    ramp_start = start + RESTART_FALL + off
    ramp_end = ramp_start + RESTART_RAMP
    end = ramp_end + RESTART_RECORD
    if table["time"][-1] < end - 1e-9:
        raise FigureError(f"record ends before {end * 1e6:.0f} us")
    for name, value, wanted in (("left", sample(table, "v(vdda)", start), supply),
                                ("low", sample(table, "v(vdda)", ramp_start), low),
                                ("returned", sample(table, "v(vdda)", ramp_end + 2e-6), supply)):
        if abs(value - wanted) > RESTART_SUPPLY:
            raise FigureError(f"vdda {name} at {value:.3f} V in the case from {start * 1e6:.0f} us, "
                              f"the case needs {wanted:.3f} V")
    rows = [(t, v) for t, v in zip(table["time"], table["v(vref)"]) if start <= t < end]
    value = settle_us([t for t, _ in rows], [v for _, v in rows], level, ramp_end, open_end=True)
    if value is None:
        return RESTART_RECORD * 1e6, False
    return value, True


def restart_settle_times(table):
    """Each case's settling against the supply and VREF that ran before the first case."""
    first = min(start for start, _, _ in RESTART_CASES.values())
    supply, level = sample(table, "v(vdda)", first), sample(table, "v(vref)", first)
    return {case: restart_settle_us(table, *shape, supply, level) for case, shape in RESTART_CASES.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    args = parser.parse_args(argv)
    try:
        post(args.bench)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
