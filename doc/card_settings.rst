Card settings of TCSEL
======================

ngspice drops the temperature coefficient of the res_xhigh_po body, while silicon is expected
to follow the model card (tc1 = -1.47e-3 - 5e-7 times the sheet resistance, tc2 = 2.7e-6).
TCSEL[1:0] selects the compensation. Setting 0 nulls the drift of IU under the kit's model as
ngspice evaluates it, and settings 1, 2 and 3 null it under the card at 1700, 2000 and
2300 Ohm/sq. The setting is chosen from the wafer's measured sheet resistance.

Under the card both branch currents rise with temperature, the VGS branch by about
1700 ppm/C and the PTAT branch by about 6000 ppm/C, so the card settings subtract a PTAT
share where setting 0 adds one. Subtracting alone would cut IU at 27 C to about half, so
settings 1 to 3 also tap R1 to AVSS, which raises the VGS branch's current.

.. list-table:: TCSEL settings
   :header-rows: 1

   * - TCSEL
     - Model
     - PTAT share at FS
     - R1
   * - 0
     - kit
     - two NMOS copies of the loop's diode (0.42 um by 4 um) sink from FS
     - 45 units
   * - 1
     - card, 1700 Ohm/sq
     - base copy and bit-0 copy (5.85 um and 0.51 um by 4 um) source into FS
     - 25 units
   * - 2
     - card, 2000 Ohm/sq
     - base copy and bit-1 copy (5.85 um and 1.14 um by 4 um)
     - 25 units
   * - 3
     - card, 2300 Ohm/sq
     - all three copies (7.50 um by 4 um in all)
     - 25 units

The copies are PMOS copies of the loop's PMOS diode at L = 4 um. Their drains stay on FS and
their gates are switched: a transmission gate passes VP2, or a pull-up holds the gate at
AVDD. Pfet switches in the copies' drains, as first drawn, leaked into FS at 50 C, which
moved setting 2's drift by about 20 ppm/C at ff_1v3_50c, and a pfet drain switch is only
weakly on with its source near 0.5 V. The gate switches are 0.42 um by 4 um, because the
same devices at L = 1 um leaked 0.28 nA each from AVDD into VP2 at ff_1v3_50c and 50 C,
enough to move setting 0 by 50 ppm/C. One tap serves all three settings. Two nfets in
parallel pull it to AVSS, so any card setting turns it on.

The copies were set so that the drifts from 0 C to 27 C and from 27 C to 50 C balance at tt
for each setting on the schematic. The tap at 25 units was the whole unit that put the
27 C current of settings 1 and 2 within 2 % of setting 0 at every CI corner.

Results
-------

The figures below are from the tempco_card bench on the extracted tvc_iref (signoff sim
signoff/tvc.toml tempco_card at each CI corner). Setting 2 runs at every corner, settings 1
and 3 are held to the drift row at tt only, and every setting is compared with setting 0 at
every corner, at its own sheet resistance.

.. list-table:: Extracted card settings at the CI corners
   :header-rows: 1

   * - Corner
     - Drift 1 (ppm/C)
     - Drift 2 (ppm/C)
     - Drift 3 (ppm/C)
     - Match 1 (%)
     - Match 2 (%)
     - Match 3 (%)
   * - tt
     - 43
     - 44
     - 40
     - +1.06
     - -0.23
     - -1.25
   * - ss_1v1_0c
     - (not held)
     - 50
     - (not held)
     - +1.46
     - +0.46
     - +0.42
   * - ff_1v3_50c
     - (not held)
     - 82
     - (not held)
     - +0.04
     - -1.58
     - -3.54

The row iref_tempco_card is met at every CI corner, with 44, 50 and 82 ppm/C. The row
iref_tcsel_match is met at tt and ss_1v1_0c and missed at ff_1v3_50c by setting 3, and it
stays on the pending list. Extraction moved the card settings' drift at tt from about
20 ppm/C to about 42 ppm/C, and their balance from 0 C to 50 C: setting 2 reads +13 ppm/C
from 27 C down to 0 C and -44 ppm/C from 27 C up to 50 C. The copies were not set again
after extraction.

The bench's hand combination was checked at tt: the resistor branch (IU and the copies'
current) rose by 1694 ppm/C and the copies by 6233 ppm/C, at a share of 0.370 of IU, which
gives 1.370 x 1694 - 0.370 x 6233 = 13.4 ppm/C against the bench's 13.5 ppm/C from 27 C to
0 C. A unit test repeats this and a second run of setting 2 on the schematic.

