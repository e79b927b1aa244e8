* ============================================================================
* nodesets_corner.spice  Operating-point guesses at each corner's temperature
* ============================================================================
* Written by scripts/nodesets.tcl (make nodesets) from Newton solutions of
* the schematic netlists.

* Values are ss, tt and ff, chosen by vddd.

.nodeset v(xdut.vgp)={vddd < 1.14 ? 1.4795 : vddd < 1.26 ? 2.1386 : 2.5039}
.nodeset v(xdut.xloop.iout)={vddd < 1.14 ? 0.0013 : vddd < 1.26 ? 0.0014 : 0.0019}
.nodeset v(xdut.xloop.regulate)={vddd < 1.14 ? 1.6618 : vddd < 1.26 ? 2.3502 : 2.7531}
.nodeset v(xdut.xloop.va)={vddd < 1.14 ? 0.7143 : vddd < 1.26 ? 0.6111 : 0.4545}
.nodeset v(xdut.xloop.vb)={vddd < 1.14 ? 0.7142 : vddd < 1.26 ? 0.6111 : 0.4545}
.nodeset v(xdut.xloop.vbn)={vddd < 1.14 ? 0.8666 : vddd < 1.26 ? 0.7880 : 0.6840}
.nodeset v(xdut.xloop.xcore.da)={vddd < 1.14 ? 2.0617 : vddd < 1.26 ? 2.5515 : 2.6772}
.nodeset v(xdut.xloop.xcore.db)={vddd < 1.14 ? 2.0617 : vddd < 1.26 ? 2.5515 : 2.6772}
.nodeset v(xdut.xloop.xcore.dn)={vddd < 1.14 ? 2.0614 : vddd < 1.26 ? 2.5513 : 2.6773}
.nodeset v(xdut.xloop.xcore.dr)={vddd < 1.14 ? 2.0616 : vddd < 1.26 ? 2.5515 : 2.6772}
.nodeset v(xdut.xloop.xcore.ncs)={vddd < 1.14 ? 0.0496 : vddd < 1.26 ? 0.0562 : 0.0670}
.nodeset v(xdut.xloop.xcore.vcp)={vddd < 1.14 ? 0.8560 : vddd < 1.26 ? 1.3959 : 1.5838}
.nodeset v(xdut.xloop.xcore.ve)={vddd < 1.14 ? 0.6720 : vddd < 1.26 ? 0.5561 : 0.3802}
.nodeset v(xdut.xloop.xintegrator.bl)={vddd < 1.14 ? 1.0060 : vddd < 1.26 ? 1.7217 : 2.2450}
.nodeset v(xdut.xloop.xintegrator.cmp)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.cs2)={vddd < 1.14 ? 1.3291 : vddd < 1.26 ? 2.1151 : 2.6355}
.nodeset v(xdut.xloop.xintegrator.en)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.g1)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.g7)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.h)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.h1)={vddd < 1.14 ? 0.0019 : vddd < 1.26 ? 0.0813 : 3.1367}
.nodeset v(xdut.xloop.xintegrator.h2)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0720 : 3.1330}
.nodeset v(xdut.xloop.xintegrator.h3)={vddd < 1.14 ? 0.0019 : vddd < 1.26 ? 0.0813 : 3.1367}
.nodeset v(xdut.xloop.xintegrator.hb)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.hd)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.hy)={vddd < 1.14 ? 0.3968 : vddd < 1.26 ? 0.3566 : 0.2294}
.nodeset v(xdut.xloop.xintegrator.j1)={vddd < 1.14 ? 0.0019 : vddd < 1.26 ? 0.0813 : 3.1367}
.nodeset v(xdut.xloop.xintegrator.j2)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0720 : 3.1330}
.nodeset v(xdut.xloop.xintegrator.j3)={vddd < 1.14 ? 0.0019 : vddd < 1.26 ? 0.0813 : 3.1367}
.nodeset v(xdut.xloop.xintegrator.k1)={vddd < 1.14 ? 0.0019 : vddd < 1.26 ? 0.0813 : 3.1265}
.nodeset v(xdut.xloop.xintegrator.k2)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0720 : 3.1016}
.nodeset v(xdut.xloop.xintegrator.k3)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0719 : 3.0665}
.nodeset v(xdut.xloop.xintegrator.lkb)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.lkc)={vddd < 1.14 ? 0.0027 : vddd < 1.26 ? 0.1534 : 3.2548}
.nodeset v(xdut.xloop.xintegrator.lkd)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0186 : 0.0719}
.nodeset v(xdut.xloop.xintegrator.m)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.mb)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.n1)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.out2)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.pb)={vddd < 1.14 ? 2.1708 : vddd < 1.26 ? 2.9618 : 3.4514}
.nodeset v(xdut.xloop.xintegrator.pbn)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.pr)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.prn)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.pulseb)={vddd < 1.14 ? 1.0800 : vddd < 1.26 ? 1.2000 : 1.3200}
.nodeset v(xdut.xloop.xintegrator.rb)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.rst)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.s)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.sb)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.senb)={vddd < 1.14 ? 1.0800 : vddd < 1.26 ? 1.2000 : 1.3200}
.nodeset v(xdut.xloop.xintegrator.tail)={vddd < 1.14 ? 1.0695 : vddd < 1.26 ? 1.0609 : 0.9931}
.nodeset v(xdut.xloop.xintegrator.vlg)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.x1)={vddd < 1.14 ? 1.9351 : vddd < 1.26 ? 2.6622 : 3.1462}
.nodeset v(xdut.xloop.xintegrator.x2)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xintegrator.xa)={vddd < 1.14 ? 0.5029 : vddd < 1.26 ? 0.3567 : 0.2294}
.nodeset v(xdut.xloop.xintegrator.xb)={vddd < 1.14 ? 0.0000 : vddd < 1.26 ? 0.0000 : 0.0000}
.nodeset v(xdut.xloop.xmirror.copy)={vddd < 1.14 ? 2.6704 : vddd < 1.26 ? 3.2764 : 3.5725}
.nodeset v(xdut.xloop.xmirror.fold_copy)={vddd < 1.14 ? 2.4533 : vddd < 1.26 ? 3.0023 : 3.2272}
.nodeset v(xdut.xloop.xmirror.fold_rail)={vddd < 1.14 ? 2.4533 : vddd < 1.26 ? 3.0022 : 3.2269}
.nodeset v(xdut.xloop.xmirror.load_copy)={vddd < 1.14 ? 0.0724 : vddd < 1.26 ? 0.0817 : 0.0985}
.nodeset v(xdut.xloop.xmirror.load_rail)={vddd < 1.14 ? 0.0724 : vddd < 1.26 ? 0.0817 : 0.0985}
.nodeset v(xdut.xloop.xmirror.mirror_mid)={vddd < 1.14 ? 1.0001 : vddd < 1.26 ? 0.9343 : 0.8582}
.nodeset v(xdut.xloop.xmirror.mirror_top)={vddd < 1.14 ? 2.0165 : vddd < 1.26 ? 1.8470 : 1.6351}
.nodeset v(xdut.xloop.xmirror.out_mid)={vddd < 1.14 ? 0.9991 : vddd < 1.26 ? 0.9353 : 0.8603}
.nodeset v(xdut.xloop.xmirror.sense_gate)={vddd < 1.14 ? 1.0121 : vddd < 1.26 ? 0.9484 : 0.8740}
.nodeset v(xdut.xloop.xmirror.sink_c1)={vddd < 1.14 ? 0.0896 : vddd < 1.26 ? 0.1010 : 0.1204}
.nodeset v(xdut.xloop.xmirror.sink_c2)={vddd < 1.14 ? 0.0499 : vddd < 1.26 ? 0.0562 : 0.0671}
.nodeset v(xdut.xloop.xmirror.sink_c3)={vddd < 1.14 ? 0.0222 : vddd < 1.26 ? 0.0250 : 0.0298}
.nodeset v(xdut.xloop.xmirror.sink_p1)={vddd < 1.14 ? 0.0897 : vddd < 1.26 ? 0.1006 : 0.1196}
.nodeset v(xdut.xloop.xmirror.sink_p2)={vddd < 1.14 ? 0.0500 : vddd < 1.26 ? 0.0560 : 0.0666}
.nodeset v(xdut.xloop.xmirror.sink_p3)={vddd < 1.14 ? 0.0222 : vddd < 1.26 ? 0.0249 : 0.0296}
.nodeset v(xdut.xloop.xmirror.stack_bias)={vddd < 1.14 ? 2.6219 : vddd < 1.26 ? 3.2085 : 3.4890}
.nodeset v(xdut.xloop.xmirror.stack_copy)={vddd < 1.14 ? 2.6239 : vddd < 1.26 ? 3.2104 : 3.4908}
.nodeset v(xdut.xloop.xmirror.stack_rail)={vddd < 1.14 ? 2.6239 : vddd < 1.26 ? 3.2104 : 3.4907}
.nodeset v(xdut.xloop.xmirror.tail)={vddd < 1.14 ? 1.6393 : vddd < 1.26 ? 2.2378 : 2.6149}
.nodeset v(xdut.xloop.xmirror.vbp)={vddd < 1.14 ? 1.5355 : vddd < 1.26 ? 2.1942 : 2.5730}
.nodeset v(xdut.xloop.xmirror.vcp)={vddd < 1.14 ? 1.5051 : vddd < 1.26 ? 2.1475 : 2.5006}
.nodeset v(xdut.xloop.xota.f1)={vddd < 1.14 ? 0.3629 : vddd < 1.26 ? 0.3902 : 0.4442}
.nodeset v(xdut.xloop.xota.f2)={vddd < 1.14 ? 0.3628 : vddd < 1.26 ? 0.3901 : 0.4440}
.nodeset v(xdut.xloop.xota.g1)={vddd < 1.14 ? 1.8188 : vddd < 1.26 ? 2.5364 : 2.9932}
.nodeset v(xdut.xloop.xota.n1)={vddd < 1.14 ? 1.7798 : vddd < 1.26 ? 2.4918 : 2.9404}
.nodeset v(xdut.xloop.xota.nbs)={vddd < 1.14 ? 0.0503 : vddd < 1.26 ? 0.0567 : 0.0676}
.nodeset v(xdut.xloop.xota.nz)={vddd < 1.14 ? 1.4795 : vddd < 1.26 ? 2.1386 : 2.5039}
.nodeset v(xdut.xloop.xota.tail)={vddd < 1.14 ? 1.5897 : vddd < 1.26 ? 1.3778 : 1.0650}
.nodeset v(xdut.xloop.xota.vbp)={vddd < 1.14 ? 1.4833 : vddd < 1.26 ? 2.1392 : 2.5008}
.nodeset v(xdut.xloop.xota.vcn)={vddd < 1.14 ? 1.1746 : vddd < 1.26 ? 1.1153 : 1.0545}
.nodeset v(xdut.xloop.xstartup.det)={vddd < 1.14 ? 0.1448 : vddd < 1.26 ? 0.1528 : 0.1651}
.nodeset v(xdut.xloop.xstartup.hys)={vddd < 1.14 ? 2.3125 : vddd < 1.26 ? 2.8529 : 3.0562}
.nodeset v(xdut.xloop.xstartup.kick)={vddd < 1.14 ? 2.1398 : vddd < 1.26 ? 2.9370 : 3.5189}
.nodeset v(xdut.xloop.xstartup.kx)={vddd < 1.14 ? 0.8834 : vddd < 1.26 ? 1.5643 : 2.0683}
.nodeset v(xdut.xloop.xstartup.vst)={vddd < 1.14 ? 1.8060 : vddd < 1.26 ? 2.4117 : 2.7935}
