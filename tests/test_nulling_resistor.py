import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import nulling_resistor  # noqa: E402

CELLS = """.subckt bias a b
xr3 x1 zp vss rppd w=1u l=2u
.ends
.subckt ota1 inp inn outp outn cmfb vbn vdda vss
xr1 x1 sense vss rppd w=1u l=10u
x80 zp x1 vss rppd w=1u l=2u
xc1 zp outp cap_cmim w=5u l=5u
.ends
"""

RAW = """Title: noise
Date: -
Plotname: Noise
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xo1.xr1.nr1\tvoltage
\t2\tonoise_n.xo1.x80.nr1\tvoltage
Values:
 0\t1.000000000e+06
\t2.000000000e-19
\t3.440000000e-10
"""


def test_finds_the_extracted_name_inside_ota1(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    # the bias cell's xr3 has the same nodes but is not in ota1
    assert nulling_resistor.nulling_resistor(cells) == "x80"


def test_missing_resistor_gives_the_failing_density(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.replace("x80 zp x1", "x80 zp x2"))
    raw = tmp_path / "noise.raw"
    raw.write_text(RAW)
    out = tmp_path / "out.raw"
    nulling_resistor.main([str(cells), str(raw), str(out), "xo1"])
    assert nulling_resistor.raw_values(out)["rz_density"] == -1.0


def test_density_known_answer(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    raw = tmp_path / "noise.raw"
    raw.write_text(RAW)
    out = tmp_path / "out.raw"
    nulling_resistor.main([str(cells), str(raw), str(out), "xo1"])
    assert nulling_resistor.raw_values(out)["rz_density"] == pytest.approx(3.44e-10)


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "noise.raw"
    raw.write_text(RAW.replace("No. Variables: 3", "No. Variables: x"))
    with pytest.raises(ValueError):
        nulling_resistor.raw_values(raw)
