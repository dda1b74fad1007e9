import math

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
T0_C = 27.0
I0_A = 2e-6
VREF_VALID = (1.0, 1.4)


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


# TABLES

def read_sweeps(path, columns):
    """Sweeps of an ngspice wrdata file written with wr_singlescale and wr_vecnames; each
    appended sweep starts with its own header line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    sweeps = []
    for number, fields in enumerate(lines, start=1):
        if fields == header:
            sweeps.append({name: [] for name in columns})
            continue
        if len(fields) != len(header):
            raise FitError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path}:{number}: nan or inf")
        for name in columns:
            sweeps[-1][name].append(values[header.index(name)])
    if any(not sweep[columns[0]] for sweep in sweeps):
        raise FitError(f"{path}: a sweep has no data")
    return sweeps


def read_table(path, columns):
    """The single sweep of an ngspice wrdata file."""
    sweeps = read_sweeps(path, columns)
    if len(sweeps) != 1:
        raise FitError(f"{path}: {len(sweeps)} sweeps, expected one")
    return sweeps[0]


def read_model_sweep(text, columns):
    """Rows of the model sweep: lines 'point' followed by one number a column."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        if len(fields) != len(columns) + 1:
            raise FitError(f"model line {number}: {len(fields) - 1} values, expected {len(columns)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise FitError(f"model line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"model line {number}: nan or inf")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise FitError("model printed no point")
    return rows


# LINEAR LEAST SQUARES

def least_squares(rows, values):
    """Coefficients c minimising |rows c - values|, by Householder QR."""
    count = len(rows)
    width = len(rows[0]) if rows else 0
    if width == 0 or count < width or len(values) != count:
        raise FitError(f"least squares needs at least {width} rows, got {count}")
    matrix = [list(map(float, row)) + [float(value)] for row, value in zip(rows, values)]
    for column in range(width):
        norm = math.sqrt(sum(matrix[row][column] ** 2 for row in range(column, count)))
        if norm == 0.0:
            raise FitError("least squares: singular columns")
        alpha = -norm if matrix[column][column] > 0 else norm
        vector = [0.0] * count
        for row in range(column, count):
            vector[row] = matrix[row][column]
        vector[column] -= alpha
        scale = sum(entry * entry for entry in vector[column:])
        if scale == 0.0:
            continue
        for target in range(column, width + 1):
            dot = sum(vector[row] * matrix[row][target] for row in range(column, count))
            factor = 2.0 * dot / scale
            for row in range(column, count):
                matrix[row][target] -= factor * vector[row]
    coefficients = [0.0] * width
    for column in reversed(range(width)):
        pivot = matrix[column][column]
        if abs(pivot) < 1e-300:
            raise FitError("least squares: singular columns")
        total = matrix[column][width] - sum(
            matrix[column][other] * coefficients[other] for other in range(column + 1, width))
        coefficients[column] = total / pivot
    return coefficients


# RESISTORS

def fit_resistor(temps_c, ohms):
    """R(T) = R0 (1 + TC1 dT + TC2 dT^2) about 27 C."""
    if len(temps_c) != len(ohms) or len(ohms) < 3:
        raise FitError("resistor fit needs three or more points")
    if min(ohms) <= 0:
        raise FitError("resistor fit: a resistance is not positive")
    rows = [[1.0, temp - T0_C, (temp - T0_C) ** 2] for temp in temps_c]
    base, linear, square = least_squares(rows, ohms)
    fit = {"ohm": base, "tc1": linear / base, "tc2": square / base}
    fit["residual"] = max(abs(resistor(fit, temp) / ohm - 1) for temp, ohm in zip(temps_c, ohms))
    return fit


def resistor(fit, temp_c):
    delta = temp_c - T0_C
    return fit["ohm"] * (1 + fit["tc1"] * delta + fit["tc2"] * delta * delta)


# BIPOLAR

