# Ranfet

## 1 Design

Ranfet characterises the SKY130 low-voltage MOSFETs in ngspice, stores their
figures of merit (gm/ID, IC, Cgg/ID, intrinsic gain, fT, flicker corner and
threshold) as lookup tables, and sizes transistors from those tables. The
tool is written in Tcl and writes hand-written SPICE decks and ngspice
control scripts.

The first block is gilbert_mult, a Gilbert-type four-quadrant multiplier
that serves as the synapse-weight cell of an analog multiply-accumulate
column. Its design script (designs/gilbert_mult/size.tcl) sizes the tail,
the Y pair and the quad with the sizer from chosen gm/ID, L and tail
current and writes the sizes file, from which the netlist writer and a
Magic Tcl script draw the cell; signoff checks it after Magic's RC
extraction. The predictor (designs/gilbert_mult/predict.tcl) forms the
transconductances, the supply current and both bandwidths of the cell from
the tables alone, and the predict bench compares them with the extracted
cell. The cell meets every binding row but nonlinearity_mismatch, the
product fit residual under mismatch, which it meets at tt, ss_hot, sf and
fs (3.08 to 3.50 % FS) and misses at ff_cold with 6.56 % FS against 5 %
(signoff run on 2026-12-25). Both nonlinearity rows read one fit, made by
the dc bench's post script (lib/ranfet/fit.tcl): Vout = V(outp) - V(outn)
is fitted by K X Y + c in least squares with equal weights over the 13 by
13 points of X and Y from -150 to 150 mV in 25 mV steps, the full scale FS
is abs(K) (0.15 V)^2, and the figure is the largest residual over FS.
Under mismatch the same fit is made on each sample, so the sample's input
offsets count in the residual and its output offset, which c takes up,
does not. The figure depends on that grid: 48 of the 169 points (28 %) lie
on the edges of the range, where the cell compresses, and a fit over a
finer grid, or one weighted over the continuous input square, gives a
higher K, with which the nominal nonlinearity at ff_cold (4.63 % FS on the
13 by 13 grid in the same run) fails 5 % FS. The gain of the 13 by 13 fit
holds the residual within the limit at every input of +/-150 mV. The
sizing study (doc/gilbert_mult_sizing.md) records the points tried, its
Monte Carlo on the schematic and why the kept one was kept; the three
attempts at that row are recorded in doc/gilbert_mult_attempts.

The device tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt are built at
the five corners of the locked limits file, one ngspice process a corner
holding every device and length. The same process extracts the slope
factor, the specific current and both thresholds of every length, and the
flicker corner at gm/ID of 5, 10, 15 and 20 S/A. `bin/ranfet lookup`
prints the stored quantities and the figures formed from them (gm/ID,
ID/W, Cgg/ID, gm/gds, fT and IC) at a point or at a chosen gm/ID, and
doc/devices.md reports them per device and corner with plots. signoff's
ftcheck bench checks the tables' fT against fT from h21 of the kit's
devices at every corner (the ft_agreement row). The later blocks are not
built yet; signoff/pending lists every open item.

## 2 Set-up

Two commands are used from the project root.

| command | what it does |
|---|---|
| `make` | builds the device tables under build/tables, writes the schematic netlist, bias file and bench harness and the layout of gilbert_mult (the .mag, and the GDS and LEF under build/), prints a short report and writes the predictions of the cell (build/gilbert_mult/predict.json) |
| `make check` | builds everything from source, runs the tcltest suite (tests/all.tcl) and the headroom study, runs `signoff run signoff/gilbert_mult.toml` whole, and prints the coupling of the extracted cell, signoff's table, the figures at every corner, signoff/pending, the time of each signoff check, bench and fault (`bin/ranfet times`, from signoff's report and the command and log files of each run) and the stage times (tables, build, tests, study, signoff), and last signoff's verdict line again |

