Design review
=============

The findings below come from the design review of the architecture, made
before any design work began, and the architecture was changed to fix each
one. The table gives each finding's failing case, its severity and its
fix, and it names the test or run that covers the finding in this
repository today.

Where that check belongs to a later part, the row says so and gives the key
that keeps it open in signoff/pending. You will see these keys as open items
when you run ``signoff run signoff/csl.toml``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 31 31

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - When CLK falls, SB has no conducting branch until CKB rises, so a
       flip-flop can lose a held Q = 1 (the master latch has the same gap).
     - high
     - The consensus branches (D & M on MB, M & Q on SB) are part of the
       flip-flop equations in the architecture, section Cells, and
       cells/csl_dffr_1.cdl draws them as two legs each (MN_MB_DC0/MC0,
       MN_MB_DC1/MC1, MN_SB_QC0/MC0 and MN_SB_QC1/MC1).
     - signoff lvs matches the drawn csl_dffr_1 to that CDL, so the
       consensus legs are in the layout. Bench hold (benches/hold.sp) holds
       Q = 1 and Q = 0 across three falling CLK edges with 10 fF more on
       CKB, with Q alone and with Q into eight csl_inv_1, and gives the
       rows hold_q1 and hold_q0 on the extracted cell at all five corners.
       The planted fault dffr_no_slave_consensus removes the M & Q legs
       from the CDL, and with it hold_q1 fails at two of the five corners
       of the sign-off's faults check, ss, 1.08 V, -40 C among them.
   * - R2
     - At Gv = 2 a stage driven by a like stage has almost no high noise
       margin, and below zero at ff, -40 C.
     - high
     - Every pull-down network in cells/\*.cdl has Gv = 5.2 by width.
       csl_inv_1 has MN_IN 1.56 um against MN_DIODE 0.30 um, and every
       two-deep branch is two legs of two 1.56 um devices in series.
     - Bench levels (benches/levels.sp) gives the rows vol, swing, nm_h
       and nm_l on the extracted cells at all five corners of
       signoff/csl.limits.toml. NM_H is 0.055 V at its worst corner (ff,
       1.32 V, -40 C). No check computes Gv from the netlists yet
       (plan:spec:gv_every_network).
   * - R3
     - Two 1.0 um MP_SRC fingers do not fit the PMOS band, and the ring
       strip's pSD was closer than pSD.b to the PMOS band's pSD.
     - high
     - tech/template.tcl derives the PMOS band from NW.f, NW.c, pSD.i and
       pSD.d1 and stops the build when pmos_finger_max (800 nm) does not
       fit it. MP_SRC is drawn as two 0.80 um fingers. The ring strip and
       PMOS band implants are less than 2 x 185 nm apart, so the kit's
       Magic output rules merge them into one pSD region.
     - signoff drc, which passes on csl_inv_1, csl_nand2_1 and csl_tap.
       tests/test_template.tcl checks each band limit with a case just past
       it.
   * - R4
     - At ss, -40 C a W 2 um, L 1 um source delivers less than 95% of its
       VOL current at VOH + 50 mV.
     - medium
     - The sizing study (doc/sizing.csv) chose I_unit 8 uA with MP_SRC
       W 1.6 um, L 1.5 um in two 0.8 um fingers, the current density of
       the first cut's source at two thirds of its area. The 0.26 um NMOS
       lengths keep VOH low enough for the source at 8 uA.
     - Bench headroom (benches/headroom.sp) gives the headroom row on the
       extracted cells at all five corners, -40 C and 125 C among them.
       The worst is 96.7% at ss, 1.08 V, -40 C.
   * - R5
     - Metal1 alone leaves three free tracks in csl_dffr_1, where four or
       five nets must cross between the latch stages.
     - high
     - Single-stage cells route outputs on Metal2 risers and bridge inputs
       on a Metal2 row just above the GND rail. Cells of several stages
       (synth/multistage.tcl) join each stage's output columns with a Metal1
       strap under the drain contacts and route between the gate pads on
       six tracks: two Metal2 tracks in the NMOS band, one Metal1 and one
       Metal2 track between the pad row and the VBP track, and two Metal2
       tracks over the PMOS band above the VBP track, reached by Metal1
       jumpers beside each VBP contact. The flip-flop needs the two upper
       tracks, because each AOI stage alone fills the four below the VBP
       track. Metal2 never crosses the VBP track. Every signal pin has a
       Metal2 landing bar on a site column that holds a Via2 on a Metal3
       track in every orientation, placed before the cell's own nets are
       routed, and the abstract's pin is that bar alone.
     - signoff lvs, lef and abutment pass on csl_inv_1, csl_nand2_1 and
       csl_dffr_1, and tests/test_synth.tcl checks that the planned
       csl_dffr_1 keeps Metal2 off the rails and off the VBP track.
       tests/test_synth.tcl checks each drawn cell's landings and
       tests/test_template.tcl their limits. The block run (``make
       block``) routes a counter of csl_inv_1, csl_nand2_1, csl_dffr_1,
       csl_bias, csl_tap and csl_fill, and its gate fails on any pin
       without an access point. signoff routed runs the kit's DRC deck
       and LVS on the routed GDS.
   * - R6
     - On a CI machine with 2 cores the 8-core time budget grows to about
       98 min, most of it characterisation.
     - high
     - The architecture budgets its runs for 2 cores (section Build and
       CI), and .ci/run prints the wall time of every step.
     - The step times in the CI log. A landing that adds cells is also run
       under ``taskset -c 0,1``, and its closing note gives those step
       times. The characterisation budget cannot be timed before the
       characteriser exists (plan:ci:characterisation_budget).
   * - R7
     - Magic exits 0 after a Tcl error, so a broken build would pass and
       leave an old layout in place.
     - medium
     - synth/skelvo.tcl runs its body under ``catch`` and exits 1 on error.
       It is always started with standard input from /dev/null, and it
       saves into a scratch folder that is renamed into place only on
       success.
     - tests/test_synth.tcl runs the cases in tests/cases (a garbled CDL,
       two MP_SRC on one node, a missing rule and the kit name nokit), and
       each must exit non-zero.
   * - R8
     - csl_bias and csl_tap are not made of stages, so the stage grouping
       cannot place them.
     - medium
     - layout::analyse takes the device-list path when no node has an
       MP_SRC. A node with two MP_SRC stops the build with an error that
       names the node. The device-list path places each device by type in
       its band, honouring m and ng, and routes GND, diode-connected gates
       such as IREF, and VBP. It stops with an error that names the net or
       device it cannot place or route.
     - csl_tap and csl_bias are built on the device-list path and pass
       signoff drc, abutment, lvs, pex and lef. tests/test_synth.tcl plans
       both and runs tests/cases/two_sources.cdl and the csl_bias cases in
       tests/cases/cdl (a mirror finger taller than the NMOS band and a
       drain on an unroutable net), each of which must fail.
   * - R9
     - The kit's block platform puts Metal2 tracks at 0.42 um, so most pin
       columns are off the router's tracks.
     - low
     - The architecture gives the platform its own tracks script and
       routes between rows on Metal4 (section Block).
     - The block run (``make block``) routes on the tracks of
       block/platform/make_tracks.tcl, Metal2 and Metal4 at 0.48 um with
       offset 0.24 um, and its gate fails on any pin without an access
       point or any routing violation left. signoff routed judges the
       routed GDS.
   * - R10
     - Reading the user's device labels literally inverts Gv and makes
       sqrt(1 - 1/Gv) imaginary.
     - medium
     - The project writes Gv = beta(MN_IN) / beta(MN_DIODE), the ratio of
       the slides (the architecture, section Circuit family).
     - tests/test_model.py checks VOL at Gv = 4, and every other formula,
       against a hand calculation, and checks that Gv = 1 is refused.

