import pytest

from column_readout import headroom

SCHEMATIC = """.subckt subtractor S NS NRS VBN VBNC CAL CIN VSS
XMSUB NS VBN NRS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=20
XMSUBC S VBNC NS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=20
XMCINN S CAL CIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
.ends
.subckt iref_mirror VBT VCLP VSS
XMNV1 VCLP VBT NV1 VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1
XMNV2 NV1 VBT VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1
.ends
"""

# the drawn subtractor, renumbered by extraction, with two fingers of MSUB
EXTRACTED = """.subckt subtractor S NS NRS VBN VBNC CAL CIN VSS
X0 ns VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
X1 nrs VBN ns VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
X2 S VBNC ns VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X3 S CAL CIN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
.subckt iref_mirror VBT VCLP VSS
XMNV1 VCLP VBT NV1 VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1
XMNV2 NV1 VBT VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1
.ends
"""

DECK = """title
xs S NS NRS VBN VBNC CAL CIN 0
+ subtractor
xb VBT VCLP 0 iref_mirror
xrange RANGE VDD 0 next_stage
.end
"""


def show(devices):
    """ngspice's show table for devices given as (name, vds, vdsat, id)."""
    names = " ".join(f"{name:>22}" for name, *_ in devices)
    rows = [f"     device {names}"]
    for index, key in enumerate(("vds", "vdsat", "id"), start=1):
        rows.append(f"{key:>11} " + " ".join(f"{values[index]:>22.6g}" for values in devices))
    return "\n".join(rows)


def write_run(folder, states, netlist=EXTRACTED):
    log = []
    for state, devices in states.items():
        log += [f"STATE {state}", " BSIM4v5: Berkeley Short Channel IGFET Model-4", show(devices), ""]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(DECK)
    schematics = folder / "netlist"
    schematics.mkdir(exist_ok=True)
    (schematics / "subtractor.spice").write_text(SCHEMATIC.split(".subckt iref_mirror")[0])
    (schematics / "iref_mirror.spice").write_text(".subckt iref_mirror" + SCHEMATIC.split(".subckt iref_mirror")[1])
    return schematics


def devices(sub=(0.30, 0.20), cascode=(0.30, 0.10), switch=(0.01, 0.20), chain=(0.25, 0.15, 0.10)):
    return [
        ("m.xs.x0.msky130_fd_", sub[0], sub[1], 7e-6),
        ("m.xs.x1.msky130_fd_", sub[0], sub[1], 7e-6),
        ("m.xs.x2.msky130_fd_", cascode[0], cascode[1], 7e-6),
        ("m.xs.x3.msky130_fd_", switch[0], switch[1], 1e-6),
        ("m.xb.xmnv1.msky130_", chain[0], 0.30, 5e-8),
        ("m.xb.xmnv2.msky130_", chain[1], chain[2], 5e-8),
        ("m.xrange.xdiode.msk", 0.01, 0.30, 1e-8),
    ]


def test_least_margin_names_the_schematic_device_and_state(tmp_path):
    schematics = write_run(tmp_path, {"dark": devices(), "full": devices(sub=(0.24, 0.20))})
    values, where, _ = headroom.figures(tmp_path, schematics)
    assert values["margin_mv"] == pytest.approx(40)
    assert where == "subtractor.msub in full"


@pytest.mark.parametrize("first, second, worst, state", [
    (devices(cascode=(0.16, 0.10)), devices(), 60, "dark"),
    (devices(), devices(cascode=(0.16, 0.10)), 60, "full"),
])
def test_the_worst_is_found_in_either_state(tmp_path, first, second, worst, state):
    schematics = write_run(tmp_path, {"dark": first, "full": second})
    values, where, _ = headroom.figures(tmp_path, schematics)
    assert values["margin_mv"] == pytest.approx(worst)
    assert where == f"subtractor.msubc in {state}"


def test_a_switch_and_the_spare_diode_are_not_judged(tmp_path):
    schematics = write_run(tmp_path, {"dark": devices(switch=(-0.5, 0.2))})
    _, _, found = headroom.figures(tmp_path, schematics)
    assert {name for _, _, _, name in found} == {"xmsub", "xmsubc", "xmnv1"}


def test_a_chain_is_judged_by_its_whole_drop(tmp_path):
    schematics = write_run(tmp_path, {"dark": devices(chain=(0.10, 0.05, 0.08))})
    _, _, found = headroom.figures(tmp_path, schematics)
    assert [margin for margin, _, _, name in found if name == "xmnv1"] == [pytest.approx(0.07)]


def test_a_finger_with_drain_and_source_swapped_counts_its_magnitude(tmp_path):
    shown = devices()
    shown[1] = ("m.xs.x1.msky130_fd_", -0.30, 0.20, -7e-6)
    schematics = write_run(tmp_path, {"dark": shown})
    _, _, found = headroom.figures(tmp_path, schematics)
    assert [margin for margin, _, _, name in found if name == "xmsub"] == [pytest.approx(0.10)] * 2


def test_a_missing_state_line_fails(tmp_path):
    schematics = write_run(tmp_path, {"dark": devices()})
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text().replace("STATE dark", "dark"))
    with pytest.raises(headroom.MeasureError):
        headroom.figures(tmp_path, schematics)


def test_a_short_show_row_fails(tmp_path):
    schematics = write_run(tmp_path, {"dark": devices()})
    text = (tmp_path / "run.log").read_text().splitlines()
    text = [line.rsplit(None, 1)[0] if line.strip().startswith("vdsat") else line for line in text]
    (tmp_path / "run.log").write_text("\n".join(text) + "\n")
    with pytest.raises(headroom.MeasureError):
        headroom.figures(tmp_path, schematics)


def test_a_device_missing_from_the_netlist_fails(tmp_path):
    schematics = write_run(tmp_path, {"dark": devices()}, netlist=EXTRACTED.replace("X2 S VBNC ns", "X9 S VBNC ns"))
    with pytest.raises(headroom.MeasureError):
        headroom.figures(tmp_path, schematics)


def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert headroom.main([str(tmp_path / "none")]) == 1
