"""Self-check: the mapped netlist on the library's clocked Verilog models against the original
design, both simulated with Icarus (tools.iverilog).

Vectors: every input combination up to EXHAUSTIVE_MAX inputs, else RANDOM_VECTORS random ones
(seeded). The original sources run first, one vector at a time, and write the expected outputs;
then the mapped netlist runs one vector a period on the 4-phase clock (one period = 8 parts:
PCH1 high [1,7), PCL1 [4,6), PCH2 [5,11), PCL2 [0,2), the timing of cells/dscrl_buf/README.md).
The primary inputs are driven as level-0 data, both rails zero outside the PCL window of the
phase before the input phase, and every output rail pair is compared, in the PCL window of the
output level, with the expected bit and its complement. A vector with any wrong rail is one
mismatch.
"""
from __future__ import annotations

import random
import re
from pathlib import Path
from typing import Sequence

from ..errors import CellAuditError
from ..tech import ROOT
from ..tools import iverilog
from .frontend import Graph

MODELS = ROOT / "lib" / "splitclock_sc12t.v"
EXHAUSTIVE_MAX = 16
RANDOM_VECTORS = 10_000
PART = 1.0          # ns of simulation time a clock part
# clock levels in the 8 parts of a period (1 = high)
WAVES = {"PCH1": (0, 1, 1, 1, 1, 1, 1, 0), "PCL1": (0, 0, 0, 0, 1, 1, 0, 0),
         "PCH2": (1, 1, 1, 0, 0, 1, 1, 1), "PCL2": (1, 1, 0, 0, 0, 0, 0, 0)}


def vectors(n_inputs: int, seed: int = 1, exhaustive_max: int = EXHAUSTIVE_MAX,
            n_random: int = RANDOM_VECTORS) -> list[int]:
    if n_inputs <= exhaustive_max:
        return list(range(2 ** n_inputs))
    rng = random.Random(seed)
    return [rng.getrandbits(n_inputs) for _ in range(n_random)]


def _bit_refs(g: Graph, direction: str) -> list[str]:
    """Verilog references (`a[3]`, `cin`) of the port bits, in the order of g.inputs / g.outputs."""
    refs = []
    for name, p in g.ports.items():
        if p["direction"] == direction:
            refs += [name] if p["index"] is None else [f"{name}[{i}]" for i in p["index"]]
    return refs


def reference_tb(g: Graph, n_vec: int, vec_file: Path, exp_file: Path) -> str:
    ins, outs = _bit_refs(g, "input"), _bit_refs(g, "output")
    ni = len(ins)
    decl = [f"  {'reg' if p['direction'] == 'input' else 'wire'} {p['range']} {n};"
            for n, p in g.ports.items()]
    conns = ", ".join(f".{n}({n})" for n in g.ports)
    sets = "\n".join(f"      {r} = vecs[k][{j}];" for j, r in enumerate(ins))
    return f"""`timescale 1ns/1ps
module dscrl_ref_tb;
{chr(10).join(decl)}
  reg [{ni - 1}:0] vecs [0:{n_vec - 1}];
  integer k, fd;
  {g.top} dut ({conns});
  initial begin
    $readmemh("{vec_file}", vecs);
    fd = $fopen("{exp_file}", "w");
    for (k = 0; k < {n_vec}; k = k + 1) begin
{sets}
      #1 $fdisplay(fd, "%b", {{{', '.join(outs)}}});
    end
    $fclose(fd);
    $display("REF_DONE %0d", k);
    $finish;
  end
endmodule
"""


