* CSL inverter chain across corners, schematic level
*
* Five csl_inv_1 stages with the first-cut sizes, biased by a PMOS diode
* equal to MP_SRC that carries an ideal 10 uA. Stage 3 is driven by a
* like stage and loaded by one. run_chain.sh sets the corner, supply and
* temperatures.

.param vsup=1.2
.lib cornerMOSlv.lib mos_tt

.subckt csl_inv y a vdd gnd sub vbp
XMP_SRC y vbp vdd vdd sg13_lv_pmos w=2.4u l=1.5u ng=3
XMN_DIODE y y gnd sub sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN_IN y a gnd sub sg13_lv_nmos w=1.68u l=0.13u ng=1
.ends

vdd vdd 0 {vsup}
XMB vbp vbp vdd vdd sg13_lv_pmos w=2.4u l=1.5u ng=3
ib vbp 0 10u
vin in 0 pulse(0 {vsup} 1n 50p 50p 20n 40n)
x1 n1 in vdd 0 0 vbp csl_inv
x2 n2 n1 vdd 0 0 vbp csl_inv
x3 n3 n2 vdd 0 0 vbp csl_inv
x4 n4 n3 vdd 0 0 vbp csl_inv
x5 n5 n4 vdd 0 0 vbp csl_inv

* Second chain held high at its input, for the DC low level
x21 n21 vdd vdd 0 0 vbp csl_inv
x22 n22 n21 vdd 0 0 vbp csl_inv
x23 n23 n22 vdd 0 0 vbp csl_inv
x24 n24 n23 vdd 0 0 vbp csl_inv

* Test current into stage 3 output for its capacitance, zero outside AC
iprobe 0 n3 dc 0 ac 1

.control
foreach temperature TEMPERATURES
  option temp=$temperature
  tran 5p 60n
  let voh = maximum(v(n3))
  let vol = minimum(v(n3))
  let middle = (voh + vol) / 2
  meas tran in_rise when v(n2)=middle cross=1
  meas tran out_fall when v(n3)=middle cross=1
  meas tran in_fall when v(n2)=middle cross=2
  meas tran out_rise when v(n3)=middle cross=2
  let tphl_ps = (out_fall - in_rise) * 1e12
  let tplh_ps = (out_rise - in_fall) * 1e12

  * Direction of each measured output edge
  let before_fall = out_fall - 20p
  let after_fall = out_fall + 20p
  let before_rise = out_rise - 20p
  let after_rise = out_rise + 20p
  meas tran fall_start find v(n3) at=before_fall
  meas tran fall_end find v(n3) at=after_fall
  meas tran rise_start find v(n3) at=before_rise
  meas tran rise_end find v(n3) at=after_rise
  let fall_sense = fall_end - fall_start
  let rise_sense = rise_end - rise_start
  let half_swing = (voh - vol) / 2
  set half_swing_value = "$&half_swing"
  echo "temp = $temperature"
  print voh vol tphl_ps tplh_ps fall_sense rise_sense

  * Second simulation: DC levels of both chains
  op
  let voh_dc = v(n3)
  let vol_dc = v(n23)
  print voh_dc vol_dc

  * Second simulation: capacitance of stage 3 output while high
  ac lin 1 1e9 1e9
  let node_ff = real(imag(1 / v(n3)) / (2 * 3.14159265 * 1e9) * 1e15)
  let tplh_hand_ps = node_ff * 1e-15 * $half_swing_value / 10u * 1e12
  print node_ff tplh_hand_ps
end
.endc
.end
