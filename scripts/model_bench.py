#!/usr/bin/env python3

import argparse
import math
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures as bench_figures  # noqa: E402
import model_fit as fit  # noqa: E402
import solver  # noqa: E402

TEMPS = fit.sweep_temperatures()
BIPOLAR_CURRENTS = [0.1e-6 * 2 ** (k / 2) for k in range(13)]  # 0.1 to 6.4 uA, steps of sqrt 2
RATIO_STEPS = 6  # eight times the current
VBE_LOWEST_A = 1e-6
GATE_STEPS = [-0.02, 0.02]  # about the estimated gate voltage; the offset is linear over this
FOLLOWER_SHIFT_V = 0.85  # out less vg, near enough for the offset, which the held out sets
# With the output held, the current is linear in the input over a few millivolts about the balance.
AMPLIFIER_SWEEP = "dc vdif -0.008 0.008 0.004"
# The source and amplifier decks are the slow ones, so they run every 10 C and their results
# go into cubic fits over temperature.
BLOCK_TEMPS = fit.sweep_temperatures(-40.0, 100.0, 10.0) + [105.0]
SOURCE_LOW_V = 0.3       # the gate sweep of M1 and M3 runs from here to the supply less this
SOURCE_COARSE_V = 0.1    # coarse step, a multiple of the fine one, so both share one grid
SOURCE_FINE_V = 0.01
SOURCE_WINDOW = (0.7, 1.4)  # of the estimated core current: the balance reads within +-5 % of it
SPICE_TIMEOUT_S = 600
SUPPLY_TOLERANCE_V = 5e-3  # covers the drop on the 1 Ohm in series with the supply
# MACRO SWEEPS
# bgr_analog in benches/lib/normal.sp, solved point by point from nodesets (scripts/solver.py)
VREF = "v(vref)"
TAPS = [VREF, "v(xdut.vptat)", "v(xdut.vbe)"]
MACRO_COLUMNS = TAPS + ["v(vdda)"]
# Knee trim switches by gate net: the units that each bypasses, and its gate level at code 0.
# trim0 to trim3 carry their bits and bypass while low; trim4b carries bit 4 inverted.
TRIM_SPANS = {"trim0": 1, "trim1": 2, "trim2": 4, "trim3": 8, "trim4b": 16}
CODE_ZERO = {"trim0": "vss", "trim1": "vss", "trim2": "vss", "trim3": "vss", "trim4b": "vdda"}
CODES = (-16, 15)
KNEE_MARGIN_V = 0.05  # beyond the gate range of the lowest and highest code
R4_DROP_V = 1.0  # about I R4 at 27 C, so the switches sit near their operating point
SWITCH_SHARE_MAX = 0.01  # four switches of 360 Ohm add 0.4 %, a unit more or less 1.6 %
# SLOPE TRIM
# R2 is read at the macro's pins, with M6 off, as R3 times (VREF - VPTAT) / (VPTAT - VBE) at the lowest,
# middle and highest taps. R2 and R3 are of one material, so three temperatures carry their ratio.
SLOPE_CODES = (-32, 0, 31)
SLOPE_TEMPS = [-40.0, 32.5, 105.0]
SLOPE_STEP_SHARE = (0.0005, 0.002)  # of R2 at code 0; the ladder steps by 0.10 %
SLOPE_LINEARITY = 0.25  # code 0 against the line through the end codes, in steps
TRIM_CODE = 15  # the knee code and slope code whose model steps are printed
SLOPE_CODE = 31
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


# NETLIST

class Instance:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    def place(self, mapping, prefix):
        nodes = [mapping.get(node, f"{prefix}_{node}") for node in self.nodes]
        return " ".join([f"{self.name}_{prefix}"] + nodes + [self.model] + self.params)


class Fingers(Instance):
    """Transistors drawn as fingers: one device in the searches, every finger in a deck."""

    def __init__(self, parts):
        first = parts[0]
        super().__init__(first.name, first.nodes, first.model, first.params)
        self.parts = parts

    def place(self, mapping, prefix):
        return "\n".join(part.place(mapping, prefix) for part in self.parts)


def width(device):
    """Total drawn width of a transistor or of its fingers, in um."""
    parts = getattr(device, "parts", [device])
    total = 0.0
    for part in parts:
        values = [param.split("=", 1)[1] for param in part.params if param.startswith("w=")]
        if len(values) != 1:
            raise BenchError(f"{part.name}: no single w= parameter")
        try:
            total += float(values[0])
        except ValueError:
            raise BenchError(f"{part.name}: w={values[0]} is not a number")
    return total


def channel(device):
    return device.nodes[0], device.nodes[2]


def oriented(device, drain):
    """The same transistor with drain on the given net, which must be one end of its channel.

    An extraction names either end of a channel first, and the kit's MOS models are symmetric.
    """
    if device.nodes[0] == drain:
        return device
    if device.nodes[2] != drain:
        raise BenchError(f"{device.name}: {drain} is not an end of its channel")
    flipped = Fingers([oriented(part, drain) for part in device.parts]) if isinstance(device, Fingers) \
        else Instance(device.name, [device.nodes[2], device.nodes[1], device.nodes[0]] + device.nodes[3:],
                      device.model, device.params)
    return flipped


def source_on_body(device):
    """A transistor whose body is tied to one end of its channel, with that end as source."""
    if "fet" in device.model and device.nodes[0] == device.nodes[3] != device.nodes[2]:
        return oriented(device, device.nodes[2])
    return device


def merge_fingers(instances):
    """Transistors of one model on the same four nets become one Fingers device."""
    groups = {}
    for device in instances:
        if "fet" in device.model:
            device = source_on_body(device)
            key = (device.model, device.nodes[1], device.nodes[3], tuple(sorted(channel(device))))
        else:
            key = id(device)
        groups.setdefault(key, []).append(device)
    return [group[0] if len(group) == 1 else Fingers(group) for group in groups.values()]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckt(text, name):
    """Kit-device instances (X lines) of one subcircuit, in lower case."""
    inside = False
    instances = []
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            inside = True
            continue
        if inside and tokens[0] == ".ends":
            return instances
        if inside and tokens[0].startswith("x"):
            plain = [index for index, token in enumerate(tokens) if "=" not in token]
            model_index = plain[-1]
            if model_index < 2:
                raise BenchError(f"{name}: cannot read instance line '{line}'")
            instances.append(Instance(tokens[0], tokens[1:model_index], tokens[model_index],
                                      tokens[model_index + 1:]))
    raise BenchError(f"no subcircuit {name} in the netlist")


