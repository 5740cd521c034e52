"""Known-answer tests of the decision history measurement."""

import numpy as np
import pytest

import measure

VDD = 1.5
THRESHOLD = 0.2
SLOPE = THRESHOLD / 9.4e-6
SHORTS = 12


def clock_rises(longs=2):
    rises = list(20e-6 + 6.25e-6 * np.arange(SHORTS + 1))
    for _ in range(longs):
        rises.append(rises[-1] + 14e-6)
    return rises


def history_traces(delays_us, thresholds=None, longs=2, late=None):
    """Two-microsecond CLK pulses, a ramp from each rise, and the comparator's rises.

    Each long period's comparator rises delays_us after RAMP passes its threshold and
    stays high until 1 us after the next CLK rise.
    """
    rises = clock_rises(longs)
    time = np.arange(0, rises[-1] + 0.5e-6, 10e-9)
    clk = np.zeros_like(time)
    ramp = np.zeros_like(time)
    threshold = np.full_like(time, THRESHOLD)
    decision = np.zeros_like(time)
    for rise in rises:
        clk[(time >= rise) & (time < rise + 2e-6)] = VDD
    for index, (start, stop) in enumerate(zip(rises[:-1], rises[1:])):
        inside = (time >= start) & (time < stop)
        ramp[inside] = SLOPE * (time[inside] - start)
        if index < SHORTS:
            continue
        level = thresholds[index - SHORTS] if thresholds else THRESHOLD
        threshold[inside] = level
        rise = start + level / SLOPE + delays_us[index - SHORTS] * 1e-6
        if late is not None and index - SHORTS == late:
            rise = stop + 0.3e-6
        decision[(time >= rise) & (time < stop + 1e-6)] = VDD
    return time, clk, decision, ramp, threshold, np.full_like(time, VDD)


def test_history_known_decisions():
    figures = measure.history(*history_traces([2.6, 2.2]))
    assert figures["first_long_us"] == pytest.approx(12.0, abs=0.02)
    assert figures["long_us"] == pytest.approx(11.6, abs=0.02)
    assert figures["shift_us"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("delays, shift", [([2.6, 2.2], 0.4), ([2.2, 2.6], -0.4)])
def test_history_shift_either_sign(delays, shift):
    assert measure.history(*history_traces(delays))["shift_us"] == pytest.approx(shift, abs=0.02)


def test_history_threshold_drift_is_not_a_shift():
    figures = measure.history(*history_traces([2.3, 2.3], thresholds=[0.21, 0.2]))
    assert figures["first_long_us"] - figures["long_us"] == pytest.approx(0.47, abs=0.02)
    assert figures["shift_us"] == pytest.approx(0.0, abs=0.02)


def test_history_decision_after_the_next_clock_is_no_edge():
    figures = measure.history(*history_traces([2.3, 2.3], late=0))
    assert figures["first_long_us"] == measure.NO_EDGE
    assert figures["shift_us"] == measure.NO_EDGE
    assert figures["long_us"] == pytest.approx(11.7, abs=0.02)


def test_history_without_a_comparator_rise():
    time, clk, _, ramp, threshold, supply = history_traces([2.3, 2.3])
    figures = measure.history(time, clk, np.zeros_like(time), ramp, threshold, supply)
    assert figures["first_long_us"] == measure.NO_EDGE
    assert figures["long_us"] == measure.NO_EDGE


@pytest.mark.parametrize("longs", [1, 3])
def test_history_needs_exactly_two_long_periods(longs):
    with pytest.raises(measure.MeasureError):
        measure.history(*history_traces([2.3] * longs, longs=longs))


def test_history_file_without_the_threshold_fails(tmp_path):
    time, clk, decision, ramp, _, supply = history_traces([2.3, 2.3])
    rows = np.column_stack([time, clk, decision, ramp, supply])
    header = "time v(clk) v(xdsc.comparator_output) v(ramp) v(vb)"
    np.savetxt(tmp_path / "history.dat", rows, header=header, comments="")
    with pytest.raises(measure.MeasureError):
        measure.run("history", str(tmp_path))
