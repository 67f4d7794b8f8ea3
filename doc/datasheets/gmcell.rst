gm-cell (gmcell)
================

The gm-cell converts the shaper's differential input voltage into the current that CH1 of each half integrates. Each half is one CMOS inverter whose gates are both ac-coupled from its input, so the pair is pseudo-differential. A constant-gm reference, whose resistor is a MIM switched at fs, sets the current, so that the transconductance follows the sampling capacitor's conductance Cs fs. A switched-capacitor common-mode feedback holds both outputs near vdd/2. The cell starts in 1.5 us from a cold supply. It has a schematic only. Its layout, to be drawn from the pair and mirror primitives, comes later, so every figure below is a schematic figure.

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
     - high for the first 1.5 us after power-up, while it ties every gate to its bias line and vcmfb to vbn and keeps the common-mode amplifier off vcmfb
   * - ph2, ph2b, ph4, ph4b
     - input
     - the shaper's ph2 and ph4 and their complements, which clock the switched MIMs and must run during start
   * - vdd, vss
     - supply
     - 1.2 V nominal

Circuit
-------

Each half is an inverter of 3 nMOS fingers of 1 um / 4 um and 3 pMOS fingers of 4 um / 4 um. Both gates are coupled from the input by a MIM of 36 um (1.94 pF). Each gate is biased from its line by a MIM of 1.14 um (2.13 fF), which samples the line in ph2 and shares with the gate in ph4. At fs this is a resistor of about 47 Mohm, and against the coupling MIM it sets the input high-pass corner and a gate-bias time constant of 91 us. The clocked switches are minimum transmission gates.

The reference is a beta multiplier: a diode-connected nMOS of one unit finger (XMR1), a nMOS 14 units wide (XMR2) whose source node rs holds one MIM unit, and a pMOS mirror of one unit finger a side (XMR3, XMR4). Two groups of 3 MIM units of 8.11 um, the shaper's unit, join rs in turn, one in ph2 and the other in ph4, and each is discharged in the other phase, so the resistor is made of the same unit as Cs. XMR2 is drawn as 4 fingers of 3.5 um, because it sets the current only through the log of its width ratio. Every other copy of the reference is made of the unit fingers, so that it is scaled by its finger count alone. The pMOS line vbp is a diode of 8 pMOS fingers fed by 8 nMOS fingers at vgr. The nMOS line vbn is a diode of 8 nMOS fingers fed by 6 pMOS fingers at vbp, so the nMOS of the inverter carries 3/4 of the pMOS current. A start-up pMOS of 1 um / 4 um (XMSU1) injects into vgr while its gate su is low, a pMOS of 8 um / 1 um at the mirror's gate lifts su once the reference conducts, and an nMOS of 0.15 um / 40 um holds su low before that.

Each output also carries a sink nMOS of 1 um / 6 um (XMNCP, XMNCN) whose common gate vcmfb the common-mode amplifier drives, and the sinks carry the remaining quarter of the current. Each output is sampled onto a MIM of 4 um in ph4, and both MIMs are shared onto cms in ph2. The amplifier is an nMOS pair of 0.3 um / 8 um on a tail of one nMOS finger, with a pMOS mirror load of 1 um / 8 um. Its output device XMCMFB drives the amplifier's output va, which joins vcmfb through XSCO once start has fallen. A MIM of 36 um on vcmfb compensates the loop. The amplifier compares cms with vcmr, a separate 2 x 200 kohm rppd divider, so that the charge that the load's resets return to vcm does not move its reference. Every rppd is one straight body.

The sizes are set in sizing/gmcell.toml, and the schematic cells/gmcell.spice is written from them by ``python -m samsha.netlist --sizing gmcell``.

Sizing
------

The unit fingers were chosen by calculation from their gm/Id curves (doc/datasheets/gmid.csv, written by ``make gmid``) and by short sweeps of the real-load circuit at the three corners, run while sizing and not kept. The gain needs gm = 3.8 Cs fs, about 45 uS a half with Cs of 12 units. The CH1 swing of about +-0.3 V at ss leaves the inverter devices about 0.25 V of drain-source voltage at the CH1 peak, so their saturation voltage must stay well under that, which puts the fingers in moderate inversion (gm/Id near 12 at tt). The sweeps compared unit fingers of 1 um / 4 um with 2 um / 4 um (weaker inversion) and 0.5 um / 4 um (stronger, tt and ss only), and lengths of 4 um and 6 um. The wider fingers gave more gain at the same reference ratio and less distortion on the real load at tt, but their own third harmonic with the outputs held was 9 to 11 dB worse, and the THD of their output charge missed its budget at ss. The narrower fingers lost 1.1 dB of gain and distorted more at both corners that were run. A length of 6 um cost 0.9 dB of gain at the same reference ratio, so 4 um was kept. The reference ratio sets the gain. A ratio of 16 in unit fingers held ss at 11 dB with some margin at 100 kHz, and the ratio of 14 in 4 fingers that replaced it gives the same margin at 200 kHz.

