Design review
=============

The plan of the shaper was reviewed against the requirements before any design
work began. Every finding below is a concrete case worked through the plan
(headroom, range, settling, corners, start-up and the budgets, with real loads
and parasitics) and was shown by reading the plan, by small Python charge
models or by short ngspice runs on the kit's models. The plan was changed for
each of R1 to R13. Equation numbers refer to A Charge-Sharing IIR Filter With
Linear Interpolation and High Stopband Rejection, called the reference paper
below.

Each row is listed in signoff/pending until its covering test or run exists.
The proof study (the Proof study page of the reference manual) and its tests in
tests/test_schedule.py, tests/test_model.py and tests/test_proof.py now cover R2
and R8, and cover R1 and R13 in part. The switch characterisation bench bears
on R4 in part, and the array check of the own layout rule covers R7.

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Sizing from equation (10) of the reference paper (section II-D) treats
       the incremental capacitors as feed-forward. In the circuit CH and CIH1
       to CIH3 share charge, so the low-frequency history capacitance is
       CH + 3 CIH. With CH = 0.9 Cs and CIH = 1.9 Cs an exact charge model
       gives 118 to 120 kHz instead of 500 kHz, and code zero reaches only
       147 kHz.
     - high
     - Ratios come from an exact charge-conservation model with one sharing
       matrix per sub-phase. The first sizing (CIH near 0.2 Cs, CH near
       0.43 Cs) gives 500 kHz and 34 to 37 dB at 3 MHz, which leaves 4 to
       7 dB over the specification's 30 dB row. The bandwidth code switches
       the total history capacitance.
     - In part. test_exact_model_matches_the_shaper_bench_to_3_mhz holds the
       exact model within 0.1 dB of the ideal-switch shaper testbench up to
       3 MHz (0.0006 dB in the proof study), and
       test_doubled_cs_leaves_the_bandwidth_window runs the Cs-doubled ratios
       on that testbench (745 kHz at the chosen ratios). The review read each
       -3 dB point against the gain at 50 kHz, while the proof study reads it
       against the DC gain. Read against DC, the review's model gives
       104.25 kHz for the first sizing and 454.8 kHz at the chosen ratios,
       where the study gives 104.4 and 455.7 kHz. Read against 50 kHz, the
       study gives 117.8 and 458.9 kHz, where the review gives 117.6 and
       458.1 kHz on its 1 kHz grid. The code table of the study and
       sizing/shaper.toml carry both readings, and the transistor-level tf
       bench will read against 50 kHz because the ac-coupled input has no
       gain at DC. tf at three corners and the Cs-doubled fault of the
       shaper sign-off are not built yet, so the row stays in
       signoff/pending.
   * - R2
     - pis1 to pis3 were high only inside phase 1, so the switched two thirds
       of Cs never carried charge to CH2 to CH4 and were never reset. The gain
       rose by 9.5 dB and the bandwidth fell to 181 kHz.
     - high
     - pis1 and pis3 are low only in sub-phases 2 to 4 of phase 1 and pis2
       only in sub-phase 3, and all three are high for the rest of the
       period. One table in samsha.schedule drives the models, the ideal
       benches and the signed-off benches.
     - test_dc_gain_is_gm_over_cs_fs holds the DC gain of the ideal-switch
       shaper testbench to gm/(Cs fs) within 0.1 dB (0.0001 dB in the proof
       study), and tests/test_schedule.py checks every edge and gap of the
       table and its rendered sources. The exact model of the old schedule
       gives +9.5 dB and 172 kHz.
   * - R3
     - A pMOS mirror fed from an rppd resistor loses 2.9 to 3.1 dB of gm at ss
       (1.08 V, 85 C, res wcs). MIM wcs adds 10 % to Cs, switch parasitics on
       the Cs node add another 12 to 19 %, and the gm-cell output resistance
       costs 0.6 dB. The ss gain comes out at 5 to 7 dB against the
       specification's 9 dB row.
     - high
     - The gm-cell current is referenced to a switched MIM unit clocked at fs
       (a constant-gm reference with a start-up branch), so gm follows
       Cs fs over the corners. The Cs-node parasitics are counted in Cs. The
       ss gain is budgeted from a corner run of the gm-cell bench with at
       least 1 dB of margin after extraction.
     - In part, on the gm-cell's schematic. Its real-load bench (gmcell_thd)
       reads the gain at three corners and its start-up bench (gmcell_start)
       ramps the supply at three corners, both in signoff/gmcell.toml, and
       the gm_halved fault fails the gain_low row there. The gain still
       moves with the corner (the gm-cell datasheet gives the figures), and
       tf gain at ss after extraction waits for the shaper. The row is
       listed in signoff/pending.
   * - R4
     - A 10/20 um TG is 1.41 to 1.47 kOhm at mid-rail at ss and moves from
       0.30 to 1.41 kOhm over the signal swing. With the first sizing the
       pih window settles for 2.2 to 3.3 time constants and the last pis
       window (3.5 ns, two switches in series) for 1.7, which leaves a
       signal-dependent error of several percent.
     - high
     - Switches are sized for at least 7 time constants in the worst window,
       the last pis sub-phase at ss and mid-rail with the final capacitors,
       and are drawn as fingers. The driver current at ff is budgeted again
       from the resulting gate load.
     - In part. The settling bench of the shaper schematic
       (benches/shaper_settle.sp, ``make shaper-parts``) reads the residual
       of every window of the schedule at ss with the final capacitors and
       the block's own drivers. Every window that begins as a switch closes
       settles for 7.4 time constants or more, the last pis sub-phase for
       8.4 (shaper page, section Settling at ss). The 1 ns gaps after an
       incremental capacitor opens read 6.4 to 6.9. The bench runs outside
       CI, and the current row at ff waits for the tf bench. The row is
       listed in signoff/pending.
   * - R5
     - One shaper sign-off is about 70 runs (3 corners, 40 mismatch samples,
       codes, alias, noise, thd and three faults). A half-sized model ran at
       6.6 s per simulated us, so a 12 us run of the whole block takes near
       160 s and the sign-off near 95 minutes on 2 cores, and CI would time
       out on every landing.
     - high
     - The first shaper bench times one run of the whole extracted block
       before the bench form is fixed, and the plan keeps a table of run
       count times measured time. Runs are made cheaper without dropping a
       sample or a row (a band-limited pulse read by DFT, one driver per
       phase, capacitance-only extraction). S3 shows that the budget is
       still exceeded.
     - Not built yet. The recorded timing of the first shaper bench and the
       CI time of each landing will carry it. The row is listed in
       signoff/pending.
   * - R6
     - The THD allocation of -56, -58 and -60 dBc was summed as power. The
       gm-cell HD3 and the output-resistance term are third harmonics at the
       same node and add as phasors, to 3.84e-3 or -48.3 dBc, over the
       specification's -50 dBc row.
     - medium
     - The allocations become -60 dBc (gm-cell), -62 dBc (output resistance)
       and -64 dBc (switches), with a linear sum of -52.3 dBc. S2 shows that
       the output-resistance share is exceeded for the plan as written.
     - In part. The gm-cell's real-load bench measures its third harmonic
       with the outputs held (hd3) and the output-conductance term on the
       real CH1 load (gds) at three corners. Both miss their allocations,
       while their phasor sum (the thd row) holds. thd of the shaper waits
       for the block. The row is listed in signoff/pending.
   * - R7
     - The own layout rule grouped capacitor units by top-plate net. Bits
       are switched at the bottom plate, so every active unit shares one top
       net, and a 4-bit array whose MSB fills the left half passes with its
       centroid a full pitch off centre.
     - medium
     - Units are grouped by the bit's bottom plate. The tolerance is half a
       unit pitch, and equality is treated the same way in every test.
     - Covered. The array check of the own layout rule (``python -m
       samsha.rules array``) groups units by the net of their Metal5 bottom
       plate. Its tests in tests/test_rules.py include this case (four bits
       with the MSB in the left half fail) and the half-pitch edges in both
       axes. tests/test_caparray.py and the msb_off_centre fault of the
       primitives sign-off apply a generator patch that gives the MSB the
       left columns of caparray_ch4, and the check fails it.
   * - R8
     - At alpha = 0.9 and alpha_o = 0.5, equation (7) of the reference paper
       (section II-C) is 7.2 dB from an exact ideal-switch model at 50 kHz,
       14 dB at 100 kHz and 16 dB at 1 MHz, because its recursion for v1
       omits the charge that the incremental capacitors return. Equation
       (11) agrees within 0.14 dB, and equation (3) is exact when read as
       vn3/vn.
     - high
     - The comparison is run as the requirement states it. A miss of
       equation (7) is kept as a listed miss with its measured difference and
       its analysis, and is never tuned away. The exact model is compared
       with the same benches.
     - tests/test_proof.py holds equations (3) and (11) and the exact model
       within 0.5 dB of their testbenches and keeps equation (7) as a listed
       miss. The proof study measured 0.0001 dB for equation (3), 0.0006 dB
       for equation (11), at most 0.11 dB for the exact model (the shaper
       testbench at alpha = 0.9), and 20.9 dB for equation (7) (7.2 dB at
       50 kHz, 16.5 dB at 1 MHz).
   * - R9
     - A least-squares fit over 10 us after 2 us of settling reads the 50 kHz
       tone 0.25 dB low and 500 kHz 0.32 dB low, because the input high-pass
       (corner under 10 kHz, time constant near 16 us) is still settling.
     - low
     - The coupling capacitors start at their steady-state charge, or the fit
       carries the high-pass decay, or the bench uses a band-limited pulse.
       The fitted gain is compared once with a long run.
     - Not built yet. The cross-check of the tf measure against a long run
       will carry it. The row is listed in signoff/pending.
   * - R10
     - gm = 3.5 Cs fs with Cs = 1 pF is 35 uS a half, and the gm-cell channel
       noise alone is 25.1 nV/rtHz differential at 27 C, over the
       specification's 20 nV/rtHz stretch row before any kT/C.
     - low
     - Noise enters the budget, and Cs and gm are chosen on the NSGA-II front
       with the other rows. The channel noise alone needs 55 uS or more a
       half.
     - In part. The gm-cell's noise bench runs .noise of its continuous
       parts at three corners and prints the input-referred noise and gm a
       half, which stays under the 55 uS. The kT/C deck and the NSGA-II
       front wait for the shaper and the sizing flow. The row is listed in
       signoff/pending.
   * - R11
     - Wider switches and the 50 MHz pih rate raise the driver current from
       119 uA at ff for the first sizing to 178 to 476 uA at 7 time
       constants, over the 250 uA allocated to the drivers.
     - medium
     - The smaller capacitors of R1 shrink the switches. The drivers are
       budgeted from the gate load that R4 sets, and drivers, gm-cell,
       reference and CMFB together stay under 500 uA at ff.
     - In part. One driver a phase signal makes the gate signals of both
       halves, and the block draws 209, 187 and 235 uA at tt, ss and ff,
       drivers included, in the cost bench of the schematic (shaper page,
       section Simulation budget). The current row of the tf bench is not
       built yet. The row is listed in signoff/pending.
   * - R12
     - Whether the CMFB fault fails the THD row or crashes ngspice depends on
       the device that the patch removes, and a crash is not a catch.
     - low
     - The patch deletes the output device of the CMFB amplifier and keeps a
       DC path on the nMOS gate bias, so the run completes and THD is
       measured.
     - The cmfb_deleted fault of signoff/gmcell.toml deletes the amplifier's
       output device (XMCMFB), and vcmfb keeps a DC path through the pair,
       so the run completes. The fault is not caught, because the thd row
       already misses at ss and because the common-mode feedback of the
       built cell trims only a quarter of the nMOS current (G2 below). The
       row is listed in signoff/pending.
   * - R13
     - An exact charge model of the corrected schedule (CH = 0.43 Cs,
       CIH = 0.2 Cs) gives 40.3 dB of rejection at fs + 100 kHz with the
       staircase and 40.2 dB with a constant Cs. CH1 integrates the gm
       current for the whole period and every part rejoins it, so the window
       stays a rectangle one period long.
     - medium (stretch row)
     - An alias study compares connections in which a disengaged part's
       charge leaves the group, weighed against gain and noise, and is
       reported whichever way it falls. The same model run reproduced R1
       (117.6 kHz before, 498 kHz and 34.2 dB at 3 MHz after), R2 (+9.3 dB,
       180 kHz) and the Cs-doubled fault (804 kHz).
     - In part. test_staircase_as_drawn_gives_no_window runs the ideal-switch
       shaper testbench at fs + 100 kHz with and without the staircase, and
       the proof study adds a connection that resets the open parts (40.3,
       40.4 and 30.5 dB at the chosen ratios). The transistor-level alias
       bench is not built yet, so the row stays in signoff/pending.

