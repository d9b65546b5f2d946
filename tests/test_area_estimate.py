import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import area_estimate  # noqa: E402


def test_device_footprints():
    assert area_estimate.device_area_um2("XM1 d g s b sg13_lv_nmos w=2u l=1u ng=1") == pytest.approx(4.4)
    assert area_estimate.device_area_um2("XC1 a b cap_cmim w=10u l=10u") == pytest.approx(12.4**2)
    assert area_estimate.device_area_um2("XR1 a b VSS rppd w=2u l=40u b=0") == pytest.approx(84)
    assert area_estimate.device_area_um2("XC2 a b cparasitic c=30f") == 0
    assert area_estimate.device_area_um2("xsub a b ota2") == 0


def test_device_without_size_fails():
    with pytest.raises(area_estimate.AreaError):
        area_estimate.device_area_um2("XM1 d g s b sg13_lv_pmos l=1u")


def write(folder, name, body):
    (folder / f"{name}.sp").write_text(f".subckt {name} a b\n{body}\n.ends {name}\n")


def test_factor_and_counts(tmp_path, monkeypatch):
    # the drawn cells hold 100 um2 of devices against 500 um2 drawn, so the factor is 5
    monkeypatch.setattr(area_estimate, "DRAWN_UM2", {"big": 400, "small": 100})
    monkeypatch.setattr(area_estimate, "UNDRAWN", {"one": 1, "seven": 7})
    write(tmp_path, "big", "XR1 a b VSS rppd w=1u l=78u")
    write(tmp_path, "small", "XR1 a b VSS rppd w=1u l=18u")
    write(tmp_path, "one", "XM1 a b a b sg13_lv_nmos w=10u l=0.8u")
    write(tmp_path, "seven", "XM1 a b a b sg13_lv_pmos w=1u l=0.8u")
    factor, blocks = area_estimate.estimate(tmp_path)
    assert factor == pytest.approx(5)
    assert blocks == {"one": pytest.approx(100), "seven": pytest.approx(70)}


def test_missing_or_empty_cell_fails(tmp_path):
    with pytest.raises(area_estimate.AreaError):
        area_estimate.cell_area_um2(tmp_path / "none.sp")
    write(tmp_path, "empty", "* nothing")
    with pytest.raises(area_estimate.AreaError):
        area_estimate.cell_area_um2(tmp_path / "empty.sp")
