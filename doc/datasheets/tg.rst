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

Area and wiring capacitance are the figures of the sign-off extraction.

Requirements
------------

Every switch of the shaper must settle its lightest load within its window. In the first sizing of the plan that load is an incremental capacitor CIH of 0.2 pF sharing charge with a history capacitor CH of 0.43 pF (0.137 pF in series), and the pih window lasts 4.5 ns. Seven time constants in that window allow at most 4.5 kOhm, so the on-resistance at vdd/2, the highest over the signal range, must stay under 4.5 kOhm at every corner. This is the binding row of each size.

The worst window of the first sizing is the last pis sub-phase: 3.5 ns with two switches in series on about 0.25 pF, which allows 1 kOhm a switch. That limit and a charge-injection limit of 2 fC (2 mV on 1 pF, 1 % of the 200 mVpp input) are stretch rows. They are printed and gate nothing, because the final capacitors and the switch of each path are chosen by the sizing of the shaper.

Characterisation
----------------

The bench (benches/tg_char.sp) closes each switch (en at vdd, enb at 0 V) between two sources 1 mV apart and reads the on-resistance from the current, with a and b at 0.1 V, at vdd/2 and at vdd - 0.1 V. For charge injection, a is held at vdd/2 by a source and b carries a 200 fF load. en falls and enb rises, each from 1.0 ns to 1.1 ns, and the injected charge is the change of the load voltage from 0.9 ns to 2.1 ns, times 200 fF. A positive charge raises the load voltage.

The figures below come from `signoff run signoff/primitives.toml` (signoff 1.6c, verdict SIGNOFF PASS) at commit 0f859cd, on the sign-off extraction with wiring resistance and capacitance (parasitics rc). The corners are those of the specification: tt (1.2 V, 27 C), ss (1.08 V, 85 C, resistors and capacitors wcs) and ff (1.32 V, -40 C, bcs).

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

Both sizes meet the binding row. Both miss the 1 kOhm stretch row at vdd/2 at ss, and tg_n12p24 misses the charge-injection stretch row at every corner.

At vdd/2 both devices run close to threshold, because the body effect raises the threshold of each to about 0.5 V at tt, and at ss with 1.08 V the two overdrives nearly vanish. The on-resistance at vdd/2 therefore rises 3.2 times from tt to ss, while at the rails it rises only 1.5 times. A switch that must meet 1 kOhm at vdd/2 at ss needs about 16 um / 32 um (1290 Ohm scaled by 12/16 gives 970 Ohm). Larger switches inject more charge, which the pseudo-differential block is planned to cancel.

The injected charge read on the schematic is higher (1.73 fC and 4.92 fC at tt) than on the extraction. The schematic's devices are simulated with pre_layout=1, under which the kit's model estimates the drain and source geometry itself, while the extraction gives the drawn areas with pre_layout=0. The difference has not been analysed further.

Cross-check
-----------

The on-resistance at vdd/2 is compared with a second simulation, the time constant of a small step (0.55 V to 0.65 V, 10 ps edge) through the closed switch into 5 pF (benches/tg_rc_step.sp). tests/test_tg_ron.py runs both on the schematics at tt and requires them to agree within 15 %. The run at commit 0f859cd gave these figures.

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

The cross-check covers vdd/2 at tt on the schematic only. The rails, the other corners and the extracted netlists are measured by the bench alone.