Second review of the plan
-------------------------

A second review of the corrected plan gave cases S1 to S3. They were found by
reading the plan, and nothing was simulated in that review. For this record
their arithmetic was recomputed in Python, and the CH1 swing of S2 was also run
through an ideal charge model of the first stage of one half, with the pis and
pih windows of the plan's phase schedule. The check column gives the figures
obtained. All three concern parts that are not built yet, and the plan does not
yet carry their fixes. The rules that follow from them are given in the Shaper
page of the reference manual.

.. list-table::
   :header-rows: 1
   :widths: 4 28 24 7 20 17

   * - id
     - failing case
     - check
     - severity
     - fix
     - covered by
   * - S1
     - outp and outn are the bare top plates of CH4, and neither the port
       table nor any bench gives them a load. At 55 uS and 13 dB, Cs is about
       1.2 pF. A next stage that samples each output onto 0.5 pF and resets
       it every period removes CL v4 per period, so at low frequency
       Cs (v3 - v4) = CL v4 and v4 = v3 / (1 + CL/Cs). A block signed off at
       10 dB then delivers 7 dB, under the specification's 9 dB row. A static
       load adds to CH4 and lowers the bandwidth instead. Sign-off sees only
       the unloaded output, so every row still passes.
     - Holds. Cs = 55 uS / (10 MHz x 10^(13/20)) = 1.23 pF. The loss is
       20 log(1 + 0.5/1.2) = 3.03 dB (2.96 dB at 1.23 pF), so 10 dB becomes
       6.97 to 7.04 dB. The bandwidth loss from a static load was not
       computed.
     - high
     - The port table and the datasheet of the shaper must state the largest
       static and sampled load capacitance, and every shaper bench must
       connect that load. A buffer is added if a row then fails.
     - In part. The shaper page's port table states a static 100 fF and
       a sampled 100 fF on each output, and the long run at tt applies
       them: 10.43 dB loaded against 11.35 dB bare, a shift of 0.93 dB
       against 20 log(1 + CL/Cs) = 0.70 dB and 0.75 dB in the exact
       charge model with the same load (shaper datasheet), so the shift
       misses the hand figure by 0.23 dB. The benches of the block's
       sign-off, which must apply the load too, are not built yet. The
       case is listed in signoff/pending.
   * - S2
     - At 12 dB of gain and 200 mVpp differential input each output half
       swings +-0.2 V. The gm-cell drives CH1 for the whole period, but Cs
       loads it only in phase 1, so in the other 80 ns 0.8 of the period's
       charge (Cs x 0.2 V) lands on CH + 3 CIH = 1.03 Cs and CH1 swings
       wider than the output before phase 1. A cubic output-resistance error
       grows with that swing, and with the gm-cell at -60 dBc and the
       switches at -64 dBc the linear sum misses the specification's -50 dBc
       row before any device leaves saturation. The sizing bench loads the
       gm-cell with 1/(Cs fs), which hides this until the whole block is
       simulated.
     - Holds, and by a little more than the case states. The half swing is
       0.199 V and CH1 peaks at 0.199 + 0.8 x 0.199 / 1.03 = 0.354 V (1.78
       times the output), not 0.34 V. The charge model gives 0.356 V. At
       1.08 V with a vdd/2 common mode CH1 spans 0.19 to 0.89 V (0.20 to
       0.88 V follows only from 0.34 V). The period mean of the cubed
       CH1-to-output ratio rises 8.0 dB (7.2 dB at 0.34 V), so -62 dBc
       becomes -54 dBc. The linear sum is -49.3 dBc with the case's -55 dBc
       and -48.8 dBc with -54 dBc. At the plan's 13 dB target CH1 peaks at
       0.40 V.
     - high
     - The gm-cell must be sized with the real CH1, CIH and switched Cs as
       its load. Headroom and THD are budgeted for the peak CH1 voltage, and
       the 13 dB gain target is lowered or CH1 is enlarged to suit.
     - In part. The gm-cell's real-load bench drives the real CH1 (CH of 5
       units, three CIH of 3 units, Cs of 12 units on tg_n4p8 switches) at
       three corners and prints the CH1 peaks and the least saturation
       margin of the inverter devices, which holds. The distortion terms
       miss their allocations (R6), and thd of the shaper waits for the
       block. The case is listed in signoff/pending.
   * - S3
     - The simulation budget of the plan counts 49 tf runs of 5 us, 6 thd and
       3 alias runs of 12 us and 6 codes runs of 5 us, at 16.3 s per
       simulated us, against the 35 minutes that CI gives the shaper. The
       pulse method also needs each pulse run repeated without the pulse,
       and mismatch makes that offset differ in every sample, so the
       reference runs cannot be shared. Noise runs, extracted parasitics and
       the real gm-cell come on top.
     - Holds. The runs total 245 + 108 + 30 = 383 us, or 104 core-minutes
       and 52 minutes on 2 cores. The 55 reference runs add 275 us, so
       658 us take 179 core-minutes, 89 minutes on 2 cores. Fitting 70
       core-minutes needs 6.4 s per simulated us.
     - high
     - The shaper sign-off must count its reference runs. Before block
       layout the total must fit 70 core-minutes (6.4 s per simulated us at
       658 us) on a netlist with estimated parasitics, by shorter records or
       fewer transistors.
     - Not built yet. The timing of the first shaper bench on the whole
       block and the CI time of each landing will carry it. The case is
       listed in signoff/pending.

