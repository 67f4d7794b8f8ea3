Capacitor array (caparray)
==========================

Every ratio that sets the shaper's gain and bandwidth is a ratio of unit cap_cmim capacitors, so the capacitors of a half are drawn as arrays of one unit. In most arrays the units share one top plate (port top), and each group of units has its own bottom plate (ports bot0 and up). A code switch therefore sits between a bottom plate and vss, where it never carries the signal. The incremental capacitors are switched at the top plate instead, so in caparray_cih each group has its own top plate (ports top0 to top2) and all groups share one bottom plate (port bot). The active units are placed about a common centroid inside a ring of dummy units, and the array sits in a ptap guard ring. The layout and its placement are described in the reference manual, section Capacitor array.

Ports
-----

.. list-table:: bottom-switched arrays (caparray_bin4, caparray_cs, caparray_ch1, caparray_ch4)
   :header-rows: 1

   * - port
     - layer
     - description
   * - top
     - TopMetal1
     - common top plate of every active unit, the signal node
   * - bot0 to botK
     - Metal3
     - bottom plate of each group, to its code switch or to vss
   * - vss
     - Metal1
     - both plates of every dummy, and the ptap guard ring

.. list-table:: top-switched array (caparray_cih)
   :header-rows: 1

   * - port
     - layer
     - description
   * - top0 to top2
     - Metal3
     - top plate of each group, to its own switch
   * - bot
     - Metal4
     - common bottom plate of every active unit
   * - vss
     - Metal1
     - both plates of every dummy, and the ptap guard ring

Sizes
-----

The unit is a square cap_cmim of 8.11 um, 99.96 fF at cap_typ and 27 C. Cs of 12 units is then 1.2 pF, at which the sampled kT/C density of the ratio study (19.1 nV/rtHz at 200 kHz at the present ratios) and the 0.7 dB of gain that a 100 fF sampled load takes were worked out. A larger unit lowers the kT/C noise and the mismatch further but raises the gm, and with it the current, that 11 to 12 dB of gain needs (gm = gain x Cs x fs, about 45 uS a half at 1.2 pF).

The groups of the shaper's arrays are not written in sizing/primitives.toml. Its entries name the capacitor (key shaper), and ``samsha.sizing`` takes the counts from sizing/shaper.toml, so a change of the ratios changes the drawn arrays, their schematics and their ports together. caparray_cs holds the bandwidth code's bits first and then the three switched parts of Cs (cs_parts[0] to cs_parts[2]). A bit k holds scale x 2^k units, where scale is cs_parts[3] over the nominal code, and the sizing is refused when that is not a whole number. The code must be the whole fourth part of Cs (code target part4 with no fixed part). caparray_ch1 and caparray_ch4 are one group each ([units] ch1 and ch4), and caparray_cih holds the three incremental capacitors of one history capacitor ([units] cih each). caparray_bin4 is the former 4-bit history array, kept as a library size.

.. list-table::
   :header-rows: 1

   * - cell
     - groups (units)
     - inner grid
     - dummies
     - gap between units
     - area
   * - caparray_bin4
     - binary bits 1, 2, 4, 8
     - 3 x 5
     - 20
     - 4.80 um
     - 6465 um2
   * - caparray_cs
     - code bits 1, 2, 4, then parts 4, 2, 2 (on pis1 to pis3)
     - 3 x 5
     - 20
     - 6.60 um
     - 8170 um2
   * - caparray_ch1
     - 3
     - 1 x 3
     - 12
     - 4.68 um
     - 2710 um2
   * - caparray_ch4
     - 3
     - 1 x 3
     - 12
     - 4.68 um
     - 2710 um2
   * - caparray_cih
     - 5, 5, 5 on top0 to top2
     - 3 x 5
     - 20
     - 4.68 um
     - 6371 um2

The gap grows with the number of switched nets, because every channel holds one track of each. The code of caparray_cs is 4 at the nominal bandwidth, so bit 2 is closed and bits 0 and 1 are open. The area is the figure of the sign-off run below.

Characterisation
----------------

The testbench (benches/caparray_char.sp) drives a top plate with 1 V of AC at 1 MHz and holds every other port on its own 0 V source. The current in each bottom-plate source gives the capacitance between the driven top plate and that plate alone, and the current in the vss source gives the top plate's capacitance to vss. The three top plates of caparray_cih are driven one at a time in three AC runs (ngspice alter on the source's AC magnitude), and each run reads its top plate against the shared bottom plate and against vss. At 1 MHz the 55 mOhm series resistor of a unit moves the reading by less than 1e-15. The ratio error of a group is its capacitance per unit against the mean unit of the whole array, so a scale common to every unit cancels. caparray_ch1 and caparray_ch4 hold one group, which has no ratio within the array.

