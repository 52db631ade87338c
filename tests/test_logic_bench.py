import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def copy_project(target):
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, target / folder)
    (target / "benches").mkdir()
    for name in ("logic.sh", "logic_tb.sv"):
        shutil.copy(ROOT / "benches" / name, target / "benches" / name)
    return target


def run_bench(project):
    run = subprocess.run(["bash", "benches/logic.sh"], cwd=project, capture_output=True, text=True,
                         timeout=300, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(project / "run")})
    found = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    return run, int(found.group(1)) if found else None


def test_clean_logic_passes(tmp_path):
    run, failures = run_bench(copy_project(tmp_path))
    assert run.returncode == 0, run.stderr
    assert failures == 0, run.stdout
    conversions = int(re.search(r"^conversions = (\d+)$", run.stdout, re.M).group(1))
    slow = int(re.search(r"^slow_conversions = (\d+)$", run.stdout, re.M).group(1))
    assert conversions > 1000 and 100 < slow < conversions


@pytest.mark.parametrize("fault", [
    "logic_valid_early",
    "logic_trial_shifted",
    "logic_comparator_inverted",
    "logic_short_wakeup",
    "logic_mode_unregistered",
    "logic_clock_in_powerdown",
    "logic_data_not_held",
])
def test_wrong_logic_fails(tmp_path, fault):
    project = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=project, check=True,
                   capture_output=True)
    run, failures = run_bench(project)
    assert failures is not None and failures > 0, run.stdout


def test_missing_model_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "model" / "sar_adc_model.sv").unlink()
    run, failures = run_bench(project)
    assert run.returncode != 0
    assert failures is None


def edit_bench(project, old, new):
    bench = project / "benches" / "logic_tb.sv"
    text = bench.read_text()
    assert text.count(old) == 1
    bench.write_text(text.replace(old, new))


def test_missing_figure_fails(tmp_path):
    project = copy_project(tmp_path)
    edit_bench(project, '$display("failures = %0d", failures);', "")
    run, failures = run_bench(project)
    assert run.returncode != 0
    assert failures is None


def test_garbled_figure_fails(tmp_path):
    project = copy_project(tmp_path)
    edit_bench(project, '$display("failures = %0d", failures);', '$display("failures = ");')
    run, failures = run_bench(project)
    assert run.returncode != 0


def test_crash_after_the_figure_fails(tmp_path):
    project = copy_project(tmp_path)
    edit_bench(project, "$finish;", '$fatal(1, "stopped");')
    run, failures = run_bench(project)
    assert failures == 0
    assert run.returncode != 0
