# ----------------------------------------------------------------------------
# test_ring.py  Unit tests of the ring bench schedule and measurement
# ----------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import ring  # noqa: E402
from waves import ShortWindow, WaveError  # noqa: E402

VDD = 0.7
MID = VDD / 2


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def write_ring(path, time, columns):
    # single-scale wrdata: time, then one column a signal
    table = np.column_stack([time] + list(columns))
    path.write_text("".join(" " + "  ".join(f"{v:.13e}" for v in row) + " \n"
                            for row in table))


def ring_phase(time, changes, frequencies, alternation=0.0):
    # cycles since time 0; the frequency steps at each change, and with an
    # alternation a every other cycle lasts (1 + a) and the next (1 - a)
    edges = np.concatenate(([-np.inf], changes, [np.inf]))
    middle = (time[:-1] + time[1:]) / 2
    rate = np.asarray(frequencies)[np.searchsorted(edges, middle, side="right") - 1]
    phase = np.concatenate(([0.0], np.cumsum(rate * np.diff(time))))
    if alternation:
        # stretch time within each pair of cycles
        whole, part = np.divmod(phase, 2.0)
        first = part < 1 + alternation
        part = np.where(first, part / (1 + alternation),
                        1 + (part - 1 - alternation) / (1 - alternation))
        phase = 2 * whole + part
    return phase


def ring_signals(phase):
    # the tap and five nodes, each a tenth of a cycle apart
    return [MID + MID * np.sin(2 * np.pi * (phase - 0.1 * index))
            for index in range(len(ring.SIGNALS))]


def predicted(rows, period):
    return {row: period for row in rows}


# ----------------------------------------------------------------------------
# ring.settle_periods and ring.schedule
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("previous, row, expected", [
    (None, (0, 0), ring.STARTUP),
    ((0, 0), (0, 31), ring.SETTLE_CLOSE),
    ((0, 31), (0, 0), ring.SETTLE),
    ((5, 0), (5, 0), ring.SETTLE_CLOSE),
    ((126, 31), (127, 0), ring.SETTLE),
    ((127, 31), (128, 0), ring.SETTLE_OPEN),
    ((128, 0), (127, 31), ring.SETTLE_OPEN),
    ((1, 0), (2, 0), ring.SETTLE_OPEN),
    ((2, 0), (3, 0), ring.SETTLE_CLOSE),
    ((2, 31), (3, 0), ring.SETTLE),
    # one node at a time
    ((127, 0), ((127, 127, 127, 127, 128), 0), ring.SETTLE_OPEN),
    ((126, 0), ((126, 126, 126, 126, 127), 0), ring.SETTLE_CLOSE),
    ((128, 0), ((127, 128, 128, 128, 128), 0), ring.SETTLE_OPEN),
    (((127, 127, 127, 127, 128), 0), ((127, 127, 127, 128, 128), 0), ring.SETTLE_OPEN),
    (((127, 128, 128, 128, 128), 0), (128, 0), ring.SETTLE_OPEN),
    (((128, 127, 127, 127, 127), 0), ((127, 128, 127, 127, 127), 0), ring.SETTLE_OPEN),
    (((126, 126, 126, 126, 127), 0), ((126, 126, 126, 127, 127), 0), ring.SETTLE_CLOSE),
])
def test_settle_by_what_opens(previous, row, expected):
    assert ring.settle_periods(previous, row) == expected


def test_settle_order():
    assert ring.SETTLE_CLOSE < ring.SETTLE < ring.SETTLE_OPEN < ring.STARTUP


def test_schedule_known_times():
    rows = [(10, 0), (10, 31), (11, 0), (11, 31), (12, 0)]
    period = 1e-9
    starts, settled, ends = ring.schedule(rows, predicted(rows, period))

    scale = ring.MARGIN * period
    settle = [ring.STARTUP, ring.SETTLE_CLOSE, ring.SETTLE, ring.SETTLE_CLOSE, ring.SETTLE_OPEN]
    length = [(s + ring.PERIODS + ring.WAIT) * scale for s in settle]
    assert starts[0] == 0.0
    assert ends == pytest.approx(np.cumsum(length).tolist(), rel=1e-12)
    assert starts[1:] == ends[:-1]
    assert [b - a for a, b in zip(starts, settled)] == pytest.approx(
        [s * scale for s in settle], rel=1e-12)


