import copy
import json
import shutil
from pathlib import Path

import pytest

from opvar import constraint
from opvar import spec as specification
from waves import crossings

CASE = Path(__file__).parent / "cases" / "constraint"
CORNER = "tt_0p50v_25c"
CELLS = ["DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R", "ICGx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"]


@pytest.fixture(scope="module")
def settings():
    spec = specification.load()
    return {cell: constraint.setting(spec, cell, CORNER) for cell in CELLS}


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def settled_cases(settings):
    for cell, current in settings.items():
        for table in current.tables:
            kind = constraint.kind_of(table)
            values = [6.0, 150.0, 402.0] if kind == constraint.PULSE else [-37.5, 0.0, 41.25]
            keys = [key for key in constraint.table_keys(current, table) if key[-1] in (0, 3)]
            for key in keys:
                for value in values:
                    yield cell, table, key, value


def event_pin(current, table):
    pin = constraint.split_table(table)[0]
    if pin:
        return pin
    return current.logic.data[0] if current.logic.gated else "D"


def measured_at(bench, prefix):
    line = [line for line in bench.measures if line.startswith(prefix)][0]
    return float(line.split("at=")[1].split()[0])


# SETTLED BENCHES
def test_settled_benches(settings):
    """The pin holds its old level from the operating point through one CLK cycle at the measured ramps,
    and the measured event lies value ps from the closing edge, as in the moved history."""
    count = 0
    for cell, table, key, value in settled_cases(settings):
        current = settings[cell]
        kind = constraint.kind_of(table)
        bench = constraint.bench_for(current, table, key, "0", value, current.brackets[kind], "settled")
        half = current.vdd / 2
        clk = bench.waves[current.logic.clock]
        times = crossings(clk, half)
        assert all(later[0] > earlier[0] for earlier, later in zip(clk, clk[1:])), (cell, table, key)

        # the preceding cycle: two full edges at the measured CLK slew, the first a gap or start_ps in
        slew = current.slews[key[1]]
        first, second = clk[1:3], clk[2:4]
        ramp_up = constraint.ramp_seconds(slew, current.header, "rise")
        ramp_down = constraint.ramp_seconds(slew, current.header, "fall")
        assert first[0][0] == pytest.approx(current.start if current.logic.gated else current.gap)
        assert first[1][0] - first[0][0] == pytest.approx(ramp_up if first[1][1] > first[0][1] else ramp_down)
        if len(clk) > 4 and clk[3][1] != clk[2][1]:
            assert clk[4][0] - clk[3][0] == pytest.approx(ramp_up if clk[4][1] > clk[3][1] else ramp_down)
        assert second[0][1] == second[1][1], (cell, table, key)

        pin = event_pin(current, table)
        wave = bench.waves[pin]
        pin_times = crossings(wave, half)
        if kind == constraint.PULSE:
            assert (times[-1] - times[-2]) / constraint.PS == pytest.approx(value), (cell, table, key, value)
            # D, or ENA of a low pulse, moves once before the measured pulse; ENA of a high pulse never
            if current.logic.gated and key[0] == "high":
                assert wave == [(0.0, current.vdd)]
            else:
                # a low pulse's cycle is the low phase from the operating point and one rising edge
                cycle = times[0] if str(key[0]).startswith("low") else times[1]
                assert len(pin_times) == 1 and cycle < pin_times[0] < times[-2], (cell, table, key)
        else:
            # the pin's one edge is the event
            assert len(pin_times) == 1, (cell, table, key)
            close = times[-1]
            separation = close - pin_times[0] if kind == "setup" else pin_times[0] - close
            assert separation / constraint.PS == pytest.approx(value), (cell, table, key, value)
            assert level_at(wave, times[0]) == wave[0][1]
        assert bench.stop > times[-1]
        count += 1
    assert count > 300


