"""Reads the merge deck's waveforms and prints the pulse counts and the merge skew."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haitone import measure  # noqa: E402
from haitone.ngspice import SimulationError, read_wrdata  # noqa: E402

NAMES = [f"v(xcode{code}.xdut.{node})" for code in (0, 15) for node in ("xdrv.gate", "p1_n", "p2_n", "p3_n", "p4_n")]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "merge.data", len(NAMES))
    skews = []
    for code in (0, 15):
        gate = wave[f"v(xcode{code}.xdut.xdrv.gate)"]
        pulses = len(measure.crossings(wave["time"], gate, vdd / 2, 1))
        print(f"pulses_code{code} = {pulses}")
        try:
            inputs = [wave[f"v(xcode{code}.xdut.p{unit}_n)"] for unit in (1, 2, 3, 4)]
            skews.append(measure.merge_skew(wave["time"], inputs, gate, vdd / 2))
        except measure.MeasureError as error:
            print(f"merge: skew at code {code} not measured: {error}")
    if len(skews) == 2:
        print(f"merge_skew_ps = {max(skews) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError) as error:
        print(f"merge bench failed: {error}", file=sys.stderr)
        sys.exit(1)
