pfd and charge pump with bias and loop filter
.param per=5.1282n edge=30p tlead=200p
.param t0=1n thalf={per/2-edge}
.param c1=13.6p c2={c1/14}

Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ven en 0 {vdd}
Voff off 0 0

* Cnode* stands for the rest of the vctrl load (varactors and divider control), 0.77 pF in the loop bench's .ac run at tt.

* ref leads fb by 200 ps
Vrefa refa_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Vfba fba_s 0 PULSE(0 {vdd} {t0+tlead} {edge} {edge} {thalf} {per} 9)
Rrefa refa_s refa 100
Rfba fba_s fba 100
Xba en ibcpa iota_a idac_a ic2c_a vdd 0 bias
Xpa refa fba en off upa upba dna dnba vdd 0 pfd
Xca upa upba dna dnba off ibcpa vctrla vdd 0 cp
Xfa vctrla off vdd 0 lpf
Cnodea vctrla 0 0.77p

* fb leads ref by 200 ps
Vrefb refb_s 0 PULSE(0 {vdd} {t0+tlead} {edge} {edge} {thalf} {per} 9)
Vfbb fbb_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Rrefb refb_s refb 100
Rfbb fbb_s fbb 100
Xbb en ibcpb iota_b idac_b ic2c_b vdd 0 bias
Xpb refb fbb en off upb_ upbb dnb_ dnbb vdd 0 pfd
Xcb upb_ upbb dnb_ dnbb off ibcpb vctrlb vdd 0 cp
Xfb vctrlb off vdd 0 lpf
Cnodeb vctrlb 0 0.77p

* aligned, on its own supply for the power figure
Vrefc refc_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Vfbc fbc_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Rrefc refc_s refc 100
Rfbc fbc_s fbc 100
Xbc en ibcpc iota_c idac_c ic2c_c vddc 0 bias
Xpc refc fbc en off upc upbc dnc dnbc vddc 0 pfd
Xcc upc upbc dnc dnbc off ibcpc vctrlc vddc 0 cp
Xfc vctrlc off vddc 0 lpf
Cnodec vctrlc 0 0.77p

* guard on, locked at 3/4 vdd, ref stops low after cycle 1 and returns at cycle 7
Vrefd1 refd_s refd_m PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 2)
Vrefd2 refd_m 0 PULSE(0 {vdd} {t0+7*per} {edge} {edge} {thalf} {per} 2)
Vfbd fbd_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Rrefd refd_s refd 100
Rfbd fbd_s fbd 100
Xbd en ibcpd iota_d idac_d ic2c_d vdd 0 bias
Xpd refd fbd en en upd upbd dnd dnbd vdd 0 pfd
Xcd upd upbd dnd dnbd off ibcpd pumpd vdd 0 cp
Vpumpd pumpd vctrld 0
Xfd vctrld off vdd 0 lpf
Cnoded vctrld 0 0.77p

* as above, with ref stopped high after cycle 2
Vrefe1 refe_s refe_m PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 2)
Vrefe2 refe_m refe_n PULSE(0 {vdd} {t0+2*per} {edge} {edge} {4.5*per-edge} {20*per} 1)
Vrefe3 refe_n 0 PULSE(0 {vdd} {t0+7*per} {edge} {edge} {thalf} {per} 2)
Vfbe fbe_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Rrefe refe_s refe 100
Rfbe fbe_s fbe 100
Xbe en ibcpe iota_e idac_e ic2c_e vdd 0 bias
Xpe refe fbe en en upe upbe dne dnbe vdd 0 pfd
Xce upe upbe dne dnbe off ibcpe pumpe vdd 0 cp
Vpumpe pumpe vctrle 0
Xfe vctrle off vdd 0 lpf
Cnodee vctrle 0 0.77p

* static pump at vdd/2, up held on (f) and dn held on (g), then f idles for a ramp
Vupf upf 0 PWL(0 {vdd} 34n {vdd} {34n+edge} 0)
Vupbf upbf 0 PWL(0 0 34n 0 {34n+edge} {vdd})
Vctlf vctrlf 0 PWL(0 {vdd/2} 35n {vdd/2} 36n {0.75*vdd} 46n {vdd/4})
Xbf en ibcpf iota_f idac_f ic2c_f vdd 0 bias
Xcf upf upbf off en off ibcpf vctrlf vdd 0 cp
Vdng dng 0 {vdd}
Vdnbg dnbg 0 0
Vctlg vctrlg 0 {vdd/2}
Xbg en ibcpg iota_g idac_g ic2c_g vdd 0 bias
Xcg off en dng dnbg off ibcpg vctrlg vdd 0 cp

* copy of the filter resistor
Vrt rt 0 {vdd/2}
XRt1 rt rt1 0 rppd w=1u l=15.3u b=0
XRt2 rt1 rt2 0 rppd w=1u l=15.3u b=0
XRt3 rt2 rt3 0 rppd w=1u l=15.3u b=0
XRt4 rt3 0 0 rppd w=1u l=15.3u b=0

