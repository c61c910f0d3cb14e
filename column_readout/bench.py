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


def settle(folder, rows, excursion=False, excursion_from=0.0):
    """Settling of Iout after the select of the bright row and of the dark row that follows it.

    The bright row settles to 0.5% of its own final value, and the dark row, whose final value is
    near zero, to 0.5% of the bright row's. With excursion, also the most by which Iout leaves the
    range from 0 to the bright row's final value from the time excursion_from to the end.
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
    if excursion:
        full_scale = figures["iout_final_ua"] * 1e-6
        judged = [value for when, value in zip(times, iout) if when >= excursion_from]
        figures["iout_excursion_ua"] = measure.excursion(judged, 0.0, full_scale) * 1e6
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


def classify(reads, dark, kinds, following=()):
    """Split frame reads by the kind of each row.

    Read k of the frame is row k, whose kind repeats through kinds. The last reads, one for each
    entry of following, are the first rows of the next frame, read again with those kinds.
    """
    frame = len(reads) - len(following)
    if frame < 1:
        raise measure.MeasureError(f"{len(reads)} reads leave no frame before the {len(following)} of the next")
    found = {kind: [] for kind in set(kinds) | set(following)}
    for index, value in enumerate(reads[:frame]):
        found[kinds[index % len(kinds)]].append(value)
    for kind, value in zip(following, reads[frame:]):
        found[kind].append(value)
    if not found.get(dark):
        raise measure.MeasureError("no dark row was read")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="column_readout.bench")
    parser.add_argument("bench", choices=["settle", "calibrate", "frame"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rows", default="", help="settle: bright and following dark row; frame: row kinds, e.g. d,l,f")
    parser.add_argument("--next", default="", help="frame: kinds of the rows read again in the next frame, e.g. d,l,d,d")
    parser.add_argument("--reads", type=int, default=0, help="calibrate, frame: how many reads the deck makes")
    parser.add_argument("--excursion", action="store_true",
                        help="settle: also print how far Iout leaves the range from 0 to the bright row's final value")
    parser.add_argument("--excursion-from", type=float, default=0.0,
                        help="settle: time in ns from which the excursion is judged")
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
        return settle(arguments.folder, rows, arguments.excursion, arguments.excursion_from * 1e-9)
    reads = row_reads(arguments.folder, arguments.bench)
    if arguments.reads and len(reads) != arguments.reads:
        raise measure.MeasureError(f"{len(reads)} reads where the sequence makes {arguments.reads}")
    kinds = arguments.rows.split(",") if arguments.rows else ["d"]
    following = arguments.next.split(",") if arguments.next else []
    groups = classify(reads, "d", kinds, following)
    figures = {}
    if arguments.bench == "calibrate":
        figures["cal_clocks"] = clocks_to_done(arguments.folder, "calibrate")
        figures["dark_offset_na"] = abs(measure.worst_magnitude(groups["d"])) * 1e9
        figures["dark_row_na"] = measure.worst_magnitude(groups["d"]) * 1e9
        if "f" in groups:
            figures["fs_read_ua"] = min(groups["f"]) * 1e6
    else:
        figures["dark_rows_max_na"] = abs(measure.worst_magnitude(groups["d"])) * 1e9
        figures["dark_rows_mean_na"] = sum(groups["d"]) / len(groups["d"]) * 1e9
        if "l" in groups:
            figures["low_rows_mean_na"] = sum(groups["l"]) / len(groups["l"]) * 1e9
        if "f" in groups:
            figures["full_rows_min_ua"] = min(groups["f"]) * 1e6
        again = [value for kind, value in zip(following, reads[len(reads) - len(following):]) if kind == "d"]
        if again:
            figures["next_frame_dark_max_na"] = abs(measure.worst_magnitude(again)) * 1e9
    return figures


if __name__ == "__main__":
    sys.exit(main())
