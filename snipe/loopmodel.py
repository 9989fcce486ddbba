"""The loop model: views fitted to transistor runs of the top at the corner, their checks, and the logic's cases
run inside the model."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from snipe import measure, spice, top, verilog, wake
from snipe.channel import REF_HZ, codes

MODEL_DECK = spice.ROOT / "benches" / "model.sp"
MODEL = spice.ROOT / "model"
PUMP_UNITS = 32  # trim code 0; each code takes one unit of the pump mirror away
PUMP_TRIM_CODES = 4  # two trim bits
NEAR_WINDOW_S = 400e-12  # the lock window's design threshold, for runs that do not read near; a fit measures it
MODEL_TUNING_PERIODS = 8  # one accumulator cycle, so the mean ratio is N_frac
MODEL_RELEASE_BASE_S = 1e-12
BAND_POINTS_V = (0.35, 0.475, 0.6, 0.725, 0.85)
FIRST_BAND = 4  # the middle band, whose probe run starts every other band's
# a point whose operating point fails, or whose run stalls from every start, is taken this much higher
BAND_NUDGE_V = 0.013
LONG_STEP_S = 10 * top.STEP_S  # long runs: the breakpoints' first-order steps keep the table within 0.002 %
VIEW_SWEEP_DECK = spice.ROOT / "benches" / "detector_model.sp"
SWEEP_CHANNEL = 29.625
PUMP_AGREEMENT_PCT = 3.0
PUMP_OFFSET_SPAN_S = 100e-12  # the offset is judged against the charge of this phase error
# The transistors' charge rises more steeply within about this reach of the kink than beyond it (1.14 times at fast),
# so the view adds a slope there of its own (doc/failures.rst)
PUMP_MID_REACH_S = 50e-12


# MODEL VIEWS
def compile_views(folder):
    """The oscillator view through OpenVAF, into the bench's folder."""
    commands = [["openvaf", str(MODEL / "oscillator.va"), "-o", str(folder / "oscillator.osdi")]]
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise spice.SimulationError(f"{command[0]} did not run: {error}") from error
        if result.returncode != 0:
            raise spice.SimulationError(f"{command[0]} failed: {result.stdout}{result.stderr}")



def model_release_delay(folder, files, params, error, name="model_release"):
    """Release delay of the model's oscillator view that gives its first feedback edge this detector error.

    The view starts on the first reference edge after run, so the error does not depend on the reference phase. An
    error earlier than the view's own takes a reference period more of delay, so that the first feedback edge meets
    the next reference edge; the detector is released with the view, so it sees no edge of the period between.
    """
    period = 1 / REF_HZ
    table = top.run_top(folder, name, files, {**params, "pump_en": 0, "release_delay": MODEL_RELEASE_BASE_S,
                                          "tstop": top.RELEASE_S + 3 * period}, {}, deck_path=MODEL_DECK)
    half = spice.corner()["vdd"] / 2
    ref_edges = measure.crossings(table["time"], table["v(ref)"], half)
    fb_edges = measure.crossings(table["time"], table["v(xs.fb)"], half)
    fb_edges = fb_edges[fb_edges > top.RELEASE_S]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise measure.MeasureError(f"{name}: no feedback edge after release")
    own = float(fb_edges[0] - ref_edges[np.argmin(np.abs(ref_edges - fb_edges[0]))])
    delay = MODEL_RELEASE_BASE_S + error - own
    if delay < MODEL_RELEASE_BASE_S:
        delay += period
    if not MODEL_RELEASE_BASE_S <= delay < MODEL_RELEASE_BASE_S + period:
        raise measure.MeasureError(f"{name}: no release delay within a period gives {error * 1e12:.1f} ps from the "
                                   f"view's own first error of {own * 1e12:.1f} ps")
    return delay



def band_coefficients(points, v0):
    """Cubic through a band's tuning points about v0, lowest order first."""
    v, f = np.array(points).T
    coef = np.polyfit(v - v0, f, min(3, v.size - 1))[::-1]
    return np.concatenate([coef, np.zeros(4 - coef.size)])


def oscillator_params(curves, v0, fill_band):
    """.param values of the oscillator view.

    A band without a curve takes fill_band's, and a band measured at one point takes fill_band's shape through it.
    """
    params = dict(osc_v0=v0)
    shape = band_coefficients(curves[fill_band], v0)
    for band in range(8):
        points = curves.get(band, curves[fill_band])
        if len(points) == 1:
            (v, f), = points
            dv = v - v0
            coef = shape.copy()
            coef[0] = f - dv * (shape[1] + dv * (shape[2] + dv * shape[3]))
        else:
            coef = band_coefficients(points, v0)
        params.update({f"osc_{name}_{band}": value for name, value in zip(("f0", "k1", "k2", "k3"), coef)})
    return params


