import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pixel_rows"
sys.path.insert(0, str(ROOT / "spice"))

import pixel_rows  # noqa: E402


def lines_of(name):
    return pixel_rows.lumped((CASES / name).read_text(), name).splitlines()


def test_every_element_is_multiplied_by_rows():
    lines = lines_of("pixel.spice")
    assert lines[1] == ".subckt pixel_rows COL SEL RST PD VSS params: rows=60"
    assert lines[2].endswith("w=0.42 l=1 m={rows} mult={rows}")
    assert lines[3] == "X2 VSS PD sky130_fd_pr__diode_pw2nd_05v5 perim={20*rows} area={25*rows}"
    assert lines[4] == "Cw3 COL VSS {1.5e-15*rows}"
    assert lines[-1] == ".ends pixel_rows"


@pytest.mark.parametrize("name, words", [
    ("continued.spice", "continued lines"),
    ("resistor.spice", "cannot be multiplied"),
    ("other_ports.spice", "expected .subckt pixel"),
    ("multiplied.spice", "already multiplied"),
    ("diode_no_perim.spice", "both area and perim"),
    ("empty.spice", "no subcircuit pixel"),
])
def test_a_netlist_it_cannot_scale_fails(name, words):
    with pytest.raises(ValueError, match=words):
        lines_of(name)


def test_a_missing_file_fails_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "spice" / "pixel_rows.py"), str(tmp_path / "nothing.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error:" in result.stderr
