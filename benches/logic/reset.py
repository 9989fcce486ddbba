"""Reset test of the logic in Icarus: the number of outputs and register reads left unknown after reset.

Run from the project root as `python3 -m benches.logic.reset`.
"""

from snipe.verilog import RESET_BENCH as BENCH, unknown_outputs

__all__ = ["BENCH", "unknown_outputs"]


if __name__ == "__main__":
    from snipe.spice import workdir

    print(f"unknown_outputs = {unknown_outputs(workdir('logic_reset'))}")