def test_schedule_lead_in_holds_the_first_setting():
    rows = [(0, 0), (0, 31)]
    period = predicted(rows, 200e-12)
    plain = ring.schedule(rows, period)
    starts, settled, ends = ring.schedule(rows, period, lead=4e-9)
    # the first window opens at the lead, 4 ns less three periods later than
    # without it, and every later time moves by the same amount
    assert settled[0] == pytest.approx(4e-9, rel=1e-9)
    shift = settled[0] - plain[1][0]
    assert shift == pytest.approx(4e-9 - ring.STARTUP * ring.MARGIN * 200e-12, rel=1e-9)
    assert np.allclose(np.array(ends) - plain[2], shift)
    assert np.allclose(np.array(starts[1:]) - plain[0][1:], shift)
    # a lead shorter than the start-up periods changes nothing
    assert ring.schedule(rows, period, lead=100e-12) == plain


def test_schedule_scales_with_period():
    rows = [(0, 0), (255, 31)]
    fast = ring.schedule(rows, {(0, 0): 0.2e-9, (255, 31): 1.3e-9})
    slow = ring.schedule(rows, {(0, 0): 0.4e-9, (255, 31): 2.6e-9})
    for short, long in zip(fast, slow):
        assert long == pytest.approx([2 * value for value in short], rel=1e-12)


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan")])
def test_schedule_refuses_bad_period(bad):
    rows = [(0, 0), (0, 31)]
    with pytest.raises(WaveError, match="predicted period"):
        ring.schedule(rows, {(0, 0): 1e-9, (0, 31): bad})


def test_schedule_missing_period():
    with pytest.raises(KeyError):
        ring.schedule([(0, 0), (0, 31)], {(0, 0): 1e-9})


# ----------------------------------------------------------------------------
# ring.max_step and ring.split
# ----------------------------------------------------------------------------

def test_max_step_fifty_steps_in_shortest_period():
    rows = [(0, 0), (1, 0)]
    assert ring.max_step(rows, {(0, 0): 150e-12, (1, 0): 100e-12}) == pytest.approx(2e-12)
    assert ring.max_step(rows, {(0, 0): 100e-12, (1, 0): 150e-12}) == pytest.approx(2e-12)
    assert ring.max_step(rows, {(0, 0): 1e-9, (1, 0): 2e-9}) == ring.STEP_MAX


def test_split_by_cost():
    rows = ring.settings()[:8]
    chunks = ring.split(rows, 2, [1, 1, 1, 1, 1, 1, 3, 3])
    assert [len(chunk) for chunk in chunks] == [6, 2]
    chunks = ring.split(rows, 2, [3, 3, 1, 1, 1, 1, 1, 1])
    assert [len(chunk) for chunk in chunks] == [2, 6]
    assert [row for chunk in chunks for row in chunk] == rows


@pytest.mark.parametrize("cost", [[1.0] * 7, [1.0] * 7 + [0.0], [1.0] * 7 + [-1.0]])
def test_split_refuses_bad_cost(cost):
    with pytest.raises(ValueError):
        ring.split(ring.settings()[:8], 2, cost)


# ----------------------------------------------------------------------------
# ring.measure
# ----------------------------------------------------------------------------

ROWS = [(0, 0), (0, 31), (128, 0), (128, 31)]
FREQUENCIES = [5.0e9, 4.7e9, 1.3e9, 1.25e9]


def measured_case(tmp_path, frequencies=FREQUENCIES, alternation=0.0, step=1e-12):
    period = {row: 1 / value for row, value in zip(ROWS, frequencies)}
    starts, settled, ends = ring.schedule(ROWS, period)
    time = np.arange(0.0, ends[-1] + step / 2, step)
    phase = ring_phase(time, starts[1:], frequencies, alternation)
    path = tmp_path / "ring0.ring.txt"
    write_ring(path, time, ring_signals(phase))
    return path, settled, ends


def test_measure_known_frequencies(tmp_path):
    path, settled, ends = measured_case(tmp_path)
    freq = ring.measure(path, ROWS, settled, ends, VDD)
    assert list(freq) == ROWS
    for row, value in zip(ROWS, FREQUENCIES):
        assert freq[row] == pytest.approx(value, rel=2e-4)


def test_measure_alternation_in_schedule(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "PERIODS", 2)
    path, settled, ends = measured_case(tmp_path, alternation=0.02)
    freq = ring.measure(path, ROWS, settled, ends, VDD, periods=2)
    for row, value in zip(ROWS, FREQUENCIES):
        assert freq[row] == pytest.approx(value, rel=2e-4)


