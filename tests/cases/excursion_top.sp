* A PMOS pair whose well is its tail
.include excursion_cells.spice

vsupply  vdd  0  3.3
xdut     vdd  0  in  out  pair_on_tail

.end
