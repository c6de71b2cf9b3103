import math
from dataclasses import replace

import pytest

from benches.converter import SimulationError
from benches.blocks import (array_capacitors, hold_capacitor, noise_rms, printed_figures, read_noise,
                           spice_number)
from model.pumrange_model import (BlockFigures, Readings, Stage, assemble, code_density, code_error, convert, convert_sequence,
                                  counts_to_trip, integrated_noise, interpolate, ktc_noise, linearity,
                                  noise_gain1, noise_gain8, pedestal, ramp_bow, ramp_curvature, ramp_step,
                                  range_threshold, stage_gain, thermal_density, LSB_GAIN1, LSB_GAIN8,
                                  RAMP_COUNTS)

STEP = 0.0125


def ideal(**changes):
    values = dict(
        ramp_at_decision=[(k - 0.5) * STEP for k in range(1, RAMP_COUNTS + 1)],
        stage_gain=8.0,
        pedestal=0.2,
        held_offset={0.0: 0.0, 1.0: 0.0},
        threshold=0.08,
        trip_offset_held={0.0: 0.0, 1.0: 0.0},
        trip_offset_amp={0.0: 0.0, 1.0: 0.0},
    )
    values.update(changes)
    return BlockFigures(**values)


# KNOWN ANSWERS
def test_gain1_code_is_rounded_input_over_step():
    assert convert(0.500, ideal()) == (1, 40)
    assert convert(0.506, ideal()) == (1, 40)
    assert convert(0.507, ideal()) == (1, 41)


def test_gain8_code_removes_pedestal():
    assert convert(0.060, ideal()) == (0, 38)
    assert convert(0.0, ideal()) == (0, 0)


def test_factor_of_two_in_gain_moves_code():
    assert convert(0.030, ideal(stage_gain=4.0))[1] == 10
    assert convert(0.030, ideal(stage_gain=8.0))[1] == 19


def test_pedestal_sign_matters():
    assert convert(0.030, ideal(pedestal=-0.2)) == (0, 0)


def test_full_scale_saturates():
    assert convert(0.8, ideal()) == (1, 63)
    assert convert(0.79, ideal(), mode="gain8") == (0, 63)


def test_threshold_picks_range_and_forced_modes_ignore_it():
    assert convert(0.079, ideal())[0] == 0
    assert convert(0.081, ideal())[0] == 1
    assert convert(0.5, ideal(), mode="gain8")[0] == 0
    assert convert(0.01, ideal(), mode="gain1")[0] == 1
    assert convert(0.01, ideal(), selector_gain1=True)[0] == 1


def test_sequence_drops_at_once_and_returns_after_four_below():
    results = convert_sequence([0.060, 0.500, 0.060, 0.060, 0.060, 0.060, 0.060], ideal())
    assert [r for r, _ in results] == [0, 1, 1, 1, 1, 1, 0]
    assert results[2] == (1, 5) and results[6] == (0, 38)


def test_sample_above_restarts_the_count():
    results = convert_sequence([0.5, 0.06, 0.06, 0.06, 0.5, 0.06, 0.06, 0.06, 0.06, 0.06], ideal())
    assert [r for r, _ in results] == [1, 1, 1, 1, 1, 1, 1, 1, 1, 0]


def test_sequence_in_forced_mode_ignores_threshold():
    assert [r for r, _ in convert_sequence([0.5, 0.06], ideal(), mode="gain8")] == [0, 0]
    assert [r for r, _ in convert_sequence([0.06, 0.06], ideal(), mode="gain1")] == [1, 1]


def test_held_offset_shifts_gain1_code():
    assert convert(0.500, ideal(held_offset={0.0: 0.007, 1.0: 0.007})) == (1, 41)
    assert convert(0.500, ideal(held_offset={0.0: -0.007, 1.0: -0.007})) == (1, 39)


def test_trip_offset_delays_trip():
    counts, tripped = counts_to_trip(0.5, {0.0: 0.010, 1.0: 0.010}, ideal())
    assert tripped and counts == 42


def test_interpolation_between_levels():
    table = {0.1: 0.002, 0.5: 0.006}
    assert math.isclose(interpolate(table, 0.3), 0.004)
    assert interpolate(table, 0.0) == 0.002
    assert interpolate(table, 0.9) == 0.006


