"""Reference count and trim array tests"""

import pytest

from tvfc import search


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


def test_base_units_from_schematic(tmp_path):
    path = tmp_path / "trim.sch"
    path.write_text("C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CB model=cap_cmim w=11.55u l=11.55u m=49 spiceprefix=X}\n")
    assert search.base_units(path) == 49
    path.write_text("C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C0 m=1}\n")
    with pytest.raises(ValueError):
        search.base_units(path)
