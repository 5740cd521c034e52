"""Known-answer tests of the sweep, modulated-current and start-up charge measurements."""

import os
import shutil

import numpy as np
import pytest

import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEP = 5e-9
VDD = 1.4


def clipped(x, width):
    return np.clip(x / width, 0, 1)


def write_data(folder, name, header, columns):
    rows = np.column_stack(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def sweep_traces(delays, releases, levels=None, invert=False):
    """INN on one level a point, INP 60 mV above it with a 3 us step 60 mV below, OUT after each delay."""
    levels = levels if levels is not None else [0.1 * (k + 1) for k in range(len(delays))]
    time = np.arange(0, 20e-6 + 8e-6 * len(levels), STEP)
    inn = np.full_like(time, levels[0])
    inp = inn + 0.06
    out = np.zeros_like(time)
    for k, level in enumerate(levels):
        begin = 20e-6 + 8e-6 * k
        inside = time >= begin
        inn[inside] = level
        local = time - begin
        inp[inside] = level + 0.06 - 0.12 * (clipped(local[inside] - 2e-6, 100e-9) - clipped(local[inside] - 5e-6, 100e-9))
        down = begin + 2e-6 + 50e-9
        up = begin + 5e-6 + 50e-9
        out += clipped(time - down - delays[k], 5e-9) - clipped(time - up - releases[k], 5e-9)
    out = VDD * np.clip(out, 0, 1)
    if invert:
        out = VDD - out
    return time, inp, inn, out, np.full_like(time, VDD)


def test_sweep_delays_at_each_level():
    figures = measure.slicer_sweep(*sweep_traces([0.2e-6, 0.3e-6], [0.5e-6, 0.4e-6]))
    assert figures["points"] == 2
    assert figures["delay_us_at_100mv"] == pytest.approx(0.2, abs=0.01)
    assert figures["delay_us_at_200mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["release_us_at_100mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["release_us_at_200mv"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("delays", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_sweep_worst_delay_in_both_orders(delays):
    figures = measure.slicer_sweep(*sweep_traces(list(delays), [0.3e-6, 0.3e-6]))
    assert figures["delay_us"] == pytest.approx(0.6, abs=0.01)
    assert figures["release_us"] == pytest.approx(0.3, abs=0.01)


def test_sweep_edge_too_late_for_its_step():
    figures = measure.slicer_sweep(*sweep_traces([0.2e-6, 3.5e-6], [0.3e-6, 0.3e-6]))
    assert figures["delay_us_at_200mv"] == measure.NO_EDGE
    assert figures["delay_us"] == measure.NO_EDGE


def test_sweep_inverted_output_has_no_gap_edge():
    figures = measure.slicer_sweep(*sweep_traces([0.2e-6, 0.2e-6], [0.3e-6, 0.3e-6], invert=True))
    assert figures["delay_us"] == measure.NO_EDGE


def test_sweep_without_steps_fails():
    time, inp, inn, out, supply = sweep_traces([0.2e-6], [0.3e-6])
    with pytest.raises(measure.MeasureError):
        measure.slicer_sweep(time, inn + 0.06, inn, out, supply)


def mux_traces(peak_at, peak_kohm, drop=0.01):
    """A resistance of 10 kohm with one bump, as the ramp of A sees it."""
    time = np.arange(0, 140e-6, 50e-9)
    a = VDD * time / time[-1]
    resistance = 10e3 + (peak_kohm * 1e3 - 10e3) * np.exp(-(((a - peak_at) / 0.1) ** 2))
    return time, a, a - drop, drop / resistance


@pytest.mark.parametrize("peak_at, peak_kohm", [(0.3, 40.0), (1.1, 25.0)])
def test_mux_worst_resistance_and_where(peak_at, peak_kohm):
    figures = measure.mux_resistance(*mux_traces(peak_at, peak_kohm), 15)
    assert figures["ron_max_kohm"] == pytest.approx(peak_kohm, rel=0.01)
    assert figures["ron_max_at_v"] == pytest.approx(peak_at, abs=0.01)
    assert figures["ron_kohm_at_700mv"] == pytest.approx(10.0, rel=0.01)


def test_mux_current_the_wrong_way_fails():
    time, a, y, current = mux_traces(0.75, 20.0)
    with pytest.raises(measure.MeasureError):
        measure.mux_resistance(time, a, y, -current, 15)


def modulated_traces(base_ua=0.5, charge_pc=1.0, drop=None, extra=None, long_at=None):
    """Gaps every 6.25 us from 20 us, a CLK pulse 0.5 us after each, and charge at each pulse."""
    widths = [6.25e-6] * 12
    if long_at is not None:
        widths[long_at] = 12.5e-6
    starts = 20e-6 + np.concatenate([[0], np.cumsum(widths)])
    time = np.arange(0, starts[-1] + 0.5e-6, STEP)
    envelope = np.ones_like(time)
    for start in starts:
        envelope -= 0.9 * (clipped(time - start, 125e-9) - clipped(time - start - 2e-6, 125e-9))
    edges = [start + 0.5e-6 for index, start in enumerate(starts) if index != drop]
    if extra is not None:
        edges.append(extra)
    clk = np.zeros_like(time)
    current = np.full_like(time, base_ua * 1e-6)
    current[time < 40e-6] = 5e-6
    for edge in edges:
        clk += clipped(time - edge, 5e-9) - clipped(time - edge - 1.5e-6, 5e-9)
        pulse = (time >= edge) & (time < edge + 100e-9)
        current[pulse] += charge_pc * 1e-12 / 100e-9
    return time, envelope, VDD * np.clip(clk, 0, 1), np.full_like(time, VDD), current


@pytest.mark.parametrize("charge_pc", [0.5, 1.0])
def test_modulated_current_counts_the_edge_charge(charge_pc):
    figures = measure.modulated_current(*modulated_traces(charge_pc=charge_pc))
    assert figures["modulated_ua"] == pytest.approx(0.5 + charge_pc * 1e-12 / 6.25e-6 * 1e6, abs=0.005)
    assert figures["modulated_symbols"] == 8


def test_modulated_current_with_a_missing_edge():
    assert measure.modulated_current(*modulated_traces(drop=7))["modulated_ua"] == measure.NO_EDGE


def test_modulated_current_with_an_extra_edge():
    assert measure.modulated_current(*modulated_traces(extra=62e-6))["modulated_ua"] == measure.NO_EDGE


def test_modulated_current_settling_edges_are_not_judged():
    assert measure.modulated_current(*modulated_traces(drop=1))["modulated_ua"] < 1.0


def test_modulated_current_needs_short_symbols():
    with pytest.raises(measure.MeasureError):
        measure.modulated_current(*modulated_traces(long_at=6))


def test_modulated_current_needs_thirteen_gaps():
    time, envelope, clk, supply, current = modulated_traces()
    keep = time < 90e-6
    with pytest.raises(measure.MeasureError):
        measure.modulated_current(time[keep], envelope[keep], clk[keep], supply[keep], current[keep])


def charge_traces(current_ua, supply=1.5):
    time = np.arange(0, 80e-6, 10e-9)
    source = np.clip((time - 1e-6) / 5e-6, 0, 1) * supply
    current = np.where(time >= 1e-6, current_ua * 1e-6, 0.0)
    return time, current, source


@pytest.mark.parametrize("current_ua", [2.0, 4.0])
def test_startup_charge_to_60_us_after_the_ramp(current_ua):
    time, current, source = charge_traces(current_ua)
    expected = current_ua * 1e-6 * (5e-6 * 1.4 / 1.5 + 60e-6) * 1e9
    assert measure.supply_charge(time, current, source, 1.4, 60.0) == pytest.approx(expected, rel=0.002)


def test_startup_charge_from_a_short_run_fails():
    time, current, source = charge_traces(2.0)
    keep = time < 50e-6
    with pytest.raises(measure.MeasureError):
        measure.supply_charge(time[keep], current[keep], source[keep], 1.4, 60.0)


def test_sweep_files_through_run(tmp_path):
    time, inp, inn, out, supply = sweep_traces([0.25e-6], [0.3e-6])
    write_data(tmp_path, "sweep_slicer_cm.dat", ["time", "v(inp_src)", "v(inn_src)", "v(out)", "v(vb)"],
               [time, inp, inn, out, supply])
    assert measure.run("sweep_slicer_cm", str(tmp_path))["delay_us"] == pytest.approx(0.25, abs=0.01)
    time, a, y, current = mux_traces(0.75, 20.0)
    write_data(tmp_path, "sweep_mux_ron.dat", ["time", "v(a)", "v(y)", "i(vsense)"], [time, a, y, current])
    assert measure.run("sweep_mux_ron", str(tmp_path))["ron_max_kohm"] == pytest.approx(20.0, rel=0.01)


@pytest.mark.parametrize("bench", ["modulated", "sweep_slicer_cm", "sweep_mux_ron"])
def test_missing_file_fails(tmp_path, bench):
    with pytest.raises(measure.MeasureError):
        measure.run(bench, str(tmp_path))


@pytest.mark.parametrize("case", ["garbled.dat", "no_time_header.dat", "missing_column.dat", "not_a_number.dat"])
@pytest.mark.parametrize("bench, name", [("modulated", "active.dat"),
                                         ("sweep_slicer_cm", "sweep_slicer_cm.dat"),
                                         ("sweep_mux_ron", "sweep_mux_ron.dat")])
def test_bad_input_fails(tmp_path, case, bench, name):
    shutil.copy(os.path.join(CASES, case), tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.run(bench, str(tmp_path))
