import pytest

from haitone import measure, trim

CLOSURE = 170e-12


def unit_delay(code):
    """Stage delay of a starved line whose current is base plus code steps, with a fixed part."""
    return 60e-12 + 175e-12 * 17.5 / (9.5 + code)


class Line:
    def __init__(self, unit=unit_delay):
        self.unit = unit
        self.runs = []

    def ring(self, code, units):
        self.runs.append((code, units))
        return 2 * (units * self.unit(code) + CLOSURE)

    def rings(self, code):
        return self.ring(code, 5), self.ring(code, 3)

    def ring4(self, code):
        return self.ring(code, 5)

    def fsw(self, code):
        counted = [measure.counted_period(measure.tester_count(self.ring(code, units))) for units in (5, 3)]
        return measure.predicted_fsw(*counted)


def search(line, target):
    return trim.Search(line.rings, line.ring4, target=target)


@pytest.mark.parametrize("expected", [1, 5, 7, 8, 9, 12, 15])
def test_nearer_code_when_target_sits_near_the_upper_one(expected):
    line = Line()
    target = line.fsw(expected - 1) + 0.8 * (line.fsw(expected) - line.fsw(expected - 1))
    assert search(line, target).run() == expected


@pytest.mark.parametrize("expected", [0, 4, 7, 8, 9, 14])
def test_nearer_code_when_target_sits_near_the_lower_one(expected):
    line = Line()
    target = line.fsw(expected) + 0.2 * (line.fsw(expected + 1) - line.fsw(expected))
    assert search(line, target).run() == expected


def test_target_on_a_code_gives_that_code():
    line = Line()
    assert search(line, line.fsw(6)).run() == 6


def test_target_in_a_straight_line_needs_few_runs():
    line = Line()
    target = line.fsw(10) + 0.7 * (line.fsw(11) - line.fsw(10))
    line.runs.clear()
    assert search(line, target).run() == 11
    assert len(line.runs) <= 7


def test_bent_line_walks_to_the_right_code():
    line = Line(lambda code: 40e-12 + 180e-12 * (1.5 - code / 20) ** 2)
    target = line.fsw(3) + 0.7 * (line.fsw(4) - line.fsw(3))
    assert search(line, target).run() == 4


def test_target_above_range_fails():
    line = Line()
    with pytest.raises(trim.TrimError, match="above"):
        search(line, line.fsw(15) * 1.02).run()


def test_target_below_range_fails():
    line = Line()
    with pytest.raises(trim.TrimError, match="below"):
        search(line, line.fsw(0) * 0.98).run()


def test_line_that_falls_with_code_fails():
    line = Line(lambda code: 100e-12 + 10e-12 * code)
    with pytest.raises(trim.TrimError):
        search(line, 4e9).run()
