# div4: narrow NMOS fingers starved the tail source

Moving from single wide devices to 2 um fingers raised the NMOS threshold by about 27 mV (0.423 V at 8 um against 0.450 V at 2 um, in an operating point of single devices at tt). In the scratch free-running run of the fingered schematic at tt the tail source fell into triode and carried 509 uA where 826 uA was intended. The ring then ran faster with less swing (2.36 GHz and 0.14 V at Idc = 277 uA) and stopped above 350 uA, and at ss it stopped at 150 uA.

We gave the clocked tails 8 um fingers, halved the current density of the tail source, and raised its ratio to the replica from 12 to 16. Every code now oscillates at tt, ss and ff.
