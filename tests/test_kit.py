import copy
import gzip

import pytest

from opvar import kit as kitmodule
from opvar import spice
from opvar.kit import Kit, KitError

SP = """* tiny kit
.subckt PM_CELLA%Y vss 3 4
c1 3 vss 0.01f $X=0.1 $Y=0.2
r1 3 4 10.0 $w=1e-08
.ends
.subckt CELLA VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.162
x_PM_CELLA%Y vss Y N_M0_d N_M1_d PM_CELLA%Y
.ends
"""
CDL = """.SUBCKT CELLA A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
"""
LIB = "library (x) {\n  cell (CELLA) {\n  }\n}\n"


@pytest.fixture
def tiny(tmp_path):
    (tmp_path / "cells.sp").write_text(SP)
    (tmp_path / "cells.cdl").write_text(CDL)
    with gzip.open(tmp_path / "fam.lib.gz", "wt") as handle:
        handle.write(LIB)
    return Kit(tmp_path / "cells.sp", tmp_path / "cells.cdl", {"FAM": tmp_path / "fam.lib.gz"})


# NAMES
def test_names_present(tiny):
    assert tiny.missing_names([{"name": "CELLA", "family": "FAM"}]) == []


def test_misspelt_cell_listed_in_every_source(tiny):
    missing = tiny.missing_names([{"name": "CELLAA", "family": "FAM"}])
    assert [where.split()[0] for _, where in missing] == ["SPICE", "schematic", "FAM"]


def test_unknown_family_listed(tiny):
    missing = tiny.missing_names([{"name": "CELLA", "family": "OTHER"}])
    assert missing == [("CELLA", "no Liberty for family OTHER")]


def test_missing_netlist_fails(tiny, tmp_path):
    (tmp_path / "cells.sp").unlink()
    with pytest.raises(KitError, match="missing kit file"):
        tiny.missing_names([{"name": "CELLA", "family": "FAM"}])


