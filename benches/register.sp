* Two-flop shift register of csl_dffr_1, both CLK pins on one clock driver

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Periods of the register clocked by csl_inv_1 and of the one clocked by csl_buf_1
.param period_inv = 10n
.param period_buf = 5n
vperiod period 0 {period_inv}

* Clock sources at the CSL levels, each rising 20 ns + k periods
vclk_inv clksrc_inv 0 pulse({csl_vol} {csl_voh} 20n 50p 50p {period_inv / 2 - 50p} {period_inv})
vclk_buf clksrc_buf 0 pulse({csl_vol} {csl_voh} 20n 50p 50p {period_buf / 2 - 50p} {period_buf})

* D1 patterns, the complement of each bit half a period ahead of its edge.
* Written by `python3 benches/register.py pwl` from the pattern of the
* figures script.
vpat_inv pat_inv 0 pwl(
+ 0 {csl_vol} {20n + 2.5 * period_inv} {csl_vol} {20n + 2.5 * period_inv + 50p} {csl_voh} {20n + 3.5 * period_inv} {csl_voh} {20n + 3.5 * period_inv + 50p} {csl_vol} {20n + 4.5 * period_inv} {csl_vol} {20n + 4.5 * period_inv + 50p} {csl_voh}
+ {20n + 5.5 * period_inv} {csl_voh} {20n + 5.5 * period_inv + 50p} {csl_vol} {20n + 6.5 * period_inv} {csl_vol} {20n + 6.5 * period_inv + 50p} {csl_voh} {20n + 8.5 * period_inv} {csl_voh} {20n + 8.5 * period_inv + 50p} {csl_vol} {20n + 13.5 * period_inv} {csl_vol} {20n + 13.5 * period_inv + 50p} {csl_voh}
+ {20n + 14.5 * period_inv} {csl_voh} {20n + 14.5 * period_inv + 50p} {csl_vol} {20n + 15.5 * period_inv} {csl_vol} {20n + 15.5 * period_inv + 50p} {csl_voh} {20n + 19.5 * period_inv} {csl_voh} {20n + 19.5 * period_inv + 50p} {csl_vol} {20n + 22.5 * period_inv} {csl_vol} {20n + 22.5 * period_inv + 50p} {csl_voh}
+ {20n + 25.5 * period_inv} {csl_voh} {20n + 25.5 * period_inv + 50p} {csl_vol} {20n + 26.5 * period_inv} {csl_vol} {20n + 26.5 * period_inv + 50p} {csl_voh} {20n + 28.5 * period_inv} {csl_voh} {20n + 28.5 * period_inv + 50p} {csl_vol} {20n + 29.5 * period_inv} {csl_vol} {20n + 29.5 * period_inv + 50p} {csl_voh}
+ {20n + 31.5 * period_inv} {csl_voh} {20n + 31.5 * period_inv + 50p} {csl_vol} {20n + 33.5 * period_inv} {csl_vol} {20n + 33.5 * period_inv + 50p} {csl_voh} {20n + 34.5 * period_inv} {csl_voh} {20n + 34.5 * period_inv + 50p} {csl_vol} {20n + 36.5 * period_inv} {csl_vol} {20n + 36.5 * period_inv + 50p} {csl_voh}
+ {20n + 37.5 * period_inv} {csl_voh} {20n + 37.5 * period_inv + 50p} {csl_vol} {20n + 38.5 * period_inv} {csl_vol} {20n + 38.5 * period_inv + 50p} {csl_voh} {20n + 39.5 * period_inv} {csl_voh} {20n + 39.5 * period_inv + 50p} {csl_vol})
vpat_buf pat_buf 0 pwl(
+ 0 {csl_vol} {20n + 2.5 * period_buf} {csl_vol} {20n + 2.5 * period_buf + 50p} {csl_voh} {20n + 3.5 * period_buf} {csl_voh} {20n + 3.5 * period_buf + 50p} {csl_vol} {20n + 4.5 * period_buf} {csl_vol} {20n + 4.5 * period_buf + 50p} {csl_voh}
+ {20n + 5.5 * period_buf} {csl_voh} {20n + 5.5 * period_buf + 50p} {csl_vol} {20n + 6.5 * period_buf} {csl_vol} {20n + 6.5 * period_buf + 50p} {csl_voh} {20n + 8.5 * period_buf} {csl_voh} {20n + 8.5 * period_buf + 50p} {csl_vol} {20n + 13.5 * period_buf} {csl_vol} {20n + 13.5 * period_buf + 50p} {csl_voh}
+ {20n + 14.5 * period_buf} {csl_voh} {20n + 14.5 * period_buf + 50p} {csl_vol} {20n + 15.5 * period_buf} {csl_vol} {20n + 15.5 * period_buf + 50p} {csl_voh} {20n + 19.5 * period_buf} {csl_voh} {20n + 19.5 * period_buf + 50p} {csl_vol} {20n + 22.5 * period_buf} {csl_vol} {20n + 22.5 * period_buf + 50p} {csl_voh}
+ {20n + 25.5 * period_buf} {csl_voh} {20n + 25.5 * period_buf + 50p} {csl_vol} {20n + 26.5 * period_buf} {csl_vol} {20n + 26.5 * period_buf + 50p} {csl_voh} {20n + 28.5 * period_buf} {csl_voh} {20n + 28.5 * period_buf + 50p} {csl_vol} {20n + 29.5 * period_buf} {csl_vol} {20n + 29.5 * period_buf + 50p} {csl_voh}
+ {20n + 31.5 * period_buf} {csl_voh} {20n + 31.5 * period_buf + 50p} {csl_vol} {20n + 33.5 * period_buf} {csl_vol} {20n + 33.5 * period_buf + 50p} {csl_voh} {20n + 34.5 * period_buf} {csl_voh} {20n + 34.5 * period_buf + 50p} {csl_vol} {20n + 36.5 * period_buf} {csl_vol} {20n + 36.5 * period_buf + 50p} {csl_voh}
+ {20n + 37.5 * period_buf} {csl_voh} {20n + 37.5 * period_buf + 50p} {csl_vol} {20n + 38.5 * period_buf} {csl_vol} {20n + 38.5 * period_buf + 50p} {csl_voh} {20n + 39.5 * period_buf} {csl_voh} {20n + 39.5 * period_buf + 50p} {csl_vol})

