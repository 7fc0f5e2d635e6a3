"""liberty: the timing tables of every --lib corner, alone and across corners.

Per corner: delay and transition tables (cell_rise/fall, rise/fall_transition) finite, not
negative, not absurd (above ABSURD_NS), index grids strictly increasing, and non-decreasing along
the load axis (a template variable *_capacitance): a larger load never makes a gate faster or its
edge sharper. Across corners: every arc has the same tables on the same index grids in every
corner, and at equal conditions (the same slew and load point) delays are ordered ss > tt > ff
(the process corner is read from the library name, else the file name) for every pair of a
slower and a faster process. A violation is an error where the two libraries share their
temperature and the slower one's voltage is no higher (nom_temperature / nom_voltage, else the
kit's corner naming), else a warning: temperature moves the order both ways (colder raises the
mobility and the threshold voltage: the kit's own ss_n40C_1v60 is faster than its tt_100C_1v80 at
light loads in 10 points of a222oi_1, 14 of einvp_8, 4 of o41ai_2; our ff_n40C_1v95 is slower
than our tt_100C_1v80 at the 1.5 ns input transition in 21 cells). Where two corners use
different grids, the slower corner's table is interpolated (bilinear, as STA does) at the faster
corner's grid points inside its own index range; nothing is extrapolated.

Tables of one shape are stacked into numpy arrays and checked at once (hd: 16 000 tables per
corner). Runs on parsed views only, in the views worker, while the geometry is read."""
from __future__ import annotations

import fnmatch
from collections import defaultdict

import numpy as np

from .report import Report
from .viewread import DELAY_KINDS

NAME = "liberty"
# Plausibility bound of a delay or transition of a standard cell, in ns: no table entry of the
# libraries we audit comes near it; a value above it is a unit or export error, not a timing.
ABSURD_NS = 100.0
ORDER = ("ss", "tt", "ff")          # slowest first
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
# An output whose transition at the lightest load is at least this fraction of the input
# transition follows the input ramp (a pass gate, a power-clock-driven DSCRL output) instead of
# regenerating the edge: more load can compress the tracked ramp, so physics does not require that
# row of its transition table to rise with load.
RAMP_FOLLOW = 0.9
# Where a delay is below this fraction of the input transition, the output switches while the
# input is still ramping and the corners' thresholds (not their drive) set the delay: a corner
# inversion there is physical (e.g. ff at -40 C against tt at 25 C), reported as a warning.
RAMP_DOMINATED = 0.5


def _arc_name(key) -> str:
    pin, rel, ttype, when, _ = key
    return f"{rel}->{pin} ({ttype}{', when ' + when if when else ''})"


def _records(lib, names) -> dict:
    """(cell, arc key, kind) -> Table for every delay/transition table of the selected cells;
    the arc key (pin, related pin, timing type, when, n-th such arc) matches arcs across corners."""
    out = {}
    for n in names:
        cell = lib.cells.get(n)
        if cell is None:
            continue
        seen = defaultdict(int)
        for arc in cell.arcs:
            k = (arc.pin, arc.related_pin, arc.timing_type, arc.when)
            key = (*k, seen[k])
            seen[k] += 1
            for kind, t in arc.tables.items():
                out[(n, key, kind)] = t
    return out


def _load_axis(t) -> int | None:
    for i, v in enumerate(t.variables):
        if "capacitance" in v and t.values.shape[i] > 1:
            return i
    return None


def _point(t, k) -> str:
    parts = []
    for i, idx in enumerate((t.index_1, t.index_2)):
        if idx.size:
            parts.append(f"{t.variables[i] or f'index_{i + 1}'} {idx[min(int(k[i]), idx.size - 1)]:g}")
    return ", ".join(parts) or "the scalar value"


def _what(lib, rec) -> str:
    _, key, kind = rec
    return f"{_arc_name(key)} {kind}"


def _stack(recs: dict):
    """Group records by table shape: shape -> (keys, values [N,a,b], index_1 [N,a], index_2 [N,b])."""
    groups = defaultdict(list)
    for k, t in recs.items():
        groups[t.values.shape].append(k)
    out = {}
    for shape, keys in groups.items():
        v = np.stack([recs[k].values for k in keys])
        i1 = np.stack([_idx(recs[k].index_1, shape[0]) for k in keys])
        i2 = np.stack([_idx(recs[k].index_2, shape[1]) for k in keys])
        out[shape] = (keys, v, i1, i2)
    return out