def test_measure_even_periods_cancel_alternation(tmp_path):
    # square wave whose cycles are alternately 2 % long and short, in a
    # window of 3.5 periods: every train holds two whole periods, some three,
    # which would be 0.7 % off
    frequency = 2e9
    period = 1 / frequency
    lengths = np.tile([1.02 * period, 0.98 * period], 6)
    rises = np.concatenate(([0.1e-9], 0.1e-9 + np.cumsum(lengths)))
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - 5e-12, rise + 5e-12, rise + period / 2 - 5e-12, rise + period / 2 + 5e-12]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, rises[-1], 1e-12)
    wave = np.interp(time, corners_t, corners_v)
    write_ring(tmp_path / "ring0.ring.txt", time, [wave] * len(ring.SIGNALS))
    window = ([1e-9], [1e-9 + 3.5 * period])

    freq = ring.measure(tmp_path / "ring0.ring.txt", [(7, 0)], *window, VDD, periods=2)
    assert freq[(7, 0)] == pytest.approx(frequency, rel=2e-4)
    single = ring.measure(tmp_path / "ring0.ring.txt", [(7, 0)], *window, VDD, periods=1)
    assert abs(single[(7, 0)] / frequency - 1) > 0.005


def test_measure_ignores_ring_before_settling(tmp_path):
    # each setting starts 20 % fast and turns to its own frequency at its
    # settled time
    period = {row: 1 / value for row, value in zip(ROWS, FREQUENCIES)}
    starts, settled, ends = ring.schedule(ROWS, period)
    changes = [time for pair in zip(starts, settled) for time in pair][1:]
    rates = [value for f in FREQUENCIES for value in (1.2 * f, f)]
    time = np.arange(0.0, ends[-1] + 0.5e-12, 1e-12)
    write_ring(tmp_path / "ring0.ring.txt", time, ring_signals(ring_phase(time, changes, rates)))
    freq = ring.measure(tmp_path / "ring0.ring.txt", ROWS, settled, ends, VDD)
    for row, value in zip(ROWS, FREQUENCIES):
        assert freq[row] == pytest.approx(value, rel=2e-4)


def test_measure_too_few_periods(tmp_path):
    # code 128 fine 0 runs at half the frequency its window was planned for
    frequencies = list(FREQUENCIES)
    period = {row: 1 / value for row, value in zip(ROWS, frequencies)}
    starts, settled, ends = ring.schedule(ROWS, period)
    frequencies[2] /= 2
    time = np.arange(0.0, ends[-1] + 0.5e-12, 1e-12)
    write_ring(tmp_path / "ring0.ring.txt", time,
               ring_signals(ring_phase(time, starts[1:], frequencies)))
    with pytest.raises(WaveError, match="code 128 fine 0"):
        ring.measure(tmp_path / "ring0.ring.txt", ROWS, settled, ends, VDD)


def test_measure_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        ring.measure(tmp_path / "ring0.ring.txt", ROWS, [0.0] * 4, [1e-9] * 4, VDD)


def test_measure_missing_signal(tmp_path):
    path, settled, ends = measured_case(tmp_path)
    table = np.loadtxt(path)
    np.savetxt(path, table[:, :-1])
    with pytest.raises(WaveError, match="columns"):
        ring.measure(path, ROWS, settled, ends, VDD)


