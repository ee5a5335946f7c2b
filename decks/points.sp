* points.sp    operating points of single devices, each with its own sources
.lib "@LIBRARY@" @PROCESS@
.temp @TEMP@

@POINTS@
.control
set num_threads=1
op
@PRINTS@
echo ranfet: points done
.endc
.end