Second review
-------------

A second review of the architecture found four more cases by reading the
architecture and the specification. Cases 1 and 4 concern single stages, so
they were run on a schematic-level chain of five csl_inv_1 stages
(benches/review/run_chain.sh, which runs benches/review/chain_corners.sp at
each corner). The chain has the first-cut sizes and an ideal 10 uA bias, and
its third stage is driven and loaded by like stages. Cases 2 and 3 need a
flip-flop, which is not drawn yet, so they were not simulated. The second
review gave no severities, and the cases have not been rated here.

.. list-table:: Third stage of the chain (benches/review/run_chain.sh)
   :header-rows: 1

   * - Corner
     - VOH (V)
     - VOL (V)
     - tpHL (ps)
     - tpLH (ps)
   * - tt, 1.2 V, 27 C
     - 0.653
     - 0.022
     - 252
     - 148
   * - ss, 1.08 V, -40 C
     - 0.739
     - 0.019
     - 291
     - 174
   * - ss, 1.08 V, 125 C
     - 0.670
     - 0.023
     - 254
     - 159
   * - ff, 1.32 V, -40 C
     - 0.622
     - 0.021
     - 250
     - 134
   * - ff, 1.32 V, 125 C
     - 0.543
     - 0.025
     - 200
     - 129

VOH and VOL are the extremes of the transient. run_chain.sh compares them
with the DC levels of the same chain, and compares tpLH with a hand estimate
from the node capacitance of an AC run, at every corner, and stops when they
disagree. At ss the stage is
15% slower falling and 10% slower rising at -40 C than at 125 C, so case 1
holds. At ff, 125 C the swing of the first-cut sizes is 0.52 V, which meets
the 0.35 V limit, but no check runs there yet, so case 4 holds as a gap in
coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 31 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss the swing grows in the cold at a fixed stage current, so CSL
       cells are slower at -40 C than at 125 C and the slow Liberty is not
       the slowest corner.
     - not rated
     - The slow Liberty must be characterised at ss, 1.08 V, -40 C and the
       block timed with it. The function check stays at ss, 125 C.
     - Confirmed by benches/review/run_chain.sh. Not built yet
       (plan:liberty:slow_cold).
   * - 2
     - A short CLK high pulse cannot lift a heavily loaded Q far enough for
       the slave to hold it, and no minimum pulse width is characterised.
     - not rated
     - The minimum CLK high, CLK low and reset pulse widths must be
       characterised with Q at its largest load, written to the Liberty and
       checked in the block.
     - Not built yet (plan:liberty:min_pulse_width).
   * - 3
     - With D = 0 at a falling edge, M falls before CKB rises and the slave
       can lose Q = 1, while a hold bench that leaves D equal to Q never
       starts this race.
     - not rated
     - Bench hold must drive D to the complement of Q before every falling
       edge and run at the extreme corners, and the CKB stage must be sized
       to pass.
     - Bench hold drives D to the complement of Q from 5 ns before each
       falling edge to 5 ns after it, at all five corners, and its figure
       is 1 only when D was at the complement at the first and the last
       falling edge. hold_q1 and hold_q0 pass with CKB of two unit
       currents and 20 fF more on it (eca32b7): the least Q = 1 is 0.644 V
       against VIH 0.550 V at ss, 1.08 V, -40 C, and 0.468 V against
       0.363 V at ff, 1.32 V, 125 C, with the 8 uA stage.
       hold_q1_mismatch and hold_q0_mismatch hold in each of 30 mismatch
       samples at ss, 1.08 V, -40 C.
   * - 4
     - Levels are never checked at ff, 125 C, where VOH is lowest, and
       NM_L and swing had no spec row.
     - not rated
     - signoff/csl.limits.toml has the corners ss_cold (ss, 1.08 V,
       -40 C), ff_hot (ff, 1.32 V, 125 C) and ff_cold (ff, 1.32 V, -40 C)
       beside tt and ss, and every stage row holds at each.
     - Bench levels in ``signoff run signoff/csl.toml`` within ``make
       test``. At ff, 125 C the re-sized stage has VOH 0.467 V, swing
       0.448 V and NM_L 0.263 V on the extracted cells.

