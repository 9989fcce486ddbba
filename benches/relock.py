"""The relock bench at one sign-off corner and 85 C, on the channel with the largest static error there: droop
over 200 us of standby and the wake path's first error on transistors, then standby and wake in the loop model
with that droop and error, and with the pump view holding that channel's static error.

Run from the project root as `SNIPE_TEMP=85 python3 -m benches.relock`.
"""

import sys

from snipe import loopmodel, measure, spice, top, wake
from snipe.channel import REF_HZ, channels, codes

RELEASE_TRIES = 3


def main():
    env = spice.corner()
    folder = spice.workdir("relock")
    model = loopmodel.fit_model(folder, [], channels())
    common = model["common"]

    # THE LANDING WITH THE LARGEST STATIC ERROR
    # A channel near the middle between two bands at vmid lands on either, as the search's counts fall; the case
    # overrides the search with the chosen band, which the logic's BAND register allows.
    spread = loopmodel.channel_errors(folder, model, channels())
    chosen, band = loopmodel.worst_static(spread["errors"])
    place, static = spread["landed"][chosen, band], spread["errors"][chosen, band]
    channel = codes(chosen)
    defines = [f"RELOCK_EIGHTHS={round((chosen - 29) * 8)}", f"RELOCK_BAND={band}"]
    print("* static errors: " + ", ".join(f"{n_frac:.3f} on band {code} {error * 1e12:+.1f} ps"
                                          for (n_frac, code), error in spread["errors"].items()), file=sys.stderr)
    print(f"* relock on {chosen:.3f}, band {band}: lock point {place['vctrl']:.3f} V, static error "
          f"{static * 1e12:+.1f} ps", file=sys.stderr)
    params = {**model["params"], "bias_delay": loopmodel.bias_delay(folder, model)}

    # The view takes the channel's codes and lock point, and its constant current moves its zero over the channel's
    # phase pattern to the transistors' static error there.
    params.update(top.deck_params(channel, place["band"], place["vctrl"]))
    pattern = measure.phase_pattern(channel["s"], channel["f"], channel["f_out_hz"])
    params["i_off"] += REF_HZ * loopmodel.charge_shift_for_error(model["fit"], pattern, static)

    # TRANSISTOR STANDBY AND WAKE
    held = wake.droop(folder / "droop", common, place["vctrl"], band=place["band"])
    path = wake.wake_errors(folder / "wake", common, place["band"], place["vctrl"], n_frac=chosen)
    error = path["worst"]
    print("* droop over 200 us: " + ", ".join(f"{node} {change * 1e3:+.2f} mV"
                                             for node, change in held["changes"].items())
          + f"; leakage {held['leakage'] * 1e9:.2f} nA", file=sys.stderr)
    print("* wake errors at four oscillator phases: "
          + ", ".join(f"{value * 1e12:.1f}" for value in path["errors"]) + " ps", file=sys.stderr)

    # MODEL
    # The release delay comes from a run of the view alone at the transistor step; the relock run, at the long step
    # of 33 ps, woke 20 to 36 ps later than that run at tt and 85 C. A run whose first error after wake misses the
    # transistors' by more than the agreement moves the delay by the miss and runs again, at most RELEASE_TRIES times.
    params["release_delay"] = loopmodel.model_release_delay(folder, model["model_files"], params, error)
    params["droop_v"] = held["changes"]["zero"]
    misses = []
    for _ in range(RELEASE_TRIES):
        result = loopmodel.logic_case(folder, model["model_files"] + [loopmodel.DROOP_INCLUDE], params, "relock",
                                      loopmodel.RELOCK_LENGTH_S, defines=defines)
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
    again = loopmodel.band_at_lock(model["curves"], top.BAND_PROBE_V, channel["f_out_hz"], locked)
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


if __name__ == "__main__":
    spice.bench("relock", main)
