"""Closed-loop bench of the synthesizer at one sign-off corner: the loop model's settling run and a short run of
the transistor top from lock, or the whole transistor loop.

Run from the project root as `python3 -m benches.loop loop` or `python3 -m benches.loop transistor`.
"""

import argparse
import re
import resource
import subprocess
import sys
import time

import numpy as np

from snipe import measure, spice
from snipe.channel import REF_HZ, codes

N_FRAC = 29.625
PHASE_STEP_S = 200e-12
RELEASE_S = 3e-9
RUN_S = 0.6e-6  # the whole transistor loop, a make target
SHORT_RUN_S = 0.1e-6  # twenty reference cycles of the transistor top from lock
MODEL_RUN_S = 0.6e-6  # the model has settled by 0.3 us, and 64 reference cycles follow
STEP_S = 1 / (6.05e9 * 50)  # 50 time steps a cycle at the top of the range
TUNING_POINTS_V = (0.45, 0.6, 0.75)
BAND_PROBE_V = 0.6
TUNING_FROM_S = 3e-9   # at tt the frequency from 2 ns on is within 20 kHz of that from 8 ns on
TUNING_STOP_S = 8e-9
PRESET_TOLERANCE_HZ = 0.3e6  # 5.5 ps of held phase error
PRESET_TRIES = 3
RIPPLE_WINDOW_S = 20e-9

DECK = spice.ROOT / "benches" / "loop.sp"
MODEL_DECK = spice.ROOT / "benches" / "model.sp"
DETECTOR_DECK = spice.ROOT / "benches" / "detector.sp"
LOAD_DECK = spice.ROOT / "benches" / "vctrl_load.sp"
MODEL = spice.ROOT / "model"
BIAS_DECK = spice.ROOT / "benches" / "bias_alone.sp"
TOP = spice.ROOT / "circuits" / "synth.spice"
STANDINS = (spice.ROOT / "benches" / "standins.spice").read_text()


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def deck_params(entry, band, vctrl, pump_en=1, ref_delay=None, step=STEP_S, stop=None):
    """Parameters of benches/loop.sp for one channel, band and vctrl preset."""
    period = 1 / REF_HZ
    if ref_delay is None:
        # reference leads the first feedback edge, taken one reference period after release
        ref_delay = (RELEASE_S + period - PHASE_STEP_S) % period
    params = dict(pump_en=pump_en, hold=0, vctrl=vctrl, release=RELEASE_S, ref_delay=ref_delay, period=period,
                  tstep=step, tstop=stop or RELEASE_S + RUN_S)
    params.update(zip(["t0", "t1"], bits(entry["trim"], 2)))
    params.update(zip(["b0", "b1", "b2"], bits(band, 3)))
    params.update(zip(["s0", "s1"], bits(entry["s"], 2)))
    params.update(zip(["f0", "f1", "f2"], bits(entry["f"], 3)))
    return params


def bench_files(folder, top_text=None):
    """Corner header, block netlist and top netlist as include files of the bench's folder."""
    top = folder / "top.spice"
    files = spice.write_includes(folder)
    top.write_text(top_text if top_text is not None else TOP.read_text())
    return files + [top]


def run_top(folder, name, files, params, solved, timeout_s=3600, deck_path=DECK):
    """One run of benches/loop.sp in its own folder, and its table.

    The run starts from the bench's last initial solution where it has one, then from the two partial operating
    points, and last from the top's own operating point found at a start temperature and carried to the corner's
    (see guess_for). solved then takes the run's own initial solution.
    """
    starts = ["solved", "partial", "stepped"] if solved else ["partial", "stepped"]
    for start in starts:
        if start == "solved":
            guess = folder / f"{name}_nodeset.spice"
            guess.write_text(spice.nodeset(solved))
        else:
            guess = guess_for(folder, name, files, params, stepped=start == "stepped")
            if guess is None and start == "stepped":
                raise failure
        deck = spice.fill(deck_path, files + ([guess] if guess else []), params)
        try:
            log = spice.run(deck, folder / name, name, timeout_s=timeout_s)
        except spice.OperatingPointError as error:
            if start == starts[-1]:
                raise
            failure = error
            continue
        solved.clear()
        solved.update(spice.initial_solution(log))
        return spice.read_table(folder / name / "loop.txt")


