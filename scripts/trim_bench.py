#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402
import model_fit  # noqa: E402
import process_mc  # noqa: E402
import solver  # noqa: E402

# INSERTIONS
# The tester's conditions, whatever the corner that the die is judged at afterwards.
INSERTION_VDD = 3.3
HOT_C = 85.0
COLD_C = 25.0
KNEE_CODES = solver.KNEE_CODES
SLOPE_CODES = solver.SLOPE_CODES
# The slope readings take the bottom code and code 0, which differ in one line, since the
# ladder's taps are equal steps and the line between them holds for every code.
SLOPE_CODES_READ = (-32, 0)
# A reading at the chosen slope code must lie within this many code steps of the line.
SLOPE_CHECK_STEPS = 2.0
# Resolution of the tester's readings: the knee flow reads to 0.1 mV, the slope readings
# are averaged to 10 uV, since one slope code moves VREF(85 C) - VREF(25 C) by about 50 uV.
KNEE_RESOLUTION_V = 1e-4
SLOPE_RESOLUTION_V = 1e-5

# CONSTANTS OF THE PROCEDURES
# Set on the nominal die and the tuning dies (seeds 1 to 40, `make trim-study`), never on the
# judging dies that the Monte Carlo rows and the datasheet quote (doc/trim.md).
STEP_TARGET_MV = 6.39       # m6off step of the nominal die at code 0 and 85 C, both flows
SLOPE_TARGET = -0.1125      # VREF(85 C) - VREF(25 C) over the thermometer's change, M6 off (tuning dies)
SLOPE_PER_STEP_MV = -0.01   # change of the slope target for each mV of knee step left over (tuning dies)
# Judging dies are drawn with the sample number plus this offset as their seed.
JUDGING_SEEDS = 1000

SPICE_TIMEOUT_S = 600
# The study writes the TC of every slope code at the chosen knee code here, in the run folder.
SLOPE_TABLE = "slope_tc.txt"
SWEEP = solver.SWEEP


class BenchError(Exception):
    pass


# PROCEDURES
def quantize(value, resolution):
    return round(value / resolution) * resolution


def successive_approximation(step_at, target, codes=KNEE_CODES):
    """The code whose m6off step lies nearest the target, found as a tester would:
    bisection over the offset-binary code, then the nearer of the two codes that
    bracket the target. step_at(code) reads the step in mV; it must rise with the code."""
    low, high = codes
    span = high - low + 1
    if span & (span - 1):
        raise BenchError("the code range is not a power of two")
    steps = {}

    def read(code):
        if code not in steps:
            steps[code] = step_at(code)
        return steps[code]

    offset = 0
    bit = span // 2
    while bit:
        trial = offset + bit
        if read(low + trial) <= target:
            offset = trial
        bit //= 2
    code = low + offset
    if read(code) <= target and code < high:
        if abs(read(code + 1) - target) < abs(read(code) - target):
            code += 1
    return code, steps


def check_monotonic(steps, name="the m6off step"):
    codes = sorted(steps)
    for lower, upper in zip(codes, codes[1:]):
        if steps[upper] < steps[lower]:
            raise BenchError(f"{name} falls from {steps[lower]:.3f} mV at code {lower} "
                             f"to {steps[upper]:.3f} mV at code {upper}")


def thermometer(readings):
    """The PTAT drop V(vref) - V(vptat) at the upper slope code read, mean of both chopper phases."""
    return ((readings["top0"] - readings["ptat0"]) + (readings["top1"] - readings["ptat1"])) / 2


def slope_ratios(cold, hot):
    """dV / dP at the two slope codes read: VREF with M6 off, hot minus cold, over the change of
    the thermometer between the insertions."""
    change = thermometer(hot) - thermometer(cold)
    if change <= 0:
        raise BenchError(f"the thermometer falls from the cold to the hot insertion ({change * 1e3:.3f} mV)")
    return (hot["bottom"] - cold["bottom"]) / change, (hot["top0"] - cold["top0"]) / change


def slope_line(bottom, top, code, read=SLOPE_CODES_READ):
    """The value at a slope code on the line through the values at the two codes read."""
    low, high = read
    return bottom + (code - low) / (high - low) * (top - bottom)


def code_from_ratios(bottom, top, target, codes=SLOPE_CODES, read=SLOPE_CODES_READ):
    """The slope code whose ratio lies nearest the target, the ratio being a straight line in the
    code through its values at the two codes read. Returns the code and the code before rounding and
    clamping, which tells a saturated code."""
    if top == bottom:
        raise BenchError("the slope code does not move the ratio")
    low, high = read
    exact = low + (target - bottom) / (top - bottom) * (high - low)
    return min(codes[1], max(codes[0], int(math.floor(exact + 0.5)))), exact


