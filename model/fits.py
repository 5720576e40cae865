# ----------------------------------------------------------------------------
# fits.py               parameter fits of the regulator model
# ----------------------------------------------------------------------------
"""Fits that turn block simulations into parameters of the Verilog-A model.

Every law here is the one that the Verilog-A model evaluates, with the same
parameter names, so a fitted set can be written to the model card as it is.
Each fit raises MeasurementError when its data cannot give a finite result.
"""

import math

import numpy as np

from measure import MeasurementError


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

def levenberg_marquardt(residual, start, iterations=300, tolerance=1e-10):
    """Least-squares minimum of residual(p) near start, by damped Gauss-Newton.

    The Jacobian is taken by forward differences. Returns (p, cost), cost
    being the sum of squared residuals.
    """
    with np.errstate(all="ignore"):
        return _minimise(residual, start, iterations, tolerance)


def _minimise(residual, start, iterations, tolerance):
    p = np.asarray(start, dtype=float).copy()
    r = residual(p)
    cost = float(np.sum(r * r))
    if not math.isfinite(cost):
        raise MeasurementError("the fit's starting point gives a residual that is not finite")
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for j in range(p.size):
            step = np.zeros_like(p)
            step[j] = 1e-6 * max(1.0, abs(p[j]))
            jacobian[:, j] = (residual(p + step) - r) / step[j]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        scale = np.diag(np.diag(normal)) + 1e-12 * np.eye(p.size)
        improved = False
        while damping < 1e10:
            delta = np.linalg.solve(normal + damping * scale, -gradient)
            trial = residual(p + delta)
            trial_cost = float(np.sum(trial * trial))
            if math.isfinite(trial_cost) and trial_cost < cost:
                p, r, cost = p + delta, trial, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta)) < tolerance:
            break
    return p, cost


def _exp(x):
    return float(np.exp(np.clip(x, -700.0, 700.0)))


def softplus(x):
    return np.logaddexp(0.0, x)


def sigmoid(x):
    return 0.5 * (1.0 + np.tanh(0.5 * x))


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

PASS_NAMES = ("is", "vth", "n", "lambda", "theta", "i_out")


def pass_current(params, vsg, vsd, phi):
    """Current into the vout pin from the pass device, less the core's own draw."""
    vsg = np.asarray(vsg, dtype=float)
    vsd = np.asarray(vsd, dtype=float)
    n = params["n"]
    forward = softplus((vsg - params["vth"]) / (2 * n * phi))
    reverse = softplus((vsg - params["vth"] - n * vsd) / (2 * n * phi))
    veff = 2 * n * phi * forward
    modulation = 1 + params["lambda"] * np.sqrt(vsd * vsd + 1e-4)
    current = (params["is"] * (forward ** 2 - reverse ** 2) * modulation
               / (1 + params["theta"] * veff))
    return current - params["i_out"]


def fit_pass_device(vsg, vsd, current, phi, low=3e-5, high=3e-2):
    """Pass-device law from DC sweeps, fitted on the log of the current.

    vsg, vsd and current are flat arrays of equal length. Only points with
    a current between low and high take part, and at least ten must.
    """
    vsg, vsd, current = (np.asarray(a, dtype=float).ravel() for a in (vsg, vsd, current))
    if not vsg.size == vsd.size == current.size:
        raise MeasurementError("pass-device sweeps of unequal length")
    inside = (current > low) & (current < high)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("fewer than ten pass-device points between "
                               f"{low:g} and {high:g} A")
    x, y, i = vsg[inside], vsd[inside], current[inside]

    # Positive lambda and theta keep the current rising with vsg and vsd
    # everywhere, so the law has no second operating point far outside the
    # fitted range.
    def unpack(p):
        return dict(zip(PASS_NAMES, (_exp(p[0]), p[1], _exp(p[2]), _exp(p[3]), _exp(p[4]),
                                     p[5] * 1e-6)))

    def residual(p):
        model = pass_current(unpack(p), x, y, phi)
        return np.log(np.maximum(model, 1e-15) / i)

    # Threshold guesses around the voltage that gives about 0.1 mA.
    near = x[np.argmin(np.abs(np.log(i / 1e-4)))]
    best = None
    for vth in (near - 0.3, near - 0.15, near):
        start = [math.log(1e-3), vth, math.log(1.4), math.log(0.3), math.log(0.5), 0.0]
        p, cost = levenberg_marquardt(residual, start, iterations=400)
        if best is None or cost < best[1]:
            best = (p, cost)
    params = unpack(best[0])
    if not all(math.isfinite(v) for v in params.values()):
        raise MeasurementError("the pass-device fit did not converge")
    return params


