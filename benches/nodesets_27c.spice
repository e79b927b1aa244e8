* ============================================================================
* nodesets_27c.spice  Operating-point guesses at 27 C for each corner
* ============================================================================
* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of
* the schematic netlists.

* Values are ss, tt and ff, chosen by vddd.

.nodeset v(xdut.xloop.regulate)={vddd < 1.14 ? 1.6897 : vddd < 1.26 ? 2.3501 : 2.6936}
.nodeset v(xdut.xloop.va)={vddd < 1.14 ? 0.6165 : vddd < 1.26 ? 0.6111 : 0.6078}
.nodeset v(xdut.xloop.vb)={vddd < 1.14 ? 0.6165 : vddd < 1.26 ? 0.6111 : 0.6078}
.nodeset v(xdut.xloop.vbn)={vddd < 1.14 ? 0.8262 : vddd < 1.26 ? 0.7880 : 0.7488}
.nodeset v(xdut.vgp)={vddd < 1.14 ? 1.4884 : vddd < 1.26 ? 2.1386 : 2.4752}
.nodeset v(xdut.xloop.xcore.da)={vddd < 1.14 ? 1.9685 : vddd < 1.26 ? 2.5515 : 2.8201}
.nodeset v(xdut.xloop.xcore.db)={vddd < 1.14 ? 1.9685 : vddd < 1.26 ? 2.5515 : 2.8201}
.nodeset v(xdut.xloop.xcore.dn)={vddd < 1.14 ? 1.9686 : vddd < 1.26 ? 2.5513 : 2.8197}
.nodeset v(xdut.xloop.xcore.dr)={vddd < 1.14 ? 1.9685 : vddd < 1.26 ? 2.5515 : 2.8201}
.nodeset v(xdut.xloop.xcore.vcp)={vddd < 1.14 ? 0.7701 : vddd < 1.26 ? 1.3959 : 1.7043}
.nodeset v(xdut.xloop.xcore.ve)={vddd < 1.14 ? 0.5615 : vddd < 1.26 ? 0.5561 : 0.5528}
.nodeset v(xdut.xloop.xintegrator.cmp)={vddd < 1.14 ? 0.8025 : vddd < 1.26 ? 0.9207 : 0.9682}
.nodeset v(xdut.xloop.xintegrator.cs2)={vddd < 1.14 ? 0.7254 : vddd < 1.26 ? 0.8674 : 0.9158}
.nodeset v(xdut.xloop.xintegrator.en)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2454}
.nodeset v(xdut.xloop.xintegrator.g1)={vddd < 1.14 ? 0.0081 : vddd < 1.26 ? 0.0297 : 0.0475}
.nodeset v(xdut.xloop.xintegrator.g7)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0002 : 0.0002}
.nodeset v(xdut.xloop.xintegrator.h)={vddd < 1.14 ? 1.6737 : vddd < 1.26 ? 2.0198 : 2.1763}
.nodeset v(xdut.xloop.xintegrator.h1)={vddd < 1.14 ? 1.7051 : vddd < 1.26 ? 2.0639 : 2.2310}
.nodeset v(xdut.xloop.xintegrator.h2)={vddd < 1.14 ? 1.6954 : vddd < 1.26 ? 2.0507 : 2.2150}
.nodeset v(xdut.xloop.xintegrator.h3)={vddd < 1.14 ? 1.6849 : vddd < 1.26 ? 2.0362 : 2.1971}
.nodeset v(xdut.xloop.xintegrator.hb)={vddd < 1.14 ? 0.0016 : vddd < 1.26 ? 0.0013 : 0.0012}
.nodeset v(xdut.xloop.xintegrator.j1)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2454}
.nodeset v(xdut.xloop.xintegrator.j2)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2454}
.nodeset v(xdut.xloop.xintegrator.j3)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2454}
.nodeset v(xdut.xloop.xintegrator.k1)={vddd < 1.14 ? 1.6892 : vddd < 1.26 ? 2.0503 : 2.2188}
.nodeset v(xdut.xloop.xintegrator.k2)={vddd < 1.14 ? 1.6586 : vddd < 1.26 ? 2.0188 : 2.1862}
.nodeset v(xdut.xloop.xintegrator.k3)={vddd < 1.14 ? 1.6161 : vddd < 1.26 ? 1.9750 : 2.1411}
.nodeset v(xdut.xloop.xintegrator.lkb)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2454}
.nodeset v(xdut.xloop.xintegrator.lkd)={vddd < 1.14 ? 0.0017 : vddd < 1.26 ? 0.0454 : 0.1764}
.nodeset v(xdut.xloop.xintegrator.n1)={vddd < 1.14 ? 0.9273 : vddd < 1.26 ? 1.3548 : 1.5885}
.nodeset v(xdut.xloop.xintegrator.out2)={vddd < 1.14 ? 0.7639 : vddd < 1.26 ? 0.8797 : 0.9250}
.nodeset v(xdut.xloop.xintegrator.pb)={vddd < 1.14 ? 1.7512 : vddd < 1.26 ? 2.3931 : 2.7335}
.nodeset v(xdut.xloop.xintegrator.pr)={vddd < 1.14 ? 0.7686 : vddd < 1.26 ? 1.1725 : 1.3827}
.nodeset v(xdut.xloop.xintegrator.pulseb)={vddd < 1.14 ? 0.0074 : vddd < 1.26 ? 1.1978 : 1.3194}
.nodeset v(xdut.xloop.xintegrator.rb)={vddd < 1.14 ? 1.7125 : vddd < 1.26 ? 2.0749 : 2.2444}
.nodeset v(xdut.xloop.xintegrator.rst)={vddd < 1.14 ? 0.6025 : vddd < 1.26 ? 0.5354 : 0.4680}
.nodeset v(xdut.xloop.xintegrator.s)={vddd < 1.14 ? 0.8336 : vddd < 1.26 ? 0.9792 : 1.0470}
.nodeset v(xdut.xloop.xintegrator.sb)={vddd < 1.14 ? 0.8541 : vddd < 1.26 ? 1.0266 : 1.1205}
.nodeset v(xdut.xloop.xintegrator.tail)={vddd < 1.14 ? 1.8282 : vddd < 1.26 ? 1.9389 : 1.9629}
.nodeset v(xdut.xloop.xintegrator.vlg)={vddd < 1.14 ? 1.7142 : vddd < 1.26 ? 2.0760 : 2.2454}
.nodeset v(xdut.xloop.xintegrator.xa)={vddd < 1.14 ? 0.8350 : vddd < 1.26 ? 0.7972 : 0.7580}
.nodeset v(xdut.xloop.xintegrator.xb)={vddd < 1.14 ? 0.8340 : vddd < 1.26 ? 0.7938 : 0.7533}
.nodeset v(xdut.xloop.xmirror.copy)={vddd < 1.14 ? 2.6649 : vddd < 1.26 ? 3.2764 : 3.5783}
.nodeset v(xdut.xloop.xmirror.fold_copy)={vddd < 1.14 ? 2.4110 : vddd < 1.26 ? 3.0022 : 3.2913}
.nodeset v(xdut.xloop.xmirror.fold_rail)={vddd < 1.14 ? 2.4111 : vddd < 1.26 ? 3.0021 : 3.2911}
.nodeset v(xdut.xloop.xmirror.mirror_mid)={vddd < 1.14 ? 0.9712 : vddd < 1.26 ? 0.9343 : 0.8977}
.nodeset v(xdut.xloop.xmirror.mirror_top)={vddd < 1.14 ? 1.9396 : vddd < 1.26 ? 1.8470 : 1.7543}
.nodeset v(xdut.xloop.xmirror.out_mid)={vddd < 1.14 ? 0.9706 : vddd < 1.26 ? 0.9353 : 0.8996}
.nodeset v(xdut.xloop.xmirror.sense_gate)={vddd < 1.14 ? 0.9837 : vddd < 1.26 ? 0.9484 : 0.9125}
.nodeset v(xdut.xloop.xmirror.stack_bias)={vddd < 1.14 ? 2.6113 : vddd < 1.26 ? 3.2084 : 3.5048}
.nodeset v(xdut.xloop.xmirror.stack_copy)={vddd < 1.14 ? 2.6132 : vddd < 1.26 ? 3.2103 : 3.5067}
.nodeset v(xdut.xloop.xmirror.stack_rail)={vddd < 1.14 ? 2.6132 : vddd < 1.26 ? 3.2103 : 3.5067}
.nodeset v(xdut.xloop.xmirror.tail)={vddd < 1.14 ? 1.6817 : vddd < 1.26 ? 2.2378 : 2.5445}
.nodeset v(xdut.xloop.xmirror.vbp)={vddd < 1.14 ? 1.5568 : vddd < 1.26 ? 2.1941 : 2.5280}
.nodeset v(xdut.xloop.xmirror.vcp)={vddd < 1.14 ? 1.5108 : vddd < 1.26 ? 2.1474 : 2.4799}
.nodeset v(xdut.xloop.xota.f1)={vddd < 1.14 ? 0.3797 : vddd < 1.26 ? 0.3902 : 0.4004}
.nodeset v(xdut.xloop.xota.f2)={vddd < 1.14 ? 0.3796 : vddd < 1.26 ? 0.3901 : 0.4002}
.nodeset v(xdut.xloop.xota.g1)={vddd < 1.14 ? 1.8798 : vddd < 1.26 ? 2.5364 : 2.8820}
.nodeset v(xdut.xloop.xota.n1)={vddd < 1.14 ? 1.8370 : vddd < 1.26 ? 2.4918 : 2.8362}
.nodeset v(xdut.xloop.xota.nz)={vddd < 1.14 ? 1.4884 : vddd < 1.26 ? 2.1386 : 2.4752}
.nodeset v(xdut.xloop.xota.tail)={vddd < 1.14 ? 1.4269 : vddd < 1.26 ? 1.3778 : 1.3317}
.nodeset v(xdut.xloop.xota.vbp)={vddd < 1.14 ? 1.4912 : vddd < 1.26 ? 2.1392 : 2.4743}
.nodeset v(xdut.xloop.xota.vcn)={vddd < 1.14 ? 1.1475 : vddd < 1.26 ? 1.1153 : 1.0822}
.nodeset v(xdut.xloop.xstartup.det)={vddd < 1.14 ? 0.1463 : vddd < 1.26 ? 0.1528 : 0.1583}
.nodeset v(xdut.xloop.xstartup.vst)={vddd < 1.14 ? 1.8590 : vddd < 1.26 ? 2.4117 : 2.7056}
.nodeset v(xdut.xloop.xstartup.kick)={vddd < 1.14 ? 2.2892 : vddd < 1.26 ? 2.9370 : 3.2812}
.nodeset v(xdut.xloop.xstartup.hys)={vddd < 1.14 ? 2.2428 : vddd < 1.26 ? 2.8529 : 3.1467}
.nodeset v(xdut.xloop.xstartup.kx)={vddd < 1.14 ? 0.9963 : vddd < 1.26 ? 1.5643 : 1.8915}
.nodeset v(xdut.xloop.iout)={vddd < 1.14 ? 0.6013 : vddd < 1.26 ? 0.5984 : 0.5966}
