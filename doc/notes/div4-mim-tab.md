# div4: open top plate of the vbiasp decoupling MIM

The first LVS of the drawn divider found the top plate of XCD (vbiasp to vdd, 20 x 20 um) on a net of
its own. The script reaches each MIM's top plate with a TopMetal1 tab that overlapped the plate by
0.5 um, which is enough on the 14 um and 3.2 um MIMs, but the kit's PCell insets the TopMetal1 plate
of the 20 um MIM by 0.55 um from the MIM edge, so the tab stopped 0.05 um short. The tabs now reach
1.2 um past the MIM edge, and LVS matches.
