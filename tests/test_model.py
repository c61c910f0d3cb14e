import json
import math

import pytest

from column_readout import measure, model, model_bench

NOMINAL = model.Parameters(
    k=80e-6, i_ref=6e-6, i_reset=6.5e-6, offset=50e-9, lsb=33e-9, sigma_comparator=4e-9,
    sigma_dnl=3e-9, sigma_pixel=7e-9, c_pd=33e-15, dark_current=2e-15, temperature=27.0)


def with_(**changes):
    values = {**model.asdict(NOMINAL), **changes}
    return model.Parameters(**values)


# GAIN

def test_iout_at_a_hand_worked_point():
    # sqrt(2 * 80u * 6u) = 30.984 uS; 30.984u * 0.125 - 40u * 0.125^2 = 3.8730u - 0.6250u
    assert model.iout(NOMINAL, 0.125) == pytest.approx(3.2480e-6, rel=1e-4)


def test_a_factor_of_two_in_k_moves_iout_past_the_agreement_limit():
    doubled = model.iout(with_(k=2 * NOMINAL.k), 0.125)
    assert abs(doubled / model.iout(NOMINAL, 0.125) - 1) > 0.03


def test_iout_grows_with_swing_and_bends_down():
    quarter, half = model.iout(NOMINAL, 0.0625), model.iout(NOMINAL, 0.125)
    assert 0 < quarter < half < 2 * quarter


# OFFSET AFTER CALIBRATION

@pytest.mark.parametrize("offset, code", [(50e-9, 2), (-50e-9, -2), (10e-9, 0), (5e-6, 31), (-5e-6, -32)])
def test_trim_code_is_the_nearest_within_range(offset, code):
    assert model.trim_code(offset, 33e-9) == code


def test_residual_keeps_the_sign_of_what_is_left():
    assert model.residual(NOMINAL) == pytest.approx(50e-9 - 2 * 33e-9)
    assert model.residual(with_(offset=-50e-9)) == pytest.approx(-50e-9 + 2 * 33e-9)


def test_trim_code_refuses_a_step_that_is_not_positive():
    with pytest.raises(model.ModelError):
        model.trim_code(10e-9, -33e-9)


# MISMATCH, NOISE AND DARK SIGNAL

def test_fpn_sigma_adds_terms_in_quadrature():
    quiet = with_(lsb=math.sqrt(12) * 10e-9, sigma_comparator=0.0, sigma_dnl=0.0, sigma_pixel=0.0)
    assert model.fpn_sigma(quiet) == pytest.approx(10e-9)
    assert model.fpn_sigma(with_(lsb=math.sqrt(12) * 10e-9, sigma_comparator=10e-9, sigma_dnl=0.0,
                                 sigma_pixel=0.0)) == pytest.approx(math.sqrt(2) * 10e-9)


def test_ktc_noise_of_33_ff_at_27_c():
    assert model.ktc_noise(NOMINAL) == pytest.approx(354.4e-6, rel=1e-3)


def test_dark_current_doubles_every_8_c_both_ways():
    assert model.dark_current(NOMINAL, 35.0) == pytest.approx(4e-15)
    assert model.dark_current(NOMINAL, 19.0) == pytest.approx(1e-15)


def test_shot_noise_of_a_known_charge():
    # 5 nA for 32 us is 1e6 electrons, whose shot noise is 1000 electrons on 33 fF
    quiet = with_(dark_current=0.0)
    expected = 1000 * model.CHARGE / 33e-15
    assert model.shot_noise(quiet, 5e-9 * 1.0 / 1.0, exposure=1e6 * model.CHARGE / 5e-9) == pytest.approx(expected, rel=1e-6)


# FITS

def test_square_law_fit_recovers_k_and_threshold():
    gates = [0.40 + 0.001 * index for index in range(600)]
    currents = [40e-6 * max(gate - 0.45, 0) ** 2 for gate in gates]
    fit = model.fit_square_law(gates, currents, 0.6, 0.85)
    assert fit["k"] == pytest.approx(80e-6, rel=1e-6)
    assert fit["threshold"] == pytest.approx(0.45, abs=1e-6)


