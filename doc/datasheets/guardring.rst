Guard ring (guardring)
======================

Every analog cell of samsha sits in a closed ring of substrate or well contacts, which ties the body of its devices and collects injected carriers before they reach a neighbour. The ring is drawn by ``samsha.layout.guardring.ring``, which every generator calls, and is checked by the guard-ring part of the own layout rule, because RC extraction cannot see a ring that is missing or open.

.. list-table::
   :header-rows: 1

   * - kind
     - layers
     - ties
   * - ptap
     - Activ, Cont and Metal1 in pSD, on the substrate
     - substrate, nMOS bodies (vss)
   * - ntap
     - Activ, Cont and Metal1 in NWell
     - NWell, pMOS bodies (vdd)

The ring is 0.36 um wide on Activ and Metal1, with one row of contacts on its centre line at 0.36 um pitch or more. The implant extends 0.1 um past the ring on both sides, and the NWell of an ntap ring extends 0.3 um.

Standalone cell
---------------

guardring_ptap is a ptap ring around a 10 um by 10 um opening, with a 1 um by 0.13 um sg13_lv_nmos at its centre whose body is the ring. The transistor gives LVS a body connection that runs through the ring.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - ring
     - Metal1
     - the ring, and the body of the test transistor
   * - d, g, s
     - Metal1
     - drain, gate and source of the test transistor

`signoff run signoff/primitives.toml` at commit 0f859cd gave an area of 119.2 um2 and 0.39 fF of wiring capacitance, with DRC, LVS, extraction, LEF and the rebuilt views clean. No bench characterises the ring.

Own layout rule
---------------

``python -m samsha.rules guard FILE.gds`` requires every MOS gate, MIM plate and resistor body of the flattened top cell to lie entirely inside the opening of a closed tap ring. An nMOS gate needs a ptap ring and a pMOS gate an ntap ring. A ring counts where its Activ is covered by Metal1 and holds a contact, so a ring broken on either layer has no opening. Each failure is printed with the cell, the centre of the device in um and the reason, and the exit code is 0 when clean, 1 on a failure and 2 when the layout cannot be read (a missing, empty or garbled file, no top cell, or a cell with no device).

The rule does not check contact density, that a ring is tied to a supply, or that a gate straddling an ntap ring is really a pMOS. The sign-off fault no_guardring deletes the ptap ring of the switch generator and must make the rule fail on tg_n4p8.
