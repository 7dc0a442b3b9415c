"""Transistor count"""

import argparse
import re
import sys

from waves import WaveformError, figure, report

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_")
PRIMITIVE = re.compile(r"^sky130_fd_pr__")
MOSFET = "mosfet"


class NetlistError(WaveformError):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    lines = []
    for number, text in enumerate(raw, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def instance_master(fields):
    """Subcircuit name of an X line: the last field before the parameters."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise NetlistError(f"instance {fields[0]} names no subcircuit")
    return names[-1].lower()


def multiplicity(fields):
    for field in fields[1:]:
        key, _, value = field.partition("=")
        if key.lower() == "m":
            try:
                count = float(value.strip("'{}"))
            except ValueError as error:
                raise NetlistError(f"instance {fields[0]} has an unreadable m={value}") from error
            if count < 1 or count != int(count):
                raise NetlistError(f"instance {fields[0]} has m={value}")
            return int(count)
    return 1


def read_subcircuits(paths):
    """Instances of every subcircuit: name to a list of (master, multiplicity)."""
    subcircuits = {}
    for path in paths:
        current = None
        for number, text in logical_lines(path):
            text = re.sub(r"'[^']*'|\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), text)
            fields = re.sub(r"\s*=\s*", "=", text).split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path} line {number} opens a subcircuit inside another")
                if len(fields) < 2:
                    raise NetlistError(f"{path} line {number} has a subcircuit without a name")
                current = fields[1].lower()
                if current in subcircuits:
                    raise NetlistError(f"subcircuit {current} is defined twice")
                subcircuits[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path} line {number} closes no subcircuit")
                current = None
            elif current is not None and keyword.startswith("x"):
                subcircuits[current].append((instance_master(fields), multiplicity(fields)))
            elif current is not None and keyword.startswith("m"):
                subcircuits[current].append((MOSFET, multiplicity(fields)))
        if current is not None:
            raise NetlistError(f"{path} ends inside subcircuit {current}")
    return subcircuits


def count_transistors(subcircuits, name, memo=None, path=()):
    """Transistors in one subcircuit, its children expanded and each unit of m counted."""
    memo = {} if memo is None else memo
    name = name.lower()
    if name in memo:
        return memo[name]
    if name in path:
        raise NetlistError(f"subcircuit {name} instantiates itself")
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} is not defined")

    total = 0
    for master, count in subcircuits[name]:
        if master == MOSFET or TRANSISTOR.match(master):
            total += count
        elif master in subcircuits:
            total += count * count_transistors(subcircuits, master, memo, path + (name,))
        elif not PRIMITIVE.match(master):
            raise NetlistError(f"subcircuit {master}, used in {name}, is not defined")
    memo[name] = total
    return total


def count(arguments):
    for path in arguments.netlists:
        print(f"reading {path}")
    subcircuits = read_subcircuits(arguments.netlists)
    for name in arguments.subcircuit:
        figure(f"{name.lower()}_transistors", count_transistors(subcircuits, name))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="SPICE files that define the subcircuits")
    parser.add_argument("--subcircuit", action="append", required=True,
                        help="subcircuit to count, repeated for several")
    arguments = parser.parse_args(argv)

    return report(count, arguments)


if __name__ == "__main__":
    sys.exit(main())
