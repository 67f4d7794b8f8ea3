gm-cell (gmcell)
================

The gm-cell converts the shaper's differential input voltage into the current that CH1 of each half integrates. Each half is one CMOS inverter whose gates are both ac-coupled from its input, so the pair is pseudo-differential. A constant-gm reference, whose resistor is a MIM switched at fs, sets the current, so that the transconductance follows the sampling capacitor's conductance Cs fs. A sink on each output carries the difference between the inverter's pMOS and nMOS currents, and a common-mode loop sets the sinks' gate from a replica of one half whose output is held at vdd/2. The cell starts in 1.0 us from power-up. It has a schematic only. Its layout, to be drawn from the pair and mirror primitives, comes later, so every figure below is a schematic figure.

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
     - vdd/2 from a 2 x 20 kohm rppd divider with a 1 pF MIM, for the reset of the shaper's sampling capacitor; a second 2 x 10 kohm divider joins it while start is high
   * - start
     - input
     - high for the first 1.0 us after power-up (the start S), while it ties every gate to its bias line and joins the start divider to vcm
   * - ph2, ph2b, ph4, ph4b
     - input
     - the shaper's ph2 and ph4 and their complements, which clock the switched MIMs and must run during start
   * - vdd, vss
     - supply
     - 1.2 V nominal

Circuit
-------

Each half is an inverter of 3 nMOS fingers of 1 um / 4 um and 3 pMOS fingers of 4 um / 4 um. Both gates are coupled from the input by a MIM of 36 um (1.94 pF). Each gate is biased from its line by a MIM of 1.14 um (2.13 fF), which samples the line in ph2 and shares with the gate in ph4. At fs this is a resistor of about 47 Mohm, and against the coupling MIM it sets the input high-pass corner and a gate-bias time constant of 91 us. The clocked switches are minimum transmission gates. While start is high each nMOS gate is tied to vbn by an nMOS of 2 um and each pMOS gate to vbp by a transmission gate of 2 um and 4 um.

The reference is a beta multiplier: a diode-connected nMOS of one unit finger (XMR1), a nMOS 14 units wide (XMR2) whose source node rs holds 3 MIM units, and a pMOS mirror of one unit finger a side (XMR3, XMR4). Two groups of 3 MIM units of 8.11 um, the shaper's unit, join rs in turn, one in ph2 and the other in ph4, and each is discharged in the other phase, so the resistor is made of the same unit as Cs. XMR2 is drawn as 4 fingers of 3.5 um, because it sets the current only through the log of its width ratio. Every other copy of the reference is made of the unit fingers, so that it is scaled by its finger count alone. The pMOS line vbp is a diode of 8 pMOS fingers fed by 8 nMOS fingers at vgr. The nMOS line vbn is a diode of 8 nMOS fingers fed by 6 pMOS fingers at vbp, so the nMOS of the inverter carries 3/4 of the pMOS current. A start-up pMOS of 1 um / 4 um (XMSU1) injects into vgr while its gate su is low, a pMOS of 3 um / 1 um at the mirror's gate (XMSU2) lifts su once the reference conducts, and an nMOS of 0.15 um / 40 um holds su low before that.

Each output carries a sink of 3 nMOS unit fingers (XMNCP, XMNCN), which takes the remaining quarter of the pMOS current. Their common gate vcmfb is set by a replica of one half: a pMOS of 3 unit fingers on vbp (XMQP), an nMOS of 3 unit fingers on vbn (XMQN) and a sink of 3 unit fingers on vcmfb (XMQS), whose drains meet at q. q is tied to vcmr through an rppd body of 0.5 um by 190 um (about 97 kohm). An amplifier with a pMOS pair of 4 um / 1 um (XMC1 on q, XMC2 on vcmr), a tail of 2 pMOS unit fingers on vbp and an nMOS mirror load of 2 unit fingers drives vcmfb, so that no current flows in the body and q sits at vcmr. vcmfb is then the gate voltage at which a sink carries the difference of the half's pMOS and nMOS currents at an output voltage of vdd/2. The output device of the amplifier is XMCMFB, the mirror's nMOS on vcmfb. The body gives q a low impedance, so the loop needs no compensation MIM. It crosses over at 10.5 to 12 MHz with 47 to 60 degrees of phase margin over the corners, and vcmfb carries 11 to 25 mV p-p of ripple at fs, which every bench reads as a mean over whole periods (design review, Y2 and Y4). vcmr is a separate 2 x 200 kohm rppd divider, so that the charge that the load's resets return to vcm does not move it. Every rppd is one straight body.

