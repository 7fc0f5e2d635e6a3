"""`cellaudit liberty`: characterise every cell on its RC-extracted netlist and write
lib/<lib>__<corner>.lib for every shipped corner (char/corners.py LIBERTY_CORNERS).

All work goes through the engine (char/engine.py) on Dask, cached under build/char/cache:
  1. extraction: the build's one extraction of each cell (signoff/extraction.py, kept in
     build/extract by its own key; made on the engine's workers where missing);
  2. static cells: one ngspice run per corner and batch of cells (static_char.py);
  3. DSCRL cells: char/dscrl_lib.py (owned by the DSCRL bench), one run per cell and corner, at
     the corners of char/corners.py CORNERS only (dscrl_lib takes a model section, not a
     temperature).
Cells with no devices (tap, fill) carry area and pins only; cells with devices and no arcs
(decap, tie) carry their leakage too. Every library is written to a temp file and renamed."""
from __future__ import annotations

import argparse
import dataclasses
import os
import re
import sys
import time
from pathlib import Path

from .. import library, oppoints, unmet
from ..errors import CellAuditError
from ..tech import ROOT, load
from ..signoff import extraction
from ..views import liberty
from . import boolexpr, dscrl_lib, engine, static_char, static_seq
from .corners import CORNERS, LIBERTY_CORNERS, LOAD_FRACTIONS, MAX_TRANSITION_NS, SLEWS_NS

# One cell a run: its arcs share the transients' time steps, so a cell's tables depend on the
# decks it shares. Alone, a cell gives the same tables whichever cells are characterised with it
# (CI re-simulates a sample of the library: docs/spec.md 6.8); a run costs a model load of
# about 1.5 s (the combined model library) beyond its transients.
BATCH_BENCHES = 1       # cells a run
COST_REPORT = ROOT / "reports" / "liberty_run.txt"


# ---------------------------------------------------------------- cells of our library

def pins_of(cell) -> dict[str, str]:
    """{pin: 'INPUT'|'OUTPUT'} from layout.yaml `pins: {A: INPUT}` or cell.yaml
    `pins: {A: input, Y: {dir: output}}`."""
    out = {}
    for p, d in (cell.spec.get("pins") or {}).items():
        d = d.get("dir", "") if isinstance(d, dict) else d
        out[p] = str(d).upper()
    return out


def functions_of(cell) -> dict[str, str]:
    """{output: expression}: cell.yaml `function:` (or layout.yaml `logic:`)."""
    return dict(cell.spec.get("function") or cell.spec.get("logic") or {})


def is_dscrl(cell) -> bool:
    return cell.spec.get("kind") == "dscrl" or cell.name.startswith("dscrl")


def cell_class(cell) -> str:
    """Liberty/LEF refinement: WELLTAP, SPACER or '' (logic, tie, diode)."""
    phys = (cell.spec.get("physical") or {}).get("type")
    if phys:
        return {"tap": "WELLTAP", "fill": "SPACER", "decap": "SPACER"}.get(phys, "")
    k = getattr(cell, "kind", "")
    return k if k in ("WELLTAP", "SPACER") else ""


def liberty_cells(cells) -> list:
    """The cells the Liberty carries: those of the library views (cell.yaml stage library, see
    library.py); a cell at stage signoff is built and signed off but not characterised yet."""
    return library.shipped(cells)


def dscrl_cells(pattern: str | None = None):
    return [c for c in library.discover(pattern) if is_dscrl(c)]


# ---------------------------------------------------------------- extraction (signoff/extraction.py)

def _extract_job(spec, build: str, key: str) -> dict:
    """The cell's one extraction (signoff/extraction.py), made in a worker."""
    t = engine.child_cpu()
    extraction.of_cell(spec, Path(build))
    return {"results": {key: True}, "cpu": engine.child_cpu() - t, "runs": 1}


