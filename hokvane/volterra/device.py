# ------------------------------------------------------------------------------
# device.py    Taylor coefficients of a drain current from a DC sweep
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from hokvane.volterra import ModelError

ORDER       = 3       # highest order that the kernels use
FIT_DEGREE  = 5       # degree of the local polynomial
MAX_RESIDUE = 1e-4    # RMS misfit over the largest current deviation

# The polynomial is fitted to a higher degree than the kernels use, so that
# the fourth- and fifth-order curvature over the window does not leak into
# the third-order coefficients.


def terms(degree):
    """Exponents (j, k) of x^j y^k up to a total degree, lowest first."""
    return [(total - k, k) for total in range(degree + 1) for k in range(total + 1)]


@dataclass(frozen=True)
class Taylor:
    """Drain current about the bias point, the sum of c[j, k] x^j y^k for j + k <= 3."""
    coefficients: dict

    def __getitem__(self, exponents):
        return self.coefficients.get(exponents, 0.0)

    def current(self, x, y):
        return sum(value * x ** j * y ** k for (j, k), value in self.coefficients.items())


def fit(x, y, current, degree=FIT_DEGREE):
    """Taylor coefficients of current(x, y) at x = y = 0, from points around it."""
    x, y, current = (np.asarray(values, dtype=float) for values in (x, y, current))
    if not x.shape == y.shape == current.shape or x.ndim != 1:
        raise ModelError("sweep columns of unequal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(current))):
        raise ModelError("non-finite value in the sweep")
    exponents = terms(degree)
    if x.size < len(exponents):
        raise ModelError(f"{x.size} sweep points for {len(exponents)} polynomial terms")
    x_scale, y_scale = np.max(np.abs(x)), np.max(np.abs(y))
    if x_scale == 0 or y_scale == 0:
        raise ModelError("the sweep does not move both voltages")

    # scaled columns keep the least-squares problem well conditioned
    u, v = x / x_scale, y / y_scale
    matrix = np.column_stack([u ** j * v ** k for j, k in exponents])
    offset = current - np.mean(current)
    solution, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(exponents):
        raise ModelError(f"sweep points span {rank} of {len(exponents)} polynomial terms")

    span = np.max(np.abs(offset))
    residue = math.sqrt(np.mean((matrix @ solution - current) ** 2))
    if span == 0 or residue > MAX_RESIDUE * span:
        raise ModelError(f"polynomial misfit of {residue:.3g} A against a current span of "
                         f"{span:.3g} A (limit {MAX_RESIDUE:g} of the span)")

    return Taylor({(j, k): value / (x_scale ** j * y_scale ** k)
                   for (j, k), value in zip(exponents, solution) if j + k <= ORDER})
