* ============================================================================
* nodesets_corner.spice  Operating-point guesses at each corner's temperature
* ============================================================================
* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of
* the schematic netlists.

* Values are ss, tt and ff, chosen by vddd.

.nodeset v(xdut.xloop.regulate)={vddd < 1.14 ? 1.6616 : vddd < 1.26 ? 2.3501 : 2.7529}
.nodeset v(xdut.xloop.va)={vddd < 1.14 ? 0.7143 : vddd < 1.26 ? 0.6111 : 0.4545}
.nodeset v(xdut.xloop.vb)={vddd < 1.14 ? 0.7142 : vddd < 1.26 ? 0.6111 : 0.4545}
.nodeset v(xdut.xloop.vbn)={vddd < 1.14 ? 0.8666 : vddd < 1.26 ? 0.7880 : 0.6840}
.nodeset v(xdut.vgp)={vddd < 1.14 ? 1.4795 : vddd < 1.26 ? 2.1386 : 2.5039}
.nodeset v(xdut.xloop.xcore.da)={vddd < 1.14 ? 2.0617 : vddd < 1.26 ? 2.5515 : 2.6772}
.nodeset v(xdut.xloop.xcore.db)={vddd < 1.14 ? 2.0617 : vddd < 1.26 ? 2.5515 : 2.6772}
.nodeset v(xdut.xloop.xcore.dn)={vddd < 1.14 ? 2.0614 : vddd < 1.26 ? 2.5513 : 2.6773}
.nodeset v(xdut.xloop.xcore.dr)={vddd < 1.14 ? 2.0616 : vddd < 1.26 ? 2.5515 : 2.6772}
.nodeset v(xdut.xloop.xcore.vcp)={vddd < 1.14 ? 0.8560 : vddd < 1.26 ? 1.3959 : 1.5838}
.nodeset v(xdut.xloop.xcore.ve)={vddd < 1.14 ? 0.6720 : vddd < 1.26 ? 0.5561 : 0.3802}
.nodeset v(xdut.xloop.xintegrator.cmp)={vddd < 1.14 ? 0.7926 : vddd < 1.26 ? 0.9207 : 0.9986}
.nodeset v(xdut.xloop.xintegrator.cs2)={vddd < 1.14 ? 0.7281 : vddd < 1.26 ? 0.8674 : 0.9249}
.nodeset v(xdut.xloop.xintegrator.en)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2655}
.nodeset v(xdut.xloop.xintegrator.g1)={vddd < 1.14 ? 0.0043 : vddd < 1.26 ? 0.0297 : 0.0608}
.nodeset v(xdut.xloop.xintegrator.g7)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0002 : 0.0002}
.nodeset v(xdut.xloop.xintegrator.h)={vddd < 1.14 ? 1.6696 : vddd < 1.26 ? 2.0198 : 2.1945}
.nodeset v(xdut.xloop.xintegrator.h1)={vddd < 1.14 ? 1.6985 : vddd < 1.26 ? 2.0639 : 2.2503}
.nodeset v(xdut.xloop.xintegrator.h2)={vddd < 1.14 ? 1.6896 : vddd < 1.26 ? 2.0507 : 2.2337}
.nodeset v(xdut.xloop.xintegrator.h3)={vddd < 1.14 ? 1.6800 : vddd < 1.26 ? 2.0362 : 2.2153}
.nodeset v(xdut.xloop.xintegrator.hb)={vddd < 1.14 ? 0.0011 : vddd < 1.26 ? 0.0013 : 0.0018}
.nodeset v(xdut.xloop.xintegrator.j1)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2655}
.nodeset v(xdut.xloop.xintegrator.j2)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2655}
.nodeset v(xdut.xloop.xintegrator.j3)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2654}
.nodeset v(xdut.xloop.xintegrator.k1)={vddd < 1.14 ? 1.6851 : vddd < 1.26 ? 2.0503 : 2.2340}
.nodeset v(xdut.xloop.xintegrator.k2)={vddd < 1.14 ? 1.6585 : vddd < 1.26 ? 2.0188 : 2.1954}
.nodeset v(xdut.xloop.xintegrator.k3)={vddd < 1.14 ? 1.6218 : vddd < 1.26 ? 1.9750 : 2.1414}
.nodeset v(xdut.xloop.xintegrator.lkb)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2654}
.nodeset v(xdut.xloop.xintegrator.lkd)={vddd < 1.14 ? 0.0009 : vddd < 1.26 ? 0.0454 : 0.0584}
.nodeset v(xdut.xloop.xintegrator.n1)={vddd < 1.14 ? 0.8653 : vddd < 1.26 ? 1.3548 : 1.7071}
.nodeset v(xdut.xloop.xintegrator.out2)={vddd < 1.14 ? 0.7629 : vddd < 1.26 ? 0.8797 : 0.9379}
.nodeset v(xdut.xloop.xintegrator.pb)={vddd < 1.14 ? 1.7093 : vddd < 1.26 ? 2.3931 : 2.8107}
.nodeset v(xdut.xloop.xintegrator.pr)={vddd < 1.14 ? 0.7194 : vddd < 1.26 ? 1.1725 : 1.4800}
.nodeset v(xdut.xloop.xintegrator.pulseb)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 1.1978 : 1.3195}
.nodeset v(xdut.xloop.xintegrator.rb)={vddd < 1.14 ? 1.7047 : vddd < 1.26 ? 2.0749 : 2.2645}
.nodeset v(xdut.xloop.xintegrator.rst)={vddd < 1.14 ? 0.6544 : vddd < 1.26 ? 0.5354 : 0.3695}
.nodeset v(xdut.xloop.xintegrator.s)={vddd < 1.14 ? 0.8162 : vddd < 1.26 ? 0.9792 : 1.0960}
.nodeset v(xdut.xloop.xintegrator.sb)={vddd < 1.14 ? 0.8294 : vddd < 1.26 ? 1.0266 : 1.2127}
.nodeset v(xdut.xloop.xintegrator.tail)={vddd < 1.14 ? 1.8586 : vddd < 1.26 ? 1.9389 : 1.9107}
.nodeset v(xdut.xloop.xintegrator.vlg)={vddd < 1.14 ? 1.7068 : vddd < 1.26 ? 2.0760 : 2.2655}
.nodeset v(xdut.xloop.xintegrator.xa)={vddd < 1.14 ? 0.8597 : vddd < 1.26 ? 0.7972 : 0.7126}
.nodeset v(xdut.xloop.xintegrator.xb)={vddd < 1.14 ? 0.8589 : vddd < 1.26 ? 0.7938 : 0.7070}
.nodeset v(xdut.xloop.xmirror.copy)={vddd < 1.14 ? 2.6704 : vddd < 1.26 ? 3.2764 : 3.5725}
.nodeset v(xdut.xloop.xmirror.fold_copy)={vddd < 1.14 ? 2.4532 : vddd < 1.26 ? 3.0022 : 3.2270}
.nodeset v(xdut.xloop.xmirror.fold_rail)={vddd < 1.14 ? 2.4533 : vddd < 1.26 ? 3.0021 : 3.2267}
.nodeset v(xdut.xloop.xmirror.mirror_mid)={vddd < 1.14 ? 1.0001 : vddd < 1.26 ? 0.9343 : 0.8582}
.nodeset v(xdut.xloop.xmirror.mirror_top)={vddd < 1.14 ? 2.0165 : vddd < 1.26 ? 1.8470 : 1.6351}
.nodeset v(xdut.xloop.xmirror.out_mid)={vddd < 1.14 ? 0.9991 : vddd < 1.26 ? 0.9353 : 0.8603}
.nodeset v(xdut.xloop.xmirror.sense_gate)={vddd < 1.14 ? 1.0121 : vddd < 1.26 ? 0.9484 : 0.8740}
.nodeset v(xdut.xloop.xmirror.stack_bias)={vddd < 1.14 ? 2.6219 : vddd < 1.26 ? 3.2084 : 3.4888}
.nodeset v(xdut.xloop.xmirror.stack_copy)={vddd < 1.14 ? 2.6239 : vddd < 1.26 ? 3.2103 : 3.4906}
.nodeset v(xdut.xloop.xmirror.stack_rail)={vddd < 1.14 ? 2.6239 : vddd < 1.26 ? 3.2103 : 3.4906}
.nodeset v(xdut.xloop.xmirror.tail)={vddd < 1.14 ? 1.6393 : vddd < 1.26 ? 2.2378 : 2.6149}
.nodeset v(xdut.xloop.xmirror.vbp)={vddd < 1.14 ? 1.5355 : vddd < 1.26 ? 2.1941 : 2.5729}
.nodeset v(xdut.xloop.xmirror.vcp)={vddd < 1.14 ? 1.5050 : vddd < 1.26 ? 2.1474 : 2.5004}
.nodeset v(xdut.xloop.xota.f1)={vddd < 1.14 ? 0.3629 : vddd < 1.26 ? 0.3902 : 0.4442}
.nodeset v(xdut.xloop.xota.f2)={vddd < 1.14 ? 0.3628 : vddd < 1.26 ? 0.3901 : 0.4440}
.nodeset v(xdut.xloop.xota.g1)={vddd < 1.14 ? 1.8188 : vddd < 1.26 ? 2.5364 : 2.9932}
.nodeset v(xdut.xloop.xota.n1)={vddd < 1.14 ? 1.7798 : vddd < 1.26 ? 2.4918 : 2.9404}
.nodeset v(xdut.xloop.xota.nz)={vddd < 1.14 ? 1.4795 : vddd < 1.26 ? 2.1386 : 2.5039}
.nodeset v(xdut.xloop.xota.tail)={vddd < 1.14 ? 1.5897 : vddd < 1.26 ? 1.3778 : 1.0650}
.nodeset v(xdut.xloop.xota.vbp)={vddd < 1.14 ? 1.4833 : vddd < 1.26 ? 2.1392 : 2.5008}
.nodeset v(xdut.xloop.xota.vcn)={vddd < 1.14 ? 1.1746 : vddd < 1.26 ? 1.1153 : 1.0545}
.nodeset v(xdut.xloop.xstartup.det)={vddd < 1.14 ? 0.1448 : vddd < 1.26 ? 0.1528 : 0.1651}
.nodeset v(xdut.xloop.xstartup.vst)={vddd < 1.14 ? 1.8060 : vddd < 1.26 ? 2.4117 : 2.7935}
.nodeset v(xdut.xloop.xstartup.kick)={vddd < 1.14 ? 2.1398 : vddd < 1.26 ? 2.9370 : 3.5189}
.nodeset v(xdut.xloop.xstartup.hys)={vddd < 1.14 ? 2.3125 : vddd < 1.26 ? 2.8529 : 3.0562}
.nodeset v(xdut.xloop.xstartup.kx)={vddd < 1.14 ? 0.8834 : vddd < 1.26 ? 1.5643 : 2.0683}
.nodeset v(xdut.xloop.iout)={vddd < 1.14 ? 0.6003 : vddd < 1.26 ? 0.5984 : 0.5951}
