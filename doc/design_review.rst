Ranfet design review table
==========================

1 Scope
-------

This table follows each finding of the Design review of the Ranfet plan
(rows R1 to R10) and each case of the second review of the plan (rows S1 and
S2) into the project. A row names the failing case, its severity, the fix
made here or the reason there is none yet, and the test or run that covers
it. Where the part it concerns is not built, the row names the pending item
of signoff/pending that holds it.

2 Findings
----------

The rows are listed in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - A predictor that uses only the output and source nodes misses the X
       bandwidth by more than 15 %, because the 1 kOhm input pole with the
       driven quad gates lies near the output pole.
     - high
     - The predictor is not built. The ac bench measures both bandwidths on
       the extracted cell, so every node of the path is in the figure.
     - ac bench at five corners (bandwidth_x 332 MHz, bandwidth_y 289 MHz at
       worst); pending ranfet:sizer and gilbert_mult:spec:predicted_bandwidth_x
       and _y hold the pole combiner and its tests.
   * - R2
     - At ss_hot and 1.62 V the on Y device runs out of VDS at the grid
       corners once xp is held to 1.47 V.
     - high
     - VCMX is 1.39 V and VCMY 1.15 V in the sizes file. The tail and Y pair
       were sized so that every device stays in saturation at the four grid
       corners at every corner and both crossings; the least margin is
       61 mV (on Y device, ss_hot).
     - headroom study (designs/gilbert_mult/study/headroom.tcl, section 5 of
       the hand-sizing record); tests pins-sizes-1 and pins-limit-1 to -4;
       crossing runs with signoff sim.
   * - R3
     - onoise_spectrum is an amplitude; read as a density it puts the
       flicker corner at a third of its value.
     - medium
     - The flicker-corner reader is not built. The noise bench already
       squares the amplitude before it integrates, and compares its integral
       with ngspice's onoise_total.
     - noise.test rms-flat-1, rms-flicker-1 and post-halftotal-1; pending
       ranfet:flicker_corner holds the resistor and A/f + B tests.
   * - R4
     - Linear interpolation between table nodes misses the 2 % second
       simulation at high gm/ID, on the VSB step and between long lengths.
     - medium
     - The tables are not built.
     - pending ranfet:tables.
   * - R5
     - A fault whose patch edits a builder changes nothing if the copy keeps
       the clean build.
     - medium
     - Each fault entry has a build that remakes what its patch touches,
       with relative paths: make -B layout for gate_cut, make -B netlist
       layout for swapped_outputs.
     - signoff faults check: gate_cut caught by lvs, swapped_outputs caught by
       spec:product_sign.
   * - R6
     - With gates contacted at both ends, cutting one contact leaves the
       finger connected, and LVS passes.
     - medium
     - Every gate is contacted at its top end only, so that the source and
       drain strips leave each row downwards in metal 1 without crossing the
       gate contacts. The patch removes the stub and via1 that are the only
       path from one quad finger's gate to xp.
     - fault gate_cut, fails = "lvs".
   * - R7
     - A Y-path predictor that uses Cgs for the quad source node is 21 to
       30 % high; the tables lacked Css, Cbs and Cbd.
     - medium
     - The tables are not built. The extracted cell carries the real source
       node, and the ac bench measures the Y bandwidth on it.
     - pending ranfet:tables and gilbert_mult:spec:predicted_bandwidth_y.
   * - R8
     - At a full scale of 25 mV no quad area meets both the offset and the Y
       bandwidth at ss_hot.
     - medium
     - The full scale is budgeted at 40 mV or more at ss_hot and held by the
       project row full_scale (49.6 mV). The quad area was set from the
       kit's mismatch slope with the 1.3 margin (3.5 % estimated, 4.6 % with
       the margin).
     - offset bench, 40 samples at five corners (2.96 % FS at worst); ac
       bench (289 MHz at ss_hot); full_scale row.
   * - R9
     - CI on 2 cores overruns the fault budget, and every fault copy carries
       the raw sweeps.
     - medium
     - No table is built yet. make check prints the time of the build, the
       tests and signoff.
     - stage times in the output of make check; pending ranfet:tables holds
       the deletion of raw sweeps.
   * - R10
     - A table cut short makes binary scan return nothing, and the lookup
       returns the previous value.
     - low
     - The tables are not built.
     - pending ranfet:tables.

3 Second review
---------------

The two cases of the second review of the plan were each run on the
extracted cell before a fix was chosen.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - The sign of the product was not defined. A cell with outp and outn
       exchanged passes every row and LVS, and a column that sums currents
       then inverts every weight.
     - high
     - For X and Y both positive, outp sinks more current than outn, so
       I(outp) - I(outn) is positive and V(outp) - V(outn) is negative. The
       dc bench measures the load currents and prints the fitted product
       current gain; the project row product_sign requires it positive.
     - row product_sign at five corners (1103 to 2292 uA/V2); fault
       swapped_outputs, caught by spec:product_sign; pending views:verilog_a
       holds the rule for the model.
   * - S2
     - The 40 mV full-scale budget cannot give 40 dB SNR at ss_hot: the
       loads alone allow only about that, and the transistors add noise.
     - medium
     - The case holds. The extracted cell gives 429 uV of output noise and
       38.3 dB at ss_hot with a 49.6 mV full scale; 40 dB needs a full scale
       near 61 mV, which takes the nonlinearity at ff_cold past 5 % on the
       points tried. The SNR line is part of the hand-sizing record.
     - noise bench at five corners; section 7 and 8 of the hand-sizing
       record; pending stretch:output_noise.
