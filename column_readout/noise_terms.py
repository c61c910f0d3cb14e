"""Noise of the readout term by term, from the per-device summary of ngspice's .noise."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from column_readout.measure import MeasureError

ENTRY = re.compile(r"^inoise_total(?:_[a-z]+)?\.(\S+) = (\S+)$")
TOTAL = re.compile(r"^inoise_total = (\S+)$")
GENERATOR = re.compile(r"[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)$")
MODEL = re.compile(r"\.(?:[md]sky130\S*|x0\.rbody)$")


def device_name(entry):
    """Instance path of a device entry, as the schematic names it (xcol.xreadout.xsubtractor.xmsub).

    A kit device's model, or a kit resistor's inner body, is dropped; a plain element keeps its name.
    """
    path = MODEL.sub("", entry[2:] if entry.startswith("m.") else entry)
    if not path or " " in path:
        raise MeasureError(f"cannot read a device name from {entry}")
    return path


def term_name(path):
    """Block and device of an instance path; the pixels of rows other than the read row are one term."""
    parts = path.split(".")
    if parts[:2] == ["xcol", "xpixels"] and len(parts) == 4:
        row, device = parts[2], parts[3]
        return f"pixel {device[1:].upper()}" + ("" if row == "x0" else " (other rows)")
    if parts[:2] == ["xcol", "xreadout"] and len(parts) == 4:
        return f"{parts[2][1:]} {parts[3][1:].upper()}"
    return path


# Lines of the plan's noise budget at full scale, in mV rms, with the devices that each one holds
BUDGET = [
    ("MT itself", 0.25, lambda block, device: block == "pixel" and device == "MT"),
    ("I_sub and the centring current", 0.45,
     lambda block, device: (block == "subtractor" and device in ("MSUB", "MSUBC", "RSUB"))
     or (block == "dac" and device in ("MSINK", "MSINKC", "RSINK"))),
    ("MP_in and MP_out", 0.35, lambda block, device: block == "subtractor"),
    ("I_col", 0.20, lambda block, device: block == "conveyor" and device in ("MK", "RK")),
    ("conveyor amplifier and VREG", 0.30,
     lambda block, device: block == "conveyor"
     or (block == "bias" and device in ("MPV", "MPVC", "RREG", "RFV", "MBYVN", "MBYVP"))),
    ("DAC at the found code", 0.20, lambda block, device: block == "dac"),
    ("bias lines after their filters", 0.15, lambda block, device: block == "bias"),
]
REST = ("the rest", 0.15)


NEXT_STAGE = "the next stage's diode, not the readout's"


def budget_line(term):
    """The budget line that a term (block and device, as term_name gives it) falls under."""
    if term.startswith("xnext."):
        return NEXT_STAGE
    block, _, device = term.partition(" ")
    for name, _, holds in BUDGET:
        if holds(block, device):
            return name
    return REST[0]


def read_sections(lines):
    """Per-device rms noise of each TERMS section, with the section's own total."""
    sections = {}
    current = None
    for line in lines:
        line = line.strip()
        if line.startswith("TERMS "):
            current = line.split(None, 1)[1]
            sections[current] = {"total": None, "devices": {}}
            continue
        if current is None:
            continue
        total = TOTAL.match(line)
        if total:
            sections[current]["total"] = float(total.group(1))
            continue
        entry = ENTRY.match(line)
        if not entry:
            continue
        name = entry.group(1)
        if GENERATOR.search(name) or name.endswith(("rhead", "rend")):
            continue
        devices = sections[current]["devices"]
        path = device_name(name)
        devices[path] = math.hypot(devices.get(path, 0.0), float(entry.group(2)))
    if not sections:
        raise MeasureError("no TERMS section found")
    for case, section in sections.items():
        if section["total"] is None or not section["devices"]:
            raise MeasureError(f"the {case} section has no total or no devices")
    return sections


def terms(section, tolerance=0.01):
    """Terms in volts rms, largest first; their root sum of squares must give the section's total."""
    found = {}
    for path, value in section["devices"].items():
        name = term_name(path)
        found[name] = math.hypot(found.get(name, 0.0), value)
    summed = math.sqrt(sum(value * value for value in found.values()))
    if abs(summed - section["total"]) > tolerance * section["total"]:
        raise MeasureError(f"terms sum to {summed:.4g} V but the total is {section['total']:.4g} V")
    return sorted(found.items(), key=lambda item: -item[1])