# OPERATING POINT
# The bandgap and the CML latches together defeat the operating-point search at some corners and bands, so a
# run starts from a guess: the deck's own operating point with a stand-in bias, and the bias block's own
# operating point with diode loads on its outputs. A top with the stand-in bias needs no guess.
#
# An npn13G2 that is off or barely on (Vbe below about 0.4 V) can stall ngspice's Newton search from its junction
# start, even from a .nodeset at the exact solution, and which devices stall changes from one degree to the next:
# at tt the top converges at 25 C and stalls at 26 C. The stepped start therefore finds the top's operating point
# at a start temperature, follows it with a DC temperature sweep, whose points start from the previous one, and
# holds every node at the result with .ic, under which gmin stepping settles each device alone.
def guess_for(folder, name, files, params, stepped=False, step_c=5.0):
    """A start file for one run of the top: a .nodeset from the two partial operating points, or with stepped an .ic
    on every node from the top's own operating point carried to the corner's temperature in steps of step_c."""
    *common, top = files
    text = top.read_text()
    standin = with_standin_bias(text)
    if standin == text:
        return None
    standin_top = folder / f"{name}_standin.spice"
    standin_top.write_text(STANDINS + "\n" + standin)
    if not stepped:
        return partial_guess(folder, name, spice.fill(DECK, common + [standin_top], params), common, "xs.")

    # HELD NODES
    # The sweep holds the deck's .ic nodes with sources. They and every node that a source drives keep their own
    # values in the run. The nodes of a block with an inductor stay free too: an .ic on a node with a branch current
    # replaces its current balance, and the inductors would start without the current of the tank kick.
    deck = spice.fill(DECK, files, params)
    held = re.search(r"^\.ic [^\n]*\n(?:\+[^\n]*\n)*", deck, flags=re.MULTILINE)
    if held is None:
        raise spice.SimulationError(f"{DECK} has no .ic line for the stepped start to hold")
    held = held.group(0)
    pinned = re.findall(r"v\(([^)]+)\)=(\{[^}]*\}|\S+)", held)
    sources = "".join(f"v_held{index} {node} 0 {value}\n" for index, (node, value) in enumerate(pinned))
    driven = {node.lower() for node, _ in pinned}
    driven |= {node.lower() for line in deck.splitlines() if line.startswith(("v", "V")) for node in line.split()[1:3]}
    coils = {block.group(1).lower()
             for block in re.finditer(r"^\.subckt (\S+).*?^\.ends", common[1].read_text(),
                                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
             if re.search(r"^l", block.group(0), flags=re.MULTILINE | re.IGNORECASE)}
    free = tuple(f"xs.{line.split()[0].lower()}." for line in text.splitlines()
                 if line.startswith(("x", "X")) and line.split()[-1].lower() in coils)

    # TEMPERATURE STEPS
    env = spice.corner()
    target = env["temp"]
    nominal = spice.CORNERS.get(env["name"], {}).get("temp", 25.0)
    tried = []
    for start in dict.fromkeys(t for t in (nominal, 25.0, -20.0) if t != target):
        tried.append(start)
        header = folder / f"{name}_start_header.spice"
        header.write_text(re.sub(r"^\.temp .*$", f".temp {start:g}", common[0].read_text(), flags=re.MULTILINE))
        start_common = [header, *common[1:]]
        steps = max(1, int(np.ceil(abs(target - start) / step_c)))
        control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption rshunt=1e12\n"
                   f"option klu\ndc temp {start:g} {target:g} {(target - start) / steps:.10g}\n"
                   "wrdata steps.txt all\n.endc\n.end\n")
        try:
            nodeset = partial_guess(folder, f"{name}_start", spice.fill(DECK, start_common + [standin_top], params),
                                    start_common, "xs.")
            sweep = spice.fill(DECK, files + [nodeset], params).replace(held, sources)
            spice.run(re.sub(r"^\.control.*", control, sweep, flags=re.MULTILINE | re.DOTALL),
                      folder / f"{name}_steps", f"{name}_steps")
        except spice.SimulationError:
            continue
        lines = (folder / f"{name}_steps" / "steps.txt").read_text().splitlines()
        if len(lines) < 2 or len(lines[0].split()) != len(lines[-1].split()) or lines[0].split()[0] != "temp-sweep":
            raise spice.SimulationError(f"{name}: unreadable temperature sweep in {folder / f'{name}_steps'}")
        values = dict(zip(lines[0].lower().split(), map(float, lines[-1].split())))
        if abs(values["temp-sweep"] - target) > 1e-6 or not np.all(np.isfinite(list(values.values()))):
            continue

        # EVERY NODE HELD
        pairs = [f"v({key})={value:.10g}" for key, value in values.items()
                 if key != "temp-sweep" and "#" not in key and key not in driven and not key.startswith(free)]
        path = folder / f"{name}_start.spice"
        path.write_text("".join(("+ " if index else ".ic ") + " ".join(pairs[index:index + 8]) + "\n"
                                for index in range(0, len(pairs), 8)))
        return path
    raise spice.OperatingPointError(f"{name}: no operating point from the start temperatures "
                                    + ", ".join(f"{t:g}" for t in tried) + f" C carried to {target:g} C")


