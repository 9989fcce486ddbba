"""Edge, frequency, tuning and lock measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if t.size < 2:
        raise MeasureError("waveform too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level, t_from=0.0):
    """Mean frequency over the whole periods between rising crossings after t_from."""
    edges = crossings(t, v, level)
    edges = edges[edges >= t_from]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings of {level} after {t_from}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_overlap_pct(bands):
    """Smallest overlap of neighbouring bands as a share of the narrower one, in percent."""
    bands = [tuple(float(x) for x in band) for band in bands]
    if len(bands) < 2:
        raise MeasureError("need at least two bands")
    for low, high in bands:
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise MeasureError(f"band ({low}, {high}) is empty or inverted")
    ordered = sorted(bands, key=lambda band: band[0] + band[1])
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(ordered, ordered[1:]):
        overlap = min(high_a, high_b) - max(low_a, low_b)
        share = 100.0 * overlap / min(high_a - low_a, high_b - low_b)
        worst = share if worst is None else min(worst, share)
    return worst


SEARCH_WINDOW = 384  # the search's count target: fb edges over 384 reference cycles
SEARCH_REACH = 7  # counts from the target beyond which the search reports a failure


def search_outcomes(frequency_of, target, bits=3, window=SEARCH_WINDOW, reach=SEARCH_REACH, slack=0):
    """Every band that the logic's successive-approximation search can end on, as its counts fall.

    Mirrors the band search: a trial whose count is at or below the window takes the band as the result, the last
    trial chooses between the result and the next band up by their counts' distances from the window (the lower on a
    tie), and a search where every trial came out above tries code 0 once more. The count of a trial is
    window * f / target rounded down or up, as the window's phase against the feedback edges falls, so near a tie
    both neighbours can be outcomes. slack widens every count by that many counts either way, for frequencies known
    only to about a count. A search whose final count lies more than reach from the window fails, and its band is
    not an outcome. Returns the sorted bands.
    """
    counts = {}

    def choices(band):
        if band not in counts:
            value = float(frequency_of(band))
            if not (np.isfinite(value) and value > 0 and target > 0):
                raise MeasureError(f"band {band} gave no positive frequency for target {target}")
            x = window * value / target
            counts[band] = list(range(int(np.floor(x)) - slack, int(np.ceil(x)) + slack + 1))
        return counts[band]

    outcomes = set()

    def trial(band, mask, result, below, above):
        for count in choices(band):
            new_result, new_below, new_above = result, below, above
            if mask == 0 or count <= window:
                new_below, new_result = count, band
            else:
                new_above = count
            keep_high = new_below is None or (new_above is not None
                                              and abs(new_above - window) < abs(new_below - window))
            if mask > 1:
                trial(new_result | (mask >> 1), mask >> 1, new_result, new_below, new_above)
            elif mask == 1 and new_below is None:
                trial(0, 0, new_result, new_below, new_above)
            else:
                error = abs((new_above if keep_high else new_below) - window)
                if error <= reach:
                    outcomes.add(new_result + 1 if keep_high else new_result)

    top_bit = 1 << (bits - 1)
    trial(top_bit, top_bit, 0, None, None)
    return sorted(outcomes)


def nearest_band(frequency_of, target, bits=3):
    """Band whose frequency lies nearest target, found by successive approximation over the band bits.

    The frequency must rise with the band code. Returns the band and every frequency that was measured.
    """
    measured = {}

    def at(band):
        if band not in measured:
            value = float(frequency_of(band))
            if not np.isfinite(value):
                raise MeasureError(f"band {band} gave no finite frequency")
            measured[band] = value
        return measured[band]

    code = 0
    for bit in reversed(range(bits)):
        if at(code | 1 << bit) <= target:
            code |= 1 << bit
    candidates = [code, code + 1] if code + 1 < 1 << bits else [code]
    best = min(candidates, key=lambda band: abs(at(band) - target))
    ordered = sorted(measured)
    if any(measured[a] >= measured[b] for a, b in zip(ordered, ordered[1:])):
        raise MeasureError(f"band frequencies do not rise with the band code: {measured}")
    return best, measured


def kvco_window(v, f, v_lo, v_hi):
    """Least and greatest slope df/dv of neighbouring points in the window, and where the greatest lies."""
    v, f = _checked(v, f)
    inside = (v >= v_lo - 1e-12) & (v <= v_hi + 1e-12)
    v, f = v[inside], f[inside]
    if v.size < 2:
        raise MeasureError(f"fewer than two tuning points in {v_lo} to {v_hi} V")
    slopes = np.diff(f) / np.diff(v)
    peak = int(np.argmax(slopes))
    return float(slopes.min()), float(slopes.max()), float(0.5 * (v[peak] + v[peak + 1]))


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus the reference edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("edge times are not increasing")
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1) if fb_edges.size > 1 else None
    if after is None:
        return fb_edges[0] - ref_edges
    before_error = fb_edges[after - 1] - ref_edges
    after_error = fb_edges[after] - ref_edges
    return np.where(np.abs(before_error) <= np.abs(after_error), before_error, after_error)


def lock_error(errors, group=8, last=64):
    """Largest magnitude of the means of consecutive groups over the last errors."""
    errors = np.asarray(errors, dtype=float)
    if last % group:
        raise MeasureError("last must be a whole number of groups")
    if errors.size < last:
        raise MeasureError(f"only {errors.size} phase errors, need {last}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    means = errors[-last:].reshape(-1, group).mean(axis=1)
    return float(np.abs(means).max())


def average_power(t, pairs):
    """Time-averaged power drawn from the supplies, each given as (voltage, current into the circuit)."""
    if not pairs:
        raise MeasureError("no supplies")
    total = 0.0
    for volts, amps in pairs:
        t_checked, p = _checked(t, np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float))
        total += np.trapezoid(p, t_checked) / (t_checked[-1] - t_checked[0])
    return float(total)


def tone_amplitude(t, v, freq, start, stop, samples_per_cycle=400):
    """Amplitude of the component at freq over a whole number of its cycles, linear trend removed."""
    t, v = _checked(t, v)
    cycles = (stop - start) * freq
    if not (freq > 0 and stop > start and abs(cycles - round(cycles)) < 1e-6 and round(cycles) >= 1):
        raise MeasureError("the window must hold a whole number of cycles")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the window lies outside the waveform")
    grid = np.linspace(start, stop, int(round(cycles)) * samples_per_cycle, endpoint=False)
    samples = np.interp(grid, t, v)
    # the trend comes from the mean of each cycle, which every harmonic of freq leaves untouched
    count = int(round(cycles))
    centres = start + (np.arange(count) + 0.5) / freq
    means = samples.reshape(count, samples_per_cycle).mean(axis=1)
    trend = np.polyfit(centres - start, means, 1) if count > 1 else np.array([0.0, means[0]])
    samples = samples - np.polyval(trend, grid - start)
    return float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * freq * (grid - start)))))


def tone_peak(t, v, freq, start, stop, min_cycles=4):
    """Peak amplitude of the tone at freq over start to stop, from samples at any time steps.

    A line and the tone are fitted by least squares, with each sample weighted by its share of the window and by a
    Hann window, so that the window need not hold whole cycles and other tones leak little into the result.
    """
    t, v = _checked(t, v)
    if not (np.isfinite(freq) and freq > 0 and np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"no tone {freq} Hz or window {start} to {stop}")
    if (stop - start) * freq < min_cycles:
        raise MeasureError(f"the window holds {(stop - start) * freq:.2f} cycles, fewer than {min_cycles}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError("the window lies outside the waveform")

    # samples in the window, with its ends interpolated
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    if np.max(np.diff(times)) > 0.25 / freq:
        raise MeasureError("the samples are too sparse for the tone: a step exceeds a quarter of its period")

    # trapezoid share of each sample, tapered
    steps = np.diff(times)
    share = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    x = (times - start) / (stop - start)
    weight = share * np.sin(np.pi * x) ** 2

    phase = 2 * np.pi * freq * (times - start)
    basis = np.column_stack([np.ones_like(x), x - 0.5, np.cos(phase), np.sin(phase)])
    root = np.sqrt(weight)
    coef, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return float(np.hypot(coef[2], coef[3]))


def fm_spur_dbc(kvco_hz_v, amplitude_v, f_mod_hz):
    """First sideband of an oscillator whose control voltage carries a small tone, relative to the carrier."""
    if not (kvco_hz_v > 0 and amplitude_v > 0 and f_mod_hz > 0):
        raise MeasureError("Kvco, tone amplitude and tone frequency must be positive")
    beta = kvco_hz_v * amplitude_v / f_mod_hz
    return float(20 * np.log10(beta / 2))


def kinked_line(phase, charge, steps=2001, reach=0.0):
    """Fit of charge = up (phase - kink) above the kink and dn (phase - kink) below it, plus offset, and with a reach
    given, plus mid (phase - kink) clipped to within reach of the kink.

    Returns up, dn, mid, reach, kink and offset, mid 0 without a reach. The kink is searched between the third lowest
    and third highest phase, so that each slope rests on at least three points.
    """
    phase, charge = _checked(*(np.asarray(a, dtype=float) for a in zip(*sorted(zip(phase, charge)))))
    if phase.size < 6:
        raise MeasureError(f"only {phase.size} points, need 6")
    if not (np.isfinite(reach) and reach >= 0):
        raise MeasureError(f"reach {reach} is not a finite, non-negative phase")
    best = None
    for kink in np.linspace(phase[2], phase[-3], steps):
        fit, residual = _kinked_at(phase, charge, kink, reach)
        if best is None or residual < best[0]:
            best = (residual, fit)
    return best[1]


def _kinked_at(phase, charge, kink, reach):
    offset = phase - kink
    columns = [np.maximum(offset, 0.0), np.minimum(offset, 0.0), np.ones_like(phase)]
    if reach > 0:
        columns.append(np.clip(offset, -reach, reach))
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, charge, rcond=None)
    residual = float(np.sum((basis @ solution - charge) ** 2))
    mid = float(solution[3]) if reach > 0 else 0.0
    return dict(up=float(solution[0]), dn=float(solution[1]), mid=mid, reach=float(reach), kink=float(kink),
                offset=float(solution[2])), residual


def kinked_line_at(phase, charge, kink, reach=0.0):
    """kinked_line with the kink given, as where another sweep's fit placed it; each side needs two points."""
    phase, charge = _checked(*(np.asarray(a, dtype=float) for a in zip(*sorted(zip(phase, charge)))))
    if not np.isfinite(kink):
        raise MeasureError(f"kink {kink} is not finite")
    if not (np.isfinite(reach) and reach >= 0):
        raise MeasureError(f"reach {reach} is not a finite, non-negative phase")
    if np.count_nonzero(phase > kink) < 2 or np.count_nonzero(phase < kink) < 2:
        raise MeasureError(f"fewer than two points on a side of the kink at {kink * 1e12:.1f} ps")
    return _kinked_at(phase, charge, kink, reach)[0]


