from pathlib import Path

import pytest

from haitone.ngspice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_columns_and_drops_repeated_times():
    table = read_wrdata(CASES / "wrdata_two_vectors.data", 2)
    assert list(table) == ["time", "v(xrig.ring_div)", "i(vsup)"]
    assert list(table["time"]) == [0.0, 1e-11, 2e-11]
    assert table["i(vsup)"][-1] == pytest.approx(-1.2e-5)


@pytest.mark.parametrize("name, count", [
    ("wrdata_two_vectors.data", 3),
    ("wrdata_short_line.data", 2),
    ("wrdata_garbled.data", 2),
    ("no_such_file.data", 2),
])
def test_bad_tables_fail(name, count):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / name, count)
