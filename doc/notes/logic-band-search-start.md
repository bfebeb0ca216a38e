# logic: band search started from the Ibias result

The band search and the Ibias search share one accumulator in the sequencer. In the first version it
was not cleared between the two, so the band search began with the low bits of the Ibias code. In the
stand-in case `cold_start_199` of the logic bench, the Ibias search ended on code 15 (binary 01111),
and after the first band trial (band 4, too slow) the next trials were bands 6 and 7 instead of 2 and
then 1 or 3. The band ended far too slow, vctrl went to the top of the window, and ACQUIRE stepped
twice and ended in CAL_FAIL.

The accumulator is now cleared whenever IBIAS_CAL hands over to BAND_SEARCH or STANDBY, and STANDBY
clears it again before a later band search.
