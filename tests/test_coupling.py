import subprocess
import sys
from pathlib import Path

import pytest

from benches.coupling import NetlistError, Setting, capacitors, parse, report, totals, value, worst

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vin tap200 out fb rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd vss"
# as in the gain8 configuration
GAIN8 = ["--nets", "sum", "fb", "--to", "rst", "rst_b", "smp", "smp_b", "amp", "amp_b", "bot", "middle", "vin",
         "--apart", "sum:bot"]
# as in the ramp_core configuration
PLATES = ["--nets", "xreference_a", "xreference_b", "--total", "--apart", "xreference_a:vss", "xreference_b:vss",
          "--between"]
CORE_PORTS = "tap200 ph1 ph1_b ph2 ph2_b rst out vbn vbp vbnc vbpc vdd_ramp vdd vss"


def netlist(*elements):
    """A stage with every net named, the MIM units as subcircuits, and the given elements."""
    return "\n".join([
        "* gain8, extracted by Magic",
        f".subckt gain8 {PORTS}",
        "X0 sum fb sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92",
        "X1 sum bot sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92",
        "X2 middle rst fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        *elements,
        ".ends",
    ])


def core(*elements):
    """A ramp core with both plates, a ramp unit and a switch, and the given elements."""
    return "\n".join([
        "* ramp_core, extracted by Magic",
        f".subckt ramp_core {CORE_PORTS}",
        "X0 xreference_a vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92",
        "X1 xreference_b vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92",
        "X2 out vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92",
        "X3 xreference_x ph1 xreference_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        *elements,
        ".ends",
    ])


def printed(lines):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in lines if "=" in line}


def figure(text, arguments=GAIN8):
    return float(report(text, parse(arguments))[0].split("=")[1])


def test_known_answer():
    # 0.25 fF from fb to bot; a figure twice or half that is a wrong sum or unit
    text = netlist("C0 fb bot 0.25f", "C1 sum rst 0.1f", "C2 fb vss 9f", "C3 sum tap200 1.3f")
    assert figure(text) == pytest.approx(0.25, rel=1e-3)
    assert report(text, parse(GAIN8))[1] == "worst pair: fb to bot"


def test_capacitors_between_one_pair_add():
    text = netlist("C0 fb bot 0.1f", "C1 bot fb 1.5e-16")
    assert figure(text) == pytest.approx(0.25, rel=1e-3)


def test_worst_in_either_order():
    first = netlist("C0 sum rst 0.21f", "C1 smp fb 0.12f")
    second = netlist("C0 sum rst 0.12f", "C1 smp fb 0.21f")
    assert figure(first) == pytest.approx(0.21) and report(first, parse(GAIN8))[1] == "worst pair: sum to rst"
    assert figure(second) == pytest.approx(0.21) and report(second, parse(GAIN8))[1] == "worst pair: fb to smp"


def test_mim_units_and_sampling_fringe_are_not_counted():
    # the X lines are the devices; sum to bot is the sampling capacitor's own fringe
    text = netlist("C0 sum bot 41f", "C1 fb middle 0.05f")
    assert figure(text) == pytest.approx(0.05)
    assert report(text, parse(GAIN8))[2] == "sum_bot_ff = 41"


def test_rc_pieces_join_their_net():
    pairs, _ = capacitors(netlist("C0 fb__2 bot__1 0.3f", "C1 fb bot 0.1f"))
    assert pairs[frozenset(("fb", "bot"))] == pytest.approx(0.4)


def test_values_with_suffixes():
    assert value("0.27f") == pytest.approx(0.27e-15)
    assert value("2.7282e-16") == pytest.approx(2.7282e-16)
    assert value("1p") == pytest.approx(1e-12)


def test_missing_net_fails():
    text = netlist("C0 fb bot 0.1f").replace("middle", "xamp_middle")
    with pytest.raises(NetlistError, match="middle"):
        worst(*capacitors(text), parse(GAIN8))


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        report(netlist("C0 fb bot zero"), parse(GAIN8))


def test_no_capacitor_fails():
    with pytest.raises(NetlistError):
        report(netlist(), parse(GAIN8))


