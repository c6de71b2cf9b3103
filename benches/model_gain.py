"""Model stage gain alone: the extracted capacitors and the OTA's open-loop gain at the corner."""

import sys
from pathlib import Path

from benches.blocks import (OTA_LEVELS, STAGE_INPUTS, array_capacitors, devices_deck, ota_deck, run_printing)
from benches.converter import Corner, SimulationError
from model.pumrange_model import model_stage, stage_slope


def main():
    corner = Corner.from_environment()
    array = array_capacitors(Path(corner.netlist).read_text())
    sizes = array.sizes()
    devices = run_printing(*devices_deck(corner, sizes))
    ota = run_printing(*ota_deck(corner))

    unit = {size: devices[f"cap_{index}"] for index, size in enumerate(sizes)}
    sampling, feedback, parasitic = array.values(unit)
    ota_gain = {ota[f"ota_level_{index}"]: ota[f"ota_gain_{index}"] for index in range(len(OTA_LEVELS))}
    stage = model_stage(sampling, feedback, parasitic, ota_gain, ota["tap200"], ota["ota_offset"])
    gain, _ = stage_slope(stage, STAGE_INPUTS)

    print(f"stage_gain = {gain:.6g}")
    print(f"capacitor_ratio = {sampling / feedback:.6g}")
    print(f"ota_gain_low = {min(ota_gain.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"model_gain: {error}", file=sys.stderr)
        sys.exit(1)
