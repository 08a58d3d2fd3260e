"""Reading of ngspice wrdata files from AC and noise sweeps."""

from meas.waveform import WaveformError, read_wrdata

SweepError = WaveformError


def read_sweep(path):
    """Return (frequency, value) arrays from a wrdata file of one real vector against frequency."""
    frequency, value = read_wrdata(path, scale="frequency")
    if frequency[0] <= 0:
        raise SweepError(f"{path}: frequency must be positive, got {frequency[0]:g}")
    return frequency, value
