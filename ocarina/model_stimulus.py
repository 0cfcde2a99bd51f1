"""Cycle plans, PWL sources and cell seeds of the model bench's block runs and its transistor read."""

import re
from dataclasses import dataclass

EDGE_NS = 0.1
SUPPLY_RAMP_NS = 50.0
DEFAULT_CODE = 4
CODES = tuple(range(8))
BITS = 16
ROWS = 16
POINTS_PER_LINE = 6


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Cycle:
    kind: str
    start_ns: float
    stop_ns: float
    word: int | None = None
    data: int | None = None
    code: int = DEFAULT_CODE
    measured: bool = False


class Pins:
    """Level changes of bench input pins, written out as PWL sources with centred 100 ps edges."""

    def __init__(self, levels):
        self.levels = dict(levels)
        self.events = {pin: [(0.0, level)] for pin, level in levels.items()}

    def set(self, time_ns, **levels):
        for pin, level in levels.items():
            if pin not in self.levels:
                raise KeyError(f"unknown pin {pin}")
            if level not in (0, 1):
                raise ValueError(f"pin {pin}: level {level!r} is not 0 or 1")
            if level == self.levels[pin]:
                continue
            last = self.events[pin][-1][0]
            if time_ns - EDGE_NS / 2 < last + EDGE_NS / 2:
                raise ValueError(f"pin {pin}: edge at {time_ns} ns overlaps the one at {last} ns")
            self.events[pin].append((time_ns, level))
            self.levels[pin] = level

    def points(self, pin):
        """(time in ns, level) corners. A pin that starts high follows the supply ramp."""
        events = self.events[pin]
        level = events[0][1]
        corners = [(0.0, 0), (SUPPLY_RAMP_NS, 1)] if level else [(0.0, 0)]
        for time, new_level in events[1:]:
            corners.append((time - EDGE_NS / 2, level))
            corners.append((time + EDGE_NS / 2, new_level))
            level = new_level
        return corners

    def source_lines(self, pin):
        words = [f"{_ns(time)} {'{vdd}' if level else '0'}" for time, level in self.points(pin)]
        lines = [f"v_{pin} {pin}_src 0 pwl("]
        for first in range(0, len(words), POINTS_PER_LINE):
            lines.append("+ " + " ".join(words[first:first + POINTS_PER_LINE]))
        lines.append("+ )")
        return lines

    def text(self):
        lines = []
        for pin in self.levels:
            lines.extend(self.source_lines(pin))
        return "\n".join(lines) + "\n"


def _ns(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}n"


def _stop_line(stop_ns):
    return f".csparam t_stop={stop_ns * 1e-9:.6g}"


def clock_cycles(pins, cycles, inputs, reset_release_ns, high_ns, input_delay_ns):
    """Reset released with the first access's inputs set, then each cycle's clock pulse, the next
    access's inputs set input_delay_ns after the falling edge, and a deselect after the last."""
    pins.set(reset_release_ns - 5.0, **inputs(cycles[0]))
    pins.set(reset_release_ns, rst_n=1)
    for index, cycle in enumerate(cycles):
        pins.set(cycle.start_ns, clk=1)
        pins.set(cycle.start_ns + high_ns, clk=0)
        following = cycles[index + 1] if index + 1 < len(cycles) else None
        levels = inputs(following) if following else {"cen": 1}
        pins.set(cycle.start_ns + high_ns + input_delay_ns, **levels)
    return pins


def _bits(prefix, value, count):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(count)}


# Replica run

