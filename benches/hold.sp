* csl_dffr_1, csl_dffs_1 and csl_edff_1 hold Q = 1 and Q = 0 across falling CLK edges, with 20 fF more on CKB

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Rail sources, each through two like stages so every pin sees CSL levels.
* CLK rises at 20, 56 and 92 ns and falls at 38, 74 and 110 ns.
* D of the Q = 1 flops is high at each rising edge and low from 7 ns
* before each falling edge to 7 ns after it, the complement of Q there.
* D of the Q = 0 flops is the reverse. Each D line is two csl_inv_1 into
* the D pins of six flops, whose edge takes about 4 ns at ss, 1.08 V,
* -40 C, so the sources move 7 ns ahead of the edge and D is read from
* 1 ns before it. With 5 ns, one of the 30 mismatch samples at that corner
* had D 1.1 mV under VIH at the read, still rising.
vrst rst 0 pwl(0 0 6n 0 6.1n {vdd})
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 18n 36n)
vdone done 0 pulse({vdd} 0 31n 100p 100p 14n 36n)
vdzero dzero 0 pulse(0 {vdd} 31n 100p 100p 14n 36n)
xr1 rst1 rst vdd 0 0 vbp csl_inv_1
xr2 reset_b rst1 vdd 0 0 vbp csl_inv_1
xd1a done1 done vdd 0 0 vbp csl_inv_1
xd1b d1 done1 vdd 0 0 vbp csl_inv_1
xd0a dzero1 dzero vdd 0 0 vbp csl_inv_1
xd0b d0 dzero1 vdd 0 0 vbp csl_inv_1

* One clock driver per flop, as one csl_inv_1 drives a CLK pin in a block
xc1s clk1s clkb vdd 0 0 vbp csl_inv_1
xc1l clk1l clkb vdd 0 0 vbp csl_inv_1
xc0s clk0s clkb vdd 0 0 vbp csl_inv_1
xc0l clk0l clkb vdd 0 0 vbp csl_inv_1
xcb clkb clk vdd 0 0 vbp csl_inv_1

* Flops at the smallest load (Q alone) and the largest (eight like inputs)
xq1s q1s clk1s d1 reset_b vdd 0 0 vbp csl_dffr_1
xq1l q1l clk1l d1 reset_b vdd 0 0 vbp csl_dffr_1
xq0s q0s clk0s d0 reset_b vdd 0 0 vbp csl_dffr_1
xq0l q0l clk0l d0 reset_b vdd 0 0 vbp csl_dffr_1
xl1 l1 q1l vdd 0 0 vbp csl_inv_1 m=8
xl0 l0 q0l vdd 0 0 vbp csl_inv_1 m=8

* The set and enable flip-flops in the same four places, with SET_B and DE
* on the reset line: csl_dffs_1 starts set and csl_edff_1 loads from the
* first rising edge on
xcs1s clks1s clkb vdd 0 0 vbp csl_inv_1
xcs1l clks1l clkb vdd 0 0 vbp csl_inv_1
xcs0s clks0s clkb vdd 0 0 vbp csl_inv_1
xcs0l clks0l clkb vdd 0 0 vbp csl_inv_1
xce1s clke1s clkb vdd 0 0 vbp csl_inv_1
xce1l clke1l clkb vdd 0 0 vbp csl_inv_1
xce0s clke0s clkb vdd 0 0 vbp csl_inv_1
xce0l clke0l clkb vdd 0 0 vbp csl_inv_1
xs1s s1s clks1s d1 reset_b vdd 0 0 vbp csl_dffs_1
xs1l s1l clks1l d1 reset_b vdd 0 0 vbp csl_dffs_1
xs0s s0s clks0s d0 reset_b vdd 0 0 vbp csl_dffs_1
xs0l s0l clks0l d0 reset_b vdd 0 0 vbp csl_dffs_1
xe1s e1s clke1s d1 reset_b vdd 0 0 vbp csl_edff_1
xe1l e1l clke1l d1 reset_b vdd 0 0 vbp csl_edff_1
xe0s e0s clke0s d0 reset_b vdd 0 0 vbp csl_edff_1
xe0l e0l clke0l d0 reset_b vdd 0 0 vbp csl_edff_1
xls1 ls1 s1l vdd 0 0 vbp csl_inv_1 m=8
xls0 ls0 s0l vdd 0 0 vbp csl_inv_1 m=8
xle1 le1 e1l vdd 0 0 vbp csl_inv_1 m=8
xle0 le0 e0l vdd 0 0 vbp csl_inv_1 m=8

