"""Known-answer test of the controller's reference model: prints `ref_failures = N`."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "rtl"))
from ldo_ctrl_ref import LdoCtrlRef  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cases",
                     "ldo_ctrl_known.txt")


def decisions(field):
    out = []
    for token in field.split():
        pattern, _, n = token.partition("*")
        if not pattern or set(pattern) - {"0", "1"}:
            raise ValueError(f"bad decisions token {token!r}")
        out += [int(c) for c in pattern] * (int(n) if n else 1)
    return out


def second_decisions(field, ups):
    if field == "~":
        return [1 - d for d in ups]
    if field == "=":
        return list(ups)
    out = decisions(field)
    if len(out) != len(ups):
        raise ValueError(f"{len(out)} second decisions against {len(ups)} decisions")
    return out


def run_case(init, fine_init, keep, ups, up2s):
    m = LdoCtrlRef(0, keep, init, fine_init)
    for _ in range(3):
        m.cycle(0, 0, 0, keep, init, fine_init)
    for _ in range(2):                          # the synchroniser releases on the next edge
        m.cycle(1, 0, 0, keep, init, fine_init)
    if m.sync != [1, 0]:
        raise RuntimeError("the synchroniser is not one edge from release")
    for up, up2 in zip(ups, up2s):
        m.cycle(1, up, up2, keep, init, fine_init)
    m.cycle(1, 0, 0, keep, init, fine_init)     # applies the last decision
    return m


def parse_changes(field):
    if field == "-":
        return []
    return [tuple(int(x) for x in item.split(":")) for item in field.split()]


def parse_escape(field):
    if field == "-":
        return []
    log = []
    for span in field.split():
        on, _, off = span.partition("-")
        log.append((int(on), 1))
        if off:
            log.append((int(off), 0))
    return log


def check(path, out=print):
    """Runs every case in `path`; returns (cases, failures)."""
    cases = failures = 0
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = [x.strip() for x in line.split("|")]
            if len(fields) != 10:
                raise ValueError(f"bad case line: {line}")
            name, init, fine, keep, up, up2, count, word, changes, escape = fields
            ups = decisions(up)
            m = run_case(int(init), int(fine), int(keep), ups, second_decisions(up2, ups))
            got = (m.count, m.word, m.word_changes, m.escape_log)
            expected = (int(count), int(word), parse_changes(changes), parse_escape(escape))
            ok = got == expected
            cases += 1
            failures += not ok
            out(f"{'ok  ' if ok else 'FAIL'} {name}: count {m.count} ({count}), word {m.word} "
                f"({word}), changes {m.word_changes}, escape {m.escape_log}")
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
