# pfd: aligned inputs left 2 fC per cycle on vctrl

With up and upb (and dn and dnb) crossing together at vdd/2, an aligned run of pfd, cp and lpf at tt (schematic) moved 2.2 fC per cycle into the pump's vctrl port, equal to a 15 ps phase offset. At the crossing both PMOS steering switches saw less than a threshold of gate drive, so the source node rose by 0.1 V and the sink node fell by a similar amount, and both dumped their excess into vctrl when the switches settled.

The last inverters of the detector are now ratioed so that each steering pair overlaps (falling edges fast on up and upb, rising edges fast on dn and dnb). Each complement now leads or trails its true output by 40 to 100 ps at the 50 % point, and the aligned case of benches/pfd_cp.sp gives 0.42 fC per cycle at tt (0.04 mV on the filter).
