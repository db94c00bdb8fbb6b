"""benches/margins.py: threshold crossings on a synthetic ramp, and the handshake margins of synthetic
conversions (tests/wavegen.py) whose edges sit at known times."""
import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))
import margins  # noqa: E402
import wavegen  # noqa: E402

TOL = 0.002   # ns


class Crossings(unittest.TestCase):
    # triangle 0 -> 1 V over 0..10 ns, back to 0 at 20, up to 1 at 30: 0.25 V is crossed rising at
    # 2.5 and 22.5 ns, falling at 17.5 ns
    t = np.array([0.0, 10.0, 20.0, 30.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.0, 1.0])

    def test_rising(self):
        np.testing.assert_allclose(margins.crossings(self.t, self.v, 0.25, True), [2.5e-9, 22.5e-9], atol=1e-15)

    def test_falling(self):
        np.testing.assert_allclose(margins.crossings(self.t, self.v, 0.25, False), [17.5e-9], atol=1e-15)

    def test_window_excludes(self):
        np.testing.assert_allclose(margins.crossings(self.t, self.v, 0.25, True, 5e-9, 30e-9), [22.5e-9], atol=1e-15)
        np.testing.assert_allclose(margins.crossings(self.t, self.v, 0.25, True, 0, 20e-9), [2.5e-9], atol=1e-15)
        self.assertEqual(len(margins.crossings(self.t, self.v, 0.25, False, 0, 15e-9)), 0)

    def test_other_threshold(self):
        np.testing.assert_allclose(margins.crossings(self.t, self.v, 0.9, False), [11e-9], atol=1e-15)

    def test_first(self):
        self.assertAlmostEqual(margins.first(self.t, self.v, 0.25, True, 3e-9), 22.5e-9, delta=1e-15)
        self.assertAlmostEqual(margins.first(self.t, self.v, 0.25, False, 0), 17.5e-9, delta=1e-15)

    def test_first_none_is_nan(self):
        self.assertTrue(math.isnan(margins.first(self.t, self.v, 0.25, True, 23e-9)))
        self.assertTrue(math.isnan(margins.first(self.t, self.v, 1.5, True, 0)))
        self.assertTrue(math.isnan(margins.first(self.t, self.v, 0.25, False, 0, 15e-9)))