The outputs themselves are not sensed. Their common mode is held by the load, whose Cs is reset to vcm every period (about 12 uS a side), and the sinks remove the DC difference that would otherwise flow into it. What the replica cannot see moves the common mode by that difference over 12 uS: the halves' mismatch against the replica, the charge that the shaper's switches inject into CH1, the signal's even-order terms and the gates' own bias after start. These give the 1 to 15 mV of the common-mode rows below.

The start divider is two rppd bodies of 0.5 um by 19 um (about 10 kohm each), joined to vdd by a pMOS of 20 um on startb and to vss by an nMOS of 10 um on start. Its switches sit at the rails, where each conducts fully, and they are wide, so their difference moves vcm by a fraction of a millivolt when start falls. It draws 61, 49 and 75 uA at tt, ss and ff while start is high, so the cell draws about 110 to 135 uA during start, and every current row reads the supply after start falls. The two dividers' bodies mismatch apart, so over resistor mismatch vcm steps by 2.5 mV rms as start falls and returns with about 0.2 us (review of the start divider, Z1).

The sizes are set in sizing/gmcell.toml, and the schematic cells/gmcell.spice is written from them by ``python -m samsha.netlist --sizing gmcell``.

Sizing
------

The unit fingers were chosen by calculation from their gm/Id curves (doc/datasheets/gmid.csv, written by ``make gmid``) and by short sweeps of the real-load circuit at the three corners, run while sizing and not kept. The gain needs gm = 3.8 Cs fs, about 45 uS a half with Cs of 12 units. The CH1 swing of about +-0.3 V at ss leaves the inverter devices about 0.25 V of drain-source voltage at the CH1 peak, so their saturation voltage must stay well under that, which puts the fingers in moderate inversion (gm/Id near 12 at tt). Wider fingers gave more gain at the same reference ratio but a third harmonic with the outputs held 9 to 11 dB worse, narrower ones lost 1.1 dB of gain, and a length of 6 um cost 0.9 dB, so 1 um / 4 um and 4 um / 4 um were kept. The reference ratio of 14 in 4 fingers sets the gain.

The common-mode loop and the start were sized with runs of the cell on the shaper's load and of the cell alone with its outputs held, at the three corners, from a supply ramp and from a steady supply. Those runs were made while sizing and are not kept in the project. They are given here in the order in which they were made, because each decided the next.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - the former switched-capacitor sense of the outputs, with a pMOS-input amplifier and 1.94 pF or 3.75 pF on vcmfb, closed from power-up without a preset
     - vcmfb still rang after 3 to 4 us of start and moved 0.4 to 45 mV after start fell, because the loop crosses over below the common-mode pole of the CH1 load, and a one-period sense adds its delay
   * - the replica loop on the lines, sinks of one unit finger
     - vcmfb within 0.3 mV by 0.8 us from a steady supply on the shaper's load, and the CH1 common mode within 5 mV of vdd/2, but vcmfb moved 0.25 to 0.76 mV after start fell: the lines carry the switched resistor's ripple, which grows from 1 to 16 mV p-p on vbn once the coupling MIMs leave them, and the replica reads that ripple with a gain of about 5
   * - an RC filter of 97 kohm and 0.5 pF between vgr and the pMOS line's feed
     - vcmfb moved 0.02 mV after start, but the reference, which then drives the filter, and the lines settled within 0.5 mV only after 0.9 to 2.2 us
   * - sinks and replica sink of 3 unit fingers, the reference's hold MIM at 3 units in place of 1, and the start-up's sense pMOS at 3 um / 1 um in place of 8 um / 1 um
     - vcmfb moved 0.26 to 0.41 mV after start with the outputs held, the lines settled within 0.2 mV by 0.6 to 1.0 us from a supply ramp, and the start-up stopped injecting at a larger share of the final current, so that the lines from a ramp caught up with those from a steady supply at ss and ff. From a ramp the CH1 and output common modes settled within 2 mV only after 1.1 to 1.5 us, because the 10 kohm of the vcm divider charges every capacitor of both halves from 0 V
   * - a vcm divider of 2 x 10 kohm in place of 2 x 20 kohm
     - the common modes settled by 0.7 to 1.0 us, but the cell's current at ff would reach about 98 uA against its 100 uA budget
   * - the start divider of 2 x 10 kohm on vcm while start is high
     - the common modes settle by 0.6 to 0.8 us and the current after start is that of the fourth attempt

