.include analog/cell.sp
.control
op
.endc