def table(sections, rows=12):
    """An RST table of the largest terms in uV rms referred to the gate, one column a case."""
    cases = list(sections)
    ranked = {case: dict(terms(sections[case])) for case in cases}
    order = sorted(set().union(*ranked.values()), key=lambda name: -max(ranked[c].get(name, 0.0) for c in cases))
    shown = order[:rows]
    lines = ["   * - term"] + [f"     - {case} (uV)" for case in cases]
    for name in shown:
        lines.append(f"   * - {name}")
        lines += [f"     - {ranked[case].get(name, 0.0) * 1e6:.0f}" for case in cases]
    rest = {case: math.sqrt(sum(v * v for n, v in ranked[case].items() if n not in shown)) for case in cases}
    lines.append("   * - all other devices")
    lines += [f"     - {rest[case] * 1e6:.0f}" for case in cases]
    lines.append("   * - total")
    lines += [f"     - {sections[case]['total'] * 1e6:.0f}" for case in cases]
    return "\n".join([".. list-table::", "   :header-rows: 1", ""] + lines)


def budget_table(sections):
    """An RST table of the budget lines in mV rms, each case beside the plan's figure."""
    cases = list(sections)
    lines = ["   * - budget line", "     - budget (mV)"] + [f"     - {case} (mV)" for case in cases]
    grouped = {case: {} for case in cases}
    for case in cases:
        for name, value in terms(sections[case]):
            line = budget_line(name)
            grouped[case][line] = math.hypot(grouped[case].get(line, 0.0), value)
    for name, budget in [(name, budget) for name, budget, _ in BUDGET] + [REST]:
        lines += [f"   * - {name}", f"     - {budget:.2f}"]
        lines += [f"     - {grouped[case].get(name, 0.0) * 1e3:.2f}" for case in cases]
    lines += [f"   * - {NEXT_STAGE}", "     - "]
    lines += [f"     - {grouped[case].get(NEXT_STAGE, 0.0) * 1e3:.2f}" for case in cases]
    lines += ["   * - total", "     - 0.77"] + [f"     - {sections[case]['total'] * 1e3:.2f}" for case in cases]
    return "\n".join([".. list-table::", "   :header-rows: 1", ""] + lines)


def without_stage(section, stage="xnext."):
    """A section's total with the devices under one instance (the next stage) taken out, in V rms."""
    stage_total = math.sqrt(sum(value * value for path, value in section["devices"].items() if path.startswith(stage)))
    if stage_total == 0.0:
        raise MeasureError(f"no device of {stage.rstrip('.')} in the section")
    if stage_total > section["total"]:
        raise MeasureError(f"{stage.rstrip('.')} holds {stage_total:.4g} V, more than the total {section['total']:.4g} V")
    return math.sqrt(section["total"] ** 2 - stage_total ** 2), stage_total


def bench_sections(folder):
    """Per-device terms of the dark and full-scale cases from the files that the noise bench writes."""
    sections = {}
    for case in ("dark", "full"):
        with open(Path(folder) / f"noise_terms_{case}.txt") as handle:
            sections.update(read_sections([f"TERMS {case}"] + handle.read().splitlines()))
    return sections


def bench_figures(folder):
    """The noise bench's figures, in uV rms, from the per-device files that its deck writes."""
    folder = Path(folder)
    sections = bench_sections(folder)
    reset = [float(line.split("=")[1]) for line in (folder / "run.log").read_text().splitlines()
             if line.startswith("vn_reset_uv =")]
    if len(reset) != 1:
        raise MeasureError(f"{len(reset)} vn_reset_uv lines in the run log")
    dark, dark_stage = without_stage(sections["dark"])
    full, full_stage = without_stage(sections["full"])
    gate = max(dark, full)
    return {"vn_dark_uv": dark * 1e6, "vn_fs_uv": full * 1e6, "vn_gate_uv": gate * 1e6,
            "next_stage_uv": max(dark_stage, full_stage) * 1e6,
            "vn_total_uv": math.hypot(reset[0], gate * 1e6)}


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["--bench"]:
        folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
        try:
            if not folder:
                raise MeasureError("give the run folder, or set SIGNOFF_DIR")
            figures = bench_figures(folder)
        except (OSError, MeasureError, ValueError) as error:
            print(f"error: noise: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the noise bench at one corner")
    parser.add_argument("--rows", type=int, default=12)
    parser.add_argument("--budget", action="store_true", help="group the terms by the lines of the noise budget")
    arguments = parser.parse_args(argv)
    try:
        sections = bench_sections(arguments.folder)
        print(budget_table(sections) if arguments.budget else table(sections, arguments.rows))
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
