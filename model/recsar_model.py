"""recsar error model: the converter as its equations, with every block's parameter fitted at the corner

Per sample n (differential voltages; LSB = 2 VREF/1024):

  sampler      v_0 = a0 + a1 x + a2 x^2 + ... + a5 x^5 + e_kTC,   e_kTC ~ N(0, 2 k T / C_top)
               x the differential input at the sampling instant; a0..a5 fitted to the switch pair's
               sampled record on the DAC (model/fit.py, samp); C_top the top plate's whole capacitance
               from the extracted DAC (the weights and the top plate's parasitic), one per side, so the
               difference carries twice kT/C
  comparator   d_i = 1 if v_i - V_os + e_i > 0, else 0,   e_i ~ N(0, sigma_n^2), independent each decision
               timeout: |v_i - V_os + e_i| < V_to forces d_i = 0, where V_to = 1.5 mV exp(-(T_to - t_1.5)/tau)
               is the input whose regeneration just fills the timeout (t = t_1.5 + tau ln(1.5 mV / |v|))
  DAC          v_{i+1} = v_i - (2 d_i - 1) s_i (1 + beta m_i),   i = 0..10; decision 11 switches nothing
               s_i the differential step of weight i measured on the extracted DAC at this corner and draw;
               m_i the mean of v^2 over the move (the top plates' junctions and gates are not linear:
               the step changes with the level it is taken at); beta fitted on two conversions' paths
  SAR          code = round(511.5 + sum_{i<11} (2 d_i - 1) c_i + (2 d_11 - 1) c_10 / 2), clamped to 0..1023,
               with the design weights c_i of rtl/recsar_pkg.sv (benches/codes.py): the redundancy of
               the sub-radix-2 weights absorbs the difference between s_i and c_i, until a residue
               leaves the range that the later weights can still reach.

The parameters come from model/fit.py (block simulations); nothing here is a guess of a circuit figure.
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import codes  # noqa: E402

K_BOLTZMANN = 1.380649e-23
NDEC = 12
NW = 11


class Model:
    def __init__(self, p):
        self.p = p
        self.vref = p["vref"]
        self.lsb = 2 * self.vref / 1024
        self.steps = np.asarray(p["steps_v"], float)
        self.beta = p.get("step_beta", 0.0)
        self.a = np.asarray(p["samp_poly"], float)
        self.vos = p["comp_vos_v"]
        self.sigma_comp = p["comp_noise_v"]
        self.sigma_ktc = np.sqrt(2 * K_BOLTZMANN * (p["temp_c"] + 273.15) / p["ctop_f"])
        self.vto = p["comp_vto_v"]
        self.c = np.asarray(codes.weights())

    def sample(self, x, rng=None):
        """The sampled differential top-plate voltage for inputs x (V)."""
        x = np.asarray(x, float)
        v = sum(a * x ** j for j, a in enumerate(self.a))
        if rng is not None:
            v = v + rng.normal(0.0, self.sigma_ktc, x.shape)
        return v

    def decisions(self, v0, rng=None):
        """The twelve decisions (rows: samples, columns: decision 0..11) from sampled voltages v0."""
        v = np.array(v0, float)
        d = np.zeros((v.size, NDEC), dtype=int)
        for i in range(NDEC):
            e = v - self.vos
            if rng is not None:
                e = e + rng.normal(0.0, self.sigma_comp, v.shape)
            di = np.where(np.abs(e) < self.vto, 0, e > 0).astype(int)   # timeout forces 0
            d[:, i] = di
            if i < NW:
                move = (2 * di - 1) * self.steps[i]
                level = (v * v + v * (v - move) + (v - move) ** 2) / 3
                v = v - move * (1 + self.beta * level)
        return d

    def codes(self, d):
        """Output codes from the decisions, with the design weights."""
        s = 2 * d - 1
        est = s[:, :NW] @ self.c + s[:, NW] * self.c[NW - 1] / 2
        return np.clip(np.rint(511.5 + est), 0, 1023).astype(int)

    def convert(self, x, rng=None):
        """Codes for the differential inputs x (V); rng = None switches every noise source off."""
        return self.codes(self.decisions(self.sample(x, rng), rng))


def sine_input(vref, n=4096, k=2039, dbfs=-0.5, phase=0.0):
    """A coherent sine of the differential span +-VREF at bin k of n, dbfs below full scale."""
    amp = vref * 10 ** (dbfs / 20)
    return amp * np.sin(2 * np.pi * k * np.arange(n) / n + phase)
