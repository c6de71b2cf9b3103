import os
import re
import sys
from pathlib import Path

VIRTUAL_GROUND = ("sum", "fb")
SWITCHED = ("rst", "rst_b", "smp", "smp_b", "amp", "amp_b", "bot", "middle", "vin")
# Magic gives each unit's top plate about 5 fF of fringe onto its own bottom plate, beside the MIM
# device. Between sum and bot that is the sampling capacitor itself (the feedback unit has the same
# onto fb, so the ratio holds), and it is printed apart as sum_bot_ff.
INTRINSIC = {frozenset(("sum", "bot"))}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


class NetlistError(RuntimeError):
    pass


def value(text):
    """A SPICE number, such as 0.27f or 2.7e-16, in farads."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def base(net):
    """A net's name with the piece suffix of an RC extraction (NET__3) taken off."""
    return net.split("__")[0].lower()


def lines(text):
    """Logical lines: continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def capacitors(text):
    """Capacitance in fF between each pair of nets, from the C lines alone, and every net named."""
    pairs, nets = {}, set()
    for line in lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            nets.update(base(word) for word in words[2:] if "=" not in word)
            continue
        if words[0].startswith("."):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "cC":
            if len(nodes) < 3:
                raise NetlistError(f"capacitor line without two nets and a value: {line!r}")
            a, b = base(nodes[0]), base(nodes[1])
            farads = value(nodes[2])
            nets.update((a, b))
            if a != b:
                key = frozenset((a, b))
                pairs[key] = pairs.get(key, 0.0) + farads * 1e15
        else:
            nets.update(base(word) for word in nodes[:-1])
    if not pairs:
        raise NetlistError("the netlist has no capacitor between two nets")
    return pairs, nets


def worst(pairs, nets):
    """The largest coupling from a virtual-ground net to a switched net: (fF, (net, switched net))."""
    missing = [net for net in VIRTUAL_GROUND + SWITCHED if net not in nets]
    if missing:
        raise NetlistError("the netlist lacks the nets " + ", ".join(missing))
    found = [(pairs.get(frozenset((net, other)), 0.0), (net, other))
             for net in VIRTUAL_GROUND for other in SWITCHED
             if frozenset((net, other)) not in INTRINSIC]
    return max(found, key=lambda item: item[0])


def report(text):
    pairs, nets = capacitors(text)
    coupling, (net, other) = worst(pairs, nets)
    return [f"coupling_ff = {coupling:.4g}",
            f"worst pair: {net} to {other}",
            f"sum_bot_ff = {pairs.get(frozenset(('sum', 'bot')), 0.0):.4g}"]


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NetlistError("SIGNOFF_NETLIST is not set")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    for line in report(text):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
