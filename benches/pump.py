import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from snipe import detector, loopmodel, measure, spice

REF_HZ = 200e6
PERIOD_S = 1 / REF_HZ
START_S = 1e-9  # first reference edge
X3_EDGE_S = 30e-12  # estimate, the TSPC output edge into the counters' output stage
STEP_S = 10e-12
TRIM_CODE = 1
CENTRE_V = 0.60
LEVELS_V = (0.40, 0.60, 0.80)
HOLD_CYCLES = 2
# applied phases at the centre, where the counters' output stage adds 30 to 50 ps over the corners, and then about
# the centre's zero at the ends of the landing range
CENTRE_LEVELS_S = (-66e-12, -50e-12, -34e-12, -18e-12, -2e-12)
END_BRACKET_S = (-10e-12, 10e-12)
SEARCH_RUNS = 4
# outwards and back on the up side first, then on the dn side, after the locked cycles at the zero
STAIRCASE_PS = (0, 5, 10, 5, 0, -5, -10, -5, 0)
LOCK_HOLDS = 4  # eight cycles at the zero, the window of the locked row
FOURIER_CYCLES = 8
TANK_LEVELS_V = (0.40, 0.50, 0.60, 0.70, 0.80)  # as in the tank deck
TANK_POINTS = 121
TANK_RANGE_HZ = (4.6e9, 7.0e9)
# start at wake: the logic clock edge that wakes the pump follows this reference edge by the logic's own delay, and
# the release follows one period later
WAKE_EDGE = 2
LOGIC_DELAY_S = 300e-12
START_OFFSET_S = 100e-12  # fb's phase from the centre's zero, late and then early
START_CYCLES = 20
START_FIRST = 10
START_SETTLED = (15, 20)
PRESET_FROM_S = 10e-9
PRESET_STOP_S = 6e-6
PRESET_STEP_S = 1e-9
PRESET_BAND_V = 1e-3
WORKERS = 3

DECK = spice.ROOT / "benches" / "pump.sp"
TANK_DECK = spice.ROOT / "benches" / "pump_tank.sp"
LOAD_DECK = spice.ROOT / "benches" / "pump_load.sp"
BIAS_DECK = spice.ROOT / "benches" / "pump_bias.sp"
TRIM_DECK = spice.ROOT / "benches" / "pump_trim.sp"
START_DECK = spice.ROOT / "benches" / "pump_start.sp"
PRESET_DECK = spice.ROOT / "benches" / "pump_preset.sp"


