"""benches/post.py run as the benches run it (python3 benches/post.py MODE LOGFILE) on the logs of
tests/cases/ (written by tests/cases/make_cases.py), with known answers, and on broken logs that must
make it exit non-zero. The dc mode reads dc_wave.txt beside the log: the tests write a synthetic one
(tests/wavegen.py) whose handshake margins are known."""
import math
import pathlib
import re
import subprocess
import sys
import unittest

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(CASES))
import make_cases as mc  # noqa: E402
import wavegen  # noqa: E402


def run(mode, case):
    p = subprocess.run([sys.executable, str(ROOT / "benches/post.py"), mode, str(CASES / case / "run.log")],
                       capture_output=True, text=True, cwd=ROOT, timeout=120)
    figs = dict(re.findall(r"(?m)^(\w+) = (\S+)$", p.stdout))
    return p, figs


def with_wave(case):
    wavegen.build([{}] * 22, CASES / case / "dc_wave.txt")


class DcCase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with_wave("dc")
        cls.proc, cls.f = run("dc", "dc")
        k = mc.DC_K
        cls.xs = np.array([mc.vdlsb(x) for x in k])
        cls.ys = np.array(mc.DC_CODES, dtype=float)

    def test_exit_zero(self):
        self.assertEqual(self.proc.returncode, 0, self.proc.stderr)

    def test_codes(self):
        for j in range(16):
            self.assertEqual(int(self.f[f"code_{j}"]), mc.DC_CODES[j])
        for j, name in enumerate(("code_zero", "code_m_vref", "code_p_vref", "code_m_over", "code_p_over",
                                  "code_zero_after"), start=16):
            self.assertEqual(int(self.f[name]), mc.DC_CODES[j], name)

    def test_code_error(self):
        """Ideal codes 32 + 64 k, one moved by 3 LSB: the least-squares residue at the moved point
        is 3 (1 - 1/n - (x_m - mean)^2 / Sxx), which is the largest (k = 5: 3 * 0.91912 = 2.7574)."""
        u = np.arange(16) - 7.5
        n, m = 16, mc.DC_MOVED
        r_moved = 3 * (1 - 1 / n - u[m] ** 2 / np.sum(u ** 2))
        r_other = [abs(3 * (1 / n + u[j] * u[m] / np.sum(u ** 2))) for j in range(16) if j != m]
        want = max(r_moved, max(r_other))
        self.assertAlmostEqual(want, 2.7574, places=3)
        self.assertAlmostEqual(float(self.f["code_error_lsb"]), want, delta=0.01)

    def test_offset_and_gain(self):
        # the line through 32 + 64 k plus the bump's share: a = 512 + 3/16, b = 1 + 3 u_m / (64 Sxx)
        u = np.arange(16) - 7.5
        a = 512 + 3 / 16
        b = 1 + 3 * u[mc.DC_MOVED] / (64 * np.sum(u ** 2))
        self.assertAlmostEqual(float(self.f["offset_lsb"]), a - 511.5, delta=0.001)
        self.assertAlmostEqual(float(self.f["gain"]), b, delta=1e-5)

    def test_range_rows(self):
        u = np.arange(16) - 7.5
        a = 512 + 3 / 16
        b = 1 + 3 * u[mc.DC_MOVED] / (64 * np.sum(u ** 2))
        line = lambda x: min(1023.0, max(0.0, a + b * x))
        want = max(abs(0 - line(-512.0)), abs(1023 - line(512.0)))
        self.assertAlmostEqual(float(self.f["range_err_lsb"]), want, delta=0.001)
        self.assertEqual(float(self.f["overrange_err_lsb"]), 0)
        self.assertEqual(float(self.f["recovery_lsb"]), 0)
        self.assertEqual(float(self.f["eoc_missed"]), 0)

    def test_conv_time(self):
        self.assertAlmostEqual(float(self.f["conv_time_ns"]), max(mc.DC_TCONV[:17]), delta=0.005)

    def test_margins(self):
        for name, value in wavegen.expected().items():
            with self.subTest(name=name):
                self.assertAlmostEqual(float(self.f[name]), value, delta=0.01)
        self.assertEqual(float(self.f["timeouts"]), 0)
        self.assertEqual(float(self.f["short_conversions"]), 0)


