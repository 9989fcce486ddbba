"""The harness cases around the behavioural stand-in of the loop, a fast check of the logic in Icarus alone.

Run from the project root as `python3 -m benches.logic.standin`. The figures of the logic bench come from the
harness inside the loop model, not from this stand-in.
"""

import re
from pathlib import Path

from benches.logic import ROOT, LogicError, compile_sim, rtl_files, simulate

CASES = (
    "cold_29000", "cold_29625", "cold_30250", "search_fails", "channel_moves", "write_refused", "after_f0",
    "standby_wake", "standby_search", "standby_write", "frequency_step", "reference_stop", "reset_mid",
    "window_wrap",
)
SUMMARY = re.compile(r"^logic_case (\S+) checks (\d+) failures (\d+)$", re.MULTILINE)
FAILURE = re.compile(r"^logic_fail .*$", re.MULTILINE)


def sources(root=ROOT):
    return [root / "benches" / "logic" / "harness.sv", root / "tests" / "cases" / "loop_standin.sv"] + rtl_files(root)


def run_case(case, folder, root=ROOT, timeout_s=60):
    """Compile and run one case in folder and return its checks, failures and failure lines."""
    if case not in CASES:
        raise LogicError(f"unknown case {case}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = compile_sim(sources(root), "standin_top", folder / f"{case}.vvp", defines=[f'CASE="{case}"'])
    text = simulate(compiled, folder / f"{case}.log", timeout_s)
    found = SUMMARY.findall(text)
    if len(found) != 1 or found[0][0] != case:
        raise LogicError(f"{case}: no single summary line, see {folder / (case + '.log')}")
    checks, failures = int(found[0][1]), int(found[0][2])
    if checks == 0:
        raise LogicError(f"{case}: no check was made")
    return dict(case=case, checks=checks, failures=failures, lines=FAILURE.findall(text))


def run_all(folder, root=ROOT):
    return [run_case(case, Path(folder) / case, root) for case in CASES]


if __name__ == "__main__":
    from snipe.spice import workdir

    results = run_all(workdir("logic_standin"), ROOT)
    print(f"{'case':16} {'checks':>6} {'failures':>8}")
    for result in results:
        print(f"{result['case']:16} {result['checks']:6} {result['failures']:8}")
        for line in result["lines"]:
            print(f"    {line}")
