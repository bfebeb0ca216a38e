# flow: lock bit of STATUS read across from fb2

The first timed run missed setup by 3.4 ns on `reg_rdata[7]`, timed from fb2 into the register port's
clk_half output delay. `ctrl_regs` read the `lock` pin into bit 7 of STATUS, and `trock_ctrl` gates
that pin with `ref_loss`, a flop on fb2, without a synchroniser. The other status bits come from
clk_half flops or from the synchronised `ref_lost`.

STATUS now reads `lock_found && !ref_lost`, both on clk_half, so the whole register port is in the
clk_half domain and the SDC needs no exception for it. The bit differs from the pin only in the two
clk_half cycles that `ref_lost` takes to follow `ref_loss`, and clk_half has stopped then anyway. The
logic testbench gave 0 failures in 57 cases with the change, and the flow bench met every row
(`signoff sim signoff/trock.toml flow`: 0 violations, setup +0.044 ns, hold +0.090 ns).
