"""Burst bench: trim at 1.8 V and 27 C, then bursts, rings and 20 MHz periods at the corner."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haitone import measure, trim  # noqa: E402
from haitone.ngspice import Rig, SimulationError  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.8, 27.0
TEST_ON = 3e-9
LONGEST = 250e-9
TRIGGER = 5e-9
BURST_STOP = 30e-9
PERIOD = 50e-9


def nominal_period(code, ring):
    """A first guess of the ring period, for the length of its run."""
    unit = 300e-12 * (10 / (2 + code)) ** 0.6
    return 2 * ((5 if ring == 4 else 3) * unit + 200e-12)


class Rings:
    """Ring periods from runs just long enough for six ring_div edges, the first one unused.

    The first edge comes within 8 ring periods of the start and each later one 8 periods
    after the last, so 48 periods and the ring's start are enough.
    """

    def __init__(self, rig, scale=1.1):
        self.rig = rig
        self.scale = scale

    def period(self, code, ring):
        guess = self.scale * nominal_period(code, ring)
        stop = min(LONGEST, TEST_ON + 2e-9 + 50 * guess)
        for length in dict.fromkeys((stop, LONGEST)):
            wave = self.rig.run(f"ring{ring}_code{code}", f"{length:.4g}", ["v(xrig.ring_div)"],
                                code=code, pwext=int(ring == 4), tteston=TEST_ON, ttrig=1)
            try:
                found = measure.ring_period(wave["time"], wave["v(xrig.ring_div)"], self.rig.vdd / 2)
            except measure.MeasureError as error:
                failure = error
                continue
            self.scale = 1.06 * found / nominal_period(code, ring)
            return found
        raise SimulationError(f"ring of {ring} at code {code}: {failure}")

    def both(self, code):
        # the two rings run side by side, one ngspice thread each
        with ThreadPoolExecutor(max_workers=2) as pool:
            ring4, ring2 = pool.submit(self.period, code, 4), pool.submit(self.period, code, 2)
            return ring4.result(), ring2.result()


def burst(rig, code, ring):
    wave = rig.run(f"burst_n{ring}", f"{BURST_STOP:.4g}", ["v(xrig.xload.ant)", "v(xrig.xdut.xdrv.gate)"],
                   code=code, pwext=int(ring == 4), ttrig=TRIGGER)
    keep = wave["time"] >= TRIGGER - 1e-9
    time, antenna = wave["time"][keep], wave["v(xrig.xload.ant)"][keep]
    frequency, power = measure.spectrum(time, antenna)
    return wave, frequency, power


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # trim at 1.8 V and 27 C of this process
    trim_folder = folder / "trim"
    trim_folder.mkdir(exist_ok=True)
    trim_rings = Rings(Rig(trim_folder, header, netlist, TRIM_VDD, temp=TRIM_TEMP))
    search = trim.Search(trim_rings.both, lambda code: trim_rings.period(code, 4))
    try:
        code = search.run()
    finally:
        for line in search.log:
            print("trim:", line)
    print(f"trim: code {code} for a target of {search.target / 1e9:.3f} GHz")

    # bursts at the corner
    corner_folder = folder / "corner"
    corner_folder.mkdir(exist_ok=True)
    rig = Rig(corner_folder, header, netlist, vdd)
    figures = {"trim_code": (code, "{}")}

    def figure(name, form, compute):
        """Print what can be measured; a figure that can't is left out, so its row fails."""
        try:
            figures[name] = (compute(), form)
        except measure.MeasureError as error:
            print(f"burst: {name} not measured: {error}")

    # a run too short for six edges is repeated at the longest length, so the corner's rings
    # start from the trim's measured scale with room for the corner's supply and temperature
    corner_rings = Rings(rig, scale=1.15 * trim_rings.scale)

    # the five corner runs share two ngspice threads, the longest ones first
    with ThreadPoolExecutor(max_workers=2) as pool:
        prf_job = pool.submit(rig.run, "prf", f"{TRIGGER + 3 * PERIOD:.4g}", ["i(vsup)", "i(vsuptx)"],
                              code=code, pwext=1, ttrig=TRIGGER + PERIOD, trigperiod=PERIOD)
        if (vdd, temp) == (TRIM_VDD, TRIM_TEMP):
            ring_jobs = None
        else:
            ring_jobs = [pool.submit(corner_rings.period, code, ring) for ring in (4, 2)]
        burst4_job = pool.submit(burst, rig, code, 4)
        burst2_job = pool.submit(burst, rig, code, 2)

    wave4, frequency, power4 = burst4_job.result()
    time4, antenna4, gate4 = wave4["time"], wave4["v(xrig.xload.ant)"], wave4["v(xrig.xdut.xdrv.gate)"]
    figure("fc_n4_ghz", "{:.4f}", lambda: measure.center_frequency(frequency, power4) / 1e9)
    figure("vpp_n4_mv", "{:.2f}", lambda: measure.peak_to_peak(time4, antenna4) * 1e3)
    figure("bw10_n4_ghz", "{:.4f}", lambda: measure.bandwidth_10db(frequency, power4) / 1e9)
    figure("lf_rejection_db", "{:.2f}", lambda: measure.low_band_rejection(frequency, power4))
    figures["kick_pulses"] = (len(measure.crossings(time4, gate4, vdd / 2, 1)), "{}")
    try:
        for name, value in measure.kick_timing(time4, gate4, vdd / 2).items():
            figures[name] = (value, "{:.2f}")
    except measure.MeasureError as error:
        print(f"burst: kick timing not measured: {error}")
    _, frequency2, power2 = burst2_job.result()
    figure("bw10_n2_ghz", "{:.4f}", lambda: measure.bandwidth_10db(frequency2, power2) / 1e9)

    # rings at the corner, read as a tester would
    if ring_jobs is None:
        period4, period2 = search.periods[code]
    else:
        period4, period2 = (job.result() for job in ring_jobs)
    counted = [measure.counted_period(measure.tester_count(period)) for period in (period4, period2)]
    fsw_ring = measure.predicted_fsw(*counted)
    figures["fsw_ring_ghz"] = (fsw_ring / 1e9, "{:.4f}")
    figure("fsw_pulse_ghz", "{:.4f}", lambda: measure.pulse_fsw(time4, gate4, vdd / 2) / 1e9)
    if "fsw_pulse_ghz" in figures:
        fsw_pulse = figures["fsw_pulse_ghz"][0]
        figures["fsw_error_pct"] = (100 * abs(fsw_ring / 1e9 - fsw_pulse) / fsw_pulse, "{:.3f}")

    # one idle period, then two 20 MHz periods with N=4
    supplies = prf_job.result()
    time = supplies["time"]

    def drawn(start, stop):
        volts = [vdd] * len(time)
        return sum(measure.energy(time, volts, supplies[name], start, stop) for name in ("i(vsup)", "i(vsuptx)"))

    idle = drawn(TRIGGER, TRIGGER + PERIOD)
    active = drawn(TRIGGER + PERIOD, TRIGGER + 3 * PERIOD)
    burst_energy = active / 2 - idle
    figures["power_uw"] = (active / (2 * PERIOD) * 1e6, "{:.2f}")
    figures["energy_pj"] = (burst_energy * 1e12, "{:.3f}")
    if "vpp_n4_mv" in figures and "bw10_n4_ghz" in figures:
        figure("fom_pct", "{:.3f}", lambda: 100 * measure.figure_of_merit(
            figures["vpp_n4_mv"][0] / 1e3, burst_energy, figures["bw10_n4_ghz"][0] * 1e9))

    for name, (value, form) in figures.items():
        print(f"{name} = {form.format(value)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"burst bench failed: {error}", file=sys.stderr)
        sys.exit(1)
