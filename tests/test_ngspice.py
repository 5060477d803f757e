import pytest

from weytrip import ngspice

HEADER = """* slow
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -40
"""


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = ngspice.mismatch(HEADER, 11)
    assert "mos_ss_mismatch" in text and "cap_wcs_mismatch" in text and "hbt_wcs_mismatch" in text
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert ".option seed=11 method=gear reltol=1e-4" in text and "seed=1 " not in text


def test_mismatch_header_without_the_libraries_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.mismatch(HEADER.replace("cornerCAP.lib cap_wcs", "other.lib cap_wcs"), 11)


def test_measured_reads_the_last_value_and_fails_without_one():
    assert ngspice.measured("gain = 1\n gain = 2.5\n", "gain") == 2.5
    with pytest.raises(ngspice.SimulationError):
        ngspice.measured("gain = nan\n", "gain")
    with pytest.raises(ngspice.SimulationError):
        ngspice.measured("offset = 1\n", "gain")


def test_header_of_a_post_script_comes_from_the_deck_that_signoff_ran(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text("* run at slow\n" + HEADER + ".include cells.spice\n.subckt top a b\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = ngspice.signoff_header()
    assert text.startswith("* slow\n.lib") and ".temp -40" in text and "subckt" not in text
    (tmp_path / "run.sp").write_text("* run at slow\nvdd a 0 1\n.include cells.spice\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.signoff_header()
    (tmp_path / "run.sp").unlink()
    with pytest.raises(ngspice.SimulationError):
        ngspice.signoff_header()
