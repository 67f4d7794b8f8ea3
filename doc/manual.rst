samsha reference manual
=======================

samsha draws its cells with klayout.db on the SG13_dev PCells of the IHP SG13G2 kit, writes a schematic for each cell from the same sizes, and lets the sign-off command judge the layout against it. The kit is used where it is installed, at $PDK_ROOT/ihp-sg13g2, and nothing of it is copied into the repository.

Kit access
----------

``samsha.kit`` finds the kit under PDK_ROOT and refuses any other kit name. Layer numbers are read from the kit's KLayout layer table (sg13g2.lyp) by their names, such as ``Activ.drawing`` or ``Metal2.pin``. Rule values are read from the technology file of the PCell library (sg13g2_tech.json) by rule name, such as ``Cnt_a`` or ``NW_e``. The PCells are loaded in plain Python by putting the kit's KLayout Python folders on sys.path and importing the PCell library, and every layout is created with the technology name sg13g2. PCell parameters are passed as strings.

Block profile
-------------

A block profile is a TOML file in profiles/. ``samsha.profile.load`` refuses a profile with a missing, unknown or mistyped field, a value outside its range or a kit other than ihp-sg13g2, with a message that names the field.

.. list-table::
   :header-rows: 1

   * - field
     - shaper
     - range
   * - kit
     - ihp-sg13g2
     - ihp-sg13g2 only
   * - supply_v
     - 1.2
     - 1.08 to 1.32
   * - fs_mhz
     - 10
     - 0.1 to 50
   * - phases
     - 5
     - 2 to 8
   * - bandwidth_khz
     - 500
     - 1 to 5000, and below fs/2
   * - min_gain_db
     - 9
     - 0 to 40
   * - max_current_ua
     - 500
     - 1 to 10000

Transmission gate
-----------------

The switch ``tg`` is an nMOS and a pMOS in parallel between ports a and b, with L = 0.13 um and the same even number of fingers in both. The nMOS sits at the bottom with its gate bar (port en) below it. The pMOS sits above in its own NWell, with its gate bar (port enb) above it. Both outer source/drain strips of each device are port a, so a is on the even strips and b on the odd ones. Each device carries two Metal2 buses across its fingers, one for a and one for b, with a via on every strip of that net. A Metal2 strap on the left joins the two a buses and one on the right joins the two b buses, so that the straps never cross a bus of the other net.

An ntap ring (port vdd) surrounds the pMOS inside the NWell, and a ptap ring (port vss) surrounds the whole cell. The Metal2 straps cross the ntap ring above its Metal1, so the ring stays closed.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - use
   * - a, b
     - Metal2
     - switched terminals
   * - en
     - Metal1
     - nMOS gate, high to close the switch
   * - enb
     - Metal1
     - pMOS gate, low to close the switch
   * - vdd
     - Metal1
     - ntap ring, pMOS body
   * - vss
     - Metal1
     - ptap ring, nMOS body and substrate

Each finger must be 1 um wide or more so that both bus rows fit on it. The generator refuses an odd finger count.

Guard ring
----------

``samsha.layout.guardring.ring`` draws a closed ring of Activ, contacts and Metal1 around a box and returns its outer box. A ptap ring lies in pSD on the substrate. An ntap ring lies in NWell, which extends past the ring by the kit's NWell enclosure of n+ Activ plus 0.06 um. Contacts run along the centre line of the ring at 0.36 um pitch or more. The caller keeps its devices and their implants clear of the ring and draws any NWell inside an ntap ring.

The standalone cell ``guardring_ptap`` is a ptap ring around a single 1 um by 0.13 um nMOS whose body is the ring (port ring). The test transistor gives LVS a device whose body connection runs through the ring, so that LVS sees the tie.

Capacitor array
---------------

``caparray`` is a grid of identical cap_cmim units drawn with the kit's cmim PCell. The groups of caparray_bin4 are binary bits first (bit i holds 2^i units) and then any fixed groups of its sizing. The shaper's arrays (caparray_cs, caparray_ch1, caparray_ch4 and caparray_cih) name their capacitor in sizing/primitives.toml, and ``samsha.sizing`` takes their groups from sizing/shaper.toml, as the capacitor array datasheet describes. ``sizing.cells`` returns every array with its groups resolved, so the generator, the schematic and the views see the same counts.

