Proof study
===========

Every capacitor ratio of the shaper comes from ``samsha.model.ChargeModel``, an exact charge-conservation model of the phase schedule with ideal switches. This page compares that model, and the z-domain equations (3), (7), (10) and (11) of A Charge-Sharing IIR Filter With Linear Interpolation and High Stopband Rejection (section II-C and II-D), with ideal-switch ngspice testbenches at fs = 10 MHz, alpha = 0.9 and alpha_o = 0.5. The bound is 0.5 dB up to 1 MHz. It also recomputes the first-order estimate, fixes the shaper's ratios and reports the staircase of the sampling capacitor.

Every table and plot below was written by ``make proof`` (``python -m samsha.proof``) at commit 3371dec, in 1 min 58 s on one core, except the comparison of the conventional filter, which ``make ratios`` writes. The tables are the CSV files in doc/proof/.

Phase schedule
--------------

``samsha.schedule`` holds the schedule as one table of high intervals per signal. The ideal testbenches take their PULSE sources from it, and the model takes its switch states from the same table, one stretch between each pair of edges.

.. list-table::
   :header-rows: 1

   * - signal
     - high within each 100 ns period (N = 5)
   * - phN (N = 1 to 5)
     - 20(N-1) + 0.5 ns to 20N - 0.5 ns
   * - pih1, pih2, pih3
     - sub-phase 2, 3 and 4 of every main phase (5 ns sub-phases), 0.5 ns in from each boundary
   * - pis1, pis3
     - all of the period except 4 ns to 16 ns (sub-phases 2 to 4 of phase 1)
   * - pis2
     - all of the period except 8 ns to 12 ns (sub-phase 3 of phase 1)
   * - pisr1 to pisr3
     - only in the reset connection of the staircase study, inside each pis low span, 0.5 ns in

The main phases are mutually exclusive, and so are the three pih signals and each pis with its pisr. ``schedule.check`` refuses a schedule in which two exclusive signals come closer than 0.5 ns, and the drawn schedule keeps 1 ns between them. The pis edges sit on the staircase sub-phase boundaries, because no pis signal excludes another. The three-phase schedule of the second-order benches is built by the same function with N = 3.

Exact charge model
------------------

The state is the charge on every capacitor, taken once per period at the read instant. In each stretch between two edges the closed switches join the capacitors into groups. A floating group shares its total charge in proportion to capacitance, and a group that reaches the common mode is emptied. The product of the stretch matrices over one period is the period's transition matrix A. An input current e^(jwt) into a node adds, in each stretch, its integral over the stretch spread over that node's group, and a charge packet adds its whole charge at its instant. The steady-state response read once per period is then (e^(jwT) I - A)^-1 b(w), which holds at any input frequency, including above fs.

The model also gives the sampled kT/C noise. Each stretch leaves a frozen charge noise of covariance kT (diag(C) - C C^T / C_total) in a floating group and kT diag(C) in a group on the common mode. Capacitors on one node count as one. The noise density follows from the same transition matrix.

Testbenches
-----------

The testbenches are Jinja2 templates in benches/proof/, rendered by ``samsha.sim`` with the schedule's sources. Each holds ideal switches (sw model, 1 ohm on, 1 Tohm off), ideal capacitors and an ideal source, so none of them is ever part of a signed-off block. Each run has its own folder under build/proof and one thread.

