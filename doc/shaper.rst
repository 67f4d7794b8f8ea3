Shaper
======

The shaper is the fourth-order (N = 5) charge-sharing IIR low-pass filter of A Charge-Sharing IIR Filter With Linear Interpolation and High Stopband Rejection, clocked at fs = 10 MHz and fed by a pseudo-differential ac-coupled inverter gm-cell. Its capacitor ratios are fixed and its gm-cell is built at schematic level, but the block's schematic, layout and benches are not built yet, so every row of the specification stands in signoff/pending. This page holds the ratios and the rules that the design must follow once it is built, from the cases S1 to S3 of the design review.

Capacitor ratios
----------------

The ratios come from the exact charge model of the phase schedule and are written to sizing/shaper.toml by ``make proof``. The Proof study page gives the model, its testbenches and the code table.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - notes
   * - Cs
     - 12
     - parts of 4, 2, 2 and 4 units on pis1, pis2, pis3 and always connected
   * - CIH1 to CIH3 of each history capacitor
     - 3
     - on pih1 to pih3
   * - CH1 to CH4
     - 5 (code 5 of a 4-bit code)
     - the code steps one unit

With ideal switches the nominal code gives 455.7 kHz and 37.5 dB of attenuation at 3 MHz, and codes 4 and 6 give 485.6 kHz and 429.4 kHz. These bandwidths are read against the DC gain. The transistor-level tf bench, which is not built yet, will read against the gain at 50 kHz, because the ac-coupled input has no gain at DC, and there the nominal code gives 458.9 kHz, and codes 4 and 6 give 488.6 kHz and 432.9 kHz. The nominal sits below 500 kHz because switch capacitance and settling raised the bandwidth and lowered the attenuation in the transistor-level model of the kit notes. The code re-centres the bandwidth once the extracted figures are known.

Output load
-----------

outp and outn are the bare top plates of CH4. A next stage that samples an output onto CL and resets it every period takes away part of the output charge, so the low-frequency gain drops by 20 log(1 + CL/Cs), and a static load adds to CH4 and lowers the bandwidth. The port table and the datasheet of the shaper must therefore state the largest static and the largest sampled load capacitance on each output, and every shaper bench must connect that load. Where a row then fails, an output buffer is added.

gm-cell load
------------

The gm-cell drives CH1 for the whole period, while Cs loads it only in phase 1, so CH1 swings about 1.7 times the output before phase 1. The gm-cell is therefore sized and measured on the real CH1 of one half (CH of code 5, three CIH of 3 units and Cs of 12 units on tg_n4p8 switches), and its headroom and distortion are read at the peak CH1 voltage. The gm-cell datasheet gives its figures. Read at the end of ph1 through the tg_n4p8 switches, CH1 holds its harmonics at -55 dBc at tt and -69 dBc at ff but reaches -31 dBc at ss, while the gm-cell's own output charge stays under -55 dBc there. The switches of the first sizing do not settle in the staircase sub-phases at ss (R4 of the design review), and the switch sizing of the shaper must remove this before thd can be met.

Simulation budget
-----------------

Every pulse-response run needs a reference run without the pulse, and under mismatch each sample needs its own. The run count of the shaper sign-off must include these reference runs, and before the block is laid out the whole sign-off must fit 70 core-minutes on a netlist with estimated parasitics, so that CI ends within 60 minutes on 2 cores.