def test_settled_benches_store_the_old_value_in_the_cycle(settings):
    """What the output holds before the event is the value of the pin's level through the cycle."""
    for cell in ("DFFHQNx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"):
        current = settings[cell]
        for table in ("D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall"):
            pin, kind, edge = constraint.split_table(table)
            bench = constraint.bench_for(current, table, (1, 2), "0", 10.0, current.brackets[kind], "settled")
            first, second = constraint.captured_values(current.logic, pin, edge)
            assert bench.waves[pin][0][1] == (0.0 if edge == "rise" else current.vdd)
            assert (bench.old, bench.new) == ((1 - first) * current.vdd, (1 - second) * current.vdd)
            assert bench.criterion == ("capture" if kind == "setup" else "hold")
    latch = settings["DHLx1_ASAP7_75t_R"]
    bench = constraint.bench_for(latch, "hold_fall", (1, 2), "0", 10.0, latch.brackets["hold"], "settled")
    assert bench.old == latch.vdd and bench.waves["D"][0][1] == latch.vdd and bench.criterion == "hold"
    gate = settings["ICGx1_ASAP7_75t_R"]
    for table, stored, criterion in (("ENA_setup_rise", 0.0, "capture"), ("ENA_setup_fall", gate.vdd, "low"),
                                     ("ENA_hold_rise", 0.0, "low"), ("ENA_hold_fall", gate.vdd, "held")):
        bench = constraint.bench_for(gate, table, (1, 2), "0", 10.0, gate.brackets["setup"], "settled")
        assert bench.old == stored and bench.waves["ENA"][0][1] == stored and bench.criterion == criterion
        # GCLK is read in the high phase of the cycle, where it shows the stored value
        assert level_at(bench.waves["CLK"], measured_at(bench, "pre_")) == gate.vdd
        assert bench.waves["SE"] == [(0.0, 0.0)]


def test_reference_run_is_the_same_history_with_the_event_two_gaps_long(settings):
    for cell, table, key, value in settled_cases(settings):
        current = settings[cell]
        kind = constraint.kind_of(table)
        bench = constraint.bench_for(current, table, key, "0", value, current.brackets[kind], "settled")
        run = bench.reference_run
        if bench.criterion in ("hold", "low"):
            assert run is None
            if kind == "setup":
                # a clock gate's setup with the pin falling reads its reference from the cycle's rise
                line = [line for line in bench.measures if line.startswith("ref_0 ")][0]
                assert f"td={bench.waves['CLK'][1][0]:.9g}" in line and "targ v(gclk)" in line and "rise=1" in line
            else:
                assert "reference" not in bench.names
            continue
        assert bench.names["reference"] == run.names["delay"] == "delay_0r"
        assert run.conditional == [] and any(line.startswith("delay_0r ") for line in run.measures)
        clk = run.waves[current.logic.clock]
        if kind == constraint.PULSE:
            # the measured pulse's second edge starts two gaps after its first edge has ended
            assert clk[-2][0] - clk[-3][0] == pytest.approx(2 * current.gap), (cell, table, key)
        else:
            pin = run.waves[event_pin(current, table)]
            if kind == "setup":
                assert clk[-2][0] - pin[-1][0] == pytest.approx(2 * current.gap), (cell, table, key)
            else:
                assert pin[-2][0] - clk[-1][0] == pytest.approx(2 * current.gap), (cell, table, key)
        assert list(run.waves) == list(bench.waves)


# TRANSPARENT BENCHES
LATCHES = ["DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R"]


def transparent_cases(settings):
    for cell, table, key, value in settled_cases(settings):
        if cell in LATCHES and constraint.kind_of(table) != constraint.PULSE:
            yield cell, table, key, value


def test_transparent_benches(settings):
    """CLK at its open level and D at its old level from the operating point, one closing CLK edge at the
    measured ramp, and D's one edge value ps before (setup) or after (hold) it."""
    count = 0
    for cell, table, key, value in transparent_cases(settings):
        current = settings[cell]
        kind, edge = constraint.split_table(table)[1:]
        bench = constraint.bench_for(current, table, key, "0", value, current.brackets[kind], constraint.TRANSPARENT)
        opening, closing, open_level, closed_level = constraint.clock_edges(current)
        clk, d = bench.waves["CLK"], bench.waves["D"]
        new, old = constraint.levels(current, edge)
        assert [level for _, level in clk] == [open_level, open_level, closed_level], (cell, table, key)
        assert clk[2][0] - clk[1][0] == pytest.approx(constraint.ramp_seconds(current.slews[key[1]], current.header, closing))
        assert [level for _, level in d] == [old, old, new]
        assert d[2][0] - d[1][0] == pytest.approx(constraint.ramp_seconds(current.slews[key[0]], current.header, edge))
        half = current.vdd / 2
        close, change = crossings(clk, half)[0], crossings(d, half)[0]
        separation = close - change if kind == "setup" else change - close
        assert separation / constraint.PS == pytest.approx(value), (cell, table, key, value)
        assert bench.old == old and bench.new == new
        assert bench.criterion == ("hold" if kind == "hold" else "capture")
        # Q is read for the stored value as D starts to move (setup) or a gap in, before anything moves (hold)
        assert measured_at(bench, "pre_") == pytest.approx(d[1][0] if kind == "setup" else current.gap)
        assert bench.stop > max(clk[2][0], d[2][0])
        count += 1
    assert count == 2 * 4 * 8 * 3         # cells, tables, points at the first and last CLK slew, values


