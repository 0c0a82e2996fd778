import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from measure import MeasureError  # noqa: E402
from model_post import (DISCHARGE, agreement, bisect, code_line, full_scale, parse_model,  # noqa: E402
                        photocurrents, slope_through_origin, transfer_parameters, transistor_reads, values)

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
VDDH = 1.8
CPD = 30e-15
GAIN = 0.26
READOUT_GAIN = 0.9
READOUT_OFFSET = -0.5


def chain(charges, kick=0.004):
    """Levels of an ideal linear pixel and readout, every pixel lifted by the same kick."""
    charges = np.asarray(charges, dtype=float)
    pd = VDD + kick - charges / CPD
    before = pd - 0.009
    after = VDDH + GAIN * (before - VDDH)
    vout = READOUT_GAIN * after + READOUT_OFFSET
    return charges, pd, before, after, after, vout


def test_slope_through_origin():
    assert slope_through_origin([1, 2, 3], [2.5, 5, 7.5]) == pytest.approx(2.5)


def test_slope_needs_points_away_from_the_origin():
    with pytest.raises(MeasureError):
        slope_through_origin([0, 0], [1, 2])
    with pytest.raises(MeasureError):
        slope_through_origin([], [])
    with pytest.raises(MeasureError):
        slope_through_origin([1, 2], [1, float("nan")])


def test_transfer_recovers_the_chain():
    result, ratio = transfer_parameters(*chain([0, 9e-15, 18e-15, 27e-15]))
    assert ratio == pytest.approx(GAIN, rel=1e-9)
    assert result["cpd"] == pytest.approx(CPD, rel=1e-9)
    assert result["gain_transfer"] == pytest.approx(GAIN, rel=1e-9)
    assert result["cs"] == pytest.approx(CPD * (1 - GAIN) / GAIN, rel=1e-9)
    assert result["readout_gain"] == pytest.approx(READOUT_GAIN, rel=1e-9)
    assert result["readout_offset"] == pytest.approx(READOUT_OFFSET, abs=1e-9)


def test_transfer_sees_a_doubled_capacitance():
    charges, pd, before, after, stored, vout = chain([0, 9e-15, 18e-15, 27e-15])
    doubled = VDD - (VDD - pd) / 2
    result, _ = transfer_parameters(charges, doubled, before, after, stored, vout)
    assert result["cpd"] == pytest.approx(2 * CPD, rel=1e-6)
    assert result["gain_transfer"] == pytest.approx(2 * GAIN, rel=1e-6)


def test_transfer_gain_follows_the_charge_when_cpd_bends():
    # pd drops 5 % less for the largest charge, as a reverse-biased junction's capacitance falls,
    # while Cs stays on its line
    charges, pd, before, after, stored, vout = chain([0, 9e-15, 18e-15, 27e-15])
    bent = pd.copy()
    bent[3] = pd[0] - 0.95 * (pd[0] - pd[3])
    result, _ = transfer_parameters(charges, bent, before, after, stored, vout)
    assert result["gain_transfer"] / result["cpd"] == pytest.approx(GAIN / CPD, rel=1e-9)


def test_transfer_needs_the_dark_pixel_first():
    charges, *levels = chain([9e-15, 0, 18e-15, 27e-15])
    with pytest.raises(MeasureError):
        transfer_parameters(charges, *levels)


def test_transfer_rejects_a_lit_pixel_above_the_dark_one():
    charges, pd, *rest = chain([0, 9e-15, 18e-15, 27e-15])
    pd = pd.copy()
    pd[2] = pd[0] + 0.01
    with pytest.raises(MeasureError):
        transfer_parameters(charges, pd, *rest)


def test_transfer_rejects_a_gain_above_one():
    charges, pd, before, after, stored, vout = chain([0, 9e-15, 18e-15, 27e-15])
    after = VDDH + 1.5 * (before - VDDH)
    with pytest.raises(MeasureError):
        transfer_parameters(charges, pd, before, after, stored, vout)


def test_transfer_rejects_short_input():
    with pytest.raises(MeasureError):
        transfer_parameters(*[values[:2] for values in chain([0, 9e-15, 18e-15])])


def test_code_line():
    offset, step = code_line([8, 24], [0.5, 0.66])
    assert offset == pytest.approx(0.42)
    assert step == pytest.approx(0.01)


def test_code_line_needs_two_codes():
    with pytest.raises(MeasureError):
        code_line([8, 8], [0.5, 0.51])
    with pytest.raises(MeasureError):
        code_line([8, 24], [0.5])


def comparator(threshold, kick=0.0):
    return lambda level: (level + kick < threshold, level + kick)


def test_bisection_finds_the_trip_and_the_kick():
    trip, kick = bisect(comparator(0.6123, kick=0.005), 0.36, 0.9, 9)
    assert trip == pytest.approx(0.6123, abs=1.2e-3)
    assert kick == pytest.approx(0.005, abs=1e-9)


def test_bisection_outside_its_range_fails():
    with pytest.raises(MeasureError):
        bisect(comparator(0.95), 0.36, 0.9, 7)
    with pytest.raises(MeasureError):
        bisect(comparator(0.30), 0.36, 0.9, 7)


