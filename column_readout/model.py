"""Model of one calibrated column: gain, offset after calibration, mismatch, kTC, shot noise and dark current.

The parameters come from the model bench's block simulations at one corner (model_bench.py), and
the records below are printed from a saved parameter file.
"""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

BOLTZMANN = 1.380649e-23   # J/K
CHARGE = 1.602176634e-19   # C
FULL_SWING = 0.25          # V at the gate
MID_SWING = 0.125
FRAME = 32e-6              # s, also the exposure
DARK_DOUBLING = 8.0        # degC
CODES = (-32, 31)


class ModelError(Exception):
    """A parameter file or a fit that the model can't use."""


@dataclass(frozen=True)
class Parameters:
    k: float                 # K'(W/L) of MT in read, A/V^2
    i_ref: float             # MT's current in read at its held reset level, A
    i_reset: float           # current forced through MT in reset, A
    offset: float            # column dark output at trim code 0, A
    lsb: float               # trim step, A (a higher code lowers Iout)
    sigma_comparator: float  # comparator threshold at S, A
    sigma_dnl: float         # trim step error at the found code, A
    sigma_pixel: float       # pixel's dark error from reset to read, A
    c_pd: float              # photodiode node, F
    dark_current: float      # at the corner's temperature, A
    temperature: float       # degC


# GAIN

def transconductance(parameters):
    return math.sqrt(2 * parameters.k * parameters.i_ref)


def iout(parameters, swing):
    """Iout = sqrt(2 K'(W/L) Iref) dV - (K'W/2L) dV^2, the drop of MT's current from its reset level."""
    return transconductance(parameters) * swing - parameters.k / 2 * swing ** 2


# OFFSET AFTER CALIBRATION

def trim_code(offset, lsb):
    """The code that the search settles on: the nearest, since the comparator sits half a step off zero."""
    if lsb <= 0:
        raise ModelError(f"trim step {lsb:.3g} A is not positive")
    return min(max(round(offset / lsb), CODES[0]), CODES[1])


def residual(parameters):
    return parameters.offset - trim_code(parameters.offset, parameters.lsb) * parameters.lsb


def iout_read(parameters, swing):
    """Iout of the calibrated column at a gate swing."""
    return residual(parameters) + iout(parameters, swing)


# MISMATCH

def fpn_sigma(parameters, lsb=None):
    """Column offset spread after calibration: quantisation, comparator, trim step and row 0's pixel,
    which the calibration nulls along with the column."""
    lsb = parameters.lsb if lsb is None else lsb
    return math.sqrt(lsb ** 2 / 12 + parameters.sigma_comparator ** 2 + parameters.sigma_dnl ** 2
                     + parameters.sigma_pixel ** 2)


def pixel_fpn_sigma(parameters, lsb=None):
    """Spread of one pixel's dark output after calibration: the column's and its own difference from row 0."""
    return math.sqrt(fpn_sigma(parameters, lsb) ** 2 + parameters.sigma_pixel ** 2)


# NOISE AND DARK SIGNAL

def ktc_noise(parameters, temperature=None):
    """Reset noise at the gate, V rms."""
    kelvin = (parameters.temperature if temperature is None else temperature) + 273.15
    return math.sqrt(BOLTZMANN * kelvin / parameters.c_pd)


def dark_current(parameters, temperature):
    return parameters.dark_current * 2 ** ((temperature - parameters.temperature) / DARK_DOUBLING)


def shot_noise(parameters, photocurrent, exposure=FRAME, temperature=None):
    """Shot noise of the photo and dark charge at the gate, V rms."""
    temperature = parameters.temperature if temperature is None else temperature
    charge = (photocurrent + dark_current(parameters, temperature)) * exposure
    return math.sqrt(CHARGE * charge) / parameters.c_pd


def swing(parameters, photocurrent, exposure=FRAME, temperature=None):
    temperature = parameters.temperature if temperature is None else temperature
    return (photocurrent + dark_current(parameters, temperature)) * exposure / parameters.c_pd


def dark_signal(parameters, temperature, exposure=FRAME):
    """Iout of a dark pixel from its dark charge alone."""
    return iout(parameters, swing(parameters, 0.0, exposure, temperature))


# PARAMETER FILES

def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=2) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path}: not a parameter file")
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names]
    if missing or unknown:
        raise ModelError(f"{path}: missing {', '.join(missing) or 'nothing'}, unknown {', '.join(unknown) or 'nothing'}")
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is not a finite number")
    for name in ("k", "i_ref", "i_reset", "lsb", "c_pd"):
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive")
    for name in ("sigma_comparator", "sigma_dnl", "sigma_pixel", "dark_current"):
        if values[name] < 0:
            raise ModelError(f"{path}: {name} must not be negative")
    return Parameters(**{name: float(values[name]) for name in names})


# FITS TO BLOCK SIMULATIONS

def fit_square_law(gates, currents, low, high):
    """K'(W/L) and threshold from a least-squares line through sqrt(I) against the gate voltage."""
    points = [(gate, math.sqrt(current)) for gate, current in zip(gates, currents)
              if low <= gate <= high and current > 0]
    if len(points) < 3:
        raise ModelError(f"fewer than three points between {low:.3f} and {high:.3f} V")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if slope <= 0:
        raise ModelError("the current does not rise with the gate voltage")
    return {"k": 2 * slope ** 2, "threshold": mean_x - mean_y / slope}


def sigma(values):
    if len(values) < 2:
        raise ModelError("a spread needs two samples at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# RECORDS

def records(parameters, photocurrent=5e-9):
    """Text tables for the records: transfer, noise against signal, dark signal and FPN against the step."""
    full = iout(parameters, FULL_SWING)
    lines = ["# transfer", "swing_mv iout_ua linearity_error_pct"]
    for step in range(11):
        dv = FULL_SWING * step / 10
        straight = full * dv / FULL_SWING
        lines.append(f"{dv * 1e3:.0f} {iout_read(parameters, dv) * 1e6:.4f} {(iout(parameters, dv) - straight) / full * 100:.3f}")
    lines += ["", "# noise against signal at the gate, uV rms", "swing_mv ktc_uv shot_uv"]
    for step in range(11):
        dv = FULL_SWING * step / 10
        light = dv * parameters.c_pd / FRAME
        lines.append(f"{dv * 1e3:.0f} {ktc_noise(parameters) * 1e6:.1f} {shot_noise(parameters, light) * 1e6:.1f}")
    lines += ["", "# dark signal over one frame", "temp_c dark_current_fa swing_mv iout_na"]
    for temperature in range(0, 71, 10):
        lines.append(f"{temperature} {dark_current(parameters, temperature) * 1e15:.2f} "
                     f"{swing(parameters, 0.0, FRAME, temperature) * 1e3:.3f} {dark_signal(parameters, temperature) * 1e9:.2f}")
    lines += ["", "# column FPN after calibration against the trim step", "lsb_na fpn_sigma_na fpn_pct_of_full_scale"]
    for lsb in (10e-9, 15e-9, 20e-9, 25e-9, 30e-9, parameters.lsb, 40e-9, 50e-9):
        lines.append(f"{lsb * 1e9:.1f} {fpn_sigma(parameters, lsb) * 1e9:.2f} {fpn_sigma(parameters, lsb) / full * 100:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="column_readout.model")
    parser.add_argument("parameters", nargs="+", help="model_parameters.json of a model bench run")
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.parameters:
            print(f"## {path}")
            print(records(load(path)))
    except ModelError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
