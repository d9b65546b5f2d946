import sys
import warnings
from pathlib import Path

import pytest

import pn_caps
from merge_fingers import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pn_caps"
EXTRACTED = ROOT / "build" / "extracted"
sys.path.insert(0, str(ROOT / "layout"))

import int1  # noqa: E402

FEMTO = 1e-15


def row(rows, positive, reference):
    (found,) = [item for item in rows if item[0] == positive and item[2] == reference]
    return found


# PARSER

def test_known_capacitances():
    caps = pn_caps.read((CASES / "pair.spice").read_text())
    assert caps.cell == "pair"
    assert caps.between("SUMP", "VSS") == pytest.approx(64 * FEMTO)  # two lines for one pair add up
    assert caps.between("VSS", "SUMN") == pytest.approx(63 * FEMTO)
    assert caps.between("BPP", "VSS") == pytest.approx(3 * FEMTO)  # Magic's lower-case internal net
    assert caps.between("OUTP", "P2D") == 0.0
    assert caps.total("SUMP") == pytest.approx(237 * FEMTO)
    assert caps.total("OUTN") == pytest.approx(52 * FEMTO)


def test_matched_pair_passes_and_doubled_pair_fails():
    caps = pn_caps.read((CASES / "pair.spice").read_text())
    rows = pn_caps.compare(caps, [("SUMP", "SUMN"), ("OUTP", "OUTN")], ["VSS", "P2D", "SUMP", "SUMN"])
    assert row(rows, "SUMP", "VSS")[-1] and row(rows, "SUMP", pn_caps.TOTAL)[-1]
    # 1.0 against 1.5 fF is within the 2 fF floor
    assert row(rows, "SUMP", "P2D")[3:] == pytest.approx((1.0 * FEMTO, 1.5 * FEMTO, True))
    assert row(rows, "OUTP", "VSS")[3:] == pytest.approx((20 * FEMTO, 40 * FEMTO, False))
    assert not row(rows, "OUTP", pn_caps.TOTAL)[-1]
    # OUTP to its own summing node is compared with OUTN to SUMN
    assert row(rows, "OUTP", "SUMP")[3:] == pytest.approx((12 * FEMTO, 12 * FEMTO, True))
    assert not [item for item in rows if item[0] == "SUMP" and item[2] in ("SUMP", "SUMN")]


def test_missing_net_fails():
    caps = pn_caps.read((CASES / "pair.spice").read_text())
    with pytest.raises(NetlistError, match="net TPP"):
        pn_caps.compare(caps, [("SUMP", "SUMN"), ("TPP", "TPN")], ["VSS"])


def test_garbled_line_fails():
    with pytest.raises(NetlistError, match="line 4"):
        pn_caps.read((CASES / "garbled.spice").read_text())


def test_incomplete_netlist_fails():
    text = (CASES / "pair.spice").read_text().replace(".ends pair", "")
    with pytest.raises(NetlistError):
        pn_caps.read(text)


def test_twins_agree_with_the_layout_script():
    assert sorted(pn_caps.TWINS["int1_sc"]) == sorted(int1.INT1_TWINS)


# EXTRACTED CELLS
# Pairs that still differ, with the P and N figures in fF from make layout at the commit that
# lists them. They are reported, not failed, unless they grow by more than the 2 fF floor.
EXPECTED_MISSES = {
    ("int1_sc", "CRPC", "total"): (18.1, 16.0),
    ("ota1", "INP", "total"): (86.0, 77.5),
    ("ota1", "INP", "VSS"): (36.2, 38.3),
    ("ota1", "INP", "X2"): (14.4, 0.1),
    ("ota1", "X1", "VSS"): (23.6, 20.5),
    ("ota1", "X1", "INN"): (0.1, 14.4),
    ("ota1", "X1", "OUTN"): (4.2, 0.6),
    ("ota1", "OUTP", "total"): (109.5, 94.6),
    ("ota1", "OUTP", "VSS"): (44.0, 26.6),
    ("ota1", "OUTP", "X2"): (0.6, 4.2),
    ("ota1", "ZP", "total"): (41.8, 36.9),
    ("ota1", "ZP", "X2"): (4.6, 1.2),
}
MISS_GROWTH = 2.0


@pytest.fixture(scope="module")
def extracted():
    found = {}
    for cell in pn_caps.TWINS:
        path = EXTRACTED / f"{cell}.spice"
        if not path.exists():
            pytest.fail(f"{path} is missing: run make layout first")
        caps = pn_caps.read(path.read_text())
        found[cell] = pn_caps.compare(caps, pn_caps.TWINS[cell], pn_caps.REFERENCES[cell])
    return found


@pytest.mark.parametrize("cell, positive, negative", [(cell, *pair) for cell, pairs in pn_caps.TWINS.items() for pair in pairs])
def test_p_and_n_twins_match(extracted, cell, positive, negative):
    failures = []
    for _, _, reference, first, second, within in (item for item in extracted[cell] if item[0] == positive):
        listed = EXPECTED_MISSES.get((cell, positive, reference))
        figures = f"{cell} {positive}/{negative} to {reference}: {first / FEMTO:.1f} against {second / FEMTO:.1f} fF"
        if within and listed:
            warnings.warn(f"listed miss now within 5 % or 2 fF, {figures}")
        elif not within and listed:
            warnings.warn(f"listed miss, {figures} (listed {listed[0]:.1f} against {listed[1]:.1f})")
            if abs(first - second) / FEMTO > abs(listed[0] - listed[1]) + MISS_GROWTH:
                failures.append(f"{figures}, grown past its listed figures")
        elif not within:
            failures.append(figures)
    assert not failures, "\n".join(failures)


def test_expected_misses_name_real_comparisons(extracted):
    for cell, positive, reference in EXPECTED_MISSES:
        assert [item for item in extracted[cell] if item[0] == positive and item[2] == reference], (cell, positive, reference)
