import json
import os
from pathlib import Path

import pytest

from opvar import ring, runner, spice
from opvar import spec as specification
from opvar.spice import ToolFailure

INPUTS = "0123456789abcdef"   # the hash of a shard's inputs, opaque to the runner

SPEC = specification.load()
GEOMETRY = ring.Geometry(11, 5)
DUT_DRAWN = [2e-8] * 6
INV_DRAWN = [2e-8, 2e-8]
COLUMNS = ["sample", "outcome", "detail", "value", "cpu_s", "peak_rss_mb", "disk_kb", "run_id"]
ALL = ["DUT", "INV", "S", "SW"]


def varied(shard):
    lengths = ring.element_lengths(SPEC, shard, 5, GEOMETRY, DUT_DRAWN if shard.ring_type != "REF" else [], INV_DRAWN)
    return sorted({key[2] for key, length in lengths.items() if length != 2e-8})


# ROLES BY VARIANT
@pytest.mark.parametrize("ring_type, variant, roles, scheme", [
    ("REF", "", ["INV", "S", "SW"], "shared"),
    ("REF", "swindep", ["INV", "S", "SW"], "independent"),
    ("REF", "switches", ["S", "SW"], "shared"),
    ("DHLx1_ASAP7_75t_R", "", ["DUT"], "shared"),
    ("ICGx3_ASAP7_75t_R", "", ["DUT"], "shared"),
    ("DHLx1_ASAP7_75t_R", "all", ALL, "shared"),
    ("DHLx1_ASAP7_75t_R", "all-swindep", ALL, "independent"),
    ("DHLx1_ASAP7_75t_R", "switches", ["S", "SW"], "shared"),
    ("ICGx1_ASAP7_75t_R", "all-step0p5", ALL, "shared"),
])
def test_each_variant_varies_its_own_roles(ring_type, variant, roles, scheme):
    shard = ring.Shard(ring_type, "tt_0p50v_25c", 1.8, variant)
    assert shard.identity() == {"roles": roles, "switch_draws": scheme}
    assert varied(shard) == sorted(roles)


def test_sigma_zero_varies_nothing_under_any_frame():
    for variant in ("", "all", "switches"):
        assert varied(ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0, variant)) == []


def test_frames_share_their_draws_key_by_key():
    only = ring.element_lengths(SPEC, ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8), 2, GEOMETRY, DUT_DRAWN, INV_DRAWN)
    every = ring.element_lengths(SPEC, ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8, "all"), 2, GEOMETRY, DUT_DRAWN, INV_DRAWN)
    switches = ring.element_lengths(SPEC, ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8, "switches"), 2, GEOMETRY,
                                    DUT_DRAWN, INV_DRAWN)
    reference = ring.element_lengths(SPEC, ring.Shard("REF", "tt_0p50v_25c", 1.8), 2, GEOMETRY, [], INV_DRAWN)
    for key, length in every.items():
        assert only[key] == (length if key[2] == "DUT" else 2e-8)
        assert switches[key] == (length if key[2] in ("S", "SW") else 2e-8)
        if key[2] != "DUT":
            assert reference[key] == length


@pytest.mark.parametrize("name", [
    "REF/tt_0p50v_25c/s1p8-all",
    "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-swindep-all",
    "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-all-all",
    "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-inverters",
    "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-",
])
def test_unknown_or_misordered_variant_is_refused(name):
    with pytest.raises(ValueError):
        ring.Shard.parse(name)


def test_variant_words_parse_in_order():
    shard = ring.Shard.parse("DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6-all-swindep")
    assert (shard.frame, shard.switch_draws, shard.step_scale) == ("all", "independent", 1.0)
    assert shard.name == "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6-all-swindep"
    halved = ring.Shard.parse("ICGx1_ASAP7_75t_R/tt_0p50v_25c/s0p0-step0p5")
    assert (halved.frame, halved.step_scale) == ("", 0.5)


# RESUME AND RERUN UNDER ANOTHER IDENTITY
def fake_simulate(spec, shard, sample, folder):
    with Path(os.environ["OPVAR_TEST_LOG"]).open("a") as handle:
        handle.write(f"{sample}\n")
    return {"sample": sample, "outcome": "ok", "detail": "", "value": 70 + sample}, {"settings": []}


@pytest.fixture
def record(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    monkeypatch.setenv("OPVAR_TEST_LOG", str(tmp_path / "log"))
    return tmp_path / "record"


def started(record, shard):
    written, error = runner.run_shard(SPEC, shard, [0, 1], 1, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS,
                                      identity=shard.identity())
    assert error is None and written == 2
    return json.loads((record / "manifest.json").read_text())


def test_manifest_carries_roles_and_switch_draws(record):
    manifest = started(record, ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8, "all"))
    assert manifest["roles"] == ALL and manifest["switch_draws"] == "shared"


