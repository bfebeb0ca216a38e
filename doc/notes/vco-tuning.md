# Oscillator tuning: varactor bias, tail headroom and gain

## Varactors tied straight to the tank

The first cut put the varactor gates on the tank nodes and their sources and drains on vctrl. The C-V step of an sg13_lv_nmos lies near Vgs = 0.3 V, and the gates sat at the 0.64 V tank common mode, so the devices were already depleted once vctrl passed about 0.5 V. In a tt sweep of band 0 on the schematic, the band moved 202 MHz over the lower half of the window and only 29 MHz over the upper half. We now couple each varactor group to the tank through a 0.73 pF MIM and bias the gates through 20 kohm, one group at 0.48 of the header node (about 0.56 V) and the other at the header node itself. The two C-V steps then fall at different points of the window, and the gain varies by at most 1.5x across it.

Note that the coupled gate nodes keep their charge when the oscillation starts, so the frequency creeps up by about 0.2 % over the next 30 ns while they settle through the bias resistors. The bench measures between 1.4 and 2.9 ns after the kick and so reads slightly low, by about the same amount on every band.

## Tail pushed into triode

With both pairs at l=0.13u, the tail node settled at 0.05 V and the current was set by the stack, not by the mirror. The lv NMOS has a higher threshold at l=0.13u than at l=0.3u (reverse short-channel effect), and a complementary stack at 1.2 V has no room for that. The NMOS pair moved to l=0.3u, and the PMOS pair and the tail were widened. The tail node now sits at 0.13 to 0.17 V at tt. The current is still only partly set by the mirror, since a 9 % change of the reference resistor moves it by 4 %.

## Gain above the planned value

The loop was planned around 330 MHz/V. With a fixed varactor swing, a band's relative tuning range scales with 1/C and its gain in MHz/V with f^3. Holding the lowest band at 3.2 % of tuning therefore puts bands 3 and 4 at 411 and 392 MHz/V at mid-window (five-point vctrl sweep in the bench's set-up at tt, schematic). We kept the 3.2 % floor, because it is what protects the band overlap at ss_hot, so the loop should take the measured gain.

## Varactor fingers merged

The loop deck spent most of its time in the 32 single-finger rf varactors, so each group of eight became one device with ng=8. That ran three times faster in a 20 ns oscillator transient at tt, but the rf model of a multi-finger device gives a smaller C-V swing, and the lowest band then tuned only 2.6 % (`signoff sim signoff/trock.toml vco --corner tt`, schematic). Each group is now one device of fourteen 5u x 0.3u fingers, and the fixed capacitor across the tank went from 150 fF to 130 fF to recentre the bank. The same bench then gives 3.45 % for the lowest band, steps of at most 1.6 %, and an overlap of 56.5 % at tt, 54.4 % at ss_hot and 59.5 % at ff_cold.

## The divider loads the tank more than assumed

The oscillator was first tuned with 35 fF on each tank node for the divide-by-4 input. The divider's clocked tails and coupling network present about 124 fF a side at 6.24 GHz, and in the loop bench's tuning runs the bank came out 1.5 % lower than in the oscillator bench. The oscillator bench now drives the real divide-by-4 with its control unit at code 16, and the fixed capacitor across the tank went from 130 fF to 96 fF to recentre the bank. With that load the bench gives 5.789 to 6.686 GHz and a 57.0 % overlap at tt, 5.791 to 6.814 GHz and 56.1 % at ss_hot, and 5.718 to 6.489 GHz and 61.1 % at ff_cold (schematic). At tt the lowest band tunes 3.54 % and the largest step is 1.6 %.
