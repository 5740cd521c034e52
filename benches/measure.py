#!/usr/bin/env python3
"""Bench figures from ngspice wrdata files."""

import math
import os
import re
import sys

import numpy as np

NO_EDGE = 999.0
SHORT_US = 6.25
LONG_US = 12.5
GAP_US = 2.0
EDGE_WINDOW_US = 1.0
ENVELOPE_PERIOD_US = 0.05
BIAS_FLOOR_A = 2e-9
SETTLE_SPAN_US = 2.0
PHASE_GUARD_US = 0.1
TRIM_CODES = 8
TRIM_TARGET_US = 9.0
TRIM_CODE_FILE = "benches/trim_code.inc"
MODULATED_SKIP = 4
MODULATED_SYMBOLS = 8
SETTLE_SYMBOLS = 16
STEADY_BEGIN_US = 20.0
STEADY_END_US = 40.0
STARTUP_CHARGE_US = 60.0
STEP_V = 0.1
PAD_MATCH = 0.01
OFFSET_FIGURES = ("low_cm_mv", "mid_cm_mv", "high_cm_mv")


class MeasureError(Exception):
    pass


def load(path, *names):
    """Columns of a wrdata file with vector names, by name, as seconds and volts."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such data file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no 'time' header (wr_singlescale and wr_vecnames unset?)")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return [columns["time"]] + [columns[name.lower()] for name in names]


def crossings(time, value, level, rising):
    """Interpolated times at which value passes level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def reaches(time, value, level):
    """Interpolated times at which value first reaches level from below, within 1 uV.

    A supply ramp that ends exactly at the level reaches it without crossing it.
    """
    return crossings(time, value, level - 1e-6, rising=True)


def sample(time, value, at):
    return float(np.interp(at, time, value))


def gap_starts(time, envelope):
    """Times at which the source envelope starts to fall from full carrier."""
    return crossings(time, envelope, 1.0 - 1e-3, rising=False)


def symbol_bits(starts):
    """0 for a short symbol, 1 for a long one, between successive gap starts."""
    bits = []
    for width in np.diff(starts) * 1e6:
        if abs(width - SHORT_US) < 0.5:
            bits.append(0)
        elif abs(width - LONG_US) < 0.5:
            bits.append(1)
        else:
            raise MeasureError(f"symbol of {width:.3f} us is neither short nor long")
    return bits


def match_rises(starts, rises, window_s):
    """Rises inside each gap's window, and the rises that fall in none."""
    matched = [[r for r in rises if g <= r < g + window_s] for g in starts]
    taken = {r for group in matched for r in group}
    extra = [r for r in rises if r not in taken]
    return matched, extra


def data_at(time, data, rises, index, threshold):
    """DATA level after rise index, sampled halfway to the next rise."""
    start = rises[index]
    stop = rises[index + 1] if index + 1 < len(rises) else min(start + 3e-6, time[-1])
    return int(sample(time, data, 0.5 * (start + stop)) > threshold)


def gap_edges(time, envelope, clk, supply, window_us):
    """Logic threshold, gap starts, symbol bits, CLK rises, and the rises in each gap's window."""
    threshold = 0.5 * supply[-1]
    starts = gap_starts(time, envelope)
    if len(starts) < 2:
        raise MeasureError("the stimulus has fewer than two gaps")
    bits = symbol_bits(starts)
    rises = crossings(time, clk, threshold, rising=True)
    matched, extra = match_rises(starts, rises, window_us * 1e-6)
    return threshold, starts, bits, rises, matched, extra


def decode(time, envelope, clk, data, supply):
    """Errors (wrong DATA, missing or extra CLK rises) and the worst gap-to-edge delay."""
    threshold, starts, bits, rises, matched, extra = gap_edges(time, envelope, clk, supply, GAP_US)
    errors = len(extra)
    delays = []
    for index, group in enumerate(matched):
        if not group:
            errors += 1 + (index > 0)
            delays.append(NO_EDGE)
            continue
        errors += len(group) - 1
        delays.append((group[0] - starts[index]) * 1e6)
        if index > 0:
            position = int(np.searchsorted(rises, group[0]))
            if data_at(time, data, rises, position, threshold) != bits[index - 1]:
                errors += 1
    return {"errors": errors, "delay_us": max(delays), "gaps": len(starts)}


