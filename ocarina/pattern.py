"""Stimulus pattern of the macro bench, shared by the stimulus generator and the measurement."""

from dataclasses import dataclass

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

PERIOD_NS = 50.0
CLOCK_HIGH_NS = 25.0
EDGE_NS = 0.1
SUPPLY_RAMP_NS = 50.0
RESET_RELEASE_NS = 150.0
FIRST_EDGE_NS = 200.0
INPUT_DELAY_NS = 5.0
TAIL_NS = 20.0

# Inputs of cycle 0 are applied during reset, after the supply ramp.
FIRST_INPUTS_NS = 100.0

PINS = ["clk", "rst_n", "cen", "wen"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]


@dataclass(frozen=True)
class Cycle:
    index: int
    kind: str
    word: int | None = None
    data: int | None = None


def checkerboard(word):
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def inverse(value):
    return ~value & MASK


def cycles():
    sequence = []

    # checkerboard into every word
    for word in range(WORDS):
        sequence.append(Cycle(len(sequence), "write", word, checkerboard(word)))

    # read back, then write the inverse
    for word in range(WORDS):
        sequence.append(Cycle(len(sequence), "read", word, checkerboard(word)))
        sequence.append(Cycle(len(sequence), "write", word, inverse(checkerboard(word))))

    sequence.append(Cycle(len(sequence), "idle"))

    # read the inverse, word 15 first after the idle cycle
    for word in [WORDS - 1] + list(range(WORDS - 1)):
        sequence.append(Cycle(len(sequence), "read", word, inverse(checkerboard(word))))
    return sequence


CYCLE_COUNT = len(cycles())


def rising_edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def falling_edge_ns(index):
    return rising_edge_ns(index) + CLOCK_HIGH_NS


def stop_time_ns():
    return rising_edge_ns(CYCLE_COUNT) + TAIL_NS


def current_window_ns():
    """Supply-current average: rising edge of cycle 16 to that of cycle 48."""
    return rising_edge_ns(16), rising_edge_ns(48)


def reads():
    """(cycle, rising edge in ns, expected Q) for every read, in order."""
    return [(cycle, rising_edge_ns(cycle.index), cycle.data) for cycle in cycles() if cycle.kind == "read"]


def sample_time_ns(index):
    """Q of a read is sampled 1 ns before the next rising edge."""
    return rising_edge_ns(index + 1) - 1.0


def _input_levels(cycle, previous):
    levels = dict(previous)
    if cycle.kind == "idle":
        levels["cen"] = 1
        return levels
    levels["cen"] = 0
    levels["wen"] = 0 if cycle.kind == "write" else 1
    for bit in range(4):
        levels[f"a{bit}"] = (cycle.word >> bit) & 1
    if cycle.kind == "write":
        for bit in range(BITS):
            levels[f"d{bit}"] = (cycle.data >> bit) & 1
    return levels


def schedule(sequence, rising_edge, falling_edge, input_delay_ns):
    """{pin: [(time_ns, level), ...]} of a sequence of cycles, level 0 or 1 at the middle of a
    100 ps edge, with each cycle's inputs applied input_delay_ns after the previous falling edge.

    The first entry of every pin is its level at time 0. The stimulus generator
    lets pins that start high follow the supply ramp.
    """
    levels = {pin: 0 for pin in PINS}
    levels["cen"] = 1
    levels["wen"] = 1
    events = {pin: [(0.0, level)] for pin, level in levels.items()}

    def change(time, new_levels):
        for pin in PINS:
            if new_levels[pin] != levels[pin]:
                events[pin].append((time, new_levels[pin]))
                levels[pin] = new_levels[pin]

    change(FIRST_INPUTS_NS, _input_levels(sequence[0], levels))
    change(RESET_RELEASE_NS, dict(levels, rst_n=1))
    for cycle in sequence:
        change(rising_edge(cycle.index), dict(levels, clk=1))
        change(falling_edge(cycle.index), dict(levels, clk=0))
        if cycle.index + 1 < len(sequence):
            following = _input_levels(sequence[cycle.index + 1], levels)
        else:
            following = _input_levels(Cycle(cycle.index + 1, "idle"), levels)
        change(falling_edge(cycle.index) + input_delay_ns, following)
    return events


def pin_events():
    return schedule(cycles(), rising_edge_ns, falling_edge_ns, INPUT_DELAY_NS)
