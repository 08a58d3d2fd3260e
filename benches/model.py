#!/usr/bin/env python3
"""Model bench: fits model/ota_ls.va to ota_ls at the corner and compares the model filter's cutoff with the transistors'."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import model_fit as fit  # noqa: E402

CODES = (0, 8, 15)
REFERENCE_CODE = 8
GM_MATCH_HZ = 4e6
ADMITTANCE_HZ = 1e6
DIFFERENCE_SPAN = 0.15
COMMON_MODE = (0.4, 0.8)
COMMON_MODE_STEP = 0.005
OSDI = ROOT / "build" / "model" / "ota_ls.osdi"

# signoff's own start-up settings, for the decks that this bench runs itself
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


FAILED_OP = re.compile(r"could not be simulated|Transient op failed|simulation\(s\) aborted|Timestep too small",
                       re.I)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def render(template, workdir, name, **fields):
    # safe_substitute leaves ngspice's own $variables alone
    text = Template((ROOT / template).read_text()).safe_substitute(**fields)
    if "${" in text:
        raise BenchError(f"{template}: a field is left unfilled")
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    return deck


def ngspice(deck, minutes=20):
    """Run one deck in its folder; any error line or a missing end voids the run."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: no result within {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|error:|ERROR)", line) or FAILED_OP.search(line)]
    if done.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {done.returncode}"
        raise BenchError(f"{deck.name}: simulation failed ({detail}); see {log}")
    return log


# Capacitance of the extracted core at vx and vo

CAPACITOR = re.compile(r"^(?P<name>[XxCc]\S*)\s+(?P<a>\S+)\s+(?P<b>\S+)\s+(?P<rest>.*)$")


