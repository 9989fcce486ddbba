import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

from benches import loop
from snipe import measure, spice
from snipe.channel import REF_HZ, codes

DROOP_DECK = spice.ROOT / "benches" / "droop.sp"
BIAS_DECK = spice.ROOT / "benches" / "bias_start.sp"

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
# The release strobe is a flip-flop of the logic clocked by REF, driving the run net through a buffer, so run rises
# LOGIC_DELAY_S after the reference edge at half supply.
LOGIC_DELAY_S = 300e-12
WAKE_EDGE_S = 3e-9  # reference edge that retimes the release, after the oscillator has started
WAKE_TAIL_S = 1e-9  # run goes on this long after the reference edge that the first fb edge meets
PHASES = 4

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


def wake_error(ref_edges, run_edges, fb_edges, period):
    """Phase error of the first fb edge at the detector, and the retiming delay of the release.

    The release edge is the last reference edge before run rises. The detector compares the first fb edge after
    release with the reference edge one period after the release edge.
    """
    edges = [np.asarray(e, dtype=float) for e in (ref_edges, run_edges, fb_edges)]
    for name, e in zip(("reference", "run", "fb"), edges):
        if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise measure.MeasureError(f"{name} edges are garbled")
    ref_edges, run_edges, fb_edges = edges
    if run_edges.size == 0:
        raise measure.MeasureError("run never rose")
    release = run_edges[0]
    before = ref_edges[ref_edges < release]
    if before.size == 0 or release - before[-1] > period:
        raise measure.MeasureError("no reference edge within one period before the release")
    retimed = before[-1]
    compared = ref_edges[ref_edges > retimed + period / 2]
    if compared.size == 0 or abs(compared[0] - retimed - period) > 0.01 * period:
        raise measure.MeasureError("no reference edge one period after the release edge")
    first = fb_edges[fb_edges > release]
    if first.size == 0:
        raise measure.MeasureError("no fb edge after the release")
    error = first[0] - compared[0]
    if abs(error) > period / 2:
        raise measure.MeasureError(f"first fb edge {error * 1e9:.3f} ns from its reference edge: a wrong first count")
    return dict(error=float(error), retime_delay=float(release - retimed), delay=float(first[0] - retimed))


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
    entry = codes(loop.N_FRAC)
    params = dict(vctrl=vctrl, osc_link=1.0 if oscillator else 1e15, i_test=0.0, test_from=TEST_FROM_S,
                  tmax=STANDBY_STEP_S, tstop=STANDBY_S)
    params.update(zip(["t0", "t1"], loop.bits(entry["trim"], 2)))
    params.update(zip(["b0", "b1", "b2"], loop.bits(band, 3)))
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


def standby_start(folder, name, includes, params):
    """Log of one run of benches/droop.sp, retried from the loop bench's two partial operating points."""
    try:
        return spice.run(spice.fill(DROOP_DECK, includes, params), folder / name, name)
    except spice.OperatingPointError:
        standins = folder / "standins.spice"
        standins.write_text(loop.STANDINS)
        standin = loop.with_standin_bias(spice.fill(DROOP_DECK, includes + [standins], params))
        nodeset = loop.partial_guess(folder, name, standin, includes)
        return spice.run(spice.fill(DROOP_DECK, includes + [nodeset], params), folder / name, name)


