Design review
=============

The channel follows the plan of record and its design review, both kept with the
specification. This page keeps the review's findings with the test or run that now covers
each one, the changes made to the plan since, and the review of each change.

Findings of the plan review
---------------------------

A finding whose part is not built yet names that part. Its test is written with the part.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Finding
     - Test or run that covers it
   * - 1
     - Buffer input cut off at the bottom of the fit window
     - tvc_ota folds its PFET pair into sinks that hold the pair's drains near 0.1 V. The ota
       bench's rows ota_transfer, ota_window_top and ota_window_bottom cover the finding.
       On the extracted tvc_ota (signoff run of the buffer's layout) the transfer error is
       0.002 ns to 0.27 ns, the window's top 0.69 V at ss_1v1_0c and its bottom 0.07 V at
       ff_1v3_50c. The inl row comes with the channel.
   * - 2
     - Trim window too narrow at the passive crossings
     - tvc_iref's coarse and fine trim reach 0.516 to 1.839 times the target slope, and the
       reach table in Coarse mirror and trim DAC keeps at least 5.8 % beyond the stacked
       spreads at both ends. The calibration routine is not built yet; its cases at 0.6 and
       1.61 times the target slope (rule R3 below) and the passive crossings of
       signoff/tvc_pvt.toml come with it.
   * - 3
     - Reference follower starved at ss, 1.1 V, 0 C
     - tvc_iref: iref_headroom (follower VDS at least 0.1 V, 0.21 V at ss_1v1_0c on the
       schematic) and iref_startup with supply ramps of 1 us and 100 us, at the three CI
       corners.
   * - 4
     - Merged straps hidden from the victim shift
     - Not built yet (tvc_pair). Two fault entries, one against straps_separate and one
       listed miss against victim_shift.
   * - 5
     - Shorted cascode hidden from INL
     - tvc_ramp: the fault cascode_shorted is entered against ramp_droop, ramp_inl and lvs
       of tvc_ramp, and each catches it. The entries against the channel's rows come with
       the channel.
   * - 6
     - Halved trim MSB hidden from the trimmed slope
     - tvc_iref: the fault trim_msb_halved is entered against iref_dac_monotonic, which
       catches it. The entries against the channel's dac_monotonic and
       calibration_vs_sweep come with the channel.
   * - 7
     - Layout checks that count defects read a missing shape as zero
     - Not built yet (the project's layout checks). Unit tests with a deleted ring, a
       missing label and an empty GDS.
   * - 8
     - Make-before-break overlap drains the array into a dump node at AVSS
     - The ramp bench holds the dump node at the ramp voltage and turns the ramp switch off
       1 ns after the dump switch turns on at every stop. With the steering pair ahead of
       the cascodes the split during the overlap no longer depends on the dump node's
       voltage (S6 below). The buffered_ramp bench runs the extracted tvc_ramp with tvc_ota
       on the dump node and a 1 ns overlap. With the extracted buffer (signoff run of the
       buffer's layout) the INL is 0.49 ns to 0.78 ns against 1.5 ns (buffered_inl). The DNL
       is 0.034 to 0.091 against 0.03 and stays pending (buffered_dnl). The worst step is
       the first one. The buffer saturates while the array is held below its output floor,
       lags the ramp by 45 mV to 90 mV at STOP for D = 100 ns to 150 ns, and still carries
       part of that lag at the read. This is set by the buffer and not by the overlap.
   * - 9
     - res_xhigh_po loses its temperature coefficient in ngspice
     - The resistor probe (tests/tcl/card.test) asserts that the kit's body is flat and
       compares the card's coefficient, emulated through the sheet-resistance parameter,
       with the card's form by hand within 0.2 % at 1700, 2000 and 2300 Ohm/sq.
       shift_card_ns comes with the tempco bench.

Findings of the second plan review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Finding
     - Test or run that covers it
   * - T1
     - A resistor tap for the coarse setting changes the sensing device's current density
     - tvc_iref runs the sensing device at one density: it is biased by the PTAT loop, and
       no TCSEL setting changes its current. RTRIM switches DAC reference units, so the coarse
       mirror also runs at one operating point, and the rows iref_tempco_coarse and
       iref_tempco_card_coarse hold the drift of IOUT at all four coarse settings.
   * - T2
     - The card's coefficient depends on the sheet resistance
     - Settings 1, 2 and 3 null the drift under the card at 1700, 2000 and 2300 Ohm/sq.
       The tempco_card bench runs setting 2 at every CI corner and settings 1 and 3 at tt
       (row iref_tempco_card), and every setting at the passive crossings of the full grid
       (Card settings of TCSEL).
   * - T3
     - The calibration reads leave the buffer's window at the ends of the reach
     - Not built yet (the calibration routine). Calibration cases at 0.6 and 1.61 times the
       target.
   * - T4
     - The source mirror's ratio falls across the fine codes
     - Not built yet (the calibration routine and the code sweep). calibration_vs_sweep.
   * - T5
     - A subtracted PTAT share cuts the 27 C current
     - Settings 1 to 3 tap R1 to AVSS at 25 units from its top. The row iref_tcsel_match
       compares every setting with setting 0 at every CI corner and is missed at
       ff_1v3_50c by setting 3 (Card settings of TCSEL).

Changes to the plan
-------------------

Steering ahead of the cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan places the steering pair below a single cascode. In that order the ramp switch is
saturated at the bottom of the fit window, where its source sits near its own VSG above
AVSS, and is in triode at the top, where its source follows the ramp. The cascode drain
therefore goes from standing still to following the ramp within the window, and the
charge that its capacitance takes from the source grows as the ramp rises. In the
schematic-level ramp sweep (41 conversions, 1 ns step, kit sections tt, ss and ff) with
the sizes first chosen (a 40 um by 4 um source and one 40 um by 0.35 um cascode) the slope
droop was 0.60 %, 0.23 % and 0.87 % at tt, ss_1v1_0c and ff_1v3_50c, against a limit of
0.2 %. A probe that added 50 fF to the cascode drain raised the droop at tt from 0.60 % to
1.59 %, which confirms the cause.

The steering pair now sits between the source and two cascodes. The ramp switch feeds a
cascode whose drain is the array, and the dump switch feeds a matched cascode whose drain
is the dump node. Both cascodes take their gate from VBC. A switch that is on carries the
current at a VSG fixed by the bias, so its drain stands still, and only the ramp cascode's
drain follows the ramp. The source drain is the node that must never float, and the
make-before-break overlap keeps it joined to one cascode or the other.

The new order alone is not enough. With the first sizes it still gave a droop of 0.39 %,
0.53 % and 0.30 %, set by the finite output resistance of the cascoded source, so the
source was lengthened to 40 um by 8 um, each cascode made 40 um by 2 um in four units, and
the cascode bias diode made 1 um by 4 um at 1 uA to share the headroom between them.

.. list-table:: Schematic-level ramp sweep after the change
   :header-rows: 1

   * - Corner
     - INL (ns)
     - DNL
     - Droop (%)
     - Source margin (V)
     - Cascode margin (V)
     - Switch margin (V)
   * - tt
     - 0.030
     - 0.0006
     - 0.051
     - 0.098
     - 0.237
     - 0.146
   * - ss_1v1_0c
     - 0.059
     - 0.0016
     - 0.094
     - 0.094
     - 0.169
     - 0.143
   * - ff_1v3_50c
     - 0.021
     - 0.0012
     - 0.040
     - 0.099
     - 0.307
     - 0.147

The margins are those of a DC operating point at a ramp voltage of 0.6 V. The change costs
a second cascode and makes the planted fault cascode_shorted a join of the ramp cascode's
drain and source.

.. list-table:: Review of the change by a reader who had no part in it
   :header-rows: 1
   :widths: 5 45 10 40

   * - No.
     - Finding and figures
     - Severity
     - Outcome
   * - S1
     - The cause holds. In the plan's order the droop was 0.50 %, 0.17 % and 0.76 % with
       the final sizes, and 50 fF more on the cascode drain raised it at tt from 0.50 % to
       1.51 %.
     - none
     - None needed.
   * - S2
     - The new order gave an INL of 0.029 ns, 0.054 ns and 0.021 ns and a droop of 0.049 %,
       0.079 % and 0.036 %, and margins that match the table above.
     - none
     - None needed.
   * - S3
     - This page first blamed the remaining droop on the ramp cascode's drain junction,
       but the schematic gives no junction areas, and with estimated areas the droop was
       unchanged. It also gave plan-order figures at the old sizes only.
     - low
     - Text corrected: both the order and the sizes are needed.
   * - S4
     - After stop the switched-off cascode's source bleeds into the array. The charge by
       the read time is constant across D to within 0.022 ns, but the output keeps moving,
       by a further 0.37 ns, 0.34 ns and 0.41 ns from 150 ns to 5 us after stop (1.45 ns in
       the 2000 ns range). In the plan's order the creep is below 0.01 ns.
     - medium
     - Fixed by the hold clamp (below). The ramp bench reports hold_creep_ns, the creep
       from 150 ns to 2 us after stop, gated by ramp_hold_creep.
   * - S5
     - The offset depends on the time the channel waits before START, because the ramp
       cascode's source decays while it is off: -0.30 ns, -0.29 ns and -0.23 ns between
       0.35 us and 100 us of waiting, -0.72 ns with estimated junctions, and up to
       -2.87 ns in the 2000 ns range. No bench with fixed timing saw it.
     - high
     - Fixed by holding both steering switches and the reset switch on until START (next
       section). The ramp bench reports armed_shift_ns, gated by ramp_armed_shift.
   * - S6
     - The split of the current during the overlap depends on the dump cascode's source,
       not on the ramp or dump voltage. INL was 0.016 ns to 0.063 ns for overlaps of 0,
       1, 2 and 5 ns, and the same with the dump node at 0.05 V or at AVSS.
     - none
     - The dump node stays on the buffer output, as planned.
   * - S7
     - The buffer must sink 3.64 uA to 3.67 uA of dump current in reset and hold, and about
       none while ramping, as in the plan's order.
     - none
     - Holds for tvc_ota.
   * - S8
     - The schematic has no RANGE port. With a 1 + 3 split of the source output the new
       order gave an INL of 0.06 ns to 0.25 ns in the 2000 ns range, against 0.61 ns to
       1.40 ns in the plan's order.
     - medium
     - Not built yet. The RANGE pair and a 1 + 3 source split come with the 2000 ns
       range.
   * - S9
     - The supply current of the ramp core is 8.37 uA while ramping and 8.38 uA in reset,
       so the second cascode costs no current.
     - none
     - None needed.
   * - S10
     - The fault cascode_shorted must short the ramp cascode. A shorted dump cascode gives
       a droop of 0.14 %, 0.01 % and 0.26 % and would be missed at tt and ss.
     - low
     - The patch joins the ramp cascode's drain and source tracks.
   * - S11
     - VBC sits at 0.141 V at ss_1v1_0c, which leaves the 1 uA sink in tvc_iref 0.14 V.
     - low
     - A rule for tvc_iref: its cascode bias sink works down to 0.12 V.
   * - S12
     - cc_mirror holds the 1 um by 4 um bias diode, which is not a unit finger.
     - low
     - Kept. The bias diode is a leaf of its own on the same pitch and height.

Reset and steering held on until START
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan steers the whole current to the dump node while RST is high and releases the
array when RST falls. With the steering pair ahead of the cascodes, the ramp cascode's
source (XR) then floats whenever the ramp switch is off, and it discharges through the
cascode at a rate that depends on the ramp voltage held after the stop and on the time
since. Its level at the next start, and so the charge it takes from the source, depends on
the previous conversion and on the time the channel waits before START. On the extracted
tvc_ramp at ff_1v3_50c, XR started a conversion at 0.721 V after a 100 ns conversion and
at 0.684 V after a 500 ns one. In the ramp sweep, whose one warm-up conversion is 500 ns
long, the first point stood 0.22 ns off the line and the DNL was 0.024 against a limit of
0.03 at all three corners. The review above found the dependence on the waiting time (S5).

The reset switch and both steering switches are now on from RST until START. The ramp
cascode carries part of the current into the reset switch, which holds the array near
AVSS, so XR sits at its working level until the conversion begins. START opens the reset switch
and turns the dump switch off together, and STOP turns the dump switch on and the ramp
switch off 1 ns later. The array is therefore held near AVSS while the channel is armed,
and not only while RST is high. The control logic, when it is built, must drive the three
switches this way. The reset switch is four 2 um units in parallel, so that the current
it carries while the channel is armed leaves a small voltage on the array.

The held drive trades the dependence on the past for a drift of the offset with
temperature. At START the ramp cascode's current doubles, and XR must rise by the change in
its VSG, which scales with absolute temperature; the array's voltage while armed is the
reset switch's on-resistance times the current it carries; and the charge that XR bleeds
into the array in the 150 ns after stop is no longer returned at the next START. The drive
probe (bench/drive_probe.py) on the extracted tvc_ramp gave the figures below. Memory is the
change of a 300 ns conversion after a 500 ns one against after a 100 ns one; the armed
shift compares a 300 ns conversion after 10 us armed with one after 50 ns; the offset drift
is the change of the sweep's intercept, in time, from 0 C to 50 C.

.. list-table:: Drive probe on the extracted tvc_ramp
   :header-rows: 1

   * - Drive
     - Corner
     - Memory (ns)
     - Armed shift (ns)
     - Offset drift, 0 C to 50 C (ns)
   * - plan
     - tt, ss, ff
     - -0.22 to -0.24
     - 0.42 to 0.44
     - -0.09 to -0.10
   * - held, reset switch 2 um
     - tt, ss, ff
     - -0.01
     - below 0.005
     - 0.87 to 1.00
   * - held, reset switch 8 um
     - tt, ss, ff
     - -0.01
     - below 0.003
     - 0.60 to 0.63
   * - held, reset switch 8 um, hold clamp
     - tt, ss, ff
     - -0.01 to -0.02
     - below 0.007
     - 0.25 to 0.30

The held drive is kept. An offset that follows the past and the waiting time before START
cannot be calibrated, while a drift with temperature takes part of the 2 ns of temp_shift:
about 0.33 ns for each 27 C step without the hold clamp of the next section and about
0.16 ns with it. The drift is an open weakness of the ramp core, and the tempco bench will
measure it on the channel.

The hold clamp of the next section is part of the extracted block in the table below.

.. list-table:: Extracted ramp sweep (signoff sim, bench ramp), held drive, reset switch 8 um, hold clamp
   :header-rows: 1

   * - Corner
     - INL (ns)
     - DNL
     - Droop (%)
     - Armed shift (ns)
     - Hold creep (ns)
     - Headroom (V)
   * - tt
     - 0.033
     - 0.0010
     - 0.046
     - 0.006
     - 0.001
     - 0.095
   * - ss_1v1_0c
     - 0.039
     - 0.0010
     - 0.013
     - 0.002
     - 0.001
     - 0.091
   * - ff_1v3_50c
     - 0.034
     - 0.0010
     - 0.053
     - 0.007
     - 0.017
     - 0.097

Before the held drive the extracted sweep gave an INL of 0.22 ns to 0.24 ns, a DNL of
0.023 to 0.024 and a droop of 0.12 % to 0.18 %. The hold creep is the further change of
the output from 150 ns to 2 us after stop. Without the hold clamp it was 0.76 ns to 0.85 ns.

With the fault cascode_shorted planted, the extracted sweep gives a droop of 0.54 % to
3.02 % and an INL of 0.31 ns to 1.57 ns at the three corners (signoff run, check faults).
The fault is caught by ramp_droop at every corner, by lvs of tvc_ramp and, by a margin of
0.07 ns at ff_1v3_50c alone, by ramp_inl.

.. list-table:: Review of the drive by two readers who had no part in it
   :header-rows: 1
   :widths: 5 45 10 40

   * - No.
     - Finding and figures
     - Severity
     - Outcome
   * - H1
     - A first version turned the ramp switch off when RST fell. It removed the memory
       (0.24 ns to 0.013 ns) but the output then followed the time from RST's fall to START
       by 1.9 ns, because XR bled into the released array, and the offset drifted by 1.1 ns
       from 0 C to 50 C. A RESET glitch at RST's fall could also lose a whole conversion.
     - high
     - That version was withdrawn before the drive above, which keeps the reset and both
       switches on until START.
   * - H2
     - The held drive leaves the array at the reset switch's on-resistance times its
       current while armed: 2.1 mV to 2.8 mV with a 2 um switch and 0.5 mV to 0.75 mV with
       8 um. A 300 ns conversion moved by at most 0.012 ns after 10 us or 100 us armed.
     - none
     - The text says the array is held near AVSS.
   * - H3
     - Too short a time from RST's rise to START leaves the array and XR unsettled: 0.2 ns
       to 60 ns of error at 15 ns to 25 ns, up to 0.20 ns at 55 ns, 0.012 ns or less at
       255 ns.
     - medium
     - A rule for the channel: START comes at least 250 ns after RST rises. The datasheet
       and the control logic state it.
   * - H4
     - START switches the reset switch and the dump switch at once. A skew s between them
       moves the output by -s/2 in both directions, at every corner, and slower edges moved
       the offset by up to 0.44 ns.
     - medium
     - A rule for tvc_logic: RESET and GDUMP come from one flop through matched final
       stages with matched loads.
   * - H5
     - The offset drifts by 0.60 ns to 0.64 ns from 0 C to 50 C with the 8 um reset switch.
       The STOP part of the offset is the same under both drives; under the plan's drive
       the START part, XR refilling after its decay, cancelled its drift.
     - medium
     - Open weakness, counted against temp_shift. The hold clamp (next section) halves it.
   * - H6
     - After stop XR bleeds into the array, 0.76 ns to 0.87 ns from 150 ns to 2 us. A
       transmission gate from XR to the dump node, on while the array holds, removed the
       creep to 0.02 ns and brought the drift to 0.24 ns to 0.31 ns.
     - medium
     - Adopted as the hold clamp.
   * - H7
     - If RESET is decoded from two state bits that STOP changes together, it can glitch
       at STOP, and a 0.1 ns glitch costs 3 ns to 35 ns. STOP before START releases the
       array, and a state with both steering switches off floats the source drain.
     - high for the logic
     - A rule for tvc_logic: a set flop S (START, when not stopped) and a stop flop P (STOP),
       both cleared by RST, with RESET = not S, dump switch on = not (S and not P), ramp
       switch on = not (S and P), clamp on = S and P, so that each edge changes one bit
       and no state turns both steering switches off. The ramp switch turns off 1 ns after
       the dump switch turns on, and the clamp 1 ns after that (see the hold clamp).

Hold clamp
~~~~~~~~~~

Once the ramp switch is off, XR keeps bleeding through the ramp cascode into the array,
and the held output creeps. A transmission gate (nfet_01v8_lvt and pfet_01v8_lvt, each
1 um by 0.35 um) joins XR to the dump node while the array holds. HOLD rises and HOLDB falls
1 ns after the ramp switch turns off at STOP, and they return when RST is next asserted, 1 ns
before the ramp switch turns on again. With XR at the dump node, which the buffer holds at
the ramp voltage, the ramp cascode has no VSD and carries no current, and the charge that
XR gives up goes to the buffer. The clamp adds the ports HOLD and HOLDB to tvc_ramp, and
the control logic drives them from the state that holds the array.

.. list-table:: Review of the hold clamp by a reader who had no part in it
   :header-rows: 1
   :widths: 5 45 10 40

   * - No.
     - Finding and figures
     - Severity
     - Outcome
   * - C1
     - Both claims hold on the drawn layout. The creep from 150 ns to 2 us fell from
       0.76 ns to 0.85 ns to 0.017 ns or less (0.045 ns or less to 5 us), and the offset
       drift from 0 C to 50 C from 0.59 ns to 0.62 ns to 0.24 ns to 0.30 ns. The slope's own
       drift (80 ppm/C to 91 ppm/C with ideal bias) is the same with and without.
     - none
     - None needed.
   * - C2
     - The clamp's charge when HOLD rises grows almost linearly with D, through the 5.2 fF
       of wiring between XR and RAMP and the cascode's conduction at high D: a gain error
       of 0.18 %, which the trim takes up. INL stays at 0.039 ns or less.
     - low
     - None needed.
   * - C3
     - Off-state leakage of the clamp at ff_1v3_50c is 22 pA or less, 6 ppm of the ramp
       current, and leaves INL and droop unchanged.
     - none
     - None needed.
   * - C4
     - If HOLDB falls after HOLD rises, the nfet alone joins XR to the dump node and is
       weak at high ramp voltages: the droop at tt reached 0.221 % at 1 ns of lag and
       0.385 % at 2 ns. HOLDB leading by 1 ns is harmless. A later or earlier HOLD moves
       the offset by 0.3 ns to 0.5 ns for each ns.
     - medium
     - A rule for tvc_logic: HOLDB falls no later than 0.2 ns after HOLD rises, edge
       included, and HOLD follows STOP by a short, fixed delay.
   * - C5
     - The clamp ties XR to the buffer's output, so the buffer's offset during hold sets a
       small VSD on the ramp cascode. At D = 500 ns and ss_1v1_0c, +5 mV gave 0.043 ns of
       creep to 2 us and +20 mV gave 0.24 ns. With a buffer macromodel in place of the
       ideal follower, DNL rose from 0.0014 to 0.0048.
     - low
     - A rule for tvc_ota: its offset stays within 10 mV. The buffered bench checks the
       clamp with the real buffer.
   * - C6
     - The logic rule H7 and the bench gave the clamp's timing in two different ways.
     - low
     - H7 now states the bench's timing.

Rules for the current reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second reading of the plan gave three cases against the reference and the trim, a part
that is not built yet. Each holds for the plan. A reviewer who had no part in the rules
checked each case and rule with probes on an idealised reference core (an nfet_01v8_lvt
10/2 um VGS branch at 1 uA, a beta-multiplier PTAT branch with N = 8, both resistors in
res_xhigh_po 0.69 um wide) at tt, ss and ff. The rules below are the ones that stand after
that review, and tvc_iref and its benches must meet them when they are built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Finding
     - Rule
     - Review
   * - R1
     - The compensation is nulled against a res_xhigh_po that ngspice evaluates without its
       temperature coefficient. A probe of a 0.69 um by 20 um resistor at tt read 63.075
       kOhm, 63.074 kOhm and 63.071 kOhm at 0 C, 27 C and 50 C, where the model card's
       coefficient (tc1 = -1.47e-3 - 5e-7 times the sheet resistance of 2000 Ohm/sq, or
       -2.47e-3/C, tc2 = 2.7e-6) gives a rise of 6.9 % from 27 C to 0 C. If silicon
       follows the card, a channel calibrated at 27 C moves by about 27 ns at D = 400 ns,
       against 2 ns, and no trim code corrects a drift.
     - Open. No rule is adopted yet. Any metal option on the resistor ratio is adopted
       only for a setting shown to hold temp_shift under its own resistor model at all
       three CI corners.
     - The case holds: the core nulled for ngspice shifted by -27.6 ns and +26.3 ns at
       tt under the card. The proposed second setting fails: with the card, the VGS branch
       itself rises by 930 to 1120 ppm/C, because a device inside the 0.45 V to 0.5 V
       budget has a VGS coefficient (-1450 to -2200 ppm/C) smaller than the resistor's,
       and even no PTAT share at all leaves -9.9 ns to -12.6 ns. A wider device at 0.40 V
       nulls at tt but leaves 2.7 ns to 3.4 ns at ss and ff. res_high_po keeps its
       coefficient in ngspice but is not among the project's devices.
   * - R2
     - RTRIM selects a tap of one reference resistor. The two resistors carry currents of
       opposite temperature coefficient, so a tap on either one changes their ratio and
       undoes the null. The review probe gave 6.4 ns to 6.8 ns at D = 400 ns from 27 C to
       0 C with the tap on the PTAT resistor at Ic = 1.42, and 3.9 ns to 4.6 ns with the
       tap on the other one. The CI corners calibrate at Ic = 1.0 and would not show it.
     - RTRIM switches both reference resistors together, so that each coarse setting keeps
       their ratio. Both strings are built from the same unit with proportional tap counts,
       so that the heads, which keep their coefficient, take the same share of each. The
       switches sit at the ground end, every setting goes through one switch, and each
       switch is sized in inverse proportion to its resistor. The tap counts are set by the
       simulated current ratio, not the resistance ratio. The tempco bench runs at all four
       coarse settings in CI.
     - Accepted with these changes. With both resistors tapped the worst shift was 0.99 ns
       at Ic = 1.42 against 0.61 ns at Ic = 1.0. Taps drawn as 1/Ic of the resistance gave
       currents of 0.773, 1.0, 1.21 and 1.468.
   * - R3
     - The lowest coarse setting does not reach the plan's own fastest slope. Low passives
       (+35 %) with process at ss (+12 %) give 1.51 times the target, and Ic = 0.84 with
       fine code 0 scales it by 0.84 x 62 / 78 = 0.668, to 1.0096 of the target, with no
       room for mismatch (3 %) or supply (1 %).
     - The lowest coarse setting is Ic = 0.77, which reaches 1.63 times the target, with
       windows of 1.09 to 1.63, 0.84 to 1.26, 0.71 to 1.06 and 0.59 to 0.89 times the
       target and no gap. The calibration cases include an untrimmed slope of 1.61 times
       the target.
     - Accepted with a change. At 0.79, as first proposed, the fast stack (1.35 x 1.12 x
       1.03 x 1.01 = 1.573) leaves 1.2 % of reach, and none with the kit's 13.6 % MIM
       step. At 0.77 the overlap with the next window is 15.5 %, below the plan's 20 %.

The reviewer also found three hazards for the tempco bench's emulation of the card's
coefficient, which the bench must avoid. The kit's sheet-resistance parameter holds a
GAUSS term, and a later .param or alterparam of that name is then ignored without a
message, so the bench substitutes a copy of the parameter file with a plain value. A
reset restores the header's temperature, so the bench sets it again after every reset.
The factor follows the card's own form from the corner's base sheet resistance, and the
resistor probe first asserts that the body is flat, so that a kit that someday evaluates
the coefficient is not counted twice. The kit models cap_mim_m3_1 with no temperature
coefficient, and the datasheet will say so.

Current reference core
~~~~~~~~~~~~~~~~~~~~~~

The plan copies VGS onto R1 with a native follower whose drain is the input of a wide PMOS
mirror at L = 0.35 um, and takes the reference's output from that mirror's cascoded output
side. tvc_iref departs from the plan in three places.

The sensing device is biased by a copy of the PTAT loop's current and not by the mirror. In
the plan's loop the sensing device carries a mirror copy of the current in R1, so the VGS
resistor that TCSEL switches would change the sensing device's current density with it.
Here the sensing device and the follower form a local loop that holds the top of R1 at the
sensing device's VGS, whatever R1 is, and only the PTAT loop needs a start-up. A PMOS
capacitor (10 um by 10 um) on the follower's gate makes that loop stable; without it IU
oscillated at all three CI corners in the start-up transient.

The output is the follower's drain (IU), and the PMOS mirror on that branch comes with the
coarse mirror. A pfet_01v8_lvt at L = 0.35 um in weak inversion changes its current by about
2 % for each 10 mV of VSD. A cascode holds the copy's VSD fixed while the input diode's VSG
falls by about 90 mV from 0 C to 50 C, so the copy follows the temperature. In probes on a
schematic core whose follower current held within 0.3 % from 0 C to 50 C, a 20 um by
0.35 um mirror whose output cascode sat on VN2 gave copy-to-input ratios of 1.06, 1.30 and
1.53 at 0 C, 27 C and 50 C at tt. A cascode biased from a replica of the input still left
the copy rising by 3.6 % at tt and 9.8 % at ff_1v3_50c over the same range, against a row of
150 ppm/C. The same holds for the coarse mirror, whose outputs must see the input diode's
VSD.

The PTAT share is added or subtracted at the follower's source, where it changes the
follower's current, instead of at a separate summing node. With TCSEL = 0 two NMOS copies
of the PTAT loop's diode, each the diode's own size, sink current from the follower's
source. A single 6.3 um by 2 um copy of a 2 um by 2 um diode was tried first: its VT
differed from the diode's by the narrow-width effect, which cut the copy's coefficient from
2450 ppm/C to 1350 ppm/C and left 139 ppm/C of curvature and 127 ppm/C of drift at
ff_1v3_50c. Settings 1 to 3 are described in Card settings of TCSEL.

The loop's devices are 0.42 um by 4 um, near strong inversion, and the sensing device is
2 um by 4 um. Both were chosen for the card settings, whose drift at ss and ff falls when the
loop's current follows VT. The loop was 2 um by 2 um and the sensing device 4 um by 2 um in
the first layout. With the new loop the R2 and R1 split is 64 and 45 units, set on the
schematic for a balanced drift at tt. The sensing device's VGS is 0.513 V at ss_1v1_0c on
the schematic, 13 mV above the plan's budget of 0.45 V to 0.5 V, and the follower keeps a
VDS of 0.152 V there after extraction.

The start-up has no static path. A PMOS capacitor from AVDD lifts ST while the supply
ramps, a switch on ST pulls the PTAT loop's PMOS gate down, and the loop's NMOS gate then
discharges ST. It starts the loop at every CI corner with ramps of 1 us and 100 us, and
leaves well under 1 pA in the branch. It does not restart a loop that stops after the
supply is up (V6 below).

The VBC sink is a PTAT current of about 1 uA through low-voltage cascodes. The cascodes are
64 um by 1 um with their gates on VD, the lower devices' own gate, so the lower devices
(8 um by 4 um) sit near 75 mV. The cascodes sat on VN2 until the loop moved to 0.42 um by
4 um, which raised VN2 by about 120 mV. A single nfet_01v8_lvt, 2 um by 2 um or 8 um by
8 um, changed by 7.9 % or 4.7 % between 0.4 V and 0.12 V; the cascoded sink changes by 1.3 %
to 1.4 %.

Among sensing devices of 1, 2, 4 and 8 um at L = 2 um and 4 um by 4 um with the first loop,
the 8 um device gave the least spread between ss_1v1_0c and ff_1v3_50c under the kit's
model but a VGS of 0.43 V at ss_1v1_0c. Under the card the width makes little difference
(Card settings of TCSEL). The drift is not linear in temperature. With the first loop the
slope from 0 C to 27 C and the slope from 27 C to 50 C differed by 86 ppm/C to 101 ppm/C,
so a share that balances the two ends leaves about 45 ppm/C to 50 ppm/C at each. At tt most
of that comes from the VGS branch, and at ff_1v3_50c about two thirds comes from the PTAT
share (V11 below).

.. list-table:: Extracted tvc_iref (signoff sim, benches iref and startup), TCSEL = 0
   :header-rows: 1

   * - Corner
     - IU (uA)
     - Drift (ppm/C)
     - PTAT share
     - Follower VDS (V)
     - VBC sink (uA)
     - VBC sink change (%)
     - Supply (uA)
     - Start-up (us)
   * - tt
     - 2.203
     - 38
     - 0.24
     - 0.432
     - 1.07
     - 1.29
     - 3.26
     - 0
   * - ss_1v1_0c
     - 2.285
     - 123
     - 0.23
     - 0.152
     - 1.00
     - 1.25
     - 3.28
     - 0
   * - ff_1v3_50c
     - 2.119
     - 115
     - 0.24
     - 0.696
     - 1.12
     - 1.40
     - 3.23
     - 0

A start-up time of 0 means IU was within 1 % of its operating point when each ramp ended,
read at the bench's 1 us sampling. The start-up branch carries 0.0001 nA to 0.006 nA
afterwards. In the first layout (2/2 loop, split 41 and 68) the drift was 52, 82 and
87 ppm/C and IU 1.567 uA to 1.590 uA.

Review of the reference core by a reader who had no part in it
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The reviewer read the core as first laid out (2/2 loop, 4/2 sensing device, provisional card
settings), built its extracted netlist, reran the iref and startup benches at the three CI
corners with the figures above, and ran probes of their own on the schematic and the
extracted netlist. The reviewer did not run the card settings on the extracted netlist or
at the full grid, mismatch on the extracted netlist, the PTAT loop's own stability, noise,
temperatures outside 0 C to 50 C, or any DRC, LVS or full sign-off run. V9 and V10 are a
recombination of simulated branch currents, not a simulated redesign.

.. list-table::
   :header-rows: 1
   :widths: 5 15 45 15 20

   * - No.
     - Point
     - Evidence
     - Verdict
     - Action
   * - V1
     - Copy error of a mirror at L = 0.35 um
     - A 15/0.35 pfet copy at 1.57 uA changed by 2.1 % for 10 mV of VSD at tt, 1.6 % at
       ss_1v1_0c and 2.7 % to 3.7 % at ff_1v3_50c (15/1: 0.3 %, 15/2: 0.11 %). The bench
       diode's VSG falls by 91 mV from 0 C to 50 C at tt.
     - holds
     - none
   * - V2
     - IU against the voltage of its pin
     - 10 to 23 ppm for 10 mV at the operating point on the schematic; 0.09 % to 0.14 % from
       0.5 V to 0.9 V extracted; within 0.2 % down to 20 mV to 40 mV above FS. The pin moves
       by about 90 mV from 0 C to 50 C, worth 4 ppm/C or less.
     - holds
     - none
   * - V3
     - The L = 0.35 um mirror moved to the coarse mirror
     - A mirror cascoded on both sides at 15/0.35 gave ratios of 1.05 to 1.23 and rose by
       3.0 % to 10.5 % from 0 C to 50 C. At 60/2 the error was 0.85 % or less and the rise
       0.15 % to 0.29 %, but the input's VSG of 0.59 V at ss_1v1_0c leaves the follower about
       0.05 V, under iref_headroom as written.
     - holds with a condition
     - The coarse mirror (issue 11) needs L near 2 um with cascodes on both sides; its
       headroom is judged there.
   * - V4
     - Stability of the F and FS loop
     - Loop gain by voltage and current injection at the sensing device's gate, extracted:
       phase margin 88.8, 86.1 and 89.0 degrees and gain margin 40.1, 31.9 and 41.2 dB at
       tt, ss_1v1_0c and ff_1v3_50c. Without xcf the margin is -16 to -20 degrees near
       145 MHz.
     - holds
     - none
   * - V5
     - Start-up from slow ramps and dips
     - Ramps of 1 ms and 10 ms and dips to 0 V, 0.3 V and 0.5 V for 20 us all end with IU
       within 1 %.
     - holds
     - none
   * - V6
     - The zero-current state at full supply
     - With VN2 and ST held at AVSS for 10 us and released, IU sat at about 20 % of its value
       until leakage restarted the loop after 0.28 ms (ff), 1.7 ms (tt) and 4.8 ms (ss).
     - holds with a condition
     - Open. No DC restart is drawn; the restart time is stated in the datasheet when it is
       written.
   * - V7
     - The start-up branch's current
     - 5.0 pA at ff_1v3_50c, 0.47 pA at tt and 0.02 pA at ss_1v1_0c in the operating point.
     - holds
     - none
   * - V8
     - The provisional card settings
     - At tt, setting 2 drifted -118 and -145 ppm/C with IU 17 % above setting 0; settings 1
       and 3 drifted up to -74 and -209 ppm/C.
     - holds with a condition
     - Replaced (Card settings of TCSEL).
   * - V9
     - Can the settings null and match at tt?
     - Recombined branch currents null every setting to 11 ppm/C or less at a matched
       current with taps near 33 to 34 units; one unit of tap moves the VGS branch by 3 %.
     - holds with a condition
     - The settings were redesigned with one tap and copies nulled at tt.
   * - V10
     - Card settings at ss_1v1_0c and ff_1v3_50c
     - With the tt sizes, +133 ppm/C at ss and -185 ppm/C at ff for setting 2, and IU at
       27 C +4.4 % to +4.7 % at ss and -4.2 % to -4.7 % at ff against setting 0.
     - does not hold
     - The loop was moved towards strong inversion (0.42/4), which brought setting 2 to
       63 ppm/C or less on the schematic. The match of setting 3 remains open.
   * - V11
     - Curvature
     - The two segments of setting 0 differ by +86 to +99 ppm/C on the schematic and +90 to
       +101 ppm/C extracted. The VGS branch gives +152, +87 and +52 and the share -30, +107
       and +176 (tt, ss, ff), so the curvature is the VGS branch's only at tt. Under the card
       the resistor's tc2 cancels most of it.
     - holds, wording to be corrected
     - Corrected in this section.
   * - V12
     - Mismatch
     - 40 samples on the schematic, setting 0: IU sigma 5.0 % to 5.3 %, share current 13.4 %,
       drift sigma 22 to 28 ppm/C; worst of 40 is 152 ppm/C at ss_1v1_0c.
     - does not hold against the plan's mismatch budget
     - Open. CI runs no mismatch on the reference's rows, and the loop and copies are now
       smaller (0.42/4), not larger.
   * - V13
     - Headroom at ss_1v1_0c
     - xm4 VDS 0.327 V, follower 0.215 V extracted, bench diode VSG 0.416 V.
     - holds
     - none
   * - V14
     - The VBC sink at 0.12 V
     - -1.2 % to -1.6 % at 0.12 V, -2.0 % to -3.0 % at 0.10 V.
     - holds with a condition
     - VBC must stay at 0.12 V or above in tvc_ramp. The cascodes now sit on VD.
   * - V15
     - Supply sensitivity
     - IU rises 1.74 %, 1.93 % and 1.60 % from 1.1 V to 1.3 V extracted. The PTAT loop is not
       cascoded.
     - does not hold against the plan's spread line (no sign-off row)
     - Open.
   * - V16
     - Leakage of the off switches into FS
     - 1.96 nA at ff_1v3_50c and 50 C, about -40 ppm/C in the 50 C segment, inside the
       measured figures.
     - holds with a condition
     - The card copies are now switched at their gates.
   * - V17
     - Layout
     - The matched NMOS row is centred on xm3. The share copies sit in another row and ring,
       the PMOS row is not common-centroid, the card copies are wider than the diode they
       copy, and R2 and R1 lie along one string.
     - holds with a condition
     - Open for the layout of issue 11.

Control logic
~~~~~~~~~~~~~

tvc_logic follows the plan's two flops and decode (H7), with three departures.

Every pfet of the logic is 1 um long, not 0.35 um. A pfet_01v8_lvt of L = 0.35 um leaks
about 100 nA for each um of width at ff_1v3_50c (2.2 nA at tt), and L = 0.5 um still 13 nA,
while L = 1 um leaks about 1 nA. The block has about 100 um of pfet width, so with short
pfets the static current would exceed the 0.1 uA of logic_current several times over at
ff_1v3_50c. The nfets leak a few pA for each um and stay at 0.35 um.

A power-up latch (logic_arm) leaves the channel disarmed after power-up: while its output DA
is high it holds P set and S clear. Its pull-up on DA is strong and the one on its
complement weak, which sets the state on a slow supply ramp, and a 50 fF MIM capacitor from
DA to AVDD and one from the complement to AVSS set it on a fast one. Without the capacitors
the latch came up the wrong way on a 1 us ramp at all three CI corners. RST clears it, and
it stays clear until the supply is next switched on.

RST clears S at once and P three inverters later, because RST changes both bits: if P
cleared first, a holding channel would pass through the ramping state for the length of
the skew. The ramp switch turns off one stage after the dump switch turns on, not 1 ns,
and the clamp two inverters after that; HOLDB is the clamp's nand and HOLD its inverse, so
HOLDB falls first (C4).

The overlap at STOP is the rise of PD less the difference between the two steering paths
after it, and PD rises through a 1 um pfet, so the overlap follows the pfets over the
corners. On the extracted row the first layout gave 1.20 ns at ss_1v1_0c, over the
limit, and the stop flop missed the 1 ns STOP pulse there. The delay came from three
places: the flop's clock inverter (a 3 um pfet) charged CK, with its two 1 um by 1 um
transmission-gate pfets, only to half the supply within 1 ns; the stop flop's slave
latch drove P along the whole row to xds; and PB and PD ran the length of the decode. The
following changes were made.

.. list-table:: Changes for the extracted tvc_logic
   :header-rows: 1

   * - Change
     - Reason
   * - logic_dff: CK inverter pfet 6 um (four 1.5 um fingers), CB inverter nfet 2 um (two
       fingers)
     - CK reaches the supply within the STOP pulse; the wider nfet keeps CB's fall, which
       now carries the larger pfet's gate, as fast as before
   * - xpd is a nand with both inputs on PB, so PD rises through 3 um of pfet
     - the overlap's own stage, with twice the pfet width
   * - xds takes PD instead of P
     - P is left inside the stop flop, so its slave latch carries no wire, and xds is part
       of PD's load, which sets the overlap
   * - row order: the set flop, RESET's drivers, xgh, GRAMP's and GDUMP's nands and
       drivers, xds, the clamp delay, xpd, the stop flop
     - PB and PD stay within the right end of the row; S runs the decode's length, which
       balances the START path against the STOP path
   * - the drivers' inputs on track 7, their outputs on track 9
     - a free track between them; most of GD's 3.5 fF to GDUMP is inside the inverters,
       whose A and Y strips run side by side

The extra pfet width is 3 um in each flop and 1.5 um in xpd, and the static current at
ff_1v3_50c went from 0.033 uA to 0.038 uA. The decode is the plan's, with PD in place of P at the set flop's data input.
At the stop flop's slave the shortest STOP pulse caught at ss_1v1_0c on the extracted
netlist is 0.6 ns (0.5 ns is missed), against the 1 ns of the sequence list.

The figures below are from `signoff sim signoff/tvc.toml logic --corner C` on the
extracted tvc_logic (capacitance only), with 40 fF on RESET, GDUMP and GRAMP.

.. list-table:: Logic bench on the extracted tvc_logic
   :header-rows: 1

   * - Corner
     - Sequences off the table
     - Overlap (ns)
     - Skew (ns)
     - RESET lag (ns)
     - Skew drift (ps/C)
     - Static current (uA)
   * - tt
     - 0
     - 0.50
     - -0.20
     - 0.96
     - 0.06
     - 0.0045
   * - ss_1v1_0c
     - 0
     - 0.65
     - -0.31
     - 1.53
     - 0.28
     - 0.0031
   * - ff_1v3_50c
     - 0
     - 0.40
     - -0.12
     - 0.72
     - 0.20
     - 0.038

RESET falls after GDUMP rises at START (the RESET lag), since RESET is taken through the
S flop's output inverter. Both come from the S flop through three-inverter drivers of the
same size into the same load (H4). The skew moves the conversion's offset by half its
size, and its change from 0 C to 50 C is part of the offset drift.

Review of the control logic
^^^^^^^^^^^^^^^^^^^^^^^^^^^

A reader who had no part in tvc_logic reviewed it at commit 225f250, before the changes for
the extracted row above, with the bench at the three CI corners on the schematic and decks
of their own, mostly on the schematic. The extracted figures in L9 to L12 are from the
first layout's rc netlist. The reader did not rerun the bench on an extracted netlist, ran
no tvc_ramp with the logic, did not bisect for metastability (L8) and did not repeat the
claim that the power-up latch needs its capacitors. L9 was then fixed (overlap 0.50 ns,
0.65 ns and 0.40 ns extracted), and the shortest STOP pulse caught at ss_1v1_0c became
0.6 ns on the extracted row. Commit db9b99b says a 0.5 ns STOP pulse is caught at
ss_1v1_0c; L6 refutes that.

.. list-table::
   :header-rows: 1
   :widths: 5 18 27 35 15

   * - Row
     - Concern
     - Probe
     - Finding
     - Verdict
   * - L1
     - pfets at L = 1 um, not 0.35 um
     - off-state current of single devices at tt, ss_1v1_0c and ff_1v3_50c; the block's
       static current with every pfet at L = 0.35, 0.5 and 1 um
     - at W = 1 um and ff_1v3_50c: 99.6, 13.1 and 1.04 nA per um for L = 0.35, 0.5 and
       1 um (2.40, 0.26 and 0.022 nA at tt); the binned models leak less per um at
       W = 3 um. The block draws 3.7 uA to 4.1 uA at ff_1v3_50c with L = 0.35 um (0.11 uA
       to 0.13 uA at tt), 0.34 uA with 0.5 um and 25 nA with 1 um
     - departure accepted
   * - L2
     - static current in each state
     - transient at ff_1v3_50c and tt, mean current over 100 ns in each state
     - 24.9 nA to 26.3 nA at ff_1v3_50c and 0.65 nA to 0.88 nA at tt in every state; the
       bench's 30 ns windows read slightly higher
     - holds
   * - L3
     - power-up latch leaves the channel disarmed
     - supply ramps of 0.1 us to 100 us at the three corners, ramps stopping at 1.1 V, and
       kit mismatch with seeds 1 to 20 at tt, ff and ss (175 runs), a START 1 us after
       each ramp
     - disarmed in every run, the START ignored; GDUMP and GRAMP at most 0.145 V during
       the ramp
     - holds
   * - L4
     - supply dip
     - dips to 0.6 V, 0.4 V and 0.2 V for 1 us from each state at the three corners
     - the state is kept at 0.6 V; at 0.4 V and 0.2 V every state returns to disarmed; no
       dip ends in the ramping state, and GDUMP and GRAMP are never high together
     - holds
   * - L5
     - runt pulses in the fixed list
     - the bench's stimulus at 0.02 ns step, every output and the flops' outputs
     - no runt; RST clears S 0.4 ns to 0.7 ns before P
     - holds
   * - L6
     - shortest pulses caught at ss_1v1_0c
     - width sweeps of START, STOP and RST from each state
     - START is caught from 0.80 ns and STOP from 0.65 ns (schematic); RST arms from
       ramping at 1.8 ns, from holding at 2.5 ns (1.8 ns to 2.4 ns clears S only), and from
       power-up at 18 ns, since the latch must flip; no width leaves the channel ramping.
       The doc and the README did not state these widths
     - open
   * - L7
     - steering delay against input pulse width
     - the same sweeps to 5 ns
     - START to GDUMP is 4.595 ns from 3 ns up, 0.046 ns later at 2 ns, 0.91 ns at 1.0 ns;
       STOP to GDUMP is 5.089 ns from 3 ns up, 0.18 ns later at 1.0 ns. The skew row uses
       20 ns pulses and cannot see this; a timing pulse width of about 3 ns for START and
       2 ns for STOP at ss_1v1_0c should be stated
     - open
   * - L8
     - STOP just ahead of START, or coinciding
     - STOP minus START from -4 ns to +2 ns at the three corners
     - a STOP up to 2.0 ns (tt), 2.75 ns (ss) or 1.5 ns (ff) ahead of START leaves the
       channel holding without a ramp instead of disarmed; a STOP 0.6 ns to 1.0 ns after
       START gives no ramp, and just above that GDUMP gives a runt of 27 % to 39 % of the
       supply, with GDUMP and GRAMP never high together
     - open
   * - L9
     - overlap between 0 ns and 1 ns
     - timing decks at 0, 27 and 50 C on the schematic; the first layout's rc netlist
     - schematic 0.29 ns to 0.64 ns; extracted 0.79 ns to 0.83 ns at tt, 0.62 ns at ff and
       1.26 ns at ss_1v1_0c, over the limit. The plan still says the ramp switch turns off
       1 ns after the dump switch
     - open at review; fixed by a094bdd
   * - L10
     - HOLDB against HOLD (C4), and the clamp against the ramp switch
     - the same decks
     - HOLDB falls 0.38 ns to 0.88 ns before HOLD rises (0.55 ns to 1.25 ns extracted),
       which meets C4; at STOP HOLDB falls up to 0.17 ns before GRAMP rises on the
       schematic, so the clamp closes slightly ahead of the ramp switch, and 0.10 ns to
       0.28 ns after it extracted; at RST HOLD falls 0.37 ns to 0.61 ns before GRAMP, not
       the plan's 1 ns; the effect on the held voltage was not run
     - holds (C4); open (clamp order, low)
   * - L11
     - RESET and GDUMP through matched stages (H4)
     - the same decks
     - RESET lags GDUMP by 0.48 ns to 0.91 ns on the schematic and 0.69 ns to 1.50 ns
       extracted, because RESET has one more stage; by H4 this moves the output by half
       its size, and no row checks reset_lag_ns
     - open
   * - L12
     - skew and its drift, and what the bench measures
     - the same decks with GDUMP, GRAMP or HOLDB at STOP and GDUMP or RESET at START
     - drift 0.09 ps/C to 0.13 ps/C with GDUMP at both ends, at most 0.77 ps/C with GRAMP
       and 1.06 ps/C with HOLDB; the row holds whichever edge is taken, though the two
       chains are not matched cell for cell
     - holds
   * - L13
     - the checker counts each wrong output and fails on a missing trace
     - every output at every sample time set to the wrong rail or to mid-rail, and a
       missing output, a missing time, NaN and an empty value
     - all 180 single faults counted against their own sequence; each missing or garbled
       input raises an error; levels are read at sample times only
     - holds
   * - L14
     - the fixed list against the issue
     - read
     - all seven cases are present; the list has no STOP less than 3 ns ahead of START, no
       coinciding edges, no pulse under 1 ns and no supply dip
     - holds (literal); open (coverage)

Coarse mirror and trim DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan asks for a coarse mirror that switches mirror units (T1) and a DAC of 62 fixed and
31 binary units. The built design departs from it in two ways, for the reasons in Coarse
mirror and trim DAC. The coarse mirror's input is held at two thirds of AVDD by an
amplifier on its gate instead of being diode-connected, and its output is held at the
input's drain voltage by a second amplifier. RTRIM switches the number of DAC reference
units (19, 13, 10 or 8) instead of mirror output units, and the drawn ratios are 13/19,
13/10 and 13/8 against the plan's 0.77, 1.21 and 1.47, because the reach must cover IOUT's
measured mismatch (N8 below). The reference core's operating point
still does not change with RTRIM.

Review of the first design
^^^^^^^^^^^^^^^^^^^^^^^^^^

A reader who had no part in the first design (self-cascoded 0.5/0.35 pfet units, 40 on IU
and 19 outputs under replica-biased 4/1 outer cascodes, RTRIM switching groups of 3 outputs
at their outer gates, DAC units 1.5/8 under 4/1) reviewed it at commit e6c0738 on the
schematic, with decks of their own at the three CI corners and kit mismatch with seeds 1 to
10 at tt. The table condenses the findings of that report, whose full text is not kept
here.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Finding
     - Evidence
     - What was done
   * - the off groups' outer cascodes leak into VNB at 50 C
     - about 1 nA each at ff_1v3_50c against 57 nA a unit; +490 ppm/C on IOUT at
       RTRIM = 0 and 0.95 % of coarse error at ff_1v3_50c
     - RTRIM moved to the nfet reference, an off group is two stacked off devices
   * - the self-cascode's lower device is in triode at ff_1v3_50c
     - 50 mV to 55 mV of VSD; drift of the coarse copy +716 ppm/C to 0 C and +1672 ppm/C
       to 50 C at ff_1v3_50c
     - pfet 4/4 units at 0.37 V to 0.43 V of VSD, input held at VREF
   * - the 0.5/0.35 units mismatch
     - sd of the coarse ratio 8 % (10 seeds at tt); iref_coarse missed in 10 of 10 seeds
       and iref_dac_span in 4
     - coarse ratios now set by DAC units 1.5/8; see the review of the built design
   * - the reach table's mismatch term is out of date
     - the 3 % budget is below the measured spread; the ends move by about 1 %
     - reach redone with the built design's measured mismatch
   * - DAC matching
     - sd 0.92 %, msb step 1.014 LSB with sd 0.168 LSB
     - accepted
   * - headroom at ss_1v1_0c, RTRIM = 3, code 31
     - IOUT 0.267 V, enough; VCO 0.091 V, the feed mirror at its limit
     - feed mirror and replica removed
   * - DAC output conductance
     - 58 ppm/C to 96 ppm/C on IOUT from IOUT's own movement with temperature
     - upper device 8/4
   * - tvc_iref extracted with capacitance only, the shield inside res_array
     - read
     - accepted

Review of the coarse mirror and DAC
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A reader who had no part in the built design reviewed it at commit 5fa9031 on the
schematic. The reader ran the iref, dac, tempco_card and startup benches at the three CI
corners, operating points of every new device at 0 C, 27 C and 50 C and every RTRIM, both
amplifier loops broken at the pair's input, AVDD ramps of 1 us and 100 us, released forced
states of PG, IU, OD, VC and VNB, injected offsets, a sweep of IOUT's voltage and kit
mismatch with seeds 1 to 13 at tt and 27 C. The reader did not run extracted netlists,
supply rejection, noise, mismatch at ss_1v1_0c or ff_1v3_50c, or the glitch of a changing
trim bit. At that commit the reference had 17, 13, 11 and 9 units, the VREF diodes were
0.42/20 and the output cascode's well was on AVDD. Commit 59a75a7 took up N2, N5, N7 and
the reach that N8 calls for.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Row
     - Finding
     - Evidence
     - Verdict
   * - N1
     - every new device but xb2 is saturated at every corner, temperature and RTRIM
     - smallest VDS - VDSAT 0.10 V (tails at ss_1v1_0c) to 0.44 V
     - holds
   * - N2
     - xb2 at the edge of triode at ss_1v1_0c and 0 C, because the cascode's VSG with its
       body on AVDD puts VC 50 mV above the tail; the output loop's gain falls to 10 dB to
       12 dB and OD sits 7 mV from IU
     - margin 5 mV to 8 mV; 10 mV at OD moves IOUT by 0.074 %
     - changed: cascode in a well on OD, VC 117 mV above the tail, OD 1.9 mV from IU
   * - N3
     - the input loop is stable
     - phase margin 63 to 72 degrees, gain margin 17 dB to 20 dB, unity gain near 1.1 MHz,
       DC gain 80 dB to 83 dB
     - holds
   * - N4
     - the output loop is stable
     - phase margin 77 to 95 degrees, unity gain 1.5 MHz to 1.9 MHz
     - holds
   * - N5
     - the VREF diodes at 0.42/20 run at 12 pA at ss_1v1_0c and 0 C and 9.2 nA at
       ff_1v3_50c and 50 C; VREF is 6 mV short 150 us after a 1 us ramp
     - IOUT not affected
     - changed: 0.42/2
   * - N6
     - start-up is clean and no forced state latches
     - settle 14 us to 16 us; IOUT within 1 % by 20 us from every forced state
     - holds
   * - N7
     - trapezoidal integration leaves i(vout) alternating between two values after a step
       although every node has settled, and the startup bench samples it
     - 2.74 uA and 5.24 uA on alternate points, mean 3.99 uA; 3.989 uA with gear
     - changed: ramped decks at gear integration
   * - N8
     - under mismatch the gain from IU to IOUT has an sd of 2.6 %, mostly from the 4/4
       pfets, and IOUT of 5.7 %, of which IU gives 4.1 %
     - 13 seeds, IOUT over IU -5.3 % to +5.0 %
     - changed: the reach is redone with three times 5.7 %, and the ratios moved to 19, 13,
       10 and 8 units
   * - N9
     - under mismatch the coarse ratio error has an sd of 0.35 % to 0.53 %, and 1 of 13
       seeds exceeds 1 %; the fine code absorbs it
     - worst 1.02 % at RTRIM = 0, seed 11
     - holds (iref_coarse is a nominal row)
   * - N10
     - under mismatch the least DAC step has a mean of 0.86 LSB, the worst at code 15 to 16
     - least 0.59 LSB, sd 0.11 LSB
     - holds
   * - N11
     - the amplifiers' offsets barely move IOUT
     - offset sd 6.5 mV and 5.6 mV; 30 mV at the input amplifier moves IOUT by 0.007 %
     - holds
   * - N12
     - the off switches and off reference groups leak little at ff_1v3_50c and 50 C
     - 4.9 pA a switch and 0.9 pA a unit against an LSB of 49 nA
     - holds
   * - N13
     - iref_tempco_coarse has 7 ppm/C of margin at ss_1v1_0c, where IU alone gives
       122 ppm/C and IOUT sits at 0.29 V at 0 C, near the DAC's knee
     - 142.9 ppm/C; IOUT falls 0.3 % at 0.15 V
     - open
   * - N14
     - IOUT at tt is one LSB below the 4.04 uA asked, since 3/10 x 78/13 = 1.80
     - 3.989 uA with IU 2.215 uA
     - open (within the unit test's 2 %)
   * - N15
     - the binary groups are cut, not steered; xt4s drops 53 mV at ff_1v3_50c
     - less than 0.01 LSB
     - holds
   * - N16
     - the switched reference groups hold their ratios at every corner
     - 0.7649, 1.1816 and 1.4439 at tt
     - holds
   * - N17
     - supply current under 5 uA
     - 4.12 uA to 4.47 uA, most at ss_1v1_0c and 50 C; the new parts draw about 0.93 uA
     - holds
   * - N18
     - layout-sensitive points: VREF and VM are low-current nodes and wells, the 13 units on
       PG need a common centroid, VNB carries about 16 pF of gates
     - VNB slews at 0.04 V/us at ss_1v1_0c
     - open (layout)
   * - N19
     - iref_tcsel_match still misses at ff_1v3_50c
     - 3.56 % against the 3.54 % on the pending list
     - out of scope
