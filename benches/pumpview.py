"""Detector and pump view of the loop model against the transistors at one sign-off corner: the kinked fit's
slopes and offset at every trim code, and the slope about the zero at the sweep channel's code.

Run from the project root as `python3 -m benches.pumpview`.
"""

import sys

from snipe import loopmodel, spice, top
from snipe.channel import codes

BAND = 4
VCTRL_V = 0.6
# the view's detector takes its edges at the analog time points, so its charge per cycle scatters by about 0.1 fC,
# twice the transistors'; it sweeps the same span in five times as many cycles, which take seconds
VIEW_STEP_S = top.SWEEP_STEP_S / 5
VIEW_CYCLES = 5 * (top.SWEEP_CYCLES - 1) + 1
VIEW_FINE_STEP_S = 1e-12
VIEW_FINE_CYCLES = round(2 * top.FINE_REACH_S / VIEW_FINE_STEP_S) + 1  # 71 cycles over the fine reach's span
# The view's detector edges fall on the analog time points, so at the loop's step its charge against phase is a
# staircase of 3.3 ps treads, and a least-squares slope over 50 ps about the zero read 3 to 5 % low at every corner
# (doc/failures.rst). Its sweeps run at a quarter of that step.
VIEW_TSTEP_S = top.STEP_S / 4


def placeholder_oscillator():
    """Values for the oscillator view's card, which the views file holds but the sweep deck does not use."""
    params = dict(osc_v0=VCTRL_V)
    for band in range(8):
        params.update({f"osc_f0_{band}": 6e9, f"osc_k1_{band}": 0.0, f"osc_k2_{band}": 0.0, f"osc_k3_{band}": 0.0})
    return params


def main():
    folder = spice.workdir("pumpview")
    files = top.bench_files(folder)
    common = files[:2]
    model_files = common + [loopmodel.MODEL / "views.spice", loopmodel.MODEL / "synth_model.spice"]
    entry = codes(loopmodel.SWEEP_CHANNEL)

    # TRANSISTOR SWEEPS
    c_vctrl = top.varactor_load(folder, files, BAND, VCTRL_V)
    trims = range(loopmodel.PUMP_TRIM_CODES)
    sweeps = spice.side_by_side(loopmodel.transistor_sweep,
                                    [(folder, common, trim, VCTRL_V, c_vctrl) for trim in trims])

    # VIEW FITTED AT THE CHANNEL'S CODE
    params, fit = loopmodel.pump_params(entry, sweeps[entry["trim"]], c_vctrl)
    params.update(placeholder_oscillator(), bias_delay=1e-12, release_delay=1e-12, window=loopmodel.NEAR_WINDOW_S)
    worst_slope, worst_offset = 0.0, 0.0
    views = {}
    for trim, sweep in zip(trims, sweeps):
        view = views[trim] = loopmodel.view_sweep(folder, model_files, params, trim, VCTRL_V, sweep["phase"][0],
                                                  VIEW_STEP_S, VIEW_CYCLES, tstep=VIEW_TSTEP_S)
        slope_pct, offset_pct, mine = loopmodel.pump_agreement((sweep["phase"], sweep["charge"]), view, fit["kink"])
        worst_slope = max(worst_slope, slope_pct)
        worst_offset = max(worst_offset, offset_pct)
        print(f"* trim {trim}: transistor slopes up {mine['up'] * 1e6:.1f} uA, dn {mine['dn'] * 1e6:.1f} uA; "
              f"view against them {slope_pct:.2f} % in slope, {offset_pct:.2f} % in offset", file=sys.stderr)
    # SLOPE ABOUT THE ZERO
    # a fine sweep of 5 ps steps about the zero at the channel's code, on the transistors and on the view (review N2)
    coarse = sweeps[entry["trim"]]
    fine = top.fine_curve(folder / "fine", common, entry, VCTRL_V, c_vctrl, coarse)
    # the view's fine sweep spans the same reach about its own zero in 1 ps steps
    view_coarse = views[entry["trim"]]
    view_zero = top.detector_zero(dict(phase=view_coarse[0], charge=view_coarse[1]))
    delay = view_coarse[0][0] - coarse["phase"][0] - VIEW_STEP_S  # measured against the applied first phase
    first = view_zero - top.FINE_REACH_S - VIEW_FINE_STEP_S - delay
    view_fine = loopmodel.view_sweep(folder, model_files, params, entry["trim"], VCTRL_V, first, VIEW_FINE_STEP_S,
                                     VIEW_FINE_CYCLES, name="view_fine", tstep=VIEW_TSTEP_S)
    lock_pct, mine, theirs = loopmodel.lock_slope_agreement(
        top.merged_sweep(coarse, fine),
        top.merged_sweep(dict(phase=view_coarse[0], charge=view_coarse[1]), dict(phase=view_fine[0],
                                                                                   charge=view_fine[1])))
    worst_slope = max(worst_slope, lock_pct)
    print(f"* slope about the zero at trim {entry['trim']}: transistors {mine * 1e6:.1f} uA, view {theirs * 1e6:.1f} "
          f"uA, {lock_pct:.2f} %", file=sys.stderr)
    print(f"* view fitted at trim {entry['trim']}: up {fit['up'] * 1e6:.1f} uA, dn {fit['dn'] * 1e6:.1f} uA, kink "
          f"{fit['kink'] * 1e12:.1f} ps, band {BAND} at {VCTRL_V} V", file=sys.stderr)
    print(f"pump_slope_error_pct = {worst_slope:.2f}")
    print(f"pump_offset_error_pct = {worst_offset:.2f}")


if __name__ == "__main__":
    spice.bench("pump view", main)