def test_resume_under_other_roles_stops_naming_both(record, tmp_path):
    started(record, ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8, "all"))
    other = ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8)
    written, error = runner.run_shard(SPEC, other, [0, 1, 2, 3], 1, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS,
                                      identity=other.identity())
    assert written == 0
    assert "roles DUT, INV, S, SW, now DUT" in error
    assert (tmp_path / "log").read_text().split() == ["0", "1"]


def test_resume_under_another_switch_scheme_stops_naming_both(record):
    manifest = started(record, ring.Shard("REF", "tt_0p50v_25c", 1.8))
    manifest["switch_draws"] = "independent"
    (record / "manifest.json").write_text(json.dumps(manifest))
    shard = ring.Shard("REF", "tt_0p50v_25c", 1.8)
    written, error = runner.run_shard(SPEC, shard, [0, 1, 2], 1, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS,
                                      identity=shard.identity())
    assert written == 0 and "switch_draws independent, now shared" in error


@pytest.mark.parametrize("roles, words", [(None, "has no roles"), ("DUT", "roles is garbled"), (7, "roles is garbled"),
                                          (["DUT", 7], "roles DUT, 7, now DUT")])
def test_missing_or_garbled_roles_stop_a_resume(record, roles, words):
    shard = ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8)
    manifest = started(record, shard)
    if roles is None:
        del manifest["roles"]
    else:
        manifest["roles"] = roles
    (record / "manifest.json").write_text(json.dumps(manifest))
    written, error = runner.run_shard(SPEC, shard, [0, 1, 2], 1, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS,
                                      identity=shard.identity())
    assert written == 0 and words in error


def test_identity_mismatch_lists_every_difference():
    wanted = {"roles": ["DUT"], "switch_draws": "shared"}
    assert runner.identity_mismatch(dict(wanted), wanted, "x") is None
    problem = runner.identity_mismatch({"roles": ["S", "SW"], "switch_draws": "independent"}, wanted, "x")
    assert "roles S, SW, now DUT" in problem and "switch_draws independent, now shared" in problem
    assert "has no roles" in runner.identity_mismatch("garbled", wanted, "x")


def write_record(folder, manifest):
    folder.mkdir(parents=True)
    (folder / "samples.csv").write_text("sample,outcome,detail,rank\n0,ok,,22\n1,ok,,22\n")
    (folder / "manifest.json").write_text(json.dumps(manifest))


@pytest.mark.parametrize("change, words", [
    ({"roles": ["DUT"]}, "roles DUT, now DUT, INV, S, SW"),
    ({"roles": None}, "has no roles"),
    ({"roles": "DUT INV S SW"}, "roles is garbled"),
    ({"switch_draws": "independent"}, "switch_draws independent, now shared"),
])
def test_rerun_of_a_record_under_another_identity_stops(tmp_path, monkeypatch, change, words):
    tools = {"ngspice": "45", "osdi": "bsimcmg.osdi sha256:000000000000"}
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    monkeypatch.setattr(spice, "versions", lambda osdi: tools)
    name = "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-all"
    manifest = {"versions": tools, "roles": ALL, "switch_draws": "shared"}
    manifest.update(change)
    manifest = {key: value for key, value in manifest.items() if value is not None}
    write_record(tmp_path / name, manifest)
    spec = dict(SPEC, profiles=dict(SPEC["profiles"], ci=dict(SPEC["profiles"]["ci"], ring_samples={name: [1]})))
    problems = ring.ci_rerun(spec)
    assert len(problems) == 1 and name in problems[0] and words in problems[0]


# CI PROFILE
def test_ci_reruns_cover_every_ring_type_frame_and_switch_scheme_in_use():
    wanted = {ring.Shard.parse(name): samples for name, samples in SPEC["profiles"]["ci"]["ring_samples"].items()}
    assert all(samples for samples in wanted.values())
    in_use = [ring.Shard.parse(name) for key in ring.REPORTED for name in SPEC["profiles"]["full"].get(key, [])]
    for ring_type in {shard.ring_type for shard in in_use}:
        assert any(shard.ring_type == ring_type and shard.sigma_nm == 0 for shard in wanted), ring_type
        assert any(shard.ring_type == ring_type and shard.sigma_nm > 0 for shard in wanted), ring_type
    for frame in {shard.frame for shard in in_use if shard.sigma_nm > 0}:
        assert any(shard.frame == frame and shard.sigma_nm > 0 for shard in wanted), frame
    for scheme in {shard.switch_draws for shard in in_use if shard.sigma_nm > 0}:
        assert any(shard.switch_draws == scheme and shard.sigma_nm > 0 for shard in wanted), scheme


