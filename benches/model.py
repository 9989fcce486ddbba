import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import bandwidth, loop
from snipe import measure, spice
from snipe.channel import REF_HZ, channels, codes

BAND_POINTS_V = (0.35, 0.475, 0.6, 0.725, 0.85)
BAND_NUDGE_V = 0.013  # a point whose operating point fails is taken this much higher
LONG_STEP_S = 10 * loop.STEP_S  # long runs: the breakpoints' first-order steps keep the table within 0.002 %
VIEW_SWEEP_DECK = spice.ROOT / "benches" / "detector_model.sp"
SWEEP_CHANNEL = 29.625
PUMP_AGREEMENT_PCT = 3.0
PUMP_OFFSET_SPAN_S = 100e-12  # the offset is judged against the charge of this phase error


def workers():
    return max(1, int(os.environ.get("SNIPE_WORKERS", "4")))


def side_by_side(function, jobs):
    """function(*job) for every job, on the bench's workers, in the order given."""
    with ThreadPoolExecutor(workers()) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


# BAND TABLE
# Every band at five vctrl points, from tuning runs of the top itself at the loop's own step. The filter holds
# vctrl with the pump off, and each point takes the vctrl that the run shows in its window, which moves a few mV
# from the initial condition as the tank starts.
BAND_FROM_S = 2.5e-9  # within 0.4 MHz of the frequency from 4 to 8 ns at tt
BAND_STOP_S = 4.5e-9


def band_curve(folder, files, band, points_v=BAND_POINTS_V):
    entry = codes(SWEEP_CHANNEL)
    solved = {}
    points = []
    for vctrl in points_v:
        try:
            table = loop.run_top(folder, f"band{band}_{vctrl:.3f}", files,
                                 loop.deck_params(entry, band, vctrl, pump_en=0, stop=BAND_STOP_S), solved)
        except spice.OperatingPointError:
            vctrl += BAND_NUDGE_V
            table = loop.run_top(folder, f"band{band}_{vctrl:.3f}", files,
                                 loop.deck_params(entry, band, vctrl, pump_en=0, stop=BAND_STOP_S), solved)
        t = table["time"]
        inside = t >= BAND_FROM_S
        f = measure.frequency(t[inside], (table["v(xs.tp)"] - table["v(xs.tn)"])[inside], 0.0)
        points.append((float(np.mean(table["v(xs.vctrl)"][inside])), f))
    return points


def band_table(folder, files, channels_used=None):
    """Tuning points of every band: all five for every band, or, for the channels given, five on the bands they
    land on and the preset point alone on the others, which is all that the search reads of them."""
    if channels_used is None:
        jobs = [(folder, files, band) for band in range(8)]
        curves = dict(zip(range(8), side_by_side(band_curve, jobs)))
    else:
        preset = [(folder, files, band, (loop.BAND_PROBE_V,)) for band in range(8)]
        curves = dict(zip(range(8), side_by_side(band_curve, preset)))
        landed = sorted({measure.nearest_band(lambda code: curves[code][0][1], codes(n)["f_out_hz"])[0]
                         for n in channels_used})
        others = tuple(v for v in BAND_POINTS_V if v != loop.BAND_PROBE_V)
        for band, points in zip(landed, side_by_side(band_curve, [(folder, files, band, others) for band in landed])):
            curves[band] = sorted(curves[band] + points)
    for band, points in curves.items():
        if np.any(np.diff([f for _, f in points]) <= 0) or np.any(np.diff([v for v, _ in points]) <= 0):
            raise measure.MeasureError(f"band {band} does not tune upward: {points}")
    return curves


def curve_frequency(points, v0, vctrl):
    coef = loop.band_coefficients(points, v0)
    dv = vctrl - v0
    return coef[0] + dv * (coef[1] + dv * (coef[2] + dv * coef[3]))


