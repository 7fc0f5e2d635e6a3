"""The kit libraries: the committed reports/audit_sky130_fd_sc_hd.md and
..._hdll.md equal a fresh audit's (everything above their OpenROAD and run figures), and the
audit's pin access points agree with OpenROAD's own pin_access on a sample of hd cells: the ones
whose pins are a single small pad, L-shaped, next to OBS, on met1, or near the cell edge."""
from __future__ import annotations

import json
import os
from pathlib import Path

import pytest

from cellaudit import tech as techmod
from cellaudit.checks import cli_audit, library
from cellaudit.checks.common import Ctx
from cellaudit.checks.kit_report import BODY_END, audit_argv, body, kits
from cellaudit.checks.kit_verdicts import VERDICTS
from cellaudit.checks.pa_openroad import crosscheck

PDK = os.environ.get("PDK_ROOT", "")
ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ("inv_1", "a211o_1", "a211o_2", "a31oi_1", "dfrtp_1", "mux4_2", "or4b_2", "clkinv_16", "dlclkp_1",
          "xor2_4", "conb_1", "fa_1")


@pytest.fixture(scope="session", params=["hd", "hdll"])
def kit_run(request, tmp_path_factory):
    kit = kits(PDK)[request.param]
    for p in [*kit["lef"], kit["gds"], *kit["lib"], *kit["verilog"], *kit["cdl"]]:
        assert Path(p).is_file(), f"{p}: kit file missing"
    out = tmp_path_factory.mktemp(f"audit_{request.param}")
    assert cli_audit._standalone(audit_argv(kit, str(out))) == 1
    return request.param, kit, out


def test_committed_report_is_a_fresh_runs(kit_run):
    name, kit, out = kit_run
    committed = (ROOT / f"reports/audit_{kit['library']}.md").read_text()
    assert BODY_END in committed, "the committed report has no OpenROAD section (written by make audit-" + name + ")"
    fresh = "\n".join(body(kit, out, PDK, VERDICTS[name]))
    assert committed.split(BODY_END)[0].rstrip() == fresh.rstrip(), \
        f"reports/audit_{kit['library']}.md differs from a fresh run: run make audit-{name}"


def test_every_finding_class_is_spot_checked(kit_run):
    name, kit, out = kit_run
    assert "**unchecked**" not in "\n".join(body(kit, out, PDK, VERDICTS[name]))


def test_pin_access_agrees_with_openroad(tmp_path):
    kit = kits(PDK)["hd"]
    tech = techmod.load(None)
    cells = ",".join(f"sky130_fd_sc_hd__{c}" for c in SAMPLE)
    lib = library.load(tech, [str(p) for p in kit["lef"]], str(kit["gds"]), cells=cells)
    res = crosscheck(Ctx(tech, lib, {}), tmp_path, threads=2)
    assert res["pins"] >= 40
    assert res["agree"] == res["pins"], json.dumps(res["differ"], indent=1)
    assert res["openroad_points"] > 200 and res["openroad_points_missed"] == 0
