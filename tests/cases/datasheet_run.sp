* run at tt, 1.08 V, -40 C
.lib models.lib mos_tt
.option seed=1
.temp -40.0
.param vdd=1.08
.include cells.spice
vdd vdd 0 {vdd}
.param vdd=1.08
.end