The layout is drawn into build/ and copied beside the script only after a
complete draw. `make views` copies the LEF just built beside the .mag for
committing; signoff compares the two. `make study` runs the headroom study
alone, with as many ngspice runs at once as `JOBS` gives (all cores by
default) and a progress line as each run ends. `make size` runs the design script, which sizes the kept point from
the tables and rewrites designs/gilbert_mult/sizes.tcl (committed; the
test size-fresh-1 holds it to what the script gives), and `make
size-study` also simulates every point tried on the schematic at the five
corners and both crossings, runs a Monte Carlo of 40 fixed seeds a corner
on the schematic for the attempts and the kept point, and rewrites
doc/gilbert_mult_sizing.md and the attempt records (`JOBS` runs at once
here too). Every script that reads designs/gilbert_mult/sizes.tcl (netlist
writer, layout, predictor, design script, headroom study) reads it through
one checked reader (lib/ranfet/sizes.tcl) before any file is written: each
device must be a kit device that the tables hold, in whole fingers of the
tables' finger width, on a table length; the finger counts and the mirror
ratio whole numbers; VCMX and VCMY inside the rails of 0 V and the lowest
supply of the corners; the reference current above zero. A damaged sizes
file is refused with a message naming the file and the field, and leaves
the netlist, the bias file, the harness, the .mag and the LEF as they
were. The design scripts refuse an option given twice and an output that
is a directory, a link or a device node, and print their usage with
`--help`. `make
predict` writes build/gilbert_mult/predict.json, which the predict bench
reads. `make tables` builds the tables alone, with as many ngspice processes
at once as the machine has cores (`JOBS=N` sets another count, and
`TABLES_DIR` and `RUNS_DIR` other folders), and writes its marker
(build/tables/built) only after every corner is in place, so that a
failed or interrupted build is run again by the next `make`. `make
bench-tables` prints the build time of the whole set with two jobs, its size
on disk, the most disk in use, the peak memory of one ngspice process and
the time of one lookup, against their budgets. `make solver-study` runs
every bench of the cell with `signoff sim` at the five corners (the
offset bench with 5 samples a corner) twice, in the simulator settings
that signoff/gilbert_mult.toml and the benches hold and in the long form
before them, compares every figure, and writes
doc/gilbert_mult_solver.md; it is not part of CI. `.ci/run` installs what is
missing, calls `make check`, and fails if the build leaves the work tree
changed. tests/all.tcl runs as many test files at once as the machine has cores
(`TEST_JOBS=N` sets another count) and prints their outputs in the order
of the files. It counts a failing test that signoff/pending lists as
tests:<name> as a listed miss, which does not fail the run, and fails the
run when a listed test passes.

Four clean-clone `.ci/run`s with an empty HOME, pinned to 2 cores
(`taskset -c 0,1 bash .ci/run`), took 40 min 43 s (cf7b3b4, 2026-12-26),
50 min 9 s (dfb5a97, 2026-12-26), 56 min 7 s (56e8094, 2026-12-27) and 48
min 59 s (80b8c9d, 2026-12-27), the last two alone on the machine. The
stage times were 71, 73, 65 and 81 s for the tables, 6, 9, 6 and 6 s for
the build, 146, 175, 177 and 224 s for the tests, 21, 26, 28 and 27 s for
the study, and 2198, 2726, 3090 and 2600 s for signoff, of which the
benches took 1943, 2447, 2766 and 2345 s and the faults 254, 279, 324 and
254 s. None of the changes between the four commits touches the benches or
the cell, so the spread is the speed of the machine at the time. The
offset bench's 200 runs take most of sign-off (3102, 3927, 4437 and 3645 s
of run time), because each point of a dc sweep is an operating point from
the start in ngspice's HSPICE mode and the extracted substrate leaves a
dense block of 470 nodes on vss (section 6 of doc/gilbert_mult_solver.md).
With the 10 minutes that lif_neuron is planned to add on 2 cores (Ranfet
architecture, section 7), CI would take 51 to 66 minutes, over its 60
minutes on the slowest run.

## 3 Device tables

One table file holds one device at one corner, for one finger of W = 1 um
with the drain and source areas of an inner finger, over L, VGS (0 to
2.0 V in 25 mV), VDS (0.05 to 2.0 V in 50 mV) and VSB (0 to 1.0 V in
0.2 V). Each point holds ID, gm, gds, gmbs, Cgg, Cgs, Cgd, Css, Cdd, Cbs,
Cbd, VTH and VDSAT. For a PMOS, VGS, VDS and VSB are VSG, VSD and VBS,
and the lookup and the CSV name them so. The corners are those of the
locked limits file: tt, ss_hot, ff_cold, sf and fs. The commands below
serve the tables.