def opened_subckt(text, name, node):
    """The subcircuit, renamed NAME_open, with one of its inner nodes made its last port."""
    body, inside = [], False
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            if node in (token.lower() for token in tokens[2:]):
                raise BenchError(f"{name}: {node} is a port already")
            body.append(" ".join([".subckt", f"{name}_open"] + tokens[2:] + [node]))
            inside = True
        elif inside and tokens[0].lower() == ".ends":
            if not any(node in (token.lower() for token in line.split()[1:]) for line in body[1:]):
                raise BenchError(f"{name} has no node {node}")
            return "\n".join(body + [f".ends {name}_open"])
        elif inside:
            body.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def amplifier_balance(sweep):
    """Input offset and vg where the held output draws no current."""
    offset = fit.zero_crossing(sweep["v-sweep"], sweep["i(vout)"])
    return offset, fit.interpolate(sweep["v-sweep"], sweep["v(vg)"], offset)


def source_span(gates, currents, targets, start, fine, label):
    """The part of a coarse gate sweep, as (low, high) on the fine grid from start, that brackets
    every target current: from the last coarse point above the largest target to the first
    below the smallest, or to the end of the sweep where a target lies beyond it. The current
    must fall as the gate rises."""
    if len(gates) != len(currents) or len(gates) < 2:
        raise BenchError(f"{label}: coarse sweep has {len(gates)} gates and {len(currents)} currents")
    if any(b <= a for a, b in zip(gates, gates[1:])):
        raise BenchError(f"{label}: coarse gates do not rise")
    if not all(math.isfinite(value) for value in currents):
        raise BenchError(f"{label}: coarse current is nan or inf")
    top, bottom = max(targets), min(targets)
    above = [index for index, value in enumerate(currents) if value >= top] or [0]
    below = [index for index, value in enumerate(currents) if value <= bottom] or [len(gates) - 1]
    if above[-1] >= below[0]:
        raise BenchError(f"{label}: M1 does not carry {bottom * 1e6:.3f} to {top * 1e6:.3f} uA within the sweep")

    def on_grid(gate):
        return start + round((gate - start) / fine) * fine

    return on_grid(gates[above[-1]]), on_grid(gates[below[0]])


def has_subckt(text, name):
    return any(line.lower().split()[:2] == [".subckt", name] for line in logical_lines(text))


class Core:
    """The devices of bgr_core that the block decks need, found by their connections."""

    def __init__(self, instances):
        # A layout dummy has its terminals on one net and carries nothing, so it is left out.
        instances = merge_fingers([device for device in instances if len(set(self.terminals(device))) > 1])
        self.instances = instances
        pmos = [device for device in instances if "pfet" in device.model]
        pnps = [device for device in instances if "pnp" in device.model]
        self.resistors = [device for device in instances if "res_" in device.model]
        sources = [device for device in pmos if device.nodes[1] == "vg"]
        emitters = {device.nodes[2] for device in pnps}
        self.m1 = self.one([device for device in sources if device.nodes[0] in emitters], "M1")
        # M3's drain feeds the slope trim's ladder, whose taps only the slope deck reads, so M3 is
        # told by its source, which drives M6's gate.
        m6_gates = {device.nodes[1] for device in pmos if "vptat" in channel(device)}
        self.m3 = self.one([device for device in sources if device is not self.m1
                            and device.nodes[2] in m6_gates], "M3")
        self.m2 = self.one([device for device in sources if device not in (self.m1, self.m3)], "M2")
        self.q_unit = self.one([device for device in pnps if device.nodes[2] == "vbe"], "Q3")
        self.qe1 = self.m1.nodes[0]
        self.rb = self.m2.nodes[0]
        q2_emitters = emitters - {self.qe1, "vbe"}
        if len(q2_emitters) != 1:
            raise BenchError("cannot tell the emitter node of Q2")
        self.qe2 = q2_emitters.pop()
        if sum(device.nodes[2] == self.qe2 for device in pnps) != 8:
            raise BenchError("Q2 is not eight units")
        self.r1 = self.chain(self.rb, self.qe2, "R1")
        self.r3 = self.chain("vptat", "vbe", "R3")
        self.r4_core, self.r4_core_switches = self.trimmed_chain("vdda", self.m1.nodes[2], "R4 of M1")
        self.r4_out, self.r4_out_switches = self.trimmed_chain("vdda", self.m3.nodes[2], "R4 of M3")
        self.r4_unit = self.r4_out[-1]
        self.r4_code_zero = len(self.r4_out) - sum(TRIM_SPANS[self.gate(device)]
                                                   for device in self.r4_out_switches if self.on_at_zero(device))
        self.m6 = self.stack(pmos, "vptat", self.m3.nodes[2])
        m6_source = self.m6[-1].nodes[2]
        stack = {device.name for device in self.m6}
        self.m6_switches = [device for device in instances
                            if device.name not in stack and m6_source in device.nodes[:3]]
        if not self.m6_switches:
            raise BenchError("M6 has no switch")
        self.pair_sides = self.input_pair([device for device in pmos if device.nodes[2] == "tail"])
        self.pair = self.pair_sides["dp"] + self.pair_sides["dn"]
        gates = {side[0].nodes[1] for side in self.pair_sides.values()}
        self.chopper = [device for device in instances if device not in self.pair
                        and ("fet" in device.model) and ({device.nodes[0], device.nodes[2]} & gates)]
        if not self.chopper:
            raise BenchError("no input chopper on the pair's gates")

    def stack(self, pmos, drain, gate):
        """M6: devices in series from the drain, all with their gates on the PTAT-squared node."""
        found = [oriented(self.one([device for device in pmos if drain in channel(device)
                                    and device.nodes[1] == gate], "M6"), drain)]
        while True:
            node = found[-1].nodes[2]
            taken = {device.name for device in found}
            step = [oriented(device, node) for device in pmos if device.name not in taken
                    and node in channel(device) and device.nodes[1] == gate]
            others = [device for device in self.instances if device.name not in taken | {d.name for d in step}
                      and node in self.terminals(device)]
            if len(step) != 1 or others:
                return found
            found.append(step[0])

    @staticmethod
    def terminals(device):
        """Nodes that carry current: a resistor's two ends, a transistor's nodes less its body."""
        return device.nodes[:2] if "res_" in device.model else device.nodes[:3]

    @staticmethod
    def input_pair(devices):
        """The devices on tail, grouped by drain; a side may be split into parallel devices."""
        sides = {}
        for device in devices:
            sides.setdefault(device.nodes[0], []).append(device)
        if sorted(sides) != ["dn", "dp"]:
            raise BenchError(f"input devices on tail drain into {', '.join(sorted(sides)) or 'nothing'}, "
                             "expected dp and dn")
        for drain, side in sides.items():
            if len({device.nodes[1] for device in side}) != 1:
                raise BenchError(f"the input devices on {drain} do not share one gate")
        widths = {drain: sum(width(device) for device in side) for drain, side in sides.items()}
        if abs(widths["dp"] - widths["dn"]) > 0.01 * max(widths.values()):
            raise BenchError(f"input devices of {widths['dp']:g} um on dp and {widths['dn']:g} um on dn")
        if sides["dp"][0].nodes[1] == sides["dn"][0].nodes[1]:
            raise BenchError("both sides of the input pair share one gate")
        return sides

    @staticmethod
    def one(found, label):
        if len(found) != 1:
            raise BenchError(f"found {len(found)} devices for {label}, expected one")
        return found[0]

    @staticmethod
    def gate(device):
        return device.nodes[1]

    @staticmethod
    def on_at_zero(device):
        return CODE_ZERO[device.nodes[1]] == "vss"

    @staticmethod
    def code_zero(mapping):
        """The trim gates tied to their code-0 levels, through the deck's own names for vss and vdda."""
        return {gate: mapping.get(level, level) for gate, level in CODE_ZERO.items()}

    def trimmed_chain(self, start, end, label):
        """R4 units in series from start to end, and the trim switches that bypass segments of it.

        A node inside the chain touches two units and at most the channel ends of switches, and
        each switch spans as many units as its code bit weighs."""
        others = {}
        for device in self.instances:
            if device in self.resistors:
                continue
            for index, node in enumerate(device.nodes):
                channel_end = "fet" in device.model and index in (0, 2)
                others.setdefault(node, []).append((device, channel_end))
        paths = []
        for first in [device for device in self.resistors if start in device.nodes[:2]]:
            path, nodes = [first], [start]
            node = first.nodes[1] if first.nodes[0] == start else first.nodes[0]
            while node != end and len(path) < 500:
                nodes.append(node)
                units = [device for device in self.resistors if node in device.nodes[:2]]
                if len(units) != 2 or not all(channel_end for _, channel_end in others.get(node, [])):
                    break
                step = [device for device in units if device is not path[-1]]
                path.append(step[0])
                node = step[0].nodes[1] if step[0].nodes[0] == node else step[0].nodes[0]
            if node == end:
                paths.append((path, nodes))
        if len(paths) != 1:
            raise BenchError(f"{label}: {len(paths)} resistor chains from {start} to {end}, expected one")
        path, nodes = paths[0]
        if any(device.model != path[0].model or device.params != path[0].params for device in path):
            raise BenchError(f"{label}: the units of the chain differ")

        # SWITCHES
        position = {node: index for index, node in enumerate(nodes)}
        touching = {id(device): device for node in nodes[1:] for device, _ in others.get(node, [])}
        switches = list(touching.values())
        found = {}
        for device in switches:
            ends = channel(device)
            if not all(node in position for node in ends):
                raise BenchError(f"{label}: {device.name} leaves the chain")
            gate = self.gate(device)
            if gate not in TRIM_SPANS or gate in found:
                raise BenchError(f"{label}: switch {device.name} on gate {gate}")
            span = abs(position[ends[0]] - position[ends[1]])
            if span != TRIM_SPANS[gate]:
                raise BenchError(f"{label}: {device.name} on {gate} spans {span} units, "
                                 f"expected {TRIM_SPANS[gate]}")
            found[gate] = device
        if sorted(found) != sorted(TRIM_SPANS):
            missing = ", ".join(sorted(set(TRIM_SPANS) - set(found)))
            raise BenchError(f"{label}: no trim switch on {missing}")
        return path, [found[gate] for gate in sorted(found)]

    def chain(self, start, end, label):
        """Resistor instances in series from start to end, through nodes that touch nothing else."""
        touches = {}
        for device in self.instances:
            nodes = device.nodes[:2] if device in self.resistors else device.nodes
            for node in nodes:
                touches[node] = touches.get(node, 0) + 1
        paths = []
        for first in [device for device in self.resistors if start in device.nodes[:2]]:
            path = [first]
            node = first.nodes[1] if first.nodes[0] == start else first.nodes[0]
            while node != end and touches.get(node) == 2 and len(path) < 500:
                step = [device for device in self.resistors
                        if device is not path[-1] and node in device.nodes[:2]]
                if len(step) != 1:
                    break
                path.append(step[0])
                node = step[0].nodes[1] if step[0].nodes[0] == node else step[0].nodes[0]
            if node == end:
                paths.append(path)
        if len(paths) != 1:
            raise BenchError(f"{label}: {len(paths)} resistor chains from {start} to {end}, expected one")
        return paths[0]


