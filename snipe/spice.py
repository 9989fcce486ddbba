"""Run ngspice decks at a sign-off corner and read their tables."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# CORNERS
CORNERS = {
    "tt": dict(mos="tt", rc="typ", temp=25.0, vdd=1.2, vdd_osc=1.5, vdd_cml=2.5),
    "slow": dict(mos="ss", rc="wcs", temp=85.0, vdd=1.14, vdd_osc=1.425, vdd_cml=2.375),
    "fast": dict(mos="ff", rc="bcs", temp=-20.0, vdd=1.26, vdd_osc=1.575, vdd_cml=2.625),
    # crossings that the three sign-off corners leave out
    "slow_cold": dict(mos="ss", rc="wcs", temp=-20.0, vdd=1.14, vdd_osc=1.425, vdd_cml=2.375),
    "fast_hot": dict(mos="ff", rc="bcs", temp=85.0, vdd=1.14, vdd_osc=1.425, vdd_cml=2.375),
    "slow_rc_best": dict(mos="ss", rc="bcs", hbt="wcs", temp=85.0, vdd=1.14, vdd_osc=1.425, vdd_cml=2.375),
    "fast_rc_worst": dict(mos="ff", rc="wcs", hbt="bcs", temp=-20.0, vdd=1.26, vdd_osc=1.575, vdd_cml=2.625),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|"
                        r"could not find|unknown subckt|no such vector", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    """The run stopped because its initial operating point was not found."""


class StalledError(SimulationError):
    """The run stopped with a time step too small, which a start nearer the solution can avoid."""


def corner():
    """Name, temperature and supplies of the corner this run stands for."""
    if os.environ.get("SIGNOFF_CORNER"):
        return dict(name=os.environ["SIGNOFF_CORNER"],
                    temp=float(os.environ["SIGNOFF_TEMP"]),
                    vdd=float(os.environ["SIGNOFF_VDD"]),
                    vdd_osc=float(os.environ["SIGNOFF_VDD_OSC"]),
                    vdd_cml=float(os.environ["SIGNOFF_VDD_CML"]))
    name = os.environ.get("SNIPE_CORNER", "tt")
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}")
    entry = CORNERS[name]
    temp = float(os.environ.get("SNIPE_TEMP", entry["temp"]))
    return dict(name=name, temp=temp, vdd=entry["vdd"], vdd_osc=entry["vdd_osc"], vdd_cml=entry["vdd_cml"])


def header():
    """Model libraries, temperature and supply parameters of the corner."""
    env = corner()
    if os.environ.get("SIGNOFF_HEADER"):
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        return re.sub(r"^\.temp .*$", f".temp {env['temp']:g}", text, flags=re.MULTILINE)
    entry = CORNERS[env["name"]]
    models = KIT_MODELS / "models"
    lines = [f"* {env['name']}"]
    for lib, section in (("cornerMOSlv.lib", "mos_" + entry["mos"]), ("cornerMOShv.lib", "mos_" + entry["mos"]),
                         ("cornerRES.lib", "res_" + entry["rc"]), ("cornerCAP.lib", "cap_" + entry["rc"]),
                         ("cornerHBT.lib", "hbt_" + entry.get("hbt", entry["rc"])),
                         ("cornerDIO.lib", "dio_" + entry["mos"])):
        lines.append(f".lib {models / lib} {section}")
    lines.append(f".temp {env['temp']:g}")
    for key in ("vdd", "vdd_osc", "vdd_cml"):
        lines.append(f".param {key}={env[key]:g}")
    return "\n".join(lines) + "\n"


def cells():
    """The block netlist: the sign-off's copy, or every circuit file but the top."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parts = [path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice")) if path.name != "synth.spice"]
    if not parts:
        raise SimulationError("no circuit files found")
    return "\n".join(parts)


def fill(path, includes=(), params=None):
    """A plain deck from benches/ with .include and .param lines put in below its title line."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing deck {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0].startswith(".") or not lines[0].strip():
        raise SimulationError(f"deck {path} has no title line")
    added = []
    for include in includes:
        include = Path(include).resolve()
        if not include.exists():
            raise SimulationError(f"missing include {include}")
        added.append(f".include {include}")
    for key, value in (params or {}).items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            number = None
        if not re.fullmatch(r"[A-Za-z_]\w*", key) or isinstance(value, bool) or number is None \
                or not math.isfinite(number):
            raise SimulationError(f"bad parameter {key!r} = {value!r}")
        added.append(f".param {key}={number:.10g}")
    return "\n".join([lines[0], *added, *lines[1:]]) + "\n"


def write_includes(folder):
    """The corner's header and the block netlist as files in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header())
    (folder / "cells.spice").write_text(cells())
    return [folder / "header.spice", folder / "cells.spice"]


def workdir(bench="hand"):
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        env = corner()
        folder = ROOT / "build" / "hand" / bench / f"{env['name']}_{env['temp']:g}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


RUNS = []  # (CPU seconds, run folder and name) of every ngspice run of this process
_RUNS_LOCK = threading.Lock()


def _ngspice(deck_path, log_path, name, timeout_s):
    """Run ngspice on a deck with its output in the log; its exit code and its own CPU seconds."""
    killed = threading.Event()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                       stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError as exc:
            raise SimulationError("ngspice is not installed") from exc

        def kill():
            killed.set()
            process.kill()

        timer = threading.Timer(timeout_s, kill)
        timer.start()
        try:
            # wait4 gives this child's own CPU time, which a thread of a bench cannot read from its process's total
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if killed.is_set():
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s")
    return process.returncode, usage.ru_utime + usage.ru_stime


