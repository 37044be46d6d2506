import numpy as np
import pytest

from ophrel.modulator import (Clocks, bits, mean_power, peak_differential, segment_figures,
                              triangle_weights, weighted_mean)
from ophrel.waves import WaveError, read_table

from loop import bit_waveform, ideal_bits, square_clock

PERIOD = 1953.125e-9
VDD = 1.2


def test_weights_are_a_triangle():
    weights = triangle_weights(224)
    assert weights[0] == 1 and weights[111] == 112 and weights[112] == 112 and weights[-1] == 1
    assert weights.sum() == 112 * 113


def test_constant_bits():
    assert weighted_mean(np.ones(256)) == 1.0
    assert weighted_mean(-np.ones(256)) == -1.0


def test_first_clocks_are_discarded():
    stream = -np.ones(256)
    stream[:32] = 1
    assert weighted_mean(stream) == -1.0


def test_single_bit_at_the_peak_of_the_window():
    stream = -np.ones(256)
    stream[32 + 111] = 1
    assert weighted_mean(stream) == pytest.approx(-1 + 2 * 112 / 12656, abs=1e-12)


def test_single_bit_at_the_edge_weighs_least():
    stream = -np.ones(256)
    stream[32] = 1
    assert weighted_mean(stream) == pytest.approx(-1 + 2 / 12656, abs=1e-12)


@pytest.mark.parametrize("level", [1 / 11, -0.5, 0.3])
def test_ideal_loop_gives_its_input(level):
    assert weighted_mean(ideal_bits(level)) == pytest.approx(level, abs=2e-4)


def test_short_or_garbled_streams_fail():
    with pytest.raises(WaveError):
        weighted_mean(np.ones(255))
    with pytest.raises(WaveError):
        weighted_mean(np.full(256, 0.5))


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def modulator_table(tmp_path, stream, clocks=256, extra=None):
    time, clk = square_clock(PERIOD, clocks, VDD)
    columns = {"time": time, "clk": clk, "dout": bit_waveform(time, stream, PERIOD, VDD)}
    columns.update(extra(time) if extra else {})
    path = tmp_path / "mod.txt"
    write_table(path, columns)
    return read_table(path)


def test_bits_are_taken_on_the_falling_edge(tmp_path):
    rng = np.random.default_rng(7)
    stream = rng.choice([-1.0, 1.0], size=256)
    table = modulator_table(tmp_path, stream)
    clocks = Clocks(table, VDD)
    assert clocks.count() == 257
    assert clocks.period == pytest.approx(PERIOD, rel=1e-3)
    assert np.array_equal(bits(table, clocks, 1, 256, VDD), stream)


def test_high_dout_is_plus_one(tmp_path):
    stream = ideal_bits(-0.5)
    table = modulator_table(tmp_path, stream)
    figures = segment_figures(table, VDD, 0, -0.5)
    assert figures["mean"] == pytest.approx(-0.5, abs=2e-4)
    assert figures["err"] < 1e-3
    assert segment_figures(table, VDD, 0, 0.5)["err"] == pytest.approx(1.0, abs=1e-3)


def test_second_segment(tmp_path):
    stream = np.concatenate([ideal_bits(0.0), ideal_bits(1 / 11)])
    table = modulator_table(tmp_path, stream, clocks=512)
    assert segment_figures(table, VDD, 0, 0.0)["err"] < 2e-4
    assert segment_figures(table, VDD, 1, 1 / 11)["err"] < 2e-4
    assert segment_figures(table, VDD, 1, 0.0)["err"] > 0.08


def test_too_few_clocks_fail(tmp_path):
    table = modulator_table(tmp_path, ideal_bits(0.0, 200), clocks=200)
    with pytest.raises(WaveError):
        segment_figures(table, VDD, 0, 0.0)


def test_swing_and_power(tmp_path):
    def extra(time):
        wave = 0.3 * np.sin(2 * np.pi * 3e3 * time)
        return {
            "u1p": 0.6 + wave / 2, "u1n": 0.6 - wave / 2,
            "u2p": 0.6 - 0.25 + 0 * time, "u2n": 0.6 + 0.25 + 0 * time,
            "vsup": np.full_like(time, VDD), "isup": np.full_like(time, 100e-6),
        }

    table = modulator_table(tmp_path, ideal_bits(0.0), extra=extra)
    figures = segment_figures(table, VDD, 0, 0.0)
    start, stop = figures["t_start"], figures["t_stop"]
    assert peak_differential(table, "u1p", "u1n", start, stop) == pytest.approx(0.3, rel=2e-3)
    assert peak_differential(table, "u2p", "u2n", start, stop) == pytest.approx(0.5, rel=1e-6)
    assert mean_power(table, start, stop) == pytest.approx(120e-6, rel=1e-6)


