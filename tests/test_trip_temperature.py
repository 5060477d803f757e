import importlib.util
import re
from pathlib import Path

import matplotlib.image
import pytest

from weytrip import ngspice

from rawfile import bisection, write

spec = importlib.util.spec_from_file_location("trip_temperature", Path(__file__).parent.parent / "scripts" / "trip_temperature.py")
trip_temperature = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trip_temperature)

RESOLUTION_MV = 1e3 * 0.2 / 2 ** 9


def known_trips(process, temp):
    """Trips in V that rise with temperature, larger at ss than at ff."""
    offset = {"tt": 0.0, "ss": 4e-3, "ff": -8e-3, "sf": 2e-3, "fs": -6e-3}[process]
    return 0.1312 + offset + 5e-5 * temp, -0.1187 - offset - 5e-5 * temp


def fill(folder, **options):
    for process in trip_temperature.PROCESSES:
        for temp in trip_temperature.TEMPERATURES:
            run = trip_temperature.folder_of(folder, process, temp)
            run.mkdir(parents=True)
            write(run / "trip.raw", bisection(*known_trips(process, temp), **options))


def row(text, process, temp):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [process, f"{temp:g}"]:
            return [float(word) for word in words[2:]]
    raise AssertionError(f"no row for {process} at {temp} C")


def test_known_trips_tabulated_and_plotted(tmp_path, capsys):
    fill(tmp_path / "runs")
    picture = tmp_path / "trip.png"
    assert trip_temperature.main(["--folder", str(tmp_path / "runs"), "--read", "--plot", str(picture)]) == 0
    text = capsys.readouterr().out
    high, low, high_error, low_error = row(text, "tt", 27)
    assert high == pytest.approx(131.2 + 1.35, abs=RESOLUTION_MV)
    assert low == pytest.approx(-118.7 - 1.35, abs=RESOLUTION_MV)
    assert high_error == pytest.approx(6.2 + 1.35, abs=RESOLUTION_MV)
    assert low_error == pytest.approx(6.3 - 1.35, abs=RESOLUTION_MV)
    assert row(text, "ff", -40)[2] == pytest.approx(6.2 - 8 - 2, abs=RESOLUTION_MV)
    worst = float(re.search(r"worst error (\S+) mV", text).group(1))
    assert worst == pytest.approx(16.3, abs=RESOLUTION_MV)
    height, width = matplotlib.image.imread(picture).shape[:2]
    assert (width, height) == (800, 450)
    assert picture.stat().st_size < 100_000


def test_missing_point_fails_without_a_plot(tmp_path, capsys):
    fill(tmp_path / "runs")
    (trip_temperature.folder_of(tmp_path / "runs", "sf", 55.0) / "trip.raw").unlink()
    picture = tmp_path / "trip.png"
    assert trip_temperature.main(["--folder", str(tmp_path / "runs"), "--read", "--plot", str(picture)]) == 1
    assert "sf at 55 C: no raw file" in capsys.readouterr().err
    assert not picture.exists()


def test_garbled_point_fails(tmp_path, capsys):
    fill(tmp_path / "runs")
    path = trip_temperature.folder_of(tmp_path / "runs", "tt", -40.0) / "trip.raw"
    path.write_bytes(path.read_bytes()[:1000])
    assert trip_temperature.main(["--folder", str(tmp_path / "runs"), "--read", "--plot", str(tmp_path / "trip.png")]) == 1
    assert "tt at -40 C" in capsys.readouterr().err


def test_inverted_outputs_fail(tmp_path, capsys):
    fill(tmp_path / "runs", inverted=True)
    assert trip_temperature.main(["--folder", str(tmp_path / "runs"), "--read", "--plot", str(tmp_path / "trip.png")]) == 1
    assert "inverted" in capsys.readouterr().err


@pytest.mark.parametrize("process, passive, diode", [("sf", "typ", "tt"), ("fs", "typ", "tt"), ("ss", "wcs", "ss"),
                                                     ("ff", "bcs", "ff")])
def test_corner_libraries(process, passive, diode):
    text = ngspice.header(process, 1.2, 27.0)
    assert f"cornerMOSlv.lib mos_{process}\n" in text
    assert f"cornerRES.lib res_{passive}\n" in text
    assert f"cornerDIO.lib dio_{diode}\n" in text