Third review of the plan
------------------------

Before the shaper is built at transistor level, the benches, the bias start and the budget were reviewed again at their limits, mode changes and faults, with the exact charge model and short ngspice runs on the kit's models. The plan was changed for each case.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The planned runs add to 419 us of transient, 114 core-minutes at the
       schematic's 16.3 s per simulated us, and the sign-off extraction
       writes every finger as its own device, so an extracted switch costs
       about three times its schematic (9.4 against 3.0 s/us on an
       18-switch probe). A trnoise density at 200 kHz with a 1 sigma spread
       under 1 dB needs about 250 us a corner.
     - high
     - tf records of 2.5 to 4 us from a settled start, switches of few
       fingers, and noise from .noise of the continuous parts plus a kT/C
       deck run as a command bench. The timing table is written again with
       measured seconds before layout, and no sample, corner or row is
       dropped.
     - In part. The gm-cell's benches are timed in the gm-cell datasheet,
       and its noise comes from .noise of its continuous parts in a command
       bench. The shaper page's timing table holds measured seconds of the
       schematic (42.7 to 56.2 s per simulated us) and an extracted
       estimate, and a whole sign-off would take about 311 core-minutes on
       the schematic and 771 after extraction against 200, so the case is
       not met. It is listed in signoff/pending.
   * - T2
     - At code 5 bits 1 and 3 of every CH are open, and each open bottom
       plate floats on an nMOS to vss. The plate follows its top plate below
       vss when CH1 swings low, and the off switch conducts in reverse. One
       800 fF bit on a 2 um nMOS passed 103 fC in the first 100 kHz cycle,
       and the harmonics read -39.7 dBc.
     - high
     - No open plate floats: a second switch joins an open bit's bottom
       plate to its top plate, or the bits are switched at the top plate. tf
       and thd run at a code with open bits.
     - In part. A code bit of the shaper schematic (code_bit) joins its
       bottom plate to the bus through a pMOS while it is open. The open-bit
       bench (benches/shaper_openbit.sp, ``make shaper-parts``) swings the bus
       by the CH1 peak with every bit open: the bottom plates stay 243 mV
       (ss) and 362 mV (ff) or more above vss, and an open bit holds 8.6 mV
       at most. tf and thd at a code with open bits wait for those benches.
       The case is listed in signoff/pending.
   * - T3
     - The input coupling's tail over a short record corrupts a pulse
       reading: at a 5 kHz corner a 40-period record reads 0.7 dB low at
       50 kHz and 40.8 dB for 37.5 dB at 3 MHz, and a sine started at zero
       leaves a decaying term that alone reads -50.5 dBc over 10 us. A
       reference run removes only additive offsets.
     - high
     - The tf post script removes the tail before reading any bin, and
       records of 40 and 80 periods must agree at the largest corner
       allowed. The thd tone starts at the coupling network's steady-state
       phase, or the corner is held at 2 kHz or lower, and the bench prints
       the residual.
     - In part. The gm-cell's corner is 1.5 kHz at every corner (noise
       bench, .ac of the continuous parts), and its thd and settle benches
       start each tone at the phase at which the coupling network's steady
       state crosses zero as start falls. The fit of each record carries an
       offset and a drift, and the thd bench prints the drift. The tf
       record-length test and the long multi-tone run wait for the shaper.
       The case is listed in signoff/pending.
   * - T4
     - At the operating point a switched MIM conducts nothing, so the
       constant-gm reference has no resistor and the switched-capacitor CMFB
       senses nothing, and both reach the gates through the bias resistance
       with a time constant of 32 us or more. A start error keeps 85 % of
       its size over a 5 us run, as an error in gm that no reference run
       removes, and .ic cannot reach it under a layout fault.
     - high
     - A start input bypasses each gate-bias resistance while the reference
       and the CMFB storage charge. Every bench prints its quiescent drift
       and fails above a stated bound.
     - In part. The gm-cell has the start input, and every gm-cell bench
       raises it for the first 1.5 us and prints its drift and the movement
       of its bias lines against a bound. From a supply ramp the gates now
       lie within 0.11 mV of a cell on a steady supply (G4 below), but the
       common-mode loop still settles after start falls (G5 below), and
       the shaper's benches are not built yet. The case is listed in
       signoff/pending.
   * - T5
     - With a constant-gm reference, halving every width of the gm-cell
       group doubles the current and leaves gm where it was, so the gain row
       holds. Cs is held twice (the unit count in sizing/shaper.toml and the
       drawn parts of caparray_cs), so a patch of the first draws nothing.
     - medium
     - The gm patch halves the signal inverters only. Cs has one sizing
       source, from which the drawn parts follow, and its patch doubles the
       drawn parts. The manual gives each fault's expected figure.
     - In part. The arrays of the shaper take their unit counts from
       sizing/shaper.toml alone, and tests/test_caparray.py shows that a
       patch of cs_parts there changes the drawn caparray_cs. The gm_halved
       fault of signoff/gmcell.toml halves the width of the signal inverters
       and leaves the unit finger of the reference and the bias lines, and
       it fails the gm row, read with the outputs held (its expected and
       measured figures are in the gm-cell datasheet). The cs_doubled fault
       waits for the shaper's tf bench. The case is listed in
       signoff/pending.

