# anotile

anotile is a Tcl library that runs inside Magic and tiles hand-drawn leaf cells into layout
primitives, and a time-to-voltage converter (TVC) channel on SKY130 at 1.2 V built from
those primitives. The channel converts the time between a start edge and a stop edge into a
held voltage with a slope of 1.2 mV/ns over a 500 ns range.

Four blocks are built so far. The ramp core, tvc_ramp, holds the cascoded source array
(cc_mirror), the steering pair, the ramp and dump cascodes, the reset switch, the hold clamp
and the 3.1 pF unit-capacitor array (cap_array). The core of the current reference,
tvc_iref, holds the PTAT loop, the sensing device and its native follower, the resistor
string (res_array), the TCSEL switches, the start-up and the cascode bias sink. The channel
buffer, tvc_ota, is a two-stage OTA on an interdigitated PFET input pair (ipair). The control
logic, tvc_logic, is a row of the project's own inverters, gates and flops. Every other
block of the channel is on the pending list.

## Set-up

Two commands do all set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | builds every layout from the leaf cells, extracts tvc_ramp into build/extracted for the buffered ramp bench, runs the ramp bench at tt and prints its figures |
| `make check` | runs the unit tests (Tcl under tclsh and under Magic, Python) and then `signoff run signoff/tvc.toml` |

The tools the project needs are Magic, Netgen, ngspice, KLayout, Python 3 with numpy, Tcl
with tcllib, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a
run of `signoff` whose last line is SIGNOFF PASS is signed off. Until every block is built
the run ends SIGNOFF OPEN, and signoff/pending lists each open item with its reason.

A unit test that fails and is kept as a listed miss is marked as an expected failure and
does not fail the tally. The one listed miss is the start-up branch's current against a
second run (tests/python/test_iref_bench.py), where both runs read under 1 pA.

## Folders

| Folder | Contents |
|---|---|
| tcl/anotile | the tiling library, a Tcl package loaded in Magic |
| leaf | hand-drawn leaf cells, one .mag a cell |
| layout | Magic Tcl scripts that build each primitive and block |
| schematic | SPICE subcircuits, one a file, written apart from the layout |
| bench | Tcl benches, the ngspice pipe driver and the numpy fit |
| signoff | configurations, locked limits and the pending list |
| tests | cases written here, fixtures taken from elsewhere, fault patches, unit tests |
| doc | design review and reports |

## tvc_ramp

The source current flows through a steering pair into one of two matched cascodes, whose
drains are the array and the dump node. The design review, in Changes to the plan, gives the
reasons for this order, for the drive below and for the hold clamp.

| Port | Direction | Function |
|---|---|---|
| AVDD | supply | 1.1 V to 1.3 V |
| AVSS | ground | substrate, array bottom plates |
| VBP | bias | source diode, 3.72 uA drawn out of it |
| VBC | bias | cascode bias diode, 1 uA drawn out of it |
| GRAMP | input | ramp switch, on when low |
| GDUMP | input | dump switch, on when low |
| RESET | input | reset switch, on when high |
| DUMP | inout | dump node, held at the ramp voltage by the buffer |
| RAMP | output | the array's top plates |
| HOLD | input | hold clamp nfet, on when high |
| HOLDB | input | hold clamp pfet, on when low |

## Ramp bench

The ramp bench (bench/ramp.tcl) drives one ngspice session on the extracted tvc_ramp. It
pulls 3.72 uA out of VBP and 1 uA out of VBC, and holds the dump node at the ramp voltage
with an ideal follower that stands for the buffer. The reset switch and both steering
switches are on from reset until START, START opens the reset switch and turns the dump
switch off, and STOP turns the dump switch on and the ramp switch off 1 ns later. While
the array holds, the clamp (HOLD high, HOLDB low) ties the ramp cascode's source to the dump
node, and it opens when the reset is asserted again. After one warm-up conversion the bench
runs D = 100 ns to 500 ns in 10 ns steps and reads the held voltage 150 ns after each stop,
and bench/fit.py fits the regression line. Two more 300 ns conversions, after 50 ns and
after 10 us armed, give the armed shift, and the last one is read again 2 us after its stop
for the hold creep.

| Figure | Meaning |
|---|---|
| ramp.slope_mv_per_ns | fitted slope |
| ramp.inl_ns | largest deviation from the regression line over 100 ns to 500 ns, in ns |
| ramp.dnl | largest error of a 10 ns step, converted to time by the fitted slope, over 10 ns |
| ramp.slope_droop_pct | slope over 400 ns to 500 ns against the slope over 100 ns to 200 ns |
| ramp.armed_shift_ns | change of a 300 ns conversion between 50 ns and 10 us armed, in ns |
| ramp.hold_creep_ns | change of the held output from 150 ns to 2 us after stop, in ns |
| ramp.headroom_v | smallest margin at 1 ns before the 500 ns stop: VSD - VDSAT of the source and the ramp cascode, and 0.15 V - VSD of the ramp switch |

