# dac10_core and its bias: datasheet

## 1. Bias

IREF is sunk by 16 unit stacks (two rows of `dac_refsite`, eight units each)
through the reference cascode MC, whose drain is VB, so the reference units
sit at the cells' NS and see the V_ds of the cell sources (wide-swing
arrangement).  The gate of MC is VCAS.  Two more units on VB (`dac_copy`)
copy 2 LSB into the PMOS diode MPD, and MPC mirrors it into the offset diode
MNB, which sets VOFF.  VCAS is the midpoint of two equal `pfet_01v8_lvt`
diodes from DVDD to VOFF, each in its own n-well tied to its source, so
VCAS = (DVDD + VOFF) / 2.  The divider holds no current source.  Its current
follows from DVDD across its two diodes, so no two currents balance on
VCAS (review finding 16), and VCAS exists as soon as DVDD does, so the
reference cascode never hangs on a node that can collapse.  The rule of the
cell bench moves VCAS by about half of DVDD, which the divider gives by
construction.  The offset diode and the divider were chosen by
`studies/vcas_divider.py` (`studies/vcas_divider.txt`), which keeps VCAS
within 13.9 mV of the rule at the five corners and six crossings with an
ideal 2 LSB copy.

The devices of `dac_biasgen` are listed below.

| Device | Kind | W/L (um) x fingers | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|
| MC | nfet_01v8_lvt | 4/0.5 x 2 | VB | VCAS | NSR | VSS |
| MPD | pfet_01v8 | 2/2 | PG | PG | AVDD | AVDD |
| MPC | pfet_01v8 | 2/2 | VOFF | PG | AVDD | AVDD |
| MNB | nfet_01v8_lvt | 4/1 | VOFF | VOFF | VSS | VSS |
| MPH | pfet_01v8_lvt | 1/0.5 | VCAS | VCAS | DVDD | DVDD |
| MPL | pfet_01v8_lvt | 1/0.5 | VOFF | VOFF | VCAS | VCAS |
| MCAP | nfet_01v8 | 5/5 x 4 | VSS | VCAS | VSS | VSS |

The 16 reference units and the two copy units are the matrix's unit stack
(two 4.92/10.58 um in series), drawn by the site writer in
`dac_reference` with the matrix's frame: dummy pairs on both sides, dummy
units above and below, and a guard ring of their own.  MCAP gives about
0.85 pF.  A 40-finger MCAP (about 8.5 pF) in the column under the reference
failed LU.2 (no p tap within 15 um) and was taken back.

### 1.1 VCAS against the rule

The bias bench (`python3 -m dacgen.measure.bias`, a `signoff` bench on the
extracted `dac_biasgen`) biases one MSB chain and one chain of each
low-order cell from the bias, reads VCAS and every margin, and then moves
the chains' own cascode gate through a series source until the MSB unit and
cascode keep equal margin, which gives the rule's VCAS from the same
netlist and draw.  Each corner runs the copy current at -2 %, 0 and +2 %,
and tt adds 40 mismatch draws (seeds 5101 to 5140, the kit's
`MC_MM_SWITCH`).  The corners come from `signoff run signoff/dac10.toml`,
and the crossings from `signoff sim signoff/crossings.toml bias --corner
NAME --out build/signoff/cross_bias_NAME`, both on 2026-12-23 with the
4-finger MCAP (the decoupling does not enter the operating point).

