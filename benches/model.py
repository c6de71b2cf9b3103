"""Model bench: block runs at one corner give the frame equations their parameters, then code density.

Noise is an estimate from .noise runs of each block held in one phase, because ngspice's devices are
silent in transient. INL is endpoint INL, from the running sum of DNL.
"""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.convert import model_ramp_timing, ramp_at_evaluations, ramp_job, trip_figures, trip_job
from benches.converter import Corner, SimulationError, compile_control, read_waveforms, run_deck, run_ngspice
from model.pumrange_model import (LSB_GAIN1, LSB_GAIN8, BlockFigures, Stage, code_density, integrated_noise,
                                  ktc_noise, line_fit, linearity, noise_gain1, noise_gain8, pedestal,
                                  ramp_bow, ramp_curvature, ramp_step, range_threshold, thermal_density)

HELD_LEVELS = (0.1, 0.7)  # gain-1 trip runs (V)
STAGE_INPUTS = (0.0125, 0.1)  # gain-8 trip runs, 0.3 and 1.0 V at the stage output (V)
OTA_LEVELS = (0.2, 0.3, 0.45, 0.6, 0.8, 1.05)  # stage outputs at which the open-loop gain is taken (V)
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_KEYS = {"w", "l", "m", "mult"}
CAP_FREQUENCY = 1e6
NOISE_START = 1e3  # Hz; slower noise stays within a frame's offset
NOISE_STOP = 1e10
NOISE_POINTS = 20  # a decade
MID_OUTPUT = 0.6  # stage output for the amplify noise, the preamplifier noise and the quoted OTA gain (V)
POLY_NOISE_RANGE = (0.8, 1.25)  # res_high_po noise power against 4kTR
THRESHOLD_BRACKET = (0.05, 0.11)  # range threshold search (V)
SAMPLES_PER_LSB = 2000
SEED = 20250101
PARALLEL_RUNS = 4

UNITS = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# NETLIST READER
def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines, lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each .subckt of a netlist: name -> (ports, body lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise ValueError(f".subckt {current} is not closed")
    return found


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    parameters: dict = field(default_factory=dict)
    value: float = 0.0


def flatten(library, name, mapping=None, prefix=""):
    """Devices and capacitors of a subcircuit, with the subcircuits it instantiates expanded."""
    ports, body = library[name]
    mapping = mapping if mapping is not None else {port: port for port in ports}

    def node(local):
        return "0" if local == "0" else mapping.get(local, prefix + local)

    elements = []
    for line in body:
        words = line.split()
        kind = words[0][0]
        if kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            model, nodes = positional[-1], [node(word) for word in positional[:-1]]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key] = value
            if model in library:
                inner_ports = library[model][0]
                if len(inner_ports) != len(nodes):
                    raise ValueError(f"{words[0]}: {len(nodes)} nodes for {model}'s {len(inner_ports)} ports")
                elements += flatten(library, model, dict(zip(inner_ports, nodes)), f"{prefix}{words[0]}.")
            else:
                elements.append(Element(prefix + words[0], nodes, model, parameters))
        elif kind == "c":
            if len(words) < 4:
                raise ValueError(f"unparsed capacitor {line!r}")
            elements.append(Element(prefix + words[0], [node(words[1]), node(words[2])], value=spice_number(words[3])))
    return elements


def mim_size(element):
    unknown = set(element.parameters) - MIM_KEYS
    if unknown or not {"w", "l"} <= set(element.parameters):
        raise ValueError(f"{element.name}: MIM parameters {sorted(element.parameters)} are not w, l and m")
    copies = spice_number(element.parameters.get("m", "1")) * spice_number(element.parameters.get("mult", "1"))
    return (spice_number(element.parameters["w"]), spice_number(element.parameters["l"])), copies


