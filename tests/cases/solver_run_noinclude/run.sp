* deck without the cells
.control
dc vx 0 1 0.1
.endc
.end
