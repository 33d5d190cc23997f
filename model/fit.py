# ==============================================================================
# fit.py  fits of the VASHI model to block simulations
# ==============================================================================

import numpy as np
from scipy.optimize import brentq, curve_fit, least_squares, minimize

BOLTZMANN_OVER_Q = 8.617333e-5


class FitError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def checked(min_points, **arrays):
    """Equal-length finite float arrays, or FitError naming the fault."""
    values = {}
    length = None
    for name, array in arrays.items():
        if array is None:
            raise FitError(f"{name} is missing")
        try:
            array = np.atleast_1d(np.asarray(array, dtype=float))
        except (TypeError, ValueError):
            raise FitError(f"{name} is not numeric") from None
        if array.ndim != 1:
            raise FitError(f"{name} is not a 1-D array")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name} holds NaN or infinite values")
        if length is not None and array.size != length:
            raise FitError(f"{name} has {array.size} points, expected {length}")
        length = array.size
        values[name] = array
    if length is None or length < min_points:
        raise FitError(f"{length or 0} points, at least {min_points} needed")
    return values


def finite_parameters(parameters, what):
    for name, value in parameters.items():
        if not np.isfinite(value):
            raise FitError(f"{what}: {name} came out {value}")
    return parameters


# ------------------------------------------------------------------------------
# Pass device
# ------------------------------------------------------------------------------

def softplus(x):
    return np.logaddexp(0.0, x)


def pass_current(vsg, vsd, parameters, ut):
    """EKV forward and reverse current of the pass pfet, source and bulk on vin."""
    pinch = (np.asarray(vsg) - parameters["vt"]) / parameters["n"]
    forward = softplus(pinch / (2 * ut))
    reverse = softplus((pinch - np.asarray(vsd)) / (2 * ut))
    core = (parameters["is"] * (forward ** 2 - reverse ** 2)
            * (1 + parameters["lambda"] * np.asarray(vsd)))
    limit = parameters.get("limit")
    if limit is None:
        return core
    return core / np.sqrt(1 + (core / limit) ** 2)


def fit_pass(vsg, vsd, current, ut, low=2e-5, high=3e-2):
    """Is, vt, n and lambda of the pass curve, fitted on log current, and a limit.

    The EKV terms are fitted between low and high, where the loop works. The
    limit only keeps the curve near the device at far larger currents, and is
    fitted above high with the other terms held.
    """
    data = checked(8, vsg=vsg, vsd=vsd, current=current)
    if not 0.01 < ut < 0.05:
        raise FitError(f"thermal voltage {ut} V is out of range")
    used = (data["current"] > low) & (data["current"] < high)
    if np.count_nonzero(used) < 8:
        raise FitError(f"only {np.count_nonzero(used)} points between {low} and {high} A")
    if np.unique(data["vsd"][used]).size < 2:
        raise FitError("the curves need at least two drain voltages")
    above = data["current"] > high
    if np.count_nonzero(above) < 5:
        raise FitError(f"only {np.count_nonzero(above)} points above {high} A for the limit")
    vsg, vsd, current = data["vsg"][used], data["vsd"][used], data["current"][used]

    def unpack(x):
        return {"is": np.exp(x[0]), "vt": x[1], "n": x[2], "lambda": x[3]}

    def residual(x):
        model = pass_current(vsg, vsd, unpack(x), ut)
        return np.log(np.maximum(model, 1e-30)) - np.log(current)

    start = [np.log(1e-3), 0.6, 1.4, 0.1]
    result = least_squares(residual, start, bounds=([np.log(1e-7), 0.0, 1.0, -0.5],
                                                    [np.log(1.0), 1.5, 3.0, 3.0]))
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > 0.1:
        raise FitError(f"pass curve fit failed, rms log error {rms:.3g}")
    parameters = unpack(result.x)

    heavy = (data["vsg"][above], data["vsd"][above], data["current"][above])

    def excess(x):
        trial = dict(parameters, limit=np.exp(x[0]))
        return np.log(pass_current(heavy[0], heavy[1], trial, ut)) - np.log(heavy[2])

    ceiling = least_squares(excess, [np.log(heavy[2].max())],
                            bounds=([np.log(high)], [np.log(1e3)]))
    if not ceiling.success:
        raise FitError("pass current limit fit failed")
    parameters["limit"] = np.exp(ceiling.x[0])
    parameters["rms"] = rms
    return finite_parameters(parameters, "pass curve")


