Coarse mirror and trim DAC
==========================

The ramp current is IOUT = Ic x Iu x (62 + code). The coarse mirror copies 3/10 of IU, the
follower's drain current, into the DAC's reference node VNB. There the current is shared by
19, 13, 10 or 8 reference units, chosen by RTRIM, so the unit current Iu and with it every
output unit's current scale by Ic = 13 / N. The reference core and the coarse mirror run at
one operating point at every setting (T1). The DAC copies VNB into 62 fixed units and
binary groups of 1, 2, 4, 8 and 16 units, and every DAC unit, reference or output, is the
same series stack.

.. list-table:: Coarse settings
   :header-rows: 1

   * - RTRIM
     - Reference units on VNB
     - Ic, drawn
     - Plan
   * - 0
     - 19
     - 0.684
     - 0.77
   * - 1
     - 13
     - 1
     - 1.0
   * - 2
     - 10
     - 1.3
     - 1.21
   * - 3
     - 8
     - 1.625
     - 1.47

Eight reference units are always on. Groups of 2, 3 and 6 units join them for RTRIM <= 2,
RTRIM <= 1 and RTRIM = 0. A group is switched at its gates, which an nfet 0.42/4 passes VNB
or pulls to AVSS, while its drains stay on VNB. No switch carries the reference current,
and an off group is a stack of two off devices. The decode uses the project's logic cells
(a nand, a nor and three inverters). The ratios are wider than the plan's, because the
reach must cover IOUT's mismatch (below). Adjacent settings differ by 1.46, 1.3 and 1.25,
inside the fine range's 1.5, so their windows overlap.

Iu was set so that IOUT is 4.04 uA at RTRIM = 1 and code 16 at tt: the extracted tvc_ramp
gave 1.106 mV/ns with 3.72 uA into its source diode, and 3.72 x 1.2 / 1.106 = 4.04 uA gives
1.2 mV/ns. The mirror ratio 3/10 with 13 reference units gives 3.99 uA on the schematic (dac
bench at tt), 1.3 % low, since 3/10 x 78/13 x IU is 1.80 x IU; a unit test compares the
bench's figure with the hand value.

Coarse mirror
-------------

The follower leaves the mirror input little room at ss_1v1_0c. Its source sits near 0.51 V,
so IU may fall no lower than about 0.61 V (row iref_headroom). A diode-connected pfet input
at L = 1 um or longer needs 0.57 V to 0.78 V of VSG there, so the first design used wide
self-cascoded units at L = 0.35 um. These failed at ff_1v3_50c: the units ran at a VSG of
0.10 V at 50 C, deep in weak inversion, and a 20 mV difference in drain voltage between input
and output changed the copy by 5 % through drain-induced barrier lowering. The 0.5/0.35
devices also mismatched by about 8 % (sd of the coarse ratio over 10 seeds at tt).

The input is therefore no longer a diode. Ten pfet 4/4 units sit on IU with their gate PG
driven by a five-transistor amplifier (nfet pair 2/2, pfet load 1/4, tail 0.42/8 on the PTAT
gate VN2) that holds IU at VREF. VREF is two thirds of AVDD, from three pfet 0.42/20 diodes
in series, each in a well on its own source (0.42/2, which draws 12 pA to 9 nA over the
corners at 0.42/20 and settles slowly at ss_1v1_0c). The units then keep 0.37 V to 0.43 V of VSD at
every corner, and PG goes wherever the current needs it (0.47 V at ss_1v1_0c, 0.92 V at
ff_1v3_50c). Two 6.92 um by 6.92 um MIM capacitors from IU to PG split the loop's poles: the
amplifier's output is the dominant pole and IU, a high-impedance node, is moved up by the
pfets' transconductance.

Three output units on OD feed VNB through a pfet cascode 20/0.35 in a well on OD. A second
amplifier of the same design holds OD at IU through the cascode's gate VC, which carries one
MIM capacitor to AVDD. With the cascode's well on AVDD, VC sat 50 mV above the amplifier's
tail at ss_1v1_0c and 0 C and the loop's gain fell to 10 dB; on OD the margin is 117 mV and
OD sits 1.9 mV from IU. The output units thus see the input units' terminal voltages exactly, and the copy
does not depend on their output conductance. With the cascode's gate on a fixed third of
AVDD instead, OD moved with the cascode's VSG over temperature and the copy drifted by
0.9 % from 0 C to 50 C at ss_1v1_0c.

