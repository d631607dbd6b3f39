import pytest

from opvar import ring, runner
from opvar import spec as specification
from opvar.kit import expand
from opvar.spice import parse_results

SPEC = specification.load()


@pytest.mark.spice
def test_reference_ring_first_setting_oscillates_with_one_edge(tmp_path):
    shard = ring.Shard("REF", "tt_0p50v_25c", 0.0)
    deck, expected = ring.build_deck(SPEC, shard, 0)
    head, control = deck.split(".control\n")
    blocks = control.split("* SETTING ")
    deck = head + ".control\n" + blocks[0] + "* SETTING " + blocks[1] + ".endc\n.end\n"
    expected = [name for name in expected if name.startswith("s0_")]

    output, failed = runner.session(deck, tmp_path, str(expand(SPEC["kit"]["osdi"])), expected)
    assert failed == []
    values = parse_results(output, expected)
    members = ring.Geometry.from_spec(SPEC).members(0)
    entry = {
        "setting": 0, "members": members,
        "p": values["s0_l3_p"] * 1e12, "pskip": values["s0_pskip"] * 1e12,
        "h": [values[f"s0_l3_h{m}"] * 1e12 for m in range(5)],
        "element_r": [values[f"s0_l3_e{e}r"] * 1e12 for e in members],
        "element_f": [values[f"s0_l3_e{e}f"] * 1e12 for e in members],
    }
    ring.check_setting(entry, SPEC["limits"])
    expected_period = 2 * 5 * SPEC["ring"]["element_delay_ps"]["REF"]["tt_0p50v_25c"]
    assert entry["p"] == pytest.approx(expected_period, rel=0.02)
    assert not list(tmp_path.glob("*.raw"))
