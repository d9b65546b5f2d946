import math
import struct

import pytest

import noise_terms
from noise_terms import RawError, band_terms, floor_report, integrate, read_raw


def ascii_raw(path, names, rows):
    with open(path, "w") as out:
        out.write("Title: noise\nDate: -\nPlotname: Noise Spectral Density Curves\nFlags: real\n")
        out.write(f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
        for index, name in enumerate(names):
            out.write(f"\t{index}\t{name}\tvoltage-density\n")
        out.write("Values:\n")
        for point, row in enumerate(rows):
            out.write(f" {point}\t{row[0]:.12e}\n")
            for value in row[1:]:
                out.write(f"\t{value:.12e}\n")


def binary_raw(path, names, rows):
    with open(path, "wb") as out:
        header = ("Title: noise\nDate: -\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                  f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
        header += "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names))
        out.write((header + "Binary:\n").encode())
        for row in rows:
            out.write(struct.pack(f"<{len(row)}d", *row))


FREQUENCIES = [10 ** (3 + index / 10) for index in range(31)]  # 1 kHz to 1 MHz


# KNOWN ANSWERS

def test_white_density_integrates_to_bandwidth():
    rms = integrate(FREQUENCIES, [1e-9] * len(FREQUENCIES), 1e6)
    assert rms == pytest.approx(1e-9 * math.sqrt(1e6 - 1e3), rel=1e-9)


def test_flicker_density_integrates_to_log_ratio():
    density = [math.sqrt(1e-12 / f) for f in FREQUENCIES]
    rms = integrate(FREQUENCIES, density, 1e6)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)


def test_upper_frequency_cuts_inside_an_interval():
    # 1 kHz to 20 kHz of a white density, 20 kHz between two points
    rms = integrate(FREQUENCIES, [2e-9] * len(FREQUENCIES), 2e4)
    assert rms == pytest.approx(2e-9 * math.sqrt(2e4 - 1e3), rel=1e-9)


def test_first_order_rolloff_converges_to_pole_area():
    # 1/(1 + (f/fp)^2) in power from 1 kHz: fp*atan(f/fp) in the limit
    frequencies = [10 ** (3 + index / 40) for index in range(281)]  # to 10 GHz
    pole = 1e6
    density = [1e-9 / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]
    rms = integrate(frequencies, density, frequencies[-1])
    exact = 1e-9 * math.sqrt(pole * (math.atan(1e10 / pole) - math.atan(1e3 / pole)))
    assert rms == pytest.approx(exact, rel=2e-3)


NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
         "onoise_n.xo1.xm5.nsg13_lv_pmos", "onoise_n.xo1.xm5.nsg13_lv_pmos_idid",
         "onoise_n.xo1.xm5.nsg13_lv_pmos_flicker",
         "onoise_n.xi1.xmtsp.nsg13_lv_pmos", "onoise_n.xi1.xmtsp.nsg13_lv_pmos_idid",
         "onoise_rrefp", "onoise_rrefp_thermal", "onoise_n.xb.xmn0.nsg13_lv_nmos"]


def spectrum_rows(frequencies, scale=1.0):
    rows = []
    for f in frequencies:
        ota, flicker, switch, bias = 3e-9 * scale, 1e-9, 4e-9, 1e-10
        xm5 = math.sqrt(ota ** 2 + flicker ** 2)
        total = math.sqrt(xm5 ** 2 + switch ** 2 + 1e-18 + bias ** 2)
        rows.append([f, 0.0, total, xm5, ota, flicker, switch, switch, 1e-9, 1e-9, bias])
    return rows


def integrated_raw(path, total):
    ascii_raw(path, ["v(onoise_total)", "v(onoise_total_n.xo1.xm5.nsg13_lv_pmos)"], [[total, 1.0]])


def test_only_the_chosen_devices_count_and_generators_are_not_added_twice(tmp_path):
    rows = spectrum_rows(FREQUENCIES)
    band = math.sqrt(1e6 - 1e3)
    binary_raw(tmp_path / "held.raw", NAMES, rows)
    integrated_raw(tmp_path / "total.raw", rows[0][2] * band)
    terms = band_terms(tmp_path / "held.raw", tmp_path / "total.raw", ["xo1", "xb"], [1e5, 1e6])
    chosen, everything = terms[1e6]
    assert chosen == pytest.approx(math.sqrt(3e-9 ** 2 + 1e-9 ** 2 + 1e-10 ** 2) * band, rel=1e-9)
    assert everything == pytest.approx(rows[0][2] * band, rel=1e-9)
    assert terms[1e5][0] == pytest.approx(chosen * math.sqrt((1e5 - 1e3) / (1e6 - 1e3)), rel=1e-9)
    assert terms["whole"] == terms[1e6]
    switch_only = band_terms(tmp_path / "held.raw", tmp_path / "total.raw", ["xi1"], [])["whole"][0]
    assert switch_only == pytest.approx(4e-9 * band, rel=1e-9)


