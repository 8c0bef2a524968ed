"""CAL's search for the sampler's trim code (dly), step by step as the logic runs it.

A reading is one sampler decision: early or not, and whether the polarity latch read the
timed state. Coarse steps go up from code 0 by CAL_COARSE_STEP to the first code whose
readings are mostly early in the timed state (a hit), the bisection keeps the lowest hit
above the highest code that read no hit, and a final check reads the code it ends on.
A hit at code 0, no hit up to DLY_TOP, or a reading of the other state at the final check
is a miss: the search starts again once, and the second miss is FAIL.
"""

import math

# the logic's calibration constants
IGNORE_CYCLES = 16
POLARITY_TIMED = 1
CAL_COARSE_STEP = 16
COARSE_DECISIONS = 8
BISECTION_DECISIONS = 32
CHECK_DECISIONS = 8
CAL_RESTARTS = 1
DLY_TOP = 127

CONSTANTS = {
    "POLARITY_TIMED": POLARITY_TIMED,
    "CAL_COARSE_STEP": CAL_COARSE_STEP,
    "COARSE_DECISIONS": COARSE_DECISIONS,
    "BISECTION_DECISIONS": BISECTION_DECISIONS,
    "CHECK_DECISIONS": CHECK_DECISIONS,
    "CAL_RESTARTS": CAL_RESTARTS,
    "DLY_TOP": DLY_TOP,
}

# The code changes at a clk75 edge, the first pulse at the new code comes after the next
# one, and its decision reaches the sequencer two clk75 cycles later; the rest come two a
# clk75 cycle.
FIRST_DECISION_75 = 3

COARSE, BISECTION, CHECK = "coarse", "bisection", "check"
FOUND, FAIL = "found", "fail"


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return value


def step_cycles(decisions, ignored=0):
    """Reference cycles from a code change to the clk75 edge that takes the step's last decision."""
    return 2 * (FIRST_DECISION_75 + math.ceil((ignored + decisions - 1) / 2))


class Search:
    """CAL as the logic runs it: told each reading, it gives the code to read next.

    coarse, bisection and check are the readings a step of each kind counts (the logic's
    8, 32 and 8; an ngspice run that decides the same way every time needs one). A step
    reads a hit when more than half of its readings are early in the timed state."""

    def __init__(self, coarse=COARSE_DECISIONS, bisection=BISECTION_DECISIONS, check=CHECK_DECISIONS,
                 restarts=CAL_RESTARTS):
        self.decisions = {COARSE: _count(coarse, "coarse"), BISECTION: _count(bisection, "bisection"),
                          CHECK: _count(check, "check")}
        if isinstance(restarts, bool) or not isinstance(restarts, int) or restarts < 0:
            raise ValueError(f"restarts must be a count, got {restarts!r}")
        self.restarts_allowed = restarts
        self.restarts = 0
        self.misses = []
        self.steps = []
        self.cycles = 0
        self.end = None
        self.final = None
        self._attempt()

    def _attempt(self):
        self.kind = COARSE
        self.code = 0
        self.low = 0
        self.high = None
        self.first = True
        self._clear()

    def _clear(self):
        self.taken = 0
        self.hits = 0
        self.other = False

    @property
    def needed(self):
        """Readings that the present step still needs."""
        return self.decisions[self.kind] - self.taken

    def tell(self, early, timed):
        """One reading at the present code; returns the code to read next (None at the end)."""
        if self.end is not None:
            raise RuntimeError(f"the search has ended ({self.end})")
        if not all(isinstance(value, (bool, int)) and value in (0, 1) for value in (early, timed)):
            raise ValueError(f"a reading is two bits, got early {early!r} and timed {timed!r}")
        self.taken += 1
        if not timed:
            self.other = True
        elif early:
            self.hits += 1
        if self.taken == self.decisions[self.kind]:
            self._finish()
        return None if self.end is not None else self.code

    def _finish(self):
        decisions = self.decisions[self.kind]
        hit = 2 * self.hits > decisions
        self.cycles += step_cycles(decisions, IGNORE_CYCLES if self.first else 0)
        self.steps.append((self.kind, self.code, hit, self.other))
        self.first = False

        if self.kind == COARSE:
            if hit and self.code == 0:
                return self._miss("code 0 reads early in the timed state: the turn lies below the trim")
            if not hit and self.code == DLY_TOP:
                return self._miss(f"no code up to {DLY_TOP} reads early in the timed state")
            if not hit:
                self.low = self.code
                self.code = min(self.code + CAL_COARSE_STEP, DLY_TOP)
                return self._clear()
            self.high = self.code
            self.kind = BISECTION
        elif self.kind == BISECTION:
            if hit:
                self.high = self.code
            else:
                self.low = self.code
        else:
            if self.other:
                return self._miss(f"the final code {self.code} reads the other state")
            self.end, self.final = FOUND, self.code
            return None

        if self.high - self.low == 1:
            self.kind, self.code = CHECK, self.high
        else:
            self.code = (self.low + self.high) // 2
        self._clear()

    def _miss(self, reason):
        self.misses.append(reason)
        if self.restarts == self.restarts_allowed:
            self.end = FAIL
            return None
        self.restarts += 1
        self._attempt()


def run(reading, **options):
    """The whole search on a decision map: reading(code) gives (early, timed)."""
    search = Search(**options)
    while search.end is None:
        search.tell(*reading(search.code))
    return search


def turn_map(first_early):
    """Readings of a ring whose timing decision turns to early at code first_early, in the
    timed state at every code."""
    return lambda code: (int(code >= first_early), 1)


def longest(**options):
    """(first early code, search) of the longest search over every turn the trim can bracket."""
    runs = {code: run(turn_map(code), **options) for code in range(1, DLY_TOP + 1)}
    code = max(runs, key=lambda key: (runs[key].cycles, key))
    return code, runs[code]
