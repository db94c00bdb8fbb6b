"""The design weights of rtl/recsar_pkg.sv, and the output code of a raw decision word.

code = round(511.5 + sum_i (2 d_i - 1) c_i + (2 d_11 - 1) c_10 / 2), clamped to 0..1023, where d_i is
decision i (RAW[11 - i]) and c_i the design code weight of weight i in LSB (the package's comment).
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def weights():
    """Code weights c_0..c_10 in LSB, from the unit counts in the package (not its rounded Q8 copy)."""
    text = (ROOT / "rtl/recsar_pkg.sv").read_text()
    units = [int(x) for x in re.search(r"UNITS\s*\[NW\]\s*=\s*'\{([^}]*)\}", text)[1].split(",")]
    one = lambda name: int(re.search(rf"{name}\s*=\s*(\d+)", text)[1])
    n_msb, term, bridge, cpl = one("N_MSB"), one("TERM_UNITS"), one("BRIDGE_UNITS"), one("CPL_MILLIUNITS") / 1000
    scale = bridge / (sum(units[n_msb:]) + term + bridge + cpl)
    w = units[:n_msb] + [n * scale for n in units[n_msb:]]
    s = 512 / (sum(w) + w[-1] / 2)
    return [x * s for x in w]


def estimate(word, c=None):
    """The differential input, in LSB about mid-scale, that the raw word (bit 11 = first decision) stands for."""
    c = c or weights()
    d = [(word >> (11 - i)) & 1 for i in range(12)]
    return sum((2 * d[i] - 1) * c[i] for i in range(11)) + (2 * d[11] - 1) * c[10] / 2


def code(word, c=None):
    return min(1023, max(0, int(round(511.5 + estimate(word, c)))))


def fit(xs, ys):
    """Least-squares line y = a + b x: (a, b)."""
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
    return my - b * mx, b