def slope_code(cold, hot, target):
    """The slope code from both insertions' readings. The taps are equal steps of one ladder, so
    the ratio is a straight line in the code."""
    return code_from_ratios(*slope_ratios(cold, hot), target)


def slope_check(readings, code, reading, read=SLOPE_CODES_READ, steps=SLOPE_CHECK_STEPS):
    """Whether a reading at the chosen code lies on the line of the two codes read, within the
    given number of code steps. An open ladder element or a stuck line of the tree fails it."""
    step = (readings["top0"] - readings["bottom"]) / (read[1] - read[0])
    return abs(reading - slope_line(readings["bottom"], readings["top0"], code, read)) <= steps * abs(step)


# BENCH
class Bench:
    def __init__(self, process, sources=process_mc.SOURCES, typical=False, seed_offset=0):
        self.root = os.getcwd()
        self.folder = solver.environment("SIGNOFF_DIR")
        netlist = solver.environment("SIGNOFF_NETLIST")
        self.vdd = solver.number("SIGNOFF_VDD")
        self.vccd = solver.number("SIGNOFF_VCCD")
        self.readings = {}
        self.sweeps = {}
        self.refine = True
        self.process = process
        header_path = solver.environment("SIGNOFF_HEADER")
        try:
            with open(header_path) as handle:
                header = handle.read()
        except OSError as error:
            raise BenchError(f"{header_path}: {error.strerror}")
        compact = header.replace(" ", "")
        if typical and "MC_MM_SWITCH=0" not in compact:
            raise BenchError("the header draws mismatch; run the typical die with --samples 0")
        self.seed = None
        if process:
            if "MC_MM_SWITCH=1" not in compact:
                raise BenchError("the header draws no mismatch; run this bench with samples")
            self.seed = int(solver.number("SIGNOFF_SEED")) + seed_offset
            header = reseeded(header, self.seed)
            header, _ = process_mc.drawn_header(header, self.folder, self.seed, sources)
        self.header = os.path.join(self.folder, "robust_header.spice")
        self.log = open(os.path.join(self.folder, "trim.log"), "w")
        # Plain Newton converges from a nodeset of the same controls from -40 to 105 C in normal mode
        # (each sweep's codes get a family of their own), and at the same temperature in test mode,
        # where the chopper's phase must match too.
        self.circuit = solver.Circuit(self.folder, header, netlist, self.root, self.log, {})
        self.circuit.family("test", (COLD_C, HOT_C), self.controls(INSERTION_VDD, 1))
        self.circuit.family("test_chop", (COLD_C, HOT_C), self.controls(INSERTION_VDD, 1, m6off=1, chop=1))

    def controls(self, vdd, test_mode=0, select="vref", m6off=0, chop=0, knee=0, slope=0):
        return solver.controls(vdd, self.vccd, test_mode, select, m6off, chop, knee, slope)

    # READINGS
    def pin(self, temp, select="vref", m6off=0, chop=0, knee=0, slope=0, gmin=False):
        """The test pin at an insertion. A reading already taken is not simulated again. With gmin,
        the reading skips the nodeset, from which plain Newton does not reach a state with many
        lines changed."""
        key = (temp, select, m6off, chop, knee, slope)
        if key not in self.readings:
            controls = self.controls(INSERTION_VDD, 1, select, m6off, chop, knee, slope)
            family = None if gmin else ("test_chop" if chop else "test")
            point = self.circuit.point(family, controls, temp, ["v(test)", "v(vref)", "v(xdut.vptat)", "v(xdut.vbe)"])
            figures.check_valid("VREF", [point["v(vref)"]])
            node = {"vref": "v(vref)", "vbe": "v(xdut.vbe)", "vptat": "v(xdut.vptat)"}[select]
            error = point["v(test)"] - point[node]
            if abs(error) > 5e-3:
                raise BenchError(f"the test pin is {error * 1e3:.2f} mV from {select} at {temp:g} C")
            self.readings[key] = point["v(test)"]
        return self.readings[key]

    def step_mv(self, temp, knee, resolution):
        on = quantize(self.pin(temp, knee=knee), resolution)
        off = quantize(self.pin(temp, m6off=1, knee=knee), resolution)
        return (on - off) * 1e3

    def slope_readings(self, temp, knee):
        """VREF with M6 off at both slope codes that the procedure reads, and the thermometer's
        four readings, at the knee code already chosen."""
        low, high = SLOPE_CODES_READ
        reading = {"bottom": self.pin(temp, m6off=1, knee=knee, slope=low),
                   "top0": self.pin(temp, m6off=1, knee=knee, slope=high),
                   "ptat0": self.pin(temp, "vptat", m6off=1, knee=knee, slope=high),
                   "top1": self.pin(temp, m6off=1, chop=1, knee=knee, slope=high),
                   "ptat1": self.pin(temp, "vptat", m6off=1, chop=1, knee=knee, slope=high)}
        return {name: quantize(value, SLOPE_RESOLUTION_V) for name, value in reading.items()}

    # SWEEPS
    def sweep(self, knee=0, slope=0, m6off=0):
        """VREF and vg from -40 to 105 C at the corner's supply, and VREF at 27 C. A sweep already
        run is not run again."""
        self.sweep_all([(knee, slope, m6off)])
        return self.sweeps[(knee, slope, m6off)]

    def sweep_all(self, states):
        """The sweeps of several states of the codes (knee, slope, m6off), each from a nodeset of its own."""
        for state in dict.fromkeys(states):
            if state not in self.sweeps:
                knee, slope, m6off = state
                table = solver.sweep(self.circuit, self.vdd, self.vccd, ["v(vref)", "v(xdut.vg)"], m6off, knee,
                                     slope, extra=[27.0], refine=self.refine)
                figures.check_valid("VREF", [table["extra"][27.0]["v(vref)"]])
                table["vref27"] = table["extra"][27.0]["v(vref)"]
                self.sweeps[state] = table

    def tc(self, knee=0, slope=0, m6off=0):
        """Box TC at the corner's supply, the lowest vg of the sweep and VREF at 27 C."""
        table = self.sweep(knee, slope, m6off)
        tc = figures.box_tc_ppm(table["temp-sweep"], table["v(vref)"])
        return tc, min(table["v(xdut.vg)"]), table["vref27"]

    def sheets(self):
        """One unit of each poly material at 27 C under this sample's draws."""
        path = os.path.join(self.folder, "sheets.sp")
        with open(path, "w") as handle:
            handle.write(f"* sheet resistances\n.include {self.header}\n.param MC_MM_SWITCH=0\n"
                         "vgp gp 0 1\nxgp gp 0 sky130_fd_pr__res_generic_po w=1 l=111.68\n"
                         "vhp hp 0 1\nxhp hp 0 0 sky130_fd_pr__res_high_po w=2 l=36.7\n"
                         ".control\nop\nlet rgp = -1/i(vgp)\nlet rhp = -1/i(vhp)\nwrdata sheets.txt rgp rhp\n"
                         ".endc\n.end\n")
        table_path = os.path.join(self.folder, "sheets.txt")
        if os.path.exists(table_path):
            os.remove(table_path)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.folder, capture_output=True, text=True,
                                timeout=SPICE_TIMEOUT_S)
        self.log.write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"sheets: ngspice exited {result.returncode}")
        table = figures.read_table(table_path, ["rgp", "rhp"])
        return table["rgp"][0], table["rhp"][0]

    def close(self):
        self.log.write(f"points solved again with gmin stepping: {self.circuit.fallbacks}\n")
        self.circuit.close()
        self.log.close()


