#!/usr/bin/env python3
"""Model sweeps at one corner: cutoff against code, THD against amplitude and tones to 10 MHz on the model filter."""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import model_sweeps as sweeps  # noqa: E402
from meas.waveform import WaveformError, read_wrdata  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
fit = model.fit

PROBLEMS = (model.BenchError, fit.FitError, WaveformError, sweeps.SweepError)


class Filter:
    """One filter's deck fields and run folder, with its transient records kept once run."""

    def __init__(self, workdir, name, header, netlist, top, preamble=""):
        self.folder = Path(workdir) / name
        self.folder.mkdir(exist_ok=True)
        model.spiceinit(self.folder, osdi=bool(preamble))
        self.fields = dict(header=header, netlist=netlist, top=top, preamble=preamble, root=ROOT)
        self.records = {}

    def cutoffs(self):
        """{code: (fc_hz or None, error or None)} from one AC run over the 16 codes."""
        deck = model.render("benches/model/filter_codes.sp", self.folder, "filter_codes", **self.fields)
        model.ngspice(deck)
        result = {}
        for code in sweeps.CODES:
            try:
                for node, values in fit.read_table(self.folder / f"op_{code}", 1)[1:]:
                    if abs(values[0] - 0.6) > 0.1:
                        raise sweeps.SweepError(f"{node} rests at {values[0]:.3f} V, not near 0.6 V")
                frequency, gain_db = fit.scale_and_value(self.folder / f"response_{code}", min_rows=100)
                result[code] = (fit.cutoff_hz(frequency, gain_db), None)
            except (fit.FitError, sweeps.SweepError) as problem:
                result[code] = (None, str(problem))
        return result

    def tone(self, code, vpp_mv, freq):
        """(time, vout) of one tone; a failed run raises again for every point that asks for it."""
        key = (code, vpp_mv, freq)
        if key not in self.records:
            name = f"tran_code{code}_{vpp_mv:g}mv_{freq / 1e3:g}k"
            try:
                deck = model.render("benches/model/filter_tran.sp", self.folder, name, code=code,
                                    vpp=f"{vpp_mv / 1000:g}", freq=f"{freq:g}", tran=sweeps.transient(freq),
                                    record=name, **self.fields)
                model.ngspice(deck)
                self.records[key] = read_wrdata(self.folder / name)
            except PROBLEMS as problem:
                self.records[key] = problem
        found = self.records[key]
        if isinstance(found, Exception):
            raise found
        return found


class Unavailable:
    """A filter that could not be built; every run of it fails with the reason."""

    def __init__(self, reason):
        self.reason = reason

    def cutoffs(self):
        raise sweeps.SweepError(self.reason)

    def tone(self, code, vpp_mv, freq):
        raise sweeps.SweepError(self.reason)


def run_point(filters, code, name, vpp_mv, freq, harmonics):
    """One CSV row: (filter, code, vpp_mv, freq_hz, gain_db, thd_db, error)."""
    if code is None:
        return (name, None, vpp_mv, freq, None, None, "no best code")
    try:
        time, value = filters[name].tone(code, vpp_mv, freq)
        gain, thd = sweeps.tone_point(time, value, freq, vpp_mv, harmonics)
    except PROBLEMS as problem:
        return (name, code, vpp_mv, freq, None, None, str(problem))
    return (name, code, vpp_mv, freq, gain, thd, None)


