"""The model bench: block simulations that give the model its parameters, and the transistors' figure.

Run by signoff as a command bench at each corner. The decks under benches/model take their models
and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, run in $SIGNOFF_DIR, and every figure printed
here comes from those runs. Any failed simulation or missing figure stops it with exit code 1.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure, model, waveform

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
PIXELS = 32
SEEDS = range(1, 6)   # one readout a run, so each seed also draws the kit's per-run part
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A simulation that failed or printed less than the bench needs."""


# DECKS

def inline(path, seen=()):
    """The deck's lines with every include of the project's own files read in.

    Cells come from the signoff netlist, so includes of the built cell netlists are dropped, as are
    the decks' own model library and supply lines. Includes outside the project stay as they are.
    """
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path}: no such deck or include")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" or (keyword == ".param" and line.replace(" ", "").lower().startswith(".paramvdd=")):
            continue
        if keyword == ".include" and len(words) == 2:
            target = (path.parent / words[1].strip("'\"")).resolve()
            if (ROOT / "build" / "netlist") in target.parents:
                continue
            if ROOT in target.parents or not Path(words[1].strip("'\"")).is_absolute():
                lines.extend(inline(target, seen + (path,)))
                continue
        if keyword == ".end":
            continue
        lines.append(line)
    return lines


def deck(name, header, netlist, parameters=None, control=None, extra=()):
    """A runnable deck: title, models and cells, parameters, the deck's body, more lines and a control block."""
    body = inline(DECKS / f"{name}.sp")
    text = [body[0], f".include {header}", f".include {netlist}", *body[1:]]
    # after the deck's own defaults, so that these win
    for key, value in (parameters or {}).items():
        text.append(f".param {key}={value:.9g}")
    text.extend(extra)
    if control:
        text.extend([".control", *control, ".endc"])
    text.append(".end")
    return "\n".join(text) + "\n"


def simulate(text, folder, name):
    """Run one deck in the folder and return its log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    for line in log.splitlines():
        if re.match(r"\s*error\s*:", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()}")
    return log


def figures(log, names, source="log"):
    """The named 'name = number' values of a log, each required once at least and finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    bad = [name for name in names if found[name] != found[name] or abs(found[name]) == float("inf")]
    if bad:
        raise BenchError(f"{source}: {', '.join(bad)} not finite")
    return {name: found[name] for name in names}


def mismatch_header(header, folder, seed):
    """A copy of the corner's header with device mismatch on and its own seed."""
    text = Path(header).read_text()
    text, switched = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option\s+.*?)\bseed\s*=\s*\d+", rf"\g<1>seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{header}: no single MC_MM_SWITCH and seed to set for mismatch")
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# RUNS

def column_dark(header, netlist, folder):
    log = simulate(deck("column_dark", header, netlist), folder, "column_dark")
    return figures(log, ["pd_reset", "pd_held", "col_read", "offset_na", "lsb_na"], "column_dark")


def pixel_iv(header, netlist, folder, levels):
    parameters = {key: levels[key] for key in ("pd_reset", "pd_held", "col_read")}
    simulate(deck("pixel_iv", header, netlist, parameters), folder, "pixel_iv")
    data = waveform.read(Path(folder) / "pixel_iv.dat", ["i_reset", "i_read"])
    gate = next(iter(data.values()))
    return gate, data["i_reset"], data["i_read"]


def pixel_dark(header, netlist, folder, levels):
    parameters = {key: levels[key] for key in ("pd_reset", "pd_held", "col_read")}
    log = simulate(deck("pixel_dark", header, netlist, parameters), folder, "pixel_dark")
    return figures(log, ["c_pd_ff", "droop_mv"], "pixel_dark")


def pixel_errors(header, netlist, folder, i_reset, col_read, count=PIXELS):
    """Each pixel's error from reset to read, for one draw of mismatch over a column's pixels.

    The kit draws part of its mismatch once a run, which moves every pixel alike. Calibration
    removes that part with the column's offset, so the pixels share one run and the spread is
    taken between them.
    """
    instances = []
    control = ["set num_threads=1", "tran 0.1n 1400n"]
    for index in range(count):
        instances += [f"vsense{index} SENSE{index} 0 0", f"xpixel{index} SENSE{index} VDD RST SEL pixel_reset_read"]
        control += [f"meas tran hold{index} find i(vsense{index}) at=1350n",
                    f"let error{index}_na = hold{index} * 1e9", f"print error{index}_na"]
    text = deck("pixel_reset", mismatch_header(header, folder, SEEDS[0]), netlist,
                {"i_reset": i_reset, "col_read": col_read}, control, instances)
    log = simulate(text, folder, "pixel_reset")
    names = [f"error{index}_na" for index in range(count)]
    found = figures(log, names, "pixel_reset")
    return [found[name] * 1e-9 for name in names]


