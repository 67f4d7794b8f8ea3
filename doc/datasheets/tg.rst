Transmission gate (tg)
======================

The transmission gate is the switch of every charge-sharing path in the shaper. An sg13_lv_nmos and an sg13_lv_pmos of minimum length are connected in parallel between a and b, and are driven by complementary gate signals from the phase drivers of the block. Both devices are fingered, and the cell sits in a ptap guard ring with an ntap ring around the pMOS. The layout is described in the reference manual, section Transmission gate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - a
     - inout
     - switched terminal, Metal2
   * - b
     - inout
     - switched terminal, Metal2
   * - en
     - input
     - nMOS gate, high closes the switch
   * - enb
     - input
     - pMOS gate, low closes the switch
   * - vdd
     - supply
     - pMOS body, ntap ring
   * - vss
     - supply
     - nMOS body, ptap ring

Sizes
-----

.. list-table::
   :header-rows: 1

   * - cell
     - nMOS W/L
     - pMOS W/L
     - fingers
     - area
     - wiring capacitance
   * - tg_n4p8
     - 4 um / 0.13 um
     - 8 um / 0.13 um
     - 4
     - 61.2 um2
     - 5.8 fF
   * - tg_n12p24
     - 12 um / 0.13 um
     - 24 um / 0.13 um
     - 8
     - 92.6 um2
     - 11.3 fF
   * - tg_n36p72
     - 36 um / 0.13 um
     - 72 um / 0.13 um
     - 6
     - 190.2 um2
     - 22.4 fF
   * - tg_n24p48
     - 24 um / 0.13 um
     - 48 um / 0.13 um
     - 4
     - 165.9 um2
     - 16.8 fF
   * - tg_n20p40
     - 20 um / 0.13 um
     - 40 um / 0.13 um
     - 4
     - 145.0 um2
     - 14.5 fF

Area and wiring capacitance are the figures of the sign-off extraction.

The three larger sizes are the shaper's switches, chosen by its settling bench at ss. tg_n36p72 is ph1, which joins the bus to CH1. tg_n24p48 is pih1 to pih3 on CH1, and tg_n20p40 is ph2 to ph5 and the incremental switches of the other stages. Their finger counts keep every pMOS finger at 12 um or less (see Finger width).

Finger width
------------

A pMOS finger of sg13_lv_pmos must not be wider than 12 um in a tg. Wider fingers lose conduction in the kit's model, so a switch drawn with fewer, wider fingers is slower than its total width suggests. A 2-finger 32 um / 64 um gate settled more slowly than a 16 um / 32 um one in the shaper's settling bench. The nMOS shows no such limit up to 32 um, and its conduction per um rises with width.

The study (benches/tg_finger.sp.j2, run by ``python -m samsha.fingers``) closes one single-finger device of each type at L 0.13 um with a and b 1 mV apart about a common level, the nMOS gate at vdd and the pMOS gate at 0 V. The conduction is half the difference of the a and b currents over the 1 mV, so that leakage from both terminals to gate and body cancels. A finger counts as fully conducting while its conduction per um stays at 90 % or more of the best of the narrower fingers at every level. By that measure the pMOS conducts fully up to 12 um at both tt and ss, and the limit does not change between the two corners. Between 0.54 V and 0.8 V a 12 um finger keeps 98 % or more of the conduction per um of the narrower ones, a 16 um finger 77 to 92 %, a 20 um finger 24 to 69 % and a 32 um finger 1 to 30 %, at tt and at ss alike. tests/test_tg_finger.py reruns the study at both corners and holds every tg of sizing/primitives.toml to the limit.

The tables below are the output of ``python -m samsha.fingers`` on the working tree of commit 821bcbd, in nA per mV (uS) for the whole finger.

.. list-table:: tt (1.2 V, 27 C)
   :header-rows: 1

   * - finger width
     - pMOS 0.3 V
     - pMOS 0.54 V
     - pMOS 0.64 V
     - pMOS 0.8 V
     - nMOS 0.3 V
     - nMOS 0.54 V
     - nMOS 0.64 V
     - nMOS 0.8 V
   * - 4 um
     - 0.110
     - 92.0
     - 315
     - 817
     - 3356
     - 947
     - 298
     - 5.70
   * - 8 um
     - 0.213
     - 183
     - 624
     - 1614
     - 7254
     - 2220
     - 773
     - 18.8
   * - 12 um
     - 0.314
     - 273
     - 932
     - 2407
     - 11370
     - 3651
     - 1349
     - 38.8
   * - 16 um
     - 0.272
     - 285
     - 1090
     - 2996
     - 15600
     - 5176
     - 1988
     - 64.6
   * - 20 um
     - 0.065
     - 111
     - 752
     - 2817
     - 19930
     - 6777
     - 2680
     - 95.9
   * - 32 um
     - 0.003
     - 6.18
     - 128
     - 1942
     - 33280
     - 11880
     - 4963
     - 217

