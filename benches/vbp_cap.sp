* VBP to VDD capacitance of every drawn cell, extracted

* VBP at its working level, from csl_bias on a quiet supply
vsup vdd 0 {vdd}
iref vdd iref {iunit}
xbias iref vdd 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}
ecopy vbpc 0 vbp 0 1

* Inputs at the levels of a stage driven by a like stage, on the quiet supply
vlow in 0 0
x1 high in vdd 0 0 vbp csl_inv_1
x2 low high vdd 0 0 vbp csl_inv_1

* Each cell on a supply that carries the AC, its VBP held by the copy
* through a source that meters the current. The stage cells hold their
* outputs high, where MP_SRC sits at its least VSD.
vinvsup vinv 0 dc {vdd} ac 1
vinvvbp vbpc vbpinv 0
xinv yinv low vinv 0 0 vbpinv csl_inv_1

vnandsup vnand 0 dc {vdd} ac 1
vnandvbp vbpc vbpnand 0
xnand ynand low low vnand 0 0 vbpnand csl_nand2_1

vdffsup vdff 0 dc {vdd} ac 1
vdffvbp vbpc vbpdff 0
xdff qdff low low low vdff 0 0 vbpdff csl_dffr_1

vinv2sup vinv2 0 dc {vdd} ac 1
vinv2vbp vbpc vbpinv2 0
xinv2 yinv2 low vinv2 0 0 vbpinv2 csl_inv_2

vbufsup vbuf 0 dc {vdd} ac 1
vbufvbp vbpc vbpbuf 0
xbuf ybuf high vbuf 0 0 vbpbuf csl_buf_1

vtiesup vtie 0 dc {vdd} ac 1
vtievbp vbpc vbptie 0
xtie hitie lotie vtie 0 0 vbptie csl_tie

vfillsup vfill 0 dc {vdd} ac 1
vfillvbp vbpc vbpfill 0
xfill vfill 0 0 vbpfill csl_fill

vtapsup vtap 0 dc {vdd} ac 1
vtapvbp vbpc vbptap 0
xtap vtap 0 0 vbptap csl_tap

* csl_bias on its own supply and reference, its VBP metered to ground
vbiassup vbiasv 0 dc {vdd} ac 1
ibias vbiasv irefb {iunit}
vbiasvbp vbpb 0 dc 0
xbiascell irefb vbiasv 0 0 vbpb csl_bias

.control
op

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbp) > 0 & v(vbp) < v(vdd) & v(iref) < v(vdd)
  let bias_ok = 1
end
print bias_ok

let vbp_v = v(vbp)
print vbp_v
alter vbiasvbp dc = $&vbp_v
ac lin 1 1e8 1e8
let scale = 1e15 / (2 * 3.14159265 * 1e8)
let inv_ff = abs(imag(i(vinvvbp))) * scale
let nand2_ff = abs(imag(i(vnandvbp))) * scale
let dffr_ff = abs(imag(i(vdffvbp))) * scale
let inv2_ff = abs(imag(i(vinv2vbp))) * scale
let buf_ff = abs(imag(i(vbufvbp))) * scale
let tie_ff = abs(imag(i(vtievbp))) * scale
let fill_ff = abs(imag(i(vfillvbp))) * scale
let tap_ff = abs(imag(i(vtapvbp))) * scale
let bias_ff = abs(imag(i(vbiasvbp))) * scale
print inv_ff nand2_ff dffr_ff inv2_ff buf_ff tie_ff fill_ff tap_ff bias_ff
.endc
.end