Most arrays are switched at the bottom plate. Each group is port bot0, bot1 and so on in group order, and every active unit's top plate is port top, so a code switch can be a plain nMOS from a bottom plate to vss that never carries the signal. caparray_cih is switched at the top plate. Each group is port top0, top1 and top2, and every active unit's bottom plate is port bot.

The active units fill an inner grid that is as square as their count allows, and ``samsha.centroid`` places them. Units go in pairs that mirror each other through the grid's centre, so every pair's centroid is the array's centre. Where both grid sides are odd, the odd group with the fewest units takes the centre cell. Any other odd groups are taken two at a time: one takes three free cells whose offsets from the centre sum to zero, the most compact such set, and the other takes the mirror image of those three. Pairs are then handed out from the centre outwards, each to the group with the largest share of its pairs still to place, so every group spans the array. Every group's centroid is therefore exactly the array's centre. The planner refuses an odd group where a grid side is even, a second group of one unit, and odd groups that find no free cells, and names the group.

A ring of dummy units surrounds the inner grid. A dummy's top plate is tied to its own bottom plate by TopVia1 in a strip on the side away from the array, and Metal5 links join the dummies into a ring that is tied to the ptap guard ring at both top corners (port vss).

TopMetal1 covers every unit it connects with 0.6 um to spare on each side, because the kit's deck flags a TopMetal1 edge closer than 0.6 um to a MIM edge, including one that crosses it. In a bottom-switched array one strap a column joins the active top plates, and two bars in the gaps next to the dummy rows join the straps. Each active unit drops from its Metal5 rim through Via4 and Via3 to a Metal3 tab, which runs to its group's Metal2 track in the channel on its left. In caparray_cih each unit's TopMetal1 instead reaches left over a Metal5 island in the channel, 1.5 um above the unit's centre, and drops there to its group's track. Its bottom plates are joined by Metal5 links between neighbouring units, the horizontal ones 1.5 um below the centres, and a Metal4 line from the middle unit of the lowest row runs down across the buses to the bot port. The links cross the tracks of every group alike and the line crosses every bus once, so no top plate gains more wiring to the bottom plate than another. Every channel holds one track of every group, whether or not that column holds a unit of the group, and the tracks end on the Metal3 buses below the array, where the group ports are labelled. The gap between units is the larger of what the tracks need and what the TopMetal1 bars need, and is the same in both axes.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - use
   * - top
     - TopMetal1
     - common top plate of a bottom-switched array
   * - bot0 to botK
     - Metal3
     - bottom plate of each group of a bottom-switched array
   * - top0 to topK
     - Metal3
     - top plate of each group of a top-switched array
   * - bot
     - Metal4
     - common bottom plate of a top-switched array
   * - vss
     - Metal1
     - dummies and the ptap guard ring

The unit side must be a multiple of 10 nm within the MIM width and area rules. The schematic lists each active unit as its own instance, so that mismatch draws every unit apart, and the dummies as one instance with both plates on vss. ``samsha.build`` passes the generator no switched plate, so the generator takes it from the array's entry in sizing/primitives.toml by cell name, and an array that the sizing does not hold is switched at the bottom plate.

Pair and mirror
---------------

``pair`` and ``mirror`` are drawn by one row generator (``samsha.layout.row``). The row is a single SG13_dev transistor whose fingers are taken two at a time as units: a unit is a drain strip between two gates, and neighbouring units share their source strips. One dummy finger at each end of the row has its gate and both strips on s, so that every active finger sees the same neighbours. LVS drops the dummies as shorted devices, and the schematic leaves them out.

The order of the units is mirror-symmetric about the row's centre, so that both devices have their centroid there. ``row.arrangement`` builds the first half of the row the same way where it can, which gives ABBA for a pair of two units a side, ABBAABBA for four, R O O R for a 1:1 mirror and O O R O O for a 1:4 mirror. Two devices that both have an odd unit count cannot share a centre, and the generator refuses them.

Each run of neighbouring units on one gate net gets its own poly bar, contacted to Metal1. The first gate net of the row (ga, or iin in a mirror) has its Metal1 line below the row, and the second (gb) above it, so a bar never touches a gate of the other device. In a mirror the reference drains drop in Metal1 onto the iin line below. Three Metal2 buses cross the fingers at 1/6, 1/2 and 5/6 of the finger width: da, s and db in a pair, iin, s and iout in a mirror. Each finger must therefore be 2 um wide or more, and a multiple of 10 nm, because the PCell rounds other widths. A bus with one via is stretched to the minimum Metal2 area. An nMOS row sits in a ptap ring and a pMOS row in an ntap ring inside NWell, and the ring is the body (port b).

