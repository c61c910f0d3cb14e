"""Figures that the column benches print from their waveforms.

Each subcommand reads the waveform that its deck wrote with wrdata in the run folder (the argument, or
$SIGNOFF_DIR) and prints 'name = number' lines. Any missing or garbled input stops it with exit code 1.
"""

import argparse
import os
import sys
from pathlib import Path

from . import measure, waveform

CLOCK_NS = 100.0


def settle(folder, rows):
    """Settling of Iout after the select of the bright row and of the dark row that follows it.

    The bright row settles to 0.5% of its own final value, and the dark row, whose final value is
    near zero, to 0.5% of the bright row's.
    """
    data = waveform.read(Path(folder) / "settle.dat", ["iout", f"sel{rows[0]}", f"sel{rows[1]}"])
    times, iout = next(iter(data.values())), data["iout"]
    figures = {}
    scale = None
    for name, row in (("t_settle_ns", rows[0]), ("t_settle_to_dark_ns", rows[1])):
        select = data[f"sel{row}"]
        level = (max(select) + min(select)) / 2
        edges = measure.crossings(times, select, level, rising=True)
        if not edges:
            raise measure.MeasureError(f"SEL{row} never rises")
        start = edges[-1]
        end = start + 145e-9
        figures[name] = measure.settling_time(times, iout, start, end, scale=scale) * 1e9
        final = measure.value_at(times, iout, end)
        figures[name.replace("t_settle", "iout_final").replace("_ns", "_ua")] = final * 1e6
        scale = final
    return figures


def row_reads(folder, name):
    """Iout at each rising edge of sample, in order."""
    data = waveform.read(Path(folder) / f"{name}.dat", ["iout", "sample"])
    times = next(iter(data.values()))
    level = (max(data["sample"]) + min(data["sample"])) / 2
    return measure.sampled(times, data["iout"], data["sample"], level)


def clocks_to_done(folder, name):
    """Rising clock edges from the release of reset up to and including the one that raised done."""
    data = waveform.read(Path(folder) / f"{name}.dat", ["ck", "rst_n", "done"])
    times = next(iter(data.values()))
    levels = {key: (max(data[key]) + min(data[key])) / 2 for key in ("ck", "rst_n", "done")}
    released = measure.crossings(times, data["rst_n"], levels["rst_n"])
    finished = measure.crossings(times, data["done"], levels["done"])
    if not released or not finished:
        raise measure.MeasureError("reset is never released or done never rises")
    edges = measure.crossings(times, data["ck"], levels["ck"], start=released[0], stop=finished[0])
    return len(edges)


def classify(rows, dark, kinds):
    """Split frame reads by the kind of each row; read k is row k modulo the number of kinds' rows."""
    found = {kind: [] for kind in set(kinds)}
    for index, value in enumerate(rows):
        found[kinds[index % len(kinds)]].append(value)
    if not found.get(dark):
        raise measure.MeasureError("no dark row was read")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="column_readout.bench")
    parser.add_argument("bench", choices=["settle", "calibrate", "frame"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rows", default="", help="settle: bright and following dark row; frame: row kinds, e.g. d,l,f")
    parser.add_argument("--reads", type=int, default=0, help="calibrate, frame: how many reads the deck makes")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        figures = run(arguments)
    except (waveform.WaveformError, measure.MeasureError, ValueError) as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(arguments):
    if arguments.bench == "settle":
        rows = [int(row) for row in arguments.rows.split(",")]
        if len(rows) != 2:
            raise ValueError("settle needs --rows BRIGHT,DARK")
        return settle(arguments.folder, rows)
    reads = row_reads(arguments.folder, arguments.bench)
    if arguments.reads and len(reads) != arguments.reads:
        raise measure.MeasureError(f"{len(reads)} reads where the sequence makes {arguments.reads}")
    kinds = arguments.rows.split(",") if arguments.rows else ["d"]
    groups = classify(reads, "d", kinds)
    figures = {}
    if arguments.bench == "calibrate":
        figures["cal_clocks"] = clocks_to_done(arguments.folder, "calibrate")
        figures["dark_offset_na"] = abs(measure.worst_magnitude(groups["d"])) * 1e9
        figures["dark_offset_signed_na"] = measure.worst_magnitude(groups["d"]) * 1e9
        if "f" in groups:
            figures["fs_read_ua"] = min(groups["f"]) * 1e6
    else:
        figures["dark_rows_max_na"] = abs(measure.worst_magnitude(groups["d"])) * 1e9
        figures["dark_rows_mean_na"] = sum(groups["d"]) / len(groups["d"]) * 1e9
        if "l" in groups:
            figures["low_rows_mean_na"] = sum(groups["l"]) / len(groups["l"]) * 1e9
        if "f" in groups:
            figures["full_rows_min_ua"] = min(groups["f"]) * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(main())
