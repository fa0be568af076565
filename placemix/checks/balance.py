import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIMIT = 5.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)(?:f|ohms?)?", re.IGNORECASE)
DEVICES = "xmqd"


class NetlistError(Exception):
    pass


def number(word):
    match = NUMBER.fullmatch(word)
    if match is None:
        return None
    return float(match[1]) * SCALES[match[2].lower()]


def owner(node):
    """Net of a node. signoff names the pieces of a net that has wire resistance NET__PIECE."""
    return node.split("__")[0]


@dataclass
class Netlist:
    path: Path
    ports: list
    nodes: set
    capacitors: list
    resistors: list


def lines(text):
    """Logical lines with their first line number, continuations joined and $ comments dropped."""
    joined = []
    for count, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)\$.*", "", line).strip()
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([count, line])
    return joined


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    ports, nodes, capacitors, resistors = None, set(), [], []
    inside = False

    def garbled(count, reason, line):
        return NetlistError(f"{path}:{count}: {reason}: {line[:80]}")

    for count, line in lines(path.read_text(errors="replace")):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0]
        if head == ".subckt":
            if ports is not None:
                raise garbled(count, "a second .subckt, so the netlist is not flat", line)
            if len(words) < 2:
                raise garbled(count, ".subckt without a name", line)
            ports = [word for word in words[2:] if "=" not in word]
            nodes.update(ports)
            inside = True
        elif head == ".ends":
            if not inside:
                raise garbled(count, ".ends without .subckt", line)
            inside = False
        elif head in (".global", ".end"):
            continue
        elif head[0] in "rc" + DEVICES:
            if not inside:
                raise garbled(count, "element outside the .subckt", line)
            if head[0] in DEVICES:
                positional = [word for word in words[1:] if "=" not in word]
                if len(positional) < 3:
                    raise garbled(count, "device without nodes and model", line)
                nodes.update(positional[:-1])
                continue
            if len(words) != 4:
                raise garbled(count, "expected NAME NODE NODE VALUE", line)
            value = number(words[3])
            if value is None:
                raise garbled(count, "unreadable value", line)
            if head[0] == "r" and value <= 0:
                raise garbled(count, "resistance not above zero", line)
            nodes.update(words[1:3])
            (resistors if head[0] == "r" else capacitors).append((words[1], words[2], value))
        else:
            raise garbled(count, "not a line this check reads", line)
    if ports is None:
        raise NetlistError(f"{path}: no .subckt")
    if inside:
        raise NetlistError(f"{path}: no .ends, the netlist is cut short")
    if not capacitors:
        raise NetlistError(f"{path}: no capacitor, so there is nothing to compare")
    return Netlist(path, ports, nodes, capacitors, resistors)


def capacitance(netlist, net):
    """Sum of every capacitor with exactly one end on the net, in farads."""
    return sum(farads for a, b, farads in netlist.capacitors if (owner(a) == net) != (owner(b) == net))


def resistance(netlist, net):
    """Largest effective resistance from the node named NET to any other node of the net, through the
    net's own resistors, or None where it has none."""
    wires = [(a, b, ohms) for a, b, ohms in netlist.resistors if a != b and owner(a) == net and owner(b) == net]
    if not wires:
        return None
    members = sorted(node for node in netlist.nodes if owner(node) == net)
    if net not in members:
        raise NetlistError(f"{netlist.path}: {net} has resistors but no node named {net}")

    linked = {node: set() for node in members}
    for a, b, _ in wires:
        linked[a].add(b)
        linked[b].add(a)
    reached, queue = {net}, [net]
    while queue:
        for other in linked[queue.pop()] - reached:
            reached.add(other)
            queue.append(other)
    if len(reached) != len(members):
        lost = sorted(set(members) - reached)
        raise NetlistError(f"{netlist.path}: {', '.join(lost[:3])} not joined to {net} by the net's resistors")

    others = [node for node in members if node != net]
    if not others:
        return 0.0
    place = {node: index for index, node in enumerate(others)}
    conductance = np.zeros((len(others), len(others)))
    for a, b, ohms in wires:
        siemens = 1.0 / ohms
        for node in (a, b):
            if node != net:
                conductance[place[node], place[node]] += siemens
        if net not in (a, b):
            conductance[place[a], place[b]] -= siemens
            conductance[place[b], place[a]] -= siemens
    inverse = np.linalg.solve(conductance, np.eye(len(others)))
    return float(inverse.diagonal().max())


def difference(first, second):
    """Difference in percent of the smaller value, infinite where only the smaller is zero."""
    low, high = sorted((first, second))
    if high == low:
        return 0.0
    if low <= 0:
        return math.inf
    return (high - low) / low * 100


@dataclass
class Row:
    first: str
    second: str
    farads: tuple
    ohms: tuple
    spread: float
    resistive: float

    @property
    def passed(self):
        return self.spread <= LIMIT and (self.resistive is None or self.resistive <= LIMIT)


def check(path, pairs):
    if not pairs:
        raise NetlistError("no pair to check")
    netlist = read(path)
    known = {owner(node) for node in netlist.nodes}
    rows = []
    for first, second in pairs:
        nets = first.lower(), second.lower()
        if nets[0] == nets[1]:
            raise NetlistError(f"{first} is paired with itself")
        for name, net in zip((first, second), nets):
            if net not in known:
                raise NetlistError(f"{path}: no net {name}")
        farads = tuple(capacitance(netlist, net) for net in nets)
        if not any(farads):
            raise NetlistError(f"{path}: neither {first} nor {second} has any capacitance")
        ohms = tuple(resistance(netlist, net) for net in nets)
        if ohms == (None, None):
            resistive = None
        else:
            ohms = tuple(value or 0.0 for value in ohms)
            resistive = difference(*ohms)
        rows.append(Row(first, second, farads, ohms, difference(*farads), resistive))
    return rows


def shown(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance and wire resistance balance of differential pairs in a flat extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("FIRST", "SECOND"), required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.netlist, arguments.pair)
    except NetlistError as error:
        print(f"balance ERROR {error}")
        return 2

    print("| pair | C first (fF) | C second (fF) | C diff (%) | R first (ohm) | R second (ohm) | R diff (%) | verdict |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for row in rows:
        first, second = (farads * 1e15 for farads in row.farads)
        print(f"| {row.first} {row.second} | {first:.3f} | {second:.3f} | {row.spread:.2f} | {shown(row.ohms[0], 2)} | "
              f"{shown(row.ohms[1], 2)} | {shown(row.resistive, 2)} | {'pass' if row.passed else 'FAIL'} |")
    failed = [row for row in rows if not row.passed]
    if failed:
        names = ", ".join(f"{row.first} {row.second}" for row in failed)
        print(f"balance FAIL: {len(failed)} of {len(rows)} pairs past {LIMIT:g} % ({names})")
        return 1
    print(f"balance PASS: {len(rows)} pairs within {LIMIT:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