def reseeded(header, seed):
    """The header with its mismatch seed replaced, so that a die's mismatch follows its own seed."""
    header, count = re.subn(r"^(\.option\s.*\bseed=)\d+", rf"\g<1>{seed}", header, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the header sets no seed, or more than one")
    return header


# FLOWS
def knee_flow(bench, temp=HOT_C, resolution=KNEE_RESOLUTION_V):
    """The knee code from the m6off step at the hot insertion, with the slope code at 0. The step
    does not depend on the slope code, since M6's current flows through R3 alone."""
    code, steps = successive_approximation(lambda c: bench.step_mv(temp, c, resolution), STEP_TARGET_MV)
    check_monotonic(steps)
    bench.log.write(f"steps at {temp:g} C: " + " ".join(f"{c}:{s:.4f}" for c, s in sorted(steps.items())) + "\n")
    return code, steps


def two_insertion_flow(bench, cold=COLD_C, hot=HOT_C):
    """The hot insertion first: the knee code, then VREF with M6 off at two slope codes and the
    die's own thermometer at that knee code, since the knee code moves the PTAT gain a little.
    Then the same readings at the cold insertion, the slope code, and a check reading at that
    code. cold and hot are the die's temperatures, which the procedure never uses."""
    knee, steps = knee_flow(bench, hot, SLOPE_RESOLUTION_V)
    hot_readings = bench.slope_readings(hot, knee)
    cold_readings = bench.slope_readings(cold, knee)
    target = SLOPE_TARGET + SLOPE_PER_STEP_MV * (steps[knee] - STEP_TARGET_MV)
    slope, exact = slope_code(cold_readings, hot_readings, target)
    # The check code differs from code 0 in most lines, where plain Newton fails on two dies in three.
    check = quantize(bench.pin(cold, m6off=1, knee=knee, slope=slope, gmin=True), SLOPE_RESOLUTION_V)
    bench.log.write(f"slope at {cold:g} and {hot:g} C: code {slope} ({exact:.2f}), "
                    f"ratios {slope_ratios(cold_readings, hot_readings)}\n")
    return knee, slope, exact, steps, slope_check(cold_readings, slope, check)


def trimmed(bench, args):
    """Both flows and the TC after each, with the figures at code 0 and the study's readings as asked.
    The readings come first and the sweeps last, so that each nodeset session starts once."""
    if args.no_trim:
        tc0, _, vref0 = bench.tc()
        return [("tc_untrimmed_ppm", tc0), ("vref_v", vref0)]
    if args.insertion_only:
        return insertion_error(bench) + ([("seed", bench.seed)] if bench.process else [])
    if args.one_insertion:
        knee1, steps1 = knee_flow(bench)
        bench.sweep_all([(0, 0, 0), (knee1, 0, 0)])
        tc0, _, vref0 = bench.tc()
        tc1, vg1, vref1 = bench.tc(knee1)
        return [("tc_untrimmed_ppm", tc0), ("vref_v", vref0), ("tc_ppm", tc1), ("vg_min_v", vg1),
                ("vref1_v", vref1), ("code", knee1), ("step_mv", steps1[knee1]), ("step0_mv", steps1[0]),
                ("worse1", int(tc1 > tc0))]

    knee1, steps1 = knee_flow(bench)
    knee2, slope2, exact, steps2, on_line = two_insertion_flow(bench)
    # the amplifier screen of the production test, with M6 off, whose reading in phase 0 the knee
    # search has taken at code 0
    chop = (bench.pin(HOT_C, m6off=1, chop=1) - bench.pin(HOT_C, m6off=1)) * 1e3

    bench.sweep_all([(0, 0, 0), (knee1, 0, 0), (knee2, slope2, 0)])
    tc0, _, vref0 = bench.tc()
    tc1, vg1, vref1 = bench.tc(knee1)
    tc2, vg2, vref2 = bench.tc(knee2, slope2)
    results = [("tc_untrimmed_ppm", tc0), ("vref_v", vref0),
               ("tc_ppm", tc1), ("vg_min_v", vg1), ("vref1_v", vref1), ("code", knee1),
               ("step_mv", steps1[knee1]), ("step0_mv", steps1[0]), ("worse1", int(tc1 > tc0)),
               ("tc2_ppm", tc2), ("vg2_min_v", vg2), ("vref2_v", vref2), ("knee2", knee2),
               ("slope2", slope2), ("slope2_exact", exact), ("step2_mv", steps2[knee2]),
               ("worse2", int(tc2 > tc0)), ("slope_check_failures", int(not on_line)), ("chop_mv", chop)]

    if args.insertion_error:
        results += insertion_error(bench)

    if args.study:
        results += study(bench, knee2, slope2)
    if bench.process:
        sheets = bench.sheets()
        results += [("generic_po_ohm", sheets[0]), ("high_po_ohm", sheets[1]), ("seed", bench.seed)]
    return results


def insertion_error(bench):
    """The two-insertion flow with both insertions 1 C above, then 1 C below, the temperatures that the
    procedure assumes, and the larger TC after it. Both off in the same direction move the chord of the
    first-order curve along its curvature, which the thermometer does not take out."""
    codes = []
    for cold, hot in ((COLD_C + 1, HOT_C + 1), (COLD_C - 1, HOT_C - 1)):
        knee, slope, _, _, _ = two_insertion_flow(bench, cold, hot)
        codes.append((knee, slope, 0))
        bench.log.write(f"insertions at {cold:g} and {hot:g} C: knee {knee}, slope {slope}\n")
    bench.sweep_all(codes)
    return [("tc2_off_ppm", max(bench.tc(*state)[0] for state in codes))]


def study(bench, knee, slope):
    """The readings that set the procedures' constants: the slope with M6 off, the ratio at both
    slope codes read, and the TC of every slope code at the chosen knee, from the sweeps at the
    two slope codes read, on whose line VREF lies at every code."""
    bench.sweep_all([(0, 0, 1)] + [(knee, code, 0) for code in SLOPE_CODES_READ])
    sweep_off = bench.sweep(m6off=1)
    slope_off = model_fit.line_slope(sweep_off["temp-sweep"], sweep_off["v(vref)"]) * 1e6
    bottom, top = slope_ratios(bench.slope_readings(COLD_C, knee), bench.slope_readings(HOT_C, knee))
    ends = [bench.sweep(knee, code)["v(vref)"] for code in SLOPE_CODES_READ]
    tcs = {}
    for code in range(SLOPE_CODES[0], SLOPE_CODES[1] + 1):
        vref = [slope_line(a, b, code) for a, b in zip(*ends)]
        tcs[code] = figures.box_tc_ppm(SWEEP, vref)
    best = min(tcs, key=tcs.get)
    with open(os.path.join(bench.folder, SLOPE_TABLE), "w") as handle:
        handle.write("".join(f"{code} {tc:.4f}\n" for code, tc in sorted(tcs.items())))
    return [("slope_m6off_uv_k", slope_off), ("tc_m6off_ppm", figures.box_tc_ppm(SWEEP, sweep_off["v(vref)"])),
            ("ratio_bottom", bottom), ("ratio_top", top), ("best_slope", best), ("tc_best_ppm", tcs[best]),
            ("tc2_line_ppm", tcs[slope])]


def typical(bench):
    """The figures of the nominal die at code 0 that set the procedures' targets."""
    tc, _, vref = bench.tc()
    step = bench.step_mv(HOT_C, 0, SLOPE_RESOLUTION_V)
    _, ratio = slope_ratios(bench.slope_readings(COLD_C, 0), bench.slope_readings(HOT_C, 0))
    return [("tc_untrimmed_ppm", tc), ("vref_v", vref), ("step0_mv", step), ("ratio0", ratio)]


def formatted(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the trim procedures, and the TC before and after each")
    parser.add_argument("--process", action="store_true",
                        help="draw the kit's process statistics for this sample as well")
    parser.add_argument("--judging", action="store_true",
                        help=f"draw the judging dies, seeds {JUDGING_SEEDS + 1} on, instead of the tuning dies")
    parser.add_argument("--no-trim", action="store_true", help="the figures at code 0 alone")
    parser.add_argument("--sources", default=",".join(process_mc.SOURCES),
                        help="process and mismatch groups left in, with --process")
    parser.add_argument("--insertion-error", action="store_true",
                        help="also the two-insertion flow with each insertion 1 C off, and the TC after it")
    parser.add_argument("--one-insertion", action="store_true",
                        help="the one-insertion flow alone, without its chop step")
    parser.add_argument("--insertion-only", action="store_true",
                        help="the two-insertion flow with each insertion 1 C off alone")
    parser.add_argument("--study", action="store_true",
                        help="also the readings that set the procedures' constants")
    parser.add_argument("--typical", action="store_true",
                        help="the nominal die, without the process draw (run with --samples 0): "
                             "its TC, VREF, m6off step and slope ratio at code 0")
    args = parser.parse_args(argv)
    sources = tuple(name for name in args.sources.split(",") if name)
    bench = None
    try:
        if set(sources) - set(process_mc.SOURCES) or not sources:
            raise BenchError(f"sources must be some of {', '.join(process_mc.SOURCES)}")
        if sources != process_mc.SOURCES and not args.process:
            raise BenchError("--sources needs --process")
        if args.judging and not args.process:
            raise BenchError("--judging needs --process")
        if args.typical and (args.judging or args.study or args.no_trim or args.insertion_error
                             or args.insertion_only):
            raise BenchError("--typical takes no other figures")
        if args.no_trim and (args.study or args.insertion_error or args.insertion_only):
            raise BenchError("--study and the insertion error need the trim")
        if (args.insertion_only or args.one_insertion) and (args.study or args.insertion_error or args.no_trim
                                                             or (args.insertion_only and args.one_insertion)):
            raise BenchError("--insertion-only and --one-insertion take no other figures")
        if args.typical:
            bench = Bench(False, typical=True)
            results = typical(bench)
        else:
            bench = Bench(args.process, sources, seed_offset=JUDGING_SEEDS if args.judging else 0)
            # The study reads every slope code from two sweeps on one grid, so it sweeps the full grid.
            bench.refine = not args.study
            results = trimmed(bench, args)
    except (BenchError, solver.SolverError, figures.FigureError, model_fit.FitError, process_mc.DrawError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if bench is not None:
            bench.close()
    for name, value in results:
        print(formatted(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
