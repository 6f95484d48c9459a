# ------------------------------------------------------------------------------
# provisional_sizes.yaml  hand-written sizes of the current cell, in um
# ------------------------------------------------------------------------------
# Unit, cascode and switch come from the architecture, sections 4.1 (unit
# device) and 5.1 (headroom table, ss at -40 C and 1.4 V).  The sizer's
# sizes.json replaces this file once it exists.  Widths are per finger.

kit: sky130A

unit:     {w: 4.3, l: 20.0, fingers: 1}   # section 4.1: V_dsat near 0.15 V to 0.2 V at L = 20 um
cascode:  {w: 4.0, l: 0.5,  fingers: 2}   # section 5.1: 8/0.5 in all, drawn as two 4 um fingers
switch:   {w: 2.0, l: 0.15, fingers: 1}   # section 5.1: MSB switch 2/0.15

# Deglitch driver (reference paper section II.3) and static latch, chosen here
driver_pullup: {w: 1.0,  l: 0.15, fingers: 1}   # M1, M2: lift a 2/0.15 switch gate in about 0.1 ns
driver_input:  {w: 1.0,  l: 0.15, fingers: 1}   # M5, M6: as strong as the pull-up, so the fall is set by M3, M4
driver_delay:  {w: 0.5,  l: 0.15, fingers: 1}   # M3, M4: half width, so a falling gate waits for the rising one
latch_n:       {w: 0.65, l: 0.15, fingers: 1}   # latch and clock inverter NMOS: a minimum logic device
latch_p:       {w: 1.0,  l: 0.15, fingers: 1}   # latch and clock inverter PMOS: about 1.5 times the NMOS for equal edges
