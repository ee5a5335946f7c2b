Ranfet design review table
==========================

1 Scope
-------

This table follows each finding of the Design review of the Ranfet plan
(rows R1 to R10), each case of the second review of the plan (rows S1 and
S2), the findings of the review of the first cut (rows C1 to C11), those
of the review of the changed plan (rows D1 to D5) and those of the review
of the one-process-per-corner runner (rows E1 to E4) into the project,
with the findings made while the tables were built (rows T1 to T4),
while the specific current and thresholds were extracted (rows T5 and
T6), those of the review of the device tables and figures (rows F1
to F8) and those of the review of the sizer and the design scripts (rows
V1 to V13). A row names the failing case, its severity, the fix made here or the reason
there is none yet, and the test or run that covers it. Where the part it
concerns is not built, the row names the pending item of signoff/pending
that holds it. Figures are from make check on 2026-12-25 (signoff 1.6c,
RC extraction) unless a row names another run. Rows R1, R2, R7, R8, C1,
C2, C5 and D1 to D5 give the tool-sized cell of point
ypair_area_current_quad of the sizing study, from the signoff run on it
of 2026-12-25 (spec values of 22:31 UTC). Rows
that name the hand-sizing record refer to the record of the hand-sized
first cut, which the sizing study's record (doc/gilbert_mult_sizing.md)
replaced; the first cut and its record stand in the history of the
repository.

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
     - The predictor (designs/gilbert_mult/predict.tcl) forms every node of
       each path: the input node with 1 kOhm and the driven gates (Cgs and
       Cgd weighted by the swings of the small-signal solve, so Miller Cgd
       is in), the quad source node with Css for Y, and the output node
       with the load, Cdd and the wiring. The wiring of each net is
       estimated from the drawn plan (stubs, tracks and spine) with the
       kit's Magic extraction coefficients, its coupling to neighbouring
       tracks and spines included. The -3 dB point is solved from all
       poles together (lib/ranfet/poles.tcl). With a fixed 10 fF a node
       the X bandwidth was predicted 27.3 to 27.9 % high after extraction;
       with the plan's wiring the predict bench gives 10.6 to 11.0 % (X)
       and 1.1 to 5.6 % (Y) at the five corners. The rest of the X error is the coupling of the
       interdigitated xp and xn gate stubs and poly, which the estimate
       leaves out (17.6 fF between the two nets against 29.0 fF
       extracted), and the resistance of the gate network.
     - poles.test poles-pair-1 (860 MHz and 1.745 GHz give 723 MHz) and
       poles-pair-2 (796 MHz and 1.989 GHz give 702 MHz); predict.test
       predict-miller-1, predict-wire-1 to -3; predict bench at five
       corners (rows predicted_bandwidth_x and _y).
   * - R2
     - At ss_hot and 1.62 V the on Y device runs out of VDS at the grid
       corners once xp is held to 1.47 V.
     - high
     - VCMX is 1.39 V and VCMY 1.07 V in the sizes file, which the design
       script (designs/gilbert_mult/size.tcl) writes. Its sizing study
       prints each device's VDS - VDSAT at the four grid corners and the
       least over the grid, at the five corners and both crossings, for
       every point tried; the kept point has every device in saturation
       over the grid, the least margin 26.4 mV (on Y device at ss_hot,
       X = 0, Y = +150 mV, schematic).
     - sizing study (make size-study, doc/gilbert_mult_sizing.md);
       headroom study (make study, run by make check); sizes.test
       pins-sizes-1 and pins-limit-1 to -4.
   * - R3
     - onoise_spectrum is an amplitude; read as a density it puts the
       flicker corner at a third of its value.
     - medium
     - The flicker-corner reader (lib/ranfet/flicker.tcl) squares the
       amplitude, and so does the noise bench before it integrates and
       compares its integral with ngspice's onoise_total. On an ngspice
       noise run of 1 kOhm at 27 C the reader gives 4kT/R = 1.6576e-23
       A2/Hz within 0.5 % at every point, and on A/f + B its corner lies
       within 1 % of A/B.
     - flicker.test flicker-resistor-1, flicker-synthetic-1 to -3 and
       flicker-fail-1 to -3; noise.test rms-flat-1, rms-flicker-1 and
       post-halftotal-1.
   * - R4
     - Linear interpolation between table nodes misses the 2 % second
       simulation at high gm/ID, on the VSB step and between long lengths.
     - medium
     - ID, gm, gds and gmbs are interpolated in their logarithm, and
       between lengths as ID times L against log(L). The plan's two-node
       scheme still missed 2 % (row T1), so VDS and VSB use four-node
       stencils. The second simulation holds 2 % at the five corners, worst
       -1.83 % (nfet_01v8 at ff_cold, L = 2.83 um, VSB = 0.1 V).
     - secondsim.test secondsim-<corner>-<device> (15 cases, VSB 0.1 and
       0.5 V, L = 2.83 um) and secondsim-weak-1 (20 to 30 S/A at ff_cold);
       lookup.test lookup-vgs-1 to lookup-all-2 on a synthetic exponential
       surface; fault ss_table_for_ff.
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
     - The tables store Css (with the overlap and junction), Cbs and Cbd,
       and each table finger has the AD, AS, PD and PS of an inner finger
       as the layout draws it. The predictor takes Css of the quad devices
       and Cdd of the Y device at the source node, with the conductance
       gm + gmbs + gds of the quad devices, at the operating point it
       solves from the tables.
     - captables.test captables-quad-<corner>; deck.test deck-instances-3
       and deck-finger-1; predict.test predict-source-1; predict bench at
       five corners (row predicted_bandwidth_y).
   * - R8
     - At a full scale of 25 mV no quad area meets both the offset and the Y
       bandwidth at ss_hot.
     - medium
     - The full scale is budgeted at 40 mV or more at ss_hot and held by the
       project row full_scale (42.8 mV on the extracted tool-sized cell).
       The sizing study prints the 3 sigma offset from the kit's threshold
       mismatch slope times the geometry terms of its delvto expression
       (1.27 for a finger of 1/2 um), its budget with the 1.3 margin, its
       Monte Carlo on the schematic and the Y bandwidth of every point at
       every corner and crossing. On the kept point the estimate is
       4.69 % FS at ss_hot against 4.53 % from the Monte Carlo and 4.23 %
       (mean plus 3 sigma; mean minus 3 sigma is -4.97 %) from the offset
       bench.
     - offset bench, 40 samples at five corners (4.23 % FS at ss_hot);
       ac bench (206.6 MHz at ss_hot); full_scale row; sizing study;
       size_design.test size-geometry-1 to -5.
   * - R9
     - CI on 2 cores overruns the fault budget, and every fault copy carries
       the raw sweeps.
     - medium
     - Each raw sweep is reduced and deleted as soon as its VSB step is
       written, and a run folder keeps only its deck and log. The fault
       ss_table_for_ff patches the lookup alone, so its copy needs no table
       rebuild. make check prints the table build among the stage times.
       The benches simulate the extracted cell with KLU and an abstol of
       100 pA, the transient and noise analyses with Sparse, and the
       transient with a 50 ps step, which took sign-off on 2 cores from
       6289 s (5313180) to 1922 s (f927799; 2198 and 2726 s on cf7b3b4
       and dfb5a97 with two more faults, README section 2), and the
       test files run at once; make check prints the time of every
       signoff check, bench and fault. The benches still miss the plan's
       10 minutes on 2 cores (signoff/pending, bench:signoff_benches).
     - runner.test runner-good-1; stage, bench and fault times in the
       output of make check (runtimes.test); make bench-tables; make
       solver-study, which compares every bench figure with the long form
       at five corners (doc/gilbert_mult_solver.md, solver.test).
   * - R10
     - A table cut short makes binary scan return nothing, and the lookup
       returns the previous value.
     - low
     - On load the file length must equal the header's axes times the
       quantities times 4 bytes, and every binary scan must return the
       count it asked for. A table is written under a temporary name and
       renamed when complete.
     - lookup.test lookup-load-cut, -extra, -garbled, -nokey, -magic, -axes
       and -missing, and lookup-write-1; runner.test runner-short-2.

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
     - row product_sign at five corners (1096 to 2280 uA/V2); fault
       swapped_outputs, caught by spec:product_sign; pending views:verilog_a
       holds the rule for the model.
   * - S2
     - The 40 mV full-scale budget cannot give 40 dB SNR at ss_hot: the
       loads alone allow only about that, and the transistors add noise.
     - medium
     - The case holds. The extracted cell gives 444 uV of output noise and
       37.9 dB at ss_hot with a 49.3 mV full scale; 40 dB needs a full scale
       near 63 mV, which takes the nonlinearity at ff_cold past 5 % on the
       points tried. The SNR line is part of the hand-sizing record.
     - noise bench at five corners; section 7 and 8 of the hand-sizing
       record; pending stretch:output_noise.