# WORST PICK
def test_code_error_takes_worst_in_either_order():
    measured = [(1, 40), (0, 38)]
    assert code_error(measured, [(1, 41), (0, 35)]) == (0, 3)
    assert code_error(measured, [(1, 37), (0, 39)]) == (0, 3)


def test_range_errors_counted():
    assert code_error([(1, 40), (1, 38)], [(1, 40), (0, 38)]) == (1, 0)


# BAD INPUT
def test_short_ramp_fails():
    with pytest.raises(ValueError):
        convert(0.5, ideal(ramp_at_decision=[0.1, 0.2]))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        convert(0.5, ideal(stage_gain=float("nan")))
    with pytest.raises(ValueError):
        convert(0.5, ideal(pedestal="0.2"))


def test_missing_offsets_fail():
    with pytest.raises(ValueError):
        convert(0.5, ideal(trip_offset_amp={}))
    with pytest.raises(ValueError):
        convert(0.5, ideal(held_offset={}))


def test_falling_ramp_fails():
    ramp = [(k - 0.5) * STEP for k in range(1, RAMP_COUNTS + 1)]
    ramp[10] = ramp[9]
    with pytest.raises(ValueError):
        convert(0.5, ideal(ramp_at_decision=ramp))


def test_unpaired_results_fail():
    with pytest.raises(ValueError):
        code_error([(1, 40)], [])
    with pytest.raises(ValueError):
        convert(0.5, ideal(), mode="gain4")


# STAGE EQUATIONS
def stage(**changes):
    values = dict(sampling=0.8e-12, feedback=0.1e-12, parasitic=0.0, ota_gain={0.0: 1e4, 2.0: 1e4},
                  reset_level=0.2)
    values.update(changes)
    return Stage(**values)


def test_stage_gain_known_answer():
    assert math.isclose(stage_gain(0.8e-12, 0.1e-12, 0.0, 1e4), 8 / (1 + 9 / 1e4))
    assert math.isclose(stage_gain(0.8e-12, 0.1e-12, 0.1e-12, 1e3), 8 / 1.01)
    assert math.isclose(stage_gain(0.1e-12, 0.8e-12, 0.0, 1e12), 0.125)


def test_stage_output_slope_is_stage_gain_with_constant_ota_gain():
    model = stage(parasitic=0.05e-12)
    slope = (model.output(0.1) - model.output(0.0)) / 0.1
    assert math.isclose(slope, stage_gain(0.8e-12, 0.1e-12, 0.05e-12, 1e4), rel_tol=1e-9)
    assert math.isclose(model.output(0.0), 0.2, abs_tol=1e-12)


def test_low_ota_gain_between_two_outputs_lowers_the_slope_between_them():
    model = stage(ota_gain={0.2: 500.0, 0.5: 1e4, 1.0: 1e4})
    slope = (model.output(0.1) - model.output(0.0125)) / 0.0875
    assert stage_gain(0.8e-12, 0.1e-12, 0.0, 500.0) < slope < stage_gain(0.8e-12, 0.1e-12, 0.0, 1e4)
    upper = (model.output(0.1) - model.output(0.05)) / 0.05
    assert math.isclose(upper, stage_gain(0.8e-12, 0.1e-12, 0.0, 1e4), rel_tol=1e-6)


def test_pedestal_terms_and_injection():
    assert math.isclose(pedestal(0.2, 0.002, -0.001), 0.201)
    assert math.isclose(pedestal(0.2, -0.002, 0.001), 0.199)
    assert math.isclose(stage(injection=0.004).output(0.0), 0.204, abs_tol=1e-5)
    assert math.isclose(stage(injection=-0.004).output(0.0), 0.196, abs_tol=1e-5)


def test_stage_in_figures_replaces_linear_gain():
    figures = ideal(stage_gain=1.0, pedestal=0.0, stage=stage())
    assert convert(0.060, figures)[0] == 0
    assert abs(convert(0.060, figures)[1] - 38) <= 1


def test_range_threshold_adds_offset():
    assert math.isclose(range_threshold(0.080, 0.0005), 0.0805)
    assert math.isclose(range_threshold(0.080, -0.0005), 0.0795)


# RAMP SHAPE
def test_ramp_step_and_curvature_known_answers():
    line = [0.001 + 0.0125 * k for k in range(RAMP_COUNTS)]
    assert math.isclose(ramp_step(line), 0.0125)
    assert abs(ramp_curvature(line)) < 1e-15
    assert ramp_bow(line) < 1e-15
    bent = [0.0125 * k - 2e-6 * k * k for k in range(RAMP_COUNTS)]
    assert math.isclose(ramp_curvature(bent), -2e-6)
    assert math.isclose(ramp_curvature([-value for value in bent]), 2e-6)