def gate_for_current(target, vdd, vsd, parameters, ut):
    """Gate voltage at which the fitted pass device carries target."""
    def error(vsg):
        return np.log(pass_current(vsg, vsd, parameters, ut)) - np.log(target)
    try:
        return vdd - brentq(error, 0.0, vdd + 0.5)
    except ValueError:
        raise FitError(f"no gate voltage gives {target} A") from None


# ------------------------------------------------------------------------------
# Gate coupling
# ------------------------------------------------------------------------------

def coupling(ratio, total):
    """Cc and Cg from the gate's share of an output step and its total capacitance."""
    data = checked(1, ratio=ratio, total=total)
    ratio, total = data["ratio"], data["total"]
    if np.any((ratio <= 0) | (ratio >= 1)):
        raise FitError(f"coupling ratio {ratio} outside 0 to 1")
    if np.any((total < 1e-12) | (total > 1e-9)):
        raise FitError(f"gate capacitance {total} F out of range")
    return ratio * total, (1 - ratio) * total


# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------

def limited(demand, limit, knee):
    ratio = np.maximum(np.asarray(demand, dtype=float), 0.0) / limit
    return limit * ratio / (1 + ratio ** knee) ** (1 / knee)


def pump_current(demand, headroom, parameters):
    """Pump current from the replica's demand, its limit, floor and headroom."""
    headroom = np.maximum(headroom, 0.0)
    core = (limited(parameters["ratio"] * np.asarray(demand), parameters["limit"],
                    parameters["knee"]) + parameters["floor"])
    return (core * (1 + parameters["slope"] * headroom)
            * (1 - np.exp(-headroom / parameters["headroom"])))


def fit_pump(demand, headroom, current):
    """Ratio, limit, floor, knee, output slope and headroom of one pump direction."""
    data = checked(6, demand=demand, headroom=headroom, current=current)
    demand, headroom, current = data["demand"], data["headroom"], data["current"]
    if np.any(current <= 0) or np.any(demand < 0):
        raise FitError("pump currents must be positive")
    if current.max() < 5e-6:
        raise FitError(f"largest pump current {current.max():.3g} A, the pump never ran")

    # limit and floor are solved in uA to keep the steps well scaled
    names = ["ratio", "limit", "floor", "knee", "slope", "headroom"]
    scale = np.array([1.0, 1e-6, 1e-6, 1.0, 1.0, 1.0])

    def unpack(x):
        return dict(zip(names, x * scale))

    # relative error, with light-load points weighted as relative down to 0.5 uA
    def residual(x):
        model = pump_current(demand, headroom, unpack(x))
        return (model - current) / np.maximum(current, 0.5e-6)

    limit = current.max() / 1e-6
    start = [0.1, limit, min(current.min() / 1e-6, 2.0), 4.0, 0.1, 0.05]
    lower = [0.002, 0.3 * limit, 0.0, 1.0, -0.5, 0.002]
    upper = [1.0, 3.0 * limit, 10.0, 30.0, 1.0, 0.5]
    result = least_squares(residual, start, bounds=(lower, upper), max_nfev=2000)
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > 0.15:
        raise FitError(f"pump fit failed, rms relative error {rms:.3g}")
    parameters = unpack(result.x)
    parameters["rms"] = rms
    return finite_parameters(parameters, "pump")


# ------------------------------------------------------------------------------
# Transient assist
# ------------------------------------------------------------------------------

# Side of its threshold on which each half acts (+1 below, -1 above), and the
# sign of its current into vout and into vg.
HALVES = {"droop":   {"edge": +1, "out": +1, "vg": -1},
          "release": {"edge": -1, "out": -1, "vg": +1}}


def assist_current(overdrive, width, gain, limit, knee):
    """Magnitude of one assist output, proportional past its threshold and limited."""
    drive = gain * width * softplus(np.asarray(overdrive, dtype=float) / width)
    return limited(drive, limit, knee)


def assist_half(vout, parameters, half):
    """Signed currents of one half into vout and into vg."""
    overdrive = HALVES[half]["edge"] * (parameters["threshold"] - np.asarray(vout))
    currents = {}
    for port in ("out", "vg"):
        currents[port] = HALVES[half][port] * assist_current(
            overdrive, parameters["width"], parameters[f"{port}_gain"],
            parameters[f"{port}_limit"], parameters[f"{port}_knee"])
    return currents["out"], currents["vg"]


