# cp: a pass gate in the mirror gate line let steering kicks move Icp

The first pump was disabled by a pass gate between the ib diode and the gate line of the source, the copies and the follower tail. That gate line carries about 1.5 pF, and with the pass gate's resistance it settled in about 75 ns. In the static pump case of benches/pfd_cp.sp at tt (schematic), each step of vctrl or of the dummy node kicked the line through the drain capacitance of the 96 um source, and the measured down current read 135 uA against 151 uA in DC.

The diode now drives the gate line directly. Disabling cuts only the gates of the two output cascodes and the follower tails, so the line is held by the diode alone (about 4 ns). The static case now agrees with DC within 1 %.
