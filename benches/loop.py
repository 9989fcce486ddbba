"""Closed-loop bench of the synthesizer at one sign-off corner: the loop model's settling run and a short run of
the transistor top from lock, or the whole transistor loop.

Run from the project root as `python3 -m benches.loop` or `python3 -m benches.loop transistor`.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from snipe import loopmodel, measure, spice, top
from snipe.channel import codes

SHORT_RUN_S = 0.1e-6  # twenty reference cycles of the transistor top from lock
MODEL_RUN_S = 0.6e-6  # the model has settled by 0.3 us, and 64 reference cycles follow
RIPPLE_WINDOW_S = 20e-9
DRIFT_STOP_S = 40.5e-9  # the oscillator's drift from 10 to 40 ns after start, pump off and filter held
SETTLED_CYCLES = 64  # the settled error is the mean of the transistor loop's last 64 reference cycles
AGREEMENT_LIMIT_PCT = 20.0  # a lock figure from the model stands only where the model agrees with the transistors


# SHORT RUN FROM LOCK
# Every fb period must hold the accumulator's ratio in oscillator cycles, and the loop must take the step back
# towards zero.
def count_errors(table, fb_edges, entry):
    oscillator = measure.crossings(table["time"], table["v(xs.tp)"] - table["v(xs.tn)"], 0.0)
    counts = measure.counts_between(oscillator, fb_edges)
    expected = measure.accumulator_ratios(entry["s"], entry["f"], counts.size)
    return int(np.count_nonzero(counts != expected)), counts.size


def vctrl_ripple(table, window_s=RIPPLE_WINDOW_S):
    """Peak ripple of vctrl at twice the oscillator frequency, over the end of the run."""
    t = table["time"]
    inside = t >= t[-1] - window_s
    f = measure.frequency(t[inside], (table["v(xs.tp)"] - table["v(xs.tn)"])[inside], 0.0)
    return measure.tone_peak(t, table["v(xs.vctrl)"], 2 * f, t[-1] - window_s, t[-1])


def transistor_setup(folder, entry, band=None):
    files = top.bench_files(folder)
    solved = {}
    preset = top.preset_from_tuning(folder, files, solved, entry, band)
    print(f"* band frequencies at {top.BAND_PROBE_V} V: "
          + " ".join(f"{band}:{f / 1e9:.4f}" for band, f in sorted(preset["at_mid"].items())), file=sys.stderr)
    params = top.deck_params(entry, preset["band"], preset["vctrl"], ref_delay=top.RELEASE_EDGE_S)
    step = top.phase_step(folder, files, params, solved)
    found = step.pop("found")
    print(f"* release {found['retime_delay'] * 1e12:.1f} ps after its reference edge at {found['retimed'] * 1e9:.3f} ns,"
          f" first fb edge {found['error'] * 1e12:+.1f} ps from its own, later reference edges shifted by "
          f"{(found['error'] - top.PHASE_STEP_S) * 1e12:+.1f} ps", file=sys.stderr)
    params.update(step)
    return files, solved, preset, params


def model_setup(folder, files, entry, preset):
    """The model's views fitted at the transistor top's lock point, and its own preset at the loop's step."""
    loopmodel.compile_views(folder)
    c_vctrl = top.varactor_load(folder, files, preset["band"], preset["vctrl"])
    curve = top.detector_curve(folder, files, entry, preset["vctrl"], c_vctrl)
    model_files = files + [loopmodel.MODEL / "views.spice", loopmodel.MODEL / "synth_model.spice"]
    params, fit = loopmodel.model_params(entry, preset, curve, c_vctrl)
    vctrl, error, table_error = loopmodel.model_preset(folder, model_files, params, entry)
    params["vctrl"] = vctrl
    return dict(files=model_files, params=params, fit=fit, curve=curve, c_vctrl=c_vctrl, error=error,
                table_error=table_error)


