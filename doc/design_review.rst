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