def short_run(time, envelope, clk, supply):
    """Worst gap-to-edge delay in us over the gaps that follow SETTLE_SYMBOLS short symbols.

    Every symbol must be short. A gap read with no CLK rise in its window reads NO_EDGE.
    """
    _, starts, bits, _, matched, _ = gap_edges(time, envelope, clk, supply, GAP_US)
    if any(bits):
        raise MeasureError("the short-symbol train holds a long symbol")
    if len(starts) <= SETTLE_SYMBOLS:
        raise MeasureError(f"the train has {len(starts)} gaps, so none follows {SETTLE_SYMBOLS} short symbols")
    read = matched[SETTLE_SYMBOLS:]
    delays = [(group[0] - start) * 1e6 if group else NO_EDGE for start, group in zip(starts[SETTLE_SYMBOLS:], read)]
    return {"delay_us": max(delays), "gaps": len(read)}


def symbols(time, envelope, clk, data, supply):
    """One line a gap: its start, the CLK rise, DATA after it and the symbol that just ended."""
    threshold, starts, bits, rises, matched, _ = gap_edges(time, envelope, clk, supply, GAP_US)
    lines = [f"{'gap_us':>9} {'clk_us':>9} {'delay_us':>8} {'DATA':>4} {'sent':>4}"]
    for index, group in enumerate(matched):
        sent = "-" if index == 0 else "SL"[bits[index - 1]]
        if not group:
            lines.append(f"{starts[index] * 1e6:9.3f} {'none':>9} {'':>8} {'':>4} {sent:>4}")
            continue
        position = int(np.searchsorted(rises, group[0]))
        bit = "SL"[data_at(time, data, rises, position, threshold)]
        delay = (group[0] - starts[index]) * 1e6
        lines.append(f"{starts[index] * 1e6:9.3f} {group[0] * 1e6:9.3f} {delay:8.3f} {bit:>4} {sent:>4}")
    return lines


def first_correct_edge(time, envelope, clk, data, supply, begin, end):
    """Time of the first correct CLK rise in [begin, end), or None.

    From that rise on, every gap gives exactly one rise within the edge window, no other rise
    comes, and DATA is right from the next edge on. The rise of the last gap never counts,
    because no DATA follows it in the window.
    """
    keep = (time >= begin) & (time < end)
    time, envelope, clk, data, supply = time[keep], envelope[keep], clk[keep], data[keep], supply[keep]
    threshold, starts, bits, rises, matched, _ = gap_edges(time, envelope, clk, supply, EDGE_WINDOW_US)
    for first, group in enumerate(matched[:-1]):
        if len(group) != 1:
            continue
        later = rises[rises >= group[0]]
        if len(later) != len(starts) - first:
            continue
        if any(len(matched[j]) != 1 or matched[j][0] != later[j - first] for j in range(first, len(starts))):
            continue
        if all(data_at(time, data, later, j - first, threshold) == bits[j - 1] for j in range(first + 1, len(starts))):
            return float(group[0])
    return None


def first_edge_us(time, envelope, clk, data, supply, stimulus):
    """From stimulus to the first correct CLK rise up to the end of the run, in us, or NO_EDGE."""
    edge = first_correct_edge(time, envelope, clk, data, supply, stimulus, time[-1] + 1.0)
    return NO_EDGE if edge is None else (edge - stimulus) * 1e6


def supply_startup(time, envelope, clk, data, supply, source, powerdown, supply_start):
    """From the supply ramp source reaching supply_start to the first correct CLK rise, in us.

    Power-down must stay low through the run.
    """
    ramp = reaches(time, source, supply_start)
    if len(ramp) != 1:
        raise MeasureError(f"the supply source passes {supply_start} V {len(ramp)} times")
    if np.max(powerdown) > 0.5 * supply_start:
        raise MeasureError("power-down is raised in the supply ramp run")
    return first_edge_us(time, envelope, clk, data, supply, ramp[0])