def _extract_key(cell, build: Path) -> str:
    return extraction.key_of(cell, build / "gds" / f"{cell.full_name}.gds")


def extract_all(cells, build: Path, stats: engine.Stats, dask_client=None, scheduler=None,
                workers: int = 2, progress: bool = True) -> dict:
    """{cell name: extraction.Extraction} for every cell: the build's one extraction, made on the
    engine's workers where build/extract does not hold it yet."""
    jobs = [engine.Job(f"extract {c.name}", _extract_job, (c, str(build), _extract_key(c, build)),
                       (_extract_key(c, build),), 1.0)
            for c in cells if not extraction.stored(c, build)]
    engine.run(jobs, cache=engine.Cache(None), dask_client=dask_client, scheduler=scheduler,
               workers=workers, label="extract", progress=progress, stats=stats)
    if stats.errors:
        raise CellAuditError(stats.errors[0])
    out = {c.name: extraction.of_cell(c, build) for c in cells}
    for c in cells:
        ex, order = out[c.name], library.pin_order(c)
        if ex.ports != order or ex.split:
            raise CellAuditError(f"{c.full_name}: magic: extracted ports {' '.join(ex.ports)} are not the "
                                 f"declared {' '.join(order)} (log: {ex.log})")
    return out


def extract_rc(cell, build: Path) -> Path:
    """The RC netlist of the build's one extraction of a cell (build/extract/<cell>/<key>/)."""
    rc = extraction.of_cell(cell, build).rc_netlist
    if rc is None:
        raise CellAuditError(f"{cell.full_name}: no devices extracted, nothing to simulate")
    return rc


def input_key(cell, build: Path, corner: str) -> str:
    """What a cell's tables at a corner are made from, stable across checkouts: its GDS (time
    stamps zeroed), declared port order and Magic version (the extraction's key, not the extracted text,
    whose last digit moves with the directory Magic runs in), its function and sequential
    description, the corner and operating points, the characteriser's source, ngspice's version
    and the model library.
    Written into every cell group of the Liberty; CI recomputes it for every cell
    (docs/spec.md 6.8, input key): a committed table made from other inputs is stale."""
    from ..tools import ngspice
    from ..tools.common import pdk_file
    from . import clocks, dscrl_bench
    from . import corners as _corners
    if is_dscrl(cell):
        src = engine.source_digest(dscrl_lib, dscrl_bench, clocks)
    elif cell.spec.get("sequential"):
        src = engine.source_digest(static_seq, static_char, _corners, boolexpr)
    else:
        src = engine.source_digest(static_char, _corners, boolexpr)
    lib = pdk_file(ngspice.MODEL_LIB, cell.name, "ngspice")
    return engine.digest("liberty-inputs", _extract_key(cell, build),
                         repr(sorted(functions_of(cell).items())), repr(cell.spec.get("sequential")),
                         corner, LIBERTY_CORNERS[corner], oppoints.dscrl_levels() if is_dscrl(cell) else "", src,
                         engine.tool_version(["ngspice", "-v"]), lib.read_bytes())[:20]


_INPUTS = re.compile(r"^  cell \((\S+)\) \{\n    /\* inputs (\w+) \*/", re.M)


def written_keys(text: str) -> dict[str, str]:
    """{cell: input key} of a Liberty text we wrote."""
    return dict(_INPUTS.findall(text))


def stale_cells(text: str, keys: dict[str, str]) -> list[str]:
    """Cells whose written input key is missing or differs from `keys` ({cell: key})."""
    found = written_keys(text)
    return sorted(c for c, k in keys.items() if found.get(c) != k)


def _retryable(exc: Exception) -> bool:
    """A run that timed out or was killed from outside (used by char/sweep.py)."""
    return bool(re.search(r"timed out|exited with code -\d+", str(exc)))


# ---------------------------------------------------------------- characterisation jobs

