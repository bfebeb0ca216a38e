# c2c: loop start-up stalled at 2.5 GHz

An intermediate version trimmed the bias of the first stage over about 70 mV and, with no input, rested at one end of that range. At 2.5 GHz and 0.2 V peak that end moved the gate so far from the trip that the narrow pulses died in the chain. The sense path then saw no edges, so the loop never left the end and clk4 stayed at a rail (c2c check deck at tt and ss, schematic).

We moved the trim to two small legs on the second stage, which shift its trip by about 50 mV, and bias the first stage from a replica at its own trip. At the resting end the chain still toggles, and the ss run at 2.5 GHz and 0.2 V peak now settles at 49.0 %.
