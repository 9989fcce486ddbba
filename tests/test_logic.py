import os
import re
import shutil
import subprocess
import sys

import pytest

from benches.logic import reset, standin
from snipe.verilog import ROOT, LogicError, compile_sim, rtl_files, simulate, tool
from snipe.channel import channels, codes

FAULT = ROOT / "tests" / "cases" / "fault_logic.patch"
SPANS = {"write_sweep": (950, 1200), "wake_write_sweep": (75, 95), "standby_sweep": (900, 1150),
         **{f"gap_sweep_{gap}": (900, 1150) for gap in (15, 40, 80, 120)}}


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
    assert len(standin.CASES) == 17
    assert len(set(standin.CASES)) == 17
    assert not set(standin.CASES) & set(standin.SWEEPS)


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
    figures = standin.bench(tmp_path / "bench", root)
    assert sum(case["failures"] for case in figures["results"]) > 0


# SWEEPS
# Each sweep moves one write over every lclk edge of its span, and every edge must pass.
@pytest.mark.parametrize("case", standin.SWEEPS)
def test_sweep_covers_every_edge(case, tmp_path):
    result = standin.sweep(case, tmp_path)
    low, high = SPANS[case]
    assert low <= result["span"] <= high
    assert len(result["points"]) == result["span"]
    assert [point["cycle"] for point in result["points"]] == list(range(1, result["span"] + 1))
    assert min(point["checks"] for point in result["points"]) >= 20
    assert result["failing"] == [], [point["lines"][:2] for point in result["points"] if point["failures"]][:4]


def test_sweep_without_span_fails(tmp_path):
    root = scratch(tmp_path)
    edit(root / "benches" / "logic" / "harness.sv", '$display("logic_span %s', '$display("logic_spread %s')
    with pytest.raises(LogicError):
        standin.sweep("wake_write_sweep", tmp_path / "run", root)


def test_sweep_that_ignores_its_edge_fails(tmp_path):
    root = scratch(tmp_path)
    edit(root / "benches" / "logic" / "harness.sv", 'if (!$value$plusargs("cycle=%d", sweep_cycle))',
         'if (!$value$plusargs("edge=%d", sweep_cycle))')
    with pytest.raises(LogicError):
        standin.sweep("wake_write_sweep", tmp_path / "run", root)


def test_unknown_sweep_fails(tmp_path):
    with pytest.raises(LogicError):
        standin.sweep("cold_29625", tmp_path)


def test_write_sample_catches_a_lost_write(tmp_path):
    root = scratch(tmp_path)
    # the wake decides on the state before the write and the closed loop waits for a pulse it has missed
    sequencer = root / "rtl" / "snipe_sequencer.sv"
    edit(sequencer, "assign resume = search_pending || changed || failed_flag;",
         "assign resume = search_pending || failed_flag;")
    edit(sequencer, "state <= SLEEP;\n                        else if (changed)",
         "state <= SLEEP;\n                        else if (channel_written)")
    result = standin.run_case("write_sweep_sample", tmp_path / "run", root)
    assert any("pump on only with the codes of CHANNEL" in line for line in result["lines"])
    assert any("for channel ed" in line for line in result["lines"])


def test_standby_sample_catches_a_release(tmp_path):
    root = scratch(tmp_path)
    # the oscillator start passes through SLEEP, which decodes to run
    sequencer = root / "rtl" / "snipe_sequencer.sv"
    start = "                    START:\n                        if (standby)\n                            state <= "
    edit(sequencer, start + "STANDBY;", start + "SLEEP;")
    edit(sequencer, "run <= run_next && (run || !standby);", "run <= run_next;")
    result = standin.run_case("standby_sweep_sample", tmp_path / "run", root)
    assert result["failures"] == 1
    assert any("pins go straight to standby" in line for line in result["lines"])


def test_gap_sample_catches_a_search_through_a_gap(tmp_path):
    root = scratch(tmp_path)
    # a gap shorter than the loss detector's wait no longer re-arms the search
    edit(root / "rtl" / "snipe_sequencer.sv", "changed || ref_event || gap)", "changed || ref_event)")
    result = standin.run_case("gap_sample", tmp_path / "run", root)
    assert any("a search whose window held a reference gap is not taken" in line for line in result["lines"])


def test_gap_is_held_as_asked(tmp_path):
    root = scratch(tmp_path)
    edit(root / "benches" / "logic" / "harness.sv", "#((gap_ns + 2.5) * NS);", "#((gap_ns + 7.5) * NS);")
    result = standin.run_case("gap_sample", tmp_path / "run", root)
    assert any("longer, 40.0 asked" in line for line in result["lines"])


def test_standby_catches_a_clock_left_running(tmp_path):
    root = scratch(tmp_path)
    edit(root / "rtl" / "snipe_logic.sv", "assign awake = !asleep || touched;", "assign awake = 1'b1;")
    result = standin.run_case("standby_wake", tmp_path / "run", root)
    assert any("the gated clock stops in standby" in line for line in result["lines"])


def test_standby_write_is_taken_with_the_clock_stopped(tmp_path):
    root = scratch(tmp_path)
    # the bus bank's gate no longer opens for a write
    edit(root / "rtl" / "snipe_logic.sv", ".GATE(awake || we)", ".GATE(awake)")
    result = standin.run_case("standby_write", tmp_path / "run", root)
    assert any("CHANNEL taken in standby" in line for line in result["lines"])


def test_sweep_edge_is_required(tmp_path):
    compiled = standin.compile_case("standby_sweep", tmp_path)
    text = simulate(compiled, tmp_path / "bare.log")
    assert "sweep edge given as +cycle=K" in text


# STAND-IN BENCH
def test_bench_prints_its_figures(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "benches.logic.standin"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cases", "failures", "unknown_outputs", "cpu_min"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["cases"] == len(standin.CASES)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert 0 < figures["cpu_min"] < 3
    assert "window_wrap" in result.stderr


def test_bench_that_cannot_run_exits_nonzero(tmp_path):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "benches.logic.standin"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_bench_with_broken_rtl_fails(tmp_path):
    root = scratch(tmp_path)
    edit(root / "rtl" / "snipe_sequencer.sv", "endmodule", "")
    with pytest.raises(LogicError):
        standin.bench(tmp_path / "run", root)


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
    kit = os.environ.get("PDK_ROOT", "")
    liberty = f"{kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    assert os.path.isfile(liberty), liberty
    # the kit's clock-gating cell comes from its Liberty, as a black box
    script = f"read_liberty -lib {liberty}; " \
             f"read_slang {' '.join(str(path) for path in sorted((ROOT / 'rtl').glob('*.sv')))}; " \
             "synth -top snipe_logic; select -assert-none t:$dlatch t:$_DLATCH_*; stat"
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = re.search(r"^\s+(\d+) cells$", result.stdout, re.MULTILINE)
    assert cells and int(cells.group(1)) > 500
