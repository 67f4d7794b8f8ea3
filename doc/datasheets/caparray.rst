Capacitor array (caparray)
==========================

Every ratio that sets the shaper's gain and bandwidth is a ratio of unit cap_cmim capacitors, so the capacitors of a half are drawn as arrays of one unit. The units of an array share one top plate (port top), and each group of units has its own bottom plate (ports bot0 and up). A code switch therefore sits between a bottom plate and vss, where it never carries the signal. The active units are placed about a common centroid inside a ring of dummy units, and the array sits in a ptap guard ring. The layout and its placement are described in the reference manual, section Capacitor array.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - top
     - TopMetal1
     - common top plate of every active unit, the signal node
   * - bot0 to bot3
     - Metal3
     - bottom plate of each group, to its code switch or to vss
   * - vss
     - Metal1
     - both plates of every dummy, and the ptap guard ring

Sizes
-----

The unit is a square cap_cmim of 8.11 um, 99.96 fF at cap_typ and 27 C. Cs of 12 units is then 1.2 pF, at which the sampled kT/C density of the ratio study (19.1 nV/rtHz at 200 kHz at the present ratios) and the 0.7 dB of gain that a 100 fF sampled load takes were worked out. A larger unit lowers the kT/C noise and the mismatch further but raises the gm, and with it the current, that 11 to 12 dB of gain needs (gm = gain x Cs x fs, about 45 uS a half at 1.2 pF). With the ratios of sizing/shaper.toml, Cs (12), each part of Cs (4 and 2), CIH (5), CH1 and CH4 (3) and the code's bits (1, 2 and 4) are whole unit counts for any unit size.

.. list-table::
   :header-rows: 1

   * - cell
     - groups (units)
     - inner grid
     - dummies
     - gap between units
     - area
   * - caparray_ch4
     - binary bits 1, 2, 4, 8
     - 3 x 5
     - 20
     - 4.80 um
     - 6465 um2
   * - caparray_cs
     - parts 4, 2, 2, 4 (Cs/3, Cs/6, Cs/6, Cs/3)
     - 3 x 4
     - 18
     - 4.80 um
     - 5556 um2

caparray_ch4 is a history capacitor with a 4-bit code, the form of the former ratios (code 5, bits 0 and 2). The present ratios draw no code on the history capacitors and put the bandwidth code under the fourth part of Cs (Ratio study, section Bandwidth code). caparray_cs is the sampling capacitor Cs, whose four parts are switched by pis1 to pis3 to draw the staircase. The area is the figure of the sign-off run below.

Characterisation
----------------

The testbench (benches/caparray_char.sp) drives top with 1 V of AC at 1 MHz and holds every other port on its own 0 V source. The current in each bottom-plate source gives the capacitance between top and that plate alone, and the current in the vss source gives the top plate's capacitance to vss. At 1 MHz the 55 mOhm series resistor of a unit moves the reading by less than 1e-15. The ratio error of a group is its capacitance per unit against the mean unit of the whole array, so a scale common to every unit cancels.

The figures below come from ``signoff run signoff/primitives.toml`` (signoff 1.6c, verdict SIGNOFF PASS) at commit e21616d, on the sign-off extraction with wiring resistance and capacitance. The corners are tt (27 C, cap_typ), ss (85 C, cap_wcs) and ff (-40 C, cap_bcs).

.. list-table:: caparray_ch4, capacitance from top
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ratio error at tt
   * - bit 0 (1 unit)
     - 102.16 fF
     - 112.05 fF
     - 92.27 fF
     - +0.61 %
   * - bit 1 (2 units)
     - 203.23 fF
     - 223.01 fF
     - 183.46 fF
     - +0.08 %
   * - bit 2 (4 units)
     - 406.00 fF
     - 445.56 fF
     - 366.46 fF
     - -0.04 %
   * - bit 3 (8 units)
     - 811.67 fF
     - 890.78 fF
     - 732.57 fF
     - -0.08 %
   * - total
     - 1523.1 fF
     - 1671.4 fF
     - 1374.8 fF
     -
   * - top to vss
     - 18.67 fF
     - 18.67 fF
     - 18.67 fF
     -

.. list-table:: caparray_cs, capacitance from top
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ratio error at tt
   * - part 0 (4 units)
     - 406.17 fF
     - 445.73 fF
     - 366.63 fF
     - +0.005 %
   * - part 1 (2 units)
     - 203.11 fF
     - 222.89 fF
     - 183.34 fF
     - +0.019 %
   * - part 2 (2 units)
     - 203.17 fF
     - 222.95 fF
     - 183.40 fF
     - +0.046 %
   * - part 3 (4 units)
     - 406.00 fF
     - 445.56 fF
     - 366.45 fF
     - -0.037 %
   * - total
     - 1218.5 fF
     - 1337.1 fF
     - 1099.8 fF
     -
   * - top to vss
     - 15.42 fF
     - 15.42 fF
     - 15.42 fF
     -

