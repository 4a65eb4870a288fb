magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 650 1296 1086
<< nmos >>
rect 509 96 535 432
rect 713 348 739 432
<< pmos >>
rect 98 714 398 874
rect 474 714 774 874
rect 850 714 1150 874
<< ndiff >>
rect 441 344 509 432
rect 441 312 455 344
rect 487 312 509 344
rect 441 276 509 312
rect 441 244 455 276
rect 487 244 509 276
rect 441 96 509 244
rect 535 346 603 432
rect 645 394 713 432
rect 645 362 659 394
rect 691 362 713 394
rect 645 348 713 362
rect 739 394 807 432
rect 739 362 761 394
rect 793 362 807 394
rect 739 348 807 362
rect 535 314 557 346
rect 589 314 603 346
rect 535 278 603 314
rect 535 246 557 278
rect 589 246 603 278
rect 535 210 603 246
rect 535 178 557 210
rect 589 178 603 210
rect 535 142 603 178
rect 535 110 557 142
rect 589 110 603 142
rect 535 96 603 110
<< pdiff >>
rect 30 828 98 874
rect 30 796 44 828
rect 76 796 98 828
rect 30 760 98 796
rect 30 728 44 760
rect 76 728 98 760
rect 30 714 98 728
rect 398 828 474 874
rect 398 796 420 828
rect 452 796 474 828
rect 398 760 474 796
rect 398 728 420 760
rect 452 728 474 760
rect 398 714 474 728
rect 774 828 850 874
rect 774 796 796 828
rect 828 796 850 828
rect 774 760 850 796
rect 774 728 796 760
rect 828 728 850 760
rect 774 714 850 728
rect 1150 828 1218 874
rect 1150 796 1172 828
rect 1204 796 1218 828
rect 1150 760 1218 796
rect 1150 728 1172 760
rect 1204 728 1218 760
rect 1150 714 1218 728
<< ndiffc >>
rect 455 312 487 344
rect 455 244 487 276
rect 659 362 691 394
rect 761 362 793 394
rect 557 314 589 346
rect 557 246 589 278
rect 557 178 589 210
rect 557 110 589 142
<< pdiffc >>
rect 44 796 76 828
rect 44 728 76 760
rect 420 796 452 828
rect 420 728 452 760
rect 796 796 828 828
rect 796 728 828 760
rect 1172 796 1204 828
rect 1172 728 1204 760
<< psubdiff >>
rect -30 588 1278 602
rect -30 556 32 588
rect 64 556 128 588
rect 160 556 224 588
rect 256 556 320 588
rect 352 556 512 588
rect 544 556 800 588
rect 832 556 896 588
rect 928 556 992 588
rect 1024 556 1088 588
rect 1120 556 1184 588
rect 1216 556 1278 588
rect -30 542 1278 556
rect -30 30 30 542
rect 1218 30 1278 542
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
rect 32 556 64 588
rect 128 556 160 588
rect 224 556 256 588
rect 320 556 352 588
rect 512 556 544 588
rect 800 556 832 588
rect 896 556 928 588
rect 992 556 1024 588
rect 1088 556 1120 588
rect 1184 556 1216 588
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
rect 98 874 398 910
rect 474 874 774 910
rect 850 874 1150 910
rect 98 700 398 714
rect 474 700 774 714
rect 850 700 1150 714
rect 98 686 1150 700
rect 98 654 232 686
rect 264 654 1150 686
rect 98 640 1150 654
rect 492 492 552 506
rect 492 460 506 492
rect 538 460 552 492
rect 492 446 552 460
rect 665 492 725 506
rect 665 460 679 492
rect 711 460 739 492
rect 665 446 739 460
rect 509 432 535 446
rect 713 432 739 446
rect 713 312 739 348
rect 509 60 535 96
<< polycont >>
rect 232 654 264 686
rect 506 460 538 492
rect 679 460 711 492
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
rect 44 828 76 964
rect 44 760 76 796
rect 44 718 76 728
rect 420 828 452 838
rect 420 760 452 796
rect 218 690 278 700
rect 218 650 228 690
rect 268 650 278 690
rect 420 672 452 728
rect 796 828 828 964
rect 796 760 828 796
rect 796 718 828 728
rect 1172 828 1204 838
rect 1172 760 1204 796
rect 1172 672 1204 728
rect 218 640 278 650
rect 410 640 1209 672
rect 18 588 78 602
rect 18 556 32 588
rect 64 556 78 588
rect 18 542 78 556
rect 114 588 174 602
rect 114 556 128 588
rect 160 556 174 588
rect 114 542 174 556
rect 210 588 270 602
rect 210 556 224 588
rect 256 556 270 588
rect 210 542 270 556
rect 306 588 366 602
rect 306 556 320 588
rect 352 556 366 588
rect 306 542 366 556
rect 410 591 452 640
rect 410 551 411 591
rect 451 551 452 591
rect 410 542 452 551
rect 498 588 558 602
rect 498 556 512 588
rect 544 556 558 588
rect 498 542 558 556
rect 674 591 716 640
rect 674 551 675 591
rect 715 551 716 591
rect 674 542 716 551
rect 786 588 846 602
rect 786 556 800 588
rect 832 556 846 588
rect 786 542 846 556
rect 882 588 942 602
rect 882 556 896 588
rect 928 556 942 588
rect 882 542 942 556
rect 978 588 1038 602
rect 978 556 992 588
rect 1024 556 1038 588
rect 978 542 1038 556
rect 1074 588 1134 602
rect 1074 556 1088 588
rect 1120 556 1134 588
rect 1074 542 1134 556
rect 1170 588 1230 602
rect 1170 556 1184 588
rect 1216 556 1230 588
rect 1170 542 1230 556
rect 492 492 552 506
rect 492 460 506 492
rect 538 460 552 492
rect 492 446 552 460
rect 665 496 725 506
rect 665 456 675 496
rect 715 456 725 496
rect 665 446 725 456
rect 442 409 500 410
rect 442 369 451 409
rect 491 369 500 409
rect 442 368 500 369
rect 659 394 697 446
rect 455 344 487 368
rect 691 362 697 394
rect 455 276 487 312
rect 455 234 487 244
rect 557 346 589 356
rect 659 352 697 362
rect 761 394 793 404
rect 557 278 589 314
rect 557 210 589 246
rect 0 178 557 198
rect 761 198 793 362
rect 589 178 1248 198
rect 0 142 1248 178
rect 0 138 557 142
rect 589 138 1248 142
rect 557 100 589 110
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
rect 228 686 268 690
rect 228 654 232 686
rect 232 654 264 686
rect 264 654 268 686
rect 228 650 268 654
rect 411 551 451 591
rect 675 551 715 591
rect 675 492 715 496
rect 675 460 679 492
rect 679 460 711 492
rect 711 460 715 492
rect 675 456 715 460
rect 451 369 491 409
<< metal2 >>
rect 0 690 1248 698
rect 0 650 228 690
rect 268 650 1248 690
rect 0 642 1248 650
rect 411 591 451 600
rect 411 409 451 551
rect 675 591 715 600
rect 675 496 715 551
rect 666 456 675 496
rect 715 456 724 496
rect 402 369 451 409
rect 491 369 500 409
<< labels >>
rlabel metal1 809 656 809 656 0 Y
port 1 nsew signal output
rlabel polycont 528 476 528 476 0 A
port 2 nsew signal input
rlabel nsubdiffcont 624 1008 624 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 624 168 624 168 0 GND
port 4 nsew ground bidirectional
rlabel psubdiffcont 624 0 624 0 0 SUB
port 5 nsew ground bidirectional
rlabel metal2 624 670 624 670 0 VBP
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1248 1008
string generated_by synth/skelvo.tcl from cells/csl_inv_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
