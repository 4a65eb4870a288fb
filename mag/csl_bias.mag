magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 1296 1086
<< nmos >>
rect 186 96 586 364
rect 662 96 1062 364
<< pmos >>
rect 231 714 531 874
rect 607 714 907 874
rect 983 714 1017 874
<< ndiff >>
rect 118 344 186 364
rect 118 312 132 344
rect 164 312 186 344
rect 118 276 186 312
rect 118 244 132 276
rect 164 244 186 276
rect 118 96 186 244
rect 586 346 662 364
rect 586 314 608 346
rect 640 314 662 346
rect 586 278 662 314
rect 586 246 608 278
rect 640 246 662 278
rect 586 210 662 246
rect 586 178 608 210
rect 640 178 662 210
rect 586 142 662 178
rect 586 110 608 142
rect 640 110 662 142
rect 586 96 662 110
rect 1062 344 1130 364
rect 1062 312 1084 344
rect 1116 312 1130 344
rect 1062 276 1130 312
rect 1062 244 1084 276
rect 1116 244 1130 276
rect 1062 96 1130 244
<< pdiff >>
rect 163 828 231 874
rect 163 796 177 828
rect 209 796 231 828
rect 163 760 231 796
rect 163 728 177 760
rect 209 728 231 760
rect 163 714 231 728
rect 531 828 607 874
rect 531 796 553 828
rect 585 796 607 828
rect 531 760 607 796
rect 531 728 553 760
rect 585 728 607 760
rect 531 714 607 728
rect 907 828 983 874
rect 907 796 929 828
rect 961 796 983 828
rect 907 760 983 796
rect 907 728 929 760
rect 961 728 983 760
rect 907 714 983 728
rect 1017 828 1085 874
rect 1017 796 1039 828
rect 1071 796 1085 828
rect 1017 760 1085 796
rect 1017 728 1039 760
rect 1071 728 1085 760
rect 1017 714 1085 728
<< ndiffc >>
rect 132 312 164 344
rect 132 244 164 276
rect 608 314 640 346
rect 608 246 640 278
rect 608 178 640 210
rect 608 110 640 142
rect 1084 312 1116 344
rect 1084 244 1116 276
<< pdiffc >>
rect 177 796 209 828
rect 177 728 209 760
rect 553 796 585 828
rect 553 728 585 760
rect 929 796 961 828
rect 929 728 961 760
rect 1039 796 1071 828
rect 1039 728 1071 760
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
rect 231 874 531 910
rect 607 874 907 910
rect 983 874 1017 910
rect 231 700 531 714
rect 607 700 907 714
rect 983 700 1017 714
rect 231 686 1017 700
rect 231 654 365 686
rect 397 654 1017 686
rect 231 640 1017 654
rect 118 492 1062 506
rect 118 460 132 492
rect 164 460 1062 492
rect 118 446 1062 460
rect 186 364 586 446
rect 662 364 1062 446
rect 186 60 586 96
rect 662 60 1062 96
<< polycont >>
rect 365 654 397 686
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
rect 177 828 209 964
rect 177 760 209 796
rect 177 718 209 728
rect 553 828 585 838
rect 553 760 585 796
rect 351 690 411 700
rect 351 650 361 690
rect 401 672 411 690
rect 553 672 585 728
rect 929 828 961 964
rect 929 760 961 796
rect 929 718 961 728
rect 1039 828 1071 964
rect 1039 760 1071 796
rect 1039 718 1071 728
rect 401 650 585 672
rect 351 640 585 650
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
rect 132 344 164 446
rect 1071 409 1129 410
rect 1071 369 1080 409
rect 1120 369 1129 409
rect 1071 368 1129 369
rect 132 276 164 312
rect 132 234 164 244
rect 608 346 640 356
rect 608 278 640 314
rect 608 210 640 246
rect 1084 344 1116 368
rect 1084 276 1116 312
rect 1084 234 1116 244
rect 0 178 608 198
rect 640 178 1248 198
rect 0 142 1248 178
rect 0 138 608 142
rect 640 138 1248 142
rect 608 100 640 110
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
rect 361 686 401 690
rect 361 654 365 686
rect 365 654 397 686
rect 397 654 401 686
rect 361 650 401 654
rect 124 492 164 496
rect 124 460 132 492
rect 132 460 164 492
rect 124 456 164 460
rect 1080 369 1120 409
<< metal2 >>
rect 0 690 1248 698
rect 0 650 361 690
rect 401 650 1248 690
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
