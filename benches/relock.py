"""The relock bench at one sign-off corner and 85 C: droop over 200 us of standby and the wake path's first error
on transistors, then standby and wake in the loop model with that droop and error.

Run from the project root as `SNIPE_TEMP=85 python3 -m benches.relock`.
"""

import sys

from snipe import loopmodel, measure, spice, wake


def main():
    env = spice.corner()
    folder = spice.workdir("relock")
    model = loopmodel.fit_model(folder, [], [loopmodel.SWEEP_CHANNEL])
    landed, common = model["landed"], model["common"]
    params = {**model["params"], "bias_delay": loopmodel.bias_delay(folder, model)}

    # TRANSISTOR STANDBY AND WAKE
    held = wake.droop(folder / "droop", common, landed["vctrl"], band=landed["band"])
    path = wake.wake_errors(folder / "wake", common, landed["band"], landed["vctrl"])
    error = path["worst"]
    print("* droop over 200 us: " + ", ".join(f"{node} {change * 1e3:+.2f} mV"
                                             for node, change in held["changes"].items())
          + f"; leakage {held['leakage'] * 1e9:.2f} nA", file=sys.stderr)
    print("* wake errors at four oscillator phases: "
          + ", ".join(f"{value * 1e12:.1f}" for value in path["errors"]) + " ps", file=sys.stderr)

    # MODEL
    params["release_delay"] = loopmodel.model_release_delay(folder, model["model_files"],
                                                            {**params, "vctrl": landed["vctrl"]}, error)
    params["droop_v"] = held["changes"]["zero"]
    result = loopmodel.logic_case(folder, model["model_files"] + [loopmodel.DROOP_INCLUDE], params, "relock",
                                  loopmodel.RELOCK_LENGTH_S)
    if result["failures"]:
        raise measure.MeasureError("relock: the harness found failures: " + "; ".join(result["notes"]))
    woke = [float(value) * 1e-6 for value in loopmodel.WAKE_NOTE.findall(result["text"])]
    if len(woke) != 1:
        raise measure.MeasureError(f"relock: {len(woke)} wake notes")
    own = loopmodel.wake_error_after(result, env["vdd"], woke[0])
    if abs(own - error) > loopmodel.WAKE_AGREEMENT_S:
        raise measure.MeasureError(f"relock: the model woke with {own * 1e12:.1f} ps against the transistors' "
                                   f"{error * 1e12:.1f} ps")
    moved = loopmodel.standby_droop(result, env["vdd"], woke[0])
    if abs(moved - held["changes"]["zero"]) > loopmodel.DROOP_AGREEMENT * abs(held["changes"]["zero"]) + 0.2e-3:
        raise measure.MeasureError(f"relock: the held filter moved {moved * 1e3:.2f} mV in the model against "
                                   f"{held['changes']['zero'] * 1e3:.2f} mV on transistors")
    ref_edges, errors = loopmodel.closed_loop_errors(result, env["vdd"])
    after = ref_edges > woke[0]
    settled = measure.settling_time(ref_edges[after], errors[after], loopmodel.LOCK_WINDOW_S)
    print(f"droop_mv = {held['changes']['vctrl'] * 1e3:.3f}")
    print(f"leakage_na = {held['leakage'] * 1e9:.3f}")
    print(f"wake_error_ps = {error * 1e12:.1f}")
    print(f"model_wake_error_ps = {own * 1e12:.1f}")
    print(f"model_droop_mv = {moved * 1e3:.3f}")
    print(f"relock_us = {(settled - woke[0]) * 1e6:.3f}")


if __name__ == "__main__":
    spice.bench("relock", main)