Review of the gm-cell as built
------------------------------

The gm-cell departs from the plan in its common-mode feedback, which drives a sink on each output and leaves the nMOS gates on a replica line at 3/4 of the pMOS current, and in a start length of 4 us. In the first schematic runs the plan's feedback through the gate-bias resistances went on moving the nMOS gates for their 100 us time constant after start fell (by up to 70 mV), so the feedback was moved to DC-coupled sinks. The changes were reviewed against the requirements and the plan alone. The cell was rebuilt from the text of the changes and run in ngspice at the three corners, and the findings are below. The covering rows and their figures on the cell itself are given in the gm-cell datasheet, and every finding that is not closed is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The inverter runs in weak to moderate inversion (about 0.6 uA a
       finger). Its own third harmonic with the output held is -48 dBc (tt),
       -52 dBc (ss) and -43 dBc (ff) in a static sweep, against -60 dBc, and
       the good figure on the real load at tt comes from the CH1 swing
       cancelling that term. The cancellation does not hold over the
       corners, so the cell with its CH1 load reads -49.9 dBc at ss.
     - high
     - Bias the inverter in strong inversion (a static sweep gives
       -75 dBc at every corner for nMOS W 1 L 2 and pMOS W 2 L 1 at 8 uA),
       check the CH1 headroom against a saturation voltage near 0.2 V, and
       budget the third harmonic with the output held.
     - The hd3 and gds rows of the gm-cell's real-load bench. Open: the cell
       reads -59.1, -65.0 and -53.1 dBc with its outputs held.
   * - G2
     - With XMCMFB deleted the output common mode moves only 64 to 76 mV,
       because the reset of Cs to vcm in every period is an 83 kohm path
       and the sink carries under 1 uA, so THD moves by at most a few dB and
       the fault is not caught at any corner.
     - high
     - Give the common-mode feedback the whole nMOS current, as the plan
       had it, or list the fault as a miss. The design is not weakened to
       catch it.
     - The cmfb_deleted fault of signoff/gmcell.toml, on the CH1
       common-mode row of the short real-load bench. In part: the fault
       moves the common mode 64, 86 and 25 mV (tt, ss, ff) against the
       20 mV row, but the clean cell misses that row at ff (G3), so the
       fault cannot be judged and stays listed.
   * - G3
     - The sink's balance gate voltage (0.24 to 0.33 V over the corners)
       lies at the bottom of the amplifier's output range. At ff the
       amplifier cannot reach it and the common mode settles 53 mV under
       vcmr, and at ss the tail has 78 mV across it.
     - medium
     - Size the sink so that its balance lies near the amplifier's balanced
       output, widen the pair or move it into weak inversion for tail
       headroom, and hold the replica diodes at the signal devices' drain
       voltage.
     - The cm rows of the short real-load bench, the thd bench and the
       supply-ramp bench. Closed on the schematic: the common-mode loop
       now holds a replica of one half at vcmr with a pMOS-input
       amplifier whose output reaches the sinks' gate at every corner
       (0.23 to 0.28 V), and the CH1 common mode lies within 15 mV of
       vdd/2 at every corner (gm-cell datasheet).
   * - G4
     - From a supply ramp at ss the start-up stops injecting when the
       reference is still 169 mV low on vgr, and the reference then climbs
       slowly. At the fall of a 2 us start vbn is 78 mV low and vbp 53 mV
       high, the gates hold that for about 100 us, and gm is 6 dB low.
     - high
     - Hand over from the start-up near the final current, or set the start
       length from ramp runs at ss (about 4 us), or add a settle detector.
     - The start_gate row of the start-up bench. Closed: with the faster
       reference and start-up of the fourth review (U1) a 1.5 us start
       leaves 0.10, 0.08 and 0.02 mV on the gates at tt, ss and ff against
       the 1 mV row.
   * - G5
     - While start is high vcmfb is tied to vbn, but the sink's balance lies
       15 mV (tt), 46 mV (ss) and -14 mV (ff) away, so the common mode
       moves by 21 to 40 mV after start falls, and the thd benches read
       12 to 22 mV of drift.
     - medium
     - Release the tie earlier, or precharge vcmfb to a replica of its
       balance, and give the drift a bound that is checked at ss.
     - The cm_drift rows and the vcmfb_move rows of every bench. Closed on
       the schematic: vcmfb is no longer preset, it follows the replica
       from power-up, and it moves 0.38 mV at most after start falls in
       every bench at every corner (gm-cell datasheet).

