import numpy as np
import pytest

from weytrip import raw, trip

from rawfile import bisection, decision, write

RESOLUTION = 0.2 / 2 ** 9


def extracted(tmp_path, plots, name="trip.raw", ascii=False):
    path = tmp_path / name
    write(path, plots, ascii)
    return trip.trips(raw.read(path))


def test_known_thresholds(tmp_path):
    found = extracted(tmp_path, bisection(0.1312, -0.1189))
    assert found["hi"].volts == pytest.approx(0.1312, abs=RESOLUTION)
    assert found["lo"].volts == pytest.approx(-0.1189, abs=RESOLUTION)
    assert found["hi"].polarity == found["lo"].polarity == 1
    table = trip.errors(found)
    assert table["hi"] == pytest.approx(6.2, abs=0.5)
    assert table["lo"] == pytest.approx(6.1, abs=0.5)


def test_ascii_raw_reads_the_same(tmp_path):
    plots = bisection(0.1100, -0.1400)
    binary = extracted(tmp_path, plots, "binary.raw")
    text = extracted(tmp_path, plots, "ascii.raw", ascii=True)
    for name in ("hi", "lo"):
        assert binary[name].volts == pytest.approx(text[name].volts, abs=1e-12)


def test_input_read_at_rising_lat(tmp_path):
    found = extracted(tmp_path, bisection(0.150, -0.100))
    assert found["hi"].volts == pytest.approx(0.150, abs=RESOLUTION)
    assert found["lo"].volts == pytest.approx(-0.100, abs=RESOLUTION)


def test_inverted_outputs_are_refused(tmp_path, capsys):
    found = extracted(tmp_path, bisection(0.1312, -0.1189, inverted=True))
    assert found["hi"].polarity == found["lo"].polarity == -1
    assert found["hi"].volts == pytest.approx(0.1312, abs=RESOLUTION)
    with pytest.raises(trip.TripError, match="inverted"):
        trip.report(found, 0.5)


def test_swapped_outputs_show_as_large_errors(tmp_path):
    table = trip.errors(extracted(tmp_path, bisection(0.1312, -0.1189, swapped=True)))
    assert table["hi"] == pytest.approx(-118.9 - 125, abs=0.5)
    assert table["lo"] == pytest.approx(131.2 + 125, abs=0.5)


@pytest.mark.parametrize("hi, lo, worst", [(10.0, -30.0, -30.0), (-30.0, 10.0, -30.0), (25.0, -5.0, 25.0), (-5.0, 25.0, 25.0)])
def test_worst_error_in_both_orders(hi, lo, worst):
    found = {"hi": trip.Trip(0.125 + hi / 1e3, 1, 0, 0), "lo": trip.Trip(-0.125 + lo / 1e3, 1, 0, 0)}
    assert trip.errors(found)["worst"] == pytest.approx(worst)


def test_decisions_that_change_twice_fail():
    inputs = np.array([0.10, 0.12, 0.14, 0.16])
    with pytest.raises(trip.TripError, match="2 times"):
        trip.threshold(inputs, [0, 1, 0, 0])


def test_no_trip_inside_the_bracket_fails():
    with pytest.raises(trip.TripError, match="no trip point"):
        trip.threshold(np.array([0.10, 0.12]), [1, 1])


def test_plot_ending_before_the_decision_fails(tmp_path):
    path = tmp_path / "short.raw"
    write(path, [decision(0.13, 0.125, -0.125, end=1.010e-6)])
    with pytest.raises(trip.TripError, match="short of the decision"):
        trip.trips(raw.read(path))


def test_missing_raw_file_fails(tmp_path, capsys):
    assert trip.main(["--raw", str(tmp_path / "absent.raw")]) == 1
    assert "no raw file" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["cut", "header"])
def test_garbled_raw_file_fails(tmp_path, capsys, damage):
    path = tmp_path / "trip.raw"
    write(path, bisection(0.125, -0.125))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 3] if damage == "cut" else data.replace(b"No. Points:", b"No. Pts:", 1))
    assert trip.main(["--raw", str(path)]) == 1
    assert "trip:" in capsys.readouterr().err


def test_garbled_case_file_fails(capsys):
    from pathlib import Path
    path = Path(__file__).parent / "cases" / "garbled_trip.txt"
    assert path.is_file(), "the case file must exist, or the test would pass on a missing file"
    assert trip.main(["--raw", str(path)]) == 1
    assert "trip:" in capsys.readouterr().err


def test_report_prints_figures(tmp_path, capsys):
    path = tmp_path / "trip.raw"
    write(path, bisection(0.1312, -0.1189))
    assert trip.main(["--raw", str(path)]) == 0
    text = capsys.readouterr().out
    assert "hi_error_mv = 6." in text and "lo_error_mv = 6." in text