def char_cell(cell, rc_text: str):
    """The characteriser's view of a cell: static_seq.SeqCell for a cell.yaml `sequential:`,
    else static_char.CharCell."""
    if cell.spec.get("sequential"):
        return static_seq.from_netlist(f"{cell.full_name}.rc.spice", cell.full_name,
                                       cell.spec["sequential"], functions_of(cell), netlist_text=rc_text)
    return static_char.from_netlist(f"{cell.full_name}.rc.spice", cell.full_name,
                                    functions_of(cell), netlist_text=rc_text)


def _seq_key(cell: static_seq.SeqCell, corner: str, part, axis: dict | None = None) -> str:
    import sys as _sys
    from . import corners as _corners
    from ..tools import common
    lib = common.pdk_file(ngspice_model_lib(), cell.name, "ngspice")
    return engine.digest("seq", cell.digest(), corner, LIBERTY_CORNERS[corner], part,
                         sorted((axis or {}).items()),
                         engine.source_digest(static_seq, _corners, boolexpr, static_char),
                         engine.tool_version(["ngspice", "-v"]), lib.read_bytes())


def ngspice_model_lib():
    from ..tools import ngspice
    return ngspice.MODEL_LIB


def _seq_timing_job(cell, corner: str, work: str, name: str, axis, key: str) -> dict:
    t = engine.child_cpu()
    r = static_seq.run_timing(cell, corner, Path(work), name, axis)
    return {"results": {key: r}, "cpu": engine.child_cpu() - t, "runs": 1}


def _seq_cons_job(cell, corner: str, group, work: str, name: str, key: str) -> dict:
    t = engine.child_cpu()
    r = static_seq.run_constraints(cell, corner, group, Path(work), name)
    return {"results": {key: r}, "cpu": engine.child_cpu() - t, "runs": 1}


def seq_jobs(cell: static_seq.SeqCell, corner: str, build: Path, keys: dict, miss: set,
             axis: dict | None = None, timing: bool = True, cons: bool = True) -> list[engine.Job]:
    """Jobs of one sequential cell at one corner: the timing deck (axis: the typical corner's
    load axes) and one job a constraint group; keys[(part)] holds their cache keys."""
    work = str(build / "char" / "runs" / corner)
    short = cell.name.split("__")[-1]
    jobs = []
    if timing and keys["timing"] in miss:
        jobs.append(engine.Job(f"{corner} {short} timing", _seq_timing_job,
                               (cell, corner, work, f"{corner}_{short}_timing", axis, keys["timing"]),
                               (keys["timing"],), 400.0))
    if cons:
        for g in static_seq.groups(cell):
            k = keys[str(g)]
            if k in miss:
                tag = g if isinstance(g, str) else "c%d%d_%s" % tuple(g)
                jobs.append(engine.Job(f"{corner} {short} {tag}", _seq_cons_job,
                                       (cell, corner, g, work, f"{corner}_{short}_{tag}", k), (k,), 50.0))
    return jobs


def seq_keys(cell: static_seq.SeqCell, corner: str, axis: dict | None) -> dict:
    keys = {"timing": _seq_key(cell, corner, "timing", axis)}
    for g in static_seq.groups(cell):
        keys[str(g)] = _seq_key(cell, corner, g)
    return keys


def merge_seq(cell: static_seq.SeqCell, keys: dict, hit: dict) -> dict:
    """One sequential cell's result at one corner from its timing and constraint parts."""
    res = dict(hit[keys["timing"]])
    res["constraints"], res["mpw"], res["leakage"] = [], [], []
    res["capacitance"] = dict(res["capacitance"])
    for g in static_seq.groups(cell):
        part = hit[keys[str(g)]]
        for k in ("constraints", "mpw", "leakage"):
            res[k] += part.get(k, [])
        res["pin_power"] = {**res["pin_power"], **part.get("pin_power", {})}
        res["capacitance"].update(part.get("capacitance", {}))    # toggled alone: preferred
    return res


