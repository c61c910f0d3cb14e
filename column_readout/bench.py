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
# The specification judges the settling 100 ns after row select.
JUDGED_AFTER = 100e-9


def settle(folder, rows, excursion=False, excursion_from=0.0, hold=145e-9, droop=False):
    """Settling of Iout after the select of the bright row and of the dark row that follows it.

    The bright row settles to 0.5% of its own final value, its value hold after its select, and
    the dark row, whose final value is near zero, to 0.5% of the bright row's, its value 145 ns
    after its select. With droop, the deck also writes the bright row's gate (gate) and that
    gate's level before its exposure (gate_dark): the gate's own fall after the time at which the
    specification judges the row, 100 ns after its select, is taken out of the row's current with
    the transfer's slope, the current that the row adds to the dark row before it over the gate's
    swing. With excursion, also the most by which Iout leaves the range from 0 to the bright row's
    final value from the time excursion_from to the end.
    """
    names = ["iout", f"sel{rows[0]}", f"sel{rows[1]}"] + (["gate", "gate_dark"] if droop else [])
    data = waveform.read(Path(folder) / "settle.dat", names)
    times, iout = next(iter(data.values())), data["iout"]
    figures = {}
    scale = None
    for name, row, after in (("t_settle_ns", rows[0], hold), ("t_settle_to_dark_ns", rows[1], 145e-9)):
        select = data[f"sel{row}"]
        level = (max(select) + min(select)) / 2
        edges = measure.crossings(times, select, level, rising=True)
        if not edges:
            raise measure.MeasureError(f"SEL{row} never rises")
        start = edges[-1]
        end = start + after
        current = iout
        if droop and scale is None:
            judged = start + JUDGED_AFTER
            if not judged < end:
                raise measure.MeasureError("the hold ends before the row is judged")
            gate = data["gate"]
            at_judged = measure.value_at(times, gate, judged)
            swing = measure.value_at(times, data["gate_dark"], end) - measure.value_at(times, gate, end)
            if swing <= 0:
                raise measure.MeasureError("the bright row's gate stands above its dark level")
            slope = (measure.value_at(times, iout, end) - measure.value_at(times, iout, start - 5e-9)) / swing
            current = [value - slope * (at_judged - level) if when > judged else value
                       for when, value, level in zip(times, iout, gate)]
            figures["gate_droop_mv"] = (at_judged - measure.value_at(times, gate, end)) * 1e3
        final = measure.value_at(times, current, end)
        figures[name] = measure.settling_time(times, current, start, end, scale=scale) * 1e9
        figures[name.replace("t_settle", "iout_final").replace("_ns", "_ua")] = final * 1e6
        if scale is None:
            figures["error_at_100ns_pct"] = (measure.value_at(times, current, start + JUDGED_AFTER) - final) / final * 100
        scale = final
    if excursion:
        full_scale = figures["iout_final_ua"] * 1e-6
        judged = [value for when, value in zip(times, iout) if when >= excursion_from]
        figures["iout_excursion_ua"] = measure.excursion(judged, 0.0, full_scale) * 1e6
    return figures


def row_reads(folder, name, column="iout"):
    """A column's value at each rising edge of sample, in order."""
    data = waveform.read(Path(folder) / f"{name}.dat", [column, "sample"])
    times = next(iter(data.values()))
    level = (max(data["sample"]) + min(data["sample"])) / 2
    return measure.sampled(times, data[column], data["sample"], level)


# A dark read is clipped when S stands this far above VCM, the replica of S at a dark read of about
# 50 nA: MCG then carries under about 3 nA, and a row that pushes current reads as the diode's tail.
# S can still be swinging at the sample, so a read under CLIPPED_CURRENT is clipped as well: the
# next stage takes nothing from a row that pushes current.
CLIPPED_LIFT = 0.1
CLIPPED_CURRENT = 1e-9


def clipped(reads, lifts, kinds):
    """Indices of the clipped dark reads; kinds, one a read."""
    return {index for index, (value, lift, kind) in enumerate(zip(reads, lifts, kinds))
            if kind == "d" and (lift > CLIPPED_LIFT or value < CLIPPED_CURRENT)}