def _idx(a, n):
    return a if a.size == n else np.zeros(n)


def run_views(libs: list, inputs: dict, patterns: list | None) -> Report:
    names = sorted({c for lib in libs for c in lib.cells})
    if patterns:
        names = [n for n in names if any(fnmatch.fnmatchcase(n, p) for p in patterns)]
    rules = {"absurd_ns": ABSURD_NS, "kinds": list(DELAY_KINDS), "corner_order": list(ORDER),
             "corners": {lib.path: lib.corner for lib in libs}}
    rep = Report(NAME, inputs, rules, names)
    recs = [(lib, _records(lib, names)) for lib in libs]
    for lib, r in recs:
        _one_corner(rep, lib, r)
    if len(recs) > 1:
        _arcs_and_grids(rep, recs)
        _corner_order(rep, recs)
    return rep


def _one_corner(rep, lib, recs):
    agg = {}      # (cell, rule, severity) -> [count, worst value, message]: one finding per cell and corner

    def note(rec, rule, value, msg, severity="error"):
        e = agg.get((rec[0], rule, severity))
        if e is None:
            agg[(rec[0], rule, severity)] = [1, value, msg]
        else:
            e[0] += 1
            if value < e[1]:
                e[1], e[2] = value, msg

    for shape, (keys, v, i1, i2) in _stack(recs).items():
        v = v * lib.time_unit_ns
        bad_val = ~np.isfinite(v).all(axis=(1, 2)) | ~np.isfinite(i1).all(axis=1) | ~np.isfinite(i2).all(axis=1)
        for n in np.flatnonzero(bad_val):
            note(keys[n], "liberty.value", 0, f"{_what(lib, keys[n])}: NaN or infinite value")
        ok = ~bad_val
        for i, idx in ((1, i1), (2, i2)):
            if idx.shape[1] > 1:
                for n in np.flatnonzero(ok & (np.diff(idx, axis=1) <= 0).any(axis=1)):
                    note(keys[n], "liberty.index", 0, f"{_what(lib, keys[n])}: index_{i} not strictly increasing")
            for n in np.flatnonzero(ok & (idx < 0).any(axis=1)):
                note(keys[n], "liberty.index", 0, f"{_what(lib, keys[n])}: index_{i} has a negative value")
        vmin = np.where(ok, np.nan_to_num(v).min(axis=(1, 2)), 0)
        for n in np.flatnonzero(vmin < 0):
            t = recs[keys[n]]
            k = np.unravel_index(np.argmin(v[n]), v[n].shape)
            # a transition time below 0 cannot be; a negative delay can (the output crosses 50 %
            # before a slow input does), Liberty allows it: a warning
            note(keys[n], "liberty.negative", v[n][k],
                 f"{_what(lib, keys[n])}: lowest {v[n][k]:.4g} ns at {_point(t, k)}",
                 "error" if keys[n][2] in TRANSITIONS else "warning")
        vmax = np.where(ok, np.nan_to_num(v).max(axis=(1, 2)), 0)
        for n in np.flatnonzero(vmax > ABSURD_NS):
            t = recs[keys[n]]
            k = np.unravel_index(np.argmax(v[n]), v[n].shape)
            note(keys[n], "liberty.value", -v[n][k],
                 f"{_what(lib, keys[n])}: {v[n][k]:.4g} ns at {_point(t, k)} (above the plausible {ABSURD_NS:g} ns)")
        axes = np.array([-1 if a is None else a for a in (_load_axis(recs[k]) for k in keys)])
        is_tr = np.array([k[2] in TRANSITIONS for k in keys])
        for ax in (0, 1):
            sel = np.flatnonzero(ok & (axes == ax))
            if not sel.size or v.shape[1 + ax] < 2:
                continue
            d = np.diff(v[sel], axis=1 + ax)
            # rows (one slew each) of transition tables whose output follows the input ramp
            slew = (i2 if ax == 0 else i1)[sel] * lib.time_unit_ns          # the other axis
            first = v[sel].take(0, axis=1 + ax)                              # lightest load, per row
            follows = is_tr[sel][:, None] & (first >= RAMP_FOLLOW * slew) & (slew > 0)
            d = np.where(np.expand_dims(follows, 1 + ax), 0.0, d)
            dmin = d.min(axis=(1, 2))
            for j in np.flatnonzero(dmin < 0):
                n = sel[j]
                k = np.unravel_index(np.argmin(d[j]), d[j].shape)
                note(keys[n], "liberty.monotonic", d[j][k],
                     f"{_what(lib, keys[n])}: falls by {-d[j][k]:.4g} ns from {_point(recs[keys[n]], k)} "
                     "to the next load")
    words = {"liberty.negative": "negative delay/transition", "liberty.monotonic": "falling with load",
             "liberty.value": "NaN/infinite/absurd", "liberty.index": "bad index"}
    for (cell, rule, severity), (count, _, msg) in sorted(agg.items()):
        rep.add(cell, rule, severity, f"{count} table(s) {words[rule]} in {lib.name}; worst {msg}")


