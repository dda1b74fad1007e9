import os
import re
import subprocess

import figures

MARK = "@@bgr-solver@@"
KNEE_CODES = (-16, 15)
SLOPE_CODES = (-32, 31)
SELECTS = {"vref": (1, 0, 0), "vbe": (0, 1, 0), "vptat": (0, 0, 1)}
SWEEP = [-40.0 + 5.0 * index for index in range(30)]
# Boot temperature of a sweep's nodeset: from it plain Newton reaches -40 and 105 C.
SWEEP_BOOTS_C = (-10.0,)
# A temperature sweep solved from a nodeset must stay smooth: a jump of its second difference
# beyond this shows a wrong operating point, and the sweep is solved again with gmin stepping.
SMOOTH_V = 2e-3
ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)\s*$")
# Plain Newton from a nodeset of the same circuit converges in 7 to 35 iterations. A point that
# needs more has left plain Newton for gmin or source stepping, which the nodeset sessions run at a
# tolerance where they can land on a wrong state, so it is solved again with gmin stepping.
NEWTON_LIMIT = 100
# KLU factors the macro's matrix in about half the time of Sparse 1.3, with operating points within
# 1 nV of it. The sessions run no .noise, which KLU breaks.
SESSION_OPTIONS = ".option klu\n"


class SolverError(Exception):
    pass


class Session:
    """One ngspice process in pipe mode, so that the circuit is read once and each
    operating point can be chosen from the last."""

    def __init__(self, deck, folder, log):
        self.folder = folder
        self.log = log
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1)
        self.count = 0
        self.iterations = 0

    def run(self, *commands):
        text = "".join(command + "\n" for command in commands) + f"echo {MARK}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SolverError("ngspice exited")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SolverError("ngspice exited before the end of its commands")
            self.log.write(line)
            stripped = line.strip()
            if stripped.lower() == MARK.lower():
                return lines
            lowered = stripped.lower()
            if lowered.startswith(("error", "doanalyses:")) or "aborted" in lowered \
                    or "interrupted" in lowered or "no such vector" in lowered:
                raise SolverError(stripped)
            lines.append(stripped)

    def path(self, stem):
        self.count += 1
        path = os.path.join(self.folder, f"{stem}_{self.count}.txt")
        if os.path.exists(path):
            os.remove(path)
        return path

    def counted(self, *commands):
        """Runs the commands and returns the Newton iterations that they took."""
        lines = self.run(*commands, "rusage totiter")
        counts = [int(match.group(1)) for match in map(ITERATIONS.match, lines) if match]
        if len(counts) != 1:
            raise SolverError("ngspice printed no iteration count")
        used, self.iterations = counts[0] - self.iterations, counts[0]
        return used

    def table(self, analysis, columns, names):
        """Runs the analysis, writes the columns and returns them, with the Newton iterations
        that the analysis took."""
        path = self.path("point")
        used = self.counted(analysis, f"wrdata {path} {' '.join(columns)}")
        return figures.read_table(path, names), used

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()


