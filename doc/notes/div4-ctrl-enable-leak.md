# div4_ctrl: 35 uA drawn with en low

The first disable pulled the OTA output (the gate of the Vctrl/R1 source) to vdd. In a scratch run of the schematic at tt with en low, the supply still drew 35 uA. The PMOS input pair's output device had its drain at vdd and its tail unpowered, so it conducted backwards into the tail node, through the other input device and into the NMOS mirror, which then sank current from the pulled-up output.

The disable now pulls the cascode gate (vcas) to vdd instead. With the cascodes off neither the R1 branch nor its copy can conduct, whatever the OTA output does, and the same run draws 0.4 uA.