## tvc_ota

The input pair (ipair, four 10 um by 0.35 um fingers a side, interdigitated, wells on the
common source) runs in weak inversion and folds into NMOS sinks that hold its drains near
0.1 V, so the input reaches down to the ramp's bottom at ff_1v3_50c. NMOS cascodes carry the
folded current to a PMOS mirror, and a common-source NMOS second stage drives OUT. The
Miller capacitor (0.5 pF, five MIM units) has a res_xhigh_po of about 47 kOhm in series,
whose zero lifts the phase margin into 2 pF. The second stage sinks the 3.72 uA of the dump
node at the bottom of the window. Every current is a copy of IBIAS.

| Port | Direction | Function |
|---|---|---|
| AVDD | supply | 1.1 V to 1.3 V |
| AVSS | ground | substrate |
| INP | input | non-inverting input, the ramp in the channel |
| INN | input | inverting input, tied to OUT as a follower |
| OUT | output | drives the dump node and 2 pF |
| IBIAS | bias | PMOS diode, 1 uA drawn out of it |

The ota bench (bench/ota.tcl) runs the OTA as a follower with 1 uA drawn from IBIAS and 2 pF
on OUT. The buffered_ramp bench runs the extracted tvc_ramp with the OTA on its dump node
through the ramp bench's sweep, with a 1 ns make-before-break overlap, and fits the buffered
output.

| Figure | Meaning |
|---|---|
| ota.transfer_ns | largest deviation of the static output from its regression line over 0.10 V to 0.65 V in 10 mV steps, converted to time at 1.2 mV/ns |
| ota.window_top_v, ota.window_bottom_v | the inputs up to and down to which the follower error stays within 1 mV of its value at 0.35 V |
| ota.phase_margin_deg | 180 degrees plus the loop gain's phase at 0 dB, the loop broken at INN |
| ota.overshoot_pct | overshoot of a 10 mV step at 0.35 V into 2 pF |
| ota.heavy_margin_deg, ota.heavy_overshoot_pct | the phase margin and the step's overshoot into 10 pF, compared in a test through the second-order relation |
| ota.settling_mv | output 150 ns after a 1.2 mV/ns ramp stops at 0.60 V, against its value 2 us after |
| ota.current_ua | largest AVDD current over the transfer sweep, IBIAS included |
| ota.sink_shift_mv | change of the follower error at 0.10 V when 3.72 uA is pushed into OUT |
| buffered_ramp.inl_ns, buffered_ramp.dnl | INL and DNL of the buffered output, fitted as the ramp bench fits the array |

## tvc_logic

Two flops hold the state. S is clocked by START and takes not PD (P one stage later), or keeps
itself once set, so a START edge sets S only while P is clear. P is clocked by STOP and takes AVDD. RST clears S
at once and P three inverters later, so a RST from the holding state never passes through
the ramping state. The outputs are decoded from S and P as the control table gives them:
RESET is not S, GDUMP is S and not P, GRAMP, HOLD and not HOLDB are S and P. GRAMP's nand
sees P one stage later than GDUMP's, through a nand whose inputs are both on PB, which
gives the make-before-break overlap at STOP, and HOLD's nand two inverters later again. HOLDB is the nand's output and HOLD its
inverse, so HOLDB falls first. RESET, GDUMP and GRAMP are each driven by three inverters in
parallel. A power-up latch (logic_arm) comes up with DA high, which holds P set and S clear,
so the channel is disarmed until RST clears it.

Every pfet in the logic is 1 um long. At ff_1v3_50c a pfet_01v8_lvt of L = 0.35 um leaks
about 100 nA for each um of width and one of L = 1 um about 1 nA, against a static budget of
0.1 uA for the whole block. The nfets are 1 um by 0.35 um.

| Port | Direction | Function |
|---|---|---|
| AVDD | supply | 1.1 V to 1.3 V |
| AVSS | ground | substrate |
| START | input | a rising edge starts the ramp while the channel is armed |
| STOP | input | a rising edge stops the ramp and disarms the channel |
| RST | input | high clears both flops and arms the channel |
| RESET | output | reset switch, high while S is clear |
| GDUMP | output | dump switch gate, high (off) while ramping |
| GRAMP | output | ramp switch gate, high (off) while holding |
| HOLD, HOLDB | output | hold clamp, on while holding |