def static_jobs(items: list[tuple[static_char.CharCell, str, str]], build: Path,
                axes: dict | None = None) -> list[engine.Job]:
    """items: (cell, corner, key) not in the cache -> one job a cell (BATCH_BENCHES);
    axes: the typical corner's load axes (static_char.deck) for the other corners."""
    jobs = []
    for corner in LIBERTY_CORNERS:
        groups = [[(c, k)] for c, co, k in items if co == corner]
        for batch in groups:
            cells = [x for x, _ in batch]
            arcs = sum(len(static_char.arcs_of(x)) for x in cells)
            name = f"{corner}_{engine.digest([x.name for x in cells])[:10]}"
            jobs.append(engine.Job(f"{corner} {cells[0].name.split('__')[-1]}+{len(cells) - 1}",
                                   static_char.run_batch,
                                   (cells, [k for _, k in batch], corner,
                                    str(build / "char" / "runs" / corner), name,
                                    {a: v for a, v in (axes or {}).items()
                                     if a[0] in {x.name for x in cells}}),
                                   tuple(k for _, k in batch),
                                   max(arcs, 1) * static_char.points_per_arc()))
    return jobs


def _dscrl_job(short: str, netlist: str, full: str, corner: str, work: str, key: str) -> dict:
    t = engine.child_cpu()
    spec = dscrl_lib.gate_spec(library.discover(short)[0], Path(netlist))
    tab = dscrl_lib.characterise(spec, corner, Path(work),
                                 name=f"{full}_dscrl_{corner}")
    d = dataclasses.asdict(tab)
    d["loads"] = list(d["loads"])
    return {"results": {key: d}, "cpu": engine.child_cpu() - t, "runs": 1}


def _dscrl_key(rc_text: str, corner: str) -> str:
    from . import clocks, dscrl_bench
    return engine.digest("dscrl", rc_text, corner, LIBERTY_CORNERS[corner], oppoints.dscrl_levels(),
                         engine.source_digest(dscrl_lib, dscrl_bench, clocks),
                         engine.tool_version(["ngspice", "-v"]))


# ---------------------------------------------------------------- the run

@dataclasses.dataclass
class RunResult:
    static: dict            # {corner: {cell full name: static_char result or None}}
    dscrl: dict             # {corner: {cell full name: DSCRL tables dict}}
    stats: engine.Stats
    points: int             # table points computed (not cached): arcs x grid points x 4 tables
    inputs: dict = dataclasses.field(default_factory=dict)   # {(cell full name, corner): input_key}


