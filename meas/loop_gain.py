#!/usr/bin/env python3
"""Loop gain and margins of a feedback loop from a double-injection probe.

The probe is Tian's (Tian et al., "Striving for small-signal stability", IEEE Circuits and
Devices Magazine, 2001). At the cut a zero-volt source runs from the loop's driving node (the
amplifier's output) to its driven node (the gate it feeds), positive on the driven side, and a
current source injects into the driving node, so both sides keep their loads. The deck writes one
wrdata record of each AC run, with wr_singlescale and wr_vecnames: the voltage run (the source at
ac 1) with v(driving) and v(driven), and the current run (the injection at ac 1) with the source's
current.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.waveform import WaveformError

LoopError = WaveformError

# At the first point a negative-feedback loop lies between 0 deg and its dominant pole's -90 deg,
# and a reversed probe or a positive-feedback loop lies 180 deg away.
START_PHASE_DEG = (-135, 45)


def read_complex(path, count):
    """Return the frequency and `count` complex vectors of a wrdata record of an AC analysis."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LoopError(f"{path}: cannot read record ({error.strerror})") from error
    if not lines:
        raise LoopError(f"{path}: empty record")

    header = lines[0].split()
    columns = 1 + 2 * count
    if len(header) != columns or header[0] != "frequency":
        raise LoopError(f"{path}: expected 'frequency' and {count} complex vectors, got {lines[0].strip()!r}")
    for index in range(count):
        real_name, imaginary_name = header[1 + 2 * index], header[2 + 2 * index]
        if real_name != imaginary_name:
            raise LoopError(f"{path}: {real_name} is not a complex vector ({real_name}, {imaginary_name})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise LoopError(f"{path}:{number}: expected {columns} columns, got {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoopError(f"{path}:{number}: not a number in {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two points")

    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency must be positive and increase strictly")
    vectors = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]
    return frequency, vectors


def loop_gain(v_driving, v_driven, i_probe):
    """Loop gain T, positive at DC for negative feedback, from the two runs of the probe.

    v_driving and v_driven come from the voltage run, i_probe (ngspice's current into the source's
    positive terminal, on the driven side) from the current run with 1 A injected."""
    if np.any(v_driven == 0) or np.any(i_probe == 0):
        raise LoopError("the probe records hold a zero, so the loop is open at the cut")
    voltage_ratio = -v_driving / v_driven
    into_driven = -i_probe
    current_ratio = (1 - into_driven) / into_driven
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, loop):
    """Unity-gain frequency, phase margin and gain margin of a loop gain against frequency.

    The phase margin is read at the first fall through 0 dB. The gain margin is the least distance
    below 0 dB wherever the phase lies at or beyond -180 deg. Where the phase never gets there, it
    is read at the last point and is only a lower bound, which the fourth value flags."""
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    if not START_PHASE_DEG[0] < phase_deg[0] < START_PHASE_DEG[1]:
        raise LoopError(f"loop phase at {frequency[0]:g} Hz is {phase_deg[0]:.1f} deg, not between 0 and -90: "
                        "the probe is reversed or the feedback is positive")
    if gain_db[0] <= 0:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz is {gain_db[0]:.2f} dB, so there is no crossover")

    falls = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if falls.size == 0:
        raise LoopError(f"loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    k = falls[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_f = np.log10(frequency)
    unity = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
    phase_margin = 180 + phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])

    # gain at each crossing of -180 deg, interpolated, and at every point beyond
    beyond = phase_deg <= -180
    if not np.any(beyond):
        return unity, phase_margin, -gain_db[-1], True
    candidates = list(gain_db[beyond])
    for j in np.nonzero(beyond[1:] != beyond[:-1])[0]:
        share = (phase_deg[j] + 180) / (phase_deg[j] - phase_deg[j + 1])
        candidates.append(gain_db[j] + share * (gain_db[j + 1] - gain_db[j]))
    return unity, phase_margin, -max(candidates), False


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase and gain margins from the two records of a double-injection probe")
    parser.add_argument("voltage", help="wrdata record of the voltage run: frequency, v(driving), v(driven)")
    parser.add_argument("current", help="wrdata record of the current run: frequency, i(probe)")
    parser.add_argument("--name", default="", help="loop name, printed as pm_NAME_deg and gain_margin_NAME_db")
    args = parser.parse_args(argv)
    suffix = f"_{args.name}" if args.name else ""
    try:
        frequency, (v_driving, v_driven) = read_complex(args.voltage, 2)
        current_frequency, (i_probe,) = read_complex(args.current, 1)
        if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency, rtol=1e-9):
            raise LoopError(f"{args.voltage} and {args.current} hold different frequencies")
        unity, phase_margin, gain_margin, bound = margins(frequency, loop_gain(v_driving, v_driven, i_probe))
    except LoopError as error:
        print(f"loop_gain: {args.name or 'loop'}: {error}", file=sys.stderr)
        return 1
    if bound:
        print(f"note: the phase of {args.name or 'the loop'} stays above -180 deg up to {frequency[-1]:g} Hz, "
              "so its gain margin is read there and is a lower bound")
    print(f"unity{suffix}_mhz = {unity / 1e6:.5g}")
    print(f"pm{suffix}_deg = {phase_margin:.4f}")
    print(f"gain_margin{suffix}_db = {gain_margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