| Corner | VCAS (V) | Rule (V) | Error (mV) | Largest error over the runs (mV) | Least margin (mV) | Device |
|---|---|---|---|---|---|---|
| tt (43 runs) | 1.0699 | 1.0707 | -0.8 | 21.6 | 125.8 | |
| ss_cold | 0.9824 | 0.9721 | +10.3 | 10.7 | 130.4 | binary2 source |
| ss_hot | 0.9531 | 0.9431 | +10.0 | 10.4 | 88.2 | MSB cascode |
| ff_cold | 1.1877 | 1.1980 | -10.3 | 10.5 | 169.7 | binary1 switch |
| ff_hot | 1.1798 | 1.1729 | +6.9 | 7.1 | 51.1 | binary1 switch |
| ss_cold_high_supply | 1.1895 | 1.1818 | +7.7 | 8.0 | 289.6 | |
| ff_hot_low_supply | 0.9538 | 0.9586 | -4.8 | 5.0 | 23.9 | binary1 switch |
| ss_cold_low_rc | 0.9824 | 0.9721 | +10.3 | 10.7 | 130.4 | |
| ss_hot_low_rc | 0.9531 | 0.9431 | +10.0 | 10.4 | 88.2 | |
| ff_cold_high_rc | 1.1877 | 1.1980 | -10.3 | 10.5 | 169.7 | |
| ff_hot_high_rc | 1.1798 | 1.1729 | +6.9 | 7.1 | 51.1 | |

