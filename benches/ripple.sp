* Supply current ripple of csl_dffr_1 and its row's VBP network, beside sg13g2_dfrbp_1

* Both flip-flops clock at 100 MHz from 5 ns on, and D toggles every cycle,
* changing 5 ns after each rising edge. RESET_B is released at 3 ns. From
* 220 ns the clock runs at 50 MHz with CLK high for 15 ns and D changing
* 5 ns into each high phase, so a master that fails to hold passes the new
* D to Q before the next edge. At 100 MHz a CSL D reaches the pins only
* just before CLK falls, and such a flip-flop still shifts correctly.
vclkfast clkfast 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vdfast dfast 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vclkslow clkslow 0 pulse(0 {vdd} 225n 50p 50p 14.95n 20n)
vdslow dslow 0 pulse(0 {vdd} 230n 50p 50p 19.95n 40n)
bclkr clkr 0 v = time < 222n ? v(clkfast) : v(clkslow)
bdr dr 0 v = time < 222n ? v(dfast) : v(dslow)
vrstr rstr 0 pwl(0 0 3n 0 3.05n {vdd})

* CSL flip-flop on its own supply
vff vff 0 {vdd}
xdut q clk d reset_b vff 0 0 vbp csl_dffr_1

* Its drivers and its load, csl_inv_1 stages on a supply of their own.
* Each pin sees a stage that a like stage drives. The drivers take VBP from
* a csl_bias of their own, because the charge that their edges couple into a
* shared VBP would show up in the network's supply as the flip-flop's ripple.
vdrv vdrv 0 {vdd}
irefdrv vdrv irefdrv {iunit}
xbiasdrv irefdrv vdrv 0 0 vbpdrv csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(irefdrv)={vdd/2} v(vbpdrv)={vdd/2}
xc1 clk1 clkr vdrv 0 0 vbpdrv csl_inv_1
xc2 clk clk1 vdrv 0 0 vbpdrv csl_inv_1
xd1 d1 dr vdrv 0 0 vbpdrv csl_inv_1
xd2 d d1 vdrv 0 0 vbpdrv csl_inv_1
xr1 r1 rstr vdrv 0 0 vbpdrv csl_inv_1
xr2 reset_b r1 vdrv 0 0 vbpdrv csl_inv_1
xload qload q vdrv 0 0 vbpdrv csl_inv_1

* The VBP network of the flip-flop's row on a supply of its own: what
* block/csl_counter.v places beside its four csl_dffr_1 in make block, less
* the flip-flop under test. That is one csl_bias, 111 csl_tap (the tap
* columns and every gap of four sites), 54 csl_fill and 72 quiet unit
* stages: 16 csl_nand2_1, 2 csl_inv_1, csl_inv_2 (2), three csl_buf_1 (3
* each), csl_tie (2), the other three csl_dffr_1 (8 each), the enable
* register csl_dffs_1 (8) and the carry register csl_edff_1 (9), drawn here
* as csl_inv_1 with their inputs low. make block checks these counts
* against the routed block.
vnet vnet 0 {vdd}
iref vnet iref {iunit}
xbias iref vnet 0 0 vbp csl_bias
* Start the bias at mid-supply: the ideal IREF into its diode also has a
* root far above VDD, which the operating point can land on at ss, -40 C
.nodeset v(iref)={vdd/2} v(vbp)={vdd/2}
xtaps vnet 0 0 vbp csl_tap m=111
xfills vnet 0 0 vbp csl_fill m=54
xquiet quiet 0 vnet 0 0 vbp csl_inv_1 m=72

* Kit flip-flop on its own supply, its drivers and load on another
vkit vkit 0 {vdd}
xkit kq kqn kclk kd kreset_b vkit 0 sg13g2_dfrbp_1
vkdrv vkdrv 0 {vdd}
xkc kclk clkr vkdrv 0 sg13g2_buf_1
xkd kd dr vkdrv 0 sg13g2_buf_1
xkr kreset_b rstr vkdrv 0 sg13g2_buf_1
xkload kqload kq vkdrv 0 sg13g2_inv_1

.control
tran 10p 320n

* Fail on a dead bias: VBP outside the supply or IREF's node above it
let bias_ok = 0
if v(vbpdrv)[0] > 0 & v(vbpdrv)[0] < v(vdrv)[0] & v(irefdrv)[0] < v(vdrv)[0] & v(vbp)[0] > 0 & v(vbp)[0] < v(vnet)[0] & v(iref)[0] < v(vnet)[0]
  let bias_ok = 1
end
print bias_ok

* Supply currents as drawn from each supply, on an even 10 ps grid
let i_kit = -i(vkit)
let i_csl = -i(vff)
let i_net = -i(vnet)
linearize i_kit i_csl i_net v(vbp) v(clk) v(d) v(q) v(kclk) v(kd) v(kq)
set wr_singlescale
set wr_vecnames
wrdata ripple.txt i_kit i_csl i_net v(vbp) v(clk) v(d) v(q) v(kclk) v(kd) v(kq)
.endc
.end
