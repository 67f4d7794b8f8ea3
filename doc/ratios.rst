Ratio study
===========

The shaper's capacitor ratios and its bandwidth code come from the exact charge model of the phase schedule (Proof study, section Exact charge model), run over a grid of ratios with the capacitance that the switches add to every node. ``make ratios`` (``python -m samsha.ratios``) runs the study and writes the tables and the plot below, the comparison of the conventional filter in the Proof study page, and sizing/shaper.toml. Every figure on this page comes from the run of that command at commit c5c6608, in 8 min 18 s on seven cores.

Switch capacitance
------------------

A switch adds the capacitance of its open side to each node that it touches. A history node carries four switch sides (its phase switch and three incremental switches), an incremental node one, the bus eight (four phase switches, the reset and three part switches) and each switched part of Cs one. The bandwidth code adds one small side a bit on the bus. The side of each device was read on the kit's models at tt with both terminals at vdd/2 and the gate off, from the imaginary current of a 1 MHz ac source (benches/ratios/switch_side.sp.j2).

.. csv-table::
   :file: ratios/sides.csv
   :header-rows: 1

The study takes the single-finger 8 um / 16 um gate of the transistor-level probe in the kit notes as its reference switch, so that a history node with no drawn capacitor holds about 0.75 units. The same model with those sides reads the probe's ratios within 0.6 dB of the probe at 3 MHz (table of points below, against 35.4 dB and 42.7 dB in the kit notes), where the model without them was 2.1 and 6.0 dB off. The 8 um side was read again from the charge that a 10 mV ramp draws, and the two readings agree within 0.1 %.

Sweep
-----

At Cs of 12 units in parts of 4, 2, 2 and 4, the sweep runs CH1 over 0 to 15 units, CH2 and CH3 together over 0 to 8 units, CH4 over 0 to 12 units and CIH over 2 to 6 units. A CH of 0 units leaves only the switch capacitance on its node. Cs of 10, 11, 13 and 14 units was run on a coarser grid with the parts in the same shares. Every bandwidth is read against the gain at 50 kHz, and the gain and the CH1 swing are given over gm/(Cs fs) at 12 units, which is the gm that the gm-cell's reference sets. CH1's swing is given at the read instant and as its peak within the period for a 50 kHz input, because the gm-cell drives CH1 for the whole period. The kT/C column is the input-referred density at 200 kHz for the gm that gives 11.5 dB over gm/(Cs fs) (45 uS a half), without the gm-cell's own noise. sweep.csv keeps the rows at Cs of 12 units between 440 and 490 kHz.

.. csv-table:: Most attenuation in the window for each Cs and CIH
   :file: ratios/best.csv
   :header-rows: 1

.. image:: ratios/attenuation.png

Each CIH sets a band of attenuation against bandwidth, and within the band CH1, CH2 to CH4 and Cs trade bandwidth for attenuation along one curve. Within the limits and the window, each unit of CIH from 2 to 5 units adds 1.2 to 3.0 dB at 3 MHz. With CIH of 6 units, no point reaches 450 kHz with CH1's peak under 1.7 and kT/C under 20 nV/rtHz.

Two limits shape the choice besides the bandwidth. CH1 integrates the gm-cell's current in every sub-phase, and in the first sub-phase of each main phase it stands alone, so its own capacitance sets the gm-cell's swing. The gm-cell was sized for a CH1 swing of 1.7 times gm/(Cs fs), so no point above that peak is taken. CH4 is the output. With no drawn CH4 the node holds only its switch capacitance (about 75 fF) when the last incremental switch opens before the read, and the kT/C that this freezes reaches the output unfiltered. The input-referred kT/C is then about 37 nV/rtHz (table of points), against 16.6 nV/rtHz at the former ratios and the noise row's 20 nV/rtHz, so no point above 20 nV/rtHz of kT/C alone is taken. CH2 and CH3 are read only through CH4, and their own kT/C is filtered before it reaches the output.

Choice
------

The point of most attenuation at 3 MHz is taken between 450 and 480 kHz, the range that the plan leaves for the bandwidth that extraction adds, with CH1's peak and the kT/C under their limits. The model with switch capacitance read 0.3 to 0.6 dB more than the transistor-level probe, so points within 0.25 dB of the most attenuation count as equal, and among them the one with the least CH1 peak is taken. In the window the CIH of 5 units gives 42.2 to 43.0 dB. The points above 42.45 dB have a CH1 of 0 or 1 unit and peak CH1 at 1.64 to 2.20 gm/(Cs fs), and the best of them under the peak limit reads 42.50 dB with a peak of 1.64.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - reason
   * - Cs
     - 12, in parts of 4, 2, 2 and 4
     - whole units for every part; Cs of 10, 11 and 13 units give 1.1 to 2.5 dB less within the limits, and 14 units has no point within them
   * - CIH1 to CIH3 of every history capacitor
     - 5
     - 5.1 dB more at 3 MHz than 3 units at equal bandwidth
   * - CH1
     - 3
     - CH1 peaks at 1.38 gm/(Cs fs), against 1.47 at the former ratios with the same switches
   * - CH2 and CH3
     - none drawn
     - the node holds its four switch sides, about 0.75 units
   * - CH4
     - 3
     - the output's kT/C
   * - fourth part of Cs
     - 4, as the bandwidth code's bits of 1, 2 and 4 units at code 4
     - re-centring in both directions

