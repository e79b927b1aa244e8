* ============================================================================
* nodesets_27c.spice  Operating-point guesses at 27 C for each corner
* ============================================================================
* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of
* the schematic netlists.

* Values are ss, tt and ff, chosen by vddd.

.nodeset v(xdut.vgp)={vddd < 1.14 ? 1.4884 : vddd < 1.26 ? 2.1386 : 2.4752}
.nodeset v(xdut.xloop.iout)={vddd < 1.14 ? 0.0018 : vddd < 1.26 ? 0.0014 : 0.0013}
.nodeset v(xdut.xloop.regulate)={vddd < 1.14 ? 1.6899 : vddd < 1.26 ? 2.3502 : 2.6938}
.nodeset v(xdut.xloop.va)={vddd < 1.14 ? 0.6165 : vddd < 1.26 ? 0.6111 : 0.6078}
.nodeset v(xdut.xloop.vb)={vddd < 1.14 ? 0.6165 : vddd < 1.26 ? 0.6111 : 0.6078}
.nodeset v(xdut.xloop.vbn)={vddd < 1.14 ? 0.8262 : vddd < 1.26 ? 0.7880 : 0.7488}
.nodeset v(xdut.xloop.xcore.da)={vddd < 1.14 ? 1.9685 : vddd < 1.26 ? 2.5515 : 2.8201}
.nodeset v(xdut.xloop.xcore.db)={vddd < 1.14 ? 1.9685 : vddd < 1.26 ? 2.5515 : 2.8201}
.nodeset v(xdut.xloop.xcore.dn)={vddd < 1.14 ? 1.9686 : vddd < 1.26 ? 2.5513 : 2.8197}
.nodeset v(xdut.xloop.xcore.dr)={vddd < 1.14 ? 1.9685 : vddd < 1.26 ? 2.5515 : 2.8201}
.nodeset v(xdut.xloop.xcore.ncs)={vddd < 1.14 ? 0.0545 : vddd < 1.26 ? 0.0562 : 0.0576}
.nodeset v(xdut.xloop.xcore.vcp)={vddd < 1.14 ? 0.7701 : vddd < 1.26 ? 1.3959 : 1.7043}
.nodeset v(xdut.xloop.xcore.ve)={vddd < 1.14 ? 0.5615 : vddd < 1.26 ? 0.5561 : 0.5528}
.nodeset v(xdut.xloop.xintegrator.bl)={vddd < 1.14 ? 1.0913 : vddd < 1.26 ? 1.7217 : 2.0950}
.nodeset v(xdut.xloop.xintegrator.cmp)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.cs2)={vddd < 1.14 ? 1.4932 : vddd < 1.26 ? 2.1151 : 2.4844}
.nodeset v(xdut.xloop.xintegrator.en)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.g1)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.g7)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.h)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.h1)={vddd < 1.14 ? 0.0073 : vddd < 1.26 ? 0.0813 : 0.7771}
.nodeset v(xdut.xloop.xintegrator.h2)={vddd < 1.14 ? 0.0020 : vddd < 1.26 ? 0.0720 : 0.7690}
.nodeset v(xdut.xloop.xintegrator.h3)={vddd < 1.14 ? 0.0073 : vddd < 1.26 ? 0.0813 : 0.7771}
.nodeset v(xdut.xloop.xintegrator.hb)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.hd)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.hy)={vddd < 1.14 ? 0.3913 : vddd < 1.26 ? 0.3566 : 0.3157}
.nodeset v(xdut.xloop.xintegrator.j1)={vddd < 1.14 ? 0.0073 : vddd < 1.26 ? 0.0813 : 0.7771}
.nodeset v(xdut.xloop.xintegrator.j2)={vddd < 1.14 ? 0.0020 : vddd < 1.26 ? 0.0720 : 0.7690}
.nodeset v(xdut.xloop.xintegrator.j3)={vddd < 1.14 ? 0.0073 : vddd < 1.26 ? 0.0813 : 0.7771}
.nodeset v(xdut.xloop.xintegrator.k1)={vddd < 1.14 ? 0.0073 : vddd < 1.26 ? 0.0813 : 0.7771}
.nodeset v(xdut.xloop.xintegrator.k2)={vddd < 1.14 ? 0.0019 : vddd < 1.26 ? 0.0720 : 0.7690}
.nodeset v(xdut.xloop.xintegrator.k3)={vddd < 1.14 ? 0.0019 : vddd < 1.26 ? 0.0719 : 0.7688}
.nodeset v(xdut.xloop.xintegrator.lkb)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.lkc)={vddd < 1.14 ? 0.0066 : vddd < 1.26 ? 0.1534 : 0.9419}
.nodeset v(xdut.xloop.xintegrator.lkd)={vddd < 1.14 ? 0.0004 : vddd < 1.26 ? 0.0186 : 0.1676}
.nodeset v(xdut.xloop.xintegrator.m)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.mb)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.n1)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.out2)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.pb)={vddd < 1.14 ? 2.3238 : vddd < 1.26 ? 2.9618 : 3.3045}
.nodeset v(xdut.xloop.xintegrator.pbn)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.pr)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.prn)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.pulseb)={vddd < 1.14 ? 1.0800 : vddd < 1.26 ? 1.2000 : 1.3200}
.nodeset v(xdut.xloop.xintegrator.rb)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.rst)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.s)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.sb)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.senb)={vddd < 1.14 ? 1.0800 : vddd < 1.26 ? 1.2000 : 1.3200}
.nodeset v(xdut.xloop.xintegrator.tail)={vddd < 1.14 ? 0.9781 : vddd < 1.26 ? 1.0609 : 1.0637}
.nodeset v(xdut.xloop.xintegrator.vlg)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.x1)={vddd < 1.14 ? 2.0148 : vddd < 1.26 ? 2.6622 : 3.0093}
.nodeset v(xdut.xloop.xintegrator.x2)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.xa)={vddd < 1.14 ? 0.3921 : vddd < 1.26 ? 0.3567 : 0.3157}
.nodeset v(xdut.xloop.xintegrator.xb)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xmirror.copy)={vddd < 1.14 ? 2.6649 : vddd < 1.26 ? 3.2764 : 3.5783}
.nodeset v(xdut.xloop.xmirror.fold_copy)={vddd < 1.14 ? 2.4111 : vddd < 1.26 ? 3.0023 : 3.2914}
.nodeset v(xdut.xloop.xmirror.fold_rail)={vddd < 1.14 ? 2.4111 : vddd < 1.26 ? 3.0022 : 3.2913}
.nodeset v(xdut.xloop.xmirror.load_copy)={vddd < 1.14 ? 0.0803 : vddd < 1.26 ? 0.0817 : 0.0835}
.nodeset v(xdut.xloop.xmirror.load_rail)={vddd < 1.14 ? 0.0803 : vddd < 1.26 ? 0.0817 : 0.0835}
.nodeset v(xdut.xloop.xmirror.mirror_mid)={vddd < 1.14 ? 0.9712 : vddd < 1.26 ? 0.9343 : 0.8977}
.nodeset v(xdut.xloop.xmirror.mirror_top)={vddd < 1.14 ? 1.9396 : vddd < 1.26 ? 1.8470 : 1.7543}
.nodeset v(xdut.xloop.xmirror.out_mid)={vddd < 1.14 ? 0.9706 : vddd < 1.26 ? 0.9353 : 0.8996}
.nodeset v(xdut.xloop.xmirror.sense_gate)={vddd < 1.14 ? 0.9837 : vddd < 1.26 ? 0.9484 : 0.9125}
.nodeset v(xdut.xloop.xmirror.sink_c1)={vddd < 1.14 ? 0.0986 : vddd < 1.26 ? 0.1010 : 0.1033}
.nodeset v(xdut.xloop.xmirror.sink_c2)={vddd < 1.14 ? 0.0549 : vddd < 1.26 ? 0.0562 : 0.0575}
.nodeset v(xdut.xloop.xmirror.sink_c3)={vddd < 1.14 ? 0.0244 : vddd < 1.26 ? 0.0250 : 0.0255}
.nodeset v(xdut.xloop.xmirror.sink_p1)={vddd < 1.14 ? 0.0983 : vddd < 1.26 ? 0.1006 : 0.1030}
.nodeset v(xdut.xloop.xmirror.sink_p2)={vddd < 1.14 ? 0.0548 : vddd < 1.26 ? 0.0560 : 0.0573}
.nodeset v(xdut.xloop.xmirror.sink_p3)={vddd < 1.14 ? 0.0244 : vddd < 1.26 ? 0.0249 : 0.0255}
.nodeset v(xdut.xloop.xmirror.stack_bias)={vddd < 1.14 ? 2.6113 : vddd < 1.26 ? 3.2085 : 3.5050}
.nodeset v(xdut.xloop.xmirror.stack_copy)={vddd < 1.14 ? 2.6132 : vddd < 1.26 ? 3.2104 : 3.5069}
.nodeset v(xdut.xloop.xmirror.stack_rail)={vddd < 1.14 ? 2.6132 : vddd < 1.26 ? 3.2104 : 3.5069}
.nodeset v(xdut.xloop.xmirror.tail)={vddd < 1.14 ? 1.6817 : vddd < 1.26 ? 2.2378 : 2.5445}
.nodeset v(xdut.xloop.xmirror.vbp)={vddd < 1.14 ? 1.5568 : vddd < 1.26 ? 2.1942 : 2.5282}
.nodeset v(xdut.xloop.xmirror.vcp)={vddd < 1.14 ? 1.5108 : vddd < 1.26 ? 2.1475 : 2.4801}
.nodeset v(xdut.xloop.xota.f1)={vddd < 1.14 ? 0.3797 : vddd < 1.26 ? 0.3902 : 0.4004}
.nodeset v(xdut.xloop.xota.f2)={vddd < 1.14 ? 0.3796 : vddd < 1.26 ? 0.3901 : 0.4002}
.nodeset v(xdut.xloop.xota.g1)={vddd < 1.14 ? 1.8798 : vddd < 1.26 ? 2.5364 : 2.8820}
.nodeset v(xdut.xloop.xota.n1)={vddd < 1.14 ? 1.8370 : vddd < 1.26 ? 2.4918 : 2.8362}
.nodeset v(xdut.xloop.xota.nbs)={vddd < 1.14 ? 0.0553 : vddd < 1.26 ? 0.0567 : 0.0581}
.nodeset v(xdut.xloop.xota.nz)={vddd < 1.14 ? 1.4884 : vddd < 1.26 ? 2.1386 : 2.4752}
.nodeset v(xdut.xloop.xota.tail)={vddd < 1.14 ? 1.4269 : vddd < 1.26 ? 1.3778 : 1.3317}
.nodeset v(xdut.xloop.xota.vbp)={vddd < 1.14 ? 1.4912 : vddd < 1.26 ? 2.1392 : 2.4743}
.nodeset v(xdut.xloop.xota.vcn)={vddd < 1.14 ? 1.1475 : vddd < 1.26 ? 1.1153 : 1.0822}
.nodeset v(xdut.xloop.xstartup.det)={vddd < 1.14 ? 0.1463 : vddd < 1.26 ? 0.1528 : 0.1583}
.nodeset v(xdut.xloop.xstartup.hys)={vddd < 1.14 ? 2.2428 : vddd < 1.26 ? 2.8529 : 3.1467}
.nodeset v(xdut.xloop.xstartup.kick)={vddd < 1.14 ? 2.2892 : vddd < 1.26 ? 2.9370 : 3.2812}
.nodeset v(xdut.xloop.xstartup.kx)={vddd < 1.14 ? 0.9963 : vddd < 1.26 ? 1.5643 : 1.8915}
.nodeset v(xdut.xloop.xstartup.vst)={vddd < 1.14 ? 1.8590 : vddd < 1.26 ? 2.4117 : 2.7056}