def test_nokit_root_exits_nonzero(spec, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    assert kitmodule.command(type("Args", (), {"out": "unused"}), spec) == 1
    assert "/nokit/asap7" in capsys.readouterr().err


def test_misspelt_spec_cell_exits_nonzero(spec, capsys, tmp_path):
    changed = copy.deepcopy(spec)
    changed["cell"][1]["name"] = "DHLx9_ASAP7_75t_R"
    assert kitmodule.command(type("Args", (), {"out": str(tmp_path)}), changed) == 1
    err = capsys.readouterr().err
    assert "DHLx9_ASAP7_75t_R absent from SPICE netlist" in err
    assert "DHLx9_ASAP7_75t_R absent from SEQ Liberty" in err


def test_misspelt_held_pin_exits_nonzero(spec, capsys, tmp_path):
    changed = copy.deepcopy(spec)
    gate = next(cell for cell in changed["cell"] if cell["name"] == "ICGx1_ASAP7_75t_R")
    gate["held"] = {"EN": "VDD", "SE": "VSS"}
    assert kitmodule.command(type("Args", (), {"out": str(tmp_path)}), changed) == 1
    err = capsys.readouterr().err
    assert "ICGx1_ASAP7_75t_R: held pin EN is not a port (VSS VDD ENA SE CLK GCLK)" in err


def test_held_pin_on_no_rail_is_listed(tiny):
    problems = tiny.pin_problems([{"name": "CELLA", "input": "A", "output": "Y", "held": {"A": "VCC"}}])
    assert problems == [("CELLA", "held pin A is tied to VCC, not VDD or VSS")]


def test_spelt_pins_pass(tiny):
    assert tiny.pin_problems([{"name": "CELLA", "input": "A", "output": "Y"}]) == []
    assert tiny.pin_problems([{"name": "CELLA", "input": "A", "output": "Z"}]) == [
        ("CELLA", "output pin Z is not a port (VSS VDD A Y)")]


# PORTS AND PREPARATION
def test_port_order_from_spice_netlist(tiny):
    assert tiny.ports("CELLA") == ["VSS", "VDD", "A", "Y"]
    assert tiny.schematic["CELLA"].ports == ["A", "VDD", "VSS", "Y"]


def test_prepare_renames_drops_width_and_parametrises(tiny):
    text, lengths = tiny.prepare("CELLA")
    assert lengths == [2e-08, 2e-08]
    assert ".subckt CELLA VSS VDD A Y l0=2e-08 l1=2e-08" in text
    assert "N0 N_M0_d N_M0_g VSS VSS nmos_rvt L={l0} NFIN=3" in text
    assert "W=" not in text and "$X" not in text
    assert text.index(".subckt PM_CELLA%Y") < text.index(".subckt CELLA ")


def test_prepare_plain_keeps_drawn_lengths(tiny):
    text, _ = tiny.prepare("CELLA", parametrised=False)
    assert "L=2e-08 NFIN=2" in text and "{l" not in text


def test_garbled_device_line_fails(tiny):
    tiny.spice["CELLA"].lines[0] = "M0 a b nmos_rvt"
    with pytest.raises(KitError, match="unparsed device line"):
        tiny.prepare("CELLA")


def test_real_kit_names_and_ports(spec):
    kit = Kit.from_spec(spec)
    assert kit.missing_names(spec["cell"]) == []
    assert kit.ports("DHLx1_ASAP7_75t_R") == ["VSS", "VDD", "CLK", "D", "Q"]
    assert kit.schematic["DHLx1_ASAP7_75t_R"].ports == ["CLK", "D", "Q", "VDD", "VSS"]


# DEFAULT LENGTHS GIVE THE DRAWN CIRCUIT
BENCH = """* prepared against plain
.include {models}
.include {cell_file}
vdd vdd 0 0.7
vin a 0 pwl(0 0 20p 0 40p 0.7 300p 0.7 320p 0)
{instance}
cload y 0 2f
.tran 0.5p 600p
.meas tran tr trig v(a) val=0.35 rise=1 targ v(y) val=0.35 {rise_target}=1
.meas tran tf trig v(a) val=0.35 fall=1 targ v(y) val=0.35 {fall_target}=1
.end
"""


@pytest.mark.spice
@pytest.mark.parametrize("cell, instance, inverting", [
    ("INVx1_ASAP7_75t_R", "x1 0 vdd a y INVx1_ASAP7_75t_R", True),
    ("DHLx1_ASAP7_75t_R", "x1 0 vdd vdd a y DHLx1_ASAP7_75t_R", False),
])
def test_default_lengths_match_plain_cell(spec, tmp_path, cell, instance, inverting):
    kit = Kit.from_spec(spec)
    models = kitmodule.expand(spec["kit"]["models_dir"]) / "7nm_TT.pm"
    osdi = kitmodule.expand(spec["kit"]["osdi"])
    delays = {}
    for flavour, parametrised in (("param", True), ("plain", False)):
        text, _ = kit.prepare(cell, parametrised=parametrised)
        (tmp_path / f"{flavour}.sp").write_text(text)
        deck = BENCH.format(models=models, cell_file=tmp_path / f"{flavour}.sp", instance=instance,
                            rise_target="fall" if inverting else "rise", fall_target="rise" if inverting else "fall")
        out = spice.run(deck, tmp_path / flavour, osdi)
        delays[flavour] = spice.parse_results(out, ["tr", "tf"])
    for edge in ("tr", "tf"):
        assert 1e-12 < delays["plain"][edge] < 100e-12
        assert delays["param"][edge] == pytest.approx(delays["plain"][edge], rel=1e-9, abs=1e-16)


def test_prepared_netlist_is_rewritten_only_when_it_changes(tmp_path):
    path = tmp_path / "DHLx1_ASAP7_75t_R.sp"
    kitmodule.replace_text(path, "* first\n")
    inode = path.stat().st_ino
    kitmodule.replace_text(path, "* first\n")
    assert path.stat().st_ino == inode
    kitmodule.replace_text(path, "* second\n")
    assert path.read_text() == "* second\n" and path.stat().st_ino != inode
    assert sorted(item.name for item in tmp_path.iterdir()) == ["DHLx1_ASAP7_75t_R.sp"]


# RESISTOR FLOOR
def test_floor_applies_to_the_named_kinds_only(spec):
    floors = kitmodule.resistor_floors(spec)
    assert floors == {"DFFHQNx2_ASAP7_75t_R": 0.01, "SDFHx1_ASAP7_75t_R": 0.01}
    for broken in ({"ohm": 0, "kinds": ["flip_flop"]}, {"ohm": 0.01, "kinds": []}, {"kinds": ["flip_flop"]}):
        changed = copy.deepcopy(spec)
        changed["kit"]["resistor_floor"] = broken
        with pytest.raises(KitError, match="resistor_floor"):
            kitmodule.resistor_floors(changed)


def test_prepared_flip_flop_carries_no_short_under_the_floor(spec, tmp_path):
    kit = Kit.from_spec(spec)
    written = kitmodule.prepare_all(kit, ["SDFHx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"], tmp_path,
                                    kitmodule.resistor_floors(spec))
    assert written["SDFHx1_ASAP7_75t_R"]["raised"] == 4 and written["DHLx1_ASAP7_75t_R"]["raised"] == 0
    for name in ("SDFHx1_ASAP7_75t_R.sp", "SDFHx1_ASAP7_75t_R.plain.sp"):
        _, left = kitmodule.raise_resistors((tmp_path / name).read_text(), 0.01)
        assert left == 0
