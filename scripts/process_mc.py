import math
import os
import random
import re

# As shipped, the kit's process parameters do not move: a term such as
# GAUSS(0, 0.025, 1) scales by its own nominal of 0, and ngspice draws a random
# parameter again at every reference. Each parameter of the statistics block in
# models_global.spice is therefore drawn here once a sample, and the kit's
# parameter files are copied with plain numbers in their place.

SOURCES = ("mos", "resistors", "bipolars")

# statistics block, for example "*  vary sw_rp1  dist=gauss  std=2.5*process_mc_factor  percent=yes"
VARY = re.compile(r"^\*\s*vary\s+(\w+)\s+dist=(\w+)\s+std=([-+0-9.eE]+)\*process_mc_factor"
                  r"(\s+percent=yes)?\s*$", re.IGNORECASE)

# kit parameter, for example ".param sw_rp1 = {48.2+corner_factor*0.0} + process_mc_factor*..."
CORNER_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                          r"([-+0-9.eE]+)\s*\}(.*)$", re.IGNORECASE)

# continuation line of a .param block, for example "+ sw_pw_rs_mc = 1"
BLOCK_PARAM = re.compile(r"^\+\s*(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)\s*(;.*)?$")


class DrawError(Exception):
    pass


class Variation:
    def __init__(self, name, dist, std, percent):
        self.name = name.lower()
        self.dist = dist.lower()
        self.std = std
        self.percent = percent
        if self.dist not in ("gauss", "lnorm"):
            raise DrawError(f"{name}: unknown distribution {dist}")

    def apply(self, nominal, z):
        if self.dist == "lnorm":
            return nominal * math.exp(self.std * z)
        if self.percent:
            return nominal * (1 + self.std / 100 * z)
        return nominal + self.std * z


def source_of(name):
    """The group that a process parameter or a matching constant belongs to."""
    name = name.lower()
    if "pnp" in name or "npn" in name or name in ("sw_rdp", "sw_rdn", "sw_nw_rs_mult", "sw_pw_rs_mc"):
        return "bipolars"
    if "res_" in name or name in ("sw_rp1", "sw_poly_head_res", "sw_polycd", "sw_rnw", "sw_rl1") \
            or name.startswith(("sw_rc", "sw_m3_", "sw_m4_")):
        return "resistors"
    if "vth0" in name or "tox" in name or name in ("sw_activecd", "sw_nldd") or name.endswith("_cj"):
        return "mos"
    return "other"


def kept(name, sources):
    """Whether a parameter moves in a run that keeps these sources. Capacitances and the
    like belong to no group and move only when every group does."""
    group = source_of(name)
    return group in sources or (group == "other" and set(sources) == set(SOURCES))


def read_statistics(text):
    """The process variations that the kit's commented statistics block lists."""
    variations = []
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"^\*\s*process\s*\{", stripped):
            inside = True
            continue
        if not inside:
            continue
        if re.match(r"^\*\s*\}", stripped):
            break
        if re.match(r"^\*\s*vary\b", stripped, re.IGNORECASE):
            match = VARY.match(stripped)
            if not match:
                raise DrawError(f"statistics line not understood: {stripped}")
            name, dist, std, percent = match.groups()
            variations.append(Variation(name, dist, float(std), bool(percent)))
    if not variations:
        raise DrawError("no process statistics block found")
    return variations


def draw(variations, seed, sources):
    """One value of z for every variation, drawn in the kit's order, so that a
    parameter keeps its draw whatever the sources chosen."""
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise DrawError(f"unknown sources: {', '.join(sorted(unknown))}")
    generator = random.Random(seed)
    picks = {}
    for variation in variations:
        z = generator.gauss(0.0, 1.0)
        if kept(variation.name, sources):
            picks[variation.name] = (variation, z)
    return picks


def rewrite_parameters(text, picks):
    """A kit parameter file with every corner parameter a plain number: nominal,
    or drawn where picked. Returns the text and the names written."""
    lines, written = [], {}
    for line in text.splitlines():
        match = CORNER_PARAM.match(line.strip())
        if match:
            name, base, step, _ = match.groups()
            nominal = float(base) + float(step)  # the header's corner_factor is 1
            value = nominal
            if name.lower() in picks:
                variation, z = picks[name.lower()]
                value = variation.apply(nominal, z)
            written[name.lower()] = value
            lines.append(f".param {name} = {value:.8g}")
            continue
        if re.search(r"\bA?GAUSS\s*\(", line, re.IGNORECASE) and not line.lstrip().startswith("*"):
            raise DrawError(f"random parameter not understood: {line.strip()}")
        lines.append(line)
    return "\n".join(lines) + "\n", written


def rewrite_global(text, picks, sources):
    """models_global.spice with the picked *_mc parameters drawn and the matching
    constants of sources left out set to zero. Returns the text and the names written."""
    lines, written = [], {}
    for line in text.splitlines():
        match = BLOCK_PARAM.match(line.strip())
        if match:
            name, value, comment = match.groups()
            key = name.lower()
            if key in picks:
                if value.startswith("{"):
                    raise DrawError(f"{name}: drawn about an expression, {value}")
                variation, z = picks[key]
                number = variation.apply(float(value), z)
                written[key] = number
                lines.append(f"+ {name} = {number:.8g}")
                continue
            if key.startswith("sw_mm_") and not kept(key, sources):
                written[key] = 0.0
                lines.append(f"+ {name} = 0 {comment or ''}".rstrip())
                continue
        lines.append(line)
    return "\n".join(lines) + "\n", written


def drawn_header(header_text, folder, seed, sources):
    """The sign-off header with the kit's parameter files replaced by drawn copies
    in folder. Returns the new header text and every value written."""
    include = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
    statistics, seen, values = None, set(), {}
    out = []
    for line in header_text.splitlines():
        match = include.match(line.strip())
        path = match.group(1).strip("\"'") if match else ""
        base = os.path.basename(path)
        is_parameters = base.startswith("parameters_") and "/continuous/" in path
        if not (is_parameters or base == "models_global.spice"):
            out.append(line)
            continue
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise DrawError(f"{path}: {error.strerror}")
        if base == "models_global.spice":
            statistics = read_statistics(text)
        seen.add(base)
        out.append((base, text))
    if statistics is None:
        raise DrawError("the header includes no models_global.spice")
    if not any(name.startswith("parameters_fet") for name in seen) or \
            not any(name.startswith("parameters_res") for name in seen):
        raise DrawError("the header includes no fet or resistor parameter file")
    picks = draw(statistics, seed, sources)
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        base, text = item
        if base == "models_global.spice":
            text, written = rewrite_global(text, picks, sources)
        else:
            text, written = rewrite_parameters(text, picks)
        values.update(written)
        path = os.path.join(folder, "drawn_" + base)
        with open(path, "w") as handle:
            handle.write(text)
        lines.append(f".include {path}")
    missing = set(picks) - set(values)
    if missing:
        raise DrawError("drawn but found in no parameter file: " + ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n", values