def fit_assist(vout, into_out, into_vg, half, split=1.2):
    """Threshold, onset width, and gain, limit and knee of each output of one half.

    Only the side of split on which the half acts is fitted, so one sweep
    through both thresholds serves both halves.
    """
    if half not in HALVES:
        raise FitError(f"no assist half named {half}")
    data = checked(20, vout=vout, into_out=into_out, into_vg=into_vg)
    edge = HALVES[half]["edge"]
    used = edge * (split - data["vout"]) > 0
    if np.count_nonzero(used) < 20:
        raise FitError(f"{half}: only {np.count_nonzero(used)} points on its side of "
                       f"{split} V")
    order = np.argsort(edge * (split - data["vout"][used]))
    vout = data["vout"][used][order]
    measured = {"out": data["into_out"][used][order], "vg": data["into_vg"][used][order]}

    # The far end of the sweep must carry the largest current, with its sign.
    peaks = {}
    for port, current in measured.items():
        signed = HALVES[half][port] * current
        peaks[port] = signed.max()
        if peaks[port] < 5e-6:
            raise FitError(f"{half}: current into {port} never reaches 5 uA with its sign")
        if signed[-1] < 0.5 * peaks[port]:
            raise FitError(f"{half}: current into {port} falls away from its threshold")

    # start from the first point past a twentieth of the vout current
    onset = vout[np.argmax(HALVES[half]["out"] * measured["out"] > 0.05 * peaks["out"])]
    span = abs(vout[-1] - onset) + 1e-3
    names = ["threshold", "width", "out_gain", "out_limit", "out_knee",
             "vg_gain", "vg_limit", "vg_knee"]
    # currents are solved in mA to keep the steps well scaled
    scale = np.array([1.0, 1.0, 1e-3, 1e-3, 1.0, 1e-3, 1e-3, 1.0])

    def unpack(x):
        return dict(zip(names, x * scale))

    def residual(x):
        out, vg = assist_half(vout, unpack(x), half)
        return np.concatenate([(out - measured["out"]) / peaks["out"],
                               (vg - measured["vg"]) / peaks["vg"]])

    start = [onset, 5e-3,
             2 * peaks["out"] / span / 1e-3, peaks["out"] / 1e-3, 2.0,
             2 * peaks["vg"] / span / 1e-3, peaks["vg"] / 1e-3, 2.0]
    lower = [vout.min() - 0.1, 0.2e-3, 1e-3, 0.3 * start[3], 0.5,
             1e-3, 0.3 * start[6], 0.5]
    upper = [vout.max() + 0.1, 50e-3, 1e4, 3.0 * start[3], 30.0,
             1e4, 3.0 * start[6], 30.0]
    result = least_squares(residual, start, bounds=(lower, upper), max_nfev=4000)
    rms = np.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > 0.05:
        raise FitError(f"{half}: assist fit failed, rms error {rms:.3g} of the peak")
    parameters = unpack(result.x)
    parameters["rms"] = rms
    return finite_parameters(parameters, f"{half} assist")


def slewed(current, step, rate):
    """Samples spaced by step, whose magnitude rises at no more than rate
    (A/s) and falls at once, as the model integrates it."""
    current = np.asarray(current, dtype=float)
    sign = np.where(current < 0, -1.0, 1.0)
    most = rate * step
    output = np.empty_like(current)
    level = 0.0
    for index, target in enumerate(np.abs(current)):
        level = min(target, level + most)
        output[index] = level
    return sign * output


def delayed(current, step, delay):
    """Samples spaced by step, delayed by delay, with the first one held before."""
    current = np.asarray(current, dtype=float)
    index = np.arange(current.size) - delay / step
    return np.interp(index, np.arange(current.size), current)


def assist_response(current, step, delay, rise, limit):
    """One assist output after its delay, rising by at most its limit per rise time."""
    return slewed(delayed(current, step, delay), step, limit / rise)


