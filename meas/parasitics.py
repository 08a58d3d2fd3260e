#!/usr/bin/env python3
"""Wiring capacitance from Magic's extracted netlists: the coupling between two nets of the whole IP,
and the top cell's own wiring on a net, which is the whole extraction's total less what the leaves'
extractions already hold on the ports that the net joins."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "gasket_biquad"


class ParasiticsError(Exception):
    pass


def subcircuits(text):
    """Ports and wiring capacitors of every .subckt in a netlist, by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I):
        name, ports, body = match.group(1).lower(), match.group(2).split(), match.group(3)
        caps = []
        for line in body.splitlines():
            if line[:1].upper() != "C":
                continue
            words = line.split()
            if len(words) < 4:
                raise ParasiticsError(f"{name}: capacitor line with no value: {line.strip()}")
            try:
                caps.append((words[1], words[2], spice_number(words[3])))
            except ValueError:
                raise ParasiticsError(f"{name}: capacitor value not a number: {line.strip()}") from None
        found[name] = {"ports": ports, "caps": caps}
    return found


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnum])?", word.lower())
    if not match:
        raise ValueError(word)
    value = float(match.group(1))
    return value * (1e6 if match.group(2) == "meg" else scale.get(match.group(2), 1.0))


def total(caps, net):
    """All wiring capacitance on a net, to ground and to every other net, in farads."""
    return sum(value for a, b, value in caps if net in (a, b) and a != b)


def coupling(caps, first, second):
    return sum(value for a, b, value in caps if {a, b} == {first, second})


def instances(schematic, top=TOP):
    """The top level's subcircuit instances: (model, {port: net}) from its schematic."""
    cells = subcircuits(schematic)
    if top not in cells:
        raise ParasiticsError(f"the schematic holds no .subckt {top}")
    body = re.search(rf"^\.subckt\s+{top}\b.*?^\.ends", schematic, re.M | re.S | re.I).group(0)
    placed = []
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0].upper() != "X" or any("=" in word for word in words):
            continue
        placed.append((words[-1].lower(), words[1:-1]))
    return placed


def own_wiring(top_netlist, leaf_netlists, schematic, nets):
    """Per net: the whole extraction's total, the leaves' share and the top cell's own wiring, in fF."""
    whole = subcircuits(top_netlist).get(TOP)
    if whole is None:
        raise ParasiticsError(f"the whole extraction holds no .subckt {TOP}")
    leaves = {}
    for text in leaf_netlists:
        leaves.update(subcircuits(text))
    shares = {net: 0.0 for net in nets}
    for model, connected in instances(schematic):
        if model not in leaves:
            raise ParasiticsError(f"no extraction of {model} among the leaves")
        ports = leaves[model]["ports"]
        if len(ports) != len(connected):
            raise ParasiticsError(f"{model} has {len(ports)} ports in its extraction and {len(connected)} in the top level")
        # a capacitor between two ports that the top level joins is no load in the whole
        joined = dict(zip(ports, connected))
        for a, b, value in leaves[model]["caps"]:
            ends = {joined.get(a, f"{model}/{a}"), joined.get(b, f"{model}/{b}")}
            for net in ends & set(shares):
                if len(ends) == 2:
                    shares[net] += value
    table = {}
    for net in nets:
        if not any(net in (a, b) for a, b, _ in whole["caps"]):
            raise ParasiticsError(f"the whole extraction has no wiring on {net}")
        whole_ff, leaves_ff = total(whole["caps"], net) * 1e15, shares[net] * 1e15
        table[net] = (whole_ff, leaves_ff, whole_ff - leaves_ff)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of the whole extracted IP")
    commands = parser.add_subparsers(dest="command", required=True)
    loads = commands.add_parser("loads", help="the top cell's own wiring on each net")
    loads.add_argument("whole", help=f"extracted netlist with .subckt {TOP}")
    loads.add_argument("leaves", nargs="+", help="extracted netlists of the leaf blocks")
    loads.add_argument("--nets", default="vref,vo,vout,itune,ibref,ibout")
    loads.add_argument("--schematic", default=str(ROOT / "cells" / f"{TOP}.spice"))
    pairs = commands.add_parser("coupling", help="coupling capacitance between pairs of nets")
    pairs.add_argument("whole", help=f"extracted netlist with .subckt {TOP}")
    pairs.add_argument("pairs", nargs="+", help="pairs of nets as FIRST:SECOND")
    args = parser.parse_args(argv)
    try:
        whole = Path(args.whole).read_text()
        if args.command == "loads":
            table = own_wiring(whole, [Path(path).read_text() for path in args.leaves],
                               Path(args.schematic).read_text(), args.nets.split(","))
            print(f"{'net':8} {'whole fF':>10} {'leaves fF':>10} {'top fF':>10}")
            for net, (whole_ff, leaves_ff, own_ff) in table.items():
                if own_ff < 0:
                    raise ParasiticsError(f"{net}: the leaves hold {leaves_ff:.1f} fF, more than the whole {whole_ff:.1f} fF")
                print(f"{net:8} {whole_ff:10.1f} {leaves_ff:10.1f} {own_ff:10.1f}")
        else:
            cells = subcircuits(whole)
            if TOP not in cells:
                raise ParasiticsError(f"the whole extraction holds no .subckt {TOP}")
            named = set(cells[TOP]["ports"]) | {net for a, b, _ in cells[TOP]["caps"] for net in (a, b)}
            for pair in args.pairs:
                first, _, second = pair.partition(":")
                if not second:
                    raise ParasiticsError(f"a pair is FIRST:SECOND, not {pair}")
                for net in (first, second):
                    if net not in named:
                        raise ParasiticsError(f"the whole extraction has no net {net}")
                print(f"coupling_{first}_{second}_ff = {coupling(cells[TOP]['caps'], first, second) * 1e15:.2f}")
    except (OSError, ParasiticsError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
