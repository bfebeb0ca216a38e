* vwin: window comparators on vctrl at 3/8 and 5/8 of vdd, locally biased
.subckt vwin vctrl en hi lo vdd vss

XMen1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMen2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* thresholds, 3 + 2 + 3 segments
* The taps sit at 3/8 and 5/8 of vdd rather than 0.3 and 0.7, so that a lock that ACQUIRE accepts at
* one temperature extreme stays inside the control window at the other (doc/notes/model-temperature.md).
XMlh ltop enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 mV drop at 6 uA
XRl1 ltop l1 vss rppd w=0.5u l=50u b=0 $ 25 kohm segments, 6 uA in the ladder
XRl2 l1 l2 vss rppd w=0.5u l=50u b=0
XRl3 l2 vth_hi vss rppd w=0.5u l=50u b=0
XRl4 vth_hi l4 vss rppd w=0.5u l=50u b=0
XRl5 l4 vth_lo vss rppd w=0.5u l=50u b=0
XRl6 vth_lo l6 vss rppd w=0.5u l=50u b=0
XRl7 l6 l7 vss rppd w=0.5u l=50u b=0
XRl8 l7 lbot vss rppd w=0.5u l=50u b=0
XMlf lbot en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* local bias
XMbh btop enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRb btop nb vss rppd w=0.5u l=200u b=0 $ 100 kohm, 8 uA
XMbn nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u
XMboff nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbm pb nb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 uA
XMbp pb pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbpoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* upper comparator, nmos pair
XMh1 hmid vctrl htail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 10 fF on vctrl with the lower pair
XMh2 hout vth_hi htail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh3 hmid hmid vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh4 hout hmid vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh5 htail nb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 uA tail
XMhoff hout en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
* It copies the load device at half the tail current, so the output trips exactly where
* the pair balances rather than where an inverter would switch.
XMh6 hgain hout vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh7 hgain nb vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMh8 hgain enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* lower comparator, pmos pair
XMl1 lout vctrl ltail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2 lmid vth_lo ltail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl3 lmid lmid vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl4 lout lmid vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl5 ltail pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 4 uA tail
XMloff lout enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
XMl6 lgain lout vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl7 lgain pb vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl8 lgain enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs, low when disabled
XMq3 hi1 hgain vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq4 hi enb hi1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq5 hi hgain vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq6 hi enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq7 lo1 lgain vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq8 lo enb lo1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq9 lo lgain vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMq10 lo enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

Cwvctrl vctrl vss 3f
Cwhi hi vss 5f
Cwlo lo vss 5f
Cwhout hout vss 1f
Cwlout lout vss 1f
.ends vwin
