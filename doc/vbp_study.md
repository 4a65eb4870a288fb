# VBP study

A CSL block draws a nearly constant current, but every clock edge couples charge into VBP, and a VBP that moves changes the current of every source at once. The block ripple bench (benches/block_ripple.sp, see the README) shows how large that is on the routed counter: at tt its supply carries a line at the 100 MHz clock of 13.4 uA, 92% of the line of the same counter in kit cells. This study measures what holds VBP still or stops the charge where it enters, on that bench, at tt (100 MHz) and at ss, 1.08 V, -40 C (50 MHz).

## Levers

`python3 benches/vbp_study.py` writes a variant of the block deck for each lever and runs it with `signoff sim` at both corners. The wiring levers edit the extracted netlists of the base run and run the same deck with ngspice and benches/block_ripple.py.

| Lever | What the variant adds | Area | Current |
|---|---|---|---|
| base | the counter as routed at e83a12e (18 csl_tap, 426 csl_fill) | | |
| decap | 106 four-site PMOS capacitors from VBP to VDD, each csl_tap's MP_CAP (W 0.8 um, L 1.01 um), where the fillers go | none, in filler sites | none |
| mim | 1.8 pF from VBP to VDD, an ideal capacitor for a MIM over half of the 2400 um² core at 1.5 fF/um² | none in the rows, the top metals over half the core | none |
| bias4 | VBP's diode carrying four unit currents, drawn as three more csl_bias on VBP | +50.8 um² for one csl_bias of K = 4 | +24 uA in one cell of K = 4 (the variant's three cells draw 48 uA) |
| all | decap, mim and bias4 together | as above | as above |
| ckb_off | csl_dffr_1's 6.9 fF of wiring between CKB and VBP moved onto VDD, as if CKB ran off the VBP track | none | none |
| ckb_off_all | ckb_off with decap and mim | as above | none |

## Results

Clock line and peak to peak are those of the csl counter's supply, each beside the kit counter's in the same run (14.6 uA and 787 uA at tt, 6.3 uA and 462 uA at ss_cold). All runs counted right.

| Lever | tt line (uA, % of kit) | tt p-p (uA, % of kit) | tt VBP p-p (mV) | ss_cold line (uA, % of kit) | ss_cold p-p (uA, % of kit) | ss_cold VBP p-p (mV) |
|---|---|---|---|---|---|---|
| base | 13.37, 91.6 | 48.0, 6.10 | 12.5 | 16.73, 265 | 59.1, 12.8 | 15.3 |
| decap | 9.38, 64.3 | 48.5, 6.16 | 7.8 | 10.81, 171 | 57.4, 12.4 | 9.5 |
| mim | 8.18, 56.0 | 49.2, 6.24 | 6.1 | 8.71, 138 | 57.2, 12.4 | 7.3 |
| bias4 | 13.47, 92.3 | 49.3, 6.26 | 11.6 | 16.26, 258 | 62.5, 13.5 | 14.5 |
| all | 7.45, 51.0 | 50.4, 6.40 | 4.6 | 7.30, 116 | 57.3, 12.4 | 5.6 |
| ckb_off | 6.48, 44.4 | 58.0, 7.37 | 4.2 | 3.76, 59.6 | 64.1, 13.9 | 4.7 |
| ckb_off_all | 6.38, 43.7 | 54.6, 6.93 | 1.6 | 3.77, 59.8 | 60.9, 13.2 | 1.8 |

The bias's impedance does not matter at the clock frequency. The counter puts about 1.5 pF on VBP (the figures of the VBP capacitance bench summed over its cells), whose impedance at 100 MHz, about 1 kOhm, is under the 1/gm of even a four-unit diode (about 3 kOhm), so bias4 changes nothing, and only capacitance or less coupled charge helps. A capacitor lowers the line by about 30% for the 1 pF that the fillers can hold and by 39% for the 1.8 pF MIM. The single largest source is the wiring between CKB and VBP in csl_dffr_1. The planner routed CKB, the longest clock net of the cell, along P1, the cheapest Metal2 track, which runs beside the VBP track at Metal2 spacing. Moving that wiring onto VDD halves the line at tt and cuts it by 78% at ss_cold. In that variant the charge lands in VDD instead, which raises the peak to peak and leaves a line that no capacitor on VBP removes, so a variant cannot say what a re-routed cell gives.

## What was built

The two levers that cost neither area nor current were built. The planner now prices the two tracks beside VBP (U and P1) six times higher for the clock nets of a cell (CLK and the outputs of stages driven by clock nets alone), so CKB leaves them and only two short jogs of CK remain on U. csl_dffr_1 re-planned in 5 s instead of 100 s, on 76 sites instead of 77, with its VBP capacitor shortened to the 0.94 um that the widest free span now holds. Its CKB to VBP wiring fell from 6.9 to 1.4 fF. The block flow fills every gap of four sites with csl_tap, so the counter of that study held 116 csl_tap and 38 csl_fill in place of 18 and 426, about 0.9 pF more on VBP (the counter with its enable and carry registers holds 111 and 54 on seven rows). The MIM was not built, because it needs a capacitor layout over routed rows that the flow does not draw, and bias4 was not built, because it gains nothing.

| Counter | tt line (uA, % of kit) | tt p-p (uA, % of kit) | tt VBP p-p (mV) | ss_cold line (uA, % of kit) | ss_cold p-p (uA, % of kit) | ss_cold VBP p-p (mV) |
|---|---|---|---|---|---|---|
| before (e83a12e) | 13.37, 91.6 | 48.0, 6.10 | 12.5 | 16.73, 265 | 59.1, 12.8 | 15.3 |
| after (this change) | 1.79, 12.2 | 19.3, 2.45 | 2.9 | 1.91, 30.2 | 22.0, 4.76 | 2.8 |

The figures after come from `signoff sim signoff/csl.toml block_ripple` on the committed views of this change. The line falls seven to nine times at both corners. At tt it misses the 10% target by 2.2 points and stays open in signoff/pending, while the peak to peak meets its 3% target. At ss_cold, where the kit counter's own line at 50 MHz is small (6.3 uA), the line is 30% of the kit's and the peak to peak 4.8%.
