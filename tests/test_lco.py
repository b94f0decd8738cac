"""Tests of the limit-cycle mode counter tools/lco.py, on made-up traces of known answer.

Each sequence is turned into a trace as ngspice writes it (a header, then rows), with UP at the
supply or at 0 V for each clock period and 100 ps edges. Run: python3 -m unittest tests.test_lco
"""
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import lco  # noqa: E402

T = 20e-9
VDD = 1.2
T0 = 1e-6


def cases():
    out = []
    with open(os.path.join(HERE, "cases", "lco_sequences.txt")) as f:
        for ln in f:
            ln = ln.split("#", 1)[0].split()
            if ln:
                name, mode, pat, rep = ln
                out.append((name, float(mode), pat * int(rep)))
    return out


def trace_text(bits, vbp=None, frac=None, cut=None, invert=False):
    """Rows at 4 points a cycle: edges 100 ps after each clock edge, mid-period flat."""
    rows = ["time v(up) v(vbp) v(f0) v(f1) v(f2)"]
    pre = int(T0 / T)
    bits = [int(b) for b in bits]
    allbits = [0] * pre + bits + [bits[-1]] * 2
    for i, b in enumerate(allbits):
        b = 1 - b if invert else b
        prev = allbits[i - 1] if i else b
        prev = 1 - prev if invert and i else prev
        k = i - pre
        fr = frac(k) if frac else 0
        vb = vbp(k) if vbp else 0.4
        fv = [VDD if fr > j else 0.0 for j in range(3)]
        t = i * T
        for dt, lvl in ((0.0, prev), (100e-12, b), (T / 2, b), (T - 1e-12, b)):
            rows.append(" ".join(f"{x:.9e}" for x in [t + dt, lvl * VDD, vb] + fv))
    if cut:
        rows = rows[:cut]
    return "\n".join(rows) + "\n"


def run(text, cycles, t0=T0):
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "tr.txt")
        with open(p, "w") as f:
            f.write(text)
        time, cols = lco.read_trace(p)
        return lco.measure(time, cols, t0, T, cycles, VDD)


class KnownModes(unittest.TestCase):
    def test_sequences_both_polarities(self):
        for name, mode, bits in cases():
            n = len(bits)
            for inv in (False, True):
                with self.subTest(name=name, inverted=inv):
                    r = run(trace_text(bits, invert=inv), n)
                    self.assertAlmostEqual(r["lco_mode"], mode, delta=0.03 * mode)

    def test_factor_two_is_seen(self):
        r1 = run(trace_text("01" * 40), 80)
        r2 = run(trace_text("0011" * 20), 80)
        self.assertAlmostEqual(r1["lco_mode"], 1.0)
        self.assertAlmostEqual(r2["lco_mode"], 2.0)
        self.assertEqual(r1["lco_slips"], 0)

    def test_one_slip_reads_above_one(self):
        bits = "01" * 20 + "1" + "01" * 20
        r = run(trace_text(bits), len(bits))
        self.assertGreater(r["lco_mode"], 1.0)
        self.assertEqual(r["lco_median_mode"], 1.0)
        self.assertEqual(r["lco_slips"], 1)

    def test_stuck_reports_half_window(self):
        for b in ("1", "0"):
            with self.subTest(level=b):
                r = run(trace_text(b * 80), 80)
                self.assertGreaterEqual(r["lco_mode"], 40)


class Refusals(unittest.TestCase):
    def test_truncated_trace_fails(self):
        text = trace_text("01" * 40)
        keep = len(text.splitlines()) // 2
        with self.assertRaises(lco.TraceError):
            run(trace_text("01" * 40, cut=keep), 80)

    def test_short_window_fails(self):
        with self.assertRaises(lco.TraceError):
            run(trace_text("01" * 40), 32)

    def test_garbled_line_fails(self):
        text = trace_text("01" * 40).splitlines()
        text[50] = text[50].replace("e", "x", 1)
        with self.assertRaises(lco.TraceError):
            run("\n".join(text) + "\n", 80)

    def test_midlevel_sample_fails(self):
        text = trace_text("01" * 40).replace(f"{VDD:.9e}", f"{VDD / 2:.9e}", 8)
        with self.assertRaises(lco.TraceError):
            run(text, 80)

    def test_missing_column_fails(self):
        text = trace_text("01" * 40).replace("v(vbp)", "v(other)", 1)
        with self.assertRaises(lco.TraceError):
            run(text, 80)

    def test_keeper_step_in_window_fails(self):
        with self.assertRaises(lco.TraceError):
            run(trace_text("01" * 40, frac=lambda k: 1 if k >= 30 else 0), 80)

    def test_vbp_drift_fails_both_signs(self):
        for s in (+1, -1):
            with self.subTest(sign=s):
                with self.assertRaises(lco.TraceError):
                    run(trace_text("01" * 40, vbp=lambda k: 0.4 + s * 2e-3 * k / 80), 80)
        r = run(trace_text("01" * 40, vbp=lambda k: 0.4 + 0.3e-3 * k / 80), 80)
        self.assertAlmostEqual(r["lco_mode"], 1.0)

    def test_missing_file_fails_on_command_line(self):
        p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "lco.py"),
                            "/nonexistent/trace.txt", "--t0", "1e-6", "--period", "2e-8",
                            "--cycles", "64", "--vdd", "1.2"], capture_output=True, text=True)
        self.assertNotEqual(p.returncode, 0)
        self.assertNotIn("lco_mode", p.stdout)

    def test_post_without_window_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            env = dict(os.environ, SIGNOFF_DIR=d)
            p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "lco.py"), "--post"],
                               capture_output=True, text=True, env=env)
            self.assertNotEqual(p.returncode, 0)
            self.assertNotIn("lco_mode", p.stdout)


if __name__ == "__main__":
    unittest.main()
