"""Access patterns: the cycles each whole-macro bench applies, and the reads it expects."""
from dataclasses import dataclass, field

PERIOD_NS = 20.0
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1


@dataclass
class Cycle:
    """Inputs presented before one CLK rise; a read names the word it expects."""
    ce: int = 0
    we: int = 0
    address: int = 0
    data: int = 0
    ret_req: int = 0
    rst_n: int = 1
    expect: int | None = None
    label: str = ""


@dataclass
class Pattern:
    name: str
    cycles: list = field(default_factory=list)
    # named CLK rises, as cycle indices, that a deck measures between
    marks: dict = field(default_factory=dict)
    # inputs that the deck drives itself
    own_inputs: tuple = ()

    def mark(self, name):
        self.marks[name] = len(self.cycles)

    def add(self, cycle, count=1):
        for _ in range(count):
            self.cycles.append(Cycle(**cycle.__dict__))

    def reads(self):
        """(cycle index, expected word) for every read."""
        return [(index, cycle.expect) for index, cycle in enumerate(self.cycles) if cycle.expect is not None]


def checkerboard(word):
    """Cell (row, column) holds (row + column) mod 2."""
    return sum(((word + bit) & 1) << bit for bit in range(BITS))


def inverse(value):
    return ~value & MASK


def write(address, data):
    return Cycle(ce=1, we=1, address=address, data=data, label=f"write {address}")


def read(address, expect):
    return Cycle(ce=1, we=0, address=address, expect=expect, label=f"read {address}")


def idle():
    return Cycle()


def reset_and_wake(pattern, reset_cycles=2, wake_cycles=3):
    pattern.add(Cycle(rst_n=0, label="reset"), reset_cycles)
    pattern.add(idle(), wake_cycles)


def march():
    """Checkerboard, then each word read and overwritten with its inverse in turn, then all read.

    Writing the inverse word by word catches a decoder that merges two words,
    which a plain write-all, read-all pass cannot.
    """
    pattern = Pattern("march")
    reset_and_wake(pattern)
    for word in range(WORDS):
        pattern.add(write(word, checkerboard(word)))
    for word in range(WORDS):
        pattern.add(read(word, checkerboard(word)))
        pattern.add(write(word, inverse(checkerboard(word))))
    for word in range(WORDS):
        pattern.add(read(word, inverse(checkerboard(word))))
    pattern.add(idle())
    return pattern


# The march runs as two decks side by side. The first ends with the inverse
# of word SPLIT_WORD - 1 written; the second starts from reset with the
# array holding what the first wrote, which the first's deck checks cell by
# cell at its end.
SPLIT_WORD = WORDS // 2


def march_first():
    """Checkerboard into every word, then the first half of the read-and-invert pass."""
    whole = march()
    pattern = Pattern("march_first")
    pattern.cycles = whole.cycles[:march_split_cycle(whole)]
    # one idle cycle lets the last write end before the array is checked
    pattern.add(idle())
    return pattern


def march_second():
    """Reset and wake, the second half of the read-and-invert pass, then every word read."""
    whole = march()
    pattern = Pattern("march_second")
    reset_and_wake(pattern)
    pattern.cycles += whole.cycles[march_split_cycle(whole):]
    return pattern


def march_split_cycle(whole):
    """First cycle of the second part: past the preamble, the checkerboard writes and SPLIT_WORD read-and-invert pairs."""
    preamble = next(index for index, cycle in enumerate(whole.cycles) if cycle.ce)
    return preamble + WORDS + 2 * SPLIT_WORD


def march_split_contents():
    """Each word's value where the first part hands over: the inverse below SPLIT_WORD."""
    return [inverse(checkerboard(word)) if word < SPLIT_WORD else checkerboard(word) for word in range(WORDS)]


ACCESS_WORD = 0x5A3C


def access():
    """A word and its inverse, read in turn so that every Q bit moves both ways."""
    pattern = Pattern("access")
    reset_and_wake(pattern)
    pattern.add(write(0, ACCESS_WORD))
    pattern.add(write(1, inverse(ACCESS_WORD)))
    pattern.add(read(0, ACCESS_WORD))
    pattern.add(read(1, inverse(ACCESS_WORD)))
    pattern.add(read(0, ACCESS_WORD))
    pattern.add(idle())
    return pattern


def retain(pattern, cycles, window=0):
    """A retention request with CE low, retention, then the wake request; the last cycles may be a window."""
    pattern.add(Cycle(ret_req=1, label="retention request"))
    pattern.add(Cycle(ret_req=1, label="retention"), cycles - window)
    if window:
        pattern.mark("window_from")
        pattern.add(Cycle(ret_req=1, label="retention"), window)
        pattern.mark("window_to")
    pattern.mark("wake")
    pattern.add(Cycle(ret_req=0, label="wake request"))


def wake(retention_cycles=4):
    """Retention between a read of the inverse word and a read of the word."""
    pattern = Pattern("wake")
    reset_and_wake(pattern)
    pattern.add(write(0, ACCESS_WORD))
    pattern.add(write(1, inverse(ACCESS_WORD)))
    pattern.add(read(1, inverse(ACCESS_WORD)))
    retain(pattern, retention_cycles)
    pattern.add(read(0, ACCESS_WORD))
    pattern.add(idle())
    return pattern


def retention(retention_cycles=35, window_cycles=25):
    """Checkerboard, a long retention with the clock running, then every word read back."""
    pattern = Pattern("iret")
    reset_and_wake(pattern)
    for word in range(WORDS):
        pattern.add(write(word, checkerboard(word)))
    retain(pattern, retention_cycles, window_cycles)
    for word in range(WORDS):
        pattern.add(read(word, checkerboard(word)))
    pattern.add(idle())
    return pattern


def power(pairs=8):
    """Alternating read and write: each write flips word 2, each read moves every Q bit."""
    pattern = Pattern("power")
    reset_and_wake(pattern)
    pattern.add(write(0, ACCESS_WORD))
    pattern.add(write(1, inverse(ACCESS_WORD)))
    pattern.add(write(2, ACCESS_WORD))
    pattern.mark("window_from")
    for pair in range(pairs):
        word = 1 if pair % 2 == 0 else 0
        pattern.add(read(word, inverse(ACCESS_WORD) if word else ACCESS_WORD))
        pattern.add(write(2, inverse(ACCESS_WORD) if pair % 2 == 0 else ACCESS_WORD))
    pattern.mark("window_to")
    pattern.add(idle())
    return pattern


def startup():
    """A write and its read after each power-up order; the deck drives RST_N, VMAX_GOOD and the supplies.

    The first order (VMAX before VDD) has its access at cycle 34, the second
    (VDD before VMAX) powers up from cycle 50 and has its access at cycle 68.
    """
    pattern = Pattern("startup", own_inputs=("rst_n", "vmax_good"))
    for first_access, mark, word in ((34, "first_access", ACCESS_WORD), (68, "second_access", inverse(ACCESS_WORD))):
        pattern.add(idle(), first_access - len(pattern.cycles))
        pattern.mark(mark)
        pattern.add(write(5, word))
        pattern.add(read(5, word))
        pattern.add(idle(), 2)
    return pattern


def rise_ns(cycle):
    """CLK rise that samples a cycle's inputs: the clock starts low for half a period."""
    return (cycle + 0.5) * PERIOD_NS


PATTERNS = {"march_first": march_first, "march_second": march_second, "access": access, "wake": wake,
            "iret": retention, "power": power, "startup": startup}
