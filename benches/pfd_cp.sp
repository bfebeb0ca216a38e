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
Xfa vctrla vdd 0 lpf
Cnodea vctrla 0 0.77p

* fb leads ref by 200 ps
Vrefb refb_s 0 PULSE(0 {vdd} {t0+tlead} {edge} {edge} {thalf} {per} 9)
Vfbb fbb_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Rrefb refb_s refb 100
Rfbb fbb_s fbb 100
Xbb en ibcpb iota_b idac_b ic2c_b vdd 0 bias
Xpb refb fbb en off upb_ upbb dnb_ dnbb vdd 0 pfd
Xcb upb_ upbb dnb_ dnbb off ibcpb vctrlb vdd 0 cp
Xfb vctrlb vdd 0 lpf
Cnodeb vctrlb 0 0.77p

* aligned, on its own supply for the power figure
Vrefc refc_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Vfbc fbc_s 0 PULSE(0 {vdd} {t0} {edge} {edge} {thalf} {per} 9)
Rrefc refc_s refc 100
Rfbc fbc_s fbc 100
Xbc en ibcpc iota_c idac_c ic2c_c vddc 0 bias
Xpc refc fbc en off upc upbc dnc dnbc vddc 0 pfd
Xcc upc upbc dnc dnbc off ibcpc vctrlc vddc 0 cp
Xfc vctrlc vddc 0 lpf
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
Xfd vctrld vdd 0 lpf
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
Xfe vctrle vdd 0 lpf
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

* pump current and its capacitance on vctrl
.meas tran iup avg i(Vctlf) from=20n to=30n
.meas tran idn avg i(Vctlg) from=20n to=30n
.meas tran iramp avg i(Vctlf) from=38n to=44n
.meas tran icp_up_ua param='iup*1e6'
.meas tran icp_dn_ua param='-idn*1e6'
.meas tran icp_mismatch_pct param='200*(iup+idn)/(iup-idn)'
.meas tran cp_cvctrl_ff param='iramp/(0.5*vdd/10n)*1e15'

* Icp times the filter resistor
.meas tran irt avg i(Vrt) from=1n to=2n
.meas tran rfilt_kohm param='-vdd/2/irt/1000'
.meas tran icp_r_v param='-iup*vdd/2/irt'

* charge per cycle, from the charge-weighted mean of the two filter nodes over cycles 2 to 6,
* so the ripple still settling on C2 does not enter
.meas tran va2 find v(vctrla) at={t0+2*per-0.1n}
.meas tran za2 find v(xfa.n1) at={t0+2*per-0.1n}
.meas tran va6 find v(vctrla) at={t0+6*per-0.1n}
.meas tran za6 find v(xfa.n1) at={t0+6*per-0.1n}
.meas tran vb2 find v(vctrlb) at={t0+2*per-0.1n}
.meas tran zb2 find v(xfb.n1) at={t0+2*per-0.1n}
.meas tran vb6 find v(vctrlb) at={t0+6*per-0.1n}
.meas tran zb6 find v(xfb.n1) at={t0+6*per-0.1n}
.meas tran vc2 find v(vctrlc) at={t0+2*per-0.1n}
.meas tran zc2 find v(xfc.n1) at={t0+2*per-0.1n}
.meas tran vc6 find v(vctrlc) at={t0+6*per-0.1n}
.meas tran zc6 find v(xfc.n1) at={t0+6*per-0.1n}
.meas tran dvctrl_lead_mv param='(c1*(za6-za2)+c2*(va6-va2))/(c1+c2)/4*1000'
.meas tran dvctrl_lag_mv param='(c1*(zb6-zb2)+c2*(vb6-vb2))/(c1+c2)/4*1000'
.meas tran dvctrl_aligned_mv param='(c1*(zc6-zc2)+c2*(vc6-vc2))/(c1+c2)/4*1000'
.meas tran dvctrl_expect_mv param='iup*tlead/(c1+c2)*1000'