@dataclass
class ArrayCapacitors:
    """MIM units on the summing node by their bottom plate, and the wire capacitance on it."""

    sampling: list = field(default_factory=list)  # ((w, l), copies)
    feedback: list = field(default_factory=list)
    parasitic: list = field(default_factory=list)
    sampling_wire: float = 0.0  # F
    feedback_wire: float = 0.0
    parasitic_wire: float = 0.0

    def sizes(self):
        return sorted({size for size, _ in self.sampling + self.feedback + self.parasitic})

    def values(self, unit):
        """Cs, Cf and Cp (F), with `unit` giving each MIM size's capacitance."""
        def total(units):
            return sum(unit[size] * copies for size, copies in units)
        return (total(self.sampling) + self.sampling_wire, total(self.feedback) + self.feedback_wire,
                total(self.parasitic) + self.parasitic_wire)


def array_capacitors(netlist_text, cell="gain8", summing="sum", bottom="bot", feedback="fb"):
    """Sort the capacitance on the summing node of the stage in a netlist.

    A sum-to-bot wire capacitance is the fringe of the sampling units beside the MIM device, so it
    counts in Cs, and a sum-to-fb one in Cf.
    """
    library = subcircuits(netlist_text)
    if cell not in library:
        raise ValueError(f"the netlist holds no {cell}")
    found = ArrayCapacitors()
    for element in flatten(library, cell):
        if summing not in element.nodes:
            continue
        other = element.nodes[1] if element.nodes[0] == summing else element.nodes[0]
        if element.model == MIM:
            group = {bottom: found.sampling, feedback: found.feedback}.get(other, found.parasitic)
            group.append(mim_size(element))
        elif not element.model and other != summing:
            if other == bottom:
                found.sampling_wire += element.value
            elif other == feedback:
                found.feedback_wire += element.value
            else:
                found.parasitic_wire += element.value
    if not found.sampling or not found.feedback:
        raise ValueError(f"no sampling or no feedback MIM on {summing} in {cell}")
    return found


def hold_capacitor(netlist_text, cell="track_hold", node="held"):
    """MIM units on the held node of the track-and-hold, ((w, l), copies)."""
    library = subcircuits(netlist_text)
    if cell not in library:
        raise ValueError(f"the netlist holds no {cell}")
    units = [mim_size(element) for element in flatten(library, cell) if element.model == MIM and node in element.nodes]
    if not units:
        raise ValueError(f"no MIM on {node} in {cell}")
    return units


