Interdigitated pair (pair)
==========================

The pair holds two matched sg13_lv_nmos or sg13_lv_pmos devices with a common source, for differential stages, the gm-cell's replica and its common-mode sensing. Both devices are drawn in one row of two-finger units in ABBA order, so that they share one centroid, with a dummy finger at each end of the row. The row sits in a tap ring that is the body of both devices (ptap for nMOS, ntap in NWell for pMOS). The layout is described in the reference manual, section Pair and mirror.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - da
     - inout
     - drain of device A, Metal2
   * - db
     - inout
     - drain of device B, Metal2
   * - ga
     - input
     - gate of device A, Metal1 line below the row
   * - gb
     - input
     - gate of device B, Metal1 line above the row
   * - s
     - inout
     - common source and the dummies, Metal2
   * - b
     - supply
     - body, the tap ring on Metal1

Sizes
-----

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - W / L a side
     - fingers a side
     - unit order
     - area
     - wiring capacitance
   * - pair_n8
     - sg13_lv_nmos
     - 8 um / 0.5 um
     - 4
     - ABBA
     - 56.5 um2
     - 7.5 fF
   * - pair_p16
     - sg13_lv_pmos
     - 16 um / 1 um
     - 8
     - ABBAABBA
     - 150.5 um2
     - 24.7 fF

Area and wiring capacitance are the figures of the sign-off extraction. The drain buses are not matched, because da runs over the outer units and db over the inner ones.

Characterisation
----------------

The bench (benches/pair_char.sp) runs each pair at 5 uA a side, near weak inversion, where gm per unit current is highest. For the offset, each side is diode-connected and fed 5 uA, and the offset is the gate voltage of side A less that of side B. For gm, a second copy of the pair has both gates and both drains held at the voltage of side A of the first copy, and a 1 V ac source on both gates. gm is the mean of the two drain currents at 1 kHz. The nMOS pair has s and b at 0 V, and the pMOS pair at vdd.

The gm rows hold each side between 55 uS, the gm a half that the gm-cell needs for its channel noise, and 249 uS, the weak-inversion ceiling Id q / kT at 5 uA and -40 C. The offset sigma rows hold the spread over 30 fixed-seed mismatch samples at tt between 0.59 and 1.45 times the figure of the kit's mismatch model, the 99.9 % range of a sigma estimated from 30 samples. All rows are stretch rows.

The figures below come from `signoff run signoff/primitives.toml` (signoff 1.6c, verdict SIGNOFF PASS) on the tree of commit 724f224, on the sign-off extraction with wiring resistance and capacitance. The corners are tt (1.2 V, 27 C), ss (1.08 V, 85 C) and ff (1.32 V, -40 C).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit (stretch)
   * - pair_n8, gm of one side at 5 uA
     - 116.0 uS
     - 99.0 uS
     - 143.0 uS
     - 55 to 249 uS
   * - pair_p16, gm of one side at 5 uA
     - 87.7 uS
     - 76.4 uS
     - 104.8 uS
     - 55 to 249 uS
   * - pair_n8, offset sigma over 30 samples
     - 2.75 mV
     -
     -
     - 1.636 to 4.021 mV (2.773 mV calculated)
   * - pair_p16, offset sigma over 30 samples
     - 0.80 mV
     -
     -
     - 0.470 to 1.156 mV (0.797 mV calculated)

Every row is met. The offset sigma follows from the kit's threshold spread (3.9 mV um for nMOS and 2.2 mV um for pMOS over the square root of the gate area) and its current-factor spread, taken with gm/Id of each pair at tt (23.2 /V for pair_n8 and 17.5 /V for pair_p16). The nMOS pair's offset is dominated by its threshold spread. A gm-cell that needs less offset must use a longer or wider nMOS, or the pMOS pair.

Cross-check
-----------

tests/test_pair_char.py runs the bench on the schematics at every corner and compares gm three ways: the .ac reading, the model's own gm of both devices (printed from the device on the schematic), and a finite difference of the drain current over a gate step of -1 mV to +1 mV. The .ac reading must agree with the model within 1e-4 and with the difference within 1e-3. The offset sigma over seeds 1 to 30 must lie between 0.59 and 1.45 times the calculated figure. The readings below were taken from the same benches and probes at commit f878c87.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - gm by .ac
     - gm of the model
     - gm by finite difference
   * - pair_n8, tt
     - 116.095 uS
     - 116.095 uS
     - 116.099 uS
   * - pair_n8, ss
     - 99.036 uS
     - 99.036 uS
     - 99.039 uS
   * - pair_n8, ff
     - 143.121 uS
     - 143.121 uS
     - 143.127 uS
   * - pair_p16, tt
     - 87.720 uS
     - 87.720 uS
     - 87.721 uS
   * - pair_p16, ss
     - 76.391 uS
     - 76.391 uS
     - 76.392 uS
   * - pair_p16, ff
     - 104.878 uS
     - 104.878 uS
     - 104.879 uS

On the schematics at tt the offset sigma over the 30 seeds read 2.09 mV for pair_n8 against 2.77 mV calculated (0.75 times), and 0.81 mV for pair_p16 against 0.80 mV (1.01 times). The extraction draws every finger as its own device, so its samples differ from those of the schematic, and it read 2.75 mV for pair_n8.

The gm cross-check was not made against 2 Id / (Vgs - Vth), because at 5 uA the nMOS sits at threshold (Vgs 0.283 V against a threshold of 0.286 V at tt), where that formula does not hold.
