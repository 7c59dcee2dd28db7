"""Tests of the model's parameter fits and its search"""

import numpy as np
import pytest

from tvfc import model, network


# Parameter fits on known answers

def test_amplifier_offset_and_gain_from_loads():
    vin, vos, gain = 0.65, -0.43e-3, 2250.0
    loads = [10.78e3, 5.0e3, 20.0e3, 33.0e3]
    points = []
    for rx in loads:
        g = float(network.gain(rx))
        points.append((rx, (vin + vos) * g / (1 + g / gain)))
    found_vos, found_gain = model.fit_amplifier(vin, points)
    assert found_vos == pytest.approx(vos, rel=1e-6)
    assert found_gain == pytest.approx(gain, rel=1e-6)


def test_amplifier_fit_with_swapped_columns_misses():
    vin = 0.65
    points = [(rx, vin * float(network.gain(rx))) for rx in (10.78e3, 5.0e3, 20.0e3)]
    found_vos, _ = model.fit_amplifier(vin, points)
    assert found_vos == pytest.approx(0.0, abs=1e-9)
    swapped = [(vout, rx) for rx, vout in points]
    assert model.fit_amplifier(vin, swapped)[0] != pytest.approx(0.0, abs=1e-3)


def test_line_fit_keeps_slope_and_intercept_apart():
    slope, intercept = model.fit_line([1.1, 1.8, 2.5], [1.1 * 0.9997 - 7e-4, 1.8 * 0.9997 - 7e-4, 2.5 * 0.9997 - 7e-4])
    assert slope == pytest.approx(0.9997, rel=1e-9)
    assert intercept == pytest.approx(-7e-4, rel=1e-6)


def test_series_resistance_of_known_array():
    capacitance = np.array([9.97e-12, 10.8e-12, 13.1e-12])
    rz1, q = 510.0, 6.6e-20
    found = model.fit_series_resistance(capacitance, rz1 + q / capacitance**2)
    assert found == pytest.approx((rz1, q), rel=1e-6)


def test_series_resistance_with_codes_reversed_misses():
    capacitance = np.array([9.97e-12, 10.8e-12, 13.1e-12])
    resistance = 510.0 + 6.6e-20 / capacitance**2
    rz1, _ = model.fit_series_resistance(capacitance[::-1], resistance)
    assert rz1 != pytest.approx(510.0, rel=0.01)


# Figures of ngspice and model logs

def test_figures_read_name_value_lines_and_skip_text():
    text = "rs = 49998.1\nvout_ref = 2.01E+00\nnote = none\ny_100k_3 = 6.44853E-06\nrs = 50001\n"
    found = model.figures(text)
    assert found == {"rs": 50001.0, "vout_ref": 2.01, "y_100k_3": 6.44853e-06}


def test_saved_parameters_from_a_wake_log(tmp_path):
    log = tmp_path / "model_scaled.log"
    log.write_text("vvp -n build/rtl/tvfc_model_tb.vvp +c_base=9.65e-12 +scale=0.9859 +points=/tmp/p.txt\ncode = 13\n")
    assert model.saved_parameters(log) == {"c_base": 9.65e-12, "scale": 0.9859}
    log.write_text("vvp -n build/rtl/tvfc_model_tb.vvp\n")
    with pytest.raises(model.ModelError):
        model.saved_parameters(log)


def test_nominal_header_drops_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /opt/pdk/models/cornerMOShv.lib mos_tt_mismatch\n.option seed=7 temp=27\n")
    path = model.nominal_header(header, tmp_path)
    text = open(path).read()
    assert ".lib /opt/pdk/models/cornerMOShv.lib mos_tt\n" in text
    assert "seed" not in text and "temp=27" in text


# The model's search, scaled by one transistor run

class FakeCorner:
    """A corner whose transistors run at a known fraction of the model's frequency."""

    def __init__(self, folder, header, ratio):
        self.folder, self.header, self.netlist, self.vdd = folder, str(header), "cells.spice", 3.3
        self.ratio = ratio
        self.runs = []

    def frequencies(self, name, tth, steps, periods=8, vdd=None):
        self.runs.append((name, self.header, [code for _, code in steps]))
        return [self.ratio * model_hz(code, 1.0) for _, code in steps]


def model_hz(code, scale):
    return scale * 74.0e6 / (60 + code)


def fake_wake(folder, parameters, points=(), trace=None, name="model"):
    hz = {code: model_hz(code, parameters["scale"]) for code in range(32)}
    code = min(hz, key=lambda trial: abs(hz[trial] - 1.0e6))
    found = {f"ref_hz_{trial}": value for trial, value in hz.items()}
    found.update(code=code, ref_count=round(512 * 1.0e6 / hz[code]))
    return found


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "block_parameters", lambda folder, header, netlist, vdd: {"c_base": 9.65e-12})
    monkeypatch.setattr(model, "wake", fake_wake)
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt_mismatch\n.option seed=3\n")
    return FakeCorner(tmp_path, header, 0.98)


def test_search_scales_the_model_to_the_transient_at_its_own_code(corner):
    found = model.search(corner)
    assert found.unscaled_code == 14
    assert corner.runs == [("reference_14", corner.header, [14])]
    assert found.parameters["scale"] == pytest.approx(0.98)
    # 72.52 MHz / (60 + code) is nearest 1 MHz at code 13
    assert found.code == 13


def test_search_counts_the_neighbour_when_asked(corner):
    found = model.search(corner, neighbour=True)
    assert corner.runs[0][2] == [14, 15]
    assert found.neighbour == {15: pytest.approx(0.98 * model_hz(15, 1.0))}


def test_mismatch_sample_searches_on_the_nominal_header(corner):
    model.search(corner, nominal=True)
    assert corner.runs[0][1].endswith("header_nominal.spice")
    assert corner.header.endswith("header.spice")
