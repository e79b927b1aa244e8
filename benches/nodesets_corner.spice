* ============================================================================
* nodesets_corner.spice  Operating-point guesses at each corner's temperature
* ============================================================================
* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of
* the schematic netlists.

* Values are ss, tt and ff, chosen by vddd.

.nodeset v(xdut.xloop.regulate)={vddd < 1.14 ? 1.6681 : vddd < 1.26 ? 2.3592 : 2.7681}
.nodeset v(xdut.xloop.va)={vddd < 1.14 ? 0.7143 : vddd < 1.26 ? 0.6112 : 0.4546}
.nodeset v(xdut.xloop.vb)={vddd < 1.14 ? 0.7143 : vddd < 1.26 ? 0.6112 : 0.4546}
.nodeset v(xdut.xloop.vbn)={vddd < 1.14 ? 0.8666 : vddd < 1.26 ? 0.7881 : 0.6841}
.nodeset v(xdut.vgp)={vddd < 1.14 ? 1.4806 : vddd < 1.26 ? 2.1397 : 2.5056}
.nodeset v(xdut.xloop.xcore.da)={vddd < 1.14 ? 2.0627 : vddd < 1.26 ? 2.5525 : 2.6787}
.nodeset v(xdut.xloop.xcore.db)={vddd < 1.14 ? 2.0627 : vddd < 1.26 ? 2.5525 : 2.6787}
.nodeset v(xdut.xloop.xcore.dn)={vddd < 1.14 ? 2.0624 : vddd < 1.26 ? 2.5524 : 2.6788}
.nodeset v(xdut.xloop.xcore.dr)={vddd < 1.14 ? 2.0627 : vddd < 1.26 ? 2.5525 : 2.6788}
.nodeset v(xdut.xloop.xcore.vcp)={vddd < 1.14 ? 0.8569 : vddd < 1.26 ? 1.3968 : 1.5851}
.nodeset v(xdut.xloop.xcore.ve)={vddd < 1.14 ? 0.6720 : vddd < 1.26 ? 0.5561 : 0.3803}
.nodeset v(xdut.xloop.xintegrator.cmp)={vddd < 1.14 ? 0.7926 : vddd < 1.26 ? 0.9207 : 0.9987}
.nodeset v(xdut.xloop.xintegrator.cs2)={vddd < 1.14 ? 0.7281 : vddd < 1.26 ? 0.8674 : 0.9251}
.nodeset v(xdut.xloop.xintegrator.en)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2659}
.nodeset v(xdut.xloop.xintegrator.g1)={vddd < 1.14 ? 0.0043 : vddd < 1.26 ? 0.0297 : 0.0608}
.nodeset v(xdut.xloop.xintegrator.g7)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0002 : 0.0002}
.nodeset v(xdut.xloop.xintegrator.h)={vddd < 1.14 ? 1.6713 : vddd < 1.26 ? 2.0231 : 2.2004}
.nodeset v(xdut.xloop.xintegrator.h1)={vddd < 1.14 ? 1.6988 : vddd < 1.26 ? 2.0645 : 2.2516}
.nodeset v(xdut.xloop.xintegrator.h2)={vddd < 1.14 ? 1.6903 : vddd < 1.26 ? 2.0520 : 2.2362}
.nodeset v(xdut.xloop.xintegrator.h3)={vddd < 1.14 ? 1.6812 : vddd < 1.26 ? 2.0384 : 2.2193}
.nodeset v(xdut.xloop.xintegrator.hb)={vddd < 1.14 ? 0.0011 : vddd < 1.26 ? 0.0013 : 0.0017}
.nodeset v(xdut.xloop.xintegrator.j1)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2658}
.nodeset v(xdut.xloop.xintegrator.j2)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2658}
.nodeset v(xdut.xloop.xintegrator.j3)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2658}
.nodeset v(xdut.xloop.xintegrator.k1)={vddd < 1.14 ? 1.6851 : vddd < 1.26 ? 2.0503 : 2.2344}
.nodeset v(xdut.xloop.xintegrator.k2)={vddd < 1.14 ? 1.6585 : vddd < 1.26 ? 2.0188 : 2.1958}
.nodeset v(xdut.xloop.xintegrator.k3)={vddd < 1.14 ? 1.6218 : vddd < 1.26 ? 1.9750 : 2.1418}
.nodeset v(xdut.xloop.xintegrator.lkb)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2658}
.nodeset v(xdut.xloop.xintegrator.lkd)={vddd < 1.14 ? 0.0009 : vddd < 1.26 ? 0.0455 : 0.0582}
.nodeset v(xdut.xloop.xintegrator.n1)={vddd < 1.14 ? 0.8653 : vddd < 1.26 ? 1.3548 : 1.7074}
.nodeset v(xdut.xloop.xintegrator.out2)={vddd < 1.14 ? 0.7629 : vddd < 1.26 ? 0.8797 : 0.9381}
.nodeset v(xdut.xloop.xintegrator.pb)={vddd < 1.14 ? 1.7093 : vddd < 1.26 ? 2.3931 : 2.8106}
.nodeset v(xdut.xloop.xintegrator.pr)={vddd < 1.14 ? 0.7194 : vddd < 1.26 ? 1.1725 : 1.4802}
.nodeset v(xdut.xloop.xintegrator.pulseb)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 1.1980 : 1.3196}
.nodeset v(xdut.xloop.xintegrator.rb)={vddd < 1.14 ? 1.7048 : vddd < 1.26 ? 2.0750 : 2.2649}
.nodeset v(xdut.xloop.xintegrator.rst)={vddd < 1.14 ? 0.6533 : vddd < 1.26 ? 0.5335 : 0.3660}
.nodeset v(xdut.xloop.xintegrator.s)={vddd < 1.14 ? 0.8162 : vddd < 1.26 ? 0.9792 : 1.0961}
.nodeset v(xdut.xloop.xintegrator.sb)={vddd < 1.14 ? 0.8295 : vddd < 1.26 ? 1.0266 : 1.2138}
.nodeset v(xdut.xloop.xintegrator.tail)={vddd < 1.14 ? 1.8588 : vddd < 1.26 ? 1.9391 : 1.9110}
.nodeset v(xdut.xloop.xintegrator.vlg)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2659}
.nodeset v(xdut.xloop.xintegrator.xa)={vddd < 1.14 ? 0.8598 : vddd < 1.26 ? 0.7973 : 0.7127}
.nodeset v(xdut.xloop.xintegrator.xb)={vddd < 1.14 ? 0.8589 : vddd < 1.26 ? 0.7939 : 0.7071}
.nodeset v(xdut.xloop.xmirror.copy)={vddd < 1.14 ? 2.6716 : vddd < 1.26 ? 3.2776 : 3.5743}
.nodeset v(xdut.xloop.xmirror.fold_copy)={vddd < 1.14 ? 2.4532 : vddd < 1.26 ? 3.0022 : 3.2269}
.nodeset v(xdut.xloop.xmirror.fold_rail)={vddd < 1.14 ? 2.4533 : vddd < 1.26 ? 3.0021 : 3.2266}
.nodeset v(xdut.xloop.xmirror.mirror_mid)={vddd < 1.14 ? 1.0001 : vddd < 1.26 ? 0.9343 : 0.8583}
.nodeset v(xdut.xloop.xmirror.mirror_top)={vddd < 1.14 ? 2.0166 : vddd < 1.26 ? 1.8471 : 1.6353}
.nodeset v(xdut.xloop.xmirror.out_mid)={vddd < 1.14 ? 0.9992 : vddd < 1.26 ? 0.9354 : 0.8604}
.nodeset v(xdut.xloop.xmirror.sense_gate)={vddd < 1.14 ? 1.0122 : vddd < 1.26 ? 0.9485 : 0.8742}
.nodeset v(xdut.xloop.xmirror.stack_bias)={vddd < 1.14 ? 2.6219 : vddd < 1.26 ? 3.2084 : 3.4888}
.nodeset v(xdut.xloop.xmirror.stack_copy)={vddd < 1.14 ? 2.6239 : vddd < 1.26 ? 3.2103 : 3.4905}
.nodeset v(xdut.xloop.xmirror.stack_rail)={vddd < 1.14 ? 2.6239 : vddd < 1.26 ? 3.2103 : 3.4905}
.nodeset v(xdut.xloop.xmirror.tail)={vddd < 1.14 ? 1.6403 : vddd < 1.26 ? 2.2388 : 2.6164}
.nodeset v(xdut.xloop.xmirror.vbp)={vddd < 1.14 ? 1.5354 : vddd < 1.26 ? 2.1940 : 2.5727}
.nodeset v(xdut.xloop.xmirror.vcp)={vddd < 1.14 ? 1.5050 : vddd < 1.26 ? 2.1473 : 2.5002}
.nodeset v(xdut.xloop.xota.f1)={vddd < 1.14 ? 0.3630 : vddd < 1.26 ? 0.3903 : 0.4443}
.nodeset v(xdut.xloop.xota.f2)={vddd < 1.14 ? 0.3628 : vddd < 1.26 ? 0.3901 : 0.4441}
.nodeset v(xdut.xloop.xota.g1)={vddd < 1.14 ? 1.8200 : vddd < 1.26 ? 2.5376 : 2.9950}
.nodeset v(xdut.xloop.xota.n1)={vddd < 1.14 ? 1.7809 : vddd < 1.26 ? 2.4929 : 2.9422}
.nodeset v(xdut.xloop.xota.nz)={vddd < 1.14 ? 1.4806 : vddd < 1.26 ? 2.1397 : 2.5056}
.nodeset v(xdut.xloop.xota.tail)={vddd < 1.14 ? 1.5897 : vddd < 1.26 ? 1.3779 : 1.0652}
.nodeset v(xdut.xloop.xota.vbp)={vddd < 1.14 ? 1.4844 : vddd < 1.26 ? 2.1403 : 2.5025}
.nodeset v(xdut.xloop.xota.vcn)={vddd < 1.14 ? 1.1746 : vddd < 1.26 ? 1.1154 : 1.0547}
.nodeset v(xdut.xloop.xstartup.det)={vddd < 1.14 ? 0.1668 : vddd < 1.26 ? 0.1898 : 0.2135}
.nodeset v(xdut.xloop.xstartup.vst)={vddd < 1.14 ? 1.7410 : vddd < 1.26 ? 2.2690 : 2.5811}
.nodeset v(xdut.xloop.iout)={vddd < 1.14 ? 0.6005 : vddd < 1.26 ? 0.5986 : 0.5954}
