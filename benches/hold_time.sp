* Hold time of csl_dffr_1's D after a rising CLK, every pin driven by csl_inv_1

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Case and timing. d_rise = 1 tests D rising after the edge with Q going
* from 1 to 0, d_rise = 0 D falling with Q going from 0 to 1. hold is the
* time from CLK's half swing to D's at the flip-flop's pins. clk_lag and
* d_lag are the delays from each rail source's half swing to its pin's,
* which benches/hold_time.py measures in a run with D far from the edge.
.param d_rise = 1
.param hold = 6n
.param clk_lag = 0
.param d_lag = 0
.param edge = 30n

* Rail sources, each through two like stages so every pin sees CSL edges.
* A first CLK pulse at 10 ns loads Q = 1 for the rising case. D moves to
* the level that the edge loads at 25 ns, then makes its edge hold after
* CLK's.
vrst rst 0 pwl(0 0 2n 0 2.1n {vdd})
vclk clk_rail 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0
+ {edge - clk_lag - 50p} 0 {edge - clk_lag + 50p} {vdd})
vd d_rail 0 pwl(0 0 4n 0 4.1n {d_rise * vdd} 25n {d_rise * vdd} 25.1n {(1 - d_rise) * vdd}
+ {edge + hold - d_lag - 50p} {(1 - d_rise) * vdd} {edge + hold - d_lag + 50p} {d_rise * vdd})
xr1 rst1 rst vdd 0 0 vbp csl_inv_1
xr2 reset_b rst1 vdd 0 0 vbp csl_inv_1
xd1 d1 d_rail vdd 0 0 vbp csl_inv_1
xd2 d d1 vdd 0 0 vbp csl_inv_1

* The flip-flop's own clock driver, as one csl_inv_1 drives a CLK pin in a block
xc1 clk1 clk_rail vdd 0 0 vbp csl_inv_1
xc2 clk clk1 vdd 0 0 vbp csl_inv_1

* Flip-flop with Q into one like input, the smallest load of the Liberty's tables
xff q clk d reset_b vdd 0 0 vbp csl_dffr_1
xload qload q vdd 0 0 vbp csl_inv_1

.control
set noaskquit
tran 5p 40n 0 20p

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp)[0] > 0 & v(vbp)[0] < v(vdd)[0] & v(iref)[0] < v(vdd)[0]
  let bias_ok = 1
end
print bias_ok

* Pins on an even 5 ps grid for benches/hold_time.py
linearize v(clk) v(d) v(q)
set wr_singlescale
set wr_vecnames
wrdata hold_time.txt v(clk) v(d) v(q)
.endc
.end