4 Review of the first cut
-------------------------

The findings of the review of the first cut were each repaired or held as
below. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - C1
     - Y-pair mismatch shows as X feedthrough, which the offset row cannot
       see, because it reads only X = Y = 0.
     - high
     - The lock was refreshed. It adds the binding row
       nonlinearity_mismatch (3 sigma of 40 samples at five corners, at
       most 5 % FS). The dc post also fits K X Y + a X + b Y + c and prints
       feed_x_pct_fs, feed_y_pct_fs, vos_x_mv and vos_y_mv, so the offset
       bench shows them per sample. The hand-sized cell misses the row with
       15.36 % FS at fs (Y offset 7.2 to 7.6 mV sigma); the tool-sized cell
       meets it at tt, ss_hot, sf and fs (3.08 to 3.50 % FS) and misses it
       at ff_cold (6.56 % FS).
     - row nonlinearity_mismatch at five corners; fit.test feed-grid-1 and
       -2 (planted a and b of both signs), feed-asym-1, feed-fewest-1 and
       post-good-2; pending gilbert_mult:spec:nonlinearity_mismatch.
   * - C2
     - A nominal nonlinearity of 4.36 % FS at ff_cold leaves no room for
       mismatch.
     - high
     - Not repaired. The tool-sized cell keeps the nominal nonlinearity at
       4.63 % FS at ff_cold, with its full scale at 42.8 mV at ss_hot, and
       the row under mismatch there is 6.56 % FS (7.18 % from 300 samples).
       The study found no point that lowers the ff_cold nonlinearity
       without putting the full scale, the Y bandwidth or the offset row
       out of its limit; its three attempts (doc/gilbert_mult_attempts)
       give 6.60 to 7.70 % FS at ff_cold on the schematic's Monte Carlo.
     - row nonlinearity_mismatch at ff_cold; sizing study Monte Carlo;
       pending gilbert_mult:spec:nonlinearity_mismatch.
   * - C3
     - The extraction was capacitance only.
     - medium
     - The locked limits set parasitics = "rc". Every figure in the README
       and doc/ was taken again on the RC-extracted netlist. The rows moved
       by under 5 %.
     - every spec row of the signoff run in make check; section 9 of the
       hand-sizing record.
   * - C4
     - The headroom study reported only the four grid corners, while the on
       Y device's least margin is at X = 0, Y = +/-150 mV.
     - medium
     - The study sweeps the whole 13 by 13 grid at the five corners and both
       crossings, and reports each device's least margin and where it
       falls (50.0 mV at ss_hot and 40.5 mV at ff, 125 C, 1.62 V, both at
       X = 0). Sections 5 and 9 of the hand-sizing record were corrected.
     - make study in make check; headroom.test planted-1 (least planted at
       X = 0), least-1 to -4, weakest-1 and -2, and the input and corner
       cases.
   * - C5
     - The spine order put xn beside outp alone, and X reached the output
       with Y = 0 at 3.7 % of the Y = +150 mV gain at 1 GHz.
     - low
     - The spines are ordered so that each input of a pair has neighbours
       of the same kind, with vss shields between the X inputs and the
       outputs. The X imbalance of the extracted coupling fell from -1.863
       to -0.099 fF, and the feedthrough at 1 GHz from 3.50 to 2.42 % at
       ss_hot. Both X pairs now lie at the same summed track length from
       the xp and xn pins on every gate band, which alone moved the 1 GHz
       feedthrough of the cell of point quad_12 at tt from 0.950 to
       0.741 %: setting every xp and xn wire resistance of its extracted
       netlist near zero moved it only to 0.948 %, while removing the
       wiring capacitance of xp and xn took it to 0.014 %. The rest came
       from two shields that the ring's metal did not reach, now tied to
       the vss spine, and from gate tracks that faced an output track
       across a row, now fenced by a vss track on both sides of every gate
       band: 0.0216 % at tt after both. The drawn cell of the re-sized
       point gives 0.26 to 0.52 % at the five corners (0.33 to 0.85 % with
       the earlier gate network).
     - ac bench figures feed_x_100mhz_pct and feed_x_1ghz_pct at five
       corners; coupling study in make check (coupling.test); sizes.test
       gates-lengths-1, gates-committed-1, gates-plain-1 to -3 (unbalanced
       plans caught), gates-fence-1 and -2; first cut run in a copy of its
       commit.
   * - C6
     - The schematic and the layout wrote the port order twice, in
       different orders.
     - medium
     - designs/gilbert_mult/ports.tcl holds the one port list. The netlist
       writer types the .subckt line and the harness instance from it, and
       the layout script numbers the ports of the .mag (and so the LEF).
     - ports.test ports-subckt-1, ports-mag-1 and ports-lef-1, with the
       .mag reader's cases mag-gap-1, mag-unnumbered-1, mag-missing-1 and
       mag-swapped-1; benches.test harness-ports-1.
   * - C7
     - The reference current of the sizes file never reached the benches.
     - medium
     - bias.spice carries iref from the sizes file. The cell, supplies,
       reference current, loads and input drive are in the generated
       harness.spice, which every bench includes, so a deck keeps only its
       sources and control block.
     - benches.test iref-reach-1 (a 12 uA sizes file biases every deck at
       12 uA), iref-reach-2, decks-include-1 and decks-own-1.
   * - C8
     - A data file cut inside its last number parsed, and dc_post printed
       idd_ua = 1041660.
     - medium
     - Every reader fails, naming the file, on a file without a final
       newline, on a last line with fewer columns and on nan, inf or a
       number ngspice would not write.
     - fit.test post-cut-1, post-fewer-1, post-nan-1, table-number-1 and
       table-newline-1; settle.test post-cut-1; noise.test
       post-noise_cutspec-1, post-noise_cuttotal-1 and the three
       post-noise_nan*-1 cases; headroom.test
       input-cut-1, input-cut-2 and input-nan-1.
   * - C9
     - With PDK_ROOT wrong, make deleted the committed .mag, and every make
       rewrote its timestamp.
     - low
     - The layout is drawn into build/ and copied beside the script only
       after a complete draw. The .mag carries a fixed timestamp. The
       Makefile stops with a message naming PDK_ROOT when the kit is not
       under it.
     - build.test pdk-empty-1, pdk-wrong-1, pdk-good-1 and draw-fail-1 (the
       deliberate test bug draw_error.patch on a copy); .ci/run fails when
       make check leaves the work tree changed.
   * - C10
     - tcllib and Python 3.11 (tomllib) were used but neither checked nor
       installed.
     - medium
     - .ci/run checks for tcllib and for a python3 with tomllib and
       installs the Debian packages tcllib and python3 where either is
       missing, and checks that ngspice is version 45. The README names
       them.
     - .ci/run.
   * - C11
     - 8 of 25 one-line mutations of the measurement code survived the
       tests.
     - medium
     - A test was written for each. All eight were applied again, one at a
       time, to a copy of the final code, and each failed the suite. None of
       the eight changes no result. The guard in settle.tcl against an
       output outside the band at the last sample cannot fire while the
       final value is read from the last sample, and the mutation of its
       index is killed because it makes the guard fire one sample early.
     - settle.test settle-penult-1; fit.test pick-worst-4, product-asym-1,
       product-fewest-1 and post-good-1 (every figure dc_post prints);
       noise.test rms-edge-1 to -3 and post-band-1.

