* array.sp  dac_array, clock path, output capacitance and hold margin
* ------------------------------------------------------------------------------
* A template: dacgen.measure.array fills each placeholder between @ signs from
* the extracted dac_array and the corner.  The matrix's devices are left out of
* the netlist and every NS net is brought out to a sink.  One instance of the
* block serves the two AC runs, with both outputs forced through rfp and rfn,
* and the transient, with those resistors opened and the outputs on their
* 500 ohm and 1 pF loads.
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"

.param period = @PERIOD@
.param edge = 100p
.param launch = @LAUNCH@
.param lsb = {1m/1023}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvcas vcas 0 @VCAS@
vvb vb 0 @VB@

* every site: a sink of its current
@SINKS@

* ------------------------------------------------------------------------------
* Clock and data: all ten bits from code 0 to 1023 and back, each launched
* launch after a rising CLK edge
* ------------------------------------------------------------------------------
vclk clk 0 dc 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vd d 0 dc 0 pulse(0 {vdd} {period/4+launch} {edge} {edge} {period-edge} {2*period})

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
vip pl ioutp 0
vin nl ioutn 0
rp avdd pl 500
cp avdd pl 1p
rn avdd nl 500
cn avdd nl 1p

* forcing at AVDD - 0.5 V, joined only for the AC runs
vfp fp 0 dc {vdd-0.5} ac 0
vfn fn 0 dc {vdd-0.5} ac 0
rfp fp pl 1e12
rfn fn nl 1e12

xarray @PORTS@ dac_array

.control
set num_threads=1

* C_out of IOUTP: CLK low, code 1023
alter rfp = 1m
alter rfn = 1m
alter vd dc = @VDD@
alter vfp ac = 1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let cout_p = imag(i(vip)) / (2 * pi * @FREQUENCY@)
print cout_p

* C_out of IOUTN: code 0
alter vd dc = 0
alter vfp ac = 0
alter vfn ac = 1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let cout_n = imag(i(vin)) / (2 * pi * @FREQUENCY@)
print cout_n

* one pair of transitions from the operating point, keeping only the probed nodes
alter vfn ac = 0
alter rfp = 1e12
alter rfn = 1e12
save @SAVES@
tran @STEP@ @STOP@ 0 @MAX_STEP@
@PROBES@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(clk) v(d) @WAVE_NAMES@
.endc
.end
