# gilbert_mult hand sizing

## 1 Design

gilbert_mult is a Gilbert-type four-quadrant multiplier built from nfet_01v8
devices only. A diode-connected reference takes the 10 uA bias current and
mirrors it tenfold into the tail. The tail feeds the Y pair, whose drains
(s1 and s2) are the common sources of the two X pairs of the cross-coupled
quad. The quad drains form the outputs, which sink current from the external
2 kOhm loads. The sizes below were chosen by hand, from the budgets of the
architecture (section 6.3) and from schematic simulations, before the device
tables and the sizer exist. They are kept in designs/gilbert_mult/sizes.tcl.

| group | fingers | W per finger (um) | L (um) | role |
|---|---|---|---|---|
| mirror | 2 | 4.0 | 1.0 | diode-connected reference, 10 uA |
| tail | 20 | 4.0 | 1.0 | tail, ratio 10 to the reference |
| ypair | 2 a device | 1.5 | 0.3 | Y pair, drawn A B B A |
| quad | 2 a device | 8.5 | 2.0 | X pairs, one finger of each device in each of two rows |

The input common modes are VCMX = 1.39 V and VCMY = 1.15 V at every corner.
The port order (vdd vss xp xn yp yn outp outn ibias) is kept once in
designs/gilbert_mult/ports.tcl, from which the netlist writer types the
.subckt line, the layout script numbers the ports of the .mag (and so the
LEF), and the netlist writer types the instance line of the bench harness.

## 2 Sign of the product

With X = V(xp) - V(xn) and Y = V(yp) - V(yn) both positive, the Y pair
steers the tail current towards s1, and the X pair on s1 steers it towards
outp. outp therefore sinks more current than outn, and the product current
I(outp) - I(outn) is positive. Across the loads to vdd this gives a negative
Vout = V(outp) - V(outn), so the fitted K of the dc bench is negative. The
dc bench prints the fitted product current gain as dc.product_gain_ua_v2,
and the project row product_sign requires it to be positive. A cell with its
outputs exchanged passes LVS and every other row, which the planted fault
swapped_outputs shows.

## 3 Bias point and input pins

The budget of the stack is set at the lowest supply. At a grid corner the
higher X pin sits 75 mV above VCMX, and every pin must stay 0.15 V inside
the rails at 1.62 V, so VCMX is at most 1.395 V. VCMX = 1.39 V puts xp and xn
at 1.465 V at most. VCMY = 1.15 V puts yp and yn at 1.225 V at most. The
test pins-sizes-1 in tests/sizes.test holds the sizes file to 1.47 V, and the
netlist writer refuses a sizes file that breaks it.

The netlist writer puts VCMX, VCMY and the reference current (iref, 10 uA)
from the sizes file into bias.spice. Every bench includes bias.spice and the
generated harness.spice, which holds the cell, the supplies, the reference
current source, the loads and the input drive, so a bench deck keeps only
its X and Y sources and its control block.

The quad source nodes sit one quad VGS (with about 0.6 V of body bias) below
the higher X pin. VCMY was then placed so that the tail and the on Y device
share the rest: a lower VCMY takes margin from the tail, a higher one from
the on Y device (section 5).

## 4 Currents and full scale

The reference carries 10 uA and the tail has ten times its fingers. The tail
runs at about 0.25 V of VDS against the 0.75 V of the diode, so it carries
94.5 uA at ss_hot rather than 100 uA, and the supply current is 102.9 to
105.2 uA at the five corners against the 120 uA row.

At balance each Y device carries half the tail and each quad device a
quarter. For small inputs the product current is
Iout = Itail (gm/ID)x (gm/ID)y X Y / 4. With the gm/ID at balance from the
headroom study at ss_hot (10.70 S/A for the quad, 7.29 S/A for the Y pair)
and Itail = 94.5 uA, 2 kOhm loads give a full scale of
2000 x 94.5e-6 x 10.70 x 7.29 / 4 x 0.0225 = 83 mV. The fitted full scale of
the dc bench is 49.3 mV, because at Y = +150 mV the Y pair is already split
about 0.77 to 0.23 and the X pair on the lighter side runs out of current
before X reaches 150 mV. The full scale is lowest at ss_hot and about twice
as high at ff_cold (102.6 mV), where gm/ID is highest. The budget of 40 mV
at ss_hot is held by the project row full_scale.

## 5 Headroom over the input grid

The headroom study (`make study`, which runs
`tclsh designs/gilbert_mult/study/headroom.tcl`) simulates the schematic over
the whole 13 by 13 input grid at the five corners and at the two crossings,
and reports abs(VDS) - VDSAT of one finger of each device class: the least
over the grid and where it falls, the four grid corners, and gm/ID at
balance. The table below gives the ss_hot corner in mV, from the study run
of make check on 2026-12-25.