def release_startup(time, envelope, clk, data, supply, source, powerdown, supply_start):
    """From power-down falling through half its swing to the first correct CLK rise, in us.

    The supply source must be at supply_start from the start, and power-down high at the
    start and falling once.
    """
    if np.min(source) < supply_start - 1e-6:
        raise MeasureError(f"the supply source is below {supply_start} V in the power-down run")
    half = 0.5 * np.max(powerdown)
    released = crossings(time, powerdown, half, rising=False)
    if not powerdown[0] > half or len(released) != 1 or len(crossings(time, powerdown, half, rising=True)):
        raise MeasureError("power-down must be high at the start of its run and fall once")
    return first_edge_us(time, envelope, clk, data, supply, released[0])


def clk_mid_us(time, clk, supply):
    """Time in us that CLK spends between 10 and 90% of the supply."""
    low, high = 0.1 * supply[-1], 0.9 * supply[-1]
    middle = (clk > low) & (clk < high)
    return float(np.sum(np.diff(time)[middle[:-1]])) * 1e6


def settle_time(time, current, begin, end):
    """Time after begin from which current stays within 10% of its final value, or None.

    The final value is the mean of the last span of the window; a line below the floor or
    still drifting by more than 2% across that span has no final value.
    """
    end = min(end, time[-1])
    span = SETTLE_SPAN_US * 1e-6
    final = mean(time, current, end - span, end)
    if abs(final) < BIAS_FLOOR_A:
        return None
    drift = mean(time, current, end - 0.5 * span, end) - mean(time, current, end - span, end - 0.5 * span)
    if abs(drift) > 0.02 * abs(final):
        return None
    keep = (time >= begin) & (time < end)
    time, current = time[keep], current[keep]
    if len(time) < 2:
        raise MeasureError("no samples in the settling window")
    outside = np.nonzero(np.abs(current - final) > 0.1 * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > end - span:
        return None
    return float(time[last + 1] - begin)


def bias_startup(time, currents, source, powerdown, supply_start):
    """Worst settling time of the bias lines after the supply ramp and after PD release."""
    ramp = reaches(time, source, supply_start)
    half = 0.5 * np.max(powerdown)
    raised = crossings(time, powerdown, half, rising=True)
    released = crossings(time, powerdown, half, rising=False)
    if len(ramp) != 1 or len(raised) != 1 or len(released) != 1 or not ramp[0] < raised[0] < released[0]:
        raise MeasureError("the bias stimulus needs one ramp, then one PD pulse")
    worst = 0.0
    for current in currents:
        for begin, end in ((ramp[0], raised[0] - PHASE_GUARD_US * 1e-6), (released[0], time[-1])):
            settled = settle_time(time, current, begin, end)
            if settled is None:
                return NO_EDGE
            worst = max(worst, settled * 1e6)
    return worst


def mean(time, value, begin, end):
    """Time average of value over [begin, end]."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"window {begin:g} to {end:g} s lies outside the run")
    grid = np.union1d(time[(time > begin) & (time < end)], [begin, end])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))


def moving_mean(time, value, span, grid):
    """Average over one span, centred, on the given grid of span / 20 steps."""
    level = np.interp(grid, time, value)
    width = 20
    kernel = np.ones(width) / width
    return np.convolve(level, kernel, mode="same")


def detector(low, high):
    """Largest difference of the two period-averaged envelopes across the first gap.

    low and high are (time, source envelope, detector output) of the 20 MHz and the
    869 MHz run; the two runs must put their first gap at the same time.
    """
    gaps = [gap_starts(time, envelope) for time, envelope, _ in (low, high)]
    if any(len(starts) == 0 for starts in gaps):
        raise MeasureError("the detector stimulus has no gap in one of the runs")
    gap = gaps[0][0]
    if abs(gaps[1][0] - gap) > 1e-9:
        raise MeasureError("the 20 MHz and 869 MHz runs start their gaps at different times")
    begin, end = gap - 1e-6, gap + 2e-6
    span = ENVELOPE_PERIOD_US * 1e-6
    if any(begin - span < time[0] or end + span > time[-1] for time, _, _ in (low, high)):
        raise MeasureError("a run does not cover 1 us before to 2 us after the gap")
    grid = np.arange(begin - span, end + span, span / 20.0)
    env_low = moving_mean(low[0], low[2], span, grid)
    env_high = moving_mean(high[0], high[2], span, grid)
    window = (grid >= begin) & (grid <= end)
    before = (grid >= begin) & (grid < gap)
    reference = float(np.mean(env_low[before]))
    if reference <= 0:
        raise MeasureError("the 20 MHz envelope is not above zero before the gap")
    error = float(np.max(np.abs(env_high[window] - env_low[window]))) / reference * 100
    return {"error_pct": error, "env_high_v": reference, "env_high_869_v": float(np.mean(env_high[before]))}


def offset(time, inp, inn, out, supply):
    """Trip offset INN - INP in mV in each common-mode band that INN visits, up and down crossings averaged.

    The bands are the lowest and highest quarters of the supply and the half between them.
    """
    figures = {}
    top = supply[-1]
    threshold = 0.5 * top
    bands = (("low_cm_mv", inn < 0.25 * top),
             ("mid_cm_mv", (inn >= 0.25 * top) & (inn <= 0.75 * top)),
             ("high_cm_mv", inn > 0.75 * top))
    for name, phase in bands:
        t = time[phase]
        if len(t) < 2:
            continue
        o = out[phase]
        falls = crossings(t, o, threshold, rising=False)
        rises = crossings(t, o, threshold, rising=True)
        if len(falls) != 1 or len(rises) != 1:
            figures[name] = NO_EDGE
            continue
        trips = [sample(time, inn, at) - sample(time, inp, at) for at in (falls[0], rises[0])]
        figures[name] = 1e3 * 0.5 * (trips[0] + trips[1])
    if not figures:
        raise MeasureError("no samples in any common-mode band")
    return figures


def step_delay(time, inp, inn, out, supply):
    """Time in us from the INP step below INN to the next OUT rise.

    The step counts from the moment INP passes halfway down it. OUT that is already high
    at the step, or never rises after it, gives no edge.
    """
    threshold = 0.5 * supply[-1]
    steps = crossings(time, inp - inn, -0.5 * STEP_V, rising=False)
    if len(steps) != 1:
        raise MeasureError(f"the step phase has {len(steps)} INP steps, not one")
    if sample(time, out, steps[0]) > threshold:
        return NO_EDGE
    rises = crossings(time, out, threshold, rising=True)
    rises = rises[rises > steps[0]]
    return NO_EDGE if len(rises) == 0 else (rises[0] - steps[0]) * 1e6


def committed_code(path):
    """The trim code that the benches tie, from its one include file."""
    with open(path) as handle:
        for line in handle:
            found = re.fullmatch(r"\s*\.param\s+trim_code\s*=\s*(\d+)\s*", line)
            if found:
                return int(found.group(1))
    raise MeasureError(f"{path}: no '.param trim_code = N' line")


def decision_time(time, clk, decision, supply):
    """From the CLK rise that resets the ramp to the comparator's next rise, in us."""
    threshold = 0.5 * supply[-1]
    edges = crossings(time, clk, threshold, rising=True)
    if len(edges) != 1:
        raise MeasureError(f"the trim stimulus has {len(edges)} CLK rises, not one")
    after = crossings(time, decision, threshold, rising=True)
    after = after[after > edges[0]]
    return NO_EDGE if len(after) == 0 else (after[0] - edges[0]) * 1e6


def history(time, clk, decision, ramp, threshold, supply):
    """Decisions of the two long periods that follow a run of short ones.

    first_long_us and long_us run from each long period's CLK rise to the comparator's
    next rise, before the next CLK rise. A rise within the first 2 us, the CLK pulse, is the
    end of the period before and is skipped. shift_us is the first one's comparator delay
    (from RAMP passing ITH) less the second one's, so a comparator that keeps the symbols
    before it shows up there and the drift of the threshold does not.
    """
    level = 0.5 * supply[-1]
    rises = crossings(time, clk, level, rising=True)
    widths = np.diff(rises) * 1e6
    long_periods = np.nonzero(widths > 0.5 * (SHORT_US + LONG_US))[0]
    if len(long_periods) != 2 or long_periods[0] < 1 or long_periods[1] != long_periods[0] + 1:
        raise MeasureError("the history stimulus needs short periods and then exactly two long ones")
    if not np.all(np.abs(widths[:long_periods[0]] - SHORT_US) < 0.5):
        raise MeasureError("a period before the long ones is not short")
    outputs = crossings(time, decision, level, rising=True)
    figures, delays = {}, []
    for name, index in zip(("first_long_us", "long_us"), long_periods):
        start, stop = rises[index], rises[index + 1]
        begin = start + GAP_US * 1e-6
        inside = (time > begin) & (time < stop)
        passes = crossings(time[inside], ramp[inside] - threshold[inside], 0.0, rising=True)
        later = outputs[(outputs > begin) & (outputs < stop)]
        if len(passes) == 0 or len(later) == 0:
            figures[name] = NO_EDGE
            delays.append(None)
            continue
        figures[name] = (later[0] - start) * 1e6
        delays.append((later[0] - passes[0]) * 1e6)
    figures["shift_us"] = NO_EDGE if None in delays else delays[0] - delays[1]
    return figures


def trim(times, code):
    """Decision time at the committed code, its margins, and the code that should be committed.

    That code gives the shortest decision time at or above 9 us.
    """
    if not 0 <= code < len(times):
        raise MeasureError(f"committed code {code} is not one of the {len(times)} codes")
    figures = {f"decision_us_code{index}": value for index, value in enumerate(times)}
    figures["decision_us"] = times[code]
    figures["short_margin_us"] = times[code] - SHORT_US
    figures["long_margin_us"] = LONG_US - times[code]
    candidates = [index for index in range(len(times)) if TRIM_TARGET_US <= times[index] < NO_EDGE]
    best = min(candidates, key=lambda index: times[index]) if candidates else -1
    figures["best_code"] = best
    figures["committed_is_best"] = int(best == code)
    return figures


def supply_charge(time, current, source, supply_start, span_us):
    """Charge in nC drawn from the start of the run to span_us after the supply source reaches supply_start."""
    ramp = reaches(time, source, supply_start)
    if len(ramp) != 1:
        raise MeasureError(f"the supply source passes {supply_start} V {len(ramp)} times")
    end = ramp[0] + span_us * 1e-6
    if end > time[-1]:
        raise MeasureError(f"the run ends before {span_us} us after the ramp")
    return mean(time, current, time[0], end) * (end - time[0]) * 1e9


def steady_current(time, envelope, current):
    """Average supply current from STEADY_BEGIN_US to STEADY_END_US, before the first gap."""
    begin, end = STEADY_BEGIN_US * 1e-6, STEADY_END_US * 1e-6
    starts = gap_starts(time, envelope)
    if len(starts) and starts[0] < end:
        raise MeasureError(f"a gap starts at {starts[0] * 1e6:.3f} us, inside the steady window")
    return mean(time, current, begin, end)


def modulated_current(time, envelope, clk, supply, current):
    """Average supply current in uA over settled short symbols, and the symbols averaged.

    The window runs from the start of gap MODULATED_SKIP to the start of the gap
    MODULATED_SYMBOLS later. Unless every gap in it gives exactly one CLK rise within the edge
    window and no other rise comes, the current reads 999, because a slicer that stopped
    switching would draw less.
    """
    _, starts, bits, rises, matched, _ = gap_edges(time, envelope, clk, supply, EDGE_WINDOW_US)
    last = MODULATED_SKIP + MODULATED_SYMBOLS
    if len(starts) <= last:
        raise MeasureError(f"the stimulus has {len(starts)} gaps, {last + 1} are needed")
    if any(bits[:last]):
        raise MeasureError("the averaged symbols must all be short")
    begin, end = starts[MODULATED_SKIP], starts[last]
    inside = rises[(rises >= begin) & (rises < end)]
    edges_right = all(len(matched[index]) == 1 for index in range(MODULATED_SKIP, last))
    if not edges_right or len(inside) != MODULATED_SYMBOLS:
        return {"modulated_ua": NO_EDGE, "modulated_symbols": MODULATED_SYMBOLS}
    return {"modulated_ua": mean(time, current, begin, end) * 1e6, "modulated_symbols": MODULATED_SYMBOLS}


def slicer_sweep(time, inp, inn, out, supply):
    """Slicer delay at each common mode of the sweep, in us.

    Each time INP passes below INN the delay runs to the next OUT rise, and each time it
    passes back above INN to the next OUT fall; an edge that does not come before INP
    crosses again reads 999. Figures are named by the INN level in mV.
    """
    threshold = 0.5 * supply[-1]
    difference = inp - inn
    downs = crossings(time, difference, 0.0, rising=False)
    ups = crossings(time, difference, 0.0, rising=True)
    if len(downs) == 0 or len(downs) != len(ups) or np.any(ups < downs):
        raise MeasureError(f"the sweep has {len(downs)} steps below INN and {len(ups)} back")
    out_rises = crossings(time, out, threshold, rising=True)
    out_falls = crossings(time, out, threshold, rising=False)
    following = np.append(downs[1:], time[-1] + 1.0)
    figures = {}
    gap_delays, release_delays = [], []
    for down, up, after in zip(downs, ups, following):
        rise = out_rises[(out_rises >= down) & (out_rises < up)]
        fall = out_falls[(out_falls >= up) & (out_falls < after)]
        gap_delay = (rise[0] - down) * 1e6 if len(rise) else NO_EDGE
        release_delay = (fall[0] - up) * 1e6 if len(fall) else NO_EDGE
        level = round(1e3 * sample(time, inn, down))
        figures[f"delay_us_at_{level}mv"] = gap_delay
        figures[f"release_us_at_{level}mv"] = release_delay
        gap_delays.append(gap_delay)
        release_delays.append(release_delay)
    figures["delay_us"] = max(gap_delays)
    figures["release_us"] = max(release_delays)
    figures["points"] = len(downs)
    return figures


def mux_resistance(time, a, y, current, points):
    """On-resistance in kohm across the sweep of A, its worst and where, and at evenly spaced levels."""
    if np.any(current <= 0):
        raise MeasureError("the mux current is zero or flows from Y to A")
    resistance = (a - y) / current / 1e3
    worst = int(np.argmax(resistance))
    figures = {"ron_max_kohm": float(resistance[worst]), "ron_max_at_v": float(a[worst])}
    for level in np.linspace(a[0], a[-1], points):
        figures[f"ron_kohm_at_{round(1e3 * level)}mv"] = float(np.interp(level, a, resistance))
    return figures


def run(bench, folder):
    path = os.path.join(folder, f"{bench}.dat")
    if bench in ("decode", "symbols"):
        path = os.path.join(folder, "decode.dat")
        time, envelope, clk, data, supply = load(path, "v(envsrc)", "v(clk)", "v(data)", "v(vb)")
        if bench == "symbols":
            print("\n".join(symbols(time, envelope, clk, data, supply)))
        figures = decode(time, envelope, clk, data, supply)
    elif bench == "gapdelay":
        time, envelope, clk, supply = load(path, "v(envsrc)", "v(clk)", "v(vb)")
        figures = short_run(time, envelope, clk, supply)
    elif bench == "startup":
        names = ("v(envsrc)", "v(clk)", "v(data)", "v(vb)", "v(vsrc)", "v(pdsrc)", "i(vsense)")
        ramp = load(os.path.join(folder, "startup_supply.dat"), *names)
        release = load(os.path.join(folder, "startup_pd.dat"), *names)
        figures = {"supply_us": supply_startup(*ramp[:-1], 1.4), "pd_us": release_startup(*release[:-1], 1.4)}
        figures["clk_mid_us"] = sum(clk_mid_us(time, clk, supply) for time, _, clk, _, supply, *_ in (ramp, release))
        figures["peak_supply_ua"] = max(float(np.max(record[-1])) for record in (ramp, release)) * 1e6
        time, *_, source, _, current = ramp
        figures["charge_nc"] = supply_charge(time, current, source, 1.4, STARTUP_CHARGE_US)
    elif bench == "active":
        time, envelope, current = load(path, "v(envsrc)", "i(vsense)")
        figures = {"supply_ua": steady_current(time, envelope, current) * 1e6}
    elif bench == "powerdown":
        time, current = load(path, "i(vsense)")
        span = time[-1] - time[0]
        figures = {"supply_na": mean(time, current, time[-1] - 0.5 * span, time[-1]) * 1e9}
    elif bench == "bias":
        names = ("i(vsense_det)", "i(vsense_slc)", "i(vsense_int)", "i(vsense_dsc)")
        time, source, powerdown, *currents = load(path, "v(vsrc)", "v(pdsrc)", *names)
        figures = {"startup_us": bias_startup(time, currents, source, powerdown, 1.4)}
        for name, current in zip(("det", "slc", "int", "dsc"), currents):
            figures[f"final_{name}_na"] = mean(time, current, time[-1] - SETTLE_SPAN_US * 1e-6, time[-1]) * 1e9
    elif bench == "detector":
        runs = [load(os.path.join(folder, f"detector_{band}.dat"), "v(envsrc)", f"v(env{band})", f"v(pad{band})")
                for band in ("20", "869")]
        figures = detector(*(data[:3] for data in runs))
        for band, (time, envelope, _, pad) in zip(("20", "869"), runs):
            gap = gap_starts(time, envelope)[0]
            before = (time >= gap - 1e-6) & (time < gap)
            figures[f"pad_peak_{band}_v"] = float(np.max(np.abs(pad[before])))

        # Reject an amplitude match that did not take
        mismatch = figures["pad_peak_869_v"] / figures["pad_peak_20_v"] - 1
        if not abs(mismatch) < PAD_MATCH:
            raise MeasureError(f"the 869 MHz pad peak is {100 * mismatch:+.2f}% off the 20 MHz one")
    elif bench == "offset":
        time, inp, inn, out, supply, mark = load(path, "v(inp)", "v(inn)", "v(out)", "v(vb)", "v(stepmark)")
        ramps = mark < 0.5
        if np.all(ramps) or not np.any(ramps):
            raise MeasureError("the offset run needs ramp phases and then a step phase")
        figures = offset(time[ramps], inp[ramps], inn[ramps], out[ramps], supply[ramps])
        missing = [name for name in OFFSET_FIGURES if name not in figures]
        if missing:
            raise MeasureError(f"the ramps never visit {', '.join(missing)}")
        step = ~ramps
        figures["delay_us"] = step_delay(time[step], inp[step], inn[step], out[step], supply[step])
    elif bench == "trim":
        times = []
        for code in range(TRIM_CODES):
            time, clk, decision, supply = load(os.path.join(folder, f"trim_{code}.dat"), "v(clk)", "decision", "v(vb)")
            times.append(decision_time(time, clk, decision, supply))
        figures = trim(times, committed_code(TRIM_CODE_FILE))
    elif bench == "history":
        time, clk, decision, ramp, threshold, supply = load(
            path, "v(clk)", "v(xdsc.comparator_output)", "v(ramp)", "v(ith)", "v(vb)")
        figures = history(time, clk, decision, ramp, threshold, supply)
    elif bench == "modulated":
        path = os.path.join(folder, "active.dat")
        time, envelope, clk, supply, current = load(path, "v(envsrc)", "v(clk)", "v(vb)", "i(vsense)")
        figures = modulated_current(time, envelope, clk, supply, current)
    elif bench == "sweep_slicer_cm":
        time, inp, inn, out, supply = load(path, "v(inp_src)", "v(inn_src)", "v(out)", "v(vb)")
        figures = slicer_sweep(time, inp, inn, out, supply)
    elif bench == "sweep_mux_ron":
        time, a, y, current = load(path, "v(a)", "v(y)", "i(vsense)")
        figures = mux_resistance(time, a, y, current, 15)
    else:
        raise MeasureError(f"no measurement for bench '{bench}'")
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: measure.py BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure.py: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        figures = run(argv[1], folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
