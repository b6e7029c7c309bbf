import numpy as np
import pytest

from measure import MeasureError
from measure.sequencer import COLUMNS, MODES, sequencer_figures
from measure.spice import read_wrdata
from tables import run_post, write_table

VDD = 1.1
EDGE = 1e-9
PERIOD = 250e-9
FIRST_EDGE = 125e-9
WAKE = 4.1e-6
FALLS = (1.126e-6, 5.687e-6, 10.251e-6)
STOP = 15e-6
BENCH_STOP = 9e-6  # s, the bench's run
BENCH_WAKE = (4.6e-6, 3.86e-6)  # s, the bench's two wake-ups
BENCH_FALLS = (0.126e-6, 5.115e-6)  # s, the bench's PD falls
# A longer first wake-up than the bench's, in which READY rises again eleven edges after the reload
RISE_STOP = 11.75e-6  # s
RISE_WAKE = (7.35e-6, 3.86e-6)  # s
RISE_FALLS = (0.126e-6, 7.865e-6)  # s
BENCH_PINS = {"v(low_gain)": 0.05e-6, "v(low_power)": 3.75e-6}  # s, the bench's pin rises
DELAYS = {"v(ref_en)": 2.5e-9, "v(bias_en)": 2.8e-9, "v(ready)": 3.5e-9, "v(gain_sel)": 2.9e-9, "v(power_sel)": 3.2e-9}
PIN_RISES = {"v(low_gain)": 0.5e-6, "v(low_power)": 5.5e-6}  # s, both while PD is high

# Rising edges after PD falls, as the README gives them
STEPS = {"v(ref_en)": 2, "v(bias_en)": 4, "v(ready)": 15}
MODE_STEP = 4
LOAD_EDGE = 3  # a pin change while awake is loaded on the third edge after it
RELOAD = 11  # READY rises this many edges after the last load


def ramps(time, changes, start_high=False):
    # Each change is a (time, rising) pair whose ramp lasts EDGE and crosses half VDD at time + EDGE / 2.
    level = np.full_like(time, VDD if start_high else 0.0)
    for at, rising in changes:
        part = np.clip((time - at) / EDGE, 0, 1) * VDD
        level += part if rising else -part
    return level


def clock_edges(stop=STOP, period=PERIOD):
    return FIRST_EDGE + period * np.arange(int((stop - FIRST_EDGE) / period) + 1)


def planned_steps(index, fall, rise, crossings, pins, raised):
    # (edge, rising) of each output in one wake-up
    steps = {name: [(count, True)] for name, count in STEPS.items()}
    for output, pin in MODES.items():
        if pins[pin] < fall:
            steps[output] = [(MODE_STEP, True)]
        elif pins[pin] < rise:
            load = max(int(np.count_nonzero(crossings < pins[pin])) + LOAD_EDGE, MODE_STEP)
            steps[output] = [(load, True)]
            if load > STEPS["v(ready)"]:
                steps["v(ready)"] = [(STEPS["v(ready)"], True), (load, False), (load + RELOAD, True)]
            elif load > MODE_STEP:
                steps["v(ready)"] = [(max(STEPS["v(ready)"], load + RELOAD), True)]
        else:
            steps[output] = [(raised[index, output], True)] if (index, output) in raised else []
    return steps


def waveforms(falls=FALLS, delays=DELAYS, moves=None, drops=None, stuck=(), raised=None, pins=PIN_RISES, stop=STOP,
              period=PERIOD, wake=WAKE):
    # moves shifts an output's steps by whole edges, {(wake-up, name): edges} for all of them or
    # {(wake-up, name, step): edges} for one, and None there removes the step. drops holds (wake-up, name, seconds
    # after the first step, seconds low) for an output that falls and comes back. An output in stuck is high from
    # the start until the first wake-up ends. raised, {(wake-up, name): edge}, raises a mode output whose pin is low.
    # pins gives the time at which each mode pin crosses half VDD rising and stays high, and a pin that rises inside a
    # wake-up is loaded there. wake is the length of every wake-up or a tuple of one for each.
    moves = moves or {}
    drops = drops or []
    raised = raised or {}
    rises = clock_edges(stop, period)
    breaks = [rises, rises + EDGE, rises + period / 2, rises + period / 2 + EDGE]
    changes = {"v(pd)": [], **{name: [] for name in [*STEPS, *MODES]}}
    changes |= {pin: [(at - EDGE / 2, True)] for pin, at in pins.items()}
    for index, fall in enumerate(falls):
        rise = fall + (wake[index] if isinstance(wake, tuple) else wake)
        changes["v(pd)"] += [(fall - EDGE / 2, False), (rise - EDGE / 2, True)]
        after = rises[rises + EDGE / 2 > fall]
        for name, steps in planned_steps(index, fall, rise, after + EDGE / 2, pins, raised).items():
            high = False
            for number, (count, rising) in enumerate(steps):
                shift = moves.get((index, name, number), moves.get((index, name), 0))
                if shift is None:
                    continue
                crossing = after[count - 1 + shift] + EDGE / 2 + delays[name]
                start = 0.0 if index == 0 and number == 0 and name in stuck else crossing - EDGE / 2
                changes[name].append((start, rising))
                high = rising
                for wake_index, dropped, later, low in drops:
                    if (wake_index, dropped) == (index, name) and number == 0:
                        changes[name] += [(start + later, False), (start + later + low, True)]
            if high:
                changes[name].append((rise + 1e-9, False))

    points = [np.linspace(0, stop, 2001)] + breaks
    for name in changes:
        for at, _ in changes[name]:
            points += [np.array([at, at + EDGE])]
    time = np.unique(np.clip(np.concatenate(points), 0, stop))
    clock = ramps(time, [(at, True) for at in rises] + [(at + period / 2, False) for at in rises])
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock}
    table["v(pd)"] = ramps(time, changes["v(pd)"], start_high=True)
    for name in [*STEPS, *MODES, *MODES.values()]:
        table[name] = ramps(time, changes[name])
    return table


