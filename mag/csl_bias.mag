magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 1296 1086
<< nmos >>
rect 186 156 586 290
rect 662 156 1062 290
<< pmos >>
rect 419 714 719 874
rect 795 714 829 874
<< ndiff >>
rect 118 276 186 290
rect 118 244 132 276
rect 164 244 186 276
rect 118 156 186 244
rect 586 270 662 290
rect 586 238 608 270
rect 640 238 662 270
rect 586 202 662 238
rect 586 170 608 202
rect 640 170 662 202
rect 586 156 662 170
rect 1062 276 1130 290
rect 1062 244 1084 276
rect 1116 244 1130 276
rect 1062 156 1130 244
<< pdiff >>
rect 351 828 419 874
rect 351 796 365 828
rect 397 796 419 828
rect 351 760 419 796
rect 351 728 365 760
rect 397 728 419 760
rect 351 714 419 728
rect 719 828 795 874
rect 719 796 741 828
rect 773 796 795 828
rect 719 760 795 796
rect 719 728 741 760
rect 773 728 795 760
rect 719 714 795 728
rect 829 828 897 874
rect 829 796 851 828
rect 883 796 897 828
rect 829 760 897 796
rect 829 728 851 760
rect 883 728 897 760
rect 829 714 897 728
<< ndiffc >>
rect 132 244 164 276
rect 608 238 640 270
rect 608 170 640 202
rect 1084 244 1116 276
<< pdiffc >>
rect 365 796 397 828
rect 365 728 397 760
rect 741 796 773 828
rect 741 728 773 760
rect 851 796 883 828
rect 851 728 883 760
<< psubdiff >>
rect -30 590 1278 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 224 590
rect 256 558 320 590
rect 352 558 416 590
rect 448 558 512 590
rect 544 558 608 590
rect 640 558 704 590
rect 736 558 800 590
rect 832 558 896 590
rect 928 558 992 590
rect 1024 558 1088 590
rect 1120 558 1184 590
rect 1216 558 1278 590
rect -30 544 1278 558
rect -30 30 30 544
rect 1218 30 1278 544
rect -30 16 1278 30
rect -30 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1278 16
rect -30 -30 1278 -16
<< nsubdiff >>
rect 0 1024 1248 1038
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 896 1024
rect 928 992 992 1024
rect 1024 992 1088 1024
rect 1120 992 1184 1024
rect 1216 992 1248 1024
rect 0 978 1248 992
<< psubdiffcont >>
rect 32 558 64 590
rect 128 558 160 590
rect 224 558 256 590
rect 320 558 352 590
rect 416 558 448 590
rect 512 558 544 590
rect 608 558 640 590
rect 704 558 736 590
rect 800 558 832 590
rect 896 558 928 590
rect 992 558 1024 590
rect 1088 558 1120 590
rect 1184 558 1216 590
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
<< nsubdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
rect 416 992 448 1024
rect 512 992 544 1024
rect 608 992 640 1024
rect 704 992 736 1024
rect 800 992 832 1024
rect 896 992 928 1024
rect 992 992 1024 1024
rect 1088 992 1120 1024
rect 1184 992 1216 1024
<< poly >>
rect 419 874 719 910
rect 795 874 829 910
rect 419 700 719 714
rect 795 700 829 714
rect 419 686 829 700
rect 419 654 553 686
rect 585 654 829 686
rect 419 640 829 654
rect 118 492 1062 506
rect 118 460 132 492
rect 164 460 1062 492
rect 118 446 1062 460
rect 186 290 586 446
rect 662 290 1062 446
rect 186 120 586 156
rect 662 120 1062 156
<< polycont >>
rect 553 654 585 686
rect 132 460 164 492
<< metal1 >>
rect 0 1024 1248 1052
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 896 1024
rect 928 992 992 1024
rect 1024 992 1088 1024
rect 1120 992 1184 1024
rect 1216 992 1248 1024
rect 0 964 1248 992
rect 365 828 397 838
rect 365 760 397 796
rect 365 672 397 728
rect 741 828 773 964
rect 741 760 773 796
rect 741 718 773 728
rect 851 828 883 964
rect 851 760 883 796
rect 851 718 883 728
rect 539 690 599 700
rect 539 672 549 690
rect 365 650 549 672
rect 589 650 599 690
rect 365 640 599 650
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
rect 402 590 462 604
rect 402 558 416 590
rect 448 558 462 590
rect 402 544 462 558
rect 498 590 558 604
rect 498 558 512 590
rect 544 558 558 590
rect 498 544 558 558
rect 594 590 654 604
rect 594 558 608 590
rect 640 558 654 590
rect 594 544 654 558
rect 690 590 750 604
rect 690 558 704 590
rect 736 558 750 590
rect 690 544 750 558
rect 786 590 846 604
rect 786 558 800 590
rect 832 558 846 590
rect 786 544 846 558
rect 882 590 942 604
rect 882 558 896 590
rect 928 558 942 590
rect 882 544 942 558
rect 978 590 1038 604
rect 978 558 992 590
rect 1024 558 1038 590
rect 978 544 1038 558
rect 1074 590 1134 604
rect 1074 558 1088 590
rect 1120 558 1134 590
rect 1074 544 1134 558
rect 1170 590 1230 604
rect 1170 558 1184 590
rect 1216 558 1230 590
rect 1170 544 1230 558
rect 115 496 178 506
rect 115 456 124 496
rect 164 456 178 496
rect 115 446 178 456
rect 132 276 164 446
rect 1071 409 1129 410
rect 1071 369 1080 409
rect 1120 369 1129 409
rect 1071 368 1129 369
rect 132 234 164 244
rect 608 270 640 280
rect 608 202 640 238
rect 1084 276 1116 368
rect 1084 234 1116 244
rect 0 170 608 198
rect 640 170 1248 198
rect 0 138 1248 170
rect 0 16 1248 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1248 16
rect 0 -44 1248 -16
<< via1 >>
rect 549 686 589 690
rect 549 654 553 686
rect 553 654 585 686
rect 585 654 589 686
rect 549 650 589 654
rect 124 492 164 496
rect 124 460 132 492
rect 132 460 164 492
rect 124 456 164 460
rect 1080 369 1120 409
<< metal2 >>
rect 0 690 1248 698
rect 0 650 549 690
rect 589 650 1248 690
rect 0 642 1248 650
rect 115 496 173 504
rect 115 456 124 496
rect 164 456 173 496
rect 115 404 173 456
rect 1080 409 1120 642
rect 1071 369 1080 409
rect 1120 369 1129 409
rect 1080 360 1120 369
<< labels >>
rlabel metal2 115 404 173 504 0 IREF
port 1 nsew signal input
rlabel metal1 0 964 1248 1052 0 VDD
port 2 nsew power bidirectional
rlabel metal1 0 138 1248 198 0 GND
port 3 nsew ground bidirectional
rlabel metal1 0 -44 1248 44 0 SUB
port 4 nsew ground bidirectional
rlabel metal2 0 642 1248 698 0 VBP
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1248 1008
string generated_by synth/skelvo.tcl from cells/csl_bias.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
