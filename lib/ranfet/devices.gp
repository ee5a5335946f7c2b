# ----------------------------------------------------------------------------
# devices.gp    figure plots of one device, drawn for doc/devices.md
# ----------------------------------------------------------------------------

# Run by lib/ranfet/report.tcl:
#   gnuplot -e "device='nfet_01v8'; corner='tt'; data='build/report'; out='doc/plots'" lib/ranfet/devices.gp
# data/<device>_L<l>.dat: vgs gm_id ic ft id_w cgg_id gm_gds, one length each
# data/<device>_lengths.txt: the lengths; data/<device>_flicker.dat: l and
# the corner at each gm/ID, NaN where none was found

set terminal pngcairo size 560,400 font ',9'
set grid
set key top right
lengths = system(sprintf("cat %s/%s_lengths.txt", data, device))
file(l) = sprintf("%s/%s_L%s.dat", data, device, l)
title(l) = sprintf("L %s um", l)

set output sprintf("%s/%s_gmid_ic.png", out, device)
set title sprintf("%s at %s: gm/ID against IC, VDS = VDD/2, VSB = 0", device, corner) noenhanced
set logscale x
set format x "10^{%L}"
set xlabel "IC = ID/(IS W/L)"
set ylabel "gm/ID (S/A)"
plot for [l in lengths] file(l) using 3:2 with lines lw 2 title title(l)

set output sprintf("%s/%s_ft_idw.png", out, device)
set title sprintf("%s at %s: fT against ID/W, VDS = VDD/2, VSB = 0", device, corner) noenhanced
set logscale xy
set format y "10^{%L}"
set xlabel "ID/W (A/um)"
set ylabel "fT (Hz)"
set key bottom right
plot for [l in lengths] file(l) using 5:4 with lines lw 2 title title(l)

set output sprintf("%s/%s_cggid_gain.png", out, device)
set multiplot layout 2,1 title sprintf("%s at %s against gm/ID, VDS = VDD/2, VSB = 0", device, corner) noenhanced
unset title
unset logscale x
set format x "%g"
set logscale y
set xlabel ""
set ylabel "Cgg/ID (F/A)"
set yrange [1e-12:1e-6]
set key top left
plot for [l in lengths] file(l) using 2:6 with lines lw 2 title title(l)
set xlabel "gm/ID (S/A)"
set ylabel "gm/gds"
set format y "%g"
set yrange [*:*]
plot for [l in lengths] file(l) using 2:7 with lines lw 2 title title(l)
unset multiplot

set output sprintf("%s/%s_flicker_l.png", out, device)
set title sprintf("%s at %s: flicker corner against L, VDS = VDD/2, VSB = 0", device, corner) noenhanced
set logscale xy
set format x "%g"
set format y "10^{%L}"
set xlabel "L (um)"
set ylabel "flicker corner (Hz)"
set key top right
flicker = sprintf("%s/%s_flicker.dat", data, device)
plot flicker using 1:2 with linespoints lw 2 title "gm/ID 5 S/A", \
     flicker using 1:3 with linespoints lw 2 title "gm/ID 10 S/A", \
     flicker using 1:4 with linespoints lw 2 title "gm/ID 15 S/A", \
     flicker using 1:5 with linespoints lw 2 title "gm/ID 20 S/A"