Review of the re-sized stage
----------------------------

The stage was re-sized from the first cut to I_unit 4 uA, MN_DIODE 0.30 um,
MN_IN 1.56 um and a single 0.8 um MP_SRC finger (doc/model.md). A reviewer
who had not designed it was given the requirements and the change and asked
to break the stage at its worst corner with real loads. The reviewer ran
short ngspice decks on copies of the extracted cells (at most three at once,
one thread each), first reproducing the sign-off's own figures. The decks were
run in a scratch folder and are not part of this repository, except the
fan-out case, which is now benches/fanout.sp. The findings are below, each
with what covers it today. A finding that is still open has its row in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 31 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A stage driving four like gates at ss, 1.08 V, -40 C has tpHL of
       1.98 ns and tpLH of 0.39 ns, and 2.47 ns and 0.73 ns with 5 fF of
       route more. The 1.0 ns limit is met only at a fan-out of one.
     - high
     - Stronger cells (csl_inv_2 and a buffer of twice or four times the
       unit current, which keep Gv and the levels), and a fan-out bound in
       the Liberty.
     - benches/fanout.sp and the stretch rows fanout_delay_hl and
       fanout_delay_lh at ss_cold, which print the miss in every sign-off.
       The 8 uA stage chosen for S4 gives 1.18 ns and 0.28 ns on the
       extracted cells, so the fall still misses. csl_inv_2 and csl_buf_1
       are drawn (48d4faf): benches/drive.sp gives csl_inv_2 into four
       like loads 0.55 ns and 0.14 ns, under the 1.0 ns of the rows
       inv2_fanout_delay_hl and inv2_fanout_delay_lh. The fan-out bound in
       the Liberty is not written, so plan:review:fanout_delay stays open.
   * - S2
     - In csl_dffr_1 at ss, 1.08 V, -40 C the clock inverter (CKB) drives
       every clocked gate of both latches on the unit current: its tpHL is
       1.82 ns, clock to Q is 4.1 ns rising and 5.1 ns falling, and a
       two-flop shift register fails at a 5 ns period.
     - high
     - Give the clock inverter stage two or three times the unit current,
       and publish the flip-flop's clock rate and hold time in the Liberty.
     - CKB now carries two unit currents (eca32b7). CLK drives it and the
       slave's true-clock legs, four 1.56 um gates, and CK, a unit stage
       after CKB, clocks the master's hold legs. benches/register.sp
       shifts a fixed pattern through two csl_dffr_1 with both CLK pins on
       one csl_inv_1, and the row register_100mhz passes at every corner.
       `make period` gives a least period of 4.50 ns at tt and
       5.06 ns at ss, 1.08 V, -40 C (eca32b7), against 5.25 and
       6.00 ns with the unit CKB (76b45a3). Clock to Q at ss_cold is
       2.28 ns rising and 3.37 ns falling (eca32b7), so the 2.0 ns stretch
       rows still miss (plan:spec:clock_to_q). The cell grew from 68 to 77
       sites, its mean supply current from 45 to 60 uA, and its summed
       ripple by 56 to 71 % (README, Clock rate and Switching noise).
   * - S3
     - One csl_inv_1 driving the CLK pins of two flip-flops: CLK takes
       about 4.2 ns to reach 0.5 V at ss, -40 C, and the register fails at
       a 5 ns period. A CLK pin is five 1.56 um gates and 5.9 fF of wire.
     - high
     - A clock buffer cell, and the CLK pin capacitance in the Liberty so
       that the block's timing sees it.
     - csl_buf_1 is drawn (48d4faf). With the CLK pin at four gates
       (eca32b7) benches/drive.sp gives it 0.88 ns rising and 0.75 ns
       falling into two CLK pins at ss_cold, so the stretch rows
       buf_clock_delay_rise and buf_clock_delay_fall pass. With csl_buf_1
       as the driver the register of benches/register.sp shifts at
       200 MHz at every corner (stretch row register_200mhz), and its least
       period is 3.94 ns at tt and 4.50 ns at ss, 1.08 V,
       -40 C (eca32b7). The Liberty, which would carry the CLK pin
       capacitance, is not written yet (csl:liberty:run).
   * - S4
     - NM_H under mismatch at ff, 1.32 V, -40 C: from the kit's mismatch
       data one sigma of NM_H is 20.6 mV, most of it from the 0.30 um
       diode, so NM_H reaches 0 V at 2.7 sigma against 55 mV nominal.
     - medium
     - A wider diode with a wider input device at the same Gv, weighed
       against the input capacitance of S1, or a mismatch run on the levels
       rows with a yield bound.
     - The row nm_h_mismatch runs benches/levels.sp on the extracted cells
       with 200 mismatch samples at tt and at ff, 1.32 V, -40 C, and bounds
       the mean less three sigma at 0.03 V. The sizing study chose the
       point i8_l26_g52 for it: 8 uA, MN_DIODE 0.30 um and MN_IN 1.56 um,
       both at L 0.26 um. At ff, 1.32 V, -40 C NM_H is 79 mV nominal with a
       sampled sigma of 15 mV on the schematic, and the sign-off gives a
       mean less three sigma of 34.5 mV. The model's Pelgrom sigma is
       15.2 mV there (doc/model.md).
   * - S5
     - With the whole block on a drooped VDD at ss, -40 C the headroom is
       94.2% at 1.00 V and 90.8% at 0.95 V, and it crosses 95% near 1.03 V.
     - medium
     - State a supply floor of 1.03 V for the 95% headroom, or lengthen
       MP_SRC and MP_BIAS together.
     - Open as plan:review:supply_floor. The headroom row runs at the
       corners' own supplies.
   * - S6
     - A stage whose VDD sits lower than that of csl_bias loses 5.6% of its
       current for each 10 mV of drop at ss, -40 C.
     - medium
     - A VDD drop budget between csl_bias and any stage in the block, and
       one csl_bias per region on a strong VDD strap.
     - Open as plan:review:bias_supply_drop.
   * - S7
     - At ss, -40 C a stage carries 3.74 uA for an IREF of 4 uA (K = 0.94),
       because VBP and the gate of MN_REF sit at different voltages (0.31 V
       and 0.55 V), so the two NMOS see different VDS.
     - low
     - Match the VDS of MN_MIR to that of MN_REF, or state K per corner.
     - Bench bias (benches/bias.sp) measures the copy on the extracted
       csl_bias and csl_inv_1 at all five corners: 0.911 to 1.059 times
       IREF, worst at ss, 1.08 V, 125 C with the output at VOH. The rows
       bias_copy_low and bias_copy_high hold it within 10%, and their 3%
       stretch targets are missed at four corners, so it stays open as
       plan:review:mirror_ratio.
   * - S8
     - An IREF taken from a resistor to VDD (175 kOhm, 4 uA at tt) gives
       about 3.17 uA at ss, -40 C, a hand figure from the operating point.
     - low
     - IREF is a current source of the block's user, and the datasheet
       must say so.
     - Open as plan:review:iref_source.