* aligned pulses at the vctrl-side switches, and the skew of each complement
.meas tran tupbf when v(upbc)='vdd/2' fall=4
.meas tran tupbr when v(upbc)='vdd/2' rise=4
.meas tran tdnr when v(dnc)='vdd/2' rise=4
.meas tran tdnf when v(dnc)='vdd/2' fall=4
.meas tran tupr when v(upc)='vdd/2' rise=4
.meas tran tupf when v(upc)='vdd/2' fall=4
.meas tran tdnbf when v(dnbc)='vdd/2' fall=4
.meas tran tdnbr when v(dnbc)='vdd/2' rise=4
.meas tran pulse_up_ps param='(tupbr-tupbf)*1e12'
.meas tran pulse_dn_ps param='(tdnf-tdnr)*1e12'
.meas tran skew_up_ps param='max(abs(tupbf-tupr),abs(tupbr-tupf))*1e12'
.meas tran skew_dn_ps param='max(abs(tdnbf-tdnr),abs(tdnbr-tdnf))*1e12'

* supply of the aligned chain: bias, pfd and cp
.meas tran iddc avg i(Vddc) from={t0+2*per} to={t0+6*per}
.meas tran power_mw param='-iddc*vdd*1000'

* guard, ref stopped low: dn for one period, then no charge until ref returns
* The charge taken by the pump's own capacitance as vctrl recovers is subtracted.
.meas tran dnd_on integ v(dnd) from={t0+1.5*per} to={t0+6.5*per}
.meas tran upd_on integ v(upd) from={t0+1.5*per} to={t0+6.5*per}
.meas tran qd integ i(Vpumpd) from={t0+3*per+1n} to={t0+7*per-0.2n}
.meas tran vd3 find v(vctrld) at={t0+3*per+1n}
.meas tran vd7 find v(vctrld) at={t0+7*per-0.2n}
.meas tran vd2 find v(vctrld) at={t0+2*per-0.1n}
.meas tran zd2 find v(xfd.n1) at={t0+2*per-0.1n}
.meas tran zd7 find v(xfd.n1) at={t0+7*per-0.1n}
.meas tran vd7b find v(vctrld) at={t0+7*per-0.1n}
.meas tran tupd when v(upd)='vdd/2' rise=1 from={t0+6.5*per}
.meas tran guard_low_dn_ns param='dnd_on/vdd*1e9'
.meas tran guard_low_up_ns param='upd_on/vdd*1e9'
.meas tran guard_low_q_fc param='(qd+cp_cvctrl_ff*1e-15*(vd7-vd3))*1e15'
.meas tran guard_low_droop_mv param='(c1*(zd7-zd2)+c2*(vd7b-vd2))/(c1+c2)*1000'
.meas tran guard_low_resume_ns param='(tupd-t0-7*per)*1e9'

* guard, ref stopped high
.meas tran dne_on integ v(dne) from={t0+2.5*per} to={t0+6.5*per}
.meas tran upe_on integ v(upe) from={t0+2.5*per} to={t0+6.5*per}
.meas tran qe integ i(Vpumpe) from={t0+4*per+1n} to={t0+7*per-0.2n}
.meas tran ve4 find v(vctrle) at={t0+4*per+1n}
.meas tran ve7 find v(vctrle) at={t0+7*per-0.2n}
.meas tran ve3 find v(vctrle) at={t0+3*per-0.1n}
.meas tran ze3 find v(xfe.n1) at={t0+3*per-0.1n}
.meas tran ze7 find v(xfe.n1) at={t0+7*per-0.1n}
.meas tran ve7b find v(vctrle) at={t0+7*per-0.1n}
.meas tran tupe when v(upe)='vdd/2' rise=1 from={t0+6.5*per}
.meas tran guard_high_dn_ns param='dne_on/vdd*1e9'
.meas tran guard_high_up_ns param='upe_on/vdd*1e9'
.meas tran guard_high_q_fc param='(qe+cp_cvctrl_ff*1e-15*(ve7-ve4))*1e15'
.meas tran guard_high_droop_mv param='(c1*(ze7-ze3)+c2*(ve7b-ve3))/(c1+c2)*1000'
.meas tran guard_high_resume_ns param='(tupe-t0-7*per)*1e9'

.end