def kinked_charge(fit, phase):
    """A kinked_line fit's charge at a phase."""
    offset = phase - fit["kink"]
    side = fit["up"] if offset >= 0 else fit["dn"]
    return fit["offset"] + side * offset + fit["mid"] * float(np.clip(offset, -fit["reach"], fit["reach"]))


DRIFT_WINDOWS = [(start * 1e-9, (start + 5) * 1e-9) for start in range(10, 40, 5)]


def drift(time, tank, windows=DRIFT_WINDOWS):
    """Largest frequency change in Hz of any later window against the first, and each window's frequency."""
    if len(windows) < 2:
        raise MeasureError("a drift needs at least two windows")
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    frequencies = []
    for start, stop in windows:
        if stop <= start:
            raise MeasureError(f"window {start} to {stop} is empty")
        if time.size == 0 or time[-1] < stop:
            raise MeasureError(f"the run ends before the window {start * 1e9:g} to {stop * 1e9:g} ns")
        inside = (time >= start) & (time <= stop)
        frequencies.append(frequency(time[inside], tank[inside], 0.0, start))
    changes = np.array(frequencies[1:]) - frequencies[0]
    return float(np.max(np.abs(changes))), frequencies


def frequency_track(time, tank, centres, width):
    """Mean frequency of the tank over a window of width about each centre."""
    if not width > 0:
        raise MeasureError("the window width must be positive")
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)) or np.any(np.diff(centres) <= 0):
        raise MeasureError("the centres must be finite and increasing")
    time, tank = _checked(time, tank)
    track = []
    for centre in centres:
        start, stop = centre - width / 2, centre + width / 2
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"the window about {centre * 1e9:g} ns lies outside the run")
        inside = (time >= start) & (time <= stop)
        track.append(frequency(time[inside], tank[inside], 0.0, start))
    return np.array(track)


