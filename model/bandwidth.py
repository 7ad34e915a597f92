import math

import numpy as np

F_REF = 250e6
# Above this beta the closed loop is still above -3 dB at f_ref/2.
BETA_LIMIT = 2 * math.sqrt(2) - 2
RATIO_SPREAD = 0.01                    # largest spread of the successive ratios about their median
RESOLVED = 1e-6                        # differences below this share of the first are rounding
FIT_RESIDUAL = 0.02                    # largest miss of a step against the capacitance line, share of the largest step
SLOPE_POINTS = 201                     # vctrl grid on which the steepest slope is sought


class BandwidthError(ValueError):
    pass


def series(values, name, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise BandwidthError(f"{name}: {values.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise BandwidthError(f"{name}: missing or non-finite values")
    return values


# LOOP GAIN

def error_ratio(errors):
    """Steady ratio of successive errors about the settled error, and the settled error.

    The ratio is read from successive differences, in which the settled error cancels. The
    differences are kept while they stay above rounding."""
    errors = series(errors, "errors", 4)
    steps = np.diff(errors)
    if steps[0] == 0:
        raise BandwidthError("the error does not move after the first injection")
    kept = np.abs(steps) > RESOLVED * abs(steps[0])
    count = int(np.argmin(kept)) if not np.all(kept) else len(steps)
    if count < 3:
        raise BandwidthError(f"the error settles within {count + 1} injections, too fast to read a ratio")
    ratios = steps[1:count] / steps[:count - 1]
    ratio = float(np.median(ratios))
    if np.max(np.abs(ratios - ratio)) > RATIO_SPREAD:
        raise BandwidthError("successive errors do not fall by a steady ratio "
                             f"({np.min(ratios):.4f} to {np.max(ratios):.4f})")
    if ratio == 1:
        raise BandwidthError("the error does not decay (ratio 1)")
    settled = float((errors[count] - ratio * errors[count - 1]) / (1 - ratio))
    return ratio, settled


def beta_from_errors(errors):
    ratio, settled = error_ratio(errors)
    return 1 - ratio, settled


def formula_beta(divide, period_slope, charge_slope, capacitance):
    """N |dT/dvctrl| (dQ/de) / C."""
    for name, value in (("period slope", period_slope), ("charge slope", charge_slope),
                        ("capacitance", capacitance)):
        if not math.isfinite(value) or value == 0:
            raise BandwidthError(f"{name} is {value!r}")
    if period_slope > 0:
        raise BandwidthError("the period rises with vctrl (control inverted?)")
    if charge_slope < 0:
        raise BandwidthError("the charge falls with the error (up and dn swapped?)")
    if capacitance < 0:
        raise BandwidthError("negative loop capacitance")
    return divide * abs(period_slope) * charge_slope / capacitance


def bandwidth_hz(beta, f_ref=F_REF):
    """-3 dB frequency of the sampled first-order loop with its pole at 1 - beta."""
    if not math.isfinite(beta) or beta <= 0:
        raise BandwidthError(f"beta {beta!r}: the loop does not correct the error")
    if beta > BETA_LIMIT:
        raise BandwidthError(f"beta {beta:.3f} is above {BETA_LIMIT:.3f}, so the sampled loop has no -3 dB "
                             f"point below f_ref/2 ({f_ref / 2e6:g} MHz)")
    # (1 + (1 - beta)^2 - 2 beta^2) / (2 (1 - beta)), written so that a small beta keeps its digits
    cosine = 1 - beta ** 2 / (2 * (1 - beta))
    return f_ref / (2 * math.pi) * math.acos(max(cosine, -1.0))


# BLOCK CURVES

def charge_slope(errors, charges):
    """Zero crossing of the charge against the error, and the slope of the segment that holds it."""
    errors = series(errors, "charge errors", 2)
    charges = series(charges, "charges", 2)
    if errors.shape != charges.shape:
        raise BandwidthError("one charge per error")
    if np.any(np.diff(errors) <= 0):
        raise BandwidthError("charge errors must be strictly ascending")
    below = charges < 0
    if np.all(below) or not np.any(below):
        raise BandwidthError("the charge has no zero crossing over the errors run")
    count = int(np.count_nonzero(below))
    if not np.all(below[:count]):
        raise BandwidthError("the charge does not rise through zero once (up and dn swapped or curve garbled?)")
    low, high = count - 1, count
    slope = (charges[high] - charges[low]) / (errors[high] - errors[low])
    zero = errors[low] - charges[low] / slope
    return float(zero), float(slope), (float(errors[low]), float(errors[high]))


def capacitance(charges, steps):
    """C from a line through the vctrl step against the charge of each injection, with the step
    common to every period (kicks and leakage) as its intercept."""
    charges = series(charges, "step charges", 3)
    steps = series(steps, "vctrl steps", 3)
    if charges.shape != steps.shape:
        raise BandwidthError("one vctrl step per charge")
    if not np.min(charges) < 0 < np.max(charges):
        raise BandwidthError("the step run needs charges of both signs")
    slope, intercept = np.polyfit(charges, steps, 1)
    if not slope > 0:
        raise BandwidthError("vctrl does not step with the charge (garbled step run?)")
    miss = float(np.max(np.abs(steps - (slope * charges + intercept))))
    if miss > FIT_RESIDUAL * np.max(np.abs(steps)):
        raise BandwidthError(f"the vctrl steps miss a line through the charges by {miss * 1e3:.3g} mV")
    return float(1 / slope), float(intercept), miss


def steepest_slope(vctrl, period, low, high, degree=3):
    """vctrl and dT/dvctrl where the period falls fastest inside [low, high], from a polynomial fit
    of the sampled curve, with the fit and its largest miss."""
    vctrl = series(vctrl, "ring vctrl points", degree + 2)
    period = series(period, "ring periods", degree + 2)
    if vctrl.shape != period.shape:
        raise BandwidthError("one ring period per vctrl point")
    if np.any(np.diff(vctrl) <= 0):
        raise BandwidthError("ring vctrl points must be strictly ascending")
    span = high - low
    if not (span > 0 and vctrl[0] <= low + 1e-3 * span and vctrl[-1] >= high - 1e-3 * span):
        raise BandwidthError(f"the ring points ({vctrl[0]:.3f} to {vctrl[-1]:.3f} V) do not cover "
                             f"{low:.3f} to {high:.3f} V")
    if np.any(period <= 0) or np.any(np.diff(period) >= 0):
        raise BandwidthError("the ring period does not fall steadily as vctrl rises")
    fit = np.polyfit(vctrl, period, degree)
    miss = float(np.max(np.abs(np.polyval(fit, vctrl) - period)))
    grid = np.linspace(low, high, SLOPE_POINTS)
    slopes = np.polyval(np.polyder(fit), grid)
    if np.any(slopes >= 0):
        raise BandwidthError("the fitted period does not fall over the whole band")
    index = int(np.argmin(slopes))
    return float(grid[index]), float(slopes[index]), fit, miss