def switch_share(r4_ohm, unit_ohm, units):
    """Share of R4 at code 0 that the switches on at code 0 add to the units left in the path."""
    share = r4_ohm / (units * unit_ohm) - 1
    if not 0 < share < SWITCH_SHARE_MAX:
        raise BenchError(f"resistors: R4 at code 0 is {share:+.2%} off its {units} units, "
                         "so the trim switches are not at their code-0 levels")
    return share


# RUNNING

def tap_string(temps, drops, r3):
    """Fits of R2 at code 0 and of its step a code, and the worst departure of code 0 from the line through
    the end codes, in steps. drops maps each code of SLOPE_CODES to (VREF - VPTAT, VPTAT - VBE) lists over
    temps, read with M6 off, and r3 is R3's fit."""
    if sorted(drops) != sorted(SLOPE_CODES):
        raise BenchError(f"slope: codes {sorted(drops)}, expected {list(SLOPE_CODES)}")
    low, high = min(SLOPE_CODES), max(SLOPE_CODES)
    strings = {}
    for code, (upper, lower) in drops.items():
        if len(upper) != len(temps) or len(lower) != len(temps):
            raise BenchError(f"slope: code {code} has {len(upper)} and {len(lower)} points, expected {len(temps)}")
        if min(upper) <= 0 or min(lower) <= 0:
            raise BenchError(f"slope: code {code} has VREF under VPTAT or VPTAT under VBE")
        strings[code] = [a / b * fit.resistor(r3, temp) for a, b, temp in zip(upper, lower, temps)]
    steps = [(b - a) / (high - low) for a, b in zip(strings[low], strings[high])]
    if min(steps) <= 0:
        raise BenchError("slope: the highest code does not raise R2 above the lowest")
    shares = [step / middle for step, middle in zip(steps, strings[0])]
    if not SLOPE_STEP_SHARE[0] <= min(shares) <= max(shares) <= SLOPE_STEP_SHARE[1]:
        raise BenchError(f"slope: a step is {min(shares):.3%} to {max(shares):.3%} of R2, expected "
                         f"{SLOPE_STEP_SHARE[0]:.2%} to {SLOPE_STEP_SHARE[1]:.2%}")
    departure = max(abs(middle - (first - low * step)) / step
                    for middle, first, step in zip(strings[0], strings[low], steps))
    if departure > SLOPE_LINEARITY:
        raise BenchError(f"slope: code 0 lies {departure:.2f} steps off the line through codes {low} and {high}")
    return fit.fit_resistor(temps, strings[0]), fit.fit_resistor(temps, steps), departure


