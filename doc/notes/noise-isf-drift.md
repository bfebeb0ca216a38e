# Noise budget: ISF steps biased by the settling varactor bias

The impulse sensitivity comes from 20 charge kicks into tank_p in one transient, eight cycles apart,
each read from the rising zero crossings on either side of it. The first version fitted every stretch
between kicks with its own straight line of crossing time against cycle count. At 5 ns the period was
still creeping by about 12 fs a cycle while the AC-coupled varactor gates settled, and a line
extrapolated over four cycles misses that curvature by a good share of a 200 fs step. The first kick,
whose line reached back into the start-up, read -9.5e-3 rad where its neighbours read about +7e-3 rad.

Each kick is now read from one fit over both stretches: a quadratic in the cycle count plus a step
after the kick. The first three crossings after a kick, and one that falls during it, are left out
because the amplitude transient still moves them.

As a check at tt, the kicked oscillator was run once beside an unkicked copy in the same deck and each
step was read as the change in the crossing difference (its first kick left out, since the copy gives
no settled stretch before it). The first harmonic of the two fits agreed within 4 %. Their DC terms did
not (1.4e11 against 6.4e10 rad/C), because a kick also leaves a slow frequency shift through the
varactor gates (about 20 ns of RC) that the quadratic fit largely takes for drift. Even with a DC term
of 2.1e11 rad/C a scratch tt budget rose only from 0.233 to 0.276 ps. That slow AM-to-FM path is not
in the budget and is the largest known gap in the oscillator term.

The kicks stay linear. At tt, kicks of 4, 8 and 16 fC gave the same first harmonic within 0.5 %
(1.05e12 rad/C), while the DC term moved between 6.1e10 and 9.9e10 rad/C, which is about the
resolution of the fit for a term that small. At ss_hot, where the tank swings only 0.4 V, the same
three sizes gave first harmonics from 2.11e12 to 2.37e12 rad/C, not in the order of the kick size,
so that spread of about 6 % either way is the fit's and the budget's oscillator term carries it.