class Waves(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def figs(self, convs):
        path = pathlib.Path(self.tmp.name) / "dc_wave.txt"
        windows = wavegen.build(convs, path)
        w = margins.load(path)
        return margins.margins(w, windows, float(w["v(clk)"].max()))

    def assertFigs(self, got, want):
        for name, value in want.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(got[name], value, delta=TOL, msg=name)


class Load(Waves):
    def test_header_names(self):
        path = pathlib.Path(self.tmp.name) / "dc_wave.txt"
        wavegen.build([{}], path)
        w = margins.load(path)
        self.assertEqual(list(w), wavegen.names())
        self.assertEqual(len(set(len(x) for x in w.values())), 1)

    def test_short_file_refused(self):
        path = pathlib.Path(self.tmp.name) / "bad.txt"
        path.write_text(" time v(clk)\n 0.0 1.0 2.0\n 1e-9 1.0 2.0\n")
        with self.assertRaises(ValueError):
            margins.load(path)


class Margins(Waves):
    def test_one_conversion(self):
        f = self.figs([{}])
        self.assertFigs(f, wavegen.expected())
        self.assertEqual(f["timeouts"], 0)
        self.assertEqual(f["short_conversions"], 0)
        self.assertEqual(f["ctl_both_max_v"], 0.0)

    def test_values_set(self):
        # every margin moved away from the default, each to its own value
        over = dict(hold=0.45, set=0.35, tlat=2.6, tfr=0.2, vb=2.5, oq=1.2, rst=4.1, samp=1.7, high=5.0,
                    tdec=1.9)
        f = self.figs([over])
        want = wavegen.expected(over)
        self.assertAlmostEqual(want["m_hold_ns"], 0.45)
        self.assertAlmostEqual(want["m_freeze_ns"], 2.4)
        self.assertAlmostEqual(want["m_rearm_ns"], 20 - 5 - 2.5)
        self.assertFigs(f, want)

    def test_rearm_set_by_outputs(self):
        # outputs below 10% later than VALIDB rising: the outputs set the rearm margin
        f = self.figs([dict(vb=0.8, oq=3.0)])
        self.assertAlmostEqual(f["m_rearm_ns"], 20 - 6 - 3.0, delta=TOL)

    def test_both_bits(self):
        f = self.figs([dict(both=(3, 0.42))])
        self.assertAlmostEqual(f["ctl_both_max_v"], 0.42, delta=1e-6)

    def test_samp_later_gate_either_side(self):
        for side in "pn":
            with self.subTest(later=side):
                f = self.figs([dict(later_gate=side, samp=2.9, gate_gap=1.5)])
                self.assertAlmostEqual(f["m_samp_ns"], 2.9, delta=TOL)

    def test_timeout_counted(self):
        f = self.figs([dict(timeout=(4, 9))])
        self.assertEqual(f["timeouts"], 2)


class Smallest(Waves):
    """The smallest over decisions and over conversions, whichever comes first."""

    def test_hold_over_decisions_both_orders(self):
        for k in (0, 10):
            hold = [1.1] * 11
            hold[k] = 0.4
            with self.subTest(decision=k):
                self.assertAlmostEqual(self.figs([dict(hold=hold)])["m_hold_ns"], 0.4, delta=TOL)

    def test_over_conversions_both_orders(self):
        a = dict(hold=0.6, set=0.9, rst=1.5, samp=3.0)
        b = dict(hold=1.3, set=0.4, rst=2.8, samp=2.0)
        for convs in ([a, b], [b, a]):
            with self.subTest(first=convs[0]):
                f = self.figs(convs)
                self.assertFigs(f, {"m_hold_ns": 0.6, "m_set_ns": 0.4, "m_rst_ns": 1.5, "m_samp_ns": 2.0})

    def test_rearm_over_decisions_both_orders(self):
        for k in (1, 9):
            vb = [1.0] * 12
            vb[k] = 4.0
            with self.subTest(decision=k):
                self.assertAlmostEqual(self.figs([dict(vb=vb)])["m_rearm_ns"], 20 - 6 - 4.0, delta=TOL)

    def test_slowest_decision_both_orders(self):
        for k in (0, 11):
            tdec = [1.5] * 12
            tdec[k] = 3.2
            with self.subTest(decision=k):
                self.assertAlmostEqual(self.figs([dict(tdec=tdec)])["tdec_slow_ns"], 3.2, delta=TOL)

    def test_shortest_clkc_pulse(self):
        high = [6.0] * 12
        high[7] = 4.5
        self.assertAlmostEqual(self.figs([{}, dict(high=high)])["clkc_high_min_ns"], 4.5, delta=TOL)


class MissingEdges(Waves):
    """A missing edge gives nan for the margin that needs it, never a number that could pass."""

    def nan(self, over, name, convs=1):
        f = self.figs([{}] * (convs - 1) + [over])
        self.assertTrue(math.isnan(f[name]), f"{name} = {f[name]} with {over}")

    def test_take_never_falls(self):
        self.nan(dict(no_tk_fall=(4,)), "m_set_ns")
        self.nan(dict(no_tk_fall=(4,)), "m_hold_ns")

    def test_next_latch_never_opens(self):
        self.nan(dict(no_act=(6,)), "m_hold_ns")

    def test_freeze_missing(self):
        self.nan(dict(no_freeze=(2,)), "m_freeze_ns")

    def test_latch_never_set(self):
        self.nan(dict(no_latch=(5,)), "m_freeze_ns")
        self.nan(dict(no_latch=(5,)), "m_set_ns")

    def test_validb_never_rises(self):
        self.nan(dict(no_vb_rise=(3,)), "m_rearm_ns")

    def test_outputs_never_reset(self):
        self.nan(dict(no_quiet=(3,)), "m_rearm_ns")

    def test_rstb_never_rises(self):
        self.nan(dict(no_rstb=True), "m_rst_ns")

    def test_p_gate_never_falls(self):
        self.nan(dict(no_gate="p"), "m_samp_ns")

    def test_n_gate_never_falls(self):
        self.nan(dict(no_gate="n"), "m_samp_ns")

    def test_no_decision(self):
        self.nan(dict(no_validb_fall=(8,)), "tdec_slow_ns")

    def test_in_the_second_conversion(self):
        self.nan(dict(no_act=(2,)), "m_hold_ns", convs=2)

    def test_short_conversion_counted(self):
        # a window with no CLKC pulse at all: counted short, its margins nan
        path = pathlib.Path(self.tmp.name) / "dc_wave.txt"
        windows = wavegen.build([{}], path)
        w = margins.load(path)
        ta, tb = windows[0]
        f = margins.margins(w, windows + [(tb + 10e-9, tb + 100e-9)], 1.8)
        self.assertEqual(f["short_conversions"], 1)
        self.assertTrue(math.isnan(f["m_rst_ns"]))


if __name__ == "__main__":
    unittest.main()
