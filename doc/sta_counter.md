# Timing of the routed counter

OpenSTA times the routed csl_counter of `make block` with the parasitics that OpenRCX extracts in the same run and with the Liberty of each corner. CLK runs at a period of 20 ns and is propagated through the two csl_buf_1. RESET_B and IREF change 0 ns after the CLK edge at the block's pins with a slew of 0.15 ns, the outputs must be valid 0 ns before the next edge, and each output is loaded by one csl_inv_1 input of its corner. Figures are in ns, from `make sta` at 61f47b2, on a tree with uncommitted changes. You write this page again with `python3 block/sta_report.py --out doc/sta_counter.md` after `make sta`.

| Corner | Output load (fF) | Setup slack | Hold slack | Least period | Worst setup path | Worst hold path | Recovery | Removal | Pulse width |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.34 | 6.581 | 3.095 | 13.419 | count0/Q to count3/D | count2/Q to Q[2] | none | none | none |
| ss | 4.35 | 5.090 | 3.404 | 14.910 | count0/Q to count3/D | count2/Q to Q[2] | none | none | none |
| ss_cold | 4.19 | 4.044 | 3.688 | 15.956 | count0/Q to count3/D | count2/Q to Q[2] | none | none | none |
| ff_hot | 4.68 | 8.350 | 2.569 | 11.650 | count0/Q to count3/D | count2/Q to Q[2] | none | none | none |
| ff_cold | 4.43 | 7.868 | 2.812 | 12.132 | count0/Q to count3/D | count2/Q to Q[2] | none | none | none |

The worst setup slack is 4.044 ns at ss_cold, the worst hold slack 2.569 ns at ff_hot, and the greatest least period 15.956 ns at ss_cold. The least period is found by bisection to 1 ps, on every setup, hold and pulse width check.

register_buf (block/register_buf.v) is the csl_buf_1 branch of the register bench: a csl_buf_1 that shapes the clock source, a csl_buf_1 that drives both CLK pins, D through a csl_inv_1 into the first flip-flop, its Q into the second's D, and the second's Q into a csl_inv_1. It has no wiring, as the bench has none. D is launched on the falling clock edge, because the bench changes it half a period ahead of each rising one, Q is read 0.5 ns ahead of the next edge at the CLK pins, and both sources have edges of 0.05 ns. Its least period is found in the same way, as the bench finds its own by its wrong bits.

| Least period at ss_cold | OpenSTA (ns) | Register bench, csl_buf_1 (ns) | Ratio | Within 15% |
|---|---|---|---|---|
| register_buf | 4.993 | 4.69 | 1.065 | yes |
| csl_counter, routed | 15.956 | 4.69 | 3.402 | no |

The bench's figure is that of `make period` at 61f47b2, to within 0.19 ns.
