# ------------------------------------------------------------------------------
# test_fingers.py    Merging extracted fingers into multiplied devices
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from pitvane import fingers

CASES = Path(__file__).parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if fingers.device(line)]


def test_turned_fingers_join_their_like():
    merged = fingers.merge((CASES / "fingers_extracted.spice").read_text())
    assert len(devices(merged)) == 3
    pairs = [words for words in devices(merged) if words[5] == "sg13_lv_nmos"]
    counts = sorted(int(words[-1].split("=")[1]) for words in pairs)
    assert counts == [2, 2]

    # the turned finger X1 joins X0 with its drain side on OUT
    edge = next(words for words in pairs if "as=0.68p" in words)
    assert edge[1:4] == ["OUT", "IN", "TAIL"] and "ad=0.38p" in edge and edge[-1] == "m=2"


def test_other_lines_stand():
    merged = fingers.merge((CASES / "fingers_extracted.spice").read_text())
    assert "X5 OUT VSS cap_cmim l=7.9u w=7.9u" in merged
    assert "Cw0 OUT VSS 1.5e-14" in merged
    load = next(words for words in devices(merged) if words[5] == "sg13_lv_pmos")
    assert load[-1] == "m=1"


def test_width_stays_a_finger():
    merged = fingers.merge("X0 A G B S sg13_lv_nmos w=2u l=0.2u\nX1 B G A S sg13_lv_nmos w=2u l=0.2u\n")
    [words] = devices(merged)
    assert "w=2u" in words and words[-1] == "m=2"


def test_unequal_sizes_stay_apart():
    merged = fingers.merge("X0 A G B S sg13_lv_nmos w=2u l=0.2u\nX1 A G B S sg13_lv_nmos w=4u l=0.2u\n")
    assert len(devices(merged)) == 2


def test_garbled_line_fails():
    with pytest.raises(fingers.FingerError):
        fingers.merge("X0 A G B S sg13_lv_nmos w=2u l\n")
    with pytest.raises(fingers.FingerError):
        fingers.merge("X0 A G B S sg13_lv_nmos w=2u l=0.2u m=2\n")


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "pitvane.fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode != 0 and "no extracted netlist" in done.stderr
