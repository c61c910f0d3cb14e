"""Least saturation margin of the headroom bench, by device and state.

The deck prints ngspice's show table (vds, vdsat, id) after "STATE name" for each operating point.
Device names there are cut at 20 characters and, in an extracted cell, renumbered, so every device
is looked up in the netlist that the run simulated (cells.spice) for its terminals, and an extracted
device is named after the schematic device with the same model, gate and channel nets. The
magnitude of vds is taken, since a finger that extraction draws with drain and source swapped
reports a negative one.

Outside the rule:
- switches, whose gate is a control line, work in triode by design;
- the trim DAC's start-up detector (MSENSE, MSENSEN) works as a logic gate;
- devices in series with one gate make one long device, judged by the drop across the whole
  chain against the Vdsat of its lowest device, at the source end of the long channel;
- in reset the conveyor's regulation is suspended, so its amplifier and MC are outside the rule
  there and only the keep-alive sink (gate VBN) is held to it;
- in reset MP_out's gate holds the last read, so the subtractor's output side (every device but
  MPIN and MPINC) and the trim DAC keep the read's state, which the read states judge;
- a device that carries under 1 nA (the clamp, off) has no saturation to keep.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from column_readout.measure import MeasureError

CONTROL = {"cal", "cal_b", "to_vbp", "to_vbp_b", "to_x", "to_x_b", "to_j", "to_j_b", "rstmode", "rstmode_b",
           "bypass", "bypass_b", "sel", "rst", "kick", "kickb"} | {f"d{bit}" for bit in range(6)} \
    | {f"db{bit}" for bit in range(6)}
DETECTOR = {("trim_dac", "xmsense"), ("trim_dac", "xmsensen")}
READ_DIODE = {"xmpin", "xmpinc"}
SMALLEST_CURRENT = 1e-9
STATE = re.compile(r"^STATE (\S+)\s*$", re.M)


def logical_lines(text):
    """Lines of a SPICE netlist with continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each subcircuit's kit devices: {cell: {device: (drain, gate, source, model)}}, names lowercase."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x") and len(words) > 5 and "sky130_fd_pr__" in words[5]:
            if "fet" in words[5]:
                drain, gate, source = (word.lower() for word in words[1:4])
                cells[current][head] = (drain, gate, source, words[5].lower())
    return cells


def instances(text):
    """Top-level subcircuit instances of a deck: {instance: cell}."""
    found, depth = {}, 0
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head.startswith("x") and len(words) > 2:
            params = [word for word in words[1:] if "=" not in word]
            found[head] = params[-1].lower()
    return found


def schematic_names(simulated, schematic):
    """Map each simulated device to the schematic device of the same model, gate and channel nets."""
    keys = {}
    for name, (drain, gate, source, model) in schematic.items():
        keys.setdefault((model, gate, frozenset((drain, source))), []).append(name)
    names = {}
    for name, (drain, gate, source, model) in simulated.items():
        if name in schematic:
            names[name] = name
            continue
        match = keys.get((model, gate, frozenset((drain, source))), [])
        names[name] = match[0] if len(match) == 1 else name
    return names


def show_tables(text):
    """{state: {device: {vds, vdsat, id}}} from the show output that follows each STATE line."""
    marks = list(STATE.finditer(text))
    if not marks:
        raise MeasureError("no STATE line in the run log")
    states = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        devices, current = {}, []
        for line in text[mark.end():end].splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "device":
                current = words[1:]
                for device in current:
                    devices.setdefault(device, {})
            elif words[0] in ("vds", "vdsat", "id") and current:
                if len(words) != len(current) + 1:
                    raise MeasureError(f"show row {words[0]} has {len(words) - 1} values for {len(current)} devices")
                for device, value in zip(current, words[1:]):
                    devices[device][words[0]] = float(value)
        if not devices:
            raise MeasureError(f"state {mark.group(1)} has no show table")
        for device, values in devices.items():
            if set(values) != {"vds", "vdsat", "id"}:
                raise MeasureError(f"device {device} in state {mark.group(1)} lacks a value")
        states[mark.group(1)] = devices
    return states