The reviewer found these held: csl_nand2_1 levels at all five corners (VOL
0.013 to 0.019 V, NM_H 0.079 V at ff, -40 C); the inverter's NM_H without
mismatch; the flip-flop's data at ff, 1.32 V, 125 C; a first flip-flop's Q
driving the second's D directly at ss, -40 C and at ff; and 64 stages
switching at once at the far end of a 1 kOhm VBP route with one csl_tap,
where VBP moved 13 mV peak to peak and quiet stages kept their levels.

Review of the ripple bench
--------------------------

A reviewer who had not designed it was given the requirements, benches/ripple.sp,
benches/ripple.py and the cells, and asked to break the bench at its worst
corner, ss, 1.08 V, -40 C. The reviewer ran variants of the deck with
``signoff sim`` and with ngspice on the same header, in a scratch copy of the
project that is not part of this repository. At that corner the bench gave
142.5 uA of ripple for sg13g2_dfrbp_1 and 9.16 uA for csl_dffr_1 summed with
its network, and both flip-flops loaded every D. The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 31 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A csl_dffr_1 whose master never holds (its master clock legs tied
       so that the master is always transparent) scored no wrong Q in 19
       cycles. At 100 MHz a CSL D reaches the pins only 40 to 270 ps
       before CLK falls, and the path through both latches takes about
       3 ns, so such a cell still shifts correctly.
     - medium
     - A stretch of long CLK-high phases with D changing inside them.
     - From 220 ns the bench clocks at 50 MHz with CLK high for 15 ns and
       D changing 5 ns into each high phase. The reviewer's transparent
       master then gives 4 wrong Q values in 24 cycles at ss, 1.08 V,
       -40 C, and the drawn cell none (``signoff sim``, a scratch deck).
       No planted fault covers it, because a transparent master needs a
       changed CDL and layout.
   * - N2
     - Q is read once a cycle, 0.5 ns before the next edge, so a Q that
       glitches between edges and recovers is not counted.
     - low
     - Also require Q to stay beyond csl_vil or csl_vih from a clock to Q
       bound after each edge until the next edge.
     - Open as plan:review:ripple_glitch.
   * - N3
     - The network counts the other three flip-flops of the counter as
       quiet stages, but in the block they share CLK. Clocked, with D low,
       they raise VBP's ripple from 3.9 to 11.4 mV, the flip-flop's own
       peak to peak from 2.55 to 4.57 uA and the summed one from 9.16 to
       16.7 uA.
     - medium
     - Give the figures as those of one flip-flop in an idle row, and
       measure a row whose neighbours are clocked too.
     - The README says so beside the ripple table. The clocked row is open
       as plan:review:ripple_neighbours.
   * - N4
     - An ideal capacitor from VBP to VDD at the flip-flop, 50, 100 or
       200 fF, lowers the summed ripple only from 9.16 to 8.96, 8.78 and
       8.53 uA and raises the flip-flop's own from 2.55 to 3.43 uA. A
       network ten times as large brings VBP to 0.52 mV, while the sum
       rises to 10.1 uA.
     - low
     - Capacitors cannot close the stretch rows. A lower-impedance VBP
       can: on an ideal VBP the flip-flop's own supply moves 1.75 uA.
     - Recorded in plan:cells:vbp_decoupling and plan:spec:ripple_targets.
   * - N5
     - The kit's peak depends on the time grid and tolerance: 142.5 uA on
       the bench's 10 ps grid, 145.3 uA at 5 ps and 146.1 uA at 2 ps, and
       144.3 uA with reltol 1e-5. The CSL figures move by about 1%.
     - low
     - Quote ripple_vs_kit within about 3%, or run finer.
     - The README gives the 3% beside the ripple table.
   * - N6
     - The deck counted 479 csl_fill, while the built block places 576.
       Without any filler the summed ripple moves from 9.16 to 9.36 uA.
     - low
     - Take the count from the block.
     - benches/ripple.sp holds 576 csl_fill.
   * - N7
     - The README's table of the corners' CSL levels still gave the 4 uA
       stage's params.
     - low
     - Give the params that the limits hold.
     - The README's table gives the params that b5c3b47 wrote.