| Cell | Contents |
|---|---|
| logic_inv | inverter |
| logic_nand2, logic_nor2 | two-input nand and nor |
| logic_dff | rising-edge flop, transmission-gate master and slave, clear and set active low |
| logic_arm | power-up latch with two MIM capacitors, cleared by RST |

The table gives the input timing of the block as built. The START, STOP row is for
ss_1v1_0c and comes from the review of the control logic, on the schematic before the
changes for the extracted row, except the 0.6 ns STOP pulse, which is extracted. The next
two rows are for the extracted tvc_logic. The gap and the widths that work there are those
of the logic bench, which holds them at the three CI corners
(`signoff sim signoff/tvc.toml logic` at 7ff62a4, no sequence off the table), and the
shorter cases named beside them fail. The last row is the ramp core's rule H3 (design
review, Reset and steering held on until START).

| Input | Requirement |
|---|---|
| START, STOP | high for 3 ns and 2 ns for the steering delay to settle within 0.05 ns; shorter pulses are caught down to 0.8 ns (START) and 0.6 ns (STOP, extracted) but switch later |
| STOP before START | A START 200 ns after STOP is ignored. A START 3 ns after STOP is taken at the three CI corners, and the channel then holds without a ramp. |
| RST | High for 200 ns from the holding state, or for 300 ns starting 500 ns after the end of a 1 us supply ramp, arms the channel. At ss_1v1_0c a RST of 2.5 ns from the holding state, or of 18 ns after power-up, does not arm it, and the next START is ignored. |
| START after RST | 250 ns, so that the array and the ramp cascode's source settle |

The logic bench (bench/logic.tcl) ramps AVDD from 0 V in 1 us with RST low and runs a fixed
list of sequences, with 40 fF on RESET, GDUMP and GRAMP and 10 fF on HOLD and HOLDB. It
samples the outputs at least 50 ns after each edge and compares them with the table, which
bench/logic_table.tcl models. A conversion alone is then run at 0 C and at 50 C.

| Figure | Meaning |
|---|---|
| logic.sequences_failed | sequences of the list in which any sampled output is off the table (above 90 % or below 10 % of the supply as the table wants) |
| logic.overlap_ns | GRAMP rising minus GDUMP falling at STOP, through half the supply |
| logic.skew_ns | START-to-GDUMP delay minus STOP-to-GDUMP delay |
| logic.skew_drift_ps_per_c | change of that skew from 0 C to 50 C |
| logic.reset_lag_ns | RESET falling minus GDUMP rising at START |
| logic.current_ua | largest AVDD current averaged over the 30 ns before each sample |

## tvc_iref

A beta-multiplier loop (a unit nfet_01v8_lvt against eight, with R2 in the source of the
eight) sets a PTAT current. A copy of it biases the sensing device, an nfet_01v8_lvt in weak
inversion, whose drain drives the gate of a native nfet_03v3_nvt follower. The follower's
source is the top of R1, and the pair holds it at the sensing device's VGS, so the follower
carries VGS / R1. With TCSEL = 0 two NMOS copies of the PTAT current are added at the
follower's source, and the sum, which nulls the drift under the kit's resistor model, leaves
through the follower's drain at IU. Settings 1 to 3 null the drift under the model card's
coefficient at 1700, 2000 and 2300 Ohm/sq: they subtract PMOS copies instead, switched at
their gates, and tap R1 to AVSS at 25 of its 45 units so that IU at 27 C stays near
setting 0's. The sensing device's current does not depend on TCSEL. A capacitor from AVDD lifts the start-up
node while the supply ramps, and no current flows in the start-up branch once the loop
runs. The design review, in Current reference core, and Card settings of TCSEL give the
reasons.

The follower's drain IU is the input of the coarse mirror: ten pfet 4/4 units whose gate is
driven by an amplifier that holds IU at two thirds of AVDD, so that the follower keeps its
headroom and the units their VSD at every corner. Three output units copy 3/10 of IU into
the DAC's reference node VNB through a cascode, and a second amplifier holds their drains at
IU through the cascode's gate. RTRIM sets how many of 19 reference units share that current
(19, 13, 10 or 8, switched at their gates), which gives Ic = 13/19, 1, 13/10 and 13/8. Every
DAC unit is a 1.5/8 nfet under an 8/4 nfet. The 62 fixed units and binary groups of 1 to 16
units, each group through a switch, sink IOUT from the ramp core's source diode. Coarse
mirror and trim DAC gives the reasons and the reach.