def landing(curves, v0, vmid, entry):
    """Band that the search picks with vctrl preset to vmid, the lock vctrl on it, and Kvco there."""
    target = entry["f_out_hz"]
    band, _ = measure.nearest_band(lambda code: curve_frequency(curves[code], v0, vmid), target)
    coef = loop.band_coefficients(curves[band], v0)
    roots = np.roots((coef - np.array([target, 0, 0, 0]))[::-1])
    roots = [r.real + v0 for r in roots if abs(r.imag) < 1e-9 and 0.3 <= r.real + v0 <= 0.9]
    if not roots:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz in 0.3 to 0.9 V")
    vctrl = min(roots, key=lambda r: abs(r - vmid))
    dv = vctrl - v0
    kvco = coef[1] + dv * (2 * coef[2] + dv * 3 * coef[3])
    return dict(band=band, vctrl=vctrl, kvco=kvco)


# PUMP VIEW AGAINST THE TRANSISTORS
def transistor_sweep(folder, files, trim, vctrl, c_vctrl):
    entry = {**codes(SWEEP_CHANNEL), "trim": trim}
    sub = folder / f"sweep_trim{trim}"
    sub.mkdir(exist_ok=True)
    return loop.detector_curve(sub, files, entry, vctrl, c_vctrl)


def view_sweep(folder, files, params, trim, vctrl, first_phase):
    """The transistor sweep's cycles on the detector and pump view, from the same first phase."""
    period = 1 / REF_HZ
    name = f"view_trim{trim}"
    sweep = dict(vctrl=vctrl, start=loop.SWEEP_START_S, period=period, sweep_step=loop.SWEEP_STEP_S,
                 phase=first_phase - params["fb_rise"] / 2, tstep=loop.STEP_S,
                 tstop=loop.SWEEP_START_S + (loop.SWEEP_CYCLES + 0.5) * period,
                 **dict(zip(["t0", "t1"], loop.bits(trim, 2))))
    spice.run(spice.fill(VIEW_SWEEP_DECK, files, {**params, **sweep}), folder / name, name)
    table = spice.read_table(folder / name / "detector.txt")
    half = spice.corner()["vdd"] / 2
    t = table["time"]
    return loop.cycle_charges(t, measure.crossings(t, table["v(ref)"], half),
                              measure.crossings(t, table["v(fb)"], half), table["i(vsense)"])


def pump_agreement(transistor, view):
    """Largest slope difference and the offset difference, in % of the transistors' figures."""
    mine = measure.kinked_line(*transistor)
    theirs = measure.kinked_line(*view)
    slope = max(abs(theirs[side] - mine[side]) / abs(mine[side]) for side in ("up", "dn"))
    span = 0.5 * (abs(mine["up"]) + abs(mine["dn"])) * PUMP_OFFSET_SPAN_S
    offset = abs(charge_at(theirs, 0.0) - charge_at(mine, 0.0)) / span
    return 100 * slope, 100 * offset, mine


def charge_at(fit, phase):
    side = fit["up"] if phase >= fit["kink"] else fit["dn"]
    return fit["offset"] + side * (phase - fit["kink"])


# MODEL BENCH
def fitted_views(folder, files, entry, curves, landed, c_vctrl, curve):
    """Loop model parameters at the corner for one channel, with every band's curve."""
    tuning = dict(band=landed["band"], vctrl=landed["vctrl"], points=curves[landed["band"]])
    params, fit = loop.model_params(entry, tuning, curve, c_vctrl)
    params.update(loop.oscillator_params(curves, loop.BAND_PROBE_V, landed["band"]))
    return params, fit


