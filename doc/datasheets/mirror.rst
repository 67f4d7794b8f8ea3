Current mirror (mirror)
=======================

The mirror copies the current into iin, times its ratio M, into iout. The reference device is diode-connected (drain and gate on iin), and the output device shares its gate and source. Both are drawn in one row of two-finger units whose order is mirror-symmetric about the row's centre, with a dummy finger at each end, and the row sits in a tap ring that is the body of both devices. The layout is described in the reference manual, section Pair and mirror.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - iin
     - inout
     - reference drain and common gate, Metal1 line below the row
   * - iout
     - inout
     - output drain, Metal2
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
     - reference W / L, fingers
     - output W / L, fingers
     - unit order
     - area
     - wiring capacitance
   * - mirror_n1x1
     - sg13_lv_nmos
     - 8 um / 8 um, 4
     - 8 um / 8 um, 4
     - R O O R
     - 434.5 um2
     - 50.8 fF
   * - mirror_p1x4
     - sg13_lv_pmos
     - 4 um / 1 um, 2
     - 16 um / 1 um, 8
     - O O R O O
     - 105.4 um2
     - 13.3 fF

Area and wiring capacitance are the figures of the sign-off extraction.

The nMOS mirror was first drawn with L = 1 um. On the schematic at 2.5 uA and tt its output then read 33 % over its input with the output at vdd/2, and 13.5 % with L = 4 um. The nMOS of the kit has an output conductance in weak inversion that falls only slowly with length, so L = 8 um was chosen, at the cost of area.

Characterisation
----------------

The bench (benches/mirror_char.sp) feeds each mirror 2.5 uA and 10 uA and holds its output at vdd/2 with a source that carries 1 V of ac. The ratio error is the output current over M times the input current, less one. The output resistance is read from the ac current of the output source at 1 kHz. The nMOS mirror has s and b at 0 V, the pMOS mirror at vdd.

The ratio rows allow 5 % at vdd/2, because the gm-cell's gm follows its current about one for one, and 5 % is 0.42 dB. The output resistance rows ask for 4 V over the output current, so that a 0.2 V move of the output changes the current by 5 % at most. The ratio sigma rows hold the spread of the error at 2.5 uA over 30 fixed-seed mismatch samples at tt between 0.59 and 1.45 times the figure of the kit's mismatch model. All rows are stretch rows.

The figures below come from `signoff run signoff/primitives.toml` (signoff 1.6c, verdict SIGNOFF PASS) on the tree of commit 724f224, on the sign-off extraction with wiring resistance and capacitance, at tt (1.2 V, 27 C), ss (1.08 V, 85 C) and ff (1.32 V, -40 C).

.. list-table:: mirror_n1x1
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit (stretch)
   * - ratio error at 2.5 uA, output at vdd/2
     - +7.70 %
     - +5.32 %
     - +10.71 %
     - +-5 %
   * - ratio error at 10 uA, output at vdd/2
     - +2.34 %
     - +0.77 %
     - +4.37 %
     - +-5 %
   * - output resistance at 2.5 uA
     - 1728 kOhm
     - 1826 kOhm
     - 1576 kOhm
     - 1600 kOhm or more
   * - output resistance at 10 uA
     - 736 kOhm
     - 776 kOhm
     - 665 kOhm
     - 400 kOhm or more
   * - ratio sigma at 2.5 uA over 30 samples
     - 1.03 %
     -
     -
     - 0.585 to 1.439 % (0.992 % calculated)

.. list-table:: mirror_p1x4
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit (stretch)
   * - ratio error at 2.5 uA, output at vdd/2
     - +1.27 %
     - +0.52 %
     - +2.43 %
     - +-5 %
   * - ratio error at 10 uA, output at vdd/2
     - +0.10 %
     - -0.54 %
     - +0.92 %
     - +-5 %
   * - output resistance at 2.5 uA in, 10 uA out
     - 1333 kOhm
     - 1377 kOhm
     - 1192 kOhm
     - 400 kOhm or more
   * - output resistance at 10 uA in, 40 uA out
     - 372 kOhm
     - 347 kOhm
     - 367 kOhm
     - 100 kOhm or more
   * - ratio sigma at 2.5 uA over 30 samples
     - 1.64 %
     -
     -
     - 1.037 to 2.548 % (1.757 % calculated)

mirror_p1x4 meets every row. mirror_n1x1 misses the ratio error at 2.5 uA at every corner and the output resistance at 2.5 uA at ff, and both misses are listed in signoff/pending. At 2.5 uA the nMOS runs in weak inversion with its input at 0.31 V, so the output at vdd/2 stands 0.29 V above the input, and the output conductance is about 0.2 of the current a volt. Where the gm-cell needs a ratio within 5 % at such a current, the output must be cascoded or held near the input's voltage. The ratio sigma of mirror_n1x1 is calculated with gm/Id of 13.3 /V and that of mirror_p1x4 with 13.8 /V, both at tt on the schematic.

Cross-check
-----------

tests/test_mirror_char.py runs the bench on the schematics. With every output held at its own input's voltage, the two devices share every bias, so the reading is the drawn ratio itself, and it must lie within 0.01 %. The error at vdd/2 is then predicted from the two output resistances (at the matched output and at vdd/2, taken as a trapezoid over the voltage step) and must agree with the reading within 10 % of its logarithm, which also checks its sense: every output above its input reads high. The test also requires every output device to stand 0.1 V or more above its saturation voltage at every corner, and the ratio sigma over seeds 1 to 30 to lie between 0.59 and 1.45 times the calculated figure. The readings below were taken from the same benches and probes at commit f878c87, at tt.

.. list-table::
   :header-rows: 1

   * - cell, input current
     - error at the matched output
     - error at vdd/2
     - ln(1 + error) measured
     - ln(1 + error) predicted
   * - mirror_n1x1, 2.5 uA
     - -0.0013 %
     - +7.70 %
     - 0.0742
     - 0.0757
   * - mirror_n1x1, 10 uA
     - -0.0014 %
     - +2.34 %
     - 0.0231
     - 0.0233
   * - mirror_p1x4, 2.5 uA
     - -0.0006 %
     - +1.27 %
     - 0.0126
     - 0.0128
   * - mirror_p1x4, 10 uA
     - -0.0004 %
     - +0.09 %
     - 0.00091
     - 0.00091

The least margin over saturation was 0.37 V at tt, 0.27 V at ss and 0.47 V at ff. On the schematics at tt the ratio sigma over the 30 seeds read 0.79 % for mirror_n1x1 against 0.99 % calculated (0.80 times) and 1.93 % for mirror_p1x4 against 1.76 % (1.10 times).
