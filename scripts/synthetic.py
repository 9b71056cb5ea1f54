#!/usr/bin/env python3
import os
import sys
from decimal import ROUND_HALF_EVEN, Decimal

import sympy
from mpmath import findroot, mp, mpf, nstr

mp.dps = 40

# SWEEP AND LIMITS
STEP_MV = 5
DENSE = 10  # dense points per sweep step
LOW_VD = "0.05"
STEP = mpf(STEP_MV) / 1000
PLACE_ROUNDING = mpf("1e-12")  # V, rounding of a placed Vt and dibl
PLACE_TOLERANCE = mpf("1e-9")  # V, a placed peak from its goal
EDGE_CLEARANCE = STEP - PLACE_TOLERANCE  # least distance of an interior peak from an end
EDGE_RISE = mpf("1e-4")  # least rise per step of a derivative that peaks at an end
EDGE_STEPS = 20
HUMP_GAP = mpf("0.3")  # least distance of the crossing after a hump below vth_sl
ROOT_WIDTH = mpf("1e-12")
RESIDUAL = mpf("1e-20")
LN10 = mp.log(10)

LOW_DEFINITIONS = ["vth_sl(0.4)", "vth_sl(0.2)", "vth_cw", "vth_clw", "vth_gmmax", "gm_max"]
HIGH_DEFINITIONS = ["vth_sl(0.4)", "vth_sl(0.2)", "vth_cw", "vth_clw", "vth_beta"]

# CASES
NMOS = {"Vt": "0.5", "n": "1.42", "I_spec": "2.6e-6", "theta": "0.8"}
SHARP = dict(NMOS, theta2="70")  # gm''/gm near -200 per V^2 at the peak of gm
BROAD = dict(NMOS, n="1.0", theta="0.4")  # peaks that rise steeply and fall slowly
FLAT = dict(BROAD, theta="0.1")  # a flatter gm peak, which a 9-point fit also moves inside the sweep


def end_case(end, steps):
    """Peaks of gm at low Vd and of d sqrt(I)/dVg at high Vd placed a number of steps inside one end."""
    failures = {}
    if steps == "0":
        failures = {("low", "vth_gmmax"): "peak-at-edge", ("low", "gm_max"): "peak-at-edge", ("high", "vth_beta"): "peak-at-edge"}
    if end == "zero":
        failures.update({(vd, name): "no-crossing" for vd in ("low", "high") for name in ("vth_cw", "vth_clw")})
        if steps in ("0", "1", "1.5"):
            failures[("low", "vth_sl(0.2)")] = "never-reaches-s-th"
    else:
        failures.update({("low", "vth_sl(0.4)"): "never-reaches-s-th", ("high", "vth_sl(0.4)"): "never-reaches-s-th"})
        failures[("high", "vth_sl(0.2)")] = "never-reaches-s-th"
    name = f"end_{end}_{steps.replace('.', '_')}"
    model = dict(SHARP, Vt="0.2")
    return {"name": name, "vdd": "0.5", "w": "1", "l": "0.15", "model": model, "failures": failures, "place_peaks": (end, steps)}


def past_case(end, steps, model=BROAD, vdd="0.5", suffix=""):
    """Broad peaks placed a fraction of a step past one end, so the sampled derivative rises to its end point."""
    failures = {("low", "vth_gmmax"): "peak-at-edge", ("low", "gm_max"): "peak-at-edge", ("high", "vth_beta"): "peak-at-edge"}
    for vd in ("low", "high"):
        if end == "zero":
            failures.update({(vd, "vth_cw"): "no-crossing", (vd, "vth_clw"): "no-crossing", (vd, "vth_sl(0.2)"): "never-reaches-s-th"})
        else:
            failures[(vd, "vth_sl(0.4)")] = "never-reaches-s-th"
    name = f"end_{end}_past_{steps.replace('.', '_')}{suffix}"
    model = dict(model, Vt="0")
    return {"name": name, "vdd": vdd, "w": "1", "l": "0.15", "model": model, "failures": failures, "place_peaks": (end, "-" + steps)}