def fit_model(folder, trims, channels_used=None):
    """The loop model's parameters at the bench's corner, and the transistor runs they come from.

    trims lists the pump trim codes whose detector sweeps are run; the views are fitted at the sweep channel's.
    channels_used limits the full tuning curves to the bands that those channels land on.
    """
    files = loop.bench_files(folder)
    common = files[:2]
    loop.compile_views(folder)
    curves = band_table(folder, files, channels_used)

    # detector sweeps at the lock point of the sweep channel
    entry = codes(SWEEP_CHANNEL)
    landed = landing(curves, loop.BAND_PROBE_V, loop.BAND_PROBE_V, entry)
    c_vctrl = loop.varactor_load(folder, files, landed["band"], landed["vctrl"])
    trims = sorted(set(trims) | {entry["trim"]})
    sweeps = dict(zip(trims, side_by_side(transistor_sweep, [(folder, common, trim, landed["vctrl"], c_vctrl)
                                                               for trim in trims])))
    params, fit = fitted_views(folder, files, entry, curves, landed, c_vctrl, sweeps[entry["trim"]])
    print(f"* detector fit: up {fit['up'] * 1e6:.1f} uA, dn {fit['dn'] * 1e6:.1f} uA, kink {fit['kink'] * 1e12:.1f} ps"
          f", reset pulse {params['reset_pulse'] * 1e12:.0f} ps", file=sys.stderr)
    return dict(files=files, common=common, model_files=common + [loop.MODEL / "views.spice",
                                                                 loop.MODEL / "synth_model.spice"],
                curves=curves, entry=entry, landed=landed, c_vctrl=c_vctrl, sweeps=sweeps, params=params,
                vmid=sweeps[entry["trim"]]["vmid"])


def run_model_bench(env, folder):
    model = fit_model(folder, range(4), channels())
    files, common, model_files = model["files"], model["common"], model["model_files"]
    curves, entry, params, vmid = model["curves"], model["entry"], model["params"], model["vmid"]
    sweeps = [model["sweeps"][trim] for trim in range(4)]

    worst_slope, worst_offset = 0.0, 0.0
    slopes = {}
    for trim, sweep in enumerate(sweeps):
        view = view_sweep(folder, model_files, params, trim, model["landed"]["vctrl"], sweep["phase"][0])
        slope_pct, offset_pct, mine = pump_agreement((sweep["phase"], sweep["charge"]), view)
        slopes[trim] = 0.5 * (mine["up"] + mine["dn"])
        worst_slope = max(worst_slope, slope_pct)
        worst_offset = max(worst_offset, offset_pct)
        print(f"* trim {trim}: transistor slopes up {mine['up'] * 1e6:.1f} uA, dn {mine['dn'] * 1e6:.1f} uA; "
              f"view against them {slope_pct:.2f} % in slope, {offset_pct:.2f} % in offset")

    # LINEAR LOOP ON EVERY CHANNEL
    results = []
    for n_frac in channels():
        channel = codes(n_frac)
        landed = landing(curves, loop.BAND_PROBE_V, vmid, channel)
        c_vctrl = loop.varactor_load(folder, files, landed["band"], landed["vctrl"])
        response = bandwidth.loop_response(folder / f"ac_{n_frac:.3f}", common, slopes[channel["trim"]],
                                           landed["kvco"], n_frac, c_vctrl, landed["vctrl"], vmid)
        results.append({**response, "channel": n_frac})
        print(f"* {n_frac:.3f}: band {landed['band']}, vctrl {landed['vctrl']:.3f} V, Kvco "
              f"{landed['kvco'] / 1e6:.0f} MHz/V, slope {slopes[channel['trim']] * 1e6:.1f} uA, bandwidth "
              f"{response['bandwidth_hz'] / 1e6:.3f} MHz, peaking {response['peaking_db']:.2f} dB, margin "
              f"{response['phase_margin_deg']:.1f} deg")
    worst = bandwidth.worst(results)

    # OSCILLATOR VIEW AGAINST ITS TABLE
    # at the long runs' step, on the sweep channel's landing band
    params.update(tstep=LONG_STEP_S)
    _, _, table_error = loop.model_preset(folder, model_files, params, entry)

    # COLD START WITH THE LOGIC
    params.update(bias_delay=bias_delay(folder, model))
    jobs = [(folder, model_files, params, case, CASE_LENGTH_US[case] * 1e-6, LONG_STEP_S) for case in COLD_CHANNELS]
    starts = []
    for result in side_by_side(logic_case, jobs):
        if result["failures"]:
            raise measure.MeasureError(f"{result['case']}: the harness found {result['failures']} failures: "
                                       + "; ".join(result["notes"]))
        starts.append(cold_start_time(result, env["vdd"]))
        print(f"* {result['case']}: cold start {starts[-1] * 1e6:.2f} us", file=sys.stderr)

    print(f"* worst channels: lowest bandwidth {worst['bw_min'][1]:.3f}, highest {worst['bw_max'][1]:.3f}, "
          f"most peaking {worst['peaking'][1]:.3f}")
    print(f"bw_min_mhz = {worst['bw_min'][0] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst['bw_max'][0] / 1e6:.3f}")
    print(f"peaking_db = {worst['peaking'][0]:.3f}")
    print(f"pump_slope_error_pct = {worst_slope:.2f}")
    print(f"pump_offset_error_pct = {worst_offset:.2f}")
    print(f"table_error_pct = {100 * abs(table_error):.4f}")
    print(f"cold_start_us = {max(starts) * 1e6:.2f}")
    return dict(curves=curves, params=params, vmid=vmid, slopes=slopes)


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


