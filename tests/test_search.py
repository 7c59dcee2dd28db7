"""Trim search tests"""

import pytest

from tvfc import search


class LinearCount:
    """Count that rises by a fixed step per code, and a record of the codes measured."""

    def __init__(self, base, step):
        self.base = base
        self.step = step
        self.measured = []

    def __call__(self, code):
        assert 0 <= code < 2**search.BITS
        self.measured.append(code)
        return self.base + self.step * code


def test_count_of_frequency():
    assert search.count_of(1.0e6) == pytest.approx(512.0, rel=1e-12)
    assert search.count_of(2.0e6) == pytest.approx(256.0, rel=1e-12)
    assert search.count_of(1.0e6, clock_hz=16.0e6, periods=4) == pytest.approx(128.0, rel=1e-12)


@pytest.mark.parametrize("frequency", [0.0, -1.0e6])
def test_count_of_invalid_frequency_fails(frequency):
    with pytest.raises(ValueError):
        search.count_of(frequency)


def test_count_of_nan_fails():
    with pytest.raises(ValueError):
        search.count_of(float("nan"))


def test_all_bits_dropped():
    measure = LinearCount(600.0, 2.0)
    code, counts = search.trim_search(measure)
    assert code == 0
    assert measure.measured == [16, 8, 4, 2, 1, 0]
    assert counts[0] == 600.0


def test_all_bits_kept():
    measure = LinearCount(400.0, 2.0)
    code, counts = search.trim_search(measure)
    assert code == 31
    assert measure.measured == [16, 24, 28, 30, 31]
    assert counts == {16: 432.0, 24: 448.0, 28: 456.0, 30: 460.0, 31: 462.0}


def test_exact_mid_code():
    # code 14 gives exactly the target count
    measure = LinearCount(400.0, 8.0)
    code, counts = search.trim_search(measure)
    assert code == 14
    assert counts[14] == 512.0
    assert measure.measured == [16, 8, 12, 14, 15]


def test_tie_holds_lower_code():
    # codes 20 and 21 sit 2 counts either side of the target
    measure = LinearCount(510.0 - 4.0 * 20, 4.0)
    code, counts = search.trim_search(measure)
    assert counts[20] == 510.0 and counts[21] == 514.0
    assert code == 20


@pytest.mark.parametrize("offset, expected", [(1.0, 9), (3.0, 10)])
def test_nearer_of_two_codes_is_held(offset, expected):
    # the target lies between codes 9 and 10, nearer one or the other
    measure = LinearCount(512.0 - offset - 4.0 * 9, 4.0)
    code, counts = search.trim_search(measure)
    assert counts[9] < 512.0 < counts[10]
    assert code == expected


def test_upper_code_held_when_bit_zero_was_kept():
    # the search keeps bit 0 at code 11, and code 12 was measured earlier and lies nearer
    measure = LinearCount(512.0 - 3.5 - 4.0 * 11, 4.0)
    code, _ = search.trim_search(measure)
    assert measure.measured == [16, 8, 12, 10, 11]
    assert code == 12


def test_other_target_and_width():
    measure = LinearCount(100.0, 10.0)
    code, _ = search.trim_search(measure, target_count=153.0, bits=3)
    assert measure.measured == [4, 6, 5]
    assert code == 5


def test_from_frequency_model():
    # frequency falls by 1 % a code from 1.16 MHz, so code 15 lands nearest 1 MHz
    def count(code):
        return search.count_of(1.16e6 * 0.99**code)

    code, counts = search.trim_search(count)
    best = min(range(32), key=lambda trial: abs(count(trial) - 512.0))
    assert code == best == 15


def test_failed_measure_fails_search():
    def measure(code):
        raise ValueError("no edges")

    with pytest.raises(ValueError):
        search.trim_search(measure)


# Predicted search, confirmed on the counts

class CapacitorCount:
    """Count proportional to base + code + parasitic units, with the runs that asked for it."""

    def __init__(self, scale, base=48, parasitic=0.0):
        self.scale = scale
        self.base = base
        self.parasitic = parasitic
        self.runs = []

    def __call__(self, codes):
        self.runs.append(list(codes))
        return {code: self.scale * (self.base + code + self.parasitic) for code in codes}


@pytest.mark.parametrize("scale", [6.0, 7.2, 8.0, 8.26, 8.4, 9.5, 10.2, 11.0])
@pytest.mark.parametrize("parasitic", [0.0, 1.5, -1.0])
def test_confirmed_search_holds_what_the_sar_holds(scale, parasitic):
    model = CapacitorCount(scale, parasitic=parasitic)
    held, counts = search.confirmed_search(model, base=48)
    expected, _ = search.trim_search(lambda code: model([code])[code])
    print(f"scale {scale}, parasitic {parasitic}: held {held}, runs {model.runs[:4]}")
    assert held == expected
    assert counts[held] == model([held])[held]


def test_confirmed_search_takes_two_runs_when_the_prediction_holds():
    model = CapacitorCount(512 / 62.4)
    held, _ = search.confirmed_search(model, base=48)
    assert held == 14
    assert model.runs == [[16], [14, 15]]


def test_confirmed_search_corrects_a_wrong_base():
    # a base of 30 units where the array has 48 predicts code 7 for code 4
    model = CapacitorCount(512 / 52.2)
    held, _ = search.confirmed_search(model, base=30)
    assert held == 4
    assert len(model.runs) > 2


def test_confirmed_search_at_the_ends():
    low = CapacitorCount(12.0)
    assert search.confirmed_search(low, base=48)[0] == 0
    high = CapacitorCount(5.0)
    assert search.confirmed_search(high, base=48)[0] == 31
    assert [31] in high.runs or any(31 in run for run in high.runs)


def test_confirmed_search_that_never_settles_fails():
    # counts that fall with the code send the search back and forth
    def falling(codes):
        return {code: 600.0 - 10.0 * code for code in codes}

    with pytest.raises(ValueError):
        search.confirmed_search(falling, base=48, runs=4)


def test_predict_clips_to_the_range():
    assert search.predict(2000.0, 48) == 0
    assert search.predict(100.0, 48) == 31
    assert search.predict(512.0, 48) == 16


def test_base_units_from_schematic(tmp_path):
    path = tmp_path / "trim.sch"
    path.write_text("C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CB model=cap_cmim w=11.55u l=11.55u m=49 spiceprefix=X}\n")
    assert search.base_units(path) == 49
    path.write_text("C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C0 m=1}\n")
    with pytest.raises(ValueError):
        search.base_units(path)


@pytest.mark.parametrize("guess", [0, 4, 13, 14, 20, 30, 31])
@pytest.mark.parametrize("scale", [7.2, 8.26, 10.2])
def test_guessed_search_holds_what_the_sar_holds(guess, scale):
    model = CapacitorCount(scale, parasitic=1.0)
    held, _ = search.confirmed_search(model, base=48, guess=guess)
    expected, _ = search.trim_search(lambda code: model([code])[code])
    assert held == expected


def test_right_guess_takes_one_run():
    model = CapacitorCount(512 / 62.4)
    held, _ = search.confirmed_search(model, base=48, guess=14)
    assert held == 14
    assert model.runs == [[14, 15]]
