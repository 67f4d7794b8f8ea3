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

The sizes were chosen by calculation from the gm/Id curves of the unit fingers (doc/datasheets/gmid.csv, written by ``make gmid``) and by short sweeps of the real-load circuit at the three corners, run while sizing and not kept. The gain needs gm = 3.8 Cs fs, about 45 uS a half with Cs of 12 units. The CH1 swing of about +-0.3 V at ss leaves the inverter devices about 0.25 V of drain-source voltage at the CH1 peak, so their saturation voltage must stay well under that, which puts the fingers in moderate inversion (gm/Id near 12 at tt). The sweeps compared unit fingers of 1 um / 4 um with 2 um / 4 um (weaker inversion) and 0.5 um / 4 um (stronger, tt and ss only), and lengths of 4 um and 6 um. The wider fingers gave more gain at the same reference ratio and less distortion on the real load at tt, but their own third harmonic with the outputs held was 9 to 11 dB worse, and the THD of their output charge missed its budget at ss. The narrower fingers lost 1.1 dB of gain and distorted more at both corners that were run. A length of 6 um cost 0.9 dB of gain at the same reference ratio, so 4 um was kept. The reference ratio sets the gain, and 16 was chosen so that ss holds 11 dB with some margin.

Benches
-------

Every bench raises start at time zero and starts from the operating point, and the phase sources come from samsha.schedule. signoff/gmcell.toml holds the rows, and the manual's gm-cell section describes how the benches read their records.

.. list-table::
   :header-rows: 1

   * - bench
     - circuit
     - figures
   * - gmcell_thd
     - the cell on the real CH1 of both halves, and a second cell with its outputs held at vdd/2, 100 kHz at 200 mVpp differential, 15 us
     - gain at CH1 read at the end of ph1, the THD of the output charge into the load, the third harmonic of the held charge (hd3) and of the loaded less the held charge (gds), CH1 peaks, the least saturation margin of the four inverter devices, the current, and the drift of the differential and common-mode CH1 over the record
   * - gmcell_settle
     - the cell with its outputs held, 1 MHz at 20 mVpp differential, 12 us
     - the transconductance in 1 us windows after start falls, the time to settle within 0.05 dB of the last window, its drift over the next 4 us, and the drift of the quiescent output current
   * - gmcell_start
     - the cell on the real load with its supply ramped from 0 V in 0.2 us, against a cell on a steady supply with held outputs, 10 us
     - the output common mode, the bias lines and the four signal gates against the steady cell's, 6 us after start falls
   * - gmcell_noise
     - a command bench: the quiescent gate voltages of a run of the cell, then the two signal inverters alone with each switched MIM as a resistor 1/(C fs)
     - input-referred noise at 200 kHz, gm a half, the high-pass corner and a static third harmonic of the inverters

Figures
-------

The figures below are from the sign-off run of signoff/gmcell.toml at commit 2b522af, on the schematic, with ngspice on one thread a run. Every row of the table is a budget of the plan for the gm-cell, not a limit of the specification, and the shaper's rows rest on them.

.. list-table::
   :header-rows: 1

   * - figure
     - budget
     - tt
     - ss
     - ff
   * - gain from the input to CH1 at 100 kHz, read at the end of ph1 (dB)
     - 11 to 12
     - 11.43
     - 11.16
     - 12.40
   * - THD of the output charge into the real load, harmonics 2 to 5 (dBc)
     - -54.9 or less
     - -62.8
     - -56.6
     - -71.9
   * - third harmonic with both outputs held at vdd/2 (dBc)
     - -60 or less
     - -59.1
     - -65.0
     - -53.1
   * - output-conductance term, loaded less held (dBc)
     - -62 or less
     - -55.3
     - -59.5
     - -52.6
   * - THD of CH1 read through tg_n4p8 switches (dBc, printed only)
     - -52.3 or less
     - -54.8
     - -31.4
     - -68.7
   * - CH1 lowest and highest (V)
     - every device saturated
     - 0.271, 0.904
     - 0.246, 0.843
     - 0.246, 0.959
   * - least saturation margin of the inverter devices over the record (mV)
     - 0 or more
     - 89.9
     - 14.8
     - 103.3
   * - current of the cell, reference, feedback and dividers (uA)
     - 100 or less
     - 54.0
     - 52.8
     - 57.3
   * - gm a half, outputs held (uS)
     - 55 or more for the noise
     - 53.6
     - 53.0
     - 55.7
   * - input-referred noise at 200 kHz of the continuous parts, differential (nV/rtHz)
     - reported
     - 29.9
     - 33.2
     - 25.7
   * - input high-pass corner (kHz)
     - under 5
     - 1.58
     - 1.58
     - 1.59

The gain at ss lies 0.27 dB under tt, within the 1 dB that the plan allows, and 2.16 dB over the specification's 9 dB. The 1 to 2 dB that the plan allows for extraction and the output load would leave 0.16 to 1.16 dB. The reference holds gm nearly flat over the corners (53.6, 53.0 and 55.7 uS with the outputs held), while the MIM corners move Cs by 10 %, so the gain follows 1/Cs and reaches 12.40 dB at ff, over the 12 dB budget. A reference whose gm followed the switched MIM would remove most of this spread.