def test_square_law_fit_needs_points_in_its_window():
    with pytest.raises(model.ModelError):
        model.fit_square_law([0.1, 0.2], [1e-6, 2e-6], 0.6, 0.85)


def test_sigma_of_two_values_and_of_one():
    assert model.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(model.ModelError):
        model.sigma([1.0])


def comparator_waves(change_at_edge, first=0, edges=10):
    """A 100 ns clock that falls at k * 100 ns, and an output whose decision changes 5 ns after edge k = change_at_edge."""
    times, clock, output = [], [], []
    for index in range(edges * 100 + 150):
        t = index * 1e-9
        times.append(t)
        clock.append(1.8 if index % 100 >= 50 else 0.0)
        changed = t >= change_at_edge * 100e-9 + 5e-9
        output.append(1.8 * (1 - first if changed else first))
    return times, clock, output


@pytest.mark.parametrize("first", [0, 1])
def test_first_change_finds_the_edge_in_either_direction(first):
    times, clock, output = comparator_waves(change_at_edge=6, first=first)
    found = measure.decisions(times, clock, output)
    assert found[0][1] == first
    assert measure.first_change(found) == pytest.approx(600e-9, abs=1e-9)


def test_a_decision_that_never_changes_fails():
    times, clock, output = comparator_waves(change_at_edge=99)
    with pytest.raises(measure.MeasureError):
        measure.first_change(measure.decisions(times, clock, output))


def test_decisions_refuse_waveforms_of_unequal_length():
    times, clock, output = comparator_waves(change_at_edge=6)
    with pytest.raises(measure.MeasureError):
        measure.decisions(times, clock, output[:-3])


# PARAMETER FILES

def test_parameters_survive_a_save_and_load(tmp_path):
    path = tmp_path / "model_parameters.json"
    model.save(NOMINAL, path)
    assert model.load(path) == NOMINAL


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]"])
def test_a_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.load(path)


@pytest.mark.parametrize("change", [{"k": "80u"}, {"c_pd": -1e-15}, {"lsb": 0}, {"sigma_pixel": float("nan")}])
def test_a_bad_parameter_fails(tmp_path, change):
    values = {**model.asdict(NOMINAL), **change}
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_a_missing_parameter_fails(tmp_path):
    values = model.asdict(NOMINAL)
    del values["lsb"]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_records_print_every_table(tmp_path):
    text = model.records(NOMINAL)
    for title in ("# transfer", "# noise against signal", "# dark signal", "# column FPN"):
        assert title in text


# MODEL BENCH

def test_bench_figures_are_read_and_required():
    log = "pd_reset = 8.5e-01\nnoise\noffset_na            =  -1.9e+00\n"
    assert model_bench.figures(log, ["pd_reset", "offset_na"]) == {"pd_reset": 0.85, "offset_na": -1.9}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures(log, ["pd_reset", "lsb_na"])


def test_a_garbled_bench_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("lsb_na = 3.3e+0x1\n", ["lsb_na"])


@pytest.mark.parametrize("code, bits", [(0, "000000"), (-32, "100000"), (31, "011111"), (-1, "111111")])
def test_code_bits_are_twos_complement(code, bits):
    found = model_bench.code_bits(code)
    assert "".join(str(found[f"b{bit}"]) for bit in range(5, -1, -1)) == bits


def test_code_bits_refuse_a_code_out_of_range():
    with pytest.raises(model_bench.BenchError):
        model_bench.code_bits(32)


def test_inline_drops_built_cells_and_model_library(tmp_path):
    deck = tmp_path / "deck.sp"
    (tmp_path / "part.spice").write_text(".subckt part A\n.ends\n")
    deck.write_text("Title\n.lib /somewhere/models.lib tt\n.include part.spice\n"
                    f".include {model_bench.ROOT}/build/netlist/pixel.spice\n.param vdd=1.8\n.end\n")
    lines = model_bench.inline(deck)
    assert lines == ["Title", ".subckt part A", ".ends"]


def test_inline_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include nowhere.spice\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.inline(deck)


def test_mismatch_header_needs_its_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 reltol=1e-4\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(header, tmp_path, 3)
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    text = model_bench.mismatch_header(header, tmp_path, 3).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "seed=3" in text