def nodeset(path):
    """.nodeset lines for every node of an operating point written by wrdata."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SolverError(f"{path}: {error.strerror}")
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise SolverError(f"{path}: not one operating point")
    lines = []
    for name, text in zip(*rows):
        if "#" in name or name.endswith("-sweep"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise SolverError(f"{path}: {name} is not a number")
        lines.append(f".nodeset v({name})={value:.9g}\n")
    if not lines:
        raise SolverError(f"{path}: no node")
    return "".join(lines)


def fast_header(header):
    """The sign-off header for the nodeset sessions: plain Newton first, to a tighter tolerance, at
    which a sweep of a Monte Carlo die agrees with gmin stepping to 0.7 uV. At reltol=1e-6 and
    vntol=1e-9 plain Newton fails on numerical noise at scattered temperatures."""
    return re.sub(r"\b(noopiter|itl2=\d+)\b", "", header) + ".option reltol=1e-5 vntol=1e-8\n"


class Circuit:
    """bgr_analog in the bench of benches/lib/normal.sp, solved point by point. Each point runs from a
    nodeset of a point that gmin stepping solved in the same family of controls, at the boot
    temperature nearest to it, and falls back to gmin stepping where plain Newton does not converge."""

    def __init__(self, folder, header, netlist, root, log, families):
        self.folder = folder
        self.log = log
        self.families = families
        self.robust_header = self.write("robust_header.spice", header + SESSION_OPTIONS)
        self.fast_header = self.write("nodeset_header.spice", fast_header(header) + SESSION_OPTIONS)
        self.netlist = netlist
        self.root = root
        self.write(".spiceinit", "set num_threads=1\nset ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\n")
        self.robust_deck = self.write("robust.sp", self.deck(self.robust_header))
        self.robust_session = None
        self.decks = {}
        self.parents = {}
        self.fast = {}
        self.fallbacks = 0

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def deck(self, header, extra=""):
        return (f"* bgr\n.include {header}\n.include {self.netlist}\n"
                f".include {self.root}/cells/bgr_analog.spice\n"
                f".include {self.root}/benches/lib/normal.sp\n{extra}.end\n")

    def family(self, name, boots, controls, parent=None):
        """Adds a family of controls, whose points start from nodesets of points at the boot
        temperatures under those controls. A family with a parent takes each boot point from the
        parent's nodeset session at the same temperature where plain Newton converges there, which
        saves the gmin stepping."""
        if name not in self.families:
            self.families[name] = (tuple(boots), list(controls))
            if parent is not None and parent != name:
                self.parents[name] = parent
        return name

    @property
    def robust(self):
        """The gmin-stepping session. It stays open beside the one nodeset session, so that neither
        reads the circuit again each time the other is needed (about 0.5 GB each)."""
        if self.robust_session is None:
            self.robust_session = Session(self.robust_deck, self.folder, self.log)
        return self.robust_session

    def boot(self, family, temp):
        """The boot temperature of the family nearest temp."""
        boots, _ = self.families[family]
        return min(boots, key=lambda value: (abs(value - temp), value))

    def session(self, family, temp):
        """The nodeset session of the family whose boot temperature lies nearest temp. Only one
        nodeset session runs at a time, since each holds the whole circuit (about 0.5 GB)."""
        _, controls = self.families[family]
        boot = self.boot(family, temp)
        key = (family, boot)
        if key not in self.decks:
            path = self.boot_point(family, boot, controls)
            name = re.sub(r"\W", "_", f"nodeset_{family}_{boot:g}".replace("-", "m"))
            self.write(name + ".spice", nodeset(path))
            self.decks[key] = self.write(name + ".sp", self.deck(self.fast_header, f".include {name}.spice\n"))
        if key not in self.fast:
            for session in self.fast.values():
                session.close()
            self.fast = {key: Session(self.decks[key], self.folder, self.log)}
        return key, self.fast[key]

    def boot_point(self, family, boot, controls):
        """All nodes of the family's point at its boot temperature, from the parent's nodeset session
        where plain Newton converges there, else with gmin stepping."""
        parent = self.parents.get(family)
        if parent is not None and self.boot(parent, boot) == boot:
            key, session = self.session(parent, boot)
            session.run(*controls)
            path = session.path("boot")
            used = session.counted(f"dc temp {boot:g} {boot:g} 1", f"wrdata {path} all")
            if used <= NEWTON_LIMIT:
                return path
            self.log.write(f"the boot point of {family} at {boot:g} C took {used} iterations from its parent\n")
            session.close()
            del self.fast[key]
        self.robust.run(*controls)
        path = self.robust.path("boot")
        self.robust.run(f"dc temp {boot:g} {boot:g} 1", f"wrdata {path} all")
        return path

    def point(self, family, controls, temp, columns):
        """The columns at one temperature under the controls, as a dict of single values."""
        analysis = f"dc temp {temp:g} {temp:g} 1"
        names = ["temp-sweep"] + columns
        if family is not None:
            key, session = self.session(family, temp)
            session.run(*controls)
            table, used = session.table(analysis, columns, names)
            if used <= NEWTON_LIMIT:
                return {name: table[name][0] for name in columns}
            # A session whose stepping failed can keep a wrong state into its next points, so it
            # is closed, and the next point of its family starts a new one from the same nodeset.
            self.fallbacks += 1
            self.log.write(f"plain Newton took {used} iterations at {temp:g} C; solved with gmin stepping\n")
            session.close()
            del self.fast[key]
        self.robust.run(*controls)
        table, _ = self.robust.table(analysis, columns, names)
        return {name: table[name][0] for name in columns}

    def close(self):
        for session in list(self.fast.values()) + [self.robust_session]:
            if session is not None:
                session.close()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SolverError(f"{name} is not set")
    return value


def number(name):
    try:
        return float(environment(name))
    except ValueError:
        raise SolverError(f"{name} is not a number")


def check_smooth(temps, values, limit=SMOOTH_V):
    for index in range(1, len(values) - 1):
        bend = values[index - 1] - 2 * values[index] + values[index + 1]
        if abs(bend) > limit:
            raise SolverError(f"VREF bends by {bend * 1e3:.2f} mV at {temps[index]:g} C")


def controls(vdd, vccd, test_mode=0, select="vref", m6off=0, chop=0, knee=0, slope=0):
    """The supply and the control lines of benches/lib/normal.sp, set at their sources. A source
    takes its new value without the re-read of the deck that a parameter needs."""
    if not KNEE_CODES[0] <= knee <= KNEE_CODES[1]:
        raise SolverError(f"knee code {knee} lies outside {KNEE_CODES[0]} to {KNEE_CODES[1]}")
    if not SLOPE_CODES[0] <= slope <= SLOPE_CODES[1]:
        raise SolverError(f"slope code {slope} lies outside {SLOPE_CODES[0]} to {SLOPE_CODES[1]}")
    if select not in SELECTS:
        raise SolverError(f"no tap {select}")
    levels = {"vtm": test_mode, "vm6": m6off, "vch": chop}
    levels.update(zip(("vsr", "vsb", "vsp"), (test_mode * bit for bit in SELECTS[select])))
    levels.update({f"vt{bit}": (knee % 32 >> bit) & 1 for bit in range(5)})
    levels.update({f"vs{bit}": (slope % 64 >> bit) & 1 for bit in range(6)})
    return [f"alter vdda_src dc={vdd:g}"] + [f"alter {name} dc={level * vccd:g}" for name, level in levels.items()]


def refined(solve, temps, extremes):
    """The points of the sweep that its figures need: every other temperature of the grid and its last,
    then both neighbours of each extreme among them, extremes being (column, max or min) pairs. A
    curve that is unimodal about its extremes has them on the full grid at the same temperatures, so
    its box TC and its lowest vg are the full grid's."""
    coarse = temps[::2] + ([temps[-1]] if (len(temps) - 1) % 2 else [])
    points = {temp: solve(temp) for temp in coarse}
    for column, pick in extremes:
        extreme = pick(coarse, key=lambda temp: points[temp][column])
        index = temps.index(extreme)
        for neighbour in temps[max(index - 1, 0):index + 2]:
            if neighbour not in points:
                points[neighbour] = solve(neighbour)
    return points, coarse


