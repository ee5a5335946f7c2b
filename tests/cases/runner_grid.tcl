# ----------------------------------------------------------------------------
# runner_grid.tcl    small grid and corner of the runner tests
# ----------------------------------------------------------------------------

# A small grid keeps the stand-in's files short: 2 VSB steps, 3 VDS
# and 4 VGS nodes, two lengths of pfet_01v8_lvt and one of nfet_01v8
set corner  {name tt process tt vdd 1.8 temp 27}
set ::ranfet::devices::axes {vsb {0.0 0.2 2} vds {0.05 0.05 3} vgs {0.0 0.025 4}}
dict set ::ranfet::devices::devices pfet_01v8_lvt lengths {0.35 0.5}
dict set ::ranfet::devices::devices nfet_01v8 lengths {1}
set devices {nfet_01v8 pfet_01v8_lvt}
