"""The control's routed netlist from the OpenROAD flow, its cell models, and its register count."""

import json
import os
import re
import subprocess
from pathlib import Path

from benches.converter import ROOT, SimulationError

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = (CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1")
CONTROL = ROOT / "rtl" / "pumrange_control.sv"

# `make flow` builds it before the sign-off, as `make layout` builds the drawn cells
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "pumrange_control" / "base"

# flip-flop families of sky130_fd_sc_hd: plain, enabled, scan and scan-enabled
FLIP_FLOP = re.compile(r"sky130_fd_sc_hd__(df|edf|sdf|sedf)[a-z]*_\d+")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", re.M)

REGISTERS = """read_verilog -sv {source}
hierarchy -top pumrange_control
proc
write_json {json}
"""


def run(command, folder, name):
    """Run a tool in `folder`, keep its output in NAME.log and raise when it fails."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "TMPDIR": "/tmp"})
    except OSError as error:
        raise SimulationError(f"{name} could not start: {error}") from error
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def routed_netlist(results=FLOW_RESULTS):
    """The flow's final netlist, with the cell views that simulate it."""
    netlist = Path(results) / "6_final.v"
    for path in (netlist, LIBERTY, *CELL_MODELS):
        if not path.is_file():
            raise SimulationError(f"{path} not found; `make flow` writes the routed netlist")
    return netlist


def flip_flops(netlist_text):
    """Flip-flop instances of a sky130_fd_sc_hd gate netlist."""
    cells = INSTANCE.findall(netlist_text)
    if not cells:
        raise SimulationError("the netlist holds no sky130_fd_sc_hd instance")
    return sum(bool(FLIP_FLOP.fullmatch(cell)) for cell, _ in cells)


def register_bits_of(design):
    """Register bits of a Yosys JSON design after proc, before any optimisation."""
    try:
        cells = design["modules"]["pumrange_control"]["cells"].values()
    except (KeyError, TypeError, AttributeError) as error:
        raise SimulationError("the design holds no pumrange_control module") from error
    bits = 0
    for cell in cells:
        if "dff" in cell.get("type", "") and cell["type"].startswith("$"):
            width = cell.get("parameters", {}).get("WIDTH")
            if width is None:
                raise SimulationError(f"register cell {cell['type']} has no width")
            try:
                bits += width if isinstance(width, int) else int(width, 2)
            except (TypeError, ValueError) as error:
                raise SimulationError(f"register cell {cell['type']} has a width of {width!r}") from error
    return bits


def register_bits(folder, source=CONTROL):
    """Register bits that the RTL declares, counted by Yosys after proc."""
    folder = Path(folder)
    design = folder / "registers.json"
    (folder / "registers.ys").write_text(REGISTERS.format(source=source, json=design))
    run(["yosys", "-q", "registers.ys"], folder, "registers")
    try:
        return register_bits_of(json.loads(design.read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationError(f"Yosys wrote no readable design: {error}") from error
