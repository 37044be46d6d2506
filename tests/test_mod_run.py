import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mod_run  # noqa: E402
import numpy as np  # noqa: E402
from loop import loop_table  # noqa: E402
from ophrel import cleanrun  # noqa: E402
from ophrel.waves import read_table  # noqa: E402
from test_modulator import write_table  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "mod_run_segment.log"


def log():
    return CASE.read_text()


def test_node_list_leaves_out_sources_and_branches():
    assert mod_run.node_list(log()) == ["vcm", "xdut.u1p", "xdut.u1n", "clk"]


def test_node_list_without_initial_solution_fails():
    with pytest.raises(mod_run.RunError):
        mod_run.node_list("Circuit: modulator segment\nNo. of Data Rows : 4\n")


def test_read_state_known_answer():
    time, state = mod_run.read_state(log(), ["xdut.u1p", "xdut.u1n"])
    assert time == pytest.approx(29.5859375e-6, rel=1e-12)
    assert state["xdut.u1p"] == pytest.approx(0.5432109876543, abs=1e-12)
    assert state["xdut.u1n"] - state["xdut.u1p"] == pytest.approx(0.1000080123458, abs=1e-12)


def test_read_state_missing_node_fails():
    with pytest.raises(mod_run.RunError):
        mod_run.read_state(log(), ["xdut.u1p", "xdut.u2p"])


def test_read_state_without_time_fails():
    text = log().replace("time[last]", "tim")
    with pytest.raises(mod_run.RunError):
        mod_run.read_state(text, ["clk"])


def test_read_state_nan_fails():
    text = log().replace("v(clk)[last] = 0.000000000000e+00", "v(clk)[last] = nan")
    with pytest.raises(mod_run.RunError):
        mod_run.read_state(text, ["clk"])


def test_read_state_garbled_value_fails():
    text = log().replace("v(clk)[last] = 0.000000000000e+00", "v(clk)[last] = 0.0.1")
    with pytest.raises(ValueError):
        mod_run.read_state(text, ["clk"])


def test_last_time():
    assert mod_run.last_time(log()) == pytest.approx(29.5859375e-6, rel=1e-12)
    with pytest.raises(mod_run.RunError):
        mod_run.last_time("No. of Data Rows : 4\n")


def write(path, rows):
    path.write_text(" time clk dout\n" + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))


def test_merge_shifts_later_runs_and_keeps_each_up_to_its_state(tmp_path):
    write(tmp_path / "run00.txt", [(0, 0, 0), (1e-6, 1.2, 0), (2e-6, 0, 1.2), (3e-6, 7, 7)])
    write(tmp_path / "run01.txt", [(0, 9, 9), (1e-9, 0, 1.2), (1e-6, 1.2, 0)])
    mod_run.merge(tmp_path, [("run00", 0.0, 2e-6), ("run01", 2e-6, 1e-6)])
    lines = (tmp_path / "mod.txt").read_text().splitlines()
    assert lines[0].split() == ["time", "clk", "dout"]
    times = [float(line.split()[0]) for line in lines[1:]]
    assert times == pytest.approx([0, 1e-6, 2e-6, 2.001e-6, 3e-6], abs=1e-15)
    assert [line.split()[1] for line in lines[1:]] == [
        "0.000000e+00", "1.200000e+00", "0.000000e+00", "0.000000e+00", "1.200000e+00"]


def namespace():
    return mod_run.argparse.Namespace(x=-0.5, xt=1 / 11, tcm=-0.025, test=True, tsel=1,
                                      tsel_first=0, tsel_at=9e-6, x_first=0.0, x_first_clocks=0,
                                      chop=1)


def test_restart_holds_state_and_keeps_the_clock_edges():
    values = mod_run.levels(namespace(), 1.2)
    start = mod_run.lead_time(5) + 3e-9
    pauses = [(6, mod_run.lead_time(6) - start)]
    first = mod_run.deck("* cells", values, "run00", 0.0, {}, pauses, 1e-6, "10n", ["a"])
    later = mod_run.deck("* cells", values, "run01", start, {"a": 0.25}, pauses, 1e-6, "10n", ["a"])
    assert ".ic" not in first and ".ic v(a)=0.25" in later
    # the next rising edge, number 5, lies 297 ns after the restart
    assert "pulse(0 1.2 2.97e-07 2n 2n" in later
    assert "tsel_s 0 pwl(0 0 1u 0.0 9e-06 0.0" in first
    assert "vtsel tsel_s 0 1.2" in later
    assert "print v(a)[k] >> run01_edge006.txt" in later
    assert "stop when" not in later and "resume" not in later
    assert later.index("tran 2n") < later.index("run01_edge006")


