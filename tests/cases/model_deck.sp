* model_example: a deck for the assembly test
.include analog/cell.sp
.include /abs/path/kept.sp
vdd vdd 0 {vdd}
.param rshort=200k
.control
op
.endc
.end