.. list-table:: ss (1.08 V, 85 C)
   :header-rows: 1

   * - finger width
     - pMOS 0.3 V
     - pMOS 0.54 V
     - pMOS 0.64 V
     - pMOS 0.8 V
     - nMOS 0.3 V
     - nMOS 0.54 V
     - nMOS 0.64 V
     - nMOS 0.8 V
   * - 4 um
     - 0.143
     - 70.3
     - 249
     - 672
     - 1794
     - 174
     - 16.4
     - 0.161
   * - 8 um
     - 0.279
     - 140
     - 494
     - 1328
     - 3988
     - 471
     - 52.0
     - 0.527
   * - 12 um
     - 0.413
     - 208
     - 736
     - 1980
     - 6349
     - 842
     - 104
     - 1.08
   * - 16 um
     - 0.374
     - 218
     - 859
     - 2464
     - 8807
     - 1262
     - 168
     - 1.80
   * - 20 um
     - 0.107
     - 89.3
     - 585
     - 2314
     - 11340
     - 1721
     - 244
     - 2.68
   * - 32 um
     - 0.007
     - 7.02
     - 109
     - 1580
     - 19230
     - 3261
     - 526
     - 6.11

At 0.3 V the pMOS and at 0.8 V the nMOS are below threshold and carry almost nothing, but the collapse of the wide pMOS fingers shows at every level. The behaviour is a property of the kit's PSP model card, which the study reads as it stands. Whether silicon shows it has not been checked.

Requirements
------------

Every switch of the shaper must settle its lightest load within its window. In the first sizing of the plan that load is an incremental capacitor CIH of 0.2 pF sharing charge with a history capacitor CH of 0.43 pF (0.137 pF in series), and the pih window lasts 4.5 ns. Seven time constants in that window allow at most 4.5 kOhm, so the on-resistance at vdd/2, the highest over the signal range, must stay under 4.5 kOhm at every corner. This is the binding row of each size.

The worst window of the first sizing is the last pis sub-phase: 3.5 ns with two switches in series on about 0.25 pF, which allows 1 kOhm a switch. That limit and a charge-injection limit of 2 fC (2 mV on 1 pF, 1 % of the 200 mVpp input) are stretch rows. They are printed and gate nothing, because the final capacitors and the switch of each path are chosen by the sizing of the shaper.

Characterisation
----------------

The bench (benches/tg_char.sp) closes each switch (en at vdd, enb at 0 V) between two sources 1 mV apart and reads the on-resistance from the current, with a and b at 0.1 V, at vdd/2 and at vdd - 0.1 V. For charge injection, a is held at vdd/2 by a source and b carries a 200 fF load. en falls and enb rises, each from 1.0 ns to 1.1 ns, and the injected charge is the change of the load voltage from 0.9 ns to 2.1 ns, times 200 fF. A positive charge raises the load voltage.

The figures below come from `signoff run signoff/primitives.toml` (signoff 1.6c, verdict SIGNOFF PASS) on the working tree of commit 821bcbd with the three larger sizes added, except tg_n36p72, whose figures come from the same command on the working tree of commit ed9b063, where it replaced a 30 um / 60 um size for the 7 time constants of ph1's window at ss. tg_n4p8 and tg_n12p24 read the same figures there as at commit 0f859cd. The run is on the sign-off extraction with wiring resistance and capacitance (parasitics rc). The corners are those of the specification: tt (1.2 V, 27 C), ss (1.08 V, 85 C, resistors and capacitors wcs) and ff (1.32 V, -40 C, bcs).

.. list-table:: tg_n4p8
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - on-resistance at 0.1 V
     - 222 Ohm
     - 331 Ohm
     - 169 Ohm
     - 1 kOhm (stretch)
   * - on-resistance at vdd/2
     - 1282 Ohm
     - 4125 Ohm
     - 576 Ohm
     - 4.5 kOhm; 1 kOhm (stretch)
   * - on-resistance at vdd - 0.1 V
     - 294 Ohm
     - 435 Ohm
     - 195 Ohm
     - 1 kOhm (stretch)
   * - injected charge
     - 1.05 fC
     - 0.89 fC
     - 1.20 fC
     - +-2 fC (stretch)

.. list-table:: tg_n12p24
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - on-resistance at 0.1 V
     - 75 Ohm
     - 108 Ohm
     - 58 Ohm
     - 1 kOhm (stretch)
   * - on-resistance at vdd/2
     - 409 Ohm
     - 1290 Ohm
     - 187 Ohm
     - 4.5 kOhm; 1 kOhm (stretch)
   * - on-resistance at vdd - 0.1 V
     - 102 Ohm
     - 150 Ohm
     - 69 Ohm
     - 1 kOhm (stretch)
   * - injected charge
     - 2.92 fC
     - 2.49 fC
     - 3.35 fC
     - +-2 fC (stretch)

