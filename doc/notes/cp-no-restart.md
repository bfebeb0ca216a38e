# cp: the pump stayed off after en returned

In the second version, en low pulled the PMOS cascode gate to vdd and the NMOS bias lines to vss. In a scratch enable run of bias and cp at tt (schematic), the up current was 152 uA before en fell and 1.3 nA 30 ns after en rose again. The cascode gate is set by a diode that takes its current from the NMOS line, which in turn is fed through that same cascode, so zero current is a stable state of the loop.

The reference loops now stay biased while the pump is disabled, and only the output cascode gates and the follower tails are switched. A 0.3/20 um NMOS leaks about 1 uA out of the cascode gate so that the loop also leaves the zero state at power-up. The pump is back within 3 ns of en rising, and it draws 110 uA while disabled.
