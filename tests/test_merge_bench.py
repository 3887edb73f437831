import os
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parents[1] / "benches" / "merge.py"
NAMES = [f"v(xcode{code}.xdut.{node})" for code in (0, 15) for node in ("xdrv.gate", "p1_n", "p2_n", "p3_n", "p4_n")]


def ramp(time, corners, levels):
    return np.interp(time, corners, levels)


def pulse(time, start, width, high=1.8, edge=20e-12, low_active=False):
    shape = ramp(time, [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2], [0, high, high, 0])
    return high - shape if low_active else shape


def write(folder, period, delays, gate_count=4):
    time = np.arange(0, 4e-9, 1e-12)
    columns = []
    for code in (0, 15):
        starts = 0.5e-9 + period[code] * np.arange(4)
        gate = sum(pulse(time, start + delay, 0.4 * period[code]) for start, delay in zip(starts[:gate_count], delays[code]))
        columns.append(gate)
        columns += [pulse(time, start, 0.4 * period[code], low_active=True) for start in starts]
    table = np.column_stack([time] + columns)
    with open(folder / "merge.data", "w") as out:
        out.write(" ".join(["time"] + NAMES) + "\n")
        np.savetxt(out, table)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def test_counts_and_worst_skew(tmp_path):
    write(tmp_path, {0: 480e-12, 15: 165e-12}, {0: [100e-12, 102e-12, 101e-12, 100e-12], 15: [100e-12, 100e-12, 105e-12, 100e-12]})
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["pulses_code0"] == 4 and result["pulses_code15"] == 4
    assert abs(result["merge_skew_ps"] - 5.0) < 0.2


def test_merged_kicks_leave_no_skew(tmp_path):
    write(tmp_path, {0: 480e-12, 15: 165e-12}, {0: [100e-12] * 4, 15: [100e-12] * 3}, gate_count=3)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["pulses_code15"] == 3
    assert "merge_skew_ps" not in result


def test_missing_and_garbled_data_fail(tmp_path):
    assert run(tmp_path).returncode == 1
    (tmp_path / "merge.data").write_text(" ".join(["time"] + NAMES) + "\n0 1 2\nnot numbers\n")
    assert run(tmp_path).returncode == 1
