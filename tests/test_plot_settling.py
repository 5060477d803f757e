import importlib.util
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from rawfile import RESIDUE_NAMES, chain, residue_bench, write

spec = importlib.util.spec_from_file_location("plot_settling", Path(__file__).parent.parent / "scripts" / "plot_settling.py")
plot_settling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_settling)


def stage(volts, digit):
    return 1.998 * volts - digit * 0.999 * 0.5


def test_png_is_written_at_its_size(tmp_path):
    path, out = tmp_path / "residue.raw", tmp_path / "settling.png"
    write(path, [residue_bench(chain(stage, -0.14, (-1, 0, 1)) + chain(stage, 0.14, (1, 0, -1)))], names=RESIDUE_NAMES)
    assert plot_settling.main(["--raw", str(path), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = (int.from_bytes(out.read_bytes()[offset:offset + 4], "big") for offset in (16, 20))
    assert (width, height) == (800, 450)


def test_traces_end_before_p2e_falls(tmp_path):
    path = tmp_path / "residue.raw"
    write(path, [residue_bench(chain(stage, 0.2, (0, 1)))], names=RESIDUE_NAMES)
    found, shown = plot_settling.traces(path)
    assert len(shown) == 2
    for point, since, wave, final in shown:
        assert since[-1] < 0.5e-6 - plot_settling.EDGE
        assert abs(final - point.residue) < 1e-6


def test_missing_raw_file_fails(tmp_path, capsys):
    assert plot_settling.main(["--raw", str(tmp_path / "absent.raw"), "--out", str(tmp_path / "out.png")]) == 1
    assert "no raw file" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
