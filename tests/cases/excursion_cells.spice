.subckt pair_on_tail vdd vss in out
XMT tail in vdd vdd sg13_hv_pmos w=1u l=1u ng=1 m=1
XM1 out in tail tail sg13_hv_pmos w=1u l=1u ng=1 m=1
XMN out in vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
