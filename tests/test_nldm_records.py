import copy
import shutil
from pathlib import Path

import pytest

from opvar import nldm, spice
from opvar import spec as specification

CASE = Path(__file__).parent / "cases" / "nominal"
CELL = "DHLx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


@pytest.fixture
def records_root(tmp_path):
    root = tmp_path / "nominal"
    shutil.copytree(CASE, root)
    return root


@pytest.fixture
def case_spec():
    """The specification with the 0.70 V index and the ci points moved onto the small case."""
    spec = copy.deepcopy(specification.load())
    manifest = nldm.read_manifest(CASE / CELL / CORNER)
    corner = specification.corner(spec, CORNER)
    corner["slew_index_ps"] = manifest["slew_index_ps"]
    corner["load_index_ff"] = manifest["load_index_ff"]
    spec["profiles"]["ci"]["nominal_points"] = [
        {"table": f"{CELL}/{CORNER}/d_q_rise", "slew": 1, "load": 0},
        {"table": f"{CELL}/{CORNER}/clk_q_fall", "slew": 2, "load": 1},
    ]
    return spec


@pytest.fixture
def recorded_rerun(monkeypatch):
    """Reruns that give back exactly what the untouched case records."""
    manifest = nldm.read_manifest(CASE / CELL / CORNER)
    calls = []

    def rerun(spec, cell_name, corner_name, table, positions, folder):
        records = nldm.read_records(specification.cell(spec, cell_name), corner_name, CASE)
        calls.append((table, positions))
        return [dict(delay_ps=records.delay[table][i][j], transition_ps=records.transition[table][i][j],
                     energy_fj=records.energy[table][i][j]) for i, j in positions], 0.0

    monkeypatch.setattr(nldm, "run_arc", rerun)
    monkeypatch.setattr(spice, "versions", lambda osdi: manifest["versions"])
    return calls


def cell():
    return specification.cell(specification.load(), CELL)


# RECORD READER
def test_case_reads(records_root):
    records = nldm.read_records(cell(), CORNER, records_root)
    assert records.slews == [5, 40, 320]
    assert records.loads == [0.72, 5.76]
    assert records.delay["d_q_rise"][1][0] == 30.25
    assert records.transition["clk_q_fall"][2][1] == 821.5
    assert records.capacitance[("D", "fall", "CLK=1")] == pytest.approx(0.5111)


def test_missing_table_fails(records_root):
    (records_root / CELL / CORNER / "clk_q_rise.csv").unlink()
    with pytest.raises(nldm.RecordError, match="missing record"):
        nldm.read_records(cell(), CORNER, records_root)


def test_missing_manifest_fails(records_root):
    (records_root / CELL / CORNER / "manifest.json").unlink()
    with pytest.raises(nldm.RecordError, match="missing manifest"):
        nldm.read_records(cell(), CORNER, records_root)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("30.25", "30.2x5"),
    lambda text: text.replace("30.25", "nan"),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.replace("slew_ps,", "slew,"),
    lambda text: text.replace("40,0.72,30.25,510.5", "40,0.72,30.25"),
    lambda text: text.replace("40,0.72,", "41,0.72,"),
    lambda text: text.replace("510.5,1.02", "510.5,-0.06"),
])
def test_garbled_table_fails(records_root, garble):
    path = records_root / CELL / CORNER / "d_q_rise.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(nldm.RecordError):
        nldm.read_records(cell(), CORNER, records_root)


def test_garbled_manifest_fails(records_root):
    path = records_root / CELL / CORNER / "manifest.json"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(nldm.RecordError):
        nldm.read_records(cell(), CORNER, records_root)


def test_capacitance_without_an_edge_fails(records_root):
    path = records_root / CELL / CORNER / "capacitance.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("D,fall")) + "\n")
    with pytest.raises(nldm.RecordError, match="fall capacitance of D"):
        nldm.read_records(cell(), CORNER, records_root)