5 Review of the changed plan
----------------------------

The findings of the review of the changed plan concern the sizing of the
tool-sized cell. They are held by pending rows until the sizing study of
the sizer issue covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - D1
     - A Y pair of 2 x 5.0/1.0 um gave 6.5 to 8.1 % FS under mismatch,
       because the budget counted 3 sigma from zero and ignored the
       compressed slope of the fit.
     - high
     - The sizing study estimates the row per corner as NL_nom + 2.6
       sqrt(s_x^2 + s_y^2), with NL_nom and the slope ratio r from its DC
       grid on the schematic and the threshold sigma from the kit's slope
       and the geometry terms of its delvto expression, and holds points
       to the budget with the 1.3 margin on the mismatch term. At fs the
       estimate is within 1.5 % FS of signoff at the hand-sized point
       (15.36 % FS) and at point quad_12 (9.76 %); at ff_cold it is 2.74 %
       FS high at quad_12 (14.30 against 11.56 %), a listed miss. On the
       kept point it gives 7.36 % FS at ff_cold against 7.70 % from the
       study's Monte Carlo and 6.56 % from signoff.
     - size_design.test size-estimate-1 to -4 (-4 listed as
       tests:size-estimate-4), size-geometry-1 to -5; sizing study.
   * - D2
     - A Pelgrom-only prediction passed a point that measured 6.5 to 8.1 %.
     - high
     - The study solves the DC grid per corner on the schematic, takes
       NL_nom and r from it, and prints the estimate beside its own Monte
       Carlo on the schematic (40 fixed seeds a corner, the kit's mismatch
       models) and, for the kept point, beside the offset bench's figures.
     - sizing study (make size-study); size_design.test size-monte-1 to
       -4 and size-3sigma-1 to -3; offset bench.
   * - D3
     - No point meeting nonlinearity_mismatch with every other row was
       shown.
     - high
     - The row stays binding. Three attempts, each with another lever (the
       Y pair's area; the current left under the supply row; the quad's
       area), are recorded in doc/gilbert_mult_attempts with the point,
       the estimate, the Monte Carlo at every corner and why it fails; the
       third is drawn and misses the row at ff_cold only (6.56 % FS).
       signoff cannot take the records as the row's out_of_reach list
       (pending out_of_reach:nonlinearity_mismatch).
     - pending gilbert_mult:spec:nonlinearity_mismatch; sizing study;
       offset bench with 300 samples at ff_cold (nonlinearity 7.18 % FS,
       offset 2.84 % FS, signoff sim of 2026-12-25, sizing study).
   * - D4
     - A Y pair grown at fixed W/L raised the ff_cold nonlinearity and put
       the on Y device in triode.
     - medium
     - The Y pair is set by gm/ID at a table length (2 um) and its finger
       count, and VCMY is 1.06 to 1.08 V at the attempts (1.15 V with the
       Y pair of 0.5 um) so that the on Y device keeps VDS - VDSAT over the
       grid at ss_hot and both crossings; the study reports the least
       margin of every device over the whole grid for every point.
     - sizing study; headroom study in make check.
   * - D5
     - The headroom budget named the grid corner while the least margin is
       at X = 0.
     - low
     - The headroom study finds the least over the whole grid, at X = 0 for
       the on Y device at every corner and at the ff, 125 C, 1.62 V
       crossing.
     - headroom study in make check; headroom.test planted-1.

