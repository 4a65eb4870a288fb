magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 912 1086
<< nmos >>
rect 339 96 391 408
rect 473 230 525 290
<< pmos >>
rect 94 714 394 874
rect 470 714 770 874
<< ndiff >>
rect 271 344 339 408
rect 271 312 285 344
rect 317 312 339 344
rect 271 276 339 312
rect 271 244 285 276
rect 317 244 339 276
rect 271 96 339 244
rect 391 346 459 408
rect 391 314 413 346
rect 445 314 459 346
rect 391 290 459 314
rect 391 278 473 290
rect 391 246 413 278
rect 445 246 473 278
rect 391 230 473 246
rect 525 276 593 290
rect 525 244 547 276
rect 579 244 593 276
rect 525 230 593 244
rect 391 210 459 230
rect 391 178 413 210
rect 445 178 459 210
rect 391 142 459 178
rect 391 110 413 142
rect 445 110 459 142
rect 391 96 459 110
<< pdiff >>
rect 21 828 94 874
rect 21 796 40 828
rect 72 796 94 828
rect 21 760 94 796
rect 21 728 40 760
rect 72 728 94 760
rect 21 714 94 728
rect 394 828 470 874
rect 394 796 416 828
rect 448 796 470 828
rect 394 760 470 796
rect 394 728 416 760
rect 448 728 470 760
rect 394 714 470 728
rect 770 828 843 874
rect 770 796 792 828
rect 824 796 843 828
rect 770 760 843 796
rect 770 728 792 760
rect 824 728 843 760
rect 770 714 843 728
<< ndiffc >>
rect 285 312 317 344
rect 285 244 317 276
rect 413 314 445 346
rect 413 246 445 278
rect 547 244 579 276
rect 413 178 445 210
rect 413 110 445 142
<< pdiffc >>
rect 40 796 72 828
rect 40 728 72 760
rect 416 796 448 828
rect 416 728 448 760
rect 792 796 824 828
rect 792 728 824 760
<< psubdiff >>
rect -30 590 894 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 320 590
rect 352 558 608 590
rect 640 558 704 590
rect 736 558 800 590
rect 832 558 894 590
rect -30 544 894 558
rect -30 30 30 544
rect 834 30 894 544
rect -30 16 894 30
rect -30 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 894 16
rect -30 -30 894 -16
<< nsubdiff >>
rect 0 1024 864 1038
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 864 1024
rect 0 978 864 992
<< psubdiffcont >>
rect 32 558 64 590
rect 128 558 160 590
rect 320 558 352 590
rect 608 558 640 590
rect 704 558 736 590
rect 800 558 832 590
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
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
<< poly >>
rect 94 874 394 910
rect 470 874 770 910
rect 94 700 394 714
rect 470 700 770 714
rect 94 686 770 700
rect 94 654 138 686
rect 170 654 770 686
rect 94 640 770 654
rect 335 492 395 506
rect 481 492 541 506
rect 335 460 349 492
rect 381 460 395 492
rect 335 446 395 460
rect 473 460 495 492
rect 527 460 541 492
rect 473 446 541 460
rect 339 408 391 446
rect 473 290 525 446
rect 473 194 525 230
rect 339 60 391 96
<< polycont >>
rect 138 654 170 686
rect 349 460 381 492
rect 495 460 527 492
<< metal1 >>
rect 0 1024 864 1052
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 608 1024
rect 640 992 704 1024
rect 736 992 800 1024
rect 832 992 864 1024
rect 0 964 864 992
rect 40 828 72 964
rect 40 760 72 796
rect 40 718 72 728
rect 416 828 448 838
rect 416 760 448 796
rect 124 690 184 700
rect 124 650 134 690
rect 174 650 184 690
rect 416 672 448 728
rect 792 828 824 964
rect 792 760 824 796
rect 792 718 824 728
rect 124 640 184 650
rect 220 640 532 672
rect 18 590 78 604
rect 18 558 32 590
rect 64 558 78 590
rect 18 544 78 558
rect 114 590 174 604
rect 114 558 128 590
rect 160 558 174 590
rect 114 544 174 558
rect 220 591 262 640
rect 220 551 221 591
rect 261 551 262 591
rect 220 542 262 551
rect 306 590 366 604
rect 306 558 320 590
rect 352 558 366 590
rect 306 544 366 558
rect 490 591 532 640
rect 490 551 491 591
rect 531 551 532 591
rect 490 542 532 551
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
rect 307 496 395 506
rect 307 456 316 496
rect 356 492 395 496
rect 381 460 395 492
rect 356 456 395 460
rect 307 446 395 456
rect 481 496 557 506
rect 481 456 491 496
rect 548 456 557 496
rect 481 446 557 456
rect 272 409 330 410
rect 272 369 281 409
rect 321 369 330 409
rect 272 368 330 369
rect 285 344 317 368
rect 285 276 317 312
rect 285 234 317 244
rect 413 346 445 356
rect 413 278 445 314
rect 413 210 445 246
rect 509 276 579 446
rect 509 244 547 276
rect 509 234 579 244
rect 0 178 413 198
rect 445 178 864 198
rect 0 142 864 178
rect 0 138 413 142
rect 445 138 864 142
rect 413 100 445 110
rect 0 16 864 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 864 16
rect 0 -44 864 -16
<< via1 >>
rect 134 686 174 690
rect 134 654 138 686
rect 138 654 170 686
rect 170 654 174 686
rect 134 650 174 654
rect 221 551 261 591
rect 491 551 531 591
rect 316 492 356 496
rect 316 460 349 492
rect 349 460 356 492
rect 316 456 356 460
rect 491 492 548 496
rect 491 460 495 492
rect 495 460 527 492
rect 527 460 548 492
rect 491 456 548 460
rect 281 369 321 409
<< metal2 >>
rect 0 690 864 698
rect 0 650 134 690
rect 174 650 864 690
rect 0 642 864 650
rect 221 591 261 600
rect 491 591 531 600
rect 221 409 261 551
rect 307 496 365 575
rect 531 551 557 575
rect 491 496 557 551
rect 307 456 316 496
rect 356 456 365 496
rect 482 456 491 496
rect 548 456 557 496
rect 212 369 281 409
rect 321 369 330 409
<< labels >>
rlabel metal2 499 456 557 575 0 Y
port 1 nsew signal output
rlabel metal2 307 456 365 575 0 A
port 2 nsew signal input
rlabel metal1 0 964 864 1052 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 138 864 198 0 GND
port 4 nsew ground bidirectional
rlabel metal1 0 -44 864 44 0 SUB
port 5 nsew ground bidirectional
rlabel metal2 0 642 864 698 0 VBP
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 864 1008
string generated_by synth/skelvo.tcl from cells/csl_inv_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