def vbe_terms(temp_c, current):
    ratio = (temp_c + KELVIN) / (T0_C + KELVIN)
    thermal = thermal_voltage(temp_c)
    log_current = math.log(current / I0_A)
    return [1 - ratio, ratio, -thermal * math.log(ratio), thermal * log_current,
            thermal * log_current * log_current]


def fit_vbe(temps_c, currents, volts):
    """VBE(T, I) = VG0 (1 - T/T0) + VBE0 T/T0 - (eta - 1) VT ln(T/T0) + n VT x + c VT x^2, x = ln(I/I0)."""
    if not (len(temps_c) == len(currents) == len(volts)) or len(volts) < 8:
        raise FitError("bipolar fit needs eight or more points")
    if min(currents) <= 0:
        raise FitError("bipolar fit: a current is not positive")
    rows = [vbe_terms(temp, current) for temp, current in zip(temps_c, currents)]
    gap, vbe0, eta_less_one, ideality, curvature = least_squares(rows, volts)
    fit = {"vg0": gap, "vbe0": vbe0, "eta": eta_less_one + 1, "n": ideality, "curvature": curvature}
    fit["residual"] = max(abs(vbe(fit, temp, current) - volt)
                          for temp, current, volt in zip(temps_c, currents, volts))
    return fit


def vbe(fit, temp_c, current):
    terms = vbe_terms(temp_c, current)
    coefficients = [fit["vg0"], fit["vbe0"], fit["eta"] - 1, fit["n"], fit["curvature"]]
    return sum(term * coefficient for term, coefficient in zip(terms, coefficients))


def delta_terms(temp_c, current):
    shift = (temp_c + KELVIN) / (T0_C + KELVIN) - 1
    scaled = current / I0_A
    return [1.0, shift, scaled, scaled * shift, shift * shift, math.log(scaled),
            math.log(scaled) * shift]


def fit_delta_vbe(temps_c, currents, deltas):
    """VBE(I) - VBE(I/8) = VT ln 8 (n0 + n1 s + n2 u + n3 u s + n4 s^2 + (n5 + n6 s) ln u),
    s = T/T0 - 1, u = I/I0.

    The slope moves with temperature and current (base current, series resistance), and the
    core needs this difference about ten times better than VBE itself."""
    if not (len(temps_c) == len(currents) == len(deltas)) or len(deltas) < 8:
        raise FitError("delta-VBE fit needs eight or more points")
    if min(currents) <= 0:
        raise FitError("delta-VBE fit: a current is not positive")
    rows = [delta_terms(temp, current) for temp, current in zip(temps_c, currents)]
    slopes = [delta / (thermal_voltage(temp) * math.log(8))
              for temp, delta in zip(temps_c, deltas)]
    fit = {"n": least_squares(rows, slopes)}
    fit["residual"] = max(abs(delta_vbe(fit, temp, current) - delta)
                          for temp, current, delta in zip(temps_c, currents, deltas))
    return fit


def delta_vbe(fit, temp_c, current):
    slope = sum(term * value for term, value in zip(delta_terms(temp_c, current), fit["n"]))
    return thermal_voltage(temp_c) * math.log(8) * slope


def core_current(delta_fit, r1_ohm, temp_c, offset_v=0.0, iterations=12):
    """Branch current that satisfies I R1 = VBE(I) - VBE(I/8) - offset."""
    current = thermal_voltage(temp_c) * math.log(8) / r1_ohm
    for _ in range(iterations):
        current = (delta_vbe(delta_fit, temp_c, current) - offset_v) / r1_ohm
        if current <= 0:
            raise FitError(f"core current not positive at {temp_c} C")
    return current


# CORRECTION TRANSISTOR

def knee_current(fit, temp_c, vsg):
    """Drain current of M6 with a square-law and subthreshold knee about its threshold."""
    ratio = (temp_c + KELVIN) / (T0_C + KELVIN)
    threshold = fit["vth"] - fit["kvt"] * (temp_c - T0_C)
    slope = 2 * fit["n"] * thermal_voltage(temp_c)
    argument = (vsg - threshold) / slope
    soft = argument + math.log1p(math.exp(-argument)) if argument > 30 else math.log1p(math.exp(argument))
    return fit["ispec"] * ratio ** fit["exponent"] * soft * soft