6 Review of the one-process-per-corner runner
---------------------------------------------

The findings of the review of the one-process-per-corner runner were each
repaired or held as below. Figures are from the tables of make check on
2026-12-25 and from make bench-tables on the same day (8 cores, build
pinned to two).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - E1
     - The flicker noise sensed on the shared drain master sums every
       instance.
     - high
     - Every instance has its own 0 V drain sense source and its own 1 ohm
       current-controlled voltage source, whose output is the instance's
       drain current noise. The noise deck senses one instance. The
       spectrum of nfet_01v8 at L = 4 um in the full tt deck equals that of
       the device alone at every one of 101 points from 1 Hz to 10 GHz. The
       flicker corners of the table run are taken the same way, one
       instance at a time; that of nfet_01v8 at L = 0.5 um, 10 S/A, tt
       agrees with the device alone within 1 %.
     - devnoise.test devnoise-match-1; deck.test deck-instances-2,
       deck-noise-1 and deck-flicker-1; flicker.test flicker-second-1.
   * - E2
     - The tables are 152 MB, and whole raw corners in flight hold 300 to
       750 MB.
     - medium
     - The summed capacitances are formed with let before wrdata, one raw
       file is written per device and VSB step, and each corner's worker
       reduces and deletes it while its ngspice goes on with the next step.
       The set takes 151.7 MB, and the most disk in use during a build
       with --jobs 2 was 169.4 MB (make bench-tables, 2026-12-25 09:27
       UTC, with the extraction sweeps of row T6 and the flicker runs).
     - make bench-tables; runner.test runner-good-1.
   * - E3
     - Sections 1 and 7 of the plan spoke of a deck per device and of 2
       minutes for tables.
     - low
     - The runner holds one deck a corner. The budget of 75 s is printed by
       make bench-tables, which measured 65.0 s for the set with --jobs 2
       on two cores, the extraction sweeps of row T6 and the 120 flicker
       noise runs a corner included (2026-12-25 09:27 UTC; 55.9 s before
       both, 60.7 s with the sweeps alone).
     - make bench-tables.
   * - E4
     - pfet_01v8 gmbs changes sign at L = 0.18 um, ff_cold, VSG = VSD =
       2.0 V between VSB = 0.8 and 1.0 V, which breaks magnitudes and log
       interpolation.
     - medium
     - gmbs is stored signed, and a current is interpolated as it is
       wherever a node of its stencil is at or below zero. The sign change
       was not reproduced here: with the body VSB above the source, that
       device gives +17.9 uS at VSB = 0.8 V and +12.6 uS at 1.0 V in a
       direct ngspice run, and no node of any table holds an ID, gm, gds or
       gmbs at or below zero. The lookup there agrees with ngspice within
       2 %.
     - secondsim.test secondsim-gmbs-1 (VSB 0.85, 0.9 and 0.95 V);
       lookup.test lookup-gmbs-1 and -2 (a synthetic gmbs through zero).