def test_ramp_bow_takes_worst_of_either_sign():
    ramp = [0.0125 * k for k in range(RAMP_COUNTS)]
    up, down = list(ramp), list(ramp)
    up[40] += 0.001
    up[20] -= 0.0005
    down[40] -= 0.001
    down[20] += 0.0005
    assert math.isclose(ramp_bow(up), ramp_bow(down))
    assert 0.0009 < ramp_bow(up) < 0.0011


# NOISE EQUATIONS
def test_ktc_and_thermal_known_answers():
    assert math.isclose(ktc_noise(1e-12, 27.0), 64.37e-6, rel_tol=1e-3)
    assert math.isclose(ktc_noise(0.8e-12, 27.0), 71.97e-6, rel_tol=1e-3)
    assert math.isclose(thermal_density(1e3, 27.0), 4.07e-9, rel_tol=2e-3)
    assert ktc_noise(1e-12, 100.0) > ktc_noise(1e-12, 0.0)


def test_integrated_noise_flat_and_flicker():
    frequency = [10 ** (3 + k / 20) for k in range(121)]
    flat = [1e-8] * len(frequency)
    assert math.isclose(integrated_noise(frequency, flat, 1e3, 1e9), 1e-8 * math.sqrt(1e9 - 1e3), rel_tol=1e-9)
    assert math.isclose(integrated_noise(frequency, flat, 1e4, 1e5), 1e-8 * math.sqrt(9e4), rel_tol=1e-9)
    flicker = [math.sqrt(1e-12 / f) for f in frequency]
    assert math.isclose(integrated_noise(frequency, flicker, 1e3, 1e9), math.sqrt(1e-12 * math.log(1e6)), rel_tol=5e-3)


def test_integrated_noise_garbled_fails():
    frequency = [1e3, 1e4, 1e5]
    with pytest.raises(ValueError):
        integrated_noise(frequency, [1e-8, -1e-8, 1e-8], 1e3, 1e5)
    with pytest.raises(ValueError):
        integrated_noise([1e3, 1e5, 1e4], [1e-8] * 3, 1e3, 1e4)
    with pytest.raises(ValueError):
        integrated_noise(frequency, [1e-8, float("nan"), 1e-8], 1e3, 1e5)
    with pytest.raises(ValueError):
        integrated_noise(frequency, [1e-8] * 3, 1e2, 1e5)
    with pytest.raises(ValueError):
        integrated_noise(frequency, [1e-8] * 2, 1e3, 1e4)


def test_noise_referred_to_input():
    assert math.isclose(noise_gain8(100e-6, 800e-6, 800e-6, 8.0), 100e-6 * math.sqrt(3))
    assert math.isclose(noise_gain8(0.0, 1600e-6, 0.0, 8.0), 200e-6)
    assert math.isclose(noise_gain1(30e-6, 40e-6), 50e-6)
    with pytest.raises(ValueError):
        noise_gain8(float("nan"), 1e-4, 1e-4, 8.0)


# CODE DENSITY
SPAN_GAIN1 = (-4 * LSB_GAIN1, 70 * LSB_GAIN1)
SPAN_GAIN8 = (-4 * LSB_GAIN8, 70 * LSB_GAIN8)


def test_ideal_converter_has_no_dnl_or_inl():
    for mode, (low, high) in (("gain1", SPAN_GAIN1), ("gain8", SPAN_GAIN8)):
        result = linearity(code_density(ideal(), mode, low, high, 40, 0.0, 1), 40)
        assert result["dnl"] < 0.03 and result["inl"] < 0.03
        assert abs(result["gain_error_pct"]) < 0.1


def test_ramp_ten_percent_steep_gives_known_gain_error():
    steep = ideal(ramp_at_decision=[(k - 0.5) * STEP * 1.1 for k in range(1, RAMP_COUNTS + 1)])
    result = linearity(code_density(steep, "gain1", -4 * LSB_GAIN1, 80 * LSB_GAIN1, 40, 0.0, 1), 40)
    assert math.isclose(result["gain_error_pct"], 100 * (1 / 1.1 - 1), abs_tol=0.1)
    assert result["dnl"] < 0.05
    result = linearity(code_density(steep, "gain8", -4 * LSB_GAIN8, 80 * LSB_GAIN8, 40, 0.0, 1), 40)
    assert math.isclose(result["gain_error_pct"], 100 * (1 / 1.1 - 1), abs_tol=0.1)