def logic_case(folder, model_files, params, case, length_s, step=LONG_STEP_S):
    """One case of the logic's harness in the loop model, in its own folder."""
    from benches.logic import compile_sim, rtl_files

    sub = folder / f"logic_{case}"
    sub.mkdir(exist_ok=True)
    shutil.copy(folder / "oscillator.osdi", sub / "oscillator.osdi")
    compile_sim([HARNESS] + rtl_files(), "logic_harness", sub / "logic.vvp", defines=[f'CASE="{case}"'])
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
LOGIC_STEP_S = 20 * loop.STEP_S  # the UP and DN pulses of a fractional channel stay 100 ps inside the window
CASE_LENGTH_US = {"cold_29000": 30, "cold_29625": 30, "cold_30250": 30, "search_fails": 30, "channel_moves": 60,
                  "write_refused": 45, "after_f0": 45, "standby_wake": 30, "standby_search": 40,
                  "standby_write": 45, "frequency_step": 30, "reference_stop": 30, "reset_mid": 30,
                  "window_wrap": 70}
LOGIC_CHANNELS = (29.0, 29.125, 29.625, 29.875, 30.0, 30.125, 30.25)  # the channels that the cases visit


def run_logic_bench(env, folder):
    from benches.logic import reset

    unknown = reset.unknown_outputs(folder / "reset")
    model = fit_model(folder, [], LOGIC_CHANNELS)
    params = {**model["params"], "bias_delay": bias_delay(folder, model)}
    jobs = [(folder, model["model_files"], params, case, length * 1e-6, LOGIC_STEP_S)
            for case, length in CASE_LENGTH_US.items()]
    results = side_by_side(logic_case, jobs)
    for result in results:
        print(f"* {result['case']}: {result['checks']} checks, {result['failures']} failures", file=sys.stderr)
        for note in result["notes"]:
            print(f"*   {note}", file=sys.stderr)
    print(f"cases = {len(results)}")
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"unknown_outputs = {unknown}")


def bias_delay(folder, model):
    """The bias view's start-up time, from the bias block's own start-up on transistors."""
    from benches import wake

    start = wake.bias_ready(folder / "bias", model["common"])
    print(f"* bias ready {start['ready'] * 1e6:.3f} us after bias_en (vmid {start['vmid_ready'] * 1e6:.3f} us, "
          f"pump reference {start['icp_ready'] * 1e6:.3f} us)", file=sys.stderr)
    return start["ready"]


# COLD START
COLD_CHANNELS = {"cold_29000": 29.0, "cold_29625": 29.625, "cold_30250": 30.25}
LOCK_WINDOW_S = 50e-12


def closed_loop_errors(result, vdd):
    """Reference edges and detector phase errors from the moment the logic closes the loop."""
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