def device_path(shown):
    """Instance and device of a show name such as m.xs.xmsubc.msky130_ (cut at 20 characters)."""
    parts = shown.split(".")
    if len(parts) < 3 or parts[0] != "m":
        raise MeasureError(f"cannot read a device from {shown}")
    return parts[1].lower(), parts[2].lower()


def in_series(upper, lower):
    """True when lower continues upper's channel under the same gate (not a parallel finger)."""
    return (upper[1] == lower[1] and upper[2] == lower[0]
            and {upper[0], upper[2]} != {lower[0], lower[2]})


def chain(top, device, shown, devices):
    """Drop across a device and every device in series below it with the same gate, and the Vdsat
    of the lowest one, where the channel of the long device that they make begins."""
    values = [entry for name, entry in shown.items() if device_path(name) == (top, device)]
    if not values:
        raise MeasureError(f"{device} has no show entry")
    below = [name for name, terminals in devices.items() if in_series(devices[device], terminals)]
    if not below:
        return abs(values[0]["vds"]), values[0]["vdsat"]
    drop, vdsat = chain(top, below[0], shown, devices)
    return abs(values[0]["vds"]) + drop, vdsat


def margins(states, cells, tops, schematics):
    """Every judged device's VDS - Vdsat: a list of (margin, state, cell, device).

    Devices of the deck's own fixtures (an instance of a subcircuit that is not one of the cells)
    are skipped.
    """
    names = {cell: schematic_names(cells[cell], schematics.get(cell, {})) for cell in set(tops.values()) if cell in cells}
    found = []
    for state, devices in states.items():
        for shown, values in devices.items():
            top, device = device_path(shown)
            if top not in tops:
                raise MeasureError(f"{shown} belongs to no instance of the deck")
            cell = tops[top]
            if cell not in cells:
                continue
            terminals = cells.get(cell, {}).get(device)
            if terminals is None:
                raise MeasureError(f"{device} is not a device of {cell} in the simulated netlist")
            drain, gate, source, _ = terminals
            name = names[cell][device]
            if gate in CONTROL or (cell, name) in DETECTOR:
                continue
            if any(in_series(other, terminals) for other in cells[cell].values()):
                continue
            if state == "reset" and cell == "conveyor" and gate != "vbn":
                continue
            if state == "reset" and (cell == "trim_dac" or (cell == "subtractor" and name not in READ_DIODE)):
                continue
            if abs(values["id"]) < SMALLEST_CURRENT:
                continue
            drop, vdsat = chain(top, device, devices, cells[cell])
            found.append((drop - vdsat, state, cell, name))
    if not found:
        raise MeasureError("no device is judged")
    return found


def figures(folder, schematic_folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text()
    cells = subcircuits((folder / "cells.spice").read_text())
    tops = instances((folder / "run.sp").read_text())
    schematics = {}
    for cell in {cell for cell in tops.values() if cell in cells}:
        path = Path(schematic_folder) / f"{cell}.spice"
        if not path.exists():
            raise MeasureError(f"no schematic netlist {path}")
        schematics.update(subcircuits(path.read_text()))
    found = sorted(margins(show_tables(log), cells, tops, schematics))
    least, state, cell, name = found[0]
    return {"margin_mv": least * 1e3}, f"{cell}.{name[1:] if name.startswith('x') else name} in {state}", found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="column_readout.headroom")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--schematics", default="build/netlist", help="folder of the cells' schematic netlists")
    parser.add_argument("--list", type=int, default=0, help="also list the N least margins")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        values, where, found = figures(arguments.folder, arguments.schematics)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: headroom: {error}", file=sys.stderr)
        return 1
    for margin, state, cell, name in found[:arguments.list]:
        print(f"# {margin * 1e3:8.1f} mV  {state:10s} {cell}.{name}", file=sys.stderr)
    print(f"least margin at {where}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
