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

Own layout rule
---------------

``samsha.rules`` checks on the GDS what RC extraction cannot see. The guard-ring part requires every device to lie inside a closed tap ring of the right kind, and is described in the guard ring datasheet, section Own layout rule. ``make rules`` runs it on every built cell, and ``make check`` runs it before the tests. The capacitor-array part (common centroid and dummy ring) is not built yet.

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

The symbol's pins follow the port order of the subcircuit, because xschem builds @pinlist in pin order.

The sign-off command makes its own extraction, and its figures are the signed-off ones. The project's own extraction is meant to serve the sizing loop, and the two were compared on tg_n4p8 at the net pair en and enb, which touches no diffusion: both read 7.46 aF. On every pair that touches a source, drain or well the project's extraction reads far more (71 fF between a and b and 150 fF between a and vdd, against 2.1 fF and 0.5 fF). The likely cause, not yet confirmed, is that Magic with the kit's extraction rules also reports junction and gate-overlap capacitance, which the transistor model already carries. Until the cause is found and removed, the project's extraction serves no figure, and the comparison stays on the pending list. A hierarchical extraction read 4.3 aF between en and enb, so the script flattens the cell first.

Sign-off
--------

Two configurations are signed off by ``make check``. signoff/primitives.toml covers every drawn primitive, at the corners of the locked primitives limits, with the switch bench and the guard-ring fault. signoff/shaper.toml covers the shaper against the specification's rows, at the corners of the locked shaper limits. Both include their locked limits files, which are exact copies and never edited.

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