Fourth review of the plan
-------------------------

The gm-cell's sign-off took 53 minutes of a 2-core CI run, so the plan was changed to treat simulation cost as a design figure, traded like current or area. The changed plan was reviewed against the requirements at its limits and mode changes, and the plan was changed for each case. U1, U4 and U5 bear on the gm-cell and are covered by its benches as rebuilt for a short start (the gm-cell datasheet, section Start). U2 and U3 bear on the shaper's benches and its cost, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The switched-MIM reference settled with a time constant of about
       0.6 us. After a 2 us start the gates were 57 mV off at tt and
       158 mV at ss. A preset of the tt value of 1/(C fs) is 22 % off at ss
       (about 1.7 dB of gain), and if it ends together with the gate bypass
       the error stays on the gates for the 100 us of the gate bias.
       Closing every switch during start also closes ph2 and ph4 together
       and shorts the reference's resistor.
     - high
     - The start S is a budget figure traded against the cost per simulated
       microsecond. The clocks run through start. The bias is preset first
       and the gates are released only once the lines have settled.
     - The s_ramp, s_cold and twostart rows of signoff/gmcell_char.toml
       (every line within 0.5 mV, the common modes within 2 mV and the
       gain within 0.02 dB of a 20 us start, from a supply ramp and from a
       cold start at tt, ss and ff) and the line movement rows of every
       bench. The cell keeps ph2 and ph4 running, its start-up branch
       stops injecting on its own once the reference conducts, and the
       gates follow their lines until start falls at 1.0 us. The shaper
       presets Cs and the history capacitors to vcm through its own
       switches, and a start divider on vcm charges them. The goal of
       0.5 us is not reached (gm-cell datasheet, section Start).
   * - U2
     - The filter starts from rest at S while the tone runs, so the first
       100 samples of a zero-phase start read -23.1 dBc in a charge model of
       the chosen ratios, and the alias tone at fs + 100 kHz falls in the
       bin of its 100 kHz reference.
     - high
     - The thd record discards its first 2 us, with a test that 2 us and
       4 us give the same THD, and the alias bench takes two records.
     - Open. The shaper's thd and alias benches are not built yet.
   * - U3
     - The limit of 35 s per simulated microsecond lay below the sum of the
       plan's own parts, and every transistor costs 0.17 to 0.2 s per
       simulated microsecond whether it switches or not.
     - high
     - The budget bounds (61 S + 284.5 us) times the cost per simulated
       microsecond at 12,000 core-seconds, and transistors are counted.
     - In part. The gm-cell's counts are in the gm-cell datasheet, and the
       shaper page counts the block (204 transistors, 453 fingers) and
       gives its measured cost and the budget table. The block is over the
       budget and no cut within the present circuit closes the gap
       (brief:case:sim_budget).
   * - U4
     - The gm-cell's two faults were read only by its 15 us real-load
       bench, which cost 9 runs of that bench, and the plan's CI ran no
       gm-cell configuration.
     - high
     - gm_halved moves to a transconductance row with the outputs held and
       cmfb_deleted to a CH1 common-mode row of a short real-load run, in
       signoff/gmcell.toml, which CI runs.
     - gm_halved is caught on the gm row at every corner. cmfb_deleted
       moves the common mode 64, 86 and 25 mV (tt, ss, ff) against the
       20 mV row, but the clean cell misses that row at ff (31 mV, G3),
       so the fault cannot be judged and is listed in signoff/pending.
       The gm-cell's share of CI is in the gm-cell datasheet.
   * - U5
     - A gate error left at the fall of start relaxes with the 100 us
       time constant of the gate bias, so a 30 mV error (about 1.5 dB of
       gm) drifts 0.044 dB over a 3 us record and passes a 0.05 dB drift
       bound.
     - medium
     - Every bench prints how far vbn, vbp and vcmfb move between the fall
       of start and the end of its record and fails above 0.5 mV.
     - The line_move and vcmfb_move rows of every bench of the gm-cell,
       which are met at every corner, the held benches included (gm-cell
       datasheet). The shaper's cost bench prints the same movement. The
       shaper's sign-off benches are not built yet.

Review of the ratios
--------------------

