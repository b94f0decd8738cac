"""Known-answer test of the controller's reference model (rtl/ldo_ctrl_ref.py).

Usage: python3 tests/logic/test_ref.py tests/cases/ldo_ctrl_known.txt
Prints one line per case and `ref_failures = N`; exits non-zero on any failure or on a file that
cannot be read. Also a unittest test case (the same cases), for unittest discovery.
"""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rtl"))
from ldo_ctrl_ref import LdoCtrlRef  # noqa: E402


def decisions(field):
    out = []
    for tok in field.split():
        if tok == "-":
            continue
        pat, _, n = tok.partition("*")
        if not pat or set(pat) - {"0", "1"}:
            raise ValueError(f"bad decisions token {tok!r}")
        out += [int(c) for c in pat] * (int(n) if n else 1)
    return out


def run_case(init, keep, seq):
    m = LdoCtrlRef(0, 0, keep, init)
    for _ in range(3):                          # reset held for three periods
        m.cycle(0, 0, keep, init)
    m.cycle(1, 0, keep, init)                   # release; the synchroniser takes two edges
    m.cycle(1, 0, keep, init)
    for d in seq + [0]:                         # each UP is decided at the next rising edge
        therm, frac = m.cycle(1, d, keep, init)
    # the trailing 0 is captured but not yet decided
    return therm, frac, m.steps


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases",
                     "ldo_ctrl_known.txt")


def check(path, out=print):
    """Runs every case in `path`; returns (cases, failures)."""
    cases = 0
    failures = 0
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            name, init, keep, seq, count, frac, steps = [x.strip() for x in line.split("|")]
            seq = decisions(seq)
            exp_steps = [] if steps == "-" else [int(x) for x in steps.split(",")]
            therm, got_frac, got_steps = run_case(int(init), int(keep), seq)
            got_count = bin(therm).count("1")
            if therm != (1 << got_count) - 1:
                got_count = -1                      # not a thermometer
            ok = (got_count == int(count) and format(got_frac, "03b") == frac
                  and got_steps == exp_steps)
            cases += 1
            failures += not ok
            out(f"{'ok  ' if ok else 'FAIL'} {name}: count {got_count} (expected {count}), "
                f"frac {got_frac:03b} ({frac}), steps {got_steps} ({exp_steps})")
    return cases, failures


class KnownAnswers(unittest.TestCase):
    def test_known_answers(self):
        lines = []
        cases, failures = check(CASES, lines.append)
        self.assertGreater(cases, 0)
        self.assertEqual(failures, 0, "\n".join(lines))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: test_ref.py CASES")
    cases, failures = check(sys.argv[1])
    if cases == 0:
        sys.exit("test_ref: no cases read")
    print(f"ref_failures = {failures}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