The drains of the pair are matched as devices only. da spans the outer units and db the inner ones, so their bus wiring differs in length and capacitance.

Bias resistor
-------------

``rppd`` is a serpentine of straight rppd segments of one width and length, in series, drawn by the kit's rppd PCell with its own segment option (SegmentConnection Serial), so that no segment is bent. Metal1 jumpers join neighbouring segments at alternate ends, and the two pads that no jumper reaches are the ports p and n. An even segment count puts both ports at the bottom of the cell. The segment pitch is the body width plus the salicide block on both sides (Sal_c) plus the largest of the salicide block spacing (Sal_b), the EXTBlock spacing (EXTB_b) and the EXTBlock spacing to the next segment's pSD (EXTB_c). A ptap ring 0.6 um clear of the PCell surrounds the resistor and is its body (port b).

The schematic lists each segment as its own rppd instance without bends, so that mismatch draws every segment apart as it does on the extraction, and LVS merges the series segments. The generator refuses a width or length under the kit's rppd_minW and rppd_minL, a size off the 5 nm grid and a count under one segment.

Own layout rule
---------------

``samsha.rules`` checks on the GDS what RC extraction cannot see. The guard-ring part (``guard``) requires every device to lie inside a closed tap ring of the right kind, and is described in the guard ring datasheet, section Own layout rule. The array part (``array``) judges every MIM array of a cell and is described below. ``make rules`` runs the guard part on every built cell and the array part on every capacitor array, and ``make check`` runs both before the tests. Each part exits 0 when clean, 1 on a rule failure and 2 when a file cannot be read or holds nothing to judge (no device, no MIM).

The array part takes every merged MIM rectangle as a unit and traces its plates through a netlist extracted by KLayout over MIM, Vmim, TopMetal1, TopVia1 and Metal5 down to Metal1, with the text labels of every metal attached. A unit's top net is the net of its MIM, and its bottom net is the net of the Metal5 under its centre. A unit whose two plates are one net is a dummy. Units lie in one array when their boxes are within one unit side of each other, chained.

.. list-table::
   :header-rows: 1

   * - term
     - definition
   * - pitch
     - in each axis, the most common step between consecutive distinct unit centres, the smaller on a tie
   * - neighbour
     - a unit centre within a quarter pitch of the expected place, in both axes
   * - boundary unit
     - a unit that misses any of its eight neighbours, corners included
   * - array centre
     - the midpoint of the smallest and greatest unit centre in each axis, dummies included
   * - group
     - the active units that share one bottom net, or one top net where every active unit shares one bottom net

Every boundary unit must be a dummy. Every group's centroid must lie within half a pitch of the array centre in each axis, and a centroid exactly half a pitch off passes. The comparison is made in whole database units (2|S - n c| <= n p with S the sum of the group's n centres, c the centre and p the pitch), so the equality is exact. Units are grouped by the bottom plate because in most arrays every active unit shares the top plate, and a grouping by the top plate would judge one group that is always centred. Where every active unit shares one bottom plate and the top plates differ, as in caparray_cih, the units are grouped by the top plate for the same reason. A cut in a top strap of a bottom-switched array leaves the grouping by bottom plate, and LVS reports the cut. A unit that is not a rectangle, units of unequal size in one array, a unit without Metal5 under it and an array without an active unit also fail.

gm-cell
-------

The gm-cell has a schematic only. ``samsha.gmcell`` writes it from sizing/gmcell.toml, and ``python -m samsha.netlist --sizing gmcell`` writes cells/gmcell.spice. Its circuit, sizes and figures are given in the gm-cell datasheet. Every device is a kit device (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd). The signal inverters and every bias copy of the reference are made of one unit finger a device type, so that each copy is scaled by its finger count alone. The degenerated device of the reference (XMR2) is the one exception. It sets the current only through the log of its width ratio, so it is drawn with 4 fingers of 3.5 um. Every rppd is one straight body. The fault patch of the transconductance row halves the width of the signal inverters and leaves the unit, because halving both would leave the transconductance where the constant-gm reference puts it.