The ratio study changed the plan's ratios and its bandwidth code (Ratio study page). The change was reviewed against the requirements and the plan alone. The review ran its own exact charge model, which reproduced the study's bandwidths within 0.5 kHz, a model with the switches' on resistance, and transient decks of one half with 20 kit transmission gates, ideal capacitors and an ideal gm. Those runs are not kept in the project, and the figures below are theirs. The locked ss corner is 1.08 V at 85 C, so the cases that the review also ran at ss and 27 C do not apply to any row, and only the 85 C figures are given here.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - With the 8 um / 16 um gates at ss (1.46 kOhm at vdd/2, 85 C), the
       last pis sub-phase of phase 1 returns parts 1 and 3 through three
       gates in series into CIH3 of CH1. It settles for 2.7 time
       constants against the plan's 7, where the former ratios gave 3.2,
       so the larger CIH makes this window 19 % slower. The review's
       model with on resistance moved the nominal from 456.2 kHz at tt
       to 444.4 kHz at ss.
     - medium
     - The switch is sized for the 7 time constants of R4 in this window
       at ss with the present ratios, and the ratio study is run again
       with the side capacitance of the chosen switch (SWITCHES and
       REFERENCE_SWITCH in samsha.ratios).
     - Answered. ph1 is tg_n36p72 and the incremental switches of CH1
       tg_n24p48, and the last pis sub-phase settles for 8.4 time
       constants at ss in the settling bench of the shaper schematic
       (shaper page, section Settling at ss). The review's 8 um / 16 um
       reference switch has one pMOS finger of 16 um, where the kit's pMOS
       conducts less per um (transmission gate datasheet, section Finger
       width). The ratio study was not run again with the side
       capacitance of the chosen switches, and the long run at tt reads
       the difference that they make.
   * - V2
     - In the review's transient deck of one half (100 kHz at 50 mV
       peak a side, ideal gm), the odd harmonics of the switches alone
       read -61.5 dBc at tt and -53.2 dBc at ss, against the switches'
       share of -64 dBc. Summed with the -60 and -62 dBc terms of the
       gm-cell this gives -48.0 dBc at ss, over the -50 dBc row. Wider
       gates did not help in the review's runs at ss.
     - high
     - None within the ratios. The switch of the signal path is chosen
       in the shaper schematic, with the switch term of the thd budget
       measured at ss on these ratios, against the same term at the
       former ratios. A switch that holds its gate drive (a bootstrapped
       nMOS, counted in the transistor budget) is the first candidate.
     - Open. Listed with R4 and R6 in signoff/pending.
   * - V3
     - The study's gain of 1.45 dB under gm/(Cs fs) leaves out the
       sampled output load of the shaper page (about 0.7 dB for 100 fF),
       so the plan's gm of 45 uS a half gives 9.3 dB, and 8.7 dB with
       20 fF of wiring on every node. 11 dB needs 54.7 uS with the
       reference switch and 62.2 uS with 16 um / 32 um gates.
     - medium
     - The gm is taken from the gain with the switch capacitance and the
       stated output load. The gm-cell as built reads 53 to 55 uS a half
       (gm-cell datasheet), so its gain margin at ss is checked on the
       shaper schematic with its real switches and load.
     - Open. The output load is not stated yet (brief:case:output_load).
   * - V4
     - The Cs parts and the incremental capacitors are switched at their
       top plates and share one bottom-plate net, while the own layout
       rule tells the groups of an array apart by their bottom-plate net
       (R7). A 3 x 5 incremental array with CIH1 and CIH3 placed 1.6
       pitches off centre on opposite sides passes the rule, because the
       rule sees one centred group, and the caparray primitive has no
       per-group top port.
     - medium
     - The rule groups units by the pair of their top and bottom nets and
       counts a unit as a dummy only when both plates are on a supply.
       The array generator gets a top port for every group, and a
       generator patch that moves one incremental group off centre must
       fail the rule.
     - Answered. caparray_cih has a top port for every group, the own
       layout rule groups a top-switched array by its top-plate nets, and
       the cih_group_off_centre fault of signoff/primitives.toml moves one
       incremental group off centre and fails the rule (capacitor array
       datasheet). The parts of Cs are switched at their bottom plates in
       the schematic, so caparray_cs is told apart by its bottom plates as
       before.
   * - V5
     - The study takes any point whose kT/C alone is under the noise row's
       20 nV/rtHz. At 19.1 nV/rtHz this leaves 5.9 nV/rtHz for the
       gm-cell, which would need about 630 uS.
     - low
     - None for now. The noise row is a stretch row, and the gm-cell's
       continuous parts alone read 26 to 33 nV/rtHz, so the row is missed
       whatever the ratios. The study's kT/C is given for 45 uS, and at
       the 55 uS that V3 needs it falls by the same ratio, to about
       15.6 nV/rtHz. The split between kT/C and the gm-cell waits for the
       NSGA-II front (R10).
     - The kT/C column of the Ratio study. The noise row stays listed.
   * - V6
     - The plan's table of shaper runs sums to 64 S + 302.5 us and not
       61 S + 284.5 us. With the new code the block holds about 194
       transistors (the gm-cell, 80 signal switches, 12 code switches and
       40 driver transistors), 46.6 s per simulated us with 20 % for
       wiring, while the 200 core-minute limit allows about 136
       transistors at S = 1 us and 149 at S = 0.5 us.
     - medium
     - The code saves 52 transistors against the former plan, and the
       rest must come from the switches and drivers. The shaper page
       keeps the count and the corrected run table once the schematic
       exists.
     - In part. The shaper page keeps the corrected run table and the
       count of the schematic: 204 transistors and 453 fingers, 42.7 to
       56.2 s per simulated us on the schematic and an estimated 111 to
       127 s after extraction. A sign-off would take about 311
       core-minutes on the schematic and 771 after extraction, and no
       cut within the present circuit closes the gap (shaper page,
       section Simulation budget). Listed as brief:case:sim_budget.

Review of the shaper schematic
------------------------------

