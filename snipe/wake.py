"""Standby droop of the held filter, the wake path's first error at the detector, and the bias block's start-up,
on transistors."""

import re
from pathlib import Path

import numpy as np

from snipe import measure, spice, top
from snipe.channel import REF_HZ, codes

DROOP_DECK = spice.ROOT / "benches" / "droop.sp"
BIAS_DECK = spice.ROOT / "benches" / "bias_start.sp"
START_DECK = spice.ROOT / "benches" / "wake_drift.sp"

# STANDBY DROOP
HELD_NODES = {"vctrl": "v(vctrl)", "net": "v(xfilter.net)", "zero": "v(xfilter.zero)"}
STANDBY_S = 200e-6
STANDBY_STEP_S = 1e-6
TEST_CURRENT_A = 100e-9
TEST_FROM_S = 1e-6
TEST_WINDOW_S = (11e-6, 21e-6)  # six R1C1 after the test current starts, the network charges as one
TEST_STEP_S = 0.1e-6
DROOP_VCTRL_V = (0.45, 0.6, 0.75)
STANDBY_BAND = 4
VMID_RANGE_V = (0.54, 0.66)

# WAKE PATH
# The logic raises run and pump_en and drops hold on one lclk edge, a logic delay after it, and the release
# flip-flop in the top takes run on the next reference edge, after the oscillator has started.
LOGIC_DELAY_S = 300e-12
LOGIC_DELAYS_S = tuple(np.linspace(0.3e-9, 3e-9, 5))  # the logic's delay after lclk, across the reference period
LOGIC_DELAY_TOLERANCE_S = 10e-12
# The first reference edge, on which lclk rises; the next one retimes the release. At 1.084 ns, a quarter period
# later than 1 ns, the reference's breakpoint stalled the starting oscillator at tt, so it stays at 3 ns.
WAKE_REF_S = 3e-9
WAKE_TAIL_S = 1e-9  # run goes on this long after the reference edge that the first fb edge meets
PHASES = 4

# OSCILLATOR START AT WAKE
# The enables rise on the standby operating point, and the run goes on past the loop's closing. The tank's frequency
# is read in windows about each point of the drift table, against the last window: the oscillator was settled when
# the loop locked before standby, and the views read a start within a few MHz of it. The run takes the loop's own
# step: at twice that step the output buffer's npn13G2 stalled 8 ns after the enable at tt and 85 C, its
# self-heating node at NaN.
START_ENABLE_S = 2e-9
START_AFTER_S = 300e-9
START_STEP_S = top.STEP_S
LOOP_CLOSES_S = 150e-9  # the logic raises run this long after the enables at wake
DRIFT_WINDOW_S = 10e-9
DRIFT_TABLE_S = (10e-9, 20e-9, 30e-9, 40e-9, 60e-9, 80e-9, 100e-9, 125e-9, 150e-9, 175e-9, 200e-9, 225e-9,
                 250e-9, 275e-9, 294e-9)  # after the enables; the last window ends 1 ns before the run

# BIAS START-UP
ENABLE_S = 100e-9
BIAS_STOP_S = 6e-6
BIAS_STEP_S = 2e-9
READY_TOLERANCE = 0.01
SETTLED_TAIL_S = 2e-6
SETTLED_SPREAD = 1e-3  # share of the final value the last SETTLED_TAIL_S may span


