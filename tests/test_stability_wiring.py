"""The stability bench wires the top level by hand; it must match cells/gasket_biquad.spice."""

import math
import re
import tomllib

import pytest

from conftest import CASES, ROOT

# The bench probes each buffer loop at its inverting input, across a zero-volt source.
BENCH_NODES = {"0": "vss", "ref_inn": "vref", "out_inn": "vout"}

# Load and wire loads that the bench adds around the top level
BENCH_OWN = {"cload", "xwires"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class WiringError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        return text
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def same_parameters(first, second):
    if first.keys() != second.keys():
        return False
    for key, value in first.items():
        other = second[key]
        if isinstance(value, float) and isinstance(other, float):
            if not math.isclose(value, other, rel_tol=1e-9):
                return False
        elif value != other:
            return False
    return True


def logical_lines(path):
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line, node_map):
    tokens = line.split()
    name, rest = tokens[0], tokens[1:]
    params = {}
    positional = []
    for token in rest:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key] = number(value)
        else:
            positional.append(token)
    if name.startswith("c"):
        nodes, model = positional[:2], None
        if len(positional) > 2:
            params["value"] = number(positional[2])
    else:
        nodes, model = positional[:-1], positional[-1]
    return name, ([node_map.get(node, node) for node in nodes], model, params)


def blocks(lines, cell, node_map):
    """X and C instances of one subcircuit, or of the deck's top level when cell is None."""
    found = {}
    depth_cell = None
    in_control = False
    for line in lines:
        word = line.split()[0]
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif word == ".subckt":
            depth_cell = line.split()[1]
        elif word == ".ends":
            depth_cell = None
        elif not in_control and depth_cell == cell and word[0] in "xc":
            name, body = instance(line, node_map)
            found[name] = body
    if cell is not None and not found:
        raise WiringError(f"no instances of subcircuit {cell}")
    return found


def compare_wiring(top_path, bench_path, cell="gasket_biquad"):
    """Differences between the top level's block instances and the bench's copy of them."""
    top = blocks(logical_lines(top_path), cell, {"0": "vss"})
    bench = blocks(logical_lines(bench_path), None, BENCH_NODES)
    for name in BENCH_OWN:
        bench.pop(name, None)

    differences = []
    for name in sorted(top.keys() - bench.keys()):
        differences.append(f"{name}: missing from the bench")
    for name in sorted(bench.keys() - top.keys()):
        differences.append(f"{name}: not in {cell}")
    for name in sorted(top.keys() & bench.keys()):
        (top_nodes, top_model, top_params), (bench_nodes, bench_model, bench_params) = top[name], bench[name]
        if top_nodes != bench_nodes:
            differences.append(f"{name}: nodes {' '.join(top_nodes)} in {cell}, {' '.join(bench_nodes)} in the bench")
        if top_model != bench_model:
            differences.append(f"{name}: model {top_model} in {cell}, {bench_model} in the bench")
        if not same_parameters(top_params, bench_params):
            differences.append(f"{name}: parameters {top_params} in {cell}, {bench_params} in the bench")
    return differences


def wire_load_nets(path):
    """The nets of the wire_loads instance, named as the top level names them."""
    for line in logical_lines(path):
        if line.split()[0] == "xwires":
            _, (nodes, model, _) = instance(line, {"0": "vss"})
            if model != "wire_loads":
                raise WiringError(f"{path}: xwires is a {model}, not wire_loads")
            return [node.removeprefix("xdut.") for node in nodes]
    raise WiringError(f"{path}: no xwires instance")


def test_stability_bench_matches_top_level():
    differences = compare_wiring(ROOT / "cells" / "gasket_biquad.spice", ROOT / "benches" / "stability.sp")
    assert differences == [], "\n".join(differences)


def test_matching_pair_passes():
    assert compare_wiring(CASES / "stability_top.spice", CASES / "stability_bench.sp") == []


@pytest.mark.parametrize("bench, start", [
    ("stability_bench_node.sp", "xcore: nodes"),
    ("stability_bench_param.sp", "xcmid1: parameters"),
    ("stability_bench_value.sp", "cwvref: parameters"),
])
def test_one_change_gives_one_difference(bench, start):
    differences = compare_wiring(CASES / "stability_top.spice", CASES / bench)
    assert len(differences) == 1
    assert differences[0].startswith(start)


def test_missing_instance_fails():
    differences = compare_wiring(CASES / "stability_top.spice", CASES / "stability_bench_missing.sp")
    assert differences == ["cwvo: missing from the bench"]


def test_missing_file_fails():
    with pytest.raises(WiringError, match="no such file"):
        compare_wiring(CASES / "stability_top.spice", CASES / "stability_bench_absent.sp")


def test_wire_loads_on_the_same_nets():
    fixture = wire_load_nets(ROOT / "benches" / "fixture.inc")
    assert fixture == wire_load_nets(ROOT / "benches" / "stability.sp")
    assert fixture == ["vss", "vref", "vo", "vout", "itune", "ibref", "ibout"]


def test_missing_wire_loads_fail():
    with pytest.raises(WiringError, match="no xwires instance"):
        wire_load_nets(CASES / "stability_bench_missing.sp")


def simulated_blocks(config):
    data = tomllib.loads(config.read_text())
    stability = [bench for bench in data.get("bench", []) if bench["name"] == "stability"]
    return data.get("library"), data.get("cell"), stability


def test_crossing_rows_simulate_the_biquad_blocks_and_bench():
    # signoff/crossings.toml repeats the biquad configuration's blocks, so that its rows judge the same circuit
    library, cells, stability = simulated_blocks(ROOT / "signoff" / "crossings.toml")
    assert (library, cells, stability) == simulated_blocks(ROOT / "signoff" / "biquad.toml")
    assert len(stability) == 1
