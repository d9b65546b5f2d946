import math

import pytest

from unit_caps import FREQUENCY_HZ, CapError, capacitance, caps_from_log, drawn, names, runs

OMEGA = 2 * math.pi * FREQUENCY_HZ
VOLTS = complex(0.98, -0.012)                 # driven node behind its source resistor


def true_caps():
    """Every figure at its drawn value, each off by its own small share."""
    return {name: drawn(name) * (1 + 0.001 * index) for index, name in enumerate(names())}


def ac_log(caps, frequency=FREQUENCY_HZ, sign=1, done=True):
    lines = ["Circuit: int1 and int2 capacitors as charge per volt into the summing nodes"]
    for name, value in caps.items():
        # a small conductance from the off switches adds a real part
        current = sign * VOLTS * complex(2e-9, 2 * math.pi * frequency * value)
        lines += [
            "No. of Data Rows : 1",
            "%s_amps = %.12e,%.12e" % (name, current.real, current.imag),
            "%s_volts = %.12e,%.12e" % (name, VOLTS.real, VOLTS.imag),
            "%s_hz = %.12e,%.12e" % (name, frequency, 0.0),
        ]
    if done:
        lines.append("unit_caps_done")
    return "\n".join(lines) + "\n"


def test_capacitance_from_a_known_current():
    current = VOLTS * complex(1e-8, OMEGA * 0.5e-12)
    assert capacitance(current, VOLTS, FREQUENCY_HZ) == pytest.approx(0.5e-12, rel=1e-9)


def test_capacitance_without_drive_fails():
    with pytest.raises(CapError):
        capacitance(1e-7j, 0, FREQUENCY_HZ)


def test_every_figure_read_back():
    caps = true_caps()
    found = caps_from_log(ac_log(caps))
    assert list(found) == names()
    for name, value in caps.items():
        assert found[name] == pytest.approx(value, rel=1e-9)


def test_figure_names():
    expected = (["int1_unit_p%d" % k for k in range(7)] + ["int1_unit_n%d" % k for k in range(7)]
                + ["int1_ci_p", "int1_ci_n", "int2_sampling_p", "int2_sampling_n"]
                + ["int2_unit_p%d" % k for k in range(7)] + ["int2_unit_n%d" % k for k in range(7)]
                + ["int2_ci_p", "int2_ci_n"])
    assert sorted(names()) == sorted(expected)
    measured = [figure for _, _, figures in runs() for figure, _, _ in figures]
    assert sorted(measured) == sorted(expected)


def test_unit_ten_percent_small_reads_small():
    caps = true_caps()
    caps["int1_unit_p3"] = 0.9 * drawn("int1_unit_p3")
    assert caps_from_log(ac_log(caps))["int1_unit_p3"] == pytest.approx(0.45e-12, rel=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(CapError, match="outside"):
        caps_from_log(ac_log(true_caps(), sign=-1))


def test_two_units_on_the_line_fail():
    caps = true_caps()
    caps["int2_unit_n5"] = 2 * drawn("int2_unit_n5")
    with pytest.raises(CapError, match="int2_unit_n5"):
        caps_from_log(ac_log(caps))


def test_wrong_frequency_fails():
    with pytest.raises(CapError, match="Hz"):
        caps_from_log(ac_log(true_caps(), frequency=10 * FREQUENCY_HZ))


def test_missing_output_fails():
    caps = true_caps()
    with pytest.raises(CapError, match="did not finish"):
        caps_from_log(ac_log(caps, done=False))
    del caps["int2_ci_n"]
    with pytest.raises(CapError, match="int2_ci_n"):
        caps_from_log(ac_log(caps))
    with pytest.raises(CapError):
        caps_from_log("")


def test_garbled_output_fails():
    text = ac_log(true_caps())
    with pytest.raises(CapError, match="garbled"):
        caps_from_log(text.replace("int1_ci_p_amps = ", "int1_ci_p_amps = x", 1))
    lines = [("int2_unit_p2_volts = nan,0.0" if line.startswith("int2_unit_p2_volts") else line)
             for line in text.splitlines()]
    with pytest.raises(CapError, match="finite"):
        caps_from_log("\n".join(lines))
    # stderr notes once landed inside a printed figure
    with pytest.raises(CapError, match="garbled"):
        caps_from_log(text.replace("int1_unit_p4_amps = ", "int1_unit_p4_Note: Starting dynamic gmin stepping\n", 1))


def test_repeated_figure_fails():
    text = ac_log(true_caps())
    line = next(line for line in text.splitlines() if line.startswith("int2_sampling_p_amps"))
    with pytest.raises(CapError, match="twice"):
        caps_from_log(text + line + "\n")