# MEASUREMENT HELPERS
def value_at(t, v, when):
    """v at time when, interpolated, with when inside the run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise measure.MeasureError("waveform garbled or too short")
    if not t[0] - 1e-15 <= when <= t[-1] + 1e-15:
        raise measure.MeasureError(f"{when:.4g} s lies outside the run, {t[0]:.4g} to {t[-1]:.4g} s")
    return float(np.interp(when, t, v))


def held_changes(table, start, stop):
    """Change of every held node of the filter from start to stop, in volts."""
    missing = [column for column in HELD_NODES.values() if column not in table]
    if "time" not in table or missing:
        raise measure.MeasureError(f"table lacks {missing or ['time']}")
    t = table["time"]
    return {node: value_at(t, table[column], stop) - value_at(t, table[column], start)
            for node, column in HELD_NODES.items()}


def network_capacitance(current, rise_with, rise_without, span):
    """Capacitance of the held network from its rise with and without a known test current over span."""
    rise = rise_with - rise_without
    capacitance = current * span / rise if rise else float("nan")
    if not (np.isfinite(capacitance) and capacitance > 0):
        raise measure.MeasureError(f"a test current of {current:.3g} A gave a rise of {rise:.4g} V: no capacitance")
    return float(capacitance)


def leakage_current(capacitance, change, span):
    """Net current into the held network that moves it by change over span; negative when it droops."""
    if not (capacitance > 0 and span > 0 and np.isfinite(change)):
        raise measure.MeasureError("capacitance and span must be positive and the change finite")
    return float(capacitance * change / span)


def wake_error(ref_edges, lclk_edges, run_edges, release_edges, fb_edges, period):
    """Phase error of the first fb edge at the detector, the retiming delay of the release, and the logic's delay.

    The release edge is the reference edge that retimes the release (see top.first_error). The logic's run must rise
    within the reference period before it, and its delay is taken from the last rising edge of lclk before it.
    """
    found = top.first_error(ref_edges, release_edges, fb_edges, period)
    edges = [np.asarray(e, dtype=float) for e in (lclk_edges, run_edges)]
    for name, e in zip(("lclk", "run"), edges):
        if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise measure.MeasureError(f"{name} edges are garbled")
    lclk_edges, run_edges = edges
    if run_edges.size == 0:
        raise measure.MeasureError("run never rose")
    run = run_edges[0]
    if not found["retimed"] - period < run < found["retimed"]:
        raise measure.MeasureError(f"run rose {(found['retimed'] - run) * 1e9:.3f} ns before the release edge, "
                                   "outside the reference period before it")
    clock = lclk_edges[lclk_edges < run]
    if clock.size == 0 or run - clock[-1] > 2 * period:
        raise measure.MeasureError("no lclk edge within its own period before run")
    return dict(error=found["error"], retime_delay=found["retime_delay"], delay=found["first"] - found["retimed"],
                logic_delay=float(run - clock[-1]), setup=float(found["retimed"] - run))


def largest_change(errors):
    """The largest change of the error at any one phase, over rows of errors at each phase."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2 or errors.shape[1] == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the errors must be finite, one row for each of at least two delays")
    return float(np.max(np.ptp(errors, axis=0)))


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no errors, or an error that is not finite")
    return float(errors[np.argmax(np.abs(errors))])