CASES = [
    {"name": "nmos", "vdd": "1.8", "w": "1", "l": "0.15", "model": NMOS, "failures": {}},
    {
        "name": "pmos",
        "vdd": "1.2",
        "w": "2",
        "l": "0.13",
        "model": {"Vt": "0.38", "n": "1.38", "I_spec": "1.5e-6", "theta": "1.5"},
        "failures": {},
    },
    {
        "name": "leakage_floor",
        "vdd": "1.8",
        "w": "1",
        "l": "0.15",
        "model": {"Vt": "0.68", "n": "1.42", "I_spec": "2.6e-6", "theta": "0.8", "I_leak": "3.25e-12", "V_leak": "0.4"},
        "failures": {},
        "falling_floor": True,
    },
    {
        "name": "square_law",
        "vdd": "1.8",
        "w": "1",
        "l": "0.5",
        "model": {"Vt": "0.45", "n": "1.3", "I_spec": "0.5e-6", "V_e": "1"},
        "failures": {("low", "vth_gmmax"): "peak-at-edge", ("low", "gm_max"): "peak-at-edge", ("high", "vth_beta"): "peak-at-edge"},
    },
    {
        "name": "never_s_th",
        "vdd": "1.8",
        "w": "1",
        "l": "0.15",
        "model": dict(NMOS, Vt="1.65"),
        "failures": {
            ("low", "vth_sl(0.4)"): "never-reaches-s-th",
            ("high", "vth_sl(0.4)"): "never-reaches-s-th",
            ("low", "vth_gmmax"): "peak-at-edge",
            ("low", "gm_max"): "peak-at-edge",
            ("high", "vth_beta"): "peak-at-edge",
        },
    },
    {
        "name": "last_step",
        "vdd": "1.8",
        "w": "1",
        "l": "0.15",
        "model": dict(NMOS, Vt="1.49"),
        "failures": {},
        "place_high_sl": "0.002",  # distance of vth_sl(0.4) at high Vd below VDD
    },
    {"name": "curved_peak", "vdd": "1.8", "w": "1", "l": "0.15", "model": SHARP, "failures": {}, "sharp_peak": "-200"},
    {
        "name": "hump",
        "vdd": "1.8",
        "w": "1",
        "l": "0.15",
        "model": dict(NMOS, Vt="0.9", n="1.3", Vt_h="0.15", n_h="1.8", I_h="1e-9", theta_h="10"),
        "failures": {},
        "hump": True,
    },
] + [end_case(end, steps) for end in ("zero", "vdd") for steps in ("0", "1", "1.5", "2", "2.5")]
CASES += [past_case(end, steps) for end in ("zero", "vdd") for steps in ("0.2", "0.3", "0.45")]
CASES += [past_case("vdd", "0.2", FLAT, "0.3", "_flat")]

UNITS = {"Vt": "V", "I_spec": "A", "I": "A", "theta": "/V", "theta2": "/V^2", "V_e": "V", "I_leak": "A", "V_leak": "V", "dibl": "V/V"}


class GeneratorError(Exception):
    pass


# CLOSED FORM
def exact(text):
    return sympy.Rational(text)


def closed_form(model, vd):
    gate = sympy.Symbol("v")
    current = channel(gate, model, vd, "")
    if "I_h" in model:
        current = current + channel(gate, model, vd, "_h")
    if "I_leak" in model:
        current = current + exact(model["I_leak"]) * sympy.exp(-gate / exact(model["V_leak"]))
    return gate, current


def channel(gate, model, vd, suffix):
    phi_t = exact("0.025852")
    threshold, slope = exact(model["Vt" + suffix]), exact(model["n" + suffix])
    if "dibl" in model:
        threshold = threshold - exact(model["dibl"]) * exact(vd)
    forward = (gate - threshold) / (slope * phi_t)
    reverse = (gate - threshold - slope * exact(vd)) / (slope * phi_t)
    charge = 2 * slope * phi_t * sympy.log(1 + sympy.exp(forward / 2))

    def interpolation(x):
        return sympy.log(1 + sympy.exp(x / 2)) ** 2

    current = exact(model["I_spec" if suffix == "" else "I" + suffix]) * (interpolation(forward) - interpolation(reverse))
    if "theta2" in model and suffix == "":
        current = current / (1 + exact(model["theta"]) * charge + exact(model["theta2"]) * charge**2)
    elif "theta" + suffix in model:
        current = current / (1 + exact(model["theta" + suffix]) * charge)
    if "V_e" in model and suffix == "":
        current = current * (1 + charge / exact(model["V_e"])) ** 2
    return current


def describe(model):
    text = "I = I_spec (F(x_f) - F(x_r))"
    if "theta2" in model:
        text += " / (1 + theta q + theta2 q^2)"
    elif "theta" in model:
        text += " / (1 + theta q)"
    if "V_e" in model:
        text += " (1 + q/V_e)^2"
    if "I_h" in model:
        text += " + I_h (F(x_fh) - F(x_rh)) / (1 + theta_h q_h)"
    if "I_leak" in model:
        text += " + I_leak exp(-Vg/V_leak)"
    text += (
        " with F(x) = ln(1 + exp(x/2))^2, x_f = (Vg - Vt)/(n phi_t), x_r = (Vg - Vt - n Vd)/(n phi_t),"
        " q = 2 n phi_t ln(1 + exp(x_f/2)) and phi_t = 0.025852 V, "
    )
    if "I_h" in model:
        text += "x_fh, x_rh and q_h likewise with Vt_h and n_h, "
    if "dibl" in model:
        text += "Vt falling by dibl Vd, "
    values = []
    for name, value in model.items():
        unit = UNITS.get(name.removesuffix("_h"))
        values.append(f"{name} = {value} {unit}" if unit else f"{name} = {value}")
    return text + ", ".join(values) + "."


