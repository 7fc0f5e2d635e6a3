"""The one extraction of a cell (docs/spec.md 6.5): one Magic run per cell and GDS gives the LVS
netlist, the plain C netlist and the RC netlist, all from the same .ext, ports in the library's
declared order. Sign-off, the characterisation, the sweeps and the benches read them through
`of_cell`, which keeps them in build/extract/<cell>/<key>/, the key made of the GDS (time stamps
zeroed), the declared port order, Magic's version and the source of this module and its readers.

Nothing is joined by a label: Magic runs `extract unique` (tools/magic.py), so two unconnected
pieces of one label come out as two nets, X and X_uq0; `split_pin_errors` names such a pin.

Each capacitance counted once. Magic 8.3's extresist spreads each split net's coupling
capacitance over the net's subnodes as capacitance to the substrate, while ext2spice keeps the
coupling capacitors of a net that keeps its name (counted twice) and drops the substrate
capacitance and the coupling capacitors of a net whose name no subnode keeps
(Magic's tracker, issue 550); no option of extresist or ext2spice avoids it. So the RC netlist is made here from
Magic's two outputs of the same .ext: the resistors of extresist's netlist, its devices with the
plain C netlist's parameters (extresist writes as=ps=0 for a device whose source and drain are
one net), and every capacitor of the plain C netlist once:
  * a net's capacitance to the substrate spread over its subnodes in the shares extresist gave
    them (by layout area; a negative share is taken as 0, all on the named node if none is left);
  * a coupling capacitor between the two nets' named nodes (where Magic keeps it: the label),
    or, for a net no subnode of which keeps its name, the subnode with the largest share.
`compare` checks the result against the plain netlist: per net, the total capacitance within
NET_C_TOLERANCE, and every device on the same nets with the same parameters.
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import library
from ..char import engine
from ..errors import CellAuditError
from ..formats import spice
from ..tools import magic
from ..tools.common import DEFAULT_TIMEOUT

# docs/spec.md 6.5: a net's total capacitance in the RC netlist against the plain netlist's
NET_C_TOLERANCE = 0.01
STORE = "extract"                   # under the build folder
_SUBNODE = re.compile(r"\.[nt]\d+$")   # extresist's subnode suffixes
_UNIQUE = re.compile(r"^(.+)_uq\d+$")  # extract unique's names for a label's further pieces


@dataclass
class Extraction:
    cell: str
    lvs_netlist: Path
    c_netlist: Path | None           # parasitics c or rc
    rc_netlist: Path | None          # parasitics rc and the cell has devices
    ports: list[str]                 # the LVS netlist's .subckt ports, in their written order
    split: dict[str, list[str]] = field(default_factory=dict)   # label -> its unconnected pieces
    devices: bool = True
    log: str = ""
    ran: bool = True                 # False: read back from the store (of_cell)


def _base(node: str) -> str:
    """The net a node of the RC netlist belongs to, by Magic's names (a subnode 'a_27_88.n3' of
    the net 'a_27_88#')."""
    return _SUBNODE.sub("", node).rstrip("#")


def split_of(ports_and_nets) -> dict[str, list[str]]:
    """{label: [label, label_uq0, ...]} for every label extract unique had to split."""
    out: dict[str, list[str]] = defaultdict(list)
    for n in ports_and_nets:
        m = _UNIQUE.match(n)
        if m:
            out[m.group(1)].append(n)
    return {k: [k, *sorted(v)] for k, v in sorted(out.items())}


def split_pin_errors(ex: Extraction, pins: list[str]) -> list[str]:
    """One line per label the layout does not hold together: a declared pin or another label."""
    errs = []
    for label, pieces in ex.split.items():
        what = "split pin" if label in pins else "split label"
        errs.append(f"{what} {label}: {', '.join(pieces)} not connected in the layout")
    return errs


# ---------------------------------------------------------------- the RC netlist

def _families(rc: spice.Subckt) -> dict[str, str]:
    """{node: the node its resistor-connected family is filed under}."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for e in rc.elements:
        for n in e.nodes:
            find(n)
    for r in rc.of_kind("R"):
        a, b = find(r.nodes[0]), find(r.nodes[1])
        if a != b:
            parent[max(a, b)] = min(a, b)
    return {n: find(n) for n in parent}


