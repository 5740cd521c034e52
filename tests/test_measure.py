"""Known-answer tests of the bench measurements."""

import os

import numpy as np
import pytest

import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
STEP = 5e-9
VDD = 1.5


def envelope_of(time, starts):
    level = np.ones_like(time)
    for start in starts:
        x = time - start
        level -= 0.9 * (np.clip(x / 125e-9, 0, 1) - np.clip((x - 2e-6) / 125e-9, 0, 1))
    return level


def pulses(time, edges, width=1.5e-6):
    """Logic high from each edge for width, 5 ns edges."""
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / 5e-9, 0, 1) - np.clip((time - edge - width) / 5e-9, 0, 1)
    return VDD * np.clip(level, 0, 1)


def levels(time, changes, initial=0):
    """A logic level that takes each (time, bit) from that time on."""
    level = np.full_like(time, float(initial))
    for at, bit in changes:
        level[time >= at] = bit
    return VDD * level


def decode_pattern():
    widths = [6.25e-6] * 9 + [12.5e-6, 12.5e-6, 6.25e-6]
    starts = 50e-6 + np.concatenate([[0], np.cumsum(widths)])
    bits = [0] * 9 + [1, 1, 0]
    return starts, bits


def decode_traces(delays=None, drop=None, extra=None, flip=None, invert=False):
    starts, bits = decode_pattern()
    time = np.arange(0, starts[-1] + 3e-6, STEP)
    delays = delays or [0.4e-6] * len(starts)
    edges = [g + d for index, (g, d) in enumerate(zip(starts, delays)) if index != drop]
    edges_all = sorted(edges + ([extra] if extra is not None else []))
    clk = pulses(time, edges_all)
    changes = []
    for index, (g, d) in enumerate(zip(starts, delays)):
        if index == 0 or index == drop:
            continue
        bit = bits[index - 1] ^ (index == flip) ^ invert
        changes.append((g + d + 20e-9, bit))
    data = levels(time, changes)
    return time, envelope_of(time, starts), clk, data, np.full_like(time, VDD)


def test_decode_clean():
    figures = measure.decode(*decode_traces())
    assert figures["errors"] == 0
    assert figures["delay_us"] == pytest.approx(0.4, abs=0.01)
    assert figures["gaps"] == 13


@pytest.mark.parametrize("order", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)])
def test_decode_worst_delay_in_both_orders(order):
    delays = [order[i % 2] for i in range(13)]
    figures = measure.decode(*decode_traces(delays=delays))
    assert figures["errors"] == 0
    assert figures["delay_us"] == pytest.approx(0.7, abs=0.01)


def test_decode_missing_rise():
    figures = measure.decode(*decode_traces(drop=5))
    assert figures["errors"] == 2
    assert figures["delay_us"] == measure.NO_EDGE


def test_decode_extra_rise_under_steady_carrier():
    figures = measure.decode(*decode_traces(extra=20e-6))
    assert figures["errors"] == 1


def test_decode_one_wrong_bit():
    assert measure.decode(*decode_traces(flip=10))["errors"] == 1


def test_decode_inverted_data():
    assert measure.decode(*decode_traces(invert=True))["errors"] == 12


def test_decode_late_rise_is_missed_not_matched_to_next_gap():
    starts, _ = decode_pattern()
    delays = [0.4e-6] * len(starts)
    delays[4] = 2.5e-6
    figures = measure.decode(*decode_traces(delays=delays))
    assert figures["errors"] >= 2
    assert figures["delay_us"] == measure.NO_EDGE


START_OFFSETS_US = [22.4, 34.9, 47.4, 59.9, 66.15]
START_BITS = [1, 1, 1, 0]
START_WINDOW_US = 70.15


