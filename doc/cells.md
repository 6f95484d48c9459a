# Current cell of dac10: datasheet

## 1. Scope

The MSB current cell `dac_cell`, its two leaf cells `dac_site` and
`dac_switch`, the switch cells of the unary and binary cells, the matrix,
the switch rows with their clock tree, `dac_array`, the gate library and the
thermometer decoder `dac_decoder`, as written by `make` (`python -m dacgen
build`) from the sizer's
`build/dac10/sizes.json`.  The sizing datasheet gives the rule that
set each size.  The driver pull-up and latch sizes were chosen with the cell
bench of section 5 on the extracted `dac_cell`, and the sizer carries them.

## 2. dac_site: MSB source site

Sixteen unit sources, gates on VB, sources and bodies on VSS, drains joined
on NS (architecture, sections 4.1, 4.2 and 4.4).  Each unit is a series
stack of two `nfet_01v8_lvt` of 4.92/10.58 um, because the length that
equations (1) to (3) give (21.15 um) passes the kit's top bin (sizing
datasheet, section 2).  The site is drawn as eight gate pairs side by side.
Each pair is two units along the channel axis that share the drain row
between them (the architecture's 8 rows of 2, turned so that the rows run
along y).  Up the channel axis a pair reads: source row (VSS), source-side
gate, inner diffusion, drain-side gate, drain row (NS), drain-side gate,
inner diffusion, source-side gate, source row (VSS).  The inner diffusion of
each stack is 0.21 um long (the poly spacing, poly.2) and carries no
contact, li1 or metal.  A p+ tap column with li1 stands between every two
pairs and at both ends.  Met1 buses carry VB below the gates, VSS on both
outer source rows and NS on the middle drain row.  A met2 strap over each
tap column joins the two VSS buses and the tap.  VB and VSS run the full
width, so sites placed on a shared end tap column join them.  The NS bus
stops inside the end tap columns, so the drains of abutting sites stay
apart.

The ports are listed below.

| Port | Layer | Net |
|---|---|---|
| NS | met1 | drains of all 16 units, to the cascode in `dac_switch` |
| VB | met1 | gates of all 16 units |
| VSS | met2 | sources, bodies, substrate taps |

The site holds one kind of device, 32 in all.  The netlist names the two
devices of unit MUk as XMUk_S0 (drain side) and XMUk_S1, joined by the
inner net MUk_N1.

| Device | Kind | W (um) | L (um) | Count | Nets d g s |
|---|---|---|---|---|---|
| MU0_S0 to MU15_S0 | nfet_01v8_lvt | 4.92 | 10.58 | 16 | NS VB MUk_N1 |
| MU0_S1 to MU15_S1 | nfet_01v8_lvt | 4.92 | 10.58 | 16 | MUk_N1 VB VSS |

## 3. dac_switch: switch cell

Cascode, switch pair, six-transistor deglitch driver (10-bit 210 MHz DAC
paper, section II.3) and a static latch, transparent while CLK is low
(architecture, section 4.2).  The cell is folded into two stacks.  The left
stack holds the cascode, the switches and the driver, so the tail node and
the switch gates stay short, and the right stack holds the latch.  In each
stack every terminal runs on met1 to a met2 column of its net right of the
stack.  The nets of both stacks (VSS, DVDD, Q, QB) are joined by met3 jumpers
above the stacks.  Each stack has its PMOS in one n-well with an n+ tap on
DVDD and p+ taps on VSS below every four NMOS.

For the switch rows (section 15) every port also has a met3 strip at a
fixed height above the cell's first element, the same in every cell the
switch writer draws, so that cells side by side join their strips into row
rails.  The strips are listed below.  The NS strip runs only from the left
edge to the NS column, over the cascode, so that it crosses no switch-gate
column.  The output strips lie in a channel of their own below the devices,
3 um apart, because they become the output buses (section 15.5).

| Strip | Centre y (um) | Length |
|---|---|---|
| IOUTN | -4.2 | cell width |
| IOUTP | -1.2 | cell width |
| VSS | 1.0 | cell width |
| NS | 1.8 | left edge to the NS column |
| VCAS | 2.6 | cell width |
| DVDD | 3.4 | cell width |
| D | 4.2 | cell width |
| CLK | 5.0 | cell width |

The cascode's fingers are drawn with NS on the inner row and TAIL on the two
outer rows, so that no switch-gate strip passes the NS column (section 5.4).

The ports are listed below.

| Port | Layer | Net |
|---|---|---|
| NS | met2 | cascode source, from the site |
| VCAS | met2 | cascode gate |
| D | met2 | latch data input |
| CLK | met2 | latch clock; the latch holds while CLK is high |
| IOUTP | met2 | drain of MSP, on when the latched D is 1 |
| IOUTN | met2 | drain of MSN, on when the latched D is 0 |
| DVDD | met2 | driver and latch supply, n-wells |
| VSS | met2 | sources of driver and latch NMOS, substrate taps |

The devices are listed below.  Widths are per finger.

| Device | Kind | W (um) | L (um) | Fingers | Nets d g s |
|---|---|---|---|---|---|
| MC | nfet_01v8_lvt | 4.0 | 0.5 | 2 | NS VCAS TAIL |
| MSP | nfet_01v8_lvt | 0.9 | 0.15 | 1 | IOUTP GP TAIL |
| MSN | nfet_01v8_lvt | 0.9 | 0.15 | 1 | IOUTN GN TAIL |
| M1, M2 | pfet_01v8 | 3.0 | 0.15 | 1 | GP QB DVDD; GN Q DVDD |
| M3, M4 | nfet_01v8 | 0.42 | 0.15 | 1 | GP GN MP; GN GP MN |
| M5, M6 | nfet_01v8 | 0.5 | 0.15 | 1 | MP QB VSS; MN Q VSS |
| latch NMOS (5) | nfet_01v8 | 1.0 | 0.15 | 1 | clock inverter, two gates, two inverters |
| latch PMOS (5) | pfet_01v8 | 1.5 | 0.15 | 1 | the same |

The switch was narrowed from 2/0.15 to 0.9/0.15.  Its margin is
V_gs - 0.5 V - V_dsat when the gate is at DVDD and the drain at AVDD - 0.5 V,
so it is least where V_th is lowest.  Trial operating points of the schematic
cell, run by hand before the bench existed, gave 22 mV at ff_hot with
2/0.15 and 27 mV at ff, 125 C, 1.4 V with 1.5/0.15.  With 0.9/0.15 the
extracted cell keeps 77 mV at that crossing (section 7).

The unary cells and the two binary cells have their own switch cells,
`dac_switch_unary` (4 LSB), `dac_switch_bin2` (2 LSB) and `dac_switch_bin1`
(1 LSB).  They come from the same description as `dac_switch`
(`cells.switch_cell`), with its ports, device names, nets and stacks, and
take the cascode, switch and driver sizes of their own cell from the sizer
(sizing datasheet, sections 5.2 and 6.9).  The latch is the MSB latch in
every switch cell, so every cell loads CLK equally, and extraction gives
each of the four cells 5.97 fF of wiring on CLK.  The sizes that differ and
the bounding boxes as built by `make` on 2026-12-23, with the row strips, are
listed below.

| Cell | MC | MSP, MSN | M1, M2 | M3, M4 | M5, M6 | Bounding box (um) | Area (um2) |
|---|---|---|---|---|---|---|---|
| dac_switch | 4.0/0.5 x 2 | 0.9/0.15 | 3.0/0.15 | 0.42/0.15 | 0.5/0.15 | 18.47 x 35.80 | 661.1 |
| dac_switch_unary | 2.0/0.5 | 0.42/0.18 | 2.61/0.15 | 0.42/0.15 | 0.42/0.15 | 17.08 x 35.80 | 611.4 |
| dac_switch_bin2 | 1.0/0.5 | 0.42/0.18 | 2.61/0.15 | 0.42/0.15 | 0.42/0.15 | 17.08 x 35.80 | 611.4 |
| dac_switch_bin1 | 0.5/0.5 | 0.42/0.18 | 2.60/0.15 | 0.42/0.15 | 0.42/0.15 | 17.07 x 35.80 | 611.0 |

Every low-order cell fits the place of `dac_switch`.  The three cells pass
`drc`, `lvs` (19 devices and 8 ports each) and `pex` in a `signoff run` of
those checks alone before the row strips were added, with 68.2 fF to
68.3 fF of wiring per cell against 73.7 fF in `dac_switch`.  With the
strips, the four cells pass `drc`, `lvs` and `pex` in the sign-off
configuration (section 8).

The sizer solves the low-order drivers for the MSB cell's fall delay, but
the kit's narrowest input devices already fall faster than that target, so
M3 to M6 sit at the narrowest bin and the low-order gates fall 7 ps (tt) to
13 ps (ss corners) early by the driver model (sizing datasheet).
`tests/test_switch_cells.py` lists this as a miss.

## 4. dac_cell: current cell

One `dac_site` above one `dac_switch`, joined by one straight met2 NS line.
The switch cell is mirrored so that its cascode faces the site and the line
never crosses the driver or the latch.  A VSS line runs beside the NS line at
the minimum met2 spacing, as the quiet neighbouring lines of a column channel
would, and joins the grounds of both cells on metal.

The line is drawn 396.1 um long, from the top of the switch's NS column to
the site's NS row.  That is the longest NS run of the 8 x 8 matrix as
`dacgen/layout/cell.py` computes it: from the middle of the top site of a
column through seven more sites (44.71 um each), the dummy row (22.95 um)
and the guard ring (2 um), and across the near switch row to the far one
(one switch cell, 35.8 um with its row strips and the latch inverters of
four fingers).  It is shorter than the architecture's 400 um because the
folded switch cell is 35.8 um tall instead of 43.8 um.  The longest MSB line
of `dac_array` is 393.4 um (section 16.1), but the low-order lines run
446.5 um, because their cells sit in the lowest switch rows.

The ports are listed below.

| Port | Layer | From | Net |
|---|---|---|---|
| IOUTP, IOUTN | met2 | dac_switch | outputs |
| D, CLK | met2 | dac_switch | latch data and clock |
| VB | met1 | dac_site | unit gates |
| VCAS | met2 | dac_switch | cascode gate |
| DVDD | met2 | dac_switch | digital supply |
| VSS | met2 | dac_switch | ground of both cells |

## 5. Cell bench

### 5.1 Circuit and VCAS rule

The bench is `benches/cell.sp`, filled and run by the command
`python3 -m dacgen.measure.cell` that `signoff` calls once per corner on the
extracted `dac_cell`.  The command finds the source devices (gate on VB),
the cascode (gate on VCAS), the tail and the switches from the ports alone,
because extraction renumbers devices and may swap source and drain.  NS is
the one net that every cascode finger shares with the source devices, and
each unit is followed by its nets from NS through its inner node to VSS
(`headroom.stacks`).  The bench stops unless every source device lies on
exactly one stack, all stacks have the same length and no other device
touches an inner node.  VB comes
from a wide-swing reference diode of copies of the cell's 16 unit stacks
and its cascode fingers, fed by an ideal 15.64 uA.  AVDD and DVDD are the corner's
supply.  The reference current, VCAS and the loads are ideal, because the
bias is not built yet.

The source-side device of each stack runs in triode by design, so the
margin of a unit is its drain-side device's V_ds - V_dsat.  VCAS is set by
the balanced-margin rule: NS is placed so that the units and the cascode
get equal margin, with the tail set by the switch whose gate is at DVDD.
The bench reaches it in eight operating points, each moving VCAS by half
the difference of the two margins.  The margin and the rule are the
sizer's own (`dacgen/headroom.py`).  The replica bias (architecture,
section 4.3) must reproduce this rule, since its replica switch is gated from
DVDD.

The extracted wiring capacitance is nominal, and `signoff`'s res and cap
settings select only the kit's passive device models.  The command therefore
multiplies every extracted capacitor by the kit's field-oxide factor
`sw_fox_cap` of the corner's cap setting: 1.19 at high (ss corners), 0.81 at
low (ff corners) and 1 at tt.

### 5.2 Figures

The bench prints the figures below.  V_dsat is BSIM's `vdsat` at the
operating point, and a device with negative V_ds (swapped terminals) counts
by its magnitude.

| Figure | Unit | Definition |
|---|---|---|
| i_cell_ua | uA | current into IOUTP with IOUTP at AVDD - 0.5 V and D high |
| margin_mv | mV | least V_ds - V_dsat of the drain-side devices of the 16 units, both cascode fingers and the on switch |
| margin_source_mv, margin_cascode_mv, margin_switch_mv | mV | the same per device group |
| rout_mohm | Mohm | 1 / Re(Y) at IOUTP at 1 Hz, from an AC run at that operating point |
| tail_dip_mv | mV | largest fall of the tail below its value settled before the falling CLK edge, within 10 ns, over both directions of D |
| tail_rise_mv | mV | largest rise of the tail above that value, same windows |
| q_tail_fc | fC | largest integral over one window of max(0, I_P + I_N - I_cell), with I_cell the summed output current settled before the edge |
| ns_move_mv | mV | largest movement of NS either way, same windows |
| clk_to_cross_ns | ns | CLK falling through DVDD/2 to the crossing of GP and GN, the larger of both transitions |
| vcas_v, tail_v | V | VCAS from the rule and the tail at the DC operating point |
| wire_cap_scale | | the factor applied to the extracted capacitors |

The transient loads IOUTP and IOUTN with 500 ohm and 1 pF to AVDD.  CLK has
a period of 20 ns and 0.1 ns edges.  D is launched 1 ns after each rising CLK
edge and is latched at the falling one.  Four transitions are run and the
last two (D rising, then falling) are measured, because the first two start
from the DC state, in which the driver's inner nodes MP and MN hold no charge.

### 5.3 Results at the five corners

