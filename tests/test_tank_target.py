import os
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tank_target.py"


def run(folder, text=None):
    if text is not None:
        (folder / "tank_peak.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)


def error_pct(stdout):
    return float(stdout.split(" = ")[1])


def test_peak_above_and_below_target(tmp_path):
    high = run(tmp_path, "4.2218e+09\n")
    assert high.returncode == 0, high.stderr
    assert abs(error_pct(high.stdout) - 1.0) < 0.01
    low = run(tmp_path, "4.1382e+09\n")
    assert abs(error_pct(low.stdout) + 1.0) < 0.01


def test_peak_in_ghz_is_refused(tmp_path):
    assert run(tmp_path, "4.18\n").returncode != 0


def test_missing_or_garbled_peak_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    assert run(tmp_path, "4.1e9 4.2e9\n").returncode != 0
    assert run(tmp_path, "peak\n").returncode != 0
