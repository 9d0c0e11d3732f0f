Coarse mirror and trim DAC
==========================

The ramp current is IOUT = Ic x Iu x (62 + code). The coarse mirror copies IU, the follower's
drain current, into the DAC's reference VNB, and RTRIM sets Ic by switching groups of the
mirror's output units, so the reference core runs at one current density at every setting
(T1). The DAC copies VNB into 62 fixed units and binary groups of 1, 2, 4, 8 and 16 units.

.. list-table:: Coarse settings
   :header-rows: 1

   * - RTRIM
     - Output units on VNB
     - Ic, drawn
     - Plan
   * - 0
     - 10
     - 0.769
     - 0.77
   * - 1
     - 13
     - 1
     - 1.0
   * - 2
     - 16
     - 1.231
     - 1.21
   * - 3
     - 19
     - 1.462
     - 1.47

Equal groups of three units give the ratios with 19 output units. A group is on for
RTRIM >= 1, >= 2 and = 3, through transmission gates that pass the outer cascode's gate
bias VCO, and an off group's gate is held at AVDD by long pfets. A switch in series with a
group would leave too little headroom: with the outputs on VNB at about 0.5 V, an nfet switch
has 0.6 V of gate drive at ss_1v1_0c, and a first design with such switches gave 0.40 of IU
instead of 0.47 at RTRIM = 3.

Iu was set so that IOUT is 4.04 uA at RTRIM = 1 and code 16 at tt: the extracted tvc_ramp
gave 1.106 mV/ns with 3.72 uA into its source diode, and 3.72 x 1.2 / 1.106 = 4.04 uA gives
1.2 mV/ns. With 40 input units and 14 reference units the schematic gives 4.03 uA (dac
bench at tt), and a unit test compares the bench's figure with the hand value.

Coarse mirror
-------------

The mirror's input must be a wide pfet at L = 0.35 um, because the follower keeps only
0.149 V of VDS at ss_1v1_0c with 40 units of 0.5 um (the row's minimum is 0.1 V); an input
at L = 1 um needs 0.57 V to 0.61 V of VSG there, against 0.42 V at 0.35 um. A pfet_01v8_lvt
at L = 0.35 um in weak inversion changes its current by about 2 % for each 10 mV of VSD
(probe of a 20/0.35 device at 2.2 uA), so an output unit must see the input unit's drain
voltage within a few mV. Four structures were simulated on the schematic at tt.

.. list-table:: Coarse mirror structures (schematic, tt, coarse current over IU, 13/40 drawn)
   :header-rows: 1

   * - Structure
     - 0 C
     - 27 C
     - 50 C
     - 1.1 V
     - 1.3 V
   * - cascode gates on FS
     - 0.368
     - 0.381
     - 0.396
     - 0.374
     - 0.388
   * - outer cascode gates on VP2
     - 0.329
     - 0.343
     - 0.357
     - 0.342
     - 0.344
   * - replica, feed through a 0.42/4 nmos mirror
     - 0.324
     - 0.327
     - 0.331
     - 0.325
     - 0.328
   * - replica, outer cascodes at L = 1 um (built)
     - 0.323
     - 0.323
     - 0.323
     - 0.322
     - 0.324

Each unit is self-cascoded (a 0.5/0.35 device under a 4/0.35 device with the same gate), so
the lower device sits at about 80 mV of VSD on both sides. The output unit adds a 4/1 outer
cascode whose gate VCO comes from a replica: one more output unit feeds an nmos mirror that
draws its current through an input-like stack and a 4/1 diode, which puts VCO one outer
cascode's VSG below a copy of IU.

Trim DAC
--------

Every DAC unit is a 1.5/8 nfet under a 4/1 nfet with both gates on VNB, the reference units
diode-connected on VNB, and the units in four common-centroid rows with dummies at both
ends. Each binary group reaches IOUT through an nfet 1/0.35 switch driven by its TRIM bit.

The figures below are from `signoff run signoff/tvc.toml` on the extracted tvc_iref.

.. list-table:: DAC bench, extracted
   :header-rows: 1

   * - Corner
     - IOUT at RTRIM 1, code 16 (uA)
     - Coarse error (%)
     - Least step (LSB)
     - Span
   * - tt
     - TT_IOUT
     - TT_COARSE
     - TT_STEP
     - TT_SPAN
   * - ss_1v1_0c
     - SS_IOUT
     - SS_COARSE
     - SS_STEP
     - SS_SPAN
   * - ff_1v3_50c
     - FF_IOUT
     - FF_COARSE
     - FF_STEP
     - FF_SPAN

With trim bit 4 drawn with 8 units (tests/faults/trim_msb_halved.patch), code 16 gives 70
units against 77 at code 15, and iref_dac_monotonic fails; the fault entry
trim_msb_halved_monotonic runs it.

Drift of IOUT
-------------

The rows iref_tempco_coarse and iref_tempco_card_coarse hold the drift of IOUT at every
coarse setting, and both are missed: the chain adds 100 ppm/C to 250 ppm/C to IU's own drift.
The follower's current IU keeps its drift (iref_tempco_model and iref_tempco_card, met).

.. list-table:: Drift of IOUT, extracted (ppm/C, the worst coarse setting)
   :header-rows: 1

   * - Corner
     - IU, TCSEL = 0
     - IOUT, TCSEL = 0
     - IOUT under the card
   * - tt
     - TT_IU
     - TT_DRIFT
     - TT_CARD
   * - ss_1v1_0c
     - SS_IU
     - SS_DRIFT
     - SS_CARD
   * - ff_1v3_50c
     - FF_IU
     - FF_DRIFT
     - FF_CARD

The replica holds the output units' inner drain within a few mV of IU at tt, but its feed
mirror, the outer cascodes' own VSD (the replica's diode sits at its VSG, the outputs at
0.3 V to 0.5 V) and the DAC units' output conductance (IOUT moves from 0.50 V to 0.58 V
over temperature while VNB falls) each leave a drift of 20 ppm/C to 100 ppm/C that grows
with temperature. The attempts below were simulated on the schematic with 39 input units
at RTRIM = 1 and code 16, from 27 C to 0 C and to 50 C.

