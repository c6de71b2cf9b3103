"""Convert bench: the whole converter converts from reset, against the model's terms from block runs at the corner."""

import sys

from benches.blocks import STAGE_INPUTS, gather
from benches.converter import (RAMP_COUNTS, Corner, Schedule, SimulationError, compile_control, converter_job,
                               converter_results)
from model.pumrange_model import LATENCY_COUNTS, assemble, code_error, convert

TEST_INPUTS = (0.060, 0.500)

# CONVERSIONS FROM RESET
# one run, rst_n pulled low before each group: (levels, mode)
GROUPS = [([0.060], "auto"), ([0.500], "auto"), ([0.8, 0.06], "gain8"), ([0.095], "gain8")]


def conversion_schedule():
    return Schedule([len(levels) for levels, _ in GROUPS])


def conversion_levels():
    return [level for levels, _ in GROUPS for level in levels]


def conversion_job(corner, vvp):
    return converter_job(corner, conversion_levels(), [mode for _, mode in GROUPS], "convert", vvp,
                         schedule=conversion_schedule())


def main():
    corner = Corner.from_environment()
    vvp = compile_control(corner.folder)
    runs = gather(corner, vvp, extra=[conversion_job(corner, vvp)])
    terms = assemble(runs.readings, STAGE_INPUTS)
    figures = terms.figures

    ramp = figures.ramp_at_decision
    print(f"model_step_mv = {(ramp[-1] - ramp[0]) / (RAMP_COUNTS - 1) * 1e3:.4f}")
    print(f"model_stage_gain = {terms.model_gain:.5f}")
    print(f"model_pedestal_v = {terms.model_pedestal:.5f}")
    print(f"pedestal_error_lsb = {terms.pedestal_error_lsb:.4f}")
    print(f"model_threshold_mv = {figures.threshold * 1e3:.3f}")

    results = converter_results(corner, runs.extra[0], conversion_levels(), conversion_schedule())
    measured = results[:len(TEST_INPUTS)]
    predicted = [convert(vin, figures) for vin in TEST_INPUTS]
    for vin, got, want in zip(TEST_INPUTS, measured, predicted):
        tag = f"{round(vin * 1e3)}mv"
        print(f"range_{tag} = {got[0]}")
        print(f"code_{tag} = {got[1]}")
        print(f"predicted_range_{tag} = {want[0]}")
        print(f"predicted_code_{tag} = {want[1]}")
    range_errors, worst = code_error(measured, predicted)
    print(f"range_errors = {range_errors}")
    print(f"code_error_lsb = {worst}")

    full_scale, recovery, near = results[2:]
    print(f"forced_gain8_full_scale_code = {full_scale[1]}")
    print(f"forced_gain8_recovery_code = {recovery[1]}")
    print(f"forced_gain8_recovery_error_lsb = {abs(recovery[1] - convert(0.06, figures, mode='gain8')[1])}")
    print(f"forced_gain8_95mv_code = {near[1]}")
    print(f"predicted_forced_gain8_95mv_code = {convert(0.095, figures, mode='gain8')[1]}")
    print(f"latency_counts = {LATENCY_COUNTS}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