def net_map(rc: spice.Subckt, plain: spice.Subckt, where: str) -> dict[str, str]:
    """{RC node: plain net}: each resistor-connected family of the RC netlist is one net of the
    plain netlist, named by Magic's names; a family naming two nets, or none, is an error."""
    nets = {}
    for n in {n for e in plain.elements for n in e.nodes} | set(plain.ports):
        if n.rstrip("#") in nets and nets[n.rstrip("#")] != n:
            raise CellAuditError(f"{where}: nets {n} and {nets[n.rstrip('#')]} have one name")
        nets[n.rstrip("#")] = n
    fam = _families(rc)
    named: dict[str, set] = defaultdict(set)
    for node, root in fam.items():
        named[root].add(_base(node))
    out = {}
    for node, root in fam.items():
        bases = named[root]
        if len(bases) != 1 or next(iter(bases)) not in nets:
            raise CellAuditError(f"{where}: RC nodes {', '.join(sorted(n for n, r in fam.items() if r == root))[:80]} "
                                 f"are not one net of the C netlist ({', '.join(sorted(bases))})")
        out[node] = nets[next(iter(bases))]
    return out


def read_shares(res_ext: Path) -> dict[str, float]:
    """{subnode: capacitance share} of extresist's .res.ext (rnode name R C x y ...; a subnode
    may be listed more than once)."""
    shares: dict[str, float] = defaultdict(float)
    for no, line in enumerate(Path(res_ext).read_text().splitlines(), 1):
        w = line.split()
        if w and w[0] == "rnode":
            try:
                shares[w[1].strip('"')] += float(w[3])
            except (IndexError, ValueError):
                raise CellAuditError(f"{res_ext}:{no}: unparsed rnode line '{line[:60]}'") from None
    return shares


def build_rc(c_path: Path, raw_path: Path, res_ext: Path, substrate: str, top: str,
             out: Path) -> Path:
    """Write the RC netlist: extresist's devices and resistors, the C netlist's capacitors once
    (see the module's docstring)."""
    plain = spice.read_subckt(c_path.read_text(), top, str(c_path))
    raw = spice.read_subckt(raw_path.read_text(), top, str(raw_path))
    where = str(raw_path)
    to_net = net_map(raw, plain, where)
    members: dict[str, list[str]] = defaultdict(list)
    for node, net in to_net.items():
        members[net].append(node)
    shares = read_shares(res_ext)

    def rep(net: str) -> str:
        nodes = members.get(net)
        if not nodes:                  # a net without devices or resistors: a floating shape
            return net
        if net in nodes:
            return net
        if net.rstrip("#") in nodes:
            return net.rstrip("#")
        return max(sorted(nodes), key=lambda n: shares.get(n, 0.0))

    sub = rep(substrate)
    caps: list[tuple[str, str, float]] = []
    for c in plain.of_kind("C"):
        a, b = c.nodes
        if c.value == 0:
            continue
        if substrate in (a, b):
            net = b if a == substrate else a
            nodes = sorted(members.get(net) or [rep(net)])
            w = {n: max(shares.get(n, 0.0), 0.0) for n in nodes}
            total = sum(w.values())
            if total <= 0:
                w, total = {rep(net): 1.0}, 1.0
            caps += [(n, sub, c.value * wi / total) for n, wi in w.items() if wi > 0]
        else:
            caps.append((rep(a), rep(b), c.value))
    merged: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, v in caps:
        merged[tuple(sorted((a, b)))] += v
    lines = [f"* {top}: RC netlist of the one extraction (cellaudit.signoff.extraction): devices "
             f"and resistors of Magic's extresist, each capacitor of {c_path.name} once",
             f".subckt {top} {' '.join(raw.ports)}"]
    by_name = {e.name: e for e in plain.elements if e.kind not in "RC"}
    for e in raw.elements:
        if e.kind in "RC":
            continue
        # the device of the C netlist of that name, on the same nets: its parameters (extresist
        # writes as=ps=0 for a device whose source and drain are one net)
        twin = by_name.get(e.name)
        if twin is None or (twin.model, twin.nodes) != (e.model, [to_net[n] for n in e.nodes]):
            raise CellAuditError(f"{where}: device {e.name} is not the C netlist's {e.name}")
        lines.append(" ".join([e.name, *e.nodes, *([e.model] if e.model else []),
                               *(f"{k}={v}" for k, v in twin.params.items())]))
    res = sorted((tuple(sorted(r.nodes)), r.value) for r in raw.of_kind("R"))
    lines += [f"R{k} {a} {b} {v:.6g}" for k, ((a, b), v) in enumerate(res)]
    lines += [f"C{k} {a} {b} {v * 1e15:.6g}f" for k, ((a, b), v) in enumerate(sorted(merged.items()))]
    lines.append(".ends")
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.replace(out)
    return out


