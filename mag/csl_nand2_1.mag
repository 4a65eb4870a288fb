magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 912 1086
<< nmos >>
rect 153 96 205 408
rect 275 96 327 408
rect 403 96 455 408
rect 525 96 577 408
rect 659 230 711 290
<< pmos >>
rect 94 714 394 874
rect 470 714 770 874
<< ndiff >>
rect 85 346 153 408
rect 85 314 99 346
rect 131 314 153 346
rect 85 278 153 314
rect 85 246 99 278
rect 131 246 153 278
rect 85 210 153 246
rect 85 178 99 210
rect 131 178 153 210
rect 85 142 153 178
rect 85 110 99 142
rect 131 110 153 142
rect 85 96 153 110
rect 205 96 275 408
rect 327 344 403 408
rect 327 312 349 344
rect 381 312 403 344
rect 327 276 403 312
rect 327 244 349 276
rect 381 244 403 276
rect 327 96 403 244
rect 455 96 525 408
rect 577 346 645 408
rect 577 314 599 346
rect 631 314 645 346
rect 577 290 645 314
rect 577 278 659 290
rect 577 246 599 278
rect 631 246 659 278
rect 577 230 659 246
rect 711 276 779 290
rect 711 244 733 276
rect 765 244 779 276
rect 711 230 779 244
rect 577 210 645 230
rect 577 178 599 210
rect 631 178 645 210
rect 577 142 645 178
rect 577 110 599 142
rect 631 110 645 142
rect 577 96 645 110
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
rect 99 314 131 346
rect 99 246 131 278
rect 99 178 131 210
rect 99 110 131 142
rect 349 312 381 344
rect 349 244 381 276
rect 599 314 631 346
rect 599 246 631 278
rect 733 244 765 276
rect 599 178 631 210
rect 599 110 631 142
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
rect 94 874 394 910
rect 470 874 770 910
rect 94 700 394 714
rect 470 700 770 714
rect 94 686 770 700
rect 94 654 228 686
rect 260 654 770 686
rect 94 640 770 654
rect 149 492 209 506
rect 149 460 163 492
rect 195 460 209 492
rect 149 446 209 460
rect 271 492 331 506
rect 271 460 285 492
rect 317 460 331 492
rect 271 446 331 460
rect 399 492 459 506
rect 399 460 413 492
rect 445 460 459 492
rect 399 446 459 460
rect 521 492 581 506
rect 667 492 727 506
rect 521 460 535 492
rect 567 460 581 492
rect 521 446 581 460
rect 659 460 681 492
rect 713 460 727 492
rect 659 446 727 460
rect 153 408 205 446
rect 275 408 327 446
rect 403 408 455 446
rect 525 408 577 446
rect 659 290 711 446
rect 659 194 711 230
rect 153 60 205 96
rect 275 60 327 96
rect 403 60 455 96
rect 525 60 577 96
<< polycont >>
rect 228 654 260 686
rect 163 460 195 492
rect 285 460 317 492
rect 413 460 445 492
rect 535 460 567 492
rect 681 460 713 492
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
rect 214 690 274 700
rect 214 650 224 690
rect 264 650 274 690
rect 416 672 448 728
rect 792 828 824 964
rect 792 760 824 796
rect 792 718 824 728
rect 214 640 274 650
rect 411 640 718 672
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
rect 414 591 456 640
rect 414 551 415 591
rect 455 551 456 591
rect 414 542 456 551
rect 498 590 558 604
rect 498 558 512 590
rect 544 558 558 590
rect 498 544 558 558
rect 676 591 718 640
rect 676 551 677 591
rect 717 551 718 591
rect 676 542 718 551
rect 786 590 846 604
rect 786 558 800 590
rect 832 558 846 590
rect 786 544 846 558
rect 115 496 209 506
rect 115 456 124 496
rect 164 492 209 496
rect 195 460 209 492
rect 164 456 209 460
rect 115 446 209 456
rect 271 496 459 506
rect 271 492 316 496
rect 356 492 459 496
rect 271 460 285 492
rect 356 460 413 492
rect 445 460 459 492
rect 271 456 316 460
rect 356 456 459 460
rect 271 446 459 456
rect 507 496 581 506
rect 507 456 508 496
rect 548 492 581 496
rect 567 460 581 492
rect 548 456 581 460
rect 507 446 581 456
rect 667 496 749 506
rect 667 456 677 496
rect 740 456 749 496
rect 667 446 749 456
rect 336 409 394 410
rect 336 369 345 409
rect 385 369 394 409
rect 336 368 394 369
rect 99 346 131 356
rect 99 278 131 314
rect 99 210 131 246
rect 349 344 381 368
rect 349 276 381 312
rect 349 234 381 244
rect 599 346 631 356
rect 599 278 631 314
rect 0 178 99 198
rect 599 210 631 246
rect 695 276 765 446
rect 695 244 733 276
rect 695 234 765 244
rect 131 178 599 198
rect 631 178 864 198
rect 0 142 864 178
rect 0 138 99 142
rect 131 138 599 142
rect 99 100 131 110
rect 631 138 864 142
rect 599 100 631 110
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
rect 224 686 264 690
rect 224 654 228 686
rect 228 654 260 686
rect 260 654 264 686
rect 224 650 264 654
rect 415 551 455 591
rect 677 551 717 591
rect 124 492 164 496
rect 124 460 163 492
rect 163 460 164 492
rect 124 456 164 460
rect 316 492 356 496
rect 316 460 317 492
rect 317 460 356 492
rect 316 456 356 460
rect 508 492 548 496
rect 508 460 535 492
rect 535 460 548 492
rect 508 456 548 460
rect 677 492 740 496
rect 677 460 681 492
rect 681 460 713 492
rect 713 460 740 492
rect 677 456 740 460
rect 345 369 385 409
<< metal2 >>
rect 0 690 864 698
rect 0 650 224 690
rect 264 650 864 690
rect 0 642 864 650
rect 415 591 455 600
rect 115 496 173 575
rect 115 456 124 496
rect 164 456 173 496
rect 307 496 365 575
rect 307 456 316 496
rect 356 456 365 496
rect 124 280 164 456
rect 415 409 455 551
rect 677 591 717 600
rect 717 551 749 575
rect 508 496 548 505
rect 677 496 749 551
rect 668 456 677 496
rect 740 456 749 496
rect 336 369 345 409
rect 385 369 464 409
rect 508 280 548 456
rect 124 240 548 280
<< labels >>
rlabel metal2 691 456 749 575 0 Y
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