def test_transparent_reference_is_the_same_history_with_d_two_gaps_ahead(settings):
    for cell, table, key, value in transparent_cases(settings):
        current = settings[cell]
        kind = constraint.kind_of(table)
        bench = constraint.bench_for(current, table, key, "0", value, current.brackets[kind], constraint.TRANSPARENT)
        run = bench.reference_run
        if kind == "hold":
            assert run is None and "reference" not in bench.names
            continue
        assert bench.names["reference"] == run.names["delay"] == "delay_0r" and run.conditional == []
        clk, d = run.waves["CLK"], run.waves["D"]
        assert clk[0][1] == bench.waves["CLK"][0][1] and len(clk) == 3 and len(d) == 3
        assert clk[1][0] - d[2][0] == pytest.approx(2 * current.gap), (cell, table, key)


def test_histories_of_each_table(settings):
    """A latch's setup and hold have the transparent history as well; its pulse width and every table of
    a clock gate or flip-flop have the moved and settled ones."""
    three = constraint.HISTORIES + (constraint.TRANSPARENT,)
    for cell, current in settings.items():
        for table in current.tables:
            latch = cell in LATCHES and constraint.kind_of(table) != constraint.PULSE
            assert constraint.histories_of(current.logic, table) == (three if latch else constraint.HISTORIES)
    latch = settings["DLLx2_ASAP7_75t_R"]
    assert constraint.histories_of(latch.logic, constraint.PULSE) == constraint.HISTORIES


@pytest.mark.parametrize("cell, table, key", [
    ("DHLx1_ASAP7_75t_R", constraint.PULSE, ("rise", 1)),
    ("ICGx1_ASAP7_75t_R", "ENA_setup_rise", (1, 1)),
    ("DFFHQNx2_ASAP7_75t_R", "D_hold_fall", (1, 1)),
])
def test_no_transparent_bench_outside_latch_setup_and_hold(settings, cell, table, key):
    current = settings[cell]
    bracket = current.brackets[constraint.kind_of(table)]
    with pytest.raises(constraint.KitError, match="has no transparent history"):
        constraint.bench_for(current, table, key, "0", 30.0, bracket, constraint.TRANSPARENT)


def test_moved_history_is_the_default_and_an_unknown_one_fails(settings):
    current = settings["DHLx1_ASAP7_75t_R"]
    bracket = current.brackets["setup"]
    moved = constraint.bench_for(current, "setup_rise", (1, 1), "0", 5.0, bracket)
    assert moved.waves == constraint.bench_for(current, "setup_rise", (1, 1), "0", 5.0, bracket, "moved").waves
    assert moved.reference_run is None and moved.names["reference"] == "ref_0"
    with pytest.raises(constraint.KitError, match="no input history"):
        constraint.bench_for(current, "setup_rise", (1, 1), "0", 5.0, bracket, "sideways")


def test_deck_starts_from_the_operating_point(settings):
    current = settings["DFFHQNx2_ASAP7_75t_R"]
    bracket = current.brackets["setup"]
    benches = [constraint.bench_for(current, "D_setup_rise", (3, 3), str(n), 52.0, bracket, history)
               for n, history in enumerate(constraint.HISTORIES)]
    text = constraint.deck(specification.load(), current, "D_setup_rise", constraint.runs_of(benches))
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == 3 and not any("uic" in line for line in trans)
    assert text.index("meas tran delay_1r ") < text.index("meas tran pre_1 ")


# REFERENCE RUNS
def test_a_reference_run_is_simulated_once(settings):
    current = settings["ICGx1_ASAP7_75t_R"]
    bracket = current.brackets["setup"]
    first, second, other = (constraint.bench_for(current, "ENA_setup_rise", key, tag, value, bracket, "settled")
                            for key, tag, value in (((1, 1), "0", 5.0), ((1, 1), "1", 9.0), ((2, 1), "2", 5.0)))
    runs = constraint.runs_of([first, second, other])
    assert runs == [first.reference_run, first, second, other.reference_run, other]
    assert second.names["reference"] == "delay_0r" and other.names["reference"] == "delay_2r"

    known = {constraint.reference_key(first.reference_run)}
    again = constraint.bench_for(current, "ENA_setup_rise", (1, 1), "3", 7.0, bracket, "settled")
    assert constraint.runs_of([again], known) == [again] and again.names["reference"] == "delay_3r"