The figures below come from ``signoff run signoff/primitives.toml`` (signoff 1.6c, verdict SIGNOFF PASS) on the working tree of commit ac63106 with the arrays of this page, on the sign-off extraction with wiring resistance and capacitance. The corners are tt (27 C, cap_typ), ss (85 C, cap_wcs) and ff (-40 C, cap_bcs).

.. list-table:: caparray_bin4, capacitance from top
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
     - +0.077 %
   * - bit 2 (4 units)
     - 406.00 fF
     - 445.56 fF
     - 366.46 fF
     - -0.036 %
   * - bit 3 (8 units)
     - 811.67 fF
     - 890.78 fF
     - 732.57 fF
     - -0.078 %
   * - total
     - 1523.1 fF
     - 1671.4 fF
     - 1374.8 fF
     - -
   * - top to vss
     - 18.67 fF
     - 18.67 fF
     - 18.67 fF
     - -

.. list-table:: caparray_cs, capacitance from top
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ratio error at tt
   * - code bit 0 (1 unit)
     - 102.39 fF
     - 112.28 fF
     - 92.51 fF
     - +0.66 %
   * - code bit 1 (2 units)
     - 203.47 fF
     - 223.25 fF
     - 183.70 fF
     - +0.015 %
   * - code bit 2 (4 units)
     - 406.35 fF
     - 445.91 fF
     - 366.80 fF
     - -0.13 %
   * - part 0, pis1 (4 units)
     - 406.31 fF
     - 445.87 fF
     - 366.76 fF
     - -0.14 %
   * - part 1, pis2 (2 units)
     - 203.37 fF
     - 223.15 fF
     - 183.59 fF
     - -0.035 %
   * - part 2, pis3 (2 units)
     - 203.90 fF
     - 223.68 fF
     - 184.12 fF
     - +0.23 %
   * - total
     - 1525.8 fF
     - 1674.1 fF
     - 1377.5 fF
     - -
   * - top to vss
     - 23.18 fF
     - 23.18 fF
     - 23.18 fF
     - -

.. list-table:: caparray_ch1 and caparray_ch4, capacitance from top
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ch1, top to bot0 (3 units)
     - 304.1 fF
     - 333.8 fF
     - 274.4 fF
   * - ch1, top to vss
     - 8.13 fF
     - 8.13 fF
     - 8.13 fF
   * - ch4, top to bot0 (3 units)
     - 304.1 fF
     - 333.8 fF
     - 274.4 fF
   * - ch4, top to vss
     - 8.13 fF
     - 8.13 fF
     - 8.13 fF

.. list-table:: caparray_cih, capacitance from each top plate
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - ratio error at tt
   * - top0 to bot (5 units)
     - 509.74 fF
     - 559.18 fF
     - 460.30 fF
     - +0.076 %
   * - top1 to bot (5 units)
     - 508.68 fF
     - 558.13 fF
     - 459.25 fF
     - -0.13 %
   * - top2 to bot (5 units)
     - 509.62 fF
     - 559.07 fF
     - 460.19 fF
     - +0.054 %
   * - total
     - 1528.0 fF
     - 1676.4 fF
     - 1379.7 fF
     - -
   * - top0 to vss
     - 20.67 fF
     - 20.67 fF
     - 20.67 fF
     - -
   * - top1 to vss
     - 9.75 fF
     - 9.75 fF
     - 9.75 fF
     - -
   * - top2 to vss
     - 19.91 fF
     - 19.91 fF
     - 19.91 fF
     - -

At ss and ff every ratio error lies within 0.08 % (absolute) of its figure at tt. Every group meets the binding row of the project's own budget (ratio error within 1 % at every corner). In caparray_bin4 and caparray_cs the 1-unit bit carries the largest error because it sits at the centre, where every neighbour's TopMetal1 strap is the top net, while the outer units face the dummies' TopMetal1 on vss. The wiring adds 1.4 to 2.4 fF per unit between top and the bottom plates. In caparray_cih the top plates' tracks cross the same bottom-plate links in every channel, and the three groups lie within 0.21 % of each other.