* RESET_B held high
vreset reset_b 0 {csl_voh}

* Register clocked by one csl_inv_1, itself driven by a like stage
xshape_inv clkin_inv clksrc_inv vdd 0 0 vbp csl_inv_1
xdriver_inv clk_inv clkin_inv vdd 0 0 vbp csl_inv_1
xdata_inv d1_inv pat_inv vdd 0 0 vbp csl_inv_1
xff1_inv q1_inv clk_inv d1_inv reset_b vdd 0 0 vbp csl_dffr_1
xff2_inv q2_inv clk_inv q1_inv reset_b vdd 0 0 vbp csl_dffr_1
xload_inv qload_inv q2_inv vdd 0 0 vbp csl_inv_1

* Register clocked by one csl_buf_1, itself driven by a like stage
xshape_buf clkin_buf clksrc_buf vdd 0 0 vbp csl_buf_1
xdriver_buf clk_buf clkin_buf vdd 0 0 vbp csl_buf_1
xdata_buf d1_buf pat_buf vdd 0 0 vbp csl_inv_1
xff1_buf q1_buf clk_buf d1_buf reset_b vdd 0 0 vbp csl_dffr_1
xff2_buf q2_buf clk_buf q1_buf reset_b vdd 0 0 vbp csl_dffr_1
xload_buf qload_buf q2_buf vdd 0 0 vbp csl_inv_1

* Registers of csl_dffs_1 and csl_edff_1 at the csl_inv_1 register's
* period, each on a csl_inv_1 driver of its own, with SET_B and DE high
xshape_dffs clkin_dffs clksrc_inv vdd 0 0 vbp csl_inv_1
xdriver_dffs clk_dffs clkin_dffs vdd 0 0 vbp csl_inv_1
xdata_dffs d1_dffs pat_inv vdd 0 0 vbp csl_inv_1
xff1_dffs q1_dffs clk_dffs d1_dffs reset_b vdd 0 0 vbp csl_dffs_1
xff2_dffs q2_dffs clk_dffs q1_dffs reset_b vdd 0 0 vbp csl_dffs_1
xload_dffs qload_dffs q2_dffs vdd 0 0 vbp csl_inv_1
xshape_edff clkin_edff clksrc_inv vdd 0 0 vbp csl_inv_1
xdriver_edff clk_edff clkin_edff vdd 0 0 vbp csl_inv_1
xdata_edff d1_edff pat_inv vdd 0 0 vbp csl_inv_1
xff1_edff q1_edff clk_edff d1_edff reset_b vdd 0 0 vbp csl_edff_1
xff2_edff q2_edff clk_edff q1_edff reset_b vdd 0 0 vbp csl_edff_1
xload_edff qload_edff q2_edff vdd 0 0 vbp csl_inv_1

.control
op

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp) > 0 & v(vbp) < v(vdd) & v(iref) < v(vdd)
  let bias_ok = 1
end
print bias_ok

let stop = 20n + 43 * v(period)
tran 10p $&stop 0 50p

* CLK pins and outputs on an even 10 ps grid for benches/register.py
linearize v(clk_inv) v(q1_inv) v(q2_inv) v(clk_buf) v(q1_buf) v(q2_buf) v(clk_dffs) v(q1_dffs) v(q2_dffs) v(clk_edff) v(q1_edff) v(q2_edff)
set wr_singlescale
set wr_vecnames
wrdata register.txt v(clk_inv) v(q1_inv) v(q2_inv) v(clk_buf) v(q1_buf) v(q2_buf) v(clk_dffs) v(q1_dffs) v(q2_dffs) v(clk_edff) v(q1_edff) v(q2_edff)
.endc
.end
