"""Model bench: block runs at one corner give the frame equations their terms, then code density.

Noise is an estimate from .noise runs of each block held in one phase, because ngspice's devices are
silent in transient. INL is endpoint INL, from the running sum of DNL.
"""

import json
import math
import os
import sys
from pathlib import Path

from benches.blocks import MID_OUTPUT, STAGE_INPUTS, gather
from benches.converter import Corner, SimulationError, compile_control
from model.pumrange_model import (LSB_GAIN1, LSB_GAIN8, assemble, code_density, ktc_noise, linearity,
                                  ramp_bow, ramp_curvature, ramp_step, thermal_density)

POLY_NOISE_RANGE = (0.8, 1.25)  # res_high_po noise power against 4kTR
SAMPLES_PER_LSB = 2000
RESOLUTION_LSB = 1 / SAMPLES_PER_LSB  # code density without noise places each transition to one input step


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if not value:
        raise SimulationError("environment lacks SIGNOFF_TEMP")
    return float(value)


def main():
    corner = Corner.from_environment()
    celsius = temperature()
    vvp = compile_control(corner.folder)
    runs = gather(corner, vvp, noise=True, gain_bench=True)
    readings, devices = runs.readings, runs.devices

    # POLY RESISTOR NOISE
    poly_ratio = (devices["poly_density"] / thermal_density(devices["poly_resistance"], celsius)) ** 2
    if not POLY_NOISE_RANGE[0] <= poly_ratio <= POLY_NOISE_RANGE[1]:
        raise SimulationError(f"res_high_po gives {poly_ratio:.3g} of its thermal noise power in .noise")

    terms = assemble(readings, STAGE_INPUTS)
    figures = terms.figures

    # CODE DENSITY
    # no noise, so DNL and INL are the model's own and not the scatter of a noise draw
    histograms = {"gain1": code_density(figures, "gain1", -4 * LSB_GAIN1, 70 * LSB_GAIN1, SAMPLES_PER_LSB, 0.0, 0),
                  "gain8": code_density(figures, "gain8", -4 * LSB_GAIN8, 70 * LSB_GAIN8, SAMPLES_PER_LSB, 0.0, 0)}
    gain1 = linearity(histograms["gain1"], SAMPLES_PER_LSB)
    gain8 = linearity(histograms["gain8"], SAMPLES_PER_LSB)

    # the histograms, for the datasheet's transfer curve
    (Path(corner.folder) / "code_density.json").write_text(json.dumps({
        mode: {"low_v": -4 * lsb, "spacing_v": lsb / SAMPLES_PER_LSB, "histogram": histograms[mode]}
        for mode, lsb in (("gain1", LSB_GAIN1), ("gain8", LSB_GAIN8))}))

    ota_gain, ramp = readings.ota_gain, readings.ramp
    results = [
        ("dnl_gain1_lsb", gain1["dnl"]),
        ("dnl_gain8_lsb", gain8["dnl"]),
        ("inl_gain1_lsb", gain1["inl"]),
        ("inl_gain8_lsb", gain8["inl"]),
        ("code_density_resolution_lsb", RESOLUTION_LSB),
        ("noise_gain8_lsb", terms.noise_gain8_lsb),
        ("gain_agreement_pct", terms.agreement_pct),
        ("gain_error_gain1_pct", gain1["gain_error_pct"]),
        ("gain_error_gain8_pct", gain8["gain_error_pct"]),
        ("noise_gain1_lsb", terms.noise_gain1_lsb),
        ("ota_gain_db", 20 * math.log10(ota_gain[min(ota_gain, key=lambda level: abs(level - MID_OUTPUT))])),
        ("ota_gain_low_db", 20 * math.log10(min(ota_gain.values()))),
        ("ota_offset_mv", readings.ota_offset * 1e3),
        ("cs_ff", readings.sampling * 1e15),
        ("cf_ff", readings.feedback * 1e15),
        ("cp_ff", readings.parasitic * 1e15),
        ("mim_unit_ff", runs.unit[min(runs.unit)] * 1e15),
        ("model_stage_gain", terms.model_gain),
        ("model_stage_gain_formula", terms.stage.small_signal_gain(MID_OUTPUT)),
        ("gain_bench_stage_gain", readings.gain_bench["gain"]),
        ("transistor_stage_gain", terms.transistor_gain),
        ("model_pedestal_v", terms.model_pedestal),
        ("transistor_pedestal_v", terms.transistor_pedestal),
        ("pedestal_error_lsb", terms.pedestal_error_lsb),
        ("reset_step_mv", readings.reset_step * 1e3),
        ("ramp_step_mv", ramp_step(ramp) * 1e3),
        ("ramp_curvature_uv", ramp_curvature(ramp) * 1e6),
        ("ramp_bow_mv", ramp_bow(ramp) * 1e3),
        ("range_threshold_mv", figures.threshold * 1e3),
        ("range_offset_mv", terms.range_offset * 1e3),
        ("held_offset_low_mv", readings.held_offset[min(readings.held_offset)] * 1e3),
        ("held_offset_high_mv", readings.held_offset[max(readings.held_offset)] * 1e3),
        ("trip_offset_held_low_mv", readings.trip_offset_held[min(readings.trip_offset_held)] * 1e3),
        ("trip_offset_held_high_mv", readings.trip_offset_held[max(readings.trip_offset_held)] * 1e3),
        ("trip_offset_amp_low_mv", readings.trip_offset_amp[min(readings.trip_offset_amp)] * 1e3),
        ("trip_offset_amp_high_mv", readings.trip_offset_amp[max(readings.trip_offset_amp)] * 1e3),
        ("ktc_hold_uv", ktc_noise(runs.hold, celsius) * 1e6),
        ("ktc_sampling_uv", ktc_noise(readings.sampling, celsius) * 1e6),
        ("noise_hold_uv", readings.noise["hold"][0] * 1e6),
        ("noise_sampled_uv", readings.noise["reset"][0] * 1e6),
        ("noise_amplify_output_uv", readings.noise["amplify"][0] * 1e6),
        ("noise_preamplifier_uv", terms.preamplifier_noise * 1e6),
        ("poly_noise_ratio", poly_ratio),
    ]
    for name, value in results:
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print(f"note: DNL and INL are from code density without noise, each to within {RESOLUTION_LSB:g} LSB")
    print("note: noise_gain8_lsb and noise_gain1_lsb are estimates from .noise of each block in its static configuration")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
