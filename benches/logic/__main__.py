"""The logic bench: the reset test, and the harness's cases around the loop model fitted at tt, side by side.

Run from the project root as `python3 -m benches.logic`.
"""

import sys

from snipe import loopmodel, spice
from snipe.verilog import unknown_outputs


def main():
    folder = spice.workdir("logic")
    unknown = unknown_outputs(folder / "reset")
    model = loopmodel.fit_model(folder, [], loopmodel.LOGIC_CHANNELS)
    params = {**model["params"], "bias_delay": loopmodel.bias_delay(folder, model)}
    jobs = [(folder, model["model_files"], params, case, length * 1e-6, loopmodel.LOGIC_STEP_S)
            for case, length in loopmodel.CASE_LENGTH_US.items()]
    results = spice.side_by_side(loopmodel.logic_case, jobs)
    for result in results:
        print(f"* {result['case']}: {result['checks']} checks, {result['failures']} failures", file=sys.stderr)
        for note in result["notes"]:
            print(f"*   {note}", file=sys.stderr)
    print(f"cases = {len(results)}")
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    spice.bench("logic", main)
