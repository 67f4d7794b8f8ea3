Shaper
======

The shaper is the fourth-order (N = 5) charge-sharing IIR low-pass filter of A Charge-Sharing IIR Filter With Linear Interpolation and High Stopband Rejection, clocked at fs = 10 MHz and fed by a pseudo-differential ac-coupled inverter gm-cell. Its schematic, cells/shaper.spice, is written by ``python -m samsha.netlist --sizing shaper_cell`` from three sizing files: the capacitor ratios and the bandwidth code of sizing/shaper.toml, the switches and drivers of sizing/shaper_cell.toml, and the gm-cell of sizing/gmcell.toml. It instantiates the cells that the layout will draw, and the layout is not drawn yet. The block's sign-off benches are not built yet either, so every row of the specification stands in signoff/pending.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - kind
     - description
   * - inp, inn
     - analog input
     - ac-coupled, 200 mVpp differential full scale
   * - outp, outn
     - analog output
     - top plates of CH4, read once a period after ph5 falls; rated for a static 100 fF and a sampled 100 fF on each output that takes the output in ph5 and is reset to the common mode in ph1; a load that samples after ph5 falls lowers the gain under the 9 dB row
   * - vdd, vss
     - supply
     - 1.2 V nominal
   * - ph1 to ph5
     - phase input
     - main phases
   * - pis1 to pis3
     - phase input
     - Cs part enables, high where the part is joined to the bus
   * - pih1 to pih3
     - phase input
     - incremental capacitor enables
   * - code0 to code2
     - static input
     - bandwidth code, bits of 1, 2 and 4 units under the fourth part of Cs, nominal code 4 (code2 high)
   * - start
     - digital input
     - high for the first 1.0 us after power-up (the start S), counted from the start of a supply ramp of 0.2 us; a slower ramp adds its excess length, and a start that ends before the ramp does leaves the gm-cell's gates off their lines

The phase inputs take CMOS levels from ngspice sources rendered from ``samsha.schedule``. The block's drivers make the gate signals from them, so the drivers' current is part of the supply current.

Schematic
---------

Each half holds one caparray_cs, one caparray_ch1, one caparray_ch4 and four caparray_cih, with the switches between them. caparray_cs carries the three switched parts of Cs (4, 2 and 2 units) and the three code bits (1, 2 and 4 units) on one common top plate, the bus. caparray_cih holds the three incremental capacitors of one history capacitor, 5 units each, each on its own top plate over a common bottom plate on vss. CH2 and CH3 have no drawn capacitor, as the ratio study chose. All arrays take their unit counts from sizing/shaper.toml, so a patch of the Cs parts there changes what is drawn (the capacitor array datasheet).

.. list-table::
   :header-rows: 1

   * - switch
     - between
     - cell
     - reason
   * - ph1
     - bus and CH1
     - tg_n36p72 (6 fingers)
     - the slowest window of the settling bench at ss, pih1 on CH1 with pis2 opening inside it, reads 7.4 time constants; tg_n30p60 read 6.9
   * - ph2 to ph4
     - bus and CH2 to CH4
     - tg_n20p40 (4 fingers)
     - 8.4 time constants or more at ss in every window of phases 2 to 4 that begins as a switch closes
   * - ph5
     - bus and vcm
     - tg_n20p40
     - the reset window is 19 ns long and settles for 12.0 time constants at ss
   * - pih1 to pih3 of CH1
     - CH1 and each CIH
     - tg_n24p48 (4 fingers)
     - the incremental capacitors of CH1 share with CH1 and the bus through two gates in phase 1
   * - pih1 to pih3 of CH2 to CH4
     - each CH and its CIH
     - tg_n20p40
     - the window of pih1 on CH2 in phase 2 carries the largest spread (150 mV) and reads 8.4 time constants
   * - pis1 to pis3
     - bottom plate of each part and vss
     - one nMOS of 4 um
     - the gate has the whole supply, so 4 um settles the part in a fraction of the window, and a smaller device injects less charge when the part opens
   * - code bits
     - bottom plate and vss, bottom plate and bus
     - nMOS of 8 um, pMOS of 1 um (code_bit)
     - the nMOS carries the bit's sharing current while the bit is on; the pMOS only holds an open bit on the bus

