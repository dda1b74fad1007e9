import os
import re
import subprocess

import figures

MARK = "@@bgr-solver@@"
ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)\s*$")
# Plain Newton from a nodeset of the same circuit converges in 7 to 35 iterations. A point that
# needs more has left plain Newton for gmin or source stepping, which the nodeset sessions run at a
# tolerance where they can land on a wrong state, so it is solved again with gmin stepping.
NEWTON_LIMIT = 100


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

    def table(self, analysis, columns, names):
        """Runs the analysis, writes the columns and returns them, with the Newton iterations
        that the analysis took."""
        path = self.path("point")
        lines = self.run(analysis, f"wrdata {path} {' '.join(columns)}", "rusage totiter")
        counts = [int(match.group(1)) for match in map(ITERATIONS.match, lines) if match]
        if len(counts) != 1:
            raise SolverError("ngspice printed no iteration count")
        used, self.iterations = counts[0] - self.iterations, counts[0]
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
    """The sign-off header for the nodeset sessions: plain Newton first, to a tighter tolerance,
    at which a sweep agrees with gmin stepping to 0.3 uV."""
    return re.sub(r"\b(noopiter|itl2=\d+)\b", "", header) + ".option reltol=1e-6 vntol=1e-9\n"


class Circuit:
    """bgr_analog in the bench of benches/lib/normal.sp, solved point by point. Each point runs from a
    nodeset of a point that gmin stepping solved in the same family of controls, at the boot
    temperature nearest to it, and falls back to gmin stepping where plain Newton does not converge."""

    def __init__(self, folder, header, netlist, root, log, families):
        self.folder = folder
        self.log = log
        self.families = families
        self.robust_header = self.write("robust_header.spice", header)
        self.fast_header = self.write("nodeset_header.spice", fast_header(header))
        self.netlist = netlist
        self.root = root
        self.write(".spiceinit", "set num_threads=1\nset ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\n")
        self.robust = Session(self.write("robust.sp", self.deck(self.robust_header)), folder, log)
        self.decks = {}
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

    def session(self, family, temp):
        """The nodeset session of the family whose boot temperature lies nearest temp."""
        boots, controls = self.families[family]
        boot = min(boots, key=lambda value: (abs(value - temp), value))
        key = (family, boot)
        if key not in self.decks:
            self.robust.run(*controls)
            path = self.robust.path("boot")
            self.robust.run(f"dc temp {boot:g} {boot:g} 1", f"wrdata {path} all")
            name = f"nodeset_{family}_{boot:g}".replace("-", "m")
            self.write(name + ".spice", nodeset(path))
            self.decks[key] = self.write(name + ".sp", self.deck(self.fast_header, f".include {name}.spice\n"))
        if key not in self.fast:
            self.fast[key] = Session(self.decks[key], self.folder, self.log)
        return key, self.fast[key]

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
        for session in list(self.fast.values()) + [self.robust]:
            session.close()
