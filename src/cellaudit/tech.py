"""Our sky130 technology description (tech/sky130/*.yaml): the one source of rule values,
layer numbers and template dimensions for every generator and check."""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import CellAuditError

ROOT = Path(__file__).resolve().parents[2]
TECH_DIR = ROOT / "tech" / "sky130"


def _load(path: Path) -> dict:
    try:
        with open(path) as fh:
            data = yaml.safe_load(fh)
    except FileNotFoundError:
        raise CellAuditError(f"{path}: technology file missing") from None
    except yaml.YAMLError as exc:
        raise CellAuditError(f"{path}: not valid YAML ({exc.__class__.__name__})") from None
    if not isinstance(data, dict):
        raise CellAuditError(f"{path}: expected a mapping at top level")
    return data


@dataclass(frozen=True)
class Tech:
    layers: dict
    rules: dict
    grid: float
    template: dict
    rules_path: Path

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        try:
            return tuple(self.layers[purpose][name])
        except KeyError:
            raise CellAuditError(f"{TECH_DIR / 'layers.yaml'}: no {purpose} layer '{name}'") from None

    def rule(self, rule_id: str) -> float:
        try:
            return float(self.rules[rule_id])
        except KeyError:
            raise CellAuditError(f"{self.rules_path}: no rule '{rule_id}'") from None

    def snap(self, value: float) -> float:
        """Round to the manufacturing grid."""
        return round(round(value / self.grid) * self.grid, 6)

    def snap_up(self, value: float) -> float:
        return round(math.ceil(value / self.grid - 1e-9) * self.grid, 6)

    @property
    def site_w(self) -> float:
        return float(self.template["site"]["width"])

    @property
    def row_h(self) -> float:
        return float(self.template["site"]["height"])

    @property
    def pclk_inset(self) -> float:
        return self.snap_up(self.rule("m2.2") / 2)

    def audit_profile(self, site: str) -> dict:
        """Rail/well/track/pclk/tap conventions the audit kit expects of cells on `site`:
        the sc12t template itself, or an entry of template.yaml `audit_profiles`."""
        t = self.template
        if site == t["site"]["name"]:
            return {"library": t.get("library"), "tracks": t["tracks"], "rails": t["rails"],
                    "nwell": t["nwell"], "pclk": t.get("pclk"), "tap": t["tap"]}
        prof = (t.get("audit_profiles") or {}).get(site)
        if prof is None:
            raise CellAuditError(f"{TECH_DIR / 'template.yaml'}: no audit profile for site '{site}'")
        return prof


@functools.lru_cache(maxsize=None)
def load(rules_path: str | None = None) -> Tech:
    rpath = Path(rules_path) if rules_path else TECH_DIR / "rules.yaml"
    rules_doc = _load(rpath)
    if "rules" not in rules_doc or "grid" not in rules_doc:
        raise CellAuditError(f"{rpath}: needs 'grid' and 'rules' keys")
    return Tech(
        layers=_load(TECH_DIR / "layers.yaml"),
        rules=rules_doc["rules"],
        grid=float(rules_doc["grid"]),
        template=_load(TECH_DIR / "template.yaml"),
        rules_path=rpath,
    )
