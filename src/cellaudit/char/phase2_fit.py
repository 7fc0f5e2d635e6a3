"""Eq. (1) of the paper (Sec. 3) as a model of the simulated energy per cycle, and its fit.

Eq. (1) as printed:  E_D = 2 (R_n R_L / T) C_L VDL^2 + 2 (R_p C_INT / T) C_INT VDH^2 + |Vtp|^2 C_INT.
The first term's "R_n R_L" is read as R_n C_L (the other term has the same R C / T form and
R_L is defined nowhere in the text). Each term is assigned to the source that supplies it:
  term 1 (N3/N4 charging C_L from PCL, adiabatic)        -> E_PCL
  term 2 (P1/P2 charging C_INT from PCH, adiabatic)      -> E_PCH
  term 3 (node left at |Vtp| discharged by N1/N2)        -> E_PCH
C_L = bench load + the output's own capacitance C_out. T is the part length (ramp time).
"""
from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from .. import oppoints

_OP = oppoints.dscrl_point()
VDL, VDH = _OP.vdl, _OP.vdh     # the typical operating point's levels (operating_points.yaml)
PARAMS = ("r_n", "c_out", "r_p", "c_int", "vtp")
PRIOR_WEIGHT = 0.05     # pull (in log units) toward the extracted values: resolves R_p/C_INT/Vtp


def terms(p: dict, cl: float, t: float, vdl: float = VDL, vdh: float = VDH) -> tuple[float, float, float]:
    """(term1, term2, term3) in J for bench load cl (F) and part length t (s)."""
    c_l = cl + p["c_out"]
    return (2 * p["r_n"] * c_l / t * c_l * vdl ** 2,
            2 * p["r_p"] * p["c_int"] / t * p["c_int"] * vdh ** 2,
            p["vtp"] ** 2 * p["c_int"])


def predict(p: dict, cl: float, t: float) -> dict:
    t1, t2, t3 = terms(p, cl, t)
    return {"e_pcl": t1, "e_pch": t2 + t3, "e_tot": t1 + t2 + t3}


def _residuals(x, p0, data, names):
    p = dict(zip(names, np.exp(x)))
    r = []
    for cl, t, e_pch, e_pcl in data:
        pr = predict(p, cl, t)
        r.append((pr["e_pcl"] - e_pcl) / max(abs(e_pcl), 1e-18) if e_pcl > 0 else 0.0)
        r.append((pr["e_pch"] - e_pch) / max(abs(e_pch), 1e-18))
    for n in names:
        r.append(PRIOR_WEIGHT * (math.log(p[n]) - math.log(p0[n])))
    return np.array(r)


def fit(p0: dict, data: Sequence[tuple[float, float, float, float]], iters: int = 200) -> tuple[dict, dict]:
    """Levenberg-Marquardt in log-parameters on relative residuals of E_PCL and E_PCH at every
    (CL, T, E_PCH, E_PCL) point, starting from (and weakly pulled toward) the extracted p0.
    Returns (fitted params, info with rms residual before/after)."""
    names = list(PARAMS)
    x = np.log([p0[n] for n in names])
    lam = 1e-2

    def cost(x_):
        return float(np.sum(_residuals(x_, p0, data, names) ** 2))
    c = cost(x)
    c_start = c
    for _ in range(iters):
        r = _residuals(x, p0, data, names)
        jac = np.empty((len(r), len(x)))
        for j in range(len(x)):
            dx = np.zeros_like(x); dx[j] = 1e-6
            jac[:, j] = (_residuals(x + dx, p0, data, names) - r) / 1e-6
        a = jac.T @ jac
        g = jac.T @ r
        improved = False
        while lam < 1e10:
            step = np.linalg.solve(a + lam * np.diag(np.diag(a) + 1e-12), -g)
            c_new = cost(x + step)
            if c_new < c:
                x, c, lam, improved = x + step, c_new, max(lam / 3, 1e-9), True
                break
            lam *= 4
        if not improved or np.max(np.abs(step)) < 1e-9:
            break
    n = len(data) * 2
    return dict(zip(names, map(float, np.exp(x)))), {"cost_start": c_start, "cost_end": c, "n_resid": n}


def rel_err(pred: float, sim: float) -> float:
    return (pred - sim) / sim if sim else float("nan")
