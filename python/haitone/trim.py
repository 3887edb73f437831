"""Trim search: the code whose f_SW, predicted from tester counts, lies nearest the tank's f_o."""

import math

from . import measure

CODES = range(16)
MIDDLE = 11
SPAN = 4

# Tank resonance with the bench load at typical: pad, coil, package wire, DC block and antenna,
# from the AC run of benches/tank_ac.sp (schematic, tt, 1.8 V, 27 C).
TARGET_HZ = 4.18e9


class TrimError(RuntimeError):
    pass


class Search:
    """Holds the ring measurements taken so far, so that no code is simulated twice.

    rings(code) gives the ring periods (T4, T2) at that code and ring4(code) the period of
    the ring of 4 alone, both in seconds, from transistor runs at 1.8 V and 27 C.
    """

    def __init__(self, rings, ring4, target=TARGET_HZ, max_confirms=6):
        self.rings, self.ring4 = rings, ring4
        self.target, self.max_confirms = target, max_confirms
        self.periods = {}
        self.log = []

    def counted(self, period):
        return measure.counted_period(measure.tester_count(period))

    def fsw(self, code):
        if code not in self.periods or self.periods[code][1] is None:
            self.periods[code] = self.rings(code)
            period4, period2 = self.periods[code]
            value = measure.predicted_fsw(self.counted(period4), self.counted(period2))
            self.log.append(f"code {code}: T4 {period4 * 1e9:.4f} ns, T2 {period2 * 1e9:.4f} ns, f_SW {value / 1e9:.4f} GHz")
        period4, period2 = self.periods[code]
        return measure.predicted_fsw(self.counted(period4), self.counted(period2))

    def estimate(self):
        """A straight line of f_SW against code, through the middle code (both rings) and the
        code SPAN above it (ring of 4).

        The code above rather than below, since the faster ring needs a shorter run.
        """
        middle = self.fsw(MIDDLE)
        period4, period2 = (self.counted(period) for period in self.periods[MIDDLE])
        unit = (period4 - period2) / 4
        closure = period4 / 2 - 5 * unit
        other = MIDDLE + SPAN
        other_period = self.ring4(other)
        self.periods.setdefault(other, (other_period, None))
        other_unit = (self.counted(other_period) / 2 - closure) / 5
        if not other_unit > 0:
            raise TrimError(f"ring of 4 at code {other} is faster than its closure alone")
        slope = (1 / other_unit - middle) / (other - MIDDLE)
        if slope <= 0:
            raise TrimError("f_SW does not rise with code")
        code = math.ceil(MIDDLE + (self.target - middle) / slope - 1e-9)
        self.log.append(f"line: f_SW {middle / 1e9:.4f} GHz at code {MIDDLE}, slope {slope / 1e6:.1f} MHz a code, first guess {code}")
        return min(max(code, CODES[0]), CODES[-1])

    def run(self):
        code = self.estimate()
        for _ in range(self.max_confirms):
            if self.fsw(code) < self.target:
                if code == CODES[-1]:
                    raise TrimError(f"target {self.target / 1e9:.3f} GHz lies above the trim range")
                code += 1
                continue
            if code == CODES[0]:
                if self.fsw(code) > self.target:
                    raise TrimError(f"target {self.target / 1e9:.3f} GHz lies below the trim range")
                return code
            below = self.fsw(code - 1)
            if below >= self.target:
                code -= 1
                continue
            # the target lies between two codes: take the nearer one on a log scale
            if self.target / below < self.fsw(code) / self.target:
                return code - 1
            return code
        raise TrimError(f"no code confirmed after {self.max_confirms} steps")
