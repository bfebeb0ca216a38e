# div8: TSPC nodes float at the operating point

With a static clock some nodes of every TSPC stage float: the output node while the clock is low, and the middle nodes while it is high. In decks that drive div8 from an inverter chain resting near its trip, gmin stepping failed and the transient fallback of the operating point ran into NaN in the device models (scratch decks at tt, schematic). Keepers on the floating nodes did not cure it.

The c2c and outgate check decks set `.options rshunt=1e10`, which ties every node to ground through 10 Gohm (0.1 nA at 1.2 V) and lets gmin stepping finish. A deck that joins these blocks may need the same option.