# PRINTED FIGURES AND NOISE FILES
def printed_figures(output, names):
    """Figures printed as 'name = number', each exactly once."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*([a-z_]\w*)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise SimulationError(f"{match.group(1)} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"unparsed line {line!r}") from error
        if not math.isfinite(value):
            raise SimulationError(f"{match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("not printed: " + ", ".join(missing))
    return found


def run_printing(folder, name, text, names):
    return printed_figures(run_ngspice(folder, name, text), names)


def read_noise(path):
    """Frequency, output density and input-referred density of a .noise run's wrdata file."""
    columns = read_waveforms(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise SimulationError(f"{path} lacks {name}")
    frequency, output, referred = columns["frequency"], columns["onoise_spectrum"], columns["inoise_spectrum"]
    if not all(math.isfinite(value) and value >= 0 for value in output + referred):
        raise SimulationError(f"{path} holds a negative or non-finite density")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise SimulationError(f"{path}: frequencies do not rise")
    return frequency, output, referred


def noise_rms(path):
    """Output rms over the noise band, and the low-frequency gain to that output (onoise over inoise)."""
    frequency, output, referred = read_noise(path)
    if referred[0] <= 0:
        raise SimulationError(f"{path}: no gain to the output at {frequency[0]} Hz")
    try:
        return integrated_noise(frequency, output, NOISE_START, NOISE_STOP), output[0] / referred[0]
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from error


# DECK SECTIONS
def include(corner, title):
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n\n"


def supplies(corner):
    return f"""* SUPPLY, BIAS AND TAPS
vsupply vdd 0 {corner.vdd}
ibias_pin vdd ibias {corner.ibias}
xbias ibias vbn vbp vbnc vbpc vdd 0 bias
vreference vref_source 0 {corner.vref}
rreference vref_source vref 100
xdivider vref tap80 tap200 0 divider
"""


def switch(corner, name, closed):
    level = corner.vdd if closed else 0
    return (f"v{name} {name}_source 0 {level}\nr{name} {name}_source {name}_in 100\n"
            f"xdrive_{name} {name}_in {name} {name}_b vdd 0 switch_driver\n")


def stage_controls(corner, suffix, reset):
    return (switch(corner, f"rst{suffix}", reset) + switch(corner, f"smp{suffix}", reset)
            + switch(corner, f"amp{suffix}", not reset))


def stage(suffix, out, fb, controls):
    return (f"xstage{suffix} vin tap200 {out} {fb} rst{controls} rst{controls}_b smp{controls} "
            f"smp{controls}_b amp{controls} amp{controls}_b vbn vbp vbnc vbpc vdd 0 gain8\n"
            f"cload{suffix} {out} 0 60f\n")


def input_source(level):
    return f"vinput vin_source 0 dc {level} ac 1\nrinput vin_source vin 1k\n"


def park(suffix, fb, output):
    """Operating point of the open summing node in amplify.

    With the reset open the summing node has no DC path. A 1e12 H choke from the feedback side,
    invisible above 10 Hz, sets it, and the source in series puts the output at `output`.
    """
    return (f"vpark{suffix} {fb} park{suffix} {output - 0.2:.4g}\n"
            f"lpark{suffix} park{suffix} xstage{suffix}.sum 1e12\n")


def noise_control(output, source, name):
    return f""".control
noise {output} {source} dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}.data onoise_spectrum inoise_spectrum
.endc
.end
"""


# DECKS
def devices_deck(corner, sizes):
    """Each MIM size alone at the corner, and a res_high_po's noise against 4kTR."""
    cells = "".join(f"vcap{index} cap{index} 0 dc 0 ac 1\nxcap{index} cap{index} 0 {MIM} w={w:g} l={l:g}\n"
                    for index, (w, l) in enumerate(sizes))
    values = "".join(f"let cap{index} = abs(imag(i(vcap{index}))) / (2 * pi * {CAP_FREQUENCY:g})\n"
                     f'echo "cap_{index} = $&cap{index}"\n' for index in range(len(sizes)))
    body = f"""* MIM UNITS
{cells}
* POLY RESISTOR
vpoly poly_source 0 dc 0.1 ac 1
xpoly poly_source poly 0 sky130_fd_pr__res_high_po_0p69 l=25
cpoly poly 0 1p
vsense sense_source 0 0.1
xsense sense_source sense 0 sky130_fd_pr__res_high_po_0p69 l=25
vsense_return sense 0 0
.option sparse

.control
op
let poly_resistance = 0.1 / abs(i(vsense_return))
echo "poly_resistance = $&poly_resistance"
ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}
{values}noise v(poly) vpoly lin 2 1k 2k
setplot noise1
let poly_density = onoise_spectrum[0]
echo "poly_density = $&poly_density"
.endc
.end
"""
    names = [f"cap_{index}" for index in range(len(sizes))] + ["poly_resistance", "poly_density"]
    return corner.folder, "devices", include(corner, "model bench MIM units and poly noise") + body, names


def ota_deck(corner):
    """Open-loop gain at each output level with the loop broken at out/fb, and the offset in reset."""
    body = supplies(corner) + input_source(0.05) + "\n* AMPLIFY\n" + stage_controls(corner, "_a", reset=False)
    echoes_op, echoes_ac = "", ""
    for index, level in enumerate(OTA_LEVELS):
        body += stage(index, f"out{index}", f"fb{index}", "_a") + park(index, f"fb{index}", level)
        body += f"vbreak{index} fb{index} out{index} dc 0 ac 1\n"
        echoes_op += f'let level{index} = v(out{index})\necho "ota_level_{index} = $&level{index}"\n'
        echoes_ac += (f"let gain{index} = mag(v(out{index}) / (v(xstage{index}.sum) - v(tap200)))\n"
                      f'echo "ota_gain_{index} = $&gain{index}"\n')
    body += "\n* RESET\n" + stage_controls(corner, "_r", reset=True) + stage("_r", "out_r", "out_r", "_r")
    body += f"""
.control
op
let offset = v(out_r) - v(tap200)
echo "ota_offset = $&offset"
let tap = v(tap200)
echo "tap200 = $&tap"
{echoes_op}ac lin 1 10 10
{echoes_ac}.endc
.end
"""
    names = (["ota_offset", "tap200"] + [f"ota_level_{index}" for index in range(len(OTA_LEVELS))]
             + [f"ota_gain_{index}" for index in range(len(OTA_LEVELS))])
    return corner.folder, "ota", include(corner, "model bench OTA gain and offset") + body, names


def hold_noise_deck(corner):
    body = f"""* TRACK
vsupply vdd 0 {corner.vdd}
{switch(corner, "trk", True)}{switch(corner, "bps", True)}{switch(corner, "sh", True)}{switch(corner, "sa", False)}
{input_source(0.4)}xhold vin held trk trk_b bps bps_b vdd 0 track_hold
xmux held 0 sig sh sh_b sa sa_b vdd 0 mux
csig sig 0 30f
.option sparse

"""
    text = include(corner, "model bench track-and-hold noise") + body + noise_control("v(held, xhold.bottom)", "vinput", "noise_hold")
    return corner.folder, "noise_hold", text


def reset_noise_deck(corner):
    """Noise across the sampling units in reset, which the opening reset freezes on the summing node."""
    body = (supplies(corner) + input_source(0.05) + stage_controls(corner, "", reset=True)
            + stage("", "out", "out", "") + ".option sparse\n\n")
    text = include(corner, "model bench gain-8 reset noise") + body + noise_control("v(xstage.sum, xstage.bot)", "vinput", "noise_reset")
    return corner.folder, "noise_reset", text


def amplify_noise_deck(corner):
    body = (supplies(corner) + input_source(0.05) + stage_controls(corner, "", reset=False)
            + stage("", "out", "fb", "") + park("", "fb", MID_OUTPUT)
            + "vjoin fb out dc 0 ac 1\n.option sparse\n\n")
    text = include(corner, "model bench gain-8 amplify noise") + body + noise_control("v(out)", "vjoin", "noise_amplify")
    return corner.folder, "noise_amplify", text


def preamplifier_noise_deck(corner):
    """Preamplifier through the mux from the amp side, latch in precharge; the bench sources are noiseless."""
    body = f"""* SUPPLY AND BIAS
vsupply vdd 0 {corner.vdd}
ibias_pin vdd ibias {corner.ibias}
xbias ibias vbn vbp vbnc vbpc vdd 0 bias

* SIGNAL AND RAMP
vsignal amp_source 0 dc {MID_OUTPUT} ac 1
rsignal amp_source amp 5k noisy=0
vheld held_source 0 0.2
rheld held_source held 1meg noisy=0
{switch(corner, "sh", False)}{switch(corner, "sa", True)}{switch(corner, "eval", False)}xmux held amp sig sh sh_b sa sa_b vdd 0 mux
vramp ramp_source 0 {MID_OUTPUT}
rramp ramp_source ramp 1k noisy=0
cramp ramp 0 3.2p
xcompare sig ramp eval cdec vbn vbp vdd 0 ramp_comparator
cnext cdec 0 5f
.option sparse

"""
    text = (include(corner, "model bench ramp comparator preamplifier noise") + body
            + noise_control("v(xcompare.na, xcompare.nb)", "vsignal", "noise_preamplifier"))
    return corner.folder, "noise_preamplifier", text


def threshold_deck(corner):
    """Bisection of the input at which the range comparator flips, with both track-and-holds and the divider."""
    low, high = THRESHOLD_BRACKET
    body = f"""{supplies(corner)}
* INPUT
vinput vin_source 0 dc 0.08
rinput vin_source vin 1k

* FRAME EDGES 16 TO 18
vtrk trk_source 0 pwl(0 {corner.vdd} 2.0625u {corner.vdd} 2.0635u 0)
vbps bps_source 0 pwl(0 {corner.vdd} 2u {corner.vdd} 2.001u 0 2.125u 0 2.126u {corner.vdd})
veval eval_source 0 pwl(0 0 2.1875u 0 2.1885u {corner.vdd} 2.25u {corner.vdd} 2.251u 0)
rtrk trk_source trk_in 100
rbps bps_source bps_in 100
reval eval_source eval_in 100
xdrive_trk trk_in trk trk_b vdd 0 switch_driver
xdrive_bps bps_in bps bps_b vdd 0 switch_driver
xdrive_eval eval_in eval eval_b vdd 0 switch_driver
{switch(corner, "sh", True)}{switch(corner, "sa", False)}
* SAMPLING AND DECISION
xhold_in vin held trk trk_b bps bps_b vdd 0 track_hold
xhold_tap tap80 held_tap trk trk_b bps bps_b vdd 0 track_hold
xmux held tap200 sig sh sh_b sa sa_b vdd 0 mux
vcompare_eval compare_eval 0 0
xcompare sig ramp_idle compare_eval cdec vbn vbp vdd 0 ramp_comparator
cramp ramp_idle 0 3.2p
rramp ramp_idle 0 1k
xrange held held_tap eval rdec vdd 0 range_comparator
crdec rdec 0 3f

.control
save held held_tap rdec vdd
let lo = {low}
let hi = {high}
let k = 0
while k < 10
  let mid = (lo + hi)/2
  alter vinput dc = $&mid
  tran 0.2n 2.3125u
  meas tran decision find v(rdec) at=2.245u
  let half = v(vdd)[0]/2
  if decision > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let mid = (lo + hi)/2
alter vinput dc = $&mid
tran 0.2n 2.3125u
meas tran held_level find v(held) at=2.185u
meas tran tap_level find v(held_tap) at=2.185u
echo "threshold_low = $&lo"
echo "threshold_high = $&hi"
echo "threshold_input = $&mid"
echo "threshold_held = $&held_level"
echo "threshold_tap = $&tap_level"
.endc
.end
"""
    names = ["threshold_low", "threshold_high", "threshold_input", "threshold_held", "threshold_tap"]
    return corner.folder, "threshold", include(corner, "model bench range threshold") + body, names


# RUNS
def run_all(corner, vvp, sizes):
    """Every simulation of the bench, four at a time, the longest first."""
    waves = [ramp_job(corner, vvp)]
    waves += [trip_job(corner, vvp, vin, "gain1", vin) for vin in HELD_LEVELS]
    waves += [trip_job(corner, vvp, vin, "gain8", 0.2 + 8 * vin) for vin in STAGE_INPUTS]
    printing = [threshold_deck(corner), devices_deck(corner, sizes), ota_deck(corner)]
    noises = [reset_noise_deck(corner), amplify_noise_deck(corner), hold_noise_deck(corner),
              preamplifier_noise_deck(corner)]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        wave_runs = [pool.submit(run_deck, *job) for job in waves]
        printing_runs = [pool.submit(run_printing, *job) for job in printing]
        noise_runs = [pool.submit(run_deck, *job) for job in noises]
        try:
            return ([run.result() for run in wave_runs], [run.result() for run in printing_runs],
                    [run.result() for run in noise_runs])
        except BaseException:
            # runs still queued are dropped, so a failure ends the bench at once
            pool.shutdown(cancel_futures=True)
            raise


def noise_file(corner, name):
    return Path(corner.folder) / f"{name}.data"


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if not value:
        raise SimulationError("environment lacks SIGNOFF_TEMP")
    return float(value)


def main():
    corner = Corner.from_environment()
    celsius = temperature()
    netlist_text = corner.netlist.read_text()
    array = array_capacitors(netlist_text)
    hold_units = hold_capacitor(netlist_text)
    sizes = sorted(set(array.sizes()) | {size for size, _ in hold_units})
    vvp = compile_control(corner.folder)

    (ramp_waves, *trip_waves), (threshold, devices, ota), _ = run_all(corner, vvp, sizes)
    held_waves, stage_waves = trip_waves[:len(HELD_LEVELS)], trip_waves[len(HELD_LEVELS):]

    # CAPACITORS
    unit = {size: devices[f"cap_{index}"] for index, size in enumerate(sizes)}
    sampling, feedback, parasitic = array.values(unit)
    hold = sum(unit[size] * copies for size, copies in hold_units)

    # POLY RESISTOR NOISE
    poly_ratio = (devices["poly_density"] / thermal_density(devices["poly_resistance"], celsius)) ** 2
    if not POLY_NOISE_RANGE[0] <= poly_ratio <= POLY_NOISE_RANGE[1]:
        raise SimulationError(f"res_high_po gives {poly_ratio:.3g} of its thermal noise power in .noise")

    # OTA
    ota_gain = {ota[f"ota_level_{index}"]: ota[f"ota_gain_{index}"] for index in range(len(OTA_LEVELS))}
    reset_level = ota["tap200"] + ota["ota_offset"]

    # RAMP
    ramp = ramp_at_evaluations(ramp_waves, model_ramp_timing(), corner.vdd)

    # TRIP RUNS
    held_offset, trip_held, trip_amp, stage_points, _ = trip_figures(
        corner, zip(HELD_LEVELS, held_waves), zip(STAGE_INPUTS, stage_waves))
    transistor_gain, transistor_pedestal = line_fit(stage_points)

    # MODEL STAGE
    model_stage = Stage(sampling, feedback, parasitic, ota_gain, reset_level)
    model_stage.check()
    _, bare_pedestal = line_fit([(vin, model_stage.output(vin)) for vin in STAGE_INPUTS])
    model_stage.injection = transistor_pedestal - bare_pedestal
    model_gain, model_pedestal = line_fit([(vin, model_stage.output(vin)) for vin in STAGE_INPUTS])
    agreement = 100 * abs(model_gain / transistor_gain - 1)

    # RANGE THRESHOLD
    low, high = THRESHOLD_BRACKET
    if not (low < threshold["threshold_low"] and threshold["threshold_high"] < high):
        raise SimulationError("the range threshold lies outside its search bracket")
    range_offset = threshold["threshold_held"] - threshold["threshold_tap"]

    figures = BlockFigures(ramp_at_decision=ramp, stage_gain=model_gain, pedestal=model_pedestal,
                           held_offset=held_offset,
                           threshold=range_threshold(threshold["threshold_tap"], range_offset),
                           trip_offset_held=trip_held, trip_offset_amp=trip_amp, stage=model_stage)
    figures.check()

    # NOISE
    held_noise, _ = noise_rms(noise_file(corner, "noise_hold"))
    sampled_noise, _ = noise_rms(noise_file(corner, "noise_reset"))
    amplify_noise, _ = noise_rms(noise_file(corner, "noise_amplify"))
    preamplifier_output, preamplifier_gain = noise_rms(noise_file(corner, "noise_preamplifier"))
    preamplifier_noise = preamplifier_output / preamplifier_gain
    gain8_noise = noise_gain8(sampled_noise, amplify_noise, preamplifier_noise, model_gain)
    gain1_noise = noise_gain1(held_noise, preamplifier_noise)

    # CODE DENSITY
    histograms = {"gain1": code_density(figures, "gain1", -4 * LSB_GAIN1, 70 * LSB_GAIN1, SAMPLES_PER_LSB,
                                        gain1_noise, SEED),
                  "gain8": code_density(figures, "gain8", -4 * LSB_GAIN8, 70 * LSB_GAIN8, SAMPLES_PER_LSB,
                                        gain8_noise, SEED + 1)}
    gain1 = linearity(histograms["gain1"], SAMPLES_PER_LSB)
    gain8 = linearity(histograms["gain8"], SAMPLES_PER_LSB)

    # the histograms, for the datasheet's transfer curve
    (Path(corner.folder) / "code_density.json").write_text(json.dumps({
        mode: {"low_v": -4 * lsb, "spacing_v": lsb / SAMPLES_PER_LSB, "histogram": histograms[mode]}
        for mode, lsb in (("gain1", LSB_GAIN1), ("gain8", LSB_GAIN8))}))

    results = [
        ("dnl_gain1_lsb", gain1["dnl"]),
        ("dnl_gain8_lsb", gain8["dnl"]),
        ("inl_gain1_lsb", gain1["inl"]),
        ("inl_gain8_lsb", gain8["inl"]),
        ("noise_gain8_lsb", gain8_noise / LSB_GAIN8),
        ("gain_agreement_pct", agreement),
        ("gain_error_gain1_pct", gain1["gain_error_pct"]),
        ("gain_error_gain8_pct", gain8["gain_error_pct"]),
        ("noise_gain1_lsb", gain1_noise / LSB_GAIN1),
        ("ota_gain_db", 20 * math.log10(ota_gain[min(ota_gain, key=lambda level: abs(level - MID_OUTPUT))])),
        ("ota_gain_low_db", 20 * math.log10(min(ota_gain.values()))),
        ("ota_offset_mv", ota["ota_offset"] * 1e3),
        ("cs_ff", sampling * 1e15),
        ("cf_ff", feedback * 1e15),
        ("cp_ff", parasitic * 1e15),
        ("mim_unit_ff", unit[min(unit)] * 1e15),
        ("model_stage_gain", model_gain),
        ("model_stage_gain_formula", model_stage.small_signal_gain(MID_OUTPUT)),
        ("transistor_stage_gain", transistor_gain),
        ("model_pedestal_v", pedestal(ota["tap200"], ota["ota_offset"], model_stage.injection)),
        ("reset_injection_mv", model_stage.injection * 1e3),
        ("ramp_step_mv", ramp_step(ramp) * 1e3),
        ("ramp_curvature_uv", ramp_curvature(ramp) * 1e6),
        ("ramp_bow_mv", ramp_bow(ramp) * 1e3),
        ("range_threshold_mv", figures.threshold * 1e3),
        ("range_offset_mv", range_offset * 1e3),
        ("held_offset_low_mv", held_offset[HELD_LEVELS[0]] * 1e3),
        ("held_offset_high_mv", held_offset[HELD_LEVELS[-1]] * 1e3),
        ("trip_offset_held_low_mv", trip_held[min(trip_held)] * 1e3),
        ("trip_offset_held_high_mv", trip_held[max(trip_held)] * 1e3),
        ("trip_offset_amp_low_mv", trip_amp[min(trip_amp)] * 1e3),
        ("trip_offset_amp_high_mv", trip_amp[max(trip_amp)] * 1e3),
        ("ktc_hold_uv", ktc_noise(hold, celsius) * 1e6),
        ("ktc_sampling_uv", ktc_noise(sampling, celsius) * 1e6),
        ("noise_hold_uv", held_noise * 1e6),
        ("noise_sampled_uv", sampled_noise * 1e6),
        ("noise_amplify_output_uv", amplify_noise * 1e6),
        ("noise_preamplifier_uv", preamplifier_noise * 1e6),
        ("poly_noise_ratio", poly_ratio),
    ]
    for name, value in results:
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    print("note: noise_gain8_lsb and noise_gain1_lsb are estimates from .noise of each block in its static configuration")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
