"""The relock bench at one sign-off corner and 85 C, on the landing with the largest static error there: droop
over 200 us of standby, vmid and the oscillator's frequency after its enable at wake, and the wake path's first
error on transistors, then standby and wake in the loop model with that droop, drift and error, and with the pump
view holding that landing's static error.

Run from the project root as `SNIPE_TEMP=85 python3 -m benches.relock`.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from snipe import loopmodel, measure, spice, top, wake
from snipe.channel import REF_HZ, channels, codes

RELEASE_TRIES = 3
# Every held and stepped start of the top at 85 C stalls in Newton's search and reaches its operating point by gmin
# stepping. At ngspice's factor of 10 the dynamic stepping wandered for dozens of steps near its end, failed, and
# left it to true gmin stepping: 74 of the 97 s of CPU of a tuning run at tt. At a factor of 100, straight from
# gmin stepping, it took 5 s on the same solution (hand runs). In the header the factor of 100 failed the partial
# guess of the first wake run at slow, which the factor of 10 finds in 4 s, so it goes into the start files alone.
HELD_OPTIONS = ("gminfactor=100", "noopiter")
# The far end's sweep only has to show which end's zero is the larger. At three times the loop's step the zero at
# 0.501 V moved by 0.15 ps and a run took under half the CPU (hand runs at tt and 85 C). The sweeps that the views
# are fitted to stay at the loop's own step.
LONG_SWEEP_STEP_S = 3 * top.STEP_S
RELOCK_STEP_S = 2 * top.STEP_S


def in_parallel(*calls):
    """Each call without arguments, side by side, and their results in the order given."""
    return spice.side_by_side(lambda call: call(), [(call,) for call in calls])


def main(landing=None):
    """The bench; landing, a channel and band, takes the place of the landing with the largest static error."""
    env = spice.corner()
    folder = spice.workdir("relock")
    files = top.bench_files(folder)
    common = files[:2]
    loopmodel.compile_views(folder)
    entry = codes(loopmodel.SWEEP_CHANNEL)
    # The stepped start tried 84.5 C first and failed there for every probe run at tt, at about 35 s of CPU each,
    # and for the first wake run at fast, where 25 C failed too. The corner's own temperature served them all.
    steering = dict(temp=spice.CORNERS.get(env["name"], {}).get("temp"), options=HELD_OPTIONS)

    # PROBES ON THE SEARCH'S PATHS
    probes, starts = loopmodel.search_probes(folder, files, channels(), steering)
    vmid = starts[loopmodel.FIRST_BAND]["xs.vmid"]
    curves = {band: [point] for band, point in probes.items()}

    taken = {band: {top.BAND_PROBE_V} for band in probes}

    # A band's curve leaves out the tuning point farthest from the landing near which it is read. That moved the
    # lock point of the lowest landing by 0.3, 0.3 and 1.1 mV at tt, slow and fast, and of the highest by 1.0, 0.6
    # and 1.0 mV (the tuning runs of the sign-off run of CI on 3985911). Returns the count of points taken.
    def take_curve(band, near):
        wanted = sorted(loopmodel.BAND_POINTS_V, key=lambda v: abs(v - near))[:-1]
        jobs = [(folder, files, band, (v,), starts[band], steering) for v in wanted if v not in taken[band]]
        runs = spice.side_by_side(loopmodel.band_curve, jobs)
        curves[band] = sorted(curves[band] + [points[0] for points, _ in runs])
        taken[band].update(wanted)
        if any(b[1] <= a[1] or b[0] <= a[0] for a, b in zip(curves[band], curves[band][1:])):
            raise measure.MeasureError(f"band {band} does not tune upward: {curves[band]}")
        return len(jobs)

    # THE ENDS OF THE LANDINGS
    # The transistors' static error fell as the lock vctrl rose at all three corners, from +8.1 ps at 0.501 V to
    # -3.1 ps at 0.758 V at tt (sign-off run of CI on 3985911), so the largest lies at an end of the landings' lock
    # vctrl, and it lay at the lowest at every corner. That end's band takes the full curve first, and lends its
    # shape to the bands measured at their probe alone.
    deepest, shape_band = loopmodel.deepest_landing(probes, vmid, channels())
    take_curve(shape_band, top.BAND_PROBE_V + (codes(deepest)["f_out_hz"] - probes[shape_band][1])
               / loopmodel.PROBE_KVCO_HZ_V)
    while True:
        estimates = loopmodel.borrowed_curves(curves, shape_band)
        landed, low, high = loopmodel.landing_ends(estimates, vmid, channels())
        if not take_curve(low[1], landed[low]["vctrl"]):
            break
    print("* landings: " + ", ".join(f"{n_frac:.3f} on band {band} at {place['vctrl']:.3f} V"
                                     for (n_frac, band), place in sorted(landed.items())), file=sys.stderr)

    # OSCILLATOR START AT WAKE
    # vmid and the tank's frequency after the enable on the chosen landing, with vctrl held. The long run goes on
    # beside the sweeps, the fit and the standby runs. The lowest landing was chosen at every corner so far (the
    # sign-off run of CI on b2d236f), so its run starts before the detector's zeros at the ends decide, and another
    # landing takes a run of its own once it is chosen.
    background = ThreadPoolExecutor(2)

    def start_at(place):
        return background.submit(wake.oscillator_start, folder / f"start_b{place['band']}", common, place["band"],
                                 place["vctrl"])

    # the sweeps that the views are fitted to, and that give a landing's static error
    def view_sweeps(place, c_vctrl):
        vctrl = place["vctrl"]
        return (lambda: top.detector_curve(folder / f"zero_{vctrl:.3f}", common, entry, vctrl, c_vctrl),
                lambda: top.detector_curve(folder / f"boost_{vctrl:.3f}", common, entry, vctrl, c_vctrl, fast=1))

    # a landing away from the shape band: its own curve, then its place, varactor load and the views' sweeps
    def own_sweeps(key):
        nonlocal estimates, landed
        if take_curve(key[1], landed[key]["vctrl"]):
            estimates = loopmodel.borrowed_curves(curves, shape_band)
            landed, _, _ = loopmodel.landing_ends(estimates, vmid, channels())
            if key not in landed:
                raise measure.MeasureError(f"{key[0]:.3f} no longer lands on band {key[1]} on its own curve")
        own = landed[key]
        load = top.varactor_load(folder, files, own["band"], own["vctrl"])
        return (own, load, *in_parallel(*view_sweeps(own, load)))

    if landing is None:
        # Sweeps at the lowest end for the views and its static error, and at the highest end for its zero alone
        place = landed[low]
        early = start_at(place)
        c_vctrl = top.varactor_load(folder, files, place["band"], place["vctrl"])
        far = landed[high]["vctrl"]
        coarse, boost, check = in_parallel(
            *view_sweeps(place, c_vctrl),
            lambda: top.detector_curve(folder / f"check_{far:.3f}", common, entry, far, c_vctrl,
                                       tstep=LONG_SWEEP_STEP_S))
        zeros = {low: top.detector_zero(coarse), high: top.detector_zero(check)}
        print("* detector zeros at the ends: " + ", ".join(
            f"{n_frac:.3f} on band {band} at {landed[n_frac, band]['vctrl']:.3f} V {zero * 1e12:+.1f} ps"
            for (n_frac, band), zero in zeros.items()), file=sys.stderr)
        chosen, band = loopmodel.worst_static(zeros)

        # the highest end, where its zero is the larger, takes its own curve and sweeps
        if (chosen, band) == high:
            place, c_vctrl, coarse, boost = own_sweeps(high)
            started = start_at(place)
        else:
            started = early
    else:
        # a landing named on the command line takes its own curve and sweeps
        chosen, band = landing
        if landing not in landed:
            raise measure.MeasureError(f"{chosen:.3f} does not land on band {band}")
        place, c_vctrl, coarse, boost = own_sweeps(landing)
        started = start_at(place)
    background.shutdown(wait=False)

    # THE CHOSEN LANDING'S STATIC ERROR
    # A channel near the middle between two bands at vmid lands on either, as the search's counts fall; the case
    # overrides the search with the chosen band, which the logic's BAND register allows.
    channel = codes(chosen)
    defines = [f"RELOCK_EIGHTHS={round((chosen - 29) * 8)}", f"RELOCK_BAND={band}"]
    fine, window, bias_delay = in_parallel(
        lambda: top.fine_curve(folder / f"fine_{place['vctrl']:.3f}", common, entry, place["vctrl"], c_vctrl, coarse),
        lambda: top.lock_window(folder, common),
        lambda: loopmodel.bias_delay(folder, dict(common=common)))
    pattern = measure.phase_pattern(channel["s"], channel["f"], channel["f_out_hz"])
    static = measure.pattern_response(*top.merged_sweep(coarse, fine), pattern)["zero"]
    print(f"* relock on {chosen:.3f}, band {band}: lock point {place['vctrl']:.3f} V, static error "
          f"{static * 1e12:+.1f} ps", file=sys.stderr)

    # VIEWS AT THE CHOSEN LANDING
    params, fit = loopmodel.fitted_views(folder, files, entry, curves, place, c_vctrl, coarse, boost, window)
    print(loopmodel.fit_note(fit, params, window), file=sys.stderr)
    model_files = common + [loopmodel.MODEL / "views.spice", loopmodel.MODEL / "synth_model.spice"]
    params["bias_delay"] = bias_delay

    # The view takes the channel's codes and lock point, and its constant current moves its zero over the channel's
    # phase pattern to the transistors' static error there.
    params.update(top.deck_params(channel, place["band"], place["vctrl"]))
    params["i_off"] += REF_HZ * loopmodel.charge_shift_for_error(fit, pattern, static)

    # TRANSISTOR STANDBY AND WAKE
    held = wake.droop(folder / "droop", common, place["vctrl"], band=place["band"])
    path = wake.wake_errors(folder / "wake", common, place["band"], place["vctrl"], n_frac=chosen,
                            steering=steering)
    error = path["worst"]
    print("* droop over 200 us: " + ", ".join(f"{node} {change * 1e3:+.2f} mV"
                                             for node, change in held["changes"].items())
          + f"; leakage {held['leakage'] * 1e9:.2f} nA", file=sys.stderr)
    print("* wake errors at four oscillator phases: "
          + ", ".join(f"{value * 1e12:.1f}" for value in path["errors"]) + " ps", file=sys.stderr)

    start = started.result()
    print("* oscillator after its enable, against its "
          f"{start['settled'] / 1e9:.6f} GHz at the run's end: " + ", ".join(
              f"{when * 1e9:.0f} ns {offset / 1e6:+.2f}" for when, offset in zip(start["times"], start["drift"]))
          + f" MHz; vmid {start['vmid_standby']:.4f} V in standby, {start['vmid_peak'] * 1e3:+.1f} mV from it at most "
          f"after the enable, {start['vmid_end']:.4f} V at the end", file=sys.stderr)

    # MODEL
    # The view takes the transistors' drift from the model's own enable on (benches/wake_drift.spice).
    params.update(loopmodel.wake_drift_params(start["times"], start["drift"]))
    # The release delay comes from a run of the view alone at the transistor step. A run whose first error after wake
    # misses the transistors' by more than the agreement moves the delay by the miss and runs again, at most
    # RELEASE_TRIES times. The relock run takes twice the loop's step: at the model's long step of 33 ps the loop at
    # fast settled 46 ps from the reference edges, on a landing where the view's zero over the channel's pattern lies
    # at 22 ps, and the lock window never qualified after wake; at 6.6 and 3.3 ps it relocked, the mean errors of the
    # two runs within 3 ps of each other after wake (doc/failures.rst).
    params["release_delay"] = loopmodel.model_release_delay(folder, model_files, params, error)
    params["droop_v"] = held["changes"]["zero"]
    misses = []
    for _ in range(RELEASE_TRIES):
        result = loopmodel.logic_case(folder, model_files + [loopmodel.DROOP_INCLUDE, loopmodel.WAKE_DRIFT_INCLUDE],
                                      params, "relock", loopmodel.RELOCK_LENGTH_S, step=RELOCK_STEP_S,
                                      defines=defines)
        if result["failures"]:
            raise measure.MeasureError("relock: the harness found failures: " + "; ".join(result["notes"]))
        woke = [float(value) * 1e-6 for value in loopmodel.WAKE_NOTE.findall(result["text"])]
        if len(woke) != 1:
            raise measure.MeasureError(f"relock: {len(woke)} wake notes")
        own = loopmodel.wake_error_after(result, env["vdd"], woke[0])
        misses.append(own - error)
        if abs(own - error) <= loopmodel.WAKE_AGREEMENT_S:
            break
        params["release_delay"] -= own - error
        if not loopmodel.MODEL_RELEASE_BASE_S <= params["release_delay"] < loopmodel.MODEL_RELEASE_BASE_S + 1 / REF_HZ:
            break
    print("* the model's first error after wake against the transistors': "
          + ", ".join(f"{miss * 1e12:+.1f}" for miss in misses) + " ps", file=sys.stderr)
    if abs(own - error) > loopmodel.WAKE_AGREEMENT_S:
        raise measure.MeasureError(f"relock: the model woke with {own * 1e12:.1f} ps against the transistors' "
                                   f"{error * 1e12:.1f} ps")
    moved = loopmodel.standby_droop(result, env["vdd"], woke[0])
    if abs(moved - held["changes"]["zero"]) > loopmodel.DROOP_AGREEMENT * abs(held["changes"]["zero"]) + 0.2e-3:
        raise measure.MeasureError(f"relock: the held filter moved {moved * 1e3:.2f} mV in the model against "
                                   f"{held['changes']['zero'] * 1e3:.2f} mV on transistors")
    locked = loopmodel.vctrl_before_standby(result, env["vdd"], woke[0])
    again = loopmodel.band_at_lock(estimates, top.BAND_PROBE_V, channel["f_out_hz"], locked)
    if again["band"] != band:
        raise measure.MeasureError(f"relock: the model locked at {locked:.3f} V on band {again['band']}, not {band}")
    ref_edges, errors = loopmodel.closed_loop_errors(result, env["vdd"])
    after = ref_edges > woke[0]
    settled = measure.settling_time(ref_edges[after], errors[after], loopmodel.LOCK_WINDOW_S)
    print(f"* the model locked at {locked:.3f} V before standby", file=sys.stderr)
    print(f"channel = {chosen:.3f}")
    print(f"band = {band}")
    print(f"static_error_ps = {static * 1e12:.1f}")
    print(f"droop_mv = {held['changes']['vctrl'] * 1e3:.3f}")
    print(f"leakage_na = {held['leakage'] * 1e9:.3f}")
    print(f"wake_error_ps = {error * 1e12:.1f}")
    print(f"model_wake_error_ps = {own * 1e12:.1f}")
    print(f"model_droop_mv = {moved * 1e3:.3f}")
    print(f"relock_us = {(settled - woke[0]) * 1e6:.3f}")
    print(f"wake_vmid_mv = {abs(start['vmid_move']) * 1e3:.2f}")
    print(f"wake_drift_mhz = {abs(start['drift_move']) / 1e6:.3f}")
    print(f"wake_drift_peak_mhz = {start['drift_peak'] / 1e6:.3f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="The relock bench at SNIPE_CORNER and SNIPE_TEMP.")
    parser.add_argument("--landing", nargs=2, type=float, metavar=("CHANNEL", "BAND"),
                        help="a hand run on this landing in place of the one with the largest static error")
    args = parser.parse_args()
    spice.bench("relock", lambda: main(None if args.landing is None
                                       else (args.landing[0], int(args.landing[1]))))