The reviewer found these held: the 100 ns start of the window drops only
the start-up settling; the wrong-Q count catches a Q stuck at either level,
loaded one cycle late, inverted, following D, a latch open while CLK is
low, a falling-edge flip-flop and a 9 ns clock to Q; each flip-flop has
drivers of its own family on separate supplies and one inverter of its
family as load; D toggling every cycle is close to the worst data pattern
tried (9.16 uA, against 9.40 uA with D toggling every second cycle and
7.26 uA with D held); the counts of quiet stages and taps match the block; and a lumped
VBP net is fair, because the row's Metal2 VBP track is tens of ohms against
the bias's kilohms.

Review of the plan for use in a block, and of the Liberty
---------------------------------------------------------

These findings come from two later reviews of the plan, one of its use in a
block and one of the Liberty and the block's sign-off. The rows below are
those that the characteriser and the block ripple bench cover. U1, U2, V4
and V5 belong to other parts of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 31 31

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U3
     - The flip-flop's own supply alone shows 2.3% of its mean, while its
       supply and its row's VBP network together show 1.94 uA, because the
       charge coupled into VBP becomes current in every source on VBP.
     - high
     - Meter the flip-flop with its row's VBP network on one VDD as well as
       alone, and put decoupling where the charge enters.
     - Bench ripple (benches/ripple.sp) meters csl_dffr_1 alone and summed
       with the network that the routed counter places beside it, whose
       counts ``make block`` checks against the block. Bench block_ripple
       meters the whole routed counter on one VDD beside the same logic in
       kit cells. doc/vbp_study.md measures where the charge enters: the
       planner now keeps clock nets off the tracks beside VBP, and the
       flow fills every gap of four sites with csl_tap, which took the
       counter's clock line at tt from 13.4 to 1.8 uA.
   * - U4
     - A characterisation fixture that fed IREF at 10 uA to a stage sized
       for 4 uA would make the Liberty about 1.8 times fast and take the
       source out of its headroom at ss, -40 C.
     - high
     - The unit current is a param of every corner of the locked
       signoff/csl.limits.toml, and every bench and fixture takes it from
       there.
     - char/corners.py reads iunit from the limits file and the
       characteriser's fixture feeds csl_bias from it, as every bench does
       with ``{iunit}``. Each Liberty states the IREF it holds for in its
       header. tests/test_char.py checks that the typical corner reads
       8 uA, and compares csl_inv_1's rising slew and delay into sixteen
       unit loads with C dV / I at that current (3.25 ns against 3.06 ns,
       and 2.58 ns against 2.55 ns), which a current off by 1.8 times would
       fail.
   * - V1
     - Thresholds written as shares of the supply would re-simulate 90 to
       130 ps off, because signoff reads them as shares of the CSL swing.
     - high
     - Thresholds of 50, 20 and 80 as shares of the CSL swing, inputs
       ramped between csl_vol and csl_voh, outputs measured on the same
       swing, tried first on csl_inv_1.
     - char/decks.py ramps every input between the corner's csl_vol and
       csl_voh and measures every output on the swing it settles to, and
       each Liberty says so in its header. csl_inv_1 alone was tried first
       with ``signoff run signoff/csl.toml --only liberty,arcs``, and every
       delay and slew item of the combinational cells now passes at all
       five corners. Measuring outputs on the corner's levels instead left
       csl_inv_2's rising slew at ff, 1.32 V, 125 C 5.1% off, because
       csl_inv_2 settles to 0.488 V where csl_voh is 0.475 V.
   * - V2
     - A change rebuilt with ``make`` and ``make views`` but not ``make lib``
       would leave a Liberty a few percent optimistic and untested at most
       grid points.
     - high
     - CI characterises the typical corner into build/lib and the rebuilt
       check compares it; every Liberty records each cell's netlist
       fingerprint.
     - ``make test`` runs ``make libtt`` before the sign-off, whose rebuilt
       check compares build/lib/skelvo_csl_tt.lib with lib/. Every cell
       group carries the SHA-256 of its extracted netlist, and
       tests/test_char.py compares it with a fresh ``signoff extract`` at
       all five corners and fails on a copy with one capacitor changed.
       The planted fault bias_ratio_half halves MN_MIR in csl_bias and
       remakes the layout only, and the arcs check fails on the stale
       Liberty.
   * - V3
     - Five corners at 20 core-minutes for two would take 25 minutes on
       2 cores.
     - high
     - Budgets of 12 core-minutes for the typical corner and 60 for all
       five, printed by ``make lib``.
     - ``make lib`` prints its core-minutes of ngspice: 29.8 for the five
       corners and 5.7 for the typical corner alone, with csl_dffr_1's
       clock to Q, clear, setup and hold tables. Each table of delays is
       swept in one ngspice process, and each constraint table is found by
       bisection with its brackets seeded from a neighbour.

Findings after landing
----------------------

Each row below is a fault found in the landed library, with its fix and the
check that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 31 31

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - csl_dffr_1's removal sat on the master's metastable point, so after
       a CLK pulse during reset a release at the table took D.
     - high
     - Removal keeps M within 20% of its swing, with and without that
       pulse.
     - removal_dffr_held and removal_dffs_held.
   * - L2
     - The README gave no wait after power-up before RESET_B's release;
       released 25 ns after the ramp, the counter miscounted.
     - medium
     - The Block section gives the least wait at each corner, 205 ns at
       tt.
     - benches/powerup.py.