def run(env, arguments=GAIN8):
    return subprocess.run([sys.executable, "-m", "benches.coupling", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_command_fails_on_missing_netlist(tmp_path):
    result = run({"SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and "coupling_ff" not in result.stdout


def test_command_fails_on_garbled_netlist(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("\x00\x01 not a netlist\nC0 fb\n")
    result = run({"SIGNOFF_NETLIST": str(path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0 and "coupling_ff" not in result.stdout


def test_command_prints_the_figure(tmp_path):
    path = tmp_path / "stage.spice"
    path.write_text(netlist("C0 fb bot 0.25f"))
    result = run({"SIGNOFF_NETLIST": str(path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "coupling_ff = 0.25" in result.stdout


# SWITCHED PLATES OF THE RAMP CORE
def test_plate_total_known_answer():
    # 0.1 to ph1, 0.25 to x and 0.05 to out: 0.4 fF on a; the 6 fF to vss is its own fringe
    text = core("C0 xreference_a ph1 0.1f", "C1 xreference_a xreference_x 0.25f", "C2 out xreference_a 0.05f",
                "C3 xreference_a vss 6f", "C4 xreference_b ph2 0.12f", "C5 out vss 200f")
    figures = printed(report(text, parse(PLATES)))
    assert figures["coupling_ff"] == pytest.approx(0.4)
    assert figures["xreference_a_ff"] == pytest.approx(0.4)
    assert figures["xreference_b_ff"] == pytest.approx(0.12)
    assert figures["xreference_a_vss_ff"] == pytest.approx(6.0)
    assert figures["between_ff"] == 0.0


def test_plate_total_in_either_order():
    first = core("C0 xreference_a ph1 0.3f", "C1 xreference_b ph2 0.2f")
    second = core("C0 xreference_a ph1 0.2f", "C1 xreference_b ph2 0.3f")
    assert figure(first, PLATES) == pytest.approx(0.3) and report(first, parse(PLATES))[1] == "worst net: xreference_a"
    assert figure(second, PLATES) == pytest.approx(0.3) and report(second, parse(PLATES))[1] == "worst net: xreference_b"


def test_between_plates_counts_on_both():
    text = core("C0 xreference_a xreference_b 0.15f", "C1 xreference_b xreference_a 0.05f", "C2 xreference_a ph1 0.1f")
    figures = printed(report(text, parse(PLATES)))
    assert figures["between_ff"] == pytest.approx(0.2)
    assert figures["xreference_a_ff"] == pytest.approx(0.3)
    assert figures["xreference_b_ff"] == pytest.approx(0.2)


def test_totals_leave_only_the_pairs_apart_out():
    pairs, nets = capacitors(core("C0 xreference_a vss 6f", "C1 xreference_a vdd 0.5f", "C2 xreference_b vss 6f"))
    assert totals(pairs, nets, parse(PLATES)) == {"xreference_a": pytest.approx(0.5), "xreference_b": 0.0}


def test_missing_plate_fails():
    text = core("C0 xreference_a ph1 0.1f").replace("xreference_b", "xreference_c")
    with pytest.raises(NetlistError, match="xreference_b"):
        report(text, parse(PLATES))


def test_garbled_pair_apart_fails():
    with pytest.raises(NetlistError):
        parse(["--nets", "a", "--apart", "a-vss"])


def test_between_needs_two_nets():
    with pytest.raises(NetlistError):
        Setting(["a"], between=True)


def test_command_without_nets_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(core("C0 xreference_a ph1 0.1f"))
    result = run({"SIGNOFF_NETLIST": str(path), "PATH": "/usr/bin:/bin"}, [])
    assert result.returncode != 0 and "coupling_ff" not in result.stdout


def test_command_prints_the_plates(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(core("C0 xreference_a ph1 0.1f", "C1 xreference_a xreference_b 0.02f"))
    result = run({"SIGNOFF_NETLIST": str(path), "PATH": "/usr/bin:/bin"}, PLATES)
    assert result.returncode == 0
    assert "coupling_ff = 0.12" in result.stdout and "between_ff = 0.02" in result.stdout
