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

The quad source nodes sit one quad VGS (with about 0.6 V of body bias) below
the higher X pin. VCMY was then placed so that the tail and the on Y device
share the rest: a lower VCMY takes margin from the tail, a higher one from
the on Y device (section 5).

## 4 Currents and full scale

The reference carries 10 uA and the tail has ten times its fingers. The tail
runs at about 0.25 V of VDS against the 0.75 V of the diode, so it carries
94.5 uA at ss_hot rather than 100 uA, and the supply current is 104 to
105 uA at the five corners against the 120 uA row.

At balance each Y device carries half the tail and each quad device a
quarter. For small inputs the product current is
Iout = Itail (gm/ID)x (gm/ID)y X Y / 4. With the gm/ID at balance from the
headroom study at ss_hot (10.70 S/A for the quad, 7.30 S/A for the Y pair)
and Itail = 94.5 uA, 2 kOhm loads give a full scale of
2000 x 94.5e-6 x 10.70 x 7.30 / 4 x 0.0225 = 83 mV. The fitted full scale of
the dc bench is 49.6 mV, because at Y = +150 mV the Y pair is already split
about 0.77 to 0.23 and the X pair on the lighter side runs out of current
before X reaches 150 mV. The full scale is lowest at ss_hot and about twice
as high at ff_cold (103.1 mV), where gm/ID is highest. The budget of 40 mV
at ss_hot is held by the project row full_scale.

## 5 Headroom at the grid corners

The table below gives abs(VDS) - VDSAT in mV of one finger of each device
class at the four grid corners at ss_hot, from
`tclsh designs/gilbert_mult/study/headroom.tcl` on the schematic. The study
prints the same table at the other four corners and at the two crossings.

| device | X -150, Y -150 | X -150, Y +150 | X +150, Y -150 | X +150, Y +150 | gm/ID at balance (S/A) |
|---|---|---|---|---|---|
| quad, xp to outp on s1 | 750 | 830 | 706 | 658 | 10.70 |
| quad, xn to outn on s1 | 706 | 658 | 750 | 830 | 10.70 |
| quad, xp to outn on s2 | 830 | 750 | 658 | 706 | 10.70 |
| quad, xn to outp on s2 | 658 | 706 | 830 | 750 | 10.70 |
| Y pair, yp to s1 | 254 | 61 | 254 | 61 | 7.30 |
| Y pair, yn to s2 | 61 | 254 | 61 | 254 | 7.30 |
| tail finger | 114 | 114 | 114 | 114 | 13.22 |
| reference finger | 513 | 513 | 513 | 513 | 13.26 |

Every device is in saturation at every grid corner. The least margin is
that of the on Y device (61 mV at ss_hot, 51 mV at the ff, 125 C, 1.62 V
crossing and 139 mV at the ss, -40 C, 1.62 V crossing). The quad has more
than 0.6 V to spare, because the outputs sit near the supply.

## 6 Offset

The kit gives nfet_01v8 a threshold mismatch slope of 3.356 mV um, applied
to every finger. A quad device of two 8.5 um by 2.0 um fingers therefore has
sigma(VT) = 3.356 / sqrt(34) = 0.576 mV. At X = 0 each X pair turns its
threshold difference into an output current, so
sigma(Iout) = 2 gm sigma(VT), with gm = 10.70 x 23.6 uA = 253 uS at ss_hot.
Through 2 kOhm this is 0.58 mV, or 3.5 % of the 49.6 mV full scale for
3 sigma. With the margin of 1.3 for the spread of a 40-sample estimate the
budget is 4.6 %, inside the 5 % row. The offset bench (the dc bench run on
40 mismatch samples) gives 3 sigma about the mean from -2.73 to 2.96 % FS at
ss_hot, and at most 2.96 % over the five corners (signoff run, extracted
netlist).

## 7 Noise and the full-scale floor

The noise bench integrates the differential output noise from 1 kHz to 1 GHz
at X = Y = +150 mV and divides FS/sqrt(2) by it. The two loads alone give
4kT x 4 kOhm = 8.8e-17 V2/Hz at 125 C, or about 0.28 mV rms up to 1 GHz,
which at FS = 49.6 mV is 41.9 dB. The quad, the Y pair and the 1 kOhm source
resistors add about 1.3 times that power. The extracted cell gives 429 uV
and 38.3 dB at ss_hot, and 42.3 to 46.0 dB at the other corners (signoff
run, noise bench).

The output noise hardly depends on the sizes tried here (467 to 470 uV on
the schematic at ss_hot), so 40 dB at ss_hot needs a full scale near 61 mV on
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
7.5 um by 1.75 um quad, at a Y bandwidth of 289 MHz at ss_hot after
extraction. The Y pair at L = 0.3 um was kept over shorter lengths because
the kit generator contacts all gates of a row on one side only from 0.26 um
up, and the nonlinearity against full scale changed little between 0.15 and
0.5 um in exploratory schematic sweeps, which are not kept in the
repository.

## 9 Results after extraction

The figures below are from `signoff run signoff/gilbert_mult.toml` on the
extracted netlist (capacitance only), worst over the five corners.

| row | limit | worst | where |
|---|---|---|---|
| supply current | at most 120 uA | 105.2 uA | sf |
| bandwidth from X | at least 200 MHz | 332.0 MHz | fs |
| bandwidth from Y | at least 200 MHz | 288.8 MHz | ss_hot |
| nonlinearity | at most 5 % FS | 4.36 % FS | ff_cold |
| offset, 3 sigma of 40 samples | at most 5 % FS | 2.96 % FS | ss_hot |
| offset without mismatch | within 1 % FS | 0.00 % FS | all |
| settling from X | at most 10 ns | 2.60 ns | fs |
| settling from Y | at most 10 ns | 2.81 ns | ss_hot |
| area | at most 3000 um2 | 2732 um2 | |
| SNR (stretch) | at least 40 dB | 38.3 dB | ss_hot |

The crossings were run once with `signoff sim` on the extracted netlist. At
ss, -40 C, 1.62 V the nonlinearity is 3.54 % FS and the bandwidths are 328
and 340 MHz; at ff, 125 C, 1.62 V the full scale is 53.9 mV and the
bandwidths are 345 and 303 MHz. Settling stays under 2.8 ns at both.