The benches of the gm-cell (benches/gmcell_load.sp, gmcell_gm.sp, gmcell_thd.sp, gmcell_settle.sp, gmcell_start.sp and gmcell_twostart.sp) are written by ``python -m samsha.benches`` from the templates in benches/gmcell/, with the phase sources of ``samsha.schedule``, and ``make`` writes them again. The real-load benches load CH1 with the shaper as drawn, less its gm-cell: cells/shaper_load.spice, which ``python -m samsha.netlist --sizing shaper_cell`` writes beside the shaper from the same code, holds both halves and the phase drivers at the nominal code, and each bench adds the shaper's output load. Each has a post script of the same name that reads the record the deck wrote and prints its figures. The constants that a deck and its post script share (start length, tones, records and read instant) are kept in ``samsha.benchplan``. The noise bench (benches/gmcell_noise.py) is a command bench. It reads the quiescent gate voltages from a run of the cell and then runs .noise and .ac on the continuous parts alone, with each switched MIM taken as a resistor 1/(C fs).

.. list-table::
   :header-rows: 1

   * - configuration
     - run by
     - benches
   * - signoff/gmcell.toml
     - ``make check`` and CI
     - gmcell_load (2 us, real load, 400 kHz) and gmcell_gm (3 us, outputs held, 1 MHz), with the faults gm_halved and cmfb_deleted
   * - signoff/gmcell_char.toml
     - ``make gmcell-char``
     - gmcell_thd (12 us, real load and a held copy, 100 kHz), gmcell_settle, gmcell_start (22 us, supply ramp, a 20 us start), gmcell_noise and gmcell_twostart (22 us)

Every bench raises start at time zero for 1.0 us (the start S, ``benchplan.START_US``) and starts from the operating point that ngspice finds, never from .ic. That operating point converges only through ngspice's transient fallback, because the nodes of the switched MIMs float at DC, and the sign-off run notes it. Each tone is started at the phase at which the coupling network's steady-state response crosses zero as start falls (``benches.tone_phase_deg``), so the coupling capacitors hold no decaying term. The real-load benches read CH1 0.1 ns before ph1 falls, when every part of Cs is joined to it, and every output current is read as its charge over each clock period. A tone near fs loses sinc(f T) of its amplitude in that charge, and ``measure.current_amplitude`` restores it. ``measure.fit_tone`` fits an offset, a straight drift and the harmonics of the tone together over whole tone periods, so a slow settling is printed as the drift and does not spread into the harmonics.

Every bench prints how far the bias lines move after start falls (``measure.line_movement``). The level of each line is its mean over the clock period that ends as start falls, which is what the gates take with them, and over the last clock period of the record. The charge that the falling start injects into the lines is gone within a few periods and does not count. Every bench prints vbn and vbp as line_move_mv and vcmfb apart as vcmfb_move_mv. vcmfb is set by a replica of one half, which does not see the outputs, so the held benches judge it too.

The start S is judged against a start of 20 us (``benchplan.LONG_START_US``). ``measure.start_time`` takes the mean of each line over every clock period and returns the end of the first period after which every later mean lies within its band of the mean over the period that ends as the long start falls: 0.5 mV for the reference (vgr), vbp, vbn and vcmfb, and 2 mV for the CH1 and output common modes. A line that is still outside its band one period before the long start falls fails the run. The supply-ramp bench (gmcell_start) reads it from a cell whose supply and start rise together in 0.2 us, and the two-start bench (gmcell_twostart) from the cell of its long start on a steady supply, beside the gain, gates, common mode and lines of the 1 us start against the long one.

Views
-----

.. list-table::
   :header-rows: 1

   * - view
     - made by
     - where
   * - layout
     - ``python -m samsha.build gds``
     - build/gds (never committed)
   * - schematic
     - ``python -m samsha.netlist``
     - cells/
   * - LEF
     - scripts/lef.tcl in Magic
     - build/lef, committed copy in lef/
   * - xschem symbol
     - ``python -m samsha.views``
     - build/xschem, committed copy in xschem/
   * - extracted netlist
     - scripts/extract.tcl in Magic
     - build/pex/CELL/CELL.spice (never committed)

The symbol's pins follow the port order of the subcircuit, because xschem builds @pinlist in pin order. The GDS is written without timestamps, so two builds of one source are byte-equal.

Extraction
----------

The sign-off command makes its own extraction, and its figures are the signed-off ones. The project's own extraction (scripts/extract.tcl) serves the sizing loop. It reads the GDS into Magic with the kit's technology, flattens the cell as the sign-off extraction does, extracts with every Magic option on except resistance, and writes a flat ngspice netlist with the ports of the top cell.

