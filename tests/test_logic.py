from pathlib import Path

import pytest

from verif import logic

CASES = Path(__file__).parent / "cases" / "logic"
FAILURES = logic.BENCHES[0]
UNKNOWNS = logic.BENCHES[1]


def read(name, bench=FAILURES):
    return logic.read_figure((CASES / name).read_text(), bench)


def case_bench(top, figure="failures", marked=logic.FAILURE):
    return logic.Bench(top, [f"tests/cases/logic/{top}.sv"], figure, marked)


# KNOWN ANSWERS
def test_clean_log_reads_zero():
    assert read("clean.log") == (0, [])


def test_failures_are_counted_with_their_lines():
    value, lines = read("failing.log")
    assert value == 3
    assert len(lines) == 3
    assert lines[0].endswith("the plan has clock 16")


def test_unknown_bits_add_up_over_the_checks():
    value, lines = read("reset_unknown.log", UNKNOWNS)
    assert value == 20
    assert len(lines) == 2


def test_clean_reset_log_reads_zero():
    assert read("reset_clean.log", UNKNOWNS) == (0, [])


# MISSING, GARBLED OR UNFINISHED LOGS
def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="prints no 'failures = N' line"):
        read("missing.log")


def test_reset_figure_missing_from_the_logic_log_fails():
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        read("clean.log", UNKNOWNS)


@pytest.mark.parametrize("name", ["garbled_fraction.log", "garbled_word.log", "garbled_negative.log",
                                  "garbled_empty.log"])
def test_garbled_figure_fails(name):
    with pytest.raises(logic.BenchError, match="garbled"):
        read(name)


@pytest.mark.parametrize("name", ["twice_rising.log", "twice_falling.log"])
def test_figure_printed_twice_fails(name):
    with pytest.raises(logic.BenchError, match="2 times"):
        read(name)


@pytest.mark.parametrize("name", ["stopped.log", "stopped_clean.log"])
def test_log_without_finish_fails(name):
    with pytest.raises(logic.BenchError, match="stops before its"):
        read(name)


def test_count_that_disagrees_with_the_failure_lines_fails():
    with pytest.raises(logic.BenchError, match="prints failures 0 but its log names 1"):
        read("miscounted.log")


def test_count_that_disagrees_with_the_unknown_bits_fails():
    with pytest.raises(logic.BenchError, match="prints reset_unknowns 6 but its log names 3"):
        read("reset_miscounted.log", UNKNOWNS)


# SIMULATED BENCHES
def test_bench_that_runs_out_of_events_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="stops before its"):
        logic.run_bench(case_bench("stops_early"), tmp_path)


def test_bench_that_stops_on_fatal_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exits with code 1"):
        logic.run_bench(case_bench("fatal"), tmp_path)


def test_bench_that_does_not_compile_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="does not compile"):
        logic.run_bench(case_bench("broken"), tmp_path)


def test_runner_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCHES", [case_bench("one_failure"),
                                           case_bench("two_unknowns", "reset_unknowns", logic.UNKNOWN)])
    assert logic.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-2:] == ["failures = 1", "reset_unknowns = 2"]


def test_runner_exits_non_zero_on_a_broken_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCHES", [case_bench("one_failure"), case_bench("stops_early")])
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert captured.err.startswith("error: logic: stops_early stops before its")
    assert len(captured.err.splitlines()) == 1