def step_at(temps, base, moved, temp):
    """VREF step between two model sweeps at one temperature, interpolated between sweep points."""
    return fit.interpolate(temps, [b - a for a, b in zip(base, moved)], temp)


def check_supply(values, supply, label):
    """vdda over a sweep, which must sit at the supply asked for."""
    if not values:
        raise BenchError(f"{label}: no reading of vdda")
    if any(abs(value - supply) > SUPPLY_TOLERANCE_V for value in values):
        raise BenchError(f"{label}: vdda ran at {min(values):.4f} to {max(values):.4f} V, not {supply:g} V")


def taps_at(table, temps, columns=TAPS):
    """The columns at the given temperatures, from a sweep of scripts/solver.py: its main points
    or, where a temperature is not among them, its extra points."""
    result = {name: [] for name in columns}
    for temp in temps:
        rows = [index for index, value in enumerate(table["temp-sweep"]) if abs(value - temp) < 1e-6]
        extra = [point for value, point in table["extra"].items() if abs(value - temp) < 1e-6]
        if rows:
            point = {name: table[name][rows[0]] for name in columns}
        elif extra:
            point = extra[0]
        else:
            raise BenchError(f"no point at {temp:g} C")
        for name in columns:
            result[name].append(point[name])
    return result


def off_grid(temps, grid):
    return [temp for temp in temps if all(abs(temp - value) >= 1e-6 for value in grid)]