def characterise(cells, build: Path, corners=None, *, scheduler: str | None = None,
                 workers: int = 2, cache_dir: Path | None = None, progress: bool = True,
                 dask_client=None, only: dict | None = None) -> RunResult:
    """Characterise the given library cells (static and DSCRL) at the given corners; with `only`
    ({cell name: corners}, e.g. CI_SAMPLE) each cell at its own corners only."""
    if only is not None:
        corners = [co for co in LIBERTY_CORNERS if any(co in v for v in only.values())]
    corners = list(corners or LIBERTY_CORNERS)
    unknown = [c for c in corners if c not in LIBERTY_CORNERS]
    if unknown:
        raise CellAuditError(f"liberty: corner(s) {', '.join(unknown)} not shipped "
                             f"(known: {', '.join(LIBERTY_CORNERS)})")
    at = {c.name: [co for co in corners if only is None or co in only.get(c.name, ())] for c in cells}
    # cache_dir False: no cache at all (every item simulated, nothing stored)
    cache = engine.Cache(None if cache_dir is False else
                         cache_dir if cache_dir is not None else build / "char" / "cache")
    stats = engine.Stats()
    # what the tables are made from, taken before any work (a GDS rebuilt during the run must
    # not lend its key to tables made from the one before)
    inputs = {(c.full_name, co): input_key(c, build, co) for c in cells for co in at[c.name]}
    # one client for every stage: a LocalCluster starts once
    import contextlib
    with contextlib.ExitStack() as stack:
        dc = dask_client or stack.enter_context(engine.client(scheduler, workers))
        ex = extract_all(cells, build, stats, dask_client=dc, progress=progress)
        dkeys, static_keys, ccells = {}, {}, {}
        for c in cells:
            rc = ex[c.name].rc_netlist.read_text() if ex[c.name].rc_netlist else None
            if is_dscrl(c):
                dscrl_lib.gate_spec(c, ex[c.name].rc_netlist)   # ports and logic checked before any run
                for co in at[c.name]:
                    if co in CORNERS:
                        dkeys[(c.name, co)] = _dscrl_key(rc, co)
                continue
            if rc is not None:
                ccells[c.name] = char_cell(c, rc)
        scells = {n: cc for n, cc in ccells.items() if isinstance(cc, static_seq.SeqCell)}
        ccells = {n: cc for n, cc in ccells.items() if n not in scells}
        # Every corner's tables share one load axis per output: the typical corner's
        # max_capacitance times LOAD_FRACTIONS. The typical corner runs first (also when it is
        # not asked for) and sets the axes of the others.
        typical = oppoints.typical().name
        tkeys = {n: static_char.cache_key(cc, typical) for n, cc in ccells.items()}
        skeys = {(n, co): seq_keys(sc, co, None) for n, sc in scells.items() for co in [typical]}
        hit, miss = engine.fetch(list(tkeys.values()) + [k["timing"] for k in skeys.values()],
                                 cache, stats)
        t_jobs = static_jobs([(ccells[n], typical, k) for n, k in tkeys.items() if k in set(miss)],
                             build)
        for (n, co), keys in skeys.items():
            t_jobs += seq_jobs(scells[n], co, build, keys, set(miss), cons=False)
        hit.update(engine.run(t_jobs,
                              cache=cache, dask_client=dc, label=f"liberty {typical}",
                              progress=progress, stats=stats))
        axes = {}
        for n, cc in ccells.items():
            if hit.get(tkeys[n]):
                axes.update(static_char.axes_of(cc, hit[tkeys[n]]))
        seq_axes = {n: {o: v["max_capacitance"] for o, v in hit[skeys[(n, typical)]["timing"]]["outputs"].items()}
                    for n in scells}
        items = []
        for n, cc in ccells.items():
            for co in at[n]:
                k = tkeys[n] if co == typical else static_char.cache_key(
                    cc, co, {a: v for a, v in axes.items() if a[0] == cc.name})
                static_keys[(n, co)] = k
                items.append((cc, co, k))
        for n, sc in scells.items():
            for co in at[n]:
                skeys[(n, co)] = seq_keys(sc, co, None if co == typical else seq_axes[n])
        more, miss = engine.fetch(list(static_keys.values()) + list(dkeys.values()) +
                                  [k for keys in skeys.values() for k in keys.values()], cache, stats)
        hit.update(more)
        miss = set(miss)
        jobs = static_jobs([it for it in items if it[2] in miss], build, axes=axes)
        for (n, co), keys in skeys.items():
            jobs += seq_jobs(scells[n], co, build, keys, miss,
                             None if co == typical else seq_axes[n], timing=co != typical or
                             keys["timing"] in miss)
        by_name = {c.name: c for c in cells}
        for (name, co), k in dkeys.items():
            if k in miss:
                c = by_name[name]
                jobs.append(engine.Job(f"dscrl {name} {co}", _dscrl_job,
                                       (name, str(ex[name].rc_netlist), c.full_name, co,
                                        str(build / "char" / c.full_name), k), (k,), 250.0))
        points = 4 * sum(len(static_char.arcs_of(c)) * static_char.points_per_arc()
                         for j in t_jobs + jobs if j.fn is static_char.run_batch for c in j.args[0])
        hit.update(engine.run(jobs, cache=cache, dask_client=dc, label="liberty",
                              progress=progress, stats=stats))
    static = {co: {} for co in corners}
    dscrl = {co: {} for co in corners}
    for c in cells:
        for co in corners:
            if (c.name, co) in skeys:
                static[co][c.full_name] = merge_seq(scells[c.name], skeys[(c.name, co)], hit)
            elif (c.name, co) in static_keys:
                static[co][c.full_name] = hit[static_keys[(c.name, co)]]
            elif (c.name, co) in dkeys:
                dscrl[co][c.full_name] = hit[dkeys[(c.name, co)]]
    return RunResult(static, dscrl, stats, int(points), inputs)


