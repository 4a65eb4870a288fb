* Removal of csl_dffr_1 and csl_dffs_1 with CLK pulsing during the reset

* Supply, and a csl_bias on the unit current for each flip-flop
vsup vdd 0 {vdd}
iref_r vdd iref_r {iunit}
xbias_r iref_r vdd 0 0 vbp_r csl_bias
iref_s vdd iref_s {iunit}
xbias_s iref_s vdd 0 0 vbp_s csl_bias
* Start each bias at mid-supply, away from the root of an ideal IREF far above VDD
.nodeset v(iref_r)={vdd/2} v(vbp_r)={vdd/2}
.nodeset v(iref_s)={vdd/2} v(vbp_s)={vdd/2}

* Release of RESET_B and SET_B after the tested CLK edge, in ns, which
* benches/removal.py sets to the Liberty's removal at 0.15 ns on both pins.
* ramp is the straight ramp whose 20 to 80 % time is that slew.
.param removal_r = 0
.param removal_s = 0
.param edge = 30n
.param ramp = {0.15n / 0.6}

* CLK pulses high from 10 to 18 ns while both pins are active, as a running
* clock does during reset, and rises again at the tested edge
vclk clk 0 pwl(0 {csl_vol} {10n - ramp / 2} {csl_vol} {10n + ramp / 2} {csl_voh}
+ {18n - ramp / 2} {csl_voh} {18n + ramp / 2} {csl_vol} {edge - ramp / 2} {csl_vol} {edge + ramp / 2} {csl_voh})
vreset_b reset_b 0 pwl(0 {csl_vol} {edge + removal_r * 1n - ramp / 2} {csl_vol}
+ {edge + removal_r * 1n + ramp / 2} {csl_voh})
vset_b set_b 0 pwl(0 {csl_vol} {edge + removal_s * 1n - ramp / 2} {csl_vol}
+ {edge + removal_s * 1n + ramp / 2} {csl_voh})

* D at the level that the edge would load once the pin is released
vd_r d_r 0 {csl_voh}
vd_s d_s 0 {csl_vol}

* Flip-flops, Q at the smallest load of the Liberty's tables
xr q_r clk d_r reset_b vdd 0 0 vbp_r csl_dffr_1
xs q_s clk d_s set_b vdd 0 0 vbp_s csl_dffs_1
cq_r q_r 0 4.3f
cq_s q_s 0 4.3f

.control
set noaskquit
tran 5p 50n 0 5p

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp_r)[0] > 0 & v(vbp_r)[0] < v(vdd)[0] & v(iref_r)[0] < v(vdd)[0] & v(vbp_s)[0] > 0 & v(vbp_s)[0] < v(vdd)[0] & v(iref_s)[0] < v(vdd)[0]
  let bias_ok = 1
end
print bias_ok

* Pins, Q and each master's M on an even 5 ps grid for benches/removal.py
linearize v(clk) v(reset_b) v(set_b) v(q_r) v(q_s) v(xr.m) v(xs.m)
set wr_singlescale
set wr_vecnames
wrdata removal.txt v(clk) v(reset_b) v(set_b) v(q_r) v(q_s) v(xr.m) v(xs.m)
.endc
.end
