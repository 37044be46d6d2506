"""The mismatch record's own figures (doc/run_tables.py): each sample's value read from its log, and
the held chopper's mean -+ 3 sigma, which no row of signoff judges."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import run_tables  # noqa: E402


def write_samples(root, logs):
    """A run folder as signoff sim --samples writes it: spec/offset/tt_sample_K/run.log."""
    for number, text in logs.items():
        folder = root / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)
    return root


def test_spread_known_answer():
    # mean 2, sample sigma 1: a population sigma (0.816) or a missing factor of 3 would miss
    low, high = run_tables.spread([1.0, 2.0, 3.0])
    assert low == pytest.approx(-1.0)
    assert high == pytest.approx(5.0)


def test_spread_order_and_sign():
    assert run_tables.spread([3.0, -1.0, 2.0]) == pytest.approx(run_tables.spread([-1.0, 2.0, 3.0]))
    low, high = run_tables.spread([-3.0, -2.0, -1.0])
    assert (low, high) == pytest.approx((-5.0, 1.0))


def test_spread_leaves_out_failed_samples():
    assert run_tables.spread([1.0, None, 2.0, 3.0]) == pytest.approx((-1.0, 5.0))
    assert run_tables.spread([None, 4.0]) is None


def test_samples_in_sample_order_with_failures(tmp_path):
    # sample 10 sorts after 2 by number, not by name; 3 printed nothing, 4 has no log
    root = write_samples(tmp_path, {
        1: "vos_mv = 0.5\n", 10: "vos_mv = -0.25\n", 2: "u1_start_mv = 1\nvos_mv = 1.5\n",
        3: "offset: u1 not measured\n", 4: None})
    assert run_tables.samples(root, "offset.vos_mv") == [0.5, 1.5, None, None, -0.25]


def test_samples_takes_the_figure_not_a_longer_name(tmp_path):
    root = write_samples(tmp_path, {1: "vos_unchopped_mv = 9\nvos_mv = 0.1\n"})
    assert run_tables.samples(root, "offset.vos_mv") == [0.1]
    assert run_tables.samples(root, "offset.vos_unchopped_mv") == [9.0]


def test_garbled_value_fails(tmp_path):
    root = write_samples(tmp_path, {1: "vos_mv = nan-ish\n"})
    with pytest.raises(ValueError):
        run_tables.samples(root, "offset.vos_mv")
