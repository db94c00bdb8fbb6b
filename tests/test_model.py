"""The model's measurement code (model/spectrum.py) and its SAR (model/recsar_model.py) on records with
known answers, and on broken records that must fail."""
import math
import os
import pathlib
import sys
import unittest

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import recsar_model  # noqa: E402
import spectrum  # noqa: E402

N, K = 4096, 2039


def tone(amp, k, n=N, phase=0.3):
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


class Sndr(unittest.TestCase):
    def test_one_spur_exact(self):
        # a -60 dB spur at another bin: SNDR = SFDR = 60 dB exactly; DC and bin 1 are taken out
        y = tone(1.0, K) + tone(1e-3, 1001, phase=1.1) + 0.25 + tone(0.1, 1)
        sndr, sfdr = spectrum.sndr_sfdr(y, K)
        self.assertAlmostEqual(sndr, 60.0, places=6)
        self.assertAlmostEqual(sfdr, 60.0, places=6)

    def test_two_spurs_add_power(self):
        # two equal spurs: SNDR 3.01 dB below SFDR (a sum of powers, not of amplitudes)
        y = tone(1.0, K) + tone(1e-3, 1001) + tone(1e-3, 77)
        sndr, sfdr = spectrum.sndr_sfdr(y, K)
        self.assertAlmostEqual(sfdr, 60.0, places=6)
        self.assertAlmostEqual(sndr, 60.0 - 10 * math.log10(2), places=6)

    def test_nyquist_bin_counted_once(self):
        # a component at N/2 of amplitude B has mean square B^2 (a sine at bin k has A^2/2)
        y = tone(1.0, K) + 1e-3 * (-1.0) ** np.arange(N)
        sndr, _ = spectrum.sndr_sfdr(y, K)
        self.assertAlmostEqual(sndr, 10 * math.log10(0.5 / 1e-6), places=6)

    def test_white_noise(self):
        # white noise of rms sigma: SNDR = 10 log10(A^2 / 2 / sigma^2) within the estimate's scatter
        rng = np.random.default_rng(7)
        sigma = 1e-3
        y = tone(1.0, K) + rng.normal(0, sigma, N)
        sndr, _ = spectrum.sndr_sfdr(y, K)
        self.assertAlmostEqual(sndr, 10 * math.log10(0.5 / sigma ** 2), delta=0.25)

    def test_ideal_quantiser(self):
        # an ideal 10-bit quantiser at -0.5 dBFS: 6.02 * 10 + 1.76 - 0.5 dB within 0.3 dB
        y = np.round(511.5 + 512 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * K * np.arange(N) / N) - 0.5)
        sndr, _ = spectrum.sndr_sfdr(y, K)
        self.assertAlmostEqual(sndr, 6.02 * 10 + 1.76 - 0.5, delta=0.3)

    def test_wrong_bin_is_far_off(self):
        y = tone(1.0, K) + tone(1e-3, 1001)
        sndr, _ = spectrum.sndr_sfdr(y, K - 1)
        self.assertLess(sndr, 0.0)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        vals = [59.1, 58.2, 60.0]
        self.assertEqual(spectrum.worst(vals), 58.2)
        self.assertEqual(spectrum.worst(vals[::-1]), 58.2)
        self.assertEqual(spectrum.worst(vals, lower_is_worse=False), 60.0)
        self.assertEqual(spectrum.worst(vals[::-1], lower_is_worse=False), 60.0)

    def test_nan_or_empty_fails(self):
        with self.assertRaises(ValueError):
            spectrum.worst([59.0, float("nan")])
        with self.assertRaises(ValueError):
            spectrum.worst([])


