import math

import pytest

from column_readout import bench


def square(t, period, high, delay=0.0):
    phase = (t - delay) % period
    return high if t >= delay and phase < period / 2 else 0.0


def write_calibrate(folder, done_after_edges, rst_release=50e-9, reads=(-40e-9, 70e-9), clamps=None, lifts=None,
                    columns="time ck rst_n done sample iout clamp lift"):
    # read k is sampled at 2.3 us + k * 0.15 us, in the middle of its own level
    clamps = clamps or [0.5e-9] * len(reads)
    lifts = lifts or [0.02] * len(reads)
    lines = [columns]
    step = 1e-9
    for index in range(int(3e-6 / step)):
        t = index * step
        ck = square(t, 100e-9, 1.8, delay=100e-9)
        rst_n = 1.8 if t >= rst_release else 0.0
        done = 1.8 if t >= 100e-9 * done_after_edges + 2e-9 else 0.0
        slot = min(max(round((t - 2.3e-6) / 150e-9), 0), len(reads) - 1)
        sample = 1.8 if 0 <= t - 2.3e-6 - slot * 150e-9 < 50e-9 else 0.0
        iout = reads[slot]
        lines.append(f"{t:.9e} {ck} {rst_n} {done} {sample} {iout} {clamps[slot]} {lifts[slot]}")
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
    assert "dark_row_na = 70" in printed


@pytest.mark.parametrize("reads", [(90e-9, 50e-9, 20e-9, 4.4e-6), (50e-9, 20e-9, 90e-9, 4.4e-6)])
def test_calibrate_takes_the_worst_dark_row_in_either_order(tmp_path, capsys, reads):
    write_calibrate(tmp_path, done_after_edges=17, reads=reads)
    assert bench.main(["calibrate", str(tmp_path), "--rows", "d,d,d,f", "--reads", "4"]) == 0
    printed = capsys.readouterr().out
    assert "dark_row_na = 90\n" in printed
    assert "dark_offset_na = 90\n" in printed
    assert "fs_read_ua = 4.4\n" in printed


@pytest.mark.parametrize("reads, clamps, worst", [
    ((-40e-9, 70e-9, 12e-9), (30e-9, 1.5e-9, 0.4e-9), 1.5),
    ((12e-9, 70e-9, -40e-9), (0.4e-9, 1.5e-9, 30e-9), 1.5),
    ((20e-9, 70e-9, 12e-9), (3.1e-9, 1.5e-9, 0.4e-9), 3.1),
])
def test_calibrate_takes_the_clamp_at_positive_dark_reads_only(tmp_path, capsys, reads, clamps, worst):
    write_calibrate(tmp_path, done_after_edges=17, reads=reads, clamps=clamps)
    assert bench.main(["calibrate", str(tmp_path), "--reads", "3"]) == 0
    assert f"clamp_at_dark_na = {worst}\n" in capsys.readouterr().out


def test_calibrate_without_a_clamp_column_fails(tmp_path, capsys):
    write_calibrate(tmp_path, done_after_edges=17, columns="time ck rst_n done sample iout current lift")
    assert bench.main(["calibrate", str(tmp_path), "--reads", "2"]) == 1


def test_calibrate_without_a_lift_column_fails(tmp_path, capsys):
    write_calibrate(tmp_path, done_after_edges=17, columns="time ck rst_n done sample iout clamp s")
    assert bench.main(["calibrate", str(tmp_path), "--reads", "2"]) == 1


@pytest.mark.parametrize("reads, lifts, worst", [
    ((20e-9, 35e-9, 60e-9, 4.4e-6), (0.02, 0.04, 0.15, 0.3), 35),
    ((60e-9, 35e-9, 20e-9, 4.4e-6), (0.15, 0.04, 0.02, 0.3), 35),
    ((60e-9, 35e-9, 20e-9, 4.4e-6), (0.099, 0.04, 0.02, 0.3), 60),
])
def test_calibrate_counts_a_clipped_dark_read_and_leaves_it_out(tmp_path, capsys, reads, lifts, worst):
    write_calibrate(tmp_path, done_after_edges=17, reads=reads, lifts=lifts)
    assert bench.main(["calibrate", str(tmp_path), "--rows", "d,d,d,f", "--reads", "4"]) == 0
    printed = capsys.readouterr().out
    assert f"clipped_reads = {0 if worst == 60 else 1}\n" in printed
    assert f"dark_offset_na = {worst}\n" in printed
    assert "fs_read_ua = 4.4\n" in printed


