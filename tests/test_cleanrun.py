import numpy as np
import pytest

from ophrel import cleanrun
from ophrel.waves import WaveError, read_table

from loop import loop_states, loop_table
from test_modulator import write_table

VDD = 1.2
PERIOD = 1953.125e-9


def dc(level):
    return lambda n: level


def glitches(table, x=dc(1 / 11), **options):
    results = cleanrun.check(table, VDD, x, **options)
    return [clock.number for clock in results if clock.glitch], results


def test_a_clean_run_has_no_glitch():
    found, results = glitches(loop_table(dc(1 / 11), 64, VDD))
    assert found == [] and len(results) == 64
    assert cleanrun.summary(results) == (0, 0)
    assert max(abs(clock.error1) + abs(clock.error2) for clock in results) < 1e-9


def test_the_bits_are_the_loop_bits():
    _, _, bits = loop_states(dc(-0.5), 64)
    _, results = glitches(loop_table(dc(-0.5), 64, VDD), x=dc(-0.5))
    assert np.array_equal([clock.bit for clock in results], bits)


def bits_of(level, clocks=64):
    return loop_states(dc(level), clocks)[2]


def repeated(bits, sign):
    """A clock whose bit repeats the last one, of the given sign."""
    return next(n for n in range(10, len(bits) + 1) if bits[n - 1] == bits[n - 2] == sign)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("column", ["d", "dout"])
def test_a_pulse_before_the_strobe_is_a_glitch_in_both_polarities(sign, column):
    clock = repeated(bits_of(sign / 11), sign)
    table = loop_table(dc(sign / 11), 64, VDD, pulses={clock: (column, -1e-9, 1.2e-9)})
    found, results = glitches(table, x=dc(sign / 11))
    assert found == [clock]
    assert "outside the decision window" in results[clock - 1].faults[0]
    assert column in results[clock - 1].faults[0]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_a_pulse_inside_the_window_is_two_edges(sign):
    clock = repeated(bits_of(sign / 11), sign)
    table = loop_table(dc(sign / 11), 64, VDD, pulses={clock: ("d", 2e-9, 1.2e-9)})
    found, results = glitches(table, x=dc(sign / 11))
    assert found == [clock]
    assert results[clock - 1].faults == ["d: 2 edges in the decision window"]


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_a_flip_in_phase_2_is_a_glitch(sign):
    clock = repeated(bits_of(sign / 11), sign)
    table = loop_table(dc(sign / 11), 64, VDD, pulses={clock: ("d", 900e-9, 20e-9)})
    assert glitches(table, x=dc(sign / 11))[0] == [clock]


def test_a_flip_at_the_clock_edge_belongs_to_the_clock_it_starts():
    clock = repeated(bits_of(1 / 11), 1.0)
    # 1 ns after CLK rises: from 18 ns before p1 rising
    table = loop_table(dc(1 / 11), 64, VDD, pulses={clock: ("d", -17e-9, 5e-9)})
    assert glitches(table)[0] == [clock]


@pytest.mark.parametrize("error", [0.03, -0.03])
@pytest.mark.parametrize("which", [0, 1])
def test_a_step_error_on_one_integrator_is_a_glitch(error, which):
    step = (error, 0.0) if which == 0 else (0.0, error)
    table = loop_table(dc(1 / 11), 64, VDD, errors={23: step})
    found, results = glitches(table)
    assert found == [23]
    faults = results[22].faults
    assert len(faults) == 1 and faults[0].startswith(f"u{which + 1} steps {error:+.4f}")


def test_a_step_error_within_tolerance_is_not_a_glitch():
    table = loop_table(dc(1 / 11), 64, VDD, errors={23: (0.015, -0.015)})
    assert glitches(table)[0] == []


def test_a_wrong_input_level_is_a_glitch_in_every_clock():
    found, _ = glitches(loop_table(dc(1 / 11), 32, VDD), x=dc(0.0))
    assert len(found) == 32


def overload(n):
    return 1.2 if n <= 40 else 1 / 11


def test_a_clipped_stretch_is_counted_apart_and_not_a_glitch():
    u1, u2, _ = loop_states(overload, 160, clip=1.7)
    table = loop_table(overload, 160, VDD, clip=1.7)
    found, results = glitches(table, x=overload)
    assert found == []
    near = np.maximum(np.abs(np.stack([u1, u2])[:, :-1]), np.abs(np.stack([u1, u2])[:, 1:]))
    expected = int(np.sum(np.max(near, axis=0) >= 1.65))
    assert expected > 10
    assert cleanrun.summary(results) == (0, expected)


def test_without_the_clip_rule_a_clipped_stretch_fails():
    table = loop_table(overload, 160, VDD, clip=1.7)
    found, _ = glitches(table, x=overload, clip=10.0)
    assert len(found) > 5


def test_d_is_judged_in_clipped_clocks_too():
    u1, _, _ = loop_states(overload, 160, clip=1.7)
    clock = int(np.argmax(np.abs(u1) >= 1.7)) + 2
    table = loop_table(overload, 160, VDD, clip=1.7, pulses={clock: ("d", -1e-9, 1.2e-9)})
    found, results = glitches(table, x=overload)
    assert found == [clock] and results[clock - 1].clipped


def test_a_piece_numbers_its_clocks_from_its_first_edge():
    table = loop_table(dc(1 / 11), 64, VDD, errors={40: (0.05, 0.0)})
    keep = table["time"] >= 10e-6 + 29 * PERIOD - 300e-9
    piece = {name: values[keep] for name, values in table.items()}
    found, results = glitches(piece, edge=29)
    assert results[0].number == 30 and found == [40]
    assert cleanrun.last_clock(piece, VDD, 29) == 64


def test_a_truncated_table_fails(tmp_path):
    table = loop_table(dc(1 / 11), 64, VDD)
    keep = table["time"] < 10e-6 + 40.5 * PERIOD
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(WaveError):
        cleanrun.check(short, VDD, dc(1 / 11), 1, 64)
    assert cleanrun.last_clock(short, VDD) == 40


def test_rows_missing_in_the_middle_fail():
    table = loop_table(dc(1 / 11), 64, VDD)
    gap = (table["time"] > 10e-6 + 20.2 * PERIOD) & (table["time"] < 10e-6 + 20.4 * PERIOD)
    holed = {name: values[~gap] for name, values in table.items()}
    with pytest.raises(WaveError, match="rows missing"):
        cleanrun.check(holed, VDD, dc(1 / 11))


def test_a_garbled_table_fails(tmp_path):
    table = loop_table(dc(1 / 11), 8, VDD)
    path = tmp_path / "mod.txt"
    write_table(path, table)
    text = path.read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(WaveError):
        read_table(path)


@pytest.mark.parametrize("column", ["d", "p1", "u2n"])
def test_a_missing_column_fails(column):
    table = loop_table(dc(1 / 11), 8, VDD)
    del table[column]
    with pytest.raises(WaveError):
        cleanrun.check(table, VDD, dc(1 / 11))


def test_a_clock_without_p1_fails():
    table = loop_table(dc(1 / 11), 8, VDD)
    table["p1"] = np.zeros_like(table["p1"])
    with pytest.raises(WaveError, match="p1"):
        cleanrun.check(table, VDD, dc(1 / 11))
