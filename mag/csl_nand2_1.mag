magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 816 1086
<< nmos >>
rect 186 96 212 408
rect 282 96 308 408
rect 384 96 410 408
rect 480 96 506 408
rect 588 230 614 290
<< pmos >>
rect 234 714 534 874
<< ndiff >>
rect 118 346 186 408
rect 118 314 132 346
rect 164 314 186 346
rect 118 278 186 314
rect 118 246 132 278
rect 164 246 186 278
rect 118 210 186 246
rect 118 178 132 210
rect 164 178 186 210
rect 118 142 186 178
rect 118 110 132 142
rect 164 110 186 142
rect 118 96 186 110
rect 212 96 282 408
rect 308 344 384 408
rect 308 312 330 344
rect 362 312 384 344
rect 308 276 384 312
rect 308 244 330 276
rect 362 244 384 276
rect 308 96 384 244
rect 410 96 480 408
rect 506 346 574 408
rect 506 314 528 346
rect 560 314 574 346
rect 506 290 574 314
rect 506 278 588 290
rect 506 246 528 278
rect 560 246 588 278
rect 506 230 588 246
rect 614 276 682 290
rect 614 244 636 276
rect 668 244 682 276
rect 614 230 682 244
rect 506 210 574 230
rect 506 178 528 210
rect 560 178 574 210
rect 506 142 574 178
rect 506 110 528 142
rect 560 110 574 142
rect 506 96 574 110
<< pdiff >>
rect 21 828 234 874
rect 21 796 180 828
rect 212 796 234 828
rect 21 760 234 796
rect 21 728 180 760
rect 212 728 234 760
rect 21 714 234 728
rect 534 828 747 874
rect 534 796 556 828
rect 588 796 747 828
rect 534 760 747 796
rect 534 728 556 760
rect 588 728 747 760
rect 534 714 747 728
<< ndiffc >>
rect 132 314 164 346
rect 132 246 164 278
rect 132 178 164 210
rect 132 110 164 142
rect 330 312 362 344
rect 330 244 362 276
rect 528 314 560 346
rect 528 246 560 278
rect 636 244 668 276
rect 528 178 560 210
rect 528 110 560 142
<< pdiffc >>
rect 180 796 212 828
rect 180 728 212 760
rect 556 796 588 828
rect 556 728 588 760
<< psubdiff >>
rect -30 590 798 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 224 590
rect 256 558 320 590
rect 352 558 512 590
rect 544 558 704 590
rect 736 558 798 590
rect -30 544 798 558
rect -30 30 30 544
rect 738 30 798 544
rect -30 16 798 30
rect -30 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 798 16
rect -30 -30 798 -16
<< nsubdiff >>
rect 0 1024 768 1038
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 768 1024
rect 0 978 768 992
<< psubdiffcont >>
rect 32 558 64 590
rect 128 558 160 590
rect 224 558 256 590
rect 320 558 352 590
rect 512 558 544 590
rect 704 558 736 590
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
<< nsubdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
rect 416 992 448 1024
rect 512 992 544 1024
rect 608 992 640 1024
rect 704 992 736 1024
<< poly >>
rect 234 874 534 910
rect 234 686 534 714
rect 234 654 328 686
rect 360 654 534 686
rect 234 640 534 654
rect 169 492 229 506
rect 169 460 183 492
rect 215 460 229 492
rect 169 446 229 460
rect 265 492 325 506
rect 265 460 279 492
rect 311 460 325 492
rect 265 446 325 460
rect 367 492 427 506
rect 367 460 381 492
rect 413 460 427 492
rect 367 446 427 460
rect 463 492 523 506
rect 596 492 656 506
rect 463 460 477 492
rect 509 460 523 492
rect 463 446 523 460
rect 588 460 610 492
rect 642 460 656 492
rect 588 446 656 460
rect 186 408 212 446
rect 282 408 308 446
rect 384 408 410 446
rect 480 408 506 446
rect 588 290 614 446
rect 588 194 614 230
rect 186 60 212 96
rect 282 60 308 96
rect 384 60 410 96
rect 480 60 506 96
<< polycont >>
rect 328 654 360 686
rect 183 460 215 492
rect 279 460 311 492
rect 381 460 413 492
rect 477 460 509 492
rect 610 460 642 492
<< metal1 >>
rect 0 1024 768 1052
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 768 1024
rect 0 964 768 992
rect 180 828 212 964
rect 180 760 212 796
rect 180 718 212 728
rect 556 828 588 838
rect 556 760 588 796
rect 314 690 374 700
rect 314 650 324 690
rect 364 650 374 690
rect 556 672 588 728
rect 314 640 374 650
rect 415 640 647 672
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
rect 415 591 457 640
rect 415 551 416 591
rect 456 551 457 591
rect 415 542 457 551
rect 498 590 558 604
rect 498 558 512 590
rect 544 558 558 590
rect 498 544 558 558
rect 605 591 647 640
rect 605 551 606 591
rect 646 551 647 591
rect 605 542 647 551
rect 690 590 750 604
rect 690 558 704 590
rect 736 558 750 590
rect 690 544 750 558
rect 115 496 229 506
rect 115 456 124 496
rect 164 492 229 496
rect 164 460 183 492
rect 215 460 229 492
rect 164 456 229 460
rect 115 446 229 456
rect 265 496 427 506
rect 265 492 316 496
rect 265 460 279 492
rect 311 460 316 492
rect 265 456 316 460
rect 356 492 427 496
rect 356 460 381 492
rect 413 460 427 492
rect 356 456 427 460
rect 265 446 427 456
rect 463 496 549 506
rect 463 492 508 496
rect 463 460 477 492
rect 463 456 508 460
rect 548 456 549 496
rect 463 446 549 456
rect 595 496 656 506
rect 595 456 604 496
rect 646 456 656 496
rect 595 446 656 456
rect 317 409 375 410
rect 317 369 326 409
rect 366 369 375 409
rect 317 368 375 369
rect 132 346 164 356
rect 132 278 164 314
rect 132 210 164 246
rect 330 344 362 368
rect 330 276 362 312
rect 330 234 362 244
rect 528 346 560 356
rect 528 278 560 314
rect 0 178 132 198
rect 528 210 560 246
rect 624 276 668 446
rect 624 244 636 276
rect 624 234 668 244
rect 164 178 528 198
rect 560 178 768 198
rect 0 142 768 178
rect 0 138 132 142
rect 164 138 528 142
rect 132 100 164 110
rect 560 138 768 142
rect 528 100 560 110
rect 0 16 768 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 768 16
rect 0 -44 768 -16
<< via1 >>
rect 324 686 364 690
rect 324 654 328 686
rect 328 654 360 686
rect 360 654 364 686
rect 324 650 364 654
rect 416 551 456 591
rect 606 551 646 591
rect 124 456 164 496
rect 316 456 356 496
rect 508 492 548 496
rect 508 460 509 492
rect 509 460 548 492
rect 508 456 548 460
rect 604 492 646 496
rect 604 460 610 492
rect 610 460 642 492
rect 642 460 646 492
rect 604 456 646 460
rect 326 369 366 409
<< metal2 >>
rect 0 690 768 698
rect 0 650 324 690
rect 364 650 768 690
rect 0 642 768 650
rect 416 591 456 600
rect 115 496 173 575
rect 115 456 124 496
rect 164 456 173 496
rect 307 496 365 575
rect 307 456 316 496
rect 356 456 365 496
rect 606 591 646 600
rect 124 280 164 456
rect 416 409 456 551
rect 595 551 606 575
rect 646 551 653 575
rect 508 496 548 505
rect 595 496 653 551
rect 595 456 604 496
rect 646 456 655 496
rect 317 369 326 409
rect 366 369 465 409
rect 508 280 548 456
rect 124 240 548 280
<< labels >>
rlabel metal2 595 456 653 575 0 Y
port 1 nsew signal output
rlabel metal2 307 456 365 575 0 A
port 2 nsew signal input
rlabel metal2 115 456 173 575 0 B
port 3 nsew signal input
rlabel metal1 0 964 768 1052 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 138 768 198 0 GND
port 5 nsew ground bidirectional
rlabel metal1 0 -44 768 44 0 SUB
port 6 nsew ground bidirectional
rlabel metal2 0 642 768 698 0 VBP
port 7 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 768 1008
string generated_by synth/skelvo.tcl from cells/csl_nand2_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