def pump_params(entry, curve, c_vctrl, boost=None):
    """Parameters of the detector and pump view, fitted to one transistor sweep at the channel's trim code.

    boost, where given, is a sweep with the acquisition boost on, whose boost charge the boost view takes. Without
    it the boost view carries no current, as in a run that holds fast low throughout.
    """
    fit = measure.kinked_line(curve["phase"], curve["charge"], reach=PUMP_MID_REACH_S)
    base = 1e-12
    params = dict(c_vctrl=c_vctrl, vmid=curve["vmid"], fb_rise=curve["fb_rise"], reset_pulse=curve["reset"],
                  pump_edge=top.X3_EDGE_S, ref_in_delay=base + max(fit["kink"], 0.0),
                  fb_in_delay=base + max(-fit["kink"], 0.0), i_up=fit["up"], i_dn=fit["dn"],
                  i_off=(fit["offset"] - (fit["up"] - fit["dn"]) * curve["reset"]) * REF_HZ, i_mid=fit["mid"],
                  mid_reach=fit["reach"],
                  pump_units=PUMP_UNITS - entry["trim"], b_up=0.0, b_dn=0.0, b_off=0.0)
    if boost is not None:
        # The boost view carries what the boost adds to the pump view: the sweep's whole charge with the boost on,
        # into the pump's output and C1, less the pump view's line, which the boost's idle current moves a little.
        # It takes the pump's kink, because both follow the same UP and DN pulses.
        line = np.array([measure.kinked_charge(fit, phase) for phase in boost["phase"]])
        added = measure.kinked_line_at(boost["phase"], boost["charge"] + boost["boost"] - line, fit["kink"])
        params.update(b_up=added["up"], b_dn=added["dn"],
                      b_off=(added["offset"] - (added["up"] - added["dn"]) * curve["reset"]) * REF_HZ)
    return params, fit


def model_params(entry, tuning, curve, c_vctrl, boost=None, window=NEAR_WINDOW_S):
    """Parameters of benches/model.sp: the views fitted to the transistor runs of this corner.

    window is the lock window's threshold, measured on transistors where a run reads near."""
    v0 = tuning["vctrl"]
    base = 1e-12
    params = top.deck_params(entry, tuning["band"], v0)
    params.update(oscillator_params({tuning["band"]: tuning["points"]}, v0, tuning["band"]))
    pump, fit = pump_params(entry, curve, c_vctrl, boost)
    # The view delays one detector input by the kink's distance to place the kink, which makes its UP and DN pulses
    # longer than the transistors' by that skew, so its window is the transistors' threshold plus the skew.
    params.update(pump, bias_delay=base, window=window + abs(fit["kink"]), release_delay=base)
    return params, fit


def table_frequency(params, vctrl):
    band = int(params["b0"] + 2 * params["b1"] + 4 * params["b2"])
    dv = vctrl - params["osc_v0"]
    f0, k1, k2, k3 = (params[f"osc_{name}_{band}"] for name in ("f0", "k1", "k2", "k3"))
    return f0 + dv * (k1 + dv * (k2 + dv * k3))


def model_frequency(folder, files, params, vctrl, name, entry):
    """Open-loop oscillator frequency of the model: the cycles of whole feedback periods over their time."""
    stop = top.RELEASE_S + (MODEL_TUNING_PERIODS + 2.5) / REF_HZ  # the view starts on the reference edge after run
    table = top.run_top(folder, name, files, {**params, "vctrl": vctrl, "pump_en": 0, "tstop": stop}, {},
                    deck_path=MODEL_DECK)
    # the pair's own crossings, because the fb edge is only placed to within a time step
    edges = measure.crossings(table["time"], table["v(xs.y)"], 0.0, "rise")
    edges = edges[edges > top.RELEASE_S][:MODEL_TUNING_PERIODS + 1]
    if edges.size < MODEL_TUNING_PERIODS + 1:
        raise measure.MeasureError(f"the model's tuning run gave {edges.size} feedback edges")
    ratios = measure.accumulator_ratios(entry["s"], entry["f"], edges.size)
    return ratios[1:].sum() / (edges[-1] - edges[0])


def model_preset(folder, files, params, entry):
    """vctrl at which the model runs at the channel's frequency, at its own step, and its table error."""
    vctrl = params["osc_v0"]
    for tries in range(top.PRESET_TRIES):
        f = model_frequency(folder, files, params, vctrl, f"model_tune{tries}", entry)
        expected = table_frequency(params, vctrl)
        table_error = (f - expected) / expected
        error = f - entry["f_out_hz"]
        if abs(error) <= top.PRESET_TOLERANCE_HZ:
            break
        band = int(params["b0"] + 2 * params["b1"] + 4 * params["b2"])
        vctrl -= error / params[f"osc_k1_{band}"]
    return vctrl, error, table_error


# BAND TABLE
# Every band at five vctrl points, from tuning runs of the top itself at the loop's own step. The filter holds
# vctrl with the pump off, and each point takes the vctrl that the run shows in its window, which moves a few mV
# from the initial condition as the tank starts.
BAND_FROM_S = 2.5e-9  # within 0.4 MHz of the frequency from 4 to 8 ns at tt
BAND_STOP_S = 4.5e-9


