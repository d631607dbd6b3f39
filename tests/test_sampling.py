import pytest

from opvar import ring, sampling
from opvar import spec as specification

SPEC = specification.load()
SEED = SPEC["seed"]
GEOMETRY = ring.Geometry(11, 5)
DUT_DRAWN = [2e-8] * 16
INV_DRAWN = [2e-8] * 2


def test_same_key_same_draw():
    assert sampling.normal(SEED, 7, 3, "DUT", 5) == sampling.normal(SEED, 7, 3, "DUT", 5)


def test_each_part_of_the_key_changes_the_draw():
    base = sampling.normal(SEED, 7, 3, "DUT", 5)
    others = [sampling.normal(SEED, 8, 3, "DUT", 5), sampling.normal(SEED, 7, 4, "DUT", 5),
              sampling.normal(SEED, 7, 3, "INV", 5), sampling.normal(SEED, 7, 3, "DUT", 6),
              sampling.normal(SEED + 1, 7, 3, "DUT", 5)]
    assert len({base, *others}) == 6


def test_unknown_role_is_refused():
    with pytest.raises(ValueError):
        sampling.normal(SEED, 0, 0, "BUFFER", 0)


def test_inverter_and_switch_draws_match_across_ring_types():
    reference = ring.element_lengths(SPEC, ring.Shard("REF", "tt_0p50v_25c", 1.8), 4, GEOMETRY, [], INV_DRAWN)
    latch = ring.element_lengths(SPEC, ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8, "all"), 4, GEOMETRY, DUT_DRAWN, INV_DRAWN)
    shared = [key for key in reference if key[2] in ("INV", "S", "SW")]
    assert len(shared) == 11 * 6
    assert all(reference[key] == latch[key] for key in shared)
    assert not any(key[2] == "DUT" for key in reference)


def test_wider_level_doubles_the_deviation():
    shard = ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8)
    narrow = ring.element_lengths(SPEC, shard, 2, GEOMETRY, DUT_DRAWN, INV_DRAWN)
    wide = ring.element_lengths(SPEC, ring.Shard(shard.ring_type, shard.corner, 3.6), 2, GEOMETRY, DUT_DRAWN, INV_DRAWN)
    for key, length in narrow.items():
        assert wide[key] - 2e-8 == pytest.approx(2 * (length - 2e-8), rel=1e-12, abs=1e-20)


def test_sigma_zero_gives_the_drawn_lengths():
    lengths = ring.element_lengths(SPEC, ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0), 0, GEOMETRY, DUT_DRAWN, INV_DRAWN)
    assert set(lengths.values()) == {2e-8}


def test_short_draw_is_reported_with_its_key():
    lengths = {(0, 1, "INV", 0): 2e-8, (0, 2, "DUT", 3): 0.9e-9, (0, 3, "S", 1): 0.5e-9}
    with pytest.raises(sampling.ShortLength) as short:
        sampling.check_lengths(lengths, 1.0)
    assert short.value.key == (0, 2, "DUT", 3)
    assert "element 2, DUT device 3" in str(short.value)
    sampling.check_lengths({(0, 0, "INV", 0): 1.01e-9}, 1.0)
    with pytest.raises(sampling.ShortLength):
        sampling.check_lengths({(0, 0, "INV", 0): 1.0e-9}, 1.0)