def fit_assist_timing(time, vout, into_out, into_vg, halves, windows, step=0.1e-9,
                      passes=2, longest=100e-9):
    """Delay and rise time through which each half's outputs follow vout.

    Each output of a half follows its static curve after the half's delay,
    rising by at most its own limit in one rise time and falling at once. Both are fitted in the
    window around that half's own edge, with errors taken against the larger
    of the block's and the static curve's peak. The halves are fitted in
    turn, each with the others at their latest timing, so that one acting
    across the other's edge is counted.
    """
    data = checked(20, time=time, vout=vout, into_out=into_out, into_vg=into_vg)
    if np.any(np.diff(data["time"]) <= 0):
        raise FitError("time is not increasing")
    grid = np.arange(data["time"][0], data["time"][-1], step)
    vout = np.interp(grid, data["time"], data["vout"])
    measured = [np.interp(grid, data["time"], data["into_out"]),
                np.interp(grid, data["time"], data["into_vg"])]

    static, inside, peaks, limits = {}, {}, {}, {}
    for half, window in windows.items():
        if half not in HALVES or half not in halves:
            raise FitError(f"no fitted assist half named {half}")
        static[half] = assist_half(vout, halves[half], half)
        limits[half] = [halves[half]["out_limit"], halves[half]["vg_limit"]]
        inside[half] = (grid >= window[0]) & (grid <= window[1])
        if np.count_nonzero(inside[half]) < 20:
            raise FitError(f"{half}: fewer than 20 points in its edge window")
        peaks[half] = [np.abs(static[half][port][inside[half]]).max() for port in (0, 1)]
        if min(peaks[half]) < 5e-6:
            raise FitError(f"{half}: never acts in its edge window")
        peaks[half] = [max(peak, np.abs(measured[port][inside[half]]).max())
                       for port, peak in enumerate(peaks[half])]

    # delay in ns and the log of the rise time in ns, kept within bounds
    def timing(x):
        return (float(np.clip(x[0], 0.0, longest / 1e-9)) * 1e-9,
                float(np.exp(np.clip(x[1], np.log(step / 1e-9), np.log(longest / 1e-9)))) * 1e-9)

    def response(half, port, delay, rise):
        return assist_response(static[half][port], step, delay, rise, limits[half][port])

    def error(half, x, found):
        residuals = []
        for port in (0, 1):
            total = response(half, port, *timing(x))
            for other in windows:
                if other != half:
                    total = total + response(other, port, *found[other])
            residuals.append((total - measured[port])[inside[half]] / peaks[half][port])
        return float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))

    found = {half: (0.0, step) for half in windows}
    errors = {}
    delays = np.arange(0.0, longest / 1e-9, 1.0)
    rises = np.log(np.geomspace(step / 1e-9, longest / 1e-9, 7))
    for _ in range(passes):
        for half in windows:
            coarse = min(((error(half, (delay, rise), found), delay, rise)
                          for delay in delays for rise in rises))
            result = minimize(lambda x: error(half, x, found), coarse[1:], method="Nelder-Mead",
                              options={"xatol": 1e-3, "fatol": 1e-5})
            found[half], errors[half] = timing(result.x), float(result.fun)
    for half, rms in errors.items():
        if rms > 0.25:
            raise FitError(f"{half}: assist timing fit failed, rms error {rms:.3g} of the peak")
    return {half: {"delay": found[half][0], "rise": found[half][1], "rms": errors[half]}
            for half in windows}


# ------------------------------------------------------------------------------
# Test load
# ------------------------------------------------------------------------------

def fit_test_load(vout, current, top=1.5):
    """Cubic through the origin of the test-load current against vout."""
    data = checked(8, vout=vout, current=current)
    used = (data["vout"] >= 0) & (data["vout"] <= top)
    if np.count_nonzero(used) < 8:
        raise FitError("too few test-load points between 0 and 1.5 V")
    vout, current = data["vout"][used], data["current"][used]
    if current.max() < 1e-3:
        raise FitError(f"test load carries at most {current.max():.3g} A")

    def cubic(v, g1, g2, g3):
        return v * (g1 + v * (g2 + v * g3))

    try:
        coefficients, _ = curve_fit(cubic, vout, current, p0=[10e-3, 0.0, 0.0])
    except (RuntimeError, ValueError) as error:
        raise FitError(f"test load fit failed ({error})") from None
    error = np.abs(cubic(vout, *coefficients) - current).max()
    if error > 0.03 * current.max():
        raise FitError(f"test load fit is off by {error * 1e3:.3g} mA")
    return finite_parameters(dict(zip(["g1", "g2", "g3"], coefficients)), "test load")


def crossing_times(time, values, level, direction):
    difference = np.asarray(values) - level
    before, after = difference[:-1], difference[1:]
    if direction > 0:
        index = np.flatnonzero((before < 0) & (after >= 0))
    elif direction < 0:
        index = np.flatnonzero((before > 0) & (after <= 0))
    else:
        index = np.flatnonzero((before < 0) != (after < 0))
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(times, start, what):
    later = times[times >= start]
    if later.size == 0:
        raise FitError(f"no {what} after {start * 1e9:.4g} ns")
    return later[0]


