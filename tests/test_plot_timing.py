import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rawfile import write

spec = importlib.util.spec_from_file_location("plot_timing", Path(__file__).parent.parent / "scripts" / "plot_timing.py")
plot_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_timing)

NAMES = ("time",) + plot_timing.SIGNALS + ("v(code)",)
BENCH = Path(__file__).parent.parent / "benches" / "convert.sp"


def conversion(path, code, end=11.7e-6):
    """A conversion whose code steps from 0 to its value at 11.5 us."""
    time = np.linspace(0, end, 2001)
    clock = 1.2 * (np.mod(time, 1e-6) < 0.5e-6)
    columns = [time, clock, 0 * time, 0 * time, 0.6 + 0.1 * clock, 0.6 - 0.1 * clock, 1.2 * (time > 11.5e-6),
               code * (time > 11.5e-6)]
    write(path, [np.column_stack(columns)], names=NAMES)


def test_deck_saves_clk_and_writes_every_saved_vector_once():
    text = plot_timing.timing_deck(BENCH)
    lines = text.split("\n")
    save = next(line for line in lines if line.startswith(".save "))
    assert save.endswith(" v(clk)") and "v(xdut.outp)" in save
    assert [line for line in lines if line.startswith("write ")] == ["write conversion.raw"]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert text.count("meas tran") == BENCH.read_text().count("meas tran")


def test_deck_with_two_transients_is_refused(tmp_path):
    deck = tmp_path / "convert.sp"
    deck.write_text(BENCH.read_text().replace("\ntran ", "\ntran 1n 1u\ntran ", 1))
    with pytest.raises(plot_timing.TimingError, match="2 tran"):
        plot_timing.timing_deck(deck)


def test_code_read_and_plot_written(tmp_path, capsys):
    conversion(tmp_path / "conversion.raw", 404)
    picture = tmp_path / "timing.png"
    assert plot_timing.main(["--raw", str(tmp_path / "conversion.raw"), "--plot", str(picture)]) == 0
    assert "code 404, ideal 404" in capsys.readouterr().out
    assert 0 < picture.stat().st_size < 100_000


def test_run_ending_before_the_code_fails(tmp_path, capsys):
    conversion(tmp_path / "conversion.raw", 404, end=11.0e-6)
    assert plot_timing.main(["--raw", str(tmp_path / "conversion.raw"), "--plot", str(tmp_path / "timing.png")]) == 1
    assert "before the code is out" in capsys.readouterr().err
    assert not (tmp_path / "timing.png").exists()


def test_missing_raw_file_fails(tmp_path, capsys):
    assert plot_timing.main(["--raw", str(tmp_path / "absent.raw"), "--plot", str(tmp_path / "timing.png")]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_garbled_raw_file_fails(tmp_path, capsys):
    path = tmp_path / "conversion.raw"
    conversion(path, 404)
    path.write_bytes(path.read_bytes()[:5000])
    assert plot_timing.main(["--raw", str(path), "--plot", str(tmp_path / "timing.png")]) == 1
    assert "plot_timing:" in capsys.readouterr().err