| Port | Direction | Function |
|---|---|---|
| AVDD | supply | 1.1 V to 1.3 V |
| AVSS | ground | substrate |
| TCSEL0, TCSEL1 | input | temperature compensation: 0 for the kit's resistor model, 1 to 3 for the model card at 1700, 2000 and 2300 Ohm/sq |
| RTRIM0, RTRIM1 | input | coarse setting, Ic = 13/19, 1, 13/10 or 13/8 for 0 to 3 |
| TRIM0 to TRIM4 | input | fine code, binary, TRIM4 the msb, 62 + code units |
| IOUT | output | DAC current, sunk from the source diode, about 4 uA at RTRIM = 1 and code 16 (tt) |
| VBC | output | the cascode bias sink, about 1 uA PTAT, down to 0.12 V |

The benches drive every input from a source of its own and put four pfet_01v8_lvt diodes 10
um by 8 um, as the ramp core's source diode, from a supply of their own on IOUT, so that vdd
reads tvc_iref's own current. Operating points are found at a reltol of 1e-6, because the
drift of 150 ppm/C over 23 C is within the default 1e-3. The iref bench finds the operating
point at 0 C, 27 C and 50 C, at code 16 and every coarse setting, and the VBC sink at 0.4 V
and 0.12 V. The start-up bench ramps AVDD from 0 V in 1 us and in 100 us and samples IOUT
every 1 us for 150 us. The tempco_card bench emulates the card's coefficient through a copy
of the resistor parameter file with a plain sheet resistance for each temperature, and reads
IU and IOUT at 0 C, 27 C and 50 C; with the argument `every` it holds every setting's drift
at every corner, as signoff/tvc_pvt.toml does. The dac bench sweeps all 32 codes at each
coarse setting.

| Figure | Meaning |
|---|---|
| iref.drift_ppm_per_c | largest \|IU(T) / IU(27 C) - 1\| / \|T - 27 C\| for T = 0 C and 50 C, IU the follower's drain current |
| iref.iout_drift_ppm_per_c | the same for IOUT at code 16, the worst of the four coarse settings |
| iref.follower_vds_v | VDS of the native follower at the corner's temperature |
| iref.vbc_error_pct | \|VBC sink current at 0.12 V / at 0.4 V - 1\| |
| iref.supply_ua | tvc_iref's AVDD current at RTRIM = 3 |
| startup.settle_us | time after the ramp until IOUT stays within 1 % of its operating point |
| startup.branch_na | current left in the start-up branch 150 us after the ramp |
| tempco_card.drift_ppm_per_c | the worst drift of IU under the card: setting 2 at 2000 Ohm/sq, and at tt also settings 1 and 3 at 1700 and 2300 Ohm/sq |
| tempco_card.iout_drift_ppm_per_c | the same for IOUT at code 16, the worst of the four coarse settings |
| tempco_card.match_pct | the worst \|IU(27 C) of setting 1, 2 or 3 / IU(27 C) of setting 0 - 1\|, each at the setting's own sheet resistance |
| dac.coarse_error_pct | the worst \|IOUT(RTRIM) / IOUT(RTRIM = 1) / drawn ratio - 1\| at code 16 |
| dac.least_step_lsb | the least rise between consecutive codes over the mean step, the worst coarse setting |
| dac.span | IOUT at RTRIM = 3 and code 31 over IOUT at RTRIM = 0 and code 0 |
| dac.iout_ua | IOUT at RTRIM = 1 and code 16 |

## guard_ring and nwell_shield

The guard ring is a closed p-tap ring 0.41 um wide, with tap, contacts, li and metal1 all
round. anotile::ring tiles it from the leaves ring_corner, ring_side_h and ring_side_v, so
its sides come in 1 um steps. The n-well shield is an n-well with a closed n-tap ring inside
its edge. Both are sized for res_array, whose script saves them before the array itself.

In res_array every resistor and both dummies lie on the shield, and the guard ring stands
at least 0.13 um outside its n-well. Magic takes a res_xhigh_po's body terminal from the
n-well under it, so the bodies are on the shield's net, res_array's port SH, which tvc_iref
ties to AVDD. Neither primitive holds a device, which signoff's lvs does not accept, so
tests/tcl/primitives.test checks their extracted ports and closed rings instead.

| Port | Direction | Function |
|---|---|---|
| AVSS | ground | guard_ring's tap ring, on metal1 |

| Port | Direction | Function |
|---|---|---|
| AVDD | supply | nwell_shield's n-tap ring and n-well, on metal1 |
