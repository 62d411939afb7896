* Power-down state of the tuning loop
* Every node of the tuning loop but x, which the deck gives by .ic, and vcm, at the power-down
* operating point of the idd deck at ss_bcs_cold (slow, 1.08 V, -40 C, best-case passives). That
* point was found from a nodeset of the whole circuit at its power-down operating point at tt.
* Nodes within 0.3 V of the supply are given from vdd.
.nodeset v(vcm)=0.190 v(xdut.xtuning.act_slow)=0 v(xdut.xtuning.b)=0.133
+ v(xdut.xtuning.btie)=0 v(xdut.xtuning.btieb)={vdd} v(xdut.xtuning.bypassb)={vdd}
+ v(xdut.xtuning.park1)=0 v(xdut.xtuning.park2)=0 v(xdut.xtuning.park3)=0
+ v(xdut.xtuning.park_rc)=0 v(xdut.xtuning.rf0)=0.600 v(xdut.xtuning.rf1)=0.600
+ v(xdut.xtuning.rf2)=0.600 v(xdut.xtuning.rf3)=0.600 v(xdut.xtuning.rinn)=0.190
+ v(xdut.xtuning.rinp)=0.190 v(xdut.xtuning.routn)=0.133 v(xdut.xtuning.routp)=0.133
+ v(xdut.xtuning.xbtie.net2)=0.204 v(xdut.xtuning.xbtie.net3)={vdd} v(xdut.xtuning.xbypassgate.net1)={vdd-0.191}
+ v(xdut.xtuning.xcb.1)=0.133 v(xdut.xtuning.xcf.1)=0.600 v(xdut.xtuning.xcint.1)=0.600
+ v(xdut.xtuning.xholdreplica.mn)={vdd} v(xdut.xtuning.xholdreplica.tie)=0 v(xdut.xtuning.xholdreplica.tieb)={vdd}
+ v(xdut.xtuning.xholdreplica.xtie.net1)={vdd} v(xdut.xtuning.xholdsc.mn)={vdd} v(xdut.xtuning.xholdsc.tie)=0
+ v(xdut.xtuning.xholdsc.tieb)={vdd} v(xdut.xtuning.xholdsc.xtie.net1)={vdd} v(xdut.xtuning.xota.d1)={vdd-0.142}
+ v(xdut.xtuning.xota.n1)={vdd-0.020} v(xdut.xtuning.xota.ns)=0.122 v(xdut.xtuning.xota.nz)={vdd-0.020}
+ v(xdut.xtuning.xota.ps)={vdd-0.022} v(xdut.xtuning.xota.tail)=0.584 v(xdut.xtuning.xota.xcc.1)={vdd-0.020}
+ v(xdut.xtuning.xparkc.1)=0 v(xdut.xtuning.xparksquare.net1)={vdd} v(xdut.xtuning.xreplica.cmf)={vdd-0.188}
+ v(xdut.xtuning.xreplica.cmfd)={vdd-0.136} v(xdut.xtuning.xreplica.cn)={vdd} v(xdut.xtuning.xreplica.cp)={vdd}
+ v(xdut.xtuning.xreplica.dn)=0.132 v(xdut.xtuning.xreplica.dp)=0.133 v(xdut.xtuning.xreplica.net_n32_445_40_08)=0
+ v(xdut.xtuning.xreplica.sensea)=0.163 v(xdut.xtuning.xreplica.senseb)=0.163 v(xdut.xtuning.xreplica.sn)=0.095
+ v(xdut.xtuning.xreplica.sp)=0.095 v(xdut.xtuning.xreplica.tri1)=0.095 v(xdut.xtuning.xreplica.tri2)=0.095
+ v(xdut.xtuning.xreplica.tri3)=0.095 v(xdut.xtuning.xreplica.tri4)=0.095 v(xdut.xtuning.xreplica.tri5)=0.095
+ v(xdut.xtuning.xreplica.tri6)=0.095 v(xdut.xtuning.xreplica.tri7)=0.095 v(xdut.xtuning.xreplica.tri8)=0.095
+ v(xdut.xtuning.xreplica.tri9)=0.095 v(xdut.xtuning.xreplica.tri10)=0.095 v(xdut.xtuning.xreplica.tri11)=0.095
+ v(xdut.xtuning.xreplica.tri12)=0.095 v(xdut.xtuning.xreplica.tri13)=0.095 v(xdut.xtuning.xreplica.tri14)=0.095
+ v(xdut.xtuning.xreplica.tri15)=0.095 v(xdut.xtuning.xreplica.tri16)=0.095 v(xdut.xtuning.xreplica.tri17)=0.095
+ v(xdut.xtuning.xreplica.tri18)=0.095 v(xdut.xtuning.xreplica.tri19)=0.095 v(xdut.xtuning.xreplica.tri20)=0.095
+ v(xdut.xtuning.xreplica.tri21)=0.095 v(xdut.xtuning.xreplica.tri22)=0.095 v(xdut.xtuning.xreplica.tri23)=0.095
+ v(xdut.xtuning.xreplica.x51.1)=0.095 v(xdut.xtuning.xreplica.x62.1)=0.095 v(xdut.xtuning.xs)=0.133
+ v(xdut.xtuning.xsc)=0.544 v(xdut.xtuning.xsc.bottom)=0.190 v(xdut.xtuning.xsc.top)=0.544
+ v(xdut.xtuning.xsc.xcsc.1)=0.544