def net_totals(sub: spice.Subckt, to_net: dict[str, str] | None = None) -> dict[str, float]:
    """{net: total capacitance (F)}: each capacitor counted on both its nets."""
    tot: dict[str, float] = defaultdict(float)
    for c in sub.of_kind("C"):
        a, b = ((to_net or {}).get(n, n) for n in c.nodes)
        tot[a] += c.value
        tot[b] += c.value
    return dict(tot)


def _device_key(e: spice.Element, to_net: dict[str, str]) -> tuple:
    return (e.model, tuple(to_net.get(n, n) for n in e.nodes), tuple(sorted(e.params.items())))


def compare(c_path: Path, rc_path: Path, top: str, tolerance: float = NET_C_TOLERANCE) -> dict:
    """The RC netlist against the plain C netlist: {'nets': {net: (c, rc)}, 'over': [lines of
    nets whose totals differ by more than `tolerance`], 'devices': [lines of devices that
    differ]}. Capacitors within one net, or an RC node that is not one net, are errors."""
    plain = spice.read_subckt(Path(c_path).read_text(), top, str(c_path))
    rc = spice.read_subckt(Path(rc_path).read_text(), top, str(rc_path))
    to_net = net_map(rc, plain, str(rc_path))
    for c in rc.of_kind("C"):
        if len({to_net.get(n, n) for n in c.nodes}) == 1:
            raise CellAuditError(f"{rc_path}: capacitor {c.name} lies within net {to_net.get(c.nodes[0], c.nodes[0])}")
    names = [e.name for e in rc.elements]
    if len(set(names)) != len(names):
        dup = sorted({n for n in names if names.count(n) > 1})
        raise CellAuditError(f"{rc_path}: element names used twice: {', '.join(dup[:5])}")
    want, got = net_totals(plain), net_totals(rc, to_net)
    nets = {n: (want.get(n, 0.0), got.get(n, 0.0)) for n in sorted(set(want) | set(got))}
    over = [f"net {n}: {g * 1e15:.5g} fF in the RC netlist, {w * 1e15:.5g} fF in the C netlist"
            for n, (w, g) in nets.items() if abs(g - w) > tolerance * abs(w)]
    a = sorted(_device_key(e, {}) for e in plain.elements if e.kind not in "RC")
    b = sorted(_device_key(e, to_net) for e in rc.elements if e.kind not in "RC")
    devices = [f"device {d[0]} {' '.join(d[1])} only in the C netlist" for d in a if d not in b] + \
              [f"device {d[0]} {' '.join(d[1])} only in the RC netlist" for d in b if d not in a]
    return {"nets": nets, "over": over, "devices": devices}


# ---------------------------------------------------------------- one run, and the store

