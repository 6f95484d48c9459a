* driver_transient.sp  deglitch driver alone on its switch gates, three edges
* ------------------------------------------------------------------------------
* The placeholders between @ signs are filled by tests/test_driver.py.  The
* tail carries the MSB cell current into an ideal sink, and both drains sit at
* the supply less 0.5 V.  Q and QB switch together with 50 ps ramps.  The third
* edge (QB rising, GP falling) is measured, because the first starts from a DC
* state in which MP and MN hold no charge.
* ------------------------------------------------------------------------------
.lib @LIBRARY@ @PROCESS@
.temp @TEMP@
.param vdd = @VDD@
.param edge = 50p
.param period = 4n

* ------------------------------------------------------------------------------
* Supply, inputs and switch bias
* ------------------------------------------------------------------------------
vdvdd dvdd 0 {vdd}
vqb qb 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
vq q 0 pulse({vdd} 0 0.5n {edge} {edge} {period/2-edge} {period})
vioutp ioutp 0 {vdd-0.5}
vioutn ioutn 0 {vdd-0.5}
itail tail 0 @TAIL_CURRENT@

* ------------------------------------------------------------------------------
* M1 to M6 and the switch pair
* ------------------------------------------------------------------------------
@DEVICES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 5.5n
linearize v(qb) v(gp)
wrdata driver_transient.txt v(qb) v(gp)
quit 0
.endc
.end
