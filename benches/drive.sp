* CSL drive: csl_inv_2 and csl_buf_1, each driven by csl_inv_1

* Supply and bias from the unit reference current
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}

* Shape the input edge through one like stage, which loads all four drivers
vin in 0 pulse(0 {vdd} 2n 50p 50p 15n 30n)
xshape s in vdd 0 0 vbp csl_inv_1

* csl_inv_2 into four csl_inv_1
xd1 a1 s vdd 0 0 vbp csl_inv_1
xinv2 y1 a1 vdd 0 0 vbp csl_inv_2
x1l0 z1l0 y1 vdd 0 0 vbp csl_inv_1
x1l1 z1l1 y1 vdd 0 0 vbp csl_inv_1
x1l2 z1l2 y1 vdd 0 0 vbp csl_inv_1
x1l3 z1l3 y1 vdd 0 0 vbp csl_inv_1

* csl_buf_1 into four csl_inv_1
xd2 a2 s vdd 0 0 vbp csl_inv_1
xbuf4 y2 a2 vdd 0 0 vbp csl_buf_1
x2l0 z2l0 y2 vdd 0 0 vbp csl_inv_1
x2l1 z2l1 y2 vdd 0 0 vbp csl_inv_1
x2l2 z2l2 y2 vdd 0 0 vbp csl_inv_1
x2l3 z2l3 y2 vdd 0 0 vbp csl_inv_1

* csl_buf_1 into eight csl_inv_1
xd3 a3 s vdd 0 0 vbp csl_inv_1
xbuf8 y3 a3 vdd 0 0 vbp csl_buf_1
x3l0 z3l0 y3 vdd 0 0 vbp csl_inv_1
x3l1 z3l1 y3 vdd 0 0 vbp csl_inv_1
x3l2 z3l2 y3 vdd 0 0 vbp csl_inv_1
x3l3 z3l3 y3 vdd 0 0 vbp csl_inv_1
x3l4 z3l4 y3 vdd 0 0 vbp csl_inv_1
x3l5 z3l5 y3 vdd 0 0 vbp csl_inv_1
x3l6 z3l6 y3 vdd 0 0 vbp csl_inv_1
x3l7 z3l7 y3 vdd 0 0 vbp csl_inv_1

* csl_buf_1 into the CLK pins of two csl_dffr_1, D low and RESET_B high
vlow dlow 0 {csl_vol}
vhigh rhigh 0 {csl_voh}
xd4 a4 s vdd 0 0 vbp csl_inv_1
xbufclk y4 a4 vdd 0 0 vbp csl_buf_1
x4f0 q4f0 y4 dlow rhigh vdd 0 0 vbp csl_dffr_1
x4f1 q4f1 y4 dlow rhigh vdd 0 0 vbp csl_dffr_1

.control
tran 2p 34n

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp)[0] > 0 & v(vbp)[0] < v(vdd)[0] & v(iref)[0] < v(vdd)[0]
  let bias_ok = 1
end
print bias_ok

* Thresholds at half of each node's settled swing
meas tran a_low find v(a1) at=1.9n
meas tran a_high find v(a1) at=16.9n
let a_middle = (a_low + a_high) / 2
set a_middle = $&a_middle

* Input edges: every driver's output rises after the first input edge
meas tran a1_rise when v(a1)=$a_middle rise=1
meas tran a1_fall when v(a1)=$a_middle fall=1
meas tran a2_rise when v(a2)=$a_middle rise=1
meas tran a2_fall when v(a2)=$a_middle fall=1
meas tran a3_rise when v(a3)=$a_middle rise=1
meas tran a3_fall when v(a3)=$a_middle fall=1
meas tran a4_rise when v(a4)=$a_middle rise=1
meas tran a4_fall when v(a4)=$a_middle fall=1

* Output levels, high before the first edge for csl_inv_2 and after it for the buffers
meas tran y1_high find v(y1) at=1.9n
meas tran y1_low find v(y1) at=16.9n
meas tran y2_low find v(y2) at=1.9n
meas tran y2_high find v(y2) at=16.9n
meas tran y3_low find v(y3) at=1.9n
meas tran y3_high find v(y3) at=16.9n
meas tran y4_low find v(y4) at=1.9n
meas tran y4_high find v(y4) at=16.9n
let y1_middle = (y1_high + y1_low) / 2
let y2_middle = (y2_high + y2_low) / 2
let y3_middle = (y3_high + y3_low) / 2
let y4_middle = (y4_high + y4_low) / 2
set y1_middle = $&y1_middle
set y2_middle = $&y2_middle
set y3_middle = $&y3_middle
set y4_middle = $&y4_middle

* Output edges
meas tran y1_fall when v(y1)=$y1_middle fall=1
meas tran y1_rise when v(y1)=$y1_middle rise=1
meas tran y2_rise when v(y2)=$y2_middle rise=1
meas tran y2_fall when v(y2)=$y2_middle fall=1
meas tran y3_rise when v(y3)=$y3_middle rise=1
meas tran y3_fall when v(y3)=$y3_middle fall=1
meas tran y4_rise when v(y4)=$y4_middle rise=1
meas tran y4_fall when v(y4)=$y4_middle fall=1

* Delays in ns
let inv2_tphl_ns = (y1_fall - a1_rise) * 1e9
let inv2_tplh_ns = (y1_rise - a1_fall) * 1e9
let buf4_rise_ns = (y2_rise - a2_rise) * 1e9
let buf4_fall_ns = (y2_fall - a2_fall) * 1e9
let buf8_rise_ns = (y3_rise - a3_rise) * 1e9
let buf8_fall_ns = (y3_fall - a3_fall) * 1e9
let bufclk_rise_ns = (y4_rise - a4_rise) * 1e9
let bufclk_fall_ns = (y4_fall - a4_fall) * 1e9
print inv2_tphl_ns inv2_tplh_ns buf4_rise_ns buf4_fall_ns buf8_rise_ns buf8_fall_ns bufclk_rise_ns bufclk_fall_ns
.endc
.end
