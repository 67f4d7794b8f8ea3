Shaper (shaper)
===============

The shaper is the fourth-order charge-sharing IIR low-pass filter of A Charge-Sharing IIR Filter With Linear Interpolation and High Stopband Rejection at fs = 10 MHz, with a pseudo-differential ac-coupled gm-cell at its input. It has a schematic only (cells/shaper.spice, the shaper page of the reference manual), so every figure below is a schematic figure. The sign-off benches of the specification's rows are not built yet.

Long reference run at tt
------------------------

The long run drives the block with 16 differential tones at once, each a whole bin of a 20 us record: 50, 100, 200, 300 to 700 kHz in steps of 50 kHz, 1, 1.5, 2 and 3 MHz. Each tone is 6 mV of differential amplitude, and 3 MHz is 40 mV because the filter takes about 42 dB from it. Every tone starts at the phase where the input coupling is in its steady state at the fall of start. The block starts cold with start high for 1.5 us, and the record runs from 4.5 us to 24.5 us. The output is read once a period, 0.25 ns after ph5 falls, and a least-squares fit of every tone together with a straight line in time, which takes up the coupling's tail and the bias drift, gives each tone's gain. The bandwidth is where a cubic in log f through the four tones around the crossing falls 3 dB under the gain at 50 kHz. The supply current is the mean over the whole periods of the record, drivers included. Each output carries the load of its port: a static 100 fF, and 100 fF sampled in ph5 and reset to the common mode in ph1.

.. list-table::
   :header-rows: 1

   * - figure
     - with the output load
     - without it
     - exact charge model, with / without the load
     - specification
   * - gain at 50 kHz
     - 10.43 dB
     - 11.35 dB
     - 10.94 / 11.69 dB at the held gm of 54.5 uS
     - 9 dB or more
   * - bandwidth against the gain at 50 kHz
     - 417.2 kHz
     - 412.7 kHz
     - 460.8 / 456.4 kHz
     - 400 to 600 kHz
   * - attenuation at 3 MHz
     - 44.18 dB
     - 44.73 dB
     - 41.68 / 42.30 dB
     - 30 dB or more
   * - supply current, drivers included
     - 208.6 uA
     - 208.5 uA
     -
     - 500 uA or less
   * - vbn and vbp movement from the fall of start to the end of the record
     - 0.04 mV
     - 0.07 mV
     -
     -
   * - vcmfb movement over the same span
     - 9.9 mV
     - 10.0 mV
     -
     -

The figures are from ``make shaper-long`` (``signoff sim signoff/shaper_char.toml long long_fine long_bare --corner tt --schematic``) on commit e3b30fc, with the gm-cell of that commit and its switched-capacitor common-mode feedback, and were not run again with the gm-cell of the 1.0 us start, on one thread a run with a largest step of 0.5 ns. Each run of 24.5 us took about 25 minutes with two others beside it on the 8-core machine. ngspice finds the block's operating point at time zero by its transient start after gmin and source stepping fail, as it does for a cold start with every capacitor node behind an open switch. The exact charge model is that of the ratio study at the ratios of sizing/shaper.toml, with 18.8 fF of switch capacitance a side on every node and the benches' output load on CH4 where stated (``samsha.longrun``). Its gain is gm/(Cs fs) at the gm-cell's gm of 54.5 uS a half with its outputs held at tt (gm-cell datasheet) and Cs fs of 12.0 uS, less 1.45 dB without the load and 2.20 dB with it.

The schematic's response falls faster than the model's: 0.57 dB under it at 450 kHz, 1.7 dB at 1 MHz and 2.5 dB at 3 MHz (doc/datasheets/shaper_response.csv). Its bandwidth is 9.5 % under the model's and its attenuation at 3 MHz 2.5 dB higher, and its gain reads 0.51 dB under the model with the load and 0.34 dB without it. The model carries the capacitance of a single-finger 8 um / 16 um gate on every node and no on-resistance, while the schematic's gates are 20 um / 40 um to 36 um / 72 um in 4 to 6 fingers. This difference is what the bandwidth code must re-centre after extraction. The code sits under Cs, so a step up raises the bandwidth by about 6 % and costs about 0.6 dB of gain (design review, W2), and the nominal code 4 leaves 17 kHz over the 400 kHz row at tt before extraction.

The output load lowers the gain by 0.93 dB. 20 log(1 + CL/Cs) gives 0.70 dB for CL of 100 fF and Cs of 1.20 pF at tt, so the schematic loses 0.23 dB more than that hand figure, over the 0.2 dB that was asked. The exact charge model with the same load loses 0.75 dB, because CH4 also shares its charge with the sampled load in ph5 before it is read, and the schematic loses 0.17 dB more than the model. The load raises the bandwidth by 1.1 % in the schematic and by 1.0 % in the model.

The largest step was chosen by convergence runs of the loaded bench, read by the same post script (a straight drift under the tones).

.. list-table::
   :header-rows: 1

   * - largest step against a smaller one
     - gain at 50 kHz
     - bandwidth
     - attenuation at 3 MHz
   * - 1 ns against 0.1 ns (commit c90269d)
     - 0.027 dB
     - 0.20 %
     - 0.064 dB
   * - 0.5 ns (commit e3b30fc) against 0.1 ns (commit c90269d)
     - 0.007 dB
     - 0.17 %
     - 0.006 dB
   * - asked, against a ten times smaller step
     - 0.05 dB
     - 1 %
     - 0.05 dB

The 1 ns step misses the attenuation by 0.014 dB, so the long run takes 0.5 ns. Its ten times smaller step did not complete: both runs at 0.05 ns (commit e3b30fc with a print step of 0.1 ns, and commit 2ec82da with 0.05 ns) stopped on a timestep too small at the supply source, at 16.0 us and 15.3 us. The 0.5 ns step is therefore shown against a step five times smaller only (signoff/pending, brief:case:long_step). The fit of the drift matters more than the step here: with a cubic drift in place of a straight one the 50 kHz tone, which makes a single cycle in the record, read 0.3 dB apart between the 1 ns and 0.1 ns runs, while every other tone agreed within 0.05 dB.

.. figure:: shaper_response.png

   Gain against that at 50 kHz, measured in the long run at tt with the output load (dots) and from the exact charge model at the ratios of sizing/shaper.toml with the reference switch's capacitance and the same output load (line). doc/datasheets/shaper_response.csv holds the points. Both are written by ``python -m samsha.longrun`` from the run folder of ``make shaper-long``.