# ----------------------------------------------------------------------------
# Straight line
# ----------------------------------------------------------------------------

def fit_line(x, y):
    """Offset and slope of the least-squares line through (x, y)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise MeasurementError("a line needs two or more points at different x")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a line fit was given a value that is not finite")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


# ----------------------------------------------------------------------------
# Output current against the gate voltage
# ----------------------------------------------------------------------------

def output_current(voltage, vin, offset, g_out, i_knee, v_knee):
    """Current into the gate from an output: a conductance, and a pull-up
    that fades exponentially as the gate nears vin."""
    voltage = np.asarray(voltage, dtype=float)
    return offset - g_out * voltage - i_knee * np.exp((voltage - vin) / v_knee)


def fit_output_current(voltage, current, vin, knees=np.geomspace(0.01, 0.5, 60)):
    """offset, g_out, i_knee and v_knee of output_current, by least squares.

    For each v_knee of the grid the other three enter linearly, so each trial
    is a linear fit, and the best v_knee is refined on its grid.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size != current.size or voltage.size < 5:
        raise MeasurementError("an output curve needs five or more points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("an output curve holds a value that is not finite")

    def solve(v_knee):
        basis = np.column_stack([np.ones_like(voltage), -voltage,
                                 -np.exp((voltage - vin) / v_knee)])
        coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - current) ** 2))

    errors = [solve(v)[1] for v in knees]
    index = int(np.argmin(errors))
    v_knee = float(knees[index]) if index == len(knees) - 1 else best_on_grid(knees, errors)
    (offset, g_out, i_knee), _ = solve(v_knee)

    # A knee of the wrong sign would make a pull-up that grows towards vin.
    if i_knee < 0:
        basis = np.column_stack([np.ones_like(voltage), -voltage])
        (offset, g_out), *_ = np.linalg.lstsq(basis, current, rcond=None)
        i_knee = 0.0
    return {"offset": float(offset), "g_out": float(g_out), "i_knee": float(i_knee),
            "v_knee": v_knee}


# ----------------------------------------------------------------------------
# Current amplifier, small signal
# ----------------------------------------------------------------------------

AMP_NAMES = ("gm1", "gm2", "c1", "c2", "tau1", "tau2", "cf")


