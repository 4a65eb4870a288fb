magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 912 1086
<< nmos >>
rect 178 96 204 408
rect 274 96 300 408
rect 376 96 402 408
rect 472 96 498 408
rect 676 230 702 290
<< pmos >>
rect 282 714 582 874
<< ndiff >>
rect 110 346 178 408
rect 110 314 124 346
rect 156 314 178 346
rect 110 278 178 314
rect 110 246 124 278
rect 156 246 178 278
rect 110 210 178 246
rect 110 178 124 210
rect 156 178 178 210
rect 110 142 178 178
rect 110 110 124 142
rect 156 110 178 142
rect 110 96 178 110
rect 204 96 274 408
rect 300 344 376 408
rect 300 312 322 344
rect 354 312 376 344
rect 300 276 376 312
rect 300 244 322 276
rect 354 244 376 276
rect 300 96 376 244
rect 402 96 472 408
rect 498 346 566 408
rect 498 314 520 346
rect 552 314 566 346
rect 498 278 566 314
rect 498 246 520 278
rect 552 246 566 278
rect 498 210 566 246
rect 608 276 676 290
rect 608 244 622 276
rect 654 244 676 276
rect 608 230 676 244
rect 702 276 770 290
rect 702 244 724 276
rect 756 244 770 276
rect 702 230 770 244
rect 498 178 520 210
rect 552 178 566 210
rect 498 142 566 178
rect 498 110 520 142
rect 552 110 566 142
rect 498 96 566 110
<< pdiff >>
rect 21 828 282 874
rect 21 796 228 828
rect 260 796 282 828
rect 21 760 282 796
rect 21 728 228 760
rect 260 728 282 760
rect 21 714 282 728
rect 582 828 843 874
rect 582 796 604 828
rect 636 796 843 828
rect 582 760 843 796
rect 582 728 604 760
rect 636 728 843 760
rect 582 714 843 728
<< ndiffc >>
rect 124 314 156 346
rect 124 246 156 278
rect 124 178 156 210
rect 124 110 156 142
rect 322 312 354 344
rect 322 244 354 276
rect 520 314 552 346
rect 520 246 552 278
rect 622 244 654 276
rect 724 244 756 276
rect 520 178 552 210
rect 520 110 552 142
<< pdiffc >>
rect 228 796 260 828
rect 228 728 260 760
rect 604 796 636 828
rect 604 728 636 760
<< psubdiff >>
rect -30 590 894 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 224 590
rect 256 558 320 590
rect 352 558 512 590
rect 544 558 800 590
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
rect 224 558 256 590
rect 320 558 352 590
rect 512 558 544 590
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
rect 282 874 582 910
rect 282 686 582 714
rect 282 654 316 686
rect 348 654 582 686
rect 282 640 582 654
rect 161 492 221 506
rect 161 460 175 492
rect 207 460 221 492
rect 161 446 221 460
rect 257 492 317 506
rect 257 460 271 492
rect 303 460 317 492
rect 257 446 317 460
rect 359 492 419 506
rect 359 460 373 492
rect 405 460 419 492
rect 359 446 419 460
rect 455 492 515 506
rect 455 460 469 492
rect 501 460 515 492
rect 455 446 515 460
rect 628 492 688 506
rect 628 460 642 492
rect 674 460 702 492
rect 628 446 702 460
rect 178 408 204 446
rect 274 408 300 446
rect 376 408 402 446
rect 472 408 498 446
rect 676 290 702 446
rect 676 194 702 230
rect 178 60 204 96
rect 274 60 300 96
rect 376 60 402 96
rect 472 60 498 96
<< polycont >>
rect 316 654 348 686
rect 175 460 207 492
rect 271 460 303 492
rect 373 460 405 492
rect 469 460 501 492
rect 642 460 674 492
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
rect 228 828 260 964
rect 228 760 260 796
rect 228 718 260 728
rect 604 828 636 838
rect 604 760 636 796
rect 302 690 362 700
rect 302 650 312 690
rect 352 650 362 690
rect 604 672 636 728
rect 302 640 362 650
rect 407 640 679 672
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
rect 407 591 449 640
rect 407 551 408 591
rect 448 551 449 591
rect 407 542 449 551
rect 498 590 558 604
rect 498 558 512 590
rect 544 558 558 590
rect 498 544 558 558
rect 637 591 679 640
rect 637 551 638 591
rect 678 551 679 591
rect 637 542 679 551
rect 786 590 846 604
rect 786 558 800 590
rect 832 558 846 590
rect 786 544 846 558
rect 115 496 221 506
rect 115 456 124 496
rect 164 492 221 496
rect 164 460 175 492
rect 207 460 221 492
rect 164 456 221 460
rect 115 446 221 456
rect 257 496 419 506
rect 257 492 316 496
rect 257 460 271 492
rect 303 460 316 492
rect 257 456 316 460
rect 356 492 419 496
rect 356 460 373 492
rect 405 460 419 492
rect 356 456 419 460
rect 257 446 419 456
rect 455 496 549 506
rect 455 492 508 496
rect 455 460 469 492
rect 501 460 508 492
rect 455 456 508 460
rect 548 456 549 496
rect 455 446 549 456
rect 595 496 688 506
rect 595 456 604 496
rect 678 456 688 496
rect 595 446 688 456
rect 309 409 367 410
rect 309 369 318 409
rect 358 369 367 409
rect 309 368 367 369
rect 124 346 156 356
rect 124 278 156 314
rect 124 210 156 246
rect 322 344 354 368
rect 322 276 354 312
rect 322 234 354 244
rect 520 346 552 356
rect 520 278 552 314
rect 0 178 124 198
rect 520 210 552 246
rect 622 276 660 446
rect 654 244 660 276
rect 622 234 660 244
rect 724 276 756 286
rect 156 178 520 198
rect 724 198 756 244
rect 552 178 864 198
rect 0 142 864 178
rect 0 138 124 142
rect 156 138 520 142
rect 124 100 156 110
rect 552 138 864 142
rect 520 100 552 110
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
rect 312 686 352 690
rect 312 654 316 686
rect 316 654 348 686
rect 348 654 352 686
rect 312 650 352 654
rect 408 551 448 591
rect 638 551 678 591
rect 124 456 164 496
rect 316 456 356 496
rect 508 456 548 496
rect 604 492 678 496
rect 604 460 642 492
rect 642 460 674 492
rect 674 460 678 492
rect 604 456 678 460
rect 318 369 358 409
<< metal2 >>
rect 0 690 864 698
rect 0 650 312 690
rect 352 650 864 690
rect 0 642 864 650
rect 408 591 448 600
rect 115 496 173 575
rect 115 456 124 496
rect 164 456 173 496
rect 307 496 365 575
rect 307 456 316 496
rect 356 456 365 496
rect 638 591 678 600
rect 124 280 164 456
rect 408 409 448 551
rect 595 551 638 575
rect 508 496 548 505
rect 595 496 678 551
rect 595 456 604 496
rect 678 456 687 496
rect 309 369 318 409
rect 358 369 457 409
rect 508 280 548 456
rect 124 240 548 280
<< labels >>
rlabel metal2 595 456 653 575 0 Y
port 1 nsew signal output
rlabel metal2 307 456 365 575 0 A
port 2 nsew signal input
rlabel metal2 115 456 173 575 0 B
port 3 nsew signal input
rlabel metal1 0 964 864 1052 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 138 864 198 0 GND
port 5 nsew ground bidirectional
rlabel metal1 0 -44 864 44 0 SUB
port 6 nsew ground bidirectional
rlabel metal2 0 642 864 698 0 VBP
port 7 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 864 1008
string generated_by synth/skelvo.tcl from cells/csl_nand2_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
