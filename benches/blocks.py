import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from benches.converter import (CLOCK_PERIOD, RAMP_COUNTS, RAMP_EDGE, ROOT, Schedule, SimulationError,
                               deck, logic, pins, read_waveforms, rising_crossings, run_deck, run_ngspice,
                               value_at)
from model.pumrange_model import Readings, integrated_noise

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
THRESHOLD_BRACKET = (0.05, 0.11)  # range threshold search (V)
RESET_OPENS = 2e-6  # reset-step run
RESET_STEP_READ = 6e-6
NOMINAL_STEP = 0.0125  # ramp rise a clock (V)
TRIP_STEP = 0.0005  # trip search, level change a clock (V)
TRIP_SPAN = 0.02  # trip search starts this far below the expected signal (V)
TRIP_SETTLE = 9e-6  # first ramp of a trip run; the divider settles in one track
MODEL_RAMP_SETTLE = 40e-6  # first ramp of the model's ramp run, a whole frame past the start-up limit
GAIN_BENCH = ROOT / "benches" / "gain.sp"
PARALLEL_RUNS = 3

UNITS = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# the ramp's blocks in the ramp run, written once
RAMP_BLOCKS = """xramp_core tap200 ph1 ph1_b ph2 ph2_b ramp_rst ramp vbn vbp vbnc vbpc vdd vdd 0 ramp_core
"""

BLOCKS = """xbias ibias vbn vbp vbnc vbpc vdd 0 bias
xdivider vref tap80 tap200 0 divider
xdrivers clk trk bps rst8 amp8 selamp rramp rwin cwin
+ trk_on trk_on_b bps_on bps_on_b rst_on rst_on_b amp_on amp_on_b
+ sh sh_b sa sa_b ramp_rst reval ceval ph1 ph1_b ph2 ph2_b vdd 0 drivers
"""

SAMPLING = """xhold_in vin held trk_on trk_on_b bps_on bps_on_b vdd 0 track_hold
xhold_tap tap80 held_tap trk_on trk_on_b bps_on bps_on_b vdd 0 track_hold
xgain8 vin tap200 amp amp rst_on rst_on_b trk_on trk_on_b amp_on amp_on_b vbn vbp vbnc vbpc vdd 0 gain8
xrange held held_tap reval rdec vdd 0 range_comparator
xmux held amp sig sh sh_b sa sa_b vdd 0 mux
xcompare sig ramp ceval cdec vbn vbp vdd 0 ramp_comparator
"""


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


# RAMP RUN
def ramp_schedule():
    return Schedule([1], MODEL_RAMP_SETTLE)


def ramp_job(corner, vvp):
    """Reference and ramp from power-up, with the comparator on the ramp; the ramp at each evaluation.

    The model takes the ramp of a settled reference, so a converter frame that starts before the
    reference has settled shows up as a code error against the model.
    """
    schedule = ramp_schedule()
    body = (pins(corner, [0.0], schedule) + "\n" + BLOCKS + RAMP_BLOCKS
            + "xcompare sig ramp ceval cdec vbn vbp vdd 0 ramp_comparator\n"
            + "vsignal sig_source 0 0.5\nrsignal sig_source sig 5k\nvrange rdec 0 0\n\n"
            + logic(corner, "gain8", vvp))
    stop = schedule.timings()[0].frame_edge(0, RAMP_EDGE + RAMP_COUNTS) + 10e-9
    return corner.folder, "ramp", deck(corner, "pumrange ramp run", body, stop, ["v(ramp)", "v(ceval)"], "ramp.data")


def evaluations(waves, timing, vdd):
    start = timing.frame_edge(0, RAMP_EDGE)
    times = rising_crossings(waves, "v(ceval)", vdd / 2, start, start + (RAMP_COUNTS + 0.5) * CLOCK_PERIOD)
    if len(times) != RAMP_COUNTS:
        raise SimulationError(f"{len(times)} ramp evaluations seen, {RAMP_COUNTS} expected")
    return times


def ramp_at_evaluations(waves, timing, vdd):
    return [value_at(waves, "v(ramp)", time) for time in evaluations(waves, timing, vdd)]