def to_mpf(text):
    value = exact(text)
    return mpf(value.p) / value.q


# CURVE
class Curve:
    def __init__(self, label, gate, current, vdd):
        self.label = label
        self.vdd = to_mpf(vdd)
        first = sympy.diff(current, gate)
        second = sympy.diff(first, gate)
        self.evaluate = sympy.lambdify(gate, (current, first, second), modules="mpmath", cse=True)
        self.steps = sweep_steps(vdd)
        per_volt = 1000 // STEP_MV * DENSE
        self.grid = [mpf(j) / per_volt for j in range(self.steps * DENSE + 1)]
        self.values = [self.evaluate(v) for v in self.grid]
        for v, (value, _, _) in zip(self.grid, self.values):
            if not mp.isfinite(value) or value <= 0:
                raise GeneratorError(f"{label}: current {nstr(value, 6)} A at Vg = {nstr(v, 6)} V is not positive")

    def sweep(self):
        return [self.values[k * DENSE][0] for k in range(self.steps + 1)]


class Trace:
    """A function of (I, dI/dv, d2I/dv2) and its own derivative."""

    def __init__(self, name, value, slope):
        self.name, self.value, self.slope = name, value, slope


LOG_SLOPE = Trace("d log10(I)/dVg", lambda i, d, c: d / (i * LN10), lambda i, d, c: (c * i - d * d) / (i * i * LN10))
GM = Trace("dI/dVg", lambda i, d, c: d, lambda i, d, c: c)
ROOT_SLOPE = Trace("d sqrt(I)/dVg", lambda i, d, c: d / (2 * mp.sqrt(i)), lambda i, d, c: (2 * c * i - d * d) / (4 * i * mp.sqrt(i)))


# ROOTS
def verify_root(function, root, low, high, label):
    if not low <= root <= high:
        raise GeneratorError(f"{label}: root {nstr(root, 15)} lies outside its bracket [{nstr(low, 15)}, {nstr(high, 15)}]")
    scale = max(abs(function(low)), abs(function(high)))
    residual = abs(function(root))
    if residual > RESIDUAL * scale:
        raise GeneratorError(f"{label}: residual {nstr(residual, 6)} at root {nstr(root, 15)} exceeds {nstr(RESIDUAL * scale, 6)}")
    below, above = function(root - ROOT_WIDTH), function(root + ROOT_WIDTH)
    if below * above > 0:
        raise GeneratorError(f"{label}: no sign change within {nstr(ROOT_WIDTH, 3)} V of root {nstr(root, 15)}")


def solve(function, low, high, label):
    at_low, at_high = function(low), function(high)
    if at_high == 0:
        return high
    if at_low * at_high > 0:
        raise GeneratorError(f"{label}: bracket [{nstr(low, 15)}, {nstr(high, 15)}] holds no sign change")
    try:
        root = findroot(function, (low, high), solver="anderson", verify=False)
    except (ValueError, ZeroDivisionError) as error:
        raise GeneratorError(f"{label}: findroot failed in [{nstr(low, 15)}, {nstr(high, 15)}]: {error}") from error
    verify_root(function, root, low, high, label)
    return root


# ANALYTIC DEFINITIONS
def peak(curve, trace):
    """Gate voltage of the greatest value of the trace, or None when it lies at an end of the sweep."""
    samples = [trace.value(*values) for values in curve.values]
    best = max(range(len(samples)), key=samples.__getitem__)
    last = len(samples) - 1
    label = f"{curve.label}: peak of {trace.name}"
    if best in (0, last):
        check_edge_rise(curve, trace, best == last, label)
        return None

    location = solve(lambda v: trace.slope(*curve.evaluate(v)), curve.grid[best - 1], curve.grid[best + 1], label)
    if trace.value(*curve.evaluate(location)) < samples[best]:
        raise GeneratorError(f"{label}: refined peak at {nstr(location, 12)} V lies below its best sample")
    if location < EDGE_CLEARANCE or location > curve.vdd - EDGE_CLEARANCE:
        raise GeneratorError(f"{label}: interior peak at {nstr(location, 12)} V lies within one gate step of an end")
    return location


def outer_peak(curve, trace, goal):
    """Gate voltage of a peak that lies less than one step past the end of the sweep nearest the goal."""
    low, high = (-STEP, mpf(0)) if goal < 0 else (curve.vdd, curve.vdd + STEP)
    label = f"{curve.label}: peak of {trace.name} past the end"
    if not trace.slope(*curve.evaluate(low)) > 0 > trace.slope(*curve.evaluate(high)):
        raise GeneratorError(f"{label}: no peak between {nstr(low, 6)} and {nstr(high, 6)} V")
    return solve(lambda v: trace.slope(*curve.evaluate(v)), low, high, label)