Attempts
--------

Every attempt below was run with the tempco_card bench on the schematic at the three CI
corners, with the copies and the tap set for a null at tt. Attempts 2 to 4 use the
gate-switched copies. Attempts 1 and 2 miss iref_tempco_card at ff_1v3_50c, attempts 3 and 4
meet it, and attempt 4 is the one built, for its smaller spread and closer match.

.. list-table:: Attempts on the schematic (tempco_card bench)
   :header-rows: 1
   :widths: 8 40 17 17 18

   * - Attempt
     - Core
     - Setting 2 drift, tt / ss / ff (ppm/C)
     - Worst match (%)
     - Setting 0 drift, worst (ppm/C)
   * - 1
     - As first built: loop 2/2, sensing device 4/2, copies 4.2, 4.7 and 5.3 um switched in
       their drains, taps at 28, 28 and 27 units
     - 149 / 18 / 334
     - 25.7 (setting 1, ss_1v1_0c)
     - 107
   * - 2
     - Loop 2/2, sensing device 4/2, R2 and R1 at 42 and 67 units, tap at 33 units
     - 9 / 168 / 205
     - 5.8 (setting 2, ss_1v1_0c)
     - 89
   * - 3
     - Loop 0.5/4, sensing device 2/4, R2 and R1 at 61 and 48 units, tap at 26 units
     - 24 / 74 / 92
     - 4.0 (setting 3, ff_1v3_50c)
     - 118
   * - 4
     - Loop 0.42/4, sensing device 2/4, R2 and R1 at 64 and 45 units, tap at 25 units
     - 30 / 40 / 63
     - 3.5 (setting 3, ff_1v3_50c)
     - 126

Drift at the process corners
----------------------------

A setting nulled at tt drifts at ss and ff because the sensing device's VGS moves with VT
while its slope does not. Under the card IU is V/R with V = VGS - P, where P is the
subtracted PTAT share referred to R1, and the null needs V to fall by 2470 ppm/C. If VT
moves by dV at a corner and P does not follow, the drift moves by about 2.47e-3 x dV / V.
With dV near 21 mV and V near 0.33 V, this is about 160 ppm/C each way, the spread of
attempt 2.

The width of the sensing device does not help. A probe of the sensing device alone, as a
diode at a PTAT current with an ideal PTAT share nulled at tt, gave the same spread for
every width from 2 um by 2 um to 64 um by 0.5 um: a worst of 152 to 186 ppm/C at
ss_1v1_0c and -182 to -231 ppm/C at ff_1v3_50c. Narrower devices were worse. In
weak inversion the required V is a fixed fraction (0.57) of VGS extrapolated to 0 K, and
VT moves that by the same 21 mV whatever the density. A native nfet_03v3_nvt diode
added under the sensing device changed its slope at ss in the right direction but added
about 80 ppm/C of curvature at tt. The probe was a script outside the project and is not
committed.

What helps is a PTAT share that follows VT. In the beta-multiplier loop the current depends
on the devices' mobility once they leave weak inversion, and rises at ss. The loop's
current at 27 C changed by -1.3 % and +1.3 % at ss_1v1_0c and ff_1v3_50c with 2/2 devices,
by +1.5 % and -0.9 % with 0.5/4 devices. A loop further into strong inversion (0.5/5,
0.5/6) lowered the spread further but raised the curvature at tt to about 30 ppm/C each way
and setting 0's drift at ss_1v1_0c to 130 ppm/C and more, because setting 0 adds the same
share and wants it to hold still.

Match of the 27 C current
-------------------------

Setting 0 takes about 0.76 of IU from the VGS branch and settings 1 to 3 about 1.4, so the
ratio of their 27 C currents moves with process by about 0.63 x (e - d), where e is the
relative change of VGS and d that of the PTAT share. On the schematic of attempt 4 at 27 C,
e is +4.6 % and -4.5 % at ss_1v1_0c and ff_1v3_50c, and d is +3.1 % and -2.2 % at
setting 0's sheet. d is not the same for every setting: the loop runs at about 330 nA at
1700 Ohm/sq and 220 nA at 2300 Ohm/sq, and follows VT less at the lower current, so the
copies of setting 3 move by only +2.2 % and -1.2 % (review W7). A setting's match therefore
spreads over 1.4 % (setting 1) to 3.9 % (setting 3) across the three corners. One more unit
of R1 in series moves a setting's match by about -5 % on the extracted netlist. The tap at
25 units centres settings 1 and 2 within 2 % at every CI corner and leaves setting 3 at
-3.5 % at ff_1v3_50c.