``make pexcheck`` compares the two extractions of every cell of signoff/primitives.toml, and ``make check`` runs it after the primitives sign-off. It sums the coupling capacitance of every pair of nets in each netlist, where the sign-off extraction's pieces of a net (NET__PIECE) count as that net, and a pair found in one netlist only is read as 0 fF in the other. The two extractions name the inner nets of a cell differently (the nodes between the segments of a resistor, for example), so every net that is no port of the subcircuit is read as one net, (inner), and the coupling between two different inner nets is summed under the pair (inner) (inner). Each pair must agree within 10 % of the larger figure or 0.5 fF, whichever is larger. A missing or unreadable netlist fails the check. Nothing of either extraction is committed.

The first version of the script turned every option off with ``extract no all`` and turned capacitance, coupling and local files back on. The coupling it wrote was far too large, for example 71.37 fF between a and b of tg_n4p8 against 2.06 fF from the sign-off extraction, while the pair en and enb agreed at 7.46 aF. The tries on tg_n4p8 below located the cause. The large figures were already in the .ext file, so ext2spice was not the cause.

.. list-table::
   :header-rows: 1

   * - try
     - a to b
     - en to enb
   * - first script: flat, ``extract no all``, then capacitance, coupling and local
     - 71.37 fF
     - 7.46 aF
   * - the same without ``gds readonly``
     - 71.37 fF
     - 7.46 aF
   * - the same, hierarchical (no flattening)
     - 29.95 fF
     - 4.27 aF
   * - first script with adjust, lumped, labelcheck, aliases, length, resistance or unique turned back on, one at a time and all together
     - 71.37 fF
     - 7.46 aF
   * - first script with ``extract do all`` after ``extract no all``
     - 2.056 fF
     - 7.46 aF
   * - Magic's default options, flat
     - 2.056 fF
     - 7.46 aF
   * - Magic's default options, hierarchical
     - 2.056 fF
     - 7.46 aF
   * - sign-off extraction
     - 2.056 fF
     - 7.46 aF

``extract do`` lists the same option settings after the try with every option turned back on as after ``extract do all``, yet the two give different coupling. Magic's extractor keeps one more option bit, the distributed fringe (halo) of coupling capacitance. It belongs to ``all`` but has no name of its own (``extract do halo``, ``fringe`` and ``fringehalo`` are refused), so ``extract no all`` clears it and only ``extract do all`` sets it again. Why the coupling grows so much without it was not studied further. The script therefore runs with every option on and never with ``extract no all``. The earlier note that a hierarchical extraction misses part of the coupling had the same cause. With every option on, the hierarchical and the flat extraction give the same figures, and the script stays flat because the sign-off extraction is flat.

The table below is the per-pair comparison of the three cells before and after the fix, from ``make extract`` and ``python -m samsha.pexcheck signoff/primitives.toml`` on the layouts of commit 4013bba, with the first and with the fixed scripts/extract.tcl. After the fix every pair agrees to the printed 0.1 aF.