The start's goal of 0.5 us is not reached. After the reference conducts (0.2 to 0.3 us from a ramp), the reference settles with a time constant of about 0.07 to 0.08 us and the lines with about 0.1 us, because each line's diode also charges two coupling MIMs of 1.94 pF while the gates are tied to it. A line that starts tens of mV off needs 6 to 7 of those time constants to come within 0.2 mV, which puts the lines at 0.6 to 0.9 us. Doubling the lines' current, tried with the second attempt, did not shorten the start, because the wider feed at vgr slows the reference by as much. A shorter start needs a faster reference, which moves the constant-gm ratios of the copies, or gates that are charged from a faster, separate line, whose value the gates would then hold in place of the line's own.

.. list-table::
   :header-rows: 1

   * - count
     - cell with the switched-capacitor sense (commit 8d58a81)
     - cell as built
   * - transistor instances
     - 60
     - 55
   * - transistor fingers
     - 97
     - 107
   * - rppd bodies
     - 4
     - 7

Start
-----

.. list-table::
   :header-rows: 1

   * - time from power-up
     - event
   * - 0
     - supply up, or starting its 0.2 us ramp, with start high and ph2 and ph4 running; every gate is tied to its line, the start divider is joined to vcm, and the replica loop drives vcmfb from the first nanoseconds
   * - 0 to about 0.3 us
     - XMSU1 injects into vgr until the reference conducts and XMSU2 lifts su, which ends the injection without any timing from outside
   * - to about 0.9 us
     - the reference settles, then the lines with a time constant of about 0.1 us, carrying the gates (vbn 0.34 V at tt, 0.38 V at ss, 0.30 V at ff; vbp 0.72, 0.55 and 0.89 V) and vcmfb (0.25, 0.28 and 0.23 V); the shaper holds Cs and CH2 to CH4 on vcm, and vcm and the block's capacitors reach vdd/2
   * - 1.0 us (S)
     - start falls: the gates keep what the lines had, the start divider leaves vcm, and the shaper's ph2 to ph5 run