def code_bits(code):
    if not -32 <= code <= 31:
        raise BenchError(f"trim code {code} outside -32 to 31")
    word = code & 0x3F
    return {f"b{bit}": (word >> bit) & 1 for bit in range(6)}


SLOT = 500e-9


def code_sources(codes):
    """Code bit sources that hold codes[k] through slot k of the stepping run, and 0 without stepping."""
    lines = []
    for bit in range(5, -1, -1):
        points = []
        for index, code in enumerate(codes):
            level = f"{{{code_bits(code)[f'b{bit}']} * stepping * vdd}}"
            start = index * SLOT
            points += [f"{start + 2e-9 if index else 0:.4g}", level, f"{start + SLOT:.4g}", level]
        lines.append(f"vd{bit} D{bit} 0 pwl({' '.join(points)})")
    return lines


def readout_control(codes, i_pixel, window, rate):
    """The stepping run, whose slots give the map from pixel current to S and the DAC's steps, then a
    slow ramp of the pixel current through the comparator's threshold from below the zero of S."""
    lines = ["set num_threads=1", "save i(vmeas) i(vpixel)", f"tran 1n {len(codes) * SLOT * 1e9:.0f}n",
             "set wr_singlescale", "set wr_vecnames", "wrdata readout_steps.dat i(vmeas) i(vpixel)"]
    for index in range(len(codes)):
        lines.append(f"meas tran point{index} find i(vmeas) at={(index + 0.9) * SLOT * 1e9:.0f}n")
    lines += [
        "let slope = (point1 - point0) / 200e-9",
        f"let ramp_start = {i_pixel:.9g} - point0 / slope - {window:.9g}",
        "print slope ramp_start",
        # alterparam takes a plain variable, not a vector
        "set start = \"$&ramp_start\"",
        "alterparam i_start=$start",
        f"alterparam ramp={rate:.9g}",
        "alterparam stepping=0",
        "reset",
        "save v(DOUT) v(CK) i(vpixel)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {1000 + RAMP_CLOCKS * 100:.0f}n 0 2n",
        "wrdata readout_ramp.dat v(DOUT) v(CK) i(vpixel)",
    ]
    return lines


RAMP_CLOCKS = 80
LIFT = 2e-6


def readout_offsets(header, netlist, folder, i_pixel, code, seed, below=200e-9):
    """One sample's comparator threshold and DAC steps, both as currents at S.

    The slots map the pixel current to the current at S and give the DAC's mean step and its step
    at the found code. They run with the pixel current LIFT below the reset current, so that every
    code leaves a positive output through the common-gate device. The ramp then rises by 4 nA a
    clock over 80 clocks from 200 nA below the zero of S, since the threshold lay from 36 nA below
    to 74 nA above it in the runs at the corners, and the clock at which the comparator's decision
    changes gives its threshold.
    """
    centre = min(max(code, -31), 30)
    codes = [0, 0, -32, 31, centre - 1, centre, centre + 1]
    name = f"readout_seed{seed}"
    rate = 4e-9
    slots = i_pixel - LIFT
    control = readout_control(codes, slots, below, rate)
    text = deck("readout_offsets", mismatch_header(header, folder, seed), netlist, {"i_pixel": slots},
                control, code_sources(codes))
    log = simulate(text, folder, name)
    points = figures(log, [f"point{index}" for index in range(len(codes))] + ["slope", "ramp_start"], name)
    slope = points["slope"]
    if abs(slope) < 0.5:
        raise BenchError(f"{name}: the current at S follows the pixel current with a gain of {slope:.3g}")

    data = waveform.read(Path(folder) / "readout_ramp.dat", ["v(dout)", "v(ck)", "i(vpixel)"])
    times = next(iter(data.values()))
    start = measure.value_at(times, data["i(vpixel)"], 1e-6)
    if abs(start - points["ramp_start"]) > 1e-9:
        raise BenchError(f"{name}: the ramp starts at {start:.6g} A, not at {points['ramp_start']:.6g} A")
    # the first decisions still carry the column's settling from the switch to calibration
    decisions = measure.decisions(times, data["v(ck)"], data["v(dout)"], start=1.25e-6)
    change = measure.first_change(decisions)
    # the comparator integrates over the half clock before the falling edge that decides
    pixel_at_change = measure.value_at(times, data["i(vpixel)"], change - 25e-9)
    threshold = points["point0"] + slope * (pixel_at_change - slots)

    lsb = (points["point2"] - points["point3"]) / 63
    step = points["point5"] - points["point6"]
    return {"threshold": threshold, "lsb": lsb, "step_error": step - lsb}