def test_stage_gain_low_by_a_percent_shows_at_gain8_only():
    low = ideal(stage_gain=8.0 * 0.99)
    assert math.isclose(linearity(code_density(low, "gain8", *SPAN_GAIN8, 40, 0.0, 1), 40)["gain_error_pct"],
                        -1.0, abs_tol=0.1)
    assert abs(linearity(code_density(low, "gain1", *SPAN_GAIN1, 40, 0.0, 1), 40)["gain_error_pct"]) < 0.1


def test_bent_ramp_gives_inl_and_keeps_dnl_small():
    bent = ideal(ramp_at_decision=[(k - 0.5) * STEP + 4e-6 * (k - 40) ** 2 for k in range(1, RAMP_COUNTS + 1)])
    result = linearity(code_density(bent, "gain1", *SPAN_GAIN1, 40, 0.0, 1), 40)
    assert result["inl"] > 0.2
    assert result["dnl"] < 0.1


def test_noise_is_repeatable_from_its_seed():
    first = code_density(ideal(), "gain8", *SPAN_GAIN8, 40, 0.2 * LSB_GAIN8, 7)
    assert first == code_density(ideal(), "gain8", *SPAN_GAIN8, 40, 0.2 * LSB_GAIN8, 7)
    assert first != code_density(ideal(), "gain8", *SPAN_GAIN8, 40, 0.2 * LSB_GAIN8, 8)


def flat_histogram():
    return [200] + [40] * 62 + [200]


def test_linearity_takes_worst_code_in_either_order():
    wide_first, narrow_first = flat_histogram(), flat_histogram()
    wide_first[10], wide_first[11] = 60, 20
    narrow_first[10], narrow_first[11] = 20, 60
    for histogram in (wide_first, narrow_first):
        result = linearity(histogram, 40)
        assert math.isclose(result["dnl"], 0.5)
        assert math.isclose(result["inl"], 0.5)
        assert abs(result["gain_error_pct"]) < 1e-9
    assert math.isclose(max(linearity(wide_first, 40)["inl_transitions"]), 0.5)
    assert math.isclose(min(linearity(narrow_first, 40)["inl_transitions"]), -0.5)


def test_linearity_bad_input_fails():
    with pytest.raises(ValueError):
        linearity([40] * 63, 40)
    histogram = flat_histogram()
    histogram[-1] = 0
    with pytest.raises(ValueError):
        linearity(histogram, 40)
    with pytest.raises(ValueError):
        code_density(ideal(), "auto", *SPAN_GAIN8, 40, 0.0, 1)
    with pytest.raises(ValueError):
        code_density(ideal(), "gain8", *SPAN_GAIN8, 40, -1e-4, 1)
    with pytest.raises(ValueError):
        code_density(ideal(), "gain8", *SPAN_GAIN8, 40, float("nan"), 1)


def test_garbled_stage_fails():
    with pytest.raises(ValueError):
        convert(0.05, ideal(stage=stage(feedback=float("nan"))))
    with pytest.raises(ValueError):
        convert(0.05, ideal(stage=stage(ota_gain={})))
    with pytest.raises(ValueError):
        convert(0.05, ideal(stage=stage(sampling=-0.8e-12)))
    with pytest.raises(ValueError):
        convert(0.05, ideal(stage=stage(ota_gain={0.5: "1e4"})))


# NETLIST CAPACITORS
EXTRACTED = """* cells
.subckt gain8 vin tap200 out fb rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd vss
X0 sum fb sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X4 sum bot sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X5 bot sum sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X21 xamp_zero out sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X30 sum tap200 sky130_fd_pr__cap_mim_m3_1 l=2 w=3
X40 sum rst middle vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw8 bot fb 5.763e-17
Cw11 bot sum 4.0e-14
Cw17 fb sum 5.0f
Cw52 sum tap200 1.5e-15
Cw53 sum vss
+ 2.5e-14
.ends gain8
"""

SCHEMATIC = """.subckt cap_array sum bot fb vss
xc_sample0 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_sample1 sum bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=2
xc_feedback sum fb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc_dummy0 vss vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends cap_array
.subckt gain8 vin tap200 out fb rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd vss
xarray sum bot fb vss cap_array
cw_sum sum vss 3f
.ends gain8
.subckt track_hold in held trk trk_b bps bps_b vdd vss
xc_hold held bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends track_hold
"""


