import pytest

import datasheet_table

ROWS = [
    {"name": "gain", "figure": "ota1_ac.gain_db", "min": 60, "unit": "dB"},
    {"name": "sndr", "figure": "model.sndr_db", "min": 72, "unit": "dB"},
    {"name": "sndr_stretch", "figure": "model.sndr_db", "min": 78, "unit": "dB", "stretch": True},
    {"name": "gap", "figure": "clkgen_check.nonoverlap_ns", "min": 3, "max": 10, "unit": "ns"},
    {"name": "slack", "figure": "logic_flow.setup_slack_ns", "min": 0, "unit": "ns"},
]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def values(tmp_path):
    return datasheet_table.read_values(write_values(tmp_path / "values.csv", [
        "gain,tt,68.0,dB,schematic", "gain,slow_hot,63.9,dB,schematic", "gain,fast_cold,71.7,dB,schematic",
        "sndr,tt sample 1,76.4,dB,schematic", "sndr,slow_hot sample 2,75.2,dB,schematic",
        "sndr_stretch,tt sample 1,76.4,dB,schematic",
        "gap,fast_cold,3.47,ns,schematic", "gap,tt,4.81,ns,schematic",
        "slack,tt,290.5,ns,schematic"]))


def test_rows_with_least_typical_greatest(tmp_path):
    lines = datasheet_table.table(ROWS, values(tmp_path))
    assert lines[2] == "| gain | at least 60 dB | 63.9 | 68 | 71.7 | tt, slow_hot, fast_cold | extracted int1 |"
    assert lines[3] == "| sndr | at least 72 dB | 75.2 | 76.4 | 76.4 | tt, slow_hot (2 samples) | model |"
    assert lines[4].startswith("| sndr_stretch (stretch) |")
    assert lines[5] == "| gap | at least 3 ns, at most 10 ns | 3.47 | 4.81 | 4.81 | tt, fast_cold | schematic |"
    assert lines[6].endswith("| RTL and flow |")


def test_missing_row_or_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(ROWS + [{"name": "absent", "figure": "sdm.x", "max": 1}], values(tmp_path))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write_values(tmp_path / "bad.csv", ["gain,tt,abc,dB,schematic"]))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "none.csv")


def test_block_is_replaced_once():
    text = f"head\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\ntail\n"
    out = datasheet_table.replace_block(text, ["| a |"], "run X")
    assert "old" not in out and "| a |" in out and "from the run X." in out and out.endswith("tail\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_block("no block", ["| a |"], "run X")
