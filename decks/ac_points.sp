* ac_points.sp    capacitances of single devices from terminal currents
.lib "@LIBRARY@" @PROCESS@
.temp @TEMP@

@POINTS@
.control
set num_threads=1
ac lin 1 @FREQUENCY@ @FREQUENCY@
@PRINTS@
echo ranfet: ac points done
.endc
.end
