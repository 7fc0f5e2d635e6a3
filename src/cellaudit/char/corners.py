"""The shipped Liberty corners: name -> (model section, temperature C, supply V), from
tech/sky130/operating_points.yaml (cellaudit.oppoints)."""
from .. import oppoints

CORNERS = {c.name: (c.model, c.temp, c.vdd) for c in oppoints.corners().values()}
# Table axes of every static NLDM table: input slew (ns, 20-80 %) x output load (pF).
SLEWS_NS = (0.02, 0.06, 0.15, 0.4, 1.0)
LOADS_PF = (0.0005, 0.002, 0.006, 0.015, 0.04)
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds (fraction of supply)
DELAY_TH = 0.5                        # delay threshold