KNEE_NAMES = ["vth", "kvt", "ispec", "exponent", "n"]


def fit_knee(temps_c, vsgs, currents, floor=1e-10, iterations=200):
    """Levenberg-Marquardt fit of knee_current to the points above floor, in log current."""
    points = [(temp, vsg, current) for temp, vsg, current in zip(temps_c, vsgs, currents)
              if current > floor]
    if len(points) < 10:
        raise FitError("knee fit needs ten or more points above the floor")
    hottest = [point for point in points if point[0] == max(temp for temp, _, _ in points)]
    strong = max(hottest, key=lambda point: point[2])
    guess = {"vth": 1.0, "kvt": 1.5e-3, "ispec": 1e-9, "exponent": 0.5, "n": 1.4}
    guess["ispec"] = strong[2] / max(knee_current(dict(guess, ispec=1.0), strong[0], strong[1]), 1e-30)
    # ispec is fitted through its logarithm so that every step keeps it positive
    params = [guess["vth"], guess["kvt"], math.log(guess["ispec"]), guess["exponent"], guess["n"]]

    def unpack(vector):
        return {"vth": vector[0], "kvt": vector[1], "ispec": math.exp(vector[2]),
                "exponent": vector[3], "n": vector[4]}

    def residuals(vector):
        fit = unpack(vector)
        if fit["n"] <= 0.3:
            return None
        result = []
        for temp, vsg, current in points:
            model = knee_current(fit, temp, vsg)
            if model <= 0:
                return None
            result.append(math.log(model / current))
        return result

    current_residuals = residuals(params)
    if current_residuals is None:
        raise FitError("knee fit: bad starting point")
    cost = sum(value * value for value in current_residuals)
    damping = 1e-3
    steps = [1e-4, 1e-6, 1e-3, 1e-3, 1e-4]
    for _ in range(iterations):
        jacobian = []
        for index, step in enumerate(steps):
            shifted = list(params)
            shifted[index] += step
            moved = residuals(shifted)
            if moved is None:
                raise FitError("knee fit: Jacobian left the valid region")
            jacobian.append([(after - before) / step for after, before in zip(moved, current_residuals)])
        size = len(params)
        normal = [[sum(jacobian[row][k] * jacobian[column][k] for k in range(len(points)))
                   for column in range(size)] for row in range(size)]
        gradient = [sum(jacobian[row][k] * current_residuals[k] for k in range(len(points)))
                    for row in range(size)]
        improved = False
        for _ in range(20):
            damped = [[normal[row][column] * (1 + damping if row == column else 1)
                       for column in range(size)] for row in range(size)]
            try:
                delta = solve(damped, [-value for value in gradient])
            except FitError:
                damping *= 10
                continue
            trial = [value + change for value, change in zip(params, delta)]
            trial_residuals = residuals(trial)
            if trial_residuals is not None:
                trial_cost = sum(value * value for value in trial_residuals)
                if trial_cost < cost:
                    params, current_residuals = trial, trial_residuals
                    converged = cost - trial_cost < 1e-12 * max(cost, 1e-30)
                    cost = trial_cost
                    damping = max(damping / 10, 1e-12)
                    improved = True
                    break
            damping *= 10
        if not improved or converged:
            break
    fit = unpack(params)
    fit["residual"] = max(abs(value) for value in current_residuals)
    return fit


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


# POLYNOMIALS IN TEMPERATURE

def fit_polynomial(temps_c, values, order=3):
    """Coefficients of sum c_k (T - 27 C)^k, lowest order first."""
    if len(temps_c) != len(values) or len(values) <= order:
        raise FitError(f"polynomial fit of order {order} needs more than {order} points")
    rows = [[(temp - T0_C) ** power for power in range(order + 1)] for temp in temps_c]
    return least_squares(rows, values)