def settling_time(t, v, start, tolerance=READY_TOLERANCE, tail=SETTLED_TAIL_S, spread=SETTLED_SPREAD):
    """Time from start until v stays within tolerance of its final value, and that value.

    The final value is the last sample, and the last tail of the run must span less than spread of it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(t) & np.isfinite(v)) \
            or np.any(np.diff(t) <= 0):
        raise measure.MeasureError("waveform garbled or too short")
    final = v[-1]
    if final == 0:
        raise measure.MeasureError("a final value of zero gives no relative band")
    if t[-1] - tail < start:
        raise measure.MeasureError("the run ends too soon after the start")
    last = v[t >= t[-1] - tail]
    if np.ptp(last) > spread * abs(final):
        raise measure.MeasureError(f"not settled: the last {tail * 1e6:g} us span {np.ptp(last) / abs(final):.2%}")
    outside = np.nonzero((np.abs(v - final) > tolerance * abs(final)) & (t >= start))[0]
    if outside.size == 0:
        raise measure.MeasureError("never outside the band after the start: no start-up seen")
    k = outside[-1]
    if k + 1 >= t.size:
        raise measure.MeasureError("outside the band at the end of the run")
    # the band edge is crossed between the last sample outside and the next one
    edge = final + np.sign(v[k] - final) * tolerance * abs(final)
    crossing = t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return float(crossing - start), float(final)


# STANDBY DROOP
def droop(folder, includes, vctrl, band=STANDBY_BAND, oscillator=True):
    """Change of the held filter nodes over 200 us of standby at the corner, and the leakage it implies.

    The bias block runs and gives vmid, the pump is disabled and the filter held, with every filter node and the
    pump output at vctrl when standby begins. With oscillator the disabled oscillator's varactors stay on vctrl.
    """
    folder = Path(folder)
    entry = codes(top.N_FRAC)
    params = dict(vctrl=vctrl, osc_link=1.0 if oscillator else 1e15, i_test=0.0, test_from=TEST_FROM_S,
                  tmax=STANDBY_STEP_S, tstop=STANDBY_S)
    params.update(zip(["t0", "t1"], top.bits(entry["trim"], 2)))
    params.update(zip(["b0", "b1", "b2"], top.bits(band, 3)))
    name = f"droop_{vctrl:.3f}_{'osc' if oscillator else 'alone'}".replace(".", "p")
    table = standby_run(folder, name, includes, params)
    changes = held_changes(table, 0.0, STANDBY_S)
    vmid = value_at(table["time"], table["v(vmid)"], STANDBY_S)
    if not VMID_RANGE_V[0] < vmid < VMID_RANGE_V[1]:
        raise measure.MeasureError(f"vmid {vmid:.4f} V: the bias block did not start")

    # network capacitance from a known test current, against the same span of the standby run
    start, stop = TEST_WINDOW_S
    tested = standby_run(folder, name + "_test", includes,
                         {**params, "i_test": TEST_CURRENT_A, "tmax": TEST_STEP_S, "tstop": stop})
    with_test = held_changes(tested, start, stop)["zero"]
    without = held_changes(table, start, stop)["zero"]
    capacitance = network_capacitance(TEST_CURRENT_A, with_test, without, stop - start)

    cpout = table["v(cpout)"]
    return dict(changes=changes, leakage=leakage_current(capacitance, changes["vctrl"], STANDBY_S),
                capacitance=capacitance, vmid=vmid, cpout_end=float(cpout[-1]))


def standby_run(folder, name, includes, params):
    """One run of benches/droop.sp, and its table."""
    standby_start(folder, name, list(includes), params)
    table = spice.read_table(folder / name / "droop.txt")
    if abs(table["time"][-1] - params["tstop"]) > 1e-9:
        raise spice.SimulationError(f"{name}: the run stopped at {table['time'][-1]:.4g} s")
    return table


def standby_start(folder, name, includes, params, deck=DROOP_DECK):
    """Log of one run of a deck of the bias block and the held filter (benches/droop.sp unless deck is given),
    retried from the loop bench's two partial operating points."""
    try:
        return spice.run(spice.fill(deck, includes, params), folder / name, name)
    except spice.OperatingPointError:
        standins = folder / "standins.spice"
        standins.write_text(top.STANDINS)
        standin = top.with_standin_bias(spice.fill(deck, includes + [standins], params))
        nodeset = top.partial_guess(folder, name, standin, includes)
        return spice.run(spice.fill(deck, includes + [nodeset], params), folder / name, name)