.. list-table::
   :header-rows: 1

   * - testbench
     - circuit
     - input
     - read
   * - equation3.sp.j2
     - one 10 pF node with three 10 pF incremental capacitors on pih1 to pih3 of the N = 3 schedule
     - one 1 pC packet at 2.5 ns
     - the node at 8.0 ns (vn) and at 32.0 ns (vn3) of every main phase
   * - equation7.sp.j2, local
     - Cs = 1 pF, CH1 and CH2 of 9 pF, each with three 10 pF incremental capacitors, N = 3
     - one 1 pC packet into CH1 at 2.5 ns
     - CH2 at 42.0 ns, the first sub-phase of ph2
   * - equation7.sp.j2, conventional
     - the same without incremental capacitors
     - as above
     - as above
   * - first_order.sp.j2
     - Cs = 1 pF shared with CH in ph1 and reset in ph2
     - one 1 pC packet into CH at 2.5 ns
     - CH at 75 ns
   * - shaper.sp.j2
     - one half of the N = 5 shaper: Cs in parts of 4, 2, 2 and 4 units on a bus, CH1 to CH4 each with three incremental capacitors, at the ratios of sizing/shaper.toml with the switch capacitance of every node, and at alpha = 0.9 and alpha_o = 0.5 (Cs 1 pF, CH 9 pF, CIH 10 pF)
     - 1 uA DC plus 1 uA tones into CH1
     - CH4 at 99.75 ns, the end of phase 5

Every transient starts from zero charge (uic). The DC operating point of a node that only capacitors and open switches touch is not the periodic steady state, and with the 1 uA input it put CH1 near 2 MV at the start of the run. A packet testbench records its impulse response, and the response at any frequency is its DTFT. At the node of equation (3) the packet's charge stays, so both records settle to one value. Both are differenced before the DTFT, which removes that value and leaves their ratio unchanged. The shaper testbench records 200 periods after it has settled, with every tone on a whole DFT bin of the record (50 kHz to 1 MHz in 50 kHz steps, and 3 MHz). The DC current gives the DC gain from bin 0. A tone above fs is run on its own, because it lands on the bin of its alias. The settling lasts until the slowest pole of the model's transition matrix has fallen by 180 dB, and at least 50 periods. That is 50 periods at the chosen ratios and 810 at alpha = 0.9, whose slowest pole is 0.9747 a period.

The largest transient step was chosen by a convergence run. Every testbench runs at a 1 ns largest step, and the figures agree with a 0.1 ns run as follows.

.. csv-table::
   :file: proof/convergence.csv
   :header-rows: 1

Equations against their testbenches
-----------------------------------

.. csv-table::
   :file: proof/comparisons.csv
   :header-rows: 1

.. csv-table:: Points of the comparisons, with charge responses in dB over 1/Cs
   :file: proof/points.csv
   :header-rows: 1

.. image:: proof/equations.png

Equation (3), read as vn3/vn in one testbench, and equation (11) agree within 0.001 dB. The exact model agrees with every packet testbench within 0.03 dB. It agrees with the shaper testbench within 0.001 dB at the chosen ratios, and within 0.11 dB at alpha = 0.9, where the response at 1 MHz lies 112 dB under the DC gain.

Equation (7) misses by up to 20.9 dB (at 355 kHz), and by 7.2 dB at 50 kHz and 16.5 dB at 1 MHz, so it fails the 0.5 dB bound. The miss is kept and listed in the tests. Its recursion for v1, the last line of equation (4), has CH1 share only with Cs, with alpha = CH/(CH + Cs). In the circuit the incremental capacitors of CH1 return the charge that they took in the previous main phase, so the history capacitance at low frequency is CH + 3 CIH (39 pF here against 9 pF) and the pole sits near Cs fs / (2 pi 40 pF), about 40 kHz, instead of near 170 kHz. The exact model, which carries that charge, agrees with the testbench within 0.03 dB, so the testbench is not the cause. The same error puts equation (10) a factor of two to five off in bandwidth (see the ratios below).

Readings of equation (7)
------------------------

The miss of equation (7) was run again under other readings of the paper. Each keeps the circuit of Fig. 8(a) with ideal switches, alpha = 0.9 and alpha_o = 0.5, and each testbench is read at the marker of equation (4) (the first sub-phase of ph2, just before pih1, at 42 ns) and at the middle of every stretch of the period between two edges. The exact model of each testbench's circuit is run beside it, and agrees with it at the marker within 0.04 dB, so every figure belongs to the reading and not to the testbench.

.. csv-table::
   :file: proof/equation7_readings.csv
   :header-rows: 1

Four readings were run.