@pytest.mark.parametrize("reads, lifts", [
    ((0.5e-9, 35e-9, 60e-9, 4.4e-6), (-0.2, 0.04, 0.02, 0.3)),
    ((60e-9, 35e-9, -2e-9, 4.4e-6), (0.02, 0.04, -0.1, 0.3)),
])
def test_calibrate_counts_a_dark_read_under_1_na_as_clipped(tmp_path, capsys, reads, lifts):
    write_calibrate(tmp_path, done_after_edges=17, reads=reads, lifts=lifts)
    assert bench.main(["calibrate", str(tmp_path), "--rows", "d,d,d,f", "--reads", "4"]) == 0
    printed = capsys.readouterr().out
    assert "clipped_reads = 1\n" in printed
    assert "dark_offset_na = 60\n" in printed


def test_calibrate_fails_when_every_dark_read_is_clipped(tmp_path, capsys):
    write_calibrate(tmp_path, done_after_edges=17, reads=(20e-9, 4.4e-6), lifts=(0.2, 0.3))
    assert bench.main(["calibrate", str(tmp_path), "--rows", "d,f", "--reads", "2"]) == 1


def test_clamp_at_dark_fails_with_no_positive_dark_read():
    with pytest.raises(bench.measure.MeasureError):
        bench.clamp_at_dark([-40e-9, 4e-6], [30e-9, 0.0], ["d", "f"])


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


def test_classify_reads_of_the_next_frame_by_their_own_kinds():
    # a five-row frame d,l,f,d,l, then rows 0 to 2 again, row 2 dark by then
    groups = bench.classify([1, 2, 3, 4, 5, 6, 7, 8], "d", ["d", "l", "f"], ["d", "l", "d"])
    assert groups == {"d": [1, 4, 6, 8], "l": [2, 5, 7], "f": [3]}


def test_classify_fails_when_the_next_frame_takes_every_read():
    with pytest.raises(bench.measure.MeasureError):
        bench.classify([1, 2], "d", ["d"], ["d", "d"])


FRAME_ROWS = 64


def frame_reads(first=60e-9, again=(70e-9, 100e-9)):
    """A frame of kinds d,l,f, then rows 0 to 3 of the next frame with row 2 dark."""
    kinds = {"d": 20e-9, "l": 2.8e-6, "f": 4.4e-6}
    reads = [kinds["dlf"[row % 3]] for row in range(FRAME_ROWS)]
    reads[3] = first
    return reads + [15e-9, 2.7e-6, again[0], again[1]]


def write_frame(folder, reads):
    lines = ["time iout clamp lift sample"]
    for index, value in enumerate(reads):
        start = index * 500e-9
        for t, strobe in ((start, 0.0), (start + 100e-9, 0.0), (start + 101e-9, 1.8), (start + 200e-9, 1.8),
                          (start + 201e-9, 0.0)):
            lines.append(f"{t:.9e} {value} {0.2e-9} {0.02} {strobe}")
    (folder / "frame.dat").write_text("\n".join(lines) + "\n")


FRAME_OPTIONS = ["--rows", "d,l,f", "--reads", "68", "--next", "d,l,d,d"]


@pytest.mark.parametrize("first, again, worst, worst_again", [
    (60e-9, (70e-9, 110e-9), 110, 110),
    (130e-9, (70e-9, 40e-9), 130, 70),
    (60e-9, (110e-9, 70e-9), 110, 110),
])
def test_frame_takes_the_worst_dark_row_over_both_frames(tmp_path, capsys, first, again, worst, worst_again):
    write_frame(tmp_path, frame_reads(first, again))
    assert bench.main(["frame", str(tmp_path)] + FRAME_OPTIONS) == 0
    printed = capsys.readouterr().out
    assert f"dark_rows_max_na = {worst}\n" in printed
    assert f"next_frame_dark_max_na = {worst_again}\n" in printed
    assert "full_rows_min_ua = 4.4\n" in printed
    assert f"dark_after_full_na = {first * 1e9:g}\n" in printed


