* csl_fill: row filler, one site
*
* No devices. The layout carries the rails, the GND rail, the VBP track,
* the ring and the NWell across a gap. Its two walls are drawn as one
* ptap column, tied to SUB by a contact in the SUB strip and one in the
* ring strip.
*
* One site holds no VBP capacitor. A contacted PMOS needs two contact
* columns of Cnt.c + Cnt.a + Cnt.f beside a gate of at least Gat.a, 0.81 um
* of active, while the site leaves 0.27 um inside half of Act.b at each
* side. The gate's pSD (pSD.i) must also stay half of pSD.b from each side,
* 0.91 um for the two sides alone. The narrowest filler that holds one is
* three sites wide.
.SUBCKT csl_fill VDD GND SUB VBP
*.PININFO VDD:B GND:B SUB:B VBP:I
.ENDS