.. list-table:: Coarse mirror output over input unit current (schematic, RTRIM = 1, code 16, 0 C / 27 C / 50 C)
   :header-rows: 1

   * - Structure
     - tt
     - ss_1v1_0c
     - ff_1v3_50c
   * - self-cascoded 0.5/0.35 units, replica-biased 4/1 outer cascodes (first design)
     - not read
     - not read
     - 1.012 / 1.030 / 1.071
   * - 4/4 units, input held at VREF, cascode gate on AVDD / 3
     - 1.003 / 1.006 / 1.007
     - 0.993 / 0.998 / 1.001
     - 1.008 / 1.010 / 1.011
   * - 4/4 units, input held at VREF, OD held at IU (built)
     - 1.000 / 1.000 / 1.000
     - 0.999 / 1.000 / 1.000
     - 1.000 / 1.000 / 1.000

The two amplifiers draw about 0.13 uA each from VN2's copies, and tvc_iref's AVDD current at
RTRIM = 3 is 4.24 uA to 4.31 uA on the schematic, under the 5 uA of iref_current. On the
schematic, with the loop broken at the pair's input, the input loop has 63 to 72 degrees of
phase margin and the output loop 77 to 95 degrees at the three corners (Review of the
coarse mirror and DAC).

Trim DAC
--------

