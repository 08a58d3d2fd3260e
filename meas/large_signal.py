#!/usr/bin/env python3
"""Gain and THD of large tones near the cutoff, recorded as a table for doc/."""

import argparse
import math
import sys
from datetime import datetime, timezone
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.thd import harmonics
from meas.waveform import WaveformError, read_wrdata

# tone frequency in Hz and the file the bench writes for it
TONES = [(1e6, "large_signal_1m.txt"), (2e6, "large_signal_2m.txt"),
         (4e6, "large_signal_4m.txt"), (8e6, "large_signal_8m.txt")]


def tone_figures(time, value, f0, amplitude_in, count=5):
    """(gain in dB, THD in dBc) of one record, against an input of amplitude_in volts peak."""
    if amplitude_in <= 0:
        raise WaveformError("input amplitude must be positive")
    amplitude = harmonics(time, value, f0, count)
    fundamental = amplitude[0]
    if fundamental < 1e-6:
        raise WaveformError(f"no tone at {f0:g} Hz (fundamental {fundamental:.3g} V)")
    distortion = math.sqrt(float(sum(a * a for a in amplitude[1:])))
    if distortion <= 0:
        raise WaveformError(f"no harmonic of {f0:g} Hz below the record's Nyquist frequency")
    return 20 * math.log10(fundamental / amplitude_in), 20 * math.log10(distortion / fundamental)


def measure(run_dir, amplitude_in):
    """One row per tone: (frequency, gain_db, thd_db, error). A tone that can't be read keeps its error."""
    rows = []
    for f0, name in TONES:
        try:
            time, value = read_wrdata(Path(run_dir) / name)
            gain, thd = tone_figures(time, value, f0, amplitude_in)
            rows.append((f0, gain, thd, None))
        except WaveformError as error:
            rows.append((f0, None, None, str(error)))
    return rows


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Tone", "     - Gain", "     - THD"]
    for f0, gain, thd, error in rows:
        lines.append(f"   * - {f0 / 1e6:g} MHz")
        if error is None:
            lines += [f"     - {gain:.2f} dB", f"     - {thd:.1f} dBc"]
        else:
            lines += [f"     - failed: {error}", "     - failed"]
    return "\n".join(lines)


def record(rows, command, status, log_tail):
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failed = status != 0 or any(row[3] for row in rows)
    text = [
        "Large-signal response near the cutoff",
        "=====================================",
        "",
        "Tones of 100 mVpp at the input of the whole filter (the extraction of every block",
        "that signoff/biquad.toml gives a layout, the top cell's wiring from benches/wire_loads.inc),",
        "at tt and the code that the search picks. The gain is the output's",
        "fundamental against the input's. THD counts harmonics 2 to 5 that lie below",
        "the record's Nyquist frequency.",
        "",
        f"Made by ``{command}`` on {stamp}, simulation exit status {status}.",
        "",
        table(rows),
        "",
    ]
    if failed:
        text += ["The run did not finish cleanly. The last lines of its output:", "", "::", ""]
        text += [f"   {line}" for line in log_tail] + [""]
    return "\n".join(text), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder holding the bench's large_signal_*.txt records")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--vpp", type=float, default=0.1, help="input tone, volts peak to peak")
    parser.add_argument("--status", type=int, default=0, help="exit status of the simulation")
    parser.add_argument("--log", help="the simulation's printed output, quoted on failure")
    parser.add_argument("--command", default="make large-signal", help="command named in the record")
    args = parser.parse_args(argv)

    log_tail = []
    if args.log:
        try:
            log_tail = Path(args.log).read_text().splitlines()[-15:]
        except OSError as error:
            log_tail = [f"cannot read {args.log}: {error.strerror}"]
    rows = measure(args.run_dir, args.vpp / 2)
    text, failed = record(rows, args.command, args.status, log_tail)
    Path(args.output).write_text(text)
    print(table(rows))
    if failed:
        print("large_signal: the run failed, and the failure is recorded", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