def test_lead_time_is_300_ns_before_the_edge():
    assert mod_run.lead_time(1) == pytest.approx(10e-6 + 1953.125e-9 - 300e-9, abs=1e-15)


def test_reached_stops_at_a_late_or_missing_state(tmp_path):
    nodes = ["a"]
    pauses = [(1, 1e-6), (2, 3e-6), (3, 5e-6)]
    (tmp_path / "r_edge001.txt").write_text("time[last] = 1.001e-06\nv(a)[last] = 0.5\n")
    (tmp_path / "r_edge002.txt").write_text("time[last] = 3.002e-06\nv(a)[last] = 0.6\n")
    # a run that stopped writes its stopping state at the later pauses: too early, not taken
    (tmp_path / "r_edge003.txt").write_text("time[last] = 4.0e-06\nv(a)[last] = 0.7\n")
    index, time, state = mod_run.reached(tmp_path, "r", pauses, nodes)
    assert (index, state["a"]) == (2, 0.6)
    assert time == pytest.approx(3.002e-6)
    (tmp_path / "r_edge001.txt").write_text("time[last] = 1.001e-06\n")
    assert mod_run.reached(tmp_path, "r", pauses, nodes) is None


def test_levels_signs():
    values = mod_run.levels(namespace(), 1.2)
    assert values["vip"] - values["vin"] == pytest.approx(-0.2)
    assert values["vtp"] - values["vtn"] == pytest.approx(0.4 / 11)
    assert (values["vtp"] + values["vtn"]) / 2 == pytest.approx(0.575)
    assert math.isclose(values["vrp"] - values["vrn"], 0.4)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mod_run.main(["--target=0"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


X = 1 / 11


class FakeSpice:
    """Stands in for ngspice with the ideal loop's waveforms from power-up. A run stops at global
    time `fails_at` unless its maximum step is in `passes_with`; clock c shows a D pulse before
    its strobe when the run's options are among `glitches[c]`. Each state written holds its own
    global time as the voltage of node a, so a later run knows where it starts."""

    def __init__(self, nclk, fails_at=1.0, passes_with=(), glitches=None):
        self.nclk, self.fails_at, self.passes_with = nclk, fails_at, passes_with
        self.glitches, self.runs, self.tables = glitches or {}, [], {}

    def table(self, shown):
        if shown not in self.tables:
            pulses = {clock: ("d", -1e-9, 1.2e-9) for clock in shown}
            self.tables[shown] = loop_table(lambda n: X, self.nclk, 1.2, pulses=pulses,
                                            delay=mod_run.TSTART)
        return self.tables[shown]

    def __call__(self, folder, name, text):
        stop, tmax = re.search(r"^tran 2n (\S+) 0 (\S+)", text, re.MULTILINE).groups()
        options = re.search(r"^\.options method=gear (.*)$", text, re.MULTILINE).group(1)
        held = re.search(r"^\.ic v\(a\)=(\S+)", text, re.MULTILINE)
        start = float(held.group(1)) if held else 0.0
        self.runs.append((name, tmax, options, "vbreak" in text))
        (folder / f"{name}.sp").write_text(text)
        limit = float(stop)
        if tmax not in self.passes_with and 0 < self.fails_at - start < limit:
            limit = self.fails_at - start
        pauses = [float(value) for value in re.findall(r"mean\(time gt ([^)]+)\)", text)]
        edges = list(dict.fromkeys(re.findall(rf"{name}_edge(\d+)\.txt", text)))
        for local, edge in zip(pauses, map(int, edges)):
            when = local + 1e-9 if local + 1e-9 <= limit else limit
            (folder / f"{name}_edge{edge:03d}.txt").write_text(
                f"time[last] = {when!r}\nv(a)[last] = {start + when!r}\n")
            if when == limit:
                break
        shown = frozenset(clock for clock, under in self.glitches.items() if options in under)
        table = self.table(shown)
        keep = (table["time"] >= start) & (table["time"] <= start + limit)
        columns = {column: values[keep] for column, values in table.items()}
        columns["time"] = columns["time"] - start
        write_table(folder / f"{name}.txt", columns)
        if limit >= float(stop):
            (folder / f"{name}_end.txt").write_text(f"time[last] = {float(stop)!r}\n")
        (folder / f"{name}.log").write_text(
            "Initial Transient Solution\n\nNode Voltage\n---- -------\na 0.5\nv#branch 0\n")
        return ""


def environment(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
            "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def arguments(nclk):
    args = namespace()
    args.test, args.tsel, args.nclk, args.x = False, 0, nclk, X
    return args


def bulk(tmax=mod_run.MAX_STEPS[0]):
    return (tmax, mod_run.BULK, True)


def tight(level):
    options, tmax, _ = mod_run.TIGHT[level]
    return (tmax, options, True)


def test_a_stop_is_retried_for_one_clock_with_a_smaller_step(tmp_path, monkeypatch):
    fake = FakeSpice(6, fails_at=mod_run.lead_time(3) + 500e-9, passes_with=("2n",))
    monkeypatch.setattr(mod_run, "run_ngspice", fake)
    runs, reruns, kept = mod_run.simulate(arguments(6), environment(tmp_path), log=lambda _: 0)
    assert [run[1:] for run in fake.runs[1:]] == [bulk(), bulk(), bulk(), bulk("2n"), bulk()]
    assert (runs, reruns, kept) == (5, 0, [])
    results = cleanrun.check(read_table(tmp_path / "mod.txt"), 1.2, lambda n: X, 1, 6)
    assert cleanrun.summary(results) == (0, 0)


def test_no_progress_with_every_step_fails(tmp_path, monkeypatch):
    fake = FakeSpice(6, fails_at=mod_run.lead_time(3) + 500e-9)
    monkeypatch.setattr(mod_run, "run_ngspice", fake)
    with pytest.raises(mod_run.RunError, match="no progress past edge 3"):
        mod_run.simulate(arguments(6), environment(tmp_path), log=lambda _: 0)
    assert [run[1] for run in fake.runs[3:]] == list(mod_run.MAX_STEPS)


def test_a_numerical_glitch_is_rerun_tightly_and_the_run_goes_on_from_the_rerun(tmp_path,
                                                                                 monkeypatch):
    fake = FakeSpice(12, glitches={5: (mod_run.BULK,)})
    monkeypatch.setattr(mod_run, "run_ngspice", fake)
    runs, reruns, kept = mod_run.simulate(arguments(12), environment(tmp_path), log=lambda _: 0)
    assert [run[1:] for run in fake.runs[1:]] == [bulk(), bulk(), tight(0), bulk()]
    assert (runs, reruns, kept) == (4, 1, [])
    rerun = (tmp_path / "run002.sp").read_text()
    assert "run002_edge005.txt" in rerun and "run002_edge006.txt" not in rerun
    # it starts from the state saved before clock 5, 300 ns before edge 4
    start = float(re.search(r"^\.ic v\(a\)=(\S+)", rerun, re.MULTILINE).group(1))
    assert start == pytest.approx(mod_run.lead_time(4) + 1e-9)
    results = cleanrun.check(read_table(tmp_path / "mod.txt"), 1.2, lambda n: X, 1, 12)
    assert cleanrun.summary(results) == (0, 0)


def test_a_glitch_under_both_tight_settings_is_kept_and_counted(tmp_path, monkeypatch):
    every = (mod_run.BULK, mod_run.TIGHT[0][0], mod_run.TIGHT[1][0])
    fake = FakeSpice(12, glitches={5: every})
    monkeypatch.setattr(mod_run, "run_ngspice", fake)
    runs, reruns, kept = mod_run.simulate(arguments(12), environment(tmp_path), log=lambda _: 0)
    assert [run[1:] for run in fake.runs[1:]] == [bulk(), bulk(), tight(0), tight(1), bulk()]
    assert (reruns, kept) == (2, [5])
    lines = mod_run.figures(arguments(12), tmp_path, 1.2)
    assert "glitches = 1" in lines


@pytest.mark.parametrize("clocks", [(5, 9), (9, 5)])
def test_the_earliest_glitch_is_rerun_first(tmp_path, monkeypatch, clocks):
    fake = FakeSpice(12, glitches={clock: (mod_run.BULK,) for clock in clocks})
    monkeypatch.setattr(mod_run, "run_ngspice", fake)
    runs, reruns, kept = mod_run.simulate(arguments(12), environment(tmp_path), log=lambda _: 0)
    assert [run[1:] for run in fake.runs[1:]] == [bulk(), bulk(), tight(0), bulk(), tight(0),
                                                  bulk()]
    assert "run002_edge005.txt" in (tmp_path / "run002.sp").read_text()
    assert "run004_edge009.txt" in (tmp_path / "run004.sp").read_text()
    assert reruns == 2


def test_breakpoints_cover_the_edges_and_the_strobe_only():
    start = mod_run.lead_time(4)
    times = np.array(mod_run.breakpoints(start, mod_run.lead_time(5) + 320e-9, 18e-9, 10e-12))
    edge = mod_run.TSTART + 4 * mod_run.TCLK - start
    assert np.all(np.diff(times) > 0) and np.max(np.diff(times)[np.diff(times) < 1e-9]) < 10.1e-12
    for low, high in ((edge - 0.2e-9, edge + 2.5e-9), (edge + 16e-9, edge + 23e-9),
                      (edge + mod_run.TCLK / 2 - 0.2e-9, edge + mod_run.TCLK / 2 + 2.5e-9)):
        inside = times[(times >= low - 1e-15) & (times <= high + 1e-15)]
        assert len(inside) == pytest.approx((high - low) / 10e-12 + 1, abs=1)
    assert not np.any((times > edge + 30e-9) & (times < edge + 900e-9))


def shape(pace, local):
    """The first pacer source's envelope at local time `local`, evaluated as ngspice would with
    its sines at 1: the sum of its windows' envelopes."""
    expression = re.search(r"^bpace0 pace0 0 v=(.*)$", pace, re.MULTILINE).group(1)
    names = {"time": local, "min": min, "max": max, "cos": math.cos, "floor": math.floor,
             "sin": lambda _: 1.0, "u": lambda value: float(value > 0)}
    return eval(expression, {"__builtins__": {}}, names)


def test_the_pacer_covers_the_clk_edges_and_the_rises_of_p1_and_p2_only():
    start = mod_run.lead_time(4)
    pace, times = mod_run.pacer(start, mod_run.lead_time(5) + 320e-9, 18e-9, 50e-12)
    assert pace.count("bpace") == mod_run.PACE_PHASES and "w=" not in pace
    edge = mod_run.TSTART + 4 * mod_run.TCLK - start
    half = edge + mod_run.TCLK / 2
    windows = ((edge - 0.2e-9, edge + 2.5e-9), (edge + 16.5e-9, edge + 20e-9),
               (half - 0.2e-9, half + 2.5e-9), (half + 17e-9, half + 22e-9))
    for low, high in windows:
        assert shape(pace, low + 0.2e-9) == pytest.approx(1)
        assert shape(pace, high - 0.2e-9) == pytest.approx(1)
        assert shape(pace, low - 0.05e-9) == 0 and shape(pace, high + 0.05e-9) == 0
        assert min(abs(np.array(times) - low)) < 1e-15
        assert min(abs(np.array(times) - low - 20e-12)) < 1e-15
    assert shape(pace, edge + 100e-9) == 0 and shape(pace, edge - 300e-9) == 0
    assert shape(pace, half + 100e-9) == 0
    # p2's window at twice the step
    assert pace.count(f"sin({0.5 / 50e-12:.6g}*time") == 3 * mod_run.PACE_PHASES
    assert pace.count(f"sin({0.5 / 100e-12:.6g}*time") == mod_run.PACE_PHASES
    # and the next rising edge's window and p1's, which open before the run ends
    assert len(times) == 2 * (len(windows) + 2)


def test_the_first_clock_paces_the_whole_gap_and_not_the_power_up():
    pace, times = mod_run.pacer(0.0, mod_run.TSTART + mod_run.TCLK + 20e-9, None, 50e-12)
    assert shape(pace, mod_run.TSTART + 40e-9) == pytest.approx(1)
    assert shape(pace, mod_run.TSTART + mod_run.TCLK / 2 + 40e-9) == pytest.approx(1)
    assert shape(pace, mod_run.TSTART - 50e-9) == 0
    assert min(times) == pytest.approx(mod_run.TSTART - 0.2e-9)


def test_an_overload_steps_its_input_in_phase_2_of_its_last_clock():
    args = arguments(512)
    args.x_first, args.x_first_clocks = 1.2, 64
    values = mod_run.levels(args, 1.2)
    assert values["vip0"] - values["vin0"] == pytest.approx(0.48)
    assert values["vip"] - values["vin"] == pytest.approx(0.4 / 11)
    assert mod_run.lead_time(64) - 400e-9 == pytest.approx(values["t_step"])
    x = mod_run.inputs(args)
    assert (x(64), x(65)) == (1.2, X)
    later = mod_run.deck("* cells", values, "run09", mod_run.lead_time(70), {"a": 0.2}, [], 1e-6,
                         "50n", ["a"])
    assert f"vip ip_s 0 pwl(0 {values['vip']}" in later