class Bench:
    def __init__(self):
        self.root = os.getcwd()
        self.header = self.environment("SIGNOFF_HEADER")
        self.netlist_path = self.environment("SIGNOFF_NETLIST")
        self.folder = self.environment("SIGNOFF_DIR")
        self.corner = self.environment("SIGNOFF_CORNER")
        try:
            self.vdd = float(self.environment("SIGNOFF_VDD"))
            self.vccd = float(self.environment("SIGNOFF_VCCD"))
            self.temp = float(self.environment("SIGNOFF_TEMP"))
        except ValueError:
            raise BenchError("SIGNOFF_VDD, SIGNOFF_VCCD or SIGNOFF_TEMP is not a number")
        # the corner's supply first; the range's other ends give the line terms and the second figure
        self.supplies = fit.supply_points(self.vdd)
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        try:
            with open(self.netlist_path) as handle:
                self.netlist = handle.read()
            with open(self.header) as handle:
                self.header_text = handle.read()
        except OSError as error:
            raise BenchError(f"{error.filename}: {error.strerror}")
        if not has_subckt(self.netlist, "bgr_bias"):
            raise BenchError("bgr_bias is not in the netlist")
        self.core = Core(read_subckt(self.netlist, "bgr_core"))
        read_subckt(self.netlist, "bgr_ea")
        self.ea_opened = opened_subckt(self.netlist, "bgr_ea", "out")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{self.root}' )\n")
        # The source and correction decks converge by plain Newton, which the sign-off header skips for
        # the macro's sake. At reltol 1e-5 it gives the gmin-stepped currents to 2e-9 in a fifth of the
        # time. The amplifier deck is slower that way and keeps the sign-off header.
        self.newton_header = os.path.join(self.folder, "newton_header.spice")
        with open(self.newton_header, "w") as handle:
            handle.write(solver.fast_header(self.header_text))
        self.log = open(os.path.join(self.folder, "model_bench.log"), "w")

    @staticmethod
    def environment(name):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        return value

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def spice(self, name, body, outputs, header=None):
        """Runs a deck and returns the paths of its output files."""
        path = os.path.join(self.folder, name + ".sp")
        for output in outputs:
            if os.path.exists(os.path.join(self.folder, output)):
                os.remove(os.path.join(self.folder, output))
        with open(path, "w") as handle:
            handle.write(f"* bgr model bench: {name}\n.include {header or self.header}\n"
                         f".include {self.netlist_path}\n{body}\n.end\n")
        started = time.time()
        try:
            run = subprocess.run(["ngspice", "-b", path], cwd=self.folder, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True, timeout=SPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice timed out")
        with open(path[:-3] + ".log", "w") as handle:
            handle.write(run.stdout)
        self.note(f"{name}: ngspice {time.time() - started:.1f} s")
        if run.returncode != 0:
            raise BenchError(f"{name}: ngspice exited {run.returncode}")
        # A failed sweep leaves the previous plot in place, and wrdata would write that one.
        for line in run.stdout.splitlines():
            text = line.strip().lower()
            failed = text.startswith(("error", "doanalyses:"))
            if failed or "aborted" in text or "interrupted" in text:
                raise BenchError(f"{name}: {line.strip()}")
        return [os.path.join(self.folder, output) for output in outputs]

    # MACRO SWEEPS

    def macro(self):
        """VREF of bgr_analog from -40 to 105 C with M6 on at every supply point and with M6 off at
        the corner's supply, and its taps at SLOPE_TEMPS at each slope code with M6 off."""
        folder = os.path.join(self.folder, "macro")
        os.makedirs(folder, exist_ok=True)
        started = time.time()
        with open(os.path.join(folder, "solver.log"), "w") as log:
            circuit = solver.Circuit(folder, self.header_text, os.path.abspath(self.netlist_path), self.root,
                                     log, {})
            try:
                result = self.macro_sweeps(circuit)
            finally:
                circuit.close()
        self.note(f"macro: {time.time() - started:.1f} s, {circuit.fallbacks} points solved again "
                  "with gmin stepping")
        return result

    def macro_sweeps(self, circuit):
        def run(supply, m6off=0, slope=0, temps=TEMPS, extra=()):
            table = solver.sweep(circuit, supply, self.vccd, MACRO_COLUMNS, m6off=m6off, slope=slope,
                                 temps=temps, extra=extra)
            seen = table["v(vdda)"] + [point["v(vdda)"] for point in table["extra"].values()]
            label = f"macro at {supply:g} V, m6off {m6off}, slope code {slope}"
            check_supply(seen, supply, label)
            points = list(zip(table["temp-sweep"], table[VREF]))
            points += [(temp, point[VREF]) for temp, point in table["extra"].items()]
            self.note(f"{label}: VREF " + " ".join(f"{temp:g}:{value:.9f}" for temp, value in points))
            return table

        # The sweep with M6 off is slope code 0, so it gives that code's readings too.
        on = {self.vdd: run(self.vdd)[VREF]}
        off = run(self.vdd, m6off=1, extra=off_grid(SLOPE_TEMPS, TEMPS))
        slope = {0: taps_at(off, SLOPE_TEMPS)}
        for code in SLOPE_CODES:
            if code:
                slope[code] = taps_at(run(self.vdd, m6off=1, slope=code, temps=(), extra=SLOPE_TEMPS),
                                      SLOPE_TEMPS)
        for supply in self.supplies[1:]:
            on[supply] = run(supply)[VREF]
        return {"on": on, "off": off[VREF], "slope": slope}

    # BLOCK DECKS

    def resistors(self):
        """R1, R3, R4 of M3 at code 0 with its switches, and one R4 unit, each under 1 V. R2 comes from
        the slope deck."""
        core = self.core
        lines = [f"vsup vdda 0 {self.vdd}"]
        chains = {"r1": core.r1, "r3": core.r3}
        ends = {"r1": (core.rb, core.qe2), "r3": ("vptat", "vbe")}
        for label, chain in chains.items():
            start, end = ends[label]
            mapping = {start: f"{label}_top", end: "0", "vss": "0"}
            lines.append(f"v{label} {label}_top 0 1")
            lines += [device.place(mapping, label) for device in chain]

        # The chain hangs from vdda, so its switches see the gate drive that they have in the core.
        mapping = {"vdda": "vdda", core.m3.nodes[2]: "r4_bottom", "vss": "0"}
        mapping.update(core.code_zero(mapping))
        lines.append(f"vr4 vdda r4_bottom {R4_DROP_V}")
        lines += [device.place(mapping, "r4") for device in core.r4_out + core.r4_out_switches]
        unit = core.r4_unit
        lines.append("vr4_unit r4_unit_top 0 1")
        lines.append(unit.place({unit.nodes[0]: "r4_unit_top", unit.nodes[1]: "0"}, "r4_unit"))
        chains.update(r4=core.r4_out, r4_unit=[unit])

        body = "\n".join(lines) + """
.control
set wr_singlescale
set wr_vecnames
dc temp -40 105 5
wrdata resistors.txt i(vr1) i(vr3) i(vr4) i(vr4_unit)
.endc"""
        path, = self.spice("resistors", body, ["resistors.txt"])
        columns = ["temp-sweep"] + [f"i(v{label})" for label in chains]
        table = fit.read_table(path, columns)
        self.check_temps(table["temp-sweep"], "resistors")
        fits = {}
        for label in chains:
            ohms = []
            volts = R4_DROP_V if label == "r4" else 1.0
            for current in table[f"i(v{label})"]:
                if current >= 0:
                    raise BenchError(f"resistors: {label} carries no current from its source")
                ohms.append(-volts / current)
            fits[label] = fit.fit_resistor(table["temp-sweep"], ohms)
            self.note(f"{label}: {fits[label]}")

        share = switch_share(fits["r4"]["ohm"], fits["r4_unit"]["ohm"], core.r4_code_zero)
        self.note(f"r4: {len(core.r4_out)} units, {core.r4_code_zero} at code 0, switches {share:.3%} at 27 C")
        return fits

    def slope(self, r3, readings):
        """R2 at code 0 and its step a code, from the macro's taps at the lowest, middle and highest
        slope codes with M6 off (readings maps each code to its taps over SLOPE_TEMPS)."""
        if sorted(readings) != sorted(SLOPE_CODES):
            raise BenchError(f"slope: codes {sorted(readings)}, expected {list(SLOPE_CODES)}")
        drops = {}
        for code in SLOPE_CODES:
            vref, vptat, vbe = (readings[code][name] for name in TAPS)
            bench_figures.check_valid(f"slope code {code:+d} VREF", vref)
            drops[code] = ([a - b for a, b in zip(vref, vptat)], [a - b for a, b in zip(vptat, vbe)])
            self.note(f"slope {code:+d}: VREF " + " ".join(f"{value:.6f}" for value in vref))
        r2, step, departure = tap_string(SLOPE_TEMPS, drops, r3)
        self.note(f"r2: {r2}")
        self.note(f"r2_step: {step} ({step['ohm'] / r2['ohm']:.4%} of R2), code 0 {departure:.3f} steps "
                  "off the line through the end codes")
        return {"r2": r2, "r2_step": step}

    def bipolar(self):
        unit = self.core.q_unit
        lines = []
        for index, current in enumerate(BIPOLAR_CURRENTS):
            lines.append(f"ie{index} 0 e{index} {current:.6e}")
            lines.append(unit.place({"vss": "0", "vbe": f"e{index}"}, f"q{index}"))
        vectors = " ".join(f"v(e{index})" for index in range(len(BIPOLAR_CURRENTS)))
        body = "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
dc temp -40 105 5
wrdata bipolar.txt {vectors}
.endc"""
        path, = self.spice("bipolar", body, ["bipolar.txt"])
        names = [f"v(e{index})" for index in range(len(BIPOLAR_CURRENTS))]
        table = fit.read_table(path, ["temp-sweep"] + names)
        self.check_temps(table["temp-sweep"], "bipolar")
        temps, currents, volts = [], [], []
        delta_temps, delta_currents, deltas = [], [], []
        for index, (name, current) in enumerate(zip(names, BIPOLAR_CURRENTS)):
            for row, (temp, volt) in enumerate(zip(table["temp-sweep"], table[name])):
                # Q3 runs at the core current, so VBE is fitted from 1 uA up
                if current >= VBE_LOWEST_A:
                    temps.append(temp)
                    currents.append(current)
                    volts.append(volt)
                if index >= RATIO_STEPS:
                    delta_temps.append(temp)
                    delta_currents.append(current)
                    deltas.append(volt - table[names[index - RATIO_STEPS]][row])
        vbe_fit = fit.fit_vbe(temps, currents, volts)
        delta_fit = fit.fit_delta_vbe(delta_temps, delta_currents, deltas)
        self.note(f"vbe: {vbe_fit}")
        self.note(f"delta vbe: {delta_fit}")
        return vbe_fit, delta_fit

    def sources(self, estimate):
        """M1 and M3 with their R4 copies, gate swept, drains held at VBE1 and VREF: one sweep
        a temperature and supply, as (gate, I1, I3) lists. A coarse sweep finds where M1 carries
        SOURCE_WINDOW times the estimated core current, and the fine sweep covers only that part
        of the same grid, which is all that the balance reads."""
        core = self.core
        mapping = {"vdda": "vdda", "vg": "vg", "vss": "0", core.qe1: "d1", core.m3.nodes[0]: "d3"}
        lines = [
            f"vsup vdda 0 {self.vdd}",
            "vgs vg 0 0",
            "vd1 d1 0 0.7",
            "vd3 d3 0 1.2",
            core.m1.place(mapping, "m1"),
            core.m3.place(mapping, "m3"),
        ]
        mapping.update(core.code_zero(mapping))
        lines += [device.place(mapping, "m1") for device in core.r4_core + core.r4_core_switches]
        lines += [device.place(mapping, "m3") for device in core.r4_out + core.r4_out_switches]
        keys = [(supply, temp) for supply in self.supplies for temp in BLOCK_TEMPS]

        def run(name, span_of):
            control = ["set wr_singlescale", "set wr_vecnames", "set appendwrite"]
            for supply in self.supplies:
                control.append(f"alter vsup dc={supply:.6f}")
                for temp in BLOCK_TEMPS:
                    point = estimate[temp]
                    low, high, step = span_of(supply, temp)
                    control += [f"option temp={temp:g}", f"alter vd1 dc={point['vbe1']:.6f}",
                                f"alter vd3 dc={point['vref']:.6f}",
                                f"dc vgs {low:.4f} {high:.4f} {step:g}",
                                f"wrdata {name}.txt i(vd1) i(vd3)"]
            body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"
            path, = self.spice(name, body, [f"{name}.txt"], self.newton_header)
            return dict(zip(keys, self.sweeps(path, ["v-sweep", "i(vd1)", "i(vd3)"], len(keys))))

        coarse = run("sources_coarse", lambda supply, temp: (SOURCE_LOW_V, supply - SOURCE_LOW_V, SOURCE_COARSE_V))
        spans = {}
        for key, sweep in coarse.items():
            current = estimate[key[1]]["i_core"]
            spans[key] = source_span(sweep["v-sweep"], [abs(value) for value in sweep["i(vd1)"]],
                                     [current * factor for factor in SOURCE_WINDOW], SOURCE_LOW_V,
                                     SOURCE_FINE_V, f"sources at {key[0]:g} V, {key[1]:g} C")
        fine = run("sources", lambda supply, temp: spans[(supply, temp)] + (SOURCE_FINE_V,))
        result = {}
        for key, sweep in fine.items():
            result[key] = (sweep["v-sweep"], [abs(value) for value in sweep["i(vd1)"]],
                           [abs(value) for value in sweep["i(vd3)"]])
        return result

    @staticmethod
    def gate_at(sweep, current, label):
        gates, core_current, _ = sweep
        try:
            return fit.zero_crossing(gates, [value - current for value in core_current])
        except fit.FitError as error:
            raise BenchError(f"{label}: M1 never carries {current * 1e6:.3f} uA ({error})")

    @staticmethod
    def kappa_at(sweep, gate):
        gates, core_current, out_current = sweep
        return fit.interpolate(gates, out_current, gate) / fit.interpolate(gates, core_current, gate)

    def amplifier(self, points, shifts=None):
        """Input offset of bgr_ea with the core's input pair and chopper, and the vg at which it holds:
        one balance a point (supply step, chopper phase, temperature, input level, vg). The folded
        cascode's output, which drives vg through the follower, is held at the point's vg plus the
        follower's shift, because a follower with its gate free swings rail to rail within a few
        microvolts of the balance. shifts gives the follower's shift by temperature once measured."""
        shifts = shifts or {}
        core = self.core
        mapping = {"vss": "0", "tail": "tail", "dp": "dp", "dn": "dn", "chop": "chop",
                   "chopb": "chopb", core.qe1: "inp", core.rb: "inn", "vdda": "vdda"}
        lines = [
            f"vsup vdda 0 {self.vdd}",
            "xbias vdda 0 vbp vbpc vbn vbnc bgr_bias",
            self.ea_opened,
            "xea vdda 0 vbp vbpc vbn vbnc tail dp dn vg chop chopb out bgr_ea_open",
            "vcm inp 0 0.7",
            "vdif inp inn 0",
            "vout out 0 2.0",
            "vchop chop 0 0",
            f"vchopb chopb 0 {self.vdd}",
        ]
        lines += [device.place(mapping, "pair") for device in core.pair + core.chopper]
        control = ["set wr_singlescale", "set wr_vecnames", "set appendwrite"]
        state = None
        for supply, phase, temp, level, gate in points:
            if (supply, phase) != state:
                high = f"{supply:.6f}"
                control += [f"alter vsup dc={high}",
                            f"alter vchop dc={high if phase else 0}",
                            f"alter vchopb dc={0 if phase else high}"]
                state = (supply, phase)
            control += [f"option temp={temp:g}",
                        f"alter vcm dc={level:.6f}",
                        f"alter vout dc={gate + shifts.get(temp, FOLLOWER_SHIFT_V):.6f}",
                        AMPLIFIER_SWEEP,
                        "wrdata amplifier.txt i(vout) v(vg)"]
        body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"
        path, = self.spice("amplifier", body, ["amplifier.txt"])
        sweeps = self.sweeps(path, ["v-sweep", "i(vout)", "v(vg)"], len(points))
        offsets, gates = [], []
        for point, sweep in zip(points, sweeps):
            try:
                offset, gate = amplifier_balance(sweep)
            except fit.FitError as error:
                raise BenchError(f"amplifier at {point[2]:g} C: no balance within 8 mV ({error})")
            offsets.append(offset)
            gates.append(gate)
        return offsets, gates

    def correction(self, estimate, resistors):
        """M6 with its switch and clamp, gate swept over the I R4 of every trim code at each temperature."""
        core = self.core
        gate = core.m3.nodes[2]
        mapping = {"vdda": "vdda", "vss": "0", gate: "g6", "vptat": "d6", "m6off": "off6",
                   "m6offb": "vdda"}
        lines = [f"vsup vdda 0 {self.vdd}", "vsg vdda g6 1", "vd6 d6 0 0.9", "voff off6 0 0"]
        lines += [device.place(mapping, "m6") for device in core.m6 + core.m6_switches]
        control = ["set wr_singlescale", "set wr_vecnames", "set appendwrite"]
        for temp in TEMPS:
            centre = estimate[temp]["vsg6"]
            unit = fit.resistor(resistors["r4_unit"], temp) / fit.resistor(resistors["r4"], temp)
            low, high = (centre * (1 + code * unit) for code in CODES)
            control += [f"option temp={temp:g}", f"alter vd6 dc={estimate[temp]['vptat']:.6f}",
                        f"dc vsg {low - KNEE_MARGIN_V:.4f} {high + KNEE_MARGIN_V:.4f} 0.005",
                        "wrdata correction.txt i(vd6)"]
        body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"
        path, = self.spice("correction", body, ["correction.txt"], self.newton_header)
        sweeps = self.sweeps(path, ["v-sweep", "i(vd6)"], len(TEMPS))
        temps, gates, currents = [], [], []
        for temp, sweep in zip(TEMPS, sweeps):
            for vsg, drain in zip(sweep["v-sweep"], sweep["i(vd6)"]):
                temps.append(temp)
                gates.append(vsg)
                currents.append(drain)
        result = fit.fit_knee(temps, gates, currents)
        self.note(f"m6: {result}")
        return result

    @staticmethod
    def sweeps(path, columns, count):
        result = fit.read_sweeps(path, columns)
        if len(result) != count:
            raise BenchError(f"{os.path.basename(path)}: {len(result)} sweeps, expected {count}")
        return result

    def check_temps(self, temps, label):
        if len(temps) != len(TEMPS) or any(abs(a - b) > 1e-6 for a, b in zip(temps, TEMPS)):
            raise BenchError(f"{label}: temperature sweep is not -40 to 105 C in 5 C steps")

    # OPERATING POINT

    def estimate(self, resistors, bipolar, fits=None, temps=TEMPS):
        """Bias points for the block decks, from the fits so far."""
        vbe_fit, delta_fit = bipolar
        result = {}
        for temp in temps:
            r1 = fit.resistor(resistors["r1"], temp)
            if fits:
                current = fit.core_current(delta_fit, r1, temp, fit.polynomial(fits["vos0"], temp))
                kappa = fit.polynomial(fits["kappa"], temp)
            else:
                current = fit.core_current(delta_fit, r1, temp)
                kappa = 1.0
            out = kappa * current
            vbe3 = fit.vbe(vbe_fit, temp, out)
            r2, r3 = fit.resistor(resistors["r2"], temp), fit.resistor(resistors["r3"], temp)
            result[temp] = {
                "i_core": current,
                "vbe1": fit.vbe(vbe_fit, temp, current),
                "vref": vbe3 + out * (r2 + r3),
                "vptat": vbe3 + out * r3,
                "vsg6": out * fit.resistor(resistors["r4"], temp),
            }
        return result

    def balance(self, resistors, bipolar):
        """Core current where I R1 = VBE(I) - VBE(I/8) - offset, with the offset taken at the
        gate voltage that this current needs, in each supply step and chopper phase."""
        _, delta_fit = bipolar
        estimate = self.estimate(resistors, bipolar, temps=BLOCK_TEMPS)
        sweeps = self.sources(estimate)

        # first offset at the gate voltage of the offset-free current
        points = [(self.vdd, 0, temp, estimate[temp]["vbe1"],
                   self.gate_at(sweeps[(self.vdd, temp)], estimate[temp]["i_core"], f"sources at {temp:g} C"))
                  for temp in BLOCK_TEMPS]
        offsets, gates = self.amplifier(points)
        first = dict(zip(BLOCK_TEMPS, offsets))
        shifts = {point[2]: point[4] + FOLLOWER_SHIFT_V - gate for point, gate in zip(points, gates)}
        self.note("follower shift: " + " ".join(f"{shifts[temp]:.4f}" for temp in BLOCK_TEMPS))
        for temp in BLOCK_TEMPS:
            r1 = fit.resistor(resistors["r1"], temp)
            current = fit.core_current(delta_fit, r1, temp, first[temp])
            estimate[temp]["i_core"] = current
            estimate[temp]["vbe1"] = fit.vbe(bipolar[0], temp, current)
        sweeps = self.sources(estimate)

        # offset against gate voltage about the corrected current, then the joint solution
        cases = [(supply, phase) for supply in self.supplies for phase in (0, 1)]
        points = []
        for supply, phase in cases:
            for temp in BLOCK_TEMPS:
                centre = self.gate_at(sweeps[(supply, temp)], estimate[temp]["i_core"],
                                      f"sources at {temp:g} C")
                points += [(supply, phase, temp, estimate[temp]["vbe1"], centre + step)
                           for step in GATE_STEPS]
        offsets, gates = self.amplifier(points, shifts)
        solution = {}
        count = len(GATE_STEPS)
        for index, (supply, phase, temp, _, _) in enumerate(points[::count]):
            group = slice(index * count, (index + 1) * count)
            solution[(supply, phase, temp)] = self.solve(
                resistors, delta_fit, sweeps[(supply, temp)], gates[group], offsets[group], temp)
        return solution

    def solve(self, resistors, delta_fit, sweep, gates, offsets, temp):
        r1 = fit.resistor(resistors["r1"], temp)
        (gate0, gate1), (offset0, offset1) = gates, offsets

        def offset_at(gate):
            return offset0 + (offset1 - offset0) * (gate - gate0) / (gate1 - gate0)

        def mismatch(current):
            gate = self.gate_at(sweep, current, f"balance at {temp:g} C")
            return current * r1 - fit.delta_vbe(delta_fit, temp, current) + offset_at(gate)

        centre = fit.core_current(delta_fit, r1, temp, 0.5 * (offset0 + offset1))
        low, high = centre * 0.95, centre * 1.05
        if mismatch(low) > 0 or mismatch(high) < 0:
            raise BenchError(f"balance at {temp:g} C is not within 5 % of its estimate")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if mismatch(middle) > 0:
                high = middle
            else:
                low = middle
        current = 0.5 * (low + high)
        gate = self.gate_at(sweep, current, f"balance at {temp:g} C")
        margin = gate1 - gate0
        if not gate0 - margin <= gate <= gate1 + margin:
            raise BenchError(f"balance at {temp:g} C lies at vg {gate:.4f} V, far from the "
                             f"sampled {gate0:.4f} to {gate1:.4f} V")
        return {"i_core": current, "vg": gate, "offset": offset_at(gate),
                "kappa": self.kappa_at(sweep, gate)}

    def characterise(self, solution):
        """Cubic fits over temperature of the offset and kappa at the corner's supply, and their
        line terms over the supply range."""
        vdd = self.vdd

        def series(supply, phase, name):
            return [solution[(supply, phase, temp)][name] for temp in BLOCK_TEMPS]

        fits = {"kappa": fit.fit_polynomial(BLOCK_TEMPS, series(vdd, 0, "kappa")),
                "vos0": fit.fit_polynomial(BLOCK_TEMPS, series(vdd, 0, "offset")),
                "vos1": fit.fit_polynomial(BLOCK_TEMPS, series(vdd, 1, "offset"))}

        # line terms, averaged over temperature
        line_vos, line_kappa = [], []
        for index in range(len(BLOCK_TEMPS)):
            offsets = [series(supply, 0, "offset")[index] for supply in self.supplies]
            kappas = [series(supply, 0, "kappa")[index] for supply in self.supplies]
            line_vos.append(fit.line_slope(self.supplies, offsets))
            line_kappa.append(fit.line_slope(self.supplies, [kappa / kappas[0] for kappa in kappas]))
        fits["vos_line"] = sum(line_vos) / len(line_vos)
        fits["kappa_line"] = sum(line_kappa) / len(line_kappa)
        for supply in self.supplies[1:]:
            for name in ("offset", "kappa"):
                values = series(supply, 0, name)
                self.note(f"at {supply:g} V: {name} " + " ".join(f"{value:.6g}" for value in values))
        for name, values in (("vos0", series(vdd, 0, "offset")), ("vos1", series(vdd, 1, "offset")),
                             ("kappa", series(vdd, 0, "kappa"))):
            worst = max(abs(fit.polynomial(fits[name], temp) - value)
                        for temp, value in zip(BLOCK_TEMPS, values))
            self.note(f"{name}: " + " ".join(f"{value:.6g}" for value in values)
                      + f" (cubic within {worst:.3g})")
        self.note("vg: " + " ".join(f"{value:.5f}" for value in series(vdd, 0, "vg")))
        self.note(f"line: offset {fits['vos_line']:.4g} V/V, kappa {fits['kappa_line']:.4g} /V")
        return fits

    # MODEL

    def parameters(self, resistors, bipolar, knee, fits):
        vbe_fit, delta_fit = bipolar
        values = [("VDD_BLOCKS", self.vdd)]
        for label in ("r1", "r2", "r2_step", "r3", "r4", "r4_unit"):
            name = label.upper()
            values += [(f"{name}_OHM", resistors[label]["ohm"]), (f"{name}_TC1", resistors[label]["tc1"]),
                       (f"{name}_TC2", resistors[label]["tc2"])]
        values += [("VG0", vbe_fit["vg0"]), ("VBE0", vbe_fit["vbe0"]), ("ETA", vbe_fit["eta"]),
                   ("N_IDEAL", vbe_fit["n"]), ("VBE_CURVATURE", vbe_fit["curvature"])]
        values += [(f"DELTA_N{index}", value) for index, value in enumerate(delta_fit["n"])]
        values += [("M6_VTH", knee["vth"]), ("M6_KVT", knee["kvt"]), ("M6_ISPEC", knee["ispec"]),
                   ("M6_EXPONENT", knee["exponent"]), ("M6_N", knee["n"])]
        for name in ("kappa", "vos0", "vos1"):
            values += [(f"{name.upper()}_{power}", value) for power, value in enumerate(fits[name])]
        values += [("VOS_LINE", fits["vos_line"]), ("KAPPA_LINE", fits["kappa_line"])]
        lines = [f"// Block-simulation parameters of the bgr model at corner {self.corner}.",
                 "package bgr_params;"]
        lines += [f"  localparam real {name} = {value:.12e};" for name, value in values]
        lines.append("endpackage")
        path = os.path.join(self.folder, "bgr_params.sv")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def model(self, parameters, supply, *flags):
        binary = os.path.join(self.folder, "bgr_model_sweep.vvp")
        sources = [parameters, os.path.join(self.root, "model", "bgr_model.sv"),
                   os.path.join(self.root, "model", "bgr_model_sweep.sv")]
        compile_run = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                                     capture_output=True, text=True, timeout=120)
        if compile_run.returncode != 0:
            raise BenchError("iverilog: " + (compile_run.stderr.strip() or "failed"))
        run = subprocess.run(["vvp", "-n", binary, f"+vdd={supply}"] + [f"+{flag}" for flag in flags],
                             capture_output=True, text=True, timeout=120)
        label = "_".join(flag.replace("=", "") for flag in flags) or "normal"
        if supply != self.vdd:
            label += f"_{supply:g}v"
        with open(os.path.join(self.folder, f"model_{label}.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise BenchError("vvp failed")
        columns = ["temp", "vref", "vbe", "vptat", "i_core", "i_out", "i6"]
        rows = fit.read_model_sweep(run.stdout, columns)
        return [row["temp"] for row in rows], [row["vref"] for row in rows]

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="block simulations, the bgr model in Icarus, and its error against the transistors")
    parser.parse_args(argv)
    try:
        bench = Bench()

        # The macro sweeps come first, since the slope readings feed the block fits.
        macro = bench.macro()
        resistors = bench.resistors()
        resistors.update(bench.slope(resistors["r3"], macro["slope"]))
        bipolar = bench.bipolar()
        fits = bench.characterise(bench.balance(resistors, bipolar))
        knee = bench.correction(bench.estimate(resistors, bipolar, fits), resistors)
        parameters = bench.parameters(resistors, bipolar, knee, fits)

        # corner's supply
        temps, model_on = bench.model(parameters, bench.vdd)
        transistor_on, transistor_off = macro["on"][bench.vdd], macro["off"]
        error = fit.worst_error_mv(temps, model_on, TEMPS, transistor_on)
        bench.note("T model transistor: " + " ".join(
            f"{t:g}:{m:.6f}:{x:.6f}" for t, m, x in zip(TEMPS, model_on, transistor_on)))
        figures = [("error_mv", error)]
        temps, model_off = bench.model(parameters, bench.vdd, "m6off")
        figures.append(("m6off_error_mv", fit.worst_error_mv(temps, model_off, TEMPS, transistor_off)))
        # The first-order curve of the test mode, recorded beside the rows: the tc bench sweeps
        # with M6 on only, and this sweep is already here.
        figures.append(("tc_m6off_ppm", bench_figures.box_tc_ppm(TEMPS, transistor_off)))

        # other ends of the supply range
        model_sweeps, transistor_sweeps = {}, {}
        for supply in bench.supplies[1:]:
            model_sweeps[supply] = bench.model(parameters, supply)
            transistor_sweeps[supply] = (TEMPS, macro["on"][supply])
            bench.note(f"at {supply:g} V, T model transistor: " + " ".join(
                f"{t:g}:{m:.6f}:{x:.6f}" for t, m, x
                in zip(TEMPS, model_sweeps[supply][1], transistor_sweeps[supply][1])))
        supply_error, worst_supply = fit.worst_supply_error_mv(model_sweeps, transistor_sweeps)
        bench.note(f"supply error {supply_error:.4f} mV at {worst_supply:g} V")
        figures.append(("supply_error_mv", supply_error))

        # model steps at the corner, which the system bench holds its codes to
        for name, flag in (("trim_step_mv", f"trim={TRIM_CODE}"), ("slope_step_mv", f"slope={SLOPE_CODE}")):
            temps, moved = bench.model(parameters, bench.vdd, flag)
            figures.append((name, step_at(temps, model_on, moved, bench.temp) * 1e3))
    except (BenchError, fit.FitError, bench_figures.FigureError, solver.SolverError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
