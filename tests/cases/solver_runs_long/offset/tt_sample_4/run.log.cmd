cd folder \&\& ngspice -b run.sp
