* ftcheck.sp    h21 of single devices from an ac sweep, gate driven
.lib "@LIBRARY@" @PROCESS@
.temp @TEMP@

@POINTS@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec @PER_DECADE@ @START@ @STOP@
@LETS@
wrdata h21.txt @COLUMNS@
echo ranfet: ftcheck done
.endc
.end
