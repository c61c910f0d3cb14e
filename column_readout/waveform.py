"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class WaveformError(Exception):
    """A waveform file that is missing, empty or not what wrdata writes."""


def read(path, names=()):
    """Return {name: list of floats} for the scale and every vector, checking that each named vector is there."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two points")
    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: a vector name is repeated in the header")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(row)} values for {len(header)} vectors")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    scale = columns[header[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveformError(f"{path}: the scale {header[0]} does not rise")
    # After a breakpoint ngspice can take steps below the printed precision, so that a time is
    # printed more than once. Only the last point of such a run is kept.
    kept = [index for index in range(len(scale)) if index + 1 == len(scale) or scale[index + 1] > scale[index]]
    if len(kept) < 2:
        raise WaveformError(f"{path}: fewer than two distinct points")
    columns = {name: [values[index] for index in kept] for name, values in columns.items()}
    lowered = {name.lower(): name for name in header}
    missing = [name for name in names if name.lower() not in lowered]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} (has {', '.join(header)})")
    return {name.lower(): values for name, values in columns.items()}