def test_session_keeps_each_reference_delay(settings, monkeypatch):
    current = settings["DFFHQNx2_ASAP7_75t_R"]
    decks, parsed = [], []

    def read(output, benches, given=None):
        parsed.append(dict(given or {}))
        values = {}
        for bench in benches:
            values.update({name: 1.0 for name in bench.names.values()})
        values.update(given or {})
        return values

    monkeypatch.setattr(constraint, "deck", lambda spec, setting, name, runs: decks.append(runs) or "")
    monkeypatch.setattr(constraint.spice, "run", lambda text, folder, osdi: "")
    monkeypatch.setattr(constraint, "child_cpu", lambda: 0.0)
    monkeypatch.setattr(constraint, "read_session", read)
    monkeypatch.setattr(constraint, "judge", lambda setting, bench, values, name: constraint.Trial(True))
    targets = {history: (history, (3, 3)) for history in constraint.HISTORIES}
    extents = {history: current.brackets["setup"] for history in targets}
    session = constraint.Session(specification.load(), current, "D_setup_rise", "unused", extents, targets)
    session({"moved": 50.0, "settled": 50.0})
    session({"moved": 60.0, "settled": 40.0})
    assert [len(runs) for runs in decks] == [3, 2]
    assert parsed[0] == {} and parsed[1] == {"delay_1r": 1.0}
    assert len(session.references) == 1


# TABLE VALUES
class Result:
    def __init__(self, passing):
        self.passing = passing


@pytest.mark.parametrize("values, chosen", [((3.0, 5.5), 1), ((5.5, 3.0), 0), ((-2.0, -7.0), 0), ((4.0, 4.0), 0)])
def test_worst_is_the_greatest_passing_value(values, chosen):
    results = [Result(value) for value in values]
    assert constraint.worst(results) is results[chosen]


def found_for(current, table, values):
    """Found results keyed by (history, point), from values[history](key)."""
    class Reference:
        reference_ps = 100.0

    return {(history, key): constraint.Found(values[history](key), values[history](key) - 0.5, Reference())
            for history in constraint.histories_of(current.logic, table) for key in constraint.table_keys(current, table)}


@pytest.mark.parametrize("cell", ["DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R"])
def test_table_takes_the_worst_history_at_every_point(settings, cell):
    """Each of the three histories is the greatest at some points, and in each order of the other two."""
    current = settings[cell]
    values = {"moved": lambda key: 10.0 + key[0], "settled": lambda key: 12.0 - key[1],
              "transparent": lambda key: 11.5 + (key[0] == key[1])}
    rows, histories = constraint.history_rows(current, "setup_rise", found_for(current, "setup_rise", values))
    chosen = set()
    for row in rows:
        key = current.slews.index(row["d_slew_ps"]), current.slews.index(row["clk_slew_ps"])
        each = {history: value(key) for history, value in values.items()}
        assert row["value_ps"] == max(each.values())
        chosen.add(max(each, key=each.get))
    assert chosen == set(values)
    assert [row["value_ps"] for row in histories["moved"]] == [10.0 + i for i in range(4) for _ in range(4)]
    assert [row["value_ps"] for row in histories["transparent"]] == [11.5 + (i == j) for i in range(4) for j in range(4)]


def test_pulse_takes_the_worse_history_then_the_greater_edge(settings):
    current = settings["DHLx1_ASAP7_75t_R"]
    values = {"moved": lambda key: 30.0 if key[0] == "rise" else 20.0,
              "settled": lambda key: 25.0 if key[0] == "rise" else 35.0}
    rows, histories = constraint.history_rows(current, constraint.PULSE, found_for(current, constraint.PULSE, values))
    assert {row["value_ps"] for row in rows} == {35.0}
    assert {(row["rise_ps"], row["fall_ps"]) for row in rows} == {(30.0, 35.0)}
    assert {row["value_ps"] for row in histories["moved"]} == {30.0}


# RECORDS
def written(tmp_path, settings, cell, values):
    current = settings[cell]
    directory = constraint.record_dir(cell, CORNER, tmp_path)
    directory.mkdir(parents=True)
    for table in current.tables:
        constraint.write_tables(directory, current, table, *constraint.history_rows(current, table,
                                                                                   found_for(current, table, values)))
    manifest = dict(run_id="case", git_commit="case", spec_hash="case", versions={}, slew_index_ps=current.slews,
                    load_ff=2.88, criteria={}, steps=current.steps, brackets_ps={}, tables=current.tables,
                    cpu_seconds={})
    (directory / "manifest.json").write_text(json.dumps(manifest))
    return directory


HISTORY_VALUES = {"moved": lambda key: 10.0 if key[-1] % 2 else 14.0, "settled": lambda key: 12.0,
                  "transparent": lambda key: 13.0 if key[0] == 2 else 9.0}