# WAKE PATH
def wake_errors(folder, includes, band=None, vctrl=None, logic_delay=LOGIC_DELAY_S):
    """Phase error of the first fb edge after release at four oscillator phases, and the worst.

    The top runs with the pump off and the filter held at vctrl on band. Without band and vctrl, they come from the
    loop bench's tuning of the top at the corner. Each run releases run logic_delay after a reference edge, and
    the edge and the release move by a quarter of the oscillator period from one run to the next.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = codes(loop.N_FRAC)
    top = folder / "top.spice"
    top.write_text(loop.TOP.read_text())
    files = list(includes) + [top]
    solved = {}
    preset = None
    if band is None or vctrl is None:
        preset = loop.preset_from_tuning(folder, files, solved, entry)
        band, vctrl = preset["band"], preset["vctrl"]

    period = 1 / REF_HZ
    quarter = 1 / (PHASES * entry["f_out_hz"])
    half = spice.corner()["vdd"] / 2
    runs = []
    for phase in range(PHASES):
        edge = WAKE_EDGE_S + phase * quarter
        params = loop.deck_params(entry, band, vctrl, pump_en=0, ref_delay=edge, stop=edge + period + WAKE_TAIL_S)
        params.update(release=edge + logic_delay, hold=1)
        table = loop.run_top(folder, f"wake{phase}", files, params, solved)
        t = table["time"]
        runs.append(wake_error(measure.crossings(t, table["v(ref)"], half),
                               measure.crossings(t, table["v(run)"], half),
                               measure.crossings(t, table["v(xs.fb)"], half), period))
    errors = [run["error"] for run in runs]
    return dict(errors=errors, worst=worst(errors), delays=[run["delay"] for run in runs],
                retime_delays=[run["retime_delay"] for run in runs], band=band, vctrl=vctrl, preset=preset)


# BIAS START-UP
def bias_ready(folder, includes):
    """Time from bias_en to vmid and the pump reference current both within 1% of their final values."""
    folder = Path(folder)
    entry = codes(loop.N_FRAC)
    params = dict(t_enable=ENABLE_S, tmax=BIAS_STEP_S, tstop=BIAS_STOP_S)
    params.update(zip(["t0", "t1"], loop.bits(entry["trim"], 2)))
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


# HAND RUNS
def print_droop(folder, includes, levels, oscillator):
    for vctrl in levels:
        result = droop(folder, includes, vctrl, oscillator=oscillator)
        tag = f"{vctrl:.2f}".replace(".", "p")
        for node, change in result["changes"].items():
            print(f"droop_{node}_mv_{tag} = {change * 1e3:.4f}")
        print(f"leakage_na_{tag} = {result['leakage'] * 1e9:.4f}")
        print(f"network_pf_{tag} = {result['capacitance'] * 1e12:.2f}")
        print(f"cpout_end_v_{tag} = {result['cpout_end']:.4f}")
        print(f"vmid_v_{tag} = {result['vmid']:.4f}")


def print_wake(folder, includes, band, vctrl, logic_delay):
    result = wake_errors(folder, includes, band, vctrl, logic_delay)
    print(f"band = {result['band']}")
    print(f"vctrl_v = {result['vctrl']:.4f}")
    if result["preset"]:
        print(f"preset_error_mhz = {result['preset']['error_hz'] / 1e6:.3f}")
    print(f"logic_delay_ps = {logic_delay * 1e12:.0f}")
    for phase, (error, delay, retime) in enumerate(zip(result["errors"], result["delays"],
                                                       result["retime_delays"])):
        print(f"wake_error_ps_{phase} = {error * 1e12:.1f}")
        print(f"wake_delay_ns_{phase} = {delay * 1e9:.4f}")
        print(f"retime_delay_ps_{phase} = {retime * 1e12:.1f}")
    print(f"wake_error_worst_ps = {result['worst'] * 1e12:.1f}")


def print_bias(folder, includes):
    result = bias_ready(folder, includes)
    print(f"bias_ready_us = {result['ready'] * 1e6:.4f}")
    print(f"vmid_ready_us = {result['vmid_ready'] * 1e6:.4f}")
    print(f"icp_ready_us = {result['icp_ready'] * 1e6:.4f}")
    print(f"vmid_v = {result['vmid']:.4f}")
    print(f"icp_ua = {result['icp'] * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser(description="Droop of the held filter in standby, error of the first fb edge "
                                                 "after wake, or bias start-up, at the corner of SNIPE_CORNER and "
                                                 "SNIPE_TEMP.")
    parser.add_argument("figure", choices=["droop", "wake", "bias"])
    parser.add_argument("--folder", help="run folder, by default under build/hand/wake")
    parser.add_argument("--vctrl", type=float, nargs="+", help="droop: held levels; wake: vctrl with --band")
    parser.add_argument("--band", type=int, help="wake: band, with --vctrl, instead of the tuning runs")
    parser.add_argument("--alone", action="store_true", help="droop: the filter and pump without the oscillator")
    parser.add_argument("--logic-delay-ps", type=float, default=LOGIC_DELAY_S * 1e12)
    args = parser.parse_args()
    if args.figure == "wake" and ((args.band is None) != (args.vctrl is None) or (args.vctrl and len(args.vctrl) != 1)):
        parser.error("wake takes --band and one --vctrl together, or neither")
    started = time.time()
    try:
        env = spice.corner()
        folder = (Path(args.folder) if args.folder else spice.workdir("wake")) / args.figure
        includes = spice.write_includes(folder)
        print(f"corner = {env['name']}", file=sys.stderr)
        print(f"temp_c = {env['temp']:g}")
        if args.figure == "droop":
            print_droop(folder, includes, args.vctrl or DROOP_VCTRL_V, not args.alone)
        elif args.figure == "wake":
            print_wake(folder, includes, args.band, args.vctrl[0] if args.vctrl else None,
                       args.logic_delay_ps * 1e-12)
        else:
            print_bias(folder, includes)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
