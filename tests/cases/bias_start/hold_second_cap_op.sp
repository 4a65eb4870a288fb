* Operating point of the hold bench with a second VBP capacitor at each flip-flop

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Rail sources, each through two like stages so every pin sees CSL levels.
* CLK rises at 20, 56 and 92 ns and falls at 38, 74 and 110 ns.
* D of the Q = 1 flops is high at each rising edge and low from 5 ns
* before each falling edge to 5 ns after it, the complement of Q there.
* D of the Q = 0 flops is the reverse.
vrst rst 0 pwl(0 0 6n 0 6.1n {vdd})
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 18n 36n)
vdone done 0 pulse({vdd} 0 33n 100p 100p 10n 36n)
vdzero dzero 0 pulse(0 {vdd} 33n 100p 100p 10n 36n)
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

* 10 fF more for each unit current of the clock inverter on its output
* (CKB carries two), which widens the gap after CLK falls by as much as
* 10 fF did on a clock inverter of one unit current
.param ckb_load = 20f
c1s xq1s.ckb 0 {ckb_load}
c1l xq1l.ckb 0 {ckb_load}
c0s xq0s.ckb 0 {ckb_load}
c0l xq0l.ckb 0 {ckb_load}

* A second VBP capacitor at each flip-flop, as csl_dffr_1 of the earlier
* clock path held it beside its clock inverter (W 0.8 um, L 1.06 um)
xcap2 vdd vbp vdd vdd sg13_lv_pmos w=0.8u l=1.06u ng=1 m=4

.control
op

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp) > 0 & v(vbp) < v(vdd) & v(iref) < v(vdd)
  let bias_ok = 1
end
let vbp_v = v(vbp)
let iref_v = v(iref)
print bias_ok vbp_v iref_v
.endc
.end
