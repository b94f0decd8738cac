"""Reference model of ldo_ctrl, one clock period at a time."""

UNITS = 64
HOLD = 4
WIN = 16
ESC_SLIPS = 3
ESC_EVERY = 4
WORD_MAX = 23
SLIP_STEP = 1
ESC_OUT = 8
EV_PERIOD = 4


class LdoCtrlRef:
    """The register is a count of units on; the keeper keeps its window and its escape as lists.

    One call of `cycle` is one clock period: the rising edge with the previous period's RST_N,
    KEEP, INIT and FINE_INIT (at power-up, those given here), then the new period's values of
    those (RST_N = 0 asserts the reset and clears the register and the word at once), then UP and
    UP2, then the falling edge.
    """

    def __init__(self, rst_n=0, keep=0, init=0, fine_init=0):
        # power-up: every flop at 0, so the synchroniser holds the internal reset
        self.sync = [0, 0]
        self.levels = (rst_n, keep, init, fine_init)
        self.count = 0
        self.word = 0
        self._clear_falling()
        self._clear_keeper()
        self.hold = 0
        self.ev2_mid = 0

        # what the stimulus reached, for the vector generator
        self.slips = 0
        self.warnings = 0
        self.escapes = 0
        self.escape_exits = 0
        self.escape_steps = 0
        self.wraps = 0
        self.carries = 0
        self.borrows = 0
        self.dropped_borrows = 0       # borrows asked whose next cycle could not take them
        self.run_unders = 0            # words asked below 0 in a run, which ask no borrow
        self.escape_unders = 0         # the same in the escape
        self.gated_warnings = 0        # warnings in the escape that did not count
        self.pair_slips = 0            # slips two cycles after a repeat, which do not step
        self.word_changes = []         # (decision, word) since the last release
        self.escape_log = []           # (decision, 1 on / 0 off) since the last release
        self.decision = 0              # decisions applied since the last release

    def _clear_falling(self):
        self.up_q = 0
        self.up2_q = 0
        self.ev_q = 0
        self.ev2 = 0
        self.phase = 0

    def _clear_keeper(self):
        self.window = []               # slip flags of the cycles in the slip window
        self.escape = False
        self.since_tick = []           # slip flags of the escape cycles since the last tick
        self.clean = 0
        self.last = [1, 0]             # the two last decisions, older first
        self.carry_p = False           # a carry waiting for the next cycle decided DOWN
        self.borrow_p = False          # a borrow asked in the last cycle
        self.pair_p = False            # the decision two back repeated the one before it

    def in_reset(self):
        return self.sync[1] == 0

    def cycle(self, rst_n, up, up2, keep, init, fine_init):
        """One clock period; returns (count, word, ev2) at its end. The register and the word
        do not move on the falling edge; ev2 before it is left in ev2_mid."""
        self._rising()
        self.levels = (rst_n, keep, init, fine_init)
        if not rst_n:
            self.sync = [0, 0]
            self.count = 0
            self.word = 0
        if self.in_reset():
            self._clear_falling()
        self.ev2_mid = self.ev2
        if not self.in_reset():
            self._falling(up, up2, keep)
        return self.count, self.word, self.ev2

    def _rising(self):
        rst_n, keep, init, fine_init = self.levels
        if self.in_reset():
            # RST_N still low holds the register and the word clear
            self.count = min(init, UNITS) if rst_n else 0
            self.word = min(fine_init, WORD_MAX) if rst_n else 0
            self.hold = HOLD
            self._clear_keeper()
            self.word_changes = []
            self.escape_log = []
            self.decision = 0
        else:
            skip = self._keeper(keep)
            self._register(skip)
        if rst_n:
            self.sync = [1, self.sync[0]]

    def _falling(self, up, up2, keep):
        self.up_q = up
        self.up2_q = up2
        self.ev_q = self.ev2
        self.ev2 = int(bool(keep) and self.phase < 2)
        self.phase = (self.phase + 1) % EV_PERIOD

    def _register(self, skip):
        if skip:
            return
        if self.up_q:
            self.count = min(self.count + 1, UNITS)
        else:
            self.count = max(self.count - 1, 0)

    def _keeper(self, keep):
        d = self.up_q
        self.decision += 1
        active = bool(keep) and self.hold == 0
        self.hold = max(self.hold - 1, 0)

        # a repeat right after a toggle is a slip; a third equal decision is not
        repeat_p = self.last[1] == self.last[0]
        slip = d == self.last[1] != self.last[0]
        self.last = [self.last[1], d]
        warn = bool(self.ev_q) and self.up2_q == d
        self.slips += slip
        self.warnings += warn

        # in the escape a warning counts only when the two decisions before its cycle toggled;
        # a slip two cycles after a repeat (0011, or 11100 after a run) does not step the word
        warn_k = warn and not (self.escape and repeat_p)
        slip_k = slip and not self.pair_p
        self.pair_p = repeat_p
        self.gated_warnings += warn and not warn_k
        self.pair_slips += slip and not slip_k

        # slip window, and entry into the escape
        window = self.window + [slip]
        esc_on = active and not self.escape and min(sum(window), 3) >= ESC_SLIPS
        esc_off = self.escape and not slip and self.clean >= ESC_OUT - 1
        if not active or len(window) == WIN or esc_on:
            window = []

        # escape ticks every ESC_EVERY escape cycles; a tick steps if the cycles since saw a slip
        step = False
        if self.escape:
            self.since_tick.append(slip)
            if len(self.since_tick) == ESC_EVERY:
                step = any(self.since_tick)
                self.since_tick = []
        else:
            self.since_tick = []

        # the word steps away from a warning's side, and outside the escape toward a slip's side
        delta = warn_k + (SLIP_STEP if slip_k and not self.escape else 0)
        word_t = self.word + delta if d else self.word - delta
        word = min(max(word_t, 0), WORD_MAX)
        # outside the escape a word asked above its top trades 16 sixteenths for one unit of the
        # register on the next cycle decided DOWN, where the register holds
        norm = active and not self.escape
        carry_now = norm and self.carry_p and not d and word >= 16
        if carry_now:
            word -= 16
            self.carries += 1
        self.carry_p = norm and d and (word_t > WORD_MAX or self.carry_p)
        # outside the escape a word asked below 0 outside a run borrows 16 sixteenths from the
        # register on the next cycle, if that one is decided UP with a unit on; the register holds
        borrow_now = norm and self.borrow_p and d and self.count > 0
        if borrow_now:
            word += 16
            self.borrows += 1
        self.dropped_borrows += self.borrow_p and not borrow_now
        under = word_t < 0
        self.borrow_p = norm and not d and under and not repeat_p
        self.run_unders += norm and under and repeat_p
        self.escape_unders += active and self.escape and under
        if step:
            word = 0 if word == WORD_MAX else word + 1
        if active:
            if step:
                self.escape_steps += 1
                self.wraps += word == 0
            if word != self.word:
                self.word_changes.append((self.decision, word))
            self.word = word

        escape = False if not active else (True if esc_on else (False if esc_off else self.escape))
        if escape != self.escape:
            self.escape_log.append((self.decision, int(escape)))
            self.escapes += escape
            self.escape_exits += not escape
        self.escape = escape
        self.window = window
        self.clean = 0 if slip else min(self.clean + 1, 15)
        return carry_now or borrow_now

    # outputs
    def therm(self):
        return (1 << self.count) - 1

    def quarter(self):
        return sum(1 << i for i in range(5) if self.word // 4 > i)

    def fine(self):
        return self.word % 4
