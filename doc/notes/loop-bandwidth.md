# Loop bandwidth at every lock point

The specification asks for a bandwidth near 4 MHz, which we hold as a crossover of 4 MHz within
15 % (3.4 to 4.6 MHz) with at least 55 degrees of phase margin. The model bench judges it at every
point between the window comparators' trips where a 191 to 199 MHz reference locks in some band, since
ACQUIRE accepts any lock there and a drift after lock can carry it anywhere between the trips. The
gain at each point is the slope of the model's tuning table there, and the loop line is Icp Kvco Z(s)
/ (N s) with half a reference period of delay (`benches/modelbench.py`, `model/band_search.py`).

## Attempts

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| before | pump 6 x 25 uA, R 16 kohm, varactors 35/75 and one drop below top | 5.18 to 6.55 MHz, 53.8 deg | 4.89 to 7.37 MHz, 49.2 deg | 5.36 to 6.34 MHz, 53.5 deg | model bench of the clean-clone CI run of 0125930, nine references |
| 1 | pump 4 x 25 uA | 3.43 to 4.66 MHz, 59.4 deg | 3.40 to 5.34 MHz, 56.5 deg | 3.73 to 4.44 MHz, 58.1 deg | tt: model bench on 25c9c97; ss_hot and ff_cold: the CI parameters above with the pump scaled by 4/6 |
| 2 | varactor groups far apart (`doc/notes/vco-gain.md`) | 3.53 to 4.06 MHz, 57.3 deg | 3.33 to 3.77 MHz, 58.5 deg | 3.70 to 4.17 MHz, 56.3 deg | model bench on the varactor tree based on 020053c |
| 3 | R from 16 to 17 kohm | 3.50 to 4.35 MHz, 55.9 deg | 3.54 to 3.89 MHz, 57.4 deg | 3.92 to 4.58 MHz, 54.9 deg | clean-clone CI run of a4634e7 (3.56 to 4.35, 3.52 to 3.88 and 3.89 to 4.60 MHz with 55.9, 57.4 and 54.8 deg in that of ac93350, before the tuning runs settled vctrl) |

Attempt 3 meets the crossover band at the three corners, and the margin at tt and ss_hot. At ff_cold
the highest crossover, 4.58 MHz in band 0 at 0.473 V for a 198.1 MHz reference, leaves 54.9 degrees,
and the item stays in `signoff/pending` (`loop-bandwidth`) with that figure. The filter's zero sits
at 1/(2 pi R C1), 0.69 MHz, and the printed margin puts the pole of the load on vctrl near 11 MHz, so at 4.6 MHz the zero
gives 81.5 degrees, the pole takes 22.5 and half a reference period of delay 4.2. A C1 about 10 %
larger would move the zero to 0.62 MHz and add about 0.8 degrees at the same crossover, at about
900 um2 of MIM. That was not run.

At the passive crossings attempt 3 gives 3.25 to 3.69 MHz with at least 57.8 degrees at ss_hot_bcs
and 3.94 to 4.63 MHz with 53.5 degrees at ff_cold_wcs (`signoff sim signoff/trock.toml model
--corner C` on the tree of ac93350). The gain between the trips spans 443 to 511 and 480 to 581
MHz/V there. Over all five corners the gain spans 443 to 581 MHz/V, 1.31 : 1, and Icp R itself moves
by about 14 % between ss_hot and ff_cold, so the crossover cannot stay inside 1.35 : 1 at every
corner and crossing with one pump setting. Both crossings fall outside 3.4 to 4.6 MHz, and ff_cold_wcs
outside 55 degrees. These figures are recorded here and in the pending item.