def band_curve(folder, files, band, points_v=BAND_POINTS_V, start=None, steering=None):
    """Tuning points of one band, and its last run's initial solution.

    start, where given, is another run's initial solution to begin from; steering goes to top.run_top."""
    entry = codes(SWEEP_CHANNEL)
    solved = dict(start or {})
    points = []
    for vctrl in points_v:
        try:
            table = top.run_top(folder, f"band{band}_{vctrl:.3f}", files,
                                 top.deck_params(entry, band, vctrl, pump_en=0, stop=BAND_STOP_S), solved,
                                 steering=steering)
        except (spice.OperatingPointError, spice.StalledError):
            vctrl += BAND_NUDGE_V
            table = top.run_top(folder, f"band{band}_{vctrl:.3f}", files,
                                 top.deck_params(entry, band, vctrl, pump_en=0, stop=BAND_STOP_S), solved,
                                 steering=steering)
        t = table["time"]
        inside = t >= BAND_FROM_S
        f = measure.frequency(t[inside], (table["v(xs.tp)"] - table["v(xs.tn)"])[inside], 0.0)
        points.append((float(np.mean(table["v(xs.vctrl)"][inside])), f))
    return points, solved


def band_table(folder, files, channels_used=None):
    """Tuning points of every band: all five for every band, or, for the channels given, five on the bands they
    land on and the preset point alone on the others, which is all that the search reads of them."""
    # the middle band's probe run goes first, and every other run starts from its solution
    first, solved = band_curve(folder, files, FIRST_BAND, (top.BAND_PROBE_V,))
    others = [band for band in range(8) if band != FIRST_BAND]
    rest = tuple(v for v in BAND_POINTS_V if v != top.BAND_PROBE_V)
    if channels_used is None:
        jobs = [(folder, files, FIRST_BAND, rest, solved)] + [(folder, files, band, BAND_POINTS_V, solved)
                                                              for band in others]
        results = spice.side_by_side(band_curve, jobs)
        curves = {FIRST_BAND: sorted(first + results[0][0]),
                  **{band: points for band, (points, _) in zip(others, results[1:])}}
    else:
        preset = [(folder, files, band, (top.BAND_PROBE_V,), solved) for band in others]
        probes = dict(zip(others, spice.side_by_side(band_curve, preset)))
        curves = {FIRST_BAND: first, **{band: points for band, (points, _) in probes.items()}}
        # each band's curve starts from its own probe's solution, which the held start of a run away from the
        # corner's temperature takes whole (top.run_top)
        starts = {FIRST_BAND: solved, **{band: start for band, (_, start) in probes.items()}}
        # every band that the search can land a channel on, with a count of slack for the preset's distance from
        # the vmid that the search presets
        landed = sorted({band for n in channels_used
                         for band in measure.search_outcomes(lambda code: curves[code][0][1], codes(n)["f_out_hz"],
                                                             slack=1)})
        jobs = [(folder, files, band, rest, starts[band]) for band in landed]
        for band, (points, _) in zip(landed, spice.side_by_side(band_curve, jobs)):
            curves[band] = sorted(curves[band] + points)
    for band, points in curves.items():
        if np.any(np.diff([f for _, f in points]) <= 0) or np.any(np.diff([v for v, _ in points]) <= 0):
            raise measure.MeasureError(f"band {band} does not tune upward: {points}")
    return curves


def curve_frequency(points, v0, vctrl):
    coef = band_coefficients(points, v0)
    dv = vctrl - v0
    return coef[0] + dv * (coef[1] + dv * (coef[2] + dv * coef[3]))


def landing(curves, v0, vmid, entry):
    """Band that the search picks with vctrl preset to vmid, the lock vctrl on it, and Kvco there."""
    target = entry["f_out_hz"]
    band, _ = measure.nearest_band(lambda code: curve_frequency(curves[code], v0, vmid), target)
    return lock_point(curves, v0, vmid, band, target)


def landings(curves, v0, vmid, entry):
    """Every band that the search can land the channel on with vctrl preset to vmid, as its counts fall, each with
    its lock vctrl and Kvco."""
    target = entry["f_out_hz"]
    bands = measure.search_outcomes(lambda code: curve_frequency(curves[code], v0, vmid), target)
    if not bands:
        raise measure.MeasureError(f"the search cannot land {target / 1e9:.4f} GHz within its reach")
    unmeasured = [band for band in bands if len(curves[band]) < 2]
    if unmeasured:
        raise measure.MeasureError(f"{target / 1e9:.4f} GHz can land on band {unmeasured}, whose curve was not taken")
    return [lock_point(curves, v0, vmid, band, target) for band in bands]


def lock_point(curves, v0, vmid, band, target):
    """Lock vctrl on band for the target frequency, nearest vmid, and Kvco there."""
    coef = band_coefficients(curves[band], v0)
    roots = np.roots((coef - np.array([target, 0, 0, 0]))[::-1])
    roots = [r.real + v0 for r in roots if abs(r.imag) < 1e-9 and 0.3 <= r.real + v0 <= 0.9]
    if not roots:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz in 0.3 to 0.9 V")
    vctrl = min(roots, key=lambda r: abs(r - vmid))
    dv = vctrl - v0
    kvco = coef[1] + dv * (2 * coef[2] + dv * 3 * coef[3])
    return dict(band=band, vctrl=vctrl, kvco=kvco)


# PUMP VIEW AGAINST THE TRANSISTORS
def transistor_sweep(folder, files, trim, vctrl, c_vctrl, fast=0):
    entry = {**codes(SWEEP_CHANNEL), "trim": trim}
    sub = folder / (f"sweep_trim{trim}" + ("_boost" if fast else ""))
    sub.mkdir(exist_ok=True)
    return top.detector_curve(sub, files, entry, vctrl, c_vctrl, fast=fast)


VIEW_STEP_FACTORS = (1.0, 0.9, 0.8)