def test_extracted_array_sorted_by_bottom_plate():
    found = array_capacitors(EXTRACTED)
    unit = {(6.92, 6.92): 100e-15, (3.0, 2.0): 12e-15}
    sampling, feedback, parasitic = found.values(unit)
    assert math.isclose(sampling, 200e-15 + 40e-15)
    assert math.isclose(feedback, 100e-15 + 5e-15)
    assert math.isclose(parasitic, 12e-15 + 1.5e-15 + 25e-15)
    assert found.sizes() == [(3.0, 2.0), (6.92, 6.92)]


def test_schematic_array_through_its_subcircuit():
    found = array_capacitors(SCHEMATIC)
    sampling, feedback, parasitic = found.values({(6.92, 6.92): 100e-15})
    assert math.isclose(sampling, 300e-15)
    assert math.isclose(feedback, 100e-15)
    assert math.isclose(parasitic, 3e-15)
    assert hold_capacitor(SCHEMATIC) == [((22.2, 22.2), 1.0)]


def test_spice_numbers():
    assert math.isclose(spice_number("5.763e-17"), 5.763e-17)
    assert math.isclose(spice_number("100f"), 1e-13)
    assert math.isclose(spice_number("1meg"), 1e6)
    assert math.isclose(spice_number("2.5u"), 2.5e-6)
    assert math.isclose(spice_number("3pF"), 3e-12)
    with pytest.raises(ValueError):
        spice_number("abc")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        array_capacitors(EXTRACTED.replace("X0 sum fb sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92",
                                           "X0 sum fb sky130_fd_pr__cap_mim_m3_1 l=6.92"))
    with pytest.raises(ValueError):
        array_capacitors(EXTRACTED.replace("Cw17 fb sum 5.0f", "Cw17 fb sum five"))
    with pytest.raises(ValueError):
        array_capacitors(EXTRACTED.replace("X0 sum fb", "X0 sum out"))
    with pytest.raises(ValueError):
        array_capacitors(EXTRACTED.replace(".ends gain8", ""))
    with pytest.raises(ValueError):
        array_capacitors(EXTRACTED.replace("gain8", "gain4"))
    with pytest.raises(ValueError):
        array_capacitors(EXTRACTED.replace("l=6.92 w=6.92", "l=6.92 w=6.92 nf=2", 1))
    with pytest.raises(ValueError):
        hold_capacitor(EXTRACTED)


# PRINTED FIGURES AND NOISE FILES
def test_printed_figures_known_answer():
    output = "Circuit: x\ncap_0 = 9.99e-14\nota_gain_0 = 6121.4\nnote: other text\n"
    assert printed_figures(output, ["cap_0", "ota_gain_0"]) == {"cap_0": 9.99e-14, "ota_gain_0": 6121.4}


def test_printed_figures_missing_garbled_or_twice_fails():
    with pytest.raises(SimulationError):
        printed_figures("cap_0 = 1e-13\n", ["cap_0", "cap_1"])
    with pytest.raises(SimulationError):
        printed_figures("cap_0 = 1e-13x\n", ["cap_0"])
    with pytest.raises(SimulationError):
        printed_figures("cap_0 = nan\n", ["cap_0"])
    with pytest.raises(SimulationError):
        printed_figures("cap_0 = 1e-13\ncap_0 = 2e-13\n", ["cap_0"])


def noise_data(tmp_path, rows, header=" frequency onoise_spectrum inoise_spectrum"):
    path = tmp_path / "noise.data"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def test_noise_file_known_answer(tmp_path):
    frequency = [10 ** (3 + k / 20) for k in range(141)]
    path = noise_data(tmp_path, [(f, 2e-8, 1e-8) for f in frequency])
    rms, gain = noise_rms(path)
    assert math.isclose(rms, 2e-8 * math.sqrt(1e10 - 1e3), rel_tol=1e-9)
    assert math.isclose(gain, 2.0)
    assert read_noise(path)[1][0] == 2e-8


