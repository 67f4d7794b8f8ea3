Bias resistor (rppd)
====================

The bias resistor is a string of straight rppd segments of one width and length in series, for bias networks and the gm-cell's gate bias. The kit's rppd PCell draws the segments and their Metal1 jumpers with its own segment option, so that no segment is bent, and a ptap ring around the string is the resistor's body. The layout is described in the reference manual, section Bias resistor.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - p
     - inout
     - first end, Metal1 pad of the first segment
   * - n
     - inout
     - second end, Metal1 pad of the last segment
   * - b
     - supply
     - body, the ptap ring on Metal1

The plan lists p and n as the ports. The ring must be tied by the level above, so it is a port too.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - cell
     - segments
     - W / L of a segment
     - area
     - wiring capacitance
   * - rppd_20k
     - 4
     - 0.5 um / 9.5 um
     - 89.6 um2
     - 6.0 fF
   * - rppd_200k
     - 20
     - 0.5 um / 19.5 um
     - 641.8 um2
     - 51.6 fF

Area and wiring capacitance are the figures of the sign-off extraction. Most of the wiring capacitance lies between the segments' contact heads and jumpers and the body.

Each segment is rsh_rppd l / (w + 0.012 um) of body, where the kit's model widens the drawn width by 6 nm twice, plus an end resistance of rzspec / w = 70 Ohm at each of its two ends. The sheet resistance is 260 Ohm per square at res_typ, 234 at res_bcs and 286 at res_wcs. The body has a temperature coefficient of 170 ppm/K (tc1) and 0.4 ppm/K2 (tc2), and the ends one of -950 ppm/K, so the coefficient of a string falls as its segments get shorter. The PCell draws a contact bar at each end of a segment, and the kit's DRC deck passes it. The Magic setting 'bar 0' concerns resistors that Magic draws, and no cell here is drawn by Magic.

Characterisation
----------------

The bench (benches/rppd_char.sp) holds each string between two sources 0.1 V apart, centred on b at 0 V, and reads the resistance from the current. A dc sweep of the temperature from 10 K under to 10 K over the corner's own gives the first-order coefficient as a central difference over the resistance at the corner.

The rows hold the resistance between 1 % under its figure at bcs and -40 C and 1 % over its figure at wcs and 85 C, and the coefficient within 10 ppm/K of the model's figures at -40 C and 85 C, which leaves room for the wiring. All rows are stretch rows.

The figures below come from `signoff run signoff/primitives.toml` (signoff 1.6c, verdict SIGNOFF PASS) on the tree of commit 724f224, on the sign-off extraction with wiring resistance and capacitance, at tt (27 C, res_typ), ss (85 C, res_wcs) and ff (-40 C, res_bcs).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit (stretch)
   * - rppd_20k resistance
     - 19.91 kOhm
     - 22.05 kOhm
     - 17.84 kOhm
     - 17.61 to 22.22 kOhm
   * - rppd_200k resistance
     - 201.10 kOhm
     - 223.21 kOhm
     - 179.74 kOhm
     - 177.7 to 225.2 kOhm
   * - rppd_20k temperature coefficient
     - 141.5 ppm/K
     - 187.3 ppm/K
     - 87.3 ppm/K
     - 73.7 to 194.7 ppm/K
   * - rppd_200k temperature coefficient
     - 155.9 ppm/K
     - 200.8 ppm/K
     - 102.5 ppm/K
     - 90.7 to 209.6 ppm/K

Every row is met. The extraction reads 0.1 % to 0.25 % more resistance than the schematic, which is the Metal1 of the jumpers and pads, and 1 to 4 ppm/K more coefficient, because the coefficient of metal is far larger than that of the body.

Cross-check
-----------

samsha.resistance reads rsh_rppd from the kit's cornerRES.lib, the rppd subcircuit's width, length and end-resistance expressions from resistors_mod.lib and the model's coefficients and nominal temperature from the r3_cmc model card and source, never retyped, and calculates the resistance and coefficient of a segment from them. tests/test_rppd_char.py runs the bench on the schematics at every corner and requires the resistance within 1e-5 of the hand figure, at the corner's temperature and at 10 K either side, and the coefficient within 0.1 ppm/K. The readings below were taken from the same bench at commit f878c87.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - resistance read
     - resistance calculated
     - coefficient read
     - coefficient calculated
   * - rppd_20k, tt
     - 19.85688 kOhm
     - 19.85687 kOhm
     - 138.414 ppm/K
     - 138.414 ppm/K
   * - rppd_20k, ss
     - 21.99356 kOhm
     - 21.99356 kOhm
     - 184.664 ppm/K
     - 184.664 ppm/K
   * - rppd_20k, ff
     - 17.79620 kOhm
     - 17.79620 kOhm
     - 83.700 ppm/K
     - 83.700 ppm/K
   * - rppd_200k, tt
     - 200.8469 kOhm
     - 200.8469 kOhm
     - 154.386 ppm/K
     - 154.386 ppm/K
   * - rppd_200k, ss
     - 222.9384 kOhm
     - 222.9384 kOhm
     - 199.531 ppm/K
     - 199.531 ppm/K
   * - rppd_200k, ff
     - 179.5103 kOhm
     - 179.5103 kOhm
     - 100.760 ppm/K
     - 100.760 ppm/K

The hand model is also held against the PCell technology file's own rppd figures (sheet resistance, width offset, end resistance and coefficients) by the same tests.
