"""The loop model bench at one sign-off corner: the views fitted to the transistor top, the linear loop on every
channel, the static error that the detector's zero gives each channel, the oscillator view against its table and
three cold starts with the logic.

Run from the project root as `python3 -m benches.model`; `linear` stops after the linear loop (the crossings run
it), `fit` writes the views at tt to model/fitted_tt.spice and `cold-start` runs the quick cold start from that file.
"""

import argparse
import sys

from snipe import bandwidth, loopmodel, measure, spice, top
from snipe.channel import channels, codes

RUN_SETTINGS = ("tstep", "tstop")  # not fitted


def fit_difference(params, committed):
    """Largest relative difference of the committed fit's parameters from the bench's own, and its name."""
    worst = (0.0, "")
    for key, value in params.items():
        if key in RUN_SETTINGS:
            continue
        if key not in committed:
            raise measure.MeasureError(f"the committed fit has no {key}")
        scale = max(abs(value), abs(committed[key]))
        difference = abs(committed[key] - value) / scale if scale else 0.0
        worst = max(worst, (difference, key))
    return worst


def run_model_bench(env, folder, linear_only=False):
    model = loopmodel.fit_model(folder, [], channels())
    files, common, model_files = model["files"], model["common"], model["model_files"]
    entry, params, vmid = model["entry"], model["params"], model["vmid"]

    # EVERY LANDING OF EVERY CHANNEL, ITS STATIC ERROR AND LOOP GAIN
    # A channel near the middle between two bands at vmid lands on either, and each landing is a case.
    spread = loopmodel.channel_errors(folder, model, channels())
    landed, errors, gains = spread["landed"], spread["errors"], spread["gains"]
    print("* detector zero of the kinked fit: " + ", ".join(
        f"{z * 1e12:+.1f} ps at {v:.3f} V" for v, z in sorted(spread["zeros"].items())), file=sys.stderr)

    # LINEAR LOOP ON EVERY LANDING
    # Each trim code scales the slope by its pump units, as the pump view does; the pump view bench holds that
    # scaling against the transistors at every code.
    results = []
    for (n_frac, band), place in landed.items():
        channel = codes(n_frac)
        units = (loopmodel.PUMP_UNITS - channel["trim"]) / (loopmodel.PUMP_UNITS - entry["trim"])
        slope = gains[n_frac, band] * units
        c_vctrl = top.varactor_load(folder, files, band, place["vctrl"])
        response = bandwidth.loop_response(folder / f"ac_{n_frac:.3f}_{band}", common, slope, place["kvco"],
                                           n_frac, c_vctrl, place["vctrl"], vmid)
        results.append({**response, "channel": n_frac})
        print(f"* {n_frac:.3f}: band {band}, vctrl {place['vctrl']:.3f} V, Kvco "
              f"{place['kvco'] / 1e6:.0f} MHz/V, slope about its lock point {slope * 1e6:.1f} uA, bandwidth "
              f"{response['bandwidth_hz'] / 1e6:.3f} MHz, peaking {response['peaking_db']:.2f} dB, margin "
              f"{response['phase_margin_deg']:.1f} deg, static error {errors[n_frac, band] * 1e12:+.1f} ps",
              file=sys.stderr)
    worst = bandwidth.worst(results)
    worst_static, worst_band = loopmodel.worst_static(errors)
    print(f"* worst channels: lowest bandwidth {worst['bw_min'][1]:.3f}, highest {worst['bw_max'][1]:.3f}, "
          f"most peaking {worst['peaking'][1]:.3f}, largest static error {worst_static:.3f} on band {worst_band}",
          file=sys.stderr)
    print(f"bw_min_mhz = {worst['bw_min'][0] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst['bw_max'][0] / 1e6:.3f}")
    print(f"peaking_db = {worst['peaking'][0]:.3f}")
    print(f"phase_margin_min_deg = {min(result['phase_margin_deg'] for result in results):.1f}")
    print(f"static_error_worst_ps = {errors[worst_static, worst_band] * 1e12:.1f}")
    print(f"static_error_worst_channel = {worst_static:.3f}")
    if linear_only:
        return

    # OSCILLATOR VIEW AGAINST ITS TABLE
    # at the long runs' step, on the sweep channel's landing band
    params.update(tstep=loopmodel.LONG_STEP_S)
    _, _, table_error = loopmodel.model_preset(folder, model_files, params, entry)

    # COLD START WITH THE LOGIC
    params.update(bias_delay=loopmodel.bias_delay(folder, model))
    jobs = [(folder, model_files, params, case, loopmodel.CASE_LENGTH_US[case] * 1e-6, loopmodel.LONG_STEP_S)
            for case in loopmodel.COLD_CHANNELS]
    starts = []
    for result in spice.side_by_side(loopmodel.logic_case, jobs):
        if result["failures"]:
            raise measure.MeasureError(f"{result['case']}: the harness found {result['failures']} failures: "
                                       + "; ".join(result["notes"]))
        starts.append(loopmodel.cold_start_time(result, env["vdd"]))
        print(f"* {result['case']}: cold start {starts[-1] * 1e6:.2f} us", file=sys.stderr)

    # COMMITTED FIT
    if env["name"] == "tt":
        difference, key = fit_difference(params, loopmodel.read_fit())
        print(f"* model/fitted_tt.spice lies {100 * difference:.2f} % from this fit at most ({key}); "
              "`make fit` writes it again", file=sys.stderr)
        print(f"fit_file_difference_pct = {100 * difference:.3f}")

    print(f"table_error_pct = {100 * abs(table_error):.4f}")
    print(f"cold_start_us = {max(starts) * 1e6:.2f}")


def run_fit(env, folder):
    model = loopmodel.fit_model(folder, [], channels())
    params = {**model["params"], "bias_delay": loopmodel.bias_delay(folder, model)}
    loopmodel.write_fit(loopmodel.FITTED, params)
    print(f"* fitted views written to {loopmodel.FITTED}", file=sys.stderr)


def run_quick_cold_start(env, folder):
    """The model's cold start on 29.625 from the fitted views on file, with the logic."""
    params = loopmodel.read_fit()
    files = spice.write_includes(folder)[:2]
    loopmodel.compile_views(folder)
    model_files = files + [loopmodel.MODEL / "views.spice", loopmodel.MODEL / "synth_model.spice"]
    result = loopmodel.logic_case(folder, model_files, params, "cold_29625",
                                  loopmodel.CASE_LENGTH_US["cold_29625"] * 1e-6, loopmodel.LOGIC_STEP_S)
    for note in result["notes"]:
        print(f"* {note}", file=sys.stderr)
    ref_edges, errors = loopmodel.closed_loop_errors(result, env["vdd"])
    print(f"checks = {result['checks']}")
    print(f"failures = {result['failures']}")
    print(f"cold_start_us = {loopmodel.cold_start_time(result, env['vdd']) * 1e6:.2f}")
    print(f"lock_error_ps = {1e12 * measure.lock_error(errors):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", default="bench", choices=["bench", "linear", "fit", "cold-start"],
                        help="linear: the bench up to the linear loop on every landing, for the crossings")
    args = parser.parse_args()
    if args.mode in ("bench", "linear"):
        run_model_bench(spice.corner(), spice.workdir("model"), linear_only=args.mode == "linear")
    else:
        bench = {"fit": run_fit, "cold-start": run_quick_cold_start}[args.mode]
        bench(spice.corner(), spice.workdir(args.mode))


if __name__ == "__main__":
    spice.bench("model", main)
