* Glacol 1T-1MTJ cell

.subckt cell BL SL WL VSS ap=0
xj BL nx mtj ap={ap}
* access device: 72 uA P to AP at ss_cold with the junction on its drain
xn nx WL SL VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends cell