Every DAC unit is a 1.5/8 nfet under an 8/4 nfet with both gates on VNB (the reference
groups' gates on their switched nodes). The reference units' drains are on VNB, the fixed
units' on IOUT and each binary group's on a node that an nfet 1/0.35 switch, driven by its
TRIM bit, joins to IOUT. The units stand in four common-centroid rows with dummies at both
ends.

The output units' drains sit at IOUT, 0.36 V at ss_1v1_0c to 0.72 V at ff_1v3_50c, and the
reference units' at VNB, 0.43 V to 0.48 V. The upper device must hold the lower one's drain
still against that difference, and its length was set by the ratio of an output unit's
current to a reference unit's from 0 C to 50 C.

.. list-table:: Output unit over reference unit, change from 0 C to 50 C (schematic, RTRIM = 1, code 16)
   :header-rows: 1

   * - Upper device
     - tt
     - ss_1v1_0c
     - ff_1v3_50c
   * - 4/2
     - +0.22 %
     - +0.31 %
     - +0.14 %
   * - 8/2
     - +0.09 %
     - +0.13 %
     - +0.05 %
   * - 8/4 (built)
     - +0.07 %
     - +0.08 %
     - +0.05 %

A 16/4 upper device found a second operating point at ff_1v3_50c and 0 C. An off binary group
is cut from IOUT rather than steered to AVDD: steering kept up to 31 units' current flowing
from AVDD, about 1.1 uA at code 16, which would take tvc_iref's current past 5 uA.

With trim bit 4 drawn with 8 units (tests/faults/trim_msb_halved.patch), code 16 gives 70
units against 77 at code 15, and iref_dac_monotonic fails. The fault entry
trim_msb_halved_monotonic runs it.

Results
-------

The figures below are from `signoff sim signoff/tvc.toml iref dac tempco_card startup` on the
extracted tvc_iref at commit aea321c.

.. list-table:: DAC bench, extracted
   :header-rows: 1

   * - Corner
     - IOUT at RTRIM 1, code 16 (uA)
     - Coarse error (%)
     - Least step (LSB)
     - Span
   * - tt
     - 3.989
     - 0.054
     - 0.998
     - 3.558
   * - ss_1v1_0c
     - 4.131
     - 0.081
     - 0.999
     - 3.557
   * - ff_1v3_50c
     - 3.843
     - 0.037
     - 0.997
     - 3.559

.. list-table:: Drift, extracted (ppm/C; IOUT the worst coarse setting)
   :header-rows: 1

   * - Corner
     - IU, TCSEL = 0
     - IOUT, TCSEL = 0
     - IU under the card
     - IOUT under the card
   * - tt
     - 40.9
     - 47.2
     - 29.7
     - 40.9
   * - ss_1v1_0c
     - 122.0
     - 141.1
     - 41.0
     - 55.3
   * - ff_1v3_50c
     - 115.6
     - 106.0
     - 67.2
     - 59.3

The chain from IU to IOUT moves IU's own drift by -10 ppm/C to +20 ppm/C, so IOUT's drift
at ss_1v1_0c follows the core's (IU rises by 122 ppm/C from 27 C to 50 C there) and keeps
9 ppm/C of margin. The benches
find each operating point at a reltol of 1e-6. At the default 1e-3 the follower's current
moved by up to 0.3 % with the load on IU, which is as much as the drift being measured; the
first design's IU read 178 ppm/C at ff_1v3_50c that way and 114 ppm/C at 1e-6. The other
tolerances stay at their defaults: with abstol at 1e-15 or vntol at 1e-9 the op at
ss_1v1_0c, 26 C to 27 C and RTRIM = 3 settled on a point whose currents into VNB did not sum
to zero (0.5 uA short), and IOUT read 1.6 uA instead of 6.8 uA.

Drift attempts on the first design
----------------------------------

The first design (self-cascoded pfet units at L = 0.35 um, replica-biased outer cascodes,
RTRIM switching groups of output units at their outer gates) missed the drift rows. The
attempts below were simulated on its schematic with 39 input units at RTRIM = 1 and code 16,
from 27 C to 0 C and to 50 C, at the default reltol.

.. list-table:: Attempts on the drift of IOUT, first design (schematic, ppm/C to 0 C / to 50 C)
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

Its signoff run gave up to 2243 ppm/C for IOUT at ff_1v3_50c. The off groups' 4/1 outer
cascodes leaked about 1 nA each into VNB at 50 C against 57 nA a unit, and the output units'
drains sat 20 mV from the input's. The present design takes RTRIM to the nfet reference,
where an off group is two stacked off devices, and replaces the replica by the output
amplifier.

Reach
-----

Coarse and fine together reach untrimmed slopes from 78 / (13/8 x 93) = 0.516 to
78 / (13/19 x 62) = 1.839 times the target, with the drawn ratios. The spread of IOUT at RTRIM = 1 and code 16 over process and supply at 27 C and
nominal passives was simulated on the schematic (tt, ss and ff at 1.1 V, 1.2 V and 1.3 V)
for every TCSEL setting. The card settings add the worst measured match against setting 0
(3.54 %, iref_tcsel_match at ff_1v3_50c). The passive spread (-24 % to +35 %) is the plan's
probe figure and was not rerun; temperature (0.5 %) and the ramp core (0.5 %) are the plan's
budgets. Mismatch is three times IOUT's measured sd of 5.7 % (13 seeds at tt, 27 C, 4.1 %
of it from IU), 17.1 %. With the first ratios (17, 13, 11 and 9 reference units, a reach of
0.581 to 1.645) this left -2 % to -5 % at the fast end, so the ratios were moved.

.. list-table:: Reach against the stacked spreads
   :header-rows: 1

   * - TCSEL
     - IOUT spread
     - Slowest stack
     - Reach left, slow end
     - Fastest stack
     - Reach left, fast end
   * - 0
     - -4.7 % to +5.2 %
     - 0.594
     - 15.1 %
     - 1.680
     - 9.5 %
   * - 1
     - -5.0 % to +4.6 %
     - 0.572
     - 10.8 %
     - 1.730
     - 6.3 %
   * - 2
     - -4.9 % to +4.5 %
     - 0.572
     - 10.9 %
     - 1.727
     - 6.4 %
   * - 3
     - -5.5 % to +5.1 %
     - 0.569
     - 10.2 %
     - 1.738
     - 5.8 %

The slowest stack is 0.76 x (1 + the lowest spread) x (1 - the mismatch term) x 0.995 x
0.995, with a further 0.9646 for the card settings, and the fastest 1.35 x (1 + the highest
spread) x (1 + the mismatch term) x 1.005 x 1.005, with a further 1.0354 for the card
settings. The reach left is 1.9375 x the slowest stack - 1 at the slow end and
1 / (0.5439 x the fastest stack) - 1 at the fast end. Every setting keeps at least 5.8 % at
both ends, against the 3 % asked.
