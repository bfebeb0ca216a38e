# pfd_cp: no operating point at ss_cold

At the crossing ss_cold (ss, 1.14 V, -40 C, wcs) the pfd_cp bench stopped before its transient.
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient fallback
stopped with a time step too small at a flop output of the first detector (`xpa.uq`).

The circuit has an operating point there. We took the deck apart in scratch copies at ss_cold. One
or two chains of bias, detector, pump and filter converged by source stepping and three did not.
Seven bias cells or seven pumps alone converged at once, and so did all five chains with each
detector replaced by sources at its idle levels. The detectors were the cause. Each flop of a
detector (up, dn, guard and release) has a weak keeper on its second stage, so with its clock low
the flop holds either state, and the operating point has two solutions for every flop. Five
detectors with the guard low converged at once, but with the guard high they needed source stepping,
and the whole deck with twenty flops found no solution. We take it that the stack nodes beside the
flops, which carry almost no leakage at the cold and slow corner, make the choice harder there, but
did not check it. Corner nodesets for the bias cells and pumps, more source steps, a finer gmin
factor, `noopiter` and KLU all failed the same way. The transient fallback found a solution but
ignored the `.ic` on the filters, with vctrl at 0.09 V where the deck holds it at vdd/2.

The fix is an `.ic` on both nodes of each flop's keeper loop, its second stage at vdd and its output
at 0 V, which is the reset state in which the first edge finds every flop. The deck then converges
by dynamic gmin stepping at every corner and crossing, and the run is 30 to 60 CPU seconds shorter,
since the failed gmin methods and the source stepping are no longer tried.
`tests/test_deck_pump_output.py` checks that every detector in the deck is started this way.

In runs of 3eb0889 at the five sign-off corners, 63 to 67 of the bench's 71 figures are identical as
printed (five significant digits) to runs of ac93350, and the others differ in the last digit, by one or,
for `icp_mismatch_pct` at ss_hot_bcs, by three (-0.47751 against -0.47754 %). The exception is
`dvctrl_aligned_mv`, the aligned copy's vctrl step a cycle, which is close to zero. At tt it went
from 0.00075829 to 0.00076610 mV, a change of 8 nV against ngspice's voltage tolerance of 1 uV,
because the operating point now comes from gmin stepping rather than source stepping.
