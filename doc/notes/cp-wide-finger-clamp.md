# cp: wide single fingers carried far less current than their width

The first pump source was one PMOS finger of 24 um beside a 4 um reference diode. In a scratch DC sweep of the schematic at tt it gave 75 uA where 150 uA was intended, so the up current came out at half its value. A sweep of a single device showed the cause. Up to about 10 um the current scales with the width, but a 24 um finger carries no more than a 12 um one, while the same 24 um split into two fingers carries 145 uA.

No finger in the pump, bias or window comparator is now wider than 8 um (wide devices use ng on the instance), and the pump and bias mirrors use the same finger width as their references.