class ReplicaPlan:
    """The replica block run: three writes, then three reads of alternate words at each code and a
    charge cycle. Every read after the first at a code is measured."""

    FIRST_NS = 70.0
    CYCLE_NS = 10.0
    CLOCK_ON_NS = 1.0
    CLOCK_OFF_NS = 5.0
    PRECHARGE_ON_NS = 6.0
    INPUTS_NS = 8.0
    RESET_RELEASE_NS = 60.0
    READ_WORDS = (5, 6, 5)
    WORD_DATA = {5: 1, 6: 0}
    CHARGE_CURRENT = 5e-6
    CHARGE_NS = 1.0
    CHARGE_RAMP_NS = 0.1

    def __init__(self):
        cycles = []
        start = self.FIRST_NS

        def add(kind, **fields):
            nonlocal start
            cycles.append(Cycle(kind, start, start + self.CYCLE_NS, **fields))
            start += self.CYCLE_NS

        # word 5 is written twice so that the second write flips a known cell
        add("write", word=5, data=0)
        add("write", word=5, data=1)
        add("write", word=6, data=0)
        for code in CODES:
            for index, word in enumerate(self.READ_WORDS):
                add("read", word=word, data=self.WORD_DATA[word], code=code, measured=index > 0)
        add("charge")
        self.cycles = cycles
        self.stop_ns = start

    def reads(self, code=None):
        return [cycle for cycle in self.cycles
                if cycle.kind == "read" and cycle.measured and (code is None or cycle.code == code)]

    def flip_write(self):
        return self.cycles[1]

    def charge(self):
        """Times of the charge step in ns: before, pulse start, after, and the charge in coulombs."""
        start = self.cycles[-1].start_ns
        pulse = start + 1.5
        return {
            "before_ns": start + 0.3,
            "pulse_ns": pulse,
            "after_ns": pulse + self.CHARGE_NS + 2 * self.CHARGE_RAMP_NS + 0.1,
            "charge": self.CHARGE_CURRENT * (self.CHARGE_NS + self.CHARGE_RAMP_NS) * 1e-9,
        }

    def current_window_ns(self):
        """Quiet window for the standalone cell's read current, at the end of the run."""
        return self.stop_ns - 5.5, self.stop_ns - 0.5

    def pins(self):
        first = self.cycles[0]
        pins = Pins({"clk": 0, "pre_n": 0, "rd_en": 0, "write": 0, "d": 0, "q_clr_n": 0,
                     "a0": 0, "a1": 0, "a2": 0, "a3": 0, "trim0": 0, "trim1": 0, "trim2": 0})
        pins.set(self.RESET_RELEASE_NS - 5.0, **self._inputs(first))
        pins.set(self.RESET_RELEASE_NS, q_clr_n=1)
        for index, cycle in enumerate(self.cycles):
            pins.set(cycle.start_ns, pre_n=1)
            if cycle.kind != "charge":
                pins.set(cycle.start_ns + self.CLOCK_ON_NS, clk=1)
                pins.set(cycle.start_ns + self.CLOCK_OFF_NS, clk=0)
            pins.set(cycle.start_ns + self.PRECHARGE_ON_NS, pre_n=0)
            if index + 1 < len(self.cycles):
                pins.set(cycle.start_ns + self.INPUTS_NS, **self._inputs(self.cycles[index + 1]))
        return pins

    @staticmethod
    def _inputs(cycle):
        levels = {"rd_en": int(cycle.kind in ("read", "charge")), "write": int(cycle.kind == "write")}
        if cycle.word is not None:
            levels |= _bits("a", cycle.word, 4)
        if cycle.kind == "write":
            levels["d"] = cycle.data
        return levels | _bits("trim", cycle.code, 3)

    def charge_lines(self):
        """Current steps into the floating bitline and replica bitline."""
        times = self.charge()
        pulse = times["pulse_ns"]
        ramp = self.CHARGE_RAMP_NS
        corners = [(0, 0), (pulse, 0), (pulse + ramp, self.CHARGE_CURRENT),
                   (pulse + ramp + self.CHARGE_NS, self.CHARGE_CURRENT),
                   (pulse + 2 * ramp + self.CHARGE_NS, 0)]
        shape = " ".join(f"{_ns(time)} {current:g}" for time, current in corners)
        return [f"ibl xcol.bl 0 pwl({shape})", f"irbl xrep.rbl 0 pwl({shape})"]

    def text(self):
        lines = [_stop_line(self.stop_ns), self.pins().text().rstrip("\n")]
        return "\n".join(lines + self.charge_lines()) + "\n"


# Logic run