* other bias outputs into estimates of their consumers' diodes
Rota_a iota_a vdd 25k
Rdac_a idac_a vdd 50k
Rc2c_a ic2c_a vdd 10k
Rota_b iota_b vdd 25k
Rdac_b idac_b vdd 50k
Rc2c_b ic2c_b vdd 10k
Rota_c iota_c vddc 25k
Rdac_c idac_c vddc 50k
Rc2c_c ic2c_c vddc 10k
Rota_d iota_d vdd 25k
Rdac_d idac_d vdd 50k
Rc2c_d ic2c_d vdd 10k
Rota_e iota_e vdd 25k
Rdac_e idac_e vdd 50k
Rc2c_e ic2c_e vdd 10k
Rota_f iota_f vdd 25k
Rdac_f idac_f vdd 50k
Rc2c_f ic2c_f vdd 10k
Rota_g iota_g vdd 25k
Rdac_g idac_g vdd 50k
Rc2c_g ic2c_g vdd 10k

.ic v(vctrla)={vdd/2} v(xfa.n1)={vdd/2} v(vctrlb)={vdd/2} v(xfb.n1)={vdd/2}
.ic v(vctrlc)={vdd/2} v(xfc.n1)={vdd/2}
.ic v(vctrld)={0.75*vdd} v(xfd.n1)={0.75*vdd} v(vctrle)={0.75*vdd} v(xfe.n1)={0.75*vdd}

* Each detector flop's keeper holds either state, so the operating point starts every flop reset, where
* the first edge finds it. Left to choose, no stepping method found the operating point at ss, 1.14 V and
* -40 C.
.ic v(xpa.uy)={vdd} v(xpa.uq)=0 v(xpa.dy)={vdd} v(xpa.dq)=0 v(xpa.gy)={vdd} v(xpa.gq)=0 v(xpa.ay)={vdd} v(xpa.aq)=0
.ic v(xpb.uy)={vdd} v(xpb.uq)=0 v(xpb.dy)={vdd} v(xpb.dq)=0 v(xpb.gy)={vdd} v(xpb.gq)=0 v(xpb.ay)={vdd} v(xpb.aq)=0
.ic v(xpc.uy)={vdd} v(xpc.uq)=0 v(xpc.dy)={vdd} v(xpc.dq)=0 v(xpc.gy)={vdd} v(xpc.gq)=0 v(xpc.ay)={vdd} v(xpc.aq)=0
.ic v(xpd.uy)={vdd} v(xpd.uq)=0 v(xpd.dy)={vdd} v(xpd.dq)=0 v(xpd.gy)={vdd} v(xpd.gq)=0 v(xpd.ay)={vdd} v(xpd.aq)=0
.ic v(xpe.uy)={vdd} v(xpe.uq)=0 v(xpe.dy)={vdd} v(xpe.dq)=0 v(xpe.gy)={vdd} v(xpe.gq)=0 v(xpe.ay)={vdd} v(xpe.aq)=0

* start the self-biased loops of bias and cp near their operating points
.nodeset v(xba.vn)=0.36 v(xba.vp)=0.69 v(xba.vg)=0.46 v(xba.nref)=0.43 v(xba.ncas)=0.57
.nodeset v(ibcpa)=0.7 v(xca.pcas)=0.55 v(xca.ncas)=0.6 v(xca.nbias)=0.43 v(xca.dummy)={vdd/2}
.nodeset v(xbb.vn)=0.36 v(xbb.vp)=0.69 v(xbb.vg)=0.46 v(xbb.nref)=0.43 v(xbb.ncas)=0.57
.nodeset v(ibcpb)=0.7 v(xcb.pcas)=0.55 v(xcb.ncas)=0.6 v(xcb.nbias)=0.43 v(xcb.dummy)={vdd/2}
.nodeset v(xbc.vn)=0.36 v(xbc.vp)=0.69 v(xbc.vg)=0.46 v(xbc.nref)=0.43 v(xbc.ncas)=0.57
.nodeset v(ibcpc)=0.7 v(xcc.pcas)=0.55 v(xcc.ncas)=0.6 v(xcc.nbias)=0.43 v(xcc.dummy)={vdd/2}
.nodeset v(xbd.vn)=0.36 v(xbd.vp)=0.69 v(xbd.vg)=0.46 v(xbd.nref)=0.43 v(xbd.ncas)=0.57
.nodeset v(ibcpd)=0.7 v(xcd.pcas)=0.55 v(xcd.ncas)=0.6 v(xcd.nbias)=0.43 v(xcd.dummy)={vdd/2}
.nodeset v(xbe.vn)=0.36 v(xbe.vp)=0.69 v(xbe.vg)=0.46 v(xbe.nref)=0.43 v(xbe.ncas)=0.57
.nodeset v(ibcpe)=0.7 v(xce.pcas)=0.55 v(xce.ncas)=0.6 v(xce.nbias)=0.43 v(xce.dummy)={vdd/2}
.nodeset v(xbf.vn)=0.36 v(xbf.vp)=0.69 v(xbf.vg)=0.46 v(xbf.nref)=0.43 v(xbf.ncas)=0.57
.nodeset v(ibcpf)=0.7 v(xcf.pcas)=0.55 v(xcf.ncas)=0.6 v(xcf.nbias)=0.43 v(xcf.dummy)={vdd/2}
.nodeset v(xbg.vn)=0.36 v(xbg.vp)=0.69 v(xbg.vg)=0.46 v(xbg.nref)=0.43 v(xbg.ncas)=0.57
.nodeset v(ibcpg)=0.7 v(xcg.pcas)=0.55 v(xcg.ncas)=0.6 v(xcg.nbias)=0.43 v(xcg.dummy)={vdd/2}

.options method=trap
.tran 20p 47n

.include measure/pfd_cp.ngspice

.end