@pytest.mark.parametrize("cell", CELLS)
def test_records_read_with_every_history(tmp_path, settings, cell):
    written(tmp_path, settings, cell, HISTORY_VALUES)
    records = constraint.read_records(cell, CORNER, tmp_path)
    latch = cell in LATCHES
    assert set(records.histories) == set(constraint.HISTORIES + ((constraint.TRANSPARENT,) if latch else ()))
    for table in settings[cell].tables:
        histories = constraint.histories_of(settings[cell].logic, table)
        for key in constraint.table_keys(settings[cell], table):
            assert constraint.recorded_value(records, table, key) == max(HISTORY_VALUES[history](key)
                                                                        for history in histories)
            assert constraint.recorded_value(records.histories["settled"], table, key) == 12.0
            if constraint.TRANSPARENT in histories:
                assert constraint.recorded_value(records.histories["transparent"], table, key) == HISTORY_VALUES["transparent"](key)
    assert not (constraint.record_dir(cell, CORNER, tmp_path) / "transparent" / "min_pulse_width.csv").exists()


@pytest.mark.parametrize("folder, factor", [("settled", 1.5), ("moved", 1.5), (".", 1.5), (".", 0.5)])
def test_a_table_that_is_not_the_worse_history_fails(tmp_path, settings, folder, factor):
    cell = "DFFHQNx2_ASAP7_75t_R"
    directory = written(tmp_path, settings, cell, HISTORY_VALUES)
    path = directory / folder / "D_setup_fall.csv"
    lines = path.read_text().splitlines()
    fields = lines[1].split(",")
    fields[2], fields[3] = f"{float(fields[2]) * factor:g}", f"{float(fields[2]) * factor - 1:g}"
    path.write_text("\n".join([lines[0], ",".join(fields)] + lines[2:]) + "\n")
    with pytest.raises(constraint.RecordError, match="not the worst history"):
        constraint.read_records(cell, CORNER, tmp_path)


@pytest.mark.parametrize("folder, factor", [("transparent", 1.5), ("transparent", 1.001), (".", 0.999)])
def test_a_latch_table_below_its_transparent_history_fails(tmp_path, settings, folder, factor):
    """At (2, 1) the transparent history, 13 ps, is the greatest; a table point just below it, or a
    transparent value just above the table, fails."""
    cell = "DLLx2_ASAP7_75t_R"
    directory = written(tmp_path, settings, cell, HISTORY_VALUES)
    path = directory / folder / "hold_rise.csv"
    row = [line for line in path.read_text().splitlines() if line.startswith("160,40,")][0]
    fields = row.split(",")
    assert float(fields[2]) == 13.0
    fields[2], fields[3] = f"{13.0 * factor:.6g}", f"{13.0 * factor - 1:.6g}"
    path.write_text(path.read_text().replace(row, ",".join(fields)))
    with pytest.raises(constraint.RecordError, match="not the worst history's"):
        constraint.read_records(cell, CORNER, tmp_path)


@pytest.mark.parametrize("damage", [
    lambda directory: shutil.rmtree(directory / "settled"),
    lambda directory: (directory / "moved" / "min_pulse_width.csv").unlink(),
    lambda directory: (directory / "settled" / "D_hold_rise.csv").write_text("d_slew_ps,clk_slew_ps\n1,2\n"),
])
def test_missing_or_garbled_history_fails(tmp_path, settings, damage):
    cell = "DFFHQNx2_ASAP7_75t_R"
    damage(written(tmp_path, settings, cell, HISTORY_VALUES))
    with pytest.raises(constraint.RecordError):
        constraint.read_records(cell, CORNER, tmp_path)


@pytest.mark.parametrize("damage", [
    lambda directory: shutil.rmtree(directory / "transparent"),
    lambda directory: (directory / "transparent" / "setup_fall.csv").unlink(),
    lambda directory: (directory / "transparent" / "hold_rise.csv").write_text("d_slew_ps,clk_slew_ps\n1,2\n"),
    lambda directory: (directory / "transparent" / "setup_rise.csv").write_text(
        (directory / "transparent" / "setup_rise.csv").read_text().replace("\n10,10,", "\n10,10,x", 1)),
])
def test_missing_or_garbled_transparent_history_fails(tmp_path, settings, damage):
    cell = "DHLx1_ASAP7_75t_R"
    damage(written(tmp_path, settings, cell, HISTORY_VALUES))
    with pytest.raises(constraint.RecordError):
        constraint.read_records(cell, CORNER, tmp_path)
