"""Closed-loop bench of the transistor synthesizer at one sign-off corner.

Run from the project root as `python3 -m benches.loop loop`.
"""

import argparse
import re
import resource
import sys
import time

import numpy as np

from snipe import measure, spice
from snipe.channel import REF_HZ, codes

N_FRAC = 29.625
PHASE_STEP_S = 200e-12
RELEASE_S = 3e-9
RUN_S = 0.5e-6  # the loop has settled by 0.3 us at tt, and the slowest corner fits the CI time
STEP_S = 1 / (6.05e9 * 50)  # 50 time steps a cycle at the top of the range
TUNING_POINTS_V = (0.45, 0.6, 0.75)
BAND_PROBE_V = 0.6
TUNING_FROM_S = 3e-9   # at tt the frequency from 2 ns on is within 20 kHz of that from 8 ns on
TUNING_STOP_S = 8e-9
PRESET_TOLERANCE_HZ = 0.3e6  # 5.5 ps of held phase error
PRESET_TRIES = 3

DECK = spice.ROOT / "benches" / "loop.sp"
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
    params = dict(pump_en=pump_en, vctrl=vctrl, release=RELEASE_S, ref_delay=ref_delay, period=period,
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


def run_top(folder, name, files, params, solved, timeout_s=3600):
    """One run of benches/loop.sp in its own folder, and its table.

    The run starts from the bench's last initial solution where it has one, and from the two partial operating
    points where it has none or that start fails. solved then takes the run's own initial solution.
    """
    starts = ["solved", "partial"] if solved else ["partial"]
    for start in starts:
        if start == "solved":
            nodeset = folder / f"{name}_nodeset.spice"
            nodeset.write_text(spice.nodeset(solved))
        else:
            nodeset = guess_for(folder, name, files, params)
        deck = spice.fill(DECK, files + ([nodeset] if nodeset else []), params)
        try:
            log = spice.run(deck, folder / name, name, timeout_s=timeout_s)
        except spice.OperatingPointError:
            if start == starts[-1]:
                raise
            continue
        solved.clear()
        solved.update(spice.initial_solution(log))
        return spice.read_table(folder / name / "loop.txt")


# OPERATING POINT
# The bandgap and the CML latches together defeat the operating-point search at some corners and bands, so a
# run starts from a guess: the deck's own operating point with a stand-in bias, and the bias block's own
# operating point with diode loads on its outputs. A top with the stand-in bias needs no guess.
def guess_for(folder, name, files, params):
    """A .nodeset file for one run of the top from the two partial operating points."""
    *common, top = files
    text = top.read_text()
    standin = re.sub(r"^(xbias .*) bias\s*$", r"\1 bias_standin", text, count=1, flags=re.MULTILINE)
    if standin == text:
        return None
    standin_top = folder / f"{name}_standin.spice"
    standin_top.write_text(STANDINS + "\n" + standin)
    deck = spice.fill(DECK, common + [standin_top], params)
    guess = {key: value for key, value in spice.operating_point(deck, folder, f"{name}_guess").items()
             if not key.startswith("xs.xbias.")}
    for key, value in spice.operating_point(spice.fill(BIAS_DECK, common), folder, f"{name}_bias").items():
        if key.startswith("xbias."):
            guess["xs." + key] = value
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
    for _ in range(PRESET_TRIES - 1):
        if abs(error) <= PRESET_TOLERANCE_HZ:
            break
        vctrl -= error / np.polyval(np.polyder(fit), vctrl)
        error = oscillator_frequency(folder, files, solved, entry, band, vctrl) - target
    return dict(band=band, vctrl=vctrl, error_hz=error, at_mid=at_mid, curve=curve)


def lock_figures(env, table):
    t = table["time"]
    half = env["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(xs.fb)"], half)
    ref_edges = ref_edges[ref_edges > RELEASE_S]
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    ref_edges = ref_edges[ref_edges < fb_edges[-1] + 0.5 / REF_HZ]
    errors = measure.phase_errors(ref_edges, fb_edges)
    window = t >= t[-1] - 100e-9
    power = measure.average_power(t[window], [
        (env["vdd_osc"], -table["i(vddo)"][window]),
        (env["vdd_cml"], -table["i(vddc)"][window]),
        (env["vdd"], -table["i(vdd)"][window])])
    return dict(lock_error_ps=1e12 * measure.lock_error(errors), start_error_ps=1e12 * errors[0],
                power_mw=1e3 * power, cycles=errors.size)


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


def run_loop():
    env = spice.corner()
    folder = spice.workdir("loop")
    entry = codes(N_FRAC)
    started = time.time()
    files = bench_files(folder)
    solved = {}
    preset = preset_from_tuning(folder, files, solved, entry)
    print(f"* band frequencies at {BAND_PROBE_V} V: "
          + " ".join(f"{band}:{f / 1e9:.4f}" for band, f in sorted(preset["at_mid"].items())), file=sys.stderr)
    params = deck_params(entry, preset["band"], preset["vctrl"])
    params["ref_delay"] = reference_delay(folder, files, params, solved)
    figures = lock_figures(env, run_top(folder, "loop", files, params, solved, timeout_s=3 * 3600))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {preset['band']}")
    print(f"vctrl_preset_v = {preset['vctrl']:.4f}")
    print(f"preset_error_mhz = {preset['error_hz'] / 1e6:.3f}")
    print(f"start_error_ps = {figures['start_error_ps']:.1f}")
    print(f"reference_cycles = {figures['cycles']}")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.2f}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    print(f"wall_min = {(time.time() - started) / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop"], help="the model and relock modes are not built yet")
    parser.parse_args()
    try:
        run_loop()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
