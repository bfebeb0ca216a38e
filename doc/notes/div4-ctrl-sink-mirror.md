# div4_ctrl: Idc 13 % high from the sink mirror

The first `benches/div4_ctrl.sp` run on the schematic at tt gave idc_error_pct = 13.0. The summing diode (16 um, 0.5 um long) ran in weak inversion at 0.38 V, while the 1:4 sink's drain sat at vbiasp, 0.57 V, and drain-induced barrier lowering gave the sink 4.47 times the diode current instead of 4.

A 4 um, 1 um long summing diode runs near 0.55 V, close to vbiasp, and the longer channel cuts the drain sensitivity. The same bench on the schematic now gives 1.1 % at tt, 3.3 % at ss_hot and 7.0 % at ff_cold.
