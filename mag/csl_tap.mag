magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 432 1086
<< pmos >>
rect 91 714 293 874
<< pdiff >>
rect 23 828 91 874
rect 23 796 37 828
rect 69 796 91 828
rect 23 760 91 796
rect 23 728 37 760
rect 69 728 91 760
rect 23 714 91 728
rect 293 828 361 874
rect 293 796 315 828
rect 347 796 361 828
rect 293 760 361 796
rect 293 728 315 760
rect 347 728 361 760
rect 293 714 361 728
<< pdiffc >>
rect 37 796 69 828
rect 37 728 69 760
rect 315 796 347 828
rect 315 728 347 760
<< psubdiff >>
rect -30 590 414 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 224 590
rect 256 558 320 590
rect 352 558 414 590
rect -30 544 414 558
rect -30 30 30 544
rect 354 30 414 544
rect -30 16 414 30
rect -30 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 414 16
rect -30 -30 414 -16
<< nsubdiff >>
rect 0 1024 384 1038
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 384 1024
rect 0 978 384 992
<< psubdiffcont >>
rect 32 558 64 590
rect 128 558 160 590
rect 224 558 256 590
rect 320 558 352 590
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
<< nsubdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
<< poly >>
rect 91 874 293 910
rect 91 686 293 714
rect 91 654 176 686
rect 208 654 293 686
rect 91 640 293 654
<< polycont >>
rect 176 654 208 686
<< metal1 >>
rect 0 1024 384 1052
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 384 1024
rect 0 964 384 992
rect 37 828 69 964
rect 37 760 69 796
rect 37 718 69 728
rect 315 828 347 964
rect 315 760 347 796
rect 315 718 347 728
rect 162 690 222 700
rect 162 650 172 690
rect 212 650 222 690
rect 162 640 222 650
rect 18 590 78 604
rect 18 558 32 590
rect 64 558 78 590
rect 18 544 78 558
rect 114 590 174 604
rect 114 558 128 590
rect 160 558 174 590
rect 114 544 174 558
rect 210 590 270 604
rect 210 558 224 590
rect 256 558 270 590
rect 210 544 270 558
rect 306 590 366 604
rect 306 558 320 590
rect 352 558 366 590
rect 306 544 366 558
rect 0 138 384 198
rect 0 16 384 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 384 16
rect 0 -44 384 -16
<< via1 >>
rect 172 686 212 690
rect 172 654 176 686
rect 176 654 208 686
rect 208 654 212 686
rect 172 650 212 654
<< metal2 >>
rect 0 690 384 698
rect 0 650 172 690
rect 212 650 384 690
rect 0 642 384 650
<< labels >>
rlabel metal1 0 964 384 1052 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 138 384 198 0 GND
port 2 nsew ground bidirectional
rlabel metal1 0 -44 384 44 0 SUB
port 3 nsew ground bidirectional
rlabel metal2 0 642 384 698 0 VBP
port 4 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 384 1008
string generated_by synth/skelvo.tcl from cells/csl_tap.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