def test_measure_garbled_file(tmp_path):
    path, settled, ends = measured_case(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        ring.measure(path, ROWS, settled, ends, VDD)


# ----------------------------------------------------------------------------
# ring.check_schedule and ring.fit_periods
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_check_schedule_worst_in_either_order(order):
    rows = [(5, 0), (9, 31)]
    period = {rows[0]: 1e-9, rows[1]: 2e-9}
    slower = [1.01, 1.02] if order == 0 else [1.02, 1.01]
    freq = {row: 1 / (period[row] * factor) for row, factor in zip(rows, slower)}
    assert ring.check_schedule(freq, period) == pytest.approx(0.02, rel=1e-9)


def test_check_schedule_faster_ring_is_negative():
    period = {(5, 0): 1e-9}
    assert ring.check_schedule({(5, 0): 1.25e9}, period) == pytest.approx(-0.2, rel=1e-9)


def test_check_schedule_fails_beyond_margin():
    period = {(5, 0): 1e-9, (6, 0): 1e-9}
    freq = {(5, 0): 1e9, (6, 0): 1 / (1e-9 * (ring.MARGIN + 0.01))}
    with pytest.raises(WaveError, match="exceeds its prediction"):
        ring.check_schedule(freq, period)


def pilot_ring(scale):
    # pilot frequencies of a ring scale times slower than the slow model
    return {row: 1 / (scale * ring.slow_period(row[0])) for row in ring.PILOT}


class PilotRuns:
    # stands in for the pilot run: each call takes the held periods and
    # gives the next result, or raises it
    def __init__(self, *results):
        self.results, self.held = list(results), []

    def __call__(self, slow):
        self.held.append(dict(slow))
        result = self.results.pop(0)
        if isinstance(result, Exception):
            raise result
        return result


def test_run_pilot_first_run_within_the_model():
    runs = PilotRuns(pilot_ring(1.02))
    assert ring.run_pilot(runs) == pilot_ring(1.02)
    assert len(runs.held) == 1


@pytest.mark.parametrize("first", [ShortWindow("code 0 fine 31: fewer than 1 whole periods"),
                                   pilot_ring(1.10)])
def test_run_pilot_again_on_a_slower_ring(first):
    # a ring 10% slower than the model either leaves a window short of a
    # period or reads a period over its prediction; both run again
    runs = PilotRuns(first, pilot_ring(1.10))
    assert ring.run_pilot(runs) == pilot_ring(1.10)
    assert len(runs.held) == 2
    for row, period in runs.held[1].items():
        assert period == pytest.approx(ring.SLOWER * runs.held[0][row], rel=1e-12)


def test_run_pilot_fails_when_the_ring_is_slower_still():
    runs = PilotRuns(pilot_ring(1.40), pilot_ring(1.40))
    with pytest.raises(ring.SlowerThanPlanned):
        ring.run_pilot(runs)


def test_run_pilot_does_not_retry_a_garbled_run():
    runs = PilotRuns(WaveError("garbled"), pilot_ring(1.0))
    with pytest.raises(WaveError, match="garbled"):
        ring.run_pilot(runs)
    assert len(runs.held) == 1


def linear_ring(code, fine):
    # 190 ps open, bit k adds 2^k * 4.5 ps, fine 31 adds 11 ps
    return 190e-12 + 4.5e-12 * code + 11e-12 * fine / 31


def test_fit_periods_known_model():
    pilot = {row: 1 / linear_ring(*row) for row in ring.PILOT}
    every = ring.settings() + ring.chains(ring.SUM_LAW)
    period = ring.fit_periods(pilot, every)
    assert set(period) == set(every)
    for row in [(0, 0), (77, 31), (128, 0), (200, 31), (255, 31)]:
        assert period[row] == pytest.approx(linear_ring(*row), rel=1e-9)
    # a node-coded setting is predicted from its bits' shares of the nodes
    assert period[((127, 128, 128, 128, 128), 0)] == pytest.approx(
        0.2 * linear_ring(127, 0) + 0.8 * linear_ring(128, 0), rel=1e-9)


def test_fit_periods_missing_bit():
    # all open and all closed alone cannot tell the bits apart
    pilot = {row: 1 / linear_ring(*row) for row in [(0, 0), (0, 31), (255, 0), (255, 31)]}
    with pytest.raises(WaveError, match="bit weight"):
        ring.fit_periods(pilot, ring.settings())


def test_fit_periods_non_positive():
    # bits 0 to 6 take 0.8 ns off each and bit 7 adds 8 ns, so every pilot
    # period is positive but code 127 comes out at -3.6 ns
    def period(code, fine):
        bits = [(code >> bit) & 1 for bit in range(8)]
        return 2e-9 - 0.8e-9 * sum(bits[:7]) + 8e-9 * bits[7] + 0.1e-9 * fine / 31

    pilot = {row: 1 / period(*row) for row in ring.PILOT}
    assert min(pilot.values()) > 0
    with pytest.raises(WaveError, match="non-positive"):
        ring.fit_periods(pilot, ring.settings())


# ----------------------------------------------------------------------------
# ring.deck
# ----------------------------------------------------------------------------

def test_deck_writes_every_signal_and_step():
    corner = SimpleNamespace(vdd=VDD, includes=lambda *extra: "* includes")
    rows = [(0, 0), (0, 31), (1, 0)]
    starts, _, ends = ring.schedule(rows, predicted(rows, 200e-12))
    text = ring.deck(corner, "ring3", rows, starts, ends[-1], 3.3e-12)
    lines = text.splitlines()

    write = [line for line in lines if line.startswith("wrdata")]
    assert write == ["wrdata {$run}.ring.txt v(osc) v(xr.n0) v(xr.n1) v(xr.n2) v(xr.n3) v(xr.n4)"]
    assert "set run = ring3" in lines
    assert lines.index("set wr_singlescale") < lines.index("run")
    assert ".param tstep=3.3000e-12" in lines
    assert f".param tstop={ends[-1]:.4e}" in lines
    assert f".tran 3.3000e-12 {ends[-1]:.4e} uic" in lines

    # bit 0 of every node rises with the third setting, the fine line with
    # the second
    for node in range(5):
        bit0 = next(line for line in lines if line.startswith(f"vc{node}_0 "))
        assert f"{starts[2]:.6e} 0 {starts[2] + 20e-12:.6e} 0.7" in bit0
    fine = next(line for line in lines if line.startswith("vf "))
    assert f"{starts[1]:.6e} 0 {starts[1] + 20e-12:.6e} 0.7" in fine
    assert f"{starts[2]:.6e} 0.7 {starts[2] + 20e-12:.6e} 0" in fine


def test_deck_drives_each_node_code():
    # node 3 alone moves from 127 to 128 with the second setting
    corner = SimpleNamespace(vdd=VDD, includes=lambda *extra: "* includes")
    rows = [(127, 0), ((127, 127, 127, 128, 127), 0)]
    starts, _, ends = ring.schedule(rows, predicted(rows, 500e-12))
    lines = ring.deck(corner, "ring1", rows, starts, ends[-1], 3.3e-12).splitlines()
    sources = {line.split()[0]: line for line in lines if line.startswith("vc")}
    assert len(sources) == 40
    rise = f"{starts[1]:.6e} 0 {starts[1] + 20e-12:.6e} 0.7"
    fall = f"{starts[1]:.6e} 0.7 {starts[1] + 20e-12:.6e} 0"
    assert rise in sources["vc3_7"]
    for bit in range(7):
        assert fall in sources[f"vc3_{bit}"]
    for node in (0, 1, 2, 4):
        assert sources[f"vc{node}_7"].endswith("pwl(0.000000e+00 0)")
        assert sources[f"vc{node}_0"].endswith("pwl(0.000000e+00 0.7)")
    # every source drives a net of the ring through its resistor
    for node in range(5):
        for bit in range(8):
            assert f"rc{node}_{bit} cs{node}_{bit} c{node}_{bit} 500" in lines


def test_deck_loads_match_block_loads():
    # the block measurements load the ring with ring.LOADS
    corner = SimpleNamespace(vdd=VDD, includes=lambda *extra: "* includes")
    rows = [(0, 0), (255, 31)]
    starts, _, ends = ring.schedule(rows, predicted(rows, 200e-12))
    lines = ring.deck(corner, "ring0", rows, starts, ends[-1], 3.3e-12).splitlines()
    first = lines.index(ring.LOADS[0])
    assert lines[first:first + len(ring.LOADS)] == ring.LOADS


def test_measure_ring_slower_than_schedule_is_a_short_window(tmp_path):
    # the ring runs at a quarter of the frequencies the schedule was sized for
    period = {row: 1 / value for row, value in zip(ROWS, FREQUENCIES)}
    starts, settled, ends = ring.schedule(ROWS, period)
    time = np.arange(0.0, ends[-1], 1e-12)
    phase = ring_phase(time, starts[1:], [f / 4 for f in FREQUENCIES], 0.0)
    path = tmp_path / "ring0.ring.txt"
    write_ring(path, time, ring_signals(phase))
    with pytest.raises(ShortWindow):
        ring.measure(path, ROWS, settled, ends, VDD)


# ----------------------------------------------------------------------------
# ring.chains, ring.steps_of_c, ring.choose, ring.fine_span_c and ring.sum_law
# ----------------------------------------------------------------------------

F_TOP = 6.0e9
STEP  = 15e6


def linear_law(step=STEP, span=10 * STEP):
    # frequency linear in the sum of the node codes, one all-node code a step
    def law(code, fine):
        return F_TOP - step * sum(ring.tune.node_codes(code)) / 5 - span * fine / 31
    return law


def tuning(boundaries=ring.SUM_LAW, law=None):
    # the sweep, and one run of single-node steps at the boundaries
    law = law or linear_law()
    sweep = {row: law(*row) for row in ring.settings()}
    return sweep, [{row: law(*row) for row in ring.chains(boundaries)}]


def shift(freqs, chosen, amount):
    # move the frequency of every setting chosen(node codes) by amount
    for freq in freqs:
        for row in list(freq):
            if chosen(ring.tune.node_codes(row[0])):
                freq[row] += amount


def test_chains_one_node_at_a_time():
    # C = 636 to 639 lie between all-node 127 and 128, node 4 moving first;
    # 127 goes twice to settle, and every node alone for the sum law follows
    # the chain
    rows = ring.chains([127])
    assert rows[:7] == [(127, 0), (127, 0),
                        ((127, 127, 127, 127, 128), 0), ((127, 127, 127, 128, 128), 0),
                        ((127, 127, 128, 128, 128), 0), ((127, 128, 128, 128, 128), 0),
                        (128, 0)]
    assert rows[7:] == [((128, 127, 127, 127, 127), 0), ((127, 128, 127, 127, 127), 0),
                        ((127, 127, 128, 127, 127), 0), ((127, 127, 127, 128, 127), 0)]
    assert all(fine == 0 for _, fine in rows)


def test_chains_share_the_all_node_code_of_adjacent_boundaries():
    rows = ring.chains([2, 1, 5])
    assert [row for row in rows if isinstance(row[0], int)] == [(1, 0), (1, 0), (2, 0), (3, 0),
                                                                 (5, 0), (5, 0), (6, 0)]
    assert len(rows) == 7 + 3 * 4


def test_chains_sum_law_settings_after_the_whole_chain():
    # 127 and 128 chain on, and the settings alone of 127 come after 129
    rows = ring.chains([128, 127])
    assert rows.index((129, 0)) == 11
    assert rows[12:] == ring.alone(127)
    assert len(ring.alone(127)) == 4


@pytest.mark.parametrize("code", [-1, 255])
def test_chains_refuse_a_boundary_outside_the_codes(code):
    with pytest.raises(ValueError):
        ring.chains([code])


def test_steps_of_c_uniform():
    sweep, runs = tuning()
    steps, measured = ring.steps_of_c(sweep, runs)
    assert len(steps) == 1275
    assert steps == pytest.approx(np.full(1275, STEP / 5), rel=1e-6)
    assert measured.sum() == 5 * len(ring.SUM_LAW)
    assert measured[5 * 127:5 * 128].all() and not measured[5 * 128:5 * 129].any()
    assert not ring.steps_of_c(sweep)[1].any()


def test_steps_of_c_measures_one_node_carry():
    # node 1 carries 127 to 128 at C 638 to 639 with 0.3 step too much
    sweep, runs = tuning()
    shift([sweep] + runs, lambda codes: codes[1] >= 128, -0.3 * STEP)
    steps, _ = ring.steps_of_c(sweep, runs)
    assert steps[638] == pytest.approx(0.5 * STEP, rel=1e-6)
    assert steps[637] == pytest.approx(0.2 * STEP, rel=1e-6)
    assert steps[639] == pytest.approx(0.2 * STEP, rel=1e-6)


def test_steps_of_c_unmeasured_boundary_is_a_fifth():
    # a 2-step all-node boundary 100 to 101, whose nodes were not run alone
    sweep, runs = tuning()
    shift([sweep] + runs, lambda codes: min(codes) > 100, -STEP)
    steps, measured = ring.steps_of_c(sweep, runs)
    assert not measured[500:505].any()
    assert steps[500:505] == pytest.approx(np.full(5, 2 * STEP / 5), rel=1e-6)


@pytest.mark.parametrize("setting", [((63, 63, 64, 64, 64), 0), (63, 0), (64, 0)])
def test_steps_of_c_partial_boundary_fails(setting):
    sweep, runs = tuning()
    del runs[0][setting]
    with pytest.raises(WaveError, match="63 to 64"):
        ring.steps_of_c(sweep, runs)


def test_steps_of_c_boundary_run_twice_fails():
    sweep, runs = tuning()
    with pytest.raises(WaveError, match="twice"):
        ring.steps_of_c(sweep, runs + tuning([127])[1])


def doubled_at_150():
    # all-node 150 to 151 takes two steps; its fifth, 6 MHz at 3.75 GHz, is
    # the largest step of C in parts of the frequency (0.16%), and every
    # other fifth is 3 MHz, 0.137% at the slowest code, 2.19 GHz
    sweep, runs = tuning()
    shift([sweep] + runs, lambda codes: min(codes) > 150, -STEP)
    return sweep, runs


def test_choose_the_largest_step_and_the_lowest_spans():
    # the spans are equal, so the lowest span over a step is at 150 and the
    # others go by code
    sweep, _ = doubled_at_150()
    assert ring.choose(sweep, 0.0) == {0, 1, 2, 63, 127, 150}
    assert ring.choose(sweep, 2e-4) == {0, 1, 2, 63, 127, 150}


def test_choose_every_boundary_an_excess_could_raise_to_the_largest():
    # 3 MHz reaches 0.16% less 0.03% at 2.3077 GHz and below, code 246 on
    sweep, _ = doubled_at_150()
    assert ring.choose(sweep, 3e-4) == {0, 1, 2, 63, 127, 150} | set(range(246, 255))
    # against a larger measured step than any fifth, only the fixed ones
    assert ring.choose(sweep, 3e-4, largest=0.01) == {0, 1, 2, 63, 127, 150}


def test_choose_lowest_span_in_either_order():
    # a span of 4 steps at all-node 41 or 201 gives the two boundaries beside
    # it 20 steps of C, below 25 at 150, so they displace codes 1 and 2
    for code in (40, 200):
        sweep, _ = doubled_at_150()
        sweep[(code + 1, 31)] = sweep[(code + 1, 0)] - 4 * STEP
        assert ring.choose(sweep, 0.0) == {0, code, code + 1, 63, 127, 150}


@pytest.mark.parametrize("code", [63, 127])
def test_node_excess_known_answer(code):
    # with node 1 up alone 0.3 step too fast, node 1's step at one boundary
    # is 0.5 step and node 0's 0.1 back, against a mean of 0.2
    _, runs = tuning()
    shift(runs, lambda codes: codes[1] >= code + 1 and min(codes) <= code, -0.3 * STEP)
    expected = 0.3 * STEP / (F_TOP - code * STEP)
    assert ring.node_excess(runs) == pytest.approx(expected, rel=1e-6)


def test_node_excess_equal_steps_is_zero():
    _, runs = tuning()
    assert ring.node_excess(runs) == pytest.approx(0.0, abs=1e-12)


def test_node_excess_needs_a_run():
    with pytest.raises(WaveError, match="no single-node"):
        ring.node_excess([])


def test_span_floor_bounds_the_boundaries_not_run():
    # a span of 10 steps over a fifth plus 1e-4 of 6 GHz, at code 0
    sweep, runs = tuning()
    floor, where = ring.span_floor(sweep, runs, 1e-4)
    assert floor == pytest.approx(150e6 / (3e6 + 0.6e6), rel=1e-6)
    assert where == 0
    # with no excess the bound is the measured 50 steps of C
    assert ring.span_floor(sweep, runs, 0.0) == (pytest.approx(50.0, rel=1e-6), None)


def test_span_floor_is_the_figure_when_every_boundary_ran():
    sweep, runs = tuning(range(255))
    assert ring.span_floor(sweep, runs, 1e-3) == (pytest.approx(50.0, rel=1e-6), None)


def test_fine_span_c_uniform():
    # a span of 10 all-node steps is 50 steps of C
    ratio, total = ring.fine_span_c(*tuning())
    assert ratio == pytest.approx(50.0, rel=1e-6)
    assert 0 <= total <= 1275


@pytest.mark.parametrize("node, where", [(0, 639), (4, 635)])
def test_fine_span_c_finds_one_large_carry(node, where):
    # one node's 127 to 128 takes 2.6 all-node steps instead of 0.2, so the
    # span of 10 all-node steps is 10 / 2.6 of that step of C; node 4
    # carries first, at C 635 to 636, node 0 last, at 639 to 640
    sweep, runs = tuning()
    shift([sweep] + runs, lambda codes: codes[node] >= 128, -2.4 * STEP)
    ratio, total = ring.fine_span_c(sweep, runs)
    assert ratio == pytest.approx(10 / 2.6, rel=1e-6)
    assert total in (where, where + 1)


@pytest.mark.parametrize("side", ["below", "above"])
def test_fine_span_c_uses_smaller_span_and_larger_step(side):
    # the span at all-node 202 is 4 steps and 10 elsewhere, so the C from
    # 1006 to 1014 see 4 steps against steps of C of 0.2
    sweep, runs = tuning()
    sweep[(202, 31)] = sweep[(202, 0)] - 4 * STEP
    ratio, total = ring.fine_span_c(sweep, runs)
    assert ratio == pytest.approx(20.0, rel=1e-6)
    assert 1005 < total < 1015
    # a 6-step boundary below or above 202 (not run, a fifth each) gives
    # steps of C of 1.2 next to C 1010 on that side alone
    if side == "below":
        shift([sweep] + runs, lambda codes: max(codes) < 202, 5 * STEP)
    else:
        shift([sweep] + runs, lambda codes: min(codes) > 202, -5 * STEP)
    ratio, total = ring.fine_span_c(sweep, runs)
    assert ratio == pytest.approx(4 / 1.2, rel=1e-6)
    assert total in (range(1006, 1011) if side == "below" else range(1010, 1015))


@pytest.mark.parametrize("setting", [(77, 0), (77, 31), (255, 31), (128, 0)])
def test_fine_span_c_missing_setting_fails(setting):
    sweep, runs = tuning()
    del sweep[setting]
    with pytest.raises((KeyError, WaveError)):
        ring.fine_span_c(sweep, runs)


def period_runs(heavier=0.0, boundaries=(7,) + ring.SUM_LAW):
    # periods linear in the node codes, node 0 heavier by the given share
    weights = np.array([1 + heavier, 1, 1, 1, 1]) / 5
    freq = {}
    for code, fine in ring.chains(boundaries):
        codes = np.array(ring.tune.node_codes(code))
        freq[(code, fine)] = 1 / (200e-12 + 4e-12 * float(weights @ codes) + 10e-12 * fine / 31)
    return [freq]


def test_sum_law_exact_on_a_ring_linear_in_the_sum():
    error, _ = ring.sum_law(period_runs())
    assert error == pytest.approx(0.0, abs=1e-9)


def test_sum_law_known_error_of_a_heavier_node():
    # node 0 weighs 1.5 times another, so four nodes up but node 0 add
    # 3.2 ps against 3.52 ps interpolated on the all-node periods, worst at
    # the lowest code, between 7 and 8
    error, row = ring.sum_law(period_runs(heavier=0.5))
    assert row == ((7, 8, 8, 8, 8), 0)
    all_node = lambda code: 200e-12 + 4e-12 * code * 5.5 / 5
    expected = all_node(7) + 4 / 5 * (all_node(8) - all_node(7))
    assert error == pytest.approx(100 * 0.32e-12 / expected, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_sum_law_worst_in_either_order(sign):
    runs = period_runs()
    freq = runs[0]
    one, other = ((63, 63, 64, 63, 63), 0), ((127, 127, 127, 128, 128), 0)
    base = {row: 1 / freq[row] for row in (one, other)}
    freq[one], freq[other] = 1 / (base[one] + sign * 1e-12), 1 / (base[other] - sign * 2e-12)
    assert ring.sum_law(runs)[1] == other
    freq[one], freq[other] = 1 / (base[one] + sign * 2e-12), 1 / (base[other] - sign * 1e-12)
    assert ring.sum_law(runs)[1] == one


def test_sum_law_worst_over_runs():
    # a setting 1 ps off in a second run is found there
    runs = period_runs() + period_runs(boundaries=(200,))
    row = ((200, 200, 201, 201, 201), 0)
    runs[1][row] = 1 / (1 / runs[1][row] + 1e-12)
    assert ring.sum_law(runs)[1] == row


def test_sum_law_needs_node_coded_settings():
    runs = [{row: value for row, value in period_runs()[0].items() if isinstance(row[0], int)}]
    with pytest.raises(WaveError, match="sum law"):
        ring.sum_law(runs)


def test_sum_law_missing_all_node_neighbour():
    runs = period_runs()
    del runs[0][(64, 0)]
    with pytest.raises(KeyError):
        ring.sum_law(runs)


def test_sum_law_refuses_node_codes_at_fine_31():
    runs = period_runs()
    runs[0][((63, 64, 63, 63, 63), 31)] = 1e9
    with pytest.raises(WaveError, match="fine 0"):
        ring.sum_law(runs)