| device | least | at | X -150, Y -150 | X -150, Y +150 | X +150, Y -150 | X +150, Y +150 | gm/ID at balance (S/A) |
|---|---|---|---|---|---|---|---|
| quad, xp to outp on s1 | 658.0 | X +150, Y +150 | 750.0 | 830.0 | 705.5 | 658.0 | 10.70 |
| quad, xn to outn on s1 | 658.0 | X -150, Y +150 | 705.5 | 658.0 | 750.0 | 830.0 | 10.70 |
| quad, xp to outn on s2 | 658.0 | X +150, Y -150 | 830.0 | 750.0 | 658.0 | 705.5 | 10.70 |
| quad, xn to outp on s2 | 658.0 | X -150, Y -150 | 658.0 | 705.5 | 830.0 | 750.0 | 10.70 |
| Y pair, yp to s1 | 50.0 | X 0, Y +150 | 253.8 | 61.2 | 253.8 | 61.2 | 7.29 |
| Y pair, yn to s2 | 50.1 | X 0, Y -150 | 61.2 | 253.8 | 61.2 | 253.8 | 7.29 |
| tail finger | 107.9 | X 0, Y 0 | 114.4 | 114.4 | 114.4 | 114.4 | 13.22 |
| reference finger | 512.6 | any | 512.6 | 512.6 | 512.6 | 512.6 | 13.26 |

The on Y device has the least margin, and it falls at X = 0 with Y at
+/-150 mV, not at a grid corner. At X = 0 the quad sources s1 and s2 sit
lowest, because the on X devices of both pairs carry the same current, and
the on Y device then has 11 mV less than at the grid corners. The first
record of this study gave only the grid corners (61 mV at ss_hot), which
overstated the margin.

The least margin of any device over the grid at every corner and crossing
is given below, from the same run.

| corner | process, supply, temperature | device | least (mV) | at |
|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C | Y pair, yp to s1 | 88.9 | X 0, Y +150 |
| ss_hot | ss, 1.62 V, 125 C | Y pair, yp to s1 | 50.0 | X 0, Y +150 |
| ff_cold | ff, 1.98 V, -40 C | Y pair, yp to s1 | 114.2 | X 0, Y +150 |
| sf | sf, 1.80 V, 27 C | Y pair, yp to s1 | 77.6 | X 0, Y +150 |
| fs | fs, 1.80 V, 27 C | Y pair, yp to s1 | 100.3 | X 0, Y +150 |
| ss_cold crossing | ss, 1.62 V, -40 C | tail finger | 120.4 | X 0, Y 0 |
| ff_hot crossing | ff, 1.62 V, 125 C | Y pair, yp to s1 | 40.5 | X 0, Y +150 |

Every device stays in saturation over the whole grid at every corner and
crossing. The thinnest margin is 40.5 mV, that of the on Y device at the ff,
125 C, 1.62 V crossing (51.6 mV at its grid corners). At the ss, -40 C,
1.62 V crossing the tail has the least margin (120.4 mV), just under the on
Y device (122.9 mV). The quad has more than 0.6 V to spare, because the
outputs sit near the supply.

## 6 Offset and weight error under mismatch

The kit gives nfet_01v8 a threshold mismatch slope of 3.356 mV um, applied
to every finger. A quad device of two 8.5 um by 2.0 um fingers therefore has
sigma(VT) = 3.356 / sqrt(34) = 0.576 mV. At X = 0 each X pair turns its
threshold difference into an output current, so
sigma(Iout) = 2 gm sigma(VT), with gm = 10.70 x 23.6 uA = 253 uS at ss_hot.
Through 2 kOhm this is 0.58 mV, or 3.5 % of the 49.3 mV full scale for
3 sigma. With the margin of 1.3 for the spread of a 40-sample estimate the
budget is 4.6 %, inside the 5 % row. The offset bench (the dc bench run on
40 mismatch samples) gives 3 sigma about the mean from -2.75 to 2.98 % FS at
ss_hot, and at most 2.98 % over the five corners.

The offset row reads only X = Y = 0. A threshold difference in the Y pair
instead unbalances the tail split at Y = 0, so X reaches the output with no
Y applied, which is a weight error. The dc post therefore also fits
Vout = K X Y + a X + b Y + c and prints the X and Y feedthrough (a and b
times 0.15 V over FS) and the input offsets (b/K for X and a/K for Y). The
Y pair of two 1.5 um by 0.3 um fingers (0.9 um2 a device) has
sigma(VT) = 3.356 / sqrt(0.9) = 3.54 mV a device, or 5.0 mV for the pair.
The table below gives the mismatch figures of the offset bench over the
40 samples, per corner, from the figures that the dc post printed for each
sample in the signoff run of make check on 2026-12-25.

