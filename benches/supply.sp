* supply.sp  dac10_core, supply currents at codes 0 and 1023
* ------------------------------------------------------------------------------
* A template: dacgen.measure.supply fills each placeholder between @ signs from
* the core's netlist and the corner.  One instance serves both operating
* points, with the D sources moved by alter in between.  The reference source
* hangs from AVDD, so the AVDD current includes IREF.
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"

.param iref = @IREF@
.param rload = @RLOAD@

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* IREF is an ideal 15.64 uA that falls to zero as the IREF pin rises to within
* a few 20 mV of AVDD, so an open or stuck reference diode cannot lift the pin
* above the supply.  viref is the meter of that current.
viref avdd iref_top 0
biref iref_top iref i = iref * tanh(max(v(iref_top, iref), 0) / 20m)

* ------------------------------------------------------------------------------
* Clock low (latches transparent) and D pins at DC
* ------------------------------------------------------------------------------
vclk clk 0 0
@SOURCES@

* ------------------------------------------------------------------------------
* Outputs: 500 ohm to AVDD, each through its meter
* ------------------------------------------------------------------------------
vip pl ioutp 0
vin nl ioutn 0
rp avdd pl {rload}
rn avdd nl {rload}

xcore @PORTS@ dac10_core

.control
set num_threads=1
@OPERATING_POINTS@
.endc
.end
