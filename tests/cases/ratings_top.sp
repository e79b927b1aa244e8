* Two inverters in a chain
.include ratings_cells.spice

vsupply  vdd  0  3.6
vin      in   0  pulse(0 3.6 1u 1n 1n 1u 2u)
xdut     vdd  0  in  out  chain  ; the device under test

.control
xnot a b c pair
tran 1n 4u
.endc

.end
