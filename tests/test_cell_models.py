"""Verilog models of the cells described by cells/*/cell.yaml (views/verilog.py), under Icarus:
they compile with and without USE_POWER_PINS; each combinational model's truth table equals the
`function` of its sky130_fd_sc_hd peer in the kit's Liberty (an independent reference); each
sequential model follows a hand-written sequence of expected outputs (capture, hold, async
clear/preset dominance, enable, latch transparency, clock gating). Damaged specs must fail."""
from __future__ import annotations

import copy
import itertools
import re
from pathlib import Path

import pytest

from cellaudit import library
from cellaudit.char import sizing
from cellaudit.char import static_func as sf
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT
from cellaudit.tools import iverilog, ngspice
from cellaudit.views import verilog

CELLS = [library.read_cell(p.parent) for p in sorted((ROOT / "cells").glob("*/cell.yaml"))]
# static combinational cells (a DSCRL cell's model is clocked by its power clocks, and the kit has
# no peer of it)
COMB = [c for c in CELLS if verilog.functions(c.spec) and not verilog.sequential(c.spec)
        and c.spec["kind"] == "static"]


def _module(cell, spec=None) -> str:
    return verilog.module(cell.full_name, library.pin_order(cell), spec or cell.spec)


@pytest.fixture(scope="session")
def hd_lib():
    return sizing.HdLibrary(ngspice.pdk_file(sizing.HD_LIB.format(corner="tt_025C_1v80")))


def test_every_model_compiles_with_and_without_power_pins(tmp_path):
    assert len(CELLS) >= 70
    (tmp_path / "models.v").write_text("\n".join(_module(c) for c in CELLS))
    # a top that instantiates every cell, by port name, in both conventions
    for pp in (False, True):
        top = ["module top;"]
        for k, c in enumerate(CELLS):
            ports = [p for p in library.pin_order(c) if pp or p not in library.SUPPLY_PINS]
            if ports:       # a decap or fill without power pins has no port at all
                top.append(f"  wire {', '.join(f'w{k}_{p}' for p in ports)};")
            top.append(f"  {c.full_name} u{k} ({', '.join(f'.{p}(w{k}_{p})' for p in ports)});")
        top.append("endmodule")
        src = tmp_path / f"top_{pp}.v"
        src.write_text(("`define USE_POWER_PINS\n" if pp else "") + "\n".join(top) + "\n")
        iverilog.simulate([src, tmp_path / "models.v"], tmp_path / f"pp_{pp}", "models", "top", timeout=60)


def kit_function(hd_text: str, pin: str):
    """A Python truth function of a Liberty `function` string (! ' & * | + ^, parentheses)."""
    expr = hd_text.replace("+", "|").replace("*", "&").replace("!", "~")
    expr = re.sub(r"(\w+)'", r"(~\1)", expr)
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)))

    def f(env):
        return int(eval(expr, {"__builtins__": {}}, {n: env[n] for n in names})) & 1   # noqa: S307
    return f


def _kit_functions(hd_lib, cell) -> dict:
    peer = sizing.HD_PREFIX + cell.name
    body, _ = sizing.liberty_read._block(hd_lib.text, hd_lib.starts[peer])
    out = {}
    for pin, pbody in sizing.liberty_read._groups(body, "pin"):
        m = re.search(r'\bfunction\s*:\s*"([^"]+)"', pbody)
        if m:
            out[pin] = kit_function(m.group(1), pin)
    return out


def _model_table(cell, spec, work: Path) -> list[tuple[dict, dict]]:
    inputs, _ = sf.signal_pins(cell)
    steps = [dict(zip(inputs, v)) for v in itertools.product((0, 1), repeat=len(inputs))]
    c = copy.copy(cell)
    c.spec = spec
    return list(zip(steps, sf.verilog_expect(c, steps, work)))


def _mismatches(cell, spec, kit, work) -> list[str]:
    bad = []
    for vec, outs in _model_table(cell, spec, work):
        for pin, f in kit.items():
            if outs[pin] != str(f(vec)):
                bad.append(f"{pin} {vec}: model {outs[pin]}, kit {f(vec)}")
    return bad


def test_combinational_models_equal_the_kit_functions(tmp_path, hd_lib):
    assert len(COMB) >= 60
    for cell in COMB:
        kit = _kit_functions(hd_lib, cell)
        assert set(kit) == set(verilog.functions(cell.spec)), cell.name
        assert _mismatches(cell, cell.spec, kit, tmp_path / cell.name) == [], cell.name


def test_wrong_function_differs_from_the_kit(tmp_path, hd_lib):
    cell = next(c for c in COMB if c.name == "a21oi_1")
    damaged = dict(cell.spec, function={"Y": "~((A1 | A2) & B1)"})   # o21ai's function
    assert _mismatches(cell, damaged, _kit_functions(hd_lib, cell), tmp_path)


