# ----------------------------------------------------------------------------
# test_power.py  Unit tests of the power bench measurements
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import power  # noqa: E402
from sim import SimError  # noqa: E402
from waves import WaveError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = Path(__file__).resolve().parents[1]

VDD    = 0.7
FREF   = 250e6
F_RING = 3.0e9
STOP   = 12.1e-9

START, END, PERIOD = power.window(FREF)

# block currents in A, each a constant and a square wave of the same mean
MEANS = {"ring": 160e-6, "bankdrv": 5e-9, "spine": 810e-6, "counter": 6e-6, "sync": 1.2e-6}


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def square(time, period, duty, high, delay=0.0, ramp=20e-12):
    # linear edges, high for duty * period between the edges' midpoints
    phase = np.mod(time - delay, period)
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - duty * period) / ramp, 0, 1)
    return high * (up - down)


def grid(stop=STOP, step=2e-12, extra=()):
    return np.union1d(np.arange(0.0, stop, step), np.asarray(extra, dtype=float))


def gray_bits(count):
    gray = count ^ (count >> 1)
    return [(gray >> bit) & 1 for bit in (2, 1, 0)]


def count_bits(cycles, divide=4):
    """j, A and B of the count path after a number of ring cycles.

    j steps 00, 01, 11, 10, A steps as j1 rises and B takes A as j1 falls,
    so B is A in the first two states of a group of four and one behind in
    the last two.
    """
    group, state = np.divmod(cycles, divide)
    j1 = (state >= divide // 2).astype(int)
    j0 = ((state >= 1) & (state <= divide // 2)).astype(int)
    b = group + 8
    a = b + j1
    return {"j1": j1, "j0": j0, "g": gray_bits(a), "h": gray_bits(b)}


def run_waves(time, ring=F_RING, divide=4, total_extra=0.0, reverse=None):
    """Every probe and current of a run in lock, as the deck writes them."""
    ref_delay = power.REF_DELAY
    osc = VDD * square(time, 1 / ring, 0.5, 1.0, delay=7e-12)
    cycles = np.floor((time - 30e-12) * ring).astype(int) + 64
    now = count_bits(cycles, divide)
    sampled = np.floor((time - ref_delay - 60e-12) / PERIOD).astype(int)
    held = count_bits(np.floor((ref_delay + sampled * PERIOD - 30e-12) * ring).astype(int) + 64,
                      divide)
    wave = {"osc": osc,
            "leaf0": VDD - osc,
            "clk_ref": VDD * square(time, PERIOD, 0.5, 1.0, delay=ref_delay + 20e-12),
            "div4": VDD * now["j1"], "j1": VDD * now["j1"], "j0": VDD * now["j0"],
            "cj1": VDD * held["j1"], "cj0": VDD * held["j0"]}
    for name, bits in (("g", now["g"]), ("h", now["h"]), ("cg", held["g"]), ("ch", held["h"])):
        for bit, level in zip((2, 1, 0), bits):
            wave[f"{name}{bit}"] = VDD * level
    wave["ring"] = square(time, 1 / ring, 0.5, 2 * MEANS["ring"])
    wave["spine"] = square(time, 1 / ring, 0.25, 4 * MEANS["spine"], delay=40e-12)
    for block in ("bankdrv", "counter", "sync"):
        wave[block] = np.full_like(time, MEANS[block])
    if reverse:
        wave[reverse] = -wave[reverse]
    wave["total"] = -(sum(wave[block] for block in power.SUPPLIES) + total_extra)
    return wave


def write_run(path, time, wave):
    # single time column, as the deck writes with wr_singlescale
    table = np.column_stack([time] + [wave[name] for name in power.COLUMNS])
    path.write_text("".join(" " + "  ".join(f"{v:.14e}" for v in row) + " \n" for row in table))


# ----------------------------------------------------------------------------
# average
# ----------------------------------------------------------------------------

def test_average_of_constant():
    time = np.linspace(0, 10e-9, 301)
    assert power.average(time, np.full_like(time, 3e-4), 1e-9, 9e-9, 4e-9) == pytest.approx(3e-4)


@pytest.mark.parametrize("duty, expected", [(0.5, 1.0), (0.25, 0.5)])
@pytest.mark.parametrize("start", [1.0e-9, 1.37e-9])
def test_average_of_square_over_whole_cycles(duty, expected, start):
    period = 4e-9
    time = grid(stop=16e-9, step=3.1e-12)
    wave = square(time, period, duty, 2.0, delay=0.5e-9)
    assert power.average(time, wave, start, start + 2 * period, period) == \
        pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("cycles", [1.5, 0.5, 2.01])
def test_average_rejects_window_of_part_cycles(cycles):
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(WaveError, match="whole number"):
        power.average(time, np.ones_like(time), 1e-9, 1e-9 + cycles * 4e-9, 4e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 7e-9), (5e-9, 13e-9)])
def test_average_rejects_window_outside_run(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveError, match="outside"):
        power.average(time, np.ones_like(time), start, stop, 4e-9)


def test_average_rejects_bad_samples():
    time = np.linspace(0, 10e-9, 101)
    value = np.ones_like(time)
    value[50] = np.nan
    with pytest.raises(WaveError):
        power.average(time, value, 1e-9, 9e-9, 4e-9)
    with pytest.raises(WaveError):
        power.average(time[::-1], np.ones_like(time), 1e-9, 9e-9, 4e-9)
    with pytest.raises(WaveError):
        power.average(time, np.ones_like(time), 1e-9, 9e-9, 0.0)


# ----------------------------------------------------------------------------
# block_power and settling
# ----------------------------------------------------------------------------

def test_block_power_known_answer_and_sum():
    time = grid()
    blocks, total = power.block_power(time, run_waves(time), VDD, START, END, PERIOD)
    for block, mean in MEANS.items():
        assert blocks[block] == pytest.approx(VDD * mean, rel=1e-3)
    assert sum(blocks.values()) == pytest.approx(total, rel=1e-9)
    assert total == pytest.approx(VDD * sum(MEANS.values()), rel=1e-3)


def test_block_power_rejects_reversed_sense():
    time = grid()
    with pytest.raises(WaveError, match="reversed"):
        power.block_power(time, run_waves(time, reverse="counter"), VDD, START, END, PERIOD)


def test_block_power_rejects_current_outside_blocks():
    # 20 uA that no sense source carries
    time = grid()
    with pytest.raises(WaveError, match="supply gives"):
        power.block_power(time, run_waves(time, total_extra=20e-6), VDD, START, END, PERIOD)


def test_block_power_rejects_missing_current():
    time = grid()
    wave = run_waves(time)
    del wave["sync"]
    with pytest.raises(WaveError, match="sync"):
        power.block_power(time, wave, VDD, START, END, PERIOD)


@pytest.mark.parametrize("totals", [[1.0e-3, 1.1e-3], [1.1e-3, 1.0e-3]])
def test_settled_in_both_orders(totals):
    assert power.settled(totals) == pytest.approx(0.1, rel=1e-6)


def test_settled_picks_the_worst_cycle():
    assert power.settled([1.0, 1.0, 1.3]) == pytest.approx(0.3)
    assert power.settled([1.3, 1.0, 1.0]) == pytest.approx(0.3)


def test_settled_needs_two_cycles():
    with pytest.raises(WaveError):
        power.settled([1e-3])


# ----------------------------------------------------------------------------
# measure, on a whole run file
# ----------------------------------------------------------------------------

def test_measure_run_in_lock(tmp_path):
    time = grid()
    write_run(tmp_path / "power.txt", time, run_waves(time))
    blocks, total, totals, osc, leaf = power.measure(tmp_path / "power.txt", VDD, FREF)
    assert osc == pytest.approx(F_RING, rel=1e-4)
    assert leaf == pytest.approx(F_RING, rel=1e-4)
    assert blocks["spine"] == pytest.approx(VDD * MEANS["spine"], rel=1e-3)
    assert total == pytest.approx(VDD * sum(MEANS.values()), rel=1e-3)
    assert len(totals) == power.CYCLES


@pytest.mark.parametrize("ring", [2.95e9, 3.04e9])
def test_measure_rejects_ring_off_target(tmp_path, ring):
    time = grid()
    write_run(tmp_path / "power.txt", time, run_waves(time, ring=ring))
    with pytest.raises(WaveError, match="GHz"):
        power.measure(tmp_path / "power.txt", VDD, FREF)


def test_measure_rejects_wrong_prescaler(tmp_path):
    time = grid()
    write_run(tmp_path / "power.txt", time, run_waves(time, divide=2))
    with pytest.raises(WaveError, match="div4"):
        power.measure(tmp_path / "power.txt", VDD, FREF)


def test_measure_run_in_lock_has_every_count_bit_moving(tmp_path):
    # at 12 ring cycles a reference cycle the synchronised j bits stay put
    time = grid()
    wave = run_waves(time)
    inside = (time > START) & (time < END)
    for group in power.MOVING:
        assert any(np.ptp(wave[name][inside]) > 0 for name in group)
    assert np.ptp(wave["cj1"][inside]) == 0 and np.ptp(wave["cj0"][inside]) == 0


@pytest.mark.parametrize("group", power.MOVING)
def test_measure_rejects_still_count_bits(tmp_path, group):
    time = grid()
    wave = run_waves(time)
    for name in group:
        wave[name] = np.zeros_like(time)
    write_run(tmp_path / "power.txt", time, wave)
    with pytest.raises(WaveError, match="hold still"):
        power.measure(tmp_path / "power.txt", VDD, FREF)


@pytest.mark.parametrize("name", ["j1", "j0"])
def test_measure_rejects_j_off_a_quarter(tmp_path, name):
    time = grid()
    wave = run_waves(time)
    wave[name] = run_waves(time, divide=2)[name]
    write_run(tmp_path / "power.txt", time, wave)
    with pytest.raises(WaveError, match=f"{name} .* not a quarter"):
        power.measure(tmp_path / "power.txt", VDD, FREF)


@pytest.mark.parametrize("name", ["j1", "j0"])
def test_measure_rejects_still_j(tmp_path, name):
    time = grid()
    wave = run_waves(time)
    wave[name] = np.zeros_like(time)
    write_run(tmp_path / "power.txt", time, wave)
    with pytest.raises(WaveError, match="0 rising crossings"):
        power.measure(tmp_path / "power.txt", VDD, FREF)


@pytest.mark.parametrize("name", power.SAMPLED)
def test_measure_rejects_synchronised_bit_between_rails(tmp_path, name):
    time = grid()
    wave = run_waves(time)
    wave[name] = np.full_like(time, 0.45 * VDD)
    write_run(tmp_path / "power.txt", time, wave)
    with pytest.raises(WaveError, match=f"{name} sits between the rails"):
        power.measure(tmp_path / "power.txt", VDD, FREF)


def test_measure_rejects_short_run(tmp_path):
    time = grid(stop=10e-9)
    write_run(tmp_path / "power.txt", time, run_waves(time))
    with pytest.raises(WaveError):
        power.measure(tmp_path / "power.txt", VDD, FREF)


def test_measure_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        power.measure(tmp_path / "power.txt", VDD, FREF)


def test_measure_garbled_file():
    with pytest.raises(WaveError):
        power.measure(CASES / "power_garbled.txt", VDD, FREF)


# ----------------------------------------------------------------------------
# split_supplies
# ----------------------------------------------------------------------------

def test_split_of_the_top_level():
    ports, text = power.split_supplies((ROOT / "analog/clockgen.sp").read_text())
    assert "vdd" not in ports
    assert ports[-6:] == [f"vdd_{block}" for block in power.SUPPLIES] + ["vss"]
    statements = text.splitlines()
    instances = [line.split() for line in statements if line.lower().startswith("x")]
    assert not any("vdd" in line.split() for line in statements)
    for tokens in instances:
        supply = f"vdd_{power.BLOCKS[tokens[-1]]}"
        assert tokens.count(supply) == 1
    fine = [tokens for tokens in instances if tokens[-1] == "INVx1_ASAP7_75t_R"]
    assert len(fine) == 31 and all("vdd_bankdrv" in tokens for tokens in fine)


@pytest.mark.parametrize("case, message", [("power_top_stray.sp", "outside every block"),
                                           ("power_top_unknown.sp", "no block")])
def test_split_rejects_unassigned_supply(case, message):
    with pytest.raises(SimError, match=message):
        power.split_supplies((CASES / case).read_text())


def test_split_rejects_missing_top():
    with pytest.raises(SimError, match="0 definitions"):
        power.split_supplies((CASES / "power_top_stray.sp").read_text(), name="clockgen_top")


def test_split_rejects_missing_block():
    text = (CASES / "power_top_stray.sp").read_text()
    text = text.replace("Cdecap vdd vss 1p\n", "").replace("Xpre osc j1 j0 div4 vdd vss prescaler\n", "")
    with pytest.raises(SimError, match="counter"):
        power.split_supplies(text)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

class FakeCorner:
    params = {"fref": str(FREF)}

    def includes(self):
        return ".include /h.sp\n.include /n.sp\n.param mismatch=0"


def test_deck_fills_codes_reference_and_top():
    # C = 643 puts nodes 0 and 1 on 128 and nodes 2 to 4 on 129
    text = power.deck(FakeCorner(), 643, 16, (ROOT / "analog/clockgen.sp").read_text())
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".include")] == [".include /h.sp",
                                                                        ".include /n.sp"]
    assert ".subckt clockgen_power ref_in" in text
    codes = [line.split() for line in lines if line.startswith("rcn")]
    assert len(codes) == 40
    for node, value in enumerate((128, 128, 129, 129, 129)):
        for bit in range(8):
            level = "0" if (value >> bit) & 1 else "quiet"
            assert [f"rcn{node}_{bit}", level, f"cn{node}_{bit}", "200"] in codes
    assert "rcn1_0 quiet cn1_0 200" in lines and "rcn2_0 0 cn2_0 200" in lines
    assert "rcn0_7 0 cn0_7 200" in lines and "rcn4_6 quiet cn4_6 200" in lines
    assert "rfn15 0 fn15 200" in lines and "rfn16 quiet fn16 200" in lines
    assert "vref refs 0 pulse(0 {vdd} 1.0000e-09 40p 40p 1.960000e-09 4.000000e-09)" in lines
    assert ".param tstop=1.2100e-08" in lines
    dut = next(line.split() for line in lines if line.startswith("xdut "))
    assert dut[-7:] == [f"vdd_{block}" for block in power.SUPPLIES] + ["0", "clockgen_power"]
    written = next(line.split() for line in lines if line.startswith("wrdata "))
    assert written[1] == "power.txt" and len(written) == 2 + len(power.COLUMNS)


@pytest.mark.parametrize("total", [-1, 1276, 640.0])
def test_deck_rejects_a_code_outside_the_bank(total):
    with pytest.raises(ValueError):
        power.deck(FakeCorner(), total, 16, (ROOT / "analog/clockgen.sp").read_text())


def test_deck_names_every_code_port_of_the_top_level():
    text = power.deck(FakeCorner(), 640, 16, (ROOT / "analog/clockgen.sp").read_text())
    dut = next(line.split() for line in text.splitlines() if line.startswith("xdut "))
    driven = {line.split()[2] for line in text.splitlines() if line.startswith(("rcn", "rfn"))}
    ports = {port for port in dut if port.startswith(("cn", "fn"))}
    assert len(ports) == 71 and ports == driven