The decisions taken while drawing the shaper schematic (Cs parts and code bits switched at their bottom plates, the start preset through the drivers of ph2 to ph5, the switch and driver sizes, and the measured count, cost and long run) were reviewed against the requirements and the plan alone. The review worked each case with its own ideal-switch charge model of the schedule at the chosen ratios and short ngspice decks on the kit's models, which are not kept. Its model read 430 kHz and 10.63 dB at code 4 with the output load and 20 fF on every history node, against the schematic's 417.2 kHz and 10.43 dB in the long run.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A sign-off of 376 to 398.5 us of simulated time at S = 1.5 us
       costs 229 to 293 core-minutes on the schematic at the 36.6 to 46.8 s
       per simulated us of the first timing, on a loaded machine (the
       quiet timing is higher), and the extraction writes the 204
       transistors as 453 devices, at least 92 s per simulated us and 577
       core-minutes, against 200. The block would need about 156 extracted devices, and
       the signal switches alone hold 286 fingers.
     - high
     - Plan the device count again before layout: one finger a switch
       device where the pMOS finger limit and the settling allow,
       narrower switches where the settling has margin, a shorter start.
     - Open. The shaper page's budget table gives 311 core-minutes on the
       schematic and an estimated 771 after extraction, and names the
       cuts that were not made (brief:case:sim_budget).
   * - W2
     - The code sits under Cs and the reference does not follow it, so the
       gain falls as the bandwidth rises: codes 0, 4, 5, 6 and 7 give
       311, 430, 458, 485 and 510 kHz at 13.85, 10.63, 9.99, 9.38 and
       8.82 dB in the review's model. One unit of wiring on every history
       node lowers the bandwidth by 5 %, which would put the schematic's
       417 kHz near 396 kHz, and re-centring by a step costs about 0.6 dB,
       eating the plan's 1 dB of gain margin at ss. Code 7 misses 9 dB.
     - medium
     - Put the code on the history capacitors, where the DC gain does not
       depend on it, or code the reference's switched MIM with the same
       bits so that gm follows Cs.
     - Open. The codes bench, which is to print the gain at each code,
       and tf at ss after extraction at the re-centred code are not built
       yet. Listed in signoff/pending.
   * - W3
     - The cs_doubled fault may miss the bandwidth row if only the
       switched parts double: parts of 8, 4 and 4 with the code at 4
       units give 607 kHz, about 587 kHz after the schematic's offset,
       inside the row.
     - medium
     - Derive the code bits from the Cs unit of the sizing, so that the
       patch doubles every drawn unit.
     - Answered. The code bits of caparray_cs are cs_parts[3] over the
       nominal code times 1, 2 and 4 units, so doubling cs_parts doubles
       every unit of the array (capacitor array datasheet, and
       tests/test_caparray.py for a patch of cs_parts). The review's own
       24-unit case reads 692 kHz. The fault itself waits for the tf
       bench.
   * - W4
     - With a start of 1.5 us the gate bypass might release the gates
       before the bias lines settle at ss, which U1 forbids, and every ss
       bench would then fail the 0.5 mV drift check of U5.
     - medium
     - Release the gates only after the lines settle at ss, or lengthen
       the start and count it in the budget.
     - Answered for the gate lines. In the cost bench of the shaper
       schematic vbn and vbp move 0.16, 0.22 and 0.09 mV at tt, ss and ff
       from the fall of start to 3 us, under 0.5 mV. vcmfb moves 2.6, 8.9
       and 16.6 mV, the common-mode loop of G5, which stays listed.
   * - W5
     - A Cs part opened in the staircase floats on its bottom plate, which
       the bus pulls up to about 185 mV below its level at full scale. Its
       4 um nMOS then conducts in reverse, 13 nA at ss 85 C and 6.7 nA at
       ff -40 C, which the review's model puts at -87 and -93 dBc, but
       373 nA at ff and 85 C, -59 dBc, over the switches' -64 dBc share.
     - low
     - Keep the floating plates while the locked corners hold no hot ff,
       otherwise switch the parts at their top plates or join their open
       plates.
     - Answered by the locked corners, which hold ff at -40 C only. The
       thd bench, which is not built yet, is to print the lowest bottom
       plate of the parts.

Fifth review of the plan
------------------------

The shaper schematic measured 311 core-minutes for one sign-off on its schematic and an estimated 771 after extraction, so the plan was changed: the sign-off simulates the project's own Magic Tcl extraction with each device's fingers merged into one instance, and the runs were shortened. The changed plan was reviewed against the requirements in ordinary operation, at limits and mode changes, and against the budgets, with the project's exact charge model and the budget's arithmetic (no ngspice runs). The plan was changed for each case.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A tf record of S + 1.5 us rested on poles of 0.51 to 0.53 a
       period, which belong to the first ratios. The chosen ratios' slowest
       poles are 0.565 at the nominal code and 0.656 at code 0, so such a
       record reads the gain 0.26 dB low, the bandwidth 9.8 % high and
       the attenuation 11.9 dB low at the nominal code, and at code 2 a
       clean block fails the attenuation row.
     - high
     - tf keeps S + 2.5 us and codes S + 3 us. A shorter record is taken
       only where it agrees with a 4 us record at the lowest, nominal and
       highest codes and with Cs doubled.
     - Open. The tf and codes benches are not built yet.
   * - X2
     - The budget fitted only at a 0.5 us start, which nothing measured
       reached. From a supply ramp at ss the gm-cell's lines were 4.55 mV
       off at 1.0 us, the shortest start that met every start row was
       1.5 us at ss, and vcmfb still moved 2.6 to 16.6 mV after 1.5 us in
       the shaper.
     - high
     - S is budgeted at its measured value until a supply-ramp start at
       three corners measures a shorter one. The limit is 1.0 us and the
       goal 0.5 us.
     - The s_ramp and s_cold rows of signoff/gmcell_char.toml (the gm-cell
       datasheet, section Start) and the cost table of the shaper page,
       both at S = 1.0 us. The goal of 0.5 us is not reached.
   * - X3
     - 200 core-minutes for the shaper, 20 for the gm-cell and 15 for the
       rest add to 117.5 minutes on 2 cores even if perfectly packed, the
       build and tests run one after another, and nothing counted the
       block's DRC, LVS and extractions for the block and the fault copies.
       Two machines of the same kind differ by 2.3 times.
     - high
     - The shaper's simulations get 150 core-minutes (goal 75), and the
       extracted block a cost of 29 s per simulated us at most.
     - In part. The CI time of each landing is given in its closing note
       and the gm-cell datasheet. The shaper's sign-off benches are not
       built yet (brief:case:sim_budget).
   * - X4
     - The code sits under Cs, so re-centring the bandwidth after
       extraction costs gain: 20 to 30 fF of wiring on the history nodes
       and 30 to 50 fF on the bus put code 4 at 409 kHz and 10.1 to
       10.25 dB, code 6 at 452 kHz and 9.0 to 9.1 dB.
     - high
     - The code scheme is chosen before the layout, with the ratio study
       run again on the primitives' extracted plate capacitances.
     - Open. Listed with W2 in signoff/pending.
   * - X5
     - The project's extraction was to be written to build/extracted/,
       where the command's own extraction also writes, and the command
       asks only for half of Magic's capacitance, so a merge that dropped
       the incremental capacitors' coupling would pass.
     - medium
     - The merged netlist lives under build/pex/, and a test on every
       build holds it to Magic's per-finger netlist net pair by net pair.
     - Open. The merged extraction is not built yet.

