import re
import shutil
import subprocess

import pytest

from benches.logic import ROOT, LogicError, compile_sim, reset, rtl_files, simulate, standin, tool
from snipe.channel import channels, codes

FAULT = ROOT / "tests" / "cases" / "fault_logic.patch"


def scratch(tmp_path):
    """A copy of the logic sources that a test may break."""
    root = tmp_path / "root"
    for part in ("rtl", "benches/logic", "tests/cases"):
        shutil.copytree(ROOT / part, root / part)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# RESET TEST
def test_reset_leaves_no_output_unknown(tmp_path):
    assert reset.unknown_outputs(tmp_path) == 0


def test_reset_test_counts_an_output_left_unreset(tmp_path):
    root = scratch(tmp_path)
    # s is written only by a load, so without its reset it stays unknown in reset and after it
    edit(root / "rtl" / "snipe_sequencer.sv", "            s <= 2'd1;\n", "")
    assert reset.unknown_outputs(tmp_path / "run", root, root / "benches" / "logic" / "reset_test.sv") == 2


def test_reset_test_without_summary_fails(tmp_path):
    root = scratch(tmp_path)
    bench = root / "benches" / "logic" / "reset_test.sv"
    edit(bench, '$display("reset_test outputs', '$display("reset outputs')
    with pytest.raises(LogicError):
        reset.unknown_outputs(tmp_path / "run", root, bench)


def test_reset_test_with_broken_rtl_fails(tmp_path):
    root = scratch(tmp_path)
    edit(root / "rtl" / "snipe_registers.sv", "endmodule", "")
    with pytest.raises(LogicError):
        reset.unknown_outputs(tmp_path / "run", root, root / "benches" / "logic" / "reset_test.sv")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError):
        reset.unknown_outputs(tmp_path)
    with pytest.raises(LogicError):
        standin.run_case("cold_29625", tmp_path)


# CASES AROUND THE STAND-IN
def test_case_list():
    assert len(standin.CASES) == 14
    assert len(set(standin.CASES)) == 14


@pytest.mark.parametrize("case", standin.CASES)
def test_case_passes(case, tmp_path):
    result = standin.run_case(case, tmp_path)
    assert result["failures"] == 0, result["lines"]
    assert result["checks"] >= 20


def test_case_without_summary_fails(tmp_path):
    root = scratch(tmp_path)
    edit(root / "benches" / "logic" / "harness.sv", '$display("logic_case %s', '$display("logic %s')
    with pytest.raises(LogicError):
        standin.run_case("cold_29625", tmp_path / "run", root)


def test_unknown_case_fails(tmp_path):
    with pytest.raises(LogicError):
        standin.run_case("cold_28000", tmp_path)


def test_planted_fault_is_caught(tmp_path):
    root = scratch(tmp_path)
    assert FAULT.read_text().lower().startswith("deliberate test bug")
    subprocess.run([tool("patch"), "-p1", "-i", str(FAULT)], cwd=root, check=True, capture_output=True)
    result = standin.run_case("cold_29625", tmp_path / "run", root)
    assert result["failures"] >= 1
    assert any("nearer neighbour" in line for line in result["lines"])


# CHANNEL TABLE
def test_trim_follows_the_channel_table(tmp_path):
    compiled = compile_sim([ROOT / "tests" / "cases" / "trim_table.sv"] + rtl_files(), "trim_table",
                           tmp_path / "trim_table.vvp")
    text = simulate(compiled, tmp_path / "trim_table.log")
    trims = {(int(n), int(f)): int(code) for n, f, code in re.findall(r"^trim (\d+) (\d+) (\d+)$", text, re.MULTILINE)}
    assert len(trims) == 16
    for n_frac in channels():
        entry = codes(n_frac)
        assert trims[entry["n"], entry["f"]] == entry["trim"], n_frac


# SYNTHESIS
def test_rtl_synthesises_without_latches(tmp_path):
    script = f"read_slang {' '.join(str(path) for path in sorted((ROOT / 'rtl').glob('*.sv')))}; " \
             "synth -top snipe_logic; select -assert-none t:$dlatch t:$_DLATCH_*; stat"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = re.search(r"^\s+(\d+) cells$", result.stdout, re.MULTILINE)
    assert cells and int(cells.group(1)) > 500
