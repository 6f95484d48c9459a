# Sizing of the current cells: datasheet

## 1. Design

`dacgen size` (`dacgen/sizing.py`) sets every device size of the current
cells from the specification in `specs/dac10.yaml` and the kit's own
figures in `build/dac10/mismatch.json`.  It writes `build/dac10/sizes.json`,
which is the only file the cell generators read.  Every size in it carries
`w_um`, `l_um`, `fingers` and `rule`, the equation or rule that set it.
The unit follows from equations (1) to (3) of the 10-bit 210 MHz DAC paper
(section II.2), drawn as equal devices in series once its length passes the
kit's top bin.  Cascode and switch start from seed sizes and are widened
until every device keeps 50 mV of V_ds - V_dsat at every corner.  The
unary and binary switches are fitted to their own currents, and the
deglitch driver's input devices follow from the fall-delay equation of
section 6.  Each unary and binary driver takes the MSB pull-up scaled by
the rise load of its own switch gate and is solved for the MSB cell's fall
delay (section 6.9).  `make` runs the specification, the extraction, the sizer and
the cell build in that order through file dependencies.

## 2. Equations as implemented

Equation (1) gives the relative current spread of one unit that an INL
yield Y needs at N bits.

    C = inv_norm(0.5 + Y/2)
    sigma(I)/I = 1 / (2 C sqrt(2^N))

Equation (2) is used in the Pelgrom form, with A_VT and A_beta defined on
pair differences as the extractor measures them.  The printed form in the
paper has lost the sum and the squares.  Equation (3) sets W/L for one LSB
at the overdrive V_ov.

    W L = (A_beta^2 + 4 A_VT^2 / V_ov^2) / (2 (sigma(I)/I)^2)       (2)
    W / L = 2 I_FS / ((2^N - 1) K' V_ov^2) = 2 I_LSB / (K' V_ov^2)    (3)

Together they fix L, and with A_beta small L hardly depends on V_ov.

    L^2 = (A_beta^2 V_ov^2 + 4 A_VT^2) K' / (4 (sigma(I)/I)^2 I_LSB)

At a fixed L the achieved sigma(I)/I does not depend on W, so W is set by
the source's V_dsat target of 0.2 V at tt through equation (3).  L and W are
rounded up to 0.01 um, so the drawn W L is never below the equations'
figure.  The achieved figure is equation (2) solved for sigma(I)/I at the
drawn W and total L, and an MSB cell of 16 units has a quarter of it.

The `nfet_01v8_lvt` bins end at L = 20.2 um.  When L passes that, the unit
becomes a series stack of n equal devices on one diffusion strip, n the
least number for which L/n fits the top bin, and each device's L is L/n
rounded up.  A kit Monte Carlo of the review of the unit stack found a stack
equal in matching to one device of the same total W L, and the extraction's
stacked geometry agrees (mismatch datasheet, section 2), so the prediction
uses the total W L.  K' and V_th come from the stack itself, because a
stack carries less current than one device of the same total L.  The sizer
stops when the extraction's unit differs from its own in W by more than 1 %,
in the L of a device, or in the number of devices.

Equal devices were chosen over one device at the top bin with a short one
on the source side.  Both of the 10.58 um devices lie in the same model bin
(8 um to 20.2 um) as any long device of the extraction.  A 20 um device over
a 1.16 um one would put the source-side device in the 1 um to 2 um bin,
whose threshold carries the kit's short-channel terms and its own corner
shifts, so the stack would no longer track the long devices across corners
(the reason the architecture gives for identical units in section 4.1).
Equal devices also draw as identical gates on the strip, so a gate pair of
the site stays symmetric about its shared drain row.  The kit's matching
does not favour either split: the review's Monte Carlo gave 0.557 % +- 0.012 %
for 4.58/1.5 um under 4.58/20 um and 0.582 % +- 0.013 % for two 4.58/10 um,
against 0.586 % +- 0.013 % for one 4.58/20 um.

The source-side device of a stack runs in triode by design.  The margin of
a unit is therefore defined once, in `dacgen/headroom.py`, as the drain-side
device's V_ds - V_dsat, and the sizer's headroom decks, the VCAS rule and
the cell bench all use that definition.

## 3. Unit

The figures below come from `make` on 2026-12-22 (`python3 -m dacgen size
--spec specs/dac10.yaml --mismatch build/dac10/mismatch.json --out
build/dac10`), with A_VT = 8.026 mV um, A_beta = 0.155 % um and the stack's
K' = 210.2 uA/V2 at tt from the mismatch datasheet's run of that day.

| Quantity | Value |
|---|---|
| Equation (1) at 99.5 % yield, 10 bits | C = 2.807, sigma(I)/I = 0.557 % |
| Paper's printed value beside it, not gated | 0.26 % |
| L from equations (2) and (3) | 21.149 um |
| W L from equations (2) and (3) at W 4.92 um | 104.0 um2 |
| Drawn unit | two 4.92/10.58 um devices in series, W 4.92 um, total L 21.16 um |
| Drawn W L | 104.1 um2 |
| Achieved sigma(I)/I of one unit | 0.556 % |
| Predicted sigma(I)/I of an MSB cell | 0.139 % |

