* ============================================================================
* nodesets_27c.spice  Operating-point guesses at 27 C for each corner
* ============================================================================
* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of
* the schematic netlists.

* Values are ss, tt and ff, chosen by vddd.

.nodeset v(xdut.xloop.regulate)={vddd < 1.14 ? 1.6993 : vddd < 1.26 ? 2.3592 : 2.7030}
.nodeset v(xdut.xloop.va)={vddd < 1.14 ? 0.6166 : vddd < 1.26 ? 0.6112 : 0.6079}
.nodeset v(xdut.xloop.vb)={vddd < 1.14 ? 0.6166 : vddd < 1.26 ? 0.6112 : 0.6079}
.nodeset v(xdut.xloop.vbn)={vddd < 1.14 ? 0.8263 : vddd < 1.26 ? 0.7881 : 0.7489}
.nodeset v(xdut.vgp)={vddd < 1.14 ? 1.4900 : vddd < 1.26 ? 2.1397 : 2.4762}
.nodeset v(xdut.xloop.xcore.da)={vddd < 1.14 ? 1.9700 : vddd < 1.26 ? 2.5525 : 2.8211}
.nodeset v(xdut.xloop.xcore.db)={vddd < 1.14 ? 1.9700 : vddd < 1.26 ? 2.5525 : 2.8211}
.nodeset v(xdut.xloop.xcore.dn)={vddd < 1.14 ? 1.9700 : vddd < 1.26 ? 2.5524 : 2.8207}
.nodeset v(xdut.xloop.xcore.dr)={vddd < 1.14 ? 1.9700 : vddd < 1.26 ? 2.5525 : 2.8211}
.nodeset v(xdut.xloop.xcore.vcp)={vddd < 1.14 ? 0.7714 : vddd < 1.26 ? 1.3968 : 1.7052}
.nodeset v(xdut.xloop.xcore.ve)={vddd < 1.14 ? 0.5615 : vddd < 1.26 ? 0.5561 : 0.5528}
.nodeset v(xdut.xloop.xintegrator.cmp)={vddd < 1.14 ? 0.8025 : vddd < 1.26 ? 0.9207 : 0.9683}
.nodeset v(xdut.xloop.xintegrator.cs2)={vddd < 1.14 ? 0.7254 : vddd < 1.26 ? 0.8674 : 0.9158}
.nodeset v(xdut.xloop.xintegrator.en)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2455}
.nodeset v(xdut.xloop.xintegrator.g1)={vddd < 1.14 ? 0.0081 : vddd < 1.26 ? 0.0297 : 0.0475}
.nodeset v(xdut.xloop.xintegrator.g7)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0002 : 0.0002}
.nodeset v(xdut.xloop.xintegrator.h)={vddd < 1.14 ? 1.6759 : vddd < 1.26 ? 2.0231 : 2.1806}
.nodeset v(xdut.xloop.xintegrator.h1)={vddd < 1.14 ? 1.7055 : vddd < 1.26 ? 2.0645 : 2.2318}
.nodeset v(xdut.xloop.xintegrator.h2)={vddd < 1.14 ? 1.6963 : vddd < 1.26 ? 2.0520 : 2.2167}
.nodeset v(xdut.xloop.xintegrator.h3)={vddd < 1.14 ? 1.6865 : vddd < 1.26 ? 2.0384 : 2.1999}
.nodeset v(xdut.xloop.xintegrator.hb)={vddd < 1.14 ? 0.0016 : vddd < 1.26 ? 0.0013 : 0.0012}
.nodeset v(xdut.xloop.xintegrator.j1)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2455}
.nodeset v(xdut.xloop.xintegrator.j2)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2455}
.nodeset v(xdut.xloop.xintegrator.j3)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2455}
.nodeset v(xdut.xloop.xintegrator.k1)={vddd < 1.14 ? 1.6892 : vddd < 1.26 ? 2.0503 : 2.2189}
.nodeset v(xdut.xloop.xintegrator.k2)={vddd < 1.14 ? 1.6586 : vddd < 1.26 ? 2.0188 : 2.1863}
.nodeset v(xdut.xloop.xintegrator.k3)={vddd < 1.14 ? 1.6161 : vddd < 1.26 ? 1.9750 : 2.1412}
.nodeset v(xdut.xloop.xintegrator.lkb)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2455}
.nodeset v(xdut.xloop.xintegrator.lkd)={vddd < 1.14 ? 0.0017 : vddd < 1.26 ? 0.0455 : 0.1765}
.nodeset v(xdut.xloop.xintegrator.n1)={vddd < 1.14 ? 0.9272 : vddd < 1.26 ? 1.3548 : 1.5885}
.nodeset v(xdut.xloop.xintegrator.out2)={vddd < 1.14 ? 0.7639 : vddd < 1.26 ? 0.8797 : 0.9250}
.nodeset v(xdut.xloop.xintegrator.pb)={vddd < 1.14 ? 1.7511 : vddd < 1.26 ? 2.3931 : 2.7335}
.nodeset v(xdut.xloop.xintegrator.pr)={vddd < 1.14 ? 0.7685 : vddd < 1.26 ? 1.1725 : 1.3827}
.nodeset v(xdut.xloop.xintegrator.pulseb)={vddd < 1.14 ? 0.0083 : vddd < 1.26 ? 1.1980 : 1.3194}
.nodeset v(xdut.xloop.xintegrator.rb)={vddd < 1.14 ? 1.7126 : vddd < 1.26 ? 2.0750 : 2.2445}
.nodeset v(xdut.xloop.xintegrator.rst)={vddd < 1.14 ? 0.6007 : vddd < 1.26 ? 0.5335 : 0.4661}
.nodeset v(xdut.xloop.xintegrator.s)={vddd < 1.14 ? 0.8336 : vddd < 1.26 ? 0.9792 : 1.0470}
.nodeset v(xdut.xloop.xintegrator.sb)={vddd < 1.14 ? 0.8541 : vddd < 1.26 ? 1.0266 : 1.1208}
.nodeset v(xdut.xloop.xintegrator.tail)={vddd < 1.14 ? 1.8286 : vddd < 1.26 ? 1.9391 : 1.9631}
.nodeset v(xdut.xloop.xintegrator.vlg)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2455}
.nodeset v(xdut.xloop.xintegrator.xa)={vddd < 1.14 ? 0.8351 : vddd < 1.26 ? 0.7973 : 0.7580}
.nodeset v(xdut.xloop.xintegrator.xb)={vddd < 1.14 ? 0.8340 : vddd < 1.26 ? 0.7939 : 0.7533}
.nodeset v(xdut.xloop.xmirror.copy)={vddd < 1.14 ? 2.6666 : vddd < 1.26 ? 3.2776 : 3.5794}
.nodeset v(xdut.xloop.xmirror.fold_copy)={vddd < 1.14 ? 2.4109 : vddd < 1.26 ? 3.0022 : 3.2912}
.nodeset v(xdut.xloop.xmirror.fold_rail)={vddd < 1.14 ? 2.4110 : vddd < 1.26 ? 3.0021 : 3.2910}
.nodeset v(xdut.xloop.xmirror.mirror_mid)={vddd < 1.14 ? 0.9713 : vddd < 1.26 ? 0.9343 : 0.8978}
.nodeset v(xdut.xloop.xmirror.mirror_top)={vddd < 1.14 ? 1.9398 : vddd < 1.26 ? 1.8471 : 1.7543}
.nodeset v(xdut.xloop.xmirror.out_mid)={vddd < 1.14 ? 0.9707 : vddd < 1.26 ? 0.9354 : 0.8997}
.nodeset v(xdut.xloop.xmirror.sense_gate)={vddd < 1.14 ? 0.9839 : vddd < 1.26 ? 0.9485 : 0.9126}
.nodeset v(xdut.xloop.xmirror.stack_bias)={vddd < 1.14 ? 2.6113 : vddd < 1.26 ? 3.2084 : 3.5048}
.nodeset v(xdut.xloop.xmirror.stack_copy)={vddd < 1.14 ? 2.6131 : vddd < 1.26 ? 3.2103 : 3.5067}
.nodeset v(xdut.xloop.xmirror.stack_rail)={vddd < 1.14 ? 2.6131 : vddd < 1.26 ? 3.2103 : 3.5067}
.nodeset v(xdut.xloop.xmirror.tail)={vddd < 1.14 ? 1.6831 : vddd < 1.26 ? 2.2388 : 2.5454}
.nodeset v(xdut.xloop.xmirror.vbp)={vddd < 1.14 ? 1.5566 : vddd < 1.26 ? 2.1940 : 2.5280}
.nodeset v(xdut.xloop.xmirror.vcp)={vddd < 1.14 ? 1.5106 : vddd < 1.26 ? 2.1473 : 2.4798}
.nodeset v(xdut.xloop.xota.f1)={vddd < 1.14 ? 0.3798 : vddd < 1.26 ? 0.3903 : 0.4004}
.nodeset v(xdut.xloop.xota.f2)={vddd < 1.14 ? 0.3797 : vddd < 1.26 ? 0.3901 : 0.4003}
.nodeset v(xdut.xloop.xota.g1)={vddd < 1.14 ? 1.8815 : vddd < 1.26 ? 2.5376 : 2.8830}
.nodeset v(xdut.xloop.xota.n1)={vddd < 1.14 ? 1.8386 : vddd < 1.26 ? 2.4929 : 2.8373}
.nodeset v(xdut.xloop.xota.nz)={vddd < 1.14 ? 1.4900 : vddd < 1.26 ? 2.1397 : 2.4762}
.nodeset v(xdut.xloop.xota.tail)={vddd < 1.14 ? 1.4271 : vddd < 1.26 ? 1.3779 : 1.3317}
.nodeset v(xdut.xloop.xota.vbp)={vddd < 1.14 ? 1.4928 : vddd < 1.26 ? 2.1403 : 2.4753}
.nodeset v(xdut.xloop.xota.vcn)={vddd < 1.14 ? 1.1477 : vddd < 1.26 ? 1.1154 : 1.0823}
.nodeset v(xdut.xloop.xstartup.det)={vddd < 1.14 ? 0.1733 : vddd < 1.26 ? 0.1898 : 0.2050}
.nodeset v(xdut.xloop.xstartup.vst)={vddd < 1.14 ? 1.7738 : vddd < 1.26 ? 2.2690 : 2.5285}
.nodeset v(xdut.xloop.iout)={vddd < 1.14 ? 0.6017 : vddd < 1.26 ? 0.5986 : 0.5967}
