import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import int1  # noqa: E402


def ports(cell):
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    return re.search(rf"^\.subckt {cell} (.*)$", text, re.M)[1].split()


# ARRAY PLAN (no klayout)

def test_plan_counts():
    names = list(int1.slot_names().values())
    assert len(names) == int1.COLUMNS * int1.ROWS == 90
    assert sum(name.startswith("CUP") for name in names) == 7
    assert sum(name.startswith("CUN") for name in names) == 7
    assert sum(name.startswith("CIP") for name in names) == 20
    assert sum(name.startswith("CIN") for name in names) == 20
    assert names.count("CGP") == names.count("CGN") == 1
    assert names.count("dummy") == 34
    assert len(set(names) - {"dummy"}) == 56


def test_plan_point_symmetry():
    names = int1.slot_names()
    for (column, row), name in names.items():
        twin = names[int1.COLUMNS - 1 - column, int1.ROWS - 1 - row]
        if name == "dummy":
            assert twin == "dummy"
        else:
            assert twin == name[:2] + {"P": "N", "N": "P"}[name[2]] + name[3:], (name, twin)


def test_unit_centres_known_answer():
    centres = int1.unit_centres()
    assert sorted(centres) == sorted([f"CUP{k}" for k in range(7)] + [f"CUN{k}" for k in range(7)])
    assert centres["CUP0"] == pytest.approx((-77.0, -30.0))
    assert centres["CUP6"] == pytest.approx((55.0, -30.0))
    assert centres["CUN0"] == pytest.approx((77.0, 30.0))


def test_unit_pairs_cancel_a_linear_gradient():
    centres = int1.unit_centres()
    for k in range(7):
        (xp, yp), (xn, yn) = centres[f"CUP{k}"], centres[f"CUN{k}"]
        assert xp + xn == pytest.approx(0) and yp + yn == pytest.approx(0)
    # a gradient along x with no pairing would not cancel: the check above is not vacuous
    assert centres["CUP0"][0] + centres["CUN1"][0] != pytest.approx(0)


def test_plan_importable_without_klayout():
    code = "import sys; sys.path.insert(0, 'layout'); import int1; int1.unit_centres(); print('klayout' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "False"


# DRAWN CELLS

@pytest.fixture(scope="module")
def drawn():
    return {name: int1.draw(name) for name in ("ota1", "int1_sc")}


def texts(layout, cell):
    import klayout.db as db
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.cell(cell).shapes(index).each(db.Shapes.STexts):
            found.add((shape.text_string, info.layer, info.datatype))
    return found


@pytest.mark.parametrize("name", ["ota1", "int1_sc"])
def test_every_port_labelled_on_metal(drawn, name):
    layout, cell = drawn[name]
    labels = texts(layout, cell)
    metals = {number for number, _ in (int1.LAYER[m] for m in int1.METALS)}
    for port in ports(name):
        assert any(text == port and layer in metals and datatype == 25 for text, layer, datatype in labels), port


def test_unit_centres_match_drawn_mim(drawn):
    import klayout.db as db
    layout, cell = drawn["int1_sc"]
    mim = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*int1.LAYER["MIM"]))).merged()
    drawn_centres = {}
    for polygon in mim.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        drawn_centres[round(box.center().x, 3), round(box.center().y, 3)] = (round(box.width(), 3), round(box.height(), 3))
    for name, (x, y) in int1.unit_centres().items():
        assert drawn_centres.get((round(x, 3), round(y, 3))) == (int1.UNIT, int1.UNIT), name
    units = [size for size in drawn_centres.values() if size == (int1.UNIT, int1.UNIT)]
    assert len(units) == 88  # 14 sampling, 40 integrating and 34 dummy units


# PLOT SCRIPT

PLOT = ROOT / "doc" / "plots" / "plot_int1_layout.py"


def test_plot_refuses_missing_layout(tmp_path):
    done = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "out.png"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (tmp_path / "out.png").exists()


def test_plot_refuses_garbled_layout(tmp_path):
    for name in ("ota1", "int1_sc"):
        (tmp_path / f"{name}.gds").write_bytes(b"not a layout")
    done = subprocess.run([sys.executable, str(PLOT), str(tmp_path / "out.png"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.png").exists()


def test_plot_needs_its_arguments():
    done = subprocess.run([sys.executable, str(PLOT)], capture_output=True, text=True)
    assert done.returncode != 0
