# pfd: the operating point of the detector bench fell back to source stepping

The first runs of benches/pfd_cp.sp spent about 30 s and 5,000 iterations on the operating point, after both gmin stepping methods failed, at tt, ss and ff (schematic). A single chain of bias, pfd, cp and lpf needs gmin stepping too, but the same chain with the detector replaced by sources converges directly, and so does the detector alone with guard high. The idle TSPC flops leave their second stage floating while the clock is low, and the guard logic leaves a stack node floating while guard is low.

We added a weak keeper (0.3/1 um PMOS from the output) to the second stage of every flop and put the clock PMOS at the supply side of each first stage. The bench also starts the self-biased loops of bias and cp near their operating points with .nodeset. The seven chains of the bench still fall back on source stepping, and a run takes 95 s at tt.