def core_body(netlist):
    """Ports and element lines of biquad_core, continuation lines joined."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+biquad_core\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"{netlist}: no .subckt biquad_core")
    body = re.sub(r"\n\+", " ", match.group(2))
    return match.group(1).split(), [line.strip() for line in body.splitlines() if line.strip()]


def is_mim(name, rest):
    return name[0] in "Xx" and rest.split()[0].startswith("sky130_fd_pr__cap_mim")


def inner_node(netlist):
    """The core's inner node: vx by name, or, where the extraction left it unnamed, the net other
    than vo with the most MIM units to vss (C1's array; each OTA's tail node holds fewer)."""
    ports, lines = core_body(netlist)
    units = {}
    for line in lines:
        found = CAPACITOR.match(line)
        if found and is_mim(found.group("name"), found.group("rest")) and found.group("b") == "vss":
            units[found.group("a")] = units.get(found.group("a"), 0) + 1
    if "vx" in units:
        return "vx"
    counts = {net: count for net, count in units.items() if net not in ports}
    most = max(counts.values(), default=0)
    candidates = sorted(net for net, count in counts.items() if count == most)
    if len(candidates) != 1:
        raise BenchError(f"{netlist}: cannot tell the inner node of biquad_core among {candidates}")
    return candidates[0]


def core_capacitors(netlist):
    """Capacitor lines of biquad_core at its inner node (as vx) or at vo: MIM devices and C elements."""
    inner = inner_node(netlist)
    _, body = core_body(netlist)
    lines = []
    for line in body:
        found = CAPACITOR.match(line)
        if not found:
            continue
        name, a, b, rest = found.group("name", "a", "b", "rest")
        a, b = ("vx" if node == inner else node for node in (a, b))
        if (is_mim(name, rest) or name[0] in "Cc") and ({a, b} & {"vx", "vo"}):
            lines.append((name, a, b, rest))
    if not any("vx" in (a, b) for _, a, b, _ in lines) or not any("vo" in (a, b) for _, a, b, _ in lines):
        raise BenchError(f"{netlist}: no capacitor found at vx or vo in biquad_core")
    return lines


def capacitance(workdir, header, lines):
    """C at vx and at vo of the collected capacitors, other nodes held at AC ground."""
    body = []
    for name, a, b, rest in lines:
        nodes = [node if node in ("vx", "vo") else "0" for node in (a, b)]
        body.append(f"{name} {nodes[0]} {nodes[1]} {rest}")
    deck = workdir / "core_caps.sp"
    deck.write_text("\n".join([
        "model core_caps: capacitors of the extracted core at vx and vo",
        f".include {header}",
        *body,
        "Vx vx 0 dc 0.6 ac 0",
        "Vo vo 0 dc 0.6 ac 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "alter @vx[acmag] = 1",
        "ac lin 1 1Meg 1Meg",
        "wrdata caps_vx i(vx)",
        "alter @vx[acmag] = 0",
        "alter @vo[acmag] = 1",
        "ac lin 1 1Meg 1Meg",
        "wrdata caps_vo i(vo)",
        ".endc",
        ".end",
        "",
    ]))
    ngspice(deck)
    values = {}
    for node in ("vx", "vo"):
        frequency, current = fit.complex_point(workdir / f"caps_{node}")
        values[node] = -current.imag / (2 * math.pi * frequency)
        if values[node] <= 0:
            raise BenchError(f"capacitance at {node} is not positive")
    return values


# OTAs in place in the core

def core_probe(workdir, netlist):
    """A copy of the simulated biquad_core with its inner node brought out as a last port."""
    inner = inner_node(netlist)
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+biquad_core(\s.*?)$(.*?^\.ends)", text, re.S | re.M | re.I)
    path = workdir / "core_probe.spice"
    path.write_text(f"* written by benches/model.py: biquad_core with its inner node {inner} as a port\n"
                    f".subckt biquad_core_probe{match.group(1).rstrip()} {inner}{match.group(2)}\n")
    return path


def complex_sweep(path):
    table = fit.read_table(path, 20)
    if len(table) != 3 or table[1][0] != table[2][0]:
        raise BenchError(f"{path}: expected frequency and one complex vector")
    return table[0][1], table[1][1] + 1j * table[2][1]


def characterise_in_place(workdir, header, netlist):
    """gm of OTA1 and OTA3 against frequency as they sit in the core, fitted per code.

    Each input is driven alone, which is a difference and half of it in common mode, so
    per OTA the differential gm is (Yp - Yn) / 2 and the common-mode transfer is Yp + Yn.
    """
    deck = render("benches/model/core_char.sp", workdir, "core_char", header=header, netlist=netlist,
                  probe=core_probe(workdir, netlist))
    ngspice(deck)
    result = {}
    for code in CODES:
        sweeps = {}
        for name in ("pair_inp", "pair_inn", "ota3_inp", "ota3_inn"):
            sweeps[name] = complex_sweep(workdir / f"{name}_{code}")
        frequency = sweeps["pair_inp"][0]
        if any(len(f) != len(frequency) or (f != frequency).any() for f, _ in sweeps.values()):
            raise BenchError("in-place sweeps differ in their points")
        pair_p, pair_n = sweeps["pair_inp"][1] / 2, sweeps["pair_inn"][1] / 2
        ota3_p, ota3_n = sweeps["ota3_inp"][1], sweeps["ota3_inn"][1]
        differential = ((pair_p - pair_n) / 2 + (ota3_p - ota3_n) / 2) / 2
        common = ((pair_p + pair_n) + (ota3_p + ota3_n)) / 2
        gm0, fz, fd, fp, magnitude_error, phase_error = fit.doublet_pole_fit(frequency, differential)
        response = gm0 * (1 + 1j * GM_MATCH_HZ / fz) / ((1 + 1j * GM_MATCH_HZ / fd) * (1 + 1j * GM_MATCH_HZ / fp))
        at = int(np.argmin(abs(frequency - GM_MATCH_HZ)))
        ccm = common[at].imag / (2 * math.pi * frequency[at])
        result[code] = dict(gm0=gm0, fz=fz, fd=fd, fp=fp, lag=-math.degrees(math.atan2(response.imag, response.real)),
                            magnitude_error=magnitude_error, phase_error=phase_error, ccm=ccm,
                            gm_in_core=float(differential[0].real))
    return result


# OTA characterisation

def characterise(workdir, header, netlist):
    deck = render("benches/model/ota_char.sp", workdir, "ota_char", header=header, netlist=netlist,
                  vdd=environment("SIGNOFF_VDD"))
    ngspice(deck)

    def path(name):
        return workdir / name

    per_code = {}
    for code in CODES:
        itail = fit.column(path(f"bias_{code}"), "itail")[0]
        vtail = fit.column(path(f"bias_{code}"), "vtail")[0]
        _, gm_low = fit.complex_point(path(f"gm_low_{code}"))
        frequency, gm_4m = fit.complex_point(path(f"gm_4m_{code}"))
        gm0, fp, lag = fit.pole_match(gm_low, gm_4m, frequency)
        _, yout_low = fit.complex_point(path(f"yout_low_{code}"))
        go = -yout_low.real
        if go <= 0:
            raise BenchError(f"code {code}: output conductance is not positive")
        vd, current = fit.scale_and_value(path(f"dif_{code}"), min_rows=20)
        i0, vlin, k2, tanh_rms = fit.tanh_fit(vd, current, gm_low.real, DIFFERENCE_SPAN)
        per_code[code] = dict(itail=itail, vtail=vtail, gm_low=gm_low.real, gm0=gm0, fp=fp, lag=lag,
                              go=go, vlin=vlin, k2=k2, i0=i0, tanh_rms=tanh_rms)

    # gm and its phase from the OTAs in place, which carry the drawn core's wiring
    in_place = characterise_in_place(workdir, header, netlist)
    for code in CODES:
        per_code[code].update(lag_alone=per_code[code]["lag"], **in_place[code])

    ref = per_code[REFERENCE_CODE]
    itails = [per_code[code]["itail"] for code in CODES]
    vtails = [per_code[code]["vtail"] for code in CODES]
    itail_ref = ref["itail"]
    vtail_slope, vtail_curv = fit.tail_law(vtails, itails, ref["vtail"], itail_ref)
    laws = {}
    for name in ("gm0", "fp", "fd", "fz", "go", "vlin"):
        laws[name] = fit.curved_law(itails, [per_code[code][name] for code in CODES], itail_ref, ref[name])

    # input and output capacitance at the reference code: each input to vss as seen in common mode,
    # and the pair's gate-source capacitance between the inputs as the rest of a lone input's.
    # The series sources of the lone runs and the output source drive their node at -1 V, the
    # common-mode source at +1 V.
    def capacitance_of(name, drive):
        frequency, admittance = fit.complex_point(path(f"{name}_{REFERENCE_CODE}"))
        return admittance.imag / (2 * math.pi * frequency) / drive

    cinp = capacitance_of("ycmp", 1)
    cinn = capacitance_of("ycmn", 1)
    cdiff = ((capacitance_of("yinp", -1) - cinp) + (capacitance_of("yinn", -1) - cinn)) / 2
    cout = capacitance_of("yout", -1)
    for name, value in (("cinp", cinp), ("cinn", cinn), ("cdiff", cdiff)):
        if value <= 0:
            raise BenchError(f"{name} is not positive ({value:.3e} F)")
    # the cascoded output reads slightly inductive at some corners, where it is taken as no capacitance
    cout = max(cout, 0.0)

    # input common mode at the reference code
    vcm, plus = fit.scale_and_value(path("cm_plus"), min_rows=20)
    vcm_minus, minus = fit.scale_and_value(path("cm_minus"), min_rows=20)
    if len(vcm) != len(vcm_minus) or (vcm != vcm_minus).any():
        raise BenchError("common-mode sweeps differ in their points")
    inside = (vcm >= COMMON_MODE[0] - 1e-9) & (vcm <= COMMON_MODE[1] + 1e-9)
    gm_cm = (plus - minus) / 0.010
    icm = (plus + minus) / 2
    gm_at_ref = float(gm_cm[abs(vcm - 0.6) < 1e-6][0])
    _, g1, g2, g3 = fit.polynomial(vcm[inside], gm_cm[inside] / gm_at_ref, 0.6, 3)
    ic0, ic1, ic2, ic3 = fit.polynomial(vcm[inside], icm[inside], 0.6, 3)

    # output compliance at the reference code
    vout, source = fit.scale_and_value(path("comp_source"), min_rows=20)
    vout_sink, sink = fit.scale_and_value(path("comp_sink"), min_rows=20)
    vout_max, _ = fit.compliance_edge(vout, source, 0.6, upward=True)
    vout_min, _ = fit.compliance_edge(vout_sink, sink, 0.6, upward=False)

    # input noise
    noise_f, noise = fit.scale_and_value(path(f"noise_{REFERENCE_CODE}"), min_rows=2)
    vn_white = float(noise[-1])
    f_corner = fit.flicker_corner(float(noise[0]), vn_white, float(noise_f[0]))

    parameters = dict(
        itail_ref=itail_ref, vtail_ref=ref["vtail"], vtail_slope=vtail_slope, vtail_curv=vtail_curv,
        gm_ref=ref["gm0"], gm_exp=laws["gm0"][0], gm_curv=laws["gm0"][1], vcm_ref=0.6,
        vlin_ref=ref["vlin"], vlin_exp=laws["vlin"][0], vlin_curv=laws["vlin"][1], k2=ref["k2"],
        g1=g1, g2=g2, g3=g3, ic0=ic0, ic1=ic1, ic2=ic2, ic3=ic3,
        vcm_min=COMMON_MODE[0], vcm_max=COMMON_MODE[1],
        fp_ref=ref["fp"], fp_exp=laws["fp"][0], fp_curv=laws["fp"][1],
        fd_ref=ref["fd"], fd_exp=laws["fd"][0], fd_curv=laws["fd"][1],
        fz_ref=ref["fz"], fz_exp=laws["fz"][0], fz_curv=laws["fz"][1],
        go_ref=ref["go"], go_exp=laws["go"][0], go_curv=laws["go"][1], vout_ref=0.6,
        vout_min=vout_min, vout_max=vout_max,
        cinp=cinp, cinn=cinn, cdiff=cdiff, cout=cout, ccm=ref["ccm"], vn_white=vn_white, f_corner=f_corner,
    )
    return parameters, per_code


def buffer_distortion(workdir, header, netlist, amplitude=0.1):
    """HD2 and HD3 in dBc of the output buffer for a tone of the given peak amplitude about 0.6 V,
    from its DC transfer."""
    deck = render("benches/model/buffer_char.sp", workdir, "buffer_char", header=header, netlist=netlist)
    ngspice(deck)
    vin, vout = fit.scale_and_value(workdir / "buffer_dc", min_rows=50)
    inside = abs(vin - 0.6) <= 0.2 + 1e-9
    _, a1, a2, a3 = fit.polynomial(vin[inside], vout[inside], 0.6, 3)
    return fit.harmonics_db(a1, a2, a3, amplitude)


def write_parameters(workdir, parameters, caps):
    lines = ["* ota_ls model parameters and core capacitances, fitted by benches/model.py at this corner",
             ".model ota_ls_fit ota_ls_model"]
    lines += [f"+ {name}={value:.6e}" for name, value in parameters.items()]
    lines += [f".param c1_model={caps['vx']:.6e}", f".param c2_model={caps['vo']:.6e}", ""]
    path = workdir / "model_params.spice"
    path.write_text("\n".join(lines))
    return path


def model_top(workdir):
    """The top level with the model core in place of biquad_core."""
    text = (ROOT / "cells" / "gasket_biquad.spice").read_text()
    core_line = re.compile(r"^(Xcore\s.*\s)biquad_core\s*$", re.M)
    if len(core_line.findall(text)) != 1:
        raise BenchError("cells/gasket_biquad.spice: expected one Xcore line ending in biquad_core")
    path = workdir / "gasket_biquad_model.spice"
    path.write_text("* written by benches/model.py: cells/gasket_biquad.spice with the model core\n"
                    + core_line.sub(r"\1biquad_core_model", text))
    return path


def spiceinit(folder, osdi=False):
    lines = SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    if osdi:
        lines += f"osdi {OSDI}\n"
    (folder / ".spiceinit").write_text(lines)


def filter_cutoffs(workdir, header, netlist, name, top, preamble=""):
    folder = workdir / name
    folder.mkdir(exist_ok=True)
    spiceinit(folder, osdi=bool(preamble))
    deck = render("benches/model/filter_ac.sp", folder, "filter_ac", header=header, netlist=netlist,
                  top=top, root=ROOT, preamble=preamble)
    ngspice(deck)
    cutoffs = {}
    for code in CODES:
        levels = fit.read_table(folder / f"op_{code}", 1)[1:]
        for node, values in levels:
            if abs(values[0] - 0.6) > 0.1:
                raise BenchError(f"{name} filter at code {code}: {node} rests at {values[0]:.3f} V, not near 0.6 V")
        frequency, gain_db = fit.scale_and_value(folder / f"response_{code}", min_rows=100)
        cutoffs[code] = fit.cutoff_hz(frequency, gain_db)
    return cutoffs


def fit_model(workdir, header, netlist):
    """Characterise at this corner and write the model card; returns (card, per-code figures, caps)."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; build it with make model")
    spiceinit(workdir)
    parameters, per_code = characterise(workdir, header, netlist)
    caps = capacitance(workdir, header, core_capacitors(netlist))
    return write_parameters(workdir, parameters, caps), per_code, caps


