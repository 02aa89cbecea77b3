# Strobe delayed by the clock tree's latency balancing

The first flow run with the strobe gate met every row, but setup slack fell from 9.18 ns to 1.82 ns and the
logic's power rose from 28.3 uW to 39.4 uW (flow bench, build/sim-flow of 2026-12-23). The tree builder
treated the strobe port as a clock sink and balanced its latency against the registers by inserting ten delay
buffers ahead of the strobe gate. Every buffer delayed the strobe's falling edge, and comp is timed from that
edge, so the comparator's half-period path lost 5.5 ns at the slow corner, and the buffers toggled on every
clock.

Latency balancing is now off in flow/config.mk (`-no_insertion_delay` in CTS_ARGS). The rerun gave 7.69 ns of
setup slack, 0.134 ns of hold slack, no violation and 26.3 uW (build/sim-flow-nodelay of 2026-12-23). Hold
slack is lower than the 0.261 ns before, because the option also removed six balancing buffers on the
registers' branches.