def run(workdir, header, netlist):
    """Every sweep at this corner, written as CSV files in workdir; returns (figures, failures)."""
    failures = []
    filters = {"transistor": Filter(workdir, "transistor", header, netlist, ROOT / "cells" / "gasket_biquad.spice")}

    # model card at this corner
    try:
        card, _, _ = model.fit_model(workdir, header, netlist)
        top, preamble = model.model_filter(workdir, card)
        filters["model"] = Filter(workdir, "model", header, netlist, top, preamble)
    except (model.BenchError, fit.FitError) as problem:
        filters["model"] = Unavailable(f"model fit failed: {problem}")
        failures.append(f"model fit failed: {problem}")

    # cutoff against code, and each filter's best code
    cutoff_rows = []
    cutoffs = {}
    best = {}
    for name in sweeps.FILTERS:
        try:
            found = filters[name].cutoffs()
        except PROBLEMS as problem:
            found = {code: (None, str(problem)) for code in sweeps.CODES}
        cutoff_rows += [(name, code, fc, error) for code, (fc, error) in found.items()]
        failures += sweeps.cutoff_failures({(name, code): error for code, (_, error) in found.items() if error})
        cutoffs[name] = {code: fc for code, (fc, _) in found.items()}
        try:
            best[name] = sweeps.best_code(cutoffs[name])
        except sweeps.SweepError as problem:
            best[name] = None
            failures.append(f"{name} {problem}")
    sweeps.write_cutoffs(Path(workdir) / sweeps.CUTOFF_FILE, cutoff_rows)

    # transient sweeps, the comparison with the transistors first
    points = {}
    for sweep, (file, planned, harmonics) in sweeps.SWEEPS.items():
        rows = []
        for name, vpp_mv, freq in planned:
            code = best["transistor"] if sweep in sweeps.CHECKS else best[name]
            row = run_point(filters, code, name, vpp_mv, freq, harmonics)
            rows.append(row)
            points[(sweep, name, vpp_mv, freq)] = row
            if row[6]:
                failures.append(f"{sweep} sweep, {name} at {vpp_mv:g} mVpp and {freq:g} Hz: {row[6]}")
        sweeps.write_points(Path(workdir) / file, rows)

    # a few figures for the log
    figures = {}
    for name in sweeps.FILTERS:
        if best[name] is not None:
            figures[f"best_code_{name}"] = (best[name], "d")
            figures[f"fc_best_{name}_mhz"] = (cutoffs[name][best[name]] / 1e6, ".4f")
    worst, _ = sweeps.worst_error_pct(cutoffs["model"], cutoffs["transistor"])
    if worst is not None:
        figures["fc_worst_error_pct"] = (worst, ".3f")
    for vpp_mv in sweeps.CHECK_MVPP:
        for name in ("transistor", "model"):
            thd = points[("check", name, vpp_mv, sweeps.THD_HZ)][5]
            if thd is not None:
                figures[f"thd_{vpp_mv}mvpp_{name}_db"] = (thd, ".3f")
    for name in ("transistor", "model"):
        gain = points[("tone_check", name, sweeps.TONE_MVPP, sweeps.CHECK_TONES_HZ[-1])][4]
        if gain is not None:
            figures[f"gain_{sweeps.CHECK_TONES_HZ[-1] / 1e6:g}mhz_{name}_db"] = (gain, ".3f")
    thd_top = points[("amplitude", "model", sweeps.AMPLITUDES_MVPP[-1], sweeps.THD_HZ)][5]
    if thd_top is not None:
        figures[f"thd_{sweeps.AMPLITUDES_MVPP[-1]}mvpp_model_db"] = (thd_top, ".3f")
    gain_fc = points[("tones", "model", sweeps.TONE_MVPP, 4e6)][4]
    if gain_fc is not None:
        figures["gain_4mhz_model_db"] = (gain_fc, ".3f")
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    try:
        header = model.environment("SIGNOFF_HEADER")
        netlist = model.environment("SIGNOFF_NETLIST")
        workdir = Path(model.environment("SIGNOFF_DIR"))
    except model.BenchError as problem:
        print(f"model_sweeps: {problem}", file=sys.stderr)
        return 1

    figures, failures = run(workdir, header, netlist)
    for name, (value, form) in figures.items():
        print(f"{name} = {value:{form}}")
    # signoff reads every line with an equals sign as a figure, so none may stand in a message
    for failure in failures:
        print(f"model_sweeps: {failure}".replace("=", " is "), file=sys.stderr)
    if failures:
        print(f"model_sweeps: {len(failures)} failures, recorded in the CSV files of {workdir}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