.. list-table:: Attempts on the drift of IOUT (schematic, ppm/C to 0 C / to 50 C)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_1v1_0c
     - Result
   * - 1, as built
     - +124 / +275
     - +266 / +259
     - missed
   * - 2, DAC cascodes 8/2 and a self-cascoded feed mirror
     - +58 / +195
     - +180 / +188
     - missed
   * - 3, as 2 with the outer cascodes and the replica diode at 4/4
     - -5 / +77
     - +511 / +186
     - VCO falls to 0.035 V at ss_1v1_0c, 0 C and the feed mirror leaves saturation
   * - 4, as 2 with them at 4/2
     - +12 / +110
     - +289 / +170
     - VCO 0.054 V at ss_1v1_0c, 0 C
   * - 5, as 4 with every mirror unit twice as wide and the outer cascodes 8/2
     - +24 / +124
     - +155 / +179
     - missed

No passive structure met 150 ppm/C at both corners: the outer cascode must be long to keep
its own VSD out of the copy, and short to leave the feed mirror its headroom at ss_1v1_0c.
A regulated outer cascode, an amplifier that holds one output unit's inner drain at IU, is
the next attempt and is not drawn.

Reach
-----

Coarse and fine together reach untrimmed slopes from 78 / (19/13 x 93) = 0.574 to
78 / (10/13 x 62) = 1.635 times the target, with the drawn ratios, and the windows of
adjacent settings overlap. The spread of IOUT at RTRIM = 1 and code 16 over process and
supply at 27 C and nominal passives was simulated on the schematic (tt, ss and ff at 1.1 V,
1.2 V and 1.3 V) for every TCSEL setting. The card settings add the worst measured match
against setting 0 (3.54 %, iref_tcsel_match at ff_1v3_50c). The passive spread (-24 % to
+35 %) is the plan's probe figure and was not rerun; mismatch (3 %), temperature (0.5 %) and
the ramp core (0.5 %) are the plan's budgets.

.. list-table:: Reach against the stacked spreads
   :header-rows: 1

   * - TCSEL
     - IOUT spread
     - Slowest stack
     - Reach left, slow end
     - Fastest stack
     - Reach left, fast end
   * - 0
     - -3.0 % to +4.9 %
     - 0.708
     - 23 %
     - 1.473
     - 11 %
   * - 1
     - -3.0 % to +3.9 %
     - 0.682
     - 19 %
     - 1.511
     - 8 %
   * - 2
     - -2.7 % to +3.6 %
     - 0.685
     - 19 %
     - 1.506
     - 9 %
   * - 3
     - -3.1 % to +4.0 %
     - 0.682
     - 19 %
     - 1.513
     - 8 %

The slowest stack is 0.76 x (1 + the lowest spread) x 0.97 x 0.995 x 0.995, with a further
0.9646 for the card settings, and the fastest 1.35 x (1 + the highest spread) x 1.03 x
1.005 x 1.005, with a further 1.0354 for the card settings. Every setting keeps at least 8 %
of reach at both ends, against the 3 % asked, so the coarse ratios stay as drawn. The
measured ratios move the top of the reach by 0.6 % at most (RTRIM = 0 reads 0.7735 of
RTRIM = 1 at ff_1v3_50c).
