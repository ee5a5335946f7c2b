#!/bin/sh
# ----------------------------------------------------------------------------
# headroom_ngspice.sh    stand-in ngspice that logs its start and end
# ----------------------------------------------------------------------------

# Called as ngspice -b DECK in a run folder.  Appends "start NS PID" and
# "end NS PID" to the file HEADROOM_STAND_IN_LOG names, with the time in
# nanoseconds.  A deck that holds the word garbled gets an error line
# and exit code 1, as a deck that ngspice cannot parse.

log=${HEADROOM_STAND_IN_LOG:?HEADROOM_STAND_IN_LOG names no log}
echo "start $(date +%s%N) $$" >> "$log"
sleep 0.3

# the end is logged before the exit, which the scheduler waits for
if grep -q garbled "$2"; then
    echo "Error: stand-in deck $2 is garbled"
    echo "end $(date +%s%N) $$" >> "$log"
    exit 1
fi
echo "stand-in run of $2 done"
echo "end $(date +%s%N) $$" >> "$log"