def sweep(circuit, vdd, vccd, columns, m6off=0, knee=0, slope=0, temps=SWEEP, extra=(), refine=False, extremes=()):
    """The columns over the temperatures in normal mode at the supply vdd, from a nodeset of the
    codes' own point at the boot temperature, which comes from the nodeset of code 0 where plain Newton
    converges there. Returns a dict of lists with the temperatures as temp-sweep, and under "extra"
    the points at the extra temperatures, which the smoothness check leaves out. With refine, only the
    points that the box TC of VREF and the lowest value of each other column need are solved (see
    refined), and the further (column, max or min) extremes given."""
    temps = list(temps)
    lines = controls(vdd, vccd, m6off=m6off, knee=knee, slope=slope)
    parent = circuit.family(f"normal {vdd:g} 0 0 0", SWEEP_BOOTS_C, controls(vdd, vccd))
    family = circuit.family(f"normal {vdd:g} {m6off} {knee} {slope}", SWEEP_BOOTS_C, lines, parent)

    def solve(temp, family=family):
        return circuit.point(family, lines, temp, columns)

    if refine:
        wanted = [("v(vref)", max), ("v(vref)", min)] + [(column, min) for column in columns if column != "v(vref)"]
        points, smooth = refined(solve, temps, wanted + list(extremes))
    else:
        points, smooth = {temp: solve(temp) for temp in temps}, temps
    points.update({temp: solve(temp) for temp in extra if temp not in points})
    figures.check_valid("VREF", [points[temp]["v(vref)"] for temp in points])
    try:
        check_smooth(smooth, [points[temp]["v(vref)"] for temp in smooth])
    except SolverError as error:
        # A wrong state that plain Newton reached shows as a bend, so the sweep is solved again
        # with gmin stepping alone, as the plain decks solve it. A bend that stays is the circuit's
        # own, as where M3 leaves saturation at the opposite resistor spreads.
        circuit.log.write(f"{error}; sweep solved again with gmin stepping\n")
        points.update({temp: circuit.point(None, lines, temp, columns) for temp in points})
    solved = [temp for temp in temps if temp in points]
    table = {"temp-sweep": solved}
    table.update({name: [points[temp][name] for temp in solved] for name in columns})
    table["extra"] = {temp: points[temp] for temp in extra}
    return table
