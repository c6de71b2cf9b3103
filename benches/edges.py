"""Edge conversions: inputs near the ends of each range and a drop and return of the selector."""

import sys

from benches.blocks import STAGE_INPUTS, gather
from benches.converter import SimulationError, Corner, compile_control, converter_job, converter_results
from model.pumrange_model import assemble, code_error, convert_sequence

CASES = {
    "low_2mv": [0.002],  # bottom of gain 8
    "above_90mv": [0.090],  # just above the threshold
    "high_750mv": [0.750],
    "full_800mv": [0.800],  # gain-1 full scale
    "return": [0.060, 0.500, 0.060, 0.060, 0.060, 0.060, 0.060],  # drop, four below, back at gain 8
}


def main():
    corner = Corner.from_environment()
    vvp = compile_control(corner.folder)
    jobs = [converter_job(corner, levels, "auto", f"edge_{name}", vvp) for name, levels in CASES.items()]
    runs = gather(corner, vvp, extra=jobs)
    figures = assemble(runs.readings, STAGE_INPUTS).figures
    waves = runs.extra

    measured, predicted = [], []
    for (name, levels), run in zip(CASES.items(), waves):
        got = converter_results(corner, run, levels)
        want = convert_sequence(levels, figures)
        for frame, ((got_range, got_code), (want_range, want_code)) in enumerate(zip(got, want)):
            print(f"{name}_{frame}_range = {got_range}")
            print(f"{name}_{frame}_code = {got_code}")
            print(f"{name}_{frame}_predicted_range = {want_range}")
            print(f"{name}_{frame}_predicted_code = {want_code}")
        measured += got
        predicted += want
    range_errors, worst = code_error(measured, predicted)
    print(f"range_errors = {range_errors}")
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"edges: {error}", file=sys.stderr)
        sys.exit(1)