| corner | sigma of the Y offset a/K (mV) | sigma of the X feedthrough (% FS) | sigma of the X offset b/K (mV) | nonlinearity under mismatch, mean (% FS) | mean + 3 sigma, the row figure (% FS) |
|---|---|---|---|---|---|
| tt | 7.43 | 4.96 | 0.49 | 6.05 | 15.33 |
| ss_hot | 7.62 | 5.08 | 0.49 | 5.95 | 15.30 |
| ff_cold | 7.20 | 4.80 | 0.47 | 7.42 | 14.93 |
| sf | 7.40 | 4.93 | 0.49 | 6.06 | 15.29 |
| fs | 7.47 | 4.98 | 0.49 | 6.04 | 15.36 |

The fitted Y offset is larger than the threshold spread of the pair
because K is fitted over the whole grid and is smaller than the slope at
balance. The X feedthrough sets the residual of the product fit under
mismatch: at tt the nominal residual of 1.88 % plus 2.6 times the 4.96 %
sigma gives 14.8 % against the 15.33 % measured. The row
nonlinearity_mismatch (at most 5 % FS) is missed by three times at every
corner, and stands in signoff/pending. Meeting it needs a Y pair of far
more area than the hand-sized 0.9 um2 a device, which the sizing study of
the tool-sized cell must budget together with the ff_cold nonlinearity.

## 7 Noise and the full-scale floor

The noise bench integrates the differential output noise from 1 kHz to 1 GHz
at X = Y = +150 mV and divides FS/sqrt(2) by it. The two loads alone give
4kT x 4 kOhm = 8.8e-17 V2/Hz at 125 C, or about 0.28 mV rms up to 1 GHz,
which at FS = 49.3 mV is 41.9 dB. The quad, the Y pair and the 1 kOhm source
resistors add about 1.5 times that power. The RC-extracted cell gives
444 uV and 37.9 dB at ss_hot, and 42.1 to 45.8 dB at the other corners (noise
bench, make check on 2026-12-25).

The output noise hardly depends on the sizes tried here (467 to 470 uV on
the schematic at ss_hot), so 40 dB at ss_hot needs a full scale near 63 mV on
the extracted cell. The full scale can only rise through higher gm/ID, and
the nonlinearity at ff_cold rises with it, as the points of section 8 show.
The SNR row is a stretch row; its miss stands in signoff/pending.

## 8 Points tried

The points below were simulated on the schematic with
`signoff sim signoff/gilbert_mult.toml BENCH --schematic` (dc at ss_hot and
ff_cold, offset on 40 samples and noise at ss_hot), with every other size as
in section 1 and VCMY = 1.15 V.

| quad W / L (um) | Y W / L (um) | FS at ss_hot (mV) | nonlinearity at ff_cold (% FS) | 3 sigma offset at ss_hot (% FS) | SNR at ss_hot (dB) |
|---|---|---|---|---|---|
| 7.5 / 1.75 | 1.5 / 0.3 | 49.9 | 4.43 | 3.58 | 37.5 |
| 8.5 / 2.0 | 1.5 / 0.3 | 49.6 | 4.36 | 3.12 | 37.5 |
| 9.0 / 2.0 | 1.5 / 0.3 | 51.5 | 4.85 | 2.98 | 37.8 |
| 9.0 / 2.0 | 2.0 / 0.35 | 55.7 | 5.72 | 2.77 | 38.5 |
| 12.0 / 2.0 | 2.0 / 0.3 | 70.5 | 8.94 | 2.09 | 40.5 |
| 12.0 / 2.0 | 2.5 / 0.3 | 77.7 | 10.38 | 1.90 | 41.4 |

The 8.5 um by 2.0 um quad was kept. It has the lowest nonlinearity of the
points that meet the full-scale budget, and more offset margin than the
7.5 um by 1.75 um quad, at a Y bandwidth of 304 MHz at ss_hot after RC
extraction (make check on 2026-12-25). The Y pair at L = 0.3 um was kept over shorter lengths because
the kit generator contacts all gates of a row on one side only from 0.26 um
up, and the nonlinearity against full scale changed little between 0.15 and
0.5 um in exploratory schematic sweeps, which are not kept in the
repository.

## 9 Results after extraction

The figures below are from the signoff run of make check on 2026-12-25
(signoff 1.6c, `signoff run signoff/gilbert_mult.toml`), on the netlist of
Magic's RC extraction, worst over the five corners.

