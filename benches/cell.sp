* cell.sp  one MSB current cell, operating point, output resistance and switching
* ------------------------------------------------------------------------------
* A template: dacgen.measure.cell fills each placeholder between @ signs from the
* extracted netlist and the corner, runs it, and turns what it prints and writes
* into the cell's figures.  xdc holds IOUTP at full-scale output voltage for the
* DC and AC parts; xtr drives the 500 ohm and 1 pF loads for the transient.
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"

.param iref = 15.64u
.param period = @PERIOD@
.param edge = 100p
.param launch = 1n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* Bias: IREF, with a compliance limit at AVDD, into the reference; VCAS from
* the divider, through vvcas, which holds 0 V unless the rule or a fixed VCAS moves it
@BIAS@
bref avdd vb i = {iref} * tanh(max(v(avdd) - v(vb), 0) / 20m)
xbias vb vcas_bias nsr pg avdd dvdd 0 dac_biasgen
xref nsr vb 0 dac_site
xcopy pg vb 0 dac_copy
vvcas vcas vcas_bias 0

* ------------------------------------------------------------------------------
* DC and AC: D high, latch open, IOUTP at AVDD - 0.5 V
* ------------------------------------------------------------------------------
vdc_d dc_d 0 {vdd}
vdc_p dc_p 0 dc {vdd-0.5} ac 1
vdc_n dc_n 0 {vdd}
xdc dc_p dc_n dc_d 0 vb vcas dvdd 0 dac_cell

* ------------------------------------------------------------------------------
* Transient: D launched after each rising CLK edge, latched at the falling one
* ------------------------------------------------------------------------------
vclk clk 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
vd d 0 pulse(0 {vdd} {period/4+launch} {edge} {edge} {period-edge} {2*period})
vip pl ioutp 0
vin nl ioutn 0
rp avdd pl 500
cp avdd pl 1p
rn avdd nl 500
cn avdd nl 1p
xtr ioutp ioutn d clk vb vcas dvdd 0 dac_cell

.control
set num_threads=1

* VCAS of the balanced-margin rule, for comparison with the bias
@VCAS_RULE@
op
let rule_vcas = v(vcas)
print rule_vcas

* VCAS from the bias, unless the run fixes it
let vcas_fixed = @VCAS_FIXED@
if vcas_fixed > 0
  alter vvcas dc = vcas_fixed - v(vcas_bias)
else
  alter vvcas dc = 0
end

* operating point of xdc
op
print v(vcas) v(vb) v(xdc.@NS@) v(xdc.@TAIL@)
print i(vdc_p)
@PRINT_MARGINS@

* output resistance at IOUTP
ac lin 1 1 1
let ac_current = real(i(vdc_p))
print ac_current

* four transitions of xtr, the last two measured
tran 2p @STOP@
wrdata @WAVES@ v(clk) v(xtr.@TAIL@) v(xtr.@NS@) v(xtr.@GP@) v(xtr.@GN@) i(vip) i(vin)
.endc
.end
