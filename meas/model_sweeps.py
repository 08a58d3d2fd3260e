#!/usr/bin/env python3
"""Long sweeps of the model filter at the five corners, recorded as doc/model_sweeps.rst and two plots."""

import argparse
import csv
import math
import sys
from datetime import datetime, timezone
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.large_signal import tone_figures

CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"]
CODES = range(16)
TARGET_HZ = 4e6
FILTERS = ("model", "transistor")

THD_HZ = 100e3
AMPLITUDES_MVPP = (20, 50, 100, 150, 200, 300, 400)
TONE_MVPP = 100
TONES_HZ = (0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 4e6, 6e6, 8e6, 10e6)
CHECK_MVPP = (100, 200)
CHECK_TONES_HZ = (1e6, 2e6)

# harmonics 2 to 10 at 100 kHz as in the thd bench, 2 to 5 in the tone sweep as in meas/large_signal.py
THD_HARMONICS = 10
TONE_HARMONICS = 5

# below 1 MHz as in benches/thd.sp, four whole periods after 10 us at 200 steps a period;
# from 1 MHz as in benches/large_signal.sp
SLOW_TRAN = "{step:g}n {stop:g}u 10u {step:g}n"
FAST_TRAN = "0.5n 14u 10u 0.5n"

CUTOFF_FIELDS = ["filter", "code", "fc_hz", "error"]
POINT_FIELDS = ["filter", "code", "vpp_mv", "freq_hz", "gain_db", "thd_db", "error"]

# file name, planned points as (filter, vpp_mv, freq_hz), harmonics counted
SWEEPS = {
    "check": ("thd_check.csv", [(name, vpp, THD_HZ) for vpp in CHECK_MVPP for name in ("transistor", "model")],
              THD_HARMONICS),
    "tone_check": ("tone_check.csv",
                   [(name, TONE_MVPP, freq) for freq in CHECK_TONES_HZ for name in ("transistor", "model")],
                   TONE_HARMONICS),
    "amplitude": ("thd_amplitude.csv", [("model", vpp, THD_HZ) for vpp in AMPLITUDES_MVPP], THD_HARMONICS),
    "tones": ("tones.csv", [("model", TONE_MVPP, freq) for freq in TONES_HZ], TONE_HARMONICS),
}
CUTOFF_FILE = "cutoffs.csv"

# sweeps that run both filters at the transistors' best code
CHECKS = ("check", "tone_check")


class SweepError(ValueError):
    pass


# Measures

def best_code(cutoffs, target=TARGET_HZ):
    """Code whose cutoff lies nearest target, the lower code on a tie, as benches/best_code.inc picks."""
    missing = [code for code in CODES if code not in cutoffs]
    if missing:
        raise SweepError(f"best code: no cutoff at code {missing[0]}")
    for code in CODES:
        value = cutoffs[code]
        if value is None or not math.isfinite(value) or value <= 0:
            raise SweepError(f"best code: cutoff at code {code} is not a positive frequency")
    best = 0
    for code in CODES:
        if abs(cutoffs[code] - target) < abs(cutoffs[best] - target):
            best = code
    return best


def tone_point(time, value, f0, vpp_mv, harmonics):
    """(gain in dB, THD in dBc) of one output record against the input's amplitude."""
    return tone_figures(time, value, f0, vpp_mv / 2000.0, harmonics)


def transient(freq):
    """Arguments of the tran line for a tone of freq Hz."""
    if freq <= 0:
        raise SweepError("tone frequency must be positive")
    if freq < 1e6:
        return SLOW_TRAN.format(step=round(1e9 / (200 * freq), 6), stop=round(10 + 4e6 / freq, 6))
    return FAST_TRAN


def worst_error_pct(model, transistor):
    """Largest |model / transistor - 1| in percent over the codes that both have, and its code."""
    worst, worst_code = None, None
    for code in CODES:
        if model.get(code) is None or transistor.get(code) is None:
            continue
        error = abs(model[code] / transistor[code] - 1.0) * 100.0
        if worst is None or error > worst:
            worst, worst_code = error, code
    return worst, worst_code


# CSV records

