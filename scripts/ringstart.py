#!/usr/bin/env python3
# =============================================================================
# ringstart.py  DC start of the bias cell and ring gate filter
# =============================================================================

import math
import re

from spicerun import BenchError

FILTER_NODE = "bias_gate"
OUTPUT_NET  = "ib_vco"
ENTRIES     = 4                 # node values on one .ic line

# The stopped ring leaves nodes between two off devices, so the operating
# point takes a shunt on every node. 100 Gohm fails at ss and -40 C, 10 Gohm
# converges at every corner and moves the filter node by about 1 uV. The
# smaller shunts are fallbacks for a changed netlist.
SHUNTS      = (1e10, 1e9, 1e8)

DECK = """Mitrel ring start: bias cell and ring gate filter at DC
.include {header}
.include {netlist}
.option rshunt={shunt:.0e}

Vdd      vdd      0  {vdd:.9g}
Vtune    vtune    0  {half:.9g}
xbias    vdd 0 vdd ib_cp ib_vco ib_pre bias
Nl_cp    ib_cp    ib_cp    vdd  vdd  pmos_lvt  l=40n  nfin=10   $ pump reference diode
Nl_pre   ib_pre   ib_pre   vdd  vdd  pmos_lvt  l=40n  nfin=4    $ filter diode load
xvco     vdd 0 vtune ib_vco 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out outb vco

.control
op
print all
.endc

.end
"""

VALUE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*(\S+)\s*$", re.I)


class StartError(BenchError):
    pass


def parse_op(text):
    """Node voltages from ngspice's 'print all' after an operating point.

    Device-internal nodes (with '#') and branch currents are left out.
    """
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or "#" in match[1]:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise StartError(f"garbled operating point line: {line.strip()}") from None
        if not math.isfinite(value):
            raise StartError(f"operating point value not finite: {line.strip()}")
        values[match[1].lower()] = value
    if not values:
        raise StartError("no operating point in the ngspice output")
    return values


def parent(path):
    return path.rpartition(".")[0] + "." if "." in path else ""


def ic_lines(values, vdd, bias="xbias", vco="xvco", supply="vdd"):
    """.ic lines for the bias instance's nodes, its ib_vco net, the filter node and the supply.

    values come from the start deck, where the instances are xbias and xvco
    at the top. The supply is given too, because under uic a capacitor to
    vdd otherwise starts as if vdd were 0 and throws the filter node by vdd.
    """
    inside = sorted(name for name in values if name.startswith("xbias."))
    if not inside:
        raise StartError("the operating point holds no node of the bias cell")
    for name in (OUTPUT_NET, f"xvco.{FILTER_NODE}"):
        if name not in values:
            raise StartError(f"the operating point holds no {name}")

    pairs = [(supply, vdd)]
    pairs += [(bias + name[len("xbias"):], values[name]) for name in inside]
    pairs.append((parent(bias) + OUTPUT_NET, values[OUTPUT_NET]))
    pairs.append((f"{vco}.{FILTER_NODE}", values[f"xvco.{FILTER_NODE}"]))
    for node, value in pairs:
        if not -0.05 <= value <= vdd + 0.05:
            raise StartError(f"{node} at {value:.4g} V lies outside the supply")

    items = [f"v({node.lower()})={value:.6g}" for node, value in pairs]
    return [".ic " + " ".join(items[index:index + ENTRIES])
            for index in range(0, len(items), ENTRIES)]


def ring_start(run, vdd=None, bias="xbias", vco="xvco", supply="vdd", name="ring_start"):
    """Run the start deck in run's folder at its corner and return the .ic lines.

    run is a SpiceRun; its CPU time includes the start deck.
    """
    vdd = run.vdd if vdd is None else vdd
    deck = run.folder / f"{name}.sp"
    failures = []
    for shunt in SHUNTS:
        deck.write_text(DECK.format(header=run.header, netlist=run.netlist, shunt=shunt,
                                    vdd=vdd, half=vdd / 2))
        try:
            log = run.run_deck(deck)
        except BenchError as error:
            failures.append(f"{shunt:.0e} ohm: {error}")
            continue
        return ic_lines(parse_op(log), vdd, bias, vco, supply)
    raise StartError("no operating point with any shunt; " + "; ".join(failures))
