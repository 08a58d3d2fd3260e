#!/usr/bin/env python3
"""Largest noise contributors of a .noise run, named after the devices of a cell's schematic."""

import argparse
import math
import re
import sys
from pathlib import Path

TOTAL = "onoise_total"

# A device total is followed in ngspice's summary by its sources: MOS after a dot (.id, .1overf),
# resistors after an underscore (_thermal, _1overf).
SOURCE_SEPARATORS = (".", "_")

# The device totals must make up the integrated noise, which they do to rounding.
SUM_TOLERANCE = 0.02


class NoiseError(ValueError):
    pass


def read_summary(path):
    """Return (total, {device: integrated rms}) from ngspice's `print all` of the noise2 plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read noise summary ({error.strerror})") from error

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise NoiseError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(number_value) or number_value < 0:
            raise NoiseError(f"{path}:{number}: not a noise level in {line.strip()!r}")
        values[name.strip()] = number_value

    if TOTAL not in values:
        raise NoiseError(f"{path}: no {TOTAL}")
    names = [name for name in values if name.startswith(TOTAL) and name != TOTAL]
    devices = {name: values[name] for name in names
               if any(other.startswith(name + separator) for other in names for separator in SOURCE_SEPARATORS)}
    if not devices:
        raise NoiseError(f"{path}: no device totals; run .noise with a points-per-summary value")

    total = values[TOTAL]
    summed = math.sqrt(sum(value**2 for value in devices.values()))
    if total <= 0 or abs(summed / total - 1) > SUM_TOLERANCE:
        raise NoiseError(f"{path}: device totals add to {summed:.4g} V, not {TOTAL} {total:.4g} V")
    return total, devices


def instance_of(device):
    """Instance path of a device total, e.g. xbuffer.x14 from onoise_total_r.xbuffer.x14.x0.rbody."""
    words = device[len(TOTAL):].lstrip("._").split(".")
    if words[0] in ("m", "r"):
        words = words[1:]
    return tuple(words[:2])


def subckt_devices(path, name):
    """{instance: (model, nets)} of the X lines of one subcircuit in a SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read netlist ({error.strerror})") from error
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise NoiseError(f"{path}: no .subckt {name}")

    devices = {}
    for line in body.group(0).splitlines()[1:]:
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = (nets[-1].lower(), [net.lower() for net in nets[:-1]])
    return devices


def same_device(extracted, schematic):
    """A MOS matches on gate, body and its two channel ends in either order, a resistor on its ends."""
    model, nets = extracted
    schematic_model, schematic_nets = schematic
    if not model.startswith(schematic_model) or len(nets) != len(schematic_nets):
        return False
    if len(nets) == 4:
        return nets[1::2] == schematic_nets[1::2] and {nets[0], nets[2]} == {schematic_nets[0], schematic_nets[2]}
    return set(nets[:2]) == set(schematic_nets[:2]) and nets[2:] == schematic_nets[2:]


def role(extracted, schematic):
    names = [name.upper() for name, device in schematic.items() if same_device(extracted, device)]
    model, nets = extracted
    if names:
        return "/".join(sorted(names))
    return f"{model} on {' '.join(nets)}"


def figure_name(label):
    return re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")


def contributors(total, devices, cell_instance, extracted, schematic):
    """[(label, rms in V, share of the power)], largest first, with the fingers of a device added."""
    power = {}
    for device, value in devices.items():
        instance = instance_of(device)
        if instance[0] == cell_instance:
            if instance[1] not in extracted:
                raise NoiseError(f"{device}: no device {instance[1]} in the cell's netlist")
            label = role(extracted[instance[1]], schematic)
        else:
            label = ".".join(instance).upper()
        power[label] = power.get(label, 0) + value**2
    ranked = sorted(power.items(), key=lambda item: -item[1])
    return [(label, math.sqrt(value), value / total**2) for label, value in ranked]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("summary", help="`print all` of the noise2 plot, run with a points-per-summary value")
    parser.add_argument("netlist", help="the cells that the run simulated (cells.spice in the run's folder)")
    parser.add_argument("schematic", help="the cell's schematic, whose device names are printed")
    parser.add_argument("--cell", default="miller_buffer", help="subcircuit of the cell")
    parser.add_argument("--instance", default="xbuffer", help="the bench's instance of the cell")
    parser.add_argument("--top", type=int, default=6, help="how many contributors to print")
    args = parser.parse_args(argv)
    try:
        total, devices = read_summary(args.summary)
        extracted = subckt_devices(args.netlist, args.cell)
        schematic = subckt_devices(args.schematic, args.cell)
        ranked = contributors(total, devices, args.instance.lower(), extracted, schematic)
    except NoiseError as error:
        print(f"noise_contributors: {error}", file=sys.stderr)
        return 1

    for place, (label, rms, share) in enumerate(ranked[:args.top], start=1):
        print(f"noise contributor {place}: {label}, {rms * 1e6:.1f} uV, {share * 100:.1f} % of the power")
    for label, rms, _ in ranked[:args.top]:
        print(f"noise_{figure_name(label)}_uv = {rms * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