def number_text(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def write_cutoffs(path, rows):
    """rows: (filter, code, fc_hz or None, error or None)."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CUTOFF_FIELDS)
        for name, code, fc, error in rows:
            writer.writerow([name, code, number_text(fc, 8), error or ""])


def write_points(path, rows):
    """rows: (filter, code or None, vpp_mv, freq_hz, gain_db, thd_db, error or None)."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(POINT_FIELDS)
        for name, code, vpp, freq, gain, thd, error in rows:
            writer.writerow([name, "" if code is None else code, f"{vpp:g}", f"{freq:g}",
                             number_text(gain), number_text(thd), error or ""])


def read_rows(path, fields):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or rows[0] != fields:
        raise SweepError(f"{path}: expected the header {','.join(fields)}")
    body = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(fields):
            raise SweepError(f"{path}:{number}: {len(row)} fields, expected {len(fields)}")
        body.append((number, dict(zip(fields, row))))
    return body


def parse_number(path, number, text, integer=False):
    try:
        value = int(text) if integer else float(text)
    except ValueError:
        raise SweepError(f"{path}:{number}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}:{number}: not finite: {text!r}")
    return value


def read_cutoffs(path):
    """{filter: {code: fc_hz or None}} and {(filter, code): error} of every filter and code."""
    values = {name: {} for name in FILTERS}
    errors = {}
    for number, row in read_rows(path, CUTOFF_FIELDS):
        name = row["filter"]
        if name not in FILTERS:
            raise SweepError(f"{path}:{number}: unknown filter {name!r}")
        code = parse_number(path, number, row["code"], integer=True)
        if code not in CODES or code in values[name]:
            raise SweepError(f"{path}:{number}: code {code} is out of range or repeated")
        if row["error"]:
            if row["fc_hz"]:
                raise SweepError(f"{path}:{number}: a cutoff and an error in one row")
            values[name][code] = None
            errors[(name, code)] = row["error"]
        else:
            fc = parse_number(path, number, row["fc_hz"])
            if fc <= 0:
                raise SweepError(f"{path}:{number}: cutoff is not positive")
            values[name][code] = fc
    for name in FILTERS:
        if len(values[name]) != len(CODES):
            raise SweepError(f"{path}: {len(values[name])} codes of the {name} filter, expected {len(CODES)}")
    return values, errors


def read_points(path, planned):
    """{(filter, vpp_mv, freq_hz): (code, gain_db, thd_db, error)} holding exactly the planned points."""
    points = {}
    for number, row in read_rows(path, POINT_FIELDS):
        vpp = parse_number(path, number, row["vpp_mv"])
        freq = parse_number(path, number, row["freq_hz"])
        key = next((plan for plan in planned if plan[0] == row["filter"] and math.isclose(plan[1], vpp)
                    and math.isclose(plan[2], freq)), None)
        if key is None:
            raise SweepError(f"{path}:{number}: {row['filter']} at {vpp:g} mVpp, {freq:g} Hz is not a planned point")
        if key in points:
            raise SweepError(f"{path}:{number}: {row['filter']} at {vpp:g} mVpp, {freq:g} Hz is repeated")
        code = parse_number(path, number, row["code"], integer=True) if row["code"] else None
        if row["error"]:
            if row["gain_db"] or row["thd_db"]:
                raise SweepError(f"{path}:{number}: figures and an error in one row")
            points[key] = (code, None, None, row["error"])
        else:
            if code is None:
                raise SweepError(f"{path}:{number}: figures without a code")
            points[key] = (code, parse_number(path, number, row["gain_db"]),
                           parse_number(path, number, row["thd_db"]), None)
    missing = [plan for plan in planned if plan not in points]
    if missing:
        name, vpp, freq = missing[0]
        raise SweepError(f"{path}: no row for {name} at {vpp:g} mVpp, {freq:g} Hz")
    return points


def read_corner(folder):
    """Every record of one corner's run folder, checked against the codes that the searches pick."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SweepError(f"{folder}: no such run folder")
    cutoffs, cutoff_errors = read_cutoffs(folder / CUTOFF_FILE)
    sweeps = {name: read_points(folder / file, planned) for name, (file, planned, _) in SWEEPS.items()}

    # the sweeps must sit at the codes that the searches pick
    expected = {}
    for name in FILTERS:
        try:
            expected[name] = best_code(cutoffs[name])
        except SweepError:
            expected[name] = None
    for sweep, points in sweeps.items():
        for (name, vpp, freq), (code, *_, error) in points.items():
            search = "transistor" if sweep in CHECKS else name
            if code is not None and code != expected[search]:
                raise SweepError(f"{folder}: {sweep} sweep of the {name} filter at code {code}, "
                                 f"the {search} search picks {expected[search]}")
    return dict(cutoffs=cutoffs, cutoff_errors=cutoff_errors, best=expected, **sweeps)


def read_status(path):
    """Exit status written by the make target, or None with the reason."""
    try:
        text = Path(path).read_text().strip()
    except OSError:
        return None, "no exit status recorded"
    try:
        return int(text), None
    except ValueError:
        return None, f"exit status unreadable: {text[:40]!r}"


def log_tail(path, count=8):
    try:
        lines = [line.rstrip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        return [f"cannot read {path}: {error.strerror}"]
    return lines[-count:]


def collect(sweeps_dir):
    """One entry per corner: status, reason (None when the corner ran cleanly), records, log tail."""
    sweeps_dir = Path(sweeps_dir)
    corners = {}
    for corner in CORNERS:
        status, reason = read_status(sweeps_dir / f"{corner}.status")
        records = None
        try:
            records = read_corner(sweeps_dir / corner / "spec" / "model_sweeps" / corner)
        except SweepError as error:
            reason = reason or str(error)
        failed_points = [] if records is None else failures(records)
        if reason is None and failed_points:
            reason = f"{len(failed_points)} failures"
        if reason is None and status != 0:
            reason = f"exit status {status}"
        corners[corner] = dict(status=status, reason=reason, records=records, failures=failed_points,
                               log=log_tail(sweeps_dir / f"{corner}.txt"))
    return corners


def cutoff_failures(errors):
    """One line for each filter and error text, naming its codes; errors is {(filter, code): error}."""
    codes = {}
    for (name, code), error in sorted(errors.items()):
        codes.setdefault((name, error), []).append(code)
    lines = []
    for (name, error), found in codes.items():
        where = "every code" if len(found) == len(CODES) else "code " + ", ".join(str(code) for code in found)
        lines.append(f"cutoff of the {name} filter at {where}: {error}")
    return lines


def failures(records):
    found = cutoff_failures(records["cutoff_errors"])
    for sweep in SWEEPS:
        for (name, vpp, freq), (_, _, _, error) in records[sweep].items():
            if error:
                found.append(f"{sweep} sweep, {name} filter at {vpp:g} mVpp and {freq / 1e6:g} MHz: {error}")
    return found


# Document

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def figure_text(value, form, unit=""):
    if value is None:
        return "failed"
    text = f"{value:{form}}"
    # a value that rounds to zero is printed without its sign
    if text.lstrip("+-").strip("0.") == "":
        text = text.lstrip("+-")
    return text + unit


def mhz_text(value):
    return "failed" if value is None else f"{value / 1e6:.3f}"


def sweep_value(corner, sweep, key, index):
    records = corner["records"]
    if records is None:
        return None
    return records[sweep][key][index]


def check_rows(corners):
    rows = []
    for name, corner in corners.items():
        if corner["records"] is None:
            rows.append([name, "failed", "failed", "failed", "failed"])
            continue
        for vpp in CHECK_MVPP:
            transistor = sweep_value(corner, "check", ("transistor", vpp, THD_HZ), 2)
            model = sweep_value(corner, "check", ("model", vpp, THD_HZ), 2)
            difference = None if transistor is None or model is None else model - transistor
            rows.append([name if vpp == CHECK_MVPP[0] else "", f"{vpp} mVpp",
                         figure_text(transistor, ".1f", " dBc"), figure_text(model, ".1f", " dBc"),
                         figure_text(difference, "+.1f", " dB")])
    return rows


def check_spread(corners, sweep="check", index=2):
    """Lowest and highest model - transistor figure of a comparison, or None when none was read.

    index 1 is the gain and 2 the THD.
    """
    differences = []
    for corner in corners.values():
        if corner["records"] is None:
            continue
        for name, vpp, freq in SWEEPS[sweep][1]:
            if name != "model":
                continue
            transistor = sweep_value(corner, sweep, ("transistor", vpp, freq), index)
            model = sweep_value(corner, sweep, ("model", vpp, freq), index)
            if transistor is not None and model is not None:
                differences.append(model - transistor)
    return (min(differences), max(differences)) if differences else None


def tone_check_rows(corners):
    rows = []
    for name, corner in corners.items():
        if corner["records"] is None:
            rows.append([name] + ["failed"] * 5)
            continue
        for freq in CHECK_TONES_HZ:
            figures = [sweep_value(corner, "tone_check", (filter_name, TONE_MVPP, freq), index)
                       for index in (1, 2) for filter_name in ("transistor", "model")]
            rows.append([name if freq == CHECK_TONES_HZ[0] else "", f"{freq / 1e6:g} MHz"]
                        + [figure_text(value, ".2f") for value in figures[:2]]
                        + [figure_text(value, ".1f") for value in figures[2:]])
    return rows


def code_text(corner, name):
    records = corner["records"]
    if records is None or records["best"][name] is None:
        return "failed"
    return str(records["best"][name])


def cutoff_rows(corners):
    rows = []
    for code in CODES:
        row = [str(code)]
        for corner in corners.values():
            if corner["records"] is None:
                row.append("failed")
                continue
            cutoffs = corner["records"]["cutoffs"]
            model, transistor = cutoffs["model"][code], cutoffs["transistor"][code]
            row.append(f"{mhz_text(model)} / {mhz_text(transistor)}")
        rows.append(row)
    worst_row = ["worst"]
    for corner in corners.values():
        worst = None
        if corner["records"] is not None:
            worst, _ = worst_error_pct(corner["records"]["cutoffs"]["model"],
                                       corner["records"]["cutoffs"]["transistor"])
        worst_row.append(figure_text(worst, ".2f", " %"))
    return rows + [worst_row]


def record(corners, command, stamp):
    names = list(corners)
    status_rows = []
    for name, corner in corners.items():
        status = "none" if corner["status"] is None else str(corner["status"])
        status_rows.append([name, status, "failed: " + corner["reason"] if corner["reason"] else "complete",
                            code_text(corner, "model"), code_text(corner, "transistor")])

    amplitude_rows = []
    for vpp in AMPLITUDES_MVPP:
        amplitude_rows.append([f"{vpp} mVpp"] + [
            figure_text(sweep_value(corner, "amplitude", ("model", vpp, THD_HZ), 2), ".1f")
            for corner in corners.values()])
    compression_rows = [[f"{AMPLITUDES_MVPP[-1]} mVpp"] + [
        figure_text(sweep_value(corner, "amplitude", ("model", AMPLITUDES_MVPP[-1], THD_HZ), 1), ".2f")
        for corner in corners.values()]]

    gain_rows, tone_thd_rows = [], []
    for freq in TONES_HZ:
        key = ("model", TONE_MVPP, freq)
        gain_rows.append([f"{freq / 1e6:g} MHz"] + [
            figure_text(sweep_value(corner, "tones", key, 1), ".2f") for corner in corners.values()])
        tone_thd_rows.append([f"{freq / 1e6:g} MHz"] + [
            figure_text(sweep_value(corner, "tones", key, 2), ".1f") for corner in corners.values()])

    text = [
        "Model sweeps",
        "============",
        "",
        "The sweeps on this page are too long for CI, so they run on the model filter: the",
        "whole filter with the four OTAs of the core replaced by ``ota_ls_model``",
        "(model/ota_ls.va, model/biquad_core_model.spice). At each corner the model card is",
        "fitted first, the same way as in the model bench (benches/model.py), to ota_ls alone",
        "and to the OTAs in place in the extracted core, and C1 and C2 are the extracted",
        "core's own. The reference buffer, the output buffer, the tuning DAC and the tail",
        "diode stay on transistors. The transistor filter used for comparison has the",
        "extracted core and the other blocks on their schematics.",
        "",
        "Every sweep runs at the best code, the code whose cutoff lies nearest 4 MHz",
        "in an AC search over the 16 codes. The model filter is set by its own search, and",
        "the transistor filter by the same AC deck run on transistors. The input is a",
        "tone on the 0.6 V common mode through the bench's 1 kohm source, the output is",
        "vout with the 1 pF sampling load (benches/surroundings.inc). The gain is the output's",
        "fundamental against the source amplitude. THD counts harmonics 2 to 10 at 100 kHz",
        "as the thd bench does, and harmonics 2 to 5 in the tone sweep as",
        "doc/large_signal.rst does. Below 1 MHz the records span four whole periods after",
        "20 us with steps of 5 ns at most, as in the thd bench. From 1 MHz up they span",
        "4 us after 10 us with steps of 0.5 ns, as in the large-signal bench.",
        "",
        f"Made by ``{command}`` on {stamp}. Each corner runs",
        "``signoff sim benches/model_sweeps.toml model_sweeps --corner CORNER --samples 0``",
        "without mismatch, and its results are in build/sweeps/CORNER/spec/model_sweeps/CORNER.",
        "",
    ]
    text += table(["Corner", "Exit status", "Result", "Model code", "Transistor code"], status_rows)
    text += [
        "",
        "Model against transistors",
        "-------------------------",
        "",
        "Before the sweeps are read, the model's THD at 100 kHz is held against the",
        "transistors' at the transistors' best code, with both filters at that code.",
        "",
    ]
    text += table(["Corner", "Input", "Transistors", "Model", "Model - transistors"], check_rows(corners))
    spread = check_spread(corners)
    if spread:
        text += ["", f"Model minus transistors lies between {spread[0]:+.1f} dB and {spread[1]:+.1f} dB over the",
                 "corners that ran."]
    text += [
        "",
        f"Near the passband edge the same comparison is made with {TONE_MVPP} mVpp tones, gain in dB",
        "and THD in dBc.",
        "",
    ]
    text += table(["Corner", "Tone", "Transistor gain", "Model gain", "Transistor THD", "Model THD"],
                  tone_check_rows(corners))
    gain_spread = check_spread(corners, "tone_check", 1)
    thd_spread = check_spread(corners, "tone_check", 2)
    if gain_spread and thd_spread:
        text += ["", f"There model minus transistors lies between {gain_spread[0]:+.2f} dB and {gain_spread[1]:+.2f} dB "
                 "in gain",
                 f"and between {thd_spread[0]:+.1f} dB and {thd_spread[1]:+.1f} dB in THD. The tone sweep below is",
                 "only as close to the transistors as this comparison shows."]
    text += ["", "Where the two searches pick different codes, the sweeps below follow the model's own search."]
    text += [
        "",
        "THD against amplitude",
        "---------------------",
        "",
        "THD in dBc of a 100 kHz tone on the model filter, against the input amplitude.",
        "The open markers in the plot are the transistor filter from the table above.",
        "",
    ]
    text += table(["Input"] + names, amplitude_rows)
    text += [
        "",
        f"The passband gain in dB at {AMPLITUDES_MVPP[-1]} mVpp shows how far the output has compressed.",
        "",
    ]
    text += table(["Input"] + names, compression_rows)
    text += [
        "",
        ".. image:: thd_vs_amplitude.png",
        "",
        "Tones to 10 MHz",
        "---------------",
        "",
        f"Gain in dB of {TONE_MVPP} mVpp tones on the model filter.",
        "",
    ]
    text += table(["Tone"] + names, gain_rows)
    text += ["", "THD in dBc of the same tones.", ""]
    text += table(["Tone"] + names, tone_thd_rows)
    text += [
        "",
        "Cutoff against code",
        "-------------------",
        "",
        "Cutoff in MHz of the model filter and of the transistor filter, as model / transistors,",
        "from the same AC deck (benches/model/filter_codes.sp). The last row is the largest",
        "disagreement over the 16 codes.",
        "",
    ]
    text += table(["Code"] + names, cutoff_rows(corners))
    text += ["", ".. image:: cutoff_model_vs_code.png", ""]

    failed = [(name, corner) for name, corner in corners.items() if corner["reason"]]
    if failed:
        text += ["Failures", "--------", ""]
        for name, corner in failed:
            text += [f"{name}: {corner['reason']}.", ""]
            text += [f"* {line}" for line in corner["failures"]]
            if corner["failures"]:
                text.append("")
            text += ["The last lines of the run's output:", "", "::", ""]
            text += [f"   {line}" for line in corner["log"]] + [""]
    return "\n".join(text)


# Plots

def plot_thd(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index, (name, corner) in enumerate(corners.items()):
        colour = f"C{index}"
        if corner["records"] is None:
            axes.plot([], [], color=colour, label=f"{name} (failed)")
            continue
        values = [sweep_value(corner, "amplitude", ("model", vpp, THD_HZ), 2) for vpp in AMPLITUDES_MVPP]
        axes.plot(AMPLITUDES_MVPP, [math.nan if value is None else value for value in values],
                  color=colour, marker="o", markersize=3, label=name)
        for vpp in CHECK_MVPP:
            value = sweep_value(corner, "check", ("transistor", vpp, THD_HZ), 2)
            if value is not None:
                axes.plot([vpp], [value], linestyle="none", marker="s", markersize=7,
                          markerfacecolor="none", markeredgecolor=colour)
    axes.plot([], [], linestyle="none", marker="s", markersize=7, markerfacecolor="none",
              markeredgecolor="0.3", label="transistors")
    axes.set_xscale("log")
    axes.set_xticks(AMPLITUDES_MVPP)
    axes.set_xticklabels([str(vpp) for vpp in AMPLITUDES_MVPP])
    axes.minorticks_off()
    axes.set_xlabel("input (mVpp)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD at 100 kHz, model filter at the best code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_cutoffs(corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    codes = list(CODES)
    for index, (name, corner) in enumerate(corners.items()):
        colour = f"C{index}"
        if corner["records"] is None:
            axes.plot([], [], color=colour, label=f"{name} (failed)")
            continue
        cutoffs = corner["records"]["cutoffs"]
        model = [math.nan if cutoffs["model"][code] is None else cutoffs["model"][code] / 1e6 for code in codes]
        transistor = [math.nan if cutoffs["transistor"][code] is None else cutoffs["transistor"][code] / 1e6
                      for code in codes]
        axes.plot(codes, model, color=colour, label=name)
        axes.plot(codes, transistor, linestyle="none", marker="o", markersize=4, markerfacecolor="none",
                  markeredgecolor=colour)
    axes.axhline(TARGET_HZ / 1e6, color="0.6", linewidth=0.6, linestyle=":")
    axes.plot([], [], color="0.3", label="model")
    axes.plot([], [], linestyle="none", marker="o", markersize=4, markerfacecolor="none",
              markeredgecolor="0.3", label="transistors")
    axes.set_xlabel("tuning code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_title("Cutoff against code, model and transistors")
    axes.set_xticks(range(0, len(codes), 3))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps_dir", type=Path,
                        help="folder holding CORNER.status, CORNER.txt and the run folders CORNER/")
    parser.add_argument("doc_dir", type=Path, help="folder for model_sweeps.rst and the plots")
    parser.add_argument("--command", default="make model-sweeps", help="command named in the record")
    args = parser.parse_args(argv)

    corners = collect(args.sweeps_dir)
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    args.doc_dir.mkdir(parents=True, exist_ok=True)
    (args.doc_dir / "model_sweeps.rst").write_text(record(corners, args.command, stamp))
    plot_thd(corners, args.doc_dir / "thd_vs_amplitude.png")
    plot_cutoffs(corners, args.doc_dir / "cutoff_model_vs_code.png")

    failed = [name for name, corner in corners.items() if corner["reason"]]
    for name, corner in corners.items():
        print(f"{name}: {corner['reason'] or 'complete'}")
    if failed:
        print(f"model_sweeps: {len(failed)} of {len(CORNERS)} corners failed, as recorded", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