VCAS stays within 21.6 mV of the rule everywhere, against 40 mV.  Every
margin holds 50 mV at the five corners (rows `bias_vcas_error` and
`bias_margin`).  At ff, 125 C, 1.4 V the binary1 cell's switch keeps only
23.9 mV.  That margin is set by the switch and the tail, not by VCAS (the
switch's V_ds is the output voltage less the tail), and the sizer fitted
the low-order switches at the five corners only.  It is a listed miss of
the crossing study.

### 1.2 MSB cell current against IREF

The cell bench (`signoff run`, extracted `dac_cell`) now takes VCAS and VB
from the bias cells as the generator writes them (extraction adds only
capacitance, so the operating point is that of the extracted cells).  The
MSB cell current against IREF, the mirror error that full-scale error sees,
is given below.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| i_cell_ua | 15.6419 | 15.6374 | 15.6391 | 15.6462 | 15.6713 |
| against IREF (%) | +0.010 | -0.018 | -0.008 | +0.038 | +0.198 |
| VCAS error (mV) | -0.8 | +10.3 | +10.0 | -10.3 | +6.9 |
| least margin (mV) | 209.6 | 131.0 | 88.5 | 222.0 | 99.8 |

With VCAS fixed at 1.11 V at ss_cold (`signoff sim signoff/dac10.toml cell
--corner ss_cold --at vcas_fixed=1.11`), the cascode keeps 20.4 mV of
V_ds - V_dsat, the output resistance falls from 873 to 250 Mohm and the
cell current rises 0.60 % above IREF.

### 1.3 NS movement with the bias in place

VCAS is no longer an ideal source in the cell bench, so the cascode's gate
moves with each transition.  The NS movement rose from 1.88 mV to 2.31 mV
at ss, -40 C, 1.8 V and at ff_cold with high capacitance (crossings) with
0.85 pF of MCAP (`signoff sim signoff/crossings.toml cell --corner NAME`), and to
2.14 mV and 2.16 mV with the 8.5 pF trial, against the 2 mV
of the cell row.  At the five corners the row is met (worst 1.96 mV).  It
is a listed miss of the crossing study.

## 2. dac10_core

### 2.1 Floorplan

`dacgen/place/core.py` places `dac_array`, `dac_reference` and
`dac_biasgen` in one placement object, from which both the netlist and the
GDS are written.  The reference stands 3 um left of the matrix, level with
its top rows and in its orientation, and the generator stands under it.
VB leaves the reference at its top and joins the matrix's VB pin over a
met3 line along the top edge, which carries the IREF pin.  NSR, PG and VB
drop to the generator through three met3 jogs.  VCAS, DVDD and VSS run down
the left side on met2 and turn right on met3 under the array, VCAS to the
rows' VCAS line, DVDD and VSS to the array's own pins, which continue to the
bottom edge.  The array's analog and digital grounds meet on the channel's
VSS bus.  The bias ground joins them on the VSS pin's stub under the array.

![dac10_core](dac10_core.png)

The picture comes from `python3 -m dacgen.views.picture
build/dac10/dac10_core.gds doc/dac10_core.png --width 600`.

### 2.2 Pins

Every pin stands on the boundary, as listed below.

| Pin | Layer | Edge | Width (um) |
|---|---|---|---|
| D9 to D0 | met2 | bottom | 0.4 |
| CLK | met4 | bottom | 0.4 |
| IOUTP, IOUTN | met4 | bottom | 1.0 |
| IREF | met3 | top | 1.0 |
| AVDD | met2 | bottom | 1.0 |
| DVDD, VSS | met4 | bottom | 2.0 |

The bias lines carry microamperes (IREF and the 2 LSB copy on AVDD, the
divider's 6 nA to 10 uA on DVDD), so 1 um lines are ample.  The outputs'
1 mA leaves through the 1 um met4 lines of the array.

### 2.3 Area

The core measures 473.535 um x 699.41 um, 331,195 um2 (`signoff run`
figure `dac10_core.area_um2`), against the specification's 0.35 mm2.  The
parts are compared below with the plan's estimates (architecture, section
4.6).

| Part | Plan (mm2) | Drawn (mm2) |
|---|---|---|
| Matrix with dummy ring, guard ring and mesh (`dac_matrix`) | 0.166 | 0.174 |
| Switch rows (`dac_switchrows`) | 0.015 planned, 0.065 as built | 0.097 |
| Channel and decoder | 0.030 | 0.019 |
| Bias (`dac_reference` and `dac_biasgen`) | 0.003 | 0.015 in cells, 0.032 of outline |
| Total | 0.21 planned, 0.28 as built | 0.331 |

The core holds 6,842 devices (Magic's extraction for the antenna check).

### 2.4 Sign-off and own checks

`signoff run signoff/dac10.toml` finds `dac10_core`, `dac_reference`,
`dac_refsite`, `dac_copy` and `dac_biasgen` clean in drc, lvs and pex.  `make
checks` runs the guard-ring check (both rings, every unit and dummy inside
one), the VSS check (every p tap and the outer source of every unit stack
on VSS through metal, 1,206 stacks), the placement-sequence check (order
read back from `dac10_core` equals `dacgen/sequence.txt`, worst gradient
term 0.959) and the antenna check on `dac10_core`: 559 gate nets of 6,842
MOSFETs, no violation (the `make checks` run of 2026-12-23, 3 minutes in
all).

### 2.5 Supply current

`python3 -m dacgen.measure.supply build/extracted/dac10_core.spice --corner
NAME --out DIR` (`benches/supply.sp`) runs an operating point of the
extracted core at codes 0 and 1023, IREF from an ideal 15.64 uA source with
a compliance limit at AVDD, both outputs through 500 ohm to AVDD and CLK
low.  The AVDD current counts the outputs, IREF and the copy.  The run used
the core as extracted with the 4-finger MCAP, which draws no current.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| AVDD (mA) | 1.0196 | 1.0188 | 1.0194 | 1.0199 | 1.0215 |
| DVDD, larger code (mA) | 0.0020 | 0.0000092 | 0.0059 | 0.0034 | 0.2008 |

Codes 0 and 1023 draw the same AVDD current to the printed digits.  The
worst, 1.0215 mA, is against the specification's 1.25 mA and the plan's
1.11 mA.  The static bench will make it a row.

### 2.6 Ground IR drop

The largest VSS drop across the matrix is 1.196 mV from a trunk landing to
a unit source, and 0.918 mV between the mean source potentials of two MSB
sites (`python3 -m dacgen.measure.irdrop --sizes build/dac10/sizes.json`,
current-cell datasheet, section 16.8), against the 0.1 mV of the plan's
section 5.4.  The mesh carries the current down the 0.3 um met2 straps.
It is open, and the static bench will show its share of the INL.