Every pMOS finger is 12 um wide or less, because the kit's pMOS conducts less per um beyond that at mid-rail (the transmission gate datasheet, section Finger width). In the settling runs that chose the sizes (not kept), a 2-finger 32 um / 64 um gate therefore settled more slowly than a 16 um / 32 um one. The layout generator draws a gate with an even finger count of 2 or more, so no switch of the shaper has a single finger.

The parts of Cs are switched at their bottom plates, where the nMOS gate has the whole supply, and the bus stays one node. A part that is opened in the staircase keeps its charge because its bottom plate floats. The plate then follows the bus for 12 ns at most, by the bus's movement in that time. The history and incremental capacitors are switched at their top plates by transmission gates, because a bottom plate that floated for a whole phase would follow its top plate below vss (T2 of the design review).

Open code bits
~~~~~~~~~~~~~~

A code bit (the code_bit cell) ties its bottom plate to vss through an nMOS while its code input is high. While it is low, a pMOS joins the bottom plate to the bus, so the open bit carries no charge and its bottom plate follows the bus instead of floating. The open-bit bench (benches/shaper_openbit.sp) holds every bit open with CH1 joined to the bus and swings the bus by 0.25 V at 100 kHz, the CH1 peak at full scale, with a 0.1 V jump every 10 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - ff
   * - lowest bottom plate
     - 243 mV
     - 362 mV
   * - highest bottom plate
     - 840 mV
     - 960 mV
   * - largest voltage across an open bit
     - 8.6 mV
     - 8.0 mV
   * - charge that it stands for (bit units times 100 fF times that voltage)
     - 1.15 fC
     - 0.89 fC

The bottom plates stay 243 mV or more above vss, so no junction or channel of the off nMOS conducts in reverse. The few millivolts across an open bit come from the bus's jumps, which the 1 um pMOS passes on to the bottom plate with a delay. The figures are from ``make shaper-parts`` on commit a59a4c7.

Start and preset
~~~~~~~~~~~~~~~~

While start is high the drivers of ph2 to ph5 hold their gates on, so the bus and CH2 to CH4 sit on vcm through the reset switch for the whole of start. ph1 keeps its clock, so CH1 shares with the preset bus once a period and the gm-cell's outputs are not held. The incremental capacitors keep their clocks and so are preset with their history capacitors. The gm-cell keeps its own ph2 and ph4, made by two inverters from the phase inputs, because its reference would short its switched resistor if both were held on. Every bench of the block raises start at time zero from a cold start and never uses .ic. The benches of the switch network alone (settling, open bits, history nodes) hold no gm-cell and keep start low.

Drivers
~~~~~~~

One driver a phase signal makes the gate signals of both halves. The driver of ph1, pih1 to pih3 and pis1 to pis3 is two inverters in series, the first making enb and the second en. The drivers of ph2 to ph5 replace the first inverter by a NOR gate of the phase and start. Each stage has an eighth of the nMOS width that its signal switches in both halves as its nMOS, and a pMOS twice as wide.

.. list-table::
   :header-rows: 1

   * - driver
     - signals
     - first stage (nMOS / pMOS)
     - second stage (nMOS / pMOS)
   * - driver_history
     - ph1
     - 9 um / 18 um
     - 9 um / 18 um
   * - driver_preset
     - ph2 to ph5
     - NOR, 5 um / 20 um
     - 5 um / 10 um
   * - driver_incremental
     - pih1 to pih3
     - 21 um / 42 um
     - 21 um / 42 um
   * - driver_part
     - pis1 to pis3
     - 1 um / 2 um
     - 1 um / 2 um

Transistor count
~~~~~~~~~~~~~~~~

``samsha.shaper.inventory`` counts the flattened schematic. The extraction writes every finger as its own device.

