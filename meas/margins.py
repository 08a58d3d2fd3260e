#!/usr/bin/env python3
"""Saturation margin (VDS - VDSAT) of every transistor of the whole circuit."""

# ngspice's show cuts device names to 21 characters, so we flatten the cells
# ourselves and ask for each transistor by its full name.

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_MOS = re.compile(r"^sky130_fd_pr__(n|p)fet_\w+$")


class MarginError(ValueError):
    pass


def read_subcircuits(paths):
    """Map each subcircuit name to its (instance, model) lines."""
    cells = {}
    for path in paths:
        current = None
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                nodes_and_model = [w for w in words[1:] if "=" not in w]
                if not nodes_and_model:
                    raise MarginError(f"{path}: instance without a model: {raw.strip()}")
                cells[current].append((keyword, nodes_and_model[-1].lower()))
    return cells


def flatten(cells, top, prefix):
    """Full ngspice names of every kit MOS below subcircuit top, instanced as prefix."""
    if top not in cells:
        raise MarginError(f"no subcircuit {top}")
    devices = []
    for instance, model in cells[top]:
        path = f"{prefix}.{instance}"
        if model in cells:
            devices += flatten(cells, model, path)
        elif KIT_MOS.match(model):
            devices.append(f"m.{path}.m{model}")
    return devices


def probe_lines(devices):
    lines = [".control", "op"]
    for device in devices:
        lines.append(f"echo \"margin: {device} $&@{device}[vds] $&@{device}[vdsat] $&@{device}[id]\"")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def parse_log(text):
    """(device, vds, vdsat, id) for every 'margin:' line of a run log."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("margin:"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MarginError(f"unparsed margin line: {line.strip()!r}")
        try:
            vds, vdsat, current = (float(x) for x in fields[2:])
        except ValueError as error:
            raise MarginError(f"unparsed margin line: {line.strip()!r}") from error
        rows.append((fields[1], vds, vdsat, current))
    if not rows:
        raise MarginError("no margin lines in the log: the operating point did not run")
    return rows


def margin(vds, vdsat):
    """Saturation margin in volts, for either device type."""
    return abs(vds) - abs(vdsat)


def ranked(rows):
    return sorted(rows, key=lambda row: margin(row[1], row[2]))


def report(rows, limit):
    lines = [f"{'device':60s} {'vds':>8s} {'vdsat':>8s} {'margin':>8s} {'id':>10s}"]
    for device, vds, vdsat, current in ranked(rows):
        flag = "  < limit" if margin(vds, vdsat) < limit else ""
        lines.append(f"{device:60s} {vds:8.3f} {vdsat:8.3f} {margin(vds, vdsat):8.3f} {current:10.3e}{flag}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="saturation margins of the whole circuit")
    sub = parser.add_subparsers(dest="step", required=True)
    probe = sub.add_parser("probe")
    probe.add_argument("output")
    probe.add_argument("--top", default="gasket_biquad")
    probe.add_argument("--prefix", default="xdut")
    show = sub.add_parser("report")
    show.add_argument("log")
    show.add_argument("--limit", type=float, default=0.05, help="flag margins below this, V")
    args = parser.parse_args(argv)
    try:
        if args.step == "probe":
            cells = read_subcircuits(sorted((ROOT / "cells").glob("*.spice")))
            devices = flatten(cells, args.top, args.prefix)
            Path(args.output).parent.mkdir(parents=True, exist_ok=True)
            Path(args.output).write_text(probe_lines(devices))
            print(f"{len(devices)} transistors probed")
        else:
            try:
                text = Path(args.log).read_text()
            except OSError as error:
                raise MarginError(f"{args.log}: {error.strerror}") from error
            print(report(parse_log(text), args.limit))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
