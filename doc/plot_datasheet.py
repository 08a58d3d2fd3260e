#!/usr/bin/env python3
"""Datasheet curves (magnitude, supply rejection, output noise, stopband) from the tune, psrr, noise and stopband
runs of a signoff run."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.stopband import attenuation_db  # noqa: E402
from meas.sweep import SweepError, read_sweep  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold"]
FC_TARGET = 4e6
PSRR_MIN_DB = 30

# curve file and swept band of each bench
FILES = {"tune": "tune_vout.txt", "psrr": "psrr_vout.txt", "noise": "noise_vout.txt", "stopband": "stopband_vout.txt"}
BANDS = {"tune": (1e3, 100e6), "psrr": (1e3, 1e9), "noise": (10e3, 10e6), "stopband": (1e3, 1e9)}
PNGS = {"magnitude": "magnitude_tt.png", "psrr": "psrr_vs_frequency.png", "noise": "noise_density.png",
        "stopband": "stopband_vs_frequency.png"}
STOPBAND = (50e6, 1e9)
STOPBAND_MIN_DB = 40
PSRR_WIDE_MIN_DB = 20
PSRR_WIDE = (1e6, 1e9)


class RunError(Exception):
    pass


def locate(spec_dirs, bench, corner):
    """The curve file of one run, looked for in each spec folder given."""
    relative = Path(bench) / corner / FILES[bench]
    found = [spec_dir / relative for spec_dir in spec_dirs if (spec_dir / relative).is_file()]
    if not found:
        if len(spec_dirs) == 1:
            raise RunError(f"{spec_dirs[0] / relative}: no such file")
        raise RunError(f"{relative}: no such file in any of {', '.join(str(d) for d in spec_dirs)}")
    if len(found) > 1:
        raise RunError(f"{relative}: found in more than one run ({', '.join(str(p) for p in found)})")
    return found[0]


def sweep(path, bench):
    """Frequency and value of a curve file that covers its bench's whole sweep."""
    try:
        frequency, value = read_sweep(path)
    except SweepError as error:
        raise RunError(str(error)) from None
    start, stop = BANDS[bench]
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise RunError(
            f"{path}: sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, expected {start:g} to {stop:g} Hz"
        )
    return frequency, value


def cutoff(frequency, relative_db):
    """First fall through -3 dB, interpolated linearly in frequency as ngspice's meas does; None if never."""
    below = np.nonzero(relative_db <= -3)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    slope = (frequency[k] - frequency[k - 1]) / (relative_db[k] - relative_db[k - 1])
    return frequency[k - 1] + (-3 - relative_db[k - 1]) * slope


def butterworth_db(frequency, fc=FC_TARGET):
    return -10 * np.log10(1 + (frequency / fc) ** 4)


def magnitude(path):
    """Frequency, gain in dB relative to the lowest frequency, and the -3 dB frequency."""
    frequency, gain_db = sweep(path, "tune")
    relative_db = gain_db - gain_db[0]
    fc = cutoff(frequency, relative_db)
    if fc is None:
        raise RunError(f"{path}: the response never falls 3 dB below its low-frequency gain")
    return frequency, relative_db, fc


def rejection(path):
    """Frequency and supply rejection in dB, positive when vout moves less than vdd."""
    frequency, gain_db = sweep(path, "psrr")
    return frequency, -gain_db


def value_at(frequency, value, at):
    return float(np.interp(at, frequency, value))


def noise_density(path):
    """Frequency and output noise density in nV/sqrt(Hz)."""
    frequency, density = sweep(path, "noise")
    if np.any(density < 0):
        raise RunError(f"{path}: negative noise density")
    return frequency, density * 1e9