def with_standin_bias(text):
    return re.sub(r"^(xbias .*) bias\s*$", r"\1 bias_standin", text, count=1, flags=re.MULTILINE)


def partial_guess(folder, name, standin_deck, common, prefix=""):
    """.nodeset file from a deck's operating point with the stand-in bias and the bias block's own.

    prefix is the path of the bias instance's parent in the deck. common starts with the corner header and the block
    netlist.
    """
    guess = {key: value for key, value in spice.operating_point(standin_deck, folder, f"{name}_guess").items()
             if not key.startswith(prefix + "xbias.")}
    for key, value in spice.operating_point(spice.fill(BIAS_DECK, common[:2]), folder, f"{name}_bias").items():
        if key.startswith("xbias."):
            guess[prefix + key] = value
    path = folder / f"{name}_nodeset.spice"
    path.write_text(spice.nodeset(guess))
    return path


# OPEN-LOOP TUNING
# The preset comes from the top itself, with its wire loads and at the loop's own step: the pump is off, the
# filter holds vctrl from its initial condition, and the dividers run as in the loop.
def oscillator_frequency(folder, files, solved, entry, band, vctrl):
    name = f"tune_b{band}_{vctrl:.4f}"
    params = deck_params(entry, band, vctrl, pump_en=0, stop=TUNING_STOP_S)
    table = run_top(folder, name, files, params, solved)
    return measure.frequency(table["time"], table["v(xs.tp)"] - table["v(xs.tn)"], 0.0, t_from=TUNING_FROM_S)


