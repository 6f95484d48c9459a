# Leaf cells of dac10: datasheet

## 1. Scope

The two leaf cells of the current cell, `dac_site` and `dac_switch`, as
written by `make` (`python -m dacgen build`) from
`specs/provisional_sizes.yaml`.  Sizes are provisional (architecture,
sections 4.1 and 5.1) until the sizer writes `sizes.json`.  Nothing here is
characterised yet; the cell bench comes with the assembled cell `dac_cell`.

## 2. dac_site: MSB source site

Sixteen unit `nfet_01v8_lvt`, gates on VB, sources and bodies on VSS, drains
joined on NS (architecture, sections 4.1, 4.2 and 4.4).  Drawn as eight
gate pairs side by side; each pair is two 20 um gates along the channel axis
sharing the drain row between them (the architecture's 8 rows of 2, turned so
that the rows run along y).  A p+ tap column with li1 stands between every two
pairs and at both ends; met1 buses carry VB (below the gates), VSS (both
outer source rows) and NS (middle drain row); a met2 strap over each tap
column joins the two VSS buses and the tap.

| Port | Layer | Net |
|---|---|---|
| NS | met1 | drains of all 16 units, to the cascode in `dac_switch` |
| VB | met1 | gates of all 16 units |
| VSS | met2 | sources, bodies, substrate taps |

| Device | Kind | W (um) | L (um) | Count |
|---|---|---|---|---|
| MU0 to MU15 | nfet_01v8_lvt | 4.3 | 20 | 16 |

## 3. dac_switch: switch cell

Cascode, switch pair, six-transistor deglitch driver (10-bit 210 MHz DAC
paper, section II.3) and a static latch, transparent while CLK is low
(architecture, section 4.2).  Devices stand in one stack, tail devices at the
bottom so the tail node is a single short met2 column; every terminal runs on
met1 to a met2 column of its net.  All PMOS share one n-well with an n+ tap
on DVDD; p+ taps on VSS stand below every four NMOS.

| Port | Layer | Net |
|---|---|---|
| NS | met2 | cascode source, from the site |
| VCAS | met2 | cascode gate |
| D | met2 | latch data input |
| CLK | met2 | latch clock; the latch holds while CLK is high |
| IOUTP | met2 | drain of MSP, on when the latched D is 1 |
| IOUTN | met2 | drain of MSN, on when the latched D is 0 |
| DVDD | met2 | driver and latch supply, n-well |
| VSS | met2 | sources of driver and latch NMOS, substrate taps |

| Device | Kind | W per finger (um) | L (um) | Fingers | Nets d g s |
|---|---|---|---|---|---|
| MC | nfet_01v8_lvt | 4.0 | 0.5 | 2 | TAIL VCAS NS |
| MSP | nfet_01v8_lvt | 2.0 | 0.15 | 1 | IOUTP GP TAIL |
| MSN | nfet_01v8_lvt | 2.0 | 0.15 | 1 | IOUTN GN TAIL |
| M1, M2 | pfet_01v8 | 1.0 | 0.15 | 1 | GP QB DVDD; GN Q DVDD |
| M3, M4 | nfet_01v8 | 0.5 | 0.15 | 1 | GP GN MP; GN GP MN |
| M5, M6 | nfet_01v8 | 1.0 | 0.15 | 1 | MP QB VSS; MN Q VSS |
| latch NMOS (5) | nfet_01v8 | 0.65 | 0.15 | 1 | clock inverter, two gates, two inverters |
| latch PMOS (5) | pfet_01v8 | 1.0 | 0.15 | 1 | the same |

## 4. Size and sign-off

| Cell | Bounding box (um) | Area (um2) |
|---|---|---|
| dac_site | 47.06 x 41.97 | 1975.1 |
| dac_switch | 11.91 x 43.79 | 521.5 |

The area is `signoff run signoff/dac10.toml` figure `CELL.area_um2`; the box
is the cell's bounding box read with
`python -c "import klayout.db as k; l=k.Layout(); l.read('build/dac10/CELL.gds'); print(l.top_cell().dbbox())"`
after `make`, run on 2026-12-22.

In that run both cells pass `drc` (KLayout's kit deck and Magic's full
rules), `lvs` (Magic and Netgen, device kinds and sizes) and `pex`.  Antenna
and density rules were not run on them.

## 5. Open

- The switch cell is about 3.3 times the architecture's 156 um2 per switch
  place (section 4.6: 0.015 mm2 for 96 places); it is drawn as one stack and
  is to be folded into two stacks before the switch rows are tiled.
- No bench has measured either cell yet.
