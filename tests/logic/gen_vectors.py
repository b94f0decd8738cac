"""Stimulus and expected outputs of the ldo_ctrl Verilator bench, from the reference model."""
import copy
import os
import random
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rtl"))
from ldo_ctrl_ref import WORD_MAX, LdoCtrlRef  # noqa: E402

SEED = 20250611

# ideal loop after a load drop, in units of Iu and of Iu*T/C
DROP_LOAD = 1.8       # 0.1 mA over a 55 uA unit
DROP_LEAD = 2.3       # z = R_z*C_main/T
DROP_PHASE = 0.25     # second evaluation, fraction of the period
DROP_CEILING = 110.0  # VOUT stops near VIN, 0.3 V above VREF
DROP_TARGET = 5       # word that holds mode 1 at that load with the register at 0


class Gen:
    def __init__(self, out):
        self.out = out
        self.rst_n, self.keep, self.init, self.fine_init = 0, 1, 20, 8
        self.up, self.up2 = 0, 0
        self.model = LdoCtrlRef(self.rst_n, self.keep, self.init, self.fine_init)
        self.cycles = 0
        self.counts = set()
        self.inits = set()
        self.fine_inits = set()
        self.pulsed = 0
        self.mid_resets = 0
        self.problems = []
        self.case_name = None
        self.case_words = []
        self.case_ev2 = []

    def case(self, name):
        self.out.write(f"# case {name}\n")
        self.case_name = name
        self.case_words = []
        self.case_ev2 = []

    def aim(self, ok, what):
        if not ok:
            self.problems.append(f"{self.case_name}: {what}")

    def cycle(self, up=None, up2=None, pulse=0, rst_n=None, keep=None, init=None,
              fine_init=None):
        if up is not None:
            self.up = up
        self.up2 = (1 - self.up) if up2 is None else up2
        if keep is not None:
            self.keep = keep
        if init is not None:
            self.init = init
        if fine_init is not None:
            self.fine_init = fine_init
        if rst_n is not None:
            if self.rst_n and not rst_n and self.model.word != min(self.fine_init, WORD_MAX):
                self.mid_resets += 1
            self.rst_n = rst_n
        if self.model.in_reset():
            self.inits.add(self.init)
            self.fine_inits.add(self.fine_init)
        m = self.model
        count, word, ev2 = m.cycle(self.rst_n, self.up, self.up2, self.keep, self.init,
                                   self.fine_init)
        self.counts.add(count)
        self.case_words.append(word)
        self.case_ev2.append(ev2)
        self.pulsed += pulse
        self.cycles += 1
        self.out.write(f"{self.rst_n} {self.up} {self.up2} {pulse} {self.keep} {self.init} "
                       f"{self.fine_init} {m.therm():016x} {m.quarter():05b} {m.fine():02b} "
                       f"{m.ev2_mid} {ev2}\n")

    def ups(self, seq, up2=None):
        """UP from seq; UP2 the complement of UP (no warning), or from up2."""
        for k, u in enumerate(seq):
            self.cycle(up=u, up2=None if up2 is None else up2[k])

    def reset(self, init, fine_init, cycles=3, keep=None):
        for _ in range(cycles):
            self.cycle(rst_n=0, up=0, init=init, fine_init=fine_init, keep=keep)
        self.cycle(rst_n=1)
        self.cycle(rst_n=1)
        self.case_words = []            # a case's aims look at what follows its reset
        self.case_ev2 = []


def mode1(n, start=1):
    return [(start + k) % 2 for k in range(n)]