def preset_from_tuning(folder, files, solved, entry):
    """Band whose mid-range frequency lies nearest the channel, and vctrl on its curve."""
    target = entry["f_out_hz"]
    band, at_mid = measure.nearest_band(
        lambda code: oscillator_frequency(folder, files, solved, entry, code, BAND_PROBE_V), target)
    curve = [at_mid[band] if v == BAND_PROBE_V else oscillator_frequency(folder, files, solved, entry, band, v)
             for v in TUNING_POINTS_V]
    points = np.array(TUNING_POINTS_V)
    if np.any(np.diff(curve) <= 0):
        raise measure.MeasureError(f"band {band} does not tune upward: {curve}")
    fit = np.polyfit(points, curve, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and 0.3 <= r.real <= 0.9]
    if not roots:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz in 0.3 to 0.9 V")

    # the fit's residual is taken out by Newton steps on the fitted slope
    vctrl = min(roots, key=lambda r: abs(r - BAND_PROBE_V))
    error = oscillator_frequency(folder, files, solved, entry, band, vctrl) - target
    tuned = list(zip(TUNING_POINTS_V, curve)) + [(vctrl, target + error)]
    for _ in range(PRESET_TRIES - 1):
        if abs(error) <= PRESET_TOLERANCE_HZ:
            break
        vctrl -= error / np.polyval(np.polyder(fit), vctrl)
        error = oscillator_frequency(folder, files, solved, entry, band, vctrl) - target
        tuned.append((vctrl, target + error))
    return dict(band=band, vctrl=vctrl, error_hz=error, at_mid=at_mid, curve=curve, points=sorted(tuned))


def phase_errors(env, table, release=RELEASE_S):
    """Detector phase error of every reference cycle after release, fb edge minus reference edge."""
    t = table["time"]
    half = env["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(xs.fb)"], half)
    ref_edges = ref_edges[ref_edges > release]
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size == 0:
        raise measure.MeasureError("no feedback edge after release")
    # the model's oscillator view starts on a reference edge, which no feedback edge meets
    ref_edges = ref_edges[(ref_edges > fb_edges[0] - 0.5 / REF_HZ) & (ref_edges < fb_edges[-1] + 0.5 / REF_HZ)]
    return measure.phase_errors(ref_edges, fb_edges), fb_edges


def supply_power(env, table, window_s):
    t = table["time"]
    window = t >= t[-1] - window_s
    return measure.average_power(t[window], [
        (env["vdd_osc"], -table["i(vddo)"][window]),
        (env["vdd_cml"], -table["i(vddc)"][window]),
        (env["vdd"], -table["i(vdd)"][window])])


def lock_figures(env, table):
    errors, _ = phase_errors(env, table)
    return dict(lock_error_ps=1e12 * measure.lock_error(errors), start_error_ps=1e12 * errors[0],
                power_mw=1e3 * supply_power(env, table, 100e-9), cycles=errors.size)


def reference_delay(folder, files, params, solved):
    """Reference phase that puts the first reference edge PHASE_STEP_S ahead of the first feedback edge.

    The divider's release latency depends on the corner, so a short run up to the first feedback edge finds it.
    """
    period = 1 / REF_HZ
    table = run_top(folder, "release", files, {**params, "tstop": RELEASE_S + 1.5 * period}, solved)
    edges = measure.crossings(table["time"], table["v(xs.fb)"], spice.corner()["vdd"] / 2)
    edges = edges[edges > RELEASE_S]
    if edges.size == 0:
        raise measure.MeasureError("no feedback edge within 1.5 reference periods of release")
    first = edges[0]
    if not RELEASE_S + 100e-12 < first - PHASE_STEP_S < RELEASE_S + period:
        raise measure.MeasureError(f"first feedback edge at {first * 1e9:.3f} ns leaves no single reference edge "
                                   f"{PHASE_STEP_S * 1e12:.0f} ps ahead of it after release")
    return (first - PHASE_STEP_S) % period