.. list-table:: tg_n36p72
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - on-resistance at 0.1 V
     - 29.3 Ohm
     - 38.6 Ohm
     - 24.8 Ohm
     - 1 kOhm (stretch)
   * - on-resistance at vdd/2
     - 116 Ohm
     - 326 Ohm
     - 57.8 Ohm
     - 4.5 kOhm; 1 kOhm (stretch)
   * - on-resistance at vdd - 0.1 V
     - 41.8 Ohm
     - 57.9 Ohm
     - 30.5 Ohm
     - 1 kOhm (stretch)
   * - injected charge
     - 7.18 fC
     - 6.14 fC
     - 8.20 fC
     - +-2 fC (stretch)

.. list-table:: tg_n24p48
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - on-resistance at 0.1 V
     - 41.8 Ohm
     - 55.7 Ohm
     - 35.0 Ohm
     - 1 kOhm (stretch)
   * - on-resistance at vdd/2
     - 173 Ohm
     - 489 Ohm
     - 85.6 Ohm
     - 4.5 kOhm; 1 kOhm (stretch)
   * - on-resistance at vdd - 0.1 V
     - 60.5 Ohm
     - 84.7 Ohm
     - 43.6 Ohm
     - 1 kOhm (stretch)
   * - injected charge
     - 5.25 fC
     - 4.49 fC
     - 6.01 fC
     - +-2 fC (stretch)

.. list-table:: tg_n20p40
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - on-resistance at 0.1 V
     - 48.0 Ohm
     - 65.1 Ohm
     - 39.7 Ohm
     - 1 kOhm (stretch)
   * - on-resistance at vdd/2
     - 212 Ohm
     - 612 Ohm
     - 103 Ohm
     - 4.5 kOhm; 1 kOhm (stretch)
   * - on-resistance at vdd - 0.1 V
     - 69.9 Ohm
     - 98.8 Ohm
     - 49.6 Ohm
     - 1 kOhm (stretch)
   * - injected charge
     - 4.53 fC
     - 3.87 fC
     - 5.19 fC
     - +-2 fC (stretch)

Every size meets the binding row. tg_n4p8 and tg_n12p24 miss the 1 kOhm stretch row at vdd/2 at ss, which the three larger sizes meet with 409 to 612 Ohm. Every size but tg_n4p8 misses the charge-injection stretch row at every corner, the three larger ones with 3.9 to 7.2 fC.

At vdd/2 both devices run close to threshold, because the body effect raises the threshold of each to about 0.5 V at tt, and at ss with 1.08 V the two overdrives nearly vanish. The on-resistance at vdd/2 therefore rises 3.2 times from tt to ss, while at the rails it rises only 1.5 times. A switch meets 1 kOhm at vdd/2 at ss from about 16 um / 32 um (1290 Ohm scaled by 12/16 gives 970 Ohm). The three larger sizes follow their width, tg_n36p72 reading 0.53 of tg_n20p40 at ss (326 Ohm against 612 Ohm, for a width ratio of 0.56), because their pMOS fingers stay within the finger limit. Larger switches inject more charge, which the pseudo-differential block is planned to cancel.

The injected charge read on the schematic at tt is higher than on the extraction: 1.73 fC for tg_n4p8, 4.92 fC for tg_n12p24, 12.30 fC for tg_n36p72 (working tree of commit ed9b063), 8.85 fC for tg_n24p48 and 7.62 fC for tg_n20p40. The schematic's devices are simulated with pre_layout=1, under which the kit's model estimates the drain and source geometry itself, while the extraction gives the drawn areas with pre_layout=0. The difference has not been analysed further.

Cross-check
-----------

The on-resistance at vdd/2 is compared with a second simulation, the time constant of a small step (0.55 V to 0.65 V, 10 ps edge) through the closed switch into 5 pF (benches/tg_rc_step.sp). The deck holds tg_n4p8 and tg_n12p24, and tests/test_tg_ron.py adds each larger size with its own 5 pF. The test runs both benches on the schematics at tt and requires them to agree within 15 %. The first two rows below are from the run at commit 0f859cd, tg_n24p48 and tg_n20p40 from a run on the working tree of commit 821bcbd, and tg_n36p72 from the same test's benches on the working tree of commit ed9b063.

.. list-table::
   :header-rows: 1

   * - cell
     - on-resistance at vdd/2
     - time constant into 5 pF
     - on-resistance from the step
     - difference
   * - tg_n4p8
     - 1275 Ohm
     - 6.17 ns
     - 1233 Ohm
     - 3.4 %
   * - tg_n12p24
     - 406 Ohm
     - 2.00 ns
     - 401 Ohm
     - 1.3 %
   * - tg_n36p72
     - 111 Ohm
     - 0.587 ns
     - 117 Ohm
     - 5.7 %
   * - tg_n24p48
     - 167 Ohm
     - 0.875 ns
     - 175 Ohm
     - 5.1 %
   * - tg_n20p40
     - 206 Ohm
     - 1.073 ns
     - 215 Ohm
     - 4.2 %

The cross-check covers vdd/2 at tt on the schematic only. The rails, the other corners and the extracted netlists are measured by the bench alone.
