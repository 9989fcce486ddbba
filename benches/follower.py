import sys

import numpy as np

from snipe import measure, spice

DECK = spice.ROOT / "benches" / "follower.sp"
RANGE_V = (0.40, 0.80)
STEP_V = 0.01
TRIM_CODES = (0, 3)


def follower_errors(folder, files, code):
    """Follower output minus pump output over the landing range, for one trim code."""
    params = dict(v_low=RANGE_V[0], v_high=RANGE_V[1], v_step=STEP_V, t0=code & 1, t1=code >> 1 & 1)
    name = f"follower_t{code}"
    spice.run(spice.fill(DECK, files, params), folder / name, name, timeout_s=600)
    table = spice.read_table(folder / name / "follower.txt")
    out, idle = table["v(out)"], table["v(xpump.idle)"]
    expected = int(round((RANGE_V[1] - RANGE_V[0]) / STEP_V)) + 1
    if out.size != expected or abs(out[0] - RANGE_V[0]) > 1e-6 or abs(out[-1] - RANGE_V[1]) > 1e-6:
        raise measure.MeasureError(f"{name}: the sweep gave {out.size} points from {out[0]:.3f} to {out[-1]:.3f} V")
    return out, idle - out


def main():
    folder = spice.workdir("follower")
    files = spice.write_includes(folder)
    worst = None
    for code in TRIM_CODES:
        out, error = follower_errors(folder, files, code)
        k = int(np.argmax(np.abs(error)))
        print(f"* trim {code}: error {1e3 * error.min():+.3f} to {1e3 * error.max():+.3f} mV, "
              f"worst at {out[k]:.2f} V", file=sys.stderr)
        if worst is None or abs(error[k]) > abs(worst):
            worst = error[k]
    print(f"follower_error_mv = {1e3 * abs(worst):.3f}")


if __name__ == "__main__":
    spice.bench("follower", main)