No tap meets the row for every setting. A shared tap would have to raise setting 3 by at
least 1.5 %, which takes setting 1 past +2 % at tt at 1.1 V. A tap of its own for setting 3
would need about a third of a unit and would leave it at the limit with no margin. Setting 3
could also be centred by leaving it a residual drift of about +100 ppm/C at tt, which leaves
both its rows within a few percent of their limits. The row stays on the pending list.

Passive crossings
-----------------

The card settings ran once at every corner of the full grid and the passive crossings
(signoff sim signoff/tvc_pvt.toml tempco_card, on the extracted tvc_iref), with the drift of
every setting held at every corner. The bench sweeps 0 C, 27 C and 50 C itself, so corners
that differ only in temperature gave identical figures and share a line below.

.. list-table:: Card settings over the grid of the full corner set, extracted (signoff sim signoff/tvc_pvt.toml tempco_card)
   :header-rows: 1

   * - Process
     - AVDD
     - Resistors
     - Drift 1 (ppm/C)
     - Drift 2 (ppm/C)
     - Drift 3 (ppm/C)
     - Match 1 (%)
     - Match 2 (%)
     - Match 3 (%)
   * - tt
     - 1.1 V
     - typical
     - 26
     - 27
     - 28
     - +1.94
     - +0.69
     - -0.29
   * - tt
     - 1.3 V
     - typical
     - 55
     - 58
     - 56
     - +0.27
     - -1.06
     - -2.15
   * - ss
     - 1.1 V
     - typical
     - 77
     - 50
     - 67
     - +1.46
     - +0.46
     - +0.42
   * - ss
     - 1.3 V
     - typical
     - 107
     - 89
     - 42
     - -0.44
     - -1.43
     - -1.56
   * - ff
     - 1.1 V
     - typical
     - 45
     - 50
     - 107
     - +1.60
     - +0.08
     - -1.79
   * - ff
     - 1.3 V
     - typical
     - 62
     - 82
     - 127
     - +0.04
     - -1.58
     - -3.54
   * - ss
     - 1.1 V
     - low
     - 60
     - 46
     - 74
     - +1.32
     - +0.38
     - +0.36
   * - ss
     - 1.3 V
     - low
     - 105
     - 86
     - 41
     - -0.54
     - -1.50
     - -1.62
   * - ff
     - 1.3 V
     - high
     - 68
     - 87
     - 133
     - +0.12
     - -1.52
     - -3.50
   * - ff
     - 1.1 V
     - high
     - 52
     - 55
     - 113
     - +1.69
     - +0.13
     - -1.75

The drift is met at every corner of the grid, the worst being setting 3 with 133 ppm/C at
ff, 1.3 V and high resistors. The match is missed at six of the twenty corners, every time
by setting 3 at 1.3 V (-2.15 % at tt and -3.54 % at ff). The match also
moves with the supply, by about 1.7 % for setting 1 from 1.1 V to 1.3 V at tt, because the
PTAT loop is not cascoded and its current follows AVDD (review V15).

Review of the card settings by a reader who had no part in them
----------------------------------------------------------------

