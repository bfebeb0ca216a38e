# div4_ctrl: offset of the tied OTA outputs

The OTA is an NMOS-input and a PMOS-input stage with their outputs tied. Each stage's mirror diode sat away from the shared output (the PMOS diode at 0.62 V against an output near 0.69 V at tt, the NMOS diode at one Vgs, further below), so each stage had a systematic offset and the loop settled between them. `benches/div4_ctrl.sp` on the schematic at tt showed R1's top 7 mV above vctrl at mid-window and 21 mV above it at vdd/4.

Resizing the mirror loads (4/1 um PMOS, 0.5/2 um NMOS) puts both diodes near the output level. In the same run the offset is now about 1 mV at mid-window at tt and 14 mV at vdd/4, where only the PMOS stage works. Since Vctrl/R1 is under 5 % of Idc, that leaves well under 1 % of error in Idc.
