import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from weytrip.ngspice import measured

BENCH = Path(__file__).resolve().parent.parent / "benches" / "gain.sp"
A0 = 10 ** (70 / 20)
END_GAIN = 1000.0

# Stage whose output follows the staircase exactly and whose input is vod / A0 + c vod^5, so the
# incremental gain falls from 70 dB at midscale to exactly 60 dB at each end of +/-0.5 V.
STAGE = """
.subckt stage outp outn sump sumn stair
bop outp 0 v=0.6-v(stair)/2
bon outn 0 v=0.6+v(stair)/2
bod od 0 v=v(outp)-v(outn)
bid id 0 v={sign}*(v(od)/{a0}+{c}*v(od)*v(od)*v(od)*v(od)*v(od))
bsp sump 0 v=0.2-v(id)/2
bsn sumn 0 v=0.2+v(id)/2
vsource sourcep 0 1.05
vfold foldp 0 0.15
.ends
"""


def bench_parts(bench=BENCH):
    text = bench.read_text()
    stair = re.search(r"(?ms)^vstair .*?(?=^[^+])", text)
    control = re.search(r"(?ms)^\.control$.*^\.endc$", text)
    if not stair or not control:
        raise AssertionError("benches/gain.sp has no staircase or no control block")
    return stair[0], control[0]


def run_bench(tmp_path, c, sign=1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    stair, control = bench_parts()
    deck = ("gain bench control block on a stage of known gain\n" + STAGE.format(a0=A0, c=c, sign=sign) + stair
            + "vdda vdda 0 1.2\nxota outp outn sump sumn stair stage\n" + control + "\n.end\n")
    (tmp_path / "gain.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "gain.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return lambda name: measured(done.stdout, name, "the gain bench's control block")


def end_coefficient(end_gain):
    return (1 / end_gain - 1 / A0) / (5 * 0.5 ** 4)


def test_least_gain_is_the_incremental_gain_at_the_end_of_the_range(tmp_path):
    figure = run_bench(tmp_path, end_coefficient(END_GAIN))
    assert figure("min_gain_db") == pytest.approx(60.0, abs=0.05)
    assert figure("upper_end_db") == pytest.approx(60.0, abs=0.05)
    assert figure("lower_end_db") == pytest.approx(60.0, abs=0.05)
    # the secant over the last 10 mV reads the gain at 0.495 V, 0.24 dB higher
    secant = 20 * math.log10(1 / (1 / A0 + 5 * end_coefficient(END_GAIN) * 0.495 ** 4))
    assert figure("upper_step_db") == pytest.approx(secant, abs=0.05)
    assert figure("middle_db") == pytest.approx(70.0, abs=0.05)


def test_half_the_gain_reads_6_db_lower(tmp_path):
    figure = run_bench(tmp_path, end_coefficient(END_GAIN / 2))
    assert figure("min_gain_db") == pytest.approx(60.0 - 20 * math.log10(2), abs=0.05)


def test_inverted_input_gives_the_same_magnitude(tmp_path):
    figure = run_bench(tmp_path, end_coefficient(END_GAIN), sign=-1)
    assert figure("min_gain_db") == pytest.approx(60.0, abs=0.05)


def test_bench_without_its_control_block_fails(tmp_path):
    garbled = tmp_path / "gain.sp"
    garbled.write_text(BENCH.read_text().replace(".control", "* control"))
    with pytest.raises(AssertionError):
        bench_parts(garbled)