def startup_run(stimulus, ready_us, stop, false_rise_us, stuck, data_high):
    """CLK and DATA of a circuit that gives correct edges 0.5 us after each gap once it is ready."""
    time = np.arange(0, stop, STEP)
    starts = [stimulus + 1e-6 * offset for offset in START_OFFSETS_US]
    edges = []
    changes = []
    for index, g in enumerate(starts):
        if g - stimulus >= ready_us * 1e-6:
            edges.append(g + 0.5e-6)
            if index > 0:
                changes.append((g + 0.52e-6, START_BITS[index - 1]))
    if false_rise_us is not None:
        edges.append(stimulus + false_rise_us * 1e-6)
    clk = np.full_like(time, VDD) if stuck else pulses(time, sorted(edges))
    data = np.full_like(time, VDD) if data_high else levels(time, changes)
    return time, envelope_of(time, starts), clk, data, np.full_like(time, VDD)


def supply_traces(ready_us, supply=VDD, false_rise_us=None, stuck=False, data_high=False):
    """The supply ramp run: 5 us ramp from 1 us, power-down low."""
    t14 = 1e-6 + 5e-6 * 1.4 / supply
    time, *rest = startup_run(t14, ready_us, t14 + START_WINDOW_US * 1e-6, false_rise_us, stuck, data_high)
    source = np.clip((time - 1e-6) / 5e-6, 0, 1) * supply
    return (time, *rest, source, np.zeros_like(time))


def release_traces(ready_us, false_rise_us=None, stuck=False, data_high=False, release_us=5.0):
    """The power-down run: supply up, power-down high until release_us."""
    trel = release_us * 1e-6
    time, *rest = startup_run(trel, ready_us, trel + START_WINDOW_US * 1e-6, false_rise_us, stuck, data_high)
    powerdown = np.where(time < trel, VDD, 0.0)
    return (time, *rest, np.full_like(time, VDD), powerdown)


def test_startup_ready_early():
    assert measure.supply_startup(*supply_traces(ready_us=20), 1.4) == pytest.approx(22.9, abs=0.01)
    assert measure.release_startup(*release_traces(ready_us=20), 1.4) == pytest.approx(22.9, abs=0.01)


def test_startup_ramp_that_ends_at_1v4():
    assert measure.supply_startup(*supply_traces(ready_us=20, supply=1.4), 1.4) == pytest.approx(22.9, abs=0.01)


def test_startup_ramp_that_stops_short_of_1v4_fails():
    time, *rest, source, powerdown = supply_traces(ready_us=20, supply=1.4)
    with pytest.raises(measure.MeasureError):
        measure.supply_startup(time, *rest, source * 0.999, powerdown, 1.4)


def test_startup_ramp_run_with_power_down_raised_fails():
    time, *rest, source, powerdown = supply_traces(ready_us=20)
    powerdown[(time > 30e-6) & (time < 31e-6)] = VDD
    with pytest.raises(measure.MeasureError):
        measure.supply_startup(time, *rest, source, powerdown, 1.4)


def test_startup_late_circuit_reads_over_60_us():
    figure = measure.supply_startup(*supply_traces(ready_us=48), 1.4)
    assert figure == pytest.approx(60.4, abs=0.01)
    assert figure > 60
    assert measure.release_startup(*release_traces(ready_us=48), 1.4) == pytest.approx(60.4, abs=0.01)


@pytest.mark.parametrize("release_us", [2.0, 5.0, 30.0])
def test_startup_release_counts_from_the_power_down_fall(release_us):
    figure = measure.release_startup(*release_traces(ready_us=40, release_us=release_us), 1.4)
    assert figure == pytest.approx(47.9, abs=0.01)


def test_startup_release_run_below_the_supply_fails():
    time, *rest, source, powerdown = release_traces(ready_us=20)
    with pytest.raises(measure.MeasureError):
        measure.release_startup(time, *rest, np.clip(time / 5e-6, 0, 1) * VDD, powerdown, 1.4)


