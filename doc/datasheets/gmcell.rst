gm-cell (gmcell)
================

The gm-cell converts the shaper's differential input voltage into the current that CH1 of each half integrates. Each half is one CMOS inverter whose gates are both ac-coupled from its input, so the pair is pseudo-differential. A constant-gm reference, whose resistor is a MIM switched at fs, sets the current, so that the transconductance follows the sampling capacitor's conductance Cs fs. A switched-capacitor common-mode feedback holds both outputs at vdd/2. The cell has a schematic only. Its layout, to be drawn from the pair and mirror primitives, comes later, so every figure below is a schematic figure.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - differential input, ac-coupled, 200 mVpp differential full scale
   * - outp, outn
     - output
     - output currents, one into CH1 of each half of the shaper
   * - vcm
     - output
     - vdd/2 from a 2 x 20 kohm rppd divider with a 1 pF MIM, for the reset of the shaper's sampling capacitor
   * - start
     - input
     - high for the first 4 us after power-up, ties every gate to its bias line and the sink line to vbn
   * - ph2, ph2b, ph4, ph4b
     - input
     - the shaper's ph2 and ph4 and their complements, which clock the switched MIMs
   * - vdd, vss
     - supply
     - 1.2 V nominal

Circuit
-------

Each half is an inverter of 3 nMOS fingers of 1 um / 4 um and 3 pMOS fingers of 4 um / 4 um. Both gates are coupled from the input by a MIM of 36 um (1.94 pF). Each gate is biased from its line by a MIM of 1.14 um (2.13 fF), which samples the line in ph2 and shares with the gate in ph4. At fs this is a resistor of about 47 Mohm, and against the coupling MIM it sets the input high-pass corner. The switches are minimum transmission gates. While start is high, transmission gates of 1 um (nMOS) and 2 um (pMOS) tie each gate to its line, because the switched MIM would take about 100 us to bring it there.

The reference is a beta multiplier of the same fingers: a diode-connected nMOS of one finger (XMR1), a nMOS of 16 fingers (XMR2) whose source node rs holds a MIM of 5 units, and a pMOS mirror of one finger a side (XMR3, XMR4). Two groups of 3 MIM units of 8.11 um, the shaper's unit, join rs in turn, one in ph2 and the other in ph4, and each is discharged in the other phase. The resistor is therefore made of the same unit as Cs. The gate voltage vgr passes through a low-pass of 200 kohm of rppd and a 1 pF MIM before it reaches the bias copies, to keep the ripple of the switched resistor off the lines. The pMOS line vbp is a diode of 8 pMOS fingers fed by 8 nMOS fingers at the filtered vgr. The nMOS line vbn is a diode of 8 nMOS fingers fed by 6 pMOS fingers at vbp, so the nMOS of the inverter carries 3/4 of the pMOS current. A start-up pMOS (XMSU1) injects into vgr while its gate su is low, a pMOS of 8 um / 1 um at the mirror's gate lifts su once the reference conducts, and an nMOS of 0.15 um / 40 um holds su low before that.

Each output also carries a sink nMOS of 1.5 um / 6 um (XMNCP, XMNCN) whose common gate vcmfb the common-mode amplifier drives, and the sinks carry the remaining quarter of the current. Each output is sampled onto a MIM of 4 um in ph4, and both MIMs are shared onto cms in ph2. The amplifier is an nMOS pair of 0.3 um / 8 um on a tail of one nMOS finger, with a pMOS mirror load of 1 um / 8 um. Its output device XMCMFB drives vcmfb, which a MIM of 36 um compensates. The amplifier compares cms with vcmr, a separate 2 x 200 kohm rppd divider, so that the charge that the load's resets return to vcm does not move its reference. While start is high, vcmfb is tied to vbn.

The sizes are set in sizing/gmcell.toml, and the schematic cells/gmcell.spice is written from them by ``python -m samsha.netlist --sizing gmcell``.

Sizing
------

The sizes were chosen by calculation from the gm/Id curves of the unit fingers (doc/datasheets/gmid.csv, written by ``make gmid``) and by short sweeps on the benches below, at the three corners. The gain needs gm = 3.8 Cs fs, about 45 uS a half with Cs of 12 units. The CH1 swing of about +-0.32 V at ss leaves the inverter devices about 0.22 V of drain-source voltage at the CH1 peak, so their saturation voltage must stay near 0.1 V, which puts the fingers in moderate inversion (gm/Id near 12 at tt). The sweeps compared unit fingers of 1 um / 4 um with 2 um / 4 um (weaker inversion) and 0.5 um / 4 um (stronger), and lengths of 4 um and 6 um. The wider fingers gave more gain at the same reference ratio and less distortion at tt, but their own third harmonic was 5 to 8 dB worse and the thd row missed at ss. The narrower fingers lost gain and distortion at every corner. The 4 um length was kept, because 6 um cost 0.9 dB of gain in the coupling divider. The reference ratio sets the gain, and 16 was chosen so that ss holds 11 dB with some margin.
