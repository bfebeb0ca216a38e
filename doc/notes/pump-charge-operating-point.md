# Pump bench: the charge run lost its operating point on one mismatch draw

In the clean-clone CI run of ac93350 the charge run of the pump bench (`charges` in
`benches/pump.py`) stopped at its operating point for mismatch sample 12 at ss_hot. Dynamic and true
gmin stepping failed, source stepping met a singular matrix in the Rb string of the bias block
(`xbias.rb2`), and the transient fallback ended with every node at NaN and "trouble with node
xbias.enb". Since a row with samples needs all of them, `static_phase` and `static_phase_mean` had no
figure at any corner.

## Cause

The circuit is not at fault. We ran the failing deck with the supply and the enable ramped from 0 V in
1 us and no starting guesses, and the bias block and the pump settled at the point that the DC
solution reaches with convergence aids (vp 0.6044 V, vn 0.3798 V, ib_cp 0.6611 V and the pump's pcas
0.4763 V). Newton started from the bias block's off state reaches the same point. With this draw the enable
inverter's output sits at 1 uV and the start-up node at 17 mV, so neither is ambiguous.

The trouble was the starting guess. The deck set only the bias loops of the bias block and the pump,
from tt. With that, Newton failed at every draw. Source stepping rescued 30 of the 36 draws and
dynamic gmin stepping five, and sample 12 at ss_hot was lost. Scratch runs of the deck's operating
point showed three parts that need a guess. The detector's flops start with every node at 0 V, where
no latch has a side, and the detector alone then needs gmin stepping. The pump's dummy follower (a
folded cascode in unity gain) starts with its folds and tails at 0 V, and at this draw the bias
block and pump with up and dn driven by sources converge directly only once the follower is taken
out. The two rppd
strings of the bias block start at 0 V between a node at vdd and one held near vdd/2, and the
singular matrices during stepping all came from nodes of these strings or of the filter's resistor.

## Fix

The charge run now also sets the detector's idle state (every flop clear, up and dn low), the
follower's folds and tails, and both strings in twelve even steps from vdd, all scaled with the
supply (`charge_nodesets`). Its options add `nodedamping`, which scales down a Newton step over 10 V
during the operating point and does not change the solution it converges to. With guesses alone, five
of the 39 runs below still needed stepping, and with the damping none did.

Operating points of the charge deck as the bench writes it (scratch runs, schematic, the deck holds
no divide-by-4) now converge directly at every one of the 36 draws of the three corners, at the three
nominal corners and at 36 more draws (seeds 13 to 24 at each corner). A guess on a net that no
longer exists is only a warning in ngspice, so `tests/test_pump.py` checks every guessed net against
the subcircuits.

## Effect on the figures

The direct solution and the one that source stepping left agree within the default reltol. The
largest difference is 0.35 mV, on the follower's PMOS tail at tt sample 1, where a solution at reltol
1e-7 lies 0.05 mV from the new point and 0.35 mV from the old one. Of the 35 draws that ran in CI,
25 print the same `static_phase_offset_ps` and 10 move by 0.001 ps, the last printed digit (tt
samples 1, 2, 8, 9, 10 and 11, ss_hot sample 5, ff_cold samples 1, 2 and 11). The nominal runs do
not use the charge deck, and `signoff sim` of the nominal run at tt printed the same figures as CI.

`signoff sim -j 2 signoff/trock.toml pump --corner ss_hot` on the tree of this note (schematic, the
divide-by-4 extracted, which only the nominal run simulates) ran all 12 samples:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Offset (ps) | 0.951 | 9.168 | -0.452 | -0.375 | -12.507 | -7.795 | 3.062 | -6.920 | -5.893 | 25.738 | -2.200 | -4.915 |

Their mean is -0.178 ps and the worst magnitude 25.738 ps (sample 10), so both rows are met at ss_hot.
tt and ff_cold were checked only through the offsets above, not through a full `signoff sim` run. The
ripple run of the nominal bench still reaches its operating point by source stepping at tt and
ss_hot. It has no mismatch draw and is left as it is.