@pytest.mark.parametrize("edit", ["low at the start", "raised again", "never falls"])
def test_startup_release_run_with_a_wrong_power_down_fails(edit):
    time, *rest, source, powerdown = release_traces(ready_us=20)
    if edit == "low at the start":
        powerdown[time < 1e-6] = 0.0
    elif edit == "raised again":
        powerdown[(time > 30e-6) & (time < 31e-6)] = VDD
    else:
        powerdown[:] = VDD
    with pytest.raises(measure.MeasureError):
        measure.release_startup(time, *rest, source, powerdown, 1.4)


def test_startup_false_rise_at_release_is_not_a_correct_edge():
    assert measure.release_startup(*release_traces(ready_us=20, false_rise_us=0.3), 1.4) == pytest.approx(22.9, abs=0.01)


def test_startup_rise_of_the_last_gap_alone_is_not_a_correct_edge():
    assert measure.supply_startup(*supply_traces(ready_us=60), 1.4) == measure.NO_EDGE
    assert measure.release_startup(*release_traces(ready_us=60), 1.4) == measure.NO_EDGE


def test_startup_data_stuck_high_misses_the_short_symbol():
    assert measure.supply_startup(*supply_traces(ready_us=20, data_high=True), 1.4) == measure.NO_EDGE
    assert measure.release_startup(*release_traces(ready_us=20, data_high=True), 1.4) == measure.NO_EDGE


def test_startup_stuck_clock():
    assert measure.supply_startup(*supply_traces(ready_us=20, stuck=True), 1.4) == measure.NO_EDGE
    assert measure.release_startup(*release_traces(ready_us=20, stuck=True), 1.4) == measure.NO_EDGE


def bias_traces(taus, finals):
    t14 = 1e-6 + 5e-6 * 1.4 / VDD
    tpd = t14 + 40e-6
    trel = tpd + 20e-6
    time = np.arange(0, trel + 40e-6, 10e-9)
    source = np.clip((time - 1e-6) / 5e-6, 0, 1) * VDD
    powerdown = np.where((time >= tpd) & (time < trel), VDD, 0.0)
    currents = []
    for tau, final in zip(taus, finals):
        current = np.zeros_like(time)
        for begin, end in ((t14, tpd), (trel, time[-1] + 1)):
            inside = (time >= begin) & (time < end)
            current[inside] = final * (1 - np.exp(-(time[inside] - begin) / tau))
        currents.append(current)
    return time, currents, source, powerdown


def test_bias_settling_time():
    time, currents, source, powerdown = bias_traces([2e-6], [10e-9])
    assert measure.bias_startup(time, currents, source, powerdown, 1.4) == pytest.approx(2 * np.log(10), abs=0.05)


