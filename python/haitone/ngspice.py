"""Batch ngspice runs of the haitone rig, one thread each."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
RIG_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|no such", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def kit_cells(folder):
    """The kit cells that the rig drives its inputs with, cut from the kit's netlist."""
    path = Path(folder, "rig_cells.spice")
    if not path.exists():
        text = KIT_CELLS.read_text()
        parts = []
        for name in RIG_CELLS:
            match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", text)
            if not match:
                raise SimulationError(f"{name} is not in {KIT_CELLS}")
            parts.append(match[0])
        path.write_text("\n".join(parts) + "\n")
    return path


class Rig:
    """Writes and runs decks around benches/rig.spice in one folder."""

    def __init__(self, folder, header, netlist, vdd, temp=None, step="10p"):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.vdd, self.temp, self.step = vdd, temp, step
        self.cells = kit_cells(self.folder)

    def run(self, name, stop, vectors, **rig):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.data"
        log = self.folder / f"{name}.log"
        settings = " ".join(f"{key}={value}" for key, value in {"vsup": self.vdd, **rig}.items())
        lines = [
            f"haitone rig, {name}",
            f'.include "{self.header}"',
            *([f".temp {self.temp}"] if self.temp is not None else []),
            f'.include "{self.netlist}"',
            f'.include "{self.cells}"',
            f'.include "{ROOT}/netlist/haitone.spice"',
            f'.include "{ROOT}/benches/rig.spice"',
            f"vsup vdd_pin 0 {self.vdd}",
            f"vsuptx vdd_tx_pin 0 {self.vdd}",
            f"vdrv vdrv 0 {self.vdd}",
            f"xrig vdd_pin vdd_tx_pin vdrv rig {settings}",
            ".control",
            "set num_threads=1",
            "option trtol=10",
            "save " + " ".join(vectors),
            f"tran {self.step} {stop}",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            f"wrdata {data} " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        deck.write_text("\n".join(lines) + "\n")
        data.unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0 or ERROR.search(done.stdout + done.stderr) or not data.exists():
            raise SimulationError(f"ngspice failed on {deck}; see {log}")
        return read_wrdata(data, len(vectors))


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file written with one time scale and a header."""
    if not Path(path).is_file():
        raise SimulationError(f"{path} was not written")
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if len(names) != count + 1:
        raise SimulationError(f"{path} has {len(names)} columns, not {count + 1}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    if table.shape[1] != count + 1 or len(table) < 2:
        raise SimulationError(f"{path} holds no usable table")
    time = table[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: table[keep, index] for index, name in enumerate(names)}
