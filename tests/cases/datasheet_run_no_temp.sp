* run at tt, 1.2 V
.param vdd=1.2
.end
