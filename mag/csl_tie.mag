magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 1776 1086
<< nmos >>
rect 140 230 192 290
rect 669 96 721 408
rect 899 230 951 290
<< pmos >>
rect 91 714 391 874
rect 467 714 767 874
rect 945 714 1245 874
rect 1321 714 1621 874
<< ndiff >>
rect 601 346 669 408
rect 601 314 615 346
rect 647 314 669 346
rect 72 276 140 290
rect 72 244 86 276
rect 118 244 140 276
rect 72 230 140 244
rect 192 276 260 290
rect 192 244 214 276
rect 246 244 260 276
rect 192 230 260 244
rect 601 278 669 314
rect 601 246 615 278
rect 647 246 669 278
rect 601 210 669 246
rect 601 178 615 210
rect 647 178 669 210
rect 601 142 669 178
rect 601 110 615 142
rect 647 110 669 142
rect 601 96 669 110
rect 721 344 789 408
rect 721 312 743 344
rect 775 312 789 344
rect 721 276 789 312
rect 721 244 743 276
rect 775 244 789 276
rect 721 96 789 244
rect 831 276 899 290
rect 831 244 845 276
rect 877 244 899 276
rect 831 230 899 244
rect 951 276 1019 290
rect 951 244 973 276
rect 1005 244 1019 276
rect 951 230 1019 244
<< pdiff >>
rect 21 828 91 874
rect 21 796 37 828
rect 69 796 91 828
rect 21 760 91 796
rect 21 728 37 760
rect 69 728 91 760
rect 21 714 91 728
rect 391 828 467 874
rect 391 796 413 828
rect 445 796 467 828
rect 391 760 467 796
rect 391 728 413 760
rect 445 728 467 760
rect 391 714 467 728
rect 767 828 835 874
rect 767 796 789 828
rect 821 796 835 828
rect 767 760 835 796
rect 767 728 789 760
rect 821 728 835 760
rect 767 714 835 728
rect 877 828 945 874
rect 877 796 891 828
rect 923 796 945 828
rect 877 760 945 796
rect 877 728 891 760
rect 923 728 945 760
rect 877 714 945 728
rect 1245 828 1321 874
rect 1245 796 1267 828
rect 1299 796 1321 828
rect 1245 760 1321 796
rect 1245 728 1267 760
rect 1299 728 1321 760
rect 1245 714 1321 728
rect 1621 828 1707 874
rect 1621 796 1643 828
rect 1675 796 1707 828
rect 1621 760 1707 796
rect 1621 728 1643 760
rect 1675 728 1707 760
rect 1621 714 1707 728
<< ndiffc >>
rect 615 314 647 346
rect 86 244 118 276
rect 214 244 246 276
rect 615 246 647 278
rect 615 178 647 210
rect 615 110 647 142
rect 743 312 775 344
rect 743 244 775 276
rect 845 244 877 276
rect 973 244 1005 276
<< pdiffc >>
rect 37 796 69 828
rect 37 728 69 760
rect 413 796 445 828
rect 413 728 445 760
rect 789 796 821 828
rect 789 728 821 760
rect 891 796 923 828
rect 891 728 923 760
rect 1267 796 1299 828
rect 1267 728 1299 760
rect 1643 796 1675 828
rect 1643 728 1675 760
<< psubdiff >>
rect -30 590 1758 604
rect -30 558 32 590
rect 64 558 224 590
rect 256 558 320 590
rect 352 558 416 590
rect 448 558 512 590
rect 544 558 704 590
rect 736 558 992 590
rect 1024 558 1088 590
rect 1120 558 1184 590
rect 1216 558 1280 590
rect 1312 558 1376 590
rect 1408 558 1472 590
rect 1504 558 1568 590
rect 1600 558 1664 590
rect 1696 558 1758 590
rect -30 544 1758 558
rect -30 30 30 544
rect 1698 30 1758 544
rect -30 16 1758 30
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
rect 1600 -16 1664 16
rect 1696 -16 1758 16
rect -30 -30 1758 -16
<< nsubdiff >>
rect 0 1024 1728 1038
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
rect 1600 992 1664 1024
rect 1696 992 1728 1024
rect 0 978 1728 992
<< psubdiffcont >>
rect 32 558 64 590
rect 224 558 256 590
rect 320 558 352 590
rect 416 558 448 590
rect 512 558 544 590
rect 704 558 736 590
rect 992 558 1024 590
rect 1088 558 1120 590
rect 1184 558 1216 590
rect 1280 558 1312 590
rect 1376 558 1408 590
rect 1472 558 1504 590
rect 1568 558 1600 590
rect 1664 558 1696 590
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
rect 1664 -16 1696 16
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
rect 1664 992 1696 1024
<< poly >>
rect 91 874 391 910
rect 467 874 767 910
rect 945 874 1245 910
rect 1321 874 1621 910
rect 91 700 391 714
rect 467 700 767 714
rect 91 686 767 700
rect 91 654 501 686
rect 533 654 767 686
rect 91 640 767 654
rect 945 700 1245 714
rect 1321 700 1621 714
rect 945 686 1621 700
rect 945 654 1355 686
rect 1387 654 1621 686
rect 945 640 1621 654
rect 118 492 178 506
rect 665 492 725 506
rect 118 460 132 492
rect 164 460 192 492
rect 118 446 192 460
rect 665 460 679 492
rect 711 460 725 492
rect 665 446 725 460
rect 877 492 937 506
rect 877 460 891 492
rect 923 460 951 492
rect 877 446 951 460
rect 140 290 192 446
rect 669 408 721 446
rect 140 194 192 230
rect 899 290 951 446
rect 899 194 951 230
rect 669 60 721 96
<< polycont >>
rect 501 654 533 686
rect 1355 654 1387 686
rect 132 460 164 492
rect 679 460 711 492
rect 891 460 923 492
<< metal1 >>
rect 0 1024 1728 1052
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
rect 1600 992 1664 1024
rect 1696 992 1728 1024
rect 0 964 1728 992
rect 37 828 69 964
rect 37 760 69 796
rect 37 718 69 728
rect 413 828 445 838
rect 413 760 445 796
rect 413 672 445 728
rect 789 828 821 964
rect 789 760 821 796
rect 789 718 821 728
rect 891 828 923 964
rect 891 760 923 796
rect 891 718 923 728
rect 1267 828 1299 838
rect 1267 760 1299 796
rect 487 690 547 700
rect 127 640 450 672
rect 487 650 497 690
rect 537 650 547 690
rect 1267 672 1299 728
rect 1643 828 1675 964
rect 1643 760 1675 796
rect 1643 718 1675 728
rect 1341 690 1401 700
rect 487 640 547 650
rect 886 640 1304 672
rect 1341 650 1351 690
rect 1391 650 1401 690
rect 1341 640 1401 650
rect 18 590 78 604
rect 18 558 32 590
rect 64 558 78 590
rect 18 544 78 558
rect 132 506 164 640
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
rect 663 558 704 590
rect 736 558 777 590
rect 498 544 558 558
rect 891 506 923 640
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
rect 1650 590 1710 604
rect 1650 558 1664 590
rect 1696 558 1710 590
rect 1650 544 1710 558
rect 115 496 725 506
rect 115 456 124 496
rect 164 492 725 496
rect 164 460 679 492
rect 711 460 725 492
rect 164 456 725 460
rect 115 446 725 456
rect 787 496 937 506
rect 787 456 796 496
rect 836 492 937 496
rect 836 460 891 492
rect 923 460 937 492
rect 836 456 937 460
rect 787 446 937 456
rect 86 276 150 446
rect 615 346 647 356
rect 118 244 150 276
rect 86 234 150 244
rect 214 276 246 286
rect 214 198 246 244
rect 615 278 647 314
rect 615 210 647 246
rect 743 344 775 354
rect 743 276 775 312
rect 845 276 909 446
rect 775 244 845 266
rect 877 244 909 276
rect 743 234 909 244
rect 973 276 1005 286
rect 0 178 615 198
rect 973 198 1005 244
rect 647 178 1728 198
rect 0 142 1728 178
rect 0 138 615 142
rect 647 138 1728 142
rect 615 100 647 110
rect 0 16 1728 44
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
rect 1600 -16 1664 16
rect 1696 -16 1728 16
rect 0 -44 1728 -16
<< via1 >>
rect 497 686 537 690
rect 497 654 501 686
rect 501 654 533 686
rect 533 654 537 686
rect 497 650 537 654
rect 1351 686 1391 690
rect 1351 654 1355 686
rect 1355 654 1387 686
rect 1387 654 1391 686
rect 1351 650 1391 654
rect 124 492 164 496
rect 124 460 132 492
rect 132 460 164 492
rect 124 456 164 460
rect 796 456 836 496
<< metal2 >>
rect 0 690 1728 698
rect 0 650 497 690
rect 537 650 1351 690
rect 1391 650 1728 690
rect 0 642 1728 650
rect 115 496 173 504
rect 115 456 124 496
rect 164 456 173 496
rect 115 404 173 456
rect 787 496 845 504
rect 787 456 796 496
rect 836 456 845 496
rect 787 404 845 456
<< labels >>
rlabel metal2 115 404 173 504 0 HI
port 1 nsew signal output
rlabel metal2 787 404 845 504 0 LO
port 2 nsew signal output
rlabel metal1 0 964 1728 1052 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 138 1728 198 0 GND
port 4 nsew ground bidirectional
rlabel metal1 0 -44 1728 44 0 SUB
port 5 nsew ground bidirectional
rlabel metal2 0 642 1728 698 0 VBP
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1728 1008
string generated_by synth/skelvo.tcl from cells/csl_tie.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
