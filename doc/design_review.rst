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
     - Not built yet (tvc_ota). The OTA transfer-error bench over 0.10 V to 0.65 V and the
       inl row come with the buffer.
   * - 2
     - Trim window too narrow at the passive crossings
     - Not built yet (tvc_iref and the calibration routine). The passive crossings of
       signoff/tvc_pvt.toml and calibration cases at 0.6 and 1.5 times the target slope.
   * - 3
     - Reference follower starved at ss, 1.1 V, 0 C
     - Not built yet (tvc_iref). The reference bench and the start-up bench.
   * - 4
     - Merged straps hidden from the victim shift
     - Not built yet (tvc_pair). Two fault entries, one against straps_separate and one
       listed miss against victim_shift.
   * - 5
     - Shorted cascode hidden from INL
     - tvc_ramp: the fault cascode_shorted is entered against ramp_droop, against lvs of
       tvc_ramp and, as a listed miss, against ramp_inl. The entries against the channel's
       rows come with the channel.
   * - 6
     - Halved trim MSB hidden from the trimmed slope
     - Not built yet (tvc_iref and the channel). Fault entries against dac_monotonic and
       calibration_vs_sweep.
   * - 7
     - Layout checks that count defects read a missing shape as zero
     - Not built yet (the project's layout checks). Unit tests with a deleted ring, a
       missing label and an empty GDS.
   * - 8
     - Make-before-break overlap drains the array into a dump node at AVSS
     - The ramp bench drives every conversion with 1 ns of overlap and holds the dump node
       at the ramp voltage. The buffered bench with the real buffer comes with tvc_ota.
   * - 9
     - res_xhigh_po loses its temperature coefficient in ngspice
     - Not built yet (tvc_iref). The resistor probe bench and shift_card_ns.

Changes to the plan
-------------------

Steering ahead of the cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan places the steering pair below a single cascode. In that order the ramp switch is
saturated at the bottom of the fit window, where its source sits near its own VSG above
AVSS, and is in triode at the top, where its source follows the ramp. The cascode drain
therefore goes from standing still to following the ramp within the window, and the
charge that its 30 fF to 40 fF takes from the source grows as the ramp rises. In the
schematic-level ramp sweep (41 conversions, 1 ns step, kit sections tt, ss and ff) the
slope droop was 0.60 %, 0.23 % and 0.87 % at tt, ss_1v1_0c and ff_1v3_50c, against a
limit of 0.2 %. A probe that added 50 fF to the cascode drain raised the droop at tt from
0.60 % to 1.59 %, which confirms the cause.

The steering pair now sits between the source and two cascodes. The ramp switch feeds a
cascode whose drain is the array, and the dump switch feeds a matched cascode whose drain
is the dump node. Both cascodes take their gate from VBC. A switch that is on carries the
current at a VSG fixed by the bias, so its drain stands still, and only the ramp cascode's
drain follows the ramp. The source drain is the node that must never float, and the
make-before-break overlap keeps it joined to one cascode or the other.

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

The margins are those of a DC operating point at a ramp voltage of 0.6 V. The droop that
remains comes from the junction of the ramp cascode's drain, whose capacitance changes
with the ramp voltage, and from the finite output resistance of the cascoded source. The
sizes were chosen against both: the source is 40 um by 8 um, each cascode 40 um by 2 um in
four units, and the cascode bias diode 1 um by 4 um at 1 uA.

The change costs a second cascode and makes the planted fault cascode_shorted a join of
the ramp cascode's drain and source. With that fault the schematic-level sweep gives a
droop of 1.30 %, 0.55 % and 1.89 % and an INL of 0.73 ns, 0.32 ns and 0.96 ns at the three
corners, so the fault is caught by ramp_droop and stays a listed miss against ramp_inl.

Rules for the current reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second reading of the plan gave three cases against the reference and the trim, a part
that is not built yet. Each holds for the plan, and each adds a rule that tvc_iref and its
benches must meet when they are built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Finding
     - Rule
   * - R1
     - The compensation is nulled against a res_xhigh_po that ngspice evaluates without its
       temperature coefficient. A probe of a 0.69 um by 20 um resistor at tt read 63.075
       kOhm, 63.074 kOhm and 63.071 kOhm at 0 C, 27 C and 50 C, where the model card's
       coefficient (-1.47e-3 - 5e-7 times the sheet resistance, about -2470 ppm/C) gives
       a rise of 6.9 % from 27 C to 0 C. If silicon follows the card, the output
       current drifts by the same amount and a channel calibrated at 27 C moves by about
       27 ns at D = 400 ns, against 2 ns, and no trim code corrects a drift.
     - The ratio of the two reference resistors has a metal option with two settings.
       One nulls the drift with the resistor as ngspice evaluates it, the other with the
       card's coefficient emulated through the sheet-resistance parameter. The tempco bench
       holds each setting to 2 ns under its own resistor model, and the datasheet states
       which setting the signed-off figures use.
   * - R2
     - RTRIM selects a tap of one reference resistor. The two resistors carry currents of
       opposite temperature coefficient, so a tap on either one changes their ratio and
       undoes the null. With the tap on the PTAT resistor at Ic = 1.42 the drift is about
       0.42 / 1.42 x 3300 ppm/C, 980 ppm/C, or 10.6 ns at D = 400 ns from 27 C to 0 C.
       The CI corners calibrate at Ic = 1.0 and would not show it.
     - RTRIM switches both reference resistors together, so that each coarse setting
       keeps their ratio. The tempco bench runs at all four coarse settings in CI.
   * - R3
     - The lowest coarse setting does not reach the plan's own fastest slope. Low passives
       (+35 %) with process at ss (+12 %) give 1.51 times the target, and Ic = 0.84 with
       fine code 0 scales it by 0.84 x 62 / 78 = 0.668, to 1.0096 of the target, with no
       room for mismatch (3 %) or supply (1 %).
     - The lowest coarse setting is Ic = 0.79. The reach becomes 0.79 x 62 / 78 = 0.628,
       or 1.59 times the target, and its window (0.628 to 0.942) still overlaps the next
       one (0.795 to 1.192) by about 18 %.