def _lib_function(expr: str, where: str) -> str:
    return boolexpr.liberty(boolexpr.parse(expr, where))


def library_cells(cells, res: RunResult, corner: str, sizes: dict) -> tuple[list, list]:
    """Cell dicts for views/liberty.py: (static cells, DSCRL cells) at one corner."""
    out, dout = [], []
    for c in cells:
        if c.full_name not in sizes:
            raise CellAuditError(f"{c.full_name}: not in lib/*.lef (run `make cells`)")
        w, h = sizes[c.full_name]
        base = {"name": c.full_name, "area": round(w * h, 4), "ports": library.pin_order(c),
                "pins": pins_of(c), "inputs": res.inputs.get((c.full_name, corner))}
        if is_dscrl(c):
            if c.full_name in res.dscrl[corner]:
                t = res.dscrl[corner][c.full_name]
                dout.append({**base, "functions": functions_of(c), "tables": t["tables"],
                             "capacitance": t["capacitance"]})
            continue
        fn = {o: _lib_function(e, f"{c.full_name} pin {o}") for o, e in functions_of(c).items()}
        item = {**base, "kind": cell_class(c), "functions": fn, "char": res.static[corner].get(c.full_name)}
        seq = c.spec.get("sequential")
        if seq:
            item["seq"] = {"type": seq["type"], "clock": seq["clock"],
                           **{k: _lib_function(seq[k], f"{c.full_name} sequential.{k}")
                              for k in ("next_state", "clear", "preset") if seq.get(k)}}
        out.append(item)
    return out, dout


def write_libs(cells, res: RunResult, lib_dir: Path, corners=None) -> list[Path]:
    from ..area import lef_sizes
    tech = load()
    lib_name = tech.template["library"]
    sizes = lef_sizes(ROOT / "lib" / f"{lib_name}.lef")
    paths = []
    for corner in corners or res.static:
        stat, dsc = library_cells(cells, res, corner, sizes)
        text = liberty.library(f"{lib_name}__{corner}", LIBERTY_CORNERS[corner], stat,
                               MAX_TRANSITION_NS, SLEWS_NS, LOAD_FRACTIONS, dscrl=dsc,
                               dscrl_slews=(dscrl_lib.pcl_slew_ns(),), dscrl_loads=dscrl_lib.LOADS_PF,
                               dscrl_absent=None if corner in CORNERS else
                               "DSCRL cells are characterised at " + ", ".join(CORNERS) + " only",
                               cons_slews=static_seq.CONS_SLEWS_NS)
        path = lib_dir / f"{lib_name}__{corner}.lib"
        engine.write_atomic(path, text)
        paths.append(path)
    return paths