The table below is from `signoff run signoff/dac10.toml` on 2026-12-23 with
the sizer's sizes (unit of two 4.92/10.58 um in series), the switch cell
with its row strips and the latch inverters of four fingers (section 15.5),
`build/signoff/dac10/spec/values.csv` and each corner's `command.log`.
Every row of the bench is met at every corner.

| Figure | Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| i_cell_ua | 15.33 to 15.95 | 15.642 | 15.637 | 15.639 | 15.647 | 15.669 |
| margin_mv | at least 50 | 209.6 | 139.9 | 97.1 | 222.0 | 99.8 |
| margin_source_mv | | 247.5 | 139.9 | 97.1 | 388.7 | 351.4 |
| margin_cascode_mv | | 247.5 | 139.9 | 97.1 | 388.7 | 351.4 |
| margin_switch_mv | | 209.6 | 298.4 | 172.6 | 222.0 | 99.8 |
| rout_mohm | at least 100 | 1437 | 869 | 440 | 1350 | 1355 |
| tail_dip_mv | at most 50 | 27.3 | 20.9 | 19.1 | 27.0 | 29.3 |
| tail_rise_mv | reported | 200.8 | 215.4 | 163.3 | 223.7 | 190.3 |
| q_tail_fc | reported | 2.47 | 3.04 | 2.87 | 1.94 | 2.00 |
| ns_move_mv | at most 2 | 1.47 | 1.10 | 0.63 | 1.81 | 1.49 |
| clk_to_cross_ns | at most 1.5 | 0.435 | 0.909 | 0.715 | 0.279 | 0.276 |
| vcas_v | | 1.071 | 0.972 | 0.943 | 1.198 | 1.173 |
| tail_v | | 0.766 | 0.498 | 0.549 | 0.991 | 1.049 |

With the latch inverters of one finger (run of the same day, before the
clock-path attempts of section 15.5) the crossing came at 1.231 ns at
ss_cold and 0.567 ns at tt, the tail dip was 39.0 mV at ff_cold and the NS
movement 1.62 mV there.  The faster latch raised the NS movement at ff_cold
to 1.81 mV, which leaves 0.19 mV to its row.

The row strips changed the bench's transient figures only a little.
Against the cell without strips (run of 2026-12-22), the tail dip fell by
1 mV to 2 mV and the NS movement by up to 0.1 mV, the crossing came 4 ps to
10 ps later, and the charge returned through the tail rose from about
2.0 fC to 2.4 fC to 3.0 fC.  The cause of that rise was not traced.

The margins equal the sizer's (sizing datasheet, section 5.1) to 0.1 mV.
Against the 4.58/20 um single-device unit of the previous revision, the
least margin at ss_cold fell from 143.6 mV to 139.9 mV and at ss_hot from
101.5 mV to 97.1 mV, where the stack's source margin sets it.  The output
resistance rose by half (936 Mohm to 1437 Mohm at tt), because the stack
has a higher output resistance than the 20 um device.

The tail rises by 160 mV to 200 mV at every corner.  While both gates are
high the switches share the current and the floating falling gate is lifted
above DVDD by its input's edge.  This charge (about 2 fC per cell and
transition) is returned after the edge and is judged by the block's glitch
row.

### 5.4 Driver and latch sizing

With the first drawing of the switch cell (one stack, 14 met2 columns 40 um
long) the extracted cell missed three rows at the first run: tail dip 76 mV
to 160 mV, NS movement up to 3.2 mV and 1.98 ns from CLK to the crossing at
ss_cold.  The gate and latch nets carried 11 fF to 16 fF of wiring each.
Folding the cell into two stacks brought the crossing to 1.57 ns.  A sweep of
driver and latch widths on the extracted cell (14 candidates, five corners
each, each run as `signoff sim signoff/dac10.toml cell` in a copy of the
project with the sizes edited; the sweep script is not kept) then showed that the dip is set by the rising gate, which must reach
DVDD before the falling gate turns its switch off.  A stronger pull-up and a
slower input device lower the dip and raise the tail's rise.  A latch of
1.0/1.5 brought the crossing to 1.09 ns.  NS movement did not follow the
driver sizes; it came from the GP strip passing the NS column, and the
swapped cascode terminals of section 3 removed most of it (3.2 mV to
3.4 mV at ff_cold for every candidate before, 1.8 mV after).  With the
4.3 um unit of that sweep the chosen sizes kept the largest dip at 40.8 mV
(ff_cold) and the largest NS movement at 1.74 mV.

### 5.5 Latch setup and hold

The latch is transparent while CLK is low, so D must be in place before the
falling CLK edge and must hold after the rising one.  Both times were
measured on the extracted `dac_cell` with `python3 studies/latch_timing.py`,
which writes `studies/latch_timing.txt`.  Its deck loads the outputs as the
cell bench does, holds VB and VCAS at the sizer's values for the corner and
clocks the cell with a 10 ns period and 0.1 ns edges.  D toggles twice to set
the driver's inner nodes, and its third edge is moved against one CLK edge.
Every edge time is the 50 % point of its source.

Setup is measured at ss_cold.  It is the latest D edge, counted before the
falling CLK edge, at which the delay from CLK to the crossing of GP and GN
is at most 10 % longer than with D 4 ns ahead of that edge.  Hold is measured
at ff_cold.  It is the earliest D edge after the rising CLK edge at which
GP - GN stays within 10 % of DVDD of its settled value until the next
falling edge.  Each edge is found by bisection in a fixed count of steps
(10 over 5 ns for setup and 9 over 2 ns for hold), which resolves it to
4.9 ps and 3.9 ps, and the passing end of the last step is given.  A
negative setup lets D arrive after the falling edge, and a negative hold
lets it change before the rising edge.  The worse direction of D sets each
figure.

The results are listed below, in ns.

| Figure | Corner | D rising | D falling | Worse of both |
|---|---|---|---|---|
| Setup | ss_cold | -0.131 | -0.312 | -0.131 |
| Hold | ff_cold | -0.086 | -0.055 | -0.055 |
| CLK to crossing, D early | ss_cold | 0.834 | 0.909 | |

The setup is negative because D reaches the crossing faster than CLK does
and the allowance is 83 ps.  With a rising D 131 ps after the falling edge,
the crossing came 917 ps after CLK and 786 ps after D.  For a rising D the
hold edge lies inside a partial pulse on the gates, which moved by 0.10 V
at -86 ps and by 0.23 V at -90 ps.  A falling D turned the latch over at
-59 ps.  The larger delay with D early, 0.909 ns, equals the bench's
clk_to_cross_ns at ss_cold (section 5.3).  Each of the 48 runs took at most
7 s on one core.

## 6. Fixed VCAS at ss_cold

Review finding 2 states that a fixed VCAS of 1.11 V puts the cascode in
triode at ss_cold.  `tests/test_cell_bench.py` runs
`signoff sim signoff/dac10.toml cell --corner ss_cold --at vcas_fixed=1.11`
and expects a negative margin on the cascode.  On the extracted cell with
the stacked unit (run again on 2026-12-22 with `--out
build/signoff/vcas_fixed`) the bench reports the cascode as the least
margin but at +20.7 mV (rout 253 Mohm against 869 Mohm under the rule), so
the test is a listed miss.  At that
point NS is 0.397 V, the cascode's V_gs is 0.713 V against a V_th of 0.666 V,
and its V_ds of 0.101 V is above both BSIM's V_dsat (0.080 V) and
V_gs - V_th (0.047 V).  The cascode is near weak inversion rather than in
triode, with 21 mV to spare.  A fixed VCAS still leaves far less margin than
the rule's 140 mV, and NS moves by 2.44 mV through a transition there.

## 7. Corner crossings

