"""Stimulus and expected outputs for the ldo_ctrl Verilator bench (tests/logic/tb_ldo_ctrl.cpp).

Usage: python3 tests/logic/gen_vectors.py OUT
Writes one line per clock period, `rst_n up keep init therm_hex frac_bits`, with `# case NAME`
lines between cases; the expected outputs come from rtl/ldo_ctrl_ref.py. The stimulus is fixed by
its seed. It exits non-zero if the stimulus fails to reach what it is meant to exercise
(saturation at both ends, each INIT, keeper steps through all four frac values, resets in the
middle of activity).
"""
import os
import random
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rtl"))
from ldo_ctrl_ref import LdoCtrlRef  # noqa: E402

SEED = 20250611


class Gen:
    def __init__(self, out):
        self.out = out
        self.rst_n, self.up, self.keep, self.init = 0, 0, 1, 20
        self.model = LdoCtrlRef(self.rst_n, self.up, self.keep, self.init)
        self.seen_counts = set()
        self.seen_fracs = set()
        self.seen_inits = set()
        self.steps = 0
        self.mid_resets = 0
        self.cycles = 0

    def case(self, name):
        self.out.write(f"# case {name}\n")

    def cycle(self, up=None, rst_n=None, keep=None, init=None):
        if up is not None:
            self.up = up
        if keep is not None:
            self.keep = keep
        if init is not None:
            self.init = init
        if rst_n is not None:
            if self.rst_n and not rst_n and self.model.frac():
                self.mid_resets += 1
            self.rst_n = rst_n
        before = len(self.model.steps)
        in_reset = self.model.sync[1] == 0
        therm, frac = self.model.cycle(self.rst_n, self.up, self.keep, self.init)
        self.steps += len(self.model.steps) > before
        count = bin(therm).count("1")
        self.seen_counts.add(count)
        self.seen_fracs.add(frac)
        if in_reset:
            self.seen_inits.add(self.init)
        self.cycles += 1
        self.out.write(f"{self.rst_n} {self.up} {self.keep} {self.init} {therm:016x} {frac:03b}\n")

    def ups(self, seq):
        for u in seq:
            self.cycle(up=u)

    def until_frac_set(self):
        for _ in range(25):                 # mode 2 steps the keeper within 22 decisions
            if self.model.frac():
                return
            self.ups(mode2(4))
        sys.exit("gen_vectors: the keeper did not step in mode 2")

    def reset(self, init, cycles=3):
        for _ in range(cycles):
            self.cycle(rst_n=0, init=init, up=0)
        self.cycle(rst_n=1)


def mode1(n, start=1):
    return [(start + k) % 2 for k in range(n)]


def mode2(n, phase=0):
    return [((k + phase) // 2) % 2 for k in range(n)]


def mode1_slips(rng, n):
    seq, d = [], 1
    while len(seq) < n:
        for _ in range(rng.randint(3, 12)):
            d ^= 1
            seq.append(d)
        seq.append(d)                       # one isolated repeat
    return seq[:n]


def bursts(rng, n):
    seq = []
    while len(seq) < n:
        kind = rng.random()
        if kind < 0.3:
            seq += [rng.randint(0, 1)] * rng.randint(3, 20)     # a slew
        elif kind < 0.55:
            seq += mode1(rng.randint(2, 30), rng.randint(0, 1))
        elif kind < 0.75:
            seq += mode2(rng.randint(4, 40), rng.randint(0, 3))
        else:
            seq += [rng.randint(0, 1) for _ in range(rng.randint(1, 20))]
    return seq[:n]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_vectors.py OUT")
    rng = random.Random(SEED)
    with open(sys.argv[1], "w") as f:
        g = Gen(f)

        g.case("power_up_reset_init20")
        g.reset(20, 4)
        g.ups([0, 0])                               # synchroniser release

        g.case("random_bursts")
        g.ups(bursts(rng, 600))

        g.case("mode1")
        g.ups(mode1(120))

        g.case("mode1_slips")
        g.ups(mode1_slips(rng, 400))

        g.case("mode2_0011")
        g.ups(mode2(160))

        g.case("mode2_0110")
        g.ups(mode2(160, 1))

        g.case("saturate_high")
        g.ups([1] * 80)
        g.case("saturate_low")
        g.ups([0] * 80)
        g.case("up_from_zero")
        g.ups([1] * 70)

        for init in (0, 1, 37, 64, 127):
            g.case(f"init_{init}")
            g.reset(init)
            g.ups(bursts(rng, 40) + mode2(60, rng.randint(0, 3)))

        g.case("keep_off_mode2")
        g.cycle(keep=0)
        g.ups(mode2(100))
        g.case("keep_on_mode2")
        g.cycle(keep=1)
        g.ups(mode2(100, 1))
        g.case("keep_off_while_frac_set")
        g.until_frac_set()
        g.cycle(keep=0)
        g.ups(mode2(20))
        g.cycle(keep=1)

        g.case("reset_in_middle")
        g.ups(mode2(40))
        g.until_frac_set()
        g.cycle(rst_n=0, init=37)                   # one period of reset
        g.cycle(rst_n=1)
        g.ups(mode2(60))
        g.until_frac_set()
        g.reset(50, 2)
        g.ups(bursts(rng, 80))

        g.case("init_changes_in_reset")
        g.cycle(rst_n=0, init=10)
        g.cycle(init=99)
        g.cycle(init=5)
        g.cycle(rst_n=1, init=6)                    # still loaded: the synchroniser holds reset
        g.cycle(init=7)
        g.ups(mode1(30))

        g.case("random_everything")
        for _ in range(1200):
            r = rng.random()
            if r < 0.01:
                g.cycle(rst_n=0, init=rng.randint(0, 127), up=rng.randint(0, 1))
            elif r < 0.03:
                g.cycle(rst_n=1, keep=rng.randint(0, 1), up=rng.randint(0, 1))
            else:
                g.cycle(rst_n=1, up=rng.randint(0, 1) if rng.random() < 0.5 else 1 - g.up)

        g.case("final_mode2")
        g.cycle(rst_n=1, keep=1)
        g.ups(mode2(120))

    problems = []
    if not {0, 64} <= g.seen_counts:
        problems.append("register did not reach both 0 and 64")
    if not {0, 1, 37, 64, 127} <= g.seen_inits:
        problems.append("not every INIT was loaded")
    if g.seen_fracs != {0, 1, 3, 7}:
        problems.append(f"frac took only {sorted(g.seen_fracs)}")
    if g.steps < 10 or g.mid_resets < 2:
        problems.append(f"{g.steps} keeper steps, {g.mid_resets} resets with frac set")
    print(f"gen_vectors: {g.cycles} cycles, {g.steps} keeper steps, {g.mid_resets} resets with "
          f"frac set, counts 0..64 reached: {len(g.seen_counts)} values")
    if problems:
        sys.exit("gen_vectors: stimulus too weak: " + "; ".join(problems))


if __name__ == "__main__":
    main()
