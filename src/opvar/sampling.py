"""Device length draws keyed by sample, element, role and device."""

import numpy as np

ROLES = ("DUT", "INV", "S", "SW", "DRIVER", "LOAD")


class ShortLength(ValueError):
    """A drawn length at or below the shortest length the models accept."""

    def __init__(self, key, length):
        self.key = key
        self.length = length
        sample, element, role, device = key
        super().__init__(f"length {length * 1e9:.3f} nm at sample {sample}, element {element}, {role} device {device}")


def normal(seed, sample, element, role, device):
    """One standard normal draw; the key alone fixes it."""
    if role not in ROLES:
        raise ValueError(f"unknown role {role}")
    sequence = np.random.SeedSequence(seed, spawn_key=(sample, element, ROLES.index(role), device))
    return float(np.random.Generator(np.random.PCG64(sequence)).standard_normal())


def draw(seed, sigma_nm, key, drawn):
    """Length in metres for one device; sigma 0 gives the drawn length exactly."""
    if sigma_nm == 0:
        return drawn
    return drawn + sigma_nm * 1e-9 * normal(seed, *key)


def check_lengths(lengths, shortest_nm):
    """Raise ShortLength for the first draw at or below the limit, keys in order."""
    for key, length in lengths.items():
        if length <= shortest_nm * 1e-9:
            raise ShortLength(key, length)
