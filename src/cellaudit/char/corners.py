"""Liberty corners and table axes.

Corners come from tech/sky130/operating_points.yaml (cellaudit.oppoints): name -> (model section,
temperature C, supply V).
  LIBERTY_CORNERS: every shipped corner (`ship: true`); each has a committed lib/<lib>__<corner>.lib
                   holding every static cell.
  CORNERS:         the shipped corners whose Liberty also holds the DSCRL cells: every shipped
                   corner (char/dscrl_lib.py takes the corner's models and temperature from the
                   same file, oppoints.dscrl_point).
"""
from .. import oppoints

LIBERTY_CORNERS = {c.name: (c.model, c.temp, c.vdd) for c in oppoints.corners().values()}
CORNERS = dict(LIBERTY_CORNERS)

# Table axes of the static NLDM tables. Input slew (ns, 20-80 %): up to max_transition, as the
# kit's tables go. Output load: fractions of each output's max_capacitance (the load at which
# its transition reaches MAX_TRANSITION_NS), so every table spans the loads the cell may drive.
SLEWS_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOAD_FRACTIONS = (0.01, 0.04, 0.12, 0.35, 1.0)
MAX_TRANSITION_NS = 1.5
SLEW_LO, SLEW_HI = 0.2, 0.8          # slew thresholds (fraction of supply)
DELAY_TH = 0.5                        # delay threshold