def bench_waveforms(**changes):
    return waveforms(**{"falls": BENCH_FALLS, "pins": BENCH_PINS, "stop": BENCH_STOP, "wake": BENCH_WAKE} | changes)


def rise_waveforms(**changes):
    return waveforms(**{"falls": RISE_FALLS, "pins": BENCH_PINS, "stop": RISE_STOP, "wake": RISE_WAKE} | changes)


def write(folder, table, names=("time", *COLUMNS)):
    return write_table(folder / "sequencer.txt", table, names)


def measured(folder, **changes):
    return sequencer_figures(read_wrdata(write(folder, waveforms(**changes)), COLUMNS, scale="time"))


def post(folder):
    return run_post("sequencer_post.py", folder)


# KNOWN ANSWERS
def test_steps_on_time_give_the_slowest_output_delay(tmp_path):
    found = measured(tmp_path)
    assert found["worst_offset"] == pytest.approx(3.5e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 0
    assert found["wakeups"] == 3


def test_offset_is_in_periods(tmp_path):
    found = measured(tmp_path, period=125e-9)
    assert found["worst_offset"] == pytest.approx(3.5e-9 / 125e-9, abs=1e-4)


def test_early_bias_step_reads_about_one_period(tmp_path):
    found = measured(tmp_path, moves={(1, "v(bias_en)"): -1})
    assert found["worst_offset"] == pytest.approx(1 - 2.8e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_late_ready_reads_about_one_period(tmp_path):
    found = measured(tmp_path, moves={(2, "v(ready)"): 1})
    assert found["worst_offset"] == pytest.approx(1 + 3.5e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_early_reference_on_the_first_edge(tmp_path):
    found = measured(tmp_path, moves={(0, "v(ref_en)"): -1})
    assert found["worst_offset"] == pytest.approx(1 - 2.5e-9 / PERIOD, abs=1e-4)


def test_missing_ready_reads_the_rest_of_the_wakeup(tmp_path):
    found = measured(tmp_path, moves={(0, "v(ready)"): None})
    edges = clock_edges() + EDGE / 2
    intended = edges[edges > FALLS[0]][14]
    assert found["worst_offset"] == pytest.approx((FALLS[0] + WAKE - intended) / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_bias_dropped_by_a_reset_reads_late(tmp_path):
    # an early BIAS_EN that the legality check clears and that comes back four edges later
    found = measured(tmp_path, drops=[(0, "v(bias_en)", 10e-9, 4 * PERIOD)])
    assert found["worst_offset"] == pytest.approx(4 + (2.8e-9 + 10e-9) / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_output_high_before_pd_falls_reads_early(tmp_path):
    found = measured(tmp_path, stuck=["v(ready)"])
    edges = clock_edges() + EDGE / 2
    intended = edges[edges > FALLS[0]][14]
    assert found["worst_offset"] == pytest.approx((intended - FALLS[0]) / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_worst_is_the_same_in_either_order(tmp_path, order):
    early, late = order
    found = measured(tmp_path, moves={(early, "v(ref_en)"): -1, (late, "v(bias_en)"): 2})
    assert found["worst_offset"] == pytest.approx(2 + 2.8e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 2


def intended_edge(wake_index, count):
    edges = clock_edges() + EDGE / 2
    return edges[edges > FALLS[wake_index]][count - 1]


def test_mode_outputs_follow_their_pins(tmp_path):
    table = waveforms(delays=DELAYS | {"v(power_sel)": 4.2e-9})
    found = sequencer_figures(read_wrdata(write(tmp_path, table), COLUMNS, scale="time"))
    assert found["worst_offset"] == pytest.approx(4.2e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 0
    during = [(table["time"] > fall) & (table["time"] < fall + WAKE) for fall in FALLS]
    assert [table["v(power_sel)"][inside].max() > VDD / 2 for inside in during] == [False, True, True]
    assert [table["v(gain_sel)"][inside].max() > VDD / 2 for inside in during] == [True, True, True]


def test_late_mode_output_reads_about_one_period(tmp_path):
    found = measured(tmp_path, moves={(1, "v(power_sel)"): 1})
    assert found["worst_offset"] == pytest.approx(1 + 3.2e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_mode_output_loaded_with_ref_en_reads_two_periods_early(tmp_path):
    found = measured(tmp_path, moves={(0, "v(gain_sel)"): -2})
    assert found["worst_offset"] == pytest.approx(2 - 2.9e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_mode_output_raised_with_its_pin_low_reads_early(tmp_path):
    found = measured(tmp_path, raised={(0, "v(power_sel)"): MODE_STEP})
    risen = intended_edge(0, MODE_STEP) + 3.2e-9
    assert found["worst_offset"] == pytest.approx((FALLS[0] + WAKE - risen) / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_missing_mode_output_reads_the_rest_of_the_wakeup(tmp_path):
    found = measured(tmp_path, moves={(2, "v(gain_sel)"): None})
    intended = intended_edge(2, MODE_STEP)
    assert found["worst_offset"] == pytest.approx((FALLS[2] + WAKE - intended) / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_worst_mode_output_is_the_same_in_either_order(tmp_path, order):
    early, late = order
    found = measured(tmp_path, moves={(early, "v(gain_sel)"): -1, (late, "v(gain_sel)"): 2})
    assert found["worst_offset"] == pytest.approx(2 + 2.9e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 2


# MODE CHANGE WHILE AWAKE
def bench_measured(folder, **changes):
    return sequencer_figures(read_wrdata(write(folder, rise_waveforms(**changes)), COLUMNS, scale="time"))


def bench_edge(wake_index, count, falls=RISE_FALLS, stop=RISE_STOP):
    edges = clock_edges(stop) + EDGE / 2
    return edges[edges > falls[wake_index]][count - 1]


def test_reload_in_the_bench_ends_with_ready_low(tmp_path):
    table = bench_waveforms()
    found = sequencer_figures(read_wrdata(write(tmp_path, table), COLUMNS, scale="time"))
    assert found == pytest.approx({"worst_offset": 3.5e-9 / PERIOD, "wrong_wakeups": 0, "wakeups": 2}, abs=1e-4)

    # READY high from edge 15 and low from edge 17, the reload, until PD rises
    moments = [bench_edge(0, count, BENCH_FALLS, BENCH_STOP) + 10e-9 for count in (15, 17)]
    ready = np.interp([*moments, BENCH_FALLS[0] + BENCH_WAKE[0] - 10e-9], table["time"], table["v(ready)"])
    assert list(ready > VDD / 2) == [True, False, False]


def test_ready_high_through_the_bench_s_reload_reads_far(tmp_path):
    found = sequencer_figures(read_wrdata(write(tmp_path, bench_waveforms(moves={(0, "v(ready)", 1): None})),
                                          COLUMNS, scale="time"))
    assert found["wrong_wakeups"] >= 1 and found["worst_offset"] > 1


def test_reload_while_awake_gives_the_slowest_output_delay(tmp_path):
    table = rise_waveforms()
    found = sequencer_figures(read_wrdata(write(tmp_path, table), COLUMNS, scale="time"))
    assert found == pytest.approx({"worst_offset": 3.5e-9 / PERIOD, "wrong_wakeups": 0, "wakeups": 2}, abs=1e-4)

    # the input holds the reload: READY high from edge 15, low from edge 17 and high again from edge 28
    ready = np.interp([bench_edge(0, count) + 10e-9 for count in (15, 17, 28)], table["time"], table["v(ready)"])
    assert list(ready > VDD / 2) == [True, False, True]
    power = np.interp([bench_edge(0, count) + 10e-9 for count in (16, 17)], table["time"], table["v(power_sel)"])
    assert list(power > VDD / 2) == [False, True]


@pytest.mark.parametrize("moves, offset", [
    ({(0, "v(power_sel)"): 1}, 1 + 3.2e-9 / PERIOD),  # loaded an edge late
    ({(0, "v(power_sel)"): -1}, 1 - 3.2e-9 / PERIOD),  # loaded an edge early
    ({(0, "v(ready)", 2): 1}, 1 + 3.5e-9 / PERIOD),  # READY back an edge late
    ({(0, "v(ready)", 2): -1}, 1 - 3.5e-9 / PERIOD),  # READY back an edge early
    ({(0, "v(ready)", 1): -1}, 1 - 3.5e-9 / PERIOD),  # READY falls an edge before the load
    ({(0, "v(ready)", 1): None, (0, "v(ready)", 2): None}, 5.5),  # READY stays high through the load
])
def test_reload_at_a_wrong_edge_reads_about_one_period_or_more(tmp_path, moves, offset):
    found = bench_measured(tmp_path, moves=moves)
    assert found["worst_offset"] == pytest.approx(offset, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_other_output_moving_at_the_reload_reads_far(tmp_path):
    # GAIN_SEL dropped for a period at the load, thirteen edges after its own step
    found = bench_measured(tmp_path, drops=[(0, "v(gain_sel)", 13 * PERIOD, PERIOD)])
    assert found["worst_offset"] == pytest.approx(14 + 2.9e-9 / PERIOD, abs=1e-4)
    assert found["wrong_wakeups"] == 1


def test_reload_needs_no_pin_rise_to_be_missed(tmp_path):
    # LOW_POWER held low: POWER_SEL and READY stepping as if it had risen read as early
    found = bench_measured(tmp_path, pins=BENCH_PINS | {"v(low_power)": 20e-6},
                           raised={(0, "v(power_sel)"): 17})
    risen = bench_edge(0, 17) + 3.2e-9
    assert found["worst_offset"] == pytest.approx((RISE_FALLS[0] + RISE_WAKE[0] - risen) / PERIOD, abs=1e-4)


@pytest.mark.parametrize("ready, power, offset", [(-1, 1, 1 + 3.2e-9 / PERIOD), (1, -1, 1 + 3.5e-9 / PERIOD)])
def test_worst_reload_step_is_the_same_in_either_order(tmp_path, ready, power, offset):
    found = bench_measured(tmp_path, moves={(0, "v(ready)", 2): ready, (0, "v(power_sel)"): power})
    assert found["worst_offset"] == pytest.approx(offset, abs=1e-4)
    assert found["wrong_wakeups"] == 1


# BROKEN INPUT
@pytest.mark.parametrize("spoil, words", [
    (lambda table: table.update({"v(pd)": np.full_like(table["time"], VDD)}), "PD never falls"),
    (lambda table: table.update({"v(pd)": np.where(table["time"] < 1e-6, VDD, 0.0)}), "never rises again"),
    (lambda table: table.update({"v(clk)": np.zeros_like(table["time"])}), "fewer than"),
    (lambda table: table.update({"v(clk)": table["v(clk)"] * (table["time"] < 3e-6)
                                 + table["v(clk)"] * (table["time"] > 3.3e-6)}), "evenly spaced"),
    (lambda table: table.update({"v(vdd)": np.zeros_like(table["time"])}), "not positive"),
])
def test_broken_run_fails(tmp_path, spoil, words):
    table = waveforms()
    spoil(table)
    with pytest.raises(MeasureError, match=words):
        sequencer_figures(read_wrdata(write(tmp_path, table), COLUMNS, scale="time"))


def test_mode_pin_changing_near_a_rising_edge_fails(tmp_path):
    near = intended_edge(0, 9) + 3e-9
    with pytest.raises(MeasureError, match="within 5 ns of a rising edge"):
        measured(tmp_path, pins=PIN_RISES | {"v(low_power)": near})


def test_wakeup_too_short_for_ready_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be judged"):
        measured(tmp_path, wake=3.7e-6)


# POST SCRIPT
def test_sequencer_post_prints_known_figures(tmp_path):
    write(tmp_path, waveforms(falls=BENCH_FALLS, pins=BENCH_PINS, stop=BENCH_STOP, wake=BENCH_WAKE))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}
    assert found == pytest.approx({"worst_offset": 3.5e-9 / PERIOD, "wrong_wakeups": 0, "wakeups": 2}, abs=1e-4)


def test_sequencer_post_fails_on_a_run_stopped_short(tmp_path):
    write(tmp_path, waveforms(falls=BENCH_FALLS[:1], pins=BENCH_PINS, stop=8e-6))
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "did not finish" in result.stderr


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text()[:-40]),
    lambda path: path.write_text(path.read_text().replace("e-0", "e-O", 1)),
    lambda path: path.write_text(path.read_text().replace("v(bias_en)", "v(bias)")),
    lambda path: path.write_text(path.read_text().replace("v(power_sel)", "v(power)")),
    lambda path: path.write_text(path.read_text().replace("v(low_power)", "v(power_pin)")),
])
def test_sequencer_post_fails_on_bad_input(tmp_path, spoil):
    spoil(write(tmp_path, waveforms(falls=BENCH_FALLS, pins=BENCH_PINS, stop=BENCH_STOP, wake=BENCH_WAKE)))
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
