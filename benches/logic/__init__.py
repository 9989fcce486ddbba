"""Logic benches: compile and run the RTL in Icarus."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def rtl_files(root=ROOT):
    files = sorted((root / "rtl").glob("*.sv"))
    if not files:
        raise LogicError(f"no RTL in {root / 'rtl'}")
    return files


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


def simulate(compiled, log_path, timeout_s=60):
    """Run a compiled simulation and return its output; a crash or time-out raises."""
    try:
        result = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True,
                                timeout=timeout_s, cwd=Path(compiled).parent)
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"{compiled} ran past {timeout_s} s") from exc
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode}, see {log_path}")
    return result.stdout