def view_sweep(folder, files, params, trim, vctrl, first_phase, step=top.SWEEP_STEP_S, cycles=top.SWEEP_CYCLES,
               name=None, tstep=top.STEP_S):
    """A transistor sweep's cycles on the detector and pump view, from the same first phase and by the same step,
    at the time step tstep."""
    period = 1 / REF_HZ
    name = name or f"view_trim{trim}"
    sweep = dict(vctrl=vctrl, start=top.SWEEP_START_S, period=period, sweep_step=step,
                 phase=first_phase - params["fb_rise"] / 2, tstep=tstep,
                 tstop=top.SWEEP_START_S + (cycles + 0.5) * period,
                 **dict(zip(["t0", "t1"], top.bits(trim, 2))))
    # A view sweep below the loop's step stalled now and then on a time step too small by the view's digital edges,
    # where the same deck ran at 0.9 and 0.8 of the step (pump view bench at tt and fast)
    for factor in VIEW_STEP_FACTORS:
        sweep["tstep"] = tstep * factor
        try:
            spice.run(spice.fill(VIEW_SWEEP_DECK, files, {**params, **sweep}), folder / name, name)
            break
        except spice.StalledError:
            if factor == VIEW_STEP_FACTORS[-1]:
                raise
            print(f"* {name}: stalled at {sweep['tstep'] * 1e12:.3f} ps, run again at a smaller step", file=sys.stderr)
    table = spice.read_table(folder / name / "detector.txt")
    half = spice.corner()["vdd"] / 2
    t = table["time"]
    return top.cycle_charges(t, measure.crossings(t, table["v(ref)"], half),
                              measure.crossings(t, table["v(fb)"], half), table["i(vsense)"])


def pump_agreement(transistor, view, kink):
    """Largest slope difference and the offset difference, in % of the transistors' figures.

    Both sweeps are read with the kink where the view places it, the fit at the channel's trim code: the two slopes
    differ by a tenth or less, so a free kink wanders by tens of ps on each sweep's scatter and takes the slopes
    with it (doc/failures.rst).
    """
    mine = measure.kinked_line_at(*transistor, kink, PUMP_MID_REACH_S)
    theirs = measure.kinked_line_at(*view, kink, PUMP_MID_REACH_S)
    slope = max(abs(theirs[side] - mine[side]) / abs(mine[side]) for side in ("up", "dn"))
    span = 0.5 * (abs(mine["up"]) + abs(mine["dn"])) * PUMP_OFFSET_SPAN_S
    offset = abs(measure.kinked_charge(theirs, 0.0) - measure.kinked_charge(mine, 0.0)) / span
    return 100 * slope, 100 * offset, mine


def lock_slope_agreement(transistor, view):
    """Difference of the view's slope about its zero from the transistors' about theirs, in % of the latter.

    Each is a (phase, charge) sweep; the slope is the least-squares line within measure.PATTERN_REACH_S of the zero,
    as the model bench takes an integer channel's loop gain.
    """
    flat = np.zeros(8)
    mine = measure.pattern_response(*transistor, flat)["slope"]
    theirs = measure.pattern_response(*view, flat)["slope"]
    if not mine > 0:
        raise measure.MeasureError(f"the transistors' slope about the zero is {mine:.3g} A")
    return 100 * abs(theirs - mine) / mine, mine, theirs


# MODEL BENCH
def fitted_views(folder, files, entry, curves, landed, c_vctrl, curve, boost, window):
    """Loop model parameters at the corner for one channel, with every band's curve."""
    tuning = dict(band=landed["band"], vctrl=landed["vctrl"], points=curves[landed["band"]])
    params, fit = model_params(entry, tuning, curve, c_vctrl, boost, window)
    params.update(oscillator_params(curves, top.BAND_PROBE_V, landed["band"]))
    return params, fit


def fit_note(fit, params, window):
    return (f"* detector fit: up {fit['up'] * 1e6:.1f} uA, dn {fit['dn'] * 1e6:.1f} uA, kink "
            f"{fit['kink'] * 1e12:.1f} ps, reset pulse {params['reset_pulse'] * 1e12:.0f} ps; boost up "
            f"{params['b_up'] * 1e6:.1f} uA, dn {params['b_dn'] * 1e6:.1f} uA; lock window {window * 1e12:.1f} ps")


def fit_model(folder, trims, channels_used=None):
    """The loop model's parameters at the bench's corner, and the transistor runs they come from.

    trims lists the pump trim codes whose detector sweeps are run; the views are fitted at the sweep channel's.
    channels_used limits the full tuning curves to the bands that those channels land on.
    """
    files = top.bench_files(folder)
    common = files[:2]
    compile_views(folder)
    curves = band_table(folder, files, channels_used)

    # detector sweeps at the lock point of the sweep channel
    entry = codes(SWEEP_CHANNEL)
    landed = landing(curves, top.BAND_PROBE_V, top.BAND_PROBE_V, entry)
    c_vctrl = top.varactor_load(folder, files, landed["band"], landed["vctrl"])
    trims = sorted(set(trims) | {entry["trim"]})
    jobs = [(folder, common, trim, landed["vctrl"], c_vctrl) for trim in trims]
    *runs, boost = spice.side_by_side(transistor_sweep, jobs + [(folder, common, entry["trim"], landed["vctrl"],
                                                                c_vctrl, 1)])
    sweeps = dict(zip(trims, runs))
    window = top.lock_window(folder, common)
    params, fit = fitted_views(folder, files, entry, curves, landed, c_vctrl, sweeps[entry["trim"]], boost, window)
    print(fit_note(fit, params, window), file=sys.stderr)
    return dict(files=files, common=common, model_files=common + [MODEL / "views.spice",
                                                                 MODEL / "synth_model.spice"],
                curves=curves, entry=entry, landed=landed, c_vctrl=c_vctrl, sweeps=sweeps, params=params, fit=fit,
                vmid=sweeps[entry["trim"]]["vmid"])