def test_noise_file_garbled_fails(tmp_path):
    frequency = [10 ** (3 + k / 20) for k in range(141)]
    with pytest.raises(SimulationError):
        noise_rms(noise_data(tmp_path, [(f, 2e-8) for f in frequency], " frequency onoise_spectrum"))
    with pytest.raises(SimulationError):
        noise_rms(noise_data(tmp_path, [(f, -2e-8, 1e-8) for f in frequency]))
    with pytest.raises(SimulationError):
        noise_rms(noise_data(tmp_path, [(f, 2e-8, 1e-8) for f in frequency[:100]]))
    with pytest.raises(SimulationError):
        noise_rms(noise_data(tmp_path, [(f, 2e-8, 1e-8) for f in reversed(frequency)]))
    path = noise_data(tmp_path, [(f, 2e-8, 1e-8) for f in frequency])
    path.write_text(path.read_text().replace("2.0000000000e-08", "2.0e-08 junk", 1))
    with pytest.raises(SimulationError):
        noise_rms(path)
    with pytest.raises(SimulationError):
        noise_rms(tmp_path / "absent.data")


# ASSEMBLY
def readings(**changes):
    values = dict(sampling=0.8e-12, feedback=0.1e-12, parasitic=0.0, tap=0.2, ota_offset=0.002,
                  ota_gain={0.2: 1e12, 1.0: 1e12}, reset_step=0.003,
                  ramp=[(k - 0.5) * STEP for k in range(1, RAMP_COUNTS + 1)],
                  held_offset={0.1: 0.0, 0.7: 0.0}, trip_offset_held={0.1: 0.0, 0.7: 0.0},
                  trip_offset_amp={0.3: 0.0, 1.0: 0.0}, threshold_tap=0.080, threshold_held=0.0805,
                  stage_points=[(0.0125, 0.3075), (0.1, 1.0075)])
    values.update(changes)
    return Readings(**values)


def bench(gain, vin_low=0.01, vin_high=0.07):
    return {"gain": gain, "vin_low": vin_low, "vin_high": vin_high}


NOISE = {"reset": (0.0, 1.0), "amplify": (0.0, 1.0), "hold": (0.0, 1.0), "preamplifier": (0.0, 1.0)}


def test_agreement_is_model_against_gain_bench_in_either_order():
    assert math.isclose(assemble(readings(gain_bench=bench(8.08)), (0.0125, 0.1)).agreement_pct,
                        100 * (1 - 8 / 8.08), rel_tol=1e-6)
    assert math.isclose(assemble(readings(gain_bench=bench(7.92)), (0.0125, 0.1)).agreement_pct,
                        100 * (8 / 7.92 - 1), rel_tol=1e-6)
    assert assemble(readings(), (0.0125, 0.1)).agreement_pct is None


def test_model_gain_taken_over_the_gain_bench_inputs():
    # open-loop gain of 100 below 0.5 V out and near-infinite above it
    low_gain = readings(ota_gain={0.2: 100.0, 0.49: 100.0, 0.51: 1e12, 1.0: 1e12})
    over_bench = assemble(replace(low_gain, gain_bench=bench(8.0, 0.0, 0.03)), (0.0125, 0.1))
    assert over_bench.stage_inputs == (0.0, 0.03)
    assert math.isclose(over_bench.model_gain, stage_gain(0.8e-12, 0.1e-12, 0.0, 100.0), rel_tol=1e-3)
    upper = assemble(replace(low_gain, gain_bench=bench(8.0, 0.05, 0.1)), (0.0125, 0.1))
    assert math.isclose(upper.model_gain, 8.0, rel_tol=1e-6)


def test_pedestal_from_tap_offset_and_step_with_signs():
    terms = assemble(readings(), (0.0125, 0.1))
    assert math.isclose(terms.model_pedestal, 0.205)
    assert math.isclose(terms.stage.output(0.0), 0.205, abs_tol=1e-9)
    assert math.isclose(assemble(readings(ota_offset=-0.002), (0.0125, 0.1)).model_pedestal, 0.201)
    assert math.isclose(assemble(readings(reset_step=-0.003), (0.0125, 0.1)).model_pedestal, 0.199)


def test_pedestal_is_not_fitted_to_the_transistors():
    terms = assemble(readings(stage_points=[(0.0125, 0.3275), (0.1, 1.0275)]), (0.0125, 0.1))
    assert math.isclose(terms.model_pedestal, 0.205)
    assert math.isclose(terms.transistor_pedestal, 0.2275)
    assert math.isclose(terms.pedestal_error_lsb, (0.205 - 0.2275) / 0.0125)
    higher = assemble(readings(stage_points=[(0.0125, 0.2875), (0.1, 0.9875)]), (0.0125, 0.1))
    assert math.isclose(higher.pedestal_error_lsb, 1.4)