The top plate's capacitance to vss misses its stretch row (1 % of the capacitance on that node) in every array. It is wiring only, so it does not follow the capacitor corners. In caparray_cih it differs between the groups: top0 and top2 read about 20 fF and top1 about 10 fF, because the buses of top0 and top2 are the outer ones of the bus stack and face the dummy ring and the guard ring. Where the shared bottom plate is tied to vss, as in the shaper, this is about 2 % of a 500 fF group between top1 and the others.

Mismatch
--------

The kit draws each cap_cmim unit on its own, with a relative sigma of 0.01 / sqrt(w l) for w and l in um, which is 0.123 % for the 8.11 um unit. A group of n out of N active units then has a ratio sigma of 0.123 % x sqrt(1/n - 1/N). The schematic and the extraction both keep one device a unit, so every unit takes its own draw. The three AC runs of caparray_cih share one sample, so its ratio takes all three groups from the same draw. The same sign-off run gave these spreads over 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - group
     - sigma of the ratio error, 30 samples
     - calculated
   * - bin4 bit 0
     - 0.102 %
     - 0.119 %
   * - bin4 bit 1
     - 0.090 %
     - 0.081 %
   * - bin4 bit 2
     - 0.046 %
     - 0.053 %
   * - bin4 bit 3
     - 0.029 %
     - 0.030 %
   * - cs code bit 0
     - 0.093 %
     - 0.119 %
   * - cs code bit 1
     - 0.088 %
     - 0.081 %
   * - cs code bit 2
     - 0.047 %
     - 0.053 %
   * - cs part 0
     - 0.053 %
     - 0.053 %
   * - cs part 1
     - 0.092 %
     - 0.081 %
   * - cs part 2
     - 0.074 %
     - 0.081 %
   * - cih top0
     - 0.045 %
     - 0.045 %
   * - cih top1
     - 0.040 %
     - 0.045 %
   * - cih top2
     - 0.036 %
     - 0.045 %

Each stretch row holds its sigma between 0.59 and 1.45 times the calculated figure, the 99.9 % range of a sigma estimated from 30 samples, and every group lies inside it. A sigma under that range would show units that share a draw. A ratio sigma of 0.1 % is small against the 3.3 % bandwidth sigma that the specification allows, which the shaper's own bench will measure.

Wiring between plates
---------------------

The bench holds every bottom plate at 0 V, so it does not read the bottom plates' own load. The sign-off extraction gives it per net pair. The figures are those of caparray_bin4, whose layout is the former caparray_ch4 unchanged.

.. list-table:: caparray_bin4, bottom-plate capacitance of the extraction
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

The top plates of caparray_cih also couple to each other, because their tracks run side by side in every channel and their buses lie in one stack. The sign-off extraction of the same run gives the wiring per net pair.

.. list-table:: caparray_cih, wiring capacitance of the extraction
   :header-rows: 1

   * - net
     - to bot
     - to vss
     - to top0
     - to top1
     - to top2
   * - top0
     - 9.96 fF
     - 20.67 fF
     - -
     - 24.78 fF
     - 2.56 fF
   * - top1
     - 8.90 fF
     - 9.75 fF
     - 24.78 fF
     - -
     - 26.09 fF
   * - top2
     - 9.85 fF
     - 19.91 fF
     - 2.56 fF
     - 26.09 fF
     - -

The bottom plate reads 22.5 fF to vss. A top plate whose switch is open follows its neighbours through about 25 fF, or 5 % of a group, so the shaper's incremental capacitors must be read on the extracted block.

Cross-check
-----------

``samsha.capacitance`` calculates one unit from the kit's model files: C = CJ w l + 2 CJSW (w + l), with CJ the area coefficient of the corner's section of cornerCAP.lib and CJSW the fixed perimeter coefficient of the cmim_core model in capacitors_mod.lib, times the model's temperature coefficients. Only the area term follows the corner.

.. list-table::
   :header-rows: 1

   * - corner
     - calculated
     - schematic, bin4 bit 3 / 8
     - extraction, bin4 bit 3 / 8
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

``python -m samsha.rules array`` checks the dummy ring and the common centroid on the GDS, as the reference manual describes in section Own layout rule. It groups the units of caparray_cih by their top plates, because they share one bottom plate. Every array passes it. The sign-off fault no_dummies deletes the dummy ring from the generator, and msb_off_centre gives the largest group the left columns of the inner grid. The rule fails caparray_bin4 under both. The fault cih_group_off_centre gives top1 the left columns of caparray_cih, and the rule fails it, naming top1.