class LogicPlan:
    """The logic block run: reset, then a write and a read of two words."""

    FIRST_EDGE_NS = 80.0
    PERIOD_NS = 20.0
    HIGH_NS = 10.0
    INPUT_DELAY_NS = 5.0
    RESET_RELEASE_NS = 60.0
    ACCESSES = (("write", 5), ("read", 5), ("write", 6), ("read", 6))

    def __init__(self):
        self.cycles = [
            Cycle(kind, self.FIRST_EDGE_NS + index * self.PERIOD_NS,
                  self.FIRST_EDGE_NS + (index + 1) * self.PERIOD_NS, word=word)
            for index, (kind, word) in enumerate(self.ACCESSES)
        ]
        self.stop_ns = self.cycles[-1].stop_ns

    def pins(self):
        pins = Pins({"clk": 0, "rst_n": 0, "cen": 1, "wen": 1, "a0": 0, "a1": 0, "a2": 0, "a3": 0})
        return clock_cycles(pins, self.cycles, self._inputs, self.RESET_RELEASE_NS, self.HIGH_NS,
                            self.INPUT_DELAY_NS)

    @staticmethod
    def _inputs(cycle):
        return {"cen": 0, "wen": int(cycle.kind == "read")} | _bits("a", cycle.word, 4)

    def text(self):
        return _stop_line(self.stop_ns) + "\n" + self.pins().text()


# Transistor read of the whole macro

class MacroReadPlan:
    """Power-up and reset, then reads of two words that the cell seeds leave at all ones and all
    zeros, so that Q rises from its cleared state and then every bit falls. The timing within a
    cycle is the macro bench's. Reading seeded words rather than written ones halves the run."""

    FIRST_EDGE_NS = 80.0
    PERIOD_NS = 50.0
    HIGH_NS = 25.0
    INPUT_DELAY_NS = 5.0
    RESET_RELEASE_NS = 60.0
    WORDS = (10, 5)

    def __init__(self):
        self.cycles = [
            Cycle("read", self.FIRST_EDGE_NS + index * self.PERIOD_NS,
                  self.FIRST_EDGE_NS + (index + 1) * self.PERIOD_NS, word=word, data=seeded_word(word))
            for index, word in enumerate(self.WORDS)
        ]
        self.stop_ns = self.cycles[-1].stop_ns

    def reads(self):
        """(cycle, Q before the read) of every read; reset clears Q."""
        found = []
        previous = 0
        for cycle in self.cycles:
            if cycle.kind == "read":
                found.append((cycle, previous))
                previous = cycle.data
        return found

    def pins(self):
        names = ["clk", "rst_n", "cen", "wen"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
        pins = Pins({name: 0 for name in names} | {"cen": 1, "wen": 1})
        return clock_cycles(pins, self.cycles, self._inputs, self.RESET_RELEASE_NS, self.HIGH_NS,
                            self.INPUT_DELAY_NS)

    @staticmethod
    def _inputs(cycle):
        levels = {"cen": 0, "wen": int(cycle.kind == "read")} | _bits("a", cycle.word, 4)
        if cycle.kind == "write":
            levels |= _bits("d", cycle.data, BITS)
        return levels

    def text(self):
        return _stop_line(self.stop_ns) + "\n" + self.pins().text()


# Cell seeds

def subcircuit_body(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def storage_node(netlist, instance, row, side):
    """A column cell's storage node. The extraction flattens the cells into xcell<row>_<side>,
    and the schematic keeps them as instances xcell<row> of ocarina_bitcell."""
    body = subcircuit_body(netlist, "ocarina_column")
    if re.search(rf"\bxcell{row}_{side}\b", body):
        return f"{instance}.xcell{row}_{side}"
    if (re.search(rf"^xcell{row}\s.*\bocarina_bitcell\s*$", body, re.M | re.I)
            and re.search(rf"\s{side}\s", subcircuit_body(netlist, "ocarina_bitcell"))):
        return f"{instance}.xcell{row}.{side}"
    raise NetlistError(f"cell {row} of ocarina_column has no storage node {side}")


def seeded_word(word):
    """The word that seed_lines leaves in a row, as Q reads it: even rows read all ones."""
    return 0x0000 if word % 2 else 0xFFFF


def seed_lines(netlist, instances):
    """Cells start from a checkerboard, as a written array would, because a symmetric cell
    otherwise ramps up at its metastable point."""
    conditions = []
    for instance in instances:
        for row in range(ROWS):
            side = "q" if row % 2 == 0 else "qb"
            conditions.append(f"v({storage_node(netlist, instance, row, side)})=0.3")
    return [".ic " + " ".join(conditions[first:first + 8]) for first in range(0, len(conditions), 8)]