7 Findings of the table build
-----------------------------

Four findings came from the second simulations while the tables were
built, and two from the extraction of the slope factor, the specific
current and the thresholds.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - T1
     - The plan's interpolation (two nodes in every axis, the logarithm in
       VGS and VSB, linear in VDS) missed the 2 % second simulation on the
       points of secondsim.test, worst -3.61 % (pfet_01v8_lvt at ff_cold,
       L = 1 um, VGS 0.4625 V, VDS 0.175 V, VSB 0.1 V). With the logarithm
       in VDS too, 42 of the 672 ID and gm checks missed at tt and 88 at
       ff_cold. The misses sit at VSB = 0.1 V and near the saturation knee
       in VDS. These runs were made with scripts outside the repository on
       the tables of 2026-12-25, before the lookup took its present form.
     - medium
     - VDS and VSB use four-node Lagrange stencils, shifted inwards at the
       ends of the axis, with the currents in their logarithm in every
       axis. VGS and L keep two nodes. The worst error fell to -1.83 %, and
       one lookup takes 0.30 ms.
     - secondsim.test at the five corners; lookup.test lookup-stencil-1 to
       -4; make bench-tables.
   * - T2
     - Between the table lengths below 1 um no interpolation follows the
       kit: neighbouring lengths fall in different model bins, and ID times
       L is not smooth across them. At tt, L = 0.212 and 0.612 um, ID and gm
       are off by up to +51.7 % (pfet_01v8).
     - medium
     - None in the lookup. The sizer keeps L on the table lengths, as the
       plan asks. The case stays in as a listed miss.
     - secondsim.test secondsim-bins-tt; pending tests:secondsim-bins-tt.
   * - T3
     - Capacitances interpolated per unit gate length against log(L) were
       off by up to 2.06 % (Cdd and Cgd) between the table lengths of 1 to
       4 um at tt, because Cdd is mostly overlap and junction, which do not
       grow with L.
     - low
     - The capacitances are interpolated linearly in L, which follows a
       part that grows with L plus a constant part exactly. The worst fell
       to 0.89 % (Cgs) on the same points. Both were measured with a
       script outside the repository on the tables of 2026-12-25.
     - captables.test captables-long-1 (L = 2.83 um); lookup.test
       lookup-length-1 on a synthetic surface.
   * - T4
     - The tables hold BSIM4's operating-point capacitances, while an ac
       run sees the terminals behind the kit's series source and drain
       resistance (nrs and nrd times the sheet resistance). The two differ
       where gm times that resistance is large: pfet_01v8 at L = 0.15 um,
       VSG 1.5 V, VSD 0.9 V has Css 13.6 % and Cgg 3.3 % above the ac
       values at tt, and the small Cgd of pfet_01v8_lvt at L = 1 um,
       VSG = VSD = 0.9 V is 2.4 to 5.2 % below at four corners. With
       nrd = nrs = 0 the two agree within 0.1 %.
     - medium
     - None in the tables. fT formed from them agrees with fT from h21 of
       the kit's device, series resistance included, within 3.34 % over
       the ftcheck grid at every corner (worst nfet_01v8 at L = 0.15 um,
       5 S/A, ff_cold; doc/devices.md section 5) and within 2.41 % for
       pfet_01v8 at L = 0.15 um. The predictions of the sizer are still to
       be checked. Both cases stay in as listed misses.
     - captables.test captables-series-1, captables-long-1 and
       captables-short-tt; the ftcheck bench (ft_agreement row);
       ftcheck.test ftcheck-run-1; pending tests:captables-long-1 and
       tests:captables-short-tt.
   * - T5
     - IS was taken where gm/ID has fallen to (sqrt(5) - 1)/2 of its
       peak, which is IC = 1 only where the curve follows the EKV
       interpolation. The gm/ID of pfet_01v8 has a shoulder in moderate
       inversion (at tt and L = 1 um it falls to 17.4 S/A at VSG 0.8 V,
       stays near 17 S/A to 0.9 V and falls again above 0.95 V), so the
       IC = 1 point landed on the shoulder. The drain current at the
       gm/ID of IC = 4 was then 139 to 5004 times IS at tt instead of 4.
     - medium
     - Replaced by the joint fit of row F1. The drain current at the
       gm/ID of IC = 4 of the fitted curve is now 3.92 to 4.91 times IS
       for nfet_01v8, 4.33 to 5.14 for pfet_01v8 and 3.38 to 4.21 for
       pfet_01v8_lvt over every corner and length, and the three cases
       pass. The shoulder remains in the kit's model: the fit's worst
       error on pfet_01v8 is over 20 % at 32 of its 55 corner and length
       points, and the lookup calls IC approximate there.
     - figures.test figures-ekv-nfet_01v8, -pfet_01v8 and
       -pfet_01v8_lvt; extract.test extract-shoulder-1; command.test
       command-fit-2 to -4.
   * - T6
     - The gm/ID of pfet_01v8_lvt still rises at VSG = 0, the lowest node
       of the tables (25.31 S/A at tt and L = 0.35 um against a peak of
       27.46 S/A), so n taken from the table's VGS axis would be 8 % high
       and IS would follow it. At fs and L = 0.35 um its VT(IS) lay at
       VSG = -2.8 mV, below the table.
     - medium
     - The extraction reads its own VGS sweep from -0.8 to 2.0 V in 5 mV
       steps at VSB = 0, in the ngspice process of the table sweep after
       the table steps. The fit of row F1 fails where that sweep does not
       start below the fit window (100 pA a square) and end above it
       (10 uA a square); every device covers it at every corner. With
       the fitted IS the fs case lies at VSG 0.112 V, inside the table,
       and the case is read; it fails now for the reason of row F1.
     - extract.test extract-window-4; runner.test runner-curves-1 to -3;
       figures.test figures-extraction-fs; pending
       tests:figures-extraction-fs.