def run(build: Path, jobs: int = 2, lib_dir: Path | None = None, pattern: str | None = None,
        scheduler: str | None = None, corners=None, cache_dir: Path | None = None,
        progress: bool = True) -> int:
    t0 = time.monotonic()
    committed = lib_dir is None and pattern is None and not corners
    lib_dir = lib_dir or ROOT / "lib"
    cells = liberty_cells(library.discover(pattern))
    if not cells:
        raise CellAuditError(f"{library.CELLS_DIR.name}/: no cell of the library views matches "
                             f"'{pattern}' (cells at stage signoff are not characterised)")
    try:
        res = characterise(cells, build, corners, scheduler=scheduler, workers=jobs,
                           cache_dir=cache_dir, progress=progress)
    except CellAuditError as exc:
        print(f"error: liberty: {exc}", file=sys.stderr)
        return 1
    for p in write_libs(cells, res, lib_dir, corners):
        n_dscrl = len(res.dscrl[p.stem.split("__")[-1]])
        print(f"liberty: {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}: "
              f"{len(cells) - len(dscrl_cells(pattern))} static + {n_dscrl} DSCRL cells")
    wall = time.monotonic() - t0
    s = res.stats
    line = (f"cellaudit liberty: {len(cells)} cells at {len(res.static)} corners; {s.runs} tool runs "
            f"in {s.jobs} jobs ({s.items} results computed, {s.cached} from the cache); "
            f"{'--scheduler ' + scheduler if scheduler else f'LocalCluster of {jobs} workers'} on "
            f"{len(os.sched_getaffinity(0))} cores; wall {wall:.0f} s, CPU of the tool runs "
            f"{s.cpu:.0f} s"
            + (f" (+ {s.cached_cpu:.0f} s recorded with the cached results when they were made: "
               f"{s.cpu + s.cached_cpu:.0f} CPU-s for every table of this run)" if s.cached else "")
            + f"; static table points simulated {res.points}"
            + (f" ({res.points / s.cpu:.1f} a CPU-second over the whole run)" if s.cpu else "")
            + f"; load average at the end {os.getloadavg()[0]:.1f}\n"
            + "".join(f"  {fn}: {n} jobs, {r} runs, CPU {c:.0f} s\n" for fn, (n, r, c) in sorted(s.by_fn.items())))
    print(line, end="")
    # the cost of the whole library is known when every cached result carries its cost
    if committed and s.uncosted == 0:
        COST_REPORT.write_text(line)
        unmet.record("make liberty", _misses(cells, s.cpu + s.cached_cpu))
    return 0


# The (cell, corner) pairs CI characterises afresh (docs/spec.md 6.8, sample): one cell of each way a
# cell is characterised (a one-arc and a several-sensitisation combinational cell, tie, decap,
# tap (no devices), the antenna diode (leakage only), a flip-flop with asynchronous clear, the
# clock gate, two DSCRL cells), each at the typical corner (it sets every corner's load axes) and
# at two more, so that every shipped corner is re-simulated for cells of several kinds. Every
# other pair is checked by its input key (input_key).
CI_SAMPLE = {
    "inv_1": ("tt_100C_1v80", "ss_100C_1v60"),
    "xor2_1": ("ss_100C_1v60", "ff_n40C_1v95"),
    "dfrtp_1": ("ss_100C_1v60", "ff_100C_1v95"),
    "dlclkp_1": ("tt_100C_1v80", "ff_n40C_1v95"),
    "conb_1": ("ss_100C_1v60", "ff_100C_1v95"),
    "decap_4": ("ff_n40C_1v95", "tt_100C_1v80"),
    "tap_1": ("tt_100C_1v80", "ss_100C_1v60"),
    "diode_2": ("ff_100C_1v95", "ss_100C_1v60"),
    "dscrl_buf": ("tt_100C_1v80", "ff_n40C_1v95"),
    "dscrl_xor2": ("ss_100C_1v60", "ff_100C_1v95"),
}


def ci_sample() -> dict[str, tuple[str, ...]]:
    """CI_SAMPLE with the typical corner added to each cell, restricted to the shipped corners;
    every shipped corner must be re-simulated for at least two cells."""
    typical = oppoints.typical().name
    for n, v in CI_SAMPLE.items():
        off = [co for co in v if co not in LIBERTY_CORNERS]
        if off:
            raise CellAuditError(f"liberty_run.CI_SAMPLE: {n}: corner(s) {', '.join(off)} not shipped")
    out = {n: tuple(co for co in LIBERTY_CORNERS if co == typical or co in v) for n, v in CI_SAMPLE.items()}
    thin = [co for co in LIBERTY_CORNERS if sum(co in v for v in out.values()) < 2]
    if thin:
        raise CellAuditError(f"liberty_run.CI_SAMPLE: shipped corner(s) {', '.join(thin)} re-simulated "
                             f"for fewer than two cells")
    return out