def test_frame_tail_is_the_mean_after_a_full_row_less_the_mean_of_the_next_frame(tmp_path, capsys):
    reads = frame_reads(first=20e-9, again=(40e-9, 100e-9))
    reads[64] = 40e-9
    write_frame(tmp_path, reads)
    assert bench.main(["frame", str(tmp_path)] + FRAME_OPTIONS) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # dark rows after a full row read 20 nA; the next frame's dark rows 40, 40 and 100 nA
    assert float(found["tail_after_full_na"]) == pytest.approx(20 - 60)


@pytest.mark.parametrize("reads, worst", [
    ([4.4e-6, -90e-9, 30e-9, 4.4e-6, 20e-9, 50e-9], -90),
    ([4.4e-6, 20e-9, -90e-9, 4.4e-6, 50e-9, 30e-9], 50),
])
def test_dark_after_full_takes_only_the_rows_that_follow_a_full_row(reads, worst):
    assert bench.dark_after_full(reads, ["f", "d", "d"]) * 1e9 == pytest.approx(worst)


def test_dark_after_full_fails_with_no_full_row():
    with pytest.raises(bench.measure.MeasureError):
        bench.dark_after_full([30e-9, 2.8e-6, 20e-9], ["d", "l"])


def test_frame_fails_when_the_run_stops_before_the_next_frame(tmp_path, capsys):
    write_frame(tmp_path, frame_reads()[:FRAME_ROWS])
    assert bench.main(["frame", str(tmp_path)] + FRAME_OPTIONS) == 1
    assert "64 reads where the sequence makes 68" in capsys.readouterr().err


def write_settle(folder, tau_up, tau_down, kicks=(), columns="time iout sel2 sel3"):
    lines = [columns]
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
        iout += sum(size for when, size in kicks if index == round(when * 1e9))
        lines.append(f"{t:.9e} {iout} {sel2} {sel3}")
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")


def test_settle_measures_each_row(tmp_path):
    tau_up, tau_down = 8e-9, 4e-9
    write_settle(tmp_path, tau_up, tau_down)
    figures = bench.settle(tmp_path, [2, 3])
    assert figures["t_settle_ns"] == pytest.approx(tau_up * math.log(200) * 1e9, rel=0.05)
    assert figures["t_settle_to_dark_ns"] == pytest.approx(tau_down * math.log(200) * 1e9, rel=0.08)
    assert figures["iout_final_ua"] == pytest.approx(5.0, rel=0.01)



def write_held(folder, tail, droop_per_us=0.0, columns="time iout sel2 sel3 gate gate_dark"):
    # a bright row selected from 200 ns for 3.2 us: 5 uA reached with 8 ns, less a tail of the given
    # share of it that decays with 700 ns, plus what a gate drooping at droop_per_us (V/us) adds
    # through the transfer's 20 uA/V; the dark row before it reads 0
    lines = [columns]
    for index in range(4000):
        t = index * 1e-9
        sel2 = 1.8 if 200e-9 <= t < 3400e-9 else 0.0
        sel3 = 1.8 if t >= 3403e-9 else 0.0
        gate = 0.85 if t < 200e-9 else 0.60 - droop_per_us * (t - 200e-9) * 1e6
        if t < 200e-9:
            iout = 0.0
        elif t < 3403e-9:
            since = t - 200e-9
            iout = 5e-6 * (1 - math.exp(-since / 8e-9) - tail * math.exp(-since / 700e-9))
            iout += 20e-6 * (0.60 - gate)
        else:
            iout = 5e-6 * math.exp(-(t - 3403e-9) / 4e-9)
        lines.append(f"{t:.9e} {iout} {sel2} {sel3} {gate} 0.85")
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tail", [0.007, 0.003])
def test_settle_against_the_end_of_a_hold_sees_the_tail(tmp_path, tail):
    write_held(tmp_path, tail)
    held = bench.settle(tmp_path, [2, 3], hold=2990e-9)
    # the last time, on a 0.01 ns grid, at which the row stands 0.5% of the final value from it
    final = 1 - tail * math.exp(-2990 / 700)
    expected = max(t / 100 for t in range(300000)
                   if final - (1 - math.exp(-t / 800) - tail * math.exp(-t / 70000)) > 0.005 * final)
    assert held["t_settle_ns"] == pytest.approx(expected, rel=0.05)
    assert held["error_at_100ns_pct"] == pytest.approx(-tail * 100 * math.exp(-100 / 700), rel=0.02)
    # a final taken 145 ns after the select hides the tail
    assert bench.settle(tmp_path, [2, 3])["t_settle_ns"] < 50