The third harmonic with the outputs held and the output-conductance term both miss their budgets, and they partly cancel on the real load, so their sum holds. The cancellation moves with the corner, so the sum is closest to its budget at ss. The gm-cell's devices run in moderate inversion because the CH1 swing leaves them about 0.25 V of drain-source voltage at ss. CH1 read through the tg_n4p8 switches at ss carries -31.4 dBc, while the charge that the cell delivers carries -56.6 dBc, so the switches of the first sizing, which do not settle at ss, are the cause there.

Start and settling
------------------

start is high for the first 4 us. From the operating point, the transconductance lies within 0.05 dB of its last window from the first 1 us window after start falls, at every corner (settle time 0 us). Over the next 4 us it drifts 0.0008, 0.0004 and 0.0055 dB (tt, ss, ff), and the quiescent output current drifts 0.64, 2.84 and 0.25 nA, which is under 0.1 mV at the input. The drift bounds of the rows are 0.05 dB and 25 nA (0.5 mV at the input). On the real load the differential CH1 drifts 0.04, 0.09 and 0.02 mV over the 10 us record (bound 1 mV), and its common mode 1.3, 6.9 and 0.3 mV (bound 5 mV), so ss misses.

From a supply ramp of 0.2 us the reference and both bias lines reach the steady cell's values within 0.01 mV, but the reference is still settling when start falls, and the four signal gates keep 2.0, 4.1 and 2.2 mV of that error against a 1 mV row, for the about 100 us of their switched-MIM bias. The output common mode then sits 11.4, 1.6 and 45.5 mV from vdd/2 (20 mV row), because at ff the common-mode amplifier cannot reach the sink's balance. A start of 2 us left 57 mV on the gates at tt and 158 mV at ss, which set the 4 us.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - expected
     - measured (tt, ss, ff)
   * - gm_halved
     - halves the finger width of both devices of each signal inverter and leaves the unit finger of the reference and the bias lines
     - about 6 dB less gain, since the inverters carry half the current at the same density
     - 6.45, 6.58 and 7.69 dB against the 11 dB of gain_low, caught at every corner
   * - cmfb_deleted
     - deletes XMCMFB, the amplifier's output device; vcmfb keeps a DC path through the pair
     - the sinks lose their drive and the output common mode rises
     - thd of -56.6, -38.5 and -67.7 dBc against -54.9 dBc, caught at ss only

Both were run from a cold start by the faults check of the sign-off run of signoff/gmcell.toml at commit 2b522af.

Cross-checks
------------

Each kind of figure that the project's own scripts compute was compared once with a second calculation, on the sign-off run named above.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second calculation
     - tt
     - ss
     - ff
   * - gain (dB)
     - 11.43, 11.16, 12.40
     - gm with the outputs held over Cs fs, Cs of 12 units at the corner's capacitance
     - 13.00
     - 12.09
     - 14.24
   * - third harmonic with the outputs held (dBc)
     - -59.1, -65.0, -53.1
     - a static sweep of the continuous parts at the same gate swing (noise bench)
     - -58.8
     - -64.3
     - -53.1
   * - noise (nV/rtHz)
     - 29.9, 33.2, 25.7
     - channel noise 4kT gamma / gm with gamma 2/3 to 1, plus each switched MIM as 4kT/R into the coupling MIM
     - 21.8 to 26.1
     - 23.7 to 28.5
     - 19.1 to 22.8

The real load reads 0.9 to 1.8 dB under gm/(Cs fs), from the output conductance against Cs fs and from the switches' capacitance on Cs. The static and the 100 kHz third harmonic agree within 0.7 dB. The simulated noise lies 15 to 37 % over the channel and resistor noise, which leaves out the devices' flicker noise. Each check would catch a factor of 2 or a wrong sign.

Bench timing and step
---------------------

The largest step of every transient is 1 ns. In a convergence run of the real-load bench at tt, steps of 0.1 ns, 1 ns and 2 ns gave gains of 11.6058, 11.6035 and 11.6003 dB, THD of the output charge of -62.0, -61.7 and -61.4 dBc, held third harmonics of -59.09, -59.08 and -59.08 dBc and output-conductance terms of -54.9, -54.7 and -54.6 dBc, so 1 ns holds every row within 0.3 dB. CH1 read through the switches moves more with the step (-52.9, -54.3 and -56.4 dBc), so that printed figure is read 1.4 dB optimistic at 1 ns. The convergence run was made on the cell before its last change, which widened the common-mode sinks from 0.3 um to 1.5 um. At tt that cell's figures lie within 0.2 dB of the final cell's in gain and within 1.1 dB in the distortion terms.

In the sign-off run named above, one real-load run of 15 us took 690 s (tt), 690 s (ss) and 727 s (ff), with six cores shared by up to twelve runs. A settling run took about 55 s and a start-up run about 8 to 9 minutes.

Waveforms
---------

.. image:: gmcell_thd_ss.png

CH1 of both halves at ss over the record of the real-load bench, with the values read at the end of ph1 (upper), and four clock periods around the CH1 peak with the cell's output current (lower). CH1 rises for 80 ns while Cs is away, and falls in ph1 when Cs returns reset to vcm. The plot is written by scripts/gmcell_plot.py from the record of that run.

Not yet measured
----------------

The cell has no layout, so nothing here is extracted, and mismatch was not simulated (offset, common-mode rejection). The noise figure covers the continuous parts only, without the kT/C of the switched MIMs and their folding. Supply rejection, the phase drivers' current and the cell's response to the shaper's other phases are not measured, and the convergence run was made at tt only.
