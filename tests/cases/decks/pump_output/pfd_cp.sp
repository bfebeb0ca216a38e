pfd_cp measurements on stand-in pump currents, filter nodes, switch drives and guard cases
* parameters from the test: per, t0, tlead, c1, c2, up_ua, dn_ua, cvctrl, rfilt, up_width,
* up_lead, up_trail, dn_width, dn_lead, dn_trail (complement's edge after the switch's),
* dnb_pulses, supply_ma, resume_d, resume_e

.param edge=20p

* Each filter's vctrl steps from v1 to v2 at a1 and to v3 at a2, and its n1 from z1 to z2 at az.
.subckt standin_filter vctrl params: v1=0 v2=0 v3=0 a1=0 a2=0 z1=0 z2=0 az=0
Vv vctrl 0 pwl(0 {v1} {a1} {v1} {a1+0.1n} {v2} {a2} {v2} {a2+0.1n} {v3})
Vz n1 0 pwl(0 {z1} {az} {z1} {az+0.1n} {z2})
.ends

* static pump f sources up_ua, then its node capacitance takes the ramp
Vctlf vctrlf 0 pwl(0 {vdd/2} 35n {vdd/2} 36n {0.75*vdd} 46n {vdd/4})
Iupf 0 vctrlf pwl(0 {up_ua*1u} 34n {up_ua*1u} 34.03n 0)
Cf vctrlf 0 {cvctrl}
Vctlg vctrlg 0 {vdd/2}
Idng vctrlg 0 {dn_ua*1u}
Vrt rt 0 {vdd/2}
Rt rt 0 {rfilt}

* charge per cycle: 36 mV and 8 mV leading, -30 mV and -6 mV lagging, 0.4 mV and 0.1 mV aligned
.param late={t0+4*per} never=100n
Xfa vctrla standin_filter v1=0.6 v2=0.636 v3=0.636 a1={late} a2={never} z1=0.6 z2=0.608 az={late}
Xfb vctrlb standin_filter v1=0.6 v2=0.57 v3=0.57 a1={late} a2={never} z1=0.6 z2=0.594 az={late}
Xfc vctrlc standin_filter v1=0.6 v2=0.6004 v3=0.6004 a1={late} a2={never} z1=0.6 z2=0.6001 az={late}

* switch drives of the aligned chain, from t0 + per/4 in every period
.param start={t0+0.25*per}
Vupb upbc 0 pulse({vdd} 0 {start-edge/2} {edge} {edge} {up_width-edge} {per} 9)
Vup upc 0 pulse(0 {vdd} {start+up_lead-edge/2} {edge} {edge} {up_width-up_lead+up_trail-edge} {per} 9)
Vdn dnc 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {dn_width-edge} {per} 9)
Vdnb dnbc 0 pulse({vdd} 0 {start+dn_lead-edge/2} {edge} {edge} {dn_width-dn_lead+dn_trail-edge} {per} {dnb_pulses})

* supply_ma over cycles 2 to 6, 2 mA outside them
Vddc vddc 0 {vdd}
Iddc vddc 0 pwl(0 2m {t0+2*per-50p} 2m {t0+2*per-40p} {supply_ma*1m} {t0+6*per+40p} {supply_ma*1m} {t0+6*per+50p} 2m)

* guard with ref stopped low: dn for one period, a 0.3 ns up pulse, 10 uA for 2 ns into the
* pump, vctrl 0.9 V, 0.895 V, 0.893 V and n1 0.9 V, 0.892 V, up again resume_d after cycle 7
Vdnd dnd 0 pwl(0 0 {t0+2*per-edge/2} 0 {t0+2*per+edge/2} {vdd} {t0+3*per-edge/2} {vdd} {t0+3*per+edge/2} 0)
Vupd upd 0 pwl(0 0 {late-edge/2} 0 {late+edge/2} {vdd} {late+0.3n-edge/2} {vdd} {late+0.3n+edge/2} 0
+ {t0+7*per+resume_d-edge/2} 0 {t0+7*per+resume_d+edge/2} {vdd})
Ipumpd 0 pumpd pwl(0 0 {late-edge/2} 0 {late+edge/2} 10u {late+2n-edge/2} 10u {late+2n+edge/2} 0)
Vpumpd pumpd vctrld 0
Xfd vctrld standin_filter v1=0.9 v2=0.895 v3=0.893 a1={t0+2.5*per} a2={t0+6.5*per} z1=0.9 z2=0.892 az={late}

* guard with ref stopped high: dn for 2.5 ns, a 0.2 ns up pulse, -5 uA for 3 ns, vctrl 0.9 V,
* 0.904 V, 0.901 V and n1 0.9 V, 0.905 V, up again resume_e after cycle 7
.param later={t0+4.5*per}
Vdne dne 0 pwl(0 0 {t0+3*per-edge/2} 0 {t0+3*per+edge/2} {vdd} {t0+3*per+2.5n-edge/2} {vdd} {t0+3*per+2.5n+edge/2} 0)
Vupe upe 0 pwl(0 0 {later-edge/2} 0 {later+edge/2} {vdd} {later+0.2n-edge/2} {vdd} {later+0.2n+edge/2} 0
+ {t0+7*per+resume_e-edge/2} 0 {t0+7*per+resume_e+edge/2} {vdd})
Ipumpe pumpe 0 pwl(0 0 {later-edge/2} 0 {later+edge/2} 5u {later+3n-edge/2} 5u {later+3n+edge/2} 0)
Vpumpe pumpe vctrle 0
Xfe vctrle standin_filter v1=0.9 v2=0.904 v3=0.901 a1={t0+3.5*per} a2={t0+6.5*per} z1=0.9 z2=0.905 az={t0+5*per}

.tran 5p 47n
.include @measure@/pfd_cp.ngspice
.end
