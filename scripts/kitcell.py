#!/usr/bin/env python3
# =============================================================================
# kitcell.py  Extracts ASAP7 standard cells for ngspice decks
# =============================================================================

import argparse
import os
import pathlib
import re
import sys

LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"


def read_subcircuits(path):
    """Subcircuit bodies of a kit netlist by name, continuation lines joined."""
    subcircuits = {}
    name = None
    body = []
    with open(path) as netlist:
        for raw in netlist:
            line = raw.rstrip("\n")
            if line.startswith("+") and body:
                body[-1] += " " + line[1:]
                continue
            if line.lower().startswith(".subckt"):
                name = line.split()[1]
                body = [line]
            elif line.lower().startswith(".ends") and name:
                body.append(".ends")
                subcircuits[name] = body
                name = None
            elif name:
                body.append(line)
    return subcircuits


class Nets:
    """Union of nets joined by the extractor's resistors."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        net = net.lower()
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second, keep):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        # a port name survives the merge
        if second in keep:
            first, second = second, first
        self.parent[second] = first


def cards(body):
    for line in body:
        line = re.sub(r"\s\$\S*", "", line).strip()
        if line and not line.startswith("*"):
            yield line.split()


def flatten(name, subcircuits):
    """The cell's transistors with every parasitic R shorted and every C dropped."""
    words = next(cards(subcircuits[name]))
    ports = words[2:]
    keep = {port.lower() for port in ports}
    nets = Nets()
    devices = []

    for card in cards(subcircuits[name][1:-1]):
        kind = card[0][0].lower()
        if kind == "m":
            devices.append(card)
        elif kind == "r":
            nets.join(card[1], card[2], keep)
        elif kind == "x":
            inner = subcircuits[card[-1]]
            inner_ports = next(cards(inner))[2:]
            outer = dict(zip((port.lower() for port in inner_ports), card[1:-1]))
            local = Nets()
            for part in cards(inner[1:-1]):
                if part[0][0].lower() == "r":
                    local.join(part[1], part[2], set())
            groups = {}
            for port, net in outer.items():
                groups.setdefault(local.find(port), []).append(net)
            for group in groups.values():
                for net in group[1:]:
                    nets.join(group[0], net, keep)

    lines = [f".subckt {name} {' '.join(ports)}"]
    for card in devices:
        terminals = [nets.find(net) for net in card[1:5]]
        # the OSDI BSIM-CMG models need device names starting with N, and take
        # their width from nfin, so W= is left out
        sizes = [word for word in card[6:] if not word.lower().startswith("w=")]
        lines.append(" ".join(["N" + card[0], *terminals, card[5], *sizes]))
    lines.append(f".ends {name}")
    return lines


def extract(cells, library):
    subcircuits = read_subcircuits(library)
    lines = []
    for name in cells:
        if name not in subcircuits:
            raise KeyError(f"{name} not found in {library}")
        lines += flatten(name, subcircuits) + [""]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Writes kit cells as plain transistor subcircuits.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--library")
    args = parser.parse_args()

    library = args.library
    if library is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        library = str(pathlib.Path(root) / LIBRARY)

    try:
        lines = extract(args.cells, library)
    except (OSError, KeyError) as error:
        print(f"kitcell: {error}", file=sys.stderr)
        return 1

    header = [f"* {' '.join(args.cells)} from {library}", ""]
    pathlib.Path(args.output).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
