#!/usr/bin/env python3
"""Datasheet plots from a signoff run's spec folder (build/signoff/column/spec after `signoff run`)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from column_readout import measure, model, waveform  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OUT = Path(__file__).resolve().parent / "plots"
SIZE = (5.0, 3.2)


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=110)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)
    print(f"wrote {OUT / name}")


# TRANSFER
def transfer(spec):
    fig, axes = figure()
    for corner in CORNERS:
        folder = spec / corner
        data = waveform.read(folder / "transfer.dat", ["i(vmeas)", "v(pd0)"])
        times = next(iter(data.values()))
        held = measure.value_at(times, data["v(pd0)"], 1395e-9)
        swings, currents = [], []
        # the 5 nA discharge of the transfer bench runs from 1.4 to 5.4 us
        for time, gate, current in zip(times, data["v(pd0)"], data["i(vmeas)"]):
            if 1400e-9 <= time <= 5400e-9 and held - gate <= 0.3:
                swings.append((held - gate) * 1e3)
                currents.append(current * 1e6)
        parameters = model.load(folder / "model_parameters.json")
        line, = axes.plot(swings, currents, linewidth=1.2, label=f"{corner} transistors")
        grid = [step * 0.3 / 60 for step in range(61)]
        axes.plot([dv * 1e3 for dv in grid], [model.iout_read(parameters, dv) * 1e6 for dv in grid],
                  linestyle="--", linewidth=0.9, color=line.get_color(), label=f"{corner} model")
    axes.axvline(250, color="grey", linewidth=0.6)
    axes.set_xlabel("gate swing (mV)")
    axes.set_ylabel("Iout (uA)")
    axes.legend(fontsize=6, ncol=2)
    save(fig, "transfer.png")


# SETTLING
def settling(spec):
    fig, (whole, close) = plt.subplots(1, 2, figsize=SIZE, dpi=110)
    data = waveform.read(spec / "settle" / "tt" / "settle.dat", ["iout", "sel1"])
    times = next(iter(data.values()))
    level = (max(data["sel1"]) + min(data["sel1"])) / 2
    select = [time for time, before, after in zip(times, data["sel1"], data["sel1"][1:]) if before < level <= after]
    if not select:
        raise SystemExit("error: settle.dat: SEL1 never rises")
    start = select[-1]
    final = measure.value_at(times, data["iout"], start + 2990e-9) * 1e6
    shown = [((time - start) * 1e9, current * 1e6) for time, current in zip(times, data["iout"])
             if start - 50e-9 <= time <= start + 3000e-9]

    # whole step, then the last 1% against the value at the end of the 3 us hold
    for axes, span in ((whole, 300), (close, 3000)):
        axes.grid(True, linewidth=0.3)
        axes.plot([time for time, _ in shown if time <= span], [current for time, current in shown if time <= span],
                  linewidth=1.2)
        axes.axvline(100, color="grey", linewidth=0.6)
        axes.set_xlabel("time from row select (ns)")
    for edge in (final * 0.995, final * 1.005):
        close.axhline(edge, color="grey", linewidth=0.6, linestyle=":")
    close.set_ylim(final * 0.99, final * 1.01)
    whole.set_ylabel("Iout (uA)")
    whole.set_title("dark to full-scale row, tt", fontsize=8)
    close.set_title("0.5% band of the held value", fontsize=8)
    save(fig, "settling.png")


# NOISE
def noise(spec):
    fig, axes = figure()
    for name, label in (("noise_dark.dat", "dark"), ("noise_full.dat", "full scale")):
        data = waveform.read(spec / "noise" / "tt" / name, ["inoise_spectrum"])
        frequency = next(iter(data.values()))
        axes.loglog(frequency, [value * 1e9 for value in data["inoise_spectrum"]], linewidth=1.2, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at the gate (nV/rtHz)")
    axes.set_title(".noise estimate at the read operating point, tt", fontsize=8)
    axes.legend(fontsize=7)
    save(fig, "noise.png")


# DARK OFFSET OVER SAMPLES
def dark_offset(spec):
    values = {corner: [] for corner in CORNERS}
    for corner in CORNERS:
        for folder in sorted((spec / "calibrate").glob(f"{corner}_sample_*")):
            found = re.findall(r"^dark_row_na = (\S+)$", (folder / "post.log").read_text(), re.MULTILINE)
            if len(found) != 1:
                raise SystemExit(f"error: {folder / 'post.log'}: no single dark_row_na")
            values[corner].append(float(found[0]))
    missing = [corner for corner, found in values.items() if not found]
    if missing:
        raise SystemExit(f"error: {spec / 'calibrate'}: no mismatch samples at {', '.join(missing)}")
    fig, axes = figure()
    for index, corner in enumerate(CORNERS):
        axes.plot([index] * len(values[corner]), values[corner], "o", markersize=3)
    axes.axhline(100, color="grey", linewidth=0.6)
    axes.axhline(-100, color="grey", linewidth=0.6)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("dark row after calibration (nA)")
    axes.set_title("calibrate bench, 10 mismatch samples a corner", fontsize=8)
    save(fig, "dark_offset.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run of signoff/column.toml")
    parser.add_argument("--model", type=Path, help="the model bench's folder, if not the spec folder's model")
    arguments = parser.parse_args(argv)
    OUT.mkdir(exist_ok=True)
    try:
        transfer(arguments.model or arguments.spec / "model")
        settling(arguments.spec)
        noise(arguments.spec)
        dark_offset(arguments.spec)
    except (waveform.WaveformError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
