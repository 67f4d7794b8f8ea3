Shaper
======

The shaper is the fourth-order (N = 5) charge-sharing IIR low-pass filter of A Charge-Sharing IIR Filter With Linear Interpolation and High Stopband Rejection, clocked at fs = 10 MHz and fed by a pseudo-differential ac-coupled inverter gm-cell. Its capacitor ratios are fixed and its gm-cell is built at schematic level, but the block's schematic, layout and benches are not built yet, so every row of the specification stands in signoff/pending. This page holds the ratios and the rules that the design must follow once it is built, from the cases S1 to S3 of the design review.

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
     - their switches alone give the node about 0.75 units, and the attenuation is highest without more
   * - CH4
     - 3
     - without it the kT/C of the output node doubles the input-referred kT/C
   * - bandwidth code
     - bits of 1, 2 and 4 units that form the fourth part of Cs, code 4 nominal
     - one array a half and 12 transistors in the block, 23.4 % down and 15.7 % up in steps of 8.0 % at most

At the nominal code, with the switch capacitance of a single-finger 8 um / 16 um transmission gate on every node, the model gives 456.4 kHz against the gain at 50 kHz, 42.3 dB at 3 MHz, 57.4 dB at 4.9 MHz, 40.5 dB of alias rejection at fs + 100 kHz and 19.1 nV/rtHz of input-referred kT/C at 200 kHz. The switch capacitance on the bus and the parts acts as part of Cs and lowers the gain by 1.45 dB. The code re-centres the bandwidth after extraction in both directions, from 349.6 kHz to 527.9 kHz, and moves the gain by +1.41 dB to -3.12 dB with it. The transistor-level tf bench, which is not built yet, will read the bandwidth against the gain at 50 kHz, because the ac-coupled input has no gain at DC.

CH2 and CH3 hold no drawn capacitor, so the charge that their switches inject lands on about 75 fF. The shaper schematic must be checked for the step on those nodes at every edge and its change over the output swing, at ss and ff (Ratio study, section Least history capacitance).

Output load
-----------

outp and outn are the bare top plates of CH4. A next stage that samples an output onto CL and resets it every period takes away part of the output charge, so the low-frequency gain drops by 20 log(1 + CL/Cs), and a static load adds to CH4 and lowers the bandwidth. The port table and the datasheet of the shaper must therefore state the largest static and the largest sampled load capacitance on each output, and every shaper bench must connect that load. Where a row then fails, an output buffer is added.

gm-cell load
------------

The gm-cell drives CH1 for the whole period, while Cs loads it only in phase 1, so CH1 swings more than the output. Its peak within the period is 1.68 times gm/(Cs fs) at the former ratios with ideal switches, and 1.38 times at the ratios above with the reference switch. The gm-cell is therefore sized and measured on the real CH1 of one half, and its headroom and distortion are read at the peak CH1 voltage. Its benches still carry the former ratios (CH of 5 units, three CIH of 3 units and Cs of 12 units on tg_n4p8 switches), and move to the ratios above with the shaper schematic. The gm-cell datasheet gives its figures. Read at the end of ph1 through the tg_n4p8 switches, CH1 holds its harmonics at -55 dBc at tt and -69 dBc at ff but reaches -31 dBc at ss, while the gm-cell's own output charge stays under -55 dBc there. The switches of the first sizing do not settle in the staircase sub-phases at ss (R4 of the design review), and the switch sizing of the shaper must remove this before thd can be met.

Simulation budget
-----------------

Every pulse-response run needs a reference run without the pulse, and under mismatch each sample needs its own. The run count of the shaper sign-off must include these reference runs, and before the block is laid out the whole sign-off must fit 70 core-minutes on a netlist with estimated parasitics, so that CI ends within 60 minutes on 2 cores.
