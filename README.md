# dacgen

`dacgen` is a sizing tool and array compiler for segmented current-steering
DACs on SKY130.  It describes each leaf cell once and writes both its SPICE
netlist and its layout (klayout.db) from that description.  Its first block
is `dac10_core`, a 10-bit DAC of 63 thermometer MSB cells, 3 unary cells and
2 binary cells.

## 1. Tools

| Tool | Used for |
|---|---|
| Python 3.11 or newer with `venv` and `pip` | the generators and the benches' measurement code; `make` installs PyYAML, NumPy, `klayout` and pytest into `build/venv` |
| GNU make | the two commands below |
| ngspice | benches, run by `signoff` |
| `signoff` (runs Magic, Netgen and KLayout's kit deck) | DRC, LVS, extraction and the specification rows |
| the sky130A kit under `$PDK_ROOT` | rules, device models, extraction |

The project needs the `signoff` command; only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off.  `SIGNOFF OPEN` means every failure stands
on the pending list `signoff/pending`.

## 2. Commands

    make          # build/venv with the Python packages, then build/dac10: mismatch.json, sizes.json, the GDS and SPICE of every cell and block, sequence.txt
    make test     # unit tests, the own layout checks on dac_matrix and dac_array, then signoff run signoff/dac10.toml, whole

The first command creates `build/venv` from `python3` (or `BASE_PYTHON`) and
installs the packages that `dacgen` imports, once.  `make test` runs
`signoff` with `build/venv/bin` first on `PATH`, because the benches and the
fault builds start `python3`.  `make PYTHON=python3` uses an interpreter that
already has the packages and makes no environment.  `.ci/run` calls the same
two commands.

## 3. Layout

| Path | Holds |
|---|---|
| `specs/dac10.yaml` | the specification and the mismatch plan |
| `dacgen/spec.py` | loads and checks the specification |
| `dacgen/mismatch.py` | pair Monte Carlo, A_VT and A_beta fit, K' and V_th per corner (`python -m dacgen extract`) |
| `dacgen/sizing.py` | equations (1) to (3), the unit's series stack, headroom at every corner, low-order switches (`python -m dacgen size`) |
| `dacgen/headroom.py` | the margin of a unit stack and the VCAS rule, shared by the sizer and the cell bench |
| `dacgen/driver.py` | the deglitch driver's fall-delay equation and its sizes |
| `dacgen/sizes.py` | reads the sizer's `sizes.json` for the cell generators |
| `dacgen/cells.py` | the cell descriptions: devices, nets, ports |
| `dacgen/gates.py` | the gate library's descriptions (inverters, NAND2, NAND3, NOR2, NOR3, AOI21, OAI21) and their logic |
| `dacgen/decoder.py` | the thermometer decoder `dac_decoder`, one instance per gate, and its truth table |
| `dacgen/placement.py` | the placement object of a block: instances, nets, pins, wires, rings |
| `dacgen/place/` | the placement steps, from the YAML sizes to the GDS of each block: `matrix.py` (the 8 x 8 MSB matrix with its dummy ring, guard ring and ground mesh), `switchrows.py` (the 68 switch cells in six rows with the clock tree), `decoder.py` (`dac_decoder` in four gate rows, its outputs in the order of the D pins), `channel.py` (the permutation channel), `array.py` (`dac_array`: matrix, rows, channel and decoder), `reference.py` (the reference and copy units in the matrix's frame), `core.py` (`dac10_core`: the array, the reference and `dac_biasgen`, with the core's pins) |
| `dacgen/sequence.py` | the gradient model and the switching sequence of the MSB sites (`python -m dacgen sequence`); `dacgen/sequence.txt` is its committed result |
| `dacgen/checks/` | own layout checks on the GDS: `rings.py` (guard ring and dummies), `vss.py` (VSS on metal), `sequence.py` (the switching order read back from `dac_array` and its gradient criterion), `antenna.py` with `antenna.tcl` (the kit's antenna rules in Magic on the top block) |
| `dacgen/netlist.py` | the SPICE writer, for cells and for placements |
| `dacgen/layout/` | layers and rules, devices and taps, one writer per cell, the tiler of placements |
| `dacgen/views/` | `picture.py`: a PNG of a cell's layout |
| `dacgen/measure/` | measurement code of the benches; `spice.py` runs ngspice and reads its wave files for every bench; `sigma.py` runs the sigma(I)/I Monte Carlo; `array.py` the clock path, C_out, settling estimate and hold margin of the extracted `dac_array`, run by `signoff`; `rows.py` the same clock path and C_out of the switch rows alone with ideal D sources, run by hand; `gates.py` a gate's delay into a fan-out of four, run by hand on the extracted gate; `decoder.py` the decoder bench, the decode check at 64 codes and the delays, run by `signoff`; `irdrop.py` the IR drop of the matrix's VSS mesh at full scale, from the drawn `dac_array`, run by hand; `bias.py` the bias bench, VCAS of the extracted `dac_biasgen` against the balanced-margin rule, run by `signoff`; `supply.py` the AVDD and DVDD currents of `dac10_core` at codes 0 and 1023, run by hand |
| `benches/` | ngspice decks of the benches |
| `studies/` | scripts of the studies that set a size or a figure in the datasheets, run by hand: `row_pitch.py` (the rises at which rows of the matrix stack DRC-clean), `unit_sigma_1000.sh` (the 1,000-sample Monte Carlo of the unit), `rows_stages.py` (the switch rows' clock path split by stage), `ns_lines.py` (the length of every NS line of `dac_array`), `gates_fo4_hand.py` (the FO4 delay of `dac_inv_1` by hand against the gate bench), `decoder_drive.py` (the clock path against the strength of the D-line drivers), `vcas_divider.py` (the VCAS divider and offset diode against the rule) |
| `signoff/` | the sign-off configuration, the locked limits and pending list; `crossings.toml` for the corner crossings, run by hand |
| `tests/` | unit tests; `tests/cases/` own inputs; `tests/stand_in.py` a schematic `dac10_core` for the supply bench until the core exists; `tests/faults/` the planted faults, as patches that `signoff` applies to a copy |
| `doc/cells.md` | the datasheet of the current cell, the sites, the matrix, its switching sequence and its layout checks, the switch rows, `dac_array` with the permutation channel, the gate library and `dac_decoder` |
| `doc/mismatch.md` | the unit device's matching and square-law figures |
| `doc/sizing.md` | the sizer's equations, sizes, headroom and the sigma(I)/I check |
| `doc/core.md` | the datasheet of the bias and `dac10_core`: devices, VCAS against the rule, floorplan, pins, area, supply current |
| `doc/design_review.rst` | the review findings and what covers each |