def test_range_offset_sign():
    terms = assemble(readings(), (0.0125, 0.1))
    assert math.isclose(terms.range_offset, 0.0005)
    assert math.isclose(terms.figures.threshold, 0.0805)
    assert convert(0.0802, terms.figures)[0] == 0
    below = assemble(readings(threshold_held=0.0795), (0.0125, 0.1))
    assert math.isclose(below.figures.threshold, 0.0795)
    assert convert(0.0802, below.figures)[0] == 1


def test_preamplifier_noise_referred_to_its_input():
    terms = assemble(readings(noise=dict(NOISE, preamplifier=(1e-3, 10.0))), (0.0125, 0.1))
    assert math.isclose(terms.preamplifier_noise, 1e-4)
    assert math.isclose(terms.noise_gain8, 1e-4 / 8, rel_tol=1e-6)
    assert math.isclose(terms.noise_gain1, 1e-4)


def test_noise_in_the_lsb_of_its_own_gain():
    terms = assemble(readings(noise=dict(NOISE, reset=(156.25e-6, 1.0), hold=(1.25e-3, 1.0))), (0.0125, 0.1))
    assert math.isclose(terms.noise_gain8_lsb, 0.1, rel_tol=1e-6)
    assert math.isclose(terms.noise_gain1_lsb, 0.1, rel_tol=1e-6)
    output = assemble(readings(noise=dict(NOISE, amplify=(1.25e-3, 1.0))), (0.0125, 0.1))
    assert math.isclose(output.noise_gain8_lsb, 0.1, rel_tol=1e-6)
    assert output.noise_gain1_lsb == 0.0


def test_assembly_bad_input_fails():
    with pytest.raises(ValueError):
        assemble(readings(noise={"reset": (0.0, 1.0)}), (0.0125, 0.1))
    with pytest.raises(ValueError):
        assemble(readings(noise=dict(NOISE, preamplifier=(1e-3, 0.0))), (0.0125, 0.1))
    with pytest.raises(ValueError):
        assemble(readings(gain_bench=bench(float("nan"))), (0.0125, 0.1))
    with pytest.raises(ValueError):
        assemble(readings(reset_step=None), (0.0125, 0.1))
    with pytest.raises(ValueError):
        assemble(readings(ota_gain={}), (0.0125, 0.1))
    with pytest.raises(ValueError):
        assemble(readings(stage_points=[(0.1, 1.0)]), (0.0125, 0.1))


def test_ramp_comparator_offsets_reach_the_codes_with_their_signs():
    late = assemble(readings(trip_offset_amp={0.3: 0.010, 1.0: 0.010}), (0.0125, 0.1)).figures
    early = assemble(readings(trip_offset_amp={0.3: -0.010, 1.0: -0.010}), (0.0125, 0.1)).figures
    assert convert(0.060, late)[1] == convert(0.060, early)[1] + 2
    late = assemble(readings(trip_offset_held={0.1: 0.010, 0.7: 0.010}), (0.0125, 0.1)).figures
    early = assemble(readings(trip_offset_held={0.1: -0.010, 0.7: -0.010}), (0.0125, 0.1)).figures
    assert convert(0.5, late)[1] == convert(0.5, early)[1] + 2


# GAIN BENCH DECK
def test_gain_bench_deck_takes_the_bench_netlist(tmp_path):
    from benches.blocks import gain_bench_deck
    from benches.converter import Corner

    corner = Corner("tt", 1.8, 1.2, 1e-6, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = tmp_path / "gain.sp"
    deck.write_text("gain title\n\n.include spice/gain8.spice\n.INCLUDE spice/mux.spice\nxdut a b gain8\n.end\n")
    folder, name, text, names = gain_bench_deck(corner, deck)
    lines = text.splitlines()
    assert lines[:3] == ["gain title", f".include {tmp_path}/header.spice", f".include {tmp_path}/cells.spice"]
    assert "spice/" not in text and "xdut a b gain8" in lines
    assert names == ["gain", "vin_low", "vin_high"] and folder == tmp_path
    deck.write_text("gain title\nxdut a b gain8\n.end\n")
    with pytest.raises(SimulationError):
        gain_bench_deck(corner, deck)
    with pytest.raises(OSError):
        gain_bench_deck(corner, tmp_path / "absent.sp")
