import os
import shutil
import subprocess
from pathlib import Path

from printed import figures_of

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "test_ignored_for_replica2.patch"


def project_copy(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "tests" / "logic", copy / "tests" / "logic")
    (copy / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "logic.sh", copy / "benches" / "logic.sh")
    return copy


def run_bench(project, run_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run(
        ["bash", str(project / "benches" / "logic.sh")],
        cwd=project, env=environment, capture_output=True, text=True, timeout=120,
    )


def test_tools_present():
    assert shutil.which("iverilog"), "iverilog is not installed"
    assert shutil.which("vvp"), "vvp is not installed"


def test_clean_rtl_passes(tmp_path):
    result = run_bench(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"failures": 0, "unknown_outputs": 0}
    assert "FAIL" not in result.stderr


def test_planted_fault_fails(tmp_path):
    project = project_copy(tmp_path)
    subprocess.run(["git", "apply", str(FAULT)], cwd=project, check=True, capture_output=True)
    assert "assign on2   = tsel;" in (project / "rtl" / "test_ctrl.sv").read_text()

    result = run_bench(project, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # TEST low with TSEL high is wrong on on2 and on2_b at 8 of the 32 steps
    assert figures == {"failures": 16, "unknown_outputs": 0}
    assert "FAIL TEST=0 TSEL=0 to TEST=0 TSEL=1, end: on2 = 1, expected 0" in result.stderr


def test_missing_rtl_fails(tmp_path):
    project = project_copy(tmp_path)
    (project / "rtl" / "test_ctrl.sv").unlink()
    result = run_bench(project, tmp_path / "run")
    assert result.returncode != 0
    assert "does not compile" in result.stderr
    assert result.stdout == ""


def test_missing_figure_fails(tmp_path):
    project = project_copy(tmp_path)
    shutil.copy(ROOT / "tests" / "cases" / "logic_silent_tb.sv", project / "tests" / "logic" / "test_ctrl_reset_tb.sv")
    result = run_bench(project, tmp_path / "run")
    assert result.returncode != 0
    assert "printed no single 'unknown_outputs = N' line" in result.stderr
    assert figures_of(result.stdout) == {"failures": 0}