def mode2(n, phase=0):
    return [((k + phase) // 2) % 2 for k in range(n)]


def bursts(rng, n):
    seq = []
    while len(seq) < n:
        kind = rng.random()
        if kind < 0.3:
            seq += [rng.randint(0, 1)] * rng.randint(3, 20)
        elif kind < 0.55:
            seq += mode1(rng.randint(2, 30), rng.randint(0, 1))
        elif kind < 0.75:
            seq += mode2(rng.randint(4, 40), rng.randint(0, 3))
        else:
            seq += [rng.randint(0, 1) for _ in range(rng.randint(1, 20))]
    return seq[:n]


def second(rng, seq):
    """UP2 mostly the complement of UP, now and then equal to it or random."""
    out = []
    for u in seq:
        r = rng.random()
        out.append(u if r < 0.2 else rng.randint(0, 1) if r < 0.3 else 1 - u)
    return out


def floor_walk(g, rng, cycles):
    """Mode 1 warned in its DOWN cycles, so the word falls to 0 and borrows; near 0 a slip
    followed by UP or by DOWN, or a run of DOWNs. Runs of UP keep units on."""
    m = g.model
    start = len(g.case_words)
    while len(g.case_words) - start < cycles:
        seq = mode1(rng.randint(2, 8), 1 - g.up)
        if seq[-1]:
            seq.append(0)
        if m.count < 8:
            seq += [1] * rng.randint(3, 10)
        elif m.word < 2:
            kind = rng.random()
            if kind < 0.3:
                seq += [0, 1]
            elif kind < 0.6:
                seq += [0, 0, 1]
            else:
                seq += [0] * rng.randint(4, 10) + [1]
        g.ups(seq, [0] * len(seq))


def load_drop(g, cycles):
    """Closes an ideal loop around the model after the load falls to DROP_LOAD."""
    m = g.model
    charge, last_current = 0.0, 0.0
    for _ in range(cycles):
        up = int(charge + DROP_LEAD * last_current < 0)
        count, word, _ = copy.deepcopy(m).cycle(1, up, 0, g.keep, g.init, g.fine_init)
        current = count + 2.0 * up + word / 16.0 - DROP_LOAD
        up2 = int(charge + (DROP_PHASE + DROP_LEAD) * current < 0)
        g.cycle(up=up, up2=up2)
        charge = min(charge + current, DROP_CEILING)
        last_current = current


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_vectors.py OUT")
    rng = random.Random(SEED)
    with open(sys.argv[1], "w") as f:
        g = Gen(f)
        m = g.model

        g.case("power_up_reset")
        g.reset(20, 8, 4)
        g.aim(m.count == 20 and m.word == 8 and m.sync == [1, 0], "reset did not load 20 and 8")

        g.case("random_bursts")
        seq = bursts(rng, 600)
        g.ups(seq, second(rng, seq))
        g.aim(m.slips > 20 and m.warnings > 20, "too few slips or warnings")

        g.case("mode1_steady")
        g.reset(30, 10)
        g.ups(mode1(160))
        g.aim(set(g.case_words) == {10}, "the word moved")

        g.case("warn_up")
        g.ups(mode1(40), [1] * 40)
        g.aim(g.case_words[-1] > 10 and g.case_words == sorted(g.case_words), "no rise")
        g.case("warn_down")
        top = m.word
        g.ups(mode1(80), [0] * 80)
        g.aim(g.case_words[-1] < top and g.case_words == sorted(g.case_words, reverse=True),
              "no fall")

        g.case("slip_up")
        g.reset(30, 10)
        g.ups(mode1(11) + [1] + mode1(12, 0))
        g.aim(g.case_words[-1] == 11, "the word did not step up once")
        g.case("slip_down")
        g.ups(mode1(11, 0) + [0] + mode1(12))
        g.aim(g.case_words[-1] == 10, "the word did not step down once")

        g.case("escape_in_out")
        g.reset(30, 10)
        escapes, exits = m.escapes, m.escape_exits
        g.ups(mode1(8) + mode2(9, 2) + mode1(30))
        g.aim(m.escapes == escapes + 1 and m.escape_exits == exits + 1 and not m.escape,
              "the escape was not entered and left")

        # at 0 units the register cannot hold one lower, so the word holds at 0
        g.case("word_floor")
        g.reset(0, 2)
        dropped = m.dropped_borrows
        g.ups(mode1(60), [0] * 60)
        g.aim(g.case_words[-30:] == [0] * 30 and m.dropped_borrows > dropped,
              "the word did not hold at 0")
        # below 0, outside a run, the word borrows 16 sixteenths from the register on the next
        # cycle if it is decided UP with a unit on, where the register holds
        g.case("word_borrow")
        g.reset(30, 2)
        borrows = m.borrows
        counts = []
        for k in range(160):
            g.cycle(up=mode1(1, k)[0], up2=0)
            counts.append(m.count)
        g.aim(m.borrows > borrows and min(g.case_words) == 0 and max(g.case_words) >= 16,
              "the word did not borrow at 0")
        g.aim(max(counts[-20:]) < 30, "the register did not step down through the borrows")
        g.case("borrow_walk")
        g.reset(12, 4)
        borrows, dropped, unders = m.borrows, m.dropped_borrows, m.run_unders
        floor_walk(g, rng, 2000)
        g.aim(m.borrows >= borrows + 10 and m.dropped_borrows >= dropped + 10
              and m.run_unders >= unders + 10, "too few borrows, dropped borrows or runs at 0")
        # d14 warns the word down to 0; the slip of d15 asks a borrow and starts the escape, so
        # the borrow is dropped; d19 and d23 warn below 0 in the escape, d23 in its last cycle,
        # and the UP of d24 takes no borrow
        g.case("borrow_escape")
        g.reset(30, 0)
        borrows, dropped, unders = m.borrows, m.dropped_borrows, m.escape_unders
        seq = mode1(7) + [0, 1, 1, 0, 0, 1, 0, 0] + mode1(13)
        up2 = [1 - u for u in seq]
        for d in (14, 19, 23):
            up2[d - 1] = seq[d - 1]
        g.ups(seq, up2)
        g.aim(m.borrows == borrows and m.dropped_borrows == dropped + 1
              and m.escape_unders == unders + 2 and m.escape_log == [(15, 1), (23, 0)],
              "a borrow in or at the escape")
        # above its top the word carries 16 sixteenths into the register on the next cycle
        # decided DOWN, where the register holds
        g.case("word_carry")
        g.reset(30, 20)
        carries = m.carries
        counts = []
        for k in range(160):
            g.cycle(up=mode1(1, k)[0], up2=1)
            counts.append(m.count)
        g.aim(m.carries > carries and max(g.case_words) <= WORD_MAX and min(g.case_words) <= 8,
              "the word did not carry at its top")
        g.aim(max(counts) > 32, "the register did not step up through the carries")
        g.case("escape_wraps")
        g.reset(30, 22)
        wraps = m.wraps
        g.ups(mode1(8, 0) + mode2(40, 2) + mode1(30))
        g.aim(m.wraps > wraps and not m.escape, "no wrap in the escape")

        # a 1100 state whose period is the second evaluations' own, warned in its first DOWN
        # cycle: in the escape those warnings come after a repeat, so the ticks step the word up
        g.case("escape_1100_warned")
        g.reset(30, 10)
        gated = m.gated_warnings
        seq = mode1(8) + mode2(40, 2) + mode1(16)
        up2 = [1 - u for u in seq]
        for k in range(8 + 2, 48, 4):
            up2[k] = seq[k]
        g.ups(seq, up2)
        g.aim(m.word >= 16 and m.gated_warnings > gated and not m.escape,
              "the escape did not step the word up through the warnings")

        g.case("keep_off")
        g.reset(30, 13, keep=0)
        seq = bursts(rng, 300)
        g.ups(seq, second(rng, seq))
        g.aim(set(g.case_words) == {13} and set(g.case_ev2) == {0}, "the word moved or ev2 rose")
        g.case("keep_off_after_steps")
        g.cycle(keep=1)
        seq = bursts(rng, 200)
        g.ups(seq, second(rng, seq))
        g.cycle(keep=0)
        held = m.word
        g.ups(seq, second(rng, seq))
        g.aim(held != 13 and set(g.case_words[-200:]) == {held}
              and set(g.case_ev2[-200:]) == {0}, "the word was not held")
        g.cycle(keep=1)

        # UP2 pulses around both edges (design review R18): the register must follow UP alone
        g.case("up2_pulses")
        g.reset(30, 12)
        for k in range(400):
            if k == 200:
                g.cycle(keep=0)
            u = mode1(1, k)[0] if k % 50 < 30 else rng.randint(0, 1)
            g.cycle(up=u, up2=rng.randint(0, 1), pulse=1)
        g.cycle(keep=1)

        g.case("load_drop")
        g.reset(30, 20)
        load_drop(g, 400)
        changes = m.word_changes
        down = [d for d, w in changes if w <= DROP_TARGET]
        g.aim(bool(down), "the word did not come down")
        drop = (changes[0] if changes else None, down[0] if down else None,
                min(w for d, w in changes) if changes else m.word, m.word, list(m.escape_log))

        g.case("saturate_high")
        g.ups([1] * 80)
        g.case("saturate_low")
        g.ups([0] * 80)
        g.case("up_from_zero")
        g.ups([1] * 70)

        for init, fine_init in ((0, 0), (1, 5), (37, 23), (64, 24), (127, 31)):
            g.case(f"init_{init}_fine_{fine_init}")
            g.reset(init, fine_init)
            g.aim(m.count == min(init, 64) and m.word == min(fine_init, WORD_MAX),
                  "INIT or FINE_INIT not loaded")
            seq = bursts(rng, 40) + mode2(60, rng.randint(0, 3))
            g.ups(seq, second(rng, seq))

        g.case("reset_in_middle")
        seq = bursts(rng, 100)
        g.ups(seq, second(rng, seq))
        g.cycle(rst_n=0, init=37, fine_init=3)          # one period of reset
        g.cycle(rst_n=1)
        seq = mode2(100)
        g.ups(seq, second(rng, seq))
        g.reset(50, 17, 2)
        seq = bursts(rng, 80)
        g.ups(seq, second(rng, seq))

        g.case("init_changes_in_reset")
        g.cycle(rst_n=0, init=10, fine_init=1)
        g.cycle(init=99, fine_init=30)
        g.cycle(init=5, fine_init=4)
        g.cycle(rst_n=1, init=6, fine_init=6)           # the synchroniser still holds reset
        g.cycle(init=7, fine_init=7)
        g.ups(mode1(30))

        g.case("random_everything")
        for _ in range(3000):
            r = rng.random()
            up2, pulse = rng.randint(0, 1), int(rng.random() < 0.1)
            if r < 0.01:
                g.cycle(rst_n=0, init=rng.randint(0, 127), fine_init=rng.randint(0, 31),
                        up=rng.randint(0, 1), up2=up2, pulse=pulse)
            elif r < 0.03:
                g.cycle(rst_n=1, keep=int(rng.random() < 0.8), up=rng.randint(0, 1), up2=up2,
                        pulse=pulse)
            else:
                up = rng.randint(0, 1) if rng.random() < 0.3 else 1 - g.up
                g.cycle(rst_n=1, up=up, up2=up2 if rng.random() < 0.3 else 1 - up, pulse=pulse)

        g.case("final_mode1")
        g.cycle(rst_n=1, keep=1)
        g.ups(mode1(120))

    if not {0, 64} <= g.counts:
        g.problems.append("the register did not reach both 0 and 64")
    if not {0, 1, 37, 64, 127} <= g.inits or not {0, 23, 24, 31} <= g.fine_inits:
        g.problems.append("not every INIT and FINE_INIT was loaded")
    if m.gated_warnings < 10 or m.pair_slips < 50:
        g.problems.append(f"{m.gated_warnings} warnings after a repeat in the escape, "
                          f"{m.pair_slips} slips two cycles after a repeat")
    if m.escapes < 3 or m.escape_steps < 5 or g.mid_resets < 2:
        g.problems.append(f"{m.escapes} escapes, {m.escape_steps} escape steps, "
                          f"{g.mid_resets} resets with the word moved")
    if m.borrows < 20 or m.dropped_borrows < 20 or m.run_unders < 20 or m.escape_unders < 2:
        g.problems.append(f"{m.borrows} borrows, {m.dropped_borrows} dropped, "
                          f"{m.run_unders} words below 0 in a run, {m.escape_unders} in the escape")
    if g.pulsed < 400:
        g.problems.append(f"{g.pulsed} cycles with UP2 pulses")
    print(f"gen_vectors: {g.cycles} cycles, {m.slips} slips ({m.pair_slips} after a repeat), "
          f"{m.warnings} warnings ({m.gated_warnings} after a repeat in the escape), "
          f"{m.escapes} escapes, {m.escape_steps} escape steps, {m.wraps} wraps, "
          f"{m.carries} carries, {m.borrows} borrows ({m.dropped_borrows} dropped, "
          f"{m.run_unders} words below 0 in a run, {m.escape_unders} in the escape), "
          f"{g.mid_resets} resets with the word moved, {g.pulsed} cycles with UP2 pulses")
    print(f"load_drop: first word change (decision, word) {drop[0]}, word {DROP_TARGET} or "
          f"below from decision {drop[1]}, lowest {drop[2]}, last {drop[3]}, escape {drop[4]}")
    if g.problems:
        sys.exit("gen_vectors: stimulus too weak: " + "; ".join(g.problems))


if __name__ == "__main__":
    main()
