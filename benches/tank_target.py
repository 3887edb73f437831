"""Prints the tank resonance's error against the trim procedure's target."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haitone.trim import TARGET_HZ  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "tank_peak.txt").read_text().split()
    if len(text) != 1:
        raise ValueError(f"tank_peak.txt holds {len(text)} words, not one frequency")
    peak = float(text[0])
    if not 1e9 < peak < 10e9:
        raise ValueError(f"tank peak {peak} Hz is outside 1 to 10 GHz")
    print(f"target_error_pct = {100 * (peak - TARGET_HZ) / TARGET_HZ:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"tank bench failed: {error}", file=sys.stderr)
        sys.exit(1)
