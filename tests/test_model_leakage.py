import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import MeasureError  # noqa: E402
from model_records import (leakage_currents, leakage_deck, leakage_errors, leakage_figures,  # noqa: E402
                           read_leakage_run, spice_number)

CASES = os.path.join(os.path.dirname(__file__), "cases")
FIGURES = {"pd_gain_fc": 0.04, "cs_loss_fc": 3.0, "pd_total_error_mv_cleared": 9.0, "cpd_ff": 35.0}
TIMES = {"release_pd": 1e-3, "next_pd": 3e-3, "cleared_cs": 1e-3, "next_cs": 5e-3,
         "start_cleared": 0.0, "check_cleared": 10e-3}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_folder(tmp_path, log="leakage_log_good.txt", deck="leakage_deck_good.sp"):
    (tmp_path / "run.log").write_text(case(log))
    (tmp_path / "run.sp").write_text(deck if "\n" in deck else case(deck))
    return str(tmp_path)


def test_spice_numbers():
    assert spice_number("16537.1u") == pytest.approx(16537.1e-6)
    assert spice_number("24781U") == pytest.approx(24781e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("1.5e-3") == pytest.approx(1.5e-3)
    assert spice_number("70") == 70
    for text in ("", "u", "3x", "1..2"):
        with pytest.raises(MeasureError):
            spice_number(text)


def test_figures_of_the_run_log():
    figures = leakage_figures(case("leakage_log_good.txt"))
    assert figures == pytest.approx({"pd_gain_fc": 0.0403204, "cs_loss_fc": 3.01215,
                                     "pd_total_error_mv_cleared": 9.12073, "cpd_ff": 34.9262})


def test_garbled_missing_or_repeated_figures_fail():
    with pytest.raises(MeasureError):
        leakage_figures(case("leakage_log_garbled.txt"))
    good = case("leakage_log_good.txt")
    with pytest.raises(MeasureError):
        leakage_figures(good.replace("cs_loss_fc", "cs_lost_fc"))
    with pytest.raises(MeasureError):
        leakage_figures(good + "pd_gain_fc = 0.05\n")
    with pytest.raises(MeasureError):
        leakage_figures(good.replace("pd_gain_fc = 0.0403204", "pd_gain_fc = nan"))


def test_deck_gives_its_measure_times():
    temperature, vdd, times = leakage_deck(case("leakage_deck_good.sp"))
    assert temperature == 70
    assert vdd == pytest.approx(1.32)
    assert times["release_pd"] == pytest.approx(16537.1e-6)
    assert times["next_pd"] == pytest.approx(24781e-6)
    assert times["cleared_cs"] == pytest.approx(16554.1e-6)
    assert times["start_cleared"] == pytest.approx(37.1e-6)


def test_deck_without_temperature_or_with_a_repeated_measure_fails():
    deck = case("leakage_deck_good.sp")
    with pytest.raises(MeasureError):
        leakage_deck(deck.replace(".temp 70\n", ""))
    with pytest.raises(MeasureError):
        leakage_deck(deck + "meas tran next_pd find v(pd_cleared) at=20000u\n")


def test_currents_take_each_figure_over_its_own_interval():
    currents, intervals = leakage_currents(FIGURES, TIMES)
    assert intervals == pytest.approx({"pd": 2e-3, "cs": 4e-3, "frame_start": 10e-3})
    assert currents["pd"] == pytest.approx(0.04e-15 / 2e-3)
    assert currents["cs"] == pytest.approx(3e-15 / 4e-3)
    assert currents["frame_start"] == pytest.approx(9e-3 * 35e-15 / 10e-3)


def test_reversed_or_missing_interval_fails():
    with pytest.raises(MeasureError):
        leakage_currents(FIGURES, {**TIMES, "release_pd": 4e-3})
    times = dict(TIMES)
    del times["next_cs"]
    with pytest.raises(MeasureError):
        leakage_currents(FIGURES, times)


def test_run_folder_of_the_leakage_bench(tmp_path):
    vdd, currents, intervals = read_leakage_run(run_folder(tmp_path))
    assert vdd == pytest.approx(1.32)
    assert intervals["pd"] == pytest.approx(8243.9e-6)
    assert intervals["cs"] == pytest.approx(8226.9e-6)
    assert currents["pd"] == pytest.approx(0.0403204e-15 / 8243.9e-6)
    assert currents["cs"] == pytest.approx(3.01215e-15 / 8226.9e-6)


def test_run_at_another_temperature_or_without_its_files_fails(tmp_path):
    deck = case("leakage_deck_good.sp").replace(".temp 70", ".temp 27")
    with pytest.raises(MeasureError):
        read_leakage_run(run_folder(tmp_path, deck=deck))
    with pytest.raises(MeasureError):
        read_leakage_run(str(tmp_path / "absent"))


def test_errors_keep_their_sign_and_scale():
    reference = {0: (0, 0.100), 3: (3, 1.800)}
    leaky = {0: (0, 0.099), 3: (3, 1.826)}
    errors = leakage_errors(reference, leaky, scale=2.0)
    assert errors[0] == pytest.approx((0, 0, -0.001, -0.05))
    assert errors[3] == pytest.approx((3, 3, 0.026, 1.3))
    errors = leakage_errors(leaky, reference, scale=2.0)
    assert errors[3] == pytest.approx((3, 3, -0.026, -1.3))


def test_errors_show_a_moved_exponent_and_need_the_same_rows():
    errors = leakage_errors({1: (1, 0.4)}, {1: (2, 0.5)}, scale=1.0)
    assert errors[1][:2] == (1, 2)
    with pytest.raises(MeasureError):
        leakage_errors({0: (0, 0.1)}, {1: (0, 0.1)}, scale=1.0)
    with pytest.raises(MeasureError):
        leakage_errors({0: (0, 0.1)}, {0: (0, 0.1)}, scale=0.0)


def test_deck_with_two_supplies_fails():
    with pytest.raises(MeasureError):
        leakage_deck(case("leakage_deck_good.sp") + ".param vdd=1.2\n")
