# div4: driven range ended below the free-running frequency

With the shared tail source and dense loads (2 um loads on a 4 um diode), the divider driven at 0.35 V a side stopped dividing at 6.09 GHz, while its free-running output at the same Idc (147 uA) was 1.58 GHz, four times of which is 6.33 GHz. The calibrated code would then have sat right at the top edge of the range. The run was a scratch sweep of that schematic at tt.

The loads ran at a high overdrive, so the 0.3 V of clock coupled onto their gates changed their strength only about twofold between track and hold. Widening the loads and the diode to 6 and 12 um at the same ratio lowered the overdrive, and the driven range then reached 1.24 times four times the free-running frequency. The final schematic uses 8 and 16 um. A scratch input sweep of it at the calibrated code at tt divides up to 9.4 GHz, with the free-running output at 1.55 GHz.
