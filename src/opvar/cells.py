"""Logic of the characterised storage cells, from the kind and pin names of their specification entry."""

import itertools
from dataclasses import dataclass

from .kit import KitError

LATCH_KINDS = {"latch_high": 1, "latch_low": 0}
CLOCK_GATE = "clock_gate"


@dataclass(frozen=True)
class State:
    levels: tuple                  # (pin, 0 or 1): inputs in Logic.inputs order, then the output
    stored: int                    # the storage node IQ
    transparent: bool
    when: str

    def level(self, pin):
        return dict(self.levels)[pin]


@dataclass(frozen=True)
class Logic:
    name: str
    kind: str
    clock: str                     # pin that opens the storage
    open_level: int                # clock level at which the storage passes its data
    data: tuple                    # pins ORed into the storage
    output: str
    gated: bool                    # the output is the clock ANDed with the stored value

    @property
    def inputs(self):
        return (self.clock,) + self.data

    @property
    def data_in(self):
        return " | ".join(self.data)

    @property
    def enable(self):
        return self.clock if self.open_level else f"!{self.clock}"

    @property
    def function(self):
        """Liberty function of the output in terms of the internal node IQ."""
        return f"{self.clock} & IQ" if self.gated else "IQ"

    def stored_after(self, levels, stored):
        """IQ once the inputs have stood at levels long enough, from IQ before."""
        levels = self.levels_of(levels)
        if levels[self.clock] == self.open_level:
            return int(any(levels[pin] for pin in self.data))
        return stored

    def output_level(self, levels, stored):
        levels = self.levels_of(levels)
        return stored & levels[self.clock] if self.gated else stored

    def levels_of(self, levels):
        levels = dict(levels)
        missing = [pin for pin in self.inputs if pin not in levels]
        if missing:
            raise KitError(f"{self.name}: no level for {', '.join(missing)}")
        unknown = sorted(set(levels) - set(self.inputs) - {self.output})
        if unknown:
            raise KitError(f"{self.name}: {', '.join(unknown)} is no pin of the cell")
        if any(value not in (0, 1) for value in levels.values()):
            raise KitError(f"{self.name}: levels must be 0 or 1, got {levels}")
        return levels

    def states(self):
        """Every input combination with each stored value the function allows: the storage
        follows its data while transparent and may hold either value while opaque."""
        states = []
        for values in itertools.product((1, 0), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, values))
            transparent = levels[self.clock] == self.open_level
            for stored in (1, 0):
                if transparent and stored != self.stored_after(levels, 1 - stored):
                    continue
                pins = tuple(levels.items()) + ((self.output, self.output_level(levels, stored)),)
                states.append(State(pins, stored, transparent, when_string(pins)))
        return states


def literal(pin, level):
    return pin if level else f"!{pin}"


def when_string(levels):
    return " & ".join(literal(pin, level) for pin, level in levels)


def logic(cell):
    """The storage and output of a latch or clock gate; any other kind is an error."""
    held = dict(cell.get("held", {}))
    if cell["kind"] in LATCH_KINDS:
        if len(held) != 1:
            raise KitError(f"{cell['name']}: a latch holds exactly one clock pin, the specification names {sorted(held)}")
        (clock,) = held
        return Logic(cell["name"], cell["kind"], clock, LATCH_KINDS[cell["kind"]], (cell["input"],),
                     cell["output"], gated=False)
    if cell["kind"] == CLOCK_GATE:
        data = (cell.get("enable"), cell.get("test"))
        if None in data:
            raise KitError(f"{cell['name']}: a clock gate names its enable and test pins")
        if sorted(held) != sorted(data):
            raise KitError(f"{cell['name']}: held pins {sorted(held)} are not the enable and test pins {list(data)}")
        if held[data[0]] != "VDD" or held[data[1]] != "VSS":
            raise KitError(f"{cell['name']}: a clock gate in the ring holds {data[0]} at VDD and {data[1]} at VSS")
        return Logic(cell["name"], cell["kind"], cell["input"], 0, data, cell["output"], gated=True)
    raise KitError(f"{cell['name']}: no logic for kind {cell['kind']}")
