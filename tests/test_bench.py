import math

import pytest

from column_readout import bench


def square(t, period, high, delay=0.0):
    phase = (t - delay) % period
    return high if t >= delay and phase < period / 2 else 0.0


def write_calibrate(folder, done_after_edges, rst_release=50e-9):
    lines = ["time ck rst_n done sample iout"]
    step = 1e-9
    for index in range(int(3e-6 / step)):
        t = index * step
        ck = square(t, 100e-9, 1.8, delay=100e-9)
        rst_n = 1.8 if t >= rst_release else 0.0
        done = 1.8 if t >= 100e-9 * done_after_edges + 2e-9 else 0.0
        sample = 1.8 if 2.3e-6 <= t < 2.4e-6 or 2.5e-6 <= t < 2.6e-6 else 0.0
        iout = -40e-9 if t < 2.45e-6 else 70e-9
        lines.append(f"{t:.9e} {ck} {rst_n} {done} {sample} {iout}")
    (folder / "calibrate.dat").write_text("\n".join(lines) + "\n")


def test_clocks_to_done_counts_edges(tmp_path):
    write_calibrate(tmp_path, done_after_edges=17)
    assert bench.clocks_to_done(tmp_path, "calibrate") == 17


def test_clocks_to_done_grows_with_a_later_done(tmp_path):
    write_calibrate(tmp_path, done_after_edges=19)
    assert bench.clocks_to_done(tmp_path, "calibrate") == 19


def test_calibrate_prints_the_worst_dark_read(tmp_path, capsys):
    write_calibrate(tmp_path, done_after_edges=17)
    assert bench.main(["calibrate", str(tmp_path), "--reads", "2"]) == 0
    printed = capsys.readouterr().out
    assert "cal_clocks = 17" in printed
    assert "dark_offset_na = 70" in printed
    assert "dark_offset_signed_na = 70" in printed


def test_calibrate_fails_on_a_missing_read(tmp_path, capsys):
    write_calibrate(tmp_path, done_after_edges=17)
    assert bench.main(["calibrate", str(tmp_path), "--reads", "3"]) == 1
    assert "2 reads" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path, capsys):
    assert bench.main(["frame", str(tmp_path)]) == 1
    assert "no such waveform" in capsys.readouterr().err


def test_classify_by_row_kind():
    groups = bench.classify([1, 2, 3, 4, 5, 6], "d", ["d", "l", "f"])
    assert groups == {"d": [1, 4], "l": [2, 5], "f": [3, 6]}


def write_settle(folder, tau_up, tau_down):
    lines = ["time iout sel2 sel3"]
    for index in range(1500):
        t = index * 1e-9
        sel2 = 1.8 if 200e-9 <= t < 700e-9 else 0.0
        sel3 = 1.8 if t >= 703e-9 else 0.0
        if t < 200e-9:
            iout = 0.0
        elif t < 703e-9:
            iout = 5e-6 * (1 - math.exp(-(t - 200e-9) / tau_up))
        else:
            iout = 5e-6 * math.exp(-(t - 703e-9) / tau_down)
        lines.append(f"{t:.9e} {iout} {sel2} {sel3}")
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")


def test_settle_measures_each_row(tmp_path):
    tau_up, tau_down = 8e-9, 4e-9
    write_settle(tmp_path, tau_up, tau_down)
    figures = bench.settle(tmp_path, [2, 3])
    assert figures["t_settle_ns"] == pytest.approx(tau_up * math.log(200) * 1e9, rel=0.05)
    assert figures["t_settle_to_dark_ns"] == pytest.approx(tau_down * math.log(200) * 1e9, rel=0.08)
    assert figures["iout_final_ua"] == pytest.approx(5.0, rel=0.01)