# TRIP RUNS
def sawtooth_ramp(timing, low):
    """Bench ramp at the real slope around each evaluation, whose level there rises by a small step a clock.

    The comparator's trip point depends on the slope it sees (preamplifier delay), so each clock
    repeats the real 12.5 mV a clock slope, jumping back at the rising edge, while the level at
    the evaluation advances by TRIP_STEP only.
    """
    slope = NOMINAL_STEP / CLOCK_PERIOD
    points = [(0.0, low - NOMINAL_STEP / 2)]
    for count in range(RAMP_COUNTS):
        rise = timing.frame_edge(0, RAMP_EDGE + count)
        level = low + count * TRIP_STEP
        points += [(rise + 1e-9, level - slope * (CLOCK_PERIOD / 2 - 1e-9)),
                   (rise + CLOCK_PERIOD, level + slope * CLOCK_PERIOD / 2)]
    return " ".join(f"{t:.10g} {v:.6g}" for t, v in points)


def trip_schedule():
    return Schedule([1], TRIP_SETTLE)


def trip_job(corner, vvp, vin, mode, expected_signal):
    """One frame at a forced gain with a bench ramp on the comparator, through the real mux."""
    schedule = trip_schedule()
    timing = schedule.timings()[0]
    stop = timing.frame_edge(0, RAMP_EDGE + RAMP_COUNTS)
    body = (pins(corner, [vin], schedule) + "\n" + BLOCKS + SAMPLING
            + f"vramp ramp_source 0 pwl({sawtooth_ramp(timing, expected_signal - TRIP_SPAN)})\n"
            + "rramp_source ramp_source ramp 1k\ncramp ramp 0 3.2p\n\n"
            + logic(corner, mode, vvp))
    name = f"trip_{mode}_{round(vin * 1e4)}"
    probes = ["v(held)", "v(amp)", "v(sig)", "v(ramp)", "v(ceval)", "v(cdec)"]
    return corner.folder, name, deck(corner, "pumrange trip run", body, stop + 10e-9, probes, f"{name}.data")


def trip_offset(waves, timing, vdd):
    """Ramp minus signal at the first evaluation that sets cdec."""
    for time in evaluations(waves, timing, vdd):
        if value_at(waves, "v(cdec)", time + 0.4 * CLOCK_PERIOD) > vdd / 2:
            signal = value_at(waves, "v(sig)", time - 2e-9)
            return signal, value_at(waves, "v(ramp)", time) - signal
    raise SimulationError("the slow ramp never tripped the comparator")


def trip_figures(corner, held_runs, stage_runs):
    """Readings of the trip runs, each run given with its input level.

    Returns the held offsets, the trip offsets behind held and behind amp, and the stage's (vin, amp)
    points.
    """
    timing = trip_schedule().timings()[0]
    before_ramp = timing.frame_edge(0, RAMP_EDGE) - 5e-9
    held_offset, trip_held, trip_amp, stage_points = {}, {}, {}, []
    for vin, run in held_runs:
        held_offset[vin] = value_at(run, "v(held)", before_ramp) - vin
        signal, offset = trip_offset(run, timing, corner.vdd)
        trip_held[signal] = offset
    for vin, run in stage_runs:
        stage_points.append((vin, value_at(run, "v(amp)", before_ramp)))
        signal, offset = trip_offset(run, timing, corner.vdd)
        trip_amp[signal] = offset
    return held_offset, trip_held, trip_amp, stage_points


# GAIN BENCH DECK
def gain_bench_deck(corner, path=GAIN_BENCH):
    """The gain bench's own deck at this corner, its project includes replaced by the bench's netlist."""
    lines = Path(path).read_text().splitlines()
    kept = [line for line in lines[1:] if not re.match(r"\s*\.include\s+spice/", line, re.IGNORECASE)]
    if len(kept) == len(lines) - 1:
        raise SimulationError(f"{path} includes no project netlist")
    text = include(corner, lines[0]) + "\n".join(kept) + "\n"
    return corner.folder, "gain_bench", text, ["gain", "vin_low", "vin_high"]


# RESET STEP
def reset_step_deck(corner):
    """Output step when the reset opens, with the input still on the array and the loop closed by Cf.

    The charge of the reset switch is integrated at reltol 1e-6, because at the default it is off by
    up to 1.5 mV of output and differs from frame to frame.
    """
    body = (supplies(corner) + input_source(0.05)
            + f"vrst rst_source 0 pwl(0 {corner.vdd} {RESET_OPENS:g} {corner.vdd} {RESET_OPENS + 1e-9:.10g} 0)\n"
            + "rrst rst_source rst_in 100\nxdrive_rst rst_in rst rst_b vdd 0 switch_driver\n"
            + switch(corner, "smp", True) + switch(corner, "amp", False)
            + "xstage vin tap200 out out rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd 0 gain8\n"
            + "cload out 0 60f\n.option reltol=1e-6\n")
    body += f"""
.control
save v(out)
tran 2n {RESET_STEP_READ:g}
meas tran before find v(out) at={RESET_OPENS - 10e-9:.10g}
meas tran after find v(out) at={RESET_STEP_READ - 10e-9:.10g}
let step = after - before
echo "reset_step = $&step"
.endc
.end
"""
    return corner.folder, "reset_step", include(corner, "model reset step") + body, ["reset_step"]