@pytest.mark.parametrize("taus", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_bias_worst_line_in_both_orders(taus):
    time, currents, source, powerdown = bias_traces(list(taus), [10e-9, 12e-9])
    assert measure.bias_startup(time, currents, source, powerdown, 1.4) == pytest.approx(3 * np.log(10), abs=0.05)


def test_bias_spike_at_the_power_down_edge_is_not_the_final_value():
    time, currents, source, powerdown = bias_traces([2e-6], [10e-9])
    edge = measure.crossings(time, powerdown, 0.75, rising=True)[0]
    currents[0][(time >= edge - 5e-9) & (time < edge + 50e-9)] = -800e-9
    assert measure.bias_startup(time, currents, source, powerdown, 1.4) == pytest.approx(2 * np.log(10), abs=0.05)


def test_bias_stuck_at_zero():
    time, currents, source, powerdown = bias_traces([2e-6, 2e-6], [10e-9, 0.0])
    assert measure.bias_startup(time, currents, source, powerdown, 1.4) == measure.NO_EDGE


def test_bias_slow_line_reads_over_the_limit():
    time, currents, source, powerdown = bias_traces([30e-6], [10e-9])
    assert measure.bias_startup(time, currents, source, powerdown, 1.4) > 20


def test_bias_still_drifting_at_the_end():
    time, currents, source, powerdown = bias_traces([2e-6], [10e-9])
    drifting = currents[0] * np.exp(time / 10e-6)
    assert measure.bias_startup(time, [drifting], source, powerdown, 1.4) == measure.NO_EDGE


def detector_run(folder, pad_scale, shift=0.0):
    """Both detector runs' files; the 869 MHz run on its own, finer grid, its gap moved by shift."""
    low, high = detector_traces(1.0)
    for band, (time, envelope, env), scale in (("20", low, 1.0), ("869", high, pad_scale)):
        if band == "869":
            time = time + shift
        pad = scale * 0.3 * envelope * np.sin(2 * np.pi * 20e6 * time)
        names = ["time", "v(envsrc)", f"v(env{band})", f"v(pad{band})"]
        write_data(folder, f"detector_{band}.dat", names, zip(time, envelope, env, pad))


def test_detector_pads_matched(tmp_path):
    print("pads at the same peak")
    detector_run(tmp_path, 1.002)
    figures = measure.run("detector", str(tmp_path))
    assert figures["pad_peak_20_v"] == pytest.approx(0.3, abs=0.002)
    assert figures["pad_peak_869_v"] == pytest.approx(0.3006, abs=0.002)
    assert figures["error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("pad_scale", [1.02, 0.98])
def test_detector_unmatched_pads_fail(tmp_path, pad_scale):
    print(f"869 MHz pad at {pad_scale} of the 20 MHz one")
    detector_run(tmp_path, pad_scale)
    with pytest.raises(measure.MeasureError):
        measure.run("detector", str(tmp_path))


def test_detector_runs_with_gaps_apart_fail(tmp_path):
    print("the 869 MHz run's gap 50 ns later than the 20 MHz one's")
    detector_run(tmp_path, 1.0, shift=50e-9)
    with pytest.raises(measure.MeasureError):
        measure.run("detector", str(tmp_path))


@pytest.mark.parametrize("missing", ["detector_20.dat", "detector_869.dat"])
def test_detector_missing_run_fails(tmp_path, missing):
    detector_run(tmp_path, 1.0)
    os.remove(os.path.join(tmp_path, missing))
    with pytest.raises(measure.MeasureError):
        measure.run("detector", str(tmp_path))


def detector_traces(scale, ripple=0.0, end=11e-6):
    """(time, source envelope, output) of the 20 MHz run on a 1 ns grid and of the 869 MHz run
    on a 0.4 ns grid, whose output is scale times the 20 MHz one without its ripple."""
    runs = []
    for step, factor, wiggle in ((1e-9, 1.0, ripple), (0.4e-9, scale, 0.0)):
        time = np.arange(0, end, step)
        envelope = envelope_of(time, [8e-6])
        base = 0.3 * np.clip(envelope, 0.1, 1.0)
        runs.append((time, envelope, factor * base + wiggle * np.sin(2 * np.pi * 20e6 * time)))
    return runs


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_detector_error_either_sign(scale):
    figures = measure.detector(*detector_traces(scale))
    assert figures["error_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["env_high_v"] == pytest.approx(0.3, abs=0.001)
    assert figures["env_high_869_v"] == pytest.approx(0.3 * scale, abs=0.001)


def test_detector_period_average_removes_ripple():
    figures = measure.detector(*detector_traces(1.0, ripple=0.02))
    assert figures["error_pct"] < 0.5


def test_detector_run_ending_inside_the_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.detector(*detector_traces(1.0, end=9.5e-6))


def offset_traces(low_mv, high_mv, delay=0.3e-6):
    time = np.arange(0, 58e-6, 5e-9)
    inn = np.where(time < 29e-6, 0.1, VDD - 0.1)
    shape = np.interp(time, [0, 4e-6, 16e-6, 28e-6, 30e-6, 34e-6, 46e-6, 58e-6],
                      [0.03, 0.03, -0.09, 0.03, 0.03, 0.03, -0.09, 0.03])
    inp = inn + shape
    trip = np.where(time < 29e-6, -low_mv, -high_mv) * 1e-3
    delayed = np.interp(time - delay, time, shape - trip)
    out = np.where(delayed < 0, VDD, 0.0)
    return time, inp, inn, out, np.full_like(time, VDD)


@pytest.mark.parametrize("low, high", [(25.0, 35.0), (35.0, 25.0)])
def test_offset_both_common_modes(low, high):
    figures = measure.offset(*offset_traces(low, high))
    assert figures["low_cm_mv"] == pytest.approx(low, abs=0.5)
    assert figures["high_cm_mv"] == pytest.approx(high, abs=0.5)


def test_offset_sign_follows_carrier_on_direction():
    figures = measure.offset(*offset_traces(-20.0, -20.0))
    assert figures["low_cm_mv"] == pytest.approx(-20.0, abs=0.5)


def test_offset_output_that_never_trips():
    time, inp, inn, out, supply = offset_traces(30.0, 30.0)
    figures = measure.offset(time, inp, inn, np.zeros_like(out), supply)
    assert figures["low_cm_mv"] == measure.NO_EDGE


def write_data(folder, name, header, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")
    return path


STARTUP_COLUMNS = ["time", "v(envsrc)", "v(clk)", "v(data)", "v(vb)", "v(vsrc)", "v(pdsrc)", "i(vsense)"]


def startup_files(folder, columns=STARTUP_COLUMNS, supply_ready_us=20, release_ready_us=40, peaks_ua=(400, 300)):
    """Both start-up runs at 1 uA, with a spike at 70 us of the ramp run, after the charge's
    window, and one at 50 us of the power-down run."""
    for name, traces, peak, at in (("startup_supply.dat", supply_traces(ready_us=supply_ready_us), peaks_ua[0] * 1e-6, 70e-6),
                                   ("startup_pd.dat", release_traces(ready_us=release_ready_us), peaks_ua[1] * 1e-6, 50e-6)):
        time = traces[0]
        current = np.full_like(time, 1e-6)
        current[np.argmin(np.abs(time - at))] = peak
        rows = np.column_stack(list(traces) + [current])[::4]
        write_data(folder, name, columns, rows[:, :len(columns)])


@pytest.mark.parametrize("ready", [(20, 40), (40, 20)])
def test_startup_figures_from_the_data_files(tmp_path, ready):
    startup_files(tmp_path, supply_ready_us=ready[0], release_ready_us=ready[1])
    figures = measure.run("startup", str(tmp_path))
    expected = {20: 22.9, 40: 47.9}
    assert figures["supply_us"] == pytest.approx(expected[ready[0]], abs=0.02)
    assert figures["pd_us"] == pytest.approx(expected[ready[1]], abs=0.02)
    assert figures["peak_supply_ua"] == pytest.approx(400, rel=0.001)
    assert figures["charge_nc"] == pytest.approx(1e-6 * (1e-6 + 5e-6 * 1.4 / VDD + 60e-6) * 1e9, rel=0.01)


@pytest.mark.parametrize("peaks", [(400, 300), (300, 400)])
def test_startup_peak_is_the_larger_of_both_runs(tmp_path, peaks):
    startup_files(tmp_path, peaks_ua=peaks)
    assert measure.run("startup", str(tmp_path))["peak_supply_ua"] == pytest.approx(400, rel=0.001)


def test_startup_file_without_the_supply_current_fails(tmp_path):
    startup_files(tmp_path, STARTUP_COLUMNS[:-1])
    with pytest.raises(measure.MeasureError):
        measure.run("startup", str(tmp_path))


@pytest.mark.parametrize("missing", ["startup_supply.dat", "startup_pd.dat"])
def test_startup_without_one_of_its_runs_fails(tmp_path, missing):
    startup_files(tmp_path)
    os.remove(os.path.join(tmp_path, missing))
    with pytest.raises(measure.MeasureError):
        measure.run("startup", str(tmp_path))


def steady_traces(first_gap=60e-6):
    """Carrier with a 0.5 uA mean from 20 to 40 us, 5 uA before and 3 uA after."""
    time = np.arange(0, first_gap + 10e-6, 10e-9)
    envelope = envelope_of(time, [first_gap])
    current = 0.5e-6 + 0.2e-6 * np.sin(2 * np.pi * 20e6 * time)
    current[time < 20e-6] = 5e-6
    current[time > 40e-6] = 3e-6
    return time, envelope, current


@pytest.mark.parametrize("first_gap", [40e-6, 60e-6])
def test_active_average(tmp_path, first_gap):
    time, envelope, current = steady_traces(first_gap)
    write_data(tmp_path, "active.dat", ["time", "v(envsrc)", "i(vsense)"], zip(time, envelope, current))
    figures = measure.run("active", str(tmp_path))
    assert figures["supply_ua"] == pytest.approx(0.5, abs=0.01)


def test_active_gap_inside_the_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.steady_current(*steady_traces(30e-6))


def test_active_short_run_fails():
    time, envelope, current = steady_traces()
    keep = time < 35e-6
    with pytest.raises(measure.MeasureError):
        measure.steady_current(time[keep], envelope[keep], current[keep])


def test_powerdown_in_nanoamperes(tmp_path):
    time = np.arange(0, 20e-6, 10e-9)
    write_data(tmp_path, "powerdown.dat", ["time", "i(vsense)"], zip(time, np.full_like(time, 7e-9)))
    assert measure.run("powerdown", str(tmp_path))["supply_na"] == pytest.approx(7.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.run("active", str(tmp_path))


@pytest.mark.parametrize("case", ["garbled.dat", "no_time_header.dat", "missing_column.dat", "not_a_number.dat"])
def test_bad_input_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / "active.dat").write_text(source.read())
    with pytest.raises(measure.MeasureError):
        measure.run("active", str(tmp_path))


def test_unknown_bench_fails(tmp_path):
    assert measure.main(["measure.py", "nobench", str(tmp_path)]) == 1


def test_cli_prints_figures(tmp_path, capsys):
    time = np.arange(0, 20e-6, 10e-9)
    write_data(tmp_path, "powerdown.dat", ["time", "i(vsense)"], zip(time, np.full_like(time, 3e-9)))
    assert measure.main(["measure.py", "powerdown", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "supply_na = 3"


def test_symbol_listing_marks_each_gap():
    lines = measure.symbols(*decode_traces(drop=3))
    assert len(lines) == 14
    assert "none" in lines[4]
    assert lines[11].split()[-2:] == ["L", "L"]
    assert lines[13].split()[-2:] == ["S", "S"]


def trim_traces(decision_us):
    time = np.arange(0, 30e-6, 10e-9)
    clk = pulses(time, [15e-6], width=2e-6)
    decision = levels(time, [(0, 1), (15.05e-6, 0), (15e-6 + decision_us * 1e-6, 1)], initial=1)
    return time, clk, decision, np.full_like(time, VDD)


def test_decision_time_from_the_clock_edge():
    assert measure.decision_time(*trim_traces(9.2)) == pytest.approx(9.2, abs=0.01)


def test_decision_time_without_a_comparator_rise():
    time, clk, _, supply = trim_traces(9.2)
    assert measure.decision_time(time, clk, np.zeros_like(time), supply) == measure.NO_EDGE


@pytest.mark.parametrize("times, best", [([8.5, 8.8, 9.1, 9.4, 9.7, 10.0, 10.3, 10.6], 2),
                                         ([10.6, 10.3, 10.0, 9.7, 9.4, 9.1, 8.8, 8.5], 5)])
def test_trim_best_code_either_direction(times, best):
    figures = measure.trim(times, 2)
    assert figures["best_code"] == best
    assert figures["committed_is_best"] == int(best == 2)
    assert figures["decision_us"] == times[2]
    assert figures["long_margin_us"] == pytest.approx(12.5 - times[2])
    assert figures["short_margin_us"] == pytest.approx(times[2] - 6.25)


def test_committed_code_file(tmp_path):
    path = tmp_path / "code.inc"
    path.write_text("* committed trim code\n.param trim_code = 5\n.param trim_bit0 = 1\n")
    assert measure.committed_code(str(path)) == 5
    path.write_text("* nothing here\n")
    with pytest.raises(measure.MeasureError):
        measure.committed_code(str(path))


@pytest.mark.parametrize("rise_ns, fall_ns", [(100, 300), (300, 100)])
def test_clk_mid_time_of_one_pulse(rise_ns, fall_ns):
    """A linear rise and fall each spend 80% of their length between 10 and 90% of VDD."""
    time = np.arange(0, 10e-6, 1e-9)
    up = np.clip((time - 2e-6) / (rise_ns * 1e-9), 0, 1)
    down = np.clip((time - 6e-6) / (fall_ns * 1e-9), 0, 1)
    clk = VDD * (up - down)
    expected = 0.8 * (rise_ns + fall_ns) * 1e-3
    assert measure.clk_mid_us(time, clk, np.full_like(time, VDD)) == pytest.approx(expected, abs=0.003)


def test_clk_mid_time_of_a_steady_clock_is_zero():
    time = np.arange(0, 10e-6, 1e-9)
    assert measure.clk_mid_us(time, np.full_like(time, VDD), np.full_like(time, VDD)) == 0.0


def short_traces(delays, drop=None, gaps=20, long_at=None, invert=False):
    widths = [12.5e-6 if index == long_at else 6.25e-6 for index in range(gaps - 1)]
    starts = 10e-6 + np.concatenate([[0], np.cumsum(widths)])
    time = np.arange(0, starts[-1] + 2e-6, STEP)
    edges = [start + delay for index, (start, delay) in enumerate(zip(starts, delays)) if index != drop]
    clk = pulses(time, edges)
    if invert:
        clk = VDD - clk
    return time, envelope_of(time, starts), clk, np.full_like(time, VDD)


def test_short_run_reads_the_settled_gaps():
    figures = measure.short_run(*short_traces([0.5e-6] * 16 + [0.9e-6, 0.8e-6, 0.8e-6, 0.8e-6]))
    assert figures["delay_us"] == pytest.approx(0.9, abs=0.01)
    assert figures["gaps"] == 4


@pytest.mark.parametrize("order", [(0.6e-6, 0.95e-6), (0.95e-6, 0.6e-6)])
def test_short_run_worst_delay_in_both_orders(order):
    figures = measure.short_run(*short_traces([0.5e-6] * 16 + [order[0], order[1]] * 2))
    assert figures["delay_us"] == pytest.approx(0.95, abs=0.01)


def test_short_run_ignores_the_gaps_while_ref_settles():
    figures = measure.short_run(*short_traces([0.98e-6] * 16 + [0.7e-6] * 4))
    assert figures["delay_us"] == pytest.approx(0.7, abs=0.01)


def test_short_run_missing_rise_after_settling():
    figures = measure.short_run(*short_traces([0.5e-6] * 20, drop=18))
    assert figures["delay_us"] == measure.NO_EDGE


def test_short_run_counts_rises_not_falls():
    figures = measure.short_run(*short_traces([0.4e-6] * 20, invert=True))
    assert figures["delay_us"] == pytest.approx(1.9, abs=0.01)


def test_short_run_with_a_long_symbol_fails():
    with pytest.raises(measure.MeasureError, match="long symbol"):
        measure.short_run(*short_traces([0.5e-6] * 20, long_at=10))


def test_short_run_too_short_a_train_fails():
    with pytest.raises(measure.MeasureError, match="16 short symbols"):
        measure.short_run(*short_traces([0.5e-6] * 16, gaps=16))


def test_short_run_file_without_the_clock_fails(tmp_path):
    path = tmp_path / "gapdelay.dat"
    path.write_text("time v(envsrc) v(vb)\n0 1 1.5\n1e-6 1 1.5\n")
    with pytest.raises(measure.MeasureError, match="missing columns v\\(clk\\)"):
        measure.run("gapdelay", str(tmp_path))