def _arcs_and_grids(rep, recs):
    ref_lib, ref = recs[0]
    for lib, r in recs[1:]:
        for k in sorted(set(ref) ^ set(r), key=str):
            if k[0] not in ref and k[0] not in r:
                continue
            has, lacks = (ref_lib, lib) if k in ref else (lib, ref_lib)
            rep.add(k[0], "liberty.arcs", "error", f"{_arc_name(k[1])} {k[2]} in {has.name} but not in {lacks.name}")
        per_cell = defaultdict(lambda: [0, 0, None])
        for k in set(ref) & set(r):
            ta, tb = ref[k], r[k]
            e = per_cell[k[0]]
            e[1] += 1
            if not (_same(ta.index_1, tb.index_1) and _same(ta.index_2, tb.index_2)):
                e[0] += 1
                if e[2] is None or str(k) < e[2][0]:
                    i = 1 if not _same(ta.index_1, tb.index_1) else 2
                    ia, ib = (ta.index_1, tb.index_1) if i == 1 else (ta.index_2, tb.index_2)
                    e[2] = (str(k), f"{_arc_name(k[1])} {k[2]} {ta.variables[i - 1] or f'index_{i}'} "
                                    f"{_span(ib)} vs {_span(ia)}")
        for cell, (differ, total, ex) in sorted(per_cell.items()):
            if differ:
                rep.add(cell, "liberty.grid", "error",
                        f"{differ} of {total} tables of {lib.name} on another index grid than {ref_lib.name}, "
                        f"e.g. {ex[1]}")


def _same(a, b) -> bool:
    """The same index grid: the same array (the reader keeps one per index text) or equal values."""
    return a is b or np.array_equal(a, b)


def _span(a) -> str:
    return f"{a.size} points {a.min():g}..{a.max():g}" if a.size else "none"


def _interp_axis(v, x, q, axis):
    """Batched linear interpolation of v [N,a,b] along `axis` (1 or 2) with abscissae x [N,m] at
    queries q [N,k]; returns [N,k,b] or [N,a,k]."""
    m = x.shape[1]
    if m < 2:
        return np.repeat(v, q.shape[1], axis=axis)
    j = np.clip((q[:, :, None] >= x[:, None, :]).sum(axis=2) - 1, 0, m - 2)          # [N,k]
    x0 = np.take_along_axis(x, j, axis=1)
    x1 = np.take_along_axis(x, j + 1, axis=1)
    t = (q - x0) / (x1 - x0)
    if axis == 1:
        v0 = np.take_along_axis(v, j[:, :, None], axis=1)
        v1 = np.take_along_axis(v, j[:, :, None] + 1, axis=1)
        return v0 * (1 - t[:, :, None]) + v1 * t[:, :, None]
    v0 = np.take_along_axis(v, j[:, None, :], axis=2)
    v1 = np.take_along_axis(v, j[:, None, :] + 1, axis=2)
    return v0 * (1 - t[:, None, :]) + v1 * t[:, None, :]


def _slew_grid(recs, ks, shape):
    """The input transition at every point of each table [N, a, b] (0 where no such axis)."""
    out = np.zeros((len(ks), *shape))
    for n, k in enumerate(ks):
        t = recs[k]
        for i, idx in enumerate((t.index_1, t.index_2)):
            if "transition" in t.variables[i] and idx.size == shape[i]:
                out[n] = idx[:, None] if i == 0 else idx[None, :]
    return out