# RERUN COMPARISON
@pytest.mark.parametrize("recorded, new, passes", [
    (100.0, 100.99, True),
    (100.0, 99.01, True),
    (100.0, 101.01, False),
    (100.0, 98.99, False),
    (20.0, 20.49, True),
    (20.0, 19.51, True),
    (20.0, 20.51, False),
    (20.0, 19.49, False),
])
def test_rerun_limit(recorded, new, passes):
    limits = specification.load()["limits"]
    assert nldm.within(new, recorded, limits["nominal_rerun_pct"], limits["nominal_rerun_ps"]) is passes
    problems = nldm.compare_point("p", dict(delay_ps=new, transition_ps=recorded, energy_fj=1.0),
                                  dict(delay_ps=recorded, transition_ps=recorded, energy_fj=1.0), limits)
    assert (problems == []) is passes


@pytest.mark.parametrize("recorded, new, passes", [
    (2.0, 2.0199, True),
    (2.0, 2.0201, False),
    (2.0, 1.9801, True),
    (2.0, 1.9799, False),
    (0.5, 0.5099, True),
    (0.5, 0.5101, False),
])
def test_rerun_energy_limit(recorded, new, passes):
    limits = specification.load()["limits"]
    problems = nldm.compare_point("p", dict(delay_ps=20.0, transition_ps=20.0, energy_fj=new),
                                  dict(delay_ps=20.0, transition_ps=20.0, energy_fj=recorded), limits)
    assert (problems == []) is passes
    assert all("energy_fj" in problem for problem in problems)


def test_rerun_of_unchanged_records_passes(case_spec, records_root, recorded_rerun):
    assert nldm.ci_rerun(case_spec, records_root) == []
    assert recorded_rerun == [("d_q_rise", [(1, 0)]), ("clk_q_fall", [(2, 1)])]


@pytest.mark.parametrize("column, old, new", [
    ("delay", "40,0.72,30.25,510.5,", "40,0.72,30.80,510.5,"),
    ("transition", "40,0.72,30.25,510.5,", "40,0.72,30.25,516.0,"),
])
def test_changed_record_fails_rerun(case_spec, records_root, recorded_rerun, column, old, new):
    path = records_root / CELL / CORNER / "d_q_rise.csv"
    path.write_text(path.read_text().replace(old, new))
    problems = nldm.ci_rerun(case_spec, records_root)
    assert len(problems) == 1
    assert f"d_q_rise at (1, 0) {column}_ps" in problems[0]


def test_missing_record_fails_rerun(case_spec, records_root, recorded_rerun):
    (records_root / CELL / CORNER / "clk_q_fall.csv").unlink()
    problems = nldm.ci_rerun(case_spec, records_root)
    assert problems and all("missing record" in problem for problem in problems)
    assert recorded_rerun == []


def test_garbled_record_fails_rerun(case_spec, records_root, recorded_rerun):
    path = records_root / CELL / CORNER / "d_q_rise.csv"
    path.write_text(path.read_text().replace("30.25", "30.2.5"))
    problems = nldm.ci_rerun(case_spec, records_root)
    assert len(problems) == 2
    assert recorded_rerun == []


def test_other_versions_fail_rerun(case_spec, records_root, recorded_rerun, monkeypatch):
    monkeypatch.setattr(spice, "versions", lambda osdi: {"ngspice": "44", "osdi": "bsimcmg.osdi sha256:000000000000"})
    problems = nldm.ci_rerun(case_spec, records_root)
    assert len(problems) == 2
    assert "'ngspice': '45'" in problems[0] and "'ngspice': '44'" in problems[0]


def test_index_change_fails_rerun(case_spec, records_root, recorded_rerun):
    specification.corner(case_spec, CORNER)["load_index_ff"] = [0.72, 11.52]
    problems = nldm.ci_rerun(case_spec, records_root)
    assert len(problems) == 2 and "index" in problems[0]


# COMMITTED RECORDS
def test_ci_points_lie_on_the_index():
    spec = specification.load()
    for entry in spec["profiles"]["ci"]["nominal_points"]:
        cell_name, corner_name, table = entry["table"].split("/")
        corner = specification.corner(spec, corner_name)
        assert table in nldm.table_names(specification.cell(spec, cell_name))
        assert 0 <= entry["slew"] < len(corner["slew_index_ps"])
        assert 0 <= entry["load"] < len(corner["load_index_ff"])