def transfer(header, netlist, folder, code):
    """The transistors' Iout at a 125 mV swing, from the transfer bench at the given trim code."""
    text = deck_from_bench("transfer", header, netlist, code)
    log = simulate(text, folder, "transfer")
    return figures(log, ["iout_mid_ua", "iout_fs_ua", "iout_dark_na"], "transfer")


def deck_from_bench(name, header, netlist, code):
    """A bench deck of benches/ with its code sources set."""
    lines = inline(ROOT / "benches" / f"{name}.sp")
    bits = code_bits(code)
    body = []
    for line in lines[1:]:
        match = re.match(r"^vd([0-5])\s+d[0-5]_in\s+0\s+0\s*$", line, re.IGNORECASE)
        if match:
            bit = int(match.group(1))
            line = f"vd{bit} d{bit}_in 0 {{{bits[f'b{bit}']} * vdd}}"
            bits.pop(f"b{bit}")
        body.append(line)
    if bits:
        raise BenchError(f"benches/{name}.sp: no source for code bits {', '.join(sorted(bits))}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ".end"]) + "\n"


def run(folder, header, netlist, temperature):
    folder = Path(folder)
    levels = column_dark(header, netlist, folder)
    gate, i_reset, i_read = pixel_iv(header, netlist, folder, levels)
    dark = pixel_dark(header, netlist, folder, levels)
    reset_current = measure.value_at(gate, i_reset, levels["pd_reset"])
    fit = model.fit_square_law(gate, i_read, levels["pd_held"] - model.FULL_SWING, levels["pd_held"])
    reference = measure.value_at(gate, i_read, levels["pd_held"])
    offset, lsb = levels["offset_na"] * 1e-9, levels["lsb_na"] * 1e-9
    code = model.trim_code(offset, lsb)

    pixels = pixel_errors(header, netlist, folder, reset_current, levels["col_read"])
    samples = [readout_offsets(header, netlist, folder, reset_current, code, seed) for seed in SEEDS]

    parameters = model.Parameters(
        k=fit["k"], i_ref=reference, i_reset=reset_current, offset=offset, lsb=lsb,
        sigma_comparator=model.sigma([sample["threshold"] for sample in samples]),
        sigma_dnl=model.sigma([sample["step_error"] for sample in samples]),
        sigma_pixel=model.sigma(pixels),
        c_pd=dark["c_pd_ff"] * 1e-15, dark_current=dark["c_pd_ff"] * 1e-15 * dark["droop_mv"] * 1e-3 / model.FRAME,
        temperature=temperature)
    model.save(parameters, folder / "model_parameters.json")

    measured = transfer(header, netlist, folder, code)
    predicted = model.iout_read(parameters, model.MID_SWING)
    error = (predicted - measured["iout_mid_ua"] * 1e-6) / (measured["iout_mid_ua"] * 1e-6) * 100
    return {
        "iout_mid_error_pct": abs(error),
        "iout_mid_signed_error_pct": error,
        "fpn_sigma_pct": model.fpn_sigma(parameters) / model.iout(parameters, model.FULL_SWING) * 100,
        "iout_mid_model_ua": predicted * 1e6,
        "iout_mid_transistors_ua": measured["iout_mid_ua"],
        "trim_code": code,
        "k_ua_per_v2": parameters.k * 1e6,
        "i_ref_ua": parameters.i_ref * 1e6,
        "i_reset_ua": parameters.i_reset * 1e6,
        "offset_before_trim_na": offset * 1e9,
        "lsb_na": lsb * 1e9,
        "sigma_comparator_na": parameters.sigma_comparator * 1e9,
        "sigma_dnl_na": parameters.sigma_dnl * 1e9,
        "sigma_pixel_na": parameters.sigma_pixel * 1e9,
        "c_pd_ff": parameters.c_pd * 1e15,
        "dark_current_fa": parameters.dark_current * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="column_readout.model_bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not (arguments.folder and header and netlist and temperature):
        parser.error("set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP, as signoff does")
    try:
        results = run(arguments.folder, header, netlist, float(temperature))
    except (BenchError, model.ModelError, measure.MeasureError, waveform.WaveformError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