The start was sized with runs of the held and the real-load benches at the three corners, also not kept. Cutting the reference's hold MIM from 5 units to 1 and its line filter of 200 kohm and 1 pF to nothing, and widening the start-up injector from 0.15 um to 1 um, brought the lines within 0.3 mV of their final values by 1 us on a steady supply. With the filter kept at one MIM unit the lines settled about one clock period later, and without it gm reads 0.7 % lower from the ripple of the switched resistor. While vcmfb is tied to vbn, any current of the amplifier's output branch reaches vbn (with only the amplifier's tail switched off, a path through the pair still moved vbn by 2.1 mV at ff), so the amplifier's output now joins vcmfb only after start. A preset of vcmfb from a replica diode at the sink's own density lay 42, 52 and 14 mV from the balance at tt, ss and ff, against 2, 11 and 16 mV for vbn, because the replica's drain does not sit at the outputs' voltage, and it was dropped.

.. list-table::
   :header-rows: 1

   * - count
     - cell before the short start (commit fc4140c)
     - cell as built
   * - transistor instances
     - 62
     - 60
   * - transistor fingers, each a device after extraction
     - 111
     - 97
   * - rppd devices
     - 68
     - 4

Start
-----

.. list-table::
   :header-rows: 1

   * - time
     - event
   * - 0
     - supply up with start high and ph2 and ph4 running, every gate tied to its line, vcmfb tied to vbn and va held off vcmfb
   * - 0 to about 0.4 us
     - XMSU1 injects into vgr until the reference conducts and XMSU2 lifts su, which ends the injection without any timing from outside (vgr lies within 1 mV of its final value by about 0.4 us at ss)
   * - to 1.5 us
     - the lines settle with a time constant of about 0.13 us and carry the gates and vcmfb with them
   * - 1.5 us (S)
     - start falls: the gates keep what the lines had, vcmfb keeps vbn, and the amplifier takes over vcmfb

The clocks must run during start, because the reference's resistor is the switched MIM and closing ph2 and ph4 together would short it. The gates are released one step after the bias preset, since the start-up ends on its own well before start falls. The gate bypass of an nMOS gate is one nMOS of 2 um, because vbn stays between 0.30 and 0.38 V at every corner. The bypass of a pMOS gate is a transmission gate of 2 um and 4 um, because vbp moves from 0.55 V at ss to 0.89 V at ff. A signal that runs during start leaves C w A R on each gate as start falls, through the bypass's resistance R, and that error relaxes with the 91 us of the gate bias, so the bypasses are wider than their settling needs.

S is the time from power-up until the cell may be measured. It is 1.5 us in every bench. The start rows of the table below were run at three starts, with the start of ``samsha.benchplan`` changed to 1.0 and 1.2 us and the benches written again, with ``signoff sim signoff/gmcell_char.toml BENCH --schematic`` and ``signoff sim signoff/gmcell.toml load --schematic``.

.. list-table::
   :header-rows: 1

   * - start (us)
     - corner
     - lines, steady supply (gmcell_load, mV)
     - lines, supply ramp (gmcell_start, mV)
     - gates against a steady cell, supply ramp (mV)
     - gain against the long start (gmcell_twostart, dB)
     - gates against the long start (mV)
   * - 1.0
     - tt, ss, ff
     - 0.57, 0.25, 0.33
     - 0.54, 4.55, 0.52
     - 0.32, 2.94, 0.28
     - 0.026, 0.010, 0.009
     - 0.39, 0.13, 0.31
   * - 1.2
     - tt, ss, ff
     - 0.44, 0.24, 0.22
     - 0.41, 0.60, 0.21
     - 0.25, 0.53, 0.06
     - 0.017, 0.004, 0.003
     - 0.27, 0.09, 0.07
   * - 1.5
     - tt, ss, ff
     - 0.29, 0.25, 0.20
     - 0.26, 0.13, 0.14
     - 0.10, 0.08, 0.02
     - 0.008, 0.001, 0.002
     - 0.13, 0.06, 0.05

The rows are 0.5 mV for the lines, 1 mV for the gates and 0.05 dB for the gain. The 1.5 us row is that of the sign-off runs of the Figures section. The gain and the gates meet the two-start rows from 1.0 us at every corner, and the differential offset and the common mode of the two starts agree within 0.04 mV and 2.3 mV.

The least start of the three that meets every start row is 1.2 us at tt and ff and 1.5 us at ss, where the lines from a supply ramp still lie 0.60 mV off at 1.2 us. The lines carry vbn and vbp. vcmfb is judged apart below.

Benches
-------

Every bench raises start at time zero and starts from the operating point, and the phase sources come from samsha.schedule. signoff/gmcell.toml holds the rows that CI runs, with one short run of each bench a corner. signoff/gmcell_char.toml holds the rest, and ``make gmcell-char`` runs it. The manual's gm-cell section describes how the benches read their records.

.. list-table::
   :header-rows: 1

   * - bench
     - configuration
     - circuit
     - figures
   * - gmcell_load
     - gmcell
     - the cell on the real CH1 of both halves, 200 kHz at 200 mVpp differential, 7.5 us, one tone period read from 2.5 us
     - gain to CH1 at the end of ph1, CH1 common mode against vdd/2, the least saturation margin of the four inverter devices, the current, the drift of the differential and common-mode CH1, and the line movement
   * - gmcell_gm
     - gmcell
     - the cell with its outputs held at vdd/2, 1 MHz at 20 mVpp differential, 3.5 us, read from the fall of start
     - gm a half, the quiescent differential current and the line movement of vbn and vbp
   * - gmcell_thd
     - gmcell_char
     - the cell on the real CH1 of both halves and a second cell with its outputs held at vdd/2, 100 kHz at 200 mVpp differential, 12.5 us
     - the figures of gmcell_load at 100 kHz over 10 us, the THD of the output charge into the load, the third harmonic of the held charge (hd3) and of the loaded less the held charge (gds)
   * - gmcell_settle
     - gmcell_char
     - the cell with its outputs held, 1 MHz at 20 mVpp differential, 9.5 us
     - the transconductance in 1 us windows after start falls, the time to settle within 0.05 dB of the last window, its drift over the next 4 us, and the drift of the quiescent output current
   * - gmcell_start
     - gmcell_char
     - the cell on the real load with its supply ramped from 0 V in 0.2 us, against a cell on a steady supply with held outputs, 7.5 us
     - the output common mode, the bias lines and the four signal gates against the steady cell's, 6 us after start falls
   * - gmcell_noise
     - gmcell_char
     - a command bench: the quiescent gate voltages of a run of the cell, then the two signal inverters alone with each switched MIM as a resistor 1/(C fs)
     - input-referred noise at 200 kHz, gm a half, the high-pass corner and a static third harmonic of the inverters
   * - gmcell_twostart
     - gmcell_char
     - the cell started for 1.5 us and the same cell started for 20.5 us, each on its own real CH1 load, 1 MHz at 20 mVpp differential, 22.5 us
     - gain, gates, common mode and differential offset of the short start against the long one, each over the 2 us after its own start falls

Every bench prints how far vbn and vbp move from the clock period that ends as start falls to the last period of its record (line_move_mv), and the benches with a real load print vcmfb apart (vcmfb_move_mv). The held benches leave vcmfb out, because their common-mode loop is open and vcmfb drifts to a rail.

Figures
-------

The figures below are from the sign-off runs of signoff/gmcell.toml and signoff/gmcell_char.toml on the schematic at commit de1adfe, with ngspice on one thread a run. Every row is a budget of the plan for the gm-cell, not a limit of the specification, and the shaper's rows rest on them. 
.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - budget
     - tt
     - ss
     - ff
   * - gain from the input to CH1 at 200 kHz (dB)
     - gmcell_load
     - 11 to 12
     - 11.56
     - 11.23
     - 12.41
   * - gain from the input to CH1 at 100 kHz (dB)
     - gmcell_thd
     - 11 to 12
     - 11.65
     - 11.33
     - 12.50
   * - THD of the output charge into the real load, harmonics 2 to 5 (dBc)
     - gmcell_thd
     - -54.9 or less
     - -62.5
     - -56.1
     - -67.6
   * - third harmonic with both outputs held at vdd/2 (dBc)
     - gmcell_thd
     - -60 or less
     - -58.5
     - -63.3
     - -52.8
   * - output-conductance term, loaded less held (dBc)
     - gmcell_thd
     - -62 or less
     - -54.9
     - -57.3
     - -52.6
   * - THD of CH1 read through tg_n4p8 switches (dBc, printed only)
     - gmcell_thd
     - -52.3 or less
     - -54.8
     - -31.5
     - -65.5
   * - CH1 lowest and highest at 100 kHz (V)
     - gmcell_thd
     - every device saturated
     - 0.276, 0.925
     - 0.244, 0.848
     - 0.261, 0.983
   * - least saturation margin of the inverter devices (mV)
     - gmcell_load, gmcell_thd
     - 0 or more
     - 87.7, 87.9
     - 5.0, 7.7
     - 118.3, 117.9
   * - current of the cell, reference, feedback and dividers (uA)
     - gmcell_load
     - 100 or less
     - 55.6
     - 54.3
     - 58.7
   * - CH1 common mode against vdd/2 (mV)
     - gmcell_load
     - 20 or less
     - 3.3
     - 0.9
     - 31.1
   * - drift of the differential CH1 over the record (mV)
     - gmcell_load, gmcell_thd
     - 1 or less
     - 1.01, 0.88
     - 0.92, 1.04
     - 0.49, 0.42
   * - drift of the CH1 common mode over the record (mV)
     - gmcell_load, gmcell_thd
     - 5 or less
     - 4.9, 5.1
     - 4.9, 5.8
     - 0.4, 0.7
   * - gm a half, outputs held (uS)
     - gmcell_gm
     - 45 or more
     - 54.5
     - 54.2
     - 55.3
   * - transconductance settling after start falls (us)
     - gmcell_settle
     - 1 or less
     - 0
     - 0
     - 0
   * - transconductance drift over the next 4 us (dB)
     - gmcell_settle
     - 0.05 or less
     - 0.011
     - 0.013
     - 0.007
   * - quiescent output current drift over the same 4 us (nA)
     - gmcell_settle
     - 25 or less
     - 0.3
     - 1.4
     - 0.1
   * - input-referred noise at 200 kHz of the continuous parts, differential (nV/rtHz)
     - gmcell_noise
     - 20 or less (printed only)
     - 29.3
     - 32.5
     - 25.5
   * - gm a half from .ac of the continuous parts (uS)
     - gmcell_noise
     - 55 or more for the noise (printed only)
     - 55.3
     - 55.2
     - 55.6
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
     - 6
     - 0.29, 0.25, 0.20
     - 3.8, 14.3, 16.5
   * - gmcell_gm
     - 2
     - 0.12, 0.43, 0.18
     - held, not judged
   * - gmcell_thd
     - 11
     - 0.27, 0.27, 0.18
     - 2.9, 13.1, 16.9
   * - gmcell_settle
     - 8
     - 0.13, 0.43, 0.20
     - held, not judged
   * - gmcell_start
     - 6
     - 0.26, 0.13, 0.14
     - 4.1, 15.5, 18.0
   * - gmcell_noise, quiescent run
     - 1
     - 0.14, 0.51, 0.22
     - held, not judged
   * - gmcell_twostart
     - 21
     - 0.27, 0.25, 0.06
     - 0.9, 11.2, 16.3

Every line and vcmfb row is 0.5 mV. The lines meet it everywhere but in the 1 us quiescent run of the noise bench at ss (0.51 mV), while the longer held runs read 0.43 mV at ss and the runs on the real load 0.13 to 0.27 mV.

The gain at ss lies 0.33 dB under tt at 100 kHz, within the 1 dB that the plan allows, and 2.3 dB over the specification's 9 dB. The reference holds gm nearly flat over the corners (54.5, 54.2 and 55.3 uS with the outputs held), while the MIM corners move Cs by 10 %, so the gain follows 1/Cs and reaches 12.5 dB at ff, over the 12 dB budget. The gain at 200 kHz lies 0.1 dB under that at 100 kHz, from the CH1 pole of the load.

The third harmonic with the outputs held and the output-conductance term both miss their budgets, and they partly cancel on the real load, so their sum holds. The devices run in moderate inversion because the CH1 swing leaves them about 0.25 V of drain-source voltage at ss. CH1 read through the tg_n4p8 switches at ss carries -31.5 dBc, while the charge that the cell delivers carries -56.1 dBc, so the switches of the first sizing, which do not settle at ss, are the cause there.

The common mode at ff settles 31 mV under vdd/2, because the sink's balance lies at the bottom of the amplifier's output range there (review of the gm-cell, G3). After start falls the common-mode loop still moves vcmfb by 3 to 17 mV over the record (G5), so every vcmfb row misses, and the common-mode drift lies at its 5 mV row at tt and ss (4.9 mV over the short record, 5.1 and 5.8 mV over the long one). The differential drift of about 1 mV at tt and ss comes from the start. The tone runs during start, and the current that it drives through each gate's coupling MIM leaves C w A R on the gate as start falls, opposite on the two halves, which then relaxes with the 91 us of the gate bias. In runs of the held bench made while sizing the bypass and not kept, bypasses of 1 um and 2 um read -83 nA of quiescent differential current at ss, and 2 um and 4 um read -38 nA. Wider bypasses cut the error further but inject more charge into the gates as start falls (4 um and 8 um read -17 nA and 2 % less gm at ff).

Against the cell before this rebuild (the gm-cell datasheet at commit fc4140c: 11.43, 11.16 and 12.40 dB, -62.8, -56.6 and -71.9 dBc, 54.0, 52.8 and 57.3 uA, and 89.9, 14.8 and 103.3 mV of headroom at tt, ss and ff, all at 100 kHz) the gain rose 0.10 to 0.22 dB, the THD of the output charge is 0.3 to 4.3 dB higher and stays 1.2 dB or more inside its budget, the current rose 1.4 to 1.6 uA, and the headroom at ss fell from 14.8 to 7.7 mV. With the outputs held at 100 kHz the cell now reads 1.6 and 1.8 % more gm at tt and ss and 0.6 % less at ff (54.5, 54.0 and 55.4 uS), from XMR2 in 4 wider fingers, and the gain at ss needs that at 200 kHz (11.23 dB against 11 dB). The wider swing pays for it in headroom. These losses buy a start of 1.5 us in place of 4 us, after which the gates of a cell on a ramped supply lie within 0.1 mV of a steady cell's where 2 to 4 mV were left before, and 4 rppd bodies in place of 68, while the headroom and the THD stay inside their budgets. The noise reads 0.2 to 0.7 nV/rtHz lower, and the gm row for the noise is now met.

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
     - halves the width of both devices of each signal inverter and leaves the unit finger of the reference and the bias lines
     - gm, outputs held
     - about half of the clean 54 to 55 uS, since the inverters carry half the current at the same density
     - 28.9, 28.5 and 29.8 uS against the 45 uS of the row, caught at every corner
   * - cmfb_deleted
     - deletes XMCMFB, the amplifier's output device, and leaves va a DC path through the pair
     - cm, real load
     - once start has fallen the sinks are pulled off, so the common mode rises
     - 64, 86 and 25 mV against the 20 mV of the row, which the clean cell misses at ff (31 mV), so the sign-off judges no catch and the fault is listed in signoff/pending

Both were run from a cold start by the faults check of the sign-off run of signoff/gmcell.toml named above.

A random draw of eleven device faults on the real-load bench of the cell before this rebuild (seed 20261223) left four that no row caught. The nMOS gate bypass is one nMOS now, so its pMOS, one of the four, is gone. The other three, each half of a transmission gate whose other half still passes the level or a start device that is off once start has fallen, are listed in signoff/pending. The rebuilt cell was not drawn again.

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
   * - gain at 200 kHz (dB)
     - 11.56, 11.23, 12.41
     - gm with the outputs held over Cs fs, Cs of 12 units at the corner's capacitance (12.0, 13.2 and 10.8 uS)
     - 13.15
     - 12.28
     - 14.18
   * - gm a half, outputs held, 1 MHz (uS)
     - 54.5, 54.2, 55.3
     - .ac of the continuous parts at 100 kHz (noise bench)
     - 55.3
     - 55.2
     - 55.6
   * - third harmonic with the outputs held (dBc)
     - -58.5, -63.3, -52.8
     - a static sweep of the continuous parts at the same gate swing (noise bench)
     - -59.8
     - -65.6
     - -53.3
   * - noise (nV/rtHz)
     - 29.3, 32.5, 25.5
     - channel noise 4kT gamma / gm of both halves with gamma 2/3 to 1 and gm from .ac, plus each switched MIM as 4kT/R into the coupling MIM
     - 21.4 to 25.7
     - 23.6 to 28.2
     - 18.7 to 22.5

The real load reads 1.0 to 1.8 dB under gm/(Cs fs), from the output conductance against Cs fs and from the switches' capacitance on Cs. The held gm at 1 MHz reads 1 to 2 % under .ac after the charge of each period is corrected by sinc(f T). The static and the 100 kHz third harmonic agree within 2.3 dB. The simulated noise lies 13 to 38 % over the channel and resistor noise, which leaves out the devices' flicker noise. The line movement is read by the numpy reading of every bench, and a test runs it against ngspice's own averages over the same periods of a line that moves 0.6 mV under a clock ripple (tests/test_gmcell_short.py). Each check would catch a factor of 2 or a wrong sign.

Cost and timing
---------------

Every transistor and every rppd device (an OSDI model) costs time at every time point, whether it switches or not. 3 us of gmcell_load at tt on one thread, on an 8-core machine with no other job, took 30.6 s with the cell before this rebuild and 24.6 s with the cell as built, the least of three runs each, and 8.2 s with the cell replaced by resistors. Runs of one deck spread by up to 45 % on this machine. The cell alone therefore costs about 7.5 s per simulated microsecond before and 5.5 s after, on its schematic.

The sign-off extraction will write every finger as its own device, so at 0.2 s a finger and 20 % for the wiring the extracted cell would cost about 27 s per simulated microsecond before and 23 s after. At S = 1.5 us the shaper's budget, (61 S + 284.5 us) times the cost per simulated microsecond within 12,000 core-seconds, allows 31.9 s per simulated microsecond, so the extracted gm-cell alone would take about three quarters of it. The mirror chain keeps its unit fingers, because the ratios of the copies rest on them. With every copy drawn as one finger of its full width (59 fingers) a sign-off run of that variant, not kept, read a held gm of 92, 87 and 100 uS at tt, ss and ff against 54 to 55 uS, because narrow and wide fingers differ in threshold, so that saving was not taken.

In CI, signoff/gmcell.toml runs gmcell_load and gmcell_gm at the three corners and each fault on its row's bench at the three corners, twelve simulations in all. On a clean clone of commit de1adfe with an empty HOME, .ci/run took 280 s on the 8-core machine, of which the gm-cell's sign-off took 146 s (73 s for its rows and 73 s for its faults), and 578 s on two of its cores (taskset -c 0,1), of which the gm-cell's sign-off took 399 s (144 s and 255 s), 13.3 core-minutes against the 20 core-minutes of the plan's budget. The sign-off run of signoff/gmcell_char.toml named above took 519 s for its rows on the 8-core machine, with the CI configuration running beside it.

Bench timing and step
---------------------

The largest step of every transient is 1 ns. In a convergence run of the real-load bench at tt on the cell before the sink's last change, steps of 0.1 ns, 1 ns and 2 ns gave gains of 11.6058, 11.6035 and 11.6003 dB, THD of the output charge of -62.0, -61.7 and -61.4 dBc, held third harmonics of -59.09, -59.08 and -59.08 dBc and output-conductance terms of -54.9, -54.7 and -54.6 dBc, so 1 ns holds every row within 0.3 dB. CH1 read through the switches moves more with the step (-52.9, -54.3 and -56.4 dBc), so that printed figure is read 1.4 dB optimistic at 1 ns. The convergence run was not repeated on the rebuilt cell.

Waveforms
---------

.. image:: gmcell_thd_ss.png

CH1 of both halves at ss over the record of the real-load bench, with the values read at the end of ph1 (upper), and four clock periods around the CH1 peak with the cell's output current (lower). CH1 rises for 80 ns while Cs is away, and falls in ph1 when Cs returns reset to vcm. The plot was written by scripts/gmcell_plot.py from the record of the cell before this rebuild and was not redrawn.

Not yet measured
----------------

The cell has no layout, so nothing here is extracted, and mismatch was not simulated (offset, common-mode rejection). The noise figure covers the continuous parts only, without the kT/C of the switched MIMs and their folding. Supply rejection, the phase drivers' current and the cell's response to the shaper's other phases are not measured, and the convergence run was made at tt only.