def model_release_delay(folder, files, params, error, name="model_release"):
    """Release delay of the model's oscillator view that gives its first feedback edge this detector error.

    The view starts on the first reference edge after run, so the error does not depend on the reference phase.
    """
    period = 1 / REF_HZ
    table = run_top(folder, name, files, {**params, "pump_en": 0, "release_delay": MODEL_RELEASE_BASE_S,
                                          "tstop": RELEASE_S + 3 * period}, {}, deck_path=MODEL_DECK)
    half = spice.corner()["vdd"] / 2
    ref_edges = measure.crossings(table["time"], table["v(ref)"], half)
    fb_edges = measure.crossings(table["time"], table["v(xs.fb)"], half)
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise measure.MeasureError(f"{name}: no feedback edge after release")
    own = float(fb_edges[0] - ref_edges[np.argmin(np.abs(ref_edges - fb_edges[0]))])
    delay = MODEL_RELEASE_BASE_S + error - own
    if delay < MODEL_RELEASE_BASE_S:
        raise measure.MeasureError(f"{name}: the view's own first error {own * 1e12:.1f} ps is later than the "
                                   f"{error * 1e12:.1f} ps wanted")
    return delay


# SHORT RUN FROM LOCK
# Every fb period must hold the accumulator's ratio in oscillator cycles, and the loop must take the step back
# towards zero.
def count_errors(table, fb_edges, entry):
    oscillator = measure.crossings(table["time"], table["v(xs.tp)"] - table["v(xs.tn)"], 0.0)
    counts = measure.counts_between(oscillator, fb_edges)
    expected = measure.accumulator_ratios(entry["s"], entry["f"], counts.size)
    return int(np.count_nonzero(counts != expected)), counts.size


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


def varactor_load(folder, files, band, vctrl):
    """Small-signal capacitance of the oscillator on vctrl, with the tank at rest."""
    common = files[:2]
    params = dict(vctrl=vctrl, **dict(zip(["b0", "b1", "b2"], bits(band, 3))))
    log = spice.run(spice.fill(LOAD_DECK, common, params), folder / "varactors", "varactors")
    values = spice.measures(log)
    if "c_vctrl" not in values or not 0.1e-12 < values["c_vctrl"] < 5e-12:
        raise measure.MeasureError(f"no sensible vctrl load in {log}")
    return values["c_vctrl"]


SWEEP_CYCLES = 13
SWEEP_FIRST_S = -180e-12  # applied fb offset in the first cycle; the output stage adds about 30 ps
SWEEP_STEP_S = 25e-12
X3_EDGE_S = 30e-12  # estimate, the TSPC output edge into the counters' output stage
PUMP_UNITS = 32  # trim code 0; each code takes one unit of the pump mirror away
LOCK_WINDOW_S = 400e-12
MODEL_TUNING_PERIODS = 8  # one accumulator cycle, so the mean ratio is N_frac
MODEL_RELEASE_BASE_S = 1e-12
SWEEP_START_S = 1e-9