At the nominal code, with the code's switches on the bus, the model gives 456.4 kHz, 42.30 dB at 3 MHz, 57.40 dB at 4.9 MHz, 40.52 dB of alias rejection at fs + 100 kHz, 19.1 nV/rtHz of kT/C and a CH1 peak of 1.37. Against the attenuation row of 30 dB this is 12.3 dB of margin, and 2.3 dB over the plan's goal of 40 dB, where the former ratios leave 5.7 dB with the same switches. A half holds 78 units at the nominal code and 81 drawn units with the whole code. The gain at 50 kHz is 1.45 dB under gm/(Cs fs) at 12 units, because the switch capacitance on the bus and on the parts (2.1 units) is emptied by the reset with Cs and acts as part of it. The former ratios lose the same 1.41 dB with these switches, so the loss belongs to the switch size and not to the ratios, and the gain row must be held with it at ss. With the sampled output load of the shaper page (about 0.7 dB for 100 fF) as well, 11 dB needs about 55 uS a half (Design review, section Review of the ratios, V3).

The review of these ratios (Design review, section Review of the ratios) found that the larger CIH makes the slowest settling window 19 % slower, and that the reference switch's own distortion at ss misses its share of the thd budget (V1 and V2). Both fall to the switch of the shaper schematic, which must be chosen and checked on these ratios.

.. csv-table:: Points of the former plan, of the review and of the probe, and the chosen ratios
   :file: ratios/points.csv
   :header-rows: 1

Bandwidth code
--------------

The code's bits of 1, 2 and 4 units make up the fourth part of Cs, the part that is always connected. At the nominal code 4 the parts stand at 4, 2, 2 and 4 units, as the staircase needs, and every other code changes the fourth part only. As connected, the staircase does not shape the charge-collection window (Proof study, section Staircase of the sampling capacitor), and the alias rejection stays between 40.50 and 40.53 dB over the whole code. Each bit has two switches, so the code holds 12 transistors in the block. The plan's code on every history capacitor held 64, and a code on CH4 alone moves the bandwidth by only 5.5 % down and 4.5 % up.

The code moves the bandwidth from 349.6 kHz at code 0, where the fourth part is empty, to 527.9 kHz at code 7, 23.4 % down and 15.7 % up from nominal, in steps of 8.0 % at most. The codes row (stretch, 200 kHz to 1 MHz) is not covered. Because the code changes Cs, it moves the gain with the bandwidth, from +1.41 dB at code 0 to -3.12 dB at code 7 against gm/(Cs fs) at 12 units. A code that raises the bandwidth therefore costs gain, and the attenuation at code 7 is 36.6 dB.

.. csv-table::
   :file: ratios/code_summary.csv
   :header-rows: 1

.. csv-table:: Every setting of each code
   :file: ratios/codes.csv
   :header-rows: 1

Wiring of 10 or 20 fF on every node moves the nominal by only 0.3 % and 0.6 %, because the wiring on the bus and the parts raises the bandwidth as Cs does and the wiring on the history nodes lowers it. The switch size moves it more. With tg_n4p8 switches the nominal reads 443.8 kHz and stays the nearest code, and with single-finger 16 um / 32 um gates it reads 475.1 kHz, which code 3 brings to 452.4 kHz.

.. csv-table::
   :file: ratios/recentring.csv
   :header-rows: 1

Least history capacitance
-------------------------

CH2 and CH3 hold no drawn capacitor, and their nodes carry only the capacitance of their four switches, about 75 fF with the reference switch. This is the least history capacitance that the study keeps. Between sub-phases the node holds nothing but that capacitance, so the charge that a switch injects on opening lands on 75 fF instead of several hundred. The tg_n12p24 datasheet gives 2.5 to 3.4 fC for a 12 um / 24 um gate, which would move such a node by 33 to 45 mV at each edge, and the pedestal and its change with the signal are what matter for the offset and the thd row. CH4 could not follow them to zero because of its kT/C, and CH1 because of the gm-cell's swing.

Before the shaper schematic is signed off, a transistor-level bench of one half must be run with the drawn switches and their drivers, at ss and ff, that reads the step on CH2 and CH3 at every pih and ph edge for three DC input levels across the output swing. The step's change over the swing sets the distortion that the node adds, and it must stay under the switches' share of the thd budget (-64 dBc). Where it does not, CH2 and CH3 take 1 unit each. In the window this keeps 42.2 dB only with a CH1 of 1 unit (peak 1.64), and with CH1's peak near the chosen one it falls to CIH of 4 units and 39.3 dB (sweep.csv).

Capacitor arrays
----------------

The incremental capacitors of one history capacitor are three groups of 5 units. They are placed in a 3 x 5 grid in which every group's centroid is exactly the grid's centre, for example (groups A, B and C, rows from top):

.. code-block:: text

   A A B C B
   C B C A C
   B C A B A

Cs with its code is 15 units (parts of 4, 2 and 2 units and bits of 1, 2 and 4 units), placed by ``samsha.centroid`` in a 3 x 5 grid with the 1-unit bit in the centre cell and every other group in mirrored pairs. CH1 and CH4 (3 units each) are their own arrays. Each array has its ring of dummy units. ``samsha.centroid.plan`` cannot place three odd groups, so the layout of the history arrays needs its own plan, and none is drawn yet.

Ideal-switch testbench at the chosen ratios
-------------------------------------------

The ideal-switch shaper testbench of the Proof study was run at the chosen ratios, with the switch capacitance of every node as an ideal capacitor and without the code switches. It agrees with the model within 0.0004 dB up to 1 MHz and 0.002 dB at 3 MHz. Its DC gain is 1.379 dB under gm/(Cs fs), where the sampled capacitance of Cs, the bus and the parts (14.07 units) gives 1.379 dB by hand. Run with a DC input, it reads CH1's peak within the period within 0.1 % of the model's, and the switch side reads the same from the ac and the ramp within 0.1 %.

.. csv-table::
   :file: ratios/bench.csv
   :header-rows: 1