def largest_offset(times, values, reference, start):
    """The value farthest from reference among those at or after start, as its offset with its sign."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or not np.all(np.isfinite(values)) \
            or not np.isfinite(reference):
        raise MeasureError("times and values must be finite and of equal length")
    offsets = values[times >= start] - reference
    if offsets.size == 0:
        raise MeasureError(f"no value at or after {start:g}")
    return float(offsets[np.argmax(np.abs(offsets))])


def kinked_zero(fit):
    """Phase at which a kinked_line fit's charge is zero."""
    for side in ("up", "dn"):
        if fit[side] == 0 or not np.isfinite(fit[side]):
            raise MeasureError(f"the fit's {side} slope is {fit[side]}, so the zero is not defined")
    kink, reach = fit["kink"], fit["reach"]
    knots = [kink - reach, kink, kink + reach] if reach > 0 else [kink]
    values = [kinked_charge(fit, knot) for knot in knots]
    # above the last knot on the up slope, then between the knots, then below the first on the dn slope
    zero = knots[-1] - values[-1] / fit["up"]
    if zero >= knots[-1]:
        return float(zero)
    for (low, q_low), (high, q_high) in zip(zip(knots, values), zip(knots[1:], values[1:])):
        if q_low == 0 or (q_low < 0) != (q_high < 0):
            return float(low + (high - low) * q_low / (q_low - q_high))
    zero = knots[0] - values[0] / fit["dn"]
    if zero < knots[0]:
        return float(zero)
    raise MeasureError("the fit's two sides have no zero: its slopes differ in sign")


