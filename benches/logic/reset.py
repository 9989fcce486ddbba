"""Reset test of the logic in Icarus: the number of outputs and register reads left unknown after reset.

Run from the project root as `python3 -m benches.logic.reset`.
"""

import re
from pathlib import Path

from benches.logic import ROOT, LogicError, compile_sim, rtl_files, simulate

BENCH = Path(__file__).resolve().parent / "reset_test.sv"
SUMMARY = re.compile(r"^reset_test outputs (\d+) unknown (\d+)$", re.MULTILINE)
OUTPUTS = 2 * (12 + 8)  # twelve output ports and eight read addresses, in reset and after it


def unknown_outputs(folder, root=ROOT, bench=BENCH):
    """Compile and run the reset test in folder and return the count of unknown outputs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = compile_sim([bench] + rtl_files(root), "reset_test", folder / "reset_test.vvp")
    text = simulate(compiled, folder / "reset_test.log")
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise LogicError(f"reset test printed {len(found)} summary lines, see {folder / 'reset_test.log'}")
    outputs, unknown = (int(value) for value in found[0])
    if outputs != OUTPUTS:
        raise LogicError(f"reset test looked at {outputs} outputs, expected {OUTPUTS}")
    return unknown


if __name__ == "__main__":
    from snipe.spice import workdir

    print(f"unknown_outputs = {unknown_outputs(workdir('logic_reset'))}")
