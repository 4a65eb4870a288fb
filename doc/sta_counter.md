# Timing of the routed counter

OpenSTA times the routed csl_counter of `make block` with the parasitics that OpenRCX extracts in the same run and with the Liberty of each corner. CLK runs at a period of 20 ns and is propagated through the three csl_buf_1. IREF changes 0 ns after the rising CLK edge and RESET_B 0 ns after the falling one at the block's pins, as a reset synchroniser releases it, both with a slew of 0.15 ns, the outputs must be valid 0 ns before the next edge, and each output is loaded by one csl_inv_1 input of its corner. Figures are in ns, from `make sta` at 660cff9, on a tree with uncommitted changes. You write this page again with `python3 block/sta_report.py --out doc/sta_counter.md` after `make sta`.

| Corner | Output load (fF) | Setup slack | Hold slack | Least period | Worst setup path | Worst hold path | Recovery | Removal | Pulse width |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.34 | 5.553 | 2.785 | 14.448 | enable_reg/Q to count3/D | carry_reg/Q to CARRY_B | 9.363 | 7.699 | 7.703 |
| ss | 4.35 | 3.954 | 3.062 | 16.047 | enable_reg/Q to count3/D | carry_reg/Q to CARRY_B | 9.236 | 7.506 | 7.354 |
| ss_cold | 4.19 | 2.790 | 3.362 | 17.211 | enable_reg/Q to count3/D | carry_reg/Q to CARRY_B | 9.307 | 7.290 | 7.318 |
| ff_hot | 4.68 | 7.598 | 2.292 | 12.402 | enable_reg/Q to count3/D | carry_reg/Q to CARRY_B | 9.234 | 8.098 | 7.750 |
| ff_cold | 4.43 | 6.884 | 2.548 | 13.116 | enable_reg/Q to count3/D | carry_reg/Q to CARRY_B | 9.406 | 7.910 | 8.004 |

The worst setup slack is 2.790 ns at ss_cold, the worst hold slack 2.292 ns at ff_hot, and the greatest least period 17.211 ns at ss_cold. The least period is found by bisection to 1 ps, on every setup, hold and pulse width check.

register_buf (block/register_buf.v) is the csl_buf_1 branch of the register bench: a csl_buf_1 that shapes the clock source, a csl_buf_1 that drives both CLK pins, D through a csl_inv_1 into the first flip-flop, its Q into the second's D, and the second's Q into a csl_inv_1. It has no wiring, as the bench has none. D is launched on the falling clock edge, because the bench changes it half a period ahead of each rising one, Q is read 0.5 ns ahead of the next edge at the CLK pins, and both sources have edges of 0.05 ns. Its least period is found in the same way, as the bench finds its own by its wrong bits.

| Least period at ss_cold | OpenSTA (ns) | Register bench, csl_buf_1 (ns) | Ratio | Within 15% |
|---|---|---|---|---|
| register_buf | 6.085 | 4.69 | 1.297 | no |
| csl_counter, routed | 17.211 | 4.69 | 3.670 | no |

The bench's figure is that of `make period` at 61f47b2, to within 0.19 ns.