def check_edge_rise(curve, trace, upper, label):
    sweep = [trace.value(*curve.values[k * DENSE]) for k in range(curve.steps + 1)]
    if not upper:
        sweep.reverse()
    for k in range(len(sweep) - EDGE_STEPS, len(sweep)):
        rise = sweep[k] - sweep[k - 1]
        if rise < EDGE_RISE * abs(sweep[k]):
            end, gate = ("VDD", k) if upper else ("0", len(sweep) - 1 - k)
            raise GeneratorError(
                f"{label}: peak at {end} is ambiguous, it rises by {nstr(rise / abs(sweep[k]), 4)} of its value"
                f" in the step to Vg = {nstr(mpf(gate * STEP_MV) / 1000, 4)} V, less than {nstr(EDGE_RISE, 2)}"
            )


def least_positive_slope(curve):
    """Gate voltage of the greatest d log10(I)/dVg, with its dense index."""
    samples = [LOG_SLOPE.value(*values) for values in curve.values]
    best = max(range(len(samples)), key=samples.__getitem__)
    if best in (0, len(samples) - 1):
        return curve.grid[best], best, samples
    label = f"{curve.label}: least positive S"
    location = solve(lambda v: LOG_SLOPE.slope(*curve.evaluate(v)), curve.grid[best - 1], curve.grid[best + 1], label)
    return location, best, samples


def constant_slope(curve, s_th):
    level = 1 / mpf(s_th)
    location, best, samples = least_positive_slope(curve)
    if LOG_SLOPE.value(*curve.evaluate(location)) <= level:
        return None, "never-reaches-s-th"
    if samples[best] <= level:
        raise GeneratorError(f"{curve.label}: S_th {s_th} lies between the least positive S and its nearest sample")

    label = f"{curve.label}: vth_sl({s_th})"
    for j in range(best + 1, len(samples)):
        if samples[j] <= level:
            root = solve(lambda v: LOG_SLOPE.value(*curve.evaluate(v)) / level - 1, curve.grid[j - 1], curve.grid[j], label)
            if root <= location:
                raise GeneratorError(f"{label}: crossing at {nstr(root, 12)} V lies below the least positive S")
            return root, None
    return None, "never-reaches-s-th"


def false_crossing(curve, s_th):
    """First upward crossing of 1/S_th by d log10(I)/dVg below the least positive S."""
    level = 1 / mpf(s_th)
    location, best, samples = least_positive_slope(curve)
    for j in range(1, best + 1):
        if samples[j - 1] < level <= samples[j]:
            label = f"{curve.label}: false crossing of S_th {s_th}"
            return solve(lambda v: LOG_SLOPE.value(*curve.evaluate(v)) / level - 1, curve.grid[j - 1], curve.grid[j], label)
    return None


def early_crossing(curve, s_th):
    """First rise of S through S_th counted from Vg = 0, which a hump can place below the least positive S."""
    level = 1 / mpf(s_th)
    samples = [LOG_SLOPE.value(*values) for values in curve.values]
    for j in range(1, len(samples)):
        if samples[j - 1] > level >= samples[j]:
            label = f"{curve.label}: first rise of S through {s_th} V/decade"
            return solve(lambda v: LOG_SLOPE.value(*curve.evaluate(v)) / level - 1, curve.grid[j - 1], curve.grid[j], label)
    return None


def peak_curvature(curve, trace, location):
    """Second derivative of the trace over its value at a peak, per V^2."""
    second = mp.diff(lambda v: trace.slope(*curve.evaluate(v)), location)
    return second / trace.value(*curve.evaluate(location))


def peak_lean(curve, trace, location):
    """Third derivative of the trace over its value at a peak, per V^3. It is positive for a steep rise and a slow fall."""
    second = mp.diff(lambda v: trace.slope(*curve.evaluate(v)), location, 2)
    return second / trace.value(*curve.evaluate(location))


def constant_current(curve, target, name):
    for j in range(1, len(curve.grid)):
        if curve.values[j - 1][0] < target <= curve.values[j][0]:
            label = f"{curve.label}: {name}"
            return solve(lambda v: curve.evaluate(v)[0] / target - 1, curve.grid[j - 1], curve.grid[j], label), None
    return None, "no-crossing"


def tangent_intercept(curve, trace, base):
    location = peak(curve, trace)
    if location is None:
        return None, None, "peak-at-edge"
    values = curve.evaluate(location)
    steepest = trace.value(*values)
    return location - base(values[0]) / steepest, steepest, None


def analyse(curve, low, w_um, l_um):
    rows = {}
    for s_th in ("0.4", "0.2"):
        rows[f"vth_sl({s_th})"] = constant_slope(curve, s_th)
    width = to_mpf(w_um)
    rows["vth_cw"] = constant_current(curve, mpf("1e-7") * width, "vth_cw")
    rows["vth_clw"] = constant_current(curve, mpf("1e-7") * width / to_mpf(l_um), "vth_clw")
    if low:
        intercept, steepest, failure = tangent_intercept(curve, GM, lambda i: i)
        rows["vth_gmmax"] = (intercept, failure)
        rows["gm_max"] = (steepest, failure)
    else:
        intercept, _, failure = tangent_intercept(curve, ROOT_SLOPE, mp.sqrt)
        rows["vth_beta"] = (intercept, failure)
    return rows