class OffsetCases(unittest.TestCase):
    def check(self, case, offset, first):
        p, f = run("offset", case)
        self.assertEqual(p.returncode, 0, p.stderr)
        c = mc.OFFSET_CASES[case]
        self.assertEqual([int(f[f"code_{j}"]) for j in (1, 2, 3)], list(c))
        self.assertAlmostEqual(float(f["offset_lsb"]), offset, delta=0.001)
        self.assertEqual(float(f["offset_first_lsb"]), first)

    def test_positive(self):
        # codes 229 at -288 LSB and 803 at +288: line at 0 = 516, offset +4.5; |806 - 803| = 3
        self.check("offset_pos", 4.5, 3)

    def test_negative(self):
        # codes 219 and 795: line at 0 = 507, offset -4.5; |790 - 795| = 5
        self.check("offset_neg", -4.5, 5)


class PairCases(unittest.TestCase):
    def test_wake(self):
        p, f = run("wake", "wake")
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(float(f["wake_error_lsb"]), 2)       # |866 - 864|
        self.assertEqual(float(f["wake300_error_lsb"]), 3)    # |861 - 864|
        self.assertEqual(float(f["wake_op_error_lsb"]), 1)    # |863 - 864|

    def test_wake_judged_without_eoc_is_nan(self):
        p, f = run("wake", "wake_noeoc")
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(float(f["wake_error_lsb"]), 2)
        self.assertTrue(math.isnan(float(f["wake300_error_lsb"])))

    def test_pdmid(self):
        p, f = run("pdmid", "pdmid")
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(float(f["pdmid_error_lsb"]), 2)      # |862 - 864|

    def test_ramp(self):
        p, f = run("ramp", "ramp")
        self.assertEqual(p.returncode, 0, p.stderr)
        self.assertEqual(float(f["ramp_error_lsb"]), 5)       # |859 - 864|


class BrokenLogs(unittest.TestCase):
    """Each must make post.py exit non-zero (never a figure that could pass)."""

    def fails(self, mode, case, wave=False):
        if wave:
            with_wave(case)
        elif (CASES / case / "dc_wave.txt").exists():
            (CASES / case / "dc_wave.txt").unlink()
        p, f = run(mode, case)
        self.assertNotEqual(p.returncode, 0, f"exit 0, printed {f}")

    def test_dc_missing_record(self):
        self.fails("dc", "dc_missing", wave=True)

    def test_dc_garbled_text(self):
        self.fails("dc", "dc_garbled_text", wave=True)

    def test_dc_garbled_fractional_word(self):
        self.fails("dc", "dc_garbled_frac", wave=True)

    def test_dc_garbled_word_beyond_12_bits(self):
        self.fails("dc", "dc_garbled_range", wave=True)

    def test_dc_garbled_negative_word(self):
        self.fails("dc", "dc_garbled_neg", wave=True)

    def test_dc_missing_wave(self):
        self.fails("dc", "dc_nowave")

    def test_offset_missing_record(self):
        self.fails("offset", "offset_missing")

    def test_offset_inputs_reversed(self):
        self.fails("offset", "offset_bad_order")

    def test_offset_first_input_differs(self):
        self.fails("offset", "offset_bad_first")

    def test_offset_inputs_asymmetric(self):
        self.fails("offset", "offset_bad_asym")

    def test_wake_missing_record(self):
        self.fails("wake", "wake_missing")

    def test_wake_settled_without_eoc(self):
        self.fails("wake", "wake_nosettled")

    def test_wake_records_of_other_conversions(self):
        # conversions 10, 18, 24 in place of 9, 17, 23: the judged records are missing
        self.fails("wake", "wake_old_order")

    def test_ramp_missing_record(self):
        self.fails("ramp", "ramp_missing")


class CasesFresh(unittest.TestCase):
    def test_logs_are_the_generators(self):
        """The committed logs equal what make_cases.py writes now (the weights have not moved)."""
        before = {p: p.read_text() for p in CASES.glob("*/run.log")}
        mc.main()
        after = {p: p.read_text() for p in CASES.glob("*/run.log")}
        self.assertEqual(before, after)


if __name__ == "__main__":
    unittest.main()
