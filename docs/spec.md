# splitclock_sc12t and cellaudit: the specification

What the library is, what every flow runs it at, and what each gate holds it to. The library is
`splitclock_sc12t`: static cells and DSCRL (dual-swing charge recovery logic) cells for the kit's
sky130A process, the DSCRL cells under the asymmetric 4-phase power clock of "A New Type of Power
Clock for DSCRL Adiabatic Circuit" (Luo et al., 2002). The kit we compare with is
sky130_fd_sc_hd.

## 0 How to read this document

Each value is written once, in a table of a numbered section; prose names a row ("1.2 rail
width"), it does not repeat the number. A table's first column is the row's key within its
section. A `status` column says `built` (the default where it is absent), `unmet` (built, the goal
not met yet: UNMET.md lists it) or `not built` (a requirement nothing in the tree does yet: UNMET.md
lists it too, source docs/spec.md).

The `held by` column names the one place where a flow, a bench or a gate holds the same value;
`cellaudit spec` (`make spec-check`, and tests/test_spec.py in CI) compares every one of them with
this document and fails on a difference or on a place that no longer holds the value:

| form | what it reads | example |
|---|---|---|
| py | a module-level constant a Python file states, `[key]` for an entry | py:src/cellaudit/block/power.py:TOLERANCE |
| yaml | a key of a YAML file (a rule ID may hold dots) | yaml:tech/sky130/template.yaml:site.width |
| tcl | `set <name> <value>` in a Tcl file (an SDC, a flow config.tcl), else the first number of the command `<name>`; `none` is a command or variable the file does not set | tcl:flow/real/gcd.sdc:clk_period |
| mk | a make variable; a value of several words is a list | mk:flow/real/gcd.mk:CORE_UTILIZATION |
| lib | a library-header attribute, the same in every committed lib/*.lib | lib:time_unit |
| netgen | a device tolerance of the kit's netgen setup, as LVS reads it at run time | netgen:sky130_fd_pr__nfet_01v8:w |

A row held by `-` is stated here and checked, where it is checked, by the test or gate its row
names. Paths are relative to the repository root; the kit's files are named under $PDK_ROOT and
ORFS's under $FLOW_HOME.

## 1 Template

Every cell of `splitclock_sc12t` is drawn by one generator (src/cellaudit/layout/) on the template
below. The kit's rule values are not repeated here: they live in tech/sky130/rules.yaml, keyed by
the kit's rule IDs, each read off the kit's Magic tech file (sky130A.tech).

### 1.1 Names, layers and counts

A signal pin's view is its li1 piece with the access points, plus the cell's own met1 of that net
joined to it through mcon where the router drew some (mostly outputs).

| key | value | held by |
|---|---|---|
| library | splitclock_sc12t | yaml:tech/sky130/template.yaml:library |
| site | sc12t | yaml:tech/sky130/template.yaml:site.name |
| site symmetry | Y | yaml:tech/sky130/template.yaml:site.symmetry |
| site class | CORE | - |
| macro symmetry | X, Y | - |
| tracks per row | 12 | yaml:tech/sky130/template.yaml:tracks.horizontal.count |
| rail layer | met1 | yaml:tech/sky130/template.yaml:rails.layer |
| signal pin layer | li1 | - |
| power-clock layer | met2 | yaml:tech/sky130/template.yaml:pclk.layer |
| power-clock inset rule | m2.2/2 | yaml:tech/sky130/template.yaml:pclk.inset |
| pcl track | 2 | - |
| pch track | 9 | - |
| cell marker | areaid.standardc | - |

### 1.2 Dimensions

Heights are measured from the cell's bottom edge, the VGND rail's centre line. Own SITE and own
track plan: li1/met1/met2 horizontal tracks at `track offset` plus n `track pitch` above each row
edge and vertical tracks on the site edges (flow/platform/splitclock_sc12t/make_tracks.tcl takes
them from the template through `cellaudit.realblock.platform make-vars`). The n-well edge sits at
mid-row; the PCH/PCL bars (DSCRL cells only) run inside the cell on met2, inset from both cell
edges; by pcl y, pch y, pclk width and rail width each keeps 0.47 um of met2 clear of the nearest
rail edge, so neither touches a rail.

| key | value | unit | held by |
|---|---|---|---|
| site width | 0.46 | um | yaml:tech/sky130/template.yaml:site.width |
| row height | 4.08 | um | yaml:tech/sky130/template.yaml:site.height |
| track pitch | 0.34 | um | yaml:tech/sky130/template.yaml:tracks.horizontal.pitch |
| track offset | 0.17 | um | yaml:tech/sky130/template.yaml:tracks.horizontal.offset |
| column pitch | 0.46 | um | yaml:tech/sky130/template.yaml:tracks.vertical.pitch |
| column offset | 0.0 | um | yaml:tech/sky130/template.yaml:tracks.vertical.offset |
| manufacturing grid | 0.005 | um | yaml:tech/sky130/rules.yaml:grid |
| rail width | 0.48 | um | yaml:tech/sky130/template.yaml:rails.width |
| rail li1 strap | 0.17 | um | yaml:tech/sky130/template.yaml:rails.li1_width |
| nwell edge | 2.04 | um | yaml:tech/sky130/template.yaml:nwell.edge |
| nwell overhang | 0.19 | um | yaml:tech/sky130/template.yaml:nwell.overhang |
| pcl y | 0.85 | um | yaml:tech/sky130/template.yaml:pclk.PCL.y |
| pch y | 3.23 | um | yaml:tech/sky130/template.yaml:pclk.PCH.y |
| pclk width | 0.28 | um | yaml:tech/sky130/template.yaml:pclk.width |
| nmos bottom | 0.44 | um | yaml:tech/sky130/template.yaml:rows.nmos_bottom |
| pmos top | 3.64 | um | yaml:tech/sky130/template.yaml:rows.pmos_top |
| mid-row lo | 1.53 | um | yaml:tech/sky130/template.yaml:rows.mid_lo |
| mid-row hi | 2.21 | um | yaml:tech/sky130/template.yaml:rows.mid_hi |

### 1.3 Transistor rows and implants

NMOS diffusions grow up from `nmos bottom` and PMOS diffusions down from `pmos top`; a device fits
only with its NMOS diffusion difftap.9 below and its PMOS diffusion difftap.8 above the n-well edge,
W at least difftap.2 and L at least poly.1a (src/cellaudit/layout/place.py, check_rows). Tap cells
carry the opposite implants, held nsd.2 off the n-well edge. hvtp (lvtn) covers a whole row when
every device of that row is hvt (lvt); a row mixing flavours is an error.

| cells | below n-well edge | above n-well edge | held by |
|---|---|---|---|
| logic implants | nsdm | psdm | - |
| tap implants | psdm | nsdm | - |
| static vt implant | none | hvtp | - |
| dscrl lvt vt implant | none | lvtn | - |
| dscrl standard vt implant | none | none | - |

### 1.4 Taps and pin access

Taps are separate cells: logic cells carry no body tie, and the tap cell's supplies are its rails.
The tap pitch is the library's declaration; the ORFS `tapcell -distance` is derived from it and the
tap reach rules LU.2/LU.3 by `cellaudit.block.run.tap_distance` (snapped down to the site width).
DSCRL signal pins get an access point between the power-clock bars with `dscrl escape margin` tracks
clear of each, one track for the cell that declares it.

| key | value | unit | held by |
|---|---|---|---|
| tap cell | splitclock_sc12t__tap_1 | name | mk:flow/platform/splitclock_sc12t/config.mk:TAP_CELL_NAME |
| tap max spacing | 25.0 | um | yaml:tech/sky130/template.yaml:tap.max_spacing |
| pin access min error | 1 | points | yaml:tech/sky130/template.yaml:pin_access.min_error |
| pin access min warning | 2 | points | yaml:tech/sky130/template.yaml:pin_access.min_warning |
| dscrl escape margin | 2 | tracks | - |
| dscrl_mux2_lvt escape margin | 1 | tracks | yaml:cells/dscrl_mux2_lvt/cell.yaml:search.escape_margin |

### 1.5 Port order of each kind

The signal pins come first, in cell.yaml `pins` order, then the kind's power ports below; a cell
with fewer power ports lists its own in cell.yaml `supplies` (only the tap). Every view, extraction
and LVS (by position and name) uses this order (section 2.5); `value` is the kind's power ports in
order.

| kind | value | held by |
|---|---|---|
| static | VPWR, VGND, VPB, VNB | yaml:tech/sky130/template.yaml:ports.static |
| physical | VPWR, VGND, VPB, VNB | yaml:tech/sky130/template.yaml:ports.physical |
| dscrl | PCH, PCL, VPWR, VGND, VPB, VNB | yaml:tech/sky130/template.yaml:ports.dscrl |
| tap_1 | VPWR, VGND | yaml:cells/tap_1/cell.yaml:supplies |

### 1.6 Pin views

The LEF PIN of each port: the same shapes the GDS carries on the pin purpose, with a label on the
same layer (src/cellaudit/layout/frame.py, src/cellaudit/views/lef.py). The clock pin of a register,
latch or clock gate is USE CLOCK.

| port | layer | direction | use | held by |
|---|---|---|---|---|
| signal | li1 | cell.yaml | SIGNAL | - |
| vpwr | met1 | INOUT | POWER | - |
| vgnd | met1 | INOUT | GROUND | - |
| vpb | nwell | INOUT | POWER | - |
| vnb | pwell | INOUT | GROUND | - |
| pch | met2 | INPUT | CLOCK | - |
| pcl | met2 | INPUT | CLOCK | - |

## 2 Cells

97 cells, one folder each under cells/ (cells/dscrl_family.md is the 98th entry there, a note, not a
cell). Every cell is at `stage: library`: in the LEF, Verilog, every Liberty, CDL and SPICE view.

### 2.1 Static core and physical cells

The Liberty marks the tap `is_well_tap` and `dont_use`, fill and decap `dont_use`; the tie and the
diode carry neither. Functions are each cell's cell.yaml `function` (registers: `sequential`).

| class | kind | cells | count | lef class refinement | held by |
|---|---|---|---|---|---|
| inverter | static | clkinv_1, clkinv_2, clkinv_4, inv_1, inv_2, inv_4, inv_8 | 7 | none | - |
| buffer | static | buf_1, buf_2, buf_4, buf_8, clkbuf_1, clkbuf_2, clkbuf_4, clkbuf_8 | 8 | none | - |
| tie | physical | conb_1 | 1 | none | - |
| tap | physical | tap_1 | 1 | WELLTAP | - |
| fill | physical | fill_1, fill_2, fill_4 | 3 | SPACER | - |
| decap | physical | decap_4, decap_8 | 2 | SPACER | - |
| diode | physical | diode_2 | 1 | ANTENNACELL | - |
| logic | static | a211oi_1, a21o_1, a21oi_1, a21oi_2, a22oi_1, a22oi_2, and2_1, and2_2, and2_4, and3_1, and3_2, and4_1, and4_2, fa_1, ha_1, maj3_1, mux2_1, mux2_2, mux2i_1, nand2_1, nand2_2, nand2_4, nand3_1, nand3_2, nand4_1, nand4_2, nor2_1, nor2_2, nor2_4, nor3_1, nor3_2, nor4_1, nor4_2, o211ai_1, o21a_1, o21ai_1, o21ai_2, o22ai_1, o22ai_2, or2_1, or2_2, or2_4, or3_1, or3_2, or4_1, or4_2, xnor2_1, xnor2_2, xor2_1, xor2_2 | 50 | none | - |
| flip-flop | static | dfrbp_1, dfrtp_1, dfrtp_2, dfstp_1, dfxtp_1, dfxtp_2, dfxtp_4, edfxtp_1 | 8 | none | - |
| latch | static | dlxtp_1 | 1 | none | - |
| clock gate | static | dlclkp_1 | 1 | none | - |

### 2.2 DSCRL buffer devices

The 10-transistor buffer is `dscrl_buf_1` (folder cells/dscrl_buf; its lvt twin `dscrl_buf_lvt_1`,
folder cells/dscrl_buf_lvt); the schematic's devices map one to one onto the roles of "A New Type of
Power Clock for DSCRL Adiabatic Circuit" (Luo et al., 2002), section 2, with internal nodes `na`
(the paper's node A) and `nb` (node B), terminals in the schematic's order d g s b. In the gates
N1/N2 become the two NMOS trees (true tree nb to VGND, complement tree na to VGND) and every other
device keeps the name, nets and size it has in the buffer of the same flavour; the drive-2 cells
split N3 and N4 into two fingers of that size each (XN3A/XN3B, XN4A/XN4B).

| device | instance | role | d | g | s | b | w (um) | l (um) | held by |
|---|---|---|---|---|---|---|---|---|---|
| p1 | XP1 | cross-coupled load (gate nb) | na | nb | PCH | VPB | 0.42 | 0.15 | - |
| p2 | XP2 | cross-coupled load (gate na) | nb | na | PCH | VPB | 0.42 | 0.15 | - |
| n1 | XN1 | input pair (A pulls nb down) | nb | A | VGND | VNB | 0.65 | 0.15 | - |
| n2 | XN2 | input pair (A_N pulls na down) | na | A_N | VGND | VNB | 0.65 | 0.15 | - |
| n3 | XN3 | isolation (passes PCL to X_N) | X_N | nb | PCL | VNB | 1.0 | 0.15 | - |
| n4 | XN4 | isolation (passes PCL to X) | X | na | PCL | VNB | 1.0 | 0.15 | - |
| n5 | XN5 | clamp of X_N | X_N | na | VGND | VNB | 0.42 | 0.15 | - |
| n6 | XN6 | clamp of X | X | nb | VGND | VNB | 0.42 | 0.15 | - |
| n7 | XN7 | holds nb low (N3 off) | nb | na | VGND | VNB | 0.42 | 0.15 | - |
| n8 | XN8 | holds na low (N4 off) | na | nb | VGND | VNB | 0.42 | 0.15 | - |

### 2.3 DSCRL cells

Each cell is dual rail: X is the function below and X_N its complement (cell.yaml `function.X_N`),
so AND2 is also NAND2, OR2 NOR2 and XOR2 XNOR2. The `_lvt` cells differ from their twins in P1/P2
(and `dscrl_mux2_lvt_1` in its tree widths, section 2.4); `dscrl_and2_2` and `dscrl_xor2_2` are
drive 2. `value` is the function of X.

| cell | folder | value | pins | devices | p1/p2 | held by |
|---|---|---|---|---|---|---|
| dscrl_buf_1 | dscrl_buf | A | A, A_N, X, X_N | 10 | standard | yaml:cells/dscrl_buf/cell.yaml:function.X |
| dscrl_buf_lvt_1 | dscrl_buf_lvt | A | A, A_N, X, X_N | 10 | lvt | yaml:cells/dscrl_buf_lvt/cell.yaml:function.X |
| dscrl_and2_1 | dscrl_and2 | A & B | A, A_N, B, B_N, X, X_N | 12 | standard | yaml:cells/dscrl_and2/cell.yaml:function.X |
| dscrl_and2_lvt_1 | dscrl_and2_lvt | A & B | A, A_N, B, B_N, X, X_N | 12 | lvt | yaml:cells/dscrl_and2_lvt/cell.yaml:function.X |
| dscrl_and2_2 | dscrl_and2_2 | A & B | A, A_N, B, B_N, X, X_N | 14 | standard | yaml:cells/dscrl_and2_2/cell.yaml:function.X |
| dscrl_or2_1 | dscrl_or2 | A \| B | A, A_N, B, B_N, X, X_N | 12 | standard | yaml:cells/dscrl_or2/cell.yaml:function.X |
| dscrl_or2_lvt_1 | dscrl_or2_lvt | A \| B | A, A_N, B, B_N, X, X_N | 12 | lvt | yaml:cells/dscrl_or2_lvt/cell.yaml:function.X |
| dscrl_xor2_1 | dscrl_xor2 | A ^ B | A, A_N, B, B_N, X, X_N | 14 | standard | yaml:cells/dscrl_xor2/cell.yaml:function.X |
| dscrl_xor2_lvt_1 | dscrl_xor2_lvt | A ^ B | A, A_N, B, B_N, X, X_N | 14 | lvt | yaml:cells/dscrl_xor2_lvt/cell.yaml:function.X |
| dscrl_xor2_2 | dscrl_xor2_2 | A ^ B | A, A_N, B, B_N, X, X_N | 16 | standard | yaml:cells/dscrl_xor2_2/cell.yaml:function.X |
| dscrl_mux2_1 | dscrl_mux2 | S ? A1 : A0 | A0, A0_N, A1, A1_N, S, S_N, X, X_N | 14 | standard | yaml:cells/dscrl_mux2/cell.yaml:function.X |
| dscrl_mux2_lvt_1 | dscrl_mux2_lvt | S ? A1 : A0 | A0, A0_N, A1, A1_N, S, S_N, X, X_N | 14 | lvt | yaml:cells/dscrl_mux2_lvt/cell.yaml:function.X |
| dscrl_maj3_1 | dscrl_maj3 | (A & B) \| (A & C) \| (B & C) | A, A_N, B, B_N, C, C_N, X, X_N | 18 | standard | yaml:cells/dscrl_maj3/cell.yaml:function.X |
| dscrl_maj3_lvt_1 | dscrl_maj3_lvt | (A & B) \| (A & C) \| (B & C) | A, A_N, B, B_N, C, C_N, X, X_N | 18 | lvt | yaml:cells/dscrl_maj3_lvt/cell.yaml:function.X |

### 2.4 Devices

Model names are the kit's, as the schematics write them (the schematic reader accepts nfet_01v8,
nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt and pfet_01v8_lvt with the `sky130_fd_pr__` prefix, and the
one diode). The static PMOS is the kit's hvt device, not pfet_01v8; the lvt option of the DSCRL
cells is on P1/P2 (XP1, XP2) only, at the lvt model's minimum L, and only `dscrl_mux2_lvt_1` also
changes its tree NMOS width.

| use | model | cells | w (um) | l (um) | held by |
|---|---|---|---|---|---|
| static nmos | sky130_fd_pr__nfet_01v8 | every static and physical cell with transistors | various | various | - |
| static pmos | sky130_fd_pr__pfet_01v8_hvt | every static and physical cell with transistors | various | various | - |
| dscrl nmos | sky130_fd_pr__nfet_01v8 | every DSCRL cell | various | 0.15 | - |
| dscrl tree nmos | sky130_fd_pr__nfet_01v8 | every DSCRL cell but dscrl_mux2_lvt_1 | 0.65 | 0.15 | - |
| dscrl_mux2_lvt tree nmos | sky130_fd_pr__nfet_01v8 | dscrl_mux2_lvt_1 | 0.42 | 0.15 | - |
| dscrl p1/p2 standard | sky130_fd_pr__pfet_01v8 | dscrl_buf_1, dscrl_and2_1, dscrl_and2_2, dscrl_or2_1, dscrl_xor2_1, dscrl_xor2_2, dscrl_mux2_1, dscrl_maj3_1 | 0.42 | 0.15 | - |
| dscrl p1/p2 lvt | sky130_fd_pr__pfet_01v8_lvt | dscrl_buf_lvt_1, dscrl_and2_lvt_1, dscrl_or2_lvt_1, dscrl_xor2_lvt_1, dscrl_mux2_lvt_1, dscrl_maj3_lvt_1 | 0.42 | 0.35 | - |
| antenna diode | sky130_fd_pr__diode_pw2nd_05v5 | diode_2 | 0.65 | 0.65 | - |

### 2.5 Declared pin order

The port order of a cell is its cell.yaml `pins` in the order listed, then the power ports of its
kind (section 1.5) or its own `supplies` (`cellaudit.library.pin_order`). tests/test_spec.py
compares this table, and the cells of 2.1 and 2.3, with cells/*/cell.yaml; tests/test_views.py
holds every view (LEF, Verilog, each Liberty, CDL, SPICE) to the same order.

| cell | kind | pins | held by |
|---|---|---|---|
| a211oi_1 | static | A1, A2, B1, C1, Y, VPWR, VGND, VPB, VNB | - |
| a21o_1 | static | A1, A2, B1, X, VPWR, VGND, VPB, VNB | - |
| a21oi_1 | static | A1, A2, B1, Y, VPWR, VGND, VPB, VNB | - |
| a21oi_2 | static | A1, A2, B1, Y, VPWR, VGND, VPB, VNB | - |
| a22oi_1 | static | A1, A2, B1, B2, Y, VPWR, VGND, VPB, VNB | - |
| a22oi_2 | static | A1, A2, B1, B2, Y, VPWR, VGND, VPB, VNB | - |
| and2_1 | static | A, B, X, VPWR, VGND, VPB, VNB | - |
| and2_2 | static | A, B, X, VPWR, VGND, VPB, VNB | - |
| and2_4 | static | A, B, X, VPWR, VGND, VPB, VNB | - |
| and3_1 | static | A, B, C, X, VPWR, VGND, VPB, VNB | - |
| and3_2 | static | A, B, C, X, VPWR, VGND, VPB, VNB | - |
| and4_1 | static | A, B, C, D, X, VPWR, VGND, VPB, VNB | - |
| and4_2 | static | A, B, C, D, X, VPWR, VGND, VPB, VNB | - |
| buf_1 | static | A, X, VPWR, VGND, VPB, VNB | - |
| buf_2 | static | A, X, VPWR, VGND, VPB, VNB | - |
| buf_4 | static | A, X, VPWR, VGND, VPB, VNB | - |
| buf_8 | static | A, X, VPWR, VGND, VPB, VNB | - |
| clkbuf_1 | static | A, X, VPWR, VGND, VPB, VNB | - |
| clkbuf_2 | static | A, X, VPWR, VGND, VPB, VNB | - |
| clkbuf_4 | static | A, X, VPWR, VGND, VPB, VNB | - |
| clkbuf_8 | static | A, X, VPWR, VGND, VPB, VNB | - |
| clkinv_1 | static | A, Y, VPWR, VGND, VPB, VNB | - |
| clkinv_2 | static | A, Y, VPWR, VGND, VPB, VNB | - |
| clkinv_4 | static | A, Y, VPWR, VGND, VPB, VNB | - |
| conb_1 | physical | HI, LO, VPWR, VGND, VPB, VNB | - |
| decap_4 | physical | VPWR, VGND, VPB, VNB | - |
| decap_8 | physical | VPWR, VGND, VPB, VNB | - |
| dfrbp_1 | static | CLK, D, RESET_B, Q, Q_N, VPWR, VGND, VPB, VNB | - |
| dfrtp_1 | static | CLK, D, RESET_B, Q, VPWR, VGND, VPB, VNB | - |
| dfrtp_2 | static | CLK, D, RESET_B, Q, VPWR, VGND, VPB, VNB | - |
| dfstp_1 | static | CLK, D, SET_B, Q, VPWR, VGND, VPB, VNB | - |
| dfxtp_1 | static | CLK, D, Q, VPWR, VGND, VPB, VNB | - |
| dfxtp_2 | static | CLK, D, Q, VPWR, VGND, VPB, VNB | - |
| dfxtp_4 | static | CLK, D, Q, VPWR, VGND, VPB, VNB | - |
| diode_2 | physical | DIODE, VPWR, VGND, VPB, VNB | - |
| dlclkp_1 | static | GATE, CLK, GCLK, VPWR, VGND, VPB, VNB | - |
| dlxtp_1 | static | D, GATE, Q, VPWR, VGND, VPB, VNB | - |
| dscrl_and2_1 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_and2_2 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_and2_lvt_1 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_buf_1 | dscrl | A, A_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_buf_lvt_1 | dscrl | A, A_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_maj3_1 | dscrl | A, A_N, B, B_N, C, C_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_maj3_lvt_1 | dscrl | A, A_N, B, B_N, C, C_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_mux2_1 | dscrl | A0, A0_N, A1, A1_N, S, S_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_mux2_lvt_1 | dscrl | A0, A0_N, A1, A1_N, S, S_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_or2_1 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_or2_lvt_1 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_xor2_1 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_xor2_2 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| dscrl_xor2_lvt_1 | dscrl | A, A_N, B, B_N, X, X_N, PCH, PCL, VPWR, VGND, VPB, VNB | - |
| edfxtp_1 | static | CLK, D, DE, Q, VPWR, VGND, VPB, VNB | - |
| fa_1 | static | A, B, CIN, COUT, SUM, VPWR, VGND, VPB, VNB | - |
| fill_1 | physical | VPWR, VGND, VPB, VNB | - |
| fill_2 | physical | VPWR, VGND, VPB, VNB | - |
| fill_4 | physical | VPWR, VGND, VPB, VNB | - |
| ha_1 | static | A, B, COUT, SUM, VPWR, VGND, VPB, VNB | - |
| inv_1 | static | A, Y, VPWR, VGND, VPB, VNB | - |
| inv_2 | static | A, Y, VPWR, VGND, VPB, VNB | - |
| inv_4 | static | A, Y, VPWR, VGND, VPB, VNB | - |
| inv_8 | static | A, Y, VPWR, VGND, VPB, VNB | - |
| maj3_1 | static | A, B, C, X, VPWR, VGND, VPB, VNB | - |
| mux2_1 | static | A0, A1, S, X, VPWR, VGND, VPB, VNB | - |
| mux2_2 | static | A0, A1, S, X, VPWR, VGND, VPB, VNB | - |
| mux2i_1 | static | A0, A1, S, Y, VPWR, VGND, VPB, VNB | - |
| nand2_1 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| nand2_2 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| nand2_4 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| nand3_1 | static | A, B, C, Y, VPWR, VGND, VPB, VNB | - |
| nand3_2 | static | A, B, C, Y, VPWR, VGND, VPB, VNB | - |
| nand4_1 | static | A, B, C, D, Y, VPWR, VGND, VPB, VNB | - |
| nand4_2 | static | A, B, C, D, Y, VPWR, VGND, VPB, VNB | - |
| nor2_1 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| nor2_2 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| nor2_4 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| nor3_1 | static | A, B, C, Y, VPWR, VGND, VPB, VNB | - |
| nor3_2 | static | A, B, C, Y, VPWR, VGND, VPB, VNB | - |
| nor4_1 | static | A, B, C, D, Y, VPWR, VGND, VPB, VNB | - |
| nor4_2 | static | A, B, C, D, Y, VPWR, VGND, VPB, VNB | - |
| o211ai_1 | static | A1, A2, B1, C1, Y, VPWR, VGND, VPB, VNB | - |
| o21a_1 | static | A1, A2, B1, X, VPWR, VGND, VPB, VNB | - |
| o21ai_1 | static | A1, A2, B1, Y, VPWR, VGND, VPB, VNB | - |
| o21ai_2 | static | A1, A2, B1, Y, VPWR, VGND, VPB, VNB | - |
| o22ai_1 | static | A1, A2, B1, B2, Y, VPWR, VGND, VPB, VNB | - |
| o22ai_2 | static | A1, A2, B1, B2, Y, VPWR, VGND, VPB, VNB | - |
| or2_1 | static | A, B, X, VPWR, VGND, VPB, VNB | - |
| or2_2 | static | A, B, X, VPWR, VGND, VPB, VNB | - |
| or2_4 | static | A, B, X, VPWR, VGND, VPB, VNB | - |
| or3_1 | static | A, B, C, X, VPWR, VGND, VPB, VNB | - |
| or3_2 | static | A, B, C, X, VPWR, VGND, VPB, VNB | - |
| or4_1 | static | A, B, C, D, X, VPWR, VGND, VPB, VNB | - |
| or4_2 | static | A, B, C, D, X, VPWR, VGND, VPB, VNB | - |
| tap_1 | physical | VPWR, VGND | - |
| xnor2_1 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| xnor2_2 | static | A, B, Y, VPWR, VGND, VPB, VNB | - |
| xor2_1 | static | A, B, X, VPWR, VGND, VPB, VNB | - |
| xor2_2 | static | A, B, X, VPWR, VGND, VPB, VNB | - |

## 3 DSCRL operating points and power clock

### 3.1 Levels and supplies

PCH swings 0..VDH and PCL 0..VDL, as "A New Type of Power Clock for DSCRL Adiabatic Circuit" (Luo et al., 2002) defines them in section 2. The levels are the same at every corner: a corner sets only the models and the temperature. The DSCRL cells' VPWR = VPB is a rail of their own (Liberty voltage_map DSCRL_VPWR), never below VDH, so PCH never forward-biases the P1/P2 sources over the n-well (oppoints.dscrl_point refuses VDH above it).

| quantity | value | unit | held by |
|---|---|---|---|
| vdh | 1.8 | V | yaml:tech/sky130/operating_points.yaml:dscrl.vdh |
| vdl | 0.95 | V | yaml:tech/sky130/operating_points.yaml:dscrl.vdl |
| vpwr | 1.8 | V | yaml:tech/sky130/operating_points.yaml:dscrl.vpwr |
| vgnd | 0 | V | - |
| clock system | 4phase | none | yaml:tech/sky130/operating_points.yaml:dscrl.clock_system |

### 3.2 Choice of VDL

VDL is the highest grid value, taken from the first contiguous run of passing values, at which the output that should be 1 reaches the tracking fraction on the PCL plateau for every load of 3.8 cl sweep at the criterion T, and for loads up to the fast-T limit at the other T, while VDH > VDL + Vtn(Vsb = VDL), the margin "A New Type of Power Clock for DSCRL Adiabatic Circuit" (Luo et al., 2002), section 2, asks for so that N3/N4 pass PCL without a threshold loss. Vtn is the constant-current threshold of the N3/N4 device with body effect (source at Vsb, body at 0, drain at Vsb + Vds), measured at the typical corner. The same sweep at every shipped corner and with a drooping PCH is 9 dscrl vdl margin, unmet.

| item | value | unit | held by |
|---|---|---|---|
| vdh rule | vdh > vdl + vtn | none | - |
| track fraction | 0.95 | fraction of VDL | py:src/cellaudit/char/dscrl_bench.py:TRACK_FRAC |
| vdl grid | 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2 | V | py:src/cellaudit/char/dscrl_sim.py:VDL_GRID |
| criterion t | 3e-08 | s | - |
| fast t cl max | 0.1 | pF | py:src/cellaudit/char/dscrl_sim.py:CL_FAST_MAX |
| vtn method | current | none | - |
| vtn current | 1e-07 | A per square (Id at Vtn = this x W/L) | - |
| vtn device | sky130_fd_pr__nfet_01v8 | none | - |
| vtn w | 1.0 | um | - |
| vtn l | 0.15 | um | - |
| vtn vds | 0.05 | V | - |
| vtn vsb | vdl | none | - |
| margin vdl max | 1.0 | V | py:src/cellaudit/char/dscrl_sim.py:MARGIN_VDL_MAX |

### 3.3 Stated output swing

The pass mark of every DSCRL function test: the sign-off RC function test, the VDL margin sweep, the Liberty max_capacitance and the setup/hold search. The high mark is a fraction of VDL on the PCL plateau; the low mark is an absolute voltage over the whole PCL pulse (ramp up, plateau, ramp down), not a fraction of VDL.

| mark | value | unit | held by |
|---|---|---|---|
| swing high | 0.9 | fraction of VDL | py:src/cellaudit/char/dscrl_bench.py:SWING_HIGH_FRAC |
| swing low | 0.1 | V | py:src/cellaudit/char/dscrl_bench.py:SWING_LOW_V |

### 3.4 Clock systems

Every clock is a trapezoidal PWL from one generator (src/cellaudit/char/clocks.py): it ramps up linearly over one part T, holds high a number of parts, ramps down over one part and stays low for the rest of the period. Every clock starts at 0 V at t = 0. The period is divided into equal parts: eight for the 4-phase clock ("A New Type of Power Clock for DSCRL Adiabatic Circuit" (Luo et al., 2002), sections 2 and 3) and six for the 6-phase clock (section 3).

| system | parts | phases | held by |
|---|---|---|---|
| 4phase | 8 | 2 | - |
| 6phase | 6 | 3 | - |

### 3.5 The asymmetric 4-phase clock, part by part (t1 .. t8)

From "A New Type of Power Clock for DSCRL Adiabatic Circuit" (Luo et al., 2002), section 2: CL follows PCL1 over [t4, t6], the result passes to the next cell in t5, and PCH1 falls in t7. The paper's Fig. 2(a) is not in our copy, so the rest is derived, not quoted: PCH1 rises in t1 while a phase-1 cell's inputs (PCL2 pulses) sit on their plateau, and phase 2 is phase 1 shifted by half a period. The clock is asymmetric: PCH is high over most of the period, PCL's plateau lasts one part.

| clock | value | held by |
|---|---|---|
| pch1 | up, high, high, high, high, high, down, low | - |
| pcl1 | low, low, low, up, high, down, low, low | - |
| pch2 | high, high, down, low, up, high, high, high | - |
| pcl2 | high, down, low, low, low, low, low, up | - |

### 3.6 The 6-phase clock, part by part (t1 .. t6)

The 6-phase clock is built for the comparison with the 4-phase one (`make phase2`): three phases shifted by two parts, each evaluating on the plateau of the previous phase's PCL.

| clock | value | held by |
|---|---|---|
| pch1 | up, high, high, high, down, low | - |
| pcl1 | low, up, high, down, low, low | - |
| pch2 | down, low, up, high, high, high | - |
| pcl2 | low, low, low, up, high, down | - |
| pch3 | high, high, down, low, up, high | - |
| pcl3 | high, down, low, low, low, up | - |

### 3.7 Timing rules every clock system keeps

These are the relations of PCH and PCL: clocks.validate checks them for both systems, and each rule has a damaged clock in tests/test_clocks.py that breaks it.

| rule | value | held by |
|---|---|---|
| pcl within pch | each PCLk pulse (ramp up, plateau, ramp down) lies inside PCHk's high plateau | - |
| evaluate on plateau | the previous phase's PCL plateau is PCHk's rising part | - |
| reset part | PCHk is low for at least one part | - |
| inputs rise while pch low | the previous phase's PCL ramps up in a part where PCHk is low | - |

### 3.8 Part lengths and loads

T is one part, the transition time of PCH and PCL; the t values are the T of the 4-phase columns of Table 1 of "A New Type of Power Clock for DSCRL Adiabatic Circuit" (Luo et al., 2002), section 3, and the cl sweep is its CL column. The CL sweep, the VDL sweep and phase 2's buffer sweeps span the cl sweep; the Liberty DSCRL tables span only the liberty loads. Every load sits on X and on X_N at once.

| item | value | unit | held by |
|---|---|---|---|
| t char | 4e-09 | s | yaml:tech/sky130/operating_points.yaml:dscrl.t_char |
| t signoff | 4e-09 | s | yaml:tech/sky130/operating_points.yaml:dscrl.t_signoff |
| t values | 3e-08, 4e-09 | s | yaml:tech/sky130/operating_points.yaml:dscrl.t_values |
| cl sweep | 0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95 | pF | py:src/cellaudit/char/dscrl_bench.py:CL_PAPER |
| liberty loads | 0, 0.005, 0.02, 0.05, 0.1, 0.2 | pF | py:src/cellaudit/char/dscrl_lib.py:LOADS_PF |
| function test load | 0.1 | pF | py:src/cellaudit/char/dscrl_rc.py:CL_PF |
| constraint load | 0.1 | pF | py:src/cellaudit/char/dscrl_lib.py:CONSTRAINT_CL_PF |
| energy report load | 0.1 | pF | py:src/cellaudit/char/dscrl_sim.py:CL_ENERGY |

### 3.9 Energy per cycle

E_PCH and E_PCL are measured separately, each as the integral of -v*i of the cell's own PCH1 (PCL1) source: the net energy that source delivers, charge returned to it counting negative. The integral runs over the measured steady-state periods after the settle periods and the sample offset (one evaluation with X = 1, one with X = 0), on a phase-1 cell whose inputs are PCL2-shaped pulses of amplitude VDL gated by the data, and is divided by the measured periods. Every energy per cycle of the reports and of the Liberty internal_power comes from this one bench (src/cellaudit/char/dscrl_bench.py).

| item | value | unit | held by |
|---|---|---|---|
| sources | pch1, pcl1 | none | - |
| integrand | -v*i | W | - |
| settle periods | 2 | periods | py:src/cellaudit/char/dscrl_bench.py:SETTLE |
| sample offset | 1 | periods | - |
| measured periods | 2 | periods | - |
| input policy | alternate | none | - |

### 3.10 Simulator limits of the DSCRL bench

Only the settings the bench states as limits are listed; Gear integration and the shunt resistor on every node are deck settings, not limits.

| limit | value | unit | held by |
|---|---|---|---|
| steps per part | 200 | largest time step = T / this | py:src/cellaudit/char/dscrl_bench.py:STEPS_PER_PART |
| reltol | 0.0001 | none | py:src/cellaudit/char/dscrl_bench.py:RELTOL |
| function test reltol | 0.001 | none | - |

## 4 Corners

### 4.1 PVT points

These are the kit's PVT points under its naming (<process>_<temp>C_<volts>). `model` is the section of the kit's combined sky130 model library, and `vdd` is VPWR = VPB of the static cells (the DSCRL levels are 3.1's at every corner). `rc` is the RC-extraction corner the real-block sign-off times the corner with (section 8.7): it extracts the routed block with OpenRCX once per RC corner of the shipped corners, with the kit's rules of that name (4.3). A shipped corner has a committed Liberty holding every LEF cell; an unshipped corner states why, and is neither extracted for nor timed.

| corner | model | temp (C) | vdd (V) | rc | ship | why | held by |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 | 1.8 | nom | true | none | yaml:tech/sky130/operating_points.yaml:corners.tt_025C_1v80 |
| ss_100C_1v60 | ss | 100 | 1.6 | max | true | none | yaml:tech/sky130/operating_points.yaml:corners.ss_100C_1v60 |
| ff_n40C_1v95 | ff | -40 | 1.95 | min | true | none | yaml:tech/sky130/operating_points.yaml:corners.ff_n40C_1v95 |
| tt_100C_1v80 | tt | 100 | 1.8 | nom | true | none | yaml:tech/sky130/operating_points.yaml:corners.tt_100C_1v80 |
| ss_n40C_1v60 | ss | -40 | 1.6 | max | false | on netlists that count each capacitance once (docs/spec.md 6.6) make liberty stops on dscrl_mux2_lvt_1 (X) and dscrl_or2_1 (X_N) there, an output never crossing 50 % of VDL at any load, and the sign-off DSCRL function test run there (T 4 ns, CL 0.1 pF) fails those two and dscrl_xor2_2, a rail that should stay low rising to 0.88 V; all three pass at tt_025C_1v80 and ss_100C_1v60, and passed here on the former netlists | yaml:tech/sky130/operating_points.yaml:corners.ss_n40C_1v60 |
| ss_n40C_1v28 | ss | -40 | 1.28 | max | false | fa_1 ran past make liberty's 1200 s job limit there (18 arcs in one deck); the registers characterise there (frames 3.5-4.5x) at about 3500 CPU-s | yaml:tech/sky130/operating_points.yaml:corners.ss_n40C_1v28 |
| ff_100C_1v95 | ff | 100 | 1.95 | min | true | none | yaml:tech/sky130/operating_points.yaml:corners.ff_100C_1v95 |

### 4.2 The typical corner and the corner of each model

The typical corner is the corner of every typical figure. A bare model section (the sign-off function tests at tt and ss, the DSCRL sweeps) stands for one named corner.

| key | value | held by |
|---|---|---|
| typical | tt_025C_1v80 | yaml:tech/sky130/operating_points.yaml:typical |
| tt model | tt_025C_1v80 | yaml:tech/sky130/operating_points.yaml:by_model.tt |
| ss model | ss_100C_1v60 | yaml:tech/sky130/operating_points.yaml:by_model.ss |
| ff model | ff_n40C_1v95 | yaml:tech/sky130/operating_points.yaml:by_model.ff |

### 4.3 Extraction rules of each RC corner

The kit's OpenRCX rules files (paths in the kit) are the same for both platforms in the sign-off, and all three exist in the kit. The ORFS sky130hd platform has no rules file per RC corner.

| rc corner | value | exists | held by |
|---|---|---|---|
| max | sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre | yes | - |
| nom | sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre | yes | - |
| min | sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre | yes | - |

### 4.4 RC outside the sign-off

Placement and routing see one RC, not a corner. Our ORFS platform's setRC.tcl reads the per-layer R and C from the kit's nom rules file (the "Metal N OVER 0" table at the track spacing, "Metal N RESOVER 0") and the via R from the tech LEF. ORFS's sky130hd platform uses its own fixed setRC.tcl values and its single rcx_patterns.rules; the DSCRL report_power comparison extracts with that same file (8.17 rc rules).

| flow | value | held by |
|---|---|---|
| splitclock_sc12t place and route | sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre | - |
| sky130hd place and route | platforms/sky130hd/setRC.tcl, platforms/sky130hd/rcx_patterns.rules | - |

## 5 Views and Liberty conventions

### 5.1 Views

Every view lists a cell's ports in the declared order of section 2.5 and holds all 97 cells; one
Liberty per shipped corner of section 4, each cell's `area` equal to its LEF SIZE. The Verilog
models carry the power ports under `USE_POWER_PINS`; a DSCRL model evaluates its rails when PCH
rises, samples onto the outputs when PCL rises and holds 0 while PCL is low.

| view | file | committed | made by | writer | held by |
|---|---|---|---|---|---|
| lef | lib/splitclock_sc12t.lef | yes | make | src/cellaudit/views/lef.py | - |
| verilog | lib/splitclock_sc12t.v | yes | make | src/cellaudit/views/verilog.py | - |
| liberty | lib/splitclock_sc12t__<corner>.lib | yes | make liberty | src/cellaudit/views/liberty.py | - |
| cdl | lib/splitclock_sc12t.cdl | yes | make views | src/cellaudit/views/cdl.py | - |
| spice | lib/splitclock_sc12t.spice | yes | make views | src/cellaudit/views/cdl.py | - |
| library gds | build/gds/splitclock_sc12t.gds | no | make | src/cellaudit/build.py | - |
| cell gds | build/gds/splitclock_sc12t__<cell>.gds | no | make | src/cellaudit/build.py | - |

### 5.2 Units

As written in the header of every lib/*.lib (quotes dropped). Internal-power tables are energies in
the unit the voltage and capacitance units imply.

| quantity | value | held by |
|---|---|---|
| time | 1ns | lib:time_unit |
| voltage | 1V | lib:voltage_unit |
| current | 1mA | lib:current_unit |
| resistance | 1kohm | lib:pulling_resistance_unit |
| leakage power | 1nW | lib:leakage_power_unit |
| capacitance | 1, pf | lib:capacitive_load_unit |
| energy | pJ | - |

### 5.3 Thresholds and header defaults

The characterisers measure at the same points (cellaudit.char.corners DELAY_TH, SLEW_LO, SLEW_HI,
fractions of the corner's supply; DSCRL: of VDL, section 5.8). nom_temperature, nom_voltage and the
operating_conditions named `<model>_<temp>C_<vdd>V` (also default_operating_conditions) are the
corner's values of section 4; default_max_transition is section 5.5's `max transition`.

| attribute | value | held by |
|---|---|---|
| delay_model | table_lookup | lib:delay_model |
| nom_process | 1.0 | lib:nom_process |
| input_threshold_pct_rise | 50 | lib:input_threshold_pct_rise |
| input_threshold_pct_fall | 50 | lib:input_threshold_pct_fall |
| output_threshold_pct_rise | 50 | lib:output_threshold_pct_rise |
| output_threshold_pct_fall | 50 | lib:output_threshold_pct_fall |
| slew_lower_threshold_pct_rise | 20 | lib:slew_lower_threshold_pct_rise |
| slew_upper_threshold_pct_rise | 80 | lib:slew_upper_threshold_pct_rise |
| slew_lower_threshold_pct_fall | 20 | lib:slew_lower_threshold_pct_fall |
| slew_upper_threshold_pct_fall | 80 | lib:slew_upper_threshold_pct_fall |
| slew_derate_from_library | 1.0 | lib:slew_derate_from_library |
| default_cell_leakage_power | 0 | lib:default_cell_leakage_power |
| default_fanout_load | 1 | lib:default_fanout_load |
| default_inout_pin_cap | 0 | lib:default_inout_pin_cap |
| default_input_pin_cap | 0 | lib:default_input_pin_cap |
| default_output_pin_cap | 0 | lib:default_output_pin_cap |
| default_leakage_power_density | 0 | lib:default_leakage_power_density |

### 5.4 Table axes

Static NLDM tables: index_1 the input slew, index_2 the load fractions times the typical corner's
max_capacitance of that output, the same axis at every corner (the templates hold the fractions).
DSCRL tables: index_1 one PCL transition, `dscrl slew fraction` times the part length 3.8 t char;
index_2 the loads 3.8 liberty loads; their setup/hold tables hold one point at that slew, with the
load 3.8 constraint load.

| key | value | unit | held by |
|---|---|---|---|
| static slews | 0.01, 0.04, 0.15, 0.5, 1.5 | ns | py:src/cellaudit/char/corners.py:SLEWS_NS |
| load fractions | 0.01, 0.04, 0.12, 0.35, 1.0 | fraction | py:src/cellaudit/char/corners.py:LOAD_FRACTIONS |
| constraint slews | 0.01, 0.5, 1.5 | ns | py:src/cellaudit/char/static_seq.py:CONS_SLEWS_NS |
| constraint load | 0.005 | pF | py:src/cellaudit/char/static_seq.py:CONS_LOAD_PF |
| capture push-out | 1.1 | ratio | py:src/cellaudit/char/static_seq.py:PUSHOUT |
| dscrl slew fraction | 0.6 | fraction | py:src/cellaudit/char/dscrl_lib.py:SLEW_FRAC |
| dscrl constraint steps | 4 | count | py:src/cellaudit/char/dscrl_lib.py:CONSTRAINT_STEPS |

### 5.5 max_transition and max_capacitance

Static cells: every output's max_transition (and the header's default_max_transition) is `max
transition`, and its max_capacitance the load at which its transition reaches it at the middle
static slew (cellaudit.char.static_char.PROBE_SLEW), probed at each corner by a secant from `probe
loads` (registers: from clock-to-output benches); inputs carry no max_transition of their own. DSCRL
cells: an output's max_capacitance is the largest load of 3.8 liberty loads up to which, from 0 pF on, the
output that evaluates to 1 reaches the stated swing of 3.3 (swing high times VDL), and its max_transition the largest rise
or fall transition up to that load; every DSCRL input rail and PCH/PCL take the largest DSCRL output
max_transition of that Liberty.

| key | value | unit | held by |
|---|---|---|---|
| max transition | 1.5 | ns | py:src/cellaudit/char/corners.py:MAX_TRANSITION_NS |
| probe loads | 0.02, 0.1 | pF | py:src/cellaudit/char/static_char.py:PROBE_LOADS_PF |

### 5.6 Internal power

E_VPWR(w) is the energy drawn from the supply over window w (its charge times VDD) and Q_L the
charge that went into the output load; a static bench drives one input pulse, its first half from
the rising ramp until the output settled, its second half to the end. E_PCH(CL), E_PCL(CL) are the
net energy per cycle taken from each power clock at alternating data with CL on X and on X_N
(returned charge counts negative), E_rep the same with the output repeating its value, E_rand(CL) =
(E_PCH + E_PCL + E_rep,PCH + E_rep,PCL) / 2 and V the DSCRL_VPWR level, so that clock pins + STA
switching power + output internal power give E_rand(CL) a cycle (output values are negative).

| key | pin | booked | held by |
|---|---|---|---|
| static rise_power | output, related input | E_VPWR(half with the output rising) - Q_L * VDD | - |
| static fall_power | output, related input | E_VPWR(half with the output falling) | - |
| register arc power | output, related pin | (E_VPWR(event) - sum of Q_L * VDD of the outputs that rose) / outputs moved | - |
| register pin rise_power | input or clock pin | E_VPWR(pin rising with the outputs idle) | - |
| register pin fall_power | input or clock pin | E_VPWR(pin falling with the outputs idle) | - |
| dscrl clock rise_power | PCH, PCL | E_PCH(CL) / 2 or E_PCL(CL) / 2 | - |
| dscrl clock fall_power | PCH, PCL | E_PCH(CL) / 2 or E_PCL(CL) / 2 | - |
| dscrl output rise_power | X, X_N related PCL | (E_rand(CL) - E_PCH(0) - E_PCL(0)) / 2 - CL * V^2 / 2 | - |
| dscrl output fall_power | X, X_N related PCL | (E_rand(CL) - E_PCH(0) - E_PCL(0)) / 2 - CL * V^2 / 2 | - |

### 5.7 Leakage

Each leakage_power group carries its state as `when`; cell_leakage_power is the mean of the cell's
groups. The DSCRL cells carry no leakage (their energy per cycle is in the power-clock tables).

| key | value | unit | held by |
|---|---|---|---|
| combinational state | every input vector | none | - |
| combinational leakage | DC supply current times VDD | nW | - |
| register state | every consistent input vector and stored state | none | - |
| register leakage | mean supply current over leak average times VDD | nW | - |
| leak settle | 3e-9 | s | py:src/cellaudit/char/static_seq.py:LEAK_SETTLE |
| leak average | 0.5e-9 | s | py:src/cellaudit/char/static_seq.py:LEAK_AVG |
| dscrl leakage | none | nW | - |

### 5.8 Clocked DSCRL arcs

An output that evaluates to 1 rises with PCL and returns to zero with it; outputs carry neither
timing_sense nor function, PCH and PCL are input pins with `clock : true` (not pg_pins) and no
timing arcs. Delays are taken at half of VDL on PCL and the output and transitions between the
header's slew percentages of VDL; setup and hold run from the input rail's delay-threshold point to
PCH's, by bisection of the input's shift until the function test fails.

| key | pins | timing_type | related_pin | tables | held by |
|---|---|---|---|---|---|
| output launch | X, X_N | rising_edge | PCL | cell_rise, rise_transition | - |
| output return | X, X_N | falling_edge | PCL | cell_fall, fall_transition | - |
| input setup | every input rail | setup_rising | PCH | rise_constraint, fall_constraint | - |
| input hold | every input rail | hold_rising | PCH | rise_constraint, fall_constraint | - |
| power clocks | PCH, PCL | none | none | rise_power, fall_power | - |

### 5.9 voltage_map

`vdd` is the corner's supply of section 4; `vpwr` the DSCRL cells' own rail of section 3, the same
at every corner. Static and physical cells name their pg_pins' voltage by the pg pin itself; DSCRL
cells put VPWR and VPB on DSCRL_VPWR (`value`: the pg_pin's voltage_name).

| key | value | level | held by |
|---|---|---|---|
| vpwr | VPWR | vdd | - |
| vpb | VPB | vdd | - |
| vgnd | VGND | 0 | - |
| vnb | VNB | 0 | - |
| dscrl vpwr and vpb | DSCRL_VPWR | vpwr | py:src/cellaudit/views/liberty.py:DSCRL_RAIL |

### 5.10 Sequential cells

Registers hold their state in `ff (IQ, IQ_N)` (clocked_on, next_state, clear, preset), the latch in
`latch (IQ, IQ_N)` (enable, data_in), the clock gate as `clock_gating_integrated_cell :
"latch_posedge"` with enable `!CLK` and GCLK's `state_function`. Constraints are found by bisection
against `capture push-out` of the nominal clock-to-output delay (section 5.4); tables index
(related-pin slew, constrained-pin slew) over `constraint slews`.

| key | pins | timing_type | related_pin | timing_sense | held by |
|---|---|---|---|---|---|
| ff clock to output | Q, Q_N | rising_edge | CLK | non_unate | - |
| ff setup | D, DE | setup_rising | CLK | none | - |
| ff hold | D, DE | hold_rising | CLK | none | - |
| clear to q | Q | clear | RESET_B | positive_unate | - |
| clear to q_n | Q_N | clear | RESET_B | negative_unate | - |
| preset to q | Q | preset | SET_B | negative_unate | - |
| recovery | RESET_B, SET_B | recovery_rising | CLK | none | - |
| removal | RESET_B, SET_B | removal_rising | CLK | none | - |
| latch enable to output | Q | rising_edge | GATE | non_unate | - |
| latch data to output | Q | combinational | D | positive_unate | - |
| latch setup | D | setup_falling | GATE | none | - |
| latch hold | D | hold_falling | GATE | none | - |
| icg clock to output | GCLK | combinational | CLK | positive_unate | - |
| icg setup | GATE | setup_rising | CLK | none | - |
| icg hold | GATE | hold_rising | CLK | none | - |

### 5.11 Pulse widths

Measured with the fastest of the static slews on every edge (cellaudit.char.static_seq.MPW_SLEW_NS);
the clock gate carries none.

| key | pins | attributes | held by |
|---|---|---|---|
| flip-flop clock | CLK | min_pulse_width_high, min_pulse_width_low | - |
| latch enable | GATE | min_pulse_width_high | - |
| clear and preset | RESET_B, SET_B | min_pulse_width_low | - |

## 6 Sign-off gates and tolerances

A cell is signed off when `cellaudit signoff` finds it clean in both DRC decks, its extraction
without a split pin and with each net's capacitance that of the plain netlist (6.6), matched in
LVS and right in the function test of its extracted netlist; the library is signed off when every cell,
the abutment array, the KLayout sheet and the kit XOR pass. `make test` runs that sign-off, then
the audit (section 7), then pytest, which holds the view, Liberty and energy gates and the damaged
copies below.

### 6.1 Make targets

Each target stops at the first failing step; the environment of an entry point is checked before
any work.

| target | runs | fails when | held by |
|---|---|---|---|
| make signoff | `make cells`, then `cellaudit signoff` on every cell of build/gds: DRC between taps, the one extraction (split pins, capacitance per net), LVS, function test, abutment array, KLayout sheet, kit XOR; writes build/signoff/summary.json | any cell, the array, the sheet or the kit XOR fails | - |
| make audit | `cellaudit audit` on lib/splitclock_sc12t.lef, build/gds/splitclock_sc12t.gds, every lib/splitclock_sc12t__*.lib and lib/splitclock_sc12t.v (section 7) | any finding of severity error | - |
| make test | env-test, make signoff, make audit, make pytest | any of the three | - |
| make pytest | pytest on tests/ (slow tests included), junit report in build/pytest.xml | any test fails | - |
| make resim | `make cells`, then `cellaudit resim`: one arc of every cell with timing groups re-simulated against lib/*.lib (section 6.8, arc resim); writes build/resim/arcs.md | a cell past its tolerance, or one the rule cannot check | - |
| make dscrl-rc | the DSCRL function test of every DSCRL cell on its RC netlist and reports/dscrl_buf.md | a DSCRL cell fails | - |
| make release | tags a version | UNMET.md holds a row, or VERSION is not given | - |
| make env-* | the environment check of an entry point (make env-signoff, env-test ...: tools on PATH, PDK_ROOT, FLOW_HOME) | a tool or the kit is missing | - |

### 6.2 Exit codes

The codes of every `cellaudit` command; a bad input or environment is one line on stderr naming
the file or cell. In `cellaudit signoff` a tool that fails inside a cell's step is recorded as that
step's error (a failure), not as bad input.

| code | meaning | value | held by |
|---|---|---|---|
| clean | every gate passed, no error finding | 0 | py:src/cellaudit/checks/cli_audit.py:EXIT_CLEAN |
| findings | a gate failed (sign-off), error findings (audit), a placement differs (placements-check), a release refused | 1 | py:src/cellaudit/checks/cli_audit.py:EXIT_FINDINGS |
| bad input | bad input, usage or environment (a missing tool, kit, file or VERSION), before any work where it can be seen | 2 | py:src/cellaudit/checks/cli_audit.py:EXIT_BAD_INPUT |
| internal | a failure of the kit itself (a crash, an unwritable report); the audit also exits so when interrupted | 3 | py:src/cellaudit/checks/cli_audit.py:EXIT_INTERNAL |
| interrupted | a command other than the audit stopped by the user | 130 | - |

### 6.3 DRC

Both decks run on each cell placed between two tap cells, as in a row, and on the abutment array
of the whole library; a cell alone is not signed off for DRC (its tap reach is a row's). The
array's tap-bounded segments are no wider than the declared tap pitch (1.4 tap max spacing) nor
twice the LU.2/LU.3 reach.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| magic drc | Magic, full style: the count of `drc list count total` and the sum of boxes of `drc listall why`, both | 0 | errors | make signoff; tests/test_signoff_runner.py | - | built |
| magic style | the Magic DRC style | drc(full) | none | make signoff | - | built |
| klayout deck | the kit's KLayout deck with feol, beol and offgrid on: items of its report database | 0 | items | make signoff; tests/test_signoff_tools.py | - | built |
| klayout deck file | the deck, under the kit | sky130A/libs.tech/klayout/drc/sky130A_mr.drc | none | make signoff | py:src/cellaudit/tools/klayout.py:DECK | built |
| between taps | the layout each cell is checked in: tap_1, the cell, tap_1 abutted | tap_1, cell, tap_1 | none | make signoff | - | built |
| klayout sheet | the deck runs once on every cell-between-taps stacked apart; each marker goes to its cell; a marker outside every cell fails the sheet | 0 | markers | make signoff; tests/test_signoff_fail_closed.py | - | built |
| sheet gap | spacing of the units of the sheet | 10.0 | um | make signoff | py:src/cellaudit/signoff/arrays.py:SHEET_GAP | built |
| array | both decks on the abutment array: every second row mirrored, rows padded with taps | 0 | errors | make signoff; tests/test_signoff_runner.py | - | built |
| array placements | the cap on cells placed in the array: under it every ordered pair of cells abuts, over it only each cell with itself and with its neighbours in library order | 4000 | placements | make signoff | - | built |
| array row segments | tap-bounded segments a row | 4 | segments | make signoff | - | built |
| every ordered pair | both decks on every ordered pair of our cells side by side (the audit's abutment check covers every pair geometrically, section 7.2) | none | none | - | - | not built |

### 6.4 LVS

Each cell is extracted by Magic from its GDS alone (ports from its pin shapes and labels) and
compared by netgen with the kit's setup against its hand-written schematic, by position as well as
by name: both netlists sit in a wrapper whose nets carry the declared port order. The tolerances
are read from the kit's netgen setup at run time, never typed.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| result | netgen's final result "Circuits match uniquely" and no property errors anywhere in the report; a report without a final result fails the cell | match | none | make signoff | - | built |
| ports | ports compared by position in the declared order and by name; a port set other than the declared one, or devices on one side only, fail before netgen runs | position, name | none | make signoff; tests/test_signoff_empty.py | - | built |
| nfet_01v8 w | relative W tolerance of sky130_fd_pr__nfet_01v8 | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__nfet_01v8:w | built |
| nfet_01v8 l | relative L tolerance of sky130_fd_pr__nfet_01v8 | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__nfet_01v8:l | built |
| pfet_01v8 w | relative W tolerance of sky130_fd_pr__pfet_01v8 | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__pfet_01v8:w | built |
| pfet_01v8 l | relative L tolerance of sky130_fd_pr__pfet_01v8 | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__pfet_01v8:l | built |
| pfet_01v8_hvt w | relative W tolerance of sky130_fd_pr__pfet_01v8_hvt | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__pfet_01v8_hvt:w | built |
| pfet_01v8_hvt l | relative L tolerance of sky130_fd_pr__pfet_01v8_hvt | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__pfet_01v8_hvt:l | built |
| pfet_01v8_lvt w | relative W tolerance of sky130_fd_pr__pfet_01v8_lvt | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__pfet_01v8_lvt:w | built |
| pfet_01v8_lvt l | relative L tolerance of sky130_fd_pr__pfet_01v8_lvt | 0.01 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__pfet_01v8_lvt:l | built |
| diode_pw2nd_05v5 area | relative area tolerance of sky130_fd_pr__diode_pw2nd_05v5 | 0.02 | fraction | make signoff; tests/test_lvs_damage.py | netgen:sky130_fd_pr__diode_pw2nd_05v5:area | built |
| damage past | the damaged copies scale one merged device by 1 plus and minus this multiple of its tolerance: each must fail | 1.1 | tolerances | tests/test_lvs_damage.py | py:tests/test_lvs_damage.py:PAST | built |
| damage inside | the controls scale it by 1 plus and minus this multiple: each must match | 0.9 | tolerances | tests/test_lvs_damage.py | py:tests/test_lvs_damage.py:INSIDE | built |
| cdl view | every cell's extracted netlist against lib/splitclock_sc12t.cdl, by position and name | match | none | tests/test_views.py | - | built |

### 6.5 Function test of the extracted netlist

Static cells: every output at the end of every step of the input walk (every one-input change in
both directions; for registers capture, hold and asynchronous controls) against the Verilog model
under Icarus. DSCRL cells: the 4-phase power-clock bench of "A New Type of Power Clock for DSCRL
Adiabatic Circuit" (Luo et al., 2002), section 2, every input value entered from both output values,
at the DSCRL operating point of section 3 (its VDL), part length 3.8 t signoff and load 3.8 function
test load; the pass mark is the stated swing of 3.3 in every evaluation cycle. Cells without logic
(fill, tap, decap, diode) get the stated supply test at the typical corner only.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| static corners | model sections of the static function test (each the named corner section 4 gives it) | tt, ss | none | make signoff; tests/test_static_func.py | - | built |
| static high | an output the model says is 1 is at least this fraction of the supply | 0.9 | fraction | make signoff | py:src/cellaudit/char/static_func.py:HIGH_FRAC | built |
| static low | an output the model says is 0 is at most this fraction of the supply | 0.1 | fraction | make signoff | py:src/cellaudit/char/static_func.py:LOW_FRAC | built |
| static step | each input step held this long, outputs sampled at its end | 2e-9 | s | make signoff | py:src/cellaudit/char/static_func.py:HOLD | built |
| static edge | input edge, 0 to 100 % | 50e-12 | s | make signoff | py:src/cellaudit/char/static_func.py:EDGE | built |
| static load | load on each output | 5e-15 | F | make signoff | py:src/cellaudit/char/static_func.py:FUNC_LOAD_F | built |
| no leakage | supply current at DC of fill, tap, decap, and a diode's reverse current, at most | 1e-9 | A | make signoff | py:src/cellaudit/char/static_func.py:NO_LEAK_A | built |
| decap | VPWR-VGND capacitance at 1 MHz of a decap, at least, per gate finger | 0.5 | fF | make signoff | py:src/cellaudit/char/static_func.py:DECAP_MIN_FF_PER_GATE | built |
| diode forward bias | forward bias of the antenna-diode test | 0.8 | V | make signoff | py:src/cellaudit/char/static_func.py:DIODE_FWD_V | built |
| diode on | forward current at that bias, at least | 1e-6 | A | make signoff | py:src/cellaudit/char/static_func.py:DIODE_ON_A | built |
| dscrl corners | model sections of the DSCRL function test | tt, ss | none | make signoff; make dscrl-rc; tests/test_dscrl_rc.py | py:src/cellaudit/char/dscrl_rc.py:CORNERS | built |

### 6.6 Extraction

One Magic run per cell and GDS (src/cellaudit/signoff/extraction.py, Magic's script in
src/cellaudit/tools/magic.py) gives three netlists from the same .ext: the LVS netlist
(`ext2spice lvs`), the plain C netlist (every capacitance once, no resistance) and the RC netlist
the function test and the characterisation simulate, ports in the declared order. They are kept
in build/extract/<cell>/<key>, the key made of the GDS (time stamps zeroed), the declared port
order, Magic's version and the source of the extraction and its SPICE reader; sign-off, `make
liberty`, the sweeps, the benches and the tests read them from there, so a build extracts each
cell once (`cellaudit signoff` prints how many it ran and read back). The blocks run the same
Magic script on their merged GDS: the LVS netlist, and for the energy of a mapped block the plain
C netlist.

Each capacitance is counted once. Magic 8.3.629's extresist spreads each split net's coupling
capacitance over the net's subnodes as capacitance to the substrate; ext2spice (`extresist on`)
then keeps the coupling capacitors of a net that keeps its name, counted twice, and drops the
substrate capacitance and the coupling capacitors of a net whose name no subnode keeps (Magic's
tracker, issue 550: inv_1 Y, 0.254 fF coupling and 0.217 fF to the substrate in the plain
netlist, 0.254 fF and 0.471 fF in Magic's RC netlist). No option of extresist or ext2spice and no
order of the commands avoids it, so the RC netlist is made from Magic's two outputs of the same
.ext: the resistors of extresist's netlist; its devices with the plain netlist's parameters
(extresist writes as = ps = 0 for a device whose source and drain are one net); every capacitor of
the plain netlist once: a net's capacitance to the substrate spread over its subnodes in the
shares extresist gave them (by layout area; a negative share taken as 0), and a coupling capacitor
between the two nets' named nodes (the label, where Magic keeps it) or, for a net no subnode of
which keeps its name, the subnode with the largest share. The coupling is not spread along the
wires: Magic gives no place for it.

Magic runs the same way every time (address randomisation off with setarch -R, an environment of
its own, the GDS copied into a scratch folder of one path length): its hash tables follow its heap
addresses, and extresist's capacitance shares otherwise moved in their last digit from run to run,
enough to move a regenerated Liberty number by 0.28 % (dlclkp_1's internal energy at the largest
load). One GDS gives the same netlists byte for byte wherever it is extracted.

Nothing is joined by a label: the script runs `extract unique` after `extract do local`, so two
pieces of one label that the layout does not connect come out as two nets (X and X_uq0), never
joined by name in the netlists; sign-off fails such a cell, naming the pin.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| cthresh | ext2spice capacitance threshold: every capacitance written | 0 | fF | make signoff | - | built |
| rthresh | ext2spice resistance threshold: every resistance written | 0 | ohm | make signoff | - | built |
| extresist tolerance | Magic extresist tolerance | 10 | none | make signoff | - | built |
| per-net check | every cell with devices, every net: its total capacitance in the RC netlist (to the substrate plus each coupling once) against the plain netlist's, relative; a capacitor within one net, a resistor joining two nets or a name used twice is an error | 0.01 | fraction | make signoff; tests/test_extraction.py | py:src/cellaudit/signoff/extraction.py:NET_C_TOLERANCE | built |
| devices | every device of the RC netlist on the nets and with the parameters (w, l, ad, as, pd, ps) of its twin in the plain netlist | exact | none | make signoff; tests/test_extraction.py | - | built |
| capacitance once | the RC netlist against a plain Magic extraction run by the test itself: per net, capacitance to the substrate and coupling each within the per-net check's fraction (inv_1, dscrl_buf, dfxtp_1) | 0.01 | fraction | tests/test_extraction.py::test_rc_netlist_equals_an_independent_plain_extraction | - | built |
| split pin | pieces of one label the layout does not connect, in the extracted netlist: a cell holding one fails, naming the pin | 0 | labels | make signoff; tests/test_split_pins.py | - | built |
| one extraction | Magic runs a cell's extraction once a build; a changed GDS is a new key | 1 | runs | make signoff; tests/test_extraction.py::test_one_magic_run_per_cell_and_build | - | built |
| reproducible | one GDS extracted in folders of other path lengths and under another environment: the three netlists byte for byte | exact | none | tests/test_extraction.py::test_one_gds_extracts_byte_for_byte_wherever_it_runs | - | built |

### 6.7 LEF, Verilog and netlist views

The committed views are regenerated in pytest and must equal the files in lib/.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| lef | lib/splitclock_sc12t.lef equals a fresh `cellaudit build`, byte for byte | exact | none | tests/test_foundation.py::test_committed_lef_and_verilog_equal_regenerated | - | built |
| verilog | lib/splitclock_sc12t.v equals a fresh build, byte for byte | exact | none | tests/test_foundation.py::test_committed_lef_and_verilog_equal_regenerated | - | built |
| cdl and spice | lib/splitclock_sc12t.cdl and .spice equal a fresh generation from the schematics, byte for byte | exact | none | tests/test_views.py::test_netlist_views_equal_a_fresh_generation | - | built |
| antenna areas | every signal pin's LEF ANTENNAGATEAREA and ANTENNADIFFAREA against the areas traced in its GDS | 1e-3 | um2 | tests/test_views.py::test_lef_antenna_areas_equal_the_layout | py:src/cellaudit/views/antenna.py:TOL_UM2 | built |
| port order | LEF, Verilog, every shipped Liberty, CDL and SPICE list each cell's ports in the declared order | exact | none | tests/test_views.py::test_every_view_lists_the_ports_in_the_declared_order | - | built |

### 6.8 Liberty

CI regenerates a sample of (cell, corner) pairs without the cache and checks every other pair by
its input key; every cell with timing groups re-simulates one arc at one table point against the
committed table (arc resim, src/cellaudit/char/resim.py, `make resim` or `cellaudit resim`; the
table of every cell goes to build/resim/arcs.md). A full regeneration of every cell at every
shipped corner is `make liberty`, not CI (section 9, liberty regenerated in ci).

The arc resim rule, fixed over the library's cells whose model has arcs, sorted by full name
(position n; k shipped corners): corner `n mod k` of the shipped corners in the order of
tech/sky130/operating_points.yaml; arc `(n div k) mod (arcs)` of the cell's arcs from its model,
sorted by (output, related pin, when): a combinational cell's every (output, input, when) of its
function, a register's or latch's clock to each output (rising_edge), the clock gate's CLK to GCLK
(combinational), a DSCRL cell's PCL to X and to X_N (rising_edge for the rise tables,
falling_edge for the fall tables); point: slew index `1 + n mod 4` and load index
`1 + (n div 4) mod 4` for a static cell, load index `1 + n mod 5` at the one PCL slew for a DSCRL
cell. The arc is read by (output, related pin, when, timing_type); the fresh deck is the engine's
(char/static_char.py with only that arc and point, char/static_seq.py's timing deck at that point,
char/dscrl_bench.py at that load) at the table's own slew and load. The deviation is the
difference of the fresh value and the table's, over the table's, both taken positive. A cell the
rule cannot check fails with one line naming the cell, corner and arc.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| liberty rel | each sample cell group (and the typical corner's header) equals a fresh characterisation: text equal, every number within the larger of this fraction of the larger value and the absolute bound below | 1e-3 | fraction | tests/test_liberty.py::test_committed_liberty_equals_regenerated | - | built |
| liberty abs | the absolute bound of that comparison | 1e-9 | liberty units | tests/test_liberty.py::test_committed_liberty_equals_regenerated | - | built |
| leakage abs | leakage values compared within this as well (a register's transient-window leakage moves with the extraction) | 5e-4 | nW | tests/test_liberty.py::test_committed_liberty_equals_regenerated | py:tests/test_liberty.py:LEAK_ABS_NW | built |
| sample | the cells regenerated, each at the typical corner and two more shipped corners, every shipped corner for at least two cells | inv_1, xor2_1, dfrtp_1, dlclkp_1, conb_1, decap_4, tap_1, diode_2, dscrl_buf, dscrl_xor2 | none | tests/test_liberty.py | - | built |
| input key | every cell of every committed Liberty carries the key of its current GDS, schematic, function, corner, characteriser and tools | exact | none | tests/test_liberty.py::test_every_committed_cell_was_made_from_the_current_inputs | - | built |
| arc resim | every cell with timing groups (static and DSCRL): cell_rise, cell_fall, rise_transition, fall_transition of the rule's arc at the rule's point against a fresh deck, deviation relative to the table | 0.10 | fraction | tests/test_resim.py::test_every_cell_resimulates_within_the_tolerance | py:src/cellaudit/char/resim.py:TOLERANCE | built |
| dscrl energy resim | per DSCRL cell, E_PCH and E_PCL at the rule's load against the same fresh deck, deviation relative to the table | 0.01 | fraction | tests/test_resim.py::test_every_cell_resimulates_within_the_tolerance | py:src/cellaudit/char/resim.py:ENERGY_TOLERANCE | built |
| arc resim corners | every shipped corner is the corner of at least this many cells | 10 | cells | tests/test_resim.py::test_every_shipped_corner_is_used_by_at_least_ten_cells | - | built |
| arc resim cost | the whole gate, two ngspice runs at a time, on the extraction sign-off made (89 cells: 65 combinational, 10 sequential, 14 DSCRL); measured in the fresh-clone `CI=true taskset -c 0,1 bash .ci/run` of 7cbd675 on 2026-12-18 (137.3 s wall beside the background characterisation, 140.2 CPU-s in build/pytest.xml, 133.2 of them ngspice's) and by `make resim JOBS=2` alone on the same tree (64.2 s wall, 116.8 CPU-s of ngspice) | 140 | CPU-s | tests/test_resim.py (fixture gate) | - | built |

### 6.9 Kit XOR

No cell of ours may equal a sky130_fd_sc_hd cell: each is XORed with every kit cell of the same
width, both at their origin.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| layers | the layers XORed | diff, poly, li1, met1 | none | make signoff; tests/test_kit_xor.py | py:src/cellaudit/signoff/kit_xor.py:LAYERS | built |
| same width | a kit cell is a peer when its LEF width is within this of our cell's prBoundary width | 1e-6 | um | make signoff | - | built |
| equal | a cell whose smallest XOR area over the four layers is this fails the library; the smallest area and its kit cell are reported | 0 | um2 | make signoff; tests/test_kit_xor.py | - | built |

### 6.10 DSCRL energy agreements

One DSCRL bench gives every committed energy; the reports and the Liberty must agree wherever two
of them hold the same cell, T and load.

| gate | checks | value | unit | runs in | held by | status |
|---|---|---|---|---|---|---|
| reports and liberty | E_PCH and E_PCL of reports/cl_sweep.csv, reports/phase2_energy.csv, reports/datasheet.md and the session's fresh typical DSCRL Liberty, for every (cell, T, CL) two or more hold: spread relative to the smaller | 0.01 | fraction | tests/test_dscrl_energy_agreement.py::test_reports_and_liberty_agree_to_1_percent | py:tests/test_dscrl_energy_agreement.py:TOL | built |
| report_power | OpenSTA report_power of a DSCRL pipeline against the energy its Liberty tables give, relative | 1e-3 | fraction | tests/test_dscrl_liberty.py::test_report_power_is_the_tables_energy_at_the_loads_and_halved_e_pch_shows | - | built |

### 6.11 Damaged copies CI must catch

Each row is a copy with one planted fault (or a tool that lies) and the gate that must turn red;
all run in `make test` (the damaged geometry of the audit is section 7's). The LVS table of every
cell's damaged copies is written to build/lvs_damage/table.md.

| fault | gate | test | held by | status |
|---|---|---|---|---|
| w or l past tolerance | LVS fails one merged device's W (first, third, ... cell of each kind) or L (the others) scaled just past the netgen tolerance, both directions, every cell with devices; just inside must match | tests/test_lvs_damage.py::test_lvs_fails_every_damaged_copy_and_passes_the_controls | - | built |
| diode area past tolerance | LVS fails the antenna diode's area scaled just past its tolerance | tests/test_lvs_damage.py::test_lvs_fails_every_damaged_copy_and_passes_the_controls | - | built |
| ports swapped in subckt line | LVS fails two ports swapped in the .subckt line, of the schematic and of the extracted netlist, every cell (input with output; else two outputs; else two power ports) | tests/test_lvs_damage.py::test_lvs_fails_every_damaged_copy_and_passes_the_controls | - | built |
| device-less ports | LVS of a device-less cell fails its ports reordered, a port lost, a device the schematic lacks | tests/test_signoff_empty.py::test_device_less_cell_by_position | - | built |
| fill body label missing | LVS fails fill_1 without its VPB label | tests/test_signoff_empty.py::test_fill_lvs_catches_a_missing_body_label | - | built |
| signal pin shape missing | sign-off LVS fails inv_1 without pin A's pin shape, DRC stays clean | tests/test_pin_views.py::test_signoff_lvs_fails_when_a_signal_pin_shape_is_missing | - | built |
| body pin shape missing | LVS fails inv_1 without its VNB pwell or VPB nwell pin shape | tests/test_pin_views.py::test_body_pin_shape_missing_fails_lvs_from_gds_alone | - | built |
| our inv gate contact | LVS fails our inv_1 without its gate contact | tests/test_signoff_tools.py::test_our_inv_gate_contact_removed_is_lvs_mismatch | - | built |
| kit inv gate contact | LVS fails the kit inv_1 without its gate contact | tests/test_signoff_tools.py::test_gate_contact_removed_is_lvs_mismatch | - | built |
| diode wrong area | LVS fails a schematic stating another diode area | tests/test_signoff_tools.py::test_our_diode_extracts_in_um_and_a_wrong_area_fails_lvs | - | built |
| cdl terminals swapped | LVS against the CDL fails buf_1 with gate and drain of its output NMOS swapped | tests/test_views.py::test_damaged_cdl_is_caught | - | built |
| no setup tolerances | LVS refuses a netgen setup without tolerances | tests/test_signoff_tools.py::test_setup_without_tolerances_is_an_error | - | built |
| li1 spacing cut | Magic DRC and the KLayout deck both fail two li1 shapes one grid step below li.3; at li.3 both are clean | tests/test_signoff_tools.py::test_li1_spacing_cut_caught_by_both_drcs | - | built |
| renamed damaged cells | sign-off of a renamed inv_1 copy without gate contact fails LVS; one with an li1 sliver below li.3 fails both DRCs and the array; the clean cells pass | tests/test_signoff_runner.py::test_runner_summary_and_damaged_cells | - | built |
| tool crash | a crashing KLayout and a missing schematic each fail their step and cell, the other steps run | tests/test_signoff_runner.py::test_runner_records_tool_failure_and_goes_on | - | built |
| silent tool | a Magic or KLayout that exits clean without output is an error, never 0 errors | tests/test_signoff_tools.py::test_silent_tool_output_is_an_error | - | built |
| tool exit code | a Magic exiting with a signal-like code is an error | tests/test_signoff_tools.py::test_crash_is_reported | - | built |
| drc count unread | a Magic DRC count that is empty, not a number or missing, or a rule line that does not parse, fails the cell | tests/test_signoff_fail_closed.py::test_magic_drc_count_not_read_fails_the_cell | - | built |
| lvs without result | a netgen report cut before its final result, or none, fails the cell | tests/test_signoff_fail_closed.py::test_netgen_report_without_result_fails_the_cell | - | built |
| lvs truncated match | a cut report still holding the inner cell's match is no pass | tests/test_signoff_fail_closed.py::test_netgen_truncated_report_still_looks_like_a_match | - | built |
| klayout report missing | a deck that writes no report, a report that is not XML or no report database fails the cell | tests/test_signoff_fail_closed.py::test_klayout_without_report_fails_the_cell | - | built |
| sheet report missing | the same on the sheet fails the sheet, every cell on it and the array | tests/test_signoff_fail_closed.py::test_klayout_sheet_without_report_fails_sheet_and_every_cell | - | built |
| rc netlist refused | an RC netlist with an unknown model, an unclosed subckt, a garbage line or a bad value fails the function test | tests/test_signoff_fail_closed.py::test_rc_netlist_ngspice_refuses_fails_the_cell | - | built |
| rc line ignored | a parasitic line ngspice ignores fails the function test | tests/test_signoff_fail_closed.py::test_rc_netlist_line_ngspice_ignores_fails_the_cell | - | built |
| function test unfinished | an ngspice that prints nothing, stops part way or is killed fails the cell | tests/test_signoff_fail_closed.py::test_function_test_not_finished_fails_the_cell | - | built |
| function test timeout | an ngspice killed by the timeout fails the cell | tests/test_signoff_fail_closed.py::test_function_test_killed_by_timeout_fails_the_cell | - | built |
| cell without gds | a library cell without its GDS is an error entry | tests/test_signoff_fail_closed.py::test_library_cell_without_gds_is_an_error_entry | - | built |
| gds without cell.yaml | a GDS without its cell.yaml is an error entry | tests/test_signoff_fail_closed.py::test_gds_without_cell_yaml_is_an_error_entry | - | built |
| cell.yaml removed | a cell signed off without its cell.yaml fails after its DRC | tests/test_signoff_fail_closed.py::test_signoff_cell_without_cell_yaml_fails_the_cell | - | built |
| net capacitance doubled | sign-off's per-net check fails nand2_1 with every capacitor of net Y doubled in its RC netlist | tests/test_extraction.py::test_one_net_doubled_is_caught | - | built |
| coupling capacitor dropped | the per-net check fails nand2_1 without its largest coupling capacitor, naming both nets | tests/test_extraction.py::test_one_coupling_capacitor_dropped_is_caught | - | built |
| one net just past | the per-net check fails net Y of nand2_1 alone with 1.02 times the fraction more or less capacitance, and passes every net at 0.98 times it | tests/test_extraction.py::test_one_net_just_past_the_limit_fails_alone | - | built |
| rc device changed | the per-net check fails an RC netlist whose device differs from the plain netlist's | tests/test_extraction.py::test_devices_differing_from_the_plain_netlist_are_caught | - | built |
| rc netlist garbled | an unparsed line, a resistor joining two nets, a capacitor within one net, a name used twice or no .ends is an error naming the file; a missing plain netlist fails the cell | tests/test_extraction.py::test_garbled_rc_netlist_is_an_error_naming_the_file | - | built |
| only contact of a pin removed | every contact that alone joins two labelled pieces of one pin (listed from the layout, tests/only_links.py: 107 mcons in 79 cells), removed on a copy, fails the extraction naming the pin | tests/test_split_pins.py::test_each_only_link_removed_fails_naming_the_pin | - | built |
| split pin in sign-off | sign-off fails clkbuf_2 without the mcon between X's li1 and met1, naming pin X | tests/test_extraction.py::test_split_pin_fails_signoff_naming_the_pin | - | built |
| split pin in the characterisation | make liberty's extraction step refuses the same clkbuf_2, naming the cell and its extracted ports | tests/test_extraction.py::test_characterisation_refuses_a_split_pin | - | built |
| inner node cut | static function test fails buf_1 extracted with its inner node's gate contacts removed | tests/test_static_func.py::test_buf_passes_and_cut_inner_node_fails | - | built |
| filler supply short | supply test fails fill_2 with an li1 strap from VGND to VPWR | tests/test_static_func.py::test_filler_supply_short_fails | - | built |
| nand2 gates crossed | static function test fails nand2_1 with A and B crossed between its networks | tests/test_static_func.py::test_nand2_schematic_passes_and_crossed_gates_fail | - | built |
| dff clocks swapped | static function test fails dfxtp_1 with its clock phases swapped | tests/test_static_func.py::test_flip_flop_passes_tt_ss_and_swapped_clocks_fail | - | built |
| diode reversed | supply test fails a reversed antenna diode | tests/test_static_func.py::test_diode_passes_and_reversed_diode_fails | - | built |
| netlist port missing | static function test fails a netlist without one port | tests/test_static_func.py::test_netlist_missing_a_port_fails | - | built |
| and2 node b cut | DSCRL function test fails dscrl_and2's RC netlist with node B cut | tests/test_dscrl_rc.py::test_and2_rc_passes_and_node_b_cut_fails | - | built |
| xor2 node b cut | the same for dscrl_xor2 at ss | tests/test_dscrl_rc.py::test_xor2_rc_ss_passes_and_node_b_cut_fails | - | built |
| mux2 select swapped | DSCRL function test fails dscrl_mux2 with S and S_N exchanged inside the cell | tests/test_dscrl_rc.py::test_mux2_rc_passes_and_select_rails_swapped_fails | - | built |
| runner damaged dscrl | sign-off fails dscrl_buf whose RC netlist has node B cut | tests/test_dscrl_rc.py::test_runner_records_rc_function_and_fails_a_damaged_cell | - | built |
| wrong logic key | a logic key that disagrees with the Verilog model is refused | tests/test_dscrl_rc.py::test_verilog_model_is_the_reference_and_a_wrong_logic_key_is_refused | - | built |
| buffer node b cut | DSCRL bench fails the buffer schematic with node B cut | tests/test_dscrl_sim.py::test_function_tt_passes_and_cut_node_b_fails | - | built |
| inverse truth function | DSCRL bench fails every check against the inverse function | tests/test_dscrl_sim.py::test_function_ss_passes_and_wrong_truth_function_fails | - | built |
| failing sweep point | the VDL choice drops a VDL whose sweep point fails | tests/test_dscrl_sim.py::test_vtn_body_effect_and_vdl_choice | - | built |
| abrupt clock | the adiabatic energy bound fails a near-abrupt power clock | tests/test_dscrl_sim.py::test_energy_is_adiabatic_and_abrupt_clock_is_caught | - | built |
| margin without candidate | one condition passing no VDL leaves no margin candidate | tests/test_dscrl_sim.py::test_margin_candidates_pass_every_condition_highest_first | - | built |
| gate area divided | the antenna check fails a LEF copy with one ANTENNAGATEAREA divided by ten | tests/test_views.py::test_gate_area_divided_by_ten_is_caught | - | built |
| verilog ports reordered | the port-order check names nand2_1 with two ports exchanged, and no other cell | tests/test_views.py::test_a_view_out_of_order_is_caught | - | built |
| dscrl model damaged | Icarus checks fail DSCRL models without return to zero, transparent, combinational, X_N not the complement, no x on invalid input | tests/test_verilog_models.py::test_damaged_models_fail | - | built |
| wrong function | a21oi_1 with another function differs from its kit peer's | tests/test_cell_models.py::test_wrong_function_differs_from_the_kit | - | built |
| sequential spec damaged | register models without their reset, level- instead of edge-triggered, with the enable ignored fail their sequences | tests/test_cell_models.py::test_damaged_sequential_specs_fail | - | built |
| liberty numbers damaged | the sample comparison fails a Liberty copy with inv_1 or xor2_1 leakage x10, inv_1 delay halved, dfrtp_1 setup halved | tests/test_liberty.py::test_damaged_copy_is_caught | - | built |
| input key changed | the input-key check names a cell whose key changed | tests/test_liberty.py::test_a_changed_input_key_is_caught | - | built |
| dscrl input limit lowered | a DSCRL input max_transition below the library's largest DSCRL output max_transition is caught | tests/test_liberty.py::test_dscrl_input_limit_is_the_librarys | - | built |
| thin sample | a sample leaving a shipped corner with fewer than two cells is refused | tests/test_liberty.py::test_a_sample_that_leaves_a_corner_thin_is_refused | - | built |
| arc table just past the tolerance | arc resim fails inv_1, dfxtp_1 and dscrl_buf_1, each alone, with its picked cell_rise table scaled to sit 0.105 below and 0.105 above its fresh value; at 0.095 on either side every cell passes | tests/test_resim.py::test_a_delay_table_scaled_just_past_the_tolerance_is_caught | - | built |
| arc rise and fall exchanged | arc resim fails the one cell whose picked arc has cell_rise and cell_fall exchanged (the picked arc whose two delays differ most, by more than 25 %) | tests/test_resim.py::test_rise_and_fall_exchanged_are_caught | - | built |
| register arc retyped | arc resim fails dfxtp_1 with its clock-to-output timing_type falling_edge in place of rising_edge, as an arc the Liberty lacks | tests/test_resim.py::test_a_register_arc_retyped_falling_edge_is_caught | - | built |
| dscrl energy just past the tolerance | arc resim fails dscrl_buf_1 alone with its E_PCL at the picked load set 0.0105 below and 0.0105 above its fresh value; at 0.0095 on either side every cell passes | tests/test_resim.py::test_a_dscrl_energy_just_past_its_tolerance_is_caught | - | built |
| dscrl e_pcl halved | arc resim fails dscrl_buf_1's E_PCL halved at the picked load, its delays, transitions and E_PCH still agree | tests/test_resim.py::test_a_halved_dscrl_energy_is_caught | - | built |
| arc slew axis moved | arc resim fails inv_1 whose picked arc's slew at the point moved by 1 % | tests/test_resim.py::test_a_moved_slew_axis_is_caught | - | built |
| arc resim fail closed | a LEF cell missing from a Liberty, a Liberty cut short, a deck ngspice refuses (a transistor line cut), a measure with no crossing (inv_1's transistors moved off A), a missing Liberty file: one line each naming the cell, corner and arc (the file for the command) | tests/test_resim.py::test_a_lef_cell_missing_from_the_liberty_fails, tests/test_resim.py::test_a_liberty_that_does_not_parse_fails_every_pick_of_its_corner, tests/test_resim.py::test_a_deck_ngspice_refuses_fails_with_one_line, tests/test_resim.py::test_a_measure_that_never_triggers_fails_with_one_line, tests/test_resim.py::test_the_command_refuses_a_missing_liberty_with_one_line | - | built |
| dscrl e_pch halved | report_power of the DSCRL pipeline shows E_PCH halved in one cell | tests/test_dscrl_liberty.py::test_report_power_is_the_tables_energy_at_the_loads_and_halved_e_pch_shows | - | built |
| dscrl limits removed | OpenSTA finds slew violations without the DSCRL max_transition and unconstrained DSCRL inputs without the setup/hold arcs | tests/test_dscrl_liberty.py::test_damaged_libraries_are_caught_by_sta | - | built |
| input pattern changed | the energy agreement fails the DSCRL bench with another input pattern | tests/test_dscrl_energy_agreement.py::test_a_changed_input_pattern_is_caught | - | built |
| register frame too short | the sequential characteriser refuses a frame too short at a slow corner, naming cell, corner and arc | tests/test_seq_char.py::test_the_frame_of_a_slow_corner_stretches_until_the_register_switches_as_in_a_long_frame | - | built |
| inv_8 two fingers | the sizing bench fails inv_8 with two fingers instead of eight against its hd peer | tests/test_sizing.py::test_inv_8_within_and_two_finger_copy_slow | - | built |
| kit cell renamed | the kit XOR fails a kit inv_1 renamed into our library | tests/test_kit_xor.py::test_renamed_kit_cell_is_caught | - | built |
| rail narrowed | the audit's grid check fails inv_1 with its VPWR rail narrower than the template's | tests/test_foundation.py::test_rail_narrowed_below_template_width_fails | - | built |
| pch1 pch2 short | the power-clock check of the routed allcells block fails PCH1 shorted to PCH2 | tests/test_blocks.py::test_pclk_short_pch1_pch2_is_caught | - | built |
| pcl1 rail short | the same fails PCL1 shorted to a rail | tests/test_blocks.py::test_pclk_short_to_rail_is_caught | - | built |
| pcl1 open | the same fails PCL1 opened | tests/test_blocks.py::test_pclk_open_is_caught | - | built |
| block drc and lvs damaged | the routed allcells block fails both DRCs with two met1 strips closer than m1.2, and LVS with one dual-rail input's rails swapped in the schematic | tests/test_blocks.py::test_allcells_signoff_and_damaged_copies | - | built |
| adder operand rails swapped | ngspice on the extracted adder4 fails exactly the outputs the swap of a_0's rails changes | tests/test_adder_spice.py::test_swapped_operand_rails_fail | - | built |
| adder e_pch halved | report_power of the routed adder4 leaves its agreement with ngspice (section 8) with E_PCH halved in every DSCRL cell | tests/test_adder_spice.py::test_report_power_within_15_percent_of_ngspice_and_halved_energy_is_caught | - | built |
| register input moved | the co-simulation of counter16 against its RTL fails one register's D moved to another's | tests/test_real_blocks.py::test_flop_input_moved_caught_by_cosimulation | - | built |
| wire cut | LVS of gcd's merged GDS fails a routed wire cut | tests/test_real_blocks.py::test_cut_wire_in_merged_gds_caught_by_lvs | - | built |
| connection moved | equivalence fails a cell input moved to another net | tests/test_real_blocks.py::test_moved_connection_caught_by_equivalence | - | built |
| clock too fast | STA fails gcd with a far too fast clock | tests/test_real_blocks.py::test_too_fast_clock_caught_by_sta | - | built |
| hd adder wrong expectation | the hd adder's simulation fails a flipped expected output, on that output alone | tests/test_dscrl_map_energy.py::test_hd_adder_through_orfs | - | built |
| undersized driver | the mapper's overload check names a driver put back to drive 1 | tests/test_dscrl_map.py::test_overload_check_catches_undersized_driver | - | built |
| gate rails swapped | the mapper's self-check fails a gate's X and X_N swapped | tests/test_dscrl_map.py::test_gate_rails_swapped_fails_selfcheck | - | built |
| buffer removed | the phase check fails a removed level buffer | tests/test_dscrl_map.py::test_buffer_removed_fails_phase_check | - | built |
| phase moved | the phase check fails a gate on mixed or moved phases | tests/test_dscrl_map.py::test_phase_check_other_damage | - | built |
| power clock damaged | the clock validation fails PCL moved, PCH late, PCH never low | tests/test_clocks.py::test_validate_catches_damaged_clocks | - | built |
| node probes swapped | the node-charge measurement refuses node A and node B exchanged | tests/test_phase2.py::test_probes_on_the_wrong_nodes_are_refused | - | built |
| placement edited | placements-check reports a committed placement the search does not find, exit 1, nothing written | tests/test_placements.py::test_check_reports_a_committed_placement_the_search_does_not_find | - | built |
| placement garbled | a garbled placement.yaml is refused in one line naming it; `cellaudit build` exits 2 | tests/test_placements.py::test_a_garbled_placement_is_refused_in_one_line_naming_the_file | - | built |
| placement misfit | a placement that does not fit the schematic is refused | tests/test_placements.py::test_a_placement_that_does_not_fit_the_schematic_is_refused | - | built |
| placement narrower | a placement narrower than cell.yaml physical.sites is refused | tests/test_placements.py::test_a_placement_narrower_than_the_stated_physical_width_is_refused | - | built |
| placement unroutable | a placement that no longer routes names the make target | tests/test_placements.py::test_a_placement_that_no_longer_routes_names_the_make_target | - | built |
| corner without reason | an unshipped corner that does not say why is caught | tests/test_corners.py::test_an_unshipped_corner_without_a_reason_is_caught | - | built |
| sample on unshipped corner | a CI sample naming an unshipped corner is refused | tests/test_corners.py::test_a_sample_on_an_unshipped_corner_is_refused | - | built |
| damaged audit geometry and views | every check of the audit on its damaged synthetic library and views (section 7) | tests/test_audit_kit.py::test_damaged_copy_is_caught | - | built |

## 7 The audit's checks and severities

`cellaudit audit` runs the checks of 7.1 on a library's LEF (read by OpenROAD's odb) and GDS and on its
other views; each finding has a rule ID and a severity, error or warning. The run's exit code is
section 6.2's: findings only when a finding is an error; warnings never fail it.

### 7.1 Checks and the values they read

Our library's site uses the template's conventions (section 1); another site uses its entry of the
template's audit profiles (row heights and site widths always come from the LEF SITE). The rule
tables of 7.2 to 7.10 name each limit as a row of this table or of section 1 (`1.2 rail width`).

| value name | read by | value | unit | held by |
|---|---|---|---|---|
| checks | the checks in report order | abutment, pin_access, grid, wells, lef_vs_gds, pclk_rails, gds_pins, views, liberty | none | py:src/cellaudit/checks/__init__.py:NAMES |
| severities | the severities a finding can have (the report schema's) | error, warning | none | - |
| difftap.3 | abutment (diff, tap) | 0.27 | um | yaml:tech/sky130/rules.yaml:rules.difftap.3 |
| poly.2 | abutment | 0.21 | um | yaml:tech/sky130/rules.yaml:rules.poly.2 |
| li.3 | abutment, pin_access | 0.17 | um | yaml:tech/sky130/rules.yaml:rules.li.3 |
| m1.2 | abutment, pin_access | 0.14 | um | yaml:tech/sky130/rules.yaml:rules.m1.2 |
| m2.2 | abutment, pin_access, pclk_rails | 0.14 | um | yaml:tech/sky130/rules.yaml:rules.m2.2 |
| nwell.1 | wells | 0.84 | um | yaml:tech/sky130/rules.yaml:rules.nwell.1 |
| nwell.2a | abutment | 1.27 | um | yaml:tech/sky130/rules.yaml:rules.nwell.2a |
| LU.2 | wells (and the sign-off array's segments) | 15.0 | um | yaml:tech/sky130/rules.yaml:rules.LU.2 |
| LU.3 | wells (and the sign-off array's segments) | 15.0 | um | yaml:tech/sky130/rules.yaml:rules.LU.3 |
| via.1a | pin_access (the via1 landing of under_met2) | 0.15 | um | yaml:tech/sky130/rules.yaml:rules.via.1a |
| via.4a | pin_access (the via1 landing of under_met2) | 0.055 | um | yaml:tech/sky130/rules.yaml:rules.via.4a |
| unithd tap.max_spacing | wells on sky130_fd_sc_hd and hdll (an assumption: OpenLane's checkerboard tap distance doubled) | 26.0 | um | yaml:tech/sky130/template.yaml:audit_profiles.unithd.tap.max_spacing |
| stub widths | pin_access: the planar stub from a via's top box, in wire widths | 3 | widths | py:src/cellaudit/checks/pin_access.py:STUB_WIDTHS |
| pclk use | pclk_rails: the accepted LEF USE of a power-clock pin | CLOCK | none | py:src/cellaudit/checks/pclk_rails.py:ACCEPTED_USE |
| label-only layers | lef_vs_gds: LEF pin layers the GDS marks by a label only | pwell | none | py:src/cellaudit/checks/lef_vs_gds.py:LABEL_ONLY |
| obs layers | lef_vs_gds: layers whose GDS metal must be LEF pin or OBS | li1, met1, met2 | none | py:src/cellaudit/checks/library.py:CONDUCTORS |
| area tol | views: Liberty area against LEF SIZE | 1e-3 | um2 | py:src/cellaudit/checks/views.py:AREA_TOL |
| absurd | liberty: a delay or transition above this is a unit or export error | 100.0 | ns | py:src/cellaudit/checks/liberty.py:ABSURD_NS |
| ramp follow | liberty: a transition row whose lightest-load value is at least this fraction of the input transition follows the ramp (exempt from monotonic) | 0.9 | fraction | py:src/cellaudit/checks/liberty.py:RAMP_FOLLOW |
| ramp dominated | liberty: a corner inversion where the delay is below this fraction of the input transition is a warning | 0.5 | fraction | py:src/cellaudit/checks/liberty.py:RAMP_DOMINATED |
| corner order | liberty: process corners, slowest first | ss, tt, ff | none | py:src/cellaudit/checks/liberty.py:ORDER |

### 7.2 abutment

Every cell beside every cell, itself included, plain and mirrored, through edge profiles; the
finding goes to the cell whose own shape breaks its half of the rule, one per cell edge and rule.
In `caught by`, `[case]` names the damaged case of a parametrised test (tests/cases/audit/synth.py).

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| difftap.3 | error | diff and tap spacing across the shared edge | 7.1 difftap.3 | none | - |
| poly.2 | error | poly spacing across the edge | 7.1 poly.2 | none | - |
| li.3 | error | li1 spacing across the edge | 7.1 li.3 | none | - |
| m1.2 | error | met1 spacing across the edge | 7.1 m1.2 | none | - |
| m2.2 | error | met2 spacing across the edge | 7.1 m2.2 | none | - |
| nwell.2a | error | n-well spacing across the edge | 7.1 nwell.2a | tests/test_audit_kit.py::test_damaged_copy_is_caught[nwell_cut] | - |
| abut.short | error | two different nets touching across the edge, power-clock bars of two cells included (shared rails and wells merge) | none | tests/test_audit_kit.py::test_damaged_copy_is_caught[li1_at_edge] | - |
| abut.rail | error | the rails continuous through the edge over the rail band | 1.1 rail layer, 1.2 rail width | none | - |
| abut.nwell | error | the n-well continuous through the edge from the n-well edge to the row top | 1.2 nwell edge | tests/test_audit_kit.py::test_damaged_copy_is_caught[nwell_cut] | - |

### 7.3 pin_access

Access points of every signal pin on li1 or met1, generated and validated as OpenROAD's FlexPA
does for a standard-cell pin, counted as it counts them; pins on met2 and above are not evaluated.

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| pin_access.min error | error | access points of a pin, fewer than the limit | 1.4 pin access min error | tests/test_audit_kit.py::test_damaged_copy_is_caught[pin_blocked_all] | - |
| pin_access.min warning | warning | access points of a pin, fewer than the limit | 1.4 pin access min warning | tests/test_audit_kit.py::test_pin_access_counts_blocked_landing | - |
| pin_access.under_met2 | error | a li1 pin all of whose points lie under another net's met2 (a power-clock bar), so no via1 stacks | 7.1 via.1a, 7.1 via.4a | tests/test_audit_kit.py::test_damaged_copy_is_caught[pin_under_pch] | - |

### 7.4 grid

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| grid.mfg | error | GDS vertices, LEF SIZE, pin and OBS rectangles on the manufacturing grid | 1.2 manufacturing grid | none | - |
| site.width | error | cell width a multiple of the LEF SITE width | none | tests/test_audit_kit.py::test_damaged_copy_is_caught[widened] | - |
| site.height | error | cell height equal to the LEF SITE height | none | none | - |
| rails.position | error | VPWR and VGND rail pins cover the rail width centred on the top and bottom edge, across the cell | 1.1 rail layer, 1.2 rail width | tests/test_foundation.py::test_rail_narrowed_below_template_width_fails | - |
| tracks.pin | error | every signal pin on li1, met1 or met2 covers a crossing of tracks or half-tracks | 1.2 track pitch, 1.2 track offset, 1.2 column pitch, 1.2 column offset | none | - |
| tracks.pclk | error | PCH and PCL bars centred on the template's y | 1.2 pch y, 1.2 pcl y | none | - |

### 7.5 wells

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| nwell.continuity | error | the n-well spans the cell edge to edge in a full-width strip at least nwell.1 tall between the n-well edge and its top | 7.1 nwell.1, 1.2 nwell edge | tests/test_audit_kit.py::test_damaged_copy_is_caught[nwell_cut] | - |
| nwell.edge | warning | such a strip exists but the band is notched | 1.2 nwell edge | none | - |
| LU.2 | error | n+ diff within reach of a p-tap: the cell's own, or the library's tap cells at the declared tap pitch; a library without a tap cell fails | 7.1 LU.2, 1.4 tap max spacing | tests/test_audit_kit.py::test_damaged_copy_is_caught[no_tapcell] | - |
| LU.3 | error | p+ diff within reach of an n-tap, the same way | 7.1 LU.3, 1.4 tap max spacing | tests/test_audit_kit.py::test_damaged_copy_is_caught[no_tapcell] | - |

### 7.6 lef_vs_gds

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| size | error | LEF SIZE (with ORIGIN) equal to the GDS prBoundary and areaid.standardc boxes; a GDS with neither fails | none | none | - |
| pin.shape | error | every LEF pin shape covered by GDS drawing on its layer | none | tests/test_audit_kit.py::test_damaged_copy_is_caught[pin_moved] | - |
| pin.label | error | the GDS shape under a LEF pin carries the pin's label; a label-only layer has it | 7.1 label-only layers | none | - |
| pin.layer | warning | a LEF pin layer outside the layer map: not compared | none | none | - |
| label.no_pin | error | every GDS label names a LEF pin | none | none | - |
| obs.coverage | error | all GDS metal on the OBS layers is LEF pin or OBS | 7.1 obs layers | none | - |

### 7.7 pclk_rails

Power-clock pins are those named PCH or PCL (with a phase number); libraries without them pass.

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| pclk.use | error | LEF USE of a power-clock pin | 7.1 pclk use | none | - |
| pclk.layer | error | every shape of a power-clock pin on the power-clock layer, and at least one | 1.1 power-clock layer | none | - |
| pclk.inset | error | the bar inside the cell, inset from its left and right edges | 1.1 power-clock inset rule | none | - |
| pclk.rail | error | the bar over or touching the VPWR/VGND rail footprint | 1.1 rail layer | tests/test_audit_kit.py::test_damaged_copy_is_caught[pcl_on_vpwr] | - |
| pclk.rail_via | error | the bar touching a via or via2 cut on a rail | none | none | - |
| m2.2 | error | a bar within m2.2 of power met2, or two power-clock bars touching or closer | 7.1 m2.2 | none | - |

### 7.8 gds_pins

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| gds_pins.shape | error | a GDS pin-purpose shape over the pin's LEF shapes, on its layer or the metal just above or below; a pin without LEF shapes fails | none | tests/test_audit_kit.py::test_damaged_copy_is_caught[no_pin_shape] | - |
| gds_pins.label | error | a text with the pin's name on such a pin shape or on its LEF shapes | none | tests/test_audit_kit.py::test_damaged_copy_is_caught[pin_unlabelled] | - |

### 7.9 views

The LEF is the reference; the GDS, every Liberty corner, the Verilog and the CDL are compared with
it where given.

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| views.cell | error | a LEF macro missing from a view, a view's cell that is no LEF macro | none | tests/test_audit_views.py::test_damaged_view_is_caught[cdl_missing_cell] | - |
| views.pins | error | pin names (Liberty pins and pg_pins, Verilog ports with power pins, CDL ports) against the LEF's | none | tests/test_audit_views.py::test_damaged_view_is_caught[lib_missing_pin], tests/test_audit_views.py::test_damaged_view_is_caught[verilog_extra_port] | - |
| views.direction | error | signal pin directions (Liberty, Verilog, CDL PININFO) against LEF DIRECTION | none | tests/test_audit_views.py::test_damaged_view_is_caught[lib_direction], tests/test_audit_views.py::test_damaged_view_is_caught[cdl_direction] | - |
| views.use | error | LEF USE CLOCK against Liberty clock; POWER/GROUND against pg_pins and their pg_type polarity | none | tests/test_audit_views.py::test_damaged_view_is_caught[lib_clock] | - |
| views.pg | error | related bias and power/ground pins naming pg_pins of the cell, bias pins of well type present in the LEF | none | tests/test_audit_views.py::test_damaged_view_is_caught[lib_bias] | - |
| views.area | error | Liberty area against LEF width x height; a cell without area fails | 7.1 area tol | tests/test_audit_views.py::test_damaged_view_is_caught[lib_area] | - |

### 7.10 liberty

Delay and transition tables of every corner alone, then across corners. A corner inversion is an
error where the two corners share their temperature and the slower one's voltage is no higher,
otherwise a warning; equal delays count as an inversion.

| rule | severity | compares | limit | caught by | held by |
|---|---|---|---|---|---|
| liberty.value | error | a NaN or infinite value or index, or a value above the plausible bound | 7.1 absurd | tests/test_audit_views.py::test_damaged_view_is_caught[lib_nan], tests/test_audit_views.py::test_damaged_view_is_caught[lib_absurd] | - |
| liberty.index | error | an index grid not strictly increasing, or negative | none | none | - |
| liberty.negative error | error | a negative transition | none | tests/test_audit_views.py::test_damaged_view_is_caught[lib_negative_transition] | - |
| liberty.negative warning | warning | a negative delay | none | none | - |
| liberty.monotonic | error | a delay row, or the transition row of an output that regenerates its edge, falling with load | 7.1 ramp follow | tests/test_audit_views.py::test_damaged_view_is_caught[lib_nonmonotonic] | - |
| liberty.arcs | error | an arc table in one corner and not in another | none | none | - |
| liberty.grid | error | an arc's table on another index grid than the first corner's | none | tests/test_audit_views.py::test_damaged_view_is_caught[lib_grid] | - |
| liberty.corner_order error | error | delays not ordered ss > tt > ff at equal conditions (the slower corner interpolated at the faster's grid points inside its range), same temperature and slower voltage no higher | 7.1 corner order | tests/test_audit_views.py::test_damaged_view_is_caught[lib_corner_order] | - |
| liberty.corner_order warning | warning | the same at another temperature or a higher slower-corner voltage, or where the delay is set by the input ramp | 7.1 ramp dominated | none | - |

## 8 Blocks

Real blocks (8.1 to 8.12) are static designs that OpenROAD-flow-scripts (ORFS) takes to the end on our platform and on sky130hd, signed off by our own sign-off. DSCRL blocks (8.13 to 8.18) are combinational designs mapped onto the DSCRL cells, routed by the plain OpenROAD flow of flow/common and compared with the same design on sky130_fd_sc_hd.

### 8.1 Real blocks: what runs

`make real-blocks` runs each listed block through ORFS and then src/cellaudit/realblock's sign-off; gcd is ORFS's own design read in place, counter16 is designs/real/counter16.v and inv8 is flow/real/src/inv8.v. inv8 has configs for both platforms and signs off when named with `--blocks`, but no make target and no test runs it.

| key | value | unit | held by | status |
|---|---|---|---|---|
| blocks | gcd_sc12t, gcd_hd, counter16_sc12t, counter16_hd | - | mk:mk/real_blocks.mk:REAL_BLOCKS | built |
| every configured block runs | inv8_sc12t and inv8_hd (configured) run by make real-blocks and a test | - | - | not built |
| orfs cores | 2 | - | mk:mk/real_blocks.mk:REAL_CORES | built |
| tool timeout | 3600 | s | mk:mk/real_blocks.mk:REAL_TIMEOUT | built |
| tns end percent | 100 | % | mk:flow/real/common.mk:TNS_END_PERCENT | built |
| metal fill | 0 | - | mk:flow/real/common.mk:USE_FILL | built |

### 8.2 gcd constraints

flow/real/gcd.sdc is ORFS's sky130hd gcd constraint with our period, one file for both platforms. The sign-off reads ORFS's 6_final.sdc, which ORFS's write_sdc makes from it.

| key | value | unit | held by |
|---|---|---|---|
| clock name | core_clock | - | tcl:flow/real/gcd.sdc:clk_name |
| clock port | clk | - | tcl:flow/real/gcd.sdc:clk_port_name |
| period | 12.0 | ns | tcl:flow/real/gcd.sdc:clk_period |
| io fraction | 0.2 | fraction | tcl:flow/real/gcd.sdc:clk_io_pct |
| input delay | 2.4 | ns | - |
| output delay | 2.4 | ns | - |
| input transition | none | - | tcl:flow/real/gcd.sdc:set_input_transition |
| output load | none | - | tcl:flow/real/gcd.sdc:set_load |
| driving cell | none | - | tcl:flow/real/gcd.sdc:set_driving_cell |
| derate | none | - | tcl:flow/real/gcd.sdc:set_timing_derate |
| clock uncertainty | none | - | tcl:flow/real/gcd.sdc:set_clock_uncertainty |

### 8.3 counter16 constraints

flow/real/counter16.sdc serves both platforms. Its clock name and port are written inline in create_clock, not as variables.

| key | value | unit | held by |
|---|---|---|---|
| clock name | core_clock | - | - |
| clock port | clk | - | - |
| period | 10.0 | ns | tcl:flow/real/counter16.sdc:clk_period |
| io fraction | 0.2 | fraction | tcl:flow/real/counter16.sdc:clk_io_pct |
| input delay | 2.0 | ns | - |
| output delay | 2.0 | ns | - |
| input transition | none | - | tcl:flow/real/counter16.sdc:set_input_transition |
| output load | none | - | tcl:flow/real/counter16.sdc:set_load |
| driving cell | none | - | tcl:flow/real/counter16.sdc:set_driving_cell |
| derate | none | - | tcl:flow/real/counter16.sdc:set_timing_derate |
| clock uncertainty | none | - | tcl:flow/real/counter16.sdc:set_clock_uncertainty |

### 8.4 inv8 constraints

inv8 has no clock: one path constraint bounds every input-to-output path.

| key | value | unit | held by |
|---|---|---|---|
| clock | none | - | - |
| max delay | 2.0 | ns | tcl:flow/real/inv8.sdc:set_max_delay |
| clock period | none | ns | tcl:flow/real/inv8.sdc:clk_period |
| input delay | none | - | - |
| output delay | none | - | - |
| input transition | none | - | tcl:flow/real/inv8.sdc:set_input_transition |
| output load | none | - | tcl:flow/real/inv8.sdc:set_load |
| driving cell | none | - | tcl:flow/real/inv8.sdc:set_driving_cell |
| derate | none | - | tcl:flow/real/inv8.sdc:set_timing_derate |
| clock uncertainty | none | - | tcl:flow/real/inv8.sdc:set_clock_uncertainty |

### 8.5 What OpenSTA takes where an SDC is silent

These are the tools' defaults (OpenSTA 3.1.0 and OpenROAD 26Q2 as installed) where a constraint is not set; they apply to every `none` of 8.2 to 8.4.

| key | value | unit | held by |
|---|---|---|---|
| input port slew | 0 | ns | - |
| external output load | 0 | pF | - |
| external input and output delay | 0 | ns | - |
| input activity without set_power_activity | 0.1 | transitions per ns | - |

### 8.6 Derates

Nothing derates the real blocks' timing: ORFS's load.tcl and open.tcl source the platform's derate.tcl only if the file exists, and neither flow/platform/splitclock_sc12t nor ORFS's sky130hd has one. signoff.py sets no derate and no clock uncertainty.

| key | value | held by |
|---|---|---|
| sign-off sta derate | none | - |
| sign-off clock uncertainty | none | - |
| orfs derate splitclock_sc12t | none | - |
| orfs derate sky130hd | none | - |

### 8.7 Sign-off STA corners

The sign-off times the routed netlist (6_final.v) under ORFS's 6_final.sdc with propagated clocks at every corner section 4 marks shipped, each on the SPEF of that corner's RC corner (section 4), and no other corner. Each corner reads its own Liberty: ours from lib/, sky130hd's from the kit.

| key | value | held by |
|---|---|---|
| corners timed | shipped | - |
| unshipped corners | not timed | - |
| liberty splitclock_sc12t | lib/splitclock_sc12t__<corner>.lib | - |
| liberty sky130hd | sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib | - |

### 8.8 Real-block parasitics and power

The sign-off extracts 6_final.odb again with OpenRCX at each RC corner with the kit's calibre-derived rules, the same on both platforms; ORFS's in-flow extraction and per-layer RC (setRC.tcl) use the platform's RCX_RULES instead (on sky130hd ORFS's rcx_patterns.rules), which no sign-off figure depends on. report_power runs at the power corner below, on the SPEF of its RC corner (section 4).

| key | value | unit | held by |
|---|---|---|---|
| extraction tool | openrcx | - | - |
| sign-off rules | sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre | - | py:src/cellaudit/realblock/signoff.py:RCX_RULES |
| in-flow rules splitclock_sc12t | $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre | - | mk:flow/platform/splitclock_sc12t/config.mk:RCX_RULES |
| lvs extraction | magic without rc | - | - |
| input activity | 0.1 | per clock period | py:src/cellaudit/realblock/signoff.py:INPUT_ACTIVITY |
| input activity without a clock | none | - | - |
| power corner | typical | - | - |

### 8.9 Real-block floorplans

gcd keeps ORFS's sky130hd gcd settings and is sized from its utilisation; counter16 and inv8 have a fixed die and core with room for the met4/met5 straps. Where a row reads `none`, ORFS's defaults apply (CORE_ASPECT_RATIO 1.0, CORE_MARGIN 1.0 um for a utilisation-sized core).

| key | value | unit | held by |
|---|---|---|---|
| gcd utilisation | 40 | % | mk:flow/real/gcd.mk:CORE_UTILIZATION |
| gcd die | none | - | - |
| gcd core | none | - | - |
| counter16 utilisation | none | - | - |
| counter16 die | 0, 0, 90, 90 | um | mk:flow/real/counter16.mk:DIE_AREA |
| counter16 core | 5, 5, 85, 85 | um | mk:flow/real/counter16.mk:CORE_AREA |
| inv8 utilisation | none | - | - |
| inv8 die | 0, 0, 60, 60 | um | mk:flow/real/inv8.mk:DIE_AREA |
| inv8 core | 5, 5, 55, 55 | um | mk:flow/real/inv8.mk:CORE_AREA |
| placement density splitclock_sc12t | 0.60 | - | mk:flow/platform/splitclock_sc12t/config.mk:PLACE_DENSITY |
| placement density sky130hd | 0.60 | - | - |

### 8.10 Routed-netlist simulation

Icarus runs the routed netlist (the cells' Verilog models) against the RTL on random inputs, only for a block that sets SIM_CYCLES and only on splitclock_sc12t: the sky130hd sign-off library has no Verilog models, so counter16_hd is not simulated. The testbench clock is fixed in signoff.testbench, independent of the SDC period; the reset is held for the first 3 cycles, then asserted at random 1 cycle in 64.

| key | value | unit | held by |
|---|---|---|---|
| counter16 cycles | 1000 | cycles | mk:flow/real/counter16.mk:SIM_CYCLES |
| counter16 reset | rst_n=0 | - | mk:flow/real/counter16.mk:SIM_RESET |
| gcd cycles | none | - | - |
| inv8 cycles | none | - | - |
| testbench clock period | 10 | ns | - |
| mismatches allowed | 0 | - | - |

### 8.11 Real-block verdict

A block is signed off (`ok` in run.py) only when every term holds; the goals against sky130hd are
section 9's (UNMET.md), not part of the verdict. A slack is judged where the block has such a path:
a clocked block without a setup or hold slack at a corner fails there (a check that cannot run is
never a pass). Today run.py counts a slack OpenSTA does not report as met, and report_check_types
prints the max_slew and max_capacitance violators into each corner's STA log without a verdict
reading them: those three rows are not built.

| term | value | held by | status |
|---|---|---|---|
| router violations | 0 | - | built |
| magic drc | 0 | - | built |
| klayout drc | 0 | - | built |
| lvs | match | - | built |
| equivalence | proven | - | built |
| setup slack | >= 0 at every shipped corner | - | built |
| hold slack | >= 0 at every shipped corner | - | built |
| missing slack | fails the block at that corner, unless the block has no such path (inv8: no clock) | - | not built |
| simulation | match | - | built |
| max_slew violators | none at every shipped corner | - | not built |
| max_capacitance violators | none at every shipped corner | - | not built |

### 8.12 Achieved period

The achieved period is the smallest period a block meets at the typical corner, found by a search over the SDC period, and checked against report_clock_min_period (with port paths) of a run at a relaxed target. That method is not built: realblock/report.py takes report_clock_min_period of the one STA run at the SDC target, called without -include_port_paths (register-to-register paths only), else the period less the worst setup slack.

| key | value | held by | status |
|---|---|---|---|
| first source | report_clock_min_period | - | built |
| fallback | period - wns | - | built |
| port paths in min period | no | - | built |
| period search | the smallest period met, found by a search, checked against report_clock_min_period at a relaxed target | - | not built |

### 8.13 DSCRL blocks: what is built

block.run maps a block's design (DSCRL_MAP_SOURCES of flow/<block>/config.tcl), routes it, signs it off and simulates it in ngspice; `make dscrl-blocks` adds the energy runs and the sky130hd twin (8.16, 8.18). mul4 has a config and an hd twin but no target routes it; alu4 and parity_gates have no flow config and are mapped and self-checked only.

| key | value | unit | held by | status |
|---|---|---|---|---|
| make block | allcells, adder4 | - | mk:mk/block.mk:BLOCKS | built |
| make dscrl-blocks | adder4, cmp8 | - | mk:mk/dscrl_map.mk:DSCRL_BLOCKS | built |
| make dscrl-power | adder4 | - | mk:mk/dscrl_power.mk:DSCRL_POWER_BLOCK | built |
| make dscrl-map | adder4, alu4, cmp8, mul4, parity_gates | - | - | built |
| every configured block routed | mul4 (configured, with an hd twin) routed and signed off by a make target | - | - | not built |
| mapped only | alu4, parity_gates | - | - | built |
| tool timeout | 3600 | s | mk:mk/block.mk:BLOCK_TIMEOUT | built |

### 8.14 DSCRL block flow settings

The flow is plain OpenROAD Tcl (flow/common/flow.tcl: floorplan, pdn, place, route) with no STA, no buffering and no clock tree; the power clocks are ordinary nets. A mapped block sources flow/common/mapped.tcl and its own config.tcl overrides it; initialize_floorplan sizes the die from utilisation, aspect and core margin.

| key | value | unit | held by |
|---|---|---|---|
| mapped utilisation | 35 | % | tcl:flow/common/mapped.tcl:CORE_UTIL |
| mapped placement density | 0.55 | - | tcl:flow/common/mapped.tcl:PLACE_DENSITY |
| mapped aspect | 1.0 | - | tcl:flow/common/mapped.tcl:ASPECT |
| mapped core margin | 4.08 | um | tcl:flow/common/mapped.tcl:CORE_MARGIN |
| adder4 utilisation | 65 | % | tcl:flow/adder4/config.tcl:CORE_UTIL |
| adder4 placement density | 0.8 | - | tcl:flow/adder4/config.tcl:PLACE_DENSITY |
| adder4 dscrl pad | 0 | sites | tcl:flow/adder4/config.tcl:DSCRL_PAD |
| cmp8 dscrl pad | 2 | sites | tcl:flow/cmp8/config.tcl:DSCRL_PAD |
| mul4 dscrl pad | 2 | sites | tcl:flow/mul4/config.tcl:DSCRL_PAD |
| allcells utilisation | 25 | % | tcl:flow/allcells/config.tcl:CORE_UTIL |
| allcells placement density | 0.5 | - | tcl:flow/allcells/config.tcl:PLACE_DENSITY |
| allcells dscrl pad | 0 | sites | tcl:flow/allcells/config.tcl:DSCRL_PAD |
| die | none | - | - |
| signal routing layers | met1-met4 | - | - |

### 8.15 DSCRL block verdict and power-clock check

block.run signs a DSCRL block off on the merged GDS when every term below holds. The power-clock check (block/pclk.py) extracts the conductor stack flat with KLayout's netlist extractor and probes each power clock and rail at its top-level pin and every DSCRL instance's PCH and PCL bar: a bar off its net's conductor is an open, two of these nets (or one and another top-level pin) on one conductor a short.

| key | value | held by |
|---|---|---|
| power clocks | PCH1, PCL1, PCH2, PCL2 | py:src/cellaudit/block/netlist.py:PCLK_NETS |
| rails | VPWR, VGND | py:src/cellaudit/block/pclk.py:RAILS |
| conductor stack | li1, mcon, met1, via, met2, via2, met3, via3, met4, via4, met5 | py:src/cellaudit/block/pclk.py:STACK |
| shorts allowed | 0 | - |
| opens allowed | 0 | - |
| router violations allowed | 0 | - |
| magic drc allowed | 0 | - |
| klayout drc allowed | 0 | - |
| lvs | match | - |
| mapper phase problems allowed | 0 | - |
| mapper self-check mismatches allowed | 0 | - |
| ngspice rail errors allowed | 0 | - |
| block timing check | none | - |

### 8.16 Energy per operation

`make dscrl-blocks` (dscrl_map/energy.py) runs at each part length T of dscrl.t_values (section 3), both sides with the same random vectors and output load, the expected outputs from the original design in Icarus. Not counted on either side: the power-clock generator's own loss, the input drivers, the DSCRL block's VPWR.

| key | value | unit | held by |
|---|---|---|---|
| vectors | 16 | - | py:src/cellaudit/dscrl_map/blocks.py:SPICE_VECTORS |
| vector seed | 16 | - | py:src/cellaudit/dscrl_map/blocks.py:SPICE_SEED |
| output load | 0.01 | pF | py:src/cellaudit/block/adder_spice.py:CL_PF |
| dscrl netlist | magic extraction with resistors shorted | - | - |
| dscrl energy | net energy of the four power-clock sources over the whole run, per vector | - | - |
| hd operation period | 8 | T | - |
| hd input edge | 100e-12 | s | py:src/cellaudit/dscrl_map/energy.py:HD_EDGE_S |
| hd steps a period | 400 | - | py:src/cellaudit/dscrl_map/energy.py:HD_STEPS_PER_PERIOD |
| hd energy | VPWR energy over the whole run, per vector | - | - |

### 8.17 report_power agreement

`make dscrl-power` (block/power.py) compares, for the routed adder4 at T = dscrl.t_char (section 3), OpenSTA's report_power of the DSCRL cells times the clock period with the ngspice net energy of the four power-clock sources per period over the steady-state window (whole periods without pipeline fill or drain). The report calls it met only when the ratio is within the tolerance, no DSCRL input is an unconstrained endpoint and no pin violates max_slew or max_capacitance; its SPEF uses ORFS's sky130hd rules, not the kit rules of 8.8. The clock and input transitions are 5.4 dscrl slew fraction times T.

| key | value | unit | held by |
|---|---|---|---|
| tolerance on the ratio | 0.15 | fraction | py:src/cellaudit/block/power.py:TOLERANCE |
| liberty | lib/splitclock_sc12t__tt_025C_1v80.lib | - | mk:mk/dscrl_power.mk:DSCRL_POWER_LIB |
| rc rules (orfs) | platforms/sky130hd/rcx_patterns.rules | - | py:src/cellaudit/block/power.py:RCX_RULES |
| input delay | 0.2 | ns | - |
| output delay | 0 | ns | - |
| activity of other pins | 1 | per period | - |

### 8.18 sky130hd comparison designs

Each mapped design's sky130_fd_sc_hd twin is flow/<design>/hd/config.mk over flow/common/hd.mk, run through ORFS only (not signed off by our DRC, LVS or equivalence). No SDC is committed: energy.py writes one at run time, a virtual clock at the hd operation period of 8.16 at the shortest T of section 3, zero port delays and the output load of 8.16.

| key | value | unit | held by |
|---|---|---|---|
| twins | adder4, cmp8, mul4 | - | - |
| die | 0, 0, 50, 50 | um | mk:flow/common/hd.mk:DIE_AREA |
| core | 5.52, 5.44, 44.62, 44.88 | um | mk:flow/common/hd.mk:CORE_AREA |
| placement density | 0.6 | - | mk:flow/common/hd.mk:PLACE_DENSITY |
| port buffers off | 1 | - | mk:flow/common/hd.mk:DONT_BUFFER_PORTS |
| sdc clock | vclk | - | - |
| sdc input delay | 0 | ns | - |
| sdc output delay | 0 | ns | - |
| sdc input transition | none | - | - |

## 9 Figures of merit and goals

Each goal is one the project sets itself; `unmet` marks a figure UNMET.md lists (written by the row's target when it measures the figure again).

| figure | comparison | value | unit | report | target | held by | status |
|---|---|---|---|---|---|---|---|
| static area | <= | 1.5 | ratio to the hd peer's LEF area | reports/static_vs_hd.md | make static-vs-hd | py:src/cellaudit/char/static_vs_hd.py:AREA_GOAL | unmet |
| static delay | within +- | 0.15 | fraction of the hd peer's delay, at both (slew, load) points | reports/static_vs_hd.md | make static-vs-hd | py:src/cellaudit/char/static_vs_hd.py:DELAY_GOAL | unmet |
| sequential clock to output | within +- | static delay | fraction of the hd peer's clock-to-output | reports/static_vs_hd.md | make static-vs-hd | - | unmet |
| static leakage | none | none | nW | reports/static_vs_hd.md | make static-vs-hd | - | built |
| static internal energy | none | none | pJ | reports/static_vs_hd.md | make static-vs-hd | - | built |
| prelayout delay | within +- | 0.15 | fraction of the hd peer's worst-arc delay, at fo4 and drive loads | reports/sizing_prelayout.md | make sizing | py:src/cellaudit/char/sizing.py:TOLERANCE | unmet |
| dscrl energy per cycle | none | none | fJ per cycle | reports/datasheet.md | make sweep | - | built |
| dscrl block energy | <= | 0.1 | ratio to the same design on hd, energy per operation at the longest T, each of adder4 and cmp8 | reports/dscrl_blocks.md | make dscrl-blocks | py:src/cellaudit/dscrl_map/energy.py:GOAL_RATIO | unmet |
| dscrl widths | >= | 0.15 | fraction narrower than the cell's first width, in whole sites | reports/area.md | make area | py:src/cellaudit/area.py:NARROWER | unmet |
| dscrl vdl margin | one VDL passes at every shipped corner at VDH and at VDH x (1 - value) | 0.05 | fraction of VDH | reports/dscrl_buf_sim.md | make dscrl-sim | py:src/cellaudit/char/dscrl_sim.py:VDH_DROOP | unmet |
| phase2 held-out | within +- | 0.15 | fraction, fitted Eq. (1) E_PCH + E_PCL against simulation at held-out points | reports/phase2.md | make phase2 | py:src/cellaudit/char/phase2.py:HELD_OUT_TOL | built |
| phase2 flip energy | within +- | 0.25 | fraction, term 3 of Eq. (1) once a flip against the simulated flip energy, every DSCRL cell | reports/phase2.md | make phase2 | py:src/cellaudit/char/phase2_report.py:FLIP_TOL | unmet |
| phase2 lvt twin | within +- | 0.15 | fraction, an lvt gate's C_INT against its standard twin's | reports/phase2.md | make phase2 | py:src/cellaudit/char/phase2_report.py:TWIN_TOL | unmet |
| adder4 utilisation | >= | 0.6 | placement utilisation, DSCRL cells only, with 0 router violations, DRC 0, LVS match, power clocks clean | reports/blocks.md | make block | py:src/cellaudit/block/run.py:UTIL_GOAL[adder4] | built |
| real-block core area | <= | 1.6 | ratio to sky130hd | reports/real_blocks.md | make real-blocks | py:src/cellaudit/realblock/report.py:GOALS[0][2] | built |
| real-block clock period | <= | 1.15 | ratio to sky130hd, achieved period at the typical corner | reports/real_blocks.md | make real-blocks | py:src/cellaudit/realblock/report.py:GOALS[1][2] | unmet |
| real-block power | <= | 1.2 | ratio to sky130hd, total power at the typical corner, same input activity | reports/real_blocks.md | make real-blocks | py:src/cellaudit/realblock/report.py:GOALS[2][2] | built |
| characterisation speed | >= | 20 | table points per CPU-second, static cells | reports/char_bench.md | make bench-char | - | built |
| characterisation speed against peers | >= | 3 | ratio to the faster of lctime and CharLib, table points per CPU-second | reports/char_bench.md | make bench-char | - | unmet |
| liberty corners | = | 7 | kit PVT points shipped, every LEF cell in each | tech/sky130/operating_points.yaml | make liberty | - | unmet |
| liberty regenerated in ci | = | all | cell-corners re-simulated in CI, of every shipped corner | reports/liberty_run.txt | make liberty | - | unmet |
| audit time hd | <= | 4 | s wall, median, two cores, every check | reports/audit_scale.md | make audit-scale | py:src/cellaudit/checks/scale.py:GOALS_S[0] | built |
| audit time hd x10 | <= | 25 | s wall, median, two cores, every check | reports/audit_scale.md | make audit-scale | py:src/cellaudit/checks/scale.py:GOALS_S[1] | built |
| ci time | <= | 30 | min, fresh clone on two cores | .ci/run | .ci/run | - | unmet |
