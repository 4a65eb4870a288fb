# skelvo

skelvo is a library of current steering logic (CSL) cells for IHP SG13G2 and the layout synthesiser that draws them. A CSL stage draws a constant current from VDD whatever its state, so its supply current hardly changes when it switches. Mixed-signal teams place the library's small state machines beside an ADC front end for that reason, from -40 to 125 C.

You write each cell by hand as a transistor netlist (cells/CELL.cdl). The synthesiser, a Magic Tcl script, turns it into a guard-ringed layout on a 5.04 um row (mag/CELL.mag) and Magic writes the abstract (lef/CELL.lef). Every geometric value comes from the kit's rule table or from the row template (tech/template.tcl), so a raised rule moves the layout.

## Getting started

```
make
make test
```

`make` builds the rule table, synthesises every drawn cell into build/mag and build/lef, and writes the site abstract. `make test` runs the unit tests (tcltest, `tests/run_unit.tcl`), runs the stage model tests (`make model`), builds every cell a second time and compares the bytes, runs the inverter chain of the design review (`benches/review/run_chain.sh`) with its own checks, checks that the csl_bias mirror gives an MP_SRC of csl_inv_1 the unit current of IREF within 2% at tt (`benches/bias/run_mirror.sh`), places and routes the block (`make block`), times it in OpenSTA at every corner (`make sta`), characterises the typical corner into build/lib (`make libtt`), compares csl_dffr_1's hold of D in the typical Liberty with a bench (`make holdtime`), runs the sign-off, checks the CSL levels of every corner against it (`make levels`), and ends with the raised-spacing run. Each part prints its wall time. `python3 -m model --corner tt --iunit 4e-6 --diode 0.30,0.13 --input 1.56,0.13 --source 0.8,1.5 --cl 6e-15` extracts the NMOS and PMOS parameters at a corner with ngspice and prints the stage's levels, noise margins and delays from the formulas of the slides (model.evaluate gives the same figures as a dict). The formulas hold in strong inversion, so you should check a sizing near the small end of the range in simulation. `make views` copies the built views over the committed ones in mag/ and lef/, which you do after a change to the synthesiser, the template or a CDL file, because the sign-off compares the committed views with the ones just built.

## Tools

