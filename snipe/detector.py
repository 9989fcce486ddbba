"""Detector and pump measurements: net charge per reference cycle against the phase of fb."""

import numpy as np

from snipe.measure import MeasureError


def cycle_charges(t, current, ref_edges, fb_edges, period):
    """Phase of fb against each reference edge from the second on, and the charge over that cycle.

    A cycle runs from half a period before its reference edge to half a period after, and only whole cycles count.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2:
        raise MeasureError("time and current must be one-dimensional, of equal length and at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("a time or current is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    if ref_edges.size < 2 or fb_edges.size == 0:
        raise MeasureError(f"{ref_edges.size} reference and {fb_edges.size} feedback edges are too few")
    phase, charge = [], []
    for edge in ref_edges[1:]:
        start, stop = edge - period / 2, edge + period / 2
        if start < t[0] or stop > t[-1]:
            continue
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {edge:.4g} s")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
        phase.append(nearest - edge)
        charge.append(np.trapezoid(values, times))
    if not phase:
        raise MeasureError("no whole reference cycle in the run")
    return np.array(phase), np.array(charge)


def secant_step(points, target=0.0):
    """Next phase of a zero search from its last two (phase, charge) points, or a probe from a single point.

    Charge rises with the phase of fb, so a single point steps 10 ps against the sign of its charge.
    """
    if not points:
        raise MeasureError("no points to step from")
    for phase, charge in points:
        if not (np.isfinite(phase) and np.isfinite(charge)):
            raise MeasureError(f"point ({phase}, {charge}) is not finite")
    if len(points) == 1:
        phase, charge = points[0]
        return phase - np.sign(charge - target) * 10e-12 if charge != target else phase
    (x0, q0), (x1, q1) = points[-2], points[-1]
    if q1 == q0:
        raise MeasureError("the net charge does not move with the phase")
    slope = (q1 - q0) / (x1 - x0)
    if slope <= 0:
        raise MeasureError(f"the net charge falls as fb moves later ({slope:.3g} C/s)")
    return x1 - (q1 - target) / slope


def zero_of(points):
    """Phase of zero net charge, interpolated between the nearest points on either side, or the closest point
    where one has exactly zero charge."""
    points = sorted((float(p), float(q)) for p, q in points)
    if len(points) < 2:
        raise MeasureError("need points on both sides of the zero")
    if not all(np.isfinite(p) and np.isfinite(q) for p, q in points):
        raise MeasureError("a point is not finite")
    below = [point for point in points if point[1] <= 0]
    above = [point for point in points if point[1] >= 0]
    if not below or not above:
        raise MeasureError(f"the charge does not change sign over {points[0][0]:.4g} to {points[-1][0]:.4g} s")
    (x0, q0) = max(below, key=lambda point: point[1])
    (x1, q1) = min(above, key=lambda point: point[1])
    if q0 == q1:
        return x0
    return x0 + (0.0 - q0) * (x1 - x0) / (q1 - q0)


def slopes_about(phase, charge, zero, reach=12.5e-12):
    """Slopes of charge against phase above and below the zero, each a least-squares line through the cycles
    within reach on its side, the cycles at the zero itself included in both.

    Returns the slopes in A, up above the zero and dn below it.
    """
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape:
        raise MeasureError("phase and charge must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge)) and np.isfinite(zero)):
        raise MeasureError("a phase or charge is not finite")
    offset = phase - zero
    result = {}
    tie = 1e-12
    for name, side in (("up", (offset >= -tie) & (offset <= reach)), ("dn", (offset <= tie) & (offset >= -reach))):
        x = offset[side]
        if x.size < 3 or np.ptp(x) < 4e-12:
            raise MeasureError(f"only {x.size} cycles spanning {np.ptp(x) * 1e12 if x.size else 0:.1f} ps on the "
                               f"{name} side of the zero")
        result[name] = float(np.polyfit(x, charge[side], 1)[0])
    return result


def refined_zero(points, slopes):
    """Zero from points held near it, each moved along the slope on its side of the zero."""
    if not points:
        raise MeasureError("no points near the zero")
    if not all(np.isfinite(slopes.get(side, np.nan)) and slopes[side] > 0 for side in ("up", "dn")):
        raise MeasureError(f"slopes {slopes} are not positive")
    estimates = []
    for phase, charge in points:
        if not (np.isfinite(phase) and np.isfinite(charge)):
            raise MeasureError(f"point ({phase}, {charge}) is not finite")
        estimates.append(phase - charge / (slopes["up"] if charge > 0 else slopes["dn"]))
    return float(np.mean(estimates))


def zero_spread(zeros, centre):
    """Largest distance of the zero at any other vctrl from the zero at centre.

    zeros maps vctrl in V to the zero in s.
    """
    if centre not in zeros:
        raise MeasureError(f"no zero at the centre {centre} V")
    others = [value for level, value in zeros.items() if level != centre]
    if not others:
        raise MeasureError("no zero away from the centre")
    values = [zeros[centre], *others]
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("a zero is not finite")
    return float(max(abs(value - zeros[centre]) for value in others))


def trim_step_error(currents, units):
    """Largest difference of a trim step from one unit of the pump's mirror, as a share of that unit.

    currents holds the output current at each trim code in order, and units the mirror's units at each; the unit
    is the mean of every code's current per unit, and a step is the change from one code to the next.
    """
    currents = np.asarray(currents, dtype=float)
    units = np.asarray(units, dtype=float)
    if currents.ndim != 1 or currents.shape != units.shape or currents.size < 2:
        raise MeasureError("currents and units must be one-dimensional, of equal length and two or more")
    if not (np.all(np.isfinite(currents)) and np.all(currents > 0)):
        raise MeasureError(f"currents {currents} are not all positive")
    if not (np.all(units > 0) and np.all(np.diff(units) != 0)):
        raise MeasureError(f"units {units} are not positive and distinct from code to code")
    unit = float(np.mean(currents / units))
    steps = np.diff(currents) / (np.diff(units) * unit)
    return float(np.max(np.abs(steps - 1.0)))


def resonance(freq, z_re, z_im):
    """Frequency at which the susceptance of a tank, from its impedance, rises through zero."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z_re, dtype=float) + 1j * np.asarray(z_im, dtype=float)
    if freq.ndim != 1 or freq.shape != z.shape or freq.size < 2:
        raise MeasureError("frequency and impedance must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))) or np.any(z == 0):
        raise MeasureError("an impedance is not finite or is zero")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not increasing")
    susceptance = (1 / z).imag
    rises = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rises.size != 1:
        raise MeasureError(f"the susceptance rises through zero {rises.size} times")
    k = rises[0]
    return float(freq[k] - susceptance[k] * (freq[k + 1] - freq[k]) / (susceptance[k + 1] - susceptance[k]))


def largest_slope(levels, freqs):
    """Largest df/dv between neighbouring points, and the level midway between them."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.ndim != 1 or levels.shape != freqs.shape or levels.size < 2:
        raise MeasureError("levels and frequencies must be one-dimensional, of equal length and two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freqs))) or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must be finite and increasing")
    slopes = np.diff(freqs) / np.diff(levels)
    k = int(np.argmax(slopes))
    return float(slopes[k]), float((levels[k] + levels[k + 1]) / 2)


def start_charge_error(runs, first=10, settled=(15, 20), spread=0.03):
    """Largest |q_k / q_settled - 1| over the first cycles after a release, over every run.

    Each run holds the charges of its whole reference cycles in order from the first after the release, numbered
    from 1; its settled charge is the mean of cycles settled[0] to settled[1], which may span at most spread of it.
    Returns the worst error and each run's ratios q_k / q_settled over its first cycles.
    """
    if not runs:
        raise MeasureError("no start runs")
    if not (1 <= first < settled[0] <= settled[1]):
        raise MeasureError(f"the first {first} cycles must come before the settled cycles {settled}")
    worst, ratios = 0.0, []
    for index, charges in enumerate(runs):
        charges = np.asarray(charges, dtype=float)
        if charges.ndim != 1 or charges.size < settled[1] or not np.all(np.isfinite(charges)):
            raise MeasureError(f"start run {index}: {charges.size} cycles or a charge that is not finite, "
                               f"{settled[1]} finite cycles needed")
        tail = charges[settled[0] - 1:settled[1]]
        reference = float(np.mean(tail))
        if reference == 0 or np.any(np.sign(tail) != np.sign(reference)):
            raise MeasureError(f"start run {index}: the settled cycles do not share one sign of charge")
        if np.ptp(tail) > spread * abs(reference):
            raise MeasureError(f"start run {index}: the settled cycles span {np.ptp(tail) / abs(reference):.2%} "
                               f"of their mean, more than {spread:.0%}")
        ratio = charges[:first] / reference
        ratios.append(ratio)
        worst = max(worst, float(np.max(np.abs(ratio - 1))))
    return worst, ratios


def settling_time(t, v, target, start, band):
    """Time from start until v stays within band of target to the end of the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time and voltage must be finite, one-dimensional and of equal length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    if not (band > 0 and np.isfinite(target) and t[0] <= start < t[-1]):
        raise MeasureError("the band must be positive, the target finite and the start inside the run")
    outside = np.nonzero((np.abs(v - target) > band) & (t >= start))[0]
    if outside.size and outside[-1] == t.size - 1:
        raise MeasureError(f"still {v[-1] - target:+.4g} V from the target at the end of the run")
    if not outside.size:
        raise MeasureError("never outside the band after the start: no settling seen")
    k = outside[-1]
    edge = target + np.sign(v[k] - target) * band
    return float(t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k]) - start)