def clamp_at_dark(reads, clamps, kinds):
    """Most clamp current at a positive dark read; kinds, one a read.

    At a positive dark level the clamp's current is part of what the diode carries, a pedestal
    that the calibration sees as well.
    """
    if len(clamps) != len(reads) or len(kinds) != len(reads):
        raise measure.MeasureError(f"{len(clamps)} clamp samples and {len(kinds)} kinds for {len(reads)} reads")
    found = [clamp for value, clamp, kind in zip(reads, clamps, kinds) if kind == "d" and value > 0]
    if not found:
        raise measure.MeasureError("no dark read with a positive output")
    return max(found)


def after_full(reads, kinds):
    """Dark reads of the rows that follow a full-scale row; a read given as None (clipped) is left out."""
    return [value for index, value in enumerate(reads)
            if index > 0 and value is not None and kinds[index % len(kinds)] == "d"
            and kinds[(index - 1) % len(kinds)] == "f"]


def dark_after_full(reads, kinds):
    """Signed dark read of largest magnitude among the rows that follow a full-scale row."""
    found = after_full(reads, kinds)
    if not found:
        raise measure.MeasureError("no dark row follows a full-scale row")
    return measure.worst_magnitude(found)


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


def read_kinds(count, kinds, following):
    """The kind of each of count reads: the frame's rows through kinds, then the next frame's."""
    frame = count - len(following)
    return [kinds[index % len(kinds)] for index in range(frame)] + list(following)


def classify(reads, dark, kinds, following=(), skip=()):
    """Split frame reads by the kind of each row.

    Read k of the frame is row k, whose kind repeats through kinds. The last reads, one for each
    entry of following, are the first rows of the next frame, read again with those kinds. Reads
    whose index is in skip are left out.
    """
    frame = len(reads) - len(following)
    if frame < 1:
        raise measure.MeasureError(f"{len(reads)} reads leave no frame before the {len(following)} of the next")
    found = {kind: [] for kind in set(kinds) | set(following)}
    for index, (kind, value) in enumerate(zip(read_kinds(len(reads), kinds, following), reads)):
        if index not in skip:
            found[kind].append(value)
    if not found.get(dark):
        raise measure.MeasureError("no readable dark row")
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
    parser.add_argument("--hold", type=float, default=145.0,
                        help="settle: time in ns after the bright row's select at which its final value is taken")
    parser.add_argument("--droop", action="store_true",
                        help="settle: take the bright row's gate droop after 100 ns out of its current (columns gate, gate_dark)")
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
        return settle(arguments.folder, rows, arguments.excursion, arguments.excursion_from * 1e-9,
                      arguments.hold * 1e-9, arguments.droop)
    reads = row_reads(arguments.folder, arguments.bench)
    if arguments.reads and len(reads) != arguments.reads:
        raise measure.MeasureError(f"{len(reads)} reads where the sequence makes {arguments.reads}")
    kinds = arguments.rows.split(",") if arguments.rows else ["d"]
    following = arguments.next.split(",") if arguments.next else []
    lifts = row_reads(arguments.folder, arguments.bench, "lift")
    if len(lifts) != len(reads):
        raise measure.MeasureError(f"{len(lifts)} samples of S for {len(reads)} reads")
    frame = len(reads) - len(following)
    cut = clipped(reads, lifts, read_kinds(len(reads), kinds, following))
    groups = classify(reads, "d", kinds, following, cut)
    figures = {"clipped_reads": len(cut)}
    clamps = row_reads(arguments.folder, arguments.bench, "clamp")
    kept = [index for index in range(frame) if index not in cut]
    figures["clamp_at_dark_na"] = clamp_at_dark([reads[index] for index in kept], [clamps[index] for index in kept],
                                                [read_kinds(frame, kinds, [])[index] for index in kept]) * 1e9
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
            readable = [value if index not in cut else None for index, value in enumerate(reads[:frame])]
            figures["dark_after_full_na"] = dark_after_full(readable, kinds) * 1e9
        again = [value for index, (kind, value) in enumerate(zip(following, reads[frame:]))
                 if kind == "d" and frame + index not in cut]
        if again:
            figures["next_frame_dark_max_na"] = abs(measure.worst_magnitude(again)) * 1e9
        after = after_full([value if index not in cut else None for index, value in enumerate(reads[:frame])], kinds)
        if after and again and "f" not in following:
            figures["tail_after_full_na"] = (sum(after) / len(after) - sum(again) / len(again)) * 1e9
    return figures


if __name__ == "__main__":
    sys.exit(main())