def edges_file(path, phases, vdd):
    """The source of the counters' last TSPC stage, falling phases[k] after the k-th reference edge."""
    points = [(0.0, vdd)]
    for k, phase in enumerate(phases):
        fall = START_S + k * PERIOD_S + phase
        points += [(fall, vdd), (fall + X3_EDGE_S, 0.0), (fall + PERIOD_S / 2, 0.0),
                   (fall + PERIOD_S / 2 + X3_EDGE_S, vdd)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise measure.MeasureError("the fb phases move an edge past the one before it")
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    path.write_text(f"vx3 x3 0 pwl({text})\n")
    return path


def bias_levels(folder, files):
    """The bias block's pump reference current and vmid at the corner."""
    log = spice.run(spice.fill(BIAS_DECK, files), folder / "bias", "bias", timeout_s=600)
    values = spice.measures(log)
    icp, vmid = values.get("icp_a"), values.get("vmid_v")
    if icp is None or vmid is None or not (5e-6 < icp < 15e-6 and 0.5 < vmid < 0.7):
        raise measure.MeasureError(f"no sensible pump reference or vmid in {log}")
    return dict(icp=icp, vmid=vmid)


# units of the pump's mirror at each trim code, as the pump view takes them: each code takes one unit away
TRIM_UNITS = tuple(loopmodel.PUMP_UNITS - code for code in range(loopmodel.PUMP_TRIM_CODES))
TRIM_LINE = re.compile(r"^trim_(up|dn) (\d) (\S+)$", re.M)


def trim_currents(folder, files, bias):
    """The pump's output current at every trim code with UP on and with DN on, at DC and vctrl 0.60 V."""
    log = spice.run(spice.fill(TRIM_DECK, files, dict(icp=bias["icp"], vmid=bias["vmid"], vctrl=CENTRE_V)),
                    folder / "trim", "trim", timeout_s=600)
    found = TRIM_LINE.findall(Path(log).read_text())
    currents = {side: {} for side in ("up", "dn")}
    for side, code, value in found:
        currents[side][int(code)] = float(value)
    if len(found) != 2 * len(TRIM_UNITS) or any(sorted(codes) != list(range(len(TRIM_UNITS)))
                                                 for codes in currents.values()):
        raise measure.MeasureError(f"the trim deck printed {len(found)} currents, expected {2 * len(TRIM_UNITS)}")
    return {side: [codes[code] for code in range(len(TRIM_UNITS))] for side, codes in currents.items()}


def gate_loads(env, folder, files):
    """Switching capacitance on fb, REF, up and dn of the blocks that hang there, from the charge of one rising and
    one falling edge."""
    log = spice.run(spice.fill(LOAD_DECK, files), folder / "loads", "loads", timeout_s=600)
    values = spice.measures(log)
    loads = {}
    for node in ("fb", "ref", "up", "dn"):
        rise, fall = values.get(f"q_{node}_rise"), values.get(f"q_{node}_fall")
        if rise is None or fall is None:
            raise measure.MeasureError(f"no edge charge on {node} in {log}")
        # the source's current flows into it, so a rising edge gives negative charge
        load = (fall - rise) / (2 * env["vdd"])
        if not 0.5e-15 < load < 500e-15:
            raise measure.MeasureError(f"{node} load {load * 1e15:.2f} fF is not sensible")
        loads[f"c_{node}"] = load
    return loads


def detector_run(env, folder, files, name, vctrl, c_vctrl, phases, loads):
    """Phase of fb and net charge of every whole reference cycle of one run, and the run's table."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    edges = edges_file(run_folder / "edges.spice", phases, env["vdd"])
    params = dict(vctrl=vctrl, c_vctrl=c_vctrl, start=START_S, period=PERIOD_S, t0=TRIM_CODE & 1,
                  t1=TRIM_CODE >> 1 & 1, tstep=STEP_S, tstop=START_S + (len(phases) - 0.5) * PERIOD_S, **loads)
    spice.run(spice.fill(DECK, files + [edges], params), run_folder, name, timeout_s=1200)
    table = spice.read_table(run_folder / "pump.txt")
    t = table["time"]
    half = env["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    phase, charge = detector.cycle_charges(t, table["i(vsense)"], ref_edges, fb_edges, PERIOD_S)
    if phase.size != len(phases) - 2:
        raise measure.MeasureError(f"{name}: {phase.size} whole cycles, expected {len(phases) - 2}")
    return phase, charge, table


def held_points(phase, charge, levels, hold):
    """Mean measured phase and charge of each level of a run that holds each applied phase for hold cycles."""
    if len(phase) != len(levels) * hold or len(charge) != len(phase):
        raise measure.MeasureError(f"{len(phase)} cycles for {len(levels)} levels of {hold}")
    points = []
    for index in range(len(levels)):
        cycles = slice(index * hold, (index + 1) * hold)
        points.append((float(np.mean(phase[cycles])), float(np.mean(charge[cycles]))))
    return points


def zero_search(env, folder, files, vctrl, c_vctrl, loads, first):
    """Phase of zero net charge at one vctrl, from runs that hold fb at a few applied phases, first those given.

    Each level's point is its measured phase and mean charge, so the counters' stage delay drops out. A run whose
    levels do not bracket the zero is followed by one about the secant's estimate. Returns the zero, the applied
    phase that gives it and the points.
    """
    points, offsets = [], []
    levels = list(first)
    for attempt in range(SEARCH_RUNS):
        phases = [levels[0]] + [level for level in levels for _ in range(HOLD_CYCLES)] + [levels[-1]]
        phase, charge, _ = detector_run(env, folder, files, f"zero_{vctrl:.2f}_{attempt}", vctrl, c_vctrl, phases,
                                        loads)
        held = held_points(phase, charge, levels, HOLD_CYCLES)
        points += held
        offsets += [level - measured for level, (measured, _) in zip(levels, held)]
        charges = [q for _, q in points]
        if min(charges) < 0 < max(charges):
            zero = detector.zero_of(points)
            return zero, zero + float(np.mean(offsets)), points
        ordered = sorted(points, key=lambda point: abs(point[1]))[:2]
        centre = detector.secant_step(sorted(ordered)) + float(np.mean(offsets))
        levels = [centre + step for step in END_BRACKET_S]
    raise measure.MeasureError(f"no zero at {vctrl} V within {SEARCH_RUNS} runs: {points}")


def bias_guess(folder, files):
    """Node voltages inside the bias block, and its vmid, at the bias deck's operating point, run in folder."""
    values = spice.operating_point(spice.fill(BIAS_DECK, files), folder, "bias_op")
    guess = {key: value for key, value in values.items() if key.startswith("xbias.") or key == "vmid"}
    if "vmid" not in guess or len(guess) < 10:
        raise measure.MeasureError(f"the bias deck's operating point gave {len(guess)} of the bias block's nodes")
    return guess


def start_run(env, folder, files, name, applied, c_vctrl, loads, guess):
    """Charge of each whole reference cycle after the release of a start from standby with fb at one applied phase,
    and the pump's supply current in standby before the wake. guess is the bias block's .nodeset file."""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    edges = edges_file(run_folder / "edges.spice", [applied] * (WAKE_EDGE + START_CYCLES + 2), env["vdd"])
    wake = START_S + WAKE_EDGE * PERIOD_S + LOGIC_DELAY_S
    params = dict(vctrl=CENTRE_V, c_vctrl=c_vctrl, start=START_S, period=PERIOD_S, wake=wake,
                  run_rise=wake + PERIOD_S, t0=TRIM_CODE & 1, t1=TRIM_CODE >> 1 & 1, tstep=STEP_S,
                  tstop=START_S + (WAKE_EDGE + START_CYCLES + 1.6) * PERIOD_S,
                  **{key: value for key, value in loads.items() if key.startswith("c_")})
    spice.run(spice.fill(START_DECK, files + [edges, guess], params), run_folder, name, timeout_s=1200)
    table = spice.read_table(run_folder / "start.txt")
    t = table["time"]
    half = env["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    run_edges = measure.crossings(t, table["v(run)"], half)
    wake_edges = measure.crossings(t, table["v(pump_en)"], half)
    if run_edges.size != 1 or wake_edges.size != 1 or not wake_edges[0] < run_edges[0]:
        raise measure.MeasureError(f"{name}: pump_en rose {wake_edges.size} and run {run_edges.size} times")
    retimed = ref_edges[ref_edges < run_edges[0]]
    if retimed.size == 0:
        raise measure.MeasureError(f"{name}: no reference edge before the release")
    fb_edges = measure.crossings(t, table["v(fb)"], half)
    _, charge = detector.cycle_charges(t, table["i(vsense)"], ref_edges[ref_edges >= retimed[-1]], fb_edges,
                                       PERIOD_S)
    if charge.size < START_CYCLES:
        raise measure.MeasureError(f"{name}: {charge.size} whole cycles after the release, {START_CYCLES} needed")

    # the source's current flows into its positive node, so the pump's supply current reads negative
    standby = (t > START_S / 2) & (t < wake_edges[0] - 0.1e-9)
    if np.count_nonzero(standby) < 2:
        raise measure.MeasureError(f"{name}: too few points in standby before the wake")
    current = -float(np.trapezoid(table["i(vdd_pump)"][standby], t[standby]) / np.ptp(t[standby]))
    return charge[:START_CYCLES], current


def preset_time(env, folder, files):
    """Time from preset until C1, from 0 V, stays within 1 mV of the bias block's settled vmid."""
    params = dict(preset_from=PRESET_FROM_S, tmax=PRESET_STEP_S, tstop=PRESET_STOP_S)
    spice.run(spice.fill(PRESET_DECK, files, params), folder / "preset", "preset", timeout_s=900)
    table = spice.read_table(folder / "preset" / "preset.txt")
    t = table["time"]
    if abs(t[-1] - PRESET_STOP_S) > 1e-9:
        raise measure.MeasureError(f"the preset run stopped at {t[-1]:.4g} s")
    presets = measure.crossings(t, table["v(preset)"], env["vdd"] / 2)
    if presets.size != 1:
        raise measure.MeasureError(f"preset rose {presets.size} times")
    vmid = table["v(vmid)"]
    tail = t > PRESET_STOP_S - 0.2e-6
    if np.ptp(vmid[tail]) > PRESET_BAND_V / 4:
        raise measure.MeasureError(f"vmid spans {np.ptp(vmid[tail]) * 1e3:.3f} mV over the end of the preset run")
    settled = float(vmid[-1])
    time = detector.settling_time(t, table["v(xfilter.zero)"], settled, presets[0], PRESET_BAND_V)
    sag = settled - float(np.min(vmid[t >= presets[0]]))
    return dict(time=time, vmid=settled, sag=sag)


def oscillator_gain(folder, files):
    """Largest small-signal Kvco over the landing range of any band, from the tank's resonance at rest, and the
    oscillator's load on vctrl at the centre in band 4."""
    params = dict(b0=0, b1=0, b2=1, vctrl=CENTRE_V, points=TANK_POINTS, f_low=TANK_RANGE_HZ[0],
                  f_high=TANK_RANGE_HZ[1])
    (folder / "tank" / "tank.txt").unlink(missing_ok=True)
    log = spice.run(spice.fill(TANK_DECK, files, params), folder / "tank", "tank", timeout_s=900)
    values = spice.measures(log)
    if not 0.1e-12 < values.get("c_vctrl", 0.0) < 5e-12:
        raise measure.MeasureError(f"no sensible vctrl load in {log}")
    lines = [line.split() for line in (folder / "tank" / "tank.txt").read_text().splitlines()
             if line.split() and line.split()[0] != "frequency"]
    data = np.array(lines, dtype=float)
    shape = (8, len(TANK_LEVELS_V), TANK_POINTS, 3)
    if data.size != np.prod(shape) or data.shape[1] != 3:
        raise measure.MeasureError(f"the tank table holds {data.shape}, expected {np.prod(shape[:3])} rows of 3")
    gains = {}
    centre = {}
    for band, blocks in enumerate(data.reshape(shape)):
        freqs = [detector.resonance(block[:, 0], block[:, 1], block[:, 2]) for block in blocks]
        gains[band] = detector.largest_slope(TANK_LEVELS_V, freqs)
        centre[band] = freqs[TANK_LEVELS_V.index(CENTRE_V)]
    if any(centre[band] >= centre[band + 1] for band in range(7)):
        raise measure.MeasureError(f"the tank's resonance does not rise with the band code: {centre}")
    band = max(gains, key=lambda code: gains[code][0])
    return dict(kvco=gains[band][0], band=band, level=gains[band][1], c_vctrl=values["c_vctrl"],
                f_band4=centre[4])


def main():
    env = spice.corner()
    folder = spice.workdir("pump")
    files = spice.write_includes(folder)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # OSCILLATOR GAIN AND LOADS
        loads = pool.submit(gate_loads, env, folder, files)
        bias = pool.submit(bias_levels, folder, files)
        gain = pool.submit(oscillator_gain, folder, files)
        preset = pool.submit(preset_time, env, folder, files)
        trims = pool.submit(lambda: trim_currents(folder, files, bias.result()))
        loads = {**loads.result(), **bias.result()}
        gain = gain.result()
        c_vctrl = gain["c_vctrl"]

        # ZERO AT THE CENTRE
        centre = zero_search(env, folder, files, CENTRE_V, c_vctrl, loads, CENTRE_LEVELS_S)
        _, applied, _ = centre

        # START FROM STANDBY AND PRESET
        # the start runs take the bias block's own operating point as their guess: from nothing, the start deck's
        # operating point failed at slow and 85 C on a pump with one trim leg resized (the pump_trim_leg fault's copy)
        guess = folder / "bias_nodeset.spice"
        guess.write_text(spice.nodeset(bias_guess(folder / "bias_op", files)))
        starts = {side: pool.submit(start_run, env, folder, files, f"start_{side}", applied + sign * START_OFFSET_S,
                                    c_vctrl, loads, guess)
                  for side, sign in (("late", 1), ("early", -1))}

        # ZERO AT THE ENDS, LOCKED ROW AND SLOPES ABOUT THE CENTRE'S ZERO
        levels = [applied] * LOCK_HOLDS + [applied + 1e-12 * step for step in STAIRCASE_PS]
        phases = [applied] + [level for level in levels for _ in range(HOLD_CYCLES)] + [levels[-1]]
        staircase = pool.submit(detector_run, env, folder, files, "staircase", CENTRE_V, c_vctrl, phases, loads)
        ends = [v for v in LEVELS_V if v != CENTRE_V]
        searches = dict(zip(ends, pool.map(
            lambda v: zero_search(env, folder, files, v, c_vctrl, loads, [applied + s for s in END_BRACKET_S]), ends)))
        searches[CENTRE_V] = centre
        phase, charge, table = staircase.result()
    zeros = {v: result[0] for v, result in searches.items()}
    points = held_points(phase, charge, levels, HOLD_CYCLES)
    held = [point for level, point in zip(levels, points) if level == applied]
    pivot = float(np.mean([p for p, _ in held]))
    slopes = detector.slopes_about([p for p, _ in points], [q for _, q in points], pivot)

    # the search interpolates across the soft region, so the centre's zero is refined on the holds at its phase
    zeros[CENTRE_V] = detector.refined_zero(held, slopes)

    t = table["time"]
    stop = START_S + (LOCK_HOLDS * HOLD_CYCLES + 0.5) * PERIOD_S
    ripple_v = measure.tone_amplitude(t, table["v(vctrl)"], REF_HZ, stop - FOURIER_CYCLES * PERIOD_S, stop)
    if not (np.isfinite(ripple_v) and ripple_v > 0):
        raise measure.MeasureError("no reference component on vctrl")
    spur_dbc = measure.fm_spur_dbc(gain["kvco"], ripple_v, REF_HZ)
    lock_charge = float(np.mean([q for _, q in held]))

    for v in LEVELS_V:
        print(f"* zero at {v:.2f} V: {zeros[v] * 1e12:+.2f} ps from " + ", ".join(
            f"({p * 1e12:+.2f} ps, {q * 1e15:+.4f} fC)" for p, q in searches[v][2]), file=sys.stderr)
    print(f"* small-signal Kvco {gain['kvco'] / 1e6:.1f} MHz/V, band {gain['band']} near {gain['level']:.3f} V; "
          f"band 4 rests at {gain['f_band4'] / 1e9:.4f} GHz at {CENTRE_V} V", file=sys.stderr)
    print(f"* locked row: mean charge {lock_charge * 1e15:+.4f} fC a cycle; staircase " + ", ".join(
        f"({p * 1e12:+.2f} ps, {q * 1e15:+.4f} fC)" for p, q in points), file=sys.stderr)
    print(f"zero_ps = {zeros[CENTRE_V] * 1e12:.3f}")
    print(f"zero_spread_ps = {detector.zero_spread(zeros, CENTRE_V) * 1e12:.3f}")
    for v in LEVELS_V:
        print(f"zero_{round(v * 100):03d}_ps = {zeros[v] * 1e12:.3f}")
    print(f"slope_up_ua = {slopes['up'] * 1e6:.2f}")
    print(f"slope_dn_ua = {slopes['dn'] * 1e6:.2f}")
    print(f"slope_split_pct = {100 * abs(slopes['up'] - slopes['dn']) / min(slopes.values()):.2f}")
    trims = trims.result()
    print("* output current at trim codes 0 to 3: " + "; ".join(
        f"{side} " + ", ".join(f"{value * 1e6:.2f}" for value in trims[side]) + " uA" for side in trims),
        file=sys.stderr)
    print(f"trim_step_error_pct = {100 * max(detector.trim_step_error(trims[side], TRIM_UNITS) for side in trims):.2f}")
    print(f"kvco_mhz_v = {gain['kvco'] / 1e6:.2f}")
    print(f"varactor_load_pf = {c_vctrl * 1e12:.3f}")
    print(f"ripple_uv = {ripple_v * 1e6:.4f}")
    print(f"ref_spur_dbc = {spur_dbc:.3f}")
    print(f"bias_icp_ua = {loads['icp'] * 1e6:.3f}")

    starts = {side: future.result() for side, future in starts.items()}
    error, ratios = detector.start_charge_error([starts[side][0] for side in starts], START_FIRST, START_SETTLED)
    for (side, (charges, _)), ratio in zip(starts.items(), ratios):
        settled = np.mean(charges[START_SETTLED[0] - 1:START_SETTLED[1]])
        print(f"* start with fb {START_OFFSET_S * 1e12:.0f} ps {side}: settled {settled * 1e15:+.3f} fC, first cycles "
              + ", ".join(f"{q * 1e15:+.3f}" for q in charges[:START_FIRST]) + " fC, against settled "
              + ", ".join(f"{r:.4f}" for r in ratio), file=sys.stderr)
    print(f"start_charge_error_pct = {100 * error:.2f}")
    standby = [current for _, current in starts.values()]
    print(f"standby_ua = {max(standby) * 1e6:.3f}")
    preset = preset.result()
    print(f"* preset: C1 from 0 V within 1 mV of vmid {preset['vmid']:.4f} V after {preset['time'] * 1e9:.1f} ns, "
          f"vmid sagging by {preset['sag'] * 1e3:.1f} mV on the way", file=sys.stderr)
    print(f"preset_ns = {preset['time'] * 1e9:.1f}")


if __name__ == "__main__":
    spice.bench("pump", main)