def integrated_uv(frequency, density_nv):
    """Noise in uV rms over the sweep, with the power taken as a power law between points as ngspice does."""
    power = (density_nv * 1e-9) ** 2
    f1, f2 = frequency[:-1], frequency[1:]
    p1, p2 = power[:-1], power[1:]
    ratio = f2 / f1
    trapezoid = (p1 + p2) / 2 * (f2 - f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(p2 / p1) / np.log(ratio)
        general = p1 * f1 / (exponent + 1) * (ratio ** (exponent + 1) - 1)
        inverse = p1 * f1 * np.log(ratio)
    segments = np.where(np.abs(exponent + 1) < 1e-9, inverse, general)
    segments = np.where((p1 > 0) & (p2 > 0), segments, trapezoid)
    return float(np.sqrt(segments.sum())) * 1e6


def stopband(path):
    """Frequency, gain in dB relative to the lowest frequency, and the least attenuation in the stopband."""
    frequency, gain_db = sweep(path, "stopband")
    try:
        least, _ = attenuation_db(frequency, gain_db, *STOPBAND)
    except SweepError as error:
        raise RunError(str(error)) from None
    return frequency, gain_db - gain_db[0], least


def load(spec_dirs):
    """Every curve, or RunError naming the first file that is missing or unreadable."""
    curves = {"magnitude": magnitude(locate(spec_dirs, "tune", "tt"))}
    curves["psrr"] = {corner: rejection(locate(spec_dirs, "psrr", corner)) for corner in CORNERS}
    curves["noise"] = {corner: noise_density(locate(spec_dirs, "noise", corner)) for corner in CORNERS}
    curves["stopband"] = {corner: stopband(locate(spec_dirs, "stopband", corner)) for corner in CORNERS}
    return curves


def draw(curves, out_dir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)

    # magnitude at tt
    frequency, relative_db, fc = curves["magnitude"]
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.semilogx(frequency, relative_db, label=f"extracted, fc {fc / 1e6:.2f} MHz")
    axes.semilogx(frequency, butterworth_db(frequency), "--", color="0.3", linewidth=1,
                  label="ideal Butterworth, 4 MHz")
    axes.axhline(-3, color="tab:red", linewidth=0.8, linestyle=":", label="-3 dB")
    axes.plot([fc], [-3], "o", color="tab:red", markersize=3)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(relative_db.min(), -80) - 5, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain re low frequency (dB)")
    axes.set_title("Magnitude at the best code, tt, extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out_dir / PNGS["magnitude"])
    plt.close(figure)

    # supply rejection at every corner
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, (frequency, psrr_db) in curves["psrr"].items():
        axes.semilogx(frequency, psrr_db, label=corner)
    axes.plot([100e3], [PSRR_MIN_DB], "k^", markersize=6, label=f"at least {PSRR_MIN_DB} dB at 100 kHz")
    axes.plot([1e6], [PSRR_MIN_DB], "^", markersize=6, markerfacecolor="none", markeredgecolor="k",
              label=f"{PSRR_MIN_DB} dB at 1 MHz, stretch")
    axes.plot(PSRR_WIDE, [PSRR_WIDE_MIN_DB] * 2, color="k", linewidth=1.2,
              label=f"at least {PSRR_WIDE_MIN_DB} dB, 1 MHz to 1 GHz")
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(bottom=min(min(psrr_db.min() for _, psrr_db in curves["psrr"].values()), PSRR_WIDE_MIN_DB) - 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection, vdd to vout (dB)")
    axes.set_title("Supply rejection, extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out_dir / PNGS["psrr"])
    plt.close(figure)

    # output noise density at every corner
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, (frequency, density_nv) in curves["noise"].items():
        axes.semilogx(frequency, density_nv, label=f"{corner}, {integrated_uv(frequency, density_nv):.0f} uV rms")
    axes.set_xlim(10e3, 10e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title("Output noise density, extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, title="corner, 10 kHz to 10 MHz", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / PNGS["noise"])
    plt.close(figure)

    # stopband at every corner
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, (frequency, relative_db, least) in curves["stopband"].items():
        axes.semilogx(frequency, relative_db, label=f"{corner}, {least:.1f} dB")
    axes.plot(STOPBAND, [-STOPBAND_MIN_DB] * 2, color="k", linewidth=1.2, label=f"at most -{STOPBAND_MIN_DB} dB")
    axes.set_xlim(1e6, 1e9)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain re low frequency (dB)")
    axes.set_title("Stopband at the best code, extracted")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, title="corner, least attenuation 50 MHz to 1 GHz", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(out_dir / PNGS["stopband"])
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dirs", type=Path, nargs="+",
                        help="spec folder of a signoff run, e.g. build/signoff/biquad/spec, or several "
                             "from runs of one bench and corner each")
    parser.add_argument("out_dir", type=Path, help="folder for the PNGs, e.g. doc")
    args = parser.parse_args(argv)

    try:
        curves = load(args.spec_dirs)
    except RunError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    draw(curves, args.out_dir)

    frequency, relative_db, fc = curves["magnitude"]
    print(f"tt fc_mhz {fc / 1e6:.3f}")
    for corner in CORNERS:
        frequency, psrr_db = curves["psrr"][corner]
        noise_frequency, density_nv = curves["noise"][corner]
        print(f"{corner} psrr_100k_db {value_at(frequency, psrr_db, 100e3):.1f}"
              f" psrr_1m_db {value_at(frequency, psrr_db, 1e6):.1f}"
              f" noise_uv {integrated_uv(noise_frequency, density_nv):.1f}"
              f" stopband_db {curves['stopband'][corner][2]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
