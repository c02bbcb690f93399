* Glacol reference cells, one held P and one held AP

.subckt refcells BLRP BLRA WLR VSS
xp BLRP VSS WLR VSS cell ap=0
xa BLRA VSS WLR VSS cell ap=1
.ends refcells
