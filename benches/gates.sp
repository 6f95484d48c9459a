* gates.sp  fan-out-of-four delay of one gate of the library
* ------------------------------------------------------------------------------
* A template: dacgen.measure.gates fills each placeholder between @ signs from the
* gate's extracted netlist and the corner.  Every sensitizing vector of every
* input has a chain of its own: a driver gate of the same kind, loaded by the
* gate under test and three copies, then the gate under test, loaded by four
* copies.  Every gate of a chain switches the same input, and its other inputs
* hold the vector.  One pulse drives all drivers, so the gate under test sees
* the edge of a gate with a fan-out of four.
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"

.param period = @PERIOD@
.param edge = @EDGE@

vdvdd dvdd 0 {vdd}
vhigh high 0 {vdd}
vin in 0 dc 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})

* ------------------------------------------------------------------------------
* Chains: driver, gate under test and loads
* ------------------------------------------------------------------------------
@CHAINS@

.control
set num_threads=1
tran @STEP@ @STOP@ 0 @MAX_STEP@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ @PROBES@
.endc
.end