def polynomial(coefficients, temp_c):
    return sum(value * (temp_c - T0_C) ** power for power, value in enumerate(coefficients))


# SUPPLY

def supply_points(vdd, low=3.0, high=3.6, margin=0.05):
    """The corner's supply, then each end of the supply range that lies more than margin away."""
    if not math.isfinite(vdd) or not low - margin <= vdd <= high + margin:
        raise FitError(f"supply {vdd} V lies outside {low} to {high} V")
    return [vdd] + [end for end in (low, high) if abs(end - vdd) > margin]


def line_slope(xs, ys):
    """Least-squares slope of ys against xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("a slope needs two or more points")
    if not all(math.isfinite(value) for value in list(xs) + list(ys)):
        raise FitError("a slope point is nan or inf")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0.0:
        raise FitError("a slope needs two different abscissae")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


# SWEEP HELPERS

def interpolate(xs, ys, x):
    """Linear interpolation in a monotonic table; outside it is an error."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("interpolation needs two or more points")
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise FitError(f"{x:.6g} lies outside {pairs[0][0]:.6g} to {pairs[-1][0]:.6g}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise FitError("interpolation failed")


def zero_crossing(xs, ys):
    """The x where y changes sign, by linear interpolation; exactly one crossing is allowed."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise FitError("crossing needs two or more points")
    found = []
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if y0 == 0.0:
            found.append(x0)
        elif y0 * y1 < 0:
            found.append(x0 - y0 * (x1 - x0) / (y1 - y0))
    if ys[-1] == 0.0:
        found.append(xs[-1])
    if len(found) != 1:
        raise FitError(f"{len(found)} zero crossings, expected one")
    return found[0]


# COMPARISON

def worst_error_mv(temps_model, vref_model, temps_transistor, vref_transistor, valid=VREF_VALID):
    """Largest |model - transistor| over temperature, in mV, with the transistor VREF inside valid."""
    if len(temps_model) != len(vref_model) or len(temps_transistor) != len(vref_transistor):
        raise FitError("temperature and VREF lists differ in length")
    if not temps_transistor:
        raise FitError("no transistor points")
    low, high = valid
    outside = [(temp, value) for temp, value in zip(temps_transistor, vref_transistor)
               if not low <= value <= high]
    if outside:
        temp, value = outside[0]
        raise FitError(f"transistor VREF {value:.4g} V at {temp:g} C leaves {low} to {high} V")
    model = {round(temp, 6): value for temp, value in zip(temps_model, vref_model)}
    if len(model) != len(temps_model):
        raise FitError("model repeats a temperature")
    worst = None
    for temp, value in zip(temps_transistor, vref_transistor):
        key = round(temp, 6)
        if key not in model:
            raise FitError(f"model has no point at {temp:g} C")
        error = abs(model[key] - value) * 1e3
        if worst is None or error > worst:
            worst = error
    if len(model) != len(temps_transistor):
        raise FitError("model and transistor sweeps have different temperatures")
    return worst


def worst_supply_error_mv(model_sweeps, transistor_sweeps, valid=VREF_VALID):
    """Largest worst_error_mv over the supplies, as (mV, supply); each argument maps a supply
    to its (temperatures, VREF) lists."""
    if not transistor_sweeps:
        raise FitError("no transistor sweep at any supply")
    if set(model_sweeps) != set(transistor_sweeps):
        raise FitError("model and transistor sweeps are at different supplies")
    worst = None
    for supply in sorted(transistor_sweeps):
        error = worst_error_mv(*model_sweeps[supply], *transistor_sweeps[supply], valid=valid)
        if worst is None or error > worst[0]:
            worst = (error, supply)
    return worst


def sweep_temperatures(start=-40.0, stop=105.0, step=5.0):
    count = int(round((stop - start) / step))
    return [start + step * k for k in range(count + 1)]
