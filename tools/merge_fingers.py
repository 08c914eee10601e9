"""Parallel finger merge"""

import argparse
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
PARAMETER = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
MIN_TOKENS = {"c": 4, "r": 4, "l": 4, "m": 6}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and return (first line number, line) pairs."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(number, line):
    """Split a device line into name, positional tokens and parameters."""
    tokens = line.split()
    if not tokens[0][0].isalpha():
        raise NetlistError(f"line {number}: unreadable line {line!r}")
    if len(tokens) < MIN_TOKENS.get(tokens[0][0].lower(), 3):
        raise NetlistError(f"line {number}: too few fields in {line!r}")

    positional = []
    parameters = []
    for token in tokens[1:]:
        if "=" not in token:
            if parameters:
                raise NetlistError(f"line {number}: {token!r} follows the parameters")
            positional.append(token)
            continue
        match = PARAMETER.match(token)
        if not match:
            raise NetlistError(f"line {number}: unreadable parameter {token!r}")
        parameters.append((match.group(1).lower(), match.group(2)))
    return tokens[0], positional, parameters


def finger_key(number, positional, parameters):
    """Return the grouping key of a MOS finger, or None for any other device."""
    if not MOS_MODEL.match(positional[-1]):
        return None
    if len(positional) != 5:
        raise NetlistError(f"line {number}: a MOS needs four terminals and a model")
    names = [name for name, _ in parameters]
    if "w" not in names or "l" not in names:
        raise NetlistError(f"line {number}: a MOS without w or l")
    if len(set(names)) != len(names):
        raise NetlistError(f"line {number}: a parameter given twice")
    terminals = tuple(node.lower() for node in positional[:4])
    sizes = tuple(sorted((name, value.lower()) for name, value in parameters if name != "m"))
    return (positional[4].lower(), terminals, sizes)


def multiplier(number, parameters):
    for name, value in parameters:
        if name == "m":
            if not value.isdigit() or int(value) < 1:
                raise NetlistError(f"line {number}: m={value} is not a whole count")
            return int(value)
    return 1


def merge(text):
    """Return the netlist with equal parallel MOS fingers as one instance each."""
    if not text.strip():
        raise NetlistError("empty netlist")

    output = []
    groups = {}
    depth = 0
    subcircuits = 0
    fingers = 0
    for number, line in logical_lines(text):
        word = line.split()[0].lower() if line else ""

        # Comments, blank lines and control lines
        if not line or line.startswith("*"):
            output.append(line)
            continue
        if word.startswith("."):
            if word == ".subckt":
                if depth:
                    raise NetlistError(f"line {number}: nested .subckt")
                depth += 1
                subcircuits += 1
                groups = {}
            elif word == ".ends":
                if not depth:
                    raise NetlistError(f"line {number}: .ends without .subckt")
                depth -= 1
            output.append(line)
            continue

        # Devices
        name, positional, parameters = parse_device(number, line)
        key = finger_key(number, positional, parameters)
        if key is None:
            output.append(line)
            continue
        fingers += 1
        count = multiplier(number, parameters)
        if key in groups:
            output[groups[key]][3] += count
        else:
            groups[key] = len(output)
            output.append([name, positional, parameters, count, line])

    if depth:
        raise NetlistError("the netlist ends inside a .subckt")
    if not subcircuits:
        raise NetlistError("no .subckt in the netlist")

    # Write the groups back in place of their first finger
    lines = []
    instances = 0
    for item in output:
        if isinstance(item, str):
            lines.append(item)
            continue
        name, positional, parameters, count, line = item
        instances += 1
        if count == multiplier(0, parameters):
            lines.append(line)
            continue
        kept = [f"{key}={value}" for key, value in parameters if key != "m"]
        lines.append(" ".join([name] + positional + kept + [f"m={count}"]))
    return "\n".join(lines) + "\n", fingers, instances


def main():
    parser = argparse.ArgumentParser(description="Merge equal parallel MOS fingers of an extracted netlist into m= instances.")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args()

    print(f"merge_fingers: reading {arguments.netlist}")
    with open(arguments.netlist) as handle:
        text = handle.read()
    try:
        merged, fingers, instances = merge(text)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {arguments.netlist}: {error}")

    with open(arguments.output, "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {fingers} MOS fingers as {instances} instances, written to {arguments.output}")


if __name__ == "__main__":
    main()
