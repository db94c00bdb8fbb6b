"""recsar spectrum: SNDR and SFDR of a coherent record

For a record y of N codes taken with a coherent sine at bin k (N samples span k whole periods, no window):
P_b = |DFT_b(y)|^2 for b = 0..N/2. The signal is P_k alone (coherent: no leakage). SNDR takes bin 0 and
its two neighbours (1 and N-1 folded, that is bins 0 and 1) out and sums every other bin up to N/2:

    SNDR = 10 log10(P_k / sum_{b != 0, 1, k} P_b)
    SFDR = 10 log10(P_k / max_{b != 0, 1, k} P_b)

with P_{N/2} counted once (it has no mirror). A record that is short, not numeric or not finite, or whose
bin is outside 2..N/2-1, is an error (ValueError): never a figure.
"""
import numpy as np


def powers(y):
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 64 or y.size % 2:
        raise ValueError(f"spectrum: a record of {y.size} samples (want an even count of at least 64)")
    if not np.all(np.isfinite(y)):
        raise ValueError("spectrum: the record holds a value that is not finite")
    n = y.size
    p = np.abs(np.fft.rfft(y)) ** 2
    p[1:n // 2] *= 2          # one-sided: every bin but DC and N/2 has a mirror
    return p


def sndr_sfdr(y, k):
    """(SNDR, SFDR) in dB of record y with the signal at bin k."""
    p = powers(y)
    n = len(y)
    if not (2 <= k < n // 2) or int(k) != k:
        raise ValueError(f"spectrum: signal bin {k} outside 2..{n // 2 - 1}")
    sig = p[k]
    rest = p.copy()
    rest[[0, 1, k]] = 0.0
    if sig <= 0 or rest.sum() <= 0:
        raise ValueError("spectrum: no signal, or no error at all (an ideal record has quantisation)")
    return 10 * np.log10(sig / rest.sum()), 10 * np.log10(sig / rest.max())


def worst(values, lower_is_worse=True):
    """The worst of several figures: the lowest (SNDR, SFDR) or, with lower_is_worse False, the highest."""
    vals = [float(v) for v in values]
    if not vals or any(v != v for v in vals):
        raise ValueError("spectrum: no figures, or one is nan")
    return min(vals) if lower_is_worse else max(vals)
