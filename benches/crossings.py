import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from snipe import spice

ROOT = spice.ROOT
BUILD = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"
CONFIG = ROOT / "signoff" / "snipe.toml"

CROSSINGS = ("slow_cold", "fast_hot", "slow_rc_best", "fast_rc_worst")

# longest first, so that two workers finish close together
BENCHES = {
    "model": ["-m", "benches.model", "linear"],
    "divider": ["-m", "benches.divider"],
    "vco": ["-m", "benches.vco"],
    "pump": ["-m", "benches.pump"],
    "outbuf": ["-m", "benches.outbuf"],
}
WORKERS = 2
# the model bench runs only its linear loop here, with the crossing's own band table and detector sweeps, so its
# other figures are not expected
PRINTED = {"model": ("bw_min_mhz", "bw_max_mhz", "peaking_db", "phase_margin_min_deg")}
TIMEOUT_FACTOR = 3     # times the bench's minutes in the sign-off configuration
DEFAULT_MINUTES = 10   # a bench with no minutes in the configuration
POLL_S = 2.0

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")


class CrossingError(RuntimeError):
    pass


# LIMITS
def limits(config_path=CONFIG):
    """Rows of the sign-off configuration and the locked file it includes, by figure."""
    config_path = Path(config_path)
    with config_path.open("rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    if "include" in config:
        included = ROOT / config["include"]
        with included.open("rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    by_figure = {}
    for row in rows:
        if "figure" not in row or "name" not in row:
            raise CrossingError(f"{config_path}: a spec row without figure or name: {row}")
        if "min" not in row and "max" not in row:
            raise CrossingError(f"{config_path}: row {row['name']} has neither min nor max")
        for key in ("min", "max"):
            if key in row and (isinstance(row[key], bool) or not isinstance(row[key], (int, float))):
                raise CrossingError(f"{config_path}: row {row['name']} has {key} = {row[key]!r}")
        by_figure.setdefault(row["figure"], []).append(row)
    return by_figure


def applies(row, crossing):
    """Whether a row holds at a crossing: not one limited to named corners, mismatch samples or other temperatures."""
    if "corners" in row and crossing not in row["corners"]:
        return False
    if row.get("samples"):
        return False
    temps = row.get("at", {}).get("temp")
    return temps is None or spice.CORNERS[crossing]["temp"] in [float(temp) for temp in temps]


def judge(value, rows):
    """Limit text and verdict of one figure against its rows; no row gives no verdict."""
    texts = []
    missed = False
    for row in rows:
        unit = f" {row['unit']}" if row.get("unit") else ""
        stretch = " (stretch)" if row.get("stretch") else ""
        if "min" in row:
            texts.append(f"at least {row['min']:g}{unit}{stretch}")
            missed |= value < row["min"]
        if "max" in row:
            texts.append(f"at most {row['max']:g}{unit}{stretch}")
            missed |= value > row["max"]
    if not rows:
        return "", "no limit"
    return "; ".join(dict.fromkeys(texts)), "miss" if missed else "met"


# BENCH RUNS
def read_figures(text):
    """name = value lines of a bench's standard output; anything else there is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise CrossingError(f"unparsed output line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise CrossingError(f"unparsed value in {line.strip()!r}") from error
        if not math.isfinite(value):
            raise CrossingError(f"{match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def minutes(bench, config_path=CONFIG):
    with Path(config_path).open("rb") as handle:
        entries = tomllib.load(handle).get("bench", [])
    for entry in entries:
        if entry.get("name") == bench and "minutes" in entry:
            return float(entry["minutes"])
    return float(DEFAULT_MINUTES)


def bench_environment(crossing, folder):
    """The parent's environment with the corner set by name and no sign-off run's settings."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.pop("SNIPE_TEMP", None)
    env.update(SNIPE_CORNER=crossing, OMP_NUM_THREADS="1")
    # workdir() takes the run folder from SIGNOFF_DIR; this puts every file of the run in the crossing's folder
    env["SIGNOFF_DIR"] = str(folder)
    return env


def run_bench(crossing, bench, command, timeout_s, build=BUILD):
    """One bench at one crossing in its own folder: figures, or the error that stopped it, and its time."""
    folder = Path(build) / crossing / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    result = dict(crossing=crossing, bench=bench, figures={}, error=None, cpu_s=0.0, wall_s=0.0)
    start = time.monotonic()
    timed_out = False
    with (folder / "stdout.txt").open("w") as out, (folder / "stderr.txt").open("w") as err:
        process = subprocess.Popen([sys.executable, *command], cwd=ROOT, env=bench_environment(crossing, folder),
                                   stdout=out, stderr=err, start_new_session=True)
        # wait4 rather than wait, so that the CPU time of the bench and its ngspice runs is kept
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout_s:
                os.killpg(process.pid, signal.SIGKILL)
                pid, status, usage = os.wait4(process.pid, 0)
                timed_out = True
                break
            time.sleep(POLL_S)
        process.returncode = os.waitstatus_to_exitcode(status)
    result["wall_s"] = time.monotonic() - start
    result["cpu_s"] = usage.ru_utime + usage.ru_stime

    stdout = (folder / "stdout.txt").read_text()
    stderr = (folder / "stderr.txt").read_text()
    try:
        result["figures"] = read_figures(stdout)
    except CrossingError as error:
        result["error"] = str(error)
    if timed_out:
        result["error"] = f"ran past {timeout_s / 60:g} min"
    elif process.returncode != 0:
        result["error"] = f"exit {process.returncode}: {last_error(stderr)}"
    elif not result["figures"] and not result["error"]:
        result["error"] = "no figures printed"
    return result


# TABLE
def escape(text):
    """Text with the marks that reStructuredText would read as markup escaped."""
    return re.sub(r"[\\`*|]|_(?=\s|$)", lambda match: "\\" + match.group(0), str(text))


def rows_of(result, by_figure):
    """Table rows of one run; a failed run is one row with its error, and a figure its rows expect is never dropped."""
    crossing, bench = result["crossing"], result["bench"]
    applicable = {figure: [row for row in rows if applies(row, crossing)] for figure, rows in by_figure.items()
                  if figure.split(".", 1)[0] == bench
                  and (bench not in PRINTED or figure.split(".", 1)[1] in PRINTED[bench])}
    table = []
    for name, value in result["figures"].items():
        limit, verdict = judge(value, applicable.get(f"{bench}.{name}", []))
        table.append([crossing, bench, name, f"{value:g}", limit, verdict])
    if result["error"] is None:
        for figure, rows in applicable.items():
            name = figure.split(".", 1)[1]
            if rows and name not in result["figures"]:
                table.append([crossing, bench, name, "missing", judge(0.0, rows)[0], "failed"])
    else:
        table.append([crossing, bench, "", result["error"], "", "failed"])
    return table


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            text = escape(cell) if cell != "" else ".."
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return "\n".join(lines)


def document(results, by_figure):
    """doc/crossings.rst from the results of every run."""
    settings = []
    for crossing in CROSSINGS:
        entry = spice.CORNERS[crossing]
        settings.append([crossing, entry["mos"], entry["rc"], entry.get("hbt", entry["rc"]), f"{entry['temp']:g}",
                         f"{entry['vdd']:g}", f"{entry['vdd_osc']:g}", f"{entry['vdd_cml']:g}"])
    figures = [row for result in results for row in rows_of(result, by_figure)]
    runs = [[result["crossing"], result["bench"], "failed" if result["error"] else "ran",
             f"{result['cpu_s'] / 60:.1f}", f"{result['wall_s'] / 60:.1f}"] for result in results]
    failed = sum(1 for result in results if result["error"])
    missed = sum(1 for row in figures if row[5] == "miss")
    judged = sum(1 for row in figures if row[5] in ("met", "miss"))
    cpu_min = sum(result["cpu_s"] for result in results) / 60
    text = f""".. Generated by benches/crossings.py (make crossings); a new run overwrites it.

Corner crossings
================

The sign-off corners pair slow transistors with hot and fast with cold. The specification's ranges allow the
other pairings as well, and the crossings below run the shortest bench of each block there once, outside CI.
Every figure comes from the schematic at the nominal sample, without mismatch, with the benches' own stand-ins and
loads. A limit is shown where the sign-off configuration has a row for the figure at that temperature; rows held
at typical alone or over mismatch samples are left out.

{list_table(["crossing", "transistors", "res and cap", "hbt", "temperature (C)", "vdd (V)", "vdd_osc (V)",
             "vdd_cml (V)"], settings)}

Figures
-------

{len(results) - failed} of {len(results)} runs gave their figures and {failed} failed. Figures that miss their limit:
{missed} of {judged}. The divider bench gives max_input_ghz = 0 when it miscounts already at 6.0 GHz, the lowest
input it tries.

{list_table(["crossing", "bench", "figure", "value", "limit", "result"], figures)}

Runs
----

The runs took {cpu_min:.1f} CPU minutes in all, two at a time.

{list_table(["crossing", "bench", "outcome", "CPU (min)", "wall (min)"], runs)}
"""
    return text


def main():
    by_figure = limits()
    jobs = [(crossing, bench) for bench in BENCHES for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_bench, crossing, bench, BENCHES[bench], TIMEOUT_FACTOR * minutes(bench) * 60)
                   for crossing, bench in jobs]
        results = [future.result() for future in futures]
    order = {(crossing, bench): index for index, (crossing, bench) in
             enumerate((crossing, bench) for crossing in CROSSINGS for bench in BENCHES)}
    results.sort(key=lambda result: order[(result["crossing"], result["bench"])])

    DOC.write_text(document(results, by_figure))
    for result in results:
        state = result["error"] or ", ".join(f"{name} = {value:g}" for name, value in result["figures"].items())
        print(f"{result['crossing']} {result['bench']}: {state}")
    print(f"table in {DOC}")
    failed = [result for result in results if result["error"]]
    missed = [row for result in results for row in rows_of(result, by_figure) if row[5] == "miss"]
    return 1 if failed or missed else 0


if __name__ == "__main__":
    if sys.argv[1:]:
        print(f"unknown arguments {sys.argv[1:]}; give none", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
