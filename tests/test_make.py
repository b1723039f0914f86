import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]


def commands(target):
    return subprocess.run(["make", "-n", target, "PYTHON=python"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def test_the_sizing_benchmark_times_one_run_into_its_own_folder():
    bench = commands("bench-sizes")
    assert "-m lincds size ia" in bench
    assert "--outdir build/bench/sizes" in bench
    assert "lincds tables" not in bench


def test_check_leaves_the_benchmark_out():
    assert "build/bench/sizes" not in commands("check")