def test_power_window_counts_only_its_clocks(tmp_path):
    def extra(time):
        current = np.where(time < 5e-6 + 32 * PERIOD, 1e-3, 50e-6)
        return {"vsup": np.full_like(time, VDD), "isup": current}

    table = modulator_table(tmp_path, ideal_bits(0.0), extra=extra)
    figures = segment_figures(table, VDD, 0, 0.0)
    watts = mean_power(table, figures["t_start"] + 20e-9, figures["t_stop"])
    assert watts == pytest.approx(60e-6, rel=1e-3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text("time clk dout\n0 0 0\n1e-9 0.1 x\n2e-9 0.2 0\n")
    with pytest.raises(WaveError):
        read_table(path)
    path.write_text("time clk dout\n0 0 0\n1e-9 0.1\n2e-9 0.2 0\n")
    with pytest.raises(WaveError):
        read_table(path)


def test_missing_column_fails(tmp_path):
    time, clk = square_clock(PERIOD, 4, VDD)
    path = tmp_path / "mod.txt"
    write_table(path, {"time": time, "clk": clk})
    with pytest.raises(WaveError):
        segment_figures(read_table(path), VDD, 0, 0.0)


def decision_table(stream, flip=None, lag=50e-9):
    """CLK, DOUT and u2 of an ideal loop; u2 holds the value the next bit is decided on."""
    time, clk = square_clock(PERIOD, len(stream) + 1, VDD)
    dout_bits = stream.copy()
    if flip is not None:
        dout_bits[flip] = -dout_bits[flip]
    # u2 between rising edges n-1 and n is +-0.1 V with the sign of bit n (the edge at 5 us is n = 0)
    index = np.floor((time - 5e-6 - 50e-9) / PERIOD).astype(int) + 1
    index = np.clip(index, 0, len(stream) - 1)
    u2 = 0.1 * stream[index]
    return {"time": time, "clk": clk, "dout": bit_waveform(time, dout_bits, PERIOD, VDD, lag=lag),
            "u2p": VDD / 2 + u2 / 2, "u2n": VDD / 2 - u2 / 2}


def test_no_wrong_decision_in_an_ideal_loop():
    from ophrel.modulator import wrong_decisions
    stream = ideal_bits(1 / 11)
    table = decision_table(stream)
    assert wrong_decisions(table, Clocks(table, VDD), 1, 256, VDD) == []


def test_a_flipped_bit_is_found_in_its_clock():
    from ophrel.modulator import wrong_decisions
    stream = ideal_bits(1 / 11)
    table = decision_table(stream, flip=97)
    assert wrong_decisions(table, Clocks(table, VDD), 1, 256, VDD) == [98]


def test_a_bit_read_one_clock_late_is_wrong_wherever_the_bits_change():
    from ophrel.modulator import wrong_decisions
    stream = ideal_bits(1 / 11)
    table = decision_table(stream, lag=50e-9 + PERIOD)
    wrong = wrong_decisions(table, Clocks(table, VDD), 2, 256, VDD)
    changes = int(np.sum(stream[1:256] != stream[0:255]))
    assert len(wrong) == changes


def test_small_inputs_are_not_judged():
    from ophrel.modulator import wrong_decisions
    stream = ideal_bits(1 / 11)
    table = decision_table(stream, flip=97)
    assert wrong_decisions(table, Clocks(table, VDD), 1, 256, VDD, margin=0.2) == []


def test_decisions_without_u2_fail():
    from ophrel.modulator import wrong_decisions
    stream = ideal_bits(1 / 11)
    table = decision_table(stream)
    del table["u2n"]
    with pytest.raises((WaveError, KeyError)):
        wrong_decisions(table, Clocks(table, VDD), 1, 256, VDD)


def overload_case(clip=1.7, first=64, clocks=512):
    from loop import loop_states
    x = lambda n: 1.2 if n <= first else 1 / 11  # noqa: E731
    u1, u2, stream = loop_states(x, clocks, clip=clip)
    peak = np.maximum(np.maximum(np.abs(u1[:-1]), np.abs(u1[1:])),
                      np.maximum(np.abs(u2[:-1]), np.abs(u2[1:])))
    return stream, peak >= clip - 0.05


def test_recovery_known_answer():
    from ophrel.modulator import recovery
    stream, clipped = overload_case()
    last = int(np.flatnonzero(clipped)[-1]) + 1
    back = recovery(stream, clipped, 1 / 11, 64)
    assert back is not None and back >= last + 1 - 64
    assert weighted_mean(stream, skip=64 + back, count=224) == pytest.approx(1 / 11, abs=0.01)
    # one clipped clock later moves the answer past it
    clipped[64 + back + 10] = True
    assert recovery(stream, clipped, 1 / 11, 64) >= back + 11


def test_recovery_of_a_wrong_level_is_none():
    from ophrel.modulator import recovery
    stream, clipped = overload_case()
    assert recovery(stream, clipped, -1 / 11, 64) is None


def test_recovery_needs_a_window_after_the_overload():
    from ophrel.modulator import recovery
    stream, clipped = overload_case(clocks=256)
    with pytest.raises(WaveError):
        recovery(stream, clipped, 1 / 11, 64)
    with pytest.raises(WaveError):
        recovery(stream, clipped[:-1], 1 / 11, 16)