def load_edge(time, current, switch):
    """Delay and linear-ramp length of the test load's turn-on edge, in s."""
    data = checked(20, time=time, current=current, switch=switch)
    time, current, switch = data["time"], data["current"], data["switch"]
    if np.any(np.diff(time) <= 0):
        raise FitError("time is not increasing")
    swing = switch.max() - switch.min()
    if swing < 0.5:
        raise FitError("load_on never switches")
    on = first_after(crossing_times(time, switch, switch.min() + swing / 2, +1), time[0],
                     "rise of load_on")
    settled = current[time < on].mean(), current.max()
    span = settled[1] - settled[0]
    if span < 1e-3:
        raise FitError("the test load never turns on")
    marks = [first_after(crossing_times(time, current, settled[0] + share * span, +1), on,
                         f"{share:.0%} point of the load current")
             for share in (0.1, 0.5, 0.9)]
    edge = (marks[2] - marks[0]) / 0.8
    delay = max(marks[1] - on - edge / 2, 0.0)
    return {"delay": delay, "edge": edge, "rise_10_90": marks[2] - marks[0]}


# ------------------------------------------------------------------------------
# Phases and comparators
# ------------------------------------------------------------------------------

def phase_timing(time, clk, phi1, phi2, az1, az2, start):
    """Gap from each clk edge to its phase, and the auto-zero width, in s."""
    data = checked(20, time=time, clk=clk, phi1=phi1, phi2=phi2, az1=az1, az2=az2)
    time = data["time"]
    level = data["clk"].max() / 2
    for name in ("phi1", "phi2", "az1", "az2"):
        if data[name].max() < level:
            raise FitError(f"{name} never rises")

    def paired(edges, responses):
        delays = []
        for edge in edges[edges >= start]:
            later = responses[responses > edge]
            if later.size and later[0] - edge < 30e-9:
                delays.append(later[0] - edge)
        if len(delays) < 3:
            raise FitError("fewer than three phase edges")
        return np.median(delays)

    gap = 0.5 * (paired(crossing_times(time, data["clk"], level, +1),
                        crossing_times(time, data["phi1"], level, +1))
                 + paired(crossing_times(time, data["clk"], level, -1),
                          crossing_times(time, data["phi2"], level, +1)))
    widths = []
    for name in ("az1", "az2"):
        rises = crossing_times(time, data[name], level, +1)
        falls = crossing_times(time, data[name], level, -1)
        for rise in rises[rises >= start]:
            later = falls[falls > rise]
            if later.size:
                widths.append(later[0] - rise)
    if len(widths) < 3:
        raise FitError("fewer than three auto-zero pulses")
    return {"gap": gap, "az_width": float(np.median(widths))}


def decision_delays(time, output, edges, direction, level, limit=100e-9):
    """Mean delay from each input edge to the output's response."""
    data = checked(20, time=time, output=output)
    responses = crossing_times(data["time"], data["output"], level, direction)
    delays = []
    for edge in edges:
        later = responses[(responses > edge) & (responses < edge + limit)]
        if later.size == 0:
            raise FitError(f"no response within {limit * 1e9:.0f} ns of the edge "
                           f"at {edge * 1e9:.1f} ns")
        delays.append(later[0] - edge)
    return float(np.mean(delays))


def threshold(time, ramp, output, start, stop, delay, level):
    """Input level at the first decision on a ramp, moved back by the decision delay."""
    data = checked(20, time=time, ramp=ramp, output=output)
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if np.interp(start, time, data["output"]) > level:
        raise FitError(f"output already asserted at {start * 1e9:.0f} ns")
    rises = crossing_times(time, data["output"], level, +1)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size == 0 or not inside.any():
        raise FitError(f"no decision on the ramp from {start * 1e9:.0f} "
                       f"to {stop * 1e9:.0f} ns")
    return float(np.interp(rises[0] - delay, time, data["ramp"]))


def return_delay(time, ramp, output, level_in, start, stop, level):
    """Delay from the ramp's crossing of a trip level to the output's release."""
    data = checked(20, time=time, ramp=ramp, output=output)
    time = data["time"]
    if np.interp(start, time, data["output"]) < level:
        raise FitError(f"output not asserted at {start * 1e9:.0f} ns")
    crossing = crossing_times(time, data["ramp"], level_in, 0)
    crossing = crossing[(crossing >= start) & (crossing <= stop)]
    releases = crossing_times(time, data["output"], level, -1)
    releases = releases[(releases >= start) & (releases <= stop)]
    if crossing.size == 0 or releases.size == 0:
        raise FitError(f"no return between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return float(releases[0] - crossing[0])