# WAKE PATH
def wake_sweep(folder, includes, band=None, vctrl=None, delays=LOGIC_DELAYS_S, n_frac=top.N_FRAC, steering=None):
    """The first fb edge's error after wake at four oscillator phases, for each of the logic's delays.

    The top runs on channel n_frac with the filter held at vctrl on band until the logic's run. Without band and
    vctrl, they come from the loop bench's tuning of the top at the corner. The reference and with it lclk move by a
    quarter of the oscillator period from one phase to the next. steering goes to top.run_top.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = codes(n_frac)
    top_file = folder / "top.spice"
    top_file.write_text(top.TOP.read_text())
    files = list(includes) + [top_file]
    solved = {}
    preset = None
    if band is None or vctrl is None:
        preset = top.preset_from_tuning(folder, files, solved, entry)
        band, vctrl = preset["band"], preset["vctrl"]

    period = 1 / REF_HZ
    quarter = 1 / (PHASES * entry["f_out_hz"])
    half = spice.corner()["vdd"] / 2

    def wake_run(index, phase, delay, start):
        edge = WAKE_REF_S + phase * quarter
        params = top.deck_params(entry, band, vctrl, pump_en=0, ref_delay=edge,
                                 stop=edge + 2 * period + WAKE_TAIL_S)
        params.update(logic_sync=1, logic_delay=delay, logic_arm=0.0)
        table = top.run_top(folder, f"wake{index}_{phase}", files, params, start, steering=steering)
        t = table["time"]
        run = wake_error(*(measure.crossings(t, table[column], half)
                           for column in ("v(ref)", "v(lclk)", "v(run)", "v(xs.release)", "v(xs.fb)")), period)
        if abs(run["logic_delay"] - delay) > LOGIC_DELAY_TOLERANCE_S:
            raise measure.MeasureError(f"wake{index}_{phase}: run rose {run['logic_delay'] * 1e12:.1f} ps after lclk, "
                                       f"not {delay * 1e12:.1f} ps")
        return run

    # the first run alone gives every other run its start
    jobs = [(index, phase, delay) for index, delay in enumerate(delays) for phase in range(PHASES)]
    first = wake_run(*jobs[0], solved)
    runs = [first] + spice.side_by_side(wake_run, [job + (dict(solved),) for job in jobs[1:]])
    rows = [runs[index * PHASES:(index + 1) * PHASES] for index in range(len(delays))]
    sweep = [dict(logic_delay=delay, errors=[run["error"] for run in row], worst=worst([run["error"] for run in row]),
                  wake_delays=[run["delay"] for run in row], retime_delays=[run["retime_delay"] for run in row],
                  logic_delays=[run["logic_delay"] for run in row]) for delay, row in zip(delays, rows)]
    # a single delay has no change to give
    change = largest_change([row["errors"] for row in sweep]) if len(delays) > 1 else None
    return dict(sweep=sweep, change=change, band=band, vctrl=vctrl, preset=preset)


def wake_errors(folder, includes, band=None, vctrl=None, logic_delay=LOGIC_DELAY_S, n_frac=top.N_FRAC,
                steering=None):
    """Phase error of the first fb edge after release at four oscillator phases, and the worst, at one logic delay."""
    result = wake_sweep(folder, includes, band, vctrl, (logic_delay,), n_frac, steering)
    row, = result["sweep"]
    return dict(errors=row["errors"], worst=row["worst"], delays=row["wake_delays"], retime_delays=row["retime_delays"],
                band=result["band"], vctrl=result["vctrl"], preset=result["preset"])


# OSCILLATOR START AT WAKE
def oscillator_start(folder, includes, band, vctrl):
    """vmid and the oscillator's frequency after its enable at wake, on band with vctrl held by the filter (see
    start_figures)."""
    folder = Path(folder)
    entry = codes(top.N_FRAC)
    params = dict(vctrl=vctrl, tstep=START_STEP_S, t_wake=START_ENABLE_S,
                  tstop=START_ENABLE_S + START_AFTER_S)
    params.update(zip(["t0", "t1"], top.bits(entry["trim"], 2)))
    params.update(zip(["b0", "b1", "b2"], top.bits(band, 3)))
    name = f"start_b{band}_{vctrl:.3f}".replace(".", "p")
    return start_figures(start_run(folder, name, includes, params, bias_core_held(folder, includes)))


def start_figures(woken, enable_s=START_ENABLE_S):
    """The drift table and vmid's moves from the woken run's table, whose enables rise at enable_s.

    The drift table holds the times after the enables and the frequency's offset in Hz from the last window. vmid's
    standby level and its level at the run's end come with the largest offset of vmid from its level at the end and
    of the frequency from the loop's closing on, and the largest over the whole run of vmid from its standby level
    and of the frequency. The oscillator's own load moves vmid's level by a few mV from standby, and the lock before
    standby was taken at the enabled level.
    """
    missing = [column for column in ("time", "v(tp)", "v(tn)", "v(vmid)") if column not in woken]
    if missing:
        raise measure.MeasureError(f"table lacks {missing}")
    t = woken["time"] - enable_s
    vmid = woken["v(vmid)"]
    standby = value_at(t, vmid, -0.1e-9)
    settled = float(vmid[-1])
    after = t >= 0
    times = np.array(DRIFT_TABLE_S)
    track = measure.frequency_track(t, woken["v(tp)"] - woken["v(tn)"], times, DRIFT_WINDOW_S)
    drift = track - track[-1]
    return dict(times=times, drift=drift, settled=float(track[-1]), vmid_standby=standby, vmid_end=settled,
                vmid_move=measure.largest_offset(t, vmid, settled, LOOP_CLOSES_S),
                vmid_peak=measure.largest_offset(t[after], vmid[after], standby, 0.0),
                drift_move=measure.largest_offset(times, drift, 0.0, LOOP_CLOSES_S),
                drift_peak=measure.largest_offset(times, drift, 0.0, 0.0))


# The deck's operating point stalls in the bandgap's diode xqa at slow and 85 C, with and without a .nodeset of the
# bias block's own operating point, and at tt and 85 C with gminfactor=100 (hand runs). With every node of the bias
# block held at the block's own operating point but those of the output branches, which follow the outputs' loads,
# it converged at every corner in standby and enabled; with the vmid buffer's nodes free as well it stalled again at
# slow in standby. Which solver options serve still changes with a small change of the bias block (at slow in
# standby, one held start converged plainly and with noopiter but not with gminfactor=100, another only with
# gminfactor=100), so the held start tries each in turn.
BIAS_FREE = ("xbias.picp", "xbias.pvco", "xbias.pbuf", "xbias.ppsc", "xbias.pc2c", "xbias.pob")
HELD_OPTIONS = ((), ("gminfactor=100", "noopiter"), ("itl1=500", "itl6=500"), ("noopiter",))


def bias_core_held(folder, includes):
    """An .ic file holding the bias block at the block's own operating point with diode loads, but its output
    branches."""
    values = spice.operating_point(spice.fill(top.BIAS_DECK, list(includes)[:2]), folder, "bias_core")
    held = {key: value for key, value in values.items() if key.startswith("xbias.") and key not in BIAS_FREE}
    if not held:
        raise spice.SimulationError("the bias block's operating point holds no node of its core")
    pairs = [f"v({key})={value:.10g}" for key, value in held.items()]
    path = Path(folder) / "bias_core.spice"
    path.write_text("".join(("+ " if index else ".ic ") + " ".join(pairs[index:index + 8]) + "\n"
                            for index in range(0, len(pairs), 8)))
    return path


def start_run(folder, name, includes, params, held):
    """One run of benches/wake_drift.sp, and its table: from the stepped start, then from the held bias block, each
    with its sets of solver options in turn.

    The stepped start holds the deck's own operating point. The held start holds the bias block where the block alone
    sits, and vmid there lay 8 mV above the deck's own standby level at slow and 85 C and relaxed from it for
    microseconds, so it comes last.
    """
    folder = Path(folder)
    found = []

    def stepped():
        if not found:
            found.append(stepped_start(folder, name, includes, params))
        return found[0]

    def start(index, options, chosen):
        path = folder / f"{name}_options_{index}.spice"
        path.write_text("".join(f".option {option}\n" for option in options) or "* no option\n")
        return lambda: [chosen(), path]

    held_starts = [start(index, options, lambda: held) for index, options in enumerate(HELD_OPTIONS)]
    stepped_starts = [start(len(HELD_OPTIONS) + index, options, stepped)
                      for index, options in enumerate(STEPPED_OPTIONS)]
    starts = stepped_starts + held_starts
    for attempt in starts:
        try:
            spice.run(spice.fill(START_DECK, list(includes) + attempt(), params), folder / name, name)
            break
        except (spice.OperatingPointError, spice.StalledError):
            if attempt is starts[-1]:
                raise
    table = spice.read_table(folder / name / "wake_drift.txt")
    if abs(table["time"][-1] - params["tstop"]) > 1e-12:
        raise spice.SimulationError(f"{name}: the run stopped at {table['time'][-1]:.4g} s")
    return table


# The stepped start holds every node, the coil's too, since the coil carries no current in standby; a shunt
# capacitance on every node is its second try.
STEPPED_OPTIONS = ((), ("cshunt=1e-17",))


STEP_TEMPS_C = (25.0, -20.0)
STEP_C = 5.0


def stepped_start(folder, name, includes, params):
    """An .ic file that holds every node of benches/wake_drift.sp at its operating point found at a start temperature
    and carried to the corner's by a DC sweep of temperature, as the top's stepped start does."""
    folder = Path(folder)
    header, netlist = list(includes)[:2]
    target = spice.corner()["temp"]
    for start in STEP_TEMPS_C:
        tag = f"{name}_from_{start:g}".replace("-", "m")
        moved = folder / f"{tag}_header.spice"
        moved.write_text(re.sub(r"^\.temp .*$", f".temp {start:g}", Path(header).read_text(), flags=re.MULTILINE))
        deck = top.held_initial_conditions(spice.fill(START_DECK, [moved, netlist], params))[0]
        steps = max(1, int(np.ceil(abs(target - start) / STEP_C)))
        control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption rshunt=1e12\n"
                   f"dc temp {start:g} {target:g} {(target - start) / steps:.10g}\nwrdata steps.txt all\n.endc\n.end\n")
        try:
            spice.run(re.sub(r"^\.control.*", control, deck, flags=re.MULTILINE | re.DOTALL), folder / tag, tag)
        except spice.SimulationError:
            continue
        lines = (folder / tag / "steps.txt").read_text().splitlines()
        if len(lines) < 2 or lines[0].split()[0] != "temp-sweep" or len(lines[0].split()) != len(lines[-1].split()):
            raise spice.SimulationError(f"{tag}: unreadable temperature sweep")
        values = dict(zip(lines[0].lower().split(), map(float, lines[-1].split())))
        if abs(values.pop("temp-sweep") - target) > 1e-6 or not np.all(np.isfinite(list(values.values()))):
            continue
        pairs = [f"v({key})={value:.10g}" for key, value in values.items() if "#" not in key]
        path = folder / f"{tag}.spice"
        path.write_text("".join(("+ " if index else ".ic ") + " ".join(pairs[index:index + 8]) + "\n"
                                for index in range(0, len(pairs), 8)))
        return path
    raise spice.OperatingPointError(f"{name}: no operating point from "
                                    + ", ".join(f"{t:g}" for t in STEP_TEMPS_C) + f" C carried to {target:g} C")


# BIAS START-UP
def bias_ready(folder, includes):
    """Time from bias_en to vmid and the pump reference current both within 1% of their final values."""
    folder = Path(folder)
    entry = codes(top.N_FRAC)
    params = dict(t_enable=ENABLE_S, tmax=BIAS_STEP_S, tstop=BIAS_STOP_S)
    params.update(zip(["t0", "t1"], top.bits(entry["trim"], 2)))
    name = "bias_start"
    spice.run(spice.fill(BIAS_DECK, includes, params), folder / name, name)
    table = spice.read_table(folder / name / "bias_start.txt")
    t = table["time"]
    if abs(t[-1] - BIAS_STOP_S) > 1e-9:
        raise spice.SimulationError(f"{name}: the run stopped at {t[-1]:.4g} s")
    enable = measure.crossings(t, table["v(bias_en)"], spice.corner()["vdd"] / 2)
    if enable.size != 1:
        raise measure.MeasureError(f"bias_en rose {enable.size} times")
    vmid_s, vmid = settling_time(t, table["v(vmid)"], enable[0])
    icp_s, icp = settling_time(t, table["i(v_icp)"], enable[0])
    if not VMID_RANGE_V[0] < vmid < VMID_RANGE_V[1]:
        raise measure.MeasureError(f"vmid settled at {vmid:.4f} V")
    if not 5e-6 < icp < 20e-6:
        raise measure.MeasureError(f"icp settled at {icp * 1e6:.3f} uA")
    return dict(ready=max(vmid_s, icp_s), vmid_ready=vmid_s, icp_ready=icp_s, vmid=vmid, icp=icp)