# CASE RUNS
def sweep_steps(vdd):
    millivolts = exact(vdd) * 1000
    if millivolts <= 0 or millivolts % STEP_MV != 0:
        raise GeneratorError(f"VDD {vdd} V is not a whole number of {STEP_MV} mV steps")
    return int(millivolts / STEP_MV)


def run_curve(case, model, vd_label):
    vd = LOW_VD if vd_label == "low" else case["vdd"]
    curve = Curve(f"{case['name']} at Vd = {vd} V", *closed_form(model, vd), case["vdd"])
    rows = analyse(curve, vd_label == "low", case["w"], case["l"])
    return {"vd": vd, "curve": curve, "rows": rows}


def place_high_slope(case):
    # The current depends on Vg - Vt alone, so moving Vt moves vth_sl by the same amount.
    model = dict(case["model"])
    start = run_curve(case, model, "high")["rows"]["vth_sl(0.4)"][0]
    if start is None:
        raise GeneratorError(f"{case['name']}: vth_sl(0.4) at high Vd is missing at the starting Vt")
    goal = to_mpf(case["vdd"]) - to_mpf(case["place_high_sl"])
    shifted = to_mpf(model["Vt"]) + goal - start
    model["Vt"] = str(Decimal(nstr(shifted, 30)).quantize(Decimal("1e-9"), rounding=ROUND_HALF_EVEN))
    return model


def peak_goal(case):
    # A negative count of steps places the goal past the end.
    end, steps = case["place_peaks"]
    distance = to_mpf(steps) * STEP
    return distance if end == "zero" else to_mpf(case["vdd"]) - distance


def place_peaks(case):
    # At each Vd the current depends on Vg less the threshold, which falls by dibl Vd. Vt and
    # dibl are solved so that both peaks move to the goal.
    model = case["model"]
    goal = peak_goal(case)
    thresholds = []
    for vd_label, trace in (("low", GM), ("high", ROOT_SLOPE)):
        vd = LOW_VD if vd_label == "low" else case["vdd"]
        curve = Curve(f"{case['name']} at Vd = {vd} V", *closed_form(model, vd), case["vdd"])
        location = peak(curve, trace)
        if location is None:
            raise GeneratorError(f"{curve.label}: the peak of {trace.name} lies at an end at the starting Vt")
        threshold = to_mpf(model["Vt"]) - to_mpf(model.get("dibl", "0")) * to_mpf(vd)
        thresholds.append(threshold + goal - location)
    dibl = (thresholds[0] - thresholds[1]) / (to_mpf(case["vdd"]) - to_mpf(LOW_VD))
    vt = thresholds[0] + dibl * to_mpf(LOW_VD)

    def rounded(value):
        return str(Decimal(nstr(value, 30)).quantize(Decimal(nstr(PLACE_ROUNDING, 3)), rounding=ROUND_HALF_EVEN))

    return dict(model, Vt=rounded(vt), dibl=rounded(dibl))


def run_case(case):
    if "place_high_sl" in case:
        model = place_high_slope(case)
    elif "place_peaks" in case:
        model = place_peaks(case)
    else:
        model = case["model"]
    result = {"case": case, "model": model, "curves": {}}
    for vd_label in ("low", "high"):
        result["curves"][vd_label] = run_curve(case, model, vd_label)
    check_expectations(result)
    return result


