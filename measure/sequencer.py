import numpy as np

from measure import MeasureError
from measure.settling import crossings

# Rising clock edges after PD falls, counting the first edge that comes after the fall as one.
REF_STEP = 2
BIAS_STEP = 4
READY_STEP = 15
RELOAD_COUNT = 11  # edges from a mode load to READY
SYNC_EDGES = 2  # a mode output follows its pin as sampled this many edges before
MODES = {"v(gain_sel)": "v(low_gain)", "v(power_sel)": "v(low_power)"}  # output, pin
OUTPUTS = ["v(ref_en)", "v(bias_en)", "v(ready)", *MODES]
COLUMNS = ["v(vdd)", "v(clk)", "v(pd)", *MODES.values(), *OUTPUTS]
WRONG_EDGE = 0.5  # of a period
EDGE_COUNT = 4
PIN_GUARD = 5e-9  # s, a pin change this close to a rising edge may be taken at that edge or the next


def wakeup_windows(time, pd, level):
    falls = crossings(time, pd, level, rising=False)
    rises = crossings(time, pd, level, rising=True)
    if falls.size == 0:
        raise MeasureError("PD never falls")
    windows = []
    for fall in falls:
        later = rises[rises > fall]
        if later.size == 0:
            raise MeasureError(f"PD falls at {fall * 1e6:.6g} us and never rises again, so the wake-up never ends")
        windows.append((fall, later[0]))
    return windows


def clock_period(edges):
    if edges.size < EDGE_COUNT:
        raise MeasureError(f"the clock has {edges.size} rising edges, fewer than {EDGE_COUNT}")
    gaps = np.diff(edges)
    period = float(np.median(gaps))
    if np.any(np.abs(gaps - period) > 0.01 * period):
        raise MeasureError("the clock's rising edges are not evenly spaced")
    return period


def clock_grid(table):
    """Half the supply, the rising clock edges at that level and the clock period."""
    level = float(np.median(table["v(vdd)"])) / 2
    if level <= 0:
        raise MeasureError("VDD is not positive")
    edges = crossings(table["time"], table["v(clk)"], level, rising=True)
    return level, edges, clock_period(edges)


# EXPECTED LEVELS
def expected_levels(pins):
    """Each output's level after each rising edge of a wake-up, from each mode pin's level at those edges.

    A mode output follows its pin from the edge that raises BIAS_EN on. A later change of either output is a load,
    which lowers READY and raises it again RELOAD_COUNT edges after the last load.
    """
    count = len(next(iter(pins.values())))
    number = np.arange(1, count + 1)
    levels = {"v(ref_en)": number >= REF_STEP, "v(bias_en)": number >= BIAS_STEP}
    for output, pin in MODES.items():
        sampled = np.concatenate([np.zeros(SYNC_EDGES, bool), pins[pin][:-SYNC_EDGES]])
        levels[output] = sampled & (number >= BIAS_STEP)

    changed = np.zeros(count, bool)
    for output in MODES:
        changed[1:] |= levels[output][1:] != levels[output][:-1]
    loads = number[changed & (number > BIAS_STEP)]
    ready = number >= READY_STEP
    for edge in loads:
        ready[number >= edge] = number[number >= edge] >= edge + RELOAD_COUNT
    levels["v(ready)"] = ready
    return levels


def transitions(levels, edges):
    """Times of the edges at which an output's level changes, starting low."""
    before = np.concatenate([[False], levels[:-1]])
    return edges[levels != before]


# OFFSETS
def furthest(start, stop, references):
    # The furthest point of [start, stop] from its nearest reference lies at an end or half way between two of them.
    points = [start, stop]
    middles = (references[1:] + references[:-1]) / 2
    points += list(middles[(middles > start) & (middles < stop)])
    return max(float(np.min(np.abs(references - point))) for point in points)


def output_offset(time, signal, level, start, stop, due):
    """The furthest that an output is from its expected level, in seconds from the nearest expected change.

    An output with no expected change is judged as a step due at the end of the wake-up, so that any rise reads early.
    A step that never comes reads as late as the wake-up is long.
    """
    changes = np.sort(np.concatenate([crossings(time, signal, level, rising=True),
                                      crossings(time, signal, level, rising=False)]))
    changes = changes[(changes > start) & (changes < stop)]
    high_at_start = np.interp(start, time, signal) > level
    references = due if due.size else np.array([stop])

    points = np.unique(np.concatenate([[start, stop], changes, due]))
    worst = 0.0
    for left, right in zip(points[:-1], points[1:]):
        middle = (left + right) / 2
        actual = high_at_start ^ bool(np.count_nonzero(changes < middle) % 2)
        expected = bool(np.count_nonzero(due < middle) % 2)
        if actual != expected:
            worst = max(worst, furthest(left, right, references))
    return worst


def pin_levels(time, table, level, edges, start, stop):
    pins = {}
    for pin in MODES.values():
        moves = [at for rising in (True, False) for at in crossings(time, table[pin], level, rising=rising)
                 if start < at < stop]
        for at in moves:
            near = edges[np.abs(edges - at) < PIN_GUARD]
            if near.size:
                raise MeasureError(f"{pin} crosses half VDD at {at * 1e6:.6g} us, within {PIN_GUARD * 1e9:g} ns of a "
                                   f"rising edge, so the edge that takes it is not known")
        pins[pin] = np.interp(edges, time, table[pin]) > level
    return pins


def sequencer_figures(table):
    time = table["time"]
    level, edges, period = clock_grid(table)

    worst = 0.0
    wrong = 0
    windows = wakeup_windows(time, table["v(pd)"], level)
    for start, stop in windows:
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size < READY_STEP:
            raise MeasureError(f"the wake-up from {start * 1e6:.6g} us holds {inside.size} rising edges, so READY's "
                               f"edge {READY_STEP} cannot be judged")
        expected = expected_levels(pin_levels(time, table, level, inside, start, stop))
        offsets = []
        for name in OUTPUTS:
            due = transitions(expected[name], inside)
            if due.size and due[-1] > stop - period:
                raise MeasureError(f"the wake-up from {start * 1e6:.6g} us ends within a period of the edge at "
                                   f"{due[-1] * 1e6:.6g} us, so {name} cannot be judged")
            offsets.append(output_offset(time, table[name], level, start, stop, due) / period)
        worst = max(worst, *offsets)
        wrong += max(offsets) > WRONG_EDGE

    return {"worst_offset": worst, "wrong_wakeups": wrong, "wakeups": len(windows)}