def test_inverted_comparator_fails():
    with pytest.raises(MeasureError):
        bisect(lambda level: (level > 0.6, level), 0.36, 0.9, 7)


def test_discharges_land_in_their_exponents():
    # ideal pixel at vdd 1 with its trip at 0.5: the last check k at which pd lies below the trip
    tint = 1.0
    for expected, share in enumerate(DISCHARGE):
        exponent, start = 0, 0.0
        for k in (1, 2, 3):
            check = tint * (1 - 2.0 ** -k)
            level = 1 - share * (check - start) / tint
            if level < 0.5:
                exponent, start = k, check
                assert level < 0.5 - 0.06
            else:
                assert level > 0.5 + 0.06
        assert exponent == expected


def test_photocurrents_scale_with_cpd_and_vdd():
    currents = photocurrents(30e-15, 1.2, 184e-6)
    assert currents[0] == pytest.approx(DISCHARGE[0] * 30e-15 * 1.2 / 184e-6)
    assert photocurrents(60e-15, 1.2, 184e-6)[3] == pytest.approx(2 * currents[3])


def test_full_scale():
    assert full_scale({"readout_gain": 0.9, "gain_transfer": 0.25}, 1.2) == pytest.approx(8 * 0.9 * 0.25 * 1.2)


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_model_output_is_read():
    code, reads = parse_model(read_case("model_output_good.txt"))
    assert code == 18
    assert reads[0] == (0, 0, pytest.approx(0.905163))
    assert [read[0] for read in reads] == [0, 1, 2, 3, 4]
    assert [read[1] for read in reads] == [0, 1, 2, 3, 0]


def test_garbled_model_output_fails():
    with pytest.raises(MeasureError):
        parse_model(read_case("model_output_garbled.txt"))


def test_model_output_without_a_code_fails():
    text = "\n".join(line for line in read_case("model_output_good.txt").splitlines() if not line.startswith("code"))
    with pytest.raises(MeasureError):
        parse_model(text)


def test_model_output_without_reads_fails():
    with pytest.raises(MeasureError):
        parse_model("code 18\n")


def test_values_against_the_dark_row():
    reads = [(0, 0, 0.80), (1, 1, 0.85), (2, 3, 0.90), (3, 0, 0.95)]
    result = values(reads, lit=(0, 1, 2), dark=3)
    assert result[0] == (0, pytest.approx(0.15))
    assert result[1] == (1, pytest.approx(0.20))
    assert result[2] == (3, pytest.approx(0.40))


def test_values_need_every_row_once():
    with pytest.raises(MeasureError):
        values([(0, 0, 0.8), (1, 1, 0.85)], lit=(0, 1), dark=3)
    with pytest.raises(MeasureError):
        values([(0, 0, 0.8), (0, 0, 0.8), (3, 0, 0.95)], lit=(0,), dark=3)


def test_agreement_picks_the_worst_in_either_order():
    transistor = {0: (0, 0.10), 1: (1, 0.20)}
    assert agreement({0: (0, 0.11), 1: (1, 0.205)}, transistor, 2.0) == (pytest.approx(0.5), 0)
    assert agreement({0: (0, 0.105), 1: (1, 0.22)}, transistor, 2.0) == (pytest.approx(1.0), 1)


def test_agreement_needs_the_same_rows():
    with pytest.raises(MeasureError):
        agreement({0: (0, 0.1)}, {1: (0, 0.1)}, 2.0)
    with pytest.raises(MeasureError):
        agreement({0: (0, 0.1)}, {0: (0, 0.1)}, 0.0)


def bits(time, pulses, level):
    wave = np.zeros_like(time)
    for start, end in pulses:
        wave[(time >= start) & (time < end)] = level
    return wave


def reads_waves(count=3):
    # row r is read from 10 + 5r us, its mvalid in the fifth us, exp = r % 4, vout 0.9 - 0.1 r
    time = np.arange(0, 40e-6, 10e-9)
    valid = [(14e-6 + 5e-6 * r, 15e-6 + 5e-6 * r) for r in range(count)]
    rows = [(10e-6 + 5e-6 * r, 15e-6 + 5e-6 * r) for r in range(count)]
    waves = {"time": time, "v(mvalid)": bits(time, valid, VDD)}
    for bit in range(4):
        waves[f"v(row{bit})"] = bits(time, [rows[r] for r in range(count) if r >> bit & 1], VDD)
    for bit in range(2):
        waves[f"v(exp{bit})"] = bits(time, [rows[r] for r in range(count) if (r % 4) >> bit & 1], VDD)
    vout = np.full_like(time, 0.95)
    for r, (start, end) in enumerate(rows):
        vout[(time >= start) & (time < end)] = 0.9 - 0.1 * r
    waves["v(vout)"] = vout
    return waves


def test_transistor_reads():
    reads = transistor_reads(reads_waves(), VDD, 3)
    assert [read[:2] for read in reads] == [(0, 0), (1, 1), (2, 2)]
    assert [read[2] for read in reads] == [pytest.approx(0.9), pytest.approx(0.8), pytest.approx(0.7)]


def test_too_few_transistor_reads_fail():
    with pytest.raises(MeasureError):
        transistor_reads(reads_waves(2), VDD, 3)