.. csv-table::
   :header: cell, nets, before (fF), after (fF), sign-off (fF)
   :widths: 18, 14, 12, 12, 12

   tg_n4p8, a b, 71.3719, 2.0561, 2.0561
   tg_n4p8, a en, 25.2060, 0.1090, 0.1090
   tg_n4p8, a enb, 40.4048, 0.1343, 0.1343
   tg_n4p8, a vdd, 150.4900, 0.5063, 0.5063
   tg_n4p8, a vss, 41.2763, 0.4042, 0.4042
   tg_n4p8, b en, 19.8908, 0.1134, 0.1134
   tg_n4p8, b enb, 32.6290, 0.1425, 0.1425
   tg_n4p8, b vdd, 118.5800, 0.2444, 0.2444
   tg_n4p8, b vss, 19.4015, 0.1593, 0.1593
   tg_n4p8, en enb, 0.0075, 0.0075, 0.0075
   tg_n4p8, en vdd, 59.2615, 0.0484, 0.0484
   tg_n4p8, en vss, 10.0319, 0.4965, 0.4965
   tg_n4p8, enb vdd, 128.4000, 0.6630, 0.6630
   tg_n4p8, enb vss, 2.8302, 0.0482, 0.0482
   tg_n4p8, vdd vss, 114.9600, 0.6770, 0.6770
   tg_n12p24, a b, 217.1000, 4.7324, 4.7324
   tg_n12p24, a en, 69.5437, 0.2737, 0.2737
   tg_n12p24, a enb, 113.7500, 0.3494, 0.3494
   tg_n12p24, a vdd, 246.4500, 0.7505, 0.7505
   tg_n12p24, a vss, 56.7907, 0.5706, 0.5706
   tg_n12p24, b en, 58.4955, 0.2572, 0.2572
   tg_n12p24, b enb, 98.2232, 0.3446, 0.3446
   tg_n12p24, b vdd, 212.3500, 0.3945, 0.3945
   tg_n12p24, b vss, 15.4946, 0.1781, 0.1781
   tg_n12p24, en enb, 0.0138, 0.0138, 0.0138
   tg_n12p24, en vdd, 154.9400, 0.0872, 0.0872
   tg_n12p24, en vss, 17.1659, 1.0047, 1.0047
   tg_n12p24, enb vdd, 279.5800, 1.3874, 1.3874
   tg_n12p24, enb vss, 1.4230, 0.0848, 0.0848
   tg_n12p24, vdd vss, 138.0600, 0.8450, 0.8450
   guardring_ptap, d g, 2.2750, 0.0149, 0.0149
   guardring_ptap, d ring, 2.7873, 0.0485, 0.0485
   guardring_ptap, d s, 2.0647, 0.1023, 0.1023
   guardring_ptap, g ring, 6.4343, 0.1575, 0.1575
   guardring_ptap, g s, 2.2750, 0.0149, 0.0149
   guardring_ptap, ring s, 2.7873, 0.0485, 0.0485

Phase schedule and charge model
-------------------------------

``samsha.schedule`` holds the phase schedule of the shaper as one table of high intervals per signal, renders it as ngspice PULSE or PWL sources and checks the 0.5 ns gaps between signals that must not overlap. ``samsha.model`` holds the reference paper's z-domain transfer functions and ``ChargeModel``, an exact charge-conservation model of any capacitor and switch network under a schedule. Both are compared with ideal-switch testbenches on the Proof study page. ``samsha.ratios`` runs that model over the shaper's capacitor ratios with the capacitance that the switches add to every node, and chooses the ratios and the bandwidth code (Ratio study page).

Shaper schematic
----------------

``samsha.shaper`` writes cells/shaper.spice from sizing/shaper.toml (capacitor ratios and code), sizing/shaper_cell.toml (switches, drivers) and sizing/gmcell.toml, with the subcircuit of every primitive that it instantiates, so the file holds the whole block. It also writes cells/shaper_network.spice, one half behind the block's drivers without the gm-cell, which the settling, open-bit and history benches instantiate and the layout does not draw, and cells/shaper_load.spice, the whole block less its gm-cell and the gm-cell's clock inverters, with CH1 of each half and vcm as ports, which the gm-cell's real-load benches instantiate and the layout does not draw either. ``samsha.shaper.inventory`` counts the transistors and fingers of the flattened block by kind. ``samsha.settling`` reads the residual of every window of the schedule from the node voltages of one half, and ``samsha.longrun`` writes the long run's response table and plot from the folder of ``make shaper-long``. The shaper page gives the circuit and its figures.

Sign-off
--------

Three configurations are signed off by ``make check``. signoff/primitives.toml covers every drawn primitive, at the corners of the locked primitives limits, with the switch and capacitor-array benches and four faults of the own layout rule (no_guardring, no_dummies, msb_off_centre and cih_group_off_centre). signoff/gmcell.toml covers the gm-cell's schematic with one short real-load run and one held-output run a corner and its two faults. signoff/shaper.toml covers the shaper against the specification's rows, at the corners of the locked shaper limits. Each includes its locked limits file, which are exact copies and never edited. signoff/gmcell_char.toml and signoff/shaper_char.toml hold the characterisation that CI leaves out, run by the make targets that the README names.

signoff/pending lists every row that is not met and every cell, study, fault and review finding that is not built yet, each with its reason. A row under which nothing fails is removed once its part is built.

.. list-table::
   :header-rows: 1

   * - configuration
     - verdict at commit 0f859cd
     - time on 8 cores
   * - primitives
     - SIGNOFF PASS
     - 21 s
   * - shaper
     - SIGNOFF OPEN, every binding row pending
     - under 1 s
