"""The model lines our decks load (tools.ngspice.model_line: the FET and diode part of a corner
section of the kit's combined library) give the same results as the whole section."""
from __future__ import annotations

import pytest

from cellaudit.tools import ngspice

# every device kind our cells use: nfet_01v8(_lvt), pfet_01v8(_hvt, _lvt), the antenna diode
DECK = """* model check {corner}
{models}
xn1 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 y a v v sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xn2 z y 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
xp2 z y v v sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xp3 z y v v sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd1 0 v sky130_fd_pr__diode_pw2nd_05v5 area=0.4225 pj=2.6
vv v 0 1.8
va a 0 pulse(0 1.8 20p 30p 30p 1n 2n)
cz z 0 5f
.tran 1p 3n
.meas tran tpd trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
.meas tran tpu trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
.meas tran iq avg i(vv) from=2.5n to=3n
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_trimmed_models_equal_the_whole_section(corner, tmp_path):
    got = {}
    for kind, line in (("trim", ngspice.model_line(corner)), ("full", ngspice.full_model_line(corner))):
        res = ngspice.run(DECK.format(corner=corner, models=line), tmp_path / kind, "m",
                          required=("tpd", "tpu", "iq"), timeout=120)
        got[kind] = res
    for k in ("tpd", "tpu", "iq"):
        assert got["trim"].measures[k] == pytest.approx(got["full"].measures[k], rel=1e-9), k
    assert got["trim"].seconds < got["full"].seconds / 3