def _misses(cells, cpu: float) -> list:
    """UNMET rows of a full characterisation: the kit's corners not shipped, and the cells CI
    does not re-simulate (with the cost that keeps them out)."""
    kit = oppoints.corners(shipped_only=False)
    rows = []
    if len(LIBERTY_CORNERS) < len(kit):
        rows.append(unmet.Row(
            "Liberty corners shipped (every LEF cell in each)", f"the kit's {len(kit)} PVT points: {', '.join(kit)}",
            f"{len(LIBERTY_CORNERS)} ({', '.join(LIBERTY_CORNERS)}); "
            + "; ".join(f"{k} not: {' '.join((c.why or 'no reason stated').split())}" for k, c in kit.items()
                        if k not in LIBERTY_CORNERS)
            + f" (tech/sky130/operating_points.yaml); a corner of the whole library costs "
            f"about {cpu / len(LIBERTY_CORNERS):.0f} CPU-s ({cpu / len(LIBERTY_CORNERS) / 120:.0f} min on two cores)",
            "tech/sky130/operating_points.yaml (ship: true)"))
    pairs, total = sum(len(v) for v in ci_sample().values()), len(cells) * len(LIBERTY_CORNERS)
    if pairs < total:
        rows.append(unmet.Row(
            "Liberty regenerated in CI", "every committed cell re-simulated at every shipped corner",
            f"{pairs} of {total} cell-corners re-simulated ({len(CI_SAMPLE)} cells, each at 3 of "
            f"{len(LIBERTY_CORNERS)} corners), the input key of every cell-corner checked; a full "
            f"regeneration costs {cpu:.0f} CPU-s ({cpu / 120:.0f} min on two cores)",
            "reports/liberty_run.txt, docs/spec.md 6.8"))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="cellaudit liberty", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    add_arguments(ap)
    a = ap.parse_args(argv)
    return cli(a)


def add_arguments(ap: argparse.ArgumentParser) -> None:
    ap.add_argument("--build", default="build", help="build directory holding gds/ (default: build)")
    ap.add_argument("--jobs", type=int, default=2,
                    help="workers of the local Dask cluster, one ngspice run each (default: 2)")
    ap.add_argument("--scheduler", default=None,
                    help="address of a running Dask scheduler (e.g. tcp://host:8786) to run on "
                         "instead of a local cluster (default: none, local cluster)")
    ap.add_argument("--cells", default=None, help="glob over cell names (default: every cell); "
                    "with it the libraries go to --out only")
    ap.add_argument("--corners", default=None,
                    help="comma-separated corners (default: every shipped corner)")
    ap.add_argument("--out", default=None, help="directory for the .lib files (default: lib/)")
    ap.add_argument("--no-cache", action="store_true",
                    help="simulate everything again, ignoring build/char/cache (default: use it)")


def cli(a) -> int:
    if a.cells and not library.discover(a.cells):
        raise CellAuditError(f"{library.CELLS_DIR.name}/: no cell matches '{a.cells}'")
    if a.cells and not a.out:
        raise CellAuditError("--cells needs --out (a partial library never replaces lib/)")
    corners = a.corners.split(",") if a.corners else None
    cache = False if a.no_cache else None
    return run(Path(a.build), a.jobs, Path(a.out) if a.out else None, a.cells,
               scheduler=a.scheduler, corners=corners, cache_dir=cache)


if __name__ == "__main__":
    sys.exit(main())