At ss and ff every ratio error lies within 0.07 % (absolute) of its figure at tt. Every group meets the binding row of the project's own budget (ratio error within 1 % at every corner). Bit 0 carries the largest error because it sits at the centre, where every neighbour's TopMetal1 strap is the top net, while the outer units of bit 3 face the dummies' TopMetal1 on vss. The wiring adds 1.5 to 2.2 fF per unit between top and the bottom plates. The top plate's capacitance to vss misses its stretch row (1 % of the array, 15 fF and 12 fF), which is listed in signoff/pending. It is wiring only, so it does not follow the capacitor corners.

Mismatch
--------

The kit draws each cap_cmim unit on its own, with a relative sigma of 0.01 / sqrt(w l) for w and l in um, which is 0.123 % for the 8.11 um unit. A group of n out of N active units then has a ratio sigma of 0.123 % x sqrt(1/n - 1/N). The schematic and the extraction both keep one device a unit, so every unit takes its own draw. The same sign-off run gave these spreads over 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - group
     - sigma of the ratio error, 30 samples
     - calculated
   * - ch4 bit 0
     - 0.102 %
     - 0.119 %
   * - ch4 bit 1
     - 0.090 %
     - 0.081 %
   * - ch4 bit 2
     - 0.047 %
     - 0.053 %
   * - ch4 bit 3
     - 0.029 %
     - 0.030 %
   * - cs part 0
     - 0.035 %
     - 0.050 %
   * - cs part 1
     - 0.087 %
     - 0.080 %
   * - cs part 2
     - 0.098 %
     - 0.080 %
   * - cs part 3
     - 0.053 %
     - 0.050 %

Each stretch row holds its sigma between 0.59 and 1.45 times the calculated figure, the 99.9 % range of a sigma estimated from 30 samples, and every group lies inside it. A sigma under that range would show units that share a draw. A ratio sigma of 0.1 % is small against the 3.3 % bandwidth sigma that the specification allows, which the shaper's own bench will measure.

Bottom plates
-------------

The bench holds every bottom plate at 0 V, so it does not read the bottom plates' own load. The sign-off extraction of the same run gives it per net pair.

.. list-table:: caparray_ch4, bottom-plate capacitance of the extraction
   :header-rows: 1

   * - net
     - to vss
     - to the other bottom plates
   * - bot0
     - 15.9 fF
     - 24.2 fF
   * - bot1
     - 7.7 fF
     - 45.4 fF
   * - bot2
     - 10.2 fF
     - 47.6 fF
   * - bot3
     - 24.9 fF
     - 26.4 fF

Most of it is the side coupling of neighbouring Metal2 tracks in the channels. A group whose code switch is open still loads top through this capacitance in series with its own. With bit 3 open and its plate floating, that is 800 fF in series with about 51 fF plus the switch's own capacitance, or about half a unit. The shaper's bandwidth code must therefore be read on the extracted block and not counted in units.

Cross-check
-----------

``samsha.capacitance`` calculates one unit from the kit's model files: C = CJ w l + 2 CJSW (w + l), with CJ the area coefficient of the corner's section of cornerCAP.lib and CJSW the fixed perimeter coefficient of the cmim_core model in capacitors_mod.lib, times the model's temperature coefficients. Only the area term follows the corner.

.. list-table::
   :header-rows: 1

   * - corner
     - calculated
     - schematic, bit 3 / 8
     - extraction, bit 3 / 8
   * - tt, 27 C
     - 99.956 fF
     - 99.956 fF
     - 101.46 fF
   * - ss, 85 C
     - 109.845 fF
     - 109.845 fF
     - 111.35 fF
   * - ff, -40 C
     - 90.069 fF
     - 90.069 fF
     - 91.57 fF

tests/test_caparray_char.py runs the testbench on the schematic at the three corners and requires every group to agree with the calculated figure within 1e-4. It also runs 30 fixed-seed mismatch samples on the schematic and holds each group's sigma to the same range as the stretch rows. The extraction reads 1.5 fF a unit more than the calculated figure, which is the wiring between top and the bottom plates.

Own layout rule
---------------

``python -m samsha.rules array`` checks the dummy ring and the common centroid on the GDS, as the reference manual describes in section Own layout rule. Both arrays pass it. The sign-off fault no_dummies deletes the dummy ring from the generator, and msb_off_centre gives the largest group the left columns of the inner grid. The rule fails caparray_ch4 under both.
