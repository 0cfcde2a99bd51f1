"""Stimulus of the least-phase bench, shared by its generator and its measurement."""

from ocarina.pattern import BITS, EDGE_NS, Cycle, inverse, schedule

# The datasheet's least CLK high and low for the whole operating range. CLK high is about twice
# the slowest read of the model's table (1.46 ns to SAE at code 7, ss_cold). CLK low must cover
# the delay chain ahead of precharge (up to 2.6 ns at sf_cold) and then a bitline's restore.
CLOCK_HIGH_NS = 3.0
CLOCK_LOW_NS = 5.0
PERIOD_NS = CLOCK_HIGH_NS + CLOCK_LOW_NS

FIRST_EDGE_NS = 200.0
TAIL_NS = 2.0

# Inputs change this long after CLK falls, well inside the low phase, so that every input keeps
# most of CLK low as setup time.
INPUT_DELAY_NS = 1.0

# Two words whose every address bit differs, holding opposite data
WORD_A = 5
WORD_B = 10
DATA = 0x5555


def cycles():
    """One idle cycle with the clock running, then writes and reads of opposite data in both orders."""
    data = DATA
    other = inverse(DATA)
    plan = [
        ("idle", None, None),
        ("write", WORD_A, data),
        ("write", WORD_B, other),
        ("read", WORD_A, data),
        ("read", WORD_B, other),
        ("read", WORD_A, data),
        ("write", WORD_B, data),
        ("write", WORD_A, other),
        ("read", WORD_A, other),
        ("read", WORD_B, data),
        ("read", WORD_A, other),
    ]
    return [Cycle(index, kind, word, value) for index, (kind, word, value) in enumerate(plan)]


CYCLE_COUNT = len(cycles())


def rising_edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def falling_edge_ns(index):
    return rising_edge_ns(index) + CLOCK_HIGH_NS


def stop_time_ns():
    """One more rising edge after the last cycle, so that its bitlines are seen at an edge too."""
    return rising_edge_ns(CYCLE_COUNT) + TAIL_NS


def reads():
    """(cycle, expected Q) for every read, in order."""
    return [(cycle, cycle.data) for cycle in cycles() if cycle.kind == "read"]


def bits_read():
    return BITS * len(reads())


def sample_time_ns(index):
    """Q of a read is sampled where the next rising edge of the clock source begins."""
    return rising_edge_ns(index + 1) - EDGE_NS / 2


def pin_events():
    """{pin: [(time_ns, level), ...]}, as ocarina.pattern.pin_events() gives them, and a closing
    edge with the macro deselected."""
    events = schedule(cycles(), rising_edge_ns, falling_edge_ns, INPUT_DELAY_NS)
    events["clk"].append((rising_edge_ns(CYCLE_COUNT), 1))
    return events