# EVERY CHANNEL'S STATIC ERROR
def at_lock_vctrl(values, landed_vctrl):
    """Each channel's value, interpolated at its lock vctrl between the values at the swept vctrl points.

    values maps vctrl to a figure there; landed_vctrl maps each channel to its lock vctrl.
    """
    points = sorted(values.items())
    if len(points) < 2:
        raise measure.MeasureError("an interpolation over vctrl needs two points or more")
    v, z = np.array(points).T
    result = {}
    for channel, vctrl in landed_vctrl.items():
        if not v[0] - 1e-3 <= vctrl <= v[-1] + 1e-3:
            raise measure.MeasureError(f"{channel} lands at {vctrl:.3f} V, outside the swept {v[0]:.2f} to "
                                       f"{v[-1]:.2f} V")
        result[channel] = float(np.interp(vctrl, v, z))
    return result


def channel_errors(folder, model, n_fracs):
    """Every landing that the search can make of each channel, and its static error and loop gain at its lock vctrl.

    A channel near the middle between two bands at vmid can land on either, as the search's counts fall, and each
    landing is a case of its own. Detector sweeps at the lowest and highest lock vctrl of the landings, with the
    fit's own sweep between them, and at each a fine sweep of 5 ps steps about its zero (review N2). A landing's
    static error and gain are the zero and slope of the charge averaged over the channel's own phase pattern, at
    each swept vctrl, interpolated at its lock vctrl; both are at the sweep channel's trim code. Landings are keyed
    by (channel, band).
    """
    common, entry, c_vctrl = model["common"], model["entry"], model["c_vctrl"]
    landed = {(n_frac, place["band"]): place for n_frac in n_fracs
              for place in landings(model["curves"], top.BAND_PROBE_V, model["vmid"], codes(n_frac))}
    ends = sorted({min(place["vctrl"] for place in landed.values()), max(place["vctrl"] for place in landed.values())})
    zero_sweeps = spice.side_by_side(
        lambda vctrl: top.detector_curve(folder / f"zero_{vctrl:.3f}", common, entry, vctrl, c_vctrl),
        [(vctrl,) for vctrl in ends])
    coarse = {**dict(zip(ends, zero_sweeps)), model["landed"]["vctrl"]: model["sweeps"][entry["trim"]]}
    zeros = {vctrl: top.detector_zero(curve) for vctrl, curve in coarse.items()}
    fine = dict(zip(coarse, spice.side_by_side(
        lambda vctrl: top.fine_curve(folder / f"fine_{vctrl:.3f}", common, entry, vctrl, c_vctrl, coarse[vctrl]),
        [(vctrl,) for vctrl in coarse])))
    merged = {vctrl: top.merged_sweep(coarse[vctrl], fine[vctrl]) for vctrl in coarse}
    errors, gains = {}, {}
    for n_frac in n_fracs:
        channel = codes(n_frac)
        pattern = measure.phase_pattern(channel["s"], channel["f"], channel["f_out_hz"])
        responses = {vctrl: measure.pattern_response(*merged[vctrl], pattern) for vctrl in merged}
        lock_v = {key: place["vctrl"] for key, place in landed.items() if key[0] == n_frac}
        errors.update(at_lock_vctrl({v: r["zero"] for v, r in responses.items()}, lock_v))
        gains.update(at_lock_vctrl({v: r["slope"] for v, r in responses.items()}, lock_v))
    return dict(landed=landed, zeros=zeros, errors=errors, gains=gains)


def band_at_lock(curves, v0, target, vctrl, tolerance_v=0.03):
    """The band on which the model locked at vctrl: of the bands with a measured curve, the one whose lock point for
    the target lies nearest vctrl, and within tolerance_v of it; its lock point on the curve."""
    places = []
    for band, points in curves.items():
        if len(points) < 2:
            continue
        try:
            places.append(lock_point(curves, v0, vctrl, band, target))
        except measure.MeasureError:
            continue
    if not places:
        raise measure.MeasureError(f"no measured band reaches {target / 1e9:.4f} GHz")
    place = min(places, key=lambda place: abs(place["vctrl"] - vctrl))
    if abs(place["vctrl"] - vctrl) > tolerance_v:
        raise measure.MeasureError(f"the model locked at {vctrl:.3f} V, {abs(place['vctrl'] - vctrl) * 1e3:.0f} mV "
                                   f"from the nearest measured lock point, on band {place['band']}")
    return place