def detector_curve(folder, files, entry, vctrl, c_vctrl):
    """Net charge per reference cycle against the phase of fb, on transistors with the loop's own edges."""
    period = 1 / REF_HZ
    common = files[:2]
    params = dict(vctrl=vctrl, c_vctrl=c_vctrl, start=SWEEP_START_S, phase=SWEEP_FIRST_S, period=period,
                  sweep_step=SWEEP_STEP_S, x3_edge=X3_EDGE_S, tstep=STEP_S,
                  tstop=SWEEP_START_S + (SWEEP_CYCLES + 0.5) * period)
    params.update(zip(["t0", "t1"], bits(entry["trim"], 2)))
    params.update(zip(["s0", "s1"], bits(entry["s"], 2)))
    params.update(zip(["f0", "f1", "f2"], bits(entry["f"], 3)))
    # the operating point starts from the same two partial operating points as the top's
    standins = folder / "standins.spice"
    standins.write_text(STANDINS)
    standin = with_standin_bias(spice.fill(DETECTOR_DECK, common + [standins], params))
    nodeset = partial_guess(folder, "detector", standin, common)
    log = spice.run(spice.fill(DETECTOR_DECK, common + [nodeset], params), folder / "detector", "detector")
    table = spice.read_table(folder / "detector" / "detector.txt")
    start = spice.initial_solution(log)
    if "vmid" not in start or abs(start.get("vctrl", 0.0) - vctrl) > 5e-3:
        raise measure.MeasureError(f"the detector run did not start at vctrl {vctrl:.4f} V with a vmid")
    vmid = start["vmid"]
    t = table["time"]
    half = spice.corner()["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)

    phase, charge = cycle_charges(t, ref_edges, fb_edges, table["i(vsense)"])
    reset = []
    for edge in ref_edges[1:]:
        if edge + period / 2 > t[-1]:
            break
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if nearest - edge > 50e-12:
            # fb late: the dn pulse is the reset pulse alone
            rises = measure.crossings(t[inside], table["v(dn)"][inside], half, "rise")
            falls = measure.crossings(t[inside], table["v(dn)"][inside], half, "fall")
            if rises.size and falls.size and falls[-1] > rises[0]:
                reset.append(falls[-1] - rises[0])
    if len(phase) < 8 or not reset:
        raise measure.MeasureError(f"the detector sweep gave {len(phase)} cycles and {len(reset)} reset pulses")
    rises = measure.crossings(t, table["v(fb)"], 0.2 * 2 * half)
    tops = measure.crossings(t, table["v(fb)"], 0.8 * 2 * half)
    count = min(rises.size, tops.size)
    fb_rise = float(np.median(tops[-count:] - rises[-count:])) / 0.6
    return dict(phase=phase, charge=charge, reset=float(np.median(reset)), vmid=vmid, fb_rise=fb_rise)


def cycle_charges(t, ref_edges, fb_edges, current):
    """Phase of fb against each reference edge from the second on, and the charge over that cycle.

    A cycle runs from half a period before its reference edge to half a period after.
    """
    period = 1 / REF_HZ
    phase, charge = [], []
    for edge in ref_edges[1:]:
        if edge + period / 2 > t[-1]:
            break
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        phase.append(nearest - edge)
        charge.append(np.trapezoid(current[inside], t[inside]))
    return np.array(phase), np.array(charge)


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


def model_params(entry, tuning, curve, c_vctrl):
    """Parameters of benches/model.sp: the views fitted to the transistor runs of this corner."""
    v0 = tuning["vctrl"]
    fit = measure.kinked_line(curve["phase"], curve["charge"])
    period = 1 / REF_HZ
    base = 1e-12
    params = deck_params(entry, tuning["band"], v0)
    params.update(oscillator_params({tuning["band"]: tuning["points"]}, v0, tuning["band"]))
    params.update(c_vctrl=c_vctrl, vmid=curve["vmid"], fb_rise=curve["fb_rise"], reset_pulse=curve["reset"],
                  pump_edge=X3_EDGE_S, ref_in_delay=base + max(fit["kink"], 0.0),
                  fb_in_delay=base + max(-fit["kink"], 0.0), i_up=fit["up"], i_dn=fit["dn"],
                  i_off=(fit["offset"] - (fit["up"] - fit["dn"]) * curve["reset"]) / period,
                  pump_units=PUMP_UNITS - entry["trim"], bias_delay=base, window=LOCK_WINDOW_S,
                  release_delay=base)
    return params, fit


def table_frequency(params, vctrl):
    band = int(params["b0"] + 2 * params["b1"] + 4 * params["b2"])
    dv = vctrl - params["osc_v0"]
    f0, k1, k2, k3 = (params[f"osc_{name}_{band}"] for name in ("f0", "k1", "k2", "k3"))
    return f0 + dv * (k1 + dv * (k2 + dv * k3))


def model_frequency(folder, files, params, vctrl, name, entry):
    """Open-loop oscillator frequency of the model: the cycles of whole feedback periods over their time."""
    stop = RELEASE_S + (MODEL_TUNING_PERIODS + 2.5) / REF_HZ  # the view starts on the reference edge after run
    table = run_top(folder, name, files, {**params, "vctrl": vctrl, "pump_en": 0, "tstop": stop}, {},
                    deck_path=MODEL_DECK)
    # the pair's own crossings, because the fb edge is only placed to within a time step
    edges = measure.crossings(table["time"], table["v(xs.y)"], 0.0, "rise")
    edges = edges[edges > RELEASE_S][:MODEL_TUNING_PERIODS + 1]
    if edges.size < MODEL_TUNING_PERIODS + 1:
        raise measure.MeasureError(f"the model's tuning run gave {edges.size} feedback edges")
    ratios = measure.accumulator_ratios(entry["s"], entry["f"], edges.size)
    return ratios[1:].sum() / (edges[-1] - edges[0])


def model_preset(folder, files, params, entry):
    """vctrl at which the model runs at the channel's frequency, at its own step, and its table error."""
    vctrl = params["osc_v0"]
    for tries in range(PRESET_TRIES):
        f = model_frequency(folder, files, params, vctrl, f"model_tune{tries}", entry)
        expected = table_frequency(params, vctrl)
        table_error = (f - expected) / expected
        error = f - entry["f_out_hz"]
        if abs(error) <= PRESET_TOLERANCE_HZ:
            break
        band = int(params["b0"] + 2 * params["b1"] + 4 * params["b2"])
        vctrl -= error / params[f"osc_k1_{band}"]
    return vctrl, error, table_error


# LOOP BENCH
def cpu_minutes():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (cpu.ru_utime + cpu.ru_stime) / 60


def transistor_setup(env, folder, entry):
    files = bench_files(folder)
    solved = {}
    preset = preset_from_tuning(folder, files, solved, entry)
    print(f"* band frequencies at {BAND_PROBE_V} V: "
          + " ".join(f"{band}:{f / 1e9:.4f}" for band, f in sorted(preset["at_mid"].items())), file=sys.stderr)
    params = deck_params(entry, preset["band"], preset["vctrl"])
    params["ref_delay"] = reference_delay(folder, files, params, solved)
    return files, solved, preset, params


def run_two(env, folder, entry, started):
    """The model's settling run, and the transistor top's short run from lock."""
    files, solved, preset, params = transistor_setup(env, folder, entry)

    # TRANSISTORS FROM LOCK
    table = run_top(folder, "loop", files, {**params, "tstop": RELEASE_S + SHORT_RUN_S}, solved,
                    timeout_s=3 * 3600)
    errors, fb_edges = phase_errors(env, table)
    wrong, counted = count_errors(table, fb_edges, entry)
    ripple = vctrl_ripple(table)

    # MODEL
    # The model's release delay gives it the transistor top's own first error, so that both step responses start
    # from the same phase.
    compile_views(folder)
    c_vctrl = varactor_load(folder, files, preset["band"], preset["vctrl"])
    curve = detector_curve(folder, files, entry, preset["vctrl"], c_vctrl)
    model_files = files + [MODEL / "views.spice", MODEL / "synth_model.spice"]
    mparams, fit = model_params(entry, preset, curve, c_vctrl)
    mvctrl, merror, table_error = model_preset(folder, model_files, mparams, entry)
    mparams["vctrl"] = mvctrl
    mparams["release_delay"] = model_release_delay(folder, model_files, mparams, float(errors[0]))
    mtable = run_top(folder, "model", model_files, {**mparams, "tstop": RELEASE_S + MODEL_RUN_S}, {},
                     deck_path=MODEL_DECK)
    merrors, _ = phase_errors(env, mtable)

    print(f"* lock_error_ps comes from the model's settling run; count, correction, agreement and power from the "
          f"transistor top's run of {SHORT_RUN_S * 1e6:g} us", file=sys.stderr)
    print(f"* detector fit: up {fit['up'] * 1e6:.1f} uA, dn {fit['dn'] * 1e6:.1f} uA, kink {fit['kink'] * 1e12:.1f} ps,"
          f" {fit['offset'] * 1e15:.3f} fC there, reset pulse {curve['reset'] * 1e12:.0f} ps", file=sys.stderr)
    print(f"band = {preset['band']}")
    print(f"vctrl_preset_v = {preset['vctrl']:.4f}")
    print(f"preset_error_mhz = {preset['error_hz'] / 1e6:.3f}")
    print(f"model_preset_v = {mvctrl:.4f}")
    print(f"model_preset_error_mhz = {merror / 1e6:.3f}")
    print(f"model_table_error_pct = {100 * abs(table_error):.4f}")
    print(f"varactor_load_pf = {c_vctrl * 1e12:.3f}")
    print(f"detector_up_ua = {fit['up'] * 1e6:.2f}")
    print(f"detector_dn_ua = {fit['dn'] * 1e6:.2f}")
    print(f"model_start_error_ps = {1e12 * merrors[0]:.1f}")
    print(f"lock_error_ps = {1e12 * measure.lock_error(merrors):.2f}")
    print(f"start_error_ps = {1e12 * errors[0]:.1f}")
    print(f"reference_cycles = {errors.size}")
    print(f"count_errors = {wrong}")
    print(f"counted_cycles = {counted}")
    print(f"correction_ps = {1e12 * measure.correction(errors):.1f}")
    print(f"agreement_pct = {measure.agreement_pct(merrors, errors, PHASE_STEP_S):.2f}")
    print(f"power_mw = {1e3 * supply_power(env, table, 50e-9):.2f}")
    print(f"vctrl_ripple_mv = {1e3 * ripple:.3f}")
    print(f"cpu_min = {cpu_minutes():.1f}")
    print(f"wall_min = {(time.time() - started) / 60:.1f}")


def vctrl_ripple(table, window_s=RIPPLE_WINDOW_S):
    """Peak ripple of vctrl at twice the oscillator frequency, over the end of the run."""
    t = table["time"]
    inside = t >= t[-1] - window_s
    f = measure.frequency(t[inside], (table["v(xs.tp)"] - table["v(xs.tn)"])[inside], 0.0)
    return measure.tone_peak(t, table["v(xs.vctrl)"], 2 * f, t[-1] - window_s, t[-1])


def run_transistor(env, folder, entry, started):
    """The whole transistor loop from its tuned preset."""
    files, solved, preset, params = transistor_setup(env, folder, entry)
    figures = lock_figures(env, run_top(folder, "loop", files, params, solved, timeout_s=3 * 3600))
    print(f"band = {preset['band']}")
    print(f"vctrl_preset_v = {preset['vctrl']:.4f}")
    print(f"preset_error_mhz = {preset['error_hz'] / 1e6:.3f}")
    print(f"start_error_ps = {figures['start_error_ps']:.1f}")
    print(f"reference_cycles = {figures['cycles']}")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.2f}")
    print(f"cpu_min = {cpu_minutes():.1f}")
    print(f"wall_min = {(time.time() - started) / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["model", "logic", "relock", "loop", "transistor", "fit", "cold-start"],
                        help="model: the loop model fitted at the corner and its rows; logic: the logic's cases in "
                             "the model; relock: standby and wake in the model; loop: the model's settling run and "
                             "the transistor top from lock; transistor: the whole transistor loop; fit: the views at "
                             "the corner into model/fitted_tt.spice; cold-start: the model's cold start from that file")
    args = parser.parse_args()
    env = spice.corner()
    entry = codes(N_FRAC)
    started = time.time()
    try:
        if args.mode in ("model", "logic", "relock", "fit", "cold-start"):
            from benches import model
            bench = {"model": model.run_model_bench, "logic": model.run_logic_bench, "relock": model.run_relock_bench,
                     "fit": model.run_fit, "cold-start": model.run_quick_cold_start}
            bench[args.mode](env, spice.workdir(args.mode))
        elif args.mode == "loop":
            run_two(env, spice.workdir("loop"), entry, started)
        else:
            run_transistor(env, spice.workdir("transistor"), entry, started)
    except (spice.SimulationError, measure.MeasureError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
