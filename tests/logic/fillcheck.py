"""Reference rules of the fill decoder and the code slew, read back from the outputs alone."""

MIRRORED_ORDER = [0, 15, 14, 1, 2, 13, 12, 3, 4, 11, 10, 5, 6, 9, 8, 7]
CODES = 128

# Gray selects
SELECT_A = {2: 0b00, 4: 0b01, 6: 0b11, 8: 0b10}
SELECT_B = {1: 0b00, 3: 0b01, 5: 0b11, 7: 0b10}
TAP_A = {value: tap for tap, value in SELECT_A.items()}
TAP_B = {value: tap for tap, value in SELECT_B.items()}


class FillError(ValueError):
    pass


def pair(code):
    """(earlier tap, later tap, weight) of a code, t9 wrapping to t1."""
    interval, weight = divmod(code, 16)
    return interval + 1, (interval + 1) % 8 + 1, weight


def on_b(index, state):
    """Whether cell index in physical state state steers to mux B (odd cells have B on the left)."""
    return bool(state) != bool(index % 2)


def expected(code, mode):
    """(sel_a, sel_b, cells) of a code in fill mode 0 (mirrored) or 1 (in-order)."""
    earlier, later, weight = pair(code)
    selects = {}
    for tap in (earlier, later):
        if tap % 2 == 0:
            selects["a"] = SELECT_A[tap]
        else:
            selects["b"] = SELECT_B[tap]
    filled = MIRRORED_ORDER[:weight] if mode == 0 else list(range(weight))
    cells = []
    for index in range(16):
        tap = later if index in filled else earlier
        cells.append(int((tap % 2 == 1) != bool(index % 2)))
    return selects["a"], selects["b"], cells


def loads(cells):
    """(cells on A, cells on B)."""
    on_mux_b = sum(on_b(index, state) for index, state in enumerate(cells))
    return 16 - on_mux_b, on_mux_b


def cell_taps(sel_a, sel_b, cells):
    if sel_a not in TAP_A or sel_b not in TAP_B or len(cells) != 16 or set(cells) - {0, 1}:
        raise FillError(f"unreadable outputs {sel_a} {sel_b} {cells}")
    return [TAP_B[sel_b] if on_b(index, state) else TAP_A[sel_a] for index, state in enumerate(cells)]


def decode(sel_a, sel_b, cells, mode):
    """The code that the outputs apply, or FillError when they match no code of the mode."""
    taps = cell_taps(sel_a, sel_b, cells)
    used = sorted(set(taps))
    if len(used) == 1:
        code = 16 * (used[0] - 1)
    else:
        first, second = used
        earlier = second if (first, second) == (1, 8) else first
        later = earlier % 8 + 1
        if {earlier, later} != {first, second}:
            raise FillError(f"cells on taps {first} and {second}, which are not adjacent")
        code = 16 * (earlier - 1) + taps.count(later)
    want_a, want_b, want_cells = expected(code, mode)
    count_a, count_b = loads(cells)
    if want_cells != list(cells) or (count_a and want_a != sel_a) or (count_b and want_b != sel_b):
        raise FillError(f"outputs {sel_a} {sel_b} {list(cells)} are no code of fill mode {mode}")
    return code


def step(code, target):
    """The code one slew step from code toward target, upward when both ways are equal."""
    distance = (target - code) % CODES
    if distance == 0:
        return code
    return (code + 1) % CODES if distance <= CODES // 2 else (code - 1) % CODES


class SlewChecker:
    """Checks the outputs cycle by cycle against the selection and slew rules.

    Every cycle's outputs must be a code of the fill mode. A mux whose select
    changes must carry no cell in that cycle or the one before. The applied code
    moves at most one step a cycle toward the phase register, and a code at an
    interval boundary that the slew passes through is held at least two cycles.
    """

    def __init__(self, mode=0):
        self.mode = mode
        self.previous = None        # (sel_a, sel_b, loads) of the last cycle
        self.codes = []             # applied code of every cycle
        self.failures = []
        self.cycle = 0

    def fail(self, message):
        self.failures.append(f"cycle {self.cycle}: {message}")

    def add(self, sel_a, sel_b, cells, target):
        try:
            cell_taps(sel_a, sel_b, cells)
        except FillError as error:
            self.fail(str(error))
            self.codes.append(None)
            self.previous = None
            self.cycle += 1
            return None
        try:
            code = decode(sel_a, sel_b, cells, self.mode)
        except FillError as error:
            self.fail(str(error))
            code = None
        now = loads(cells)

        if self.previous is not None:
            before_a, before_b, before = self.previous
            for mux, changed, index in (("A", sel_a != before_a, 0), ("B", sel_b != before_b, 1)):
                if changed and (now[index] or before[index]):
                    self.fail(f"mux {mux} switched while it carried {before[index]} then {now[index]} cells")

        if code is not None and self.codes and self.codes[-1] is not None:
            last = self.codes[-1]
            if code not in (last, step(last, target)):
                self.fail(f"code moved from {last} to {code} with the phase register at {target}")

        self.codes.append(code)
        self.previous = (sel_a, sel_b, now)
        self.cycle += 1
        return code

    def boundary_holds(self):
        """Failures for interval boundaries passed through in a single cycle."""
        failures = []
        codes = self.codes
        index = 1
        while index < len(codes):
            code = codes[index]
            if code is None or code % 16 or codes[index - 1] is None:
                index += 1
                continue
            end = index
            while end + 1 < len(codes) and codes[end + 1] == code:
                end += 1
            if end + 1 < len(codes) and codes[end + 1] is not None:
                entered, left = codes[index - 1], codes[end + 1]
                passed = entered != code and left != code and entered != left
                if passed and end == index:
                    failures.append(f"cycle {index}: boundary code {code} held one cycle between {entered} and {left}")
            index = end + 1
        return failures
