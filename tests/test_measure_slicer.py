"""Known-answer tests of the slicer offset and delay measurements."""

import os
import shutil

import numpy as np
import pytest

import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 1.5
STEP_AT = 86e-6
NAMES = ["time", "v(inp)", "v(inn)", "v(out)", "v(vb)", "v(stepmark)"]


def slicer_traces(low_mv, mid_mv, high_mv, delay_us=0.25, lag=0.3e-6, rising=True):
    """The offset bench stimulus with an ideal slicer of known trip points and step delay."""
    time = np.arange(0, 87.5e-6, 5e-9)
    levels = (0.1, VDD / 2, VDD - 0.1)
    inn = np.interp(time, [0, 24e-6, 26e-6, 50e-6, 52e-6, 76e-6, 78e-6],
                    [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2], levels[0]])
    ramp = [0.03, 0.03, -0.08, 0.03]
    shape = np.interp(time, [0, 2e-6, 13e-6, 24e-6, 26e-6, 28e-6, 39e-6, 50e-6, 52e-6, 54e-6, 65e-6, 76e-6,
                             78e-6, 80e-6, STEP_AT, STEP_AT + 10e-9],
                      ramp[:3] + [0.03, 0.03] + ramp[1:3] + [0.03, 0.03] + ramp[1:3] + [0.03, 0.03, 0.0, 0.0, -0.1])
    inp = inn + shape
    trip = np.select([time < 25e-6, time < 51e-6], [-low_mv, -mid_mv], -high_mv) * 1e-3
    trip[time > 77e-6] = -low_mv * 1e-3
    delayed = np.interp(time - lag, time, shape - trip)
    out = np.where(delayed < 0, VDD, 0.0)
    step = time >= STEP_AT - 1e-6
    edge = STEP_AT + 5e-9 + delay_us * 1e-6
    level = time >= edge if rising else time < edge
    out[step] = np.where(level[step], VDD, 0.0)
    mark = np.where(step, 1.0, 0.0)
    return time, inp, inn, out, np.full_like(time, VDD), mark


def write_run(folder, columns, names=NAMES):
    with open(os.path.join(folder, "offset.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


@pytest.mark.parametrize("low, mid, high", [(20.0, 30.0, 45.0), (45.0, 30.0, 20.0)])
def test_three_common_modes(tmp_path, low, mid, high):
    print(f"offset trips {low}, {mid}, {high} mV")
    write_run(tmp_path, slicer_traces(low, mid, high))
    figures = measure.run("offset", str(tmp_path))
    assert figures["low_cm_mv"] == pytest.approx(low, abs=0.5)
    assert figures["mid_cm_mv"] == pytest.approx(mid, abs=0.5)
    assert figures["high_cm_mv"] == pytest.approx(high, abs=0.5)


@pytest.mark.parametrize("delay_us", [0.12, 0.3])
def test_step_delay(tmp_path, delay_us):
    print(f"step delay {delay_us} us")
    write_run(tmp_path, slicer_traces(30.0, 30.0, 30.0, delay_us=delay_us))
    assert measure.run("offset", str(tmp_path))["delay_us"] == pytest.approx(delay_us, abs=0.01)


def test_step_delay_ignores_a_falling_edge():
    print("OUT high before the step and falling after it")
    time, inp, inn, out, supply, mark = slicer_traces(30.0, 30.0, 30.0, rising=False)
    step = mark > 0.5
    assert measure.step_delay(time[step], inp[step], inn[step], out[step], supply[step]) == measure.NO_EDGE


def test_step_delay_without_an_edge():
    print("OUT that stays low after the step")
    time, inp, inn, out, supply, mark = slicer_traces(30.0, 30.0, 30.0)
    step = mark > 0.5
    low = np.zeros_like(out[step])
    assert measure.step_delay(time[step], inp[step], inn[step], low, supply[step]) == measure.NO_EDGE


def test_negative_offset_keeps_its_sign(tmp_path):
    print("trip on the carrier-off side")
    write_run(tmp_path, slicer_traces(25.0, 25.0, -15.0))
    assert measure.run("offset", str(tmp_path))["high_cm_mv"] == pytest.approx(-15.0, abs=0.5)


def test_missing_common_mode_fails(tmp_path):
    print("a run with no mid-supply phase")
    time, inp, inn, out, supply, mark = slicer_traces(30.0, 30.0, 30.0)
    inn = np.where((inn > 0.25 * VDD) & (inn < 0.75 * VDD), VDD - 0.1, inn)
    write_run(tmp_path, (time, inp, inn, out, supply, mark))
    with pytest.raises(measure.MeasureError):
        measure.run("offset", str(tmp_path))


def test_run_without_step_phase_fails(tmp_path):
    print("a run whose step marker never rises")
    time, inp, inn, out, supply, mark = slicer_traces(30.0, 30.0, 30.0)
    write_run(tmp_path, (time, inp, inn, out, supply, np.zeros_like(mark)))
    with pytest.raises(measure.MeasureError):
        measure.run("offset", str(tmp_path))


@pytest.mark.parametrize("case", ["offset_no_marker.dat", "garbled.dat", "not_a_number.dat"])
def test_bad_offset_input_fails(tmp_path, case):
    print(f"bad input {case}")
    shutil.copy(os.path.join(CASES, case), tmp_path / "offset.dat")
    with pytest.raises(measure.MeasureError):
        measure.run("offset", str(tmp_path))
