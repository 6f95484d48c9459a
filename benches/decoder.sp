* decoder.sp  thermometer decoder, decode check and delays
* ------------------------------------------------------------------------------
* A template: dacgen.measure.decoder fills each placeholder between @ signs and
* runs it.  One instance serves the operating points, with the D sources
* stepped by alter, and the transient, with the same sources on their PWL.
* ------------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"

* Every output carries 20 fF to VSS in place of the channel to the switch rows
* and one latch input, until the extracted channel replaces it.
.param cload = 20f

vdvdd dvdd 0 {vdd}

* ------------------------------------------------------------------------------
* D pins: DC for the operating points, PWL for the transient
* ------------------------------------------------------------------------------
@SOURCES@

xdec @PORTS@ dac_decoder

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
@LOADS@

.control
set num_threads=1

* operating points, one per code
@OPERATING_POINTS@

* code sequence, keeping only the written nodes
save @WAVE_NAMES@
tran @STEP@ @STOP@ 0 @MAX_STEP@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ @WAVE_NAMES@
.endc
.end