The paper's 0.26 % is not what its own equation (1) gives at 99.5 % and
10 bits.  The first sizer clipped L to 20 um (4.58/20 um, 0.596 %), 7 %
short of equation (1).  The stacked unit meets it, and the 1,000-sample
Monte Carlo of section 7 confirms it.  The random part of the INL at
midscale is about 16 sigma(I)/I = 0.089 LSB (one sigma).

## 4. Sizes

The sizes the sizer wrote are listed below with the rule that set each.
Widths are per finger.

| Role | W (um) | L (um) | Fingers | Rule |
|---|---|---|---|---|
| unit | 4.92 | 2 x 10.58 in series | 1 | equations (2) and (3), L split over two equal devices; W for V_ov 0.2 V at tt |
| cascode | 4.0 | 0.5 | 2 | seed (L 0.5 um for output resistance); not widened |
| switch | 0.9 | 0.15 | 1 | seed from the switch study of the extracted cell; not widened |
| unary_cascode | 2.0 | 0.5 | 1 | MSB cascode scaled to 4 units |
| unary_switch | 0.42 | 0.18 | 1 | narrowest W, L fitted (section 5.2) |
| binary2_cascode | 1.0 | 0.5 | 1 | MSB cascode scaled to 2 units |
| binary2_switch | 0.42 | 0.18 | 1 | narrowest W, L fitted (section 5.2) |
| binary1_cascode | 0.5 | 0.5 | 1 | MSB cascode scaled to 1 unit |
| binary1_switch | 0.42 | 0.18 | 1 | narrowest W, L fitted (section 5.2) |
| reference_unit | 4.92 | 2 x 10.58 in series | 1 | the unit, 16 of them sink IREF (architecture, section 4.3) |
| reference_cascode | 4.0 | 0.5 | 2 | the MSB cascode, wide-swing arrangement |
| driver_delay (M3, M4) | 0.42 | 0.15 | 1 | narrowest bin, so the falling gate waits (section 6) |
| driver_input (M5, M6) | 0.5 | 0.15 | 1 | fall-delay equation at the target delay (section 6) |
| driver_pullup (M1, M2) | 3.0 | 0.15 | 1 | chosen with the cell bench on the extracted cell |
| unary_driver_pullup | 2.61 | 0.15 | 1 | MSB pull-up scaled by GN's rise load, 2.449 fF against 2.816 fF (section 6.9) |
| unary_driver_delay | 0.42 | 0.15 | 1 | narrowest bin, so the falling gate waits |
| unary_driver_input | 0.42 | 0.15 | 1 | narrowest bin, the slowest fall the bins allow (section 6.9) |
| binary2_driver_pullup | 2.61 | 0.15 | 1 | MSB pull-up scaled by GN's rise load, 2.444 fF against 2.816 fF |
| binary2_driver_delay | 0.42 | 0.15 | 1 | narrowest bin, so the falling gate waits |
| binary2_driver_input | 0.42 | 0.15 | 1 | narrowest bin, the slowest fall the bins allow |
| binary1_driver_pullup | 2.60 | 0.15 | 1 | MSB pull-up scaled by GN's rise load, 2.440 fF against 2.816 fF |
| binary1_driver_delay | 0.42 | 0.15 | 1 | narrowest bin, so the falling gate waits |
| binary1_driver_input | 0.42 | 0.15 | 1 | narrowest bin, the slowest fall the bins allow |
| latch_n | 1.0 | 0.15 | 1 | chosen with the cell bench on the extracted cell; the same latch in every switch cell, so every cell loads CLK equally |
| latch_p | 1.5 | 0.15 | 1 | 1.5 times the latch NMOS |
| latch_inverter_n | 1.0 | 0.15 | 4 | the latch's two inverters, which drive the driver's pull-ups; four fingers from the switch rows' clock-path steps (current-cell datasheet, section 15.5) |
| latch_inverter_p | 1.5 | 0.15 | 4 | as latch_inverter_n |

## 5. Headroom

### 5.1 MSB cell

One ngspice operating point per corner holds an MSB chain (16 stacked
units, the cascode, the switch pair with the on gate at DVDD and IOUTP at
AVDD - 0.5 V), one chain of each low-order cell, and a reference of 16
stacked units and the MSB cascode fed by 16 LSB, whose drain is VB.  Every
body is at VSS, so the cascode and the switch carry body effect, and V_dsat
is BSIM's.  The margin of a unit is its drain-side device's
V_ds - V_dsat.  VCAS is set on the MSB chain by the balanced-margin rule
(eight passes), which the replica bias must reproduce.  Each pass moves NS
by half the difference of the two margins, so that

    margin of the unit = V_tail - V_NS - V_dsat,cascode

The sizer widens the cascode by a finger (up to four) and then the switch
by 0.1 um while the MSB cell's least margin is under 50 mV.  It stops with
a message when the switch itself is the limit, because widening does not
raise the switch's margin.  With the seeds no widening was needed.

