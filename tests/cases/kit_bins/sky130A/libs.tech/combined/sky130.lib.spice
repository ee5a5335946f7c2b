* sky130.lib.spice    model library of the model-bin tests

.lib tt
.param corner_factor=1
.include "continuous/fet.spice"
.endl tt

.lib ss
.lib "sky130.lib.spice" tt
.endl ss

.lib sf
.include continuous/other.spice
.endl sf

.lib fs
.include continuous/garbled.spice
.endl fs

.lib ff
.include continuous/absent.spice
.endl ff

.lib ll
.lib "../combined/sky130.lib.spice" ll
.endl ll