def cpu_by_run(runs, count=8):
    """Lines naming the runs that took the most CPU, each kind of run (its name without digits) summed."""
    if not runs:
        return ["no ngspice run"]
    kinds = {}
    for cpu_s, path in runs:
        kind = re.sub(r"[-+\d.]+", "#", Path(path).name)
        total, number = kinds.get(kind, (0.0, 0))
        kinds[kind] = (total + cpu_s, number + 1)
    ranked = sorted(kinds.items(), key=lambda item: -item[1][0])[:count]
    return [f"{kind}: {total / 60:.2f} CPU minutes in {number} runs" for kind, (total, number) in ranked]


def run(deck, folder, name, timeout_s=3600, tolerated=None):
    """Run one deck in batch mode and return its log; any error is raised.

    tolerated, where given, is told each error line and returns True for one that the caller has checked.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Runs side by side in one folder share its .spiceinit. A file written in place was empty for a moment, and a run
    # that started then loaded no device models (the divider bench at slow and fast in a sign-off run), so it is
    # written under the run's own name and renamed over the shared one, which a reader sees whole or not at all.
    init = folder / ".spiceinit"
    text = SPICEINIT.format(osdi=KIT_MODELS / "osdi")
    if not init.exists() or init.read_text() != text:
        own = folder / f".spiceinit.{name}"
        own.write_text(text)
        os.replace(own, init)
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    returncode, cpu_s = _ngspice(deck_path, log_path, name, timeout_s)
    with _RUNS_LOCK:
        RUNS.append((cpu_s, str(folder / name)))
    text = log_path.read_text(errors="replace")
    lower = text.lower()
    failure = (OperatingPointError if "operating point could not be simulated" in lower
               else StalledError if "timestep too small" in lower else SimulationError)
    if returncode != 0:
        raise failure(f"{name}: ngspice exited {returncode}, see {log_path}")
    for line in text.splitlines():
        if ERROR_LINE.search(line) and not (tolerated and tolerated(line)):
            raise failure(f"{name}: {line.strip()} (see {log_path})")
    return log_path


def initial_solution(log_path):
    """Node voltages of the initial transient solution that ngspice printed in a log."""
    lines = Path(log_path).read_text().splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError as exc:
        raise SimulationError(f"{log_path}: no initial transient solution") from exc
    values = {}
    for line in lines[start + 2:]:
        fields = line.split()
        if not fields or fields[0] in ("Node", "----"):
            if values:
                break
            continue
        if len(fields) != 2:
            raise SimulationError(f"{log_path}: unreadable solution line {line!r}")
        if "#" not in fields[0]:
            try:
                values[fields[0]] = float(fields[1])
            except ValueError as exc:
                raise SimulationError(f"{log_path}: unreadable solution line {line!r}") from exc
    if not values:
        raise SimulationError(f"{log_path}: the initial transient solution is empty")
    return values


def operating_point(deck, folder, name):
    """Node voltages of the deck's operating point, from its circuit with an op in place of its control block."""
    circuit = re.sub(r"^\.control.*?^\.endc\s*$", "", deck, flags=re.MULTILINE | re.DOTALL)
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.MULTILINE)
    control = ".control\nset num_threads=1\noption rshunt=1e12\n{}op\nprint all > {}.op\n.endc\n.end\n"
    try:
        run(circuit + control.format("", name), folder, name)
    except SimulationError:
        # a pseudo-transient from zero, with 10 ps steps over 50 ns, where the Newton search fails
        run(circuit + control.format("optran 0 0 0 10p 50n 0\n", name), folder, name)
    path = Path(folder) / f"{name}.op"
    values = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" = ")
        key = key.strip()
        if not value or "#" in key or key.startswith(("@", "i(")):
            continue
        values[key] = float(value)
    if not values:
        raise SimulationError(f"{name}: the operating point gave no node voltages")
    return values


def subcircuits(netlist):
    """Ports and instance lines of every subcircuit in a netlist, continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        line = re.split(r";|\s\$", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    found = {}
    body = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            body = found[words[1]] = dict(ports=[w for w in words[2:] if "=" not in w], lines=[])
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(words)
    return found


def nodeset(values):
    """.nodeset lines that start the solver from the given node voltages."""
    pairs = [f"v({key})={value:.6g}" for key, value in values.items()]
    lines = [(".nodeset " if index == 0 else "+ ") + " ".join(pairs[index:index + 8])
             for index in range(0, len(pairs), 8)]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"missing table {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"table {path} is empty")
    names = lines[0].lower().split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"table {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"table {path} goes back in time")
    # event-driven iterations repeat a time point; the last solution at that time stands
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return {name: data[:, column] for column, name in enumerate(names)}


def measures(log_path):
    """name = value lines that .meas or print left in a log."""
    values = {}
    for line in Path(log_path).read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def workers(default=4):
    """Simulations a bench runs side by side, one thread each."""
    return max(1, int(os.environ.get("SNIPE_WORKERS", str(default))))


def side_by_side(function, jobs, default=4):
    """function(*job) for every job, on the bench's workers, in the order given."""
    with ThreadPoolExecutor(workers(default)) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def cpu_minutes():
    """CPU minutes of every simulator process that this run has waited for."""
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (cpu.ru_utime + cpu.ru_stime) / 60


def bench(name, body):
    """Run a bench's body, then print its CPU and wall minutes; exit 1 when a simulation or a measure fails."""
    started = time.time()
    try:
        body()
    except (RuntimeError, ValueError) as error:
        # SimulationError and the benches' own errors are RuntimeErrors, and measure.MeasureError is a ValueError
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for line in cpu_by_run(RUNS):
        print(f"* {line}", file=sys.stderr)
    print(f"cpu_min = {cpu_minutes():.2f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")
