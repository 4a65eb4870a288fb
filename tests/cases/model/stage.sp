* CSL stage at tt: ideal 10 uA source, MN_DIODE 0.42/0.13, MN_IN 1.68/0.13
.lib cornerMOSlv.lib mos_tt
.option temp=27
iunit 0 y 10u
va a 0 0
XMN_DIODE y y 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
XMN_IN y a 0 0 sg13_lv_nmos w=1.68u l=0.13u ng=1

.control
* Output high with the input at ground, low with the input at VOH, each
* printed at once because the next analysis starts a new plot
op
let voh = v(y)
print voh
alter va = $&voh
op
let vol = v(y)
print vol

* Threshold where the output equals the input
alter va = 0
dc va 0 1 1m
let diagonal = v(y) - v(a)
meas dc vth when diagonal=0 cross=1
.endc
.end
