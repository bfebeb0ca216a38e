# outgate: check deck measured twice

In batch mode ngspice runs a .control block and, when the block ends, repeats the .meas lines of the deck. The first outgate deck had a .tran card and a `run` in its .control block, so it simulated twice and the second pass printed `skew_ps = failed` because a parameter measure could not be evaluated again (outgate check deck at tt).

The deck now starts the transient with `tran` inside the .control block, has no .tran card, and ends the block with `quit`.