1. Read instant. As stated, the best instant of the period lies in the marker's own stretch (33.8 ns to 42.2 ns) and gives the same 20.9 dB, so no instant that the marker can mean, nor any other, brings equation (7) within the bound.
2. Own main phase. Footnote 1 of section II-B and Fig. 9 can be read to engage the incremental capacitors of a history capacitor only in the main phase that drives it. Section II-B also says that the local filtering happens continuously and irrespective of the phase, which the drawn schedule follows. This reading misses by 21.9 dB.
3. Held to the end of the main phase. Section II-B says that each incremental capacitor joins in its own sub-phase, and does not say whether the one before it leaves. Holding each one engaged to the end of its main phase misses by 21.0 dB. The alpha_o of equation (5) each count one incremental capacitor beside CH and Cs, which fits the drawn schedule.
4. Alpha of the composite history capacitor. Section II-B calls CH with its incremental capacitors the composite CH. With alpha = 0.9 taken on CH + 3 CIH and alpha_o = 0.5 as equation (5) defines it, Cs = 1 pF gives CH = 1.5 pF and CIH = 2.5 pF. The low-frequency pole of the testbench then sits where equation (7) puts it, and the difference at 50 kHz falls to 0.13 dB. The miss moves to high frequency, 8.3 dB at 1 MHz at the marker. Read in the last sub-phase of ph2 it is 1.0 dB at 794 kHz, still over the bound, and the marker cannot mean that instant.

No faithful reading meets the 0.5 dB bound. Equation (4) carries each history voltage from one period to the next with only alpha, and each incremental node with only alpha_o, as if the exchange inside the composite capacitor left the fixed capacitor's charge unchanged. In the circuit CH and its incremental capacitors trade charge in every main phase, so the testbench has more poles, at other places, than equation (7) has. A choice of capacitors can place the slowest pole right, as the fourth reading does, but not all of them. The miss is listed in signoff/pending with its best figure, and the tests keep each reading as a strict xfail.

First-order estimate
--------------------

The estimate fc = Cs fs / (2 pi CH) is the small-Cs limit of the first-order filter (1 - alpha) / (1 - alpha z^-1). Its -3 dB frequency was found on the testbench by bisection on the DTFT of the impulse response.

.. csv-table::
   :file: proof/first_order.csv
   :header-rows: 1

.. image:: proof/first_order.png

At alpha = 0.9 the estimate is 176.8 kHz and the testbench gives 167.8 kHz, 5.4 % lower, as the exact filter does. The estimate reads high by 1 % at Cs/CH = 0.02 and by 9.4 % at Cs/CH = 0.2. Above about Cs/CH = 0.2 (alpha under 0.83, an fc near 300 kHz at 10 MHz) its error passes 10 %, and it is not used there.

The shaper at its ratios
------------------------

The ratios come from the Ratio study page and are read from sizing/shaper.toml: Cs of 12 units in parts of 4, 2, 2 and 4, CH1 and CH4 of 3 units, no drawn CH2 and CH3, and three CIH of 5 units on every history capacitor. The shaper testbench and the model carry the capacitance that the reference switch adds to every node (18.8 fF a side) as ideal capacitors, without the bandwidth code's switches. The unit is 100 fF, which only the noise depends on.

.. csv-table::
   :file: proof/shaper_checks.csv
   :header-rows: 1

The switch capacitance on the bus and on the parts is emptied by the reset with Cs, so the sampled capacitance is 14.07 units. The testbench holds the DC gain to gm/(C fs) of that capacitance within 0.0001 dB, which is 1.379 dB under gm/(Cs fs). Doubling Cs to 24 units moves the bandwidth from 451.8 kHz to 695 kHz, out of the 400 kHz to 600 kHz window. The testbench bandwidths are read between tones 50 kHz apart, in dB, and agree with the model within 0.1 kHz. These bandwidths are read against DC, and the Ratio study reads them against the gain at 50 kHz.

Equation (10) gives 890 kHz for the former ratios (CH of 5 units and CIH of 3 units on every history capacitor, where the exact model gives 455.7 kHz), and 492 kHz for the plan's first sizing (CH 0.9 Cs, CIH 1.9 Cs), where the exact model gives 104 kHz.