# GATHERING
@dataclass
class Runs:
    """Raw results of the block runs, kept for printing beside the readings."""

    readings: Readings
    ota: dict
    devices: dict
    threshold: dict
    unit: dict  # MIM size -> capacitance (F)
    hold: float  # hold capacitance (F)
    extra: list = field(default_factory=list)  # waveforms of the caller's own runs


def submit(pool, job):
    """A job is (folder, name, text) for a waveform run or (folder, name, text, names) for a printing one."""
    if len(job) == 4:
        return pool.submit(run_printing, *job)
    return pool.submit(run_deck, *job)


def gather(corner, vvp, noise=False, gain_bench=False, extra=()):
    """Every block run that the model's terms need at this corner, the caller's own runs among them.

    `extra` runs go first, because the converter runs are the longest. Nothing is shared between
    benches: each calls this for its own runs in its own folder.
    """
    netlist_text = Path(corner.netlist).read_text()
    array = array_capacitors(netlist_text)
    hold_units = hold_capacitor(netlist_text)
    sizes = sorted(set(array.sizes()) | {size for size, _ in hold_units})

    jobs = {"extra": list(extra), "ramp": [ramp_job(corner, vvp)],
            "held": [trip_job(corner, vvp, vin, "gain1", vin) for vin in HELD_LEVELS],
            "stage": [trip_job(corner, vvp, vin, "gain8", 0.2 + 8 * vin) for vin in STAGE_INPUTS],
            "printing": [threshold_deck(corner), devices_deck(corner, sizes), ota_deck(corner),
                         reset_step_deck(corner)]}
    if gain_bench:
        jobs["printing"].append(gain_bench_deck(corner))
    if noise:
        jobs["noise"] = [reset_noise_deck(corner), amplify_noise_deck(corner), hold_noise_deck(corner),
                         preamplifier_noise_deck(corner)]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {group: [submit(pool, job) for job in group_jobs] for group, group_jobs in jobs.items()}
        try:
            results = {group: [future.result() for future in group_futures]
                       for group, group_futures in futures.items()}
        except BaseException:
            # runs still queued are dropped, so a failure ends the bench at once
            pool.shutdown(cancel_futures=True)
            raise

    threshold, devices, ota, reset_step = results["printing"][:4]
    unit = {size: devices[f"cap_{index}"] for index, size in enumerate(sizes)}
    sampling, feedback, parasitic = array.values(unit)
    low, high = THRESHOLD_BRACKET
    if not (low < threshold["threshold_low"] and threshold["threshold_high"] < high):
        raise SimulationError("the range threshold lies outside its search bracket")
    held_offset, trip_held, trip_amp, stage_points = trip_figures(
        corner, zip(HELD_LEVELS, results["held"]), zip(STAGE_INPUTS, results["stage"]))

    readings = Readings(
        sampling=sampling, feedback=feedback, parasitic=parasitic, tap=ota["tap200"], ota_offset=ota["ota_offset"],
        ota_gain={ota[f"ota_level_{index}"]: ota[f"ota_gain_{index}"] for index in range(len(OTA_LEVELS))},
        reset_step=reset_step["reset_step"],
        ramp=ramp_at_evaluations(results["ramp"][0], ramp_schedule().timings()[0], corner.vdd),
        held_offset=held_offset, trip_offset_held=trip_held, trip_offset_amp=trip_amp,
        threshold_tap=threshold["threshold_tap"], threshold_held=threshold["threshold_held"],
        stage_points=stage_points,
        gain_bench=results["printing"][4] if gain_bench else None,
        noise={name: noise_rms(Path(corner.folder) / f"noise_{name}.data")
               for name in ("reset", "amplify", "hold", "preamplifier")} if noise else None)
    return Runs(readings, ota, devices, threshold, unit, sum(unit[size] * copies for size, copies in hold_units),
                results["extra"])
