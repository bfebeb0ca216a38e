# vwin: disabled comparators drew current and tripped off the ladder

In a scratch DC run of the window comparator schematic at tt, the first version drew 48.6 uA with en low. The output of each pair was pulled to the rail on the wrong side, so current flowed backwards through the unbiased pair into the diode load and its mirror. With en high the trip points sat 12 mV below the upper threshold and 18 mV above the lower one, because an inverter read each single-stage output far from the voltage at which the pair balances.

Each pair's output is now pulled to the rail on the side of its own load when disabled, and an inverter no longer reads it directly. Instead a second stage copies the load device at half the tail current. The same run gives 1.5 nA with en low and trip points at 0.8385 and 0.3605 V (0.699 and 0.300 vdd).
