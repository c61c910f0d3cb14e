import math

import pytest

from column_readout import noise_terms
from column_readout.measure import MeasureError


def log_lines(mt=3e-4, mpout=4e-4, rsub=1e-4, other_row=2e-5, total=None):
    """A noise summary of one section, shaped as ngspice prints it."""
    values = [mt, mpout, rsub, other_row]
    if total is None:
        total = math.sqrt(sum(value * value for value in values))
    return [
        "TERMS dark",
        f"inoise_total = {total:.10e}",
        f"inoise_total.m.xcol.xpixels.x0.xmt.msky130_fd_pr__nfet_01v8_lvt = {mt:.10e}",
        f"inoise_total.m.xcol.xpixels.x0.xmt.msky130_fd_pr__nfet_01v8_lvt.id = {mt:.10e}",
        f"inoise_total.m.xcol.xreadout.xsubtractor.xmpout.msky130_fd_pr__pfet_01v8_lvt = {mpout:.10e}",
        f"inoise_total.m.xcol.xreadout.xsubtractor.xmpout.msky130_fd_pr__pfet_01v8_lvt.1overf = {mpout:.10e}",
        f"inoise_total_r.xcol.xreadout.xsubtractor.xrsub.x0.rbody = {rsub:.10e}",
        f"inoise_total_r.xcol.xreadout.xsubtractor.xrsub.x0.rbody_thermal = {rsub:.10e}",
        f"inoise_total.m.xcol.xpixels.x5.xmt.msky130_fd_pr__nfet_01v8_lvt = {other_row:.10e}",
    ]


def test_terms_are_named_by_block_and_device_largest_first():
    sections = noise_terms.read_sections(log_lines())
    found = noise_terms.terms(sections["dark"])
    assert [name for name, _ in found] == ["subtractor MPOUT", "pixel MT", "subtractor RSUB", "pixel MT (other rows)"]
    assert found[0][1] == pytest.approx(4e-4)
    assert found[1][1] == pytest.approx(3e-4)


def test_largest_term_is_found_in_either_order():
    sections = noise_terms.read_sections(log_lines(mt=5e-4, mpout=1e-4))
    assert noise_terms.terms(sections["dark"])[0] == ("pixel MT", pytest.approx(5e-4))


def test_terms_must_add_up_to_the_total():
    sections = noise_terms.read_sections(log_lines(total=1e-3))
    with pytest.raises(MeasureError):
        noise_terms.terms(sections["dark"])


def test_table_gives_microvolts_and_the_total():
    text = noise_terms.table(noise_terms.read_sections(log_lines()), rows=2)
    assert "   * - subtractor MPOUT\n     - 400" in text
    assert "   * - all other devices\n     - 102" in text
    assert "   * - total\n     - 510" in text


def test_a_case_file_without_devices_fails(tmp_path, capsys):
    for case in ("dark", "full"):
        (tmp_path / f"noise_terms_{case}.txt").write_text("inoise_total = 3e-4\n")
    assert noise_terms.main([str(tmp_path)]) == 1
    assert "no total or no devices" in capsys.readouterr().err


def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert noise_terms.main([str(tmp_path / "absent")]) == 1
    assert "error:" in capsys.readouterr().err


def test_the_table_reads_the_bench_files(tmp_path, capsys):
    write_noise_run(tmp_path)
    assert noise_terms.main([str(tmp_path)]) == 0
    assert "subtractor MPOUT" in capsys.readouterr().out


@pytest.mark.parametrize("term, line", [
    ("pixel MT", "MT itself"),
    ("pixel MT (other rows)", "the rest"),
    ("subtractor RSUB", "I_sub and the centring current"),
    ("dac RSINK", "I_sub and the centring current"),
    ("subtractor MPOUT", "MP_in and MP_out"),
    ("conveyor RK", "I_col"),
    ("conveyor MIC", "conveyor amplifier and VREG"),
    ("bias RREG", "conveyor amplifier and VREG"),
    ("dac MSRC5", "DAC at the found code"),
    ("bias MNR", "bias lines after their filters"),
    ("comparator MINP", "the rest"),
])
def test_each_term_falls_under_its_budget_line(term, line):
    assert noise_terms.budget_line(term) == line


def test_budget_table_sums_the_lines_in_millivolts():
    text = noise_terms.table(noise_terms.read_sections(log_lines()))
    grouped = noise_terms.budget_table(noise_terms.read_sections(log_lines()))
    assert "subtractor MPOUT" in text
    # MPOUT (0.4 mV) and RSUB (0.1 mV) fall under different lines; the other row goes to the rest
    assert "   * - MP_in and MP_out\n     - 0.35\n     - 0.40" in grouped
    assert "   * - I_sub and the centring current\n     - 0.45\n     - 0.10" in grouped
    assert "   * - the rest\n     - 0.15\n     - 0.02" in grouped


def write_noise_run(folder, dark=(3e-4, 4e-4), full=(6e-4, 3e-4), reset=250.0):
    """The files of a noise bench run: per-device terms of each case (readout, next stage) and the log."""
    for case, (readout, stage) in (("dark", dark), ("full", full)):
        total = math.hypot(readout, stage)
        (folder / f"noise_terms_{case}.txt").write_text("\n".join([
            f"inoise_total = {total:.10e}",
            f"inoise_total.m.xcol.xreadout.xsubtractor.xmpout.msky130_fd_pr__pfet_01v8_lvt = {readout:.10e}",
            f"inoise_total.m.xnext.xdiode.msky130_fd_pr__pfet_01v8 = {stage:.10e}",
            f"inoise_total.m.xnext.xdiode.msky130_fd_pr__pfet_01v8.id = {stage:.10e}",
        ]) + "\n")
    (folder / "run.log").write_text(f"reset_level = 0.85\nvn_reset_uv = {reset}\n")


def figures_of(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("dark, full, gate", [((3e-4, 4e-4), (6e-4, 3e-4), 600), ((6e-4, 3e-4), (3e-4, 4e-4), 600)])
def test_noise_bench_takes_the_next_stage_out_and_the_worst_case(tmp_path, capsys, dark, full, gate):
    write_noise_run(tmp_path, dark, full)
    assert noise_terms.main(["--bench", str(tmp_path)]) == 0
    found = figures_of(capsys)
    assert found["vn_gate_uv"] == pytest.approx(gate)
    assert found["vn_dark_uv"] == pytest.approx(dark[0] * 1e6)
    assert found["next_stage_uv"] == pytest.approx(400)
    assert found["vn_total_uv"] == pytest.approx(math.hypot(250, gate))


def test_noise_bench_without_the_next_stage_fails(tmp_path, capsys):
    write_noise_run(tmp_path)
    text = (tmp_path / "noise_terms_full.txt").read_text()
    (tmp_path / "noise_terms_full.txt").write_text("\n".join(l for l in text.splitlines() if "xnext" not in l) + "\n")
    assert noise_terms.main(["--bench", str(tmp_path)]) == 1


def test_noise_bench_without_its_reset_figure_fails(tmp_path, capsys):
    write_noise_run(tmp_path)
    (tmp_path / "run.log").write_text("reset_level = 0.85\n")
    assert noise_terms.main(["--bench", str(tmp_path)]) == 1


def test_noise_bench_with_a_missing_case_fails(tmp_path, capsys):
    write_noise_run(tmp_path)
    (tmp_path / "noise_terms_dark.txt").unlink()
    assert noise_terms.main(["--bench", str(tmp_path)]) == 1
