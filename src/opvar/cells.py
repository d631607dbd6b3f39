"""Logic of the characterised storage cells, from the kind and pin names of their specification entry."""

import itertools
from dataclasses import dataclass

from .kit import KitError

LATCH_KINDS = {"latch_high": 1, "latch_low": 0}
CLOCK_GATE = "clock_gate"
FLIP_FLOP = "flip_flop"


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
    triggered = False              # a latch or clock gate stores on a level, never on an edge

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


@dataclass(frozen=True)
class FlipFlop:
    """A rising-edge flip-flop whose output is the inverted stored value, with an optional scan mux."""
    name: str
    clock: str
    d: str
    output: str
    scan_enable: str | None = None
    scan_input: str | None = None
    kind = FLIP_FLOP
    gated = False
    triggered = True
    open_level = None

    @property
    def data(self):
        return (self.d,) if self.scan_enable is None else (self.d, self.scan_enable, self.scan_input)

    @property
    def inputs(self):
        return (self.clock,) + self.data

    @property
    def next_state(self):
        """Liberty next_state of the ff group."""
        if self.scan_enable is None:
            return self.d
        return f"({self.d} & !{self.scan_enable}) | ({self.scan_input} & {self.scan_enable})"

    @property
    def function(self):
        return "IQN"

    def levels_of(self, levels):
        return Logic.levels_of(self, levels)

    def side_levels(self, pin):
        """Levels of the other data pins while one is constrained: the scan mux passes D for D, SI for SI,
        and for SE selects between D low and SI high."""
        if self.scan_enable is None:
            if pin != self.d:
                raise KitError(f"{self.name}: {pin} is no data pin")
            return {}
        sides = {self.d: {self.scan_enable: 0, self.scan_input: 0},
                 self.scan_input: {self.scan_enable: 1, self.d: 0},
                 self.scan_enable: {self.d: 0, self.scan_input: 1}}
        if pin not in sides:
            raise KitError(f"{self.name}: {pin} is no data pin")
        return sides[pin]

    def captured(self, levels):
        """IQ after a rising clock edge with the data pins at these levels."""
        levels = self.levels_of(dict(levels, **{self.clock: 0}))
        if self.scan_enable is not None and levels[self.scan_enable]:
            return levels[self.scan_input]
        return levels[self.d]

    def output_level(self, levels, stored):
        self.levels_of(levels)
        return 1 - stored

    def states(self):
        """Every input combination with either stored value: the stored value moves only on the edge."""
        states = []
        for values in itertools.product((1, 0), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, values))
            for stored in (1, 0):
                pins = tuple(levels.items()) + ((self.output, 1 - stored),)
                states.append(State(pins, stored, False, when_string(pins)))
        return states


def literal(pin, level):
    return pin if level else f"!{pin}"


def when_string(levels):
    return " & ".join(literal(pin, level) for pin, level in levels)


def logic(cell):
    """The storage and output of a latch, clock gate or flip-flop; any other kind is an error."""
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
    if cell["kind"] == FLIP_FLOP:
        scan = (cell.get("scan_enable"), cell.get("scan_input"))
        if (scan[0] is None) != (scan[1] is None):
            raise KitError(f"{cell['name']}: a scan flip-flop names both its scan enable and scan input")
        if "data" not in cell:
            raise KitError(f"{cell['name']}: a flip-flop names its data pin")
        return FlipFlop(cell["name"], cell["input"], cell["data"], cell["output"], *scan)
    raise KitError(f"{cell['name']}: no logic for kind {cell['kind']}")