def model_filter(workdir, card):
    """Top-level file and include lines of the model filter, for decks that take ${top} and ${preamble}."""
    return model_top(workdir), f".include {card}\n.include {ROOT / 'model' / 'biquad_core_model.spice'}"


def print_fit(reference, caps):
    """The fitted OTA at the reference code against the OTAs in the core, and the core's capacitances."""
    print(f"gm8_us = {reference['gm_low'] * 1e6:.2f}")
    print(f"gm8_in_core_us = {reference['gm_in_core'] * 1e6:.2f}")
    print(f"gm_alone_vs_core_pct = {abs(reference['gm_low'] / reference['gm_in_core'] - 1) * 100:.3f}")
    print(f"lag8_deg = {reference['lag']:.3f}")
    print(f"lag8_alone_deg = {reference['lag_alone']:.3f}")
    print(f"c1_pf = {caps['vx'] * 1e12:.4f}")
    print(f"c2_pf = {caps['vo'] * 1e12:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true",
                        help="fit the card and print ota_ls alone against the OTAs in the core, without the filters")
    args = parser.parse_args(argv)

    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        workdir = Path(environment("SIGNOFF_DIR"))
        card, per_code, caps = fit_model(workdir, header, netlist)
        if args.fit_only:
            print(f"model card in {card}")
            print_fit(per_code[REFERENCE_CODE], caps)
            return 0
        transistor = filter_cutoffs(workdir, header, netlist, "transistor", ROOT / "cells" / "gasket_biquad.spice")
        top, preamble = model_filter(workdir, card)
        model = filter_cutoffs(workdir, header, netlist, "model", top, preamble)
        error, worst_code = fit.worst_error_pct(model, transistor)
        buffer_hd2, buffer_hd3 = buffer_distortion(workdir, header, netlist)
    except (BenchError, fit.FitError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    print(f"model card in {card}")
    print(f"worst agreement at code {worst_code}")
    for code in CODES:
        print(f"fc_transistor_code{code}_mhz = {transistor[code] / 1e6:.4f}")
        print(f"fc_model_code{code}_mhz = {model[code] / 1e6:.4f}")
    print_fit(per_code[REFERENCE_CODE], caps)
    print(f"buffer_hd2_200mvpp_db = {buffer_hd2:.2f}")
    print(f"buffer_hd3_200mvpp_db = {buffer_hd3:.2f}")
    print(f"fc_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
