"""The harness's cases around the behavioural stand-in of the loop, a fast check of the logic in Icarus alone.

Run from the project root as `python3 -m benches.logic.standin`. The figures of the logic bench come from the
harness inside the loop model, not from this stand-in.
"""

import re
import sys
from pathlib import Path

from snipe.spice import side_by_side
from snipe.verilog import ROOT, LogicError, compile_sim, rtl_files, simulate, unknown_outputs

CASES = (
    "cold_29000", "cold_29625", "cold_30250", "search_fails", "channel_moves", "write_refused", "after_f0",
    "standby_wake", "standby_search", "standby_write", "frequency_step", "reference_stop", "reset_mid",
    "window_wrap", "write_sweep_sample", "standby_sweep_sample", "gap_sample",
)
SWEEPS = ("write_sweep", "wake_write_sweep", "standby_sweep", "gap_sweep_15", "gap_sweep_40", "gap_sweep_80",
          "gap_sweep_120")
SUMMARY = re.compile(r"^logic_case (\S+) checks (\d+) failures (\d+)$", re.MULTILINE)
FAILURE = re.compile(r"^logic_fail .*$", re.MULTILINE)
SWEEP_CYCLE = re.compile(r"^logic_sweep (\S+) cycle (\d+)$", re.MULTILINE)
SPAN = re.compile(r"^logic_span (\S+) (\d+)$", re.MULTILINE)


def sources(root=ROOT):
    return [root / "benches" / "logic" / "harness.sv", root / "tests" / "cases" / "loop_standin.sv"] + rtl_files(root)


def compile_case(case, folder, root=ROOT):
    if case not in CASES + SWEEPS:
        raise LogicError(f"unknown case {case}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return compile_sim(sources(root), "standin_top", folder / f"{case}.vvp", defines=[f'CASE="{case}"'])


def outcome(case, text, log):
    """Checks, failures and failure lines of one run's output; a run without its single summary raises."""
    found = SUMMARY.findall(text)
    if len(found) != 1 or found[0][0] != case:
        raise LogicError(f"{case}: no single summary line, see {log}")
    checks, failures = int(found[0][1]), int(found[0][2])
    if checks == 0:
        raise LogicError(f"{case}: no check was made, see {log}")
    return dict(case=case, checks=checks, failures=failures, lines=FAILURE.findall(text))


def run_case(case, folder, root=ROOT, timeout_s=60):
    """Compile and run one case in folder and return its checks, failures and failure lines."""
    if case not in CASES:
        raise LogicError(f"unknown case {case}")
    compiled = compile_case(case, folder, root)
    log = Path(folder) / f"{case}.log"
    return outcome(case, simulate(compiled, log, timeout_s), log)


def run_all(folder, root=ROOT):
    return side_by_side(run_case, [(case, Path(folder) / case, root) for case in CASES])


# SWEEPS
def sweep_point(case, compiled, cycle, timeout_s=60):
    """One run of a compiled sweep with its write on the given lclk edge; 0 runs without it and adds the span."""
    log = Path(compiled).parent / f"{case}_{cycle}.log"
    text = simulate(compiled, log, timeout_s, plusargs=[f"cycle={cycle}"])
    result = outcome(case, text, log)
    taken = SWEEP_CYCLE.findall(text)
    if taken != [(case, str(cycle))]:
        raise LogicError(f"{case}: the run does not report edge {cycle}, see {log}")
    if cycle == 0:
        spans = SPAN.findall(text)
        if len(spans) != 1 or spans[0][0] != case:
            raise LogicError(f"{case}: no single span line, see {log}")
        result["span"] = int(spans[0][1])
    result["cycle"] = cycle
    return result


def sweep(case, folder, root=ROOT, timeout_s=60):
    """Every lclk edge of a sweep's span, from one compiled simulation, side by side.

    Returns the span, the runs in edge order, and the edges whose runs failed a check.
    """
    if case not in SWEEPS:
        raise LogicError(f"unknown sweep {case}")
    compiled = compile_case(case, folder, root)
    reference = sweep_point(case, compiled, 0, timeout_s)
    if reference["failures"]:
        raise LogicError(f"{case}: the run without the write failed: {reference['lines']}")
    span = reference["span"]
    points = side_by_side(sweep_point, [(case, compiled, cycle, timeout_s) for cycle in range(1, span + 1)])
    return dict(case=case, span=span, reference=reference, points=points,
                failing=[point["cycle"] for point in points if point["failures"]])


# BENCH
def reset_or_case(name, folder, root):
    return unknown_outputs(folder, root) if name == "reset" else run_case(name, folder, root)


def bench(folder, root=ROOT):
    """The reset test and every case side by side in folder; anything that cannot run raises."""
    folder = Path(folder)
    jobs = [("reset", folder / "reset", root)] + [(case, folder / case, root) for case in CASES]
    results = side_by_side(reset_or_case, jobs)
    return dict(unknown_outputs=results[0], results=results[1:])


def main():
    from snipe.spice import cpu_minutes, workdir

    try:
        figures = bench(workdir("standin"))
    except (LogicError, OSError) as error:
        print(f"stand-in bench failed: {error}", file=sys.stderr)
        return 1
    results = figures["results"]
    print(f"{'case':22} {'checks':>6} {'failures':>8}", file=sys.stderr)
    for result in results:
        print(f"{result['case']:22} {result['checks']:6} {result['failures']:8}", file=sys.stderr)
        for line in result["lines"]:
            print(f"    {line}", file=sys.stderr)
    print(f"cases = {len(results)}")
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