The clocks must run during start, because the reference's resistor is the switched MIM and closing ph2 and ph4 together would short it. The gates are released when the lines have settled, and the start-up ends on its own well before that. No line is preset, so nothing is released before the gates. vcmfb follows the replica from power-up and is not touched when start falls. The gate bypass of an nMOS gate is one nMOS of 2 um, because vbn stays between 0.30 and 0.38 V at every corner, and that of a pMOS gate is a transmission gate of 2 um and 4 um, because vbp moves from 0.55 V at ss to 0.89 V at ff. A tone that runs during start drives a current through each coupling MIM and leaves C w A R on each gate as start falls through the bypass's resistance R, so the bypasses are wider than their settling needs. In the held runs made while sizing, releasing the gates shifted each nMOS gate by -1.3 to -2.0 mV (the bypass's charge). The replica does not see that shift, so it moves the CH1 common mode by a few millivolts and leaves vcmfb where it was.

S is the time from power-up until every bias line (vgr, vbp, vbn, vcmfb) lies within 0.5 mV of its value after a start of 20 us and the CH1 and output common modes within 2 mV of theirs, each as a mean over one clock period, and the gain within 0.02 dB. It is counted from the start of a supply ramp of 0.2 us, and a slower ramp adds about its excess length (in the review's runs from a 1.0 us ramp the lines settled 0.4 to 0.6 us after the supply was up). gmcell_start reads it from a supply ramp and gmcell_twostart from a steady supply, and S = 1.0 us in every bench of the cell and of the shaper.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss
     - ff
   * - S from a 0.2 us supply ramp (us)
     - 1.0 or less
     - 0.9
     - 0.9
     - 0.8
   * - S from a cold start at a steady supply (us)
     - 1.0 or less
     - 0.7
     - 0.8
     - 0.7
   * - lines at 1.0 us against their values after the 20 us start, supply ramp (mV)
     - 0.5 or less
     - 0.09
     - 0.16
     - 0.12
   * - common modes at 1.0 us against their values after the 20 us start, supply ramp (mV)
     - 2 or less
     - 0.01
     - 0.15
     - 0.00
   * - lines as the 1.0 us start falls against the 20 us start as it falls, cold start (mV)
     - 0.5 or less
     - 0.03
     - 0.27
     - 0.08
   * - gain after the 1.0 us start against the 20 us start (dB)
     - 0.02 or less
     - 0.001
     - 0.012
     - 0.006
   * - CH1 common mode after the 1.0 us start against the 20 us start (mV)
     - 2 or less
     - 0.08
     - 0.15
     - 0.00
   * - gates after the 1.0 us start against the 20 us start (mV)
     - 1 or less
     - 0.03
     - 0.25
     - 0.06

Benches
-------

Every bench raises start at time zero and starts from the operating point, and the phase sources come from samsha.schedule. The real-load benches load CH1 of both halves with the shaper as drawn less its gm-cell (cells/shaper_load.spice: both halves with their switches, capacitor arrays and code bits at the nominal code, and the phase drivers), with the shaper's output load of a static 100 fF and a sampled 100 fF on each output. signoff/gmcell.toml holds the rows that CI runs, with one short run of each bench a corner. signoff/gmcell_char.toml holds the rest, and ``make gmcell-char`` runs it. The manual's gm-cell section describes how the benches read their records.

.. list-table::
   :header-rows: 1

   * - bench
     - configuration
     - circuit
     - figures
   * - gmcell_load
     - gmcell
     - the cell on the real load, 400 kHz at 200 mVpp differential, 2 us
     - CH1 common mode against vdd/2 and the current over the last 0.5 us, the least saturation margin of the four inverter devices after start (printed only) and the line movement
   * - gmcell_gm
     - gmcell
     - the cell with its outputs held at vdd/2, 1 MHz at 20 mVpp differential, 3 us, read from the fall of start
     - gm a half, the quiescent differential current and the line movement
   * - gmcell_thd
     - gmcell_char
     - the cell on the real load and a second cell with its outputs held at vdd/2, 100 kHz at 200 mVpp differential, 12 us, read over the last 10 us
     - gain to CH1 at the end of ph1, CH1 common mode, headroom, current, the drift of the differential and common-mode CH1, the THD of the output charge into the load, the third harmonic of the held charge (hd3) and of the loaded less the held charge (gds), and the THD of CH1
   * - gmcell_settle
     - gmcell_char
     - the cell with its outputs held, 1 MHz at 20 mVpp differential, 9 us
     - the transconductance in 1 us windows after start falls, the time to settle within 0.05 dB of the last window, its drift over the next 4 us, and the drift of the quiescent output current
   * - gmcell_start
     - gmcell_char
     - the cell on the real load with its supply and start rising from 0 V in 0.2 us, start held for 20 us, 22 us
     - S from the ramp, the lines and common modes at 1.0 us against their values at 20 us, the CH1 common mode against vdd/2 and the line movement after the 20 us start
   * - gmcell_noise
     - gmcell_char
     - a command bench: the quiescent gate and sink voltages of a run of the cell, then the two signal inverters and their sinks alone with each switched MIM as a resistor 1/(C fs)
     - input-referred noise at 200 kHz, gm a half, the high-pass corner and a static third harmonic of the inverters
   * - gmcell_twostart
     - gmcell_char
     - the cell started for 1.0 us and the same cell started for 20 us, each on its own real load, 1 MHz at 20 mVpp differential, 22 us
     - S from the cold start of the long one, and the gain, gates, common mode, differential offset and lines of the short start against the long one

Every bench prints how far vbn and vbp move from the clock period that ends as start falls to the last period of its record (line_move_mv) and vcmfb apart (vcmfb_move_mv), each as a mean over one clock period. The replica does not see the outputs, so the held benches judge vcmfb too.

Figures
-------

The figures below are from the sign-off runs of signoff/gmcell.toml and signoff/gmcell_char.toml on the schematic at commit 4acb4cc, with ngspice on one thread a run. In the second, the thd runs at tt and ff reached their limit of 30 minutes on a machine that ran 16 simulations on 8 cores and were stopped, so their figures are from ``signoff sim signoff/gmcell_char.toml thd --corner tt,ff --schematic`` at the same commit, and that bench's limit is now 60 minutes. Every row is a budget of the plan for the gm-cell, not a limit of the specification, and the shaper's rows rest on them.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - budget
     - tt
     - ss
     - ff
   * - gain from the input to CH1 at 100 kHz (dB)
     - gmcell_thd
     - 11 to 12
     - 10.98
     - 10.24
     - 11.84
   * - THD of the output charge into the real load, harmonics 2 to 5 (dBc)
     - gmcell_thd
     - -54.9 or less
     - -73.0
     - -60.7
     - -66.9
   * - third harmonic with both outputs held at vdd/2 (dBc)
     - gmcell_thd
     - -60 or less
     - -59.6
     - -65.8
     - -53.3
   * - output-conductance term, loaded less held (dBc)
     - gmcell_thd
     - -62 or less
     - -58.5
     - -57.4
     - -53.5
   * - THD of CH1 read at the end of ph1, the shaper's switches included (dBc)
     - gmcell_thd
     - -52.3 or less (printed only)
     - -57.6
     - -55.0
     - -59.9
   * - CH1 lowest and highest at 100 kHz (V)
     - gmcell_thd
     - every device saturated
     - 0.282, 0.892
     - 0.255, 0.805
     - 0.298, 0.982
   * - least saturation margin of the inverter devices (mV)
     - gmcell_thd
     - 0 or more
     - 98.86
     - 29.46
     - 155.25
   * - current of the cell, reference, common-mode loop and dividers after start (uA)
     - gmcell_load, gmcell_thd
     - 100 or less
     - 59.6, 59.5
     - 59.8, 59.7
     - 61.4, 61.3
   * - CH1 common mode against vdd/2 (mV)
     - gmcell_load, gmcell_thd, gmcell_start
     - 20 or less
     - 1.38, 11.23, 1.98
     - 0.46, 9.30, 2.60
     - 4.64, 14.74, 1.87
   * - drift of the differential CH1 over the 10 us record (mV)
     - gmcell_thd
     - 1 or less
     - 0.33
     - 0.36
     - 0.20
   * - drift of the CH1 common mode over the 10 us record (mV)
     - gmcell_thd
     - 5 or less
     - 3.62
     - 3.54
     - 3.78
   * - gm a half, outputs held (uS)
     - gmcell_gm
     - 45 or more
     - 54.8
     - 54.8
     - 55.4
   * - transconductance settling after start falls (us)
     - gmcell_settle
     - 1 or less
     - 0
     - 0
     - 0
   * - transconductance drift over the next 4 us (dB)
     - gmcell_settle
     - 0.05 or less
     - 0.000
     - 0.001
     - 0.002
   * - quiescent output current drift over the same 4 us (nA)
     - gmcell_settle
     - 25 or less
     - 0.3
     - 1.4
     - 0.1
   * - input-referred noise at 200 kHz of the continuous parts, sinks included, differential (nV/rtHz)
     - gmcell_noise
     - 20 or less (printed only)
     - 31.0
     - 34.5
     - 26.7
   * - gm a half from .ac of the continuous parts (uS)
     - gmcell_noise
     - 55 or more for the noise (printed only)
     - 55.6
     - 55.8
     - 55.7
   * - input high-pass corner (kHz)
     - gmcell_noise
     - under 5
     - 1.59
     - 1.58
     - 1.60

.. list-table::
   :header-rows: 1

   * - bench
     - record after start falls (us)
     - vbn and vbp, tt, ss, ff (mV)
     - vcmfb, tt, ss, ff (mV)
   * - gmcell_load
     - 1
     - 0.02, 0.36, 0.04
     - 0.13, 0.33, 0.02
   * - gmcell_gm
     - 2
     - 0.09, 0.03, 0.15
     - 0.05, 0.08, 0.11
   * - gmcell_thd
     - 11
     - 0.03, 0.33, 0.03
     - 0.13, 0.34, 0.03
   * - gmcell_settle
     - 8
     - 0.09, 0.03, 0.15
     - 0.05, 0.08, 0.11
   * - gmcell_start (after the 20 us start)
     - 2
     - 0.01, 0.37, 0.10
     - 0.11, 0.38, 0.14
   * - gmcell_noise, quiescent run
     - 1
     - 0.01, 0.03, 0.02
     - not printed
   * - gmcell_twostart
     - 21
     - 0.01, 0.33, 0.05
     - 0.13, 0.32, 0.04

Every line and vcmfb row is 0.5 mV.

The reference holds gm nearly flat over the corners (54.8 to 55.4 uS with the outputs held), while the MIM corners move every capacitor by 10 %, so the gain to CH1 follows 1/C and is highest at ff. On the shaper's own half the gain to CH1 at 100 kHz reads 10.98 dB at tt and 10.24 dB at ss, under the 11 dB of its budget row, while the cell's gm is that of the former load's runs (54.5 uS then, 54.7 uS now at tt). The budget was set on the former ratios (CH of 5 units and three CIH of 3 units on CH1), and the chosen half gives CH1 3 units and three CIH of 5 units, so CH1 reads the same charge on a larger capacitance. The block's own gain, which the specification rows judge, was 10.43 dB at tt in the long run of the shaper schematic (shaper datasheet); the tf bench will read it at every corner. The gain rows stay listed as misses in signoff/pending.

The third harmonic with the outputs held misses -60 dBc at tt and ff, and the output-conductance term misses -62 dBc at every corner, as with the former load, and they partly cancel on the real load, so the THD of the output charge holds with 5.8 dB of margin at ss. CH1 read through the shaper's own switches now reads -54.9 dBc at ss, where the former tg_n4p8 load read -31.5 dBc, because the chosen switches settle in every sub-phase.

The common-mode loop holds the CH1 common mode within 15 mV of vdd/2 at every corner, and vcmfb moves 0.38 mV at most after start in every bench. The common mode is largest with the full-scale tone (9.2 to 14.7 mV in gmcell_thd against 0.5 to 4.6 mV in the short bench), because the signal's even-order terms change the halves' current, which the replica does not see. The differential drift of the former cell (1.01 mV at tt over 5 us) is gone: 0.20 to 0.36 mV over 10 us.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - row
     - expected
     - measured (tt, ss, ff)
   * - gm_halved
     - halves the width of both devices of each signal inverter and leaves the unit finger of the reference and the bias lines; the replica follows the inverter
     - gm, outputs held
     - about half of the clean 55 uS, since the inverters carry half the current at the same density
     - 29.1, 28.8 and 29.8 uS against the 45 uS of the row, caught at every corner
   * - cmfb_deleted
     - deletes XMCMFB, the amplifier's output device, and leaves vcmfb a DC path through the pair
     - cm, real load
     - the pair pulls vcmfb up and the sinks turn fully on, so both outputs fall toward vss
     - 531, 443 and 617 mV against the 20 mV of the row, caught at every corner

Both were run from a cold start by the faults check of the sign-off run of signoff/gmcell.toml named above. The brief judges the CMFB fault on the shaper's THD row, which waits for the shaper's thd bench.

A random draw of eleven device faults on the real-load bench at tt (seed 20261226), made on the cell with the switched-capacitor sense, caught six. XMPN removed made the run fail, which is no catch, and XSMPAN doubled, XCPPS removed, XMSTP halved and XSNPS halved survived. XSMPAN left with the sense. The other three, and XSPNSP doubled, which survived the earlier draw (seed 20261223), were run again on the cell as built with its load, gm and thd benches at tt, and no row caught them. Each is listed in signoff/pending with the reason that no row sees it.

.. list-table::
   :header-rows: 1

   * - device fault
     - what moved at tt
     - why no row sees it
   * - XSPNSP doubled (pMOS of the pMOS-gate bypass, n half)
     - held offset -8.1 to +18.2 nA, CH1 differential offset 0.4 to 2.0 mV
     - the wider bypass leaves more of its charge on that gate as start falls, which is an offset under every row
   * - XCPPS removed (switched MIM of the p half's pMOS gate)
     - THD of the output charge -73.0 to -64.5 dBc
     - the gate keeps the value that it took as start fell; the MIM holds it over the 91 us of the gate bias, longer than any record here
   * - XMSTP halved (pMOS of the start inverter)
     - nothing beyond the print precision
     - startb rises more slowly as start falls, which only delays the release of the pMOS bypasses and of the start divider
   * - XSNPS halved (nMOS bypass of the p half's nMOS gate)
     - held offset -8.1 to -22.9 nA
     - the gate still settles during start, and the larger C w A R error that it leaves is an offset under every row

XSMNBN and XSMNBP, the other survivors of the earlier draw, were switches of the common-mode sense, which the cell no longer holds.

Cross-checks
------------

Each kind of figure that the project's own scripts compute was compared once with a second calculation, on the sign-off runs named above.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second calculation
     - tt
     - ss
     - ff
   * - gain to CH1 at 100 kHz (dB)
     - 10.98, 10.24, 11.84
     - the exact charge model of one half at the ratios of sizing/shaper.toml with the output load, read at the end of ph1, times the held gm of the same run, with every capacitor scaled by the corner's MIM factor (1, 1.099 and 0.901)
     - 11.71
     - 10.87
     - 12.73
   * - gm a half, outputs held, 1 MHz (uS)
     - 54.8, 54.8, 55.4
     - .ac of the continuous parts at 100 kHz (noise bench)
     - 55.6
     - 55.8
     - 55.7
   * - third harmonic with the outputs held (dBc)
     - -59.6, -65.8, -53.3
     - a static sweep of the continuous parts at the same gate swing (noise bench)
     - -59.9
     - -65.9
     - -53.3
   * - noise (nV/rtHz)
     - 31.0, 34.5, 26.7
     - channel noise 4kT gamma / gm of both halves with gamma 2/3 to 1, gm from .ac and the sinks' share of about 12 %, plus each switched MIM as 4kT/R into the coupling MIM
     - 23.9 to 28.8
     - 26.0 to 31.4
     - 21.2 to 25.5
   * - S (us)
     - 0.9, 0.9, 0.8
     - the same record read once a period at 99 ns of the period in place of period means, with the same bands
     - 0.8
     - 0.9
     - 0.8

The real load reads 0.6 to 0.9 dB under the exact charge model with the held gm, from the inverters' output conductance against the load and from the switches' own capacitance, which the model holds only as the ratio study's reference switch. The held gm at 1 MHz reads 1.5 to 2 % under .ac after the charge of each period is corrected by sinc(f T). The static and the 100 kHz third harmonic agree within 0.1 dB. The simulated noise lies 5 to 30 % over the channel and resistor noise, which leaves out the devices' flicker noise. S read at a fixed instant of each period agrees with S read from period means within one clock period, and the tests of ``measure.start_time`` hold it to the closed form of an exponential settling (tests/test_measure.py and tests/test_gmcell_short.py). The line movement is read by the numpy reading of every bench, and a test runs it against ngspice's own averages over the same periods of a line that moves 0.6 mV under a clock ripple (tests/test_gmcell_short.py). Each check would catch a factor of 2 or a wrong sign.

Cost and timing
---------------

Every transistor and every rppd device (an OSDI model) costs time at every time point, whether it switches or not. The cell as built holds 55 transistor instances (107 fingers) and 7 rppd bodies, against 60, 97 and 4 with the switched-capacitor sense. On the real load a bench of the cell costs about what the whole shaper costs: 3 us of the shaper's cost bench took 216, 220 and 273 s at tt, ss and ff on one thread of this machine with nothing else running (shaper page, section Simulation budget), where the deck with the former cell took 243 s at tt.

In CI, signoff/gmcell.toml runs gmcell_load (2 us) and gmcell_gm (3 us) at the three corners and each fault on its row's bench at the three corners, twelve simulations in all. On a clean clone of commit d2de0fc with an empty HOME, .ci/run took 565 s on the 8-core machine, of which the gm-cell's sign-off took 290 s (170 s for its rows and 120 s for its faults), while a review's short runs of the gm-cell used one more core. On two of its cores (taskset -c 0,1) .ci/run took 858 s, of which the gm-cell's sign-off took 586 s (263 s and 323 s), 19.5 core-minutes against the 20 core-minutes of the plan's budget. A bench of the cell on the shaper's load costs what the block costs, so the short real-load bench reads 1 us after start, and its gain and distortion moved to gmcell_thd. The sign-off run of signoff/gmcell_char.toml named above took 90 minutes on the 8-core machine with 16 simulations beside each other, most of it the two-start bench (two cells on the real load for 22 us).

Bench timing and step
---------------------

The largest step of every transient is 1 ns. In a convergence run of the real-load bench at tt on the cell before the switched-capacitor sense was removed, and with the former CH1 load, steps of 0.1 ns, 1 ns and 2 ns gave gains of 11.6058, 11.6035 and 11.6003 dB, THD of the output charge of -62.0, -61.7 and -61.4 dBc, held third harmonics of -59.09, -59.08 and -59.08 dBc and output-conductance terms of -54.9, -54.7 and -54.6 dBc, so 1 ns held every row within 0.3 dB. The convergence run was not repeated on the cell as built or on the shaper's load.

Waveforms
---------

.. image:: gmcell_thd_ss.png

CH1 of both halves at ss over the record of the real-load bench, with the values read at the end of ph1 (upper), and four clock periods around the CH1 peak with the cell's output current (lower). CH1 rises while Cs is away, and falls in ph1 when Cs returns reset to vcm. The plot was written by ``python scripts/gmcell_plot.py`` from the record of the thd bench at ss named in the Figures section.

Not yet measured
----------------

The cell has no layout, so nothing here is extracted, and the replica loop's phase margin after extraction is not known. Mismatch was not simulated: the review's hand calculation puts the common mode's three sigma at about 13 mV over its figure at the corners. The noise figure covers the continuous parts only, without the kT/C of the switched MIMs and their folding. Supply rejection and the sf and fs corners are not measured, and the convergence run was not repeated on the cell as built.