def worst_static(errors):
    """The key (a channel, or a channel and band) whose static error is largest in size; of equal sizes, the first
    given."""
    if not errors:
        raise measure.MeasureError("no channel's static error")
    values = np.array(list(errors.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a static error is not finite: {errors}")
    return list(errors)[int(np.argmax(np.abs(values)))]


VIEW_GRID_S = np.arange(-400e-12, 400.1e-12, 5e-12)  # the pump view's line, read at the transistor sweeps' steps


def charge_shift_for_error(fit, pattern, error, tolerance=0.1e-12):
    """Charge per cycle that, added to the pump view's kinked line, puts its zero over the channel's phase pattern
    at error: the static error that the transistors' detector gives at the channel's lock vctrl.

    The follower's offset and the pump's leakage move the zero as a charge added to every cycle, which is what the
    view's constant current i_off carries (REF_HZ times this charge).
    """
    line = np.array([measure.kinked_charge(fit, phase) for phase in VIEW_GRID_S])
    shift = 0.0
    for _ in range(8):
        response = measure.pattern_response(VIEW_GRID_S, line + shift, pattern)
        if abs(response["zero"] - error) <= tolerance:
            return shift
        shift -= response["slope"] * (error - response["zero"])
    raise measure.MeasureError(f"the pump view's zero did not reach {error * 1e12:.1f} ps over the pattern")


# LANDINGS FROM THE SEARCH'S PROBES
# The relock bench fits the views at one landing only. The search reads a band at vmid, so probe runs follow its
# paths, and a band measured at its probe alone takes a fully measured band's shape through it.
PROBE_KVCO_HZ_V = 450e6  # near 0.6 V: 408 to 500 MHz/V over the corners' bands (model bench)


class _Unprobed(Exception):
    def __init__(self, band):
        super().__init__(f"band {band} has no probe")
        self.band = band


def probe_frequency(probes, band):
    """A band's probe frequency; probes maps a band to its probe point (vctrl, frequency)."""
    if band not in probes:
        raise _Unprobed(band)
    return probes[band][1]


def unprobed_bands(probes, n_fracs, slack=1):
    """Bands without a probe that some channel's search reads next on the probes given, with search_outcomes'
    slack."""
    wanted = set()
    for n_frac in n_fracs:
        try:
            measure.search_outcomes(lambda band: probe_frequency(probes, band), codes(n_frac)["f_out_hz"], slack=slack)
        except _Unprobed as missing:
            wanted.add(missing.band)
    return sorted(wanted)


def search_probes(folder, files, n_fracs, steering=None):
    """Probe points of the bands that the search reads for the channels given, with a count of slack as band_table
    takes it, and each probe's initial solution.

    The middle band's probe goes first and starts every other. The rest go side by side a round at a time, until no
    channel's search reads a band without a probe.
    """
    first, solved = band_curve(folder, files, FIRST_BAND, (top.BAND_PROBE_V,), steering=steering)
    probes, starts = {FIRST_BAND: first[0]}, {FIRST_BAND: solved}
    while wanted := unprobed_bands(probes, n_fracs):
        jobs = [(folder, files, band, (top.BAND_PROBE_V,), solved, steering) for band in wanted]
        for band, (points, start) in zip(wanted, spice.side_by_side(band_curve, jobs)):
            probes[band], starts[band] = points[0], start
    return probes, starts


def deepest_landing(probes, vmid, n_fracs, kvco=PROBE_KVCO_HZ_V):
    """The landing, as (channel, band), whose channel lies farthest below its band's frequency at vmid, of the bands
    that the search lands each channel on. On bands of one tuning shape it is the landing with the lowest lock vctrl.

    Each band's frequency at vmid is its probe's moved by kvco over the few mV between the probe's vctrl and vmid.
    """
    at_vmid = {}

    def frequency_of(band):
        if band not in at_vmid:
            v, f = probes[band] if band in probes else (np.nan, np.nan)
            at_vmid[band] = f + kvco * (vmid - v)
            if not np.isfinite(at_vmid[band]):
                raise measure.MeasureError(f"band {band} has no probe point at a finite frequency")
        return at_vmid[band]

    offsets = {}
    for n_frac in n_fracs:
        target = codes(n_frac)["f_out_hz"]
        for band in measure.search_outcomes(frequency_of, target):
            offsets[n_frac, band] = target - frequency_of(band)
    if not offsets:
        raise measure.MeasureError("the search lands no channel on the probes")
    return min(offsets, key=offsets.get)


def borrowed_curves(curves, shape_band):
    """Every band's tuning points, a band measured at one point taking shape_band's curve moved through that point,
    as oscillator_params fills the view."""
    shape = curves[shape_band]
    if len(shape) < 2:
        raise measure.MeasureError(f"band {shape_band} has {len(shape)} tuning point, no shape to lend")
    result = {}
    for band, points in curves.items():
        if len(points) > 1:
            result[band] = list(points)
            continue
        (v, f), = points
        moved = f - curve_frequency(shape, top.BAND_PROBE_V, v)
        if not np.isfinite(moved):
            raise measure.MeasureError(f"band {band}'s probe point {points} is not finite")
        result[band] = [(point_v, point_f + moved) for point_v, point_f in shape]
    return result


def landing_ends(curves, vmid, n_fracs):
    """Every landing that the search can make of the channels, keyed by (channel, band) as in channel_errors, and the
    keys of the landings with the lowest and the highest lock vctrl."""
    try:
        landed = {(n_frac, place["band"]): place for n_frac in n_fracs
                  for place in landings(curves, top.BAND_PROBE_V, vmid, codes(n_frac))}
    except KeyError as missing:
        raise measure.MeasureError(f"the search reads band {missing}, which has no probe") from missing
    order = sorted(landed, key=lambda key: landed[key]["vctrl"])
    return landed, order[0], order[-1]


# LOGIC IN THE MODEL
LOGIC_DECK = spice.ROOT / "benches" / "logic.sp"
HARNESS = spice.ROOT / "benches" / "logic" / "harness.sv"
SHIFT_HZ = -800e6  # every band out of the search's reach
STEP_HZ = 40e6  # within a band's reach, and enough to flag four cycles in sixteen
PULL_HZ = 500e6  # the harness's own PULL_HZ, with which it times the pull that steers a wrap
SUMMARY = re.compile(r"^logic_case (\w+) checks (\d+) failures (\d+)$", re.MULTILINE)
NOTE = re.compile(r"^logic_(?:note|fail) .*$", re.MULTILINE)
COLD_START = re.compile(r"^logic_note (\w+) cold start ([\d.]+) us$", re.MULTILINE)


REVERSAL = re.compile(r"^Error: time reversal \(([-+\d.eE]+)->([-+\d.eE]+)\) in Icarus Shim VPI!$")


def small_reversal(line, step):
    """True for the Icarus shim's report of a rejected time step, when it took the logic back by less than a step.

    The logic has then seen an input up to one step early, which the harness's own checks would show.
    """
    match = REVERSAL.match(line.strip())
    return bool(match) and 0 <= float(match[1]) - float(match[2]) <= step


def logic_case(folder, model_files, params, case, length_s, step=LONG_STEP_S, defines=()):
    """One case of the logic's harness in the loop model, in its own folder; defines go to the harness."""
    sub = folder / f"logic_{case}"
    sub.mkdir(exist_ok=True)
    shutil.copy(folder / "oscillator.osdi", sub / "oscillator.osdi")
    verilog.compile_sim([HARNESS] + verilog.rtl_files(), "logic_harness", sub / "logic.vvp",
                        defines=[f'CASE="{case}"', *defines])
    run_params = {**params, "tstep": step, "tstop": length_s, "shift_hz": SHIFT_HZ, "step_hz": STEP_HZ,
                  "pull_hz": PULL_HZ, "ref_delay": 1e-9}
    log = spice.run(spice.fill(LOGIC_DECK, model_files, run_params), sub / "run", "run", timeout_s=4 * 3600,
                    tolerated=lambda line: small_reversal(line, step))
    text = log.read_text()
    found = SUMMARY.findall(text)
    if len(found) != 1 or found[0][0] != case:
        raise measure.MeasureError(f"{case}: no single summary line, see {log}")
    checks, failures = int(found[0][1]), int(found[0][2])
    if checks == 0:
        raise measure.MeasureError(f"{case}: no check was made, see {log}")
    return dict(case=case, checks=checks, failures=failures, notes=NOTE.findall(text), text=text,
                table=spice.read_table(sub / "run" / "logic.txt"))


# LOGIC BENCH
# The harness's cases in the loop model fitted at tt, side by side. Each run stops once the harness has printed
# its summary, and its length is only the harness's own watchdog.
LOGIC_STEP_S = 20 * top.STEP_S  # the UP and DN pulses of a fractional channel stay 100 ps inside the window
CASE_LENGTH_US = {"cold_29000": 30, "cold_29625": 30, "cold_30250": 30, "search_fails": 30, "channel_moves": 60,
                  "write_refused": 45, "after_f0": 45, "standby_wake": 30, "standby_search": 40,
                  "standby_write": 45, "frequency_step": 30, "reference_stop": 30, "reset_mid": 30,
                  "window_wrap": 70, "write_sweep_sample": 45, "standby_sweep_sample": 30, "gap_sample": 35}
LOGIC_CHANNELS = (29.0, 29.125, 29.625, 29.875, 30.0, 30.125, 30.25)  # the channels that the cases visit


def bias_delay(folder, model):
    """The bias view's start-up time, from the bias block's own start-up on transistors."""
    start = wake.bias_ready(folder / "bias", model["common"])
    print(f"* bias ready {start['ready'] * 1e6:.3f} us after bias_en (vmid {start['vmid_ready'] * 1e6:.3f} us, "
          f"pump reference {start['icp_ready'] * 1e6:.3f} us)", file=sys.stderr)
    return start["ready"]


# COLD START
COLD_CHANNELS = {"cold_29000": 29.0, "cold_29625": 29.625, "cold_30250": 30.25}
LOCK_WINDOW_S = 50e-12


def closed_loop_errors(result, vdd):
    """Reference edges and detector phase errors from the moment the logic closes the top."""
    table = result["table"]
    t = table["time"]
    closed = measure.crossings(t, table["v(pump_en)"], vdd / 2, "rise")
    if closed.size == 0:
        raise measure.MeasureError(f"{result['case']}: the loop never closed")
    ref_edges = measure.crossings(t, table["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(t, table["v(xs.fb)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > closed[0]]
    fb_edges = fb_edges[fb_edges > closed[0] - 2 / REF_HZ]
    ref_edges = ref_edges[ref_edges < fb_edges[-1] - 0.5 / REF_HZ]
    return ref_edges, measure.phase_errors(ref_edges, fb_edges)


def cold_start_time(result, vdd):
    """Bias enable until the logic flags lock and the accumulator-cycle mean stays within 50 ps."""
    table = result["table"]
    enable = measure.crossings(table["time"], table["v(bias_en)"], vdd / 2, "rise")
    flagged = [float(value) for case, value in COLD_START.findall(result["text"]) if case == result["case"]]
    if enable.size != 1 or len(flagged) != 1:
        raise measure.MeasureError(f"{result['case']}: {enable.size} bias enables and {len(flagged)} lock notes")
    ref_edges, errors = closed_loop_errors(result, vdd)
    settled = measure.settling_time(ref_edges, errors, LOCK_WINDOW_S)
    return max(flagged[0] * 1e-6, settled - enable[0])


# RELOCK
# The lock run goes on through a short standby, in which benches/standby_droop.spice moves the held filter by the
# droop that 200 us give on transistors, and the oscillator view restarts with the transistor wake path's worst
# error at the detector.
DROOP_INCLUDE = spice.ROOT / "benches" / "standby_droop.spice"
WAKE_NOTE = re.compile(r"^logic_note relock wake ([\d.]+) us$", re.MULTILINE)
RELOCK_LENGTH_S = 30e-6
WAKE_AGREEMENT_S = 20e-12
DROOP_AGREEMENT = 0.2


WAKE_DRIFT_INCLUDE = spice.ROOT / "benches" / "wake_drift.spice"
WAKE_DRIFT_POINTS = 16  # the table of benches/wake_drift.spice


def wake_drift_params(times, drift):
    """.param values of benches/wake_drift.spice from a drift table: times after the enable in seconds and the
    oscillator's offset in Hz. The first point goes to the enable itself."""
    times = np.asarray(times, dtype=float)
    drift = np.asarray(drift, dtype=float)
    if times.shape != drift.shape or times.size != WAKE_DRIFT_POINTS - 1:
        raise measure.MeasureError(f"the drift table needs {WAKE_DRIFT_POINTS - 1} times and offsets")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(drift))) or times[0] <= 0 \
            or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the drift table's times must be positive and increasing, its offsets finite")
    params = {"wake_drift_0": drift[0] * 1e-9}
    for index, (when, offset) in enumerate(zip(times, drift), start=1):
        params[f"wake_age_{index}"] = when * 1e6
        params[f"wake_drift_{index}"] = offset * 1e-9
    return params


def standby_droop(result, vdd, wake_s):
    """Change of the held filter's C1 node from standby entry to the wake write in the model's run."""
    table = result["table"]
    t = table["time"]
    held = measure.crossings(t, table["v(hold)"], vdd / 2, "rise")
    held = held[held < wake_s]
    if held.size == 0:
        raise measure.MeasureError("the filter was never held before wake")
    zero = table["v(xs.xfilter.zero)"]
    return float(np.interp(wake_s, t, zero) - np.interp(held[-1], t, zero))


def vctrl_before_standby(result, vdd, wake_s, span_s=0.2e-6):
    """The model's vctrl averaged over span_s before the filter was held for the standby that ended at wake_s."""
    table = result["table"]
    t = table["time"]
    held = measure.crossings(t, table["v(hold)"], vdd / 2, "rise")
    held = held[held < wake_s]
    if held.size == 0 or held[-1] - span_s < t[0]:
        raise measure.MeasureError("the filter was never held after a locked span before wake")
    inside = (t >= held[-1] - span_s) & (t < held[-1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("too few points before standby")
    return float(np.trapezoid(table["v(xs.vctrl)"][inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def wake_error_after(result, vdd, wake_s):
    """The model's first feedback edge after the wake release, against the nearest reference edge."""
    table = result["table"]
    t = table["time"]
    runs = measure.crossings(t, table["v(run)"], vdd / 2, "rise")
    runs = runs[runs > wake_s]
    fb_edges = measure.crossings(t, table["v(xs.fb)"], vdd / 2)
    ref_edges = measure.crossings(t, table["v(ref)"], vdd / 2)
    if runs.size == 0:
        raise measure.MeasureError("the dividers were not released after wake")
    first = fb_edges[fb_edges > runs[0]]
    if first.size == 0:
        raise measure.MeasureError("no feedback edge after the wake release")
    return float(first[0] - ref_edges[np.argmin(np.abs(ref_edges - first[0]))])


# FITTED VIEWS ON FILE
# A fit at tt is kept in model/fitted_tt.spice for the quick cold start of the README; every bench fits its own.
FITTED = spice.ROOT / "model" / "fitted_tt.spice"


def write_fit(path, params):
    lines = [f"* Loop model views fitted at {spice.corner()['name']}, written by `python3 -m benches.model fit`"
             " from the transistor runs of the model bench; regenerate it after a circuit change."]
    lines += [f".param {key}={float(value):.10g}" for key, value in sorted(params.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path=FITTED):
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no fitted views in {path}; run `make fit` first")
    params = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+)=(\S+)", line.strip())
        if match:
            params[match[1]] = float(match[2])
    if "osc_f0_4" not in params or "i_up" not in params or "b_up" not in params:
        raise measure.MeasureError(f"{path} holds no fitted views")
    return params