def check_expectations(result):
    case = result["case"]
    for vd_label, definitions in (("low", LOW_DEFINITIONS), ("high", HIGH_DEFINITIONS)):
        rows = result["curves"][vd_label]["rows"]
        for definition in definitions:
            value, failure = rows[definition]
            expected = case["failures"].get((vd_label, definition))
            if (value is None) == (failure is None):
                raise GeneratorError(f"{case['name']} {vd_label} Vd {definition}: needs exactly one of value and failure")
            if failure != expected:
                got = failure or f"value {nstr(value, 12)}"
                raise GeneratorError(f"{case['name']} {vd_label} Vd {definition}: expected {expected or 'a value'}, got {got}")

    if case.get("falling_floor"):
        for vd_label in ("low", "high"):
            curve = result["curves"][vd_label]["curve"]
            if min(LOG_SLOPE.value(*values) for values in curve.values) >= 0:
                raise GeneratorError(f"{curve.label}: the leakage floor never makes S negative")
            if false_crossing(curve, "0.4") is None:
                raise GeneratorError(f"{curve.label}: S never passes 0.4 V/decade below the least positive S")

    if "place_peaks" in case:
        goal = peak_goal(case)
        for vd_label, trace in (("low", GM), ("high", ROOT_SLOPE)):
            curve = result["curves"][vd_label]["curve"]
            location = peak(curve, trace)
            steps = case["place_peaks"][1]
            if steps == "0" or steps.startswith("-"):
                if location is not None:
                    raise GeneratorError(f"{curve.label}: the peak of {trace.name} at {nstr(location, 12)} V is not on the end")
                if steps.startswith("-") and abs(outer_peak(curve, trace, goal) - goal) > PLACE_TOLERANCE:
                    raise GeneratorError(f"{curve.label}: the peak of {trace.name} is not within {nstr(PLACE_TOLERANCE, 3)} V of {nstr(goal, 12)} V")
            elif location is None or abs(location - goal) > PLACE_TOLERANCE:
                raise GeneratorError(f"{curve.label}: the peak of {trace.name} is not within {nstr(PLACE_TOLERANCE, 3)} V of {nstr(goal, 12)} V")

    if "sharp_peak" in case:
        curve = result["curves"]["low"]["curve"]
        location = peak(curve, GM)
        bend = peak_curvature(curve, GM, location)
        if bend > to_mpf(case["sharp_peak"]):
            raise GeneratorError(f"{curve.label}: gm''/gm is {nstr(bend, 6)} per V^2 at the peak, above {case['sharp_peak']}")

    if case.get("hump"):
        for vd_label in ("low", "high"):
            curve = result["curves"][vd_label]["curve"]
            for s_th in ("0.4", "0.2"):
                early = early_crossing(curve, s_th)
                value = result["curves"][vd_label]["rows"][f"vth_sl({s_th})"][0]
                if early is None or value - early < HUMP_GAP:
                    gap = nstr(HUMP_GAP, 3)
                    raise GeneratorError(f"{curve.label}: S rises through {s_th} V/decade less than {gap} V below vth_sl({s_th})")

    if "place_high_sl" in case:
        value = result["curves"]["high"]["rows"]["vth_sl(0.4)"][0]
        vdd = to_mpf(case["vdd"])
        if not vdd - mpf(STEP_MV) / 1000 < value < vdd:
            raise GeneratorError(f"{case['name']}: vth_sl(0.4) at high Vd is {nstr(value, 12)} V, outside the last sweep step")


# OUTPUT
def decimals(value):
    return str(Decimal(nstr(value, 30)).quantize(Decimal("1e-12"), rounding=ROUND_HALF_EVEN))


def significant(value):
    return format(Decimal(nstr(value, 30)), ".11e")


def generated_line(text):
    return f"# Generated by scripts/synthetic.py with sympy {sympy.__version__}, do not edit. {text}\n"


def curve_text(result):
    case = result["case"]
    steps = sweep_steps(case["vdd"])
    gates = [f"{k * STEP_MV // 1000}.{k * STEP_MV % 1000:03d}" for k in range(steps + 1)]
    lines = [generated_line(describe(result["model"])), ",".join(["kind,device,w_um,l_um,fingers,copy,vd_v"] + gates) + "\n"]
    for vd_label in ("low", "high"):
        run = result["curves"][vd_label]
        currents = [repr(float(value)) for value in run["curve"].sweep()]
        lines.append(",".join(["synthetic", case["name"], case["w"], case["l"], "1", "0", run["vd"]] + currents) + "\n")
    return "".join(lines)


def thresholds_text(results):
    lines = [generated_line("Analytic thresholds solved to 1e-9 V."), "case,w_um,l_um,vd_v,definition,value,failure\n"]
    for result in results:
        case = result["case"]
        for vd_label, definitions in (("low", LOW_DEFINITIONS), ("high", HIGH_DEFINITIONS)):
            run = result["curves"][vd_label]
            for definition in definitions:
                value, failure = run["rows"][definition]
                text = "" if value is None else significant(value) if definition == "gm_max" else decimals(value)
                lines.append(",".join([case["name"], case["w"], case["l"], run["vd"], definition, text, failure or ""]) + "\n")
    return "".join(lines)


def truncated_text(text):
    # Cut inside the middle number of the last row, keeping its first half.
    head, last_row = text.rstrip("\n").rsplit("\n", 1)
    fields = last_row.split(",")
    middle = len(fields) // 2
    number = fields[middle]
    keep = len(number) // 2
    if keep == 0 or not number[keep - 1].isdigit() or not number[keep].isdigit():
        raise GeneratorError(f"cannot cut the number {number} of the last nmos row between two digits")
    cut = ",".join(fields[:middle] + [number[:keep]])
    return head + "\n" + cut


