# cp: the plain NMOS sink changed 14 % across the control window

With a plain NMOS mirror for the sink, a scratch DC sweep of the pump schematic at tt gave a down current of 141 uA at vctrl = 0.3 V and 161 uA at 0.9 V, while the up current stayed within 5 %. The thin-oxide NMOS has a steep output slope even at L = 2 um (a single device gains 15 % from 0.3 V to 0.9 V of drain voltage), so a longer device alone could not fix it.

We cascoded both the source and the sink with wide-swing cascodes, and their references as well, so each mirror device sits at about 0.17 V whatever vctrl is. The same sweep now gives 150.1, 149.9 and 148.2 uA up and 148.0, 151.0 and 151.2 uA down at 0.3, 0.6 and 0.9 V.
