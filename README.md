# Ranfet

## 1 Design

Ranfet characterises the SKY130 low-voltage MOSFETs in ngspice, stores their
figures of merit (gm/ID, IC, Cgg/ID, intrinsic gain, fT, flicker corner and
threshold) as lookup tables, and sizes transistors from those tables. The
tool is written in Tcl and writes hand-written SPICE decks and ngspice
control scripts.

The first block is gilbert_mult, a Gilbert-type four-quadrant multiplier that
serves as the synapse-weight cell of an analog multiply-accumulate column. Its
first cut is hand-sized (doc/gilbert_mult_hand_sizing.md), drawn by a Magic
Tcl script from its sizes file, and checked by signoff after Magic's RC
extraction. It meets every binding row but nonlinearity_mismatch, the product
fit residual under mismatch, which it misses with 15.36 % FS against 5 % (make
check on 2026-12-25) because its Y pair is small. The device tables, the sizer
and the later blocks are not built yet; signoff/pending lists every open
item.

## 2 Set-up

Two commands are used from the project root.

| command | what it does |
|---|---|
| `make` | writes the schematic netlist, bias file and bench harness and the layout of gilbert_mult (the .mag, and the GDS and LEF under build/) and prints a short report |
| `make check` | builds everything from source, runs the tcltest suite (tests/all.tcl) and the headroom study, runs `signoff run signoff/gilbert_mult.toml` whole, and prints the coupling of the extracted cell, signoff's table, the figures at every corner, signoff/pending and the stage times, and last signoff's verdict line again |

The layout is drawn into build/ and copied beside the script only after a
complete draw. `make views` copies the LEF just built beside the .mag for
committing; signoff compares the two. `make study` runs the headroom study
alone. `.ci/run` installs what is missing, calls `make check`, and fails if
the build leaves the work tree changed.

## 3 Tools

The project needs ngspice 45, Magic, Netgen, KLayout, tclsh with tcltest
and tcllib (json), Python 3.11 or later (tomllib reads the corner list),
GNU make, patch, git, the sky130A PDK under PDK_ROOT (default /opt/pdk), and
`signoff`, the sign-off command of this machine. The Makefile stops with a
message naming PDK_ROOT when the kit is not there. signoff checks DRC, LVS, extraction,
the LEF and every specification row on the extracted netlist at the five
corners of signoff/gilbert_mult.limits.toml. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

## 4 Repository layout

| folder | contents |
|---|---|
| designs/gilbert_mult/ | sizes file, port list, row plan, netlist writer and its output (schematic, bias file, bench harness), Magic layout script, .mag and LEF, benches, headroom and coupling studies |
| lib/ranfet/ | Tcl code of the project (product fit, noise integration) |
| signoff/ | gilbert_mult.toml, the locked gilbert_mult.limits.toml, pending |
| tests/ | tcltest files, tests/cases for inputs written here, tests/faults for planted-bug patches |
| doc/ | hand-sizing record and the project's design review table |