@pytest.mark.parametrize("droop_per_us", [0.002, 0.0])
def test_settle_takes_the_gate_droop_out_of_the_final_value(tmp_path, droop_per_us):
    write_held(tmp_path, 0.007, droop_per_us)
    figures = bench.settle(tmp_path, [2, 3], hold=2990e-9, droop=True)
    assert figures["gate_droop_mv"] == pytest.approx(droop_per_us * 2.89 * 1e3, abs=1e-6)
    # the drooped current left in would add 20 uA/V * 5.8 mV = 116 nA, 2.3% of full scale
    assert figures["iout_final_ua"] == pytest.approx(5.0 + 20 * droop_per_us * 0.1, rel=2e-3)
    assert figures["t_settle_ns"] == pytest.approx(700 * math.log(0.007 / 0.005), rel=0.1)
    left_in = bench.settle(tmp_path, [2, 3], hold=2990e-9)["iout_final_ua"]
    assert left_in == pytest.approx(figures["iout_final_ua"] + 20 * droop_per_us * 2.89, rel=2e-3)


def test_settle_droop_needs_the_gate_columns(tmp_path, capsys):
    write_held(tmp_path, 0.007, columns="time iout sel2 sel3 pd1 pd1_held")
    assert bench.main(["settle", str(tmp_path), "--rows", "2,3", "--hold", "2990", "--droop"]) == 1
    assert "no vector gate" in capsys.readouterr().err


def test_settle_droop_needs_a_hold_past_the_judged_time(tmp_path, capsys):
    write_held(tmp_path, 0.007, 0.002)
    assert bench.main(["settle", str(tmp_path), "--rows", "2,3", "--hold", "90", "--droop"]) == 1
    assert "before the row is judged" in capsys.readouterr().err


def test_settle_prints_the_excursion_only_when_asked(tmp_path, capsys):
    write_settle(tmp_path, 8e-9, 4e-9, kicks=[(1000e-9, -0.3e-6)])
    assert bench.main(["settle", str(tmp_path), "--rows", "2,3"]) == 0
    assert "iout_excursion_ua" not in capsys.readouterr().out
    assert bench.main(["settle", str(tmp_path), "--rows", "2,3", "--excursion"]) == 0
    assert "iout_excursion_ua = 0.3\n" in capsys.readouterr().out


@pytest.mark.parametrize("spike, dip", [(2.5e-6, 0.8e-6), (0.8e-6, 2.5e-6)])
@pytest.mark.parametrize("spike_at, dip_at", [(400e-9, 1000e-9), (500e-9, 100e-9)])
def test_settle_excursion_is_the_worst_kick_past_the_range(tmp_path, spike, dip, spike_at, dip_at):
    # the spike lands on the bright row's 5 uA and the dip on a dark stretch near 0
    write_settle(tmp_path, 8e-9, 4e-9, kicks=[(spike_at, spike), (dip_at, -dip)])
    figures = bench.settle(tmp_path, [2, 3], excursion=True)
    assert figures["iout_excursion_ua"] == pytest.approx(max(spike, dip) * 1e6, rel=0.01)


@pytest.mark.parametrize("early, late", [(3e-6, 0.4e-6), (0.4e-6, 3e-6)])
def test_settle_excursion_is_judged_from_its_start_time_only(tmp_path, capsys, early, late):
    # a spike on a dark stretch before 150 ns and a dip after the bright row
    write_settle(tmp_path, 8e-9, 4e-9, kicks=[(100e-9, early), (1000e-9, -late)])
    assert bench.main(["settle", str(tmp_path), "--rows", "2,3", "--excursion", "--excursion-from", "150"]) == 0
    assert f"iout_excursion_ua = {late * 1e6:.6g}\n" in capsys.readouterr().out


def test_settle_excursion_after_the_run_fails(tmp_path, capsys):
    write_settle(tmp_path, 8e-9, 4e-9)
    assert bench.main(["settle", str(tmp_path), "--rows", "2,3", "--excursion", "--excursion-from", "2000"]) == 1
    assert "no values" in capsys.readouterr().err


def test_settle_without_iout_fails(tmp_path, capsys):
    write_settle(tmp_path, 8e-9, 4e-9, columns="time iin sel2 sel3")
    assert bench.main(["settle", str(tmp_path), "--rows", "2,3", "--excursion"]) == 1
    assert "no vector iout" in capsys.readouterr().err