def test_integral_off_ngspice_total_fails(tmp_path):
    rows = spectrum_rows(FREQUENCIES)
    binary_raw(tmp_path / "held.raw", NAMES, rows)
    # ngspice's total a factor 2 in power away
    integrated_raw(tmp_path / "total.raw", rows[0][2] * math.sqrt(2 * (1e6 - 1e3)))
    with pytest.raises(RawError):
        band_terms(tmp_path / "held.raw", tmp_path / "total.raw", ["xo1"], [1e6])


def test_floor_names_the_largest_device_first(tmp_path):
    rows = spectrum_rows([5e7], scale=3.0)
    ascii_raw(tmp_path / "floor.raw", NAMES, rows)
    total, ranked = floor_report(tmp_path / "floor.raw")
    assert total == pytest.approx(rows[0][2])
    assert ranked[0][0] == "n.xo1.xm5.nsg13_lv_pmos"
    assert ranked[1][0] == "n.xi1.xmtsp.nsg13_lv_pmos"
    assert ranked[0][1] == pytest.approx(100 * (81e-18 + 1e-18) / rows[0][2] ** 2)
    # the other order of the two largest
    rows = spectrum_rows([5e7], scale=1.0)
    ascii_raw(tmp_path / "floor.raw", NAMES, rows)
    assert floor_report(tmp_path / "floor.raw")[1][0][0] == "n.xi1.xmtsp.nsg13_lv_pmos"


def test_ascii_and_binary_read_alike(tmp_path):
    names = ["frequency", "onoise_n.xo1.xr3.nr1"]
    rows = [[f, 1e-9 * (1 + f / 1e6)] for f in FREQUENCIES]
    ascii_raw(tmp_path / "a.raw", names, rows)
    binary_raw(tmp_path / "b.raw", names, rows)
    from_ascii, from_binary = read_raw(tmp_path / "a.raw"), read_raw(tmp_path / "b.raw")
    assert from_ascii.keys() == from_binary.keys()
    for name in names:
        assert from_ascii[name] == pytest.approx(from_binary[name], rel=1e-11)
    assert read_raw(tmp_path / "a.raw")["onoise_n.xo1.xr3.nr1"][-1] == pytest.approx(2e-9)


# GARBLED OR MISSING INPUT

def test_upper_frequency_beyond_the_sweep_fails():
    with pytest.raises(RawError):
        integrate(FREQUENCIES, [1e-9] * len(FREQUENCIES), 1e7)


def test_no_device_under_the_prefixes_fails(tmp_path):
    rows = spectrum_rows(FREQUENCIES)
    binary_raw(tmp_path / "held.raw", NAMES, rows)
    integrated_raw(tmp_path / "total.raw", rows[0][2] * math.sqrt(1e6 - 1e3))
    with pytest.raises(RawError):
        band_terms(tmp_path / "held.raw", tmp_path / "total.raw", ["xo2"], [1e6])


def test_truncated_binary_fails(tmp_path):
    names = ["frequency", "onoise_n.xo1.xm1.nsg13_lv_nmos"]
    binary_raw(tmp_path / "h.raw", names, [[f, 1e-9] for f in FREQUENCIES])
    data = (tmp_path / "h.raw").read_bytes()
    (tmp_path / "h.raw").write_bytes(data[:-8])
    with pytest.raises(RawError):
        read_raw(tmp_path / "h.raw")


def test_complex_plot_fails(tmp_path):
    (tmp_path / "h.raw").write_text("Title: x\nFlags: complex\nNo. Variables: 1\nNo. Points: 1\n"
                                    "Variables:\n\t0\tfrequency\tfrequency\nValues:\n 0\t1,0\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "h.raw")


def test_missing_input_writes_minus_one(tmp_path, capsys):
    out = tmp_path / "terms.raw"
    missing = str(tmp_path / "none.raw")
    noise_terms.main([str(out), missing, missing, missing, missing, missing, "1e9", "1e10", "xo1"])
    assert "error" in capsys.readouterr().out
    values = read_raw(out)
    assert values["inband_ota"] == [-1.0]
    assert values["held_ota_high"] == [-1.0]


def test_garbled_ascii_value_fails(tmp_path):
    ascii_raw(tmp_path / "a.raw", ["frequency", "onoise_spectrum"], [[1e3, 1e-9], [1e4, 1e-9]])
    text = (tmp_path / "a.raw").read_text().replace("1.000000000000e-09", "1.0e-0x", 1)
    (tmp_path / "a.raw").write_text(text)
    with pytest.raises(RawError):
        read_raw(tmp_path / "a.raw")