| Tool | Used for | Where it comes from |
|---|---|---|
| Magic 8.3 | synthesiser, extraction, LEF | the machine image (PATH) |
| Netgen | LVS inside the sign-off | the machine image (PATH) |
| KLayout | the kit's DRC deck inside the sign-off | the machine image (PATH) |
| ngspice 45 | benches and the characteriser (char/) | the machine image (PATH) |
| OpenROAD | the block flow | the machine image (PATH) |
| OpenROAD-flow-scripts | the ihp-sg13g2 platform's OpenRCX rules, for the block's parasitics | `$FLOW_HOME` (defaults to /opt/orfs/flow) |
| OpenSTA (sta) | reads the Liberty inside the sign-off, and times the counter (`make sta`) | the machine image (PATH) |
| Yosys | reads the Liberty inside the sign-off; the block's synthesis later | the machine image (PATH) |
| Tcl 8.6 and tcllib | rule table, template, tests | the machine image, or Debian's tcl and tcllib packages |
| Python 3.11 or later with NumPy | stage model, sizing study and their tests (unittest) | the machine image, or Debian's python3 and python3-numpy packages |
| IHP SG13G2 PDK | rules, models, Magic technology | `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk) |
| Icarus Verilog | the Verilog models inside the sign-off's logic check | the machine image (PATH) |
| signoff | the project's sign-off | the machine image (PATH) |

.ci/run installs Debian's tcl, tcllib, iverilog, python3 and python3-numpy packages when the image lacks them, and stops with a message naming any other tool that is missing. ngspice needs `PDK=ihp-sg13g2`, which the Makefile and .ci/run export.

## Sign-off

`signoff run signoff/csl.toml` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. signoff/csl.limits.toml holds the specification's part (kit, corners with the unit current, and the specification rows). It is locked, and the project keeps an equal copy of the shared one. signoff/csl.levels.toml adds the CSL levels to each corner, and signoff/csl.toml holds the cells, paths, benches, the Liberty of each corner and the specification rows added since the last lock. Every item that is not met yet, including every cell, bench and fault of the plan that is not built, stands in signoff/pending with its reason, and CI prints that list. While the list holds a row, the verdict is SIGNOFF OPEN and no release is cut.

The stage rows run on the extracted csl_bias and csl_inv_1 at five corners: tt (1.2 V, 27 C), ss (1.08 V, 125 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 125 C) and ff_cold (1.32 V, -40 C). Each bench feeds csl_bias from an ideal IREF at the unit current, the iunit param of every corner in signoff/csl.limits.toml (8 uA).

| Bench | Prints | Rows |
|---|---|---|
| benches/levels.sp | VOH and VOL of a stage driven by a like stage and loading one, and VIL, VIH, VTH, NM_L and NM_H from the transfer curve of a stage that loads a like stage | vol, swing, nm_h, nm_l (and the 0.05 V targets) |
| benches/headroom.sp | the VDD current of a csl_inv_1 on its own supply with Y forced to VOL and to VOH + 50 mV, and their ratio | headroom |
| benches/delay.sp | tpHL and tpLH of the third stage of a chain at half its swing, and its node capacitance from an AC run | stage_delay_hl, stage_delay_lh (ss_cold) |
| benches/fanout.sp | the same delays with every stage loaded by four | fanout_delay_hl, fanout_delay_lh (ss_cold, stretch) |
| benches/drive.sp | tpHL and tpLH of csl_inv_2 driven by csl_inv_1 into four csl_inv_1, and the rising and falling delays of csl_buf_1 driven by csl_inv_1 into four and eight csl_inv_1 and into the CLK pins of two csl_dffr_1. Each driving csl_inv_1 takes its input from one shaping csl_inv_1, which a rail-to-rail step of 50 ps drives and which loads all four drivers | inv2_fanout_delay_hl, inv2_fanout_delay_lh (ss_cold); buf_fanout8_delay_rise and _fall, buf_clock_delay_rise and _fall (ss_cold, stretch) |

The unity-gain points are where the slope of the transfer curve is -1, and NM_L = VIL - VOL and NM_H = VOH - VIH. The fan-out rows of csl_inv_1 are stretch rows, which are printed but gate nothing, because the unit stage misses them (plan:review:fanout_delay). A block drives such loads with csl_inv_2, whose rows bind at 1.0 ns. Each delay is taken between the crossings of half the swing of the input and of the output.

Six more benches judge csl_bias, csl_tap, csl_tie and the flip-flops at the same five corners.

| Bench | Prints | Rows |
|---|---|---|
| benches/bias.sp | the VDD current of a csl_inv_1 on its own supply over IREF, with its output at VOL (k_low) and at VOH (k_high), and the time after a 100 ns power-up ramp of VDD and IREF until VBP stays within 1 mV of its level, with 64 stages and one csl_tap on VBP | bias_copy_low, bias_copy_high (0.9 to 1.1, and 0.97 to 1.03 as stretch rows), bias_settle (at most 500 ns) |
| benches/tap.sp | the VBP to VDD capacitance of the extracted csl_tap at the working VBP, from an AC run at 100 MHz, and that of the CDL's MP_CAP alone | tap_cap (at least 8.5 fF), tap_device_ratio (0.95 to 1.05) |
| benches/tie.sp | HI and LO of csl_tie, each loading one csl_inv_1, beside VOH and VOL of a stage driven by a like stage, and their margins to VIH and VIL of the stage they drive | tie_hi, tie_lo (at most 5 mV short of VOH and VOL), tie_nm_h, tie_nm_l (above 0 V) |
| benches/register.sp | two csl_dffr_1 as a shift register with both CLK pins on one clock driver, D1 from a fixed 7-bit LFSR pattern through a csl_inv_1 and Q2 into a csl_inv_1, over 40 checked cycles: the wrong bits of Q2 with csl_inv_1 as the driver at 100 MHz and with csl_buf_1 at 200 MHz, and the greatest clock to Q of the first flip-flop, Q rising and Q falling, between half-swing crossings of its CLK pin and Q (benches/register.py); two more registers of csl_dffs_1 and csl_edff_1 at 100 MHz, each on a csl_inv_1 of its own | register_100mhz (0 wrong bits), register_200mhz (0, stretch), clock_to_q_rise and clock_to_q_fall (at most 2.0 ns at ss_cold, stretch), register_dffs_100mhz and register_edff_100mhz (0 wrong bits) |
| benches/hold.sp | whether csl_dffr_1, csl_dffs_1 and csl_edff_1 hold Q = 1 and Q = 0 across three falling CLK edges with 20 fF more on its CKB node (10 fF for each of its unit currents), with Q alone and with Q into eight csl_inv_1, while D is the complement of Q from 7 ns before each falling edge to 7 ns after it at its sources, and must stand beyond VIH or VIL from 1 ns before the edge; csl_dffs_1 and csl_edff_1 in the same four places. Each D line drives six D pins, whose edge takes about 4 ns at ss, 1.08 V, -40 C. With the sources 5 ns ahead, mismatch sample 26 at that corner had D at 0.5489 V, 1.1 mV under VIH, still rising at the read, and Q held; the 82-site csl_edff_1 had slowed that edge by 3.3 mV there. With 7 ns the least D high over the 30 samples is 0.6227 V | hold_q1, hold_q0, hold_dffs_q1, hold_dffs_q0, hold_edff_q1, hold_edff_q0 |
| benches/removal.sp, run by benches/removal.py | whether csl_dffr_1 stays cleared and csl_dffs_1 stays set to the end of a 50 ns run with RESET_B or SET_B released the corner's Liberty removal after the CLK edge at 30 ns, at its table point of 0.15 ns on CLK and on the pin. CLK is high from 10 to 18 ns while the pin is low, as a clock that runs through the reset gives, D is at the level that the edge would load, Q is at 4.3 fF, and each flip-flop has a csl_bias of its own on an ideal IREF. It also prints each removal and M's farthest move from its cleared level after the edge, as a share of the swing | removal_dffr_held, removal_dffs_held |

The hold bench drives every pin through two csl_inv_1 from a rail source, and each flip-flop's CLK from its own csl_inv_1, so every edge has the shape it has in a block. A figure is 1 only when Q stays beyond the receiving stage's unity-gain point (VIH for Q = 1, VIL for Q = 0) over the whole run and D was at the complement of Q at the first and the last falling edge, which shows that the race of the second review was run. The planted fault dffr_no_slave_consensus removes the slave's consensus legs (M & Q) from the CDL, and the sign-off's faults check confirms that hold_q1 then fails. The extra load on CKB widens the gap after CLK falls, in which only M & Q holds the slave. On a clock inverter of two unit currents a load widens that gap half as much as on one of one unit current, so the bench loads CKB with 20 fF, 10 fF for each unit current as it had on the unit clock inverter. In `signoff sim signoff/csl.toml hold --at ckb_load=10f,20f,30f` at eca32b7, the flip-flop holds at every corner and every load, and the faulted copy fails hold_q1 at ss, 1.08 V, -40 C and at ff, 1.32 V, -40 C with 20 fF, and at no corner with 10 fF. The rows hold_q1_mismatch and hold_q0_mismatch run the bench on 30 mismatch samples at ss, 1.08 V, -40 C, and every sample must hold.

benches/removal.py runs as a command of the sign-off on the netlists that it extracts. It reads the removal of RESET_B and SET_B from lib/skelvo_csl_CORNER.lib, and it exits with an error when the table or its point of 0.15 ns is missing, the run fails, or the trace does not show the CLK pulse, the tested edge and one release. At each flip-flop's table value M moved 18.3 to 19.9% of the swing over the five corners (`signoff sim signoff/csl.toml removal` at the commit that judged removal on the master's M), just inside the characteriser's 20% in a run of other timing. tests/test_removal.py checks the table point on a case of unequal values, Q 1 mV either side of its half swing for a clear and a set, M's excursion against hand values and these refusals.

`make holdtime` measures the hold of csl_dffr_1's D in a bench of the hold bench's form and compares it with the typical Liberty. In benches/hold_time.sp one flip-flop has D and RESET_B each driven through two csl_inv_1 from a rail source, CLK through a csl_inv_1 of its own behind a like stage, and Q into one csl_inv_1. D rising after the CLK edge is tested with Q going from 1 to 0, and D falling with Q going from 0 to 1, the cases of the Liberty's rise_constraint and fall_constraint. benches/hold_time.py first runs each case with D's edge 6 ns after CLK's, which gives the bench's own clock to Q and the delays of the two stages in front of each pin. It then bisects the time from CLK's half swing to D's at the pins to 10 ps with the characteriser's criterion (Liberty), in at most 24 runs a case. The Liberty's hold table is interpolated bilinearly at the CLK and D slews of the least passing run, and a slew outside the table's index is refused. A bench hold agrees when it lies within max(50 ps, 15%) of the Liberty's value. The script exits with 1 on a miss that signoff/pending does not list under plan:liberty:hold_time, and also when that row stands while both edges agree, and with 2 when it cannot judge: a missing or garbled Liberty, log or trace, a failed ngspice run, a bisection that does not close, or a Liberty characterised on another netlist of csl_dffr_1. tests/test_hold_time.py checks the interpolation against a hand value, the bar, the table of each D edge and these refusals.

| D edge | CLK slew (ns) | D slew (ns) | Bench clock to Q (ns) | Liberty (ns) | Bench (ns) | Straight ramps at the bench's slews (ns) |
|---|---|---|---|---|---|---|
| rising, Q from 1 to 0 | 0.733 | 0.690 | 2.548 | -0.252 | -0.285 | -0.242 |
| falling, Q from 0 to 1 | 0.789 | 0.297 | 1.441 | -0.457 | -0.269 | -0.406 |

These are the figures of `make holdtime` on the Liberty of the commit that added the recovery, removal and pulse width tables, and the bench's own figures are those of 61f47b2, which they equal. Its 24 ngspice runs took 1.4 to 1.8 core-minutes in three runs, and the target took 44 to 61 s of wall time on two cores. D rising agrees, and D falling misses by 0.19 ns against a bar of 0.069 ns (plan:liberty:hold_time), so the Liberty lets D fall earlier after the edge than a block's own edges allow. The last column comes from a copy of the characteriser's straight-ramp deck at 61f47b2, run at the bench's slews by scratch scripts that are not in the repository. At 0.15 ns on both pins the copy gave the Liberty's values within 10 ps, so about 60 ps of the miss is the bilinear interpolation of the two-point table. The rest is the shape of the edges. A CSL output rises slowly near VOH, and the bench's CLK takes 0.51 ns from 50 to 80% of its swing where a straight ramp of the same slew takes 0.40 ns, so CKB falls and CK rises later, and D must stay 0.12 ns longer. With CLK from its stages and D from a straight ramp the hold of D falling is -0.287 ns, and with the reverse -0.386 ns. The criterion is not the cause, because the failing runs of D falling store the wrong bit rather than a late Q, and moving D's earlier edge from 25 to 20 ns moved the result by 9 ps, within the bisection's 10 ps.

### Bias start

An ideal current source into the diode of csl_bias has a second DC solution far above the supply, and Newton's method can land on it. At ss, 1.08 V, -40 C, 13 of the 200 mismatch samples of the levels bench put the IREF node near 1e11 V and VBP at 1.9 V, above the 1.08 V supply, with every stage output under 0.19 V (`signoff sim signoff/csl.toml levels --corner ss_cold --samples 200` at 8e461c0). Every bench, the logic fixture and the characteriser therefore start the operating point with `.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}`. A nodeset only seeds the first Newton iteration and adds no element, so the judged circuit is unchanged, whereas ramping the supplies from zero would only serve transient runs and not the DC sweeps of the levels, headroom and tie benches. With the start, all 200 samples of that run reach the true point.

Every bench that biases from csl_bias also prints `bias_ok`, which is 1 only when VBP lies between 0 V and its supply and the IREF node sits below the supply at the operating point, and a row of signoff/csl.toml binds it to 1 for each bench (`levels_bias_ok` and so on). `levels_bias_ok_mismatch` runs the levels bench's 200 samples at tt, ss_cold and ff_cold, and `hold_bias_ok_mismatch` the hold bench's 30 samples at ss_cold. tests/test_bias_start.py runs each bench's guard on ideal sources 1 mV either side of each bound and at the false root, and runs the case tests/cases/bias_start: the hold bench with a second VBP capacitor (W 0.8 um, L 1.06 um) at each flip-flop, over 200 samples at ss_cold. Without the start, sample 83 of that case landed at 3.2e11 V on IREF and 1.91 V on VBP.

## Switching noise

benches/ripple.sp clocks csl_dffr_1 and the kit's sg13g2_dfrbp_1 at 100 MHz with D toggling every cycle, both extracted and each on a VDD source of its own. Each flip-flop's CLK, D and RESET_B come from cells of its own family on a separate supply (two csl_inv_1 stages, or one sg13g2_buf_1), and its Q drives one inverter of its family. The CSL drivers take VBP from a csl_bias of their own, because the charge that their edges couple into a shared VBP would show up in the network's supply as the flip-flop's ripple. csl_dffr_1 is biased through the VBP network of a block row on a third supply: what block/csl_counter.v places beside its four csl_dffr_1, less the one under test, which is one csl_bias, 111 csl_tap (the tap columns and the fillers of four sites), 54 csl_fill and 72 quiet unit currents (its 16 csl_nand2_1, 2 csl_inv_1, csl_inv_2, three csl_buf_1, csl_tie, the other three csl_dffr_1, csl_dffs_1 and csl_edff_1), drawn as csl_inv_1 with their inputs low. `make block` checks these counts against the routed block and fails when they differ. The charge that the flip-flop couples into VBP turns into current in every source and capacitor on VBP, so the network's supply carries part of the flip-flop's ripple, and the bench reports the flip-flop's own supply alone and summed with the network's.

benches/ripple.py reads the currents and nodes that the deck writes on an even 10 ps grid and prints, over ten cycles from 100 ns, the peak to peak, mean and RMS about the mean of each supply current, the peak to peak after a 1 ns moving average, VBP's peak to peak, and the count of wrong Q values from 20 ns on. A Q is wrong when it is not the D of the clock edge that starts its cycle, read 0.5 ns before the next edge against the CSL levels (csl_vil and csl_vih) or within 10% of a rail for the kit's cell. tests/test_ripple.py checks every figure against a hand calculation on known traces and refuses a missing, empty or garbled trace.

| Row | Figure | Limit |
|---|---|---|
| ripple_csl_function | wrong Q values of csl_dffr_1 | 0 |
| ripple_kit_function | wrong Q values of sg13g2_dfrbp_1 | 0 |
| ripple_vs_kit (stretch) | summed CSL peak to peak over the kit's, % | at most 1 |
| ripple_vs_own_mean (stretch) | summed CSL peak to peak over csl_dffr_1's own mean, % | at most 3 |

| Corner | sg13g2_dfrbp_1 p-p / mean (uA) | csl_dffr_1 p-p / mean (uA) | With its network p-p / mean (uA) | With its network, 1 ns average p-p (uA) | VBP p-p (mV) | Summed over kit (%) | Summed over own mean (%) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 240.3 / 4.70 | 2.04 / 63.7 | 6.82 / 648 | 3.66 | 0.72 | 2.84 | 10.7 |
| ss, 1.08 V, 125 C | 137.1 / 4.20 | 2.11 / 59.2 | 5.97 / 600 | 3.80 | 0.80 | 4.36 | 10.1 |
| ss, 1.08 V, -40 C | 142.5 / 4.19 | 2.67 / 60.1 | 8.26 / 608 | 4.78 | 0.83 | 5.79 | 13.7 |
| ff, 1.32 V, 125 C | 357.1 / 5.59 | 1.55 / 66.4 | 4.90 / 677 | 2.60 | 0.61 | 1.37 | 7.4 |
| ff, 1.32 V, -40 C | 386.1 / 5.25 | 1.92 / 67.5 | 7.04 / 687 | 3.33 | 0.63 | 1.82 | 10.4 |

These are the figures of `signoff sim signoff/csl.toml ripple` on the network of the counter with its enable and carry registers on seven rows (111 csl_tap, 54 csl_fill, 72 quiet unit currents; the commit that placed csl_dffs_1 and csl_edff_1 in the block), and they are those of one flip-flop in an idle row. With the six-row counter of csl_dffr_1 alone (116 csl_tap, 38 csl_fill, 52 quiet unit currents) the summed figures over the kit's were 2.78, 4.29, 5.64, 1.35 and 1.78% in the order of the table: the network's 20 more unit currents add about 150 uA to its mean and little to the peak to peak. Both flip-flops load every D at every corner, the 50 MHz tail included, and both stretch rows are missed. Before that change, at eca32b7 with 18 taps and 426 fillers, the summed figures were 12.18, 10.76, 15.58, 8.20 and 12.38 uA at the five corners in the order of the table (5.07, 7.85, 10.93, 2.30 and 3.21% of the kit's), with VBP moving 2.89 to 4.10 mV. At the commit that put a VBP capacitor into csl_dffr_1 (2bd80e8), with one unit clock inverter, a network of 33 quiet stages and 576 fillers and the 38 fF capacitor, the flip-flop's own peak to peak was 1.88, 1.78, 2.65, 1.37 and 1.92 uA at the five corners in the order of the table, the summed 7.36, 6.28, 9.17, 5.26 and 7.69 uA, and the summed over the kit's 3.06, 4.58, 6.43, 1.47 and 1.99 %. The clock path of two unit currents in CKB and a unit CK stage (Clock rate) raised the summed ripple by 56 to 71 % over the five corners. With the network of 2bd80e8, the cells of eca32b7 gave 15.35 uA summed and 10.77 % of the kit's at ss, 1.08 V, -40 C, so the larger network added little. The kit's figure moves by about 3% with the time step (N5 of doc/design_review.rst), so ripple_vs_kit is good to about 3%.

The capacitor that csl_dffr_1 held at 2bd80e8 beside its clock inverter (MP_DCAP0, W 0.8 um, L 4 um, 38 fF) changed little. Before it, at the same bench, the summed ripple was 7.32, 6.24, 9.12, 5.23 and 7.65 uA at the five corners in the order of the table, the flip-flop's own 1.82, 1.71, 2.54, 1.32 and 1.87 uA, and VBP moved 3.34, 3.56, 3.87, 2.71 and 2.96 mV. A capacitor from VBP to VDD at the flip-flop turns the charge that its edges couple into VBP into current in its own supply instead of the network's, so it moves ripple from one supply to the other rather than removing it.

Two variants of the deck, run with `signoff sim` and not committed, set beside the bench as it stood at 7409fe9, before the 50 MHz tail and the capacitor, show where the summed ripple comes from at tt and at ss, 1.08 V, -40 C. The last row is the bench as it stood at f474e05.

| Run | csl_dffr_1 p-p (uA) | Summed p-p (uA) | Summed, 1 ns average p-p (uA) |
|---|---|---|---|
| csl_dffr_1 on an ideal VBP source, drivers on their own bias | 1.25, 1.75 | 1.25, 1.75 | 0.98, 1.26 |
| the bench at 7409fe9 | 1.83, 2.55 | 7.35, 9.16 | 5.47, 7.04 |
| the drivers on the flip-flop's VBP network | 3.56, 4.76 | 25.3, 34.2 | 5.33, 6.70 |

On an ideal VBP the flip-flop's own supply moves by about 1 uA, most of which survives the 1 ns average, so it is the sources' output resistance as the outputs swing, and the rest, a few tenths of a uA, is the drain-bulk charge of fast edges. The charge that the flip-flop couples into its VBP network adds about 6 uA to the summed supply, because every source and capacitor on VBP turns the few mV of VBP motion into current. Drivers that share the network's VBP add 18 to 25 uA more in narrow spikes, which the 1 ns average removes, so a block's neighbours on one VBP will dominate any one flip-flop's unfiltered figure.

### Block supply current

benches/block_ripple.sp meters the whole routed counter beside the same logic in kit cells, each block on one VDD of its own. `make block` writes it with block/block_spice.py from the DEF of the routed block: every csl instance on its nets in its CDL port order (taps and fillers as one line each), and the same instances mapped to sg13g2_inv_1, sg13g2_inv_2, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_dfrbp_1, sg13g2_sdfbbp_1 (for csl_dffs_1, scan and reset tied off), sg13g2_mux2_1 into sg13g2_dfrbp_1 (for csl_edff_1, reset tied off) and sg13g2_tiehi. The cells are the extracted ones, but the block's own wiring is left out, because the netlister reads the DEF alone. The SPEF of `make block` holds the signal wiring for OpenSTA, but not VBP's, which is a special net. The sign-off's rebuilt check compares the committed deck with the one just written. Both blocks count from reset at 100 MHz at tt and ff and at 50 MHz at both ss corners, where the csl carry chain takes about 10 ns at -40 C, and their CLK, RESET_B and Q loads come from cells of their own family on separate supplies. benches/block_ripple.py checks every count, and over one whole count cycle of 16 clock periods after 8 periods of settling it prints each block's mean, peak to peak, RMS about the mean, peak to peak after a 1 ns moving average, the line at the clock frequency, the largest line up to 1 GHz, and VBP's peak to peak. tests/test_block_ripple.py checks the figures against a square wave's 2A/pi line and refuses short, missing and garbled traces.

| Row | Figure | Limit |
|---|---|---|
| block_csl_count, block_kit_count | wrong counts of each counter over 25 clock cycles | 0 |
| block_line_vs_kit (stretch) | csl line at the clock frequency over the kit's, % | at most 10 |
| block_pp_vs_kit (stretch) | csl peak to peak over the kit's, % | at most 3 |

A run takes 6.5 core-minutes at tt and 13 to 20 at the 50 MHz corners, so the rows run at tt in the sign-off, and `make corners` runs the bench at every corner. doc/vbp_study.md measures what holds VBP still. Two levers are built: the planner keeps each cell's clock nets off the Metal2 tracks beside VBP, which took csl_dffr_1's CKB to VBP wiring from 6.9 to 1.4 fF, and the block flow fills every gap of four sites with csl_tap, whose MP_CAP decouples VBP. With both, `signoff sim signoff/csl.toml block_ripple` gave at tt a line of 1.79 uA at 100 MHz, 12.2% of the kit counter's 14.6 uA, where it was 13.37 uA (91.6%), and a peak to peak of 19.3 uA, 2.45% of the kit's 787 uA, where it was 48.0 uA. The counter with its enable register (csl_dffs_1) and carry register (csl_edff_1), each beside its kit cells (sg13g2_sdfbbp_1 with scan and reset off; sg13g2_mux2_1 into sg13g2_dfrbp_1), gives at tt a line of 3.34 uA, 22.7% of the kit counter's 14.7 uA, and a peak to peak of 31.0 uA, 2.77% of the kit's 1118 uA (`signoff sim signoff/csl.toml block_ripple --corner tt`, on the tree of the commit that placed them). At ss, 1.08 V, -40 C and 50 MHz the line is 1.91 uA (30% of the kit counter's 6.3 uA), where it was 16.73 uA, and the peak to peak 22.0 uA (4.8% of 462 uA).

### VBP capacitance

`signoff sim signoff/csl.toml vbp_cap` prints the VBP to VDD capacitance of every drawn cell from its extracted netlist, from an AC run at 100 MHz with VBP held at its working level and the cell's own supply carrying the AC. The stage cells hold their outputs high, where MP_SRC sits at its least VSD. No row reads the bench, so the sign-off does not run it.

| Cell | tt (fF) | ss, 125 C (fF) | ss, -40 C (fF) | ff, 125 C (fF) | ff, -40 C (fF) |
|---|---|---|---|---|---|
| csl_inv_1 | 21.0 | 20.5 | 20.9 | 21.3 | 21.9 |
| csl_nand2_1 | 21.0 | 20.5 | 20.9 | 21.3 | 21.9 |
| csl_dffr_1 | 188.7 | 182.6 | 187.4 | 191.1 | 196.6 |
| csl_bias | 15.2 | 14.7 | 15.0 | 15.5 | 15.8 |
| csl_tap | 9.53 | 9.11 | 9.41 | 9.62 | 9.95 |
| csl_fill | 0.011 | 0.011 | 0.011 | 0.011 | 0.011 |
| csl_inv_2 | 42.0 | 40.8 | 41.7 | 42.5 | 43.7 |
| csl_buf_1 | 62.5 | 60.6 | 62.0 | 63.3 | 65.1 |
| csl_tie | 41.5 | 40.1 | 41.1 | 42.0 | 43.2 |

These are the figures at the commit that put a VBP capacitor into csl_dffr_1 (2bd80e8), for the last three cells at the commit that drew them (48d4faf), and for csl_dffr_1 at the commit that gave it its present clock path (eca32b7). csl_dffr_1 had 128.1 fF at tt with no capacitor and one unit clock inverter, and 166.4 fF with the 38 fF capacitor that its earlier clock path left room for. Nearly all of a stage's part is its MP_SRC gate. csl_fill holds no capacitor, so the block flow fills every gap of four sites with csl_tap instead. Since the clock nets left the tracks beside VBP, csl_dffr_1's capacitor is 0.94 um long instead of 1.955 um, about 9 fF less.

## Function

Every drawn cell has a Verilog model, verilog/CELL.v, written in the form of the kit's own models: a module with the signal pins, the function (gate primitives, and an always block for the flip-flop), and a specify block with one path for each timing arc. csl_dffr_1 is a rising-edge flip-flop that clears while RESET_B is low. Each path carries the delays of the middle point of its tables in the typical Liberty, which `make lib` writes with `python3 -m char.verilog`. csl_dffr_1's model also has $setuphold for D rising and falling, $recrem for RESET_B and $width for CLK high, CLK low and RESET_B low, each the largest value of its table in the typical Liberty, so a simulation with timing checks flags every violation that any table point would. csl_bias, csl_tap and csl_fill have no function, and their modules have no logic.

signoff's logic check simulates each extracted cell through every input vector and state and compares its outputs with the model. A CSL input is never driven to a rail and a CSL output never reaches one, so each corner of signoff/csl.limits.toml carries the CSL levels as params, and the `levels` key of signoff/csl.toml names them for every pin. Inputs are driven between csl_vol and csl_voh, the VOL and VOH of a stage driven by a like stage. A low output must stay under csl_vil and a high one over csl_vih, the unity-gain points of the stage that would receive it. The fixture feeds csl_bias from an ideal IREF at the unit current for VBP, and the `bias` key ties GND and SUB to 0 V.

| Corner | csl_vol (V) | csl_voh (V) | csl_vil (V) | csl_vih (V) |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.022 | 0.568 | 0.348 | 0.467 |
| ss, 1.08 V, 125 C | 0.025 | 0.601 | 0.327 | 0.469 |
| ss, 1.08 V, -40 C | 0.017 | 0.653 | 0.440 | 0.550 |
| ff, 1.32 V, 125 C | 0.030 | 0.475 | 0.229 | 0.363 |
| ff, 1.32 V, -40 C | 0.022 | 0.526 | 0.342 | 0.447 |

The params are written into signoff/csl.levels.toml by `python3 benches/levels_params.py write` from the levels bench of the last sign-off, and the table gives them as b5c3b47 wrote them for the 8 uA stage. The file says that it is generated, and the script rewrites it whole. VIL is rounded down and VIH up to the mV, so an output is judged no more loosely than the bench's own threshold. `make test` runs `python3 benches/levels_params.py check` after the sign-off, which fails when a param differs from the bench by more than 5 mV, or when a corner of the limits has no levels, so after a change to the stage you write the file again and commit it.

csl_bias and csl_tap have no logic, so signoff/csl.toml gives each a bench that stands in for the logic check: benches/bias.sp and benches/tap.sp, whose rows must pass. csl_fill has no output and nothing to simulate.

The logic check runs at all five corners in every sign-off, so the tt and ss corners of the plan are covered along with ss_cold, ff_hot and ff_cold. `make corners` runs the logic and spec checks alone with every item printed, which is quicker when you only changed a cell or a bench.

## Liberty

lib/skelvo_csl_CORNER.lib holds the Liberty of each of the five corners, written by the characteriser in char/ from ngspice runs on the netlists that `signoff extract` writes. `make lib` characterises every drawn cell at all five corners into lib/ and then writes the specify delays of the Verilog models from the typical Liberty (`python3 -m char.verilog lib/skelvo_csl_tt.lib`, the middle point of each table). You run it and commit the files after any change to a cell, because `make test` characterises the typical corner again into build/lib (`make libtt`) and the sign-off's rebuilt check compares it with lib/skelvo_csl_tt.lib within 1% or 0.5 ps.

Each cell is simulated with csl_bias on an ideal IREF at the corner's unit current feeding VBP, so every figure holds for that IREF. Every input is a straight ramp between the corner's csl_vol and csl_voh. Delays are taken at 50% and slews from 20 to 80% of that swing at the input, and of the swing that the output settles to at the output, which is within a few mV of the same levels. signoff's arcs check reads the Liberty's 50, 20 and 80% as shares of those swings, and a header comment in each file says so. The tables are 5 input slews (0.05, 0.15, 0.5, 1.5 and 4 ns, from the fastest falling edge to the slowest rising one at ss_cold) by 5 loads of one to sixteen unit inputs (4.3 fF, csl_inv_1's pin A at tt, to 68.8 fF). One ngspice process sweeps each table with `alterparam`, both edges in one run, and the jobs of all corners run in parallel, one thread each.

A CSL stage draws its unit current in every state, so the leakage figures of each cell are its own stages' supply current times VDD, metered on the cell's supply apart from the fixture's. The internal energy of an output edge is what it draws from VDD beyond that static power, less half of the load's C VDD squared. A power tool adds that half for every edge of a net, while a CSL output is charged by its steered source current, so a rise and a fall together come to about -C VDD squared and the tool's total comes out right. csl_dffr_1 is in every Liberty with its function (an `ff` group cleared by RESET_B), its pin capacitances, clock to Q tables for Q rising and falling and a RESET_B to Q (clear) table, each by the slew of CLK or RESET_B and the load on Q. One ngspice process sweeps the 25 points, and in each point Q rises at one CLK edge, falls at the next, rises again and is cleared by RESET_B, with D changing 6 ns after each falling CLK edge. csl_dffs_1 has a preset table in place of the clear one, SET_B falling to Q rising, and its sequence starts set, so Q falls at the first CLK edge, rises at the second, falls at the third and is set again. csl_edff_1 has no clear or preset, so a short CLK pulse with D low gives Q its first level, and DE is held high through its clock to Q tables. Its Liberty also has setup and hold of DE, rising and falling: DE rising must come a setup ahead of the edge for Q to take a D of the other level, and must stay low for a hold after it for Q to keep its level, and DE falling the reverse. Each DE case runs twice, once with Q low and D high and once with Q high and D low, and the table holds the larger of the two at each point, as a CLK pulse width holds the wider of its two Q edges. The constraints of every flip-flop are found by bisection on the time between the half swings of the two pins, with each bracket seeded from its table neighbour and closed to 2 ps or 5%, the sign-off's bar for a figure. Setup and hold of D (for D rising and falling) and recovery and removal of RESET_B's rising edge against CLK are tables by the CLK slew and the constrained pin's slew at 0.15 and 1.5 ns. The least CLK high, CLK low and RESET_B low pulse widths are tables by that pin's slew, and a CLK pulse width is the wider of the Q rising and Q falling runs. Every constraint is taken with Q at the smallest load of the tables (4.3 fF), where the sign-off's arcs check simulates it. A Liberty pulse width has no load index, and the slave holds Q through Q itself, so a heavily loaded Q needs a longer CLK high phase. With Q at 68.8 fF the CLK high pulse came to 2.375 ns at tt and 3.5 ns at ss, 1.08 V, -40 C (0.15 ns slew, a run of `make lib` on the tree before the commit that added these tables), against 1.094 ns at both corners with Q at 4.3 fF, and the sign-off's check found the cell still working 30% short of the 68.8 fF figures at 4.3 fF (plan:review:pulse_width_load). A value passes when Q starts at its old level, ends at the level that the case expects, and crosses its half swing no later than the clock to Q table's value plus 10% after the edge (the clear table's for the RESET_B pulse). A D or RESET_B that arrives late enough to slow Q by more than that counts as too late, because a block's timing would see the slower Q, not a stored bit. The criterion makes the setup longer than a count of wrong bits would, which the period comparison of Block timing shows. Removal runs twice, once with CLK low until the edge and once with a CLK pulse while RESET_B (SET_B) is still low, as a clock that runs through the reset gives. A release passes when in both runs Q stays on the cleared side of its half swing through the CLK edge and the master's M stays within 20% of the swing from its cleared level, short of where the library's slew measure starts an edge. A pin released earlier can leave M to resolve late, on a side that the clock's history decides, so Q alone would put the table on that point. Every cell group records the SHA-256 of the extracted netlist it was characterised on, and tests/test_char.py compares it with a fresh `signoff extract` at every corner and fails on a copy with one capacitor changed.

`make lib` printed 6.7 and 7.8 core-minutes of ngspice for the five corners in two runs on this machine, and 1.6 for the typical corner alone, at the commit that added the characteriser. With csl_dffr_1's clock to Q, clear, setup and hold tables it printed 29.8 for the five corners and 5.7 for the typical one. With the recovery, removal and pulse width tables it prints 68.5 core-minutes for the five corners on eight workers, where two jobs share each physical core, and 75.1 on four workers before the constraint runs were shortened from 32 to 24 ns. With csl_dffs_1 and csl_edff_1, and removal run with and without a CLK pulse during the reset, it printed 110.3 core-minutes on seven workers and took 16.8 minutes of wall time on an otherwise idle machine of eight cores, at the commit that judged removal on the master's M. That is over the plan's budget of 60 (plan:ci:characterisation_time). Each flip-flop runs about 300 to 470 constraint simulations a corner, of 2 to 3 s each, and the 2 ps bar makes the tables of near-zero values (hold and removal) the longest. lctime and CharLib from PyPI were read and not used, because both characterise CMOS cells with inputs driven between the supply rails and lctime recognises a cell's function from its pull-up and pull-down networks, whereas a CSL input must swing between csl_vol and csl_voh with a csl_bias fixture and a CSL stage has a current source and a diode where the pull-up network would be. liberty-parser is not used either, because the project only reads back the few tables of its own files and the kit's, which char/verilog.py and char/kit.py do with a brace matcher that tests/test_char.py covers.

`python3 -m char.kit` prints each cell's delay at 0.5 ns input slew and 17.2 fF load and its static power beside the kit's nearest cell, from both Liberty files, at tt, ss and ff_cold, the corners that the kit ships. At tt csl_inv_1 rises in 0.608 ns and falls in 0.463 ns against 0.203 and 0.197 ns for sg13g2_inv_1, and draws 9.54 uW in every state against the kit cell's 0.063 nW of leakage.

### Flip-flop beside the kit

`python3 -m char.kit` also prints csl_dffr_1's clock to Q, constraints and least pulse widths beside sg13g2_dfrbp_1's, with 0.15 ns on CLK, D and RESET_B and 17.2 fF on Q. A pair gives Q rising and falling for clock to Q, D rising and falling for setup and hold, and the high and low phase for CLK. The kit ships no slow corner at -40 C, so ss, 1.08 V, -40 C stands beside the kit's slow corner at 1.08 V and 125 C. These figures are from the Liberty files of the commit that judged removal on the master's M.

At tt, 1.2 V, 27 C beside the kit's typical corner (1.2 V, 25 C):

| Figure | csl_dffr_1 (ns) | sg13g2_dfrbp_1 (ns) |
|---|---|---|
| clock to Q | 1.593 / 2.284 | 0.288 / 0.265 |
| setup of D | 2.219 / 1.562 | 0.135 / 0.129 |
| hold of D | -0.242 / -0.781 | -0.077 / -0.047 |
| recovery of RESET_B | 1.844 | 0.141 |
| removal of RESET_B | 1.000 | -0.125 |
| least CLK high and low | 1.094 / 3.000 | 0.307 / 0.321 |
| least RESET_B low | 1.938 | 0.307 |

At ss, 1.08 V, -40 C beside the kit's slow corner (1.08 V, 125 C):

| Figure | csl_dffr_1 (ns) | sg13g2_dfrbp_1 (ns) |
|---|---|---|
| clock to Q | 1.896 / 2.574 | 0.427 / 0.398 |
| setup of D | 2.594 / 1.797 | 0.216 / 0.197 |
| hold of D | -0.371 / -0.898 | -0.120 / -0.061 |
| recovery of RESET_B | 2.219 | 0.227 |
| removal of RESET_B | 1.141 | -0.198 |
| least CLK high and low | 1.062 / 3.625 | 0.354 / 0.383 |
| least RESET_B low | 2.125 | 0.350 |

csl_dffr_1's setup, recovery and pulse widths are 3 to 16 times the kit's, because each is taken where Q is still no more than 10% late and a CSL stage moves its output with one unit current. Its hold of D is negative and lies below the kit's, so D may change earlier after the edge. Its removal is positive where the kit's is negative, because after the CLK edge the master's MB takes about a nanosecond to rise far enough to hold M low, and until then only the reset inverter holds it. Every constraint is taken with Q at 4.3 fF (Liberty).

OpenSTA times the routed counter with these files at every corner (Block timing).

## Sizing study

`python3 -m model.study --workers 6` sizes the CSL stage against the stage rows of signoff/csl.limits.toml and writes doc/sizing.csv. Every point of the fixed list in model/study.py sets the unit current, MN_DIODE, MN_IN (its length too), MP_SRC (with its finger count), the csl_bias NMOS width and the template's NMOS and PMOS band limits. For each point the study runs benches/levels.sp, headroom.sp and delay.sp at the five corners and benches/fanout.sp at ss_cold on a schematic csl_bias and csl_inv_1 of the point's sizes, with the point's unit current as the iunit param. It runs the synthesiser on csl_inv_1 and csl_dffr_1 with the point's sizes and template. You need the rule table first (`make rules`).

The nm_h_mismatch row is judged on mismatch samples of benches/levels.sp at tt and ff_cold, with the kit's mismatch models and one fixed seed a sample. Every point is screened with 30 samples at each corner (`--samples`). The chosen point is then run again up to the row's 200 samples, seeds 31 to 200, and judged on all 200. When it fails there, the next point is chosen and confirmed in the same way. The statistic is the mean less three times the sample standard deviation.

Each row of the table holds the sizes, the worst value of every stage row with the corner where it occurs, NM_H's mean and sampled sigma with the sample count at each sampled corner, the model's NM_H sigma from the kit's A_VT, the fan-out delays at ss_cold, the widths and areas of both cells, the missed stretch targets and a verdict. A point meets every row only when every figure was read and passes, both cells were synthesised and its PMOS band is no wider than 800 nm. Abutted cells break pSD.b with a 0.99 um MP_SRC finger and the study runs no abutment check, so a wider band fails the point. A failed or timed-out ngspice or synthesiser run, a missing figure and a garbled log line are written into the verdict. The study prints the chosen point, which has the least csl_dffr_1 area among the points that meet every row. Ties go to the smaller csl_inv_1, then to a point that also meets the noise margin targets, then to the lower I_unit, then to the greater headroom, and last to the name.

| Option | Default | Meaning |
|---|---|---|
| `--out` | build/study | folder of the run folders, one per job |
| `--workers` | number of cores | jobs run at once (one ngspice or Magic each) |
| `--points` | every point | comma-separated point names |
| `--csv` | doc/sizing.csv, or OUT/sizing.csv with `--points` | table path |
| `--samples` | 30 | mismatch samples of every point at each sampled corner |

The run took 34 minutes on 6 workers (42 points), about a third of it in the csl_dffr_1 syntheses and most of the rest in the mismatch samples. `python3 -m model.report` then simulates the chosen point at every corner, evaluates the model there and writes doc/model.md with the model, the schematic and the extracted figures side by side. It reads the extracted figures from the logs of the last `signoff run signoff/csl.toml`, so you run the sign-off first. tests/test_study.py checks the limits, the worst-corner and chosen-point rules and the log checks without ngspice, and simulates the chosen point once at tt.

## Raised spacing

`make raised` checks that a raised rule moves the layout. It copies the rule table to build/raised/rules/sg13g2.tcl with M1.b raised by 0.05 um, synthesises every drawn cell into build/raised/mag and build/raised/lef, and has Magic write their GDS into build/raised/gds. It then runs `signoff run signoff/csl.toml -D variant=raised --only drc,lvs,abutment`, with its report in build/signoff/csl-raised, and measures the GDS with `tech/measure_m1_space.py` at the raised value. The run passes only when every drc, lvs and abutment item of these cells passes and no Metal1 spacing is under the raised value. Each step prints its progress and wall time, and the last line is RAISED PASS or RAISED FAIL.

The cells are listed once, in the Makefile's CENTRAL, and a listed cell without its CDL fails the run. You can try the run on fewer cells with `make raised CENTRAL="csl_inv_1 csl_nand2_1 csl_tap"`.

The sign-off variant chooses the views. signoff/csl.toml includes signoff/csl.$variant.toml, and the default variant base names mag/ and lef/, while raised names build/raised.

The measure takes Metal1 drawing (8/0) of the top cell, flattened and merged, and reports every spacing between shapes and inside one shape (Euclidean) that is under the value, with its cell, place and distance. It prints one verdict line per file with the smallest spacing found. You run it with `$PYTHON_EXE`, or python3 when that is unset, and that Python must import the klayout module:

```
$PYTHON_EXE tech/measure_m1_space.py --space 0.23 build/raised/gds/*.gds
```

| Exit status | Meaning |
|---|---|
| 0 | every file was measured and no spacing is under the value |
| 1 | a spacing is under the value, or a file is missing, unreadable, has no single top cell or has no Metal1 |
| 2 | the measure cannot run (no klayout module, or a value that is not positive) |

## Cells

| Cell | Function | Unit currents | Width (sites of 0.48 um) | Area (um²) | Kit's nearest cell (um²) | Ratio |
|---|---|---|---|---|---|---|
| csl_inv_1 | Y = !A | 1 | 9 | 21.77 | sg13g2_inv_1 (5.44) | 4.0 |
| csl_inv_2 | Y = !A | 2 | 17 | 41.13 | sg13g2_inv_2 (7.26) | 5.7 |
| csl_buf_1 | X = A | 1, then 2 | 26 | 62.90 | sg13g2_buf_1 (7.26) | 8.7 |
| csl_nand2_1 | Y = !(A & B) | 1 | 9 | 21.77 | sg13g2_nand2_1 (7.26) | 3.0 |
| csl_dffr_1 | rising-edge D flip-flop, active-low RESET_B | 2 in CKB, 1 in each of six other stages | 76 | 183.86 | sg13g2_dfrbp_1 (52.6) | 3.5 |
| csl_dffs_1 | rising-edge D flip-flop, active-low SET_B | 2 in CKB, 1 in each of six other stages | 74 | 179.02 | sg13g2_dfrbp_1 (52.6), sg13g2_sdfbbp_1 (63.5) | 3.4, 2.8 |
| csl_edff_1 | rising-edge D flip-flop, DE high loads D, DE low keeps Q | 2 in CKB, 1 in each of seven other stages | 82 | 198.37 | sg13g2_dfrbp_1 with sg13g2_mux2_1 (70.8) | 2.8 |
| csl_tie | HI at VOH and LO at VOL | 1 on each output | 18 | 43.55 | sg13g2_tiehi and sg13g2_tielo (7.26 each) | 3.0 |
| csl_bias | VBP from IREF (K = 1) | – | 13 | 31.45 | – | – |
| csl_tap | ring closure, well and substrate ties, VBP decoupling (MP_CAP W 0.8 um, L 1.01 um) | – | 4 | 9.68 | – | – |
| csl_fill | row filler, no devices | – | 1 | 2.42 | – | – |

The areas are the figures of `signoff run signoff/csl.toml` at 48d4faf, csl_dffr_1's since its clock nets left the tracks beside VBP, those of csl_dffs_1 from the run that drew it, and csl_edff_1's (82 sites, 0.48 um each, by the 5.04 um row) since the planner keeps cells within the tap columns of a block (Synthesiser). csl_dffs_1 is csl_dffr_1 with a set stage S = !SET_B in place of the reset stage, whose single legs pull both AOI outputs low (MB = !((CKB & D) | (CK & M) | (D & M) | S), SB = !((CLK & M) | (CKB & Q) | (M & Q) | S)), so M and Q are plain inverters. csl_edff_1 muxes D and Q in an AOI stage, XB = !((DE & D) | (DEB & Q)), and its master latches XB, so the master AOI's output carries the muxed data and the consensus branch (XB & MN) is on the muxed data. A mux with its own inverter of XB, nine stages, did not route on the raised rule table (Raised spacing) in 72 tries. The eight-stage form routes on the kit's table at the first order of 83 sites or fewer (82 sites; the best-scored order is 85 sites wide), and on the raised table, where none of the orders within 83 sites routes, at 86 sites. Both have their Liberty at the five corners, hold rows in benches/hold.sp (hold_dffs_q1 and so on, also over 30 mismatch samples at ss, 1.08 V, -40 C) and a two-flop register at 100 MHz in benches/register.sp (register_dffs_100mhz, register_edff_100mhz), with SET_B and DE on the benches' reset line. Both are in the routed counter (Block). Every logic cell is three to nine times the kit's, and each stands as an open row in signoff/pending (plan:area). In every stage cell but csl_dffr_1 the PMOS band sets the width, because each unit current is two MP_SRC fingers of L 1.5 um at the band's 0.8 um finger limit, and the NMOS devices take a third to a half of the width.

csl_tap's MP_CAP fills its four sites, because its width is the PMOS finger limit and its gate reaches pmos_gate_edge from both sides. csl_fill has no capacitor, because a contacted PMOS needs 0.81 um of active where one site leaves 0.27 um, and the narrowest filler that would hold one is three sites wide.

Every stage runs on a unit current of 8 uA, which csl_bias copies from an IREF of 8 uA. MP_SRC is two fingers of W 0.8 um and L 1.5 um (W 1.6 um), MN_DIODE is W 0.30 um and MN_IN W 1.56 um, both at L 0.26 um, which gives Gv = 5.2. A two-deep branch is two legs of 1.56 um devices. The diode is the narrowest finger that holds a contact, and it keeps the input's length because the kit's NMOS threshold falls with length. The sizes come from the sizing study (doc/sizing.csv and doc/model.md), which chose them for the nm_h_mismatch row. The 0.26 um lengths halve the threshold mismatch of the 0.13 um pair by area, and the doubled current raises NM_H, while a larger Gv would need three legs a branch in csl_dffr_1, which the planner does not route. csl_dffr_1's seven stages stand half a site apart, which the router needs to carry its nets between them. Its NMOS networks set its width, so its CDL also declares a VBP capacitor (MP_DCAP0, W 0.8 um, L 1.955 um, drain, source and body on VDD), which the synthesiser places after the route in the widest free span of the PMOS band, Act.b from the sources on both sides. L fills that span, and one grid step more is refused (tests/test_synth.tcl). A capacitor that fits no free span stops the synthesiser with a message naming it. No second capacitor is declared. With the earlier clock path, a second one made the operating point of benches/hold.sp at ss, 1.08 V, -40 C fail to converge (plan:bench:hold_operating_point), and a second one has not been tried with this clock path.

A cell of several stages is planned in the order of its stages along the row that the planner's quick score ranks best: the most nets over one point of the channel first, then their summed span. The orders are grown one stage at a time, and at each length only the 5040 best prefixes go on (order_beam in synth/planner.tcl), so a length scores at most 5040 times the stages left. Up to seven stages no order is dropped and the search is the whole one, with ties in the order of the stage names, so csl_dffr_1 keeps the order that the enumeration of every permutation gave, and tests/test_synth.tcl compares both. The ten-stage case tests/cases/cdl/ten_stages.cdl scores 111700 orders and plans in 48 s on one idle core, and csl_dffr_1 plans in 2.3 s, csl_dffs_1 in 2.9 s and csl_edff_1 in 9.5 s (tclsh on the planner alone at the commit that moved D ahead in the hold bench; the planner before the beam search took 2.1, 2.7 and 11.9 s for the three flip-flops on the same core). The twelve best orders are then placed and probe-routed in turn, and the stages are spread half a site further apart each round in which none routes. When a net fails to route, the stages beside each stage with a pad on that net become neighbours to avoid, and the orders still to try are ranked by how many of those neighbour pairs they hold, which took the ten-stage case from eight tries to three. Every round first takes only the orders that leave the cell narrow enough to stand between two tap columns of a block: columns at most twice the lesser of LU.a and LU.b plus a csl_tap apart, on whole sites (87 sites on the kit's table), less the tap's four sites, which leaves 83 sites (max_cell_width in tech/template.tcl). An order wider than that is not routed and not counted as tried. Only when no spread of the twelve orders routes within 83 sites are the wider orders tried, in the same rounds, and the synthesiser then prints a warning that the cell does not fit between a block's tap columns. On the kit's table every drawn cell fits; on the raised table csl_edff_1 comes out 86 sites wide with that warning, and so does the ten-stage test case (89 sites).

The synthesiser stops with a message that names the device or net, and writes no view, when a pull-down gate is on a net that no stage drives and no port carries, when a device name is used twice, when .PININFO and the .SUBCKT line name different pins, and when the PMOS from VDD into a stage output (its MP_SRC) has its gate off VBP. tests/cases/cdl holds a case of each, which tests/test_synth.tcl runs through the planner and through the Magic driver.

In a single-stage cell the planner first tries the diode in the network's own active, sharing an end column with it. The active then steps down from the input devices' width to the diode's beside the shared column, and the diode's gate stands Cnt.c + Gat.d from the contact there, so its poly keeps Gat.d from the wider active. When the pins find no landing in that form, the planner falls back to two actives.

| Stage figure (extracted) | Worst value | Corner | Limit |
|---|---|---|---|
| VOL | 0.030 V | ff, 1.32 V, 125 C | at most 0.12 V |
| Swing | 0.445 V | ff, 1.32 V, 125 C | at least 0.35 V |
| NM_H | 0.079 V | ff, 1.32 V, -40 C | above 0 V |
| NM_H, mean less 3 sigma of 200 mismatch samples | 0.0345 V | ff, 1.32 V, -40 C | at least 0.03 V |
| NM_L | 0.200 V | ff, 1.32 V, 125 C | above 0 V |
| Headroom | 96.7 % | ss, 1.08 V, -40 C | at least 95 % |
| tpHL, tpLH | 0.380 ns, 0.265 ns | ss, 1.08 V, -40 C | at most 1.0 ns |
| tpHL, tpLH into a fan-out of four | 1.18 ns, 0.28 ns | ss, 1.08 V, -40 C | at most 1.0 ns (stretch) |

These are the spec figures of `signoff run signoff/csl.toml` on the extracted cells, at the commit that re-sized the stage for mismatch (b5c3b47). The stage delay is that of a csl_inv_1 driven by and loading one like stage. With a fan-out of four the fall misses 1.0 ns at ss, 1.08 V, -40 C, so stronger cells are needed for wide loads (see doc/design_review.rst).

### Drive

A stage of k unit currents has an MP_SRC of k unit sources (m = k in the CDL), a diode k times the unit diode's width, and every pull-down branch k times the unit's width. A two-deep branch then takes legs whose widths sum to 2k times the unit input's. The levels of such a stage are those of the unit stage, and its edges into a given load are about k times faster. The synthesiser reads the unit stage from cells/csl_inv_1.cdl (or SKELVO_UNIT), counts k of every stage from its MP_SRC, and stops with a message naming the stage when the source is no whole number of unit sources or when the diode or a branch does not scale with it. The diode of a k stage is one finger of k times 0.30 um.

csl_inv_2 is a stage of two unit currents. csl_buf_1 is a unit stage driving a stage of two, sized for the CLK pins of two csl_dffr_1 or a fan-out of eight. A buffer of three or four unit currents was tried on the schematic at ss, 1.08 V, -40 C, and it was slower on the edge where the unit input stage charges the wider output stage's inputs (0.97 and 1.09 ns into two CLK pins against 0.87 ns), and faster only for loads beyond those, so the output stage carries two. csl_tie holds HI at VOH with a unit stage that has no pull-down, and LO at VOL with a unit stage whose input is HI.

| Delay at ss, 1.08 V, -40 C, extracted | Value | Limit |
|---|---|---|
| csl_inv_1 into four csl_inv_1, driven by a like stage loaded by four: tpHL, tpLH | 1.18 ns, 0.28 ns | 1.0 ns (stretch) |
| csl_inv_2 into four csl_inv_1, driven by csl_inv_1 (input from a stage that loads four drivers): tpHL, tpLH | 0.55 ns, 0.14 ns | 1.0 ns |
| csl_buf_1 into eight csl_inv_1, driven by csl_inv_1 (input from a stage that loads four drivers): rise, fall | 0.93 ns, 0.79 ns | 1.0 ns (stretch) |
| csl_buf_1 into the CLK pins of two csl_dffr_1, driven by csl_inv_1 (input from a stage that loads four drivers): rise, fall | 0.88 ns, 0.75 ns | 1.0 ns (stretch) |

These are the figures of `signoff run signoff/csl.toml` at 48d4faf, and into the CLK pins at eca32b7. In benches/drive.sp the four driving csl_inv_1 share one shaping csl_inv_1 that a rail-to-rail step of 50 ps drives, so each driver's input is the edge of a stage loaded by four, and the figures hold for that input. A driver whose input stage drives it alone sees a different edge, which the bench does not run. A CLK pin of csl_dffr_1 is four 1.56 um gates. When it was five, the rise into two pins took 1.04 ns and missed 1.0 ns. csl_tie's HI and LO are within 1 mV of VOH and VOL at every corner, and HI clears VIH of the stage it drives by 79 mV at ff, 1.32 V, -40 C.

### Clock rate

csl_dffr_1's CLK pin drives its clock inverter (CKB) and the slave's two true-clock legs, four 1.56 um gates in all. CKB carries two unit currents into the master's data legs, the slave's hold legs and a unit stage CK, and CK clocks the master's hold legs. The two latches are open together only from CLK rising to CKB falling, as with one clock inverter. The gap between CKB falling and CK rising is held by the master's consensus legs (D & M), and the gap between CLK falling and CKB rising by the slave's (M & Q). A D of 1 must therefore stay until CK rises, one stage later than with a single clock inverter. `make holdtime` measures that hold time with csl_inv_1 drivers and compares it with the Liberty (Sign-off), and the register bench, whose D comes straight from a like flip-flop's Q, exercises it. benches/register.sp clocks two flip-flops as a shift register from one driver.

| Corner | Wrong bits at 100 MHz, csl_inv_1 | Wrong bits at 200 MHz, csl_buf_1 | Clock to Q, Q rising | Clock to Q, Q falling |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0 | 0 | 1.86 ns | 2.99 ns |
| ss, 1.08 V, 125 C | 0 | 0 | 1.95 ns | 3.28 ns |
| ss, 1.08 V, -40 C | 0 | 0 | 2.28 ns | 3.37 ns |
| ff, 1.32 V, 125 C | 0 | 0 | 1.35 ns | 2.62 ns |
| ff, 1.32 V, -40 C | 0 | 0 | 1.72 ns | 2.76 ns |

These are the figures of `signoff run signoff/csl.toml` on the cells of eca32b7. Clock to Q misses the 2.0 ns of its stretch rows (plan:spec:clock_to_q). Q rises two stages after CLK (SB, Q). Q falls three stages after it (CKB, SB, Q), because SB can rise only once CKB has released the slave's hold legs.

`make period` bisects the least period of the register at tt and at ss, 1.08 V, -40 C for each driver, with both registers of the deck clocked at the trial period. It checks that 15 ns passes and then halves the span from 3 ns six times, so each result is within 0.19 ns, and it runs about 20 minutes on four cores.

| Driver | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | Before: tt | Before: ss, -40 C |
|---|---|---|---|---|
| csl_inv_1 | 4.50 ns | 4.88 ns | 5.25 ns | 6.00 ns |
| csl_buf_1 | 3.94 ns | 4.69 ns | 3.94 ns | 4.69 ns |

The first two columns are the results of `python3 benches/period.py --workers 2` at 61f47b2, which took 800 s on two cores while other files of the tree had uncommitted changes (none that the bench reads). At eca32b7 `make period` gave 5.06 ns with csl_inv_1 and 4.50 ns with csl_buf_1 at ss, 1.08 V, -40 C, and the same figures at tt. The last two are those at 76b45a3, when CLK drove a unit CKB and the true-clock legs of both latches, five gates.

The clock path was chosen from five, run on the schematic with `signoff sim signoff/csl.toml register --schematic` and `ripple --schematic` on trial CDLs in scratch copies, which are not in the repository. The least periods are the shortest of 4.5, 5.0, 5.5 and 6.0 ns (csl_inv_1) and of 3.5, 4.0, 4.5 and 5.0 ns (csl_buf_1) at which the register had no wrong bit, and ≤ 4.5 means that the shortest trial passed. Sites are the planner's width, with the VBP capacitor shortened to fit the widest free span of each trial but the earlier path's. The ripple column uses the ripple bench's VBP network as it stood before eca32b7 brought it up to the counter's present cells, and – marks a figure that was not run.

| Clock path | CLK pin (1.56 um gates) | Units in the clock stages | Sites | Clock to Q at ss, -40 C, rise / fall | Least period, csl_inv_1, tt / ss, -40 C | Least period, csl_buf_1, tt / ss, -40 C | Summed ripple over the kit's at ss, -40 C |
|---|---|---|---|---|---|---|---|
| CKB (1) on CLK, the earlier path | 5 | 1 | 68 | 2.34 / 3.58 ns | 5.5 / 6.0 ns | 4.0 / 4.5 ns | 2.54 % |
| CKB (2) on CLK, CK (1) after it, as drawn | 4 | 3 | 77 | 2.13 / 3.22 ns | ≤ 4.5 / 5.0 ns | 4.0 / 4.5 ns | 3.52 % |
| CKB (3) on CLK, CK (1) after it | 5 | 4 | not drawn | 2.24 / 3.27 ns | – | – | – |
| CLK into a unit stage, then CK (2), then CKB (2) | 1 | 5 | 87, without the capacitor | 2.58 / 3.57 ns | ≤ 4.5 / ≤ 4.5 ns | 4.0 / 4.5 ns | 3.88 % |
| CLK into a unit stage, then CK (2); CKB (2) = !(CLK \| CK) | 3 | 5 | 94 | 2.88 / 3.02 ns | ≤ 4.5 / ≤ 4.5 ns | 4.0 / 4.5 ns | – |

A clock path behind the pin needs two stages to bring the true clock back, so Q rises four stages after CLK, and with the clocked legs on CK it must be followed by CKB, or the latches are open together after CLK falls. Those paths cut the pin to one or three gates and were the fastest with csl_inv_1 as the driver, but they carry five unit currents, and Q rises 0.45 to 0.75 ns later than with the path as drawn. With CKB of three unit currents the pin is five gates again, and it was slower than CKB of two. The path as drawn shortens both clock-to-Q edges and the least period with csl_inv_1 as the driver, and keeps or shortens the least period with csl_buf_1. The trade is nine sites (68 to 77), a third more supply current (45 to 60 uA mean at ss, -40 C), and more ripple. The extracted ripple at ss, 1.08 V, -40 C went from 6.43 to 10.9 % of the kit's, summed with the VBP network (Switching noise).

csl_dffr_1 resets through a parallel branch on its two inverter stages (M = !(MB | R), Q = !(SB | R), with R from a stage of its own) rather than through RESET_B in series in the AOI stacks. The series form saves one MP_SRC, but its shared node under three branches is no set of legs. Drawn as nine three-deep legs per AOI instead (27 fingers, five input nets across each AOI), it was given to the planner at the first-cut sizes, which found no stage order that routes, so it has no generated width to set against the parallel form. Every cell has the ports VDD, GND, SUB and VBP. csl_bias drives VBP from the block pin IREF, and every other cell takes it. NMOS bodies are on SUB and PMOS bodies on VDD. GND never taps the substrate, so GND and SUB stay apart in extraction.

## Row

The row is 5.04 um high on a 0.48 um site. From the bottom, it holds the SUB rail over a substrate tie strip, the GND rail, the NMOS band, the gate pad row, the top ring strip, the NWell edge, the VBP track on Metal2, the PMOS band with the stage current sources (MP_SRC), and the VDD rail over the well tie strip. Half-width tie walls at both sides close the ring, so every cell alone is ringed and abutted cells share walls. tech/template.tcl derives every band edge from the rule table and checks the band limits. The top ring strip sits NW.f under the NWell edge, so its pSD and the PMOS band's stay a fixed 0.34 um apart whatever the pad row does.

csl_fill is the filler that the placer drops into every gap of a row. It is one site wide and has no devices, and a wider gap takes several. At one site the two walls would leave their actives closer than Act.b, so the synthesiser draws a cell whose walls are under Act.b or pSD.b apart as one ptap column from the SUB strip to the top ring strip. The column is tied to SUB by a contact in the SUB strip and one in the ring strip, and its sides match the walls of every other cell, which keeps the ring unbroken along a run of fillers. Its LEF class is CORE SPACER, the class by which placers know a filler.

Cells of several stages (synth/multistage.tcl) place each stage's pull-down legs and diode in the NMOS band and its MP_SRC above, join each stage's output columns with a Metal1 strap under the drain contacts, and take a Metal1 riser from the diode's pad up to the drain connector. Nets between the gate pads are routed on six tracks:

| Track | Layer | Where |
|---|---|---|
| L1, L2 | Metal2 | in the NMOS band, clear of the GND rail |
| T | Metal1 | between the pad row and the drain connectors |
| U | Metal2 | at the height of T, under the VBP track |
| P1, P2 | Metal2 | over the PMOS band, above the VBP track |

P1 and P2 are reached through Metal1 jumpers beside each stage's VBP contact, which sits at one end of a free MP_SRC gate. The plan kept Metal2 below the VBP track, but each AOI stage of the flip-flop fills the four lower tracks with its own inputs, so the clock and data nets between the stages need the upper two. Metal2 never crosses the VBP track. Ring contacts are placed first, next to the risers, so that no point of the ring strip is further than LU.d from one.

## Pin landings

A block router reaches every signal pin from Metal3. Each pin has a landing, a Metal2 bar 0.29 um wide centred on a site column (x = 0.24 + 0.48 n), joined by a Via1 to the pin's Metal1 on the pad row and long enough to hold a Via2 on the Metal3 track just below the pad row (2.31 um) or just above it (2.73 um). The block's Metal3 tracks must therefore run at a pitch of 0.42 um with an offset of 0.21 um (track_pitch and track_offset in tech/template.tcl). With that offset a flipped row puts a track at 5.04 um less each landing track, which is the other landing track, so the same bar is reached in all four orientations. The lower bar stays M2.b clear of the channel tracks L2 and U and the upper one of the VBP track, and each is at least M2.d in area, which tech/template.tcl checks.

The synthesiser places the landings before it routes the cell's own nets and stops with a message naming the pin when none fits. In a single-stage cell the inputs and the output land over their pad-row Metal1, the output on its diode pad. In a cell of several stages a probe route is made first, each pin then lands where the probe had the fewest other nets, and the final route takes each landing as one more pad of its net. The route keeps its spacing to other nets but may pass its own net's shapes closer than the layer's space, and M1.b and M2.b are space or notch rules whatever nets the shapes carry. After the route, every such gap that no third shape of the net closes is filled with the rectangle between the two shapes, and a fill that would come too near another net, or a gap across a corner, fails the stage order (tests/test_synth.tcl, gaps-*). On the raised table the route of csl_edff_1 left a 0.195 um Metal2 gap between the CLK pin's landing and a via of the CLK route on the same Metal1 bar, which the fill closes; on the kit's table no cell has such a gap and every drawn view is unchanged. The upper bar crosses the U track, so cells of several stages use the lower one.

## Block

`make block` places and routes a small block on the cells as they are built, so that every row cell is tried by a router, an abutment of hundreds of cells and the kit's decks. The block is csl_counter (block/csl_counter.v), a 4-bit synchronous counter with an asynchronous active-low reset, a count enable register and a registered carry out. It is mapped by hand to csl_inv_1, csl_inv_2, csl_nand2_1, csl_dffr_1, csl_dffs_1 and csl_edff_1 with one csl_bias. Three csl_buf_1 each drive the CLK pins of two flip-flops. The count enable comes from csl_dffs_1, which RESET_B sets and which then loads the HI of csl_tie, so the count runs from the first edge after the reset. csl_edff_1 registers the carry out of bit 3 with the enable on DE, so CARRY_B is low for the cycle after the count reached 15 and keeps its level while the enable is low. The carry out of bit 0, which loads two nand2 inputs of two fingers each, comes from csl_inv_2. The core is seven rows of 41.76 + 1.92 um, and the flow fills every gap of four sites with csl_tap (111 of them) and the rest with csl_fill (54). It becomes the scan-chained counter of the plan once the Liberty exists. OpenROAD links it against the LEF masters alone, so it needs no Liberty yet. tests/test_block_netlist.tcl evaluates the netlist cycle by cycle and checks that it counts, resets and registers the carry.

| Port | Direction | Function |
|---|---|---|
| CLK | input | counts on the rising edge |
| RESET_B | input | clears the count while low; hold it low for at least 205 ns after VDD and IREF reach their levels |
| IREF | input | reference current of csl_bias (8 uA nominal) |
| Q[3:0] | output | the count |
| CARRY_B | output | low for the cycle after the count reached 15 |
| VDD, GND, SUB | supply | pins on the Metal4 straps |

At power-up VBP starts near VDD, and IREF pulls it down to its level through the gate capacitance of every MP_SRC and csl_tap on it, so until it arrives every stage runs on a fraction of its unit current. You must therefore keep RESET_B low for at least 205 ns after VDD and IREF reach their levels. The time grows with the capacitance on VBP, so a block with more stages or taps on one csl_bias needs longer, and you should measure your own. The table gives the least wait at each corner from `python3 benches/powerup.py --corner CORNER --waits ...` at the commit that added it, which reads the netlists that `signoff extract` leaves in build/extracted, on the counter of benches/block_ripple.sp (the extracted cells and the 111 csl_tap of the routed block on VBP, without the block's wiring), with csl_bias on an ideal IREF of 8 uA and VDD and IREF ramped together from 0 in 100 ns. CLK and RESET_B come from csl_inv_1 stages on a supply and bias of their own, the clock runs through the power-up at the block ripple bench's rate, and RESET_B is released at a falling clock edge. A wait passes when the 20 counts after the release are right.

| Corner | Clock | Least passing wait (ns) | VBP over its level at the release (mV) | Longest failing wait (ns) | Wrong counts of 20 there |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 100 MHz | 205 | 25.7 | 195 | 6 |
| ss, 1.08 V, 125 C | 50 MHz | 50 | 233.3 | 30 | 1 |
| ss, 1.08 V, -40 C | 50 MHz | 30 | 200.5 | 10 | 20 |
| ff, 1.32 V, 125 C | 100 MHz | 65 | 173.4 | 55 | 18 |
| ff, 1.32 V, -40 C | 100 MHz | 45 | 139.6 | 35 | 16 |

VBP settles slowest at ff, 1.32 V, 125 C, 4.8 mV over its level 400 ns after the ramp and 1.8 mV after 500 ns in runs released about 600 ns after the ramp, where ss, 1.08 V, 125 C has 4.5 and 1.6 mV and the other corners less. tt needs the longest wait because 10 ns is shorter than the counter's least period in OpenSTA (14.45 ns, Block timing). There the count from 14 to 15 fails when VBP is still about 4 mV over its level at that edge (4.2 mV with a wait of 195 ns, 3.6 mV with 205 ns), so the wait at tt follows VBP's last few mV rather than the reset itself (plan:review:counter_margin_tt).

The flow (block/flow.tcl, one OpenROAD thread, fixed seeds) reads the kit's technology LEF, the site and every abstract in build/lef. It builds seven flipped rows of csl_site, places the tap columns, draws the grid, places the pins on Metal3 and Metal4, places and legalises the cells, puts csl_tap into every gap of four sites or more and csl_fill into the rest, and routes. After it has written the ODB and DEF, it extracts the routed wiring with OpenRCX and writes the SPEF and the routed netlist (Block timing). The gate (block/gate.tcl) then judges the run, and only when it passes does block/merge_gds.py (KLayout) stream the routed DEF with each cell's GDS, which Magic writes from build/mag into build/gds. The layer map (block/platform/csl.map) gives each metal and via its drawing layer of the kit, pins the pin purpose (2) and pin labels the text purpose (25).

| File | Contents |
|---|---|
| build/block/csl_counter.odb, .def, .gds | the routed block, present only after a pass |
| build/block/csl_counter.spef, .v | the routed block's parasitics and its netlist without csl_tap and csl_fill, for `make sta` |
| build/block/work/flow.log | the OpenROAD log |
| build/block/work/reports | the router's final report, the supply report, the instance and area summary, and the congestion report |

### Tracks and taps

The block's own tracks (block/platform/make_tracks.tcl) put every pin column on a track, which the kit's platform does not.

| Layer | Direction | Pitch (um) | Offset (um) |
|---|---|---|---|
| Metal1 | horizontal | 0.42 | 0 |
| Metal3, Metal5 | horizontal | 0.42 | 0.21 |
| Metal2, Metal4 | vertical | 0.48 | 0.24 |

Signals are routed on Metal3 and Metal4 alone, so rows are crossed on Metal4 and nothing meets the VBP track, which cuts every Metal2 column. Each signal pin of an abstract is its Metal2 landing bar alone, and every other shape of the cell, the rest of the pin's own net included, is an obstruction. The router therefore reaches a pin only through a Via2 on its landing, and the flow asks that via to lie wholly inside the pin. Metal3 is offset by 0.21 um, which puts a track on each landing in every orientation of a cell. tests/test_block_tracks.tcl holds that offset and the Metal2 and Metal4 columns to the row template.

csl_tap stands at both ends of every row and in columns between them, at the same x in every row (block/platform/tapcell.tcl). signoff sets no tap distance for this kit (its limits give one for sky130 and ASAP7 only, and its layout help says that IHP needs no taps), so the flow spaces the columns by the kit's latch-up distance. No point of a row is further than LU.a and LU.b (20 um, from the rule table) from a tap, which gives columns 41.76 um apart, and the flow stops if the widest cell does not fit between two taps. tests/test_block_taps.tcl checks that pitch and the refusals.

### Grid

VDD and SUB are the row-edge rails, which pdngen draws as followpins. GND and VBP are the inner tracks that abut from cell to cell, and block/platform/pdn.tcl copies them along every row as special wires. Every tap column carries four Metal4 straps 0.24 um wide, and each strap drops a via stack of the kit's vias onto its own track in every row, with Metal2 and Metal3 pads of 0.21 um by 0.72 um.

| Net | Strap, from the tap's left edge (um) | Track | Pin |
|---|---|---|---|
| VDD | 0.24 | Metal1 rail on the top row edge | yes |
| GND | 0.72 | Metal1 track, 0.69 to 0.99 um | yes |
| SUB | 1.20 | Metal1 rail on the bottom row edge | yes |
| VBP | 1.68 | Metal2 track, 3.21 to 3.49 um | no, csl_bias drives it |

The straps and vias are written with the odb API rather than by pdngen, because pdngen cannot reach a Metal1 track inside the row or draw a horizontal track on the vertical Metal2. In trials it also dropped its own SUB straps beside the VBP straps, and moved or dropped straps one track apart. All four nets are supply nets, so signal routing never takes VBP. The straps stand over the tap columns, where no signal pin is. pdn.tcl draws its part when it is sourced and leaves the followpins to the `pdngen` that follows, the order of the PDN step of OpenROAD-flow-scripts.

### Gate

The gate counts three things and passes only when each is zero. A missing or unparsed log or report, or a flow that did not reach its end, fails it, and a failed run leaves no ODB, DEF or GDS behind.

| Count | Read from |
|---|---|
| pins without an access point | the "No access point" lines of the log |
| routing violations after the last iteration | the last violation count of the router, which must equal the entries of its final report |
| supply pins not joined to the grid | reports/supply.rpt: each instance's VDD, GND, SUB and VBP pin on its net, and `check_power_grid` of each net |

tests/test_block_gate.tcl runs the gate on the cases in tests/cases/block. `signoff run signoff/csl.toml --only routed` judges the routed block ([routed] in signoff/csl.toml): it checks that the block uses every row cell as now drawn, and runs the kit's DRC deck and LVS on its GDS.

## Block timing

`make sta` times the routed counter in OpenSTA at every corner, with the Liberty of the corner and the parasitics of the routed wiring, and then times the register bench's csl_buf_1 branch at ss, 1.08 V, -40 C. It reads the views of `make block`, so you run it after `make block`. It writes a log of each run and the report (sta_counter.md) into build/sta, and it takes about a second.

The block flow extracts the wiring after it has written the ODB and DEF, so the placement and route are those of the DEF. It uses OpenRCX with the rules of the kit's platform in OpenROAD-flow-scripts ($FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules, with FLOW_HOME at /opt/orfs/flow unless set), and `make block` fails when the rules are missing or the SPEF holds no net. The SPEF holds the 32 signal nets. VBP and the supplies are special nets, which OpenRCX does not extract. The routed netlist (build/block/csl_counter.v) leaves out csl_tap and csl_fill, which have no timing.

block/sta_counter.tcl times the counter at the corner named by STA_CORNER, with these constraints.

| Constraint | Value |
|---|---|
| CLK | 20 ns period, propagated through the three csl_buf_1 |
| Input delay of IREF, output delay of Q[3:0] and CARRY_B | 0 ns from the rising CLK edge at the block's pins |
| Input delay of RESET_B | 0 ns from the falling CLK edge, as a reset synchroniser releases it |
| Input slew | 0.15 ns |
| Output load | pin A of csl_inv_1 in the corner's Liberty (4.34 fF at tt, 4.19 fF at ss, 1.08 V, -40 C) |

The script stops with an error when OpenSTA prints a message that it does not expect while reading the Liberty, the netlist or the SPEF, when an instance has no Liberty cell, when a cell lacks one of the arcs listed in block/sta_common.tcl, and when `check_setup` finds an unconstrained endpoint. Every CSL cell has a VBP pin, which no Liberty holds, so OpenSTA drops each VBP connection of the netlist with Warning 201, and these warnings are expected. VBP is a DC bias, so no arc is lost with it. csl_bias holds VBP as an output without arcs, and VDD, GND and SUB are not in the netlist. Two drivers have no net in the SPEF, csl_bias's VBP and csl_tie's open LO, and any other unannotated driver stops the run. Arcs beyond the list, such as recovery, removal and pulse widths, are read when a Liberty has them. You can run the scripts on other Liberty files with STA_LIB_DIR.

Each run prints the worst setup and hold slack with their end points (output ports included), the worst recovery, removal and pulse width slack, or none while the Liberty has no such arc, and the least period. The least period is found by bisection to 1 ps, on every setup, hold and pulse width check. block/sta_report.py reads the logs and writes the table. It fails on a missing corner, an unparsed line, an unlinked cell or a negative slack of any check. A least period outside 15% of the register bench's passes only while plan:block:sta_routed stands in signoff/pending, and the row must go once both agree. RESET_B is released on the falling CLK edge, because released on the rising edge at the block's pins it arrives ahead of the flip-flops' CLK by the clock tree's delay (0.81 to 1.05 ns over the corners) and misses removal by 1.90 to 2.71 ns.

| Corner | Setup slack (ns) | Hold slack (ns) | Recovery slack (ns) | Removal slack (ns) | Pulse width slack (ns) | Least period (ns) |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 5.553 | 2.785 | 9.363 | 7.699 | 7.703 | 14.448 |
| ss, 1.08 V, 125 C | 3.954 | 3.062 | 9.236 | 7.506 | 7.354 | 16.047 |
| ss, 1.08 V, -40 C | 2.790 | 3.362 | 9.307 | 7.290 | 7.318 | 17.211 |
| ff, 1.32 V, 125 C | 7.598 | 2.292 | 9.234 | 8.098 | 7.750 | 12.402 |
| ff, 1.32 V, -40 C | 6.884 | 2.548 | 9.406 | 7.910 | 8.004 | 13.116 |

These are the figures of `make sta` on the commit that judged removal on the master's M, with the Liberty files of that commit. At every corner the worst setup path runs from the enable register's Q through the carry chain to count3/D, the worst hold is the carry register's Q at the port CARRY_B, and the worst pulse width is a CLK low phase. At ss, 1.08 V, -40 C, D of count3 settles 14.49 ns after enable_reg's CLK pin, 3.12 ns of it for Q falling and the rest for the chain's nine gates, and its setup is 2.57 ns. OpenSTA times the enable's falling edge although the register is set in reset and then loads HI, so its Q never falls in the block; with count0's Q at the head of the chain, before the registers were placed, the least period at that corner was 15.952 ns. `python3 block/sta_report.py --out doc/sta_counter.md` writes the same table with the end points into doc/sta_counter.md.

The least period is compared with the register bench's (Clock rate) at ss, 1.08 V, -40 C, where `make period` gave 4.69 ns with csl_buf_1 as the driver. The counter's carry chain lies between its flip-flops and a bare register has none, so the register is timed as well. block/register_buf.v is the bench's csl_buf_1 branch: a csl_buf_1 that shapes the clock source, a csl_buf_1 that drives both CLK pins, D through a csl_inv_1 into the first flip-flop, its Q into the second's D, and the second's Q into a csl_inv_1. It has no wiring, as the bench has none. block/sta_register.tcl launches D on the falling clock edge, because the bench changes D half a period ahead of each rising edge, reads Q 0.5 ns ahead of the next edge at the CLK pins as benches/register.py does, gives both sources 0.05 ns edges and holds RESET_B high.

| Least period at ss, 1.08 V, -40 C | OpenSTA | Register bench, csl_buf_1 | Ratio | Within 15% |
|---|---|---|---|---|
| register_buf | 6.085 ns | 4.69 ns | 1.30 | no |
| csl_counter, routed | 17.211 ns | 4.69 ns | 3.67 | no |

In register_buf the CLK low phase binds: at 6.085 ns the first flip-flop's CLK is low for 3.04 ns, the Liberty's least CLK low pulse at that pin's slew (0.95 ns). Before the pulse width tables were written, the second flip-flop's setup of D bound at 4.99 ns, 1.065 times the bench's. The Liberty's constraints are the values at which Q still ends right and crosses its half swing no later than clock to Q plus 10%, whereas the bench counts only wrong bits, so a CLK low phase or a D that slows Q by more than 10% without a wrong bit passes the bench and is too short for OpenSTA. The bench passes at 4.69 ns with a CLK low phase of 2.35 ns. Both least periods miss 15%, the register's because of that criterion and the counter's because of its carry chain, so plan:block:sta_routed stays in signoff/pending with these figures.

The counter's 14.45 ns at tt is longer than the 10 ns at which the block ripple bench counts without a wrong count (Block supply current). The same setup criterion applies at count3/D, and OpenSTA takes the slower edge and slew at every gate of the chain. No run has measured how much of the difference each part makes.

## Folders

| Folder | Contents |
|---|---|
| cells/ | hand CDL |
| tech/ | rule table reader, row template, site abstract writer, cell GDS writer, Metal1 and contact spacing measures |
| synth/ | the Magic Tcl synthesiser (skelvo.tcl), the CDL reader and the layout planner (planner.tcl and a file for each step) |
| mag/, lef/ | committed views |
| verilog/ | Verilog models, one per drawn cell |
| block/ | the counter netlist, its OpenROAD flow, gate and GDS merge, the platform scripts (block/platform), the OpenSTA scripts and their table writer, and the netlist of the register bench's csl_buf_1 branch |
| signoff/ | sign-off configuration, its variants and the pending list |
| model/ | stage model (Python, NumPy), sizing study and the writer of doc/model.md |
| benches/ | SPICE testbenches: levels, headroom, delay and fanout for the sign-off's stage rows, bias, tap, hold and removal for csl_bias, csl_tap and the flip-flops, the counter's power-up study (powerup.py), the writer of the corners' CSL levels, benches/review the chain run of the design review, benches/bias the csl_bias mirror on its hand CDL |
| tests/ | unit tests, the raised-spacing run, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | rule table report, design review table, sizing study table, model report and the counter's timing (the last three generated) |