def counts_between(clock_edges, marks):
    """Number of clock edges in each interval (marks[k], marks[k + 1]]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasureError("need at least two marks")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(marks))):
        raise MeasureError("an edge time is not finite")
    if np.any(np.diff(marks) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edge times are not increasing")
    if clock_edges.size == 0 or clock_edges[0] > marks[0] or clock_edges[-1] < marks[-1]:
        raise MeasureError("the clock edges do not cover the marks")
    return np.diff(np.searchsorted(clock_edges, marks, side="right"))


def accumulator_ratios(s, f, count, program=7):
    """Ratio of each fb period from the first fb edge after release, with the accumulator cleared at release.

    Each fb edge adds f to the accumulator, and the period that starts at that edge takes one more cycle when the sum
    overflows.
    """
    if not (0 <= f < 8 and 0 <= s < 4 and count > 0):
        raise MeasureError(f"no such channel s={s} f={f} or count {count}")
    acc = 0
    ratios = []
    for _ in range(count):
        ratios.append(4 * program + s + int(acc + f >= 8))
        acc = (acc + f) % 8
    return np.array(ratios)


def running_means(errors, group=8):
    """Mean of every run of group consecutive errors, one for each last member from index group - 1 on."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < group:
        raise MeasureError(f"only {errors.size} errors, need {group}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error is not finite")
    sums = np.cumsum(np.concatenate(([0.0], errors)))
    return (sums[group:] - sums[:-group]) / group


def correction(errors, group=8):
    """How far the accumulator-cycle mean moves from its first value against the sign of that value.

    Positive when the loop takes the error back towards zero, or past it; negative when the error grows.
    """
    means = running_means(errors, group)
    if means[0] == 0:
        raise MeasureError("the first mean is zero, so no direction of correction is defined")
    return float((means[0] - means[-1]) * np.sign(means[0]))


def correction_difference_pct(model_errors, transistor_errors, group=8):
    """Difference of the model's correction from the transistors' over the transistors' cycles, in % of the latter.

    The correction shows the loop gain directly, where a per-cycle difference of a short run does not: a view with
    0.7 of the gain corrects about 0.7 as far.
    """
    count = len(transistor_errors)
    if len(model_errors) < count:
        raise MeasureError(f"the model ran {len(model_errors)} cycles, fewer than the transistors' {count}")
    theirs = correction(transistor_errors, group)
    if not theirs > 0:
        raise MeasureError(f"the transistors' correction is {theirs * 1e12:.1f} ps, which gives no share")
    mine = correction(np.asarray(model_errors, dtype=float)[:count], group)
    return float(100.0 * abs(mine - theirs) / theirs)


def agreement_pct(model_errors, transistor_errors, step):
    """Largest difference of two step responses in any reference cycle, as a share of the step.

    The accumulator's pattern is the same in both runs and drops out of the difference, so every cycle is compared
    over the shorter run, not only the accumulator-cycle means.
    """
    if not step or not np.isfinite(step):
        raise MeasureError("the step must be finite and non-zero")
    count = min(len(model_errors), len(transistor_errors))
    if count < 8:
        raise MeasureError(f"only {count} cycles in both runs, need 8")
    model = np.asarray(model_errors, dtype=float)[:count]
    transistor = np.asarray(transistor_errors, dtype=float)[:count]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasureError("a phase error is not finite")
    return float(100.0 * np.max(np.abs(model - transistor)) / abs(step))