def run_two(env, folder, entry):
    """The model's settling run, and the transistor top's short run from lock.

    The model is fitted and preset while the transistor top runs, and its settling run follows, because its release
    delay gives it the transistor top's own first error, so that both step responses start from the same phase.
    """
    files, solved, preset, params = transistor_setup(folder, entry)
    with ThreadPoolExecutor(3) as pool:
        running = pool.submit(top.run_top, folder, "loop", files, {**params, "tstop": top.RELEASE_S + SHORT_RUN_S},
                              dict(solved), 3 * 3600)
        drifting = pool.submit(top.run_top, folder, "drift", files,
                               top.deck_params(entry, preset["band"], preset["vctrl"], pump_en=0, stop=DRIFT_STOP_S),
                               dict(solved))
        model = model_setup(folder, files, entry, preset)
        table = running.result()
        drift_table = drifting.result()
    drift_hz, windows = measure.drift(drift_table["time"], drift_table["v(xs.tp)"] - drift_table["v(xs.tn)"])

    # TRANSISTORS FROM LOCK
    errors, fb_edges = top.phase_errors(env, table)
    wrong, counted = count_errors(table, fb_edges, entry)
    ripple = vctrl_ripple(table)

    # MODEL
    mparams = model["params"]
    mparams["release_delay"] = loopmodel.model_release_delay(folder, model["files"], mparams, float(errors[0]))
    mtable = top.run_top(folder, "model", model["files"], {**mparams, "tstop": top.RELEASE_S + MODEL_RUN_S}, {},
                         deck_path=loopmodel.MODEL_DECK)
    merrors, _ = top.phase_errors(env, mtable)
    agreement = measure.agreement_pct(merrors, errors, top.PHASE_STEP_S)
    correction_difference = measure.correction_difference_pct(merrors, errors)

    fit, curve = model["fit"], model["curve"]
    print(f"* lock_error_ps comes from the model's settling run; count, correction, agreement and power from the "
          f"transistor top's run of {SHORT_RUN_S * 1e6:g} us", file=sys.stderr)
    print(f"* detector fit: up {fit['up'] * 1e6:.1f} uA, dn {fit['dn'] * 1e6:.1f} uA, kink {fit['kink'] * 1e12:.1f} ps,"
          f" {fit['offset'] * 1e15:.3f} fC there, reset pulse {curve['reset'] * 1e12:.0f} ps", file=sys.stderr)
    print(f"band = {preset['band']}")
    print(f"vctrl_preset_v = {preset['vctrl']:.4f}")
    print(f"preset_error_mhz = {preset['error_hz'] / 1e6:.3f}")
    print(f"model_preset_v = {mparams['vctrl']:.4f}")
    print(f"model_preset_error_mhz = {model['error'] / 1e6:.3f}")
    print(f"model_table_error_pct = {100 * abs(model['table_error']):.4f}")
    print(f"varactor_load_pf = {model['c_vctrl'] * 1e12:.3f}")
    print(f"detector_up_ua = {fit['up'] * 1e6:.2f}")
    print(f"detector_dn_ua = {fit['dn'] * 1e6:.2f}")
    print(f"model_start_error_ps = {1e12 * merrors[0]:.1f}")
    lock_error_ps = 1e12 * measure.lock_error(merrors)
    if agreement <= AGREEMENT_LIMIT_PCT:
        print(f"lock_error_ps = {lock_error_ps:.2f}")
    else:
        # no figure, so that the lock rows fail here rather than pass on a model that its agreement rejects
        print(f"* no lock_error_ps: the model's {lock_error_ps:.2f} ps stands only where it agrees with the "
              f"transistors within {AGREEMENT_LIMIT_PCT:g} %, and it agrees within {agreement:.2f} %", file=sys.stderr)
        print(f"model_lock_error_ps = {lock_error_ps:.2f}")
    print(f"start_error_ps = {1e12 * errors[0]:.1f}")
    print(f"reference_cycles = {errors.size}")
    print(f"count_errors = {wrong}")
    print(f"counted_cycles = {counted}")
    print(f"correction_ps = {1e12 * measure.correction(errors):.1f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"model_correction_ps = {1e12 * measure.correction(merrors[:errors.size]):.1f}")
    print(f"correction_difference_pct = {correction_difference:.2f}")
    print(f"power_mw = {1e3 * top.supply_power(env, table, 50e-9):.2f}")
    print(f"vctrl_ripple_mv = {1e3 * ripple:.3f}")
    print("* oscillator at the preset, pump off, from 10 ns in 5 ns windows: "
          + " ".join(f"{f / 1e9:.6f}" for f in windows) + " GHz", file=sys.stderr)
    print(f"drift_mhz = {drift_hz / 1e6:.3f}")


def run_transistor(env, folder, entry, band=None, run_s=top.RUN_S):
    """The whole transistor loop from its tuned preset."""
    files, solved, preset, params = transistor_setup(folder, entry, band)
    table = top.run_top(folder, "loop", files, {**params, "tstop": top.RELEASE_S + run_s}, solved,
                        timeout_s=6 * 3600)
    figures = top.lock_figures(env, table)
    errors, _ = top.phase_errors(env, table)
    means = errors[-SETTLED_CYCLES:].reshape(-1, 8).mean(axis=1)
    print("* means of the last eight groups of eight reference cycles: "
          + " ".join(f"{1e12 * mean:+.2f}" for mean in means) + " ps", file=sys.stderr)
    print(f"band = {preset['band']}")
    print(f"vctrl_preset_v = {preset['vctrl']:.4f}")
    print(f"preset_error_mhz = {preset['error_hz'] / 1e6:.3f}")
    print(f"start_error_ps = {figures['start_error_ps']:.1f}")
    print(f"reference_cycles = {figures['cycles']}")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"settled_error_ps = {1e12 * errors[-SETTLED_CYCLES:].mean():+.2f}")
    print(f"power_mw = {figures['power_mw']:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", default="two", choices=["two", "transistor"],
                        help="two: the model's settling run and the transistor top from lock; transistor: the whole "
                             "transistor loop")
    parser.add_argument("--channel", type=float, default=top.N_FRAC, help="N_frac of the transistor loop")
    parser.add_argument("--band", type=int, help="band of the transistor loop, instead of the nearest one")
    parser.add_argument("--run-us", type=float, default=top.RUN_S * 1e6, help="length of the transistor loop's run")
    args = parser.parse_args()
    env = spice.corner()
    entry = codes(args.channel if args.mode == "transistor" else top.N_FRAC)
    if args.mode == "two":
        run_two(env, spice.workdir("loop"), entry)
        return
    name = "transistor"
    if args.channel != top.N_FRAC or args.band is not None:
        name += f"_{args.channel:.3f}" + (f"_b{args.band}" if args.band is not None else "")
    run_transistor(env, spice.workdir(name), entry, args.band, args.run_us * 1e-6)


if __name__ == "__main__":
    spice.bench("loop", main)
