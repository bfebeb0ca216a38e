# div4: coupling between the ring's tracks

The first drawing of the divider ran the ring's outputs, ga and gb on Metal4 tracks 0.3 um wide at
the minimum pitch of 0.6 um, between the pairs and the loads. The extraction gave q_n 12.3 fF of
wiring, of which 3.9 fF went to q_p and 2.9 fF to ga, and i_n 12.8 fF. Because the two phases of
each output swing in opposite directions, the coupling between them counts about twice. In the first
run on that extraction at tt (the deck `benches/div4.sp` through `signoff/div4.toml`), the ring
free-ran at 1.232 GHz at code 16, where the schematic with its estimated wire loads runs at
1.553 GHz, and the highest divided input was 7.5 GHz against 8.3 GHz.

We moved the tracks apart. They are now 0.2 um wide at a pitch of 1.0 um, so 0.8 um apart, which
made the band between the pairs and the loads 2.8 um taller. q_n fell to 8.3 fF and i_n to 9.4 fF,
and code 16 free-ran at 1.34 GHz at tt with the same measurement. The dummy MIMs on i_p and i_n were
then moved from the right edge to the middle of the block, over the i tracks, which took i_n down to
7.2 fF (`doc/notes/div4-layout.md`).