# --- sequential models: hand-written expected sequences (inputs -> outputs after each step)
SEQUENCES = {
    "dfrtp_1": ("CLK D RESET_B", "Q", [
        ("0 0 0", "0"), ("0 1 0", "0"), ("1 1 0", "0"),     # reset wins over a clock edge
        ("1 1 1", "0"), ("0 1 1", "0"), ("1 1 1", "1"),     # released: next edge captures 1
        ("1 0 1", "1"), ("0 0 1", "1"), ("1 0 1", "0"),     # holds while high, captures 0
        ("1 1 1", "0"), ("0 1 1", "0"), ("1 1 1", "1"), ("1 1 0", "0")]),   # async reset
    "dfstp_1": ("CLK D SET_B", "Q", [
        ("0 1 0", "1"), ("1 0 0", "1"), ("1 0 1", "1"), ("0 0 1", "1"), ("1 0 1", "0"),
        ("1 1 1", "0"), ("0 1 1", "0"), ("0 1 0", "1"), ("0 0 1", "1"), ("1 0 1", "0")]),
    "dfrbp_1": ("CLK D RESET_B", "Q Q_N", [
        ("0 1 0", "0 1"), ("0 1 1", "0 1"), ("1 1 1", "1 0"), ("0 0 1", "1 0"), ("0 0 0", "0 1")]),
    "edfxtp_1": ("CLK D DE", "Q", [
        ("0 1 1", "x"), ("1 1 1", "1"), ("0 0 0", "1"), ("1 0 0", "1"),   # DE = 0: holds
        ("0 0 1", "1"), ("1 0 1", "0"), ("0 1 0", "0"), ("1 1 0", "0")]),
    "dfxtp_1": ("CLK D", "Q", [
        ("0 1", "x"), ("1 1", "1"), ("1 0", "1"), ("0 0", "1"), ("1 0", "0"), ("0 1", "0"), ("1 1", "1")]),
    "dlxtp_1": ("D GATE", "Q", [
        ("1 1", "1"), ("0 1", "0"), ("0 0", "0"), ("1 0", "0"), ("1 1", "1"), ("1 0", "1"), ("0 0", "1")]),
    "dlclkp_1": ("GATE CLK", "GCLK", [
        ("1 0", "0"), ("1 1", "1"), ("0 1", "1"),            # GATE falls while CLK high: no cut
        ("0 0", "0"), ("0 1", "0"), ("1 1", "0"), ("1 0", "0"), ("1 1", "1")]),
}


def _run_sequence(cell, spec, seq, work) -> list[str]:
    ins, outs, rows = seq
    ins, outs = ins.split(), outs.split()
    steps = [dict(zip(ins, map(int, r[0].split()))) for r in rows]
    c = copy.copy(cell)
    c.spec = spec
    got = sf.verilog_expect(c, steps, work)
    bad = []
    for k, ((_, want), g) in enumerate(zip(rows, got)):
        for o, w in zip(outs, want.split()):
            if g[o] != w:
                bad.append(f"step {k} {rows[k][0]}: {o}={g[o]} (want {w})")
    return bad


@pytest.mark.parametrize("name", sorted(SEQUENCES))
def test_sequential_model_follows_the_written_sequence(tmp_path, name):
    cell = next(c for c in CELLS if c.name == name)
    assert _run_sequence(cell, cell.spec, SEQUENCES[name], tmp_path) == []


def test_damaged_sequential_specs_fail(tmp_path):
    by = {c.name: c for c in CELLS}
    cases = {
        "dfrtp_1": lambda s: {k: v for k, v in s.items() if k != "clear"},           # no async reset
        "dfxtp_1": lambda s: dict(s, type="latch"),                                   # level, not edge
        "dlclkp_1": lambda s: dict(s, type="latch"),                                  # latch open while CLK=1
        "edfxtp_1": lambda s: dict(s, next_state="D"),                                # enable ignored
    }
    for name, damage in cases.items():
        cell = by[name]
        spec = dict(cell.spec, sequential=damage(dict(cell.spec["sequential"])))
        assert _run_sequence(cell, spec, SEQUENCES[name], tmp_path / name), name


def test_bad_sequential_spec_is_one_line_error():
    cell = next(c for c in CELLS if c.name == "dfxtp_1")
    with pytest.raises(CellAuditError, match="sequential.type"):
        _module(cell, dict(cell.spec, sequential={"type": "flop", "clock": "CLK", "next_state": "D"}))
    with pytest.raises(CellAuditError, match="sequential.clock"):
        _module(cell, dict(cell.spec, sequential={"type": "ff", "clock": "CK", "next_state": "D"}))