The design review read its bandwidths against the gain at 50 kHz. Read that way, the exact model gives 117.8 kHz for the plan's first sizing and 458.9 kHz at the former ratios, where the review gives 117.6 kHz and 458.1 kHz on a 1 kHz grid. Read against DC, the review's model gives 104.25 kHz and 454.8 kHz, against 104.4 kHz and 455.7 kHz here. The difference between the review and this study is therefore the reference of the -3 dB point.

Conventional and proposed filters at equal bandwidth
----------------------------------------------------

Section IV of the reference paper compares its filter with the conventional fourth-order filter of Fig. 4(a) at equal bandwidth (Fig. 18, with the history capacitors of the conventional mode made larger), and reports more than 20 dB of out-of-band improvement. The same comparison was run in the exact model at this specification's bandwidth over fs (0.046, 460 kHz at 10 MHz), with ideal switches and every stage alike. The conventional filter has a constant Cs and history capacitors only. The proposed filter has the staircase and puts a share of the history capacitance into the three incremental capacitors. For each share the history capacitance was solved for 460 kHz against the gain at 50 kHz. ``make ratios`` wrote the table and the plot.

.. csv-table::
   :file: proof/conventional.csv
   :header-rows: 1

.. image:: proof/conventional.png

At this bandwidth over fs the gain in stopband rejection grows slowly up to a share of 0.6 (1.9 dB at 3 MHz) and steeply beyond it, to 10.3 dB at 3 MHz and 18.8 dB at 4.9 MHz at a share of 0.95. It stays under the paper's 20 dB at 3 MHz at every share that was run. The rejection at fs + 100 kHz stays within 0.4 dB of the conventional filter's 40.1 dB at every share, because the staircase as connected does not shape the window (next section), so the alias rejection row gets nothing from either technique here. The chosen ratios hold 95 % of each history capacitance in its incremental capacitors at CH2 and CH3 (counting their switch capacitance), and 80 % at CH1 and CH4.

Staircase of the sampling capacitor
-----------------------------------

The staircase steps the engaged sampling capacitance Cs, Cs/2, Cs/3, Cs/2, Cs over phase 1. Three connections were run at the chosen ratios, each in the exact model and on the shaper testbench. In the drawn connection an open part floats and rejoins with its charge. In the reset connection an open part is tied to the common mode, so its charge leaves the group. The noise column is the input-referred kT/C density at 200 kHz, for a 100 fF unit (Cs = 1.2 pF) and the gm that gives 11.5 dB with a constant Cs. It leaves out the gm-cell's own noise.

.. csv-table::
   :file: proof/staircase.csv
   :header-rows: 1

.. image:: proof/staircase.png

As drawn, the staircase changes the rejection at fs + 100 kHz by -0.14 dB in the model and on the testbench. CH1 integrates the gm current for the whole period and every part rejoins it with its charge, so the charge that leaves CH1 does not depend on when in phase 1 it arrived, and the window stays a rectangle one period long. Resetting the open parts throws away the charge that they hold when they open, which costs 2.5 dB of gain and raises the kT/C density from 19.1 to 25.2 nV/rtHz. The rejection at fs + 100 kHz falls to 33.3 dB instead of rising. Neither connection reaches the 60 dB alias rejection row, so that row rests on other means and stays listed.

Misses
------

- Equation (7) misses its testbench by up to 20.9 dB as stated and by 8.3 dB at best under the other readings, analysed above.
- Worked exactly, the first-order corner at alpha = 0.9 is 167.84 kHz, which rounds to 167.8 kHz and not to 167.9 kHz, and the estimate is 5.36 % above it, not 5.3 %. Both figures are kept as listed test cases.
- With CH removed from the plan's first sizing the exact model gives 144.7 kHz against DC and 153.8 kHz against 50 kHz, where the design review gives 147 kHz for code zero. The review does not state the capacitance that its code zero leaves, and the difference was not traced. Both are far from 500 kHz.
- Only one connection in which a part's charge leaves the group was run.
