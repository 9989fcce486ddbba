"""Compile and run the RTL in Icarus."""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESET_BENCH = ROOT / "benches" / "logic" / "reset_test.sv"
RESET_SUMMARY = re.compile(r"^reset_test outputs (\d+) unknown (\d+)$", re.MULTILINE)
RESET_OUTPUTS = 2 * (13 + 8)  # thirteen output ports and eight read addresses, in reset and after it


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


# KIT CELLS
# The RTL instantiates the kit's clock-gating cell. Icarus cannot read the kit's whole cell file (its edge-sensitive
# ifnone paths), so the cells used are cut from it into build/kit and compiled with the kit's primitives.
KIT_CELLS = ("sg13g2_lgcp_1",)


def kit_verilog():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells, primitives = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise LogicError(f"the kit's cell model {path} is missing")
    return cells, primitives


def kit_cells(root=ROOT):
    """The kit's models of the cells that the RTL instantiates, in one file written under build/kit, and the
    kit's primitives."""
    cells, primitives = kit_verilog()
    text = cells.read_text()
    parts = ["// Cut from the kit's sg13g2_stdcell.v by snipe/verilog.py (kit_cells); generated, not edited."]
    for cell in KIT_CELLS:
        found = re.search(rf"^module {cell} \(.*?^endmodule$", text, re.MULTILINE | re.DOTALL)
        if found is None:
            raise LogicError(f"the kit's cell model has no {cell}")
        parts.append(found.group(0))
    folder = root / "build" / "kit"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sg13g2_cells.v"
    content = "\n\n".join(parts) + "\n"
    if not path.is_file() or path.read_text() != content:
        staged = folder / f"sg13g2_cells.{os.getpid()}.{threading.get_ident()}.v"
        staged.write_text(content)
        os.replace(staged, path)
    return [path, primitives]


def rtl_files(root=ROOT):
    files = sorted((root / "rtl").glob("*.sv"))
    if not files:
        raise LogicError(f"no RTL in {root / 'rtl'}")
    return files + kit_cells(root)


def compile_sim(sources, top, output, defines=()):
    """Compile with iverilog -g2012; the first source sets the timescale for the RTL after it."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(output)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return output


def simulate(compiled, log_path, timeout_s=60, plusargs=()):
    """Run a compiled simulation and return its output; a crash or time-out raises."""
    compiled = Path(compiled).resolve()
    command = [tool("vvp"), "-n", str(compiled)] + [f"+{plusarg}" for plusarg in plusargs]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s,
                                cwd=compiled.parent)
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"{compiled} ran past {timeout_s} s") from exc
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode}, see {log_path}")
    return result.stdout


# RESET TEST
def unknown_outputs(folder, root=ROOT, bench=RESET_BENCH):
    """Compile and run the reset test in folder and return the count of unknown outputs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = compile_sim([bench] + rtl_files(root), "reset_test", folder / "reset_test.vvp")
    text = simulate(compiled, folder / "reset_test.log")
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise LogicError(f"reset test printed {len(found)} summary lines, see {folder / 'reset_test.log'}")
    outputs, unknown = (int(value) for value in found[0])
    if outputs != RESET_OUTPUTS:
        raise LogicError(f"reset test looked at {outputs} outputs, expected {RESET_OUTPUTS}")
    return unknown