The reviewer rebuilt the extracted tvc_iref, reran the tempco_card bench at the three CI
corners with the figures above, and ran decks of their own from the bench's header and
netlist. The reviewer did not run the full grid, the iref and startup benches, mismatch at
ss_1v1_0c or ff_1v3_50c, the sensing-device width probe, loop stability, noise, or any DRC,
LVS or sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 15 45 15 20

   * - No.
     - Point
     - Evidence
     - Verdict
     - Action
   * - W1
     - The card's factor per temperature and sheet
     - By hand at 2000 Ohm/sq and 0 C the factor is 1.0634375 (2126.875 Ohm/sq), as in
       the bench's file; 1700 Ohm/sq at 27 C and 2300 Ohm/sq at 50 C agree. With the sheet
       fixed, the body is flat (62.776 and 62.772 kOhm at 0 C and 50 C). At the grid's
       resistor corners the bench fixes the sheet, so those lines vary only the heads.
     - holds with a condition
     - Stated with the crossing table.
   * - W2
     - Match against setting 0 at the same sheet
     - Both currents scale with 1/R under the same factor; comparing across sheets would
       fold the sheet's spread, which the coarse trim takes, into the row.
     - holds
     - none
   * - W3
     - The drift figures
     - Reproduced within 0.1 ppm/C and 0.01 % at every corner and setting. Without
       ngspice's hsa compatibility mode the same deck gives +0.8 and -37.1 ppm/C and a
       match of -0.13 % for setting 2 at tt; signoff sets hsa, as the kit expects.
     - holds with a condition
     - Every bench and second run in the project sets hsa.
   * - W4
     - Wrong operating points
     - Twelve cases agree within 0.01 % with the bench's nodesets, without them, and after a
       10 us supply ramp. The guard only rejects IU below 0.1 uA, so a partial state would
       pass it; none occurred.
     - holds
     - none
   * - W5
     - The hand combination
     - It is an identity of one run's currents and catches a sign slip in the formula only;
       the factor's unit tests and the second run cover the emulation.
     - holds with a condition
     - none
   * - W6
     - Drift spread of 2.47e-3 x dV / V
     - V = 0.349 V and 0.574 x 0.562 V = 0.323 V at tt; with dV of 22 mV about 160 ppm/C if
       the share held still. Extracted, the copies' coefficient moves by +280 and -258 ppm/C
       against the VGS branch's +74 and -75 ppm/C.
     - holds
     - none
   * - W7
     - Match spread of 0.63 x (e - d)
     - The coefficient holds (-2.24 % by recombination against -2.29 % measured for setting
       3 at ff), but d is smaller for setting 3 because its loop current is lower.
     - holds, attribution to be corrected
     - Corrected above.
   * - W8
     - The sensing device's width
     - The first-order argument holds; the probe was not rerun.
     - holds (not run)
     - none
   * - W9
     - Headroom at ss_1v1_0c
     - Follower VDS 0.152 V at setting 0 and 0.133 V at setting 1 and 1700 Ohm/sq;
       iref_headroom runs setting 0 only.
     - holds with a condition
     - Open. The coarse mirror takes more headroom (review V3).
   * - W10
     - Setting 0's drift
     - 38, 123 and 115 ppm/C nominal. With mismatch, 30 samples: mean 118.6, sd 11.3,
       worst 137 ppm/C at ss_1v1_0c.
     - holds with a condition
     - none
   * - W11
     - Curvature
     - The segments differ by +67 ppm/C at setting 0 and -53 to -58 ppm/C at the card
       settings at tt; re-centring after extraction would give about 28 ppm/C each way.
     - holds
     - The copies were not set again after extraction.
   * - W12
     - Mismatch with minimum-width loop and share devices
     - 30 samples at tt, extracted: the card settings' drift has a mean of 102 to 120 and an
       sd of 47 to 57 ppm/C, worst 233 ppm/C; 5 to 10 of 30 exceed 150. The match has an sd
       of 5.6 % to 6.1 %. The loop current's sd is 12 %, and a loop offset adds current
       with the card's full coefficient (0.37 x 0.12 x 2470, about 110 ppm/C).
     - does not hold
     - Open. CI runs the rows without mismatch. About 36 times the loop's device area would
       bring its current's sd to 2 % (scaling, not run).
   * - W13
     - Supply sensitivity
     - Setting 2 at tt drifts 27 ppm/C at 1.1 V and 58 ppm/C at 1.3 V, and the supply alone
       moves its match by 1.75 %.
     - holds with a condition
     - Open (review V15).
   * - W14
     - Leakage at ff_1v3_50c and 50 C
     - Off copies 263 pA into FS (about 4 ppm/C on setting 0), off gates 137 pA into VP2.
     - holds
     - none
   * - W15
     - Switching TCSEL, floating nodes
     - TCSEL stepped 0 to 3 to 0 and 1 to 2 to 1: IU settles within 1 % in 0.17 us to
       3.45 us and returns to its value; the loop never stops. UB and SA float in setting 3
       but drive no gate.
     - holds
     - none
   * - W16
     - Can a tap meet the 2 % match?
     - No shared tap serves settings 1 and 3 together; a tap of its own for setting 3 needs
       about 0.31 unit and leaves 1.98 %. The mismatch sd of about 6 % dominates either way.
     - does not hold
     - The row stays pending; the half-unit remark was withdrawn.