* 10 fF more for each unit current of the clock inverter on its output
* (CKB carries two), which widens the gap after CLK falls by as much as
* 10 fF did on a clock inverter of one unit current
.param ckb_load = 20f
c1s xq1s.ckb 0 {ckb_load}
c1l xq1l.ckb 0 {ckb_load}
c0s xq0s.ckb 0 {ckb_load}
c0l xq0l.ckb 0 {ckb_load}
cs1s xs1s.ckb 0 {ckb_load}
cs1l xs1l.ckb 0 {ckb_load}
cs0s xs0s.ckb 0 {ckb_load}
cs0l xs0l.ckb 0 {ckb_load}
ce1s xe1s.ckb 0 {ckb_load}
ce1l xe1l.ckb 0 {ckb_load}
ce0s xe0s.ckb 0 {ckb_load}
ce0l xe0l.ckb 0 {ckb_load}

* The receiving stage's unity-gain points, readable after the run
vvil vil 0 {csl_vil}
vvih vih 0 {csl_vih}

.control
tran 50p 125n

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp)[0] > 0 & v(vbp)[0] < v(vdd)[0] & v(iref)[0] < v(vdd)[0]
  let bias_ok = 1
end
print bias_ok

* Q = 1 from just before the first falling edge on, Q = 0 from reset on
meas tran q1s_min min v(q1s) from=37n to=125n
meas tran q1l_min min v(q1l) from=37n to=125n
meas tran q0s_max max v(q0s) from=10n to=125n
meas tran q0l_max max v(q0l) from=10n to=125n

* D at every falling edge, to show that the race was run
meas tran d1_fall max v(d1) from=37n to=39n
meas tran d1_fall2 max v(d1) from=109n to=111n
meas tran d0_fall min v(d0) from=37n to=39n
meas tran d0_fall2 min v(d0) from=109n to=111n

let low_in = v(vil)[0]
let high_in = v(vih)[0]
print q1s_min q1l_min q0s_max q0l_max low_in high_in
let q1_held = 0
if q1s_min > high_in & q1l_min > high_in & d1_fall < low_in & d1_fall2 < low_in
  let q1_held = 1
end
let q0_held = 0
if q0s_max < low_in & q0l_max < low_in & d0_fall > high_in & d0_fall2 > high_in
  let q0_held = 1
end
print q1_held q0_held

* The set and enable flip-flops, Q = 0 read once the first rising edge has loaded it
meas tran s1_min min v(s1s) from=37n to=125n
meas tran s1l_min min v(s1l) from=37n to=125n
meas tran s0_max max v(s0s) from=30n to=125n
meas tran s0l_max max v(s0l) from=30n to=125n
meas tran e1_min min v(e1s) from=37n to=125n
meas tran e1l_min min v(e1l) from=37n to=125n
meas tran e0_max max v(e0s) from=30n to=125n
meas tran e0l_max max v(e0l) from=30n to=125n
let dffs_q1_held = 0
if s1_min > high_in & s1l_min > high_in & d1_fall < low_in & d1_fall2 < low_in
  let dffs_q1_held = 1
end
let dffs_q0_held = 0
if s0_max < low_in & s0l_max < low_in & d0_fall > high_in & d0_fall2 > high_in
  let dffs_q0_held = 1
end
let edff_q1_held = 0
if e1_min > high_in & e1l_min > high_in & d1_fall < low_in & d1_fall2 < low_in
  let edff_q1_held = 1
end
let edff_q0_held = 0
if e0_max < low_in & e0l_max < low_in & d0_fall > high_in & d0_fall2 > high_in
  let edff_q0_held = 1
end
print dffs_q1_held dffs_q0_held edff_q1_held edff_q0_held
.endc
.end