8 Review of the device tables and figures
-----------------------------------------

The findings of the review of the device tables and figures were each
repaired as below. Figures are from the tables of make check on
2026-12-25 unless a row names another run. The review's mutation draw
left four survivors that change a result; each now has a test, and each
mutant applied to a copy of the code fails the suite there (the build's
returned report keyed by its result: runner-report-1; a sample on the
settling band's edge: settle-edge-1; the extraction between table
lengths: command-extraction-1 and -2; the flicker header with device and
corner swapped: 22 cases of runner.test, which no longer hangs).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - F1
     - IS taken where gm/ID falls to (sqrt(5) - 1)/2 of its peak landed
       on the shoulder of pfet_01v8: IS from 0.004 to 83 nA per square,
       VT(IS) 0.157 V against VT(gm) 0.761 V, IC up to 10^5 on the plots.
     - high
     - n and IS are fitted together to the EKV interpolation on every node
       of the half-supply sweep whose drain current per square lies
       between 100 pA and 10 uA, by least squares on the logarithm of
       gm/ID. IS is searched from 10 nA to 100 uA per square on a grid of
       0.02 decade and then on two finer grids across the best node
       (0.001 and 0.00005 decade). For each IS the best n is solved in
       closed form (the mean log residual), and a fit whose n lies
       outside 1.0 to 3.0, whose IS lies at the edge of the search, or
       that has fewer than 20 nodes fails. VT(IS) is taken at the fitted
       IS. The rms and worst log error are stored in percent and printed
       by the lookup, the CSV and doc/devices.md; between table lengths
       the lookup gives the greater error of the two. IS per square is
       553 to 1318 nA for nfet_01v8, 316 to 513 nA for pfet_01v8 and 174
       to 296 nA for pfet_01v8_lvt, with an rms error of 3.6 to 10.5 %,
       6.7 to 11.9 % and 3.5 to 9.5 %. pfet_01v8 over nfet_01v8 is 0.26
       to 0.58 at the report's lengths; at L = 0.18 um it is 0.79 to
       0.85 at four corners, where the kit's nfet_01v8 bin has an IS of
       553 to 719 nA per square. The gm/ID at VT(IS) is no longer
       (sqrt(5) - 1)/2 of the peak, which figures-extraction-* ask.
     - extract.test extract-ekv-1 to -3, extract-shoulder-1,
       extract-error-1, extract-window-1 to -4, extract-search-1,
       extract-n-1, extract-fit-1, extract-fail-3; runner.test
       runner-thresholds-1; ekvfit.test ekvfit-ratio-1, ekvfit-table-*;
       command.test command-fit-1 to -6; figures.test figures-export-4
       and figures-report-1; pending tests:ekvfit-ratio-2 and
       tests:figures-extraction-*.
   * - F2
     - ranfet tables deleted a corner's files when it started, so an
       interrupt, a broken kit or a repeated --device left no table and a
       stale build marker.
     - high
     - Every new file of a corner is written under a temporary name
       (.new) and all are renamed over the old ones only when every one
       is complete; stale temporaries are cleared at the next start. The
       marker is deleted at the start and written by ranfet last, after
       every corner is in place. A repeated device or corner is refused
       before anything starts.
     - store.test (a build killed with its process group, a killed
       parent, make tables with a garbage model library, a failing
       stand-in, repeated --device and --corner); runner.test
       runner-keep-*, runner-stale-1 and -2, runner-marker-1 and -2,
       runner-repeat-1 and -2; command.test command-repeat-3.
   * - F3
     - A table whose header step was changed, or whose data had one
       flipped exponent byte, was read without complaint.
     - medium
     - The header's device, lengths and VGS, VDS and VSB first node, step
       and count must equal the deck's grid, and a trailer line holds the
       CRC-32 of the header and values (Tcl's zlib crc32, which equals
       tcllib's crc32; tcllib's Tcl code takes about 4 s a table). Both
       are checked at every load.
     - lookup.test lookup-crc-1 and -2, lookup-damaged-* (a step changed
       with and without a new checksum, a flipped exponent byte, a
       flipped header byte, a garbled trailer, format 1).
   * - F4
     - A thresholds file with one length deleted was read, and the lookup
       interpolated across the gap.
     - medium
     - The thresholds and flicker files beside a table must hold exactly
       the table's lengths, compared as numbers; the error names the file
       and the missing or extra lengths.
     - lookup.test lookup-beside-*.
   * - F5
     - --l was matched as a glob pattern, export reported success for a
       directory and replaced a symlink or device node.
     - medium
     - Numbers must be finite decimals and are compared as numbers; an
       option given twice is refused; the printed reachable gm/ID range
       is rounded inwards; export refuses a directory, a link or a device
       node, writes through a temporary file beside the target and gives
       9 significant digits. A PMOS lookup and CSV say VSG, VSD and VBS.
     - command.test (41 cases); figures.test figures-export-1 to -5;
       settle.test settle-edge-1 and -2.
   * - F6
     - An error raised while the runner wrote a corner's side files hung
       runner.test: the error went to the event loop and the count of
       corners in flight was never lowered.
     - high
     - Errors in the runner's file-event handlers are caught, the run is
       failed, its ngspice is stopped and the waiting count is lowered
       once; the first failed corner stops the other workers, and a
       worker whose parent ends stops its ngspice.
     - runner.test runner-writer-thresholds, -flicker and -folder,
       runner-stop-1, runner-flicker-6.
   * - F7
     - VT(gm)'s tangent took the model's gm, which leaves out the kit's
       series resistance: 72.9 mV high (pfet_01v8_lvt, 0.35 um, fs).
     - low
     - The slope is the drain current's difference quotient over VGS.
     - vtgm.test vtgm-direct-1; extract.test extract-gm-1.
   * - F8
     - devices.md named ngspice-45 only; the tables run in ngspice's
       default mode, signoff's benches in the kit's (ngbehavior=hsa), and
       pfet_01v8's output conductance differs at ff_cold.
     - low
     - README section 3 and devices.md section 1 name both modes.
     - figures.test figures-report-1.

