import subprocess
import sys
from pathlib import Path

import pytest

from benches.coupling import NetlistError, capacitors, report, value, worst

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vin tap200 out fb rst rst_b smp smp_b amp amp_b vbn vbp vbnc vbpc vdd vss"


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


def figure(text):
    return float(report(text)[0].split("=")[1])


def test_known_answer():
    # 0.25 fF from fb to bot; a figure twice or half that is a wrong sum or unit
    text = netlist("C0 fb bot 0.25f", "C1 sum rst 0.1f", "C2 fb vss 9f", "C3 sum tap200 1.3f")
    assert figure(text) == pytest.approx(0.25, rel=1e-3)
    assert report(text)[1] == "worst pair: fb to bot"


def test_capacitors_between_one_pair_add():
    text = netlist("C0 fb bot 0.1f", "C1 bot fb 1.5e-16")
    assert figure(text) == pytest.approx(0.25, rel=1e-3)


def test_worst_in_either_order():
    first = netlist("C0 sum rst 0.21f", "C1 smp fb 0.12f")
    second = netlist("C0 sum rst 0.12f", "C1 smp fb 0.21f")
    assert figure(first) == pytest.approx(0.21) and report(first)[1] == "worst pair: sum to rst"
    assert figure(second) == pytest.approx(0.21) and report(second)[1] == "worst pair: fb to smp"


def test_mim_units_and_sampling_fringe_are_not_counted():
    # the X lines are the devices; sum to bot is the sampling capacitor's own fringe
    text = netlist("C0 sum bot 41f", "C1 fb middle 0.05f")
    assert figure(text) == pytest.approx(0.05)
    assert report(text)[2] == "sum_bot_ff = 41"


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
        worst(*capacitors(text))


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        report(netlist("C0 fb bot zero"))


def test_no_capacitor_fails():
    with pytest.raises(NetlistError):
        report(netlist())


def run(env):
    return subprocess.run([sys.executable, "-m", "benches.coupling"], cwd=ROOT, env=env,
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