The margins below are from the same run as section 3.  The source column
is the least drain-side margin of the 16 stacks.  The cell bench's figures
on the extracted cell are in the current-cell datasheet, section 5.3.

| Corner | VCAS (V) | Tail (V) | NS (V) | Source (mV) | Cascode (mV) | Switch (mV) | Least (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.071 | 0.766 | 0.423 | 247.5 | 247.5 | 209.6 | 209.6 |
| ss_cold | 0.972 | 0.498 | 0.281 | 139.9 | 139.9 | 298.4 | 139.9 |
| ss_hot | 0.943 | 0.549 | 0.325 | 97.1 | 97.1 | 172.6 | 97.1 |
| ff_cold | 1.198 | 0.991 | 0.528 | 388.7 | 388.7 | 222.0 | 222.0 |
| ff_hot | 1.173 | 1.050 | 0.576 | 351.4 | 351.4 | 99.8 | 99.8 |

### 5.2 Unary and binary cells

The low-order cells keep the MSB cell's current density in the units and
the cascode (the cascode is scaled to 4, 2 and 1 units of 16).  Their
switches cannot be scaled the same way, because the MSB switch's W/L of 6
at a quarter or less of the current needs a width under the 0.42 um bin.
The sizer therefore holds W at 0.42 um and tries 31 lengths per cell (every
0.01 um from 0.15 um to 0.3 um, then 16 geometric steps up to four times the
length that W/L scaling would give, 1.12 um, 2.24 um and 4.48 um), all in the operating points of section 5.1 at
every corner.  It takes the length whose tail is nearest the MSB tail at tt
among those that keep every margin of the cell at 50 mV or more at every
corner.

The chosen cells are listed below.  The tail offset is measured against
the MSB cell's tail at the same corner.

| Cell | Switch | Tail offset at tt (mV) | Least margin (mV) | Where, which device |
|---|---|---|---|---|
| unary (4 units) | 0.42/0.18 | +22 | 85.4 | ff_hot, switch |
| binary2 (2 units) | 0.42/0.18 | +61 | 69.2 | ff_hot, switch |
| binary1 (1 unit) | 0.42/0.18 | +94 | 51.1 | ff_hot, switch |

The three tails do not reach the MSB tail.  Short switches sit in the kit's
reverse short-channel region, where the tail does not fall steadily with L
below about 0.3 um.  Longer switches do bring the tail down (it meets the MSB tail near
L = 0.7 um, 1.55 um and 3 um), but their V_dsat grows towards V_gs - V_th,
and at ff_hot the switch then keeps less than 50 mV (binary1 at 0.36 um
keeps 24 mV).  The 0.42/0.18 switch has the most margin of all candidates at
ff_hot.  The offset is a listed miss in `tests/test_sizing.py`
(`test_low_order_tails_sit_at_the_msb_tail`).  The margins of the
low-order cells at every corner are in `sizes.json` under `headroom`.

## 6. Deglitch driver

### 6.1 Circuit and sizes

Each switch gate (GP, GN) of the current cell is driven by the six-transistor
deglitch driver of "A 10-Bit 210MHz CMOS D/A Converter (for WLAN)" (section
II.3).  A gate rises through its PMOS pull-up (M1, M2) and falls through two
series NMOS.  The upper device of the pair is the delay device (M3, M4), whose
gate is the opposite switch gate, and the lower one is the input device (M5,
M6), whose gate is the latch output.  A gate can therefore fall only after the
opposite gate has risen far enough to turn its delay device on, and the
switches cross above the middle of the swing.

The delay device is kept at the narrowest bin.  The width of the input device
is solved from the fall-delay model of section 6.4 for the target delay at tt.
The sizes that `dacgen.driver.design` returns are listed below.

| Device | Kind | W (um) | L (um) | Fingers | Rule |
|---|---|---|---|---|---|
| M3, M4 | nfet_01v8 | 0.42 | 0.15 | 1 | narrowest bin, so the falling gate waits for the rising one |
| M5, M6 | nfet_01v8 | 0.50 | 0.15 | 1 | gate-node model of section 6.4, solved for 52.8 ps at tt |

The pull-ups (3.0/0.15) and the switches (0.9/0.15) are sized elsewhere and
only load the gates here.

### 6.2 Falling edge

The delay is defined from QB rising through V_DD/2 to GP falling through
V_DD/2.  At that edge QB rises and Q falls together, and the cell passes
through four overlapping phases.

1. The input edge couples charge onto both gates.  QB lifts GP above the
   supply through the gate capacitance of M1, and Q pulls GN below ground
   through that of M2.
2. M2 turns on and charges GN.  Until GN passes V_Tn, M3 is off and GP
   carries no discharge current.  GP keeps rising in this phase, because GN
   swings up by about 2 V and part of GP's capacitance is to GN.
3. While GP stays more than a threshold above the supply, M1 conducts
   backwards (GP acting as its source) and returns charge to DVDD.
4. With GN near the supply, M3 over M5 discharges GP from its lifted level
   to V_DD/2, and GN is held slightly below the supply by the falling GP.

### 6.3 Kit figures

#### 6.3.1 Device figures

Every device figure is measured at every corner of the sign-off limits file,
with the corner's process section, temperature and supply.  One DC deck per
corner holds three devices on one sweep source, which runs from 0 V to the
supply in 10 mV steps:

- `nfet_01v8` at 0.42/0.15 with V_ds at the supply and V_gs swept,
- `pfet_01v8` at 3.0/0.15 (the pull-up geometry) with V_sd at the supply and
  V_sg swept,
- `pfet_01v8` at 3.0/0.15 connected as M1 after the edge, with its gate,
  source and body at the supply and its drain swept from the supply to twice
  the supply.

For both square-law devices a straight line is fitted to sqrt(I_d) against
the gate drive over the upper half of the swing (V_DD/2 to V_DD), and

```
k' = 2 slope^2 L / W          V_T = -intercept / slope
```

so that I_d = (k'/2)(W/L)(V_G - V_T)^2 holds in saturation at the gate
drives of the pull-up and the discharging pair.  At L = 0.15 um both devices
are velocity-saturated, so V_T is the intercept of the best square law over
that window and not the device threshold.  It can be negative (the PMOS at
ff_hot).  For that reason M1's backward conduction, which happens within a
few hundred mV of threshold, is taken from its own sweep and interpolated
linearly, not from the square law.  The tt sweep gives the currents below.

| GP above the supply (V) | M1 current back to DVDD (uA) |
|---|---|
| 0.4 | 0.15 |
| 0.5 | 1.34 |
| 0.6 | 9.49 |
| 0.7 | 35.4 |
| 0.8 | 115 |

#### 6.3.2 Gate network

The two gates are treated as a two-node capacitance network (C_P on GP, C_N
on GN, C_M between them) with the input edge as a third terminal.  Three AC
decks at tt measure it on M1 to M6 and the switch pair, with the switch
drains at the supply less 0.5 V and the tail sinking the MSB cell current
(16 LSB, 15.64 uA).  Every capacitance is read at 1 MHz as C = Im(I)/(2 pi
f) in the holding source.  M5 and M6 only set the inner nodes, so they are
drawn at the narrowest bin.

- The load deck holds QB high and Q low and forces GP from V_DD down to
  V_DD/2 in nine steps.  C_P is the trapezoid (charge) average of these
  values, which is C_load of the step model.
- The rise deck holds QB high, Q low and GP at the supply and forces GN
  across its rise in nine steps.  C_N and C_M are the charge averages of
  GN's capacitance and of the part of it that returns through GP.
- The edge deck holds GP at the supply and GN at ground and sweeps the
  complementary input (QB from 0 V to V_DD, Q = V_DD - QB) in 17 steps.  At
  each step three AC runs give the charge the input couples onto each gate
  per volt (C_QB on GP, C_Q on GN, with Q driven at 180 degrees), each gate's
  total capacitance and their mutual capacitance.

In the edge and rise decks the held gates sit 1 mV off the rails.  With a
device conducting at exactly zero V_ds the kit's charge model returns
erratic capacitances (GP's total jumps between 2.5 fF and 4.1 fF from one
input level to the next).  An offset of 1 mV is enough to remove this, and
10 mV would change the lift by 1 %.

During an ideal input edge no device has time to conduct, so each gate's
charge is conserved and only moves between capacitances.  At every input
level v the network is solved for the gates' slopes,

```
C_P,tot(v) dV_GP - C_M(v) dV_GN =  C_QB(v) dv
C_N,tot(v) dV_GN - C_M(v) dV_GP = -C_Q(v) dv
```

and the slopes are integrated over v from 0 V to V_DD.  This gives the lift
of GP and the dip of GN, which are kept as fractions of the supply so that
the tt network can be used at every corner.  The network figures at tt are
listed below.

| Figure | Value |
|---|---|
| C_P (C_load), GP from V_DD to V_DD/2 | 2.035 fF |
| C_N, GN across its rise | 2.816 fF |
| C_M, part of C_N to GP | 0.531 fF |
| Lift of GP at the edge | 0.3265 V_DD (0.522 V) |
| Dip of GN at the edge | 0.3114 V_DD (0.498 V) |

### 6.4 Fall-delay model (attempt 2)

#### 6.4.1 Assumptions

- QB and Q are ideal complementary steps, placed at QB's 50 % point.
- The edge only redistributes charge (section 6.3.2).  GP starts at
  V_DD + ΔV_lift and GN at -ΔV_dip.
- NMOS and PMOS follow the symmetric square law with the figures of section
  3.1.  Body effect and channel-length modulation are left out.
- M1 conducts backwards as its DC sweep gives whenever GP is above the
  supply.  Below the supply it is off (QB high).
- The inner nodes MP and MN hold no charge, so the pair current is
  quasi-static and M4 draws nothing from GN.
- C_P, C_N and C_M are constant at their charge averages, and the tt network
  is used at every corner.

#### 6.4.2 Device currents

A device of k = k' W/L with gate voltage V_G carries

```
I = k [F(V_G - V_S - V_T) - F(V_G - V_D - V_T)],     F(u) = max(u, 0)^2 / 2
```

which covers the linear and the saturated region in both directions.  M2,
with its gate at 0 V, charges GN with

```
I_2 = k_2 [F(V_DD - V_Tp) - F(V_GN - V_Tp)]
```

In the pair, M5 has its gate at V_DD and M3 its gate at V_GN.  The inner
node V_M stays below M5's overdrive, so M5 is linear, and equating the two
currents gives one quadratic in V_M:

```
a = (k_3 + k_5) / 2
b = k_3 (V_GN - V_Tn) + k_5 (V_DD - V_Tn)
c = k_3 [F(V_GN - V_Tn) - F(V_GN - V_Tn - V_GP)]

V_M   = 2c / (b + sqrt(b^2 - 4ac))
I_35  = k_5 [(V_DD - V_Tn) V_M - V_M^2 / 2]
```

When GN has reached V_DD, I_35 reduces exactly to one device of the series
W/L, 1 / ((L/W)_3 + (L/W)_5), which is the factor of 2 in equation (6) of
the paper for two equal devices.  M1's backward current I_1 is interpolated
in its sweep at V_GP - V_DD.

#### 6.4.3 Node equations

The two gates obey

```
C_P dV_GP/dt - C_M dV_GN/dt = -(I_35 + I_1)
C_N dV_GN/dt - C_M dV_GP/dt =  I_2

V_GP(0) = V_DD + ΔV_lift          V_GN(0) = -ΔV_dip
V_GP(t_fall) = V_DD / 2
```

Once GN rises, I_35 depends on both gates and on time, so the fall has no
closed form.  The system is integrated by fourth-order Runge-Kutta with a
step of 1/40 of the shorter of the pull-up time constant and the pair time
constant, and t_fall is interpolated within the step in which GP passes
V_DD/2.  A step four times finer or four times coarser changes the tt
result by less than 0.001 ps.  An integration that has not reached V_DD/2 after 100 000 steps is
an error.

The first phase does have a closed form.  While GN is below V_Tn the pair
is off, and while GN is below V_Tp the pull-up is saturated.  GN then rises
at a constant rate into its capacitance with GP free:

```
t_1 = (C_N - C_M^2 / C_P) (V_Tn + ΔV_dip) / (k_2 (V_DD - V_Tp)^2 / 2)
```

At tt this is 6.5 ps (2.68 fF, 1.02 V, 421 uA).  The integration gives
the following timeline at tt from the ideal edge:

| Event | Time (ps) |
|---|---|
| GP starts at 2.12 V, GN at -0.50 V | 0 |
| GN passes V_Tn, the pair turns on | 6.6 |
| GN passes V_DD/2 | 8.4 |
| GP peaks at 2.35 V | 8.9 |
| GP falls back through V_DD | 32.7 |
| GP falls through V_DD/2 | 52.8 |

### 6.5 Step model (attempt 1)

The first model applies equation (4) of the paper to the pair as one device
of the series W/L, with both gates stepped to V_DD at the input edge and GP
starting at V_DD:

```
t_fall = C_load / (k V_ov) [2 V_Tn / V_ov + ln(4 V_ov / V_DD - 1)]
k = k_n' (W/L)_s          V_ov = V_DD - V_Tn
t_fall = C_load V_DD / (k V_ov^2)           (V_Tn >= V_DD / 2)
```

It leaves out every effect of section 6.2 except the final saturated and
linear discharge, and it is kept only so that both figures can be
reported.  `design` lists it per corner as `fall_step_model_ps`.

### 6.6 Sizing rule

The target fall delay is 52.8 ps.  It is the gate-node model's delay at tt
with M3/M4 at 0.42/0.15 and M5/M6 at 0.50/0.15, the sizes with which every
row of the cell bench is met (52.82 ps from the figures of section 6.7), so
the rule returns those sizes.  One ps moves the solved width by about
0.03 um, so the target is kept to 0.1 ps, which holds the width within
0.005 um of 0.50 um.

The delay falls monotonically as M5 widens.  The input width is found by
bisection on its logarithm between the `nfet_01v8` bins (0.42 um to 100 um)
and rounded to 0.01 um.  A target outside the delays that the two bin limits
give is an error.

### 6.7 Results

The figures at the five sign-off corners are listed below, with the fall
delay of the chosen sizes from both models and the tt network of section
3.2.  V_Tn and V_Tp are square-law intercepts (section 6.3.1).

| Corner | Process, temp, supply | k_n' (uA/V2) | V_Tn (V) | k_p' (uA/V2) | V_Tp (V) | t_fall, attempt 2 (ps) | t_fall, attempt 1 (ps) |
|---|---|---|---|---|---|---|---|
| tt | tt, 27 C, 1.6 V | 95.55 | 0.5211 | 35.73 | 0.5150 | 52.82 | 19.39 |
| ss_cold | ss, -40 C, 1.4 V | 131.89 | 0.7198 | 39.98 | 0.7616 | 91.72 | 30.68 |
| ss_hot | ss, 125 C, 1.4 V | 78.36 | 0.5864 | 29.54 | 0.4340 | 89.53 | 36.13 |
| ff_cold | ff, -40 C, 1.8 V | 87.82 | 0.3082 | 33.08 | 0.4348 | 33.97 | 12.79 |
| ff_hot | ff, 125 C, 1.8 V | 56.19 | 0.1283 | 18.87 | -0.0151 | 40.32 | 16.40 |

The whole `design` run (five DC decks and three AC decks in parallel on
eight cores, then the integration and the width search) takes about 7 s.

### 6.8 Check against a transient

`tests/test_driver.py` runs the driver alone at tt (M1 to M6 at the sizes of
section 6.1, loaded by MSP and MSN at 0.9/0.15, the tail sinking 15.64 uA, the
switch drains at the supply less 0.5 V).  Q and QB switch together with
50 ps ramps, and the third edge is measured so that MP and MN hold the charge
of the previous cycle.  The delay is taken from QB rising through V_DD/2 to
GP falling through V_DD/2.  The test requires the gate-node model to agree
with the transient within 35 %.  The figures at tt are compared below.

| Source | t_fall at tt (ps) | Ratio to the transient |
|---|---|---|
| Transistor-level transient | 66.3 | 1.00 |
| Gate-node model (attempt 2) | 52.8 | 0.80 |
| Step model (attempt 1) | 19.4 | 0.29 |

The gate-node model is within the tolerance, so the check is an ordinary
passing test.  The model remains early for reasons that it states as
assumptions.  The testbench's inputs ramp for 50 ps, during which M5 turns on
gradually and M1 still conducts, whereas the model takes an ideal edge at the
50 % point.  In the transient GN crosses V_DD/2 about 21 ps after QB, against
8.4 ps in the model, and GP peaks at 2.15 V at the end of the ramp.  The
charge on MP and MN and the square-law description of velocity-saturated
devices account for the rest.

### 6.9 Unary and binary drivers

The unary and binary cells switch together with the MSB cells at mid-scale,
so their switch gates should cross at the same time as an MSB cell's
(review finding 9).  Their 0.42/0.18 switches load the gates less than the
MSB switch, and each driver is sized in two `design` runs with the tail at
the cell's own current (4, 2 and 1 LSB):

1. The first run puts the MSB pull-up (3.0/0.15) on the cell's switch and
   reads GN's rise load C_N.
2. The pull-up width is the MSB width times C_N over the MSB cell's C_N
   (2.816 fF), rounded up to 0.01 um and held at 0.42 um or more.
3. The second run, with that pull-up, solves M3/M4 and M5/M6 for the MSB
   target of 52.8 ps at tt.

The second run refuses every cell, because the narrowest M5/M6 already
falls faster than the target.  The first run refuses it too, and C_N is
then read from the tables that the run left.  The sizer draws M5/M6 at the
narrowest bin, the slowest fall that the bins allow, and writes both
refusals into `sizes.json` under `low_order_drivers`.  A longer input
device would slow the fall, but the model's NMOS figures are measured at
L = 0.15 um only.  The latch is the MSB cell's in every switch cell, so
that every cell loads CLK equally.  The results from `make` on 2026-12-23
are listed below, with the fall delay of the gate-node model.

| Cell | C_N, MSB pull-up (fF) | M1, M2 (um) | M3, M4 / M5, M6 (um) | C_N (fF) | C_P (fF) | tt (ps) | ss_cold (ps) | ss_hot (ps) | ff_cold (ps) | ff_hot (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| MSB (16 LSB) | 2.816 | 3.0 | 0.42 / 0.50 | 2.816 | 2.035 | 52.82 | 91.72 | 89.53 | 33.97 | 40.32 |
| unary (4 LSB) | 2.449 | 2.61 | 0.42 / 0.42 | 2.313 | 1.520 | 45.75 | 80.13 | 77.10 | 29.78 | 35.24 |
| binary2 (2 LSB) | 2.444 | 2.61 | 0.42 / 0.42 | 2.308 | 1.512 | 45.55 | 79.80 | 76.74 | 29.66 | 35.09 |
| binary1 (1 LSB) | 2.440 | 2.60 | 0.42 / 0.42 | 2.301 | 1.502 | 45.36 | 79.50 | 76.40 | 29.54 | 34.95 |

In the model the low-order gates fall 7.1 ps to 7.5 ps before the MSB
gates at tt, 4.2 ps to 5.4 ps at the ff corners and 11.6 ps to 13.1 ps at
the ss corners.  This is a listed miss in `tests/test_sizing.py`
(`test_low_order_falls_land_with_the_msb_fall`).  The model holds the
devices alone.  Extraction adds 7.1 fF to GP and 7.9 fF
to GN of each low-order switch cell, against 8.0 fF and 8.7 fF in
`dac_switch`, which is several times the device load.  The crossing times
of the drawn cells are therefore left to the dynamic bench that finding 9
names.  The six runs raise the time of `make build/dac10/sizes.json JOBS=2`
from 44.8 s to 139.5 s (151.0 s in a second run).

## 7. The sigma(I)/I invariant

Four decks hold 200 single units and 200 MSB cells of 16 units between
them, 50 of each per deck.  Every unit is the sizer's stack of two devices,
and every device is its own instance of the kit subcircuit, 6,800 devices
in all.  Each deck loads the kit's mismatch section (`tt_mm`) with its own
fixed seed (4091 to 4094, clear of the extractor's seeds), biases every gate
at the unit's V_gs for one LSB at tt (0.6128 V from the extraction) and
every drain at 0.4 V, and reads each current through its own 0 V source.
The decks run two at a time.  One deck of all 6,800 devices (`--decks 1 -j 1`) took 60.5 s
against 20 s for the four, because ngspice's time grows faster than the
device count.  ngspice is started with
`-D ngbehavior=hsa`.  `dacgen/measure/sigma.py` writes and runs it, and
`tests/test_sigma_invariant.py` runs it in `make test`, where each group
must lie within 20 % of the sizer's prediction.

The figures below are from `python3 -m dacgen.measure.sigma --sizes
build/dac10/sizes.json --mismatch build/dac10/mismatch.json --out
build/dac10/sigma` on 2026-12-22 (20.2 s wall).

| Group | Samples | Mean current (LSB) | sigma(I)/I (%) | Predicted (%) | Ratio |
|---|---|---|---|---|---|
| unit | 200 | 1.0000 | 0.527 +- 0.026 | 0.556 | 0.947 |
| MSB cell | 200 | 15.9977 | 0.146 +- 0.007 | 0.139 | 1.047 |

Whether the unit meets equation (1) is judged on a larger run,
`studies/unit_sigma_1000.sh`, kept outside CI.  It runs 1,000 units and
1,000 MSB cells (34,000 devices) in 20 decks of 50 units and 50 cells, deck
k seeded 6007 + k, and fails unless each group lies within 20 % of the
prediction and at or below the required sigma(I)/I plus two standard
errors.  A single deck of 34,000 devices had not finished after 17 minutes,
so the run is split.  The figures below are from `bash
studies/unit_sigma_1000.sh` on 2026-12-22 (50 s with four jobs).

| Group | Samples | Mean current (LSB) | sigma(I)/I (%) | Predicted (%) | Required (%) | Required + 2 SE (%) |
|---|---|---|---|---|---|---|
| unit | 1,000 | 0.9996 | 0.563 +- 0.013 | 0.556 | 0.557 | 0.582 |
| MSB cell | 1,000 | 15.9974 | 0.140 +- 0.003 | 0.139 | 0.139 | 0.145 |

## 8. Checks

The sizer's tests are in `tests/test_sizing.py`, `tests/test_driver.py` and
`tests/test_sigma_invariant.py`, all run by `make test`.  The comparisons
with a hand calculation are listed below.

| Figure | Compared with | Result |
|---|---|---|
| Equation (1) | 0.557 % at 99.5 % and 10 bits by hand; 99.4 % and 99.6 % move it the right way | met |
| Equations (2) and (3) | architecture section 4.1: A_VT 7.72 mV um, K' 226 uA/V2, 0.557 % | L 21.1 um, split into two 10.55 um devices, 0.557 % at the total W L |
| Equation (2) at a stack's total W L | two 4.92/10.58 um, A_VT 8.026 mV um, A_beta 0.1547 % um, by hand | 0.5563 % |
| Driver fall delay | transistor-level transient of the driver alone at tt (section 6.8) | 52.8 ps against 66.3 ps, ratio 0.80, limit 35 % |
| Low-order pull-up | 3.0 um x 2.449 fF / 2.816 fF = 2.609 um by hand, rounded up to 2.61 um; loads just past a 0.01 um step, under the 0.42 um bin, missing and non-positive loads | met |
| Refused driver | narrowest M5/M6 taken only when the target lies 0.1 ps above its fall, refused 0.1 ps below it | met |
| Bin limits | L 20.2 um stays one device, 20.21 um becomes two of 10.11 um, 40.41 um three; a missing or garbled top bin, L 0.14 um and W 0.41 um refused | met |
| Margin routine | three unequal margins in every order; a missing or garbled value fails | met |
| Unit margin | drain-side device taken in both orders of a stack; a stack without its drain-side device fails (`tests/test_headroom.py`) | met |
| Unit sigma(I)/I | the 6,800-device Monte Carlo of section 7 | ratios 0.947 and 1.047 |
| Unit against equation (1) | the 1,000-sample run of section 7 | 0.563 % against 0.582 %, met |

## 9. Run time

The stage times below come from `.ci/run` on clean clones with an empty
HOME: on 2026-12-22 after the unit stack (commit bf21fdf), on 2026-12-23
with the switch rows, `dac_array`, the gate library's inverters and the
low-order switch cells (commit 79e61a0), on 2026-12-23 with the rows'
timing bench, the gate library and `dac_decoder` (commit f3bfd74), and on
2026-12-23 with the permutation channel, the grown `dac_array` and its
bench (commits e13620e on two cores and 1fa3565 on eight).  The 2-core
runs were restricted to two cores of the 8-core development machine
(`taskset -c 0,1 bash .ci/run`); no separate 2-core machine was used.  The
sign-off checks run in parallel, so their times overlap.  Since commit
f3bfd74 the build stage also makes `build/venv` and installs the Python
packages into it.

| Stage | 2 cores, stack | 2 cores, switch rows | 2 cores, decoder | 2 cores, channel | 8 cores, channel |
|---|---|---|---|---|---|
| install (tools) | 5 s | 5 s | 0 s | 0 s | 0 s |
| build (environment, extraction, sizing, cells) | 79 s | 152 s | 269 s | 164 s | 63 s |
| test, all | 250 s | 334 s | 896 s | 607 s | 327 s |
| of which pytest | 99 s | 120 s | 212 s | 174 s | 161 s |
| of which sign-off drc | 51 s | 127 s | 216 s | 167 s | 150 s |
| of which sign-off lvs | 54 s | 188 s | 349 s | 229 s | 82 s |
| of which sign-off pex | 51 s | 188 s | 349 s | 229 s | 82 s |
| of which sign-off spec (cell, rows or array, and decoder benches, five corners each) | 149 s | 200 s | 659 s | 418 s | 145 s |
| of which sign-off faults | | | | 8 s | 9 s |
| total | 334 s | 491 s | 1,165 s | 771 s | 390 s |

The array bench on `dac_array` took the place of the rows bench in the
sign-off run, and the placement-sequence check joined the own checks and
the fault list.  The spec stage became shorter although the array deck is
larger, because the bench decks now join the parallel fingers of a device
into one instance (section 9.1).  The costs in the terms of the
architecture's section 5.5 are listed below.  The one-run times and the
memory are single runs by hand on one core of the otherwise idle machine,
under `/usr/bin/time -v`: `python3 -m dacgen.measure.array --netlist
build/extracted/dac_array.spice --corner tt --out DIR` for the array, and
`signoff sim signoff/dac10.toml BENCH --corner tt` for the cell and the
decoder, whose times include signoff's own set-up.

| Bench or check | Runs | One run | CPU time | Memory of one run |
|---|---|---|---|---|
| cell (`dac_cell`) | 5 | 35 s | about 3 min | 0.33 GB |
| array (`dac_array` without the matrix's devices, 2,083 instances) | 5 | 45 s | about 4 min | 1.85 GB |
| decoder (`dac_decoder`, .op at 64 codes and one transient) | 5 | 29 s | about 2.5 min | 0.58 GB |
| placement-sequence check (`make checks`) | 1 | under 2 s | | |
| antenna check (`make checks`, Magic on `dac_array`) | 1 | 145 s to 175 s | | 0.12 GB |
| fault `sites_swapped` (rebuild of `dac_array`, sequence check) | 1 | about 8 s | | |

The gate bench (`python3 -m dacgen.measure.gates`, 34 runs in 5 min 13 s),
the rows bench (`python3 -m dacgen.measure.rows`) and the setup and hold
studies are run by hand and not by CI.  With 12.9 minutes on two cores, CI
stays within the 60 minutes of the architecture's section 5.5.  The antenna
check joined `make checks` after that CI run and adds 2.5 to 3 minutes on
one core, which was not measured in CI.  Its times in the table come from
runs on a machine shared with other jobs, not an idle one.

### 9.1 Memory of the bench decks

The kit's continuous models make every transistor instance its own model
instance in ngspice, about 0.9 MB each.  The first array deck, with 4,360
instances, took 3.9 GB per run, and the sign-off run on the 8-core machine
(23 GB) lost four of five array runs to the kernel's memory limit while the
other benches ran beside them.  The decks of the array and decoder benches
now join the fingers of one device (same model, width, length, gate, bulk
and pair of drain and source nets) into one instance with `m`, with the
junction areas and perimeters averaged so that their totals stay
(`dacgen/measure/spice.py`, `merge_parallel`).  The array deck went from
4,360 to 2,083 instances and from 3.9 GB to 1.85 GB, and its figures at
ss_cold and ff_cold stayed the same to five digits (clock path 1.4492 ns,
hold margin 0.34547 ns at ss_cold, from the same deck with and without
joining).  The transients also save only the nodes that they write.  On a
2-core CI machine two array runs at once need about 3.7 GB.

The sigma(I)/I invariant of section 7 took 19.7 s with the single-device
unit (one deck of 3,400 devices).  The stacked unit in one deck of 6,800
devices took 60.5 s, and in four decks run two at a time 20.2 s, which is
what CI now runs.  The pytest stage grew mostly by two bench runs of the
cell: `test_bench_runs_on_the_stacked_schematic_at_tt` (33.5 s, new) and
`test_fixed_vcas_puts_the_cascode_in_triode_at_ss_cold` (31.6 s), by
`pytest --durations` on the 8-core machine.  The 8-core times vary by tens
of seconds from run to run, because the checks share the machine's cores
with each other.