class Broken(unittest.TestCase):
    def test_short(self):
        with self.assertRaises(ValueError):
            spectrum.sndr_sfdr(tone(1.0, 5, n=32), 5)

    def test_odd_length(self):
        with self.assertRaises(ValueError):
            spectrum.sndr_sfdr(tone(1.0, K)[:-1], K)

    def test_garbled(self):
        y = list(tone(1.0, K))
        y[100] = "x1"
        with self.assertRaises(ValueError):
            spectrum.sndr_sfdr(y, K)
        y = tone(1.0, K)
        y[5] = np.nan
        with self.assertRaises(ValueError):
            spectrum.sndr_sfdr(y, K)

    def test_bin_outside(self):
        with self.assertRaises(ValueError):
            spectrum.sndr_sfdr(tone(1.0, K), N // 2)
        with self.assertRaises(ValueError):
            spectrum.sndr_sfdr(tone(1.0, K), 1)


def ideal_params(vref=1.5):
    lsb = 2 * vref / 1024
    return {"vref": vref, "temp_c": 27.0, "steps_v": [w * lsb for w in recsar_model.codes.weights()],
            "samp_poly": [0, 1, 0, 0],
            "comp_vos_v": 0.0, "comp_noise_v": 0.0, "ctop_f": 1e-12, "comp_vto_v": 0.0}


class Sar(unittest.TestCase):
    def test_ideal_ramp(self):
        # ideal blocks: every code within 1 of 511.5 + vd / LSB (the raw word resolves finer than a code)
        p = ideal_params()
        m = recsar_model.Model(p)
        lsb = 2 * p["vref"] / 1024
        x = np.linspace(-0.99, 0.99, 4001) * p["vref"]
        codes = m.convert(x)
        self.assertLessEqual(np.max(np.abs(codes - (511.5 + x / lsb))), 1.0)

    def test_timeout_forces_zero(self):
        # a timeout threshold above every residue: every decision 0, so the code is the bottom one
        p = ideal_params()
        p["comp_vto_v"] = 10.0
        m = recsar_model.Model(p)
        d = m.decisions(m.sample(np.array([0.3, -0.3, 0.0])))
        self.assertEqual(d.sum(), 0)
        self.assertEqual(list(m.convert(np.array([0.3, -0.3]))), [0, 0])

    def test_redundancy_absorbs_an_early_error(self):
        # the first decision taken wrong (as before the DAC or reference has settled) for inputs within
        # 20 LSB of its threshold: the later weights recover (35 LSB of redundancy), codes within 1
        p = ideal_params()
        m = recsar_model.Model(p)
        lsb = 2 * p["vref"] / 1024
        x = np.linspace(-20, 20, 401) * lsb
        v = m.sample(x)
        d = np.zeros((x.size, recsar_model.NDEC), dtype=int)
        for i in range(recsar_model.NDEC):
            d[:, i] = (v > 0).astype(int) if i else (v <= 0).astype(int)
            if i < recsar_model.NW:
                v = v - (2 * d[:, i] - 1) * m.steps[i]
        self.assertLessEqual(np.max(np.abs(m.codes(d) - (511.5 + x / lsb))), 1.0)

    def test_level_term(self):
        # a step that shrinks far from mid-scale (beta < 0) raises the code there, not near mid-scale
        p = ideal_params()
        m0 = recsar_model.Model(p)
        p["step_beta"] = -5e-3
        m1 = recsar_model.Model(p)
        x = np.array([1.3, 0.01])
        c0, c1 = m0.convert(x), m1.convert(x)
        self.assertGreaterEqual(int(c1[0] - c0[0]), 1)
        self.assertEqual(int(c1[1]), int(c0[1]))

    def test_offset_moves_codes(self):
        p = ideal_params()
        lsb = 2 * p["vref"] / 1024
        p["comp_vos_v"] = 10 * lsb
        m = recsar_model.Model(p)
        self.assertLessEqual(abs(int(m.convert(np.array([0.0]))[0]) - 501.5), 1.0)


class Header(unittest.TestCase):
    def test_header_from_deck(self):
        rundir = HERE / "cases" / "model_runsp"
        os.environ.pop("SIGNOFF_HEADER", None)
        path = pathlib.Path(agreement.header_file(rundir))
        try:
            text = path.read_text()
            self.assertIn(".temp -40", text)
            self.assertNotIn("cells.spice", text)
        finally:
            path.unlink()

    def test_no_header_fails(self):
        os.environ.pop("SIGNOFF_HEADER", None)
        with self.assertRaises(SystemExit):
            agreement.header_file(HERE / "cases" / "model_noheader")


if __name__ == "__main__":
    unittest.main()