9 Review of the sizer and the design scripts
--------------------------------------------

The review of the sizer and the design scripts tried about 110 bad inputs
as a new user would, checked 30 random sizing requests against direct
ngspice operating points (ID, gm and Cgg within 0.47, 0.55 and 0.15 % on
table lengths) and ran a mutation draw. Its findings were each repaired as
below, with the tests of make check on the tables of the same run. Each
surviving mutant of row V12 was applied by hand to a scratch copy of the
code, and its new test failed there and passed on the repaired code.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - V1
     - An L between table lengths was sized without a word
       (``--l 0.6``: 25 fingers, ID -3.2 % off ngspice).
     - high
     - ``::ranfet::size::size`` and ``operate``, the sizes reader, the
       design script and the predictor refuse such an L through one
       check (``::ranfet::devices::table_length``), naming the table
       lengths on either side (0.5 and 0.75 um for 0.6 um). lookup still
       interpolates and prints a note with the kit's model bins of both
       lengths at W = 1 um, chosen as ngspice 45 chooses them (a bound
       within 1 nm counts as inside, and of two bins the last defined is
       taken).
     - size.test size-length-*, size-command-10; sizes_reader.test
       reader-damaged-2 and -3, limits-length-1 to -3;
       design_options.test lengths-size-1 to -3; lookup.test
       lookup-bins-* (lookup-bins-ngspice compares the choice with
       ngspice's showmod at every table length); command.test
       command-bins-1 to -3.
   * - V2
     - A damaged sizes file was taken by the netlist writer and the
       layout, which rewrote the committed schematic, bias file and .mag
       before the predictor refused the same file.
     - high
     - One reader (lib/ranfet/sizes.tcl) sources the file in a safe
       interpreter and checks every field against the cell's declaration
       in rows.tcl: a kit device that the tables hold, a width of whole
       1 um reference fingers, L on a table length, whole counts, VCMX
       and VCMY strictly inside 0 V and the lowest supply of the corners
       (1.62 V), the reference current above zero, and no field missing,
       unknown or given twice. The cell's own rules (finger steps and
       least counts, the mirror ratio, the input pins 0.15 V inside the
       lowest supply of the limits file) run after those checks in
       gilbert_check_sizes. The netlist writer, the layout (under Magic's
       Tcl, which exits 1 on a refused file), the predictor, the design
       script, the headroom study, the build report and the fT bench read
       through it before any file is written. Note that the reader takes a width of two or more
       reference fingers while the predictor still takes 1 um fingers
       only.
     - sizes_reader.test (37 cases; writer-netlist-1, writer-make-1 and
       writer-predict-1 leave the committed files byte-identical on each
       damaged file); build.test draw-fail-1.
   * - V3
     - ``size.tcl --sizes DIR`` and ``predict.tcl --output DIR`` printed
       success and left a .part file in DIR; a repeated option took the
       last value.
     - medium
     - Both call export's check of an output (a directory, a link or a
       device node is refused, before and again after the write), and
       size.tcl, predict.tcl, study/solver.tcl and study/headroom.tcl
       read their options with the parser of bin/ranfet
       (lib/ranfet/options.tcl), which refuses an option given twice,
       one without its value and an unknown one; the netlist writer and the coupling
       study refuse stray arguments. ``size.tcl --attempts`` refuses a
       file or a link.
     - design_options.test twice-*, output-size-1 to -4,
       output-predict-*; headroom.test options-headroom-twice;
       options.test.
   * - V4
     - The headroom study, and so make size-study, started as many
       ngspice processes as cores whatever JOBS said, and printed nothing
       while it ran.
     - medium
     - ``::headroom::run`` takes ``-jobs`` (checked by the runner's job
       count) and prints "N of M runs done at T s" as each run ends;
       headroom.tcl and size.tcl take ``--jobs``, which make study and
       make size-study pass from JOBS. A garbled count is refused before
       any file is written.
     - headroom.test runs-jobs-1 to -3 (a stand-in ngspice logs its
       start and end times), runs-progress-1, runs-jobs-zero and the
       other garbled counts, options-make-study and
       options-make-size-study.
   * - V5
     - ``size --id 1e14`` printed 3990002524606742528 fingers and
       ``--id 1e300`` printed 0; rounding that moved gm/ID far from the
       asked value passed without a word.
     - medium
     - A device of more than 10,000 fingers is refused as one that cannot
       be drawn, with the count and the limit; the size command prints a
       note where whole fingers move gm/ID by more than 10 % from the
       asked value.
     - size.test size-limit-1 to -3, size-command-11, size-note-1
       (9.9 and 10.1 % moves).
   * - V6
     - ``size --gmid 0.57 --id 100e-6`` was refused as out of reach of one
       finger.
     - low
     - One finger at 0.57 S/A carries 85.5 uA and at most 86.0 uA at the
       last VGS node (2 V), so the nearest count cannot carry 100 uA. The
       sizer takes the nearest count inside the VGS nodes (2 fingers at
       1.525 S/A here), keeps the nearest as fingers_nearest, and the
       command notes why.
     - size.test size-top-1, size-top-2, size-bottom-1, size-note-2
       and -3.
   * - V7
     - ``size`` left out the IC note, id_w and cgg_id, and took a VDS
       above the corner's supply without a note.
     - low
     - The size command prints id_w and cgg_id, the IC note of lookup by
       the same 20 % rule through one procedure, and a note where VDS
       (VSD) is above the supply in the table's header.
     - size.test size-command-12, size-ic-1 to -3 (20 and 20.001 %),
       size-vds-1 (1 mV above the supply at tt and ss_hot).
   * - V8
     - The thresholds file had no checksum (n changed from 1.46 to 9.46
       was read as right), and a damaged table's message gave no way to
       rebuild it while the build marker stood.
     - medium
     - The thresholds and flicker files (format 2) end in the tables'
       CRC-32 line, written and checked by the same procedures. Every
       error of a damaged table or side file ends with "rebuild with:
       make -B tables". The table build time did not change measurably
       (55.5 to 59.5 s against 57.3 s with two jobs, same machine).
     - extract.test extract-crc-1 to -8; flicker.test flicker-file-1 to
       -6; store.test store-damaged-1 (make -q tables reports nothing to
       do while make -B tables would rebuild).
   * - V9
     - ``size --help``, ``bin/ranfet --help`` and ``size.tcl --help``
       gave an error or a non-zero code.
     - low
     - ``bin/ranfet --help`` and ``bin/ranfet COMMAND --help``, and
       ``--help`` of size.tcl, predict.tcl, netlist.tcl and the study
       scripts print the usage on standard output with exit code 0;
       without a known command bin/ranfet still exits 2.
     - command.test command-help-1 to -4; design_options.test help-*.
   * - V10
     - The pending row out_of_reach:nonlinearity_mismatch blamed the tool
       for refusing a second entry of a locked row, which signoff does as
       it says.
     - low
     - The row is removed. The row gilbert_mult:spec:nonlinearity_mismatch
       names the attempt records (attempt_1.md to attempt_3.md of
       doc/gilbert_mult_attempts).
     - signoff/pending.
   * - V11
     - The half-tail fault was caught by predicted_current only.
     - medium
     - Two more faults on the same patch, half_tail_nonlinearity and
       half_tail_bandwidth_y, must fail the nonlinearity and Y bandwidth
       rows. Both are caught at the five corners that signoff runs on
       the extracted copy: the nonlinearity reaches 12.53 % FS at
       ff_cold (4.57 to 12.53 % FS, four corners over 5 %), and the Y
       bandwidth falls to 152.4 MHz at ss_hot (152.4 to 189.7 MHz, every
       corner under 200 MHz), in the clean-clone .ci/run of 803cde5 on
       2026-12-26.
     - make check (signoff's faults).
   * - V12
     - Six mutants survived the draw (spine coupling of the wrong sign;
       a sweep limit of 1; printed gm_y and bw_x scaled; the attempt
       record's largest nonlinearity taken as the least; the offset
       budget divided by the margin; the Y bandwidth's scale halved in
       predict_post.tcl).
     - medium
     - Each has a test. A spent sweep limit in the predictor names the
       corner, X, Y, the limit and the last move (a limit of 0 gave
       "can't read moved"). The attempt writer stands ahead of the
       library's return with its bodies unchanged, and refuses a record
       without a corner by name.
     - predict.test predict-wire-4 (8.4433 fF), predict-sweeps-1 to -5,
       predict-command-4 and -5 (gm_y 169.7 uS, bw_x 450.4 MHz at tt);
       size_design.test size-attempt-1 to -4 (3 % at tt and 5 % at
       ff_cold in both orders), size-budget-1 and -2; predict_bench.test
       predict-post-4.
   * - V13
     - Several tests made scratch folders in a fixed system folder, and
       tcltest's own scratch files went into the working folder, where a
       test file running beside another saw them as files left behind.
     - low
     - Every test file makes its scratch folder under TMPDIR (/tmp only
       where it is unset or empty), and tests/all.tcl gives each file a
       tcltest scratch folder of its own under TMPDIR.
     - make check.