def amplifier_response(frequency, params, resistance):
    """Gain and input admittance of the current amplifier at feedback resistance r.

    The gain is the current into the gate per current into node ca, and the
    admittance is that of cf_top, with Cf in series with node ca. The stage
    is the model's shunt-feedback amplifier: ca holds c1, n1 holds c2, Mf1
    acts through a pole tau1 and Mf2 through a pole tau2.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g1 = params["gm1"] / (1 + s * params["tau1"])
    conductance = 1 / resistance
    follow = (conductance - g1) / (s * params["c2"] + conductance)
    vca = 1 / (s * params["c1"] + (1 - follow) * conductance)
    gain = -params["gm2"] * follow * vca / (1 + s * params["tau2"])
    admittance = 1 / (1 / (s * params["cf"]) + vca)
    return gain, admittance


def fit_current_amplifier(frequency, gains, admittances):
    """Stage parameters and one feedback resistance a load, from AC runs.

    gains and admittances hold one complex sweep a load. Only the feedback
    resistance differs between loads. The fit weighs the product of gain and
    admittance, which is the transfer from vout to the gate current that the
    fast loop sees, above the admittance alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    admittances = np.asarray(admittances, dtype=complex)
    if (gains.ndim != 2 or gains.shape != admittances.shape
            or gains.shape[1] != frequency.size or frequency.size < 10):
        raise MeasurementError("current-amplifier data must be one sweep a load")
    for data in (gains, admittances):
        if not np.all(np.isfinite(data)) or np.any(data == 0):
            raise MeasurementError("a current-amplifier value is zero or not finite")
    low = np.abs(gains[:, 0].real)
    cf = float(np.abs(admittances[0, 0]) / (2 * np.pi * frequency[0]))
    count = len(AMP_NAMES)

    def unpack(p):
        values = np.exp(p)
        return dict(zip(AMP_NAMES, values[:count])), values[count:]

    def residual(p):
        params, resistances = unpack(p)
        parts = []
        for gain, admittance, resistance in zip(gains, admittances, resistances):
            model_gain, model_admittance = amplifier_response(frequency, params, resistance)
            drive = np.log(model_gain * model_admittance / (gain * admittance))
            load = 0.5 * np.log(model_admittance / admittance)
            parts += [drive.real, drive.imag, load.real, load.imag]
        return np.concatenate(parts)

    best = None
    for gm1 in (2e-4, 5e-4):
        for c1, c2 in ((2e-14, 1e-13), (1e-13, 2e-14), (5e-14, 5e-14)):
            for tau1 in (1e-10, 3e-10):
                resistances = (low + 1) / gm1
                start = np.log(np.r_[gm1, gm1, c1, c2, tau1, 5e-11, cf, resistances])
                p, cost = levenberg_marquardt(residual, start, iterations=200)
                if best is None or cost < best[1]:
                    best = (p, cost)
    params, resistances = unpack(best[0])
    drive_error = []
    for gain, admittance, resistance in zip(gains, admittances, resistances):
        model_gain, model_admittance = amplifier_response(frequency, params, resistance)
        drive_error.append(np.abs(model_gain * model_admittance / (gain * admittance) - 1))
    if not np.all(np.isfinite(drive_error)):
        raise MeasurementError("the current-amplifier fit did not converge")
    return ({key: float(value) for key, value in params.items()},
            [float(r) for r in resistances], float(np.median(drive_error)))


# ----------------------------------------------------------------------------
# Gain schedule
# ----------------------------------------------------------------------------

def schedule_resistance(current, rf, rsh, vsh):
    """Feedback resistance: rf in parallel with rsh plus vsh / current."""
    current = np.asarray(current, dtype=float)
    return 1 / (1 / rf + 1 / (rsh + vsh / current))