| command | what it does |
|---|---|
| `bin/ranfet tables ?--device D ...? ?--corner C ...? ?--jobs N?` | builds the tables and extractions of the devices and corners named (default: all), one ngspice process at a time unless --jobs is given, and prints a line per corner and device with the time since the start |
| `bin/ranfet lookup --device D --corner C --l L --vgs V --vds V --vsb V` | prints every stored quantity and every figure at one point, the extraction at that L, and the table nodes the values came from |
| `bin/ranfet lookup --device D --corner C --l L --gmid G --vds V --vsb V` | the same at the VGS where gm/ID equals G (S/A), solved on the strong-inversion side |
| `bin/ranfet size --device D --corner C --l L (--gmid G \| --w W) --id I --vds V --vsb V` | sizes a device of whole fingers of Wf at a table length L for the drain current I: at gm/ID G with the nearest whole number (at least one) of fingers to I over the current of one finger, or with the fingers of the width W given; solves VGS for I on those fingers and prints the fingers, W, VGS, the asked and the resulting gm/ID, the stored quantities of the whole device with ID/W, Cgg/ID, fT, gm/gds and IC, and the table nodes |
| `bin/ranfet export --device D --corner C ?--l L ...? ?--output FILE?` | writes the table as CSV, one row a node with the axes, the stored quantities and the figures with 9 significant digits, after comment lines (#) with the corner and the fit of each length (default build/export/C/D.csv) |
| `bin/ranfet report` (or `make devices`) | writes doc/devices.md and its plots (doc/plots, drawn by gnuplot) from the tables, names the commit the tables were built from, runs the fT check of its section 5, and prints a line per corner and device |

Beside each table a file (<device>.thresholds) holds, for every length,
the slope factor n, the specific current IS per square, the rms and worst
error of their fit, the constant-current threshold at IS and the
maximum-gm threshold, whose tangent takes its slope from the difference
quotient of the drain current over VGS (the model's own gm leaves out the
kit's series source and drain resistance). They are taken from a VGS sweep
from -0.8 to 2.0 V in 5 mV steps at VSB = 0, at VDS of half the corner's
supply and at 50 mV, which the table's ngspice process runs after the
table steps. n and IS are fitted together to the EKV interpolation of
gm/ID on every node of the half-supply sweep whose drain current per
square (ID L/W) lies between 100 pA and 10 uA, by least squares on the
logarithm of gm/ID. The tables and these extractions are simulated in
ngspice's default mode, whereas the kit's spinit sets the HSPICE
compatibility mode (`set ngbehavior=hsa`), which signoff uses for every
bench of the cell; at ff_cold the output conductance of pfet_01v8 differs
between the two, so figures simulated in the kit's mode can differ from
the tables there. (ngspice also reads a .spiceinit in the home folder;
.ci/run builds the tables with an empty one.) A second file
(<device>.flicker) holds the flicker corner of every length at gm/ID of 5,
10, 15 and 20 S/A, VDS of half the supply and VSB = 0: the same process
sets the gate for each target from the sweep at half the supply and runs a
noise analysis of one instance at a time, from 1 Hz to 1 THz. The corner
is where the drain-current noise density is twice its thermal floor. The
figures are formed at lookup and never stored, and IC is ID/(IS W/L).
Where the fit's worst error is large (over 20 % on pfet_01v8 at most
lengths, whose gm/ID has a shoulder in moderate inversion), IC is an
approximate inversion level, and the lookup says so.

The sizer (lib/ranfet/size.tcl) takes the current of one finger at the
asked gm/ID from the lookup, rounds the finger count to the nearest whole
number, at least one, and solves VGS again to 1e-9 V so that the fingers
carry exactly the asked current. The resulting gm/ID therefore differs
from the asked one by what the rounding allows. Where the nearest count
would need a finger current past the first or the last VGS node (a gm/ID
near the ends of its reachable range), the nearest count inside the
nodes is taken. `::ranfet::size::operate` gives the same figures for a
given number of fingers and a current with about ten table lookups, for
the design scripts that predict a circuit from the tables. Both refuse
an L between two table lengths, naming the nearest ones, and a device of
more than 10,000 fingers, which cannot be drawn. A current that the
fingers cannot carry between the first and the last VGS node is refused
with the range the table gives, and a --w that is not a whole number of
fingers of Wf (within 1e-9) is refused. Every check of lookup applies,
with its messages.

The size command prints a line beginning with "note:" where VDS (VSD of
a PMOS) is above the corner's supply, where the count was moved off the
nearest one to stay inside the VGS nodes, and where whole fingers move
gm/ID by more than 10 % from the asked value (`--gmid 12 --id 1e-9` gives
one finger at 28.0 S/A). It notes an approximate IC as the lookup does.
`bin/ranfet --help` and `bin/ranfet COMMAND --help` print the usage on
standard output. Without a known command the usage goes to standard
error with exit code 2.

The lookup prints the corner's supply and temperature, the VDS of the
extraction and the fit's errors. It refuses a point outside the measured
ranges, an unknown device, a kit other than sky130 and pfet_01v8_lvt
below L = 0.35 um. A gm/ID that the device does not reach at the point is
refused with the reachable range, whose printed ends are rounded inwards
so that each is accepted. Between two table lengths the lookup
interpolates and prints a note that names the model bins of the kit in
which the two lengths fall at W = 1 um (for L = 0.6 um of nfet_01v8, bins
38 and 37, L 0.25 to 0.5 um and 0.5 to 1 um). The bins are read from the
model library of the table's header under PDK_ROOT and chosen as
ngspice-45 chooses them: a bound within 1 nm counts as inside, and of two
bins that hold a size the last defined is taken, so a table length on a
bin edge falls in the bin below it. Below 1 um the interpolated values
follow no model bin (design review row T2), which is why the sizer takes
table lengths only. Every number given to the command must be a finite
decimal, lengths are compared as numbers (`--l 1.0` is the table length
1 um), and an option given twice is refused. export refuses an output
that is a directory, a link or a device node, and writes through a
temporary file beside the target.

A table file is a line `ranfet-table N`, a Tcl dict header of N bytes
(axes, corner, model library, ngspice version, the commit the build ran
from), the values as little-endian 4-byte floats, and a last line
`ranfet-crc32 XXXXXXXX` with the CRC-32 of every byte before it. A load
checks the length, the CRC-32 and the header's axes against the deck's
grid, and the files beside a table must hold exactly its lengths; any
other file is refused with an error naming it. The thresholds and flicker
files beside a table end in the same CRC-32 line. Every error of a damaged
table or side file ends with "rebuild with: make -B tables", because a plain
`make tables` does nothing while the build marker stands. A build writes every new
file of a corner under a temporary name (.new) and renames them over the
old ones only when all are complete, so a failed or interrupted build
leaves the old tables readable.

## 4 Tools

The project needs ngspice 45, Magic, Netgen, KLayout, tclsh with tcltest
and tcllib (json), Python 3.11 or later (tomllib reads the corner list),
GNU make, patch, git, gnuplot (the plots of doc/devices.md), the sky130A PDK under PDK_ROOT (default /opt/pdk), and
`signoff`, the sign-off command of this machine. The Makefile stops with a
message naming PDK_ROOT when the kit is not there. signoff checks DRC, LVS, extraction,
the LEF and every specification row on the extracted netlist at the five
corners of signoff/gilbert_mult.limits.toml. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending. The benches simulate the extracted netlist with
KLU and a current tolerance of 100 pA, the transient and noise analyses
with Sparse, and the transient with a 50 ps step. doc/gilbert_mult_solver.md
compares every figure of these settings with the slower ones before them
at every corner, and explains where the time of a bench goes.

## 5 Repository layout

| folder | contents |
|---|---|
| bin/ | the ranfet command |
| decks/ | hand-written SPICE and ngspice control templates of the table and point decks |
| designs/gilbert_mult/ | design script and the sizes file it writes, predictor, port list, row plan, netlist writer and its output (schematic, bias file, bench harness), Magic layout script, .mag and LEF, benches, headroom, sizing, coupling and simulator-setting studies |
| lib/ranfet/ | Tcl package of the project: corners, devices, deck writer, runner, table store, extraction, flicker corners, fT check, lookup, sizer, checked reader of a sizes file, option parser of the commands and design scripts, pole combiner, export, device report and its gnuplot script, direct runs, product fit, noise integration, signoff run times, comparison of simulator settings |
| signoff/ | gilbert_mult.toml, the locked limits files (gilbert_mult.limits.toml, lif_neuron.limits.toml), pending |
| tests/ | tcltest files, tests/cases for inputs written here, tests/faults for planted-bug patches, the table benchmark |
| doc/ | the generated sizing study of gilbert_mult (gilbert_mult_sizing.md) and the records of its attempts at the row under mismatch (gilbert_mult_attempts), the generated comparison of simulator settings (gilbert_mult_solver.md), the generated device report (devices.md) with its plots (doc/plots), and the project's design review table |