# FREQUENCY RESPONSE
HALF_POWER_DB = 20 * np.log10(np.sqrt(0.5))


def _response(freq, values, kind=float):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=kind)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise MeasureError("frequency and response must be one-dimensional and of equal length")
    if freq.size < 3:
        raise MeasureError("response too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError("response holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")
    if np.any(np.abs(values) == 0):
        raise MeasureError("response holds a zero")
    return freq, values


def _normalised_db(freq, magnitude):
    freq, magnitude = _response(freq, magnitude)
    if np.any(magnitude < 0):
        raise MeasureError("magnitude is negative")
    return freq, 20 * np.log10(magnitude / magnitude[0])


def _log_crossing(freq, values, k, level):
    """Frequency between samples k and k + 1 where values reaches level, interpolated in log frequency."""
    share = (level - values[k]) / (values[k + 1] - values[k])
    return float(np.exp(np.log(freq[k]) + share * np.log(freq[k + 1] / freq[k])))


def bandwidth_3db(freq, magnitude):
    """First frequency at which a closed-loop magnitude falls 3 dB (to 1/sqrt(2)) below its value at the first
    frequency, interpolated in dB against log frequency."""
    freq, gain_db = _normalised_db(freq, magnitude)
    below = np.nonzero(gain_db < HALF_POWER_DB)[0]
    if below.size == 0:
        raise MeasureError(f"the response never falls 3 dB below its value at {freq[0]:g} Hz")
    return _log_crossing(freq, gain_db, below[0] - 1, HALF_POWER_DB)


def peaking_db(freq, magnitude):
    """Largest rise of a closed-loop magnitude over its value at the first frequency, in dB, and 0 where it never
    rises. An inner maximum is refined by a parabola through its neighbours in log frequency."""
    freq, gain_db = _normalised_db(freq, magnitude)
    k = int(np.argmax(gain_db))
    if k == 0:
        return 0.0
    if k == freq.size - 1:
        raise MeasureError("the response is still rising at the last frequency")
    x = np.log(freq[k - 1:k + 2])
    curve = np.polyfit(x - x[1], gain_db[k - 1:k + 2], 2)
    if curve[0] >= 0:
        return float(gain_db[k])
    return float(max(gain_db[k], np.polyval(curve, -curve[1] / (2 * curve[0]))))


def unity_gain(freq, gain):
    """Frequency at which a complex open-loop gain first falls through 1, and the phase margin there in degrees.

    The phase is unwrapped from the first frequency, where it is taken in (-360, 0] degrees.
    """
    freq, gain = _response(freq, gain, complex)
    level = np.log(np.abs(gain))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("the open-loop gain never falls through 1")
    k = falls[0]
    unity_hz = _log_crossing(freq, level, k, 0.0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.ceil(phase[0] / 360)
    share = np.log(unity_hz / freq[k]) / np.log(freq[k + 1] / freq[k])
    return unity_hz, float(180 + phase[k] + share * (phase[k + 1] - phase[k]))


def settling_time(times, errors, limit, group=8, hold=64):
    """Time of the first reference edge after which every mean of group consecutive errors stays within limit.

    times are the reference edges of the errors. The means must stay within limit for at least hold errors
    before the end, or the run counts as not settled.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size:
        raise MeasureError("times and errors differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("a time or an error is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times are not increasing")
    means = running_means(errors, group)
    outside = np.flatnonzero(np.abs(means) > limit)
    # means[k] covers errors k to k + group - 1, so the first mean that stays inside starts after the last outside
    first = 0 if outside.size == 0 else outside[-1] + 1
    if means.size - first < hold - group + 1:
        raise MeasureError(f"the means stay within {limit:g} for only {means.size - first} groups at the end")
    return float(times[first + group - 1])


def phase_pattern(s, f, f_out, program=7):
    """Phase of each fb edge about its mean over one accumulator cycle of eight reference cycles, in s.

    A period that takes one more oscillator cycle than N_frac puts the following fb edges later by the difference.
    """
    if not f_out > 0:
        raise MeasureError(f"output frequency {f_out} is not positive")
    ratios = accumulator_ratios(s, f, 8, program)
    n_frac = 4 * program + s + f / 8
    phase = np.cumsum(ratios - n_frac) / f_out
    return phase - phase.mean()


# 25 ps holds the +-5 and +-10 ps offsets and ten cycles of a 5 ps sweep: a cycle's charge scatters by about
# 0.05 fC on transistors and 0.1 fC on the loop model's view, whose detector takes its edges at the analog time
# points, so the six cycles within 15 ps left a slope uncertain by about 3 % (doc/failures.rst)
PATTERN_REACH_S = 25e-12
# a wide pattern near a sweep's end takes what the sweep holds beyond it, but never less than this
PATTERN_LEAST_REACH_S = 15e-12


def pattern_response(phase, charge, pattern, reach=PATTERN_REACH_S, least=PATTERN_LEAST_REACH_S):
    """Zero and slope of the net charge per cycle averaged over a channel's phase pattern.

    phase and charge are a detector sweep's points, read as straight lines between neighbouring phases; pattern is
    the channel's phase of each cycle about its mean. The mean charge over the pattern, as the pattern's mean phase
    moves, is what the loop sees below the accumulator rate, and its zero is the channel's static error. The slope,
    the loop's gain in A, is a least-squares line through the sweep's points that the pattern covers about that
    zero, widened by reach on either side so that a flat pattern still takes several cycles of the sweep, or as far
    as the sweep goes where that is less, but by least at the very least.
    """
    phase, charge = np.asarray(phase, dtype=float), np.asarray(charge, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape:
        raise MeasureError("phase and charge must be one-dimensional and of equal length")
    order = np.argsort(phase)
    phase, charge = _checked(phase[order], charge[order])
    pattern = np.asarray(pattern, dtype=float)
    if pattern.ndim != 1 or pattern.size == 0 or not np.all(np.isfinite(pattern)):
        raise MeasureError("the phase pattern is empty or not finite")
    if not reach >= least > 0:
        raise MeasureError(f"reach {reach} and least reach {least} are not positive and in order")
    low = phase[0] - pattern.min()
    high = phase[-1] - pattern.max()
    if not low < high:
        raise MeasureError("the sweep is narrower than the pattern")

    def mean_charge(centre):
        return float(np.mean(np.interp(centre + pattern, phase, charge)))

    grid = np.linspace(low, high, 2001)
    values = np.array([mean_charge(centre) for centre in grid])
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasureError(f"the pattern's mean charge rises through zero {rising.size} times over the sweep")
    k = rising[0]
    left, right = grid[k], grid[k + 1]
    for _ in range(60):
        middle = 0.5 * (left + right)
        if mean_charge(middle) < 0:
            left = middle
        else:
            right = middle
    zero = 0.5 * (left + right)
    first, last = zero + pattern.min() - least, zero + pattern.max() + least
    if first < phase[0] or last > phase[-1]:
        raise MeasureError(f"the sweep of {phase[0] * 1e12:.1f} to {phase[-1] * 1e12:.1f} ps does not cover "
                           f"{first * 1e12:.1f} to {last * 1e12:.1f} ps about the zero")
    first = max(zero + pattern.min() - reach, phase[0])
    last = min(zero + pattern.max() + reach, phase[-1])
    inside = (phase >= first - 0.01e-12) & (phase <= last + 0.01e-12)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"only {np.count_nonzero(inside)} sweep points lie about the zero")
    slope = float(np.polyfit(phase[inside], charge[inside], 1)[0])
    return dict(zero=float(zero), slope=slope)


def window_threshold(widths, flagged):
    """Narrowest pulse width from which every wider pulse is flagged, where the narrower ones are not.

    widths rise; flagged holds each width's flag. The threshold lies between the last unflagged width and the
    first flagged one, and is read as their midpoint.
    """
    widths = np.asarray(widths, dtype=float)
    flagged = np.asarray(flagged, dtype=bool)
    if widths.ndim != 1 or widths.shape != flagged.shape or widths.size < 2:
        raise MeasureError("widths and flags must be one-dimensional, of equal length and two or more")
    if not np.all(np.isfinite(widths)) or np.any(np.diff(widths) <= 0):
        raise MeasureError("widths must be finite and rising")
    if flagged[0] or not flagged[-1]:
        raise MeasureError("the sweep does not start unflagged and end flagged")
    first = int(np.argmax(flagged))
    if not np.all(flagged[first:]):
        raise MeasureError("a wider pulse than a flagged one goes unflagged")
    return float(0.5 * (widths[first - 1] + widths[first]))
