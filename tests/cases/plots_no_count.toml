include = "signoff/ensor.limits.toml"

[[bench]]
name = "tc"
deck = "benches/tc.sp"
post = "tclsh benches/measure.tcl tc tc.dat"

[[spec]]
name   = "count"
figure = "count.vref_ripple_mv"
post   = "tclsh benches/measure.tcl count count.dat 0.6 30e-6 60e-6 70e-6 80e-6"
