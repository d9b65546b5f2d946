import pytest

from trip_points import (BRACKET_V, CODES, COMPARATORS, HALVINGS, QUANTIZER, TripError, code_volts,
                         comparator_taps, error_figures, nominal, trips_from_log)

# trip of each comparator against its nominal threshold, volts
OFFSETS = [0.01234, -0.0071, 0.0, 0.00049, -0.0333, 0.0042, 0.0198]


def bisection_log(decide, steps=HALVINGS, done=True):
    """The step lines that the deck prints for comparators with decision decide(k, x)."""
    low = [0] * COMPARATORS
    high = [CODES] * COMPARATORS
    lines = ["Circuit: comparator trip points by bisection", ""]
    for step in range(steps):
        for k in range(COMPARATORS):
            code = (low[k] + high[k]) // 2
            decision = decide(k, code_volts(k, code))
            lines.append("trip_step %d %d %d %d" % (step, k, code, decision))
            if decision == 1:
                high[k] = code
            elif decision == 0:
                low[k] = code
        lines.append("No. of Data Rows : 597")
    if done:
        lines.append("trip_done")
    return "\n".join(lines) + "\n"


def above(k, x):
    return int(x > nominal(k) + OFFSETS[k])


def test_thresholds_on_x2():
    assert nominal(0) == pytest.approx(-0.8 / 3)
    assert nominal(3) == 0
    assert nominal(6) == pytest.approx(0.8 / 3)
    assert code_volts(2, 0) == pytest.approx(nominal(2) - BRACKET_V)
    assert code_volts(2, CODES) == pytest.approx(nominal(2) + BRACKET_V)


def test_bisection_finds_known_trips():
    trips = trips_from_log(bisection_log(above))
    for k, trip in enumerate(trips):
        assert trip == pytest.approx(nominal(k) + OFFSETS[k], abs=0.05e-3)


def test_swapped_decision_fails():
    with pytest.raises(TripError):
        trips_from_log(bisection_log(lambda k, x: 1 - above(k, x)))


def test_trip_outside_the_bracket_fails():
    with pytest.raises(TripError, match="beyond"):
        trips_from_log(bisection_log(lambda k, x: int(x > nominal(k) + (0.06 if k == 4 else 0))))


def test_unresolved_decision_fails():
    with pytest.raises(TripError, match="clean decision"):
        trips_from_log(bisection_log(lambda k, x: -1 if k == 5 and abs(x - nominal(5)) < 1e-3 else above(k, x)))


def test_missing_output_fails():
    with pytest.raises(TripError, match="did not finish"):
        trips_from_log(bisection_log(above, done=False))
    with pytest.raises(TripError, match="steps"):
        trips_from_log(bisection_log(above, steps=HALVINGS - 1))
    with pytest.raises(TripError):
        trips_from_log("")


def test_garbled_output_fails():
    text = bisection_log(above).replace("trip_step 3 2 ", "trip_step 3 2 x", 1)
    with pytest.raises(TripError, match="garbled"):
        trips_from_log(text)


def test_step_that_is_not_the_midpoint_fails():
    lines = bisection_log(above).splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("trip_step 4 6 "))
    step, k, code, decision = lines[index].split()[1:]
    lines[index] = "trip_step %s %s %d %s" % (step, k, int(code) + 1, decision)
    with pytest.raises(TripError, match="midpoint"):
        trips_from_log("\n".join(lines))


def test_taps_follow_the_quantizer():
    taps = comparator_taps(QUANTIZER.read_text())
    assert taps == [("tap%d" % (4 + k), "tap%d" % (10 - k)) for k in range(COMPARATORS)]


def test_quantizer_missing_a_comparator_fails():
    text = "\n".join(line for line in QUANTIZER.read_text().splitlines() if not line.startswith("XC5 "))
    with pytest.raises(TripError, match="comparators"):
        comparator_taps(text)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_takes_either_sign_in_either_order(order):
    errors = [0.003, -0.005, 0.001, 0.0, -0.002, 0.004, 0.0][::order]
    figures = error_figures([nominal(k) + error for k, error in enumerate(errors)])
    assert figures["trip_worst_mv"] == pytest.approx(5.0)
    assert figures["trip1_mv" if order == 1 else "trip5_mv"] == pytest.approx(-5.0)


def test_error_figures_need_seven_trips():
    with pytest.raises(TripError):
        error_figures([0.0] * 6)