# PAIRING AND SPREADS
def test_reference_pairs_only_where_the_frame_matches():
    def partner(name):
        found = ring.paired_reference(ring.Shard.parse(name))
        return found.name if found else None

    assert partner("ICGx1_ASAP7_75t_R/tt_0p50v_25c/s0p0") == "REF/tt_0p50v_25c/s0p0"
    assert partner("ICGx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-all") == "REF/tt_0p50v_25c/s1p8"
    assert partner("DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6-all-swindep") == "REF/tt_0p50v_25c/s3p6-swindep"
    assert partner("ICGx1_ASAP7_75t_R/tt_0p50v_25c/s1p8") is None
    assert partner("DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8-switches") is None
    assert partner("REF/tt_0p50v_25c/s1p8") is None


def direct_row(sample, rise, fall, prefix="direct"):
    row = {"sample": str(sample), "outcome": "ok"}
    for e in range(3):
        row[f"{prefix}_r{e}"] = repr(rise[e])
        row[f"{prefix}_f{e}"] = repr(fall[e])
    return row


def test_direct_spread_against_a_hand_calculation():
    zero = direct_row(0, [70.0, 70.0, 70.0], [80.0, 80.0, 80.0])
    rows = [direct_row(0, [71.0, 69.0, 70.0], [80.0, 80.0, 83.0]), direct_row(1, [70.0, 70.0, 72.0], [78.5, 80.0, 80.0])]
    spread = ring.direct_spread(rows, zero, 3)
    # rise: 71 69 70 70 70 72, mean 70.3333, sum of squares 5.3333 over 5
    assert spread["r"]["sigma"] == pytest.approx((5.333333333 / 5) ** 0.5, rel=1e-6)
    assert (spread["r"]["worst"]["sample"], spread["r"]["worst"]["element"], spread["r"]["worst"]["departure"]) == (1, 2, 2.0)
    # fall: departures +3 at sample 0 element 2 and -1.5 at sample 1 element 0
    assert (spread["f"]["worst"]["sample"], spread["f"]["worst"]["element"], spread["f"]["worst"]["departure"]) == (0, 2, 3.0)
    reversed_spread = ring.direct_spread(rows[::-1], zero, 3)
    assert reversed_spread["f"]["worst"]["departure"] == 3.0 and reversed_spread["r"]["worst"]["departure"] == 2.0


def test_direct_spread_worst_is_the_largest_magnitude_either_sign():
    zero = direct_row(0, [70.0] * 3, [80.0] * 3)
    rows = [direct_row(0, [70.5, 70.0, 70.0], [80.0] * 3), direct_row(1, [70.0, 67.0, 70.0], [80.0] * 3)]
    for ordered in (rows, rows[::-1]):
        assert ring.direct_spread(ordered, zero, 3)["r"]["worst"]["departure"] == -3.0


def test_direct_spread_refuses_garbled_or_thin_input():
    zero = direct_row(0, [70.0] * 3, [80.0] * 3)
    garbled = direct_row(1, [70.0] * 3, [80.0] * 3)
    garbled["direct_f1"] = "nan"
    with pytest.raises(ToolFailure, match="direct_f1"):
        ring.direct_spread([direct_row(0, [70.0] * 3, [80.0] * 3), garbled], zero, 3)
    with pytest.raises(ToolFailure, match="two required"):
        ring.direct_spread([direct_row(0, [70.0] * 3, [80.0] * 3)], zero, 3)


def test_frame_comparison_takes_the_samples_valid_in_both():
    own = [direct_row(0, [50.0, 52.0, 54.0], [60.0] * 3, "dut"), direct_row(1, [51.0, 53.0, 55.0], [61.0] * 3, "dut"),
           direct_row(2, [90.0] * 3, [90.0] * 3, "dut")]
    varied = [direct_row(0, [49.0, 52.0, 55.0], [59.0] * 3, "dut"), direct_row(1, [51.0, 54.0, 57.0], [62.0] * 3, "dut"),
              {"sample": "2", "outcome": "no oscillation"}]
    figures = ring.frame_comparison(own, varied, 3)
    assert figures["samples"] == 2
    rise_own, rise_varied = figures["r"]
    # rise under the own frame: 50 52 54 51 53 55, squares about the mean 17.5 over 5
    assert rise_own["mean"] == pytest.approx(52.5)
    assert rise_own["sigma"] == pytest.approx(3.5 ** 0.5, rel=1e-9)
    assert rise_varied["mean"] == pytest.approx(53.0)
    assert rise_varied["sigma"] > rise_own["sigma"]
    assert rise_own["cv"] == pytest.approx(100 * rise_own["sigma"] / 52.5)


def test_sample_command_refuses_an_unknown_variant(capsys):
    import argparse

    args = argparse.Namespace(cell="REF", corner="tt_0p50v_25c", sigma=1.8, sample=0, variant="all")
    assert ring.command_sample(args, SPEC) == 1
    assert "frame 'all' is not defined for REF" in capsys.readouterr().err
