import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def farads(text):
    """A SPICE capacitance, plain or with a scale letter (2.1e-15, 2.1f, 2.1fF)."""
    lowered = text.lower()
    if lowered.endswith("f") and len(lowered) > 1 and lowered[-2] in SCALE:
        lowered = lowered[:-1]
    scale = 1.0
    if lowered and lowered[-1] in SCALE:
        scale = SCALE[lowered[-1]]
        lowered = lowered[:-1]
    try:
        return float(lowered) * scale
    except ValueError:
        raise WiringError(f"not a capacitance: {text}") from None


def capacitance(path):
    """Capacitance on each net of an extracted netlist, in farads.

    A coupling capacitor counts in full on both of its nets, as it loads each
    of them when the other is held.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error}") from None
    nets = {}
    previous = ""
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if previous == "c":
                raise WiringError(f"{path}:{number}: continued capacitor line")
            continue
        previous = fields[0][0].lower()
        if previous != "c":
            continue
        if len(fields) < 4:
            raise WiringError(f"{path}:{number}: capacitor with no value")
        value = farads(fields[3])
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitance")
        for net in fields[1:3]:
            nets[net] = nets.get(net, 0.0) + value
    if not nets:
        raise WiringError(f"{path}: no capacitor")
    return nets


def main(arguments):
    if len(arguments) < 2:
        print("usage: wiring.py NETLIST NET...", file=sys.stderr)
        return 2
    try:
        nets = capacitance(arguments[0])
    except WiringError as error:
        print(error, file=sys.stderr)
        return 1
    missing = [net for net in arguments[1:] if net not in nets]
    if missing:
        print(f"no capacitance on {' '.join(missing)}", file=sys.stderr)
        return 1
    for net in arguments[1:]:
        print(f"{net} = {nets[net] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