def mapped_tb(g: Graph, info: dict, n_vec: int, vec_file: Path, exp_file: Path) -> str:
    ins, outs = list(info["inputs"].items()), list(info["outputs"].items())
    ni, no = len(ins), len(outs)
    L, in_ph = int(info["latency_phases"]), int(info["input_phase"])
    s0 = 0 if in_ph == 1 else 4                 # level-0 data: the PCL window before the input phase
    sample = s0 + 4 * L + 1.5                   # the plateau of the output level's PCL
    lag = int(sample // 8)
    events: dict[float, list[str]] = {}
    for clk, wave in WAVES.items():
        for t in range(8):
            if wave[t] != wave[t - 1]:
                events.setdefault(float(t), []).append(f"{clk} = {wave[t]};")
    events.setdefault(float(s0), []).append(f"if (p < {n_vec}) begin cur = vecs[p]; drive = 1; end")
    events.setdefault(float(s0 + 2), []).append("drive = 0;")
    events.setdefault(sample % 8, []).append(f"""if (p >= {lag} && p - {lag} < {n_vec}) begin
        checked = checked + 1;
        if (got !== expv[p - {lag}] || got_n !== ~expv[p - {lag}]) begin
          mismatches = mismatches + 1;
          if (mismatches <= 10) $display("MISMATCH vector %0d: got %b / %b, want %b", p - {lag}, got, got_n, expv[p - {lag}]);
        end
      end""")
    body, now = [], 0.0
    for t in sorted(events):
        body.append(f"      #{t - now:g};" if t > now else "")
        body += [f"      {s}" for s in events[t]]
        now = t
    body.append(f"      #{8 - now:g};")
    wires = [f"  wire {t} = drive & cur[{j}], {c} = drive & ~cur[{j}];" for j, (_, (t, c)) in enumerate(ins)]
    wires.append(f"  wire {', '.join(r for _, pair in outs for r in pair)};")
    conns = [f".{r}({r})" for _, pair in ins + outs for r in pair] + [f".{c}({c})" for c in WAVES]
    return f"""`timescale 1ns/1ps
module dscrl_map_tb;
  reg PCH1 = 0, PCL1 = 0, PCH2 = 0, PCL2 = 0, drive = 0;
  reg [{ni - 1}:0] vecs [0:{n_vec - 1}];
  reg [0:{no - 1}] expv [0:{n_vec - 1}];
  reg [{ni - 1}:0] cur = 0;
{chr(10).join(wires)}
  wire [0:{no - 1}] got = {{{', '.join(t for _, (t, _) in outs)}}};
  wire [0:{no - 1}] got_n = {{{', '.join(c for _, (_, c) in outs)}}};
  integer p, checked = 0, mismatches = 0;
  {info['top']} dut ({', '.join(conns)});
  initial begin
    $readmemh("{vec_file}", vecs);
    $readmemb("{exp_file}", expv);
    for (p = 0; p < {n_vec + lag + 1}; p = p + 1) begin
{chr(10).join(b for b in body if b)}
    end
    $display("SELFCHECK %0d vectors, %0d mismatches", checked, mismatches);
    $finish;
  end
endmodule
"""


def reference(sources: Sequence[Path], g: Graph, vecs: Sequence[int], work: Path,
              timeout: float = 1800.0) -> list[str]:
    """Outputs of the original design for each vector (bit k of a vector = g.inputs[k]): one
    string a vector, character j = g.outputs[j]."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    ni = len(g.inputs)
    vec_file, exp_file = work / "vectors.hex", work / "expected.bin"
    vec_file.write_text("".join(f"{v:0{(ni + 3) // 4}x}\n" for v in vecs))
    ref = work / "ref_tb.v"
    ref.write_text(reference_tb(g, len(vecs), vec_file, exp_file))
    iverilog.simulate([ref, *[Path(s).resolve() for s in sources]], work, g.top, "ref", timeout=timeout)
    exp = exp_file.read_text().split()
    if len(exp) != len(vecs) or any(not re.fullmatch(r"[01]+", e) for e in exp):
        bad = next((k for k, e in enumerate(exp) if not re.fullmatch(r"[01]+", e)), len(exp))
        raise CellAuditError(f"{g.top}: the original design gives no 0/1 output for vector {bad} "
                             f"(x or z; {exp_file})")
    return exp


def run(sources: Sequence[Path], g: Graph, mapped_v: Path, info: dict, work: Path,
        models: Path = MODELS, seed: int = 1, exhaustive_max: int = EXHAUSTIVE_MAX,
        n_random: int = RANDOM_VECTORS, timeout: float = 1800.0) -> tuple[int, int]:
    """(vectors checked, mismatches)."""
    work = Path(work).resolve()
    vecs = vectors(len(g.inputs), seed, exhaustive_max, n_random)
    reference(sources, g, vecs, work, timeout)
    tb = work / "mapped_tb.v"
    tb.write_text(mapped_tb(g, info, len(vecs), work / "vectors.hex", work / "expected.bin"))
    out = iverilog.simulate([tb, mapped_v, models], work, g.top, "mapped", timeout=timeout)
    for line in re.findall(r"^MISMATCH.*$", out, re.M):
        print(f"{g.top}: {line}")
    m = re.search(r"SELFCHECK (\d+) vectors, (\d+) mismatches", out)
    if not m:
        raise CellAuditError(f"{g.top}: self-check printed no result (log: {work / 'vvp_mapped.log'})")
    return int(m.group(1)), int(m.group(2))
