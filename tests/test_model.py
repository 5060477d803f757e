import math

import pytest

from weytrip import model, spectrum

IDEAL = {"gain": 2.0, "dac_step": 1.0, "offset": 0.0, "hold_gain": 1.0, "threshold_hi": 0.125, "threshold_lo": -0.125}


def blocks(**changes):
    figures = dict(temp=27.0, trip_hi_error_mv=0.0, trip_lo_error_mv=0.0, ota_gain_db=60.0, stage_gain=2.0,
                   dac_step=1.0, offset_mv=0.0, ota_noise_uv=0.0)
    figures.update(changes)
    return model.Blocks(**figures)


def test_noise_estimate_is_two_kt_over_c_and_the_ota():
    quiet, residue = model.noise_estimate(blocks())
    assert 1e6 * quiet == pytest.approx(91.0, abs=0.5)
    _, residue = model.noise_estimate(blocks(ota_noise_uv=100.0))
    assert 1e6 * residue == pytest.approx(math.hypot(100.0, 1e6 * quiet), rel=1e-6)


def test_parameters_take_the_sign_of_each_trip_error():
    values = model.plusargs(blocks(trip_hi_error_mv=10.0, trip_lo_error_mv=-5.0, offset_mv=2.0), noise=False)
    assert values["threshold_hi"] == pytest.approx(0.135)
    assert values["threshold_lo"] == pytest.approx(-0.130)
    assert values["offset"] == pytest.approx(0.002)
    assert values["hold_gain"] == pytest.approx(1 / (1 + 1 / 900))
    assert "noise_input" not in values


@pytest.fixture
def folder(tmp_path):
    if not model.BINARY.is_file():
        pytest.fail(f"no model binary {model.BINARY}; run make first")
    return tmp_path


def test_ideal_stage_gives_the_sndr_of_an_ideal_quantiser(folder):
    rows = model.simulate(IDEAL, folder)
    assert spectrum.sndr(rows[:, 1], model.CYCLES) == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.3)


@pytest.mark.parametrize("volts", [-0.47168, -0.13184, 0.03418, 0.29004, 0.45605])
def test_ideal_stage_converts_dc_to_the_ideal_code(folder, volts):
    rows = model.simulate(IDEAL, folder, dc=volts, samples=1)
    assert abs(rows[0, 1] - math.floor(256 * (volts / 0.5 + 1))) <= 1


def test_stage_gain_error_lowers_the_sndr(folder):
    rows = model.simulate(dict(IDEAL, gain=1.98), folder)
    assert spectrum.sndr(rows[:, 1], model.CYCLES) < 51.0


def test_dac_step_follows_the_selects(folder):
    # an input just above +VREF/4 takes digit +1; a DAC step of 0.9 leaves a residue 50 mV high
    low = model.simulate(dict(IDEAL, dac_step=0.9), folder, dc=0.2, samples=1)[0, 1]
    assert low > model.simulate(IDEAL, folder, dc=0.2, samples=1)[0, 1] + 10
