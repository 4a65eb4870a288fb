* A cell whose .PININFO names a pin that its .SUBCKT line lacks
.SUBCKT csl_pins Y A VDD GND SUB VBP
*.PININFO A:I B:I Y:O VDD:B GND:B SUB:B VBP:I
MP_SRC Y VBP VDD VDD sg13_lv_pmos m=1 w=1.6u l=1.5u ng=2
.ENDS
