magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 1680 1086
<< nmos >>
rect 651 96 703 408
rect 779 96 831 408
rect 913 170 965 290
<< pmos >>
rect 102 714 402 874
rect 478 714 778 874
rect 854 714 1154 874
rect 1230 714 1530 874
<< ndiff >>
rect 583 346 651 408
rect 583 314 597 346
rect 629 314 651 346
rect 583 278 651 314
rect 583 246 597 278
rect 629 246 651 278
rect 583 210 651 246
rect 583 178 597 210
rect 629 178 651 210
rect 583 142 651 178
rect 583 110 597 142
rect 629 110 651 142
rect 583 96 651 110
rect 703 344 779 408
rect 703 312 725 344
rect 757 312 779 344
rect 703 276 779 312
rect 703 244 725 276
rect 757 244 779 276
rect 703 96 779 244
rect 831 346 899 408
rect 831 314 853 346
rect 885 314 899 346
rect 831 290 899 314
rect 831 278 913 290
rect 831 246 853 278
rect 885 246 913 278
rect 831 210 913 246
rect 831 178 853 210
rect 885 178 913 210
rect 831 170 913 178
rect 965 276 1033 290
rect 965 244 987 276
rect 1019 244 1033 276
rect 965 170 1033 244
rect 831 142 899 170
rect 831 110 853 142
rect 885 110 899 142
rect 831 96 899 110
<< pdiff >>
rect 21 828 102 874
rect 21 796 48 828
rect 80 796 102 828
rect 21 760 102 796
rect 21 728 48 760
rect 80 728 102 760
rect 21 714 102 728
rect 402 828 478 874
rect 402 796 424 828
rect 456 796 478 828
rect 402 760 478 796
rect 402 728 424 760
rect 456 728 478 760
rect 402 714 478 728
rect 778 828 854 874
rect 778 796 800 828
rect 832 796 854 828
rect 778 760 854 796
rect 778 728 800 760
rect 832 728 854 760
rect 778 714 854 728
rect 1154 828 1230 874
rect 1154 796 1176 828
rect 1208 796 1230 828
rect 1154 760 1230 796
rect 1154 728 1176 760
rect 1208 728 1230 760
rect 1154 714 1230 728
rect 1530 828 1611 874
rect 1530 796 1552 828
rect 1584 796 1611 828
rect 1530 760 1611 796
rect 1530 728 1552 760
rect 1584 728 1611 760
rect 1530 714 1611 728
<< ndiffc >>
rect 597 314 629 346
rect 597 246 629 278
rect 597 178 629 210
rect 597 110 629 142
rect 725 312 757 344
rect 725 244 757 276
rect 853 314 885 346
rect 853 246 885 278
rect 853 178 885 210
rect 987 244 1019 276
rect 853 110 885 142
<< pdiffc >>
rect 48 796 80 828
rect 48 728 80 760
rect 424 796 456 828
rect 424 728 456 760
rect 800 796 832 828
rect 800 728 832 760
rect 1176 796 1208 828
rect 1176 728 1208 760
rect 1552 796 1584 828
rect 1552 728 1584 760
<< psubdiff >>
rect -30 590 1662 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 224 590
rect 256 558 320 590
rect 352 558 416 590
rect 448 558 512 590
rect 544 558 608 590
rect 640 558 704 590
rect 736 558 1088 590
rect 1120 558 1184 590
rect 1216 558 1280 590
rect 1312 558 1376 590
rect 1408 558 1472 590
rect 1504 558 1568 590
rect 1600 558 1662 590
rect -30 544 1662 558
rect -30 30 30 544
rect 1602 30 1662 544
rect -30 16 1662 30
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
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1662 16
rect -30 -30 1662 -16
<< nsubdiff >>
rect 0 1024 1632 1038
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
rect 1216 992 1280 1024
rect 1312 992 1376 1024
rect 1408 992 1472 1024
rect 1504 992 1568 1024
rect 1600 992 1632 1024
rect 0 978 1632 992
<< psubdiffcont >>
rect 32 558 64 590
rect 128 558 160 590
rect 224 558 256 590
rect 320 558 352 590
rect 416 558 448 590
rect 512 558 544 590
rect 608 558 640 590
rect 704 558 736 590
rect 1088 558 1120 590
rect 1184 558 1216 590
rect 1280 558 1312 590
rect 1376 558 1408 590
rect 1472 558 1504 590
rect 1568 558 1600 590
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
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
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
rect 1280 992 1312 1024
rect 1376 992 1408 1024
rect 1472 992 1504 1024
rect 1568 992 1600 1024
<< poly >>
rect 102 874 402 910
rect 478 874 778 910
rect 854 874 1154 910
rect 1230 874 1530 910
rect 102 700 402 714
rect 478 700 778 714
rect 854 700 1154 714
rect 1230 700 1530 714
rect 102 686 1530 700
rect 102 654 236 686
rect 268 654 1530 686
rect 102 640 1530 654
rect 647 492 707 506
rect 647 460 661 492
rect 693 460 707 492
rect 647 446 707 460
rect 775 492 835 506
rect 921 492 981 506
rect 775 460 789 492
rect 821 460 835 492
rect 775 446 835 460
rect 913 460 935 492
rect 967 460 981 492
rect 913 446 981 460
rect 651 408 703 446
rect 779 408 831 446
rect 913 290 965 446
rect 913 134 965 170
rect 651 60 703 96
rect 779 60 831 96
<< polycont >>
rect 236 654 268 686
rect 661 460 693 492
rect 789 460 821 492
rect 935 460 967 492
<< metal1 >>
rect 0 1024 1632 1052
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
rect 1216 992 1280 1024
rect 1312 992 1376 1024
rect 1408 992 1472 1024
rect 1504 992 1568 1024
rect 1600 992 1632 1024
rect 0 964 1632 992
rect 48 828 80 964
rect 48 760 80 796
rect 48 718 80 728
rect 424 828 456 838
rect 424 760 456 796
rect 222 690 282 700
rect 222 650 232 690
rect 272 650 282 690
rect 424 672 456 728
rect 800 828 832 964
rect 800 760 832 796
rect 800 718 832 728
rect 1176 828 1208 838
rect 1176 760 1208 796
rect 1176 672 1208 728
rect 1552 828 1584 964
rect 1552 760 1584 796
rect 1552 718 1584 728
rect 222 640 282 650
rect 419 640 1213 672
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
rect 790 591 832 640
rect 790 551 791 591
rect 831 551 832 591
rect 790 542 832 551
rect 930 591 972 640
rect 930 551 931 591
rect 971 551 972 591
rect 930 542 972 551
rect 1074 590 1134 604
rect 1074 558 1088 590
rect 1120 558 1134 590
rect 1074 544 1134 558
rect 1170 590 1230 604
rect 1170 558 1184 590
rect 1216 558 1230 590
rect 1170 544 1230 558
rect 1266 590 1326 604
rect 1266 558 1280 590
rect 1312 558 1326 590
rect 1266 544 1326 558
rect 1362 590 1422 604
rect 1362 558 1376 590
rect 1408 558 1422 590
rect 1362 544 1422 558
rect 1458 590 1518 604
rect 1458 558 1472 590
rect 1504 558 1518 590
rect 1458 544 1518 558
rect 1554 590 1614 604
rect 1554 558 1568 590
rect 1600 558 1614 590
rect 1554 544 1614 558
rect 647 496 835 506
rect 647 492 700 496
rect 647 460 661 492
rect 693 460 700 492
rect 647 456 700 460
rect 740 492 835 496
rect 740 460 789 492
rect 821 460 835 492
rect 740 456 835 460
rect 647 446 835 456
rect 883 496 981 506
rect 883 456 892 496
rect 971 456 981 496
rect 883 446 981 456
rect 712 409 770 410
rect 712 369 721 409
rect 761 369 770 409
rect 712 368 770 369
rect 597 346 629 356
rect 597 278 629 314
rect 597 210 629 246
rect 725 344 757 368
rect 725 276 757 312
rect 725 234 757 244
rect 853 346 885 356
rect 853 278 885 314
rect 0 178 597 198
rect 853 210 885 246
rect 949 276 1019 446
rect 949 244 987 276
rect 949 234 1019 244
rect 629 178 853 198
rect 885 178 1632 198
rect 0 142 1632 178
rect 0 138 597 142
rect 629 138 853 142
rect 597 100 629 110
rect 885 138 1632 142
rect 853 100 885 110
rect 0 16 1632 44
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
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1632 16
rect 0 -44 1632 -16
<< via1 >>
rect 232 686 272 690
rect 232 654 236 686
rect 236 654 268 686
rect 268 654 272 686
rect 232 650 272 654
rect 791 551 831 591
rect 931 551 971 591
rect 700 456 740 496
rect 892 492 971 496
rect 892 460 935 492
rect 935 460 967 492
rect 967 460 971 492
rect 892 456 971 460
rect 721 369 761 409
<< metal2 >>
rect 0 690 1632 698
rect 0 650 232 690
rect 272 650 1632 690
rect 0 642 1632 650
rect 791 591 831 600
rect 691 496 749 575
rect 691 456 700 496
rect 740 456 749 496
rect 931 591 971 600
rect 791 409 831 551
rect 883 551 931 575
rect 883 496 971 551
rect 883 456 892 496
rect 971 456 980 496
rect 712 369 721 409
rect 761 369 840 409
<< labels >>
rlabel metal2 883 456 941 575 0 Y
port 1 nsew signal output
rlabel metal2 691 456 749 575 0 A
port 2 nsew signal input
rlabel metal1 0 964 1632 1052 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 138 1632 198 0 GND
port 4 nsew ground bidirectional
rlabel metal1 0 -44 1632 44 0 SUB
port 5 nsew ground bidirectional
rlabel metal2 0 642 1632 698 0 VBP
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1632 1008
string generated_by synth/skelvo.tcl from cells/csl_inv_2.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