.. list-table::
   :header-rows: 1

   * - kind
     - transistors
     - fingers
   * - signal switches (34 gates and 6 part switches)
     - 74
     - 286
   * - code switches
     - 12
     - 12
   * - drivers (11 drivers, the start inverter and the gm-cell's two clock inverters)
     - 58
     - 58
   * - gm-cell
     - 53
     - 103
   * - block
     - 197
     - 459

The block also holds 5 rppd bodies in the gm-cell and 117 nodes between devices.

Capacitor ratios
----------------

The ratios come from the exact charge model of the phase schedule with the capacitance that the switches add to every node, and ``make ratios`` writes them to sizing/shaper.toml. The Ratio study page gives the sweep, the limits of the choice and the code.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - reason
   * - Cs
     - 12, in parts of 4, 2, 2 and 4 on pis1, pis2, pis3 and always connected
     - whole units for every part
   * - CIH1 to CIH3 of each history capacitor
     - 5, on pih1 to pih3
     - 5.1 dB more attenuation at 3 MHz than 3 units at equal bandwidth
   * - CH1
     - 3
     - holds the gm-cell's swing to 1.38 gm/(Cs fs) within the period
   * - CH2 and CH3
     - none drawn
     - with the ratio study's reference switch their switches alone give the node about 0.75 units, and the attenuation is highest without more
   * - CH4
     - 3
     - without it the kT/C of the output node doubles the input-referred kT/C
   * - bandwidth code
     - bits of 1, 2 and 4 units that form the fourth part of Cs, code 4 nominal
     - one array a half and 12 transistors in the block, 23.4 % down and 15.7 % up in steps of 8.0 % at most

At the nominal code, with the switch capacitance of a single-finger 8 um / 16 um transmission gate on every node, the model gives 456.4 kHz against the gain at 50 kHz, 42.3 dB at 3 MHz, 57.4 dB at 4.9 MHz, 40.5 dB of alias rejection at fs + 100 kHz and 19.1 nV/rtHz of input-referred kT/C at 200 kHz. The switch capacitance on the bus and the parts acts as part of Cs and lowers the gain by 1.45 dB. The code re-centres the bandwidth after extraction in both directions, from 349.6 kHz to 527.9 kHz, and moves the gain by +1.41 dB to -3.12 dB with it. The transistor-level tf bench, which is not built yet, will read the bandwidth against the gain at 50 kHz, because the ac-coupled input has no gain at DC.

gm-cell load
------------

The gm-cell drives CH1 for the whole period, while Cs loads it only in phase 1, so CH1 swings more than the output. Its peak within the period is 1.38 times gm/(Cs fs) at the ratios above with the reference switch, and the review of the shaper schematic read 1.72 times the output in its own model. The gm-cell is therefore measured on the real CH1 of both halves, and its headroom and distortion are read at the peak CH1 voltage. Its real-load benches instantiate cells/shaper_load.spice, the block as drawn less its gm-cell (both halves, the phase drivers and the nominal code), with the output load of the ports table. The gm-cell datasheet gives their figures.

Settling at ss
--------------

The settling bench (benches/shaper_settle.sp) runs one half behind the block's own drivers (the shaper_network cell, which the layout does not draw) at ss, 1.08 V and 85 C, for 0.6 us with a largest step of 20 ps and a relative tolerance of 1e-5. A current into CH1 only while CH1 is joined to nothing, in the first sub-phase of phases 2 to 5, gives every node its own level without flowing through a closed switch during any window. ``samsha.settling`` splits every period into windows: a window starts at an edge and ends where the group of nodes that it joins splits. Its residual is the largest difference between two nodes of the group just before the split, over the largest difference in the first 0.5 ns after the edge, and windows whose difference stays under 5 mV are not read. A part's bottom plate counts against vss, and the reset switch against vcm. The count of time constants is the log of the residual, and the plan asks for 7 in every window.

.. list-table::
   :header-rows: 1

   * - window
     - nodes
     - time constants at ss
     - largest difference
   * - pih1 on CH1 in phase 1, 5.5 to 9.5 ns, with pis2 opening at 8 ns
     - bus, CH1, CIH1 of CH1
     - 7.43
     - 42.3 mV
   * - pih1 on CH2 in phase 2, 25.5 to 29.5 ns
     - bus, CH2, CIH1 of CH2
     - 8.36
     - 150 mV
   * - the last pis sub-phase, 16 to 19.5 ns, every part rejoining
     - bus, CH1, CIH3 of CH1
     - 8.37
     - 9.6 mV
   * - pih2 on CH2 in phase 2, 30.5 to 34.5 ns
     - bus, CH2, CIH2 of CH2
     - 9.30
     - 122 mV
   * - the gap after pih2 opens in phase 1, 14.5 to 15.5 ns
     - bus, CH1
     - 6.38
     - 13.4 mV

Every window that begins as a switch closes settles for 7.4 time constants or more. The windows that begin as a switch opens are the 1 ns gaps between the incremental sub-phases, where the charge that the opening gate injects settles for 6.4 to 6.9 time constants before the next sub-phase joins the group again. At ff the slowest window reads 10.6 time constants and the last pis sub-phase 12.1. doc/shaper/settle_ss.csv lists every window at ss, as the bench's post script wrote it. The figures are from ``make shaper-parts`` on commit a59a4c7.

History nodes without a drawn capacitor
----------------------------------------

CH2 and CH3 hold only the capacitance of their five gates between sub-phases, so each edge of those gates moves them by the charge that it injects. The history bench (benches/shaper_history_low.sp, _mid.sp and _high.sp) holds CH1 and vcm at vdd/2 - 0.2 V, vdd/2 and vdd/2 + 0.2 V with every clock running and no signal, and reads the largest step at any edge of the last period and the mean offset from the level over that period.

.. list-table::
   :header-rows: 1

   * - level from vdd/2
     - CH2 step, ss / ff
     - CH2 offset, ss / ff
     - CH3 step, ss / ff
     - CH3 offset, ss / ff
   * - -0.2 V
     - 35 / 74 mV
     - 7.1 / -15.8 mV
     - 128 / 68 mV
     - 101 / 48.0 mV
   * - 0 V
     - 69 / 48 mV
     - 30.5 / 6.5 mV
     - 135 / 77 mV
     - 95.3 / 40.8 mV
   * - +0.2 V
     - 104 / 149 mV
     - 35.9 / 38.4 mV
     - 106 / 149 mV
     - 64.0 / 35.3 mV

The steps reach 150 mV and the offsets 101 mV, so the node without a drawn capacitor is not harmless. The offsets are the same in both halves and so are common mode, but they move with the level by up to 0.16 V/V (CH2 at ff and CH3 at ss from 0 V to +0.2 V), which a differential signal sees as a gain error and, through the curvature, as distortion. The thd bench of the block, which is not built yet, will show whether this is within the distortion budget. A drawn CH2 and CH3 or smaller gates on those nodes are the remedies, and both move the ratios (signoff/pending, brief:case:low_history). The figures are from ``make shaper-parts`` on commit a59a4c7.

Long reference run
------------------

The long multi-tone run at tt (benches/shaper_long.sp, ``make shaper-long``) is the reference against which the short tf bench will be proven. The shaper datasheet describes its stimulus and reading and gives its figures against the exact charge model at the ratios of sizing/shaper.toml with the same load. With the output load the schematic reads 10.43 dB at 50 kHz, 417.2 kHz, 44.18 dB at 3 MHz and 208.6 uA, and without it 11.35 dB, 412.7 kHz and 44.73 dB. The model with the load gives 460.8 kHz and 41.68 dB, so the schematic's bandwidth is 9.5 % under the model's, which the bandwidth code must re-centre after extraction. The load lowers the gain by 0.93 dB, 0.23 dB more than 20 log(1 + CL/Cs) (signoff/pending, brief:case:load_shift). The figures are from ``make shaper-long`` on commit e3b30fc.

Simulation budget
-----------------

Every run of the block pays its start and then costs its simulated time. The sign-off is to simulate the project's own extraction with each device's fingers merged into one instance, so a transistor instance costs time whatever its finger count, and the cost per simulated microsecond of the schematic is the measure of the extracted block too, with some wiring added. The seconds below are wall time of one run on one thread from ``make shaper-cost`` on commit 4acb4cc (benches/shaper_cost.sp, 3 us of the loaded block from a cold start with the long run's tones and a start of 1.0 us, at a largest step of 1 ns), one corner after another on the 8-core machine with nothing else running.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - wall time of 3 us, one thread
     - 216 s
     - 220 s
     - 273 s
   * - cost per simulated us, schematic
     - 71.9 s
     - 73.4 s
     - 90.9 s
   * - estimated cost per simulated us after the merged extraction
     - 77.1 s
     - 78.8 s
     - 97.5 s
   * - start S
     - 1.0 us
     - 1.0 us
     - 1.0 us
   * - supply current over the last microsecond
     - 213 uA
     - 192 uA
     - 238 uA
   * - vbn and vbp movement after start / vcmfb movement
     - 0.04 / 0.14 mV
     - 0.08 / 0.14 mV
     - 0.03 / 0.01 mV

The block holds 199 transistor instances (459 fingers) and 7 rppd bodies. The estimate after extraction adds 7 %, which is what the merged extraction of twelve six-finger switches added over their schematic in the probe of the kit notes (16.2 s against 15.1 s).

A whole sign-off of the block runs the benches of the plan's table (architecture, section Simulation budget), 64 runs of 64 S + 248.5 us, which is 312.5 us at S = 1.0 us.

.. list-table::
   :header-rows: 1

   * - bench
     - runs at tt / ss / ff
     - simulated time a run
     - simulated time at tt / ss / ff
   * - tf
     - 43 / 3 / 3 (a corner each, 40 mismatch samples, cs_doubled and gm_halved)
     - S + 2.5 us
     - 150.5 / 10.5 / 10.5 us
   * - thd
     - 2 / 2 / 2 (clean and cmfb_deleted)
     - S + 12 us
     - 26 / 26 / 26 us
   * - alias
     - 1 / 1 / 1
     - S + 12 us at most
     - 13 / 13 / 13 us
   * - codes
     - 2 / 2 / 2
     - S + 3 us
     - 8 / 8 / 8 us
   * - noise
     - 1 / 1 / 1
     - .noise and a kT/C deck without transistor models
     - not counted
   * - sign-off at S = 1.0 us
     - 64 runs
     -
     - 197.5 / 57.5 / 57.5 us, 312.5 us in all

.. list-table::
   :header-rows: 1

   * - netlist
     - core-seconds
     - core-minutes
     - against the 150 core-minute limit
     - against the 75 core-minute goal
   * - schematic, measured cost
     - 23,643
     - 394
     - 2.6 times over
     - 5.3 times over
   * - merged extraction, estimated cost
     - 25,369
     - 423
     - 2.8 times over
     - 5.6 times over

The block does not fit the budget on this machine. The same deck of commit 8d58a81, with the former gm-cell and a start of 1.5 us, took 243 s at tt here, against 128 s on the machine that measured it first (128, 151 and 169 s at tt, ss and ff on commit 96a3f55), so this machine is 1.9 times slower, and the cell as built saves 11 % of the time at tt. Scaled to that machine the sign-off would take about 223 core-minutes on the merged extraction, still over the 150 of the plan.

The start no longer sets the gap. S fell from 1.5 us to 1.0 us, which takes 32 us off the 344.5 us that the plan counted at 1.5 us, and the goal of 0.5 us would take another 32 us, 10 % of the rest. The cost per simulated microsecond is the lever that is left: the plan's limit for the extracted block is 29 s per simulated microsecond at tt, against 77.1 s estimated here, or about 41 s on the faster machine. The cuts that the plan names for it (a tolerance and step proven by convergence runs, fewer transistor instances and shorter records where each is proven) belong to the tf bench and the extraction, which are not built yet. The miss is listed in signoff/pending (brief:case:sim_budget).