def fit_schedule(current, resistance):
    """rf, rsh and vsh from the feedback resistance at several pass currents."""
    current = np.asarray(current, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if current.size != resistance.size or current.size < 3:
        raise MeasurementError("the gain schedule needs three or more loads")
    if np.any(current <= 0) or np.any(resistance <= 0):
        raise MeasurementError("the gain schedule needs positive currents and resistances")

    def residual(p):
        return np.log(schedule_resistance(current, *np.exp(p)) / resistance)

    top = float(np.max(resistance))
    bottom = float(np.min(resistance))
    best = None
    for share in (0.3, 0.7):
        rsh = max(bottom * share, 1.0)
        start = np.log([1.5 * top, rsh, top * float(np.min(current))])
        p, cost = levenberg_marquardt(residual, start)
        if best is None or cost < best[1]:
            best = (p, cost)
    rf, rsh, vsh = (float(v) for v in np.exp(best[0]))
    return {"rf": rf, "rsh": rsh, "vsh": vsh}


def transition_shape(time, values):
    """values scaled to run from 0 before time 0 to 1 at the end of the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = values[time < 0]
    if before.size < 5 or time[-1] <= 0:
        raise MeasurementError("a transition record needs samples before and after its step")
    start, end = float(np.mean(before[-5:])), float(np.mean(values[-5:]))
    if abs(end - start) < 1e-3 * max(abs(start), abs(end)):
        raise MeasurementError("the record does not change across its step")
    return (values - start) / (end - start)


def best_on_grid(values, errors):
    """Minimum of errors(values), refined by a parabola in log(value).

    A minimum at the lowest value returns that value, and one at the
    highest raises MeasurementError.
    """
    values = np.asarray(values, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if values.size < 3 or values.size != errors.size or not np.all(np.isfinite(errors)):
        raise MeasurementError("a grid search needs three or more finite errors")
    index = int(np.argmin(errors))
    if index == values.size - 1:
        raise MeasurementError("the best value lies at the top of the grid")
    if index == 0:
        return float(values[0])
    x = np.log(values[index - 1:index + 2])
    y = errors[index - 1:index + 2]
    left = (y[1] - y[0]) / (x[1] - x[0])
    right = (y[2] - y[1]) / (x[2] - x[1])
    curvature = (right - left) / (x[2] - x[0])
    if curvature <= 0:
        return float(values[index])
    vertex = 0.5 * (x[0] + x[1]) - left / (2 * curvature)
    return float(math.exp(min(max(vertex, x[0]), x[2])))


# ----------------------------------------------------------------------------
# Current amplifier, large signal
# ----------------------------------------------------------------------------

def output_stage(x, ib2, gm2, inv, idn_max):
    """Mf2's current against the lagged n1 voltage x, with its cascode limit."""
    x = np.asarray(x, dtype=float)
    vslope = 2 * ib2 * sigmoid(inv) / (gm2 * softplus(inv))
    current = ib2 * (softplus(inv + x / vslope) / softplus(inv)) ** 2
    return current / (1 + (current / idn_max) ** 4) ** 0.25


def static_drive(input_current, params, resistance):
    """Settled current into the gate for a steady current into ca."""
    x = np.asarray(input_current, dtype=float) * (1 / params["gm1"] - resistance)
    return params["ib2"] - output_stage(x, params["ib2"], params["gm2"], params["inv"],
                                        params["idn_max"])


def fit_output_stage(input_current, drive, params, resistance):
    """ib2, inv and idn_max from steady drive currents at one load.

    params holds gm1 and gm2 of the small-signal fit, and resistance is the
    feedback resistance at that load. The drive must include both signs.
    """
    input_current = np.asarray(input_current, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if input_current.size != drive.size or input_current.size < 4:
        raise MeasurementError("the output stage needs four or more drive points")
    if not (np.any(drive > 0) and np.any(drive < 0)):
        raise MeasurementError("the output stage needs drive of both signs")
    scale = float(np.max(np.abs(drive)))

    # inv is held inside +-15, where the law is already exponential or square
    def unpack(p):
        return dict(params, ib2=_exp(p[0]), inv=15 * math.tanh(p[1] / 15), idn_max=_exp(p[2]))

    def residual(p):
        return (static_drive(input_current, unpack(p), resistance) - drive) / scale

    best = None
    for inv in (-2.0, 0.0, 2.0):
        start = [math.log(max(np.max(drive), 1e-7)), inv, math.log(2 * max(-np.min(drive), 1e-7))]
        p, cost = levenberg_marquardt(residual, start)
        if best is None or cost < best[1]:
            best = (p, cost)
    fitted = unpack(best[0])
    return {key: float(fitted[key]) for key in ("ib2", "inv", "idn_max")}


# ----------------------------------------------------------------------------
# Release and dip paths
# ----------------------------------------------------------------------------

PATH_NAMES = ("tau", "v_dead", "rate", "v_early", "v_on", "r")

# Slope factor of the paths' input devices in weak inversion, not fitted
PATH_SLOPE = 1.5


def coupled_voltage(time, level, tau):
    """level less a copy of itself lagged by tau, which is what an RC coupling passes.

    level is taken as linear between samples, and the record starts at rest.
    """
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    interval = np.diff(time)
    decay = np.exp(-interval / tau)
    gain = np.diff(level) / interval * tau * (1 - decay)
    voltage = np.zeros(time.size)
    value = 0.0
    for index, (fade, rise) in enumerate(zip(decay.tolist(), gain.tolist()), start=1):
        value = value * fade + rise
        voltage[index] = value
    return voltage


def _room(x):
    return 0.5 * (1 + math.tanh((x - 0.1) / 0.03))


def _room_slope(x):
    return 0.5 / 0.03 / math.cosh(min(abs(x - 0.1) / 0.03, 300.0)) ** 2


def _stage_net(y, gain, span, v_early):
    return gain * _room(span - y) - _room(y) - y / v_early


def path_rest(voltage, span, params, phi):
    """Stage output that a steady coupled voltage holds, by bisection."""
    gain = math.exp(min((voltage - params["v_dead"]) / (PATH_SLOPE * phi), 60.0))
    low, high = 0.0, span
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _stage_net(middle, gain, span, params["v_early"]) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def path_stage(time, voltage, span, params, phi):
    """Output of a path's first stage against its coupled voltage, by backward Euler.

    The output y is measured from the stage's rest rail. Its input device
    carries exp((voltage - v_dead) / (n phi)) times the load's current, each
    fades within 0.1 V of its rail, and the output conductance adds
    y / v_early to the load. rate is the load's current over the node's
    capacitance, in V/s. The record starts at rest.
    """
    width = PATH_SLOPE * phi
    rate, v_dead, v_early = params["rate"], params["v_dead"], params["v_early"]
    output = [path_rest(voltage[0], span, params, phi)]
    times = np.asarray(time, dtype=float).tolist()
    for index in range(1, len(times)):
        step = (times[index] - times[index - 1]) * rate
        gain = math.exp(min((voltage[index] - v_dead) / width, 60.0))
        previous = y = output[-1]
        low, high = 0.0, span
        for _ in range(50):
            error = y - previous - step * _stage_net(y, gain, span, v_early)
            low, high = (low, y) if error > 0 else (y, high)
            slope = 1 + step * (gain * _room_slope(span - y) + _room_slope(y) + 1 / v_early)
            trial = y - error / slope
            if not low < trial < high:
                trial = 0.5 * (low + high)
            if abs(trial - y) < 1e-7:
                y = trial
                break
            y = trial
        output.append(y)
    return np.array(output)


def path_drive(stage, params, phi):
    """Current of a path's degenerated pull device with its gate at the stage output."""
    width = PATH_SLOPE * phi
    return width * softplus((np.asarray(stage, dtype=float) - params["v_on"]) / width) / params["r"]


def path_current(time, level, span, params, phi, sign):
    """Current into the gate from a path driven by cf_top at level, gate inside the rails.

    sign is 1 for the release path, which pulls the gate up as cf_top rises,
    and -1 for the dip path, which pulls it down as cf_top falls.
    """
    voltage = sign * coupled_voltage(time, level, params["tau"])
    return sign * path_drive(path_stage(time, voltage, span, params, phi), params, phi)


def path_admittance(frequency, span, params, phi):
    """Small-signal current into the gate per volt at cf_top, of a path at rest.

    Both paths give the same sign, since each moves the gate with cf_top.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    width = PATH_SLOPE * phi
    y = path_rest(0.0, span, params, phi)
    gain = math.exp(min(-params["v_dead"] / width, 60.0))
    drive = gain / width * _room(span - y)
    hold = _room_slope(y) + 1 / params["v_early"] + gain * _room_slope(span - y)
    pull = sigmoid((y - params["v_on"]) / width) / params["r"]
    return s * params["tau"] / (1 + s * params["tau"]) * drive / (s / params["rate"] + hold) * pull


def path_increment(time, level, span, params, phi, sign):
    """path_current less its value at the start of the record."""
    current = path_current(time, level, span, params, phi, sign)
    return current - current[0]


def fit_path(time, level, current, used, edges, span, phi, sign, start):
    """tau, v_dead, rate, v_early, v_on and r of one path from a cf_top record.

    time, level and current are the record of cf_top and of the gate current
    less its rest value and less the other path's share, and used marks the
    samples that take part (the caller leaves out the current amplifier's
    transients). Samples where the current has the other path's sign are left
    out too. Each interval between the edges of cf_top is weighed by its own
    largest current, so that small pulses, which show the path's gain at
    rest, count as much as large ones. A path may conduct at rest, so the law
    is compared less its own rest current. start holds the starting law.
    """
    time, level, current = (np.asarray(a, dtype=float) for a in (time, level, current))
    used = np.asarray(used, dtype=bool)
    full = float(np.max(sign * current[used], initial=0.0))
    if full < 1e-7:
        raise MeasurementError("the gate current never shows the "
                               + ("release" if sign > 0 else "dip") + " path")
    own = used & (sign * current > -0.02 * full)
    interval = np.searchsorted(np.asarray(edges, dtype=float), time)
    scale = np.full(time.size, 1e-2 * full)
    for index in np.unique(interval[own]):
        inside = own & (interval == index)
        scale[inside] = max(float(np.max(np.abs(current[inside]))), 1e-2 * full)

    # v_on is held inside the stage's swing. Below the rest output the drive
    # is linear in the output and v_on no longer shows.
    def unpack(p):
        values = np.exp(p)
        values[4] = span * sigmoid(p[4])
        return dict(zip(PATH_NAMES, values))

    def residual(p):
        return ((path_increment(time, level, span, unpack(p), phi, sign) - current) / scale)[own]

    initial = np.log([max(start[key], 1e-12) for key in PATH_NAMES])
    share = min(max(start["v_on"] / span, 1e-6), 1 - 1e-6)
    initial[4] = math.log(share / (1 - share))
    p, _ = levenberg_marquardt(residual, initial, iterations=80)
    params = {key: float(value) for key, value in unpack(p).items()}
    if not all(math.isfinite(value) for value in params.values()):
        raise MeasurementError("the path fit did not converge")
    return params


def fit_paths(time, level, current, used, edges, span, phi, tau):
    """Laws of the release (key 1) and dip (key -1) paths from a cf_top record.

    The arguments are those of fit_path, with the gate current of both paths
    and tau the starting guess of the couplings' time constant. A path that
    conducts at rest answers small pulses of either sign, so each path is
    fitted to the current less the other's law, the release path twice.
    """
    time, level, current = (np.asarray(a, dtype=float) for a in (time, level, current))
    used = np.asarray(used, dtype=bool)
    if not time.size == level.size == current.size == used.size or time.size < 20:
        raise MeasurementError("a path record needs twenty or more samples of equal length")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(current))):
        raise MeasurementError("a path record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("a path record's time does not increase")

    # The stage's load carries 1.5 times the input device's rest current.
    laws = {}
    for sign in (1, -1):
        full = max(float(np.max(sign * current[used], initial=0.0)), 1e-7)
        laws[sign] = dict(tau=tau, v_dead=PATH_SLOPE * phi * math.log(1.5), rate=1e8,
                          v_early=2.0, v_on=0.4, r=(span - 0.5) / full)
    shares = {1: np.zeros(time.size), -1: np.zeros(time.size)}
    for sign in (1, -1, 1):
        laws[sign] = fit_path(time, level, current - shares[-sign], used, edges, span, phi,
                              sign, laws[sign])
        shares[sign] = path_increment(time, level, span, laws[sign], phi, sign)
    return laws


def coupling_time(frequency, admittance):
    """Starting guess of the couplings' time constant from the admittance at cf_top.

    The capacitance falls from Cf plus the couplings at low frequency to Cf
    alone, and the time constant is taken where it is halfway.
    """
    frequency = np.asarray(frequency, dtype=float)
    capacitance = np.asarray(admittance, dtype=complex).imag / (2 * np.pi * frequency)
    if frequency.size < 10 or not np.all(np.isfinite(capacitance)):
        raise MeasurementError("the coupling's time constant needs ten or more finite points")
    high, low = float(np.min(capacitance)), float(capacitance[0])
    if not low > 1.05 * high > 0:
        raise MeasurementError("the admittance at cf_top shows no coupling")
    corner = frequency[np.argmin(np.abs(capacitance - 0.5 * (low + high)))]
    return 1 / (2 * math.pi * corner)


def coupling_admittance(frequency, capacitances, taus):
    """Admittance at cf_top of the paths' RC couplings."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return sum(s * c / (1 + s * tau) for c, tau in zip(capacitances, taus))


def fit_coupling(frequency, admittance, taus):
    """Cf and the release and dip couplings (taus in that order) from the admittance at cf_top.

    Below a few MHz the current amplifier's input is a virtual ground, so Cf
    is a plain capacitance beside the couplings, and the fit is linear. A
    coupling whose share comes out negative is dropped and the rest refitted,
    because two time constants close together leave the split between the
    paths loosely determined while their total is not. Where the two cannot
    be told apart at all, the least-norm answer shares the total equally.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size != admittance.size or frequency.size < 10:
        raise MeasurementError("the coupling fit needs ten or more points of admittance")
    if not np.all(np.isfinite(admittance)):
        raise MeasurementError("an admittance value is not finite")
    s = 2j * np.pi * frequency
    columns = [s] + [s / (1 + s * tau) for tau in taus]
    basis = np.vstack([np.column_stack([c.real for c in columns]),
                       np.column_stack([c.imag for c in columns])])
    target = np.concatenate([admittance.real, admittance.imag])
    norms = np.linalg.norm(basis, axis=0)

    best = None
    for kept in ([0, 1, 2], [0, 1], [0, 2]):
        values, *_ = np.linalg.lstsq(basis[:, kept] / norms[kept], target, rcond=1e-3)
        values = values / norms[kept]
        cost = float(np.sum((basis[:, kept] @ values - target) ** 2))
        if np.all(np.isfinite(values)) and np.all(values > 0) and (best is None or cost < best[1]):
            full = np.zeros(3)
            full[kept] = values
            best = (full, cost)
    if best is None:
        raise MeasurementError("the coupling fit gives no positive capacitances")
    return float(best[0][0]), [float(value) for value in best[0][1:]]


# ----------------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------------

def amplifier_transconductance(frequency, gm, tau, gm_servo, tau_servo):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gm / (1 + s * tau) + gm_servo / (1 + s * tau_servo)


def fit_error_amplifier(frequency, transconductance):
    """gm, tau, gm_servo and tau_servo from the output current per volt at vfb."""
    frequency = np.asarray(frequency, dtype=float)
    transconductance = np.asarray(transconductance, dtype=complex)
    if frequency.size != transconductance.size or frequency.size < 10:
        raise MeasurementError("error-amplifier sweep too short")
    if not np.all(np.isfinite(transconductance)) or np.any(transconductance == 0):
        raise MeasurementError("an error-amplifier value is zero or not finite")
    magnitude = np.abs(transconductance)
    middle = float(np.min(magnitude[(frequency > 1e5) & (frequency < 1e7)], initial=np.inf))
    if not math.isfinite(middle):
        raise MeasurementError("the error-amplifier sweep must cover 0.1 to 10 MHz")
    servo = max(float(magnitude[0]) - middle, 1e-9)
    corner = frequency[np.argmin(np.abs(magnitude - (middle + servo / math.sqrt(2))))]

    def residual(p):
        error = np.log(amplifier_transconductance(frequency, *np.exp(p)) / transconductance)
        return np.concatenate([error.real, error.imag])

    start = np.log([middle, 1e-9, servo, 1 / (2 * math.pi * corner)])
    p, _ = levenberg_marquardt(residual, start)
    return dict(zip(("gm", "tau", "gm_servo", "tau_servo"), (float(v) for v in np.exp(p))))


def input_admittance(frequency, c_in, r_servo, c_servo):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c_in + s * c_servo / (1 + s * r_servo * c_servo)


def fit_input(frequency, admittance):
    """c_in, r_servo and c_servo from the admittance at vfb."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if frequency.size < 10 or not np.all(capacitance > 0):
        raise MeasurementError("the error amplifier's input is not capacitive")
    high, low = float(capacitance[-1]), float(capacitance[0])
    servo = max(low - high, 1e-16)
    corner = frequency[np.argmin(np.abs(capacitance - (high + servo / 2)))]

    def residual(p):
        error = np.log(input_admittance(frequency, *np.exp(p)) / admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([high, 1 / (2 * math.pi * corner * servo), servo])
    p, _ = levenberg_marquardt(residual, start)
    return dict(zip(("c_in", "r_servo", "c_servo"), (float(v) for v in np.exp(p))))


def fit_limit(step, current, gm):
    """Limit of a tanh transconductance from the currents of steps of one sign."""
    step = np.abs(np.asarray(step, dtype=float))
    current = np.abs(np.asarray(current, dtype=float))
    if step.size != current.size or step.size < 2:
        raise MeasurementError("a current limit needs two or more steps")

    def residual(p):
        limit = _exp(p[0])
        return limit * np.tanh(gm * step / limit) / current - 1

    p, _ = levenberg_marquardt(residual, [math.log(1.2 * float(np.max(current)))])
    return _exp(p[0])