def comparable(slow, fast) -> bool:
    """Whether a slower-process library must be slower than a faster-process one: the same
    temperature and its voltage no higher (unknown conditions compare). Other pairs are still
    compared; their violations are warnings."""
    lower_v = slow.voltage is None or fast.voltage is None or slow.voltage <= fast.voltage + 1e-9
    same_t = slow.temp is None or fast.temp is None or abs(slow.temp - fast.temp) < 1e-9
    return lower_v and same_t


def _corner_order(rep, recs):
    by = defaultdict(list)
    for lib, r in recs:
        if lib.corner in ORDER:
            by[lib.corner].append((lib, r))
    for i, slow in enumerate(ORDER):
        for fast in ORDER[i + 1:]:
            pairs = [(ls, rs, lf, rf) for ls, rs in by.get(slow, []) for lf, rf in by.get(fast, [])]
            for ls, rs, lf, rf in pairs:
                held = comparable(ls, lf)
                keys = sorted(k for k in set(rs) & set(rf) if k[2] in DELAYS
                              and rs[k].variables == rf[k].variables)
                groups = defaultdict(list)
                for k in keys:
                    groups[(rs[k].values.shape, rf[k].values.shape)].append(k)
                per_cell = defaultdict(lambda: [0, 0, None])
                for (shs, shf), ks in groups.items():
                    vs = np.stack([rs[k].values for k in ks]) * ls.time_unit_ns
                    vf = np.stack([rf[k].values for k in ks]) * lf.time_unit_ns
                    xs1 = np.stack([_idx(rs[k].index_1, shs[0]) for k in ks])
                    xs2 = np.stack([_idx(rs[k].index_2, shs[1]) for k in ks])
                    xf1 = np.stack([_idx(rf[k].index_1, shf[0]) for k in ks])
                    xf2 = np.stack([_idx(rf[k].index_2, shf[1]) for k in ks])
                    at = _interp_axis(_interp_axis(vs, xs2, xf2, 2), xs1, xf1, 1)      # [N, a_f, b_f]
                    inside = (((xf1 >= xs1[:, :1] - 1e-12) & (xf1 <= xs1[:, -1:] + 1e-12))[:, :, None]
                              & ((xf2 >= xs2[:, :1] - 1e-12) & (xf2 <= xs2[:, -1:] + 1e-12))[:, None, :])
                    d = np.where(inside, at - vf, np.inf)
                    slew = _slew_grid(rf, ks, shf) * lf.time_unit_ns                  # [N, a_f, b_f]
                    ramp = (np.maximum(at, vf) < RAMP_DOMINATED * slew)
                    for n, cnt in enumerate(inside.sum(axis=(1, 2)).tolist()):
                        per_cell[(ks[n][0], "error")][1] += cnt
                    for sev, mask in (("error" if held else "conditions", ~ramp), ("ramp", ramp)):
                        dm = np.where(mask, d, np.inf)
                        nbad = (dm <= 0).sum(axis=(1, 2))
                        for n in np.flatnonzero(nbad):       # the tables with a violation, in order
                            k, dn = ks[n], dm[n]
                            e = per_cell[(k[0], sev)]
                            e[0] += int(nbad[n])
                            p = np.unravel_index(np.argmin(dn), dn.shape)
                            if e[2] is None or dn[p] < e[2][0]:
                                e[2] = (dn[p], f"{_arc_name(k[1])} {k[2]}: {at[n][p]:.4g} vs {vf[n][p]:.4g} ns "
                                               f"at {_point(rf[k], p)}")
                total = {c: e[1] for (c, sev), e in per_cell.items() if sev == "error"}
                for (cell, sev), (bad, _, worst) in sorted(per_cell.items()):
                    if bad:
                        why = {"error": "",
                               "ramp": f" (delay below {RAMP_DOMINATED:g} x the input transition: set by "
                                       "thresholds while the input ramps)",
                               "conditions": " (another temperature, or the slower process at a higher "
                                             "voltage: those can reverse the order)"}[sev]
                        rep.add(cell, "liberty.corner_order", "error" if sev == "error" else "warning",
                                f"{slow} ({ls.name}) not slower than {fast} ({lf.name}) at {bad} of "
                                f"{total.get(cell, 0)} delay table points{why}; worst {worst[1]}")