The crossings that the specification's ranges allow were run with the
sizer's sizes (unit of two 4.92/10.58 um in series) by `signoff sim
signoff/crossings.toml cell --corner NAME --out build/signoff/cross_NAME`
on 2026-12-22.  Each process corner meets the opposite parasitic corner
through the capacitor factor of section 5.1.  Every row is met at every
crossing.

| Crossing | Process, temp, supply, R and C | i_cell_ua | margin_mv | rout_mohm | tail_dip_mv | tail_rise_mv | q_tail_fc | ns_move_mv | clk_to_cross_ns |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, -40 C, 1.8 V, high | 15.643 | 326.6 | 1849 | 34.2 | 198.9 | 2.69 | 1.88 | 0.600 |
| ff_hot_low_supply | ff, 125 C, 1.4 V, low | 15.642 | 77.0 | 579 | 25.2 | 160.0 | 1.52 | 0.81 | 0.512 |
| ss_cold_low_rc | ss, -40 C, 1.4 V, low | 15.637 | 139.9 | 869 | 20.4 | 182.1 | 1.79 | 0.96 | 0.963 |
| ss_hot_low_rc | ss, 125 C, 1.4 V, low | 15.639 | 97.1 | 440 | 18.4 | 169.3 | 1.56 | 0.60 | 0.746 |
| ff_cold_high_rc | ff, -40 C, 1.8 V, high | 15.647 | 222.0 | 1350 | 43.5 | 185.5 | 2.72 | 1.88 | 0.443 |
| ff_hot_high_rc | ff, 125 C, 1.8 V, high | 15.669 | 99.8 | 1355 | 39.6 | 172.3 | 2.68 | 1.69 | 0.432 |

The least margin of all, 77 mV, is the switch's at ff, 125 C, 1.4 V.  The
tightest rows are the NS movement (1.88 mV against 2 mV at ss, -40 C,
1.8 V and at ff_cold with high capacitance) and the tail dip (43.5 mV
against 50 mV at ff_cold with high capacitance).

## 8. Size and sign-off

The area is the `signoff run signoff/dac10.toml` figure `CELL.area_um2`, and
the box is the cell's bounding box read from `build/dac10/CELL.gds` with
klayout.db after `make`, both on 2026-12-23.

| Cell | Bounding box (um) | Area (um2) |
|---|---|---|
| dac_site | 52.02 x 44.71 | 2325.8 |
| dac_switch | 18.47 x 35.80 | 661.1 |
| dac_cell | 60.65 x 447.86 | 27162 |

In that run the three cells pass `drc` (KLayout's kit deck and Magic's full
rules), `lvs` (Magic and Netgen, device kinds and sizes) and `pex`.  Antenna
and density rules were not run on them.

## 9. dac_lowsite: low-order site

The low-order site has the footprint, devices and rows of `dac_site`, and
sits at one of the four centre positions of the matrix, so the unary and
binary cells see the same layout context and gradients as the MSB cells
around them.  Its middle drain row is cut into five met1 segments, one per
cell, each with its own pin.  Each cell takes whole gate pairs, because the
two units of a pair share their drain.  The groups are listed below, left to
right.

| Port | Pairs | Units on VB | Cell |
|---|---|---|---|
| NS_U0 | 0, 1 | 4 | unary 0 |
| NS_U1 | 2, 3 | 4 | unary 1 |
| NS_U2 | 4, 5 | 4 | unary 2 |
| NS_B1 | 6 | 2 | binary, 2 LSB |
| NS_B0 | 7 | 1 | binary, 1 LSB |

The spare unit is the upper unit of pair 7, a stack like every other.  It
shares that pair's drain with the 1-LSB unit, so its drain is on NS_B0,
while both of its gates and its outer source are on VSS and it never
conducts.  Its part of the poly bar, which holds both of its gates, is cut
from the lower unit's and tied in li1 to the tap column on its right.  The groups are placed
in order so that every cell's pairs are neighbours and its NS segment is one
straight piece of met1.  A gradient along x then gives the three unary cells
currents in equal steps, and the binary cells sit at the right end.  The
place of the site in the matrix is set by hand at row 3, column 3 until the
switching sequence is built.

## 10. dac_dummy and dac_dummy_unit: dummies

`dac_dummy` is one gate pair of unit stacks, drawn by the same code as a
site's pair.  `dac_dummy_unit` is a single unit stack with one finger
(source row, two gates, drain row) between the same two tap columns, and is
23.05 um tall where the pair is 44.71 um.  Both have every outer terminal
on VSS and one port, VSS, on the met2 of the left tap column over its lower
VSS via.  A met1 strap over the poly bar ties the gate and drain bars to the
VSS bus.  Those bars stop short of the tap columns, so a dummy placed on the
end tap column of a site or of another dummy never touches the site's VB
bus.

The inner diffusion of a dummy stack is drawn exactly as a unit's, without
contact, li1 or metal, so the dummies give the sites the same surroundings.
It is left floating between two devices whose gates are on VSS, so it never
conducts.  Each dummy therefore has one inner net per stack (MD0_N1 and so
on), which is not VSS.  The dummy writer checks the outer terminals of each
description, and `tests/test_lowsite.py` checks that every outer terminal is
on VSS and that each inner net joins exactly the two devices of one stack.
Magic extracts 0.05 fF of wiring on the inner nets of `dac_dummy` and
0.016 fF on that of `dac_dummy_unit`, so both now pass `pex`.  Before the
stack their only net was the substrate net, Magic reported no wiring, and
two `tool:` rows of the pending list stood for them; those rows are dropped.

## 11. dac_matrix: MSB matrix

### 11.1 Floorplan

The matrix is built by `dacgen/matrix.py` as one placement object
(`dacgen/placement.py`), from which `dacgen/netlist.py` writes its
subcircuit and `dacgen/layout/tiler.py` its GDS.  It holds 8 x 8 sites, 63
`dac_site` and `dac_lowsite` at row 3, column 3 (row 0 at the top).  Sites
abut along x on a shared tap column (x pitch 51.36 um, eight pair pitches),
and rows stack at 44.45 um, 0.84 um above the diffusion height of 43.61 um,
where the tap columns of neighbouring rows overlap.  `python3
studies/row_pitch.py` (KLayout's kit deck on two-row test layouts, rises
from 0.60 um to 1.00 um in steps of 0.01 um, run on 2026-12-22) found the
windows below.  The rise of 0.84 um is the one value clean for both kinds
of neighbour with a step to spare on each side.  The window must be found
again whenever the unit changes, because the unit's length moves the tap
contacts.

| Neighbouring rows | Clean rises (um) | Below the window | Above the window |
|---|---|---|---|
| site on site | 0.81 to 0.85 | li.3, licon.2, lvtn.2, nsdm.1 | difftap.3 |
| site and dummy-unit row, either side | 0.84 to 0.85 | li.3, licon.2, lvtn.2, nsdm.1 | difftap.3 |

A dummy ring one unit deep surrounds the sites on the same tap columns.  A
column of `dac_dummy` pairs stands beside the eight site rows on each side
(16 pairs), and a row of 66 `dac_dummy_unit` stands above row 0 and below
row 7, corners included (132 units), which makes 164 dummy units of two
devices each.  Each dummy row is placed 0.84 um above the diffusion of the
row below it, as the site rows are, so the tap columns overlap.  A closed
p+ tap guard ring on
VSS, 0.6 um wide with li1 and met1 over its whole length, surrounds the
dummies 1 um away.  The ground mesh is the sites' met1 VSS rails, which run
unbroken along each row, a met2 strap over every tap column from the bottom
side of the guard ring to the top side (67 straps, via1 onto the ring at
both ends), and a met3 strap over the middle of every row of sites and
dummies, with via2 onto every met2 strap.  VB runs on the sites' met1 buses
along each row, and a met2 spine over the middle of the first pair of
column 0 joins every row through via1 and ends in the VB pin at the top edge.

Every NS line is a met2 lane, 0.3 um wide, that leaves its site's NS bus
through via1 and runs straight down its column, over the sites below it,
the dummy row and the guard ring, to its pin at the bottom edge.  The
longest lane, from row 0, is 359.2 um of met2, within the 360.3 um that
the NS line of `dac_cell` allows for the matrix (section 4).  The lanes, the
VB spine and the met3 straps pass over the unconnected inner diffusion of
the stacks as they pass over the gates.  The lanes
lie over the gate pairs, clear of the met2 straps over the tap columns.  The
MSB site of row r uses the lane 1 um left of the centre of pair r, and each
low-order cell the lane 1 um right of the centre of its first pair.  Every
column therefore has room for 13 lanes; the column of the low-order site
uses 12 (7 MSB, 5 low-order) and the others 8.

The picture below was written from `build/dac10/dac_matrix.gds` by
`python3 -m dacgen.views.picture build/dac10/dac_matrix.gds
doc/dac_matrix.png --width 600` (`dacgen/views/picture.py`, KLayout's image
export) on 2026-12-22.

![dac_matrix layout](dac_matrix.png)

### 11.2 Ports

The ports are listed below.

| Port | Layer | Where | Net |
|---|---|---|---|
| NS_R_C (63) | met2 | bottom edge, in column C | drains of the MSB site of row R, column C |
| NS_U0, NS_U1, NS_U2 | met2 | bottom edge, column 3 | the unary cells' drains |
| NS_B1, NS_B0 | met2 | bottom edge, column 3 | the binary cells' drains |
| VB | met2 | top edge, column 0 | gates of every source unit |
| VSS | met1 | the guard ring | sources, bodies, dummies, taps, mesh |

### 11.3 Size and sign-off

The figures below come from `make` and `signoff run signoff/dac10.toml` on
2026-12-22.

| Figure | Value |
|---|---|
| Bounding box | 427.83 um x 406.64 um |
| Area (`dac_matrix.area_um2`) | 173,973 um2 (0.174 mm2) |
| Architecture's estimate (section 4.6), matrix with rings and channels, series unit | 0.166 mm2 |
| Devices in LVS | 2,376 (2,048 in sites, 328 in the 164 dummy units), 70 ports |
| Extracted wiring | 9,102 fF |

With the single 4.58/20 um unit of the previous revision the matrix was
405.39 um x 381.53 um (154,668 um2) and held 1,188 devices with 8,526 fF of
wiring, so the stack added 12.5 % of area and doubled the device count.
The matrix is 5 % above the architecture's estimate for the series unit.

`dac_matrix` passes drc (KLayout's kit deck and Magic), lvs (device kinds and
sizes, no black box) and pex.  For the seven cells of the library
together, the clean-clone CI run on the 8-core machine took 54 s for drc,
39 s for lvs and 39 s for pex, against 38 s, 22 s and 21 s before the stack
(sizing datasheet, section 9, with the 2-core figures).  Antenna and density
rules were not run.

## 12. Switching sequence

### 12.1 Model and criterion

`dacgen/sequence.py` (`python -m dacgen sequence --spec specs/dac10.yaml
--out build/dac10`, step 4 of the flow) chooses the order in which the
thermometer lines T1 to T63 switch the MSB sites.  The site centres are
taken from the matrix's own placement object and scaled to +-1 in x and y
(row 0 at the top, y = +1).  Each of the seven gradient terms of the
architecture's model (section 4.4) is applied alone, scaled to 1 % peak to
peak across the 63 MSB sites, with no random part.

| Term | Error at (x, y) before scaling |
|---|---|
| linear_x | x |
| linear_y | y |
| diagonal_up | x + y |
| diagonal_down | x - y |
| radial | x^2 + y^2 |
| saddle_xy | x y |
| saddle_x2_y2 | x^2 - y^2 |

For an order of the sites the INL is the running sum of the site errors
(each site 16 LSB) less its endpoint line.  An order meets the criterion
when on every term its worst INL is at most 1.25 times the largest
deviation of one site from the mean under that term.  No order can go below
half that deviation (the floor), because one step of the running sum takes
a whole site's error.

The order is found by annealing over swaps of two places, with seed 103,
120,000 iterations and a temperature falling from 0.3 to 0.0005.  The cost
is the worst term's ratio plus 1 % of the mean ratio.  The result is
`dacgen/sequence.txt`, committed beside its generator, one line per
thermometer line naming the site's row, column and NS pin of `dac_matrix`.
`make` writes it again into `build/dac10/sequence.txt`, and
`tests/test_sequence.py` fails when the two differ.

### 12.2 Results

The table below is from `python -m dacgen sequence --spec specs/dac10.yaml
--out build/dac10` on 2026-12-22 (6.7 s).  INL figures are in LSB.  The
score is the chosen order's INL over that of the row-by-row order and gates
nothing.

| Term | Deviation | Floor | Bound | INL, chosen | Ratio | INL, row by row | Score | Low-order gain error |
|---|---|---|---|---|---|---|---|---|
| linear_x | 0.0802 | 0.0401 | 0.1002 | 0.0747 | 0.932 | 0.1865 | 0.401 | -0.0109 |
| linear_y | 0.0802 | 0.0401 | 0.1002 | 0.0769 | 0.959 | 1.4571 | 0.053 | 0.0109 |
| diagonal_up | 0.0800 | 0.0400 | 0.1000 | 0.0571 | 0.714 | 0.7314 | 0.078 | 0.0000 |
| diagonal_down | 0.0802 | 0.0401 | 0.1002 | 0.0733 | 0.914 | 0.7949 | 0.092 | -0.0109 |
| radial | 0.0923 | 0.0461 | 0.1153 | 0.0851 | 0.922 | 0.4353 | 0.195 | -0.0635 |
| saddle_xy | 0.0800 | 0.0400 | 0.1000 | 0.0736 | 0.920 | 0.1830 | 0.402 | -0.0016 |
| saddle_x2_y2 | 0.0800 | 0.0400 | 0.1000 | 0.0667 | 0.833 | 0.4667 | 0.143 | 0.0000 |

Every term meets the bound, the worst at 0.959 times the deviation.  The
row-by-row order lies between 2.3 and 18.2 times it, so it fails.

The random part of the model was run as a score: 1,000 draws (seed 7919) of
independent site errors with the sizer's sigma(I)/I of one MSB cell,
0.1391 %.  The chosen order's worst INL averaged 0.141 LSB (95th percentile
0.228 LSB), and the row-by-row order's 0.138 LSB (0.221 LSB).  Independent
errors are spread alike in every order, so the sequence buys nothing
against them.

### 12.3 The low-order site

The low-order site keeps its place at row 3, column 3.  Its five cells
switch with D[3:0], below every MSB step, so it takes no place in the MSB
order and no thermometer line.  Under each gradient term its units carry
the error of their site centre.  Against the MSB mean that is a gain error
of the 15-LSB low-order part, given in the last column of the table above
at 15 LSB.  It is largest under the radial term (-0.064 LSB), because the
centre sits at the bottom of the bowl.

## 13. Own layout checks

Two checks under `dacgen/checks/` read the GDS of `dac_matrix` with
klayout.db.  `make checks`, part of `make test`, runs both on the built
matrix.  Each prints what it found and stops at the first fault with a
non-zero exit.  A missing or unreadable file, a missing top cell, an empty
top cell and a missing layer fail too.

The guard-ring check (`python3 -m dacgen.checks.rings GDS`) takes the p+
tap polygon whose hole holds gates (poly over diffusion) as the ring.
Exactly one such polygon may exist, with exactly one hole, every gate of
the cell must lie in that hole, and li1 and met1 must cover the whole ring.
Between the ring and the sites (gates inside `dac_site` and `dac_lowsite`
instances) dummy gates (inside `dac_dummy` and `dac_dummy_unit`) must stand
on all four sides, beside every site gate along each side.

The VSS check (`python3 -m dacgen.checks.vss GDS`) grows the VSS net from
the metal under the VSS label through met3, via2, met2, via1, met1, mcon,
li1 and licon into taps, poly and source and drain diffusion (diffusion
cut apart by the gates), and never through the substrate or a well.  Every
tap, the guard ring among them, must be on that net.  The gates of the
source and dummy cells are grouped into stacks, gates joined through bare
diffusion.  The inner diffusion of a stack is bare by design and is not
asked for.  At least one end of every stack must be on VSS, and an end
without a contact counts as off VSS.

On the built matrix both checks pass.  The lines below are from `make
checks` on 2026-12-22 (0.5 s and 5.4 s).

| Check | Found |
|---|---|
| rings | one closed tap loop, one hole, li1 and met1 over it; 2,376 gates inside; dummies beside every site gate on all four sides (32, 32, 128 and 128 gates) |
| vss | 68 taps on VSS through metal; 1,188 stacks of two gates in the site and dummy cells, each with an end on VSS |

Two faults of `signoff/dac10.toml` are patches in `tests/faults/`, applied
by `signoff` to a copy of the project, which then rebuilds only
`dac_matrix`.  `signoff run signoff/dac10.toml --only faults` caught both
on 2026-12-22.

| Fault | Patch | Caught by |
|---|---|---|
| guard_ring_gap | the tiler draws the tap ring without its right side | rings: "no closed tap loop encloses the devices" |
| ring_off_ground | the met2 straps of the mesh no longer land on the ring through via1 | vss: "the tap ... is not on VSS through metal" |

On a copy with the ring_off_ground patch, `signoff run signoff/dac10.toml
--only lvs` failed `dac_matrix`: "the device at (310.62, 272.28) reaches
the rest of its net only through the well or substrate".  LVS of the
sign-off command therefore catches this fault too.

## 14. Open

- The switch cell is about 3.6 times the architecture's 156 um2 per switch
  place (section 4.6).
- The cell bench takes VB and VCAS from the bias of `dac10_core`
  (`dac_biasgen`, with a `dac_site` as its 16-unit reference and
  `dac_copy`), whose VCAS is held against the rule by the bias bench
  (datasheet of dac10_core and its bias, section 1.1); sections 5.1 to 5.3
  still describe the bench with the rule's VCAS from an ideal source.
- The fixed-VCAS case of review finding 2 is a listed miss (section 6).
- Mismatch was not simulated on the cell; no row of the cell has samples.
- The row rise of 0.84 um has 0.01 um of DRC margin on each side (section
  11.1), and any change of the unit needs `studies/row_pitch.py` again.
- The NS movement comes within 0.12 mV of its 2 mV row at two corner
  crossings (section 7).
- The switching sequence and the antenna check were first run on
  `dac_array` (sections 16.5 and 16.9); `make checks` now runs both on
  `dac10_core` (datasheet of dac10_core and its bias, section 2.4).
- The array misses its settling estimate (7.273 ns at ss_cold and 7.092 ns
  at ss_hot against 7 ns), which stands on the pending list.  C_out is 0.49
  pF to 0.56 pF against the 0.3 pF of the settling budget (sections 15.5 and
  16.6).  The estimate holds VB and VCAS ideal, and the extracted core with
  its own bias misses the specification's 8 ns settling row (section 16.6).
- The clock skew is 34.8 ps at ss_cold against the 20 ps target (section
  16.6).
- The low-order drivers fall 7 ps to 13 ps early by the driver model,
  because the kit's narrowest input devices are faster than the target
  (section 3).
- The low-order NS lines are 446.5 um long, 50 um longer than the line of
  `dac_cell`, so the cell bench does not cover their NS capacitance.
- The root inverter of the clock tree (32 fingers) loads the CLK pin with
  about 53 um of gate; the array bench drives it with an ideal 0.1 ns edge.
- No AVDD rail is drawn in the switch rows (section 15.1).
- The gate library (section 17) holds no latch, which the architecture
  lists among its cells (architecture, section 4.5).
- The gates' FO4 delays were measured at tt and ss_cold only (section 17.3).
- The decoder bench loads every output with 20 fF; the channel and the
  latch inputs are in the array bench only.
- The decoder's 68 outputs pass four gates each but do not match in delay.
  Of the decoder bench's steps, the longest delay (T31 at the step from 0
  to 511, 3.073 ns at ss_cold) is 4.7 times the shortest (0.652 ns)
  (section 18.7).  A step in which D7 alone completes R7, such as 895 to
  896, is not among the bench's steps; it brings T56 up later than that and
  fails the setup of section 16.7 at ss_cold.
- The hold margin of the array bench comes from one pair of transitions in
  which all ten bits move together, so each output is timed once each way
  but not from every input that can move it.  It is least at ff_cold
  (0.102 ns, section 16.6).
- IOUTP and IOUTN run on met4 over the decoder for 40 um to the bottom edge,
  and every D line crosses them in the channel.  The charge that the
  decoder's lines couple onto the outputs is not measured.
- Every array bench run takes about 1.85 GB of memory after the fingers are
  joined, and signoff starts the runs of all benches in parallel.
- The ground drop across the matrix is 1.196 mV at its largest and 0.918 mV
  between two MSB sites, against the 0.1 mV of the plan (section 16.8).
  The current goes down on the 0.3 um met2 straps alone, and each trunk
  lands through a single via3 cut.

## 15. dac_switchrows: switch rows

### 15.1 Floorplan

The switch rows are built by `dacgen/switchrows.py` as one placement object,
from which `dacgen/netlist.py` writes the subcircuit and
`dacgen/layout/tiler.py` the GDS, in the x coordinates of the matrix.  The
68 switch cells stand in six rows of two places per column, so every column
of the matrix (51.36 um pitch) has 12 places and the block has 96.  Row k
(row 0 at the top) holds the MSB cells of matrix rows k and k + 4, left and
right.  In the column of the low-order site five places stay free (row 3
left, rows 4 and 5), and `switchrows.assign` tries the 120 ways of putting
the five low-order cells there and keeps the one that leaves the most room
between cells.  The result is listed below.  The 28 places that stay empty
in the other columns (rows 4 and 5) hold a clock-load cell each (section
15.2).

| Cell | Master | Row, place |
|---|---|---|
| U0 | dac_switch_unary | row 3, left |
| U1 | dac_switch_unary | row 4, left |
| B1 | dac_switch_bin2 | row 4, right |
| U2 | dac_switch_unary | row 5, left |
| B0 | dac_switch_bin1 | row 5, right |

Each NS line drops straight from the matrix's NS pin, so a cell's x is set
by that line, which must land on the cell's NS strip (section 3) with the
via3's enclosure.  Each cell is drawn either as drawn (R0) or mirrored left
to right (MY), whichever lets the left cell of a place pair sit furthest
left and the right cell furthest right; 33 cells are R0 and 35 MY.  Every
cell keeps 0.65 um from its column's bound (the tap columns of the matrix)
and 1.3 um from its neighbour, above the n-well spacing.  Rows stand at a
pitch of 37.295 um (cell height 35.795 um and 1.5 um between rows), and all
cells of a row share the y of their origin, so their strips line up.

All vertical wiring is met4, each line at its own x, so no two lines cross.
Measured from a column's left bound, the NS line of matrix row r lies at
2.035 + 6.42 r um and that of a low-order cell at 4.035 + 6.42 p um (p its
first pair), as the matrix draws them.  The D line of a cell lies 0.8 um
right of its NS line and runs from the cell's D strip to the bottom edge.
The other verticals use the free slots at 6.645 + 6.42 q um: VSS (q = 0) and
DVDD (q = 1) trunks in every column, the clock spine (q = 3) in every
column, and the IOUTP, IOUTN and VCAS trunks (q = 4, 5, 6) in the
low-order column, which reach every row's rail.

The cells' strips, joined by met3 across the gaps, form the row rails:
IOUTP, IOUTN and VCAS over every cell that has them, DVDD and VSS over the
whole row.  CLK has one rail per column and row, from bound to bound less
0.65 um.  Every cell carries its own substrate and well taps.  No AVDD rail
is drawn, because no device of the rows connects to AVDD; the outputs reach
it only through the external loads, and the bias will bring it into the
core.

The picture below was written from `build/dac10/dac_switchrows.gds` by
`python3 -m dacgen.views.picture build/dac10/dac_switchrows.gds
doc/dac_switchrows.png --width 900` on 2026-12-23.

![dac_switchrows layout](dac_switchrows.png)

### 15.2 Clock tree

CLK enters at a met2 pin on the bottom edge and drives the root inverter
`dac_inv_32`, whose output CLKT feeds an H-tree of met3 in three levels
(tracks at y = 2.0, 3.2 and 4.4 um), halving the distance at every level.
Its eight leaves are the inputs of one `dac_inv_16` per column, each at the
same offset from its column's bound, so every path from the root to a
column inverter has the same length.  Each column inverter drives its
column's spine, the six CLK rails and the 12 latches of the column, so CLK
reaches every latch through two inversions and keeps its sense.  The
inverters are cells of the project's gate library (section 17): one row
4.0 um high with met1 rails and their own taps, fingers of 0.65/0.15 um NMOS
and 1.0/0.15 um PMOS, inputs and outputs on met2.

Every branch has one root inverter, one column inverter, 12 latch loads and
the same wire.  In the seven columns without low-order cells four of the
loads are `dac_clkload` cells.  Each holds the latch's clock inverter and,
as gate capacitors with drain and source on a rail, the other devices that
CLK and CLKB drive in the latch, all at the latch's sizes.
`tests/test_switchrows.py` reads from the placement that every column has
12 loads and one column inverter, that every column's clock wires are the
same shapes moved by the column pitch, and that the H-tree is symmetric
about the root with tracks of equal length at each level.

The gate library cells are listed below, from `signoff run
signoff/dac10.toml` on 2026-12-23.

| Cell | Fingers (NMOS, PMOS) | Width (um) | Area (um2) |
|---|---|---|---|
| dac_inv_1 | 1, 1 | 1.00 | 4.36 |
| dac_inv_2 | 2, 2 | 1.44 | 6.12 |
| dac_inv_4 | 4, 4 | 2.32 | 9.64 |
| dac_inv_8 | 8, 8 | 4.08 | 16.68 |
| dac_inv_16 | 16, 16 | 7.60 | 30.76 |
| dac_inv_32 | 32, 32 | 14.64 | 58.92 |
| dac_clkload | 3, 3 (one each) | 4.36 | 64.72 |

### 15.3 Ports

The ports are listed below.  Pins on the top edge stand right under the
matrix's NS pins.

| Port | Layer | Where | Net |
|---|---|---|---|
| NS_R_C (63), NS_U0, NS_U1, NS_U2, NS_B1, NS_B0 | met4 | top edge | cascode source of the cell of that site |
| D_R_C (63), D_U0, D_U1, D_U2, D_B1, D_B0 | met4 | bottom edge | latch input of the cell of that site |
| CLK | met2 | bottom edge | root inverter input |
| IOUTP, IOUTN | met4 | bottom edge, low-order column | output trunks |
| VCAS | met4 | bottom edge, low-order column | cascode gates |
| DVDD, VSS | met4 | bottom edge, column 0 | supply trunks |

### 15.4 Size and sign-off

The figures below come from `make` and `signoff run signoff/dac10.toml` on
2026-12-23.

| Figure | Value |
|---|---|
| Bounding box | 410.88 um x 235.37 um |
| Area (`dac_switchrows.area_um2`) | 96,709 um2 |
| Architecture's estimate (section 4.6), 483 um2 cells as built | about 65,000 um2 |
| Devices in LVS | 2,659, 142 ports |
| Extracted wiring (`dac_switchrows.wiring_fF`) | 9,318 fF |

The rows pass drc (KLayout's kit deck and Magic), lvs and pex.  They are
49 % above the architecture's estimate for the cells as built, because the
cells grew by 4.35 um for their row strips and output channel and by
5.28 um for the latch inverters of four fingers (section 15.5).

### 15.5 Timing and output load

The rows carry two rows of their own in `signoff/dac10.toml`:
`rows_clk_path` (at most 1.5 ns) and `rows_settle_estimate` (at most 7 ns).
Since the decoder and the channel joined the array, signoff takes both from
the array bench on `dac_array` (section 16.6), in which the decoder drives
the D lines.  The figures of this section come from the command bench
`rows`, `python3 -m dacgen.measure.rows`, which drives every D pin of the
rows from an ideal source and is now run by hand on the extracted
`dac_switchrows` and `dac_matrix`.  It fills `benches/rows.sp` and runs one ngspice session: two
AC runs for C_out and one transient.  The matrix is not simulated.  Every
site is replaced by an ideal sink of its cell's current (16, 4, 2 or 1 LSB)
and a capacitor of the extracted wiring on its NS net in `dac_matrix` (42.7
fF to 62.7 fF for the largest, by corner), so the units' drain junctions are
left out.  VCAS is the sizer's value at the corner, which the balanced-margin
rule of the cell bench sets (section 5.1).  The outputs are loaded as in the
cell bench, and the extracted capacitors are scaled by the same field-oxide
factor.  The transient starts from the operating point with CLK and every D
low, so the transparent latches start in a known state, and runs one pair
of transitions: every D rises and is latched at the falling CLK edge at
7.5 ns, then falls and is latched at 17.5 ns (10 ns period).  C_out of
IOUTP is taken from an AC run at 1 MHz with every D high, that of IOUTN
with every D low, with CLK low and both outputs held at AVDD - 0.5 V.  The
wiring part is the scaled extracted capacitance on the net, and the drain
part is the rest.

| Figure | Definition |
|---|---|
| clk_path_ns | CLK pin falling through DVDD/2 to the latest GP/GN crossing of the 68 cells, larger of both directions |
| clk_skew_ps | latest less earliest crossing, larger of both directions |
| cout_p_ff, cout_n_ff | C_out of IOUTP and IOUTN |
| cout_wiring_p_ff, cout_wiring_n_ff | extracted capacitance on the net |
| cout_drains_p_ff, cout_drains_n_ff | C_out less the wiring |
| settle_estimate_ns | clk_path_ns + 7.62 x 500 ohm x (1 pF + the larger C_out) |
| ns_cap_max_ff | largest NS capacitance given to a site |

The results below come from `signoff run signoff/dac10.toml` on 2026-12-23
(each corner's `build/signoff/dac10/spec/rows/CORNER/command.log`).  The
clock path is met at every corner.  The settling estimate misses 7 ns at
ss_cold and ss_hot and stands on the pending list with these figures.  It
holds the cell currents and VCAS ideal, and the extracted core with its own
bias misses the specification's 8 ns settling row (section 16.6).

| Figure | Row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| clk_path_ns | at most 1.5 | 0.700 | 1.434 | 1.147 | 0.449 | 0.446 |
| clk_skew_ps | 20 (architecture, section 4.5) | 14.1 | 26.7 | 24.4 | 6.7 | 5.6 |
| latest cell | | NS_5_3, D falling | NS_U0, D falling | NS_U0, D falling | NS_5_3, D falling | NS_5_3, D falling |
| cout_p_ff | | 424.6 | 484.0 | 511.1 | 353.3 | 385.8 |
| cout_n_ff | | 455.5 | 520.7 | 547.9 | 378.3 | 411.1 |
| cout_wiring_p_ff, cout_wiring_n_ff | | 395.1, 417.2 | 470.1, 496.5 | 470.1, 496.5 | 320.0, 338.0 | 320.0, 338.0 |
| settle_estimate_ns | at most 7 | 6.245 | 7.228 | 7.044 | 5.700 | 5.823 |

The clock path was mended in four steps, each built, extracted and run
with the bench at every corner (`make`, `signoff extract
signoff/dac10.toml dac_switchrows` and `python3 -m dacgen.measure.rows
--netlist build/extracted/dac_switchrows.spice --matrix MATRIX --corner
CORNER --out DIR`, with MATRIX the extracted `dac_matrix` of the sign-off
run).  The table gives clk_path_ns and settle_estimate_ns at the two slow
corners.

| Step | Change | ss_cold path | ss_cold settle | ss_hot path | ss_hot settle |
|---|---|---|---|---|---|
| 0 | as drawn in part 3: root `dac_inv_16`, column `dac_inv_8`, latch inverters of one finger | 1.962 | 7.747 | 1.554 | 7.443 |
| 1 | latch inverters of two fingers | 1.715 | 7.503 | 1.381 | 7.273 |
| 2 | column inverters `dac_inv_16` | 1.764 | 7.553 | 1.361 | 7.252 |
| 3 | root inverter `dac_inv_32` (with step 2) | 1.502 | 7.291 | 1.188 | 7.080 |
| 4 | latch inverters of four fingers (kept, with steps 2 and 3) | 1.434 | 7.228 | 1.147 | 7.044 |

The latch was the first cause.  A run of the extracted cell at ss_cold with
each latch node written out (latch inverters of one finger) put 0.29 ns
into the inverter from A to QB and 0.32 ns into the one from QB to Q,
because each drives a 3 um pull-up of the driver.  Doubling the two
inverters in that netlist brought the cell's crossing from 1.231 ns to
0.962 ns, and doubling the clock inverter instead gave 1.143 ns, so the
inverters were widened and the clock inverter, which loads the tree, was
not.  Step 2 made the path longer, because the root then drove twice the
input capacitance: the root stage rose from 0.227 ns to 0.337 ns while the
column stage stayed at 0.32 ns (`python3 studies/rows_stages.py ROWS
MATRIX ss_cold OUT`).  The column clock net carries 135 fF to 151 fF of
wiring and 60 um of latch gates, and the H-tree 74 fF.  A root of 32
fingers (step 3) sharpened the H-tree's edge.  A tapered root of three
inverters (4, 16 and 64 fingers) was tried in the netlist and gave
1.698 ns, because each added stage costs about 0.15 ns at ss_cold.  The
root of 32 fingers loads the CLK pin with 32 fingers of each device.

With the four steps in place, the tree takes 0.431 ns at ss_cold (root and
H-tree 0.199 ns, column inverter, spine and rails 0.222 ns to 0.233 ns) and
0.229 ns at tt, and the latch and driver the remaining 1.003 ns and
0.471 ns (`python3 studies/rows_stages.py ROWS MATRIX CORNER OUT` on the
extracted rows of step 4).  From the cell bench's ideal edge the same latch
and driver take 0.909 ns at ss_cold (section 5.3).

The clock path at ss_cold was compared once with a hand sum of stage
delays.  An inverter of the gate library takes about 190 ps into a fan-out
of four at ss_cold (section 17.3), so with a parasitic delay of one fan-out
unit the stage delay is 38 ps x (1 + h) for an electrical fan-out h.  One
finger pair (0.65/0.15 um and 1.0/0.15 um) presents about 2.9 fF (8.4 fF/um2
of oxide on 0.25 um2 and 0.25 fF/um of overlap on each side).  The root of
32 fingers (93 fF) drives 74 fF of H-tree and eight column inverters of 16
fingers (371 fF), so h = 4.8 and the stage takes 220 ps.  Each column
inverter (46 fF) drives about 143 fF of spine and rails and 60 um of latch
gates (about 106 fF), so h = 5.4 and the stage takes 243 ps.  With the
latch and driver at 0.909 ns from the cell bench the sum is 1.372 ns,
against 1.434 ns from the rows bench, and the two tree stages (0.463 ns)
against 0.431 ns from the stage split.

The settling estimate is set by the output pole.  At ss_cold 7.62 x 500 ohm
x (1 pF + 521 fF) takes 5.79 ns, so the path would have to be 1.21 ns to
meet 7 ns.  C_out is 82 % to 95 % wiring of the six row buses (2.5 mm of
met3 per output), whose capacitance is mostly fringe to the substrate and
does not fall much with the strip's width.  The extracted capacitance on
IOUTP at tt (395.1 fF) goes 184 fF to VSS (substrate and ground wiring),
68 fF to IOUTN, about 50 fF to the cells' tails, 31 fF to the switch gates
and about 42 fF to the NS and D lines that cross the buses, as summed from
the extracted netlist by net.  The output strips were moved twice while the
rows were drawn (latch inverters of one finger, four transitions in the
bench of that time); C_out at ss_cold for each drawing is listed below.

| Drawing of the output strips | cout_p_ff | cout_n_ff | settle_estimate_ns |
|---|---|---|---|
| across the devices, 0.4 um from the VCAS and DVDD strips | 548.2 | 676.9 | 8.355 |
| across the devices, 3 um from every other strip | 465.6 | 522.5 | 7.767 |
| in a channel below the devices, 3 um apart (as built) | 479.7 | 516.0 | 7.738 |

The second and third drawings differ by 1 % in the larger C_out.  The third
was kept because its output strips cross no device of the cell.  Across
the devices the buses took 140 fF (IOUTP) and 198 fF (IOUTN) from the
cells' own nets, switch gates included; in the channel they take about
80 fF and 110 fF, mostly from the tails and the switch gates.

C_out was compared once with a hand sum.  For the 68 IOUTP drains at tt,
the kit's junction, gate-edge and overlap capacitances of
`nfet_01v8_lvt` at 1.1 V of reverse bias give 0.56 fF for an MSB switch and
0.27 fF for a low-order one, 36.6 fF in all.  With the 392.5 fF of
extracted wiring that is 429.1 fF, against 420.9 fF from the AC run.
`tests/test_rows_bench.py` makes the same comparison on a three-cell case.

The whole command took 36 s on one core at ss_cold (both AC runs and the
transient of 22 ns), measured on 2026-12-23 by running it by hand with
`time`; the bench of four transitions over 90 ns that it replaced took
59 s.  In the terms of the architecture's section 5.5 the bench costs five
runs and about 3 CPU-minutes.

## 16. dac_array: matrix, switch rows, channel and decoder

### 16.1 Floorplan

`dacgen/array.py` places `dac_matrix`, `dac_switchrows` and `dac_decoder`
in one placement object, from which the netlist and the GDS are written.
All three share x.  The bands are listed below, top to bottom, in the
array's coordinates (`build.array_placement`).

| Band | y (um) | Contents |
|---|---|---|
| Matrix | -26.115 to 380.525 | `dac_matrix` with its dummy and guard rings |
| Gap | -29.115 to -26.115 | the NS lines' via stacks |
| Switch rows | -264.485 to -29.115 | `dac_switchrows` |
| Permutation channel | -270.485 to -264.485 | two supply buses and three tracks (section 16.2) |
| Decoder | -310.385 to -270.485 | `dac_decoder` |

Each NS line leaves the matrix on its met2 lane, steps up to met4 through
one via2 and one via3 1.5 um below the matrix, and drops straight to the
rows' pin and on to its cell, so every NS line is one vertical run with no
crossing.  The rows' VSS trunks rise into the matrix and land through via3
on its lowest met3 ground strap, so the array has one VSS net.  Under the
rows, the rows' pins for IOUTP, IOUTN, VCAS, CLK, DVDD and VSS carry on
down over the decoder on met4, which the decoder leaves free, to the bottom
edge, where the decoder's D pins are too.  Over the decoder the output
lines are 1.0 um wide and the supply lines 2.0 um.

The longest NS line, from the site's NS row to the cell's NS strip, is
393.4 um for the MSB cells of matrix row 0 and 446.5 um for the low-order
cells in the lowest switch row (NS_U2 and NS_B0), and the shortest is 194.1
um (`python3 studies/ns_lines.py`, 2026-12-23).

The picture below was written from `build/dac10/dac_array.gds` by
`python3 -m dacgen.views.picture build/dac10/dac_array.gds
doc/dac_array.png --width 500` on 2026-12-23.

![dac_array layout](dac_array.png)

### 16.2 Permutation channel

The channel joins every decoder output to the D pin that it drives, as
`decoder_layout.destinations` gives them from `dacgen/sequence.txt`: T_k to
the D pin of the switch cell under site s(k), U1 to U3 to D_U0 to D_U2, and
B1 and B0 to D_B1 and D_B0.  `dacgen/channel.py` draws it.  A route rises
on met2 from the output pin (0.4 um wide), turns through one via2 onto a
met3 track (0.4 um wide), runs along it and turns through one via3 onto a
met4 drop (0.3 um) that climbs to the D pin.  Verticals under a track are
met2 and above it met4, so two routes can meet only on a shared track.  The
tracks are packed by the left-edge rule with 0.3 um between the ends of two
routes on one track (via landings included).  The decoder's output order
already follows the D pins, so the longest jog is 11.8 um and the 68 routes
need three tracks (53, 14 and 1 routes).

The two lowest tracks are a VSS and a DVDD bus, 1.0 um wide.  Every supply
strap pair of the decoder rises on met2 to them, and every VSS and DVDD
trunk of the rows drops on met4 to them, the trunks of columns 1 to 7
lengthened through the rows' clock band.  The decoder therefore draws its
switching current from the rows' grid at nine strap pairs.  CLK comes down
from the rows' pin on met2 and cannot go on down on met2, because a
decoder strap stands under it.  It is packed like a route with its layers
the other way round, and lands on the lowest route track, from which it
leaves on met4 0.235 um to the left (`array.free_x`, at least 0.8 um from
every met4 drop of the channel) and runs down over the decoder.

| Figure | Value |
|---|---|
| Channel height | 6.0 um (0.8 um margins, two buses, three tracks at 0.7 um) |
| Channel area | 2,465 um2 (410.88 um x 6.0 um, the rows' width) |
| Vias per route | one via2 and one via3 |

`tests/test_channel.py` checks from the placement that T_k's route stands
on the output pin of T_k and ends on the D pin of site s(k) for every k,
and that no two nets in the channel touch or come within the layer's
spacing on met2, met3 or met4.

### 16.3 Ports

The ports are listed below.  Every pin on the bottom edge is 0.5 um long.

| Port | Layer | Where | Net |
|---|---|---|---|
| D9 to D0 | met2 | bottom edge, x = 176.11 um to 248.74 um | decoder inputs |
| CLK | met4 | bottom edge, x = 202.475 um | clock |
| IOUTP, IOUTN | met4 | bottom edge, x = 185.83 um and 192.25 um | outputs |
| VCAS | met4 | bottom edge, x = 198.67 um | cascode gates |
| DVDD | met4 | bottom edge, x = 12.49 um | digital supply |
| VSS | met4 | bottom edge, x = 6.07 um | ground of all three parts |
| VB | met2 | top edge | source gates |

### 16.4 Size and sign-off

The figures below come from `make` and `signoff run signoff/dac10.toml` on
2026-12-23.

| Figure | Value |
|---|---|
| Bounding box | 427.83 um x 690.91 um |
| Area (`dac_array.area_um2`) | 295,592 um2 (0.296 mm2) |
| Devices in LVS | 6,735, 17 ports |
| Extracted wiring (`dac_array.wiring_fF`) | 20,495 fF |

`dac_array` passes drc, lvs and pex.  With the architecture's share for the
bias (0.003 mm2, section 4.6) the whole core comes to about 0.299 mm2,
against the specification's 0.35 mm2.  The decoder and channel take 0.019
mm2 (16,206 um2 and 2,465 um2) of the 0.030 mm2 planned for them.

### 16.5 Sequence read back

`make checks` runs the placement-sequence check, `python3 -m
dacgen.checks.sequence build/dac10/dac_array.gds --top dac_array`
(`dacgen/checks/sequence.py`).  It extracts connectivity from li1, met1 to
met4 and their cuts with KLayout's netlist extractor, never through
contacts to poly or diffusion, follows each decoder output from its pin to
the D pin of the switch cell that it reaches and that cell's NS pin to the
site NS pin that it reaches, and requires exactly one of each.  Rows and
columns of the sites are ranked from the site instances' centres (row 0 at
the top).  The order read back is compared with `dacgen/sequence.txt`, and
the gradient criterion of section 12.1 is run again on it.  On the built
array it reads 989 nets in under 2 s and prints the table below, which equals
the committed sequence, and the unary and binary outputs reach NS_U0,
NS_U1, NS_U2, NS_B1 and NS_B0 in order.

| Row | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 |
|---|---|---|---|---|---|---|---|---|
| r0 | T18 | T59 | T26 | T41 | T10 | T51 | T22 | T6 |
| r1 | T3 | T30 | T39 | T56 | T45 | T35 | T15 | T61 |
| r2 | T33 | T47 | T36 | T5 | T58 | T46 | T19 | T29 |
| r3 | T9 | T24 | T49 | low | T12 | T25 | T2 | T55 |
| r4 | T14 | T62 | T53 | T42 | T54 | T34 | T43 | T27 |
| r5 | T50 | T7 | T17 | T63 | T8 | T21 | T40 | T38 |
| r6 | T57 | T20 | T23 | T13 | T1 | T16 | T32 | T11 |
| r7 | T44 | T37 | T31 | T28 | T4 | T52 | T60 | T48 |

The gradient ratios of the order read back (worst INL over the largest site
deviation, bound 1.25) are 0.932 (linear in x), 0.959 (linear in y, the
worst), 0.714 and 0.914 (diagonals), 0.922 (radial), 0.920 and 0.833
(saddles), the figures of section 12.2.

The planted fault `sites_swapped` (`tests/faults/sites_swapped.patch`)
exchanges the D pins of T1 and T2 in `decoder_layout.destinations`, so the
decoder, the channel and the netlist follow the swap and LVS stays clean,
while `sequence.txt` is unchanged.  The check then fails with "the order
read back differs from .../dacgen/sequence.txt in 2 outputs: T1 reaches
NS_3_6, not NS_6_4; T2 reaches NS_6_4, not NS_3_6".

### 16.6 Array bench: clock path, settling and hold margin

The rows `rows_clk_path` (at most 1.5 ns), `rows_settle_estimate` (at most
7 ns) and `hold_margin` (at least 0 ns) come from one transient per corner
on one deck, the command bench `array` (`python3 -m dacgen.measure.array`,
`benches/array.sp`) on the extracted `dac_array`.  The bench reads the flat
netlist and leaves out the matrix's devices: the units, gated by VB, and
the dummies, gated by VSS with drain and source on VSS or on the middle of
a dummy stack.  The 68 NS nets are where the units meet the switch cells,
63 with 16 units, three with four, one with two and one with one, and each
becomes an ideal sink of its cell's current.  The extracted wiring of the
whole block stays, the NS lines' wiring in the matrix included, and a
capacitor to a net that only matrix devices touched is moved onto VSS.  For
each NS net the bench finds the cascode, the switch pair and, through the
latch, the cell's D and CLK nets.  VB is held at the sizer's value, VCAS at
the sizer's value for the corner, and the outputs are loaded as in the cell
bench.  The parallel fingers of a device are joined into one instance with
`m`, which leaves the figures unchanged to five digits at ss_cold and
ff_cold (the same runs without joining gave the same clock path, skew,
delays and margin) and halves the memory to 1.85 GB per run.

All ten D bits are driven from one source, from code 0 to 1023 at the
rising CLK edge at 2.5 ns and back at 12.5 ns, so every thermometer, unary
and binary line moves once each way and is latched at the falling edges at
7.5 ns and 17.5 ns.  Each D edge is launched at the rising CLK edge itself,
which is the case that the hold margin judges.

| Figure | Definition |
|---|---|
| clk_path_ns | CLK pin falling through DVDD/2 to the latest GP/GN crossing of the 68 cells, larger of both directions |
| settle_estimate_ns | clk_path plus 7.62 x 500 ohm x (1 pF + the larger C_out) |
| decoder_min_ns, decoder_max_ns | D pin through DVDD/2 to the first and last latch input through DVDD/2, over both edges |
| insertion_ns | CLK pin rising through DVDD/2 to the latest latch clock (the gate of the latch input's PMOS) |
| hold_margin_ns | per rising edge, the shortest decoder delay less the latest insertion; the less of the two edges |

The results below come from `signoff run signoff/dac10.toml` on
2026-12-23 (commit 4177e9a with the datasheet, the sign-off run of section
16.4), from `build/signoff/dac10/spec/array/CORNER/command.log`.  A run by
hand (`python3 -m dacgen.measure.array --netlist
build/extracted/dac_array.spice --corner C --out DIR`) gives the same
figures at tt and the ss corners and differs by less than 3 ps at the ff
corners.  Its model header is the kit's library, not signoff's.

The figures at the five corners are listed below.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| clk_path_ns (at most 1.5) | 0.706 | 1.449 | 1.164 | 0.466 | 0.456 |
| clk_skew_ps | 17.0 | 34.8 | 29.4 | 6.5 | 6.2 |
| C_out of IOUTP, IOUTN (fF) | 432, 462 | 492, 529 | 520, 556 | 359, 384 | 392, 416 |
| settle_estimate_ns (at most 7) | 6.277 | 7.273 | 7.092 | 5.738 | 5.853 |
| decoder_min_ns | 0.391 | 0.723 | 0.633 | 0.244 | 0.266 |
| decoder_max_ns | 1.257 | 2.847 | 2.084 | 0.785 | 0.808 |
| insertion_ns | 0.207 | 0.385 | 0.314 | 0.146 | 0.143 |
| hold_margin_ns (at least 0) | 0.189 | 0.345 | 0.324 | 0.102 | 0.126 |

The clock path is met at every corner, and the hold margin is positive at
every corner, least at ff_cold (0.102 ns).  The settling estimate misses 7
ns at ss_cold and ss_hot, as it did with the rows bench (section 15.5), and
stays on the pending list.  The estimate holds VB and VCAS ideal, and the
extracted core with its own bias misses the specification's 8 ns settling
row at ss_cold, ss_hot and ff_hot, because after a full-scale step VB and
VCAS recover over microseconds.  The clock path at ss_cold is 15 ps longer
than the rows bench's with ideal D sources (1.434 ns), and the insertion
delay is the clock tree's of section 15.2 plus the CLK line in the channel
and over the decoder.

The first array run, with the decoder's `dac_inv_2` on the D lines, put
the clock path at 1.718 ns at ss_cold, 0.28 ns over the rows bench.  The D
line of cell NS_4_3 sagged from 1.40 V to 1.23 V for about 1 ns after the
falling edge, while its latch input charged node A and fought the latch's
feedback.  `python3 studies/decoder_drive.py ARRAY ss_cold OUT 1 2 3 4
1:0.42/0.3 2:0.42/0.15` widens the drivers of the 68 D lines in the
extracted netlist by a factor, and sets the latch's feedback transmission
gate to a given size, with the layout unchanged.  Its results on the
inverter-2 decoder are listed below.

| Drivers | Feedback gate | clk_path_ns | clk_skew_ps | hold_margin_ns |
|---|---|---|---|---|
| as drawn (`dac_inv_2`) | as drawn | 1.718 | 98.4 | 0.302 |
| x 2 | as drawn | 1.522 | 53.7 | 0.261 |
| x 3 | as drawn | 1.457 | 38.9 | 0.276 |
| x 4 | as drawn | 1.448 | 34.2 | 0.306 |
| as drawn | 0.42 um / 0.3 um | 1.682 | 96.8 | 0.294 |
| x 2 | 0.42 um / 0.15 um | 1.489 | 52.9 | 0.261 |

The study ran on 2026-12-23 on the netlist of the decoder before the change
(commit 54f3d30), built and extracted in a separate work tree.

A weaker feedback gate gains little, so the load is the D line and the
latch input, not the contention.  A factor of 3 or more comes within
about 20 ps of the ideal D (1.434 ns), so the decoder's output inverter became
`dac_inv_8` (a factor of 4).  It does not fit the 6.0 um pitch beside its
AOI21, so the output inverters stand in a row of their own (section 18.2).

### 16.7 Setup and hold at the D pins

D reaches the latches through the decoder and the permutation channel, and
CLK through the clock tree.  Setup and hold at the pins were measured with
`python3 studies/setup_hold.py`, which writes `studies/setup_hold.txt` and
takes the latch figures from section 5.5.  Every run is the deck of the
array bench (`dacgen.measure.array`) on the extracted `dac_array`, with the
D edges launched a time `launch` after the rising CLK edges at 2.5 ns and
12.5 ns.  All ten bits move together, from code 0 to 1023 and back, so every
decoder output and latch input moves once each way.  The code is taken at
the falling edges at 7.5 ns and 17.5 ns.

Setup is measured at ss_cold as 5 ns less the latest launch at which every
cell reaches its new state and the clock path (CLK pin to the latest
switch-gate crossing, both directions) is at most 10 % longer than at
launch 0.  Hold is measured at ff_cold as the least launch at which no
cell's GP - GN moves by more than 10 % of DVDD between the D edge and the
next falling edge.  Each search runs three launches at a time for four
steps, over 0 ns to 5.12 ns for setup and -1.28 ns to 1.28 ns for hold, so
it resolves setup to 20 ps and hold to 10 ps.  The passing end of the last
step is given.

The hand sums are those of the architecture (section 2).  The setup is the
decoder's longest delay plus the latch setup less the clock insertion
delay, and the hold is the insertion delay plus the latch hold less the
decoder's shortest delay.  The decoder delays and the insertion delay are
the array bench's figures at launch 0 (decoder_min_ns, decoder_max_ns and
insertion_ns), and the latch figures are those of section 5.5.  The
results are listed below.

| Figure | Unit | ss_cold | ff_cold |
|---|---|---|---|
| Setup, measured | ns | 2.18 | |
| Setup, hand sum | ns | 2.331 | |
| Measured over hand sum | | 0.935 | |
| Hold, measured | ns | | -0.22 |
| Hold, hand sum | ns | | -0.153 |
| Measured over hand sum | | | 1.44 |
| decoder_min_ns | ns | 0.723 | 0.244 |
| decoder_max_ns | ns | 2.847 | 0.786 |
| insertion_ns | ns | 0.385 | 0.146 |
| clk_path_ns at launch 0 | ns | 1.449 | 0.467 |
| Latch setup or hold | ns | -0.131 | -0.055 |

For the steps that the study measured, in which all ten bits move
together, D must therefore be in place 2.18 ns before the falling CLK edge
at ss_cold, and may change from 0.22 ns before the rising edge at ff_cold.
A step in which D7 alone completes R7, such as 895 to 896, arrives later
and fails that setup at ss_cold: R7's `dac_nor3_2` then rises alone through
its three series PMOS while it drives 16 AOI21 inputs and a channel track,
and the latches take eight thermometer lines low until the decoder has
settled.
The figures come from the run of 2026-12-23 on commit e13620e, with the
decoder's `dac_inv_8` outputs.  At a launch of -0.22 ns the gates of B0
moved by 118 mV, under the 180 mV limit, and at -0.23 ns the B1 and B0
cells turned over.

The measured setup lies 150 ps below the hand sum, close to the difference
between the two 10 % allowances, 145 ps of the array's 1.449 ns clock path
against 83 ps of the latch's 0.834 ns.  The hand hold takes the worst latch
hold (D falling) with the shortest decoder delay (D rising), which do not
occur in the same transition, and the low-order cells B1 and B0, which move
first, have the shortest decoder paths.  The ratio of two small negative
numbers is no factor test, so `tests/test_setup_hold.py` holds only the
measured setup within 0.75 to 1.33 times its hand sum.

The deck moves all ten bits at once, from 0 to 1023 and back.  The longest
delay of the decoder bench's steps (T31 at the step from 0 to 511, section
18.7) is not in it, and on the decoder bench's 20 fF loads it is 0.23 ns
longer at ss_cold than the longest delay of this deck.  The setup for that
step is therefore estimated at about 2.41 ns, and it was not measured at
transistor level.  Neither deck holds a step in which D7 alone completes
R7.  The insertion delay of the hand sums is taken at the rising CLK edge,
where the array bench measures it.  For setup the latch opens on the
falling edge, whose insertion delay was not measured.

The study ran 28 decks, at most three at once on one core each, and each
took 49 s to 68 s.  A first run of the study on the decoder with
`dac_inv_2` outputs (commit 94970f1) gave a setup of 2.04 ns and a hold of
-0.17 ns, with the clock path at 1.718 ns.

### 16.8 Ground IR drop across the matrix

At full scale the matrix sinks 1.0 mA into its ground mesh (section 11.1),
and the current leaves it where the switch rows' VSS trunks land on the
met3 strap of the lower dummy row, through one via3 cut per trunk.  The
drop was measured with `python3 -m dacgen.measure.irdrop --sizes
build/dac10/sizes.json` (`dacgen/measure/irdrop.py`), which reads
`build/dac10/dac_array.gds`.  It follows the VSS net of `dac_matrix` from
its VSS label as the VSS check does (section 13), and turns the met1 rails,
the met2 and met3 straps and the via1 and via2 cuts of that net into a
resistor network.  Each shape is cut into boxes that conduct along their
longer side.  Every live unit (1,023, the spare and the dummies carry none)
sinks 0.9775 uA at the centre of the mcons on its source row, and the met3
side of each of the eight landing cuts is held at 0 V.  NumPy solves the
network in one dense solve.

The resistances are the nominal extraction values of the kit's Magic tech
file (`sky130A/libs.tech/magic/sky130A.tech`, section extract), listed
below.

| Layer or cut | Resistance |
|---|---|
| met1, met2 | 0.125 ohm/sq |
| met3 | 0.047 ohm/sq |
| via1 | 4.5 ohm per cut |
| via2, via3 | 3.41 ohm per cut |
| mcon | 9.3 ohm per cut |
| licon on n+ diffusion | 185 ohm per cut |

The results of the run of 2026-12-23 are listed below.  The run took 8.3 s
and about 0.83 GB on two threads, for 6,225 free nodes and 10,992
resistors.

| Figure | Value | Plan (section 5.4) |
|---|---|---|
| Largest drop, landing to a unit source | 1.196 mV (XS0_4) | 0.1 mV |
| Largest difference of two MSB site means | 0.918 mV (XS0_4 against XS7_0) | 0.1 mV |
| Current through a landing | 108.8 uA to 178.9 uA | |
| Drop across a landing's via3 cut | 0.371 mV to 0.610 mV | |
| Drop across a source row's 13 licon and 13 mcon cuts | 0.015 mV | |

The last two drops are not added to the first two.  The via3 drop moves
every source by nearly the same amount, and the contact drop is the same in
every unit.  Both mesh figures are about ten times the plan's budget, so the
command exits non-zero.

The drop is almost all vertical.  The met1 rails and met3 straps run along
the rows, so every row's current goes down the 67 met2 straps, 0.3 um wide,
which in parallel give 6.22 mohm per um of height.  Each row sinks 125 uA
at its middle, 33.62 um + k x 44.45 um above the lowest strap (k = 0 for
the bottom row).  The hand estimate of `tests/test_irdrop.py` puts the top
row at 6.22 mohm/um x 125 uA x 1,513.6 um = 1.177 mV and the bottom row at
6.22 mohm/um x 1.0 mA x 33.62 um = 0.209 mV, plus 0.051 mV across one via2
cut per strap into the lowest strap.  That gives 1.228 mV for the largest
drop and 0.968 mV from top to bottom, against the measured 1.196 mV and
0.918 mV.  The right-hand landing carries the most current because the
matrix reaches 51 um beyond it and only 13 um beyond the left-hand one.

The li1 of the tap columns and the substrate are not in the network.  Each
unit's current enters its rail at one point instead of along its row.  Half
that current through the 3.2 um of rail to the tap column on either side
drops 0.75 uV, which bounds the error.

### 16.9 Antenna check

Sign-off runs no antenna rules, so `make checks` runs Magic's antenna check
with the kit's rules on the top block: `python3 -m dacgen.checks.antenna
build/dac10/dac_array.gds --top dac_array` (`dacgen/checks/antenna.py` and
the Magic script `dacgen/checks/antenna.tcl`).  The Makefile variable
`ANTENNA` names the block, and `dac10_core` takes the place of `dac_array`
there once it is built.

The rules are the antenna section of the kit's `sky130A.tech`, in Magic's
partial model.  At each plane from li1 up, a gate's net is followed as far
as that plane and the ones below it reach, and the sidewall area of its
wiring on that plane is held against the gate area on the net.  The limit is
75 for li1 and 400 for met1 to met5.  A net that reaches diffusion at that plane counts as
tied down and is given a higher limit.

Magic runs in a temporary folder outside the project, with the GDS, the top
cell and the report file in `DACGEN_GDS`, `DACGEN_TOP` and `DACGEN_REPORT`:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc dacgen/checks/antenna.tcl

The script reads the GDS (`gds read`), stops if the top cell is not in it,
extracts connectivity only (`extract no all`, `extract do local`, `extract
all`), clears the extractor's feedback and runs `antennacheck debug` and
`antennacheck`.  Magic prints through Tcl's `puts`, so the script catches
what antennacheck prints and writes it to the report.  The feedback count,
the net under each violation (`getnode` on the metal of the violating
plane) and the MOSFETs and distinct gate nets of a flat netlist of the same
extraction (`ext2spice hierarchy off`) follow, and the line `end of antenna
check` closes the report.  antennacheck prints a progress line every 100
gate nets, and these must agree with the gate nets of the flat netlist.

The check passes only on a complete report without violations.  It fails in
the cases below.

| Case | Message |
|---|---|
| violation | one line per violation: net, plane, Magic's ratio and limit, the gate's cell and position in um |
| GDS file missing | "no such layout" |
| top cell not in the GDS, or any Tcl error in the script | "Magic stopped: ..." |
| `magic` not on `PATH`, `PDK_ROOT` unset, the kit's magicrc missing | says which |
| Magic killed or exiting with a non-zero status | the status and the last lines of Magic's log |
| Magic still running after 1800 s | "Magic ran past its time limit of 1800 s" |
| report missing, empty, or without its end marker | says which |
| a report line, or a line that antennacheck printed, not understood or out of place | the line and its number |
| no MOSFET gate found | "Magic found no MOSFET gate" |
| progress count and flat netlist differ | both counts |
| feedback entries without a printed violation, or the reverse | both counts |

The check passed on `dac_array` on 2026-12-23 in three runs on one core,
in 145 s, 153 s and 175 s (the last one under `make checks`), at about 0.12
GB.  In a fourth run, with a time stamp on every line of Magic's output,
extraction took 17 s and antennacheck 129 s, 126 s of which went to the
first 100 gate nets.  The results are listed below.

| Figure | Value |
|---|---|
| MOSFETs in the flat netlist | 6,735 |
| Gate nets checked | 557 |
| Violations | none |

No net of `dac_array` exceeds a limit, so no diode or metal jump was added.
In `dac_array` the VB, VCAS and CLK pins reach gates only, because the bias
and the clock source lie outside the block.  `dac10_core` adds the bias.  On
a copy of `dac_array` with a met2 line of 2,000 um x 0.14 um added to the D5
pin, run by hand, the check failed with "net D5 at plane metal2, ratio
2912.93 above limit 400, gate in dac_inv_2_13 at (218.845, -309.525) to
(218.995, -308.875) um".

`tests/test_antenna_check.py` runs Magic on one `nfet_01v8` drawn with
klayout.db, whose gate carries licon, li1, mcon and met1.  With a met1 line
of 2,000 um x 0.14 um on the gate the check fails on net G at plane metal1,
and with a line of 5 um it passes.  The parser is tested on the reports in
`tests/cases/antenna_*.txt` (clean, one violation, garbled, without the end
marker, empty) and on variants of the clean one.  A missing GDS, a missing
cell, `magic` missing from `PATH`, `PDK_ROOT` unset and a time-out fail
too.

## 17. Gate library

### 17.1 Row and layout

Every gate of the library (`dacgen/gates.py`, drawn by
`dacgen/layout/gates.py`) stands on one row 4.0 um high.  Bottom to top the
row holds a p+ tap under the VSS rail, the NMOS diffusion, the gate contact
row, the PMOS diffusion in the n-well and an n+ tap under the DVDD rail.
Both rails are met1, 0.5 um wide, over the full width.  Every device has
fingers of 0.65/0.15 um (NMOS) or 1.0/0.15 um (PMOS), against the row's
limits of 0.675 um and 1.01 um, and a gate of drive N has N fingers on every
device.  The fingers run along y through both diffusions, so a stronger gate
is wider, not taller.  Devices in series share their diffusion, and an inner
node that lies between two fingers only stays bare.

Taps, rails, implants, the contact row's NPC and the n-well run over the
full width, and everything else keeps half its spacing from the sides, so
any gate abuts any other either way round.  The n-well alone passes each
side by 0.045 um, which makes the bounding box 0.09 um wider than the
boundary.

The inverters carry every contact column up to met1, as drawn for the switch
rows.  The logic gates keep their contact columns on li1.  The writer
chooses their finger order from the devices, as an order in which the NMOS
and the PMOS each run as one diffusion.  Rail columns reach the taps' li1,
and every other net is joined on met1 tracks at fixed heights, with met1
risers where a net changes sides.  A slot that holds one net on both sides
may join the two with li1 across the contact row.  The tracks are listed
below.

| Track | Centre y (um) | Reaches |
|---|---|---|
| n1, n2 | 0.99, 1.39 | NMOS columns, through mcons |
| contact row | 1.81 | the inputs' poly contacts and vias |
| p1, p2, p3 | 2.21, 2.61, 3.01 | PMOS columns, through mcons; the output's via on p3 |

The router tries the eight cheapest finger orders, each with its contacted
slots widened in 0.02 um steps, and keeps the first layout in which every
shape keeps its spacing.  A step that runs out of choices jumps back to the
latest step that it clashed with (conflict-directed backjumping).  The
drive-1 logic gates are widened until their pins fit (section 17.2), and the
drive-2 gates need no widening.  Routing all twelve logic gates takes about
1.5 s.

### 17.2 Pins

Inputs and outputs are met2 pins on a via1.  The pins are listed below.

| Port | Layer | Size | Where |
|---|---|---|---|
| A, B, C, A1, A2 | met2 | 0.4 x 0.8 um | centred on the contact row, y = 1.41 to 2.21 um |
| Y of an inverter | met2 | 0.4 x 0.8 um | y = 2.55 to 3.35 um |
| Y of a logic gate | met2 | 0.4 x 0.8 um | y = 2.85 to 3.65 um, over its via on track p3 |
| DVDD, VSS | met1 | 0.5 um rail | top and bottom edge, full width |

Every pin keeps other met2 and met3 of the cell 0.3 um away.  The column
below an input pin down to the bottom edge, and the column above the output
pin up to the top edge, each widened by the met2 spacing (0.14 um) on both
sides, hold no other met2 or met3 of the cell.  No input column overlaps
another input column or the output column in x.  A parent can therefore run
met2 straight down from every input and straight up from the output.  The
writer checks this on every cell it draws (`pin_faults` and
`column_faults`), and `tests/test_gates.py` measures it again on the shapes
of every gate of `gates.GATES`.

Because the input pins of a logic gate stand 0.3 um apart, a gate of k
inputs is at least (k + 1) x 0.4 + (k - 1) x 0.3 + 0.14 um wide.  This,
more than its devices, sets the width of every drive-1 logic gate.

### 17.3 Cells

The cells are listed below with their size and their delay into a fan-out
of four (section 17.4).  The fingers are given by their input, left to
right.

| Cell | Y | Fingers | Width (um) | Area (um2) | Devices | Wiring (fF) | FO4 tt, rise / fall (ps) | FO4 ss_cold, rise / fall (ps) |
|---|---|---|---|---|---|---|---|---|
| dac_inv_1 | !A | A | 1.00 | 4.36 | 2 | 1.70 | 124.9 / 121.5 | 245.1 / 239.1 |
| dac_inv_2 | !A | A A | 1.44 | 6.12 | 4 | 2.28 | 110.1 / 107.3 | 209.3 / 206.0 |
| dac_inv_4 | !A | A x 4 | 2.32 | 9.64 | 8 | 3.57 | 105.4 / 102.9 | 198.3 / 195.6 |
| dac_inv_8 | !A | A x 8 | 4.08 | 16.68 | 16 | 6.16 | 103.0 / 100.7 | 192.6 / 190.1 |
| dac_inv_16 | !A | A x 16 | 7.60 | 30.76 | 32 | 11.34 | 101.8 / 99.5 | 189.8 / 187.3 |
| dac_nand2_1 | !(A B) | A B | 1.68 | 7.08 | 4 | 2.18 | 157.0 / 155.6 | 308.1 / 287.4 |
| dac_nand2_2 | !(A B) | A A B B | 2.32 | 9.64 | 8 | 3.25 | 142.2 / 135.1 | 272.3 / 240.7 |
| dac_nand3_1 | !(A B C) | A B C | 2.44 | 10.12 | 6 | 2.84 | 198.6 / 197.3 | 395.8 / 350.0 |
| dac_nand3_2 | !(A B C) | A A B C C B | 3.20 | 13.16 | 12 | 5.19 | 195.5 / 194.7 | 391.6 / 344.8 |
| dac_nor2_1 | !(A + B) | A B | 1.74 | 7.32 | 4 | 2.18 | 230.8 / 181.9 | 503.5 / 418.3 |
| dac_nor2_2 | !(A + B) | A A B B | 2.32 | 9.64 | 8 | 3.24 | 210.1 / 157.1 | 445.6 / 332.0 |
| dac_nor3_1 | !(A + B + C) | A B C | 2.44 | 10.12 | 6 | 2.82 | 377.9 / 229.5 | 859.1 / 533.5 |
| dac_nor3_2 | !(A + B + C) | A A B C C B | 3.20 | 13.16 | 12 | 5.23 | 363.3 / 233.9 | 831.4 / 546.0 |
| dac_aoi21_1 | !(A1 A2 + B) | A1 A2 B | 2.52 | 10.44 | 6 | 3.30 | 309.7 / 234.4 | 677.0 / 466.2 |
| dac_aoi21_2 | !(A1 A2 + B) | A2 A1 A1 A2 B B | 3.20 | 13.16 | 12 | 5.11 | 286.0 / 212.1 | 615.7 / 427.8 |
| dac_oai21_1 | !((A1 + A2) B) | A2 A1 B | 2.36 | 9.80 | 6 | 3.14 | 284.3 / 210.6 | 616.9 / 441.2 |
| dac_oai21_2 | !((A1 + A2) B) | A1 A2 A2 A1 B B | 3.20 | 13.16 | 12 | 5.44 | 280.3 / 220.5 | 605.9 / 470.4 |

The figures were made by the commands below on 2026-12-23.

| Figure | Command |
|---|---|
| Width | the boundary of `build/dac10/CELL.gds` after `make`, read with klayout.db |
| Area, devices, wiring | `CELL.area_um2`, the lvs item and `CELL.wiring_fF` of `signoff run signoff/tmp_gates.toml --only drc,lvs,pex`, a configuration that included `signoff/dac10.limits.toml` and listed the 17 gates, deleted afterwards |
| FO4 delays | `signoff extract signoff/dac10.toml CELL`, then `python3 -m dacgen.measure.gates --cell CELL --corner CORNER --out build/gates_CORNER/CELL` |

Every logic gate has the inverter's finger widths, so an edge that passes a
series stack is slower than the inverter's.  `dac_nor3_1` rises in 378 ps
at tt and 859 ps at ss_cold, through three PMOS in series, against 230 ps
and 534 ps for its fall.

### 17.4 Delay bench

The bench is `benches/gates.sp`, filled and run by `python3 -m
dacgen.measure.gates` on the flat extracted netlist of one gate.  Every
input, with every vector of the other inputs under which the output follows
that input, has a chain of its own in the deck.  In each chain a pulse with
0.1 ns edges feeds a driver gate of the same kind, which is loaded by the
gate under test and three copies of it, and the gate under test is loaded
by four copies.  Every gate of a chain switches the same input while its
other inputs hold the vector, so the gate under test sees the edge of a gate
with a fan-out of four.  A delay runs from the gate's input crossing DVDD/2
to its output crossing DVDD/2, and the figure of each edge is the largest
over the chains.  NAND and NOR gates have one chain per input, and AOI21 and
OAI21 have five chains.  The extracted capacitors are scaled by the kit's
field-oxide factor of the corner (1.19 at ss_cold), as in the cell bench.
The transient runs 5 ns with steps of at most 2 ps.  One gate at one corner
takes 5 s to 11 s on one core, and the 17 gates at both corners took
5 min 13 s.

### 17.5 Comparison with a hand calculation

The FO4 delay of `dac_inv_1` was compared once with a hand estimate, made by
`python3 studies/gates_fo4_hand.py CORNER build/fo4_hand_CORNER`.  Each
edge is estimated as 0.69 R_on C_load plus the input-ramp term of Sakurai
and Newton (Alpha-power law MOSFET model and its applications to CMOS
inverter delay, IEEE JSSC 25(2), 1990).  R_on is the mean of V/I of the
switching device at V_ds = V_DD and V_DD/2 with V_gs = V_DD, from the kit's
currents at the corner, and alpha comes from the currents at V_gs = V_DD
and 0.75 V_DD.  C_load is four inputs and the gate's own output.  It holds
the kit's gate capacitance averaged over both input levels, the drain
junctions and the extracted wiring, with every input-to-output coupling
counted twice.  The input ramp is the driver's own edge, taken as
2.2 R_on C_load over 80 % of the swing.  The results are listed below.

| Figure | tt | ss_cold |
|---|---|---|
| R_on of the NMOS, PMOS (kohm) | 5.52, 9.78 | 7.72, 20.25 |
| alpha of the NMOS, PMOS | 1.17, 1.56 | 1.25, 1.50 |
| C_in, C_out, C_load (fF) | 2.22, 2.19, 11.08 | 2.33, 2.41, 11.72 |
| Rise, hand / bench (ps) | 119.3 / 124.9 | 250.6 / 245.1 |
| Fall, hand / bench (ps) | 119.6 / 121.5 | 271.8 / 239.1 |

The bench lies within 12 % of the estimate on both edges at both corners,
well inside the factor of two that the comparison must catch.  The term
0.69 R_on C_load alone (42 ps to 164 ps) is about half the FO4 delay,
because the input of a gate in a fan-out-of-four chain ramps as slowly as
its output.  `tests/test_fo4_hand.py` checks the study's arithmetic and its
readers.

### 17.6 Sign-off

In that run the 17 gates pass drc (KLayout's kit deck and Magic's full
rules), lvs and pex, and the twelve logic gates are now listed in
`signoff/dac10.toml`.  `tests/test_gates.py` draws fifteen gates side by
side, seven of them mirrored, so that every junction is a different pair,
and the kit's KLayout deck finds no violation in that row.  The same tests
evaluate every gate's netlist at switch level: at every input combination
the output has a path to exactly one rail, with the value of `gates.LOGIC`.
Antenna and density rules were not run on the gates.

## 18. dac_decoder: thermometer decoder

### 18.1 Logic

`dac_decoder` is described in `dacgen/decoder.py` as one instance per gate of
the gate library.  It turns D[9:4] into the 63 thermometer lines T1 to T63
by row and column decoding, turns D[3:2] into the unary lines U1 to U3, and
passes D[1:0] to B1 and B0 (architecture, section 4.5).  T_k is high for
every code whose D[9:4] is at least k, and U_a when D[3:2] is at least a.
Every output passes exactly four gates, so the 68 outputs see the same
number of stages.

The stages are listed below.

| Stage | Nets | Gates |
|---|---|---|
| 1. Input inverters | D9_B to D0_B | 10 dac_inv_2 |
| 2. Lines | R1 to R7 from D[9:7], C1 to C7 from D[6:4], V1 to V3 from D[3:2], E1 and E0 | 19 gates of drive 2 |
| 3. AND-OR | NT1 to NT63, NU1 to NU3, NB1, NB0 | 68 dac_aoi21_1 |
| 4. Output inverters | T1 to T63, U1 to U3, B1, B0 | 68 dac_inv_2 |

The second stage works on the complemented inputs.  The row lines are given
below, with (b2, b1, b0) = (D9, D8, D7).  The column lines C1 to C7 are
built the same way from (D6, D5, D4).  The line gates have drive 2, because
every R line takes 16 gate inputs (R1 takes 15) and every C line 8.

| Line | High when D[9:7] is at least | Gate | Inputs |
|---|---|---|---|
| R1 | 1 | NAND3 | b2_B, b1_B, b0_B |
| R2 | 2 | NAND2 | b2_B, b1_B |
| R3 | 3 | OAI21 | A1 = b1_B, A2 = b0_B, B = b2_B |
| R4 | 4 | INV | b2_B |
| R5 | 5 | AOI21 | A1 = b1_B, A2 = b0_B, B = b2_B |
| R6 | 6 | NOR2 | b2_B, b1_B |
| R7 | 7 | NOR3 | b2_B, b1_B, b0_B |

The unary lines are V1 = NAND2(D3_B, D2_B), V2 = INV(D3_B) and V3 =
NOR2(D3_B, D2_B), and the binary lines are E1 = INV(D1_B) and E0 =
INV(D0_B).  For k = 8i + j, the AND-OR gate of T_k is NT_k = AOI21(A1 = R_i,
A2 = C_j, B = R_(i+1)), so T_k = R_(i+1) + R_i C_j.  R_0 and C_0 are tied to
DVDD and R_8 to VSS.  The unary and binary lines pass an AOI21 with A2 on
DVDD and B on VSS (NU_a from V_a, NB1 from E1, NB0 from E0).  The instances
are named after their stage and output net (XIN_D9, XROW_R3, XCOL_C5,
XUNARY_V2, XBIN_E1, XAOI_T17, XOUT_T17).  The decoder holds 165 gates and
1,700 transistors.

`tests/test_decoder.py` reads the logic back from the netlist.  It flattens
the decoder and its gate subcircuits into transistors and settles every net
by conduction to DVDD or VSS through the transistors that are on, until
nothing changes.  A port or gate net that reaches both rails or neither is
an error.  All 1,024 codes give the truth table of `decoder.expected`, and
copies with one AOI21 input moved, a unary input moved, two outputs shorted
or one output left open are caught.  The same file counts the gates from
the D pins to every output on every path and requires exactly four.

### 18.2 Floorplan

The thermometer decoder is laid out by `dacgen/decoder_layout.py` as one
placement object, from which `dacgen/netlist.py` writes the subcircuit and
`dacgen/layout/tiler.py` the GDS.  It holds exactly the 165 gate instances
of `dacgen/decoder.py`, each a cell of the gate library, and shares the x
coordinates of `dac_switchrows`.  Four gate rows of the library's 4.0 um
row height stand one above the other, every row drawn as is (R0) with its
VSS rail at the bottom and its DVDD rail at the top.  Two channels of
horizontal met3 tracks lie between the lower rows, and 1.2 um separates the
rails of the two upper rows.  The stack is listed below, bottom to top.

| Band | y (um) | Contents |
|---|---|---|
| Input row | 0 to 4.0 | the 10 input inverters (`dac_inv_2`), D9 to D0 left to right |
| Lower channel | 4.0 to 11.5 | 10 tracks, D0_B at y = 4.6 up to D9_B at y = 10.9 |
| Line row | 11.5 to 15.5 | the 19 line gates (drive 2), R1 to R7, C1 to C7, V1 to V3, E1, E0 left to right |
| Upper channel | 15.5 to 30.7 | 21 tracks, VSS at y = 16.1, DVDD, then E0 up to R1 at y = 30.1 |
| AOI21 row | 30.7 to 34.7 | 68 `dac_aoi21_1`, each centred under its output inverter |
| Output row | 35.9 to 39.9 | 68 output inverters `dac_inv_8`, outputs at one pitch |

Every wire leaves a gate as the library's pin contract allows.  An input
runs straight down on met2 from its pin and an output straight up, each
0.4 um wide, to a via2 on its net's track.  Each channel net is one met3 track,
0.4 um wide at a pitch of 0.7 um, which runs from its leftmost to its
rightmost via.  The AOI21 inputs that the logic ties to a supply (R_0 and
C_0 and the A2 inputs of the unary and binary slices on DVDD, R_8 and their
B inputs on VSS) land on the two supply tracks like any other input.  Inside
a slice, the AOI21 output reaches the inverter input above it through a via2
on each pin and an L of met3.  The output inverter is an eight-finger
`dac_inv_8` because it drives the D line through the channel and up the
switch rows into the latch: with `dac_inv_2`, the array bench put the clock
path at 1.718 ns at ss_cold (section 16.6).  The inputs D9 to D0 drop from the
input inverters to the bottom edge.

The line gates are placed left to right as a group centred under the
outputs.  Each is moved right until its output column keeps the met2
spacing from every AOI21 input column, because both cross the upper
channel.  The input inverters stand under the line gates that read them,
with the same rule against the line gates' input columns.  Neighbouring
gates of a row either abut or keep 1.36 um between their boundaries, which
is the n-well spacing plus both wells' overhang.

Nine pairs of met2 supply straps, 0.5 um wide, run from the bottom edge to
the top edge in the gap after every eighth slice (after slices 1, 9, and so
on up to 65).  The VSS strap of a pair stands at x = 12.88 + 48 n um and
its DVDD strap 1.0 um to the right (n = 0 to 8).  Each strap lands through
one via1 on the rail of its own net in every row and through one via2 on
its supply track, and the rails run over the full width of the straps in
every row.  No line gate or input inverter stands under a strap.

The placement checks itself when it is made and stops with a
`PlacementError` on any fault.  The checks are listed below.

| Check | Fault |
|---|---|
| `spacing_faults` | a wire or pin of the block that touches or comes within the layer's spacing of a shape of another net (met1, met2, met3, via1, via2), the gates' own shapes included |
| `connection_faults` | a gate pin or block pin that its net's wires do not join to the rest of the net, a port of a gate without a pin, or a wire net that reaches no pin |
| `via_faults` | a via cut without its own net's metal below and above at the rule's enclosure, or two cuts in one place |
| `row_faults` | two gates of a row that overlap, or that neither abut nor keep 1.36 um |

The picture below was written from `build/dac10/dac_decoder.gds` by
`python3 -m dacgen.views.picture build/dac10/dac_decoder.gds
doc/dac_decoder.png --width 900` on 2026-12-23.

![dac_decoder layout](dac_decoder.png)

### 18.3 Output order and pitch

The 68 output pins stand on the top edge at a pitch of 6.0 um, from x =
3.49 um to x = 405.49 um, centred on the span of the D pins of
`dac_switchrows` (2.26 um to 406.72 um).  Their order, left to right, is
the order of the D pins that they drive.

| Output | Drives |
|---|---|
| T_k | D_r_c, the D pin of the switch cell of the MSB site on line k of `dacgen/sequence.txt` (NS_r_c) |
| U1, U2, U3 | D_U0, D_U1, D_U2 |
| B1, B0 | D_B1, D_B0 |

`decoder_layout.output_order` sorts the outputs by the x of those D pins in
the switch rows' placement (`build.rows_placement`), and
`decoder_layout.output_positions` puts them at the pitch.  The channel from
the decoder to the switch rows can therefore carry every line on its own
track without a crossing.  The order with the committed sequence begins
T18, T3, T33, T9 and ends T38, T11, T48.

`tests/test_decoder_layout.py` reads the order again from the sequence file
and the rows' pins without the placement code, and checks that a sequence
with the sites of T1 and T2 exchanged (`tests/cases/sequence_swapped.txt`)
exchanges exactly those two outputs.

### 18.4 Ports

The ports are listed below.  Every pin is a met2 box 0.5 um long at its
edge.

| Port | Layer | Edge | Net |
|---|---|---|---|
| D9 to D0 | met2 | bottom, x = 176.11 um to 248.74 um | inputs of the input inverters |
| T1 to T63, U1 to U3, B1, B0 | met2 | top, x = 3.49 + 6.0 k um | outputs of the output inverters |
| VSS | met2 | bottom, x = 12.88 um | first VSS strap |
| DVDD | met2 | bottom, x = 13.88 um | first DVDD strap |

### 18.5 Size and sign-off

The figures below come from `make` and `signoff run signoff/dac10.toml
--only drc,lvs,pex` on 2026-12-23.

| Figure | Value |
|---|---|
| Bounding box | 406.17 um x 39.90 um |
| Area (`dac_decoder.area_um2`) | 16,206 um2 |
| Architecture's share for the permutation channel and decoder (section 4.6) | 30,000 um2 |
| Devices in LVS | 1,700, 80 ports |
| Extracted wiring (`dac_decoder.wiring_fF`) | 1,848 fF |

`dac_decoder` passes drc (KLayout's kit deck and Magic), lvs and pex.  The
decoder uses the full width of the switch rows for its output row only. The
line and input rows fill about 90 um of it.

### 18.6 Decoder bench

The bench is the `command` bench `decoder` on `dac_decoder`.  `python3 -m
dacgen.measure.decoder` fills `benches/decoder.sp` and runs it in one
ngspice session per corner.  Every output is loaded by 20 fF to VSS, which
stands in for the channel to the switch rows and one latch input until the
extracted channel replaces it.  The D pins are driven by voltage sources.

The session runs an operating point at 64 codes, stepping the sources by
`alter` between them.  Code number i has D[9:4] = i and D[3:0] = i mod 16,
so every value of D[9:4], D[3:2] and D[1:0] occurs.  An output counts as an
error at a code when it lies more than 10 % of DVDD from the rail that
`decoder.expected` gives.

The same session then runs one transient through the codes 0, 1023, 0, 511,
512, 624, 512 and 511, 4 ns each, with 50 ps edges on the D pins.  The
sequence makes every output rise and fall.  It takes the AOI21 of every T
line through its B input (0 to 1023 for rows 0 to 6), through A1 and A2
together (row 7), through A1 alone (511 and 512, T32) and through A2 alone
(512 and 624, T33 to T39).  A delay runs from the D pins' 50 % crossing to
the output's 50 % crossing.  Each output must stand on its old side at the
D edge and end on its new side before the next edge.

The figures are listed below.

| Figure | Definition |
|---|---|
| errors | outputs more than 10 % of DVDD from their rail, over the 64 operating points (row `decoder_errors`, at most 0) |
| delay_min_ns | shortest delay to the first crossing of any output that crosses |
| delay_max_ns | longest delay to the last crossing of any output that crosses |
| glitches | crossings by outputs whose value holds through a transition |

A glitch counts in both delays, because a transparent latch would take it
as a change.  A wrong output is a figure and never a failed run, so that a
fault in the decoder is judged by its row.  The command exits non-zero only
when ngspice fails or its output cannot be read.  When the operating points
count errors and the transient then misses a crossing, the delays are left
out and the count stands.  A missed crossing with no error counted fails
the run.

### 18.7 Results

The results at the five corners are listed below, from `signoff run
signoff/dac10.toml` on 2026-12-23 (commit 4177e9a, with the output
inverters `dac_inv_8`), in `build/signoff/dac10/spec/decoder/CORNER/command.log`.

| Corner | errors | delay_min_ns | delay_max_ns | glitches |
|---|---|---|---|---|
| tt | 0 | 0.374 | 1.398 | 0 |
| ss_cold | 0 | 0.652 | 3.073 | 0 |
| ss_hot | 0 | 0.568 | 2.145 | 0 |
| ff_cold | 0 | 0.251 | 0.935 | 2 |
| ff_hot | 0 | 0.269 | 0.927 | 0 |

With `dac_inv_2` as the output inverter the delays were 0.321 ns to 1.248
ns at tt and 0.572 ns to 2.789 ns at ss_cold, with two to four glitches at
every corner.  The wider inverter loads its AOI21 more, so both delays
grew.  The decoder's shortest delay against the clock tree's insertion
delay is now measured on one deck, with the channel and the latch inputs
as the load, as the hold margin of the array bench (section 16.6).

At every corner the longest delay of the bench's steps falls on T31 at the
step from 0 to 511, which rises only when both R3 and C7 have risen, and
the shortest on B1 or T1 at the step from 0 to 1023.  The bench holds no
step in which D7 alone completes R7; such a step, for example 895 to 896,
is slower than T31's (section 16.7).  With the earlier `dac_inv_2` outputs,
the longest delay at tt on the schematic alone was 0.884 ns with no glitch
(`signoff sim signoff/dac10.toml decoder --corner tt --schematic`), so the
extracted wiring added 0.36 ns to it.  A glitch counts in both delays, so
every glitch has ended by the longest delay of its corner.

On the schematic at tt the operating points alone took 24 s and the
transient alone 16 s, each with about 8 s of netlist loading, and the whole
command 33 s to 46 s on one core, varying with the load of the machine.
In the terms of the architecture's section 5.5 the bench costs five runs
(one per corner, where the plan costed three) and about 4 CPU-minutes.  In
the sign-off run of 2026-12-23 on the 8-core machine, with every bench
running at once, each corner took 61 s to 120 s.
