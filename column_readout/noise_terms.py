"""Noise of the readout term by term, from the per-device summary of ngspice's .noise."""

import argparse
import math
import re
import sys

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


def budget_line(term):
    """The budget line that a term (block and device, as term_name gives it) falls under."""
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
    lines += ["   * - total", "     - 0.77"] + [f"     - {sections[case]['total'] * 1e3:.2f}" for case in cases]
    return "\n".join([".. list-table::", "   :header-rows: 1", ""] + lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the noise_terms bench")
    parser.add_argument("--rows", type=int, default=12)
    parser.add_argument("--budget", action="store_true", help="group the terms by the lines of the noise budget")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.log) as handle:
            sections = read_sections(handle)
        print(budget_table(sections) if arguments.budget else table(sections, arguments.rows))
    except (OSError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
