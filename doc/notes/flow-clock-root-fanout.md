# flow: fb2 clock root over the fanout limit

The kit's Liberty allows a fanout of 8, on clock nets too. With `CTS_CLUSTER_SIZE = 8` and 100 um
between buffers (`CTS_BUF_DISTANCE`), the tree builder still hung 16 buffers on the fb2 root
(`clkbuf_0_fb2`), the only fanout violation in the final report (`report_check_types -max_fanout`
on 6_final.odb). At 50 um the root gets a level more and no net exceeds 8. The extra clock buffers
add about 1,600 um2 of cell area, and the worst setup slack moved from 0.077 to 0.074 ns at the slow
corner.