| row | limit | worst | where |
|---|---|---|---|
| supply current | at most 120 uA | 105.2 uA | sf |
| bandwidth from X | at least 200 MHz | 330.4 MHz | ff_cold |
| bandwidth from Y | at least 200 MHz | 303.8 MHz | ss_hot |
| nonlinearity | at most 5 % FS | 4.33 % FS | ff_cold |
| offset, 3 sigma of 40 samples | at most 5 % FS | 2.98 % FS | ss_hot |
| nonlinearity under mismatch, 3 sigma of 40 samples | at most 5 % FS | 15.36 % FS (missed) | fs |
| offset without mismatch | within 1 % FS | -0.0001 % FS | all |
| settling from X | at most 10 ns | 2.65 ns | fs |
| settling from Y | at most 10 ns | 2.74 ns | ss_hot |
| area | at most 3000 um2 | 2862 um2 | |
| product sign (project row) | above 0 | 1096 uA/V2 | ss_hot |
| full scale (project row) | at least 40 mV | 49.3 mV | ss_hot |
| SNR (stretch) | at least 40 dB | 37.9 dB (missed) | ss_hot |

Against the capacitance-only extraction of the first record the rows moved
by under 5 %, and the Y bandwidth at ss_hot rose from 289 to 304 MHz with
the spine order of section 10.

The crossings were run once with `signoff sim signoff/gilbert_mult.toml
BENCH --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125
--at vdd=1.62` for the dc, ac and tran benches on the RC-extracted netlist,
on 2026-12-25. The figures are given below.

| crossing | supply current (uA) | full scale (mV) | nonlinearity (% FS) | bandwidth X / Y (MHz) | settling X / Y (ns) |
|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 102.3 | 95.7 | 3.53 | 326.6 / 359.1 | 2.61 / 2.44 |
| ff, 125 C, 1.62 V | 105.8 | 53.6 | 1.83 | 339.6 / 315.0 | 2.61 / 2.69 |

Every binding row that these benches measure is met at both crossings.

## 10 Layout symmetry of the spines

Every net runs on a vertical metal 3 spine to the right of the rows. The
first cut placed the spines in the order vdd vss ibias tail yp yn s1 s2 xp
xn outp outn, which put xn beside outp alone. The spines are now placed as
vdd tail vss s1 yp ibias yn s2 vss xp xn vss outp outn vss, so that yp and
yn sit between their own Y drain (s1, s2) and ibias, xp and xn sit between
vss spines, and the outputs sit between vss spines. The vss spines after
the first are shields tied to the substrate ring at the top, and cost
2.4 um of width (130 um2).

The coupling capacitance of each X input to each output is given below,
summed over the pieces of each net in the RC-extracted netlist by
`tclsh designs/gilbert_mult/study/coupling.tcl`, which make check runs
after signoff. The X imbalance is C(xp,outp) + C(xn,outn) - C(xp,outn) -
C(xn,outp), the part of the coupling that turns X into a differential
output when Y = 0. The first cut was extracted by `signoff run` in a copy
of its commit with the locked limits of this change.

| layout | C(xp,outp) | C(xp,outn) | C(xn,outp) | C(xn,outn) | X imbalance |
|---|---|---|---|---|---|
| first cut | 1.418 fF | 1.388 fF | 3.304 fF | 1.412 fF | -1.863 fF |
| this spine order | 1.379 fF | 1.381 fF | 1.524 fF | 1.427 fF | -0.099 fF |

The ac bench also drives X with Y at 0 and prints the output at 100 MHz
and 1 GHz in percent of the X gain with Y at +150 mV (feed_x_100mhz_pct and
feed_x_1ghz_pct). The same bench was run with `signoff sim
signoff/gilbert_mult.toml ac` on the first cut, in the copy named above, and
on this layout. The figures are given below.

| layout | tt, 100 MHz | tt, 1 GHz | ss_hot, 100 MHz | ss_hot, 1 GHz | worst of five corners, 1 GHz |
|---|---|---|---|---|---|
| first cut | 0.146 % | 2.26 % | 0.243 % | 3.50 % | 3.50 % |
| this spine order | 0.103 % | 1.76 % | 0.123 % | 2.42 % | 2.42 % |

The spine coupling was the smaller part of the feedthrough at 1 GHz. The
rest comes from the resistance of the gate network of xp and xn. The
fingers of X pair 1 sit further from the spines than those of X pair 2, so
each reaches its track through about 1.9 Ohm more metal 2 (154.9 against
153.0 Ohm from the track node to the gate in the extraction), and at 1 GHz
the two pairs no longer cancel. On a copy of the extracted netlist at tt,
with every resistor of the xp and xn nets set to 1 mOhm, the feedthrough
at 1 GHz fell from 1.76 % to 0.10 %. That experiment was run once on a
scratch copy of the netlist, and its script is not part of the project. An arrangement
of the quad that gives both pairs the same mean distance from the spines
(pair 1 to the left in one quad row and to the right in the other) would
remove it, at the cost of the A B / B A common centroid within each pair
or of the balance of dummy junctions between outp and outn, and is left
for the tool-sized layout.
