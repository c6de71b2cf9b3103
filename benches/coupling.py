import argparse
import os
import re
import sys
from pathlib import Path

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


class Setting:
    """Which nets are measured, against which, and which pairs stand apart."""

    def __init__(self, nets, to=None, apart=(), total=False, between=False):
        self.nets = [net.lower() for net in nets]
        self.to = [net.lower() for net in to] if to else None
        self.apart = [tuple(net.lower() for net in pair) for pair in apart]
        self.total = total
        self.between = between
        if not self.nets:
            raise NetlistError("no net to measure")
        if between and len(self.nets) < 2:
            raise NetlistError("--between needs two measured nets")

    def check(self, nets):
        named = set(self.nets) | set(self.to or ()) | {net for pair in self.apart for net in pair}
        missing = sorted(net for net in named if net not in nets)
        if missing:
            raise NetlistError("the netlist lacks the nets " + ", ".join(missing))

    def counted(self, net, nets):
        others = self.to if self.to is not None else sorted(nets)
        left_out = {frozenset(pair) for pair in self.apart}
        return [other for other in others if other != net and frozenset((net, other)) not in left_out]


def worst(pairs, nets, setting):
    """The largest pair from a measured net to a counted net: (fF, (net, other))."""
    setting.check(nets)
    found = [(pairs.get(frozenset((net, other)), 0.0), (net, other))
             for net in setting.nets for other in setting.counted(net, nets)]
    if not found:
        raise NetlistError("no net is counted against the measured nets")
    return max(found, key=lambda item: item[0])


def totals(pairs, nets, setting):
    """Each measured net's capacitance to every counted net, in fF."""
    setting.check(nets)
    return {net: sum(pairs.get(frozenset((net, other)), 0.0) for other in setting.counted(net, nets))
            for net in setting.nets}


def report(text, setting):
    pairs, nets = capacitors(text)
    if setting.total:
        sums = totals(pairs, nets, setting)
        net = max(setting.nets, key=lambda name: sums[name])
        result = [f"coupling_ff = {sums[net]:.4g}", f"worst net: {net}"]
        result += [f"{name}_ff = {sums[name]:.4g}" for name in setting.nets]
    else:
        coupling, (net, other) = worst(pairs, nets, setting)
        result = [f"coupling_ff = {coupling:.4g}", f"worst pair: {net} to {other}"]
    if setting.between:
        first, second = setting.nets[:2]
        result.append(f"between_ff = {pairs.get(frozenset((first, second)), 0.0):.4g}")
    for first, second in setting.apart:
        result.append(f"{first}_{second}_ff = {pairs.get(frozenset((first, second)), 0.0):.4g}")
    return result


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.coupling")
    parser.add_argument("--nets", nargs="+", required=True, help="measured nets")
    parser.add_argument("--to", nargs="+", help="counted nets (default: every net)")
    parser.add_argument("--apart", nargs="+", default=[], metavar="NET:NET", help="pairs printed apart")
    parser.add_argument("--total", action="store_true", help="sum over the counted nets")
    parser.add_argument("--between", action="store_true", help="print the first two nets' pair")
    arguments = parser.parse_args(argv)
    apart = []
    for pair in arguments.apart:
        names = pair.split(":")
        if len(names) != 2 or not all(names):
            raise NetlistError(f"a pair apart is two nets joined by a colon, not {pair!r}")
        apart.append(names)
    return Setting(arguments.nets, arguments.to, apart, arguments.total, arguments.between)


def main(argv):
    setting = parse(argv)
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NetlistError("SIGNOFF_NETLIST is not set")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    for line in report(text, setting):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