def summary(results):
    lines = []
    for result in results:
        for vd_label in ("low", "high"):
            run = result["curves"][vd_label]
            curve = run["curve"]
            location, _, _ = least_positive_slope(curve)
            least = 1000 / LOG_SLOPE.value(*curve.evaluate(location))
            lines.append(f"{curve.label}: least positive S {nstr(least, 6)} mV/decade at Vg = {nstr(location, 6)} V")
            if result["case"].get("falling_floor"):
                false = false_crossing(curve, "0.4")
                true = run["rows"]["vth_sl(0.4)"][0]
                lines.append(f"{curve.label}: S falls through 0.4 V/decade at {decimals(false)} V, vth_sl(0.4) {decimals(true)} V")
            if result["case"].get("hump"):
                early = early_crossing(curve, "0.4")
                true = run["rows"]["vth_sl(0.4)"][0]
                lines.append(f"{curve.label}: S rises through 0.4 V/decade at {decimals(early)} V after the hump, vth_sl(0.4) {decimals(true)} V")
            trace = GM if vd_label == "low" else ROOT_SLOPE
            location = None
            if "place_peaks" in result["case"] and result["case"]["place_peaks"][1].startswith("-"):
                location = outer_peak(curve, trace, peak_goal(result["case"]))
            elif "place_peaks" in result["case"] or "sharp_peak" in result["case"]:
                location = peak(curve, trace)
            if location is not None:
                bend = peak_curvature(curve, trace, location)
                lean = peak_lean(curve, trace, location)
                lines.append(
                    f"{curve.label}: peak of {trace.name} at {decimals(location)} V, second derivative over value {nstr(bend, 6)} per V^2,"
                    f" third derivative over value {nstr(lean, 6)} per V^3"
                )
    return "\n".join(lines)