Review of the gm-cell's start and common-mode loop
--------------------------------------------------

The gm-cell's switched-capacitor common-mode feedback settled too slowly for a short start, so it was replaced by a common-mode loop around a replica of one half, and the start was cut to 1.0 us (gm-cell datasheet, sections Circuit and Start). The change was reviewed against the requirements and the plan alone, with the changed schematic. The review ran the gm-cell on a load equivalent to CH1 (1.8 pF, and a 1.2 pF Cs joined in ph1 and reset to vcm in ph5), broke the replica loop for its loop gain, and worked the mismatch by hand from the kit's parameters. Its shaper runs did not end within its 30 minute bound on a loaded machine. The start divider on vcm was added after this review, from the project's own supply-ramp runs, and its own review follows the table (Z1 and Z2).

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - At ss with 200 mVpp differential at 100 kHz into the CH1
       equivalent, each output swings 0.342 to 0.745 V and the
       differential output reads -50.3 dBc (HD3 -50.5 dBc), at the THD
       row before the shaper's switches add anything. With the outputs
       held the third harmonic is -68.9 dBc, so the output side
       distorts. Ideal sinks in place of the new ones read -49.8 dBc.
     - high
     - Measure the R6 terms at the real CH1 swing at ss on the shaper's
       own half, and recover headroom in the inverter until the
       output-conductance term is under -62 dBc.
     - In part. The thd bench of the gm-cell now runs on the shaper's
       own half (gm-cell datasheet): the charge into the load reads
       -60.7 dBc and CH1 -54.9 dBc at ss, and the output-conductance
       term misses -62 dBc at every corner (listed with R6, G1 and
       brief:case:ch1_swing). The block's thd bench is not built yet.
   * - Y2
     - Without a compensation MIM the replica loop crosses over at 10.5
       to 12 MHz, near fs, and vcmfb ripples 24.9 mV p-p at ss within
       each period. A line read at one instant that lies 10 ns off the
       phase of the fall of start moves 8 mV on settled lines.
     - low
     - Read the lines as means over whole clock periods, and test a
       record that ends off phase.
     - Answered. measure.line_movement reads each end as the mean over
       one whole clock period, and tests/test_gmcell_short.py holds a
       line with a 2 mV ripple at fs to its period means and to
       ngspice's own averages.
   * - Y3
     - S = 1.0 us holds from a 0.2 us supply ramp with 0.1 us to spare at
       ss. From a 1.0 us ramp the lines settle at 1.39 to 1.59 us, and
       the plan does not say which ramp S is counted from.
     - low
     - State the ramp with S, or count S from the supply reaching its
       final value.
     - Answered in the gm-cell datasheet, section Start: S is counted
       from the start of a 0.2 us ramp, and a slower ramp adds its
       excess length.
   * - Y4
     - The replica loop's phase margin is 54, 47 and 60 degrees at tt,
       ss and ff, and 20 to 100 fF of wiring on q lowers it to 42 to 34
       degrees at ss.
     - low
     - Measure the margin again on the extracted netlist, and add a
       compensation MIM on vcmfb if it falls under 45 degrees.
     - Open until the gm-cell is drawn and extracted (brief:review:Y4).
   * - Y5
     - The replica does not see its own mismatch against the halves.
       By hand, a half and the replica differ by about 47 nA rms, 3.9 mV
       rms of output common mode, and the amplifier's offset adds about
       1.9 mV rms, so three sigma reach about 13 mV on top of the 9 to
       15 mV that the common mode shows at full scale.
     - medium
     - Run the common-mode row over mismatch samples, and sense the
       outputs for a slow trim if three sigma passes 20 mV.
     - Open. No mismatch sample of the gm-cell was run
       (brief:review:Y5).

The review also ran the start-up from 0.2 us and 1.0 us ramps at every corner, the fault that deletes XMCMFB (the outputs collapse to 40 mV at ss and 36 mV at ff) and the cell's current (59.5 uA at ss and 61.0 uA at ff), and found each sound. It did not run the shaper's thd bench, a supply-ramp run of the whole block, mismatch samples, the sf and fs corners, or any extraction.

The start divider was then given to one more reviewer with the requirements and the plan alone, with the changed schematic, in runs of the gm-cell alone and of its vcm network with 17 pF on vcm, with resistor mismatch in 40 to 60 samples.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 27 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - While start is high vcm lies about 0.66 of the way from the first
       divider's level to the start divider's, and the two dividers'
       bodies mismatch apart. Over resistor mismatch vcm steps 2.5 mV rms
       (up to 6.2 mV at tt) as start falls, and returns through the first
       divider with 175 to 196 ns, so a three-sigma step needs about
       0.5 us to come within 0.5 mV, and the output common mode follows
       it. The corner runs see none of this.
     - medium
     - Widen both dividers' bodies (2 um at four times the length gave
       0.52 mV rms in 60 samples at tt), and measure S over the
       mismatch samples.
     - Open (brief:review:Z1). The start rows run at the corners only.
   * - Z2
     - The start divider draws 61, 49 and 75 uA at tt, ss and ff while
       start is high, about twice the figure given with the change, so
       the cell draws about 110 to 135 uA during start.
     - low
     - Give the figure in the datasheet, and read every current row
       after start falls.
     - Answered. The gm-cell datasheet gives the start divider's current,
       and the current rows read the supply after start falls.

The review also ran the step that the two switches' on-resistance leaves on vcm at nominal resistors (0.24, 0.36 and 0.11 mV at tt, ss and ff one period after the fall), the switch nodes at the fall, the new start inverter against its load, supply ramps with start rising with the supply and at full level from the first instant, a start raised again while the block runs, and the switches' leakage, and found each sound. It did not run the shaper, MOS or MIM mismatch, the ff corner under resistor mismatch, the widened bodies beyond 60 samples at tt, a supply with source impedance, or the rppd current-density rule.