def extract(gds: Path | str, top: str, work_dir: Path | str, parasitics: str = "rc",
            port_order: list[str] | None = None, timeout: float = DEFAULT_TIMEOUT) -> Extraction:
    """Extract `top` from the GDS alone into `work_dir`: <top>.lvs.spice, and with parasitics
    'c' or 'rc' <top>.c.spice, with 'rc' (and devices) <top>.rc.spice. `port_order` (the
    library's declared order) is written into each .subckt line when it names exactly the
    extracted ports (else the line stays as extracted and LVS reports the ports)."""
    work_dir = Path(work_dir).resolve()
    m = magic.extract(gds, top, work_dir, parasitics=parasitics, timeout=timeout)
    rc = None
    if m.rc_raw is not None:
        rc = build_rc(m.c_netlist, m.rc_raw, m.res_ext, m.substrate, top, work_dir / f"{top}.rc.spice")
    ports = spice.read_subckt(m.lvs_netlist.read_text(), top, str(m.lvs_netlist)).ports
    if port_order:
        for p in (m.lvs_netlist, m.c_netlist, rc):
            if p is not None:
                magic.reorder_ports(p, top, port_order)
        ports = spice.read_subckt(m.lvs_netlist.read_text(), top, str(m.lvs_netlist)).ports
    lvs = spice.read_subckt(m.lvs_netlist.read_text(), top, str(m.lvs_netlist))
    split = split_of(set(ports) | {n for e in lvs.elements for n in e.nodes})
    return Extraction(top, m.lvs_netlist, m.c_netlist, rc, ports, split, m.devices, m.log)


def gds_digest(path: Path) -> str:
    """Hash of a GDS file with the BGNLIB/BGNSTR time stamps zeroed (the writer stamps the
    time of each build)."""
    data = bytearray(Path(path).read_bytes())
    i = 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        if data[i + 2] in (0x01, 0x05) and data[i + 3] == 0x02:      # BGNLIB, BGNSTR: 12 int16
            data[i + 4:i + n] = bytes(n - 4)
        i += n
    return engine.digest(bytes(data))


def key_of(spec, gds: Path) -> str:
    """What a cell's extraction is made from (see the module's docstring)."""
    if not Path(gds).is_file():
        raise CellAuditError(f"{spec.full_name}: GDS missing ({gds}): run `make cells` first")
    return engine.digest("extract", gds_digest(gds), " ".join(library.pin_order(spec)),
                         engine.tool_version(["magic", "--version"]),
                         engine.source_digest(magic, spice, sys.modules[__name__]))


def stored(spec, build: Path | str) -> bool:
    """The store holds this cell's extraction from its present inputs."""
    build = Path(build)
    key = key_of(spec, build / "gds" / f"{spec.full_name}.gds")[:16]
    return (build / STORE / spec.full_name / key / "done").is_file()


def of_cell(spec, build: Path | str, timeout: float = DEFAULT_TIMEOUT) -> Extraction:
    """The build's one extraction of a library cell (`spec`: library.CellSpec) from
    <build>/gds/<cell>.gds, kept in <build>/extract (see `of_gds`)."""
    build = Path(build)
    return of_gds(spec, build / "gds" / f"{spec.full_name}.gds", build / STORE, timeout)


def of_gds(spec, gds: Path | str, store: Path | str, timeout: float = DEFAULT_TIMEOUT) -> Extraction:
    """The extraction of `spec`'s cell from `gds`, ports in the declared order: read back from
    <store>/<cell>/<key> when made from the same inputs, else one Magic run there (written to a
    temp folder and renamed, so concurrent workers never see half of it)."""
    key = key_of(spec, Path(gds))[:16]
    home = Path(store) / spec.full_name
    final = home / key
    ran = False
    if not (final / "done").is_file():
        tmp = home / f".tmp{os.getpid()}"
        shutil.rmtree(tmp, ignore_errors=True)
        extract(gds, spec.full_name, tmp, "rc", library.pin_order(spec), timeout)
        (tmp / "done").write_text(key + "\n")
        try:
            tmp.rename(final)
        except OSError:                # another worker stored the same key first
            if not (final / "done").is_file():
                raise
            shutil.rmtree(tmp, ignore_errors=True)
        ran = True
    return _read_back(spec.full_name, final, ran)


def _read_back(top: str, d: Path, ran: bool) -> Extraction:
    lvs = d / f"{top}.lvs.spice"
    c, rc = d / f"{top}.c.spice", d / f"{top}.rc.spice"
    ports = spice.read_subckt(lvs.read_text(), top, str(lvs))
    split = split_of(set(ports.ports) | {n for e in ports.elements for n in e.nodes})
    return Extraction(top, lvs, c if c.is_file() else None, rc if rc.is_file() else None,
                      ports.ports, split, rc.is_file(), str(d / f"{top}.extract.magic.log"), ran)