# SELF-TEST
def self_test():
    """Runs the definitions on small closed forms whose answers are known, on a 0.4 V sweep."""
    vdd = "0.4"
    failures = []

    def curve_of(name, expression):
        gate = sympy.Symbol("v")
        return Curve(f"self-test {name}", gate, expression(gate), vdd)

    def expect(name, action, wanted):
        try:
            got = action()
        except GeneratorError as error:
            got = f"error: {error}"
        if callable(wanted):
            passed = wanted(got)
        else:
            passed = got == wanted
        if not passed:
            failures.append(f"self-test {name}: got {got}")

    def near(target):
        return lambda got: not isinstance(got, str) and got is not None and abs(got - target) < mpf("1e-12")

    def raises(text):
        return lambda got: isinstance(got, str) and got.startswith("error") and text in got

    # gm peak clearance, just inside and just past one gate step from each end
    def bump(centre, height=1):
        return lambda v: 2 + height * sympy.erf((v - exact(centre)) / exact("0.02"))

    for centre, outcome in (("0.00501", near(mpf("0.00501"))), ("0.00499", raises("within one gate step"))):
        expect(f"gm peak at {centre} V", lambda: peak(curve_of("clearance", bump(centre)), GM), outcome)
    for centre, outcome in (("0.39499", near(mpf("0.39499"))), ("0.39501", raises("within one gate step"))):
        expect(f"gm peak at {centre} V", lambda: peak(curve_of("clearance", bump(centre)), GM), outcome)
    expect("gm peak on the last point", lambda: peak(curve_of("end", bump("0.4")), GM), None)
    for centre in ("-0.0015", "0.4015"):
        expect(f"gm peak past the end at {centre} V", lambda: outer_peak(curve_of("past", bump(centre)), GM, to_mpf(centre)), near(to_mpf(centre)))
    expect("gm peak more than a step past the end", lambda: outer_peak(curve_of("past", bump("0.41")), GM, mpf("0.41")), raises("no peak"))
    gaussian = curve_of("bend", bump("0.2"))
    expect("gm''/gm at a Gaussian peak", lambda: peak_curvature(gaussian, GM, mpf("0.2")), near(mpf(-2) / mpf("0.02") ** 2))

    # greatest of two unequal gm peaks, in both orders
    def pair(first, second):
        width = exact("0.02")
        return lambda v: 2 + first * sympy.erf((v - exact("0.12")) / width) + second * sympy.erf((v - exact("0.28")) / width)

    expect("gm peaks 1 then 0.9", lambda: peak(curve_of("pair", pair(1, exact("0.9"))), GM), near(mpf("0.12")))
    expect("gm peaks 0.9 then 1", lambda: peak(curve_of("pair", pair(exact("0.9"), 1)), GM), near(mpf("0.28")))

    # rise of a derivative that peaks at an end, just above and just below the margin per step
    for ratio, outcome in (("1.01e-4", None), ("0.99e-4", raises("ambiguous"))):
        rate = -sympy.log(1 - exact(ratio)) / exact("0.005")
        expect(f"gm rising by {ratio} per step", lambda: peak(curve_of("rise", lambda v: sympy.exp(rate * v)), GM), outcome)
        falling = curve_of("fall", lambda v: 2 - sympy.exp(-rate * v))
        expect(f"gm falling by {ratio} per step", lambda: peak(falling, GM), outcome)

    # constant slope after the least positive S, with a negative stretch and a false crossing below it
    def log_current(height, centre="0.2", second=0, second_centre="0.3"):
        width = exact("0.03")

        def slope_integral(v, amplitude, middle):
            return amplitude * width * sympy.sqrt(sympy.pi) / 2 * sympy.erf((v - exact(middle)) / width)

        return lambda v: 10 ** (-v + slope_integral(v, height, centre) + slope_integral(v, second, second_centre))

    hump = curve_of("hump", log_current(6))
    offset = mpf("0.03") * mp.sqrt(mp.log(mpf(6) / mpf("3.5")))
    expect("vth_sl(0.4) above the least positive S", lambda: constant_slope(hump, "0.4")[0], near(mpf("0.2") + offset))
    expect("false crossing below the least positive S", lambda: false_crossing(hump, "0.4"), near(mpf("0.2") - offset))
    for height, greatest, outcome in (("3.49", "2.49", "never-reaches-s-th"), ("3.51", "2.51", None)):
        reach = curve_of("reach", log_current(exact(height)))
        expect(f"greatest d log10(I)/dVg of {greatest} per V", lambda: constant_slope(reach, "0.4")[1], outcome)

    # least positive S taken from the greater of two humps, in both orders
    for first, second, middle in (("6", "5", "0.1"), ("5", "6", "0.3")):
        humps = curve_of("humps", log_current(exact(first), "0.1", exact(second), "0.3"))
        expect(f"least positive S of humps {first} then {second}", lambda: least_positive_slope(humps)[0], near(mpf(middle)))
        rise = mpf("0.1") + mpf("0.03") * mp.sqrt(mp.log(mpf(first) / mpf("3.5")))
        expect(f"first rise of S through S_th after humps {first} then {second}", lambda: early_crossing(humps, "0.4"), near(rise))
        expect(
            f"vth_sl(0.4) after humps {first} then {second}",
            lambda: constant_slope(humps, "0.4")[0],
            lambda got: not isinstance(got, str) and got is not None and mpf(middle) < got < mpf(middle) + mpf("0.1"),
        )

    # constant current from below, first crossing, and a start above the target
    target = mpf("1e-7")
    wave = curve_of("wave", lambda v: exact("1e-7") * (1 + sympy.sin(20 * v - exact("0.5")) / 2))
    expect("first rising crossing", lambda: constant_current(wave, target, "wave")[0], near(mpf("0.025")))
    falling = curve_of("falling", lambda v: exact("1e-7") * (exact("1.2") - v))
    expect("start above the target", lambda: constant_current(falling, target, "falling")[1], "no-crossing")
    dip = curve_of("dip", lambda v: exact("1e-7") * (1 + (v - exact("0.2")) ** 2 - exact("0.01")))
    expect("start above, fall and rise", lambda: constant_current(dip, target, "dip")[0], near(mpf("0.3")))

    # root checks
    def square(v):
        return v * v - 2

    expect("root within 1e-12 V", lambda: verify_root(square, mp.sqrt(2), mpf(1), mpf(2), "root"), None)
    expect("root off by 2e-9 V", lambda: verify_root(square, mp.sqrt(2) + mpf("2e-9"), mpf(1), mpf(2), "root"), raises("residual"))
    def flat(v):
        return (v - mp.sqrt(2)) ** 3

    expect("flat root off by 2e-9 V", lambda: verify_root(flat, mp.sqrt(2) + mpf("2e-9"), mpf(1), mpf(2), "root"), raises("no sign change"))
    expect("root outside its bracket", lambda: verify_root(square, mp.sqrt(2), mpf("1.5"), mpf(2), "root"), raises("outside"))
    expect("bracket without a root", lambda: solve(square, mpf(2), mpf(3), "root"), raises("no sign change"))

    if failures:
        raise GeneratorError("\n".join(failures))


# MAIN
def write(path, text):
    with open(path, "w", encoding="ascii", newline="\n") as file:
        file.write(text)


def main(arguments):
    if len(arguments) > 1 or (arguments and arguments[0].startswith("-")):
        raise GeneratorError("usage: python3 scripts/synthetic.py [OUT_DIR]")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = arguments[0] if arguments else os.path.join(root, "tests", "cases", "synthetic")
    if os.path.exists(folder) and not os.path.isdir(folder):
        raise GeneratorError(f"{folder} is not a folder")

    self_test()
    results = [run_case(case) for case in CASES]

    files = {f"{result['case']['name']}.csv": curve_text(result) for result in results}
    files["truncated.csv"] = truncated_text(files["nmos.csv"])
    files["thresholds.csv"] = thresholds_text(results)
    os.makedirs(folder, exist_ok=True)
    for name, text in files.items():
        write(os.path.join(folder, name), text)
    print(summary(results))
    print(f"wrote {len(files)} files to {folder}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (GeneratorError, OSError) as error:
        print(f"synthetic.py: {error}", file=sys.stderr)
        sys.exit(1)
