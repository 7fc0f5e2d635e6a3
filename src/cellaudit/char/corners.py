"""Liberty corners and table axes.

Corners come from tech/sky130/operating_points.yaml (cellaudit.oppoints): name -> (model section,
temperature C, supply V).
  LIBERTY_CORNERS: every shipped corner (`ship: true`); each has a committed lib/<lib>__<corner>.lib
                   holding every static cell.
  CORNERS:         the shipped corners whose Liberty also holds the DSCRL cells: those where
                   char/dscrl_lib.py's own temperature for the model section (its TEMPS) is the
                   corner's temperature. dscrl_lib takes a model section only, so a corner such
                   as tt_100C_1v80 cannot be asked of it yet.
"""
from .. import oppoints
from .dscrl_lib import TEMPS as _DSCRL_TEMPS

LIBERTY_CORNERS = {c.name: (c.model, c.temp, c.vdd) for c in oppoints.corners().values()}
CORNERS = {k: v for k, v in LIBERTY_CORNERS.items() if _DSCRL_TEMPS.get(v[0]) == v[1]}

# Table axes of the static NLDM tables. Input slew (ns, 20-80 %): up to max_transition, as the
# kit's tables go. Output load: fractions of each output's max_capacitance (the load at which
# its transition reaches MAX_TRANSITION_NS), so every table spans the loads the cell may drive.
SLEWS_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOAD_FRACTIONS = (0.01, 0.04, 0.12, 0.35, 1.0)
MAX_TRANSITION_NS = 1.5
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds (fraction of supply)
DELAY_TH = 0.5                        # delay threshold