def run_relock_bench(env, folder):
    from benches import wake

    model = fit_model(folder, [], [SWEEP_CHANNEL])
    landed, common = model["landed"], model["common"]
    params = {**model["params"], "bias_delay": bias_delay(folder, model)}

    # TRANSISTOR STANDBY AND WAKE
    held = wake.droop(folder / "droop", common, landed["vctrl"], band=landed["band"])
    path = wake.wake_errors(folder / "wake", common, landed["band"], landed["vctrl"])
    error = path["worst"]
    print(f"* droop over 200 us: " + ", ".join(f"{node} {change * 1e3:+.2f} mV"
                                              for node, change in held["changes"].items())
          + f"; leakage {held['leakage'] * 1e9:.2f} nA", file=sys.stderr)
    print(f"* wake errors at four oscillator phases: "
          + ", ".join(f"{value * 1e12:.1f}" for value in path["errors"]) + " ps", file=sys.stderr)

    # MODEL
    params["release_delay"] = loop.model_release_delay(folder, model["model_files"],
                                                       {**params, "vctrl": landed["vctrl"]}, error)
    params["droop_v"] = held["changes"]["zero"]
    result = logic_case(folder, model["model_files"] + [DROOP_INCLUDE], params, "relock", RELOCK_LENGTH_S)
    if result["failures"]:
        raise measure.MeasureError("relock: the harness found failures: " + "; ".join(result["notes"]))
    woke = [float(value) * 1e-6 for value in WAKE_NOTE.findall(result["text"])]
    if len(woke) != 1:
        raise measure.MeasureError(f"relock: {len(woke)} wake notes")
    own = wake_error_after(result, env["vdd"], woke[0])
    if abs(own - error) > WAKE_AGREEMENT_S:
        raise measure.MeasureError(f"relock: the model woke with {own * 1e12:.1f} ps against the transistors' "
                                   f"{error * 1e12:.1f} ps")
    moved = standby_droop(result, env["vdd"], woke[0])
    if abs(moved - held["changes"]["zero"]) > DROOP_AGREEMENT * abs(held["changes"]["zero"]) + 0.2e-3:
        raise measure.MeasureError(f"relock: the held filter moved {moved * 1e3:.2f} mV in the model against "
                                   f"{held['changes']['zero'] * 1e3:.2f} mV on transistors")
    ref_edges, errors = closed_loop_errors(result, env["vdd"])
    after = ref_edges > woke[0]
    settled = measure.settling_time(ref_edges[after], errors[after], LOCK_WINDOW_S)
    print(f"droop_mv = {held['changes']['vctrl'] * 1e3:.3f}")
    print(f"wake_error_ps = {error * 1e12:.1f}")
    print(f"model_wake_error_ps = {own * 1e12:.1f}")
    print(f"model_droop_mv = {moved * 1e3:.3f}")
    print(f"relock_us = {(settled - woke[0]) * 1e6:.3f}")


# FITTED VIEWS ON FILE
# A fit at tt is kept in model/fitted_tt.spice for the quick cold start of the README; every bench fits its own.
FITTED = spice.ROOT / "model" / "fitted_tt.spice"


def write_fit(path, params):
    lines = [f"* Loop model views fitted at {spice.corner()['name']}, written by `python3 -m benches.loop fit`"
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
    if "osc_f0_4" not in params or "i_up" not in params:
        raise measure.MeasureError(f"{path} holds no fitted views")
    return params


def run_fit(env, folder):
    model = fit_model(folder, [])
    params = {**model["params"], "bias_delay": bias_delay(folder, model)}
    write_fit(FITTED, params)
    print(f"* fitted views written to {FITTED}", file=sys.stderr)


def run_quick_cold_start(env, folder):
    """The model's cold start on 29.625 from the fitted views on file, with the logic."""
    params = read_fit()
    files = spice.write_includes(folder)[:2]
    loop.compile_views(folder)
    model_files = files + [loop.MODEL / "views.spice", loop.MODEL / "synth_model.spice"]
    result = logic_case(folder, model_files, params, "cold_29625", CASE_LENGTH_US["cold_29625"] * 1e-6,
                        LOGIC_STEP_S)
    for note in result["notes"]:
        print(f"* {note}", file=sys.stderr)
    ref_edges, errors = closed_loop_errors(result, env["vdd"])
    print(f"checks = {result['checks']}")
    print(f"failures = {result['failures']}")
    print(f"cold_start_us = {cold_start_time(result, env['vdd']) * 1e6:.2f}")
    print(f"lock_error_ps = {1e12 * measure.lock_error(errors):.2f}")
