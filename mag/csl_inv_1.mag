magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 624 1086
<< nmos >>
rect 165 230 191 290
rect 369 96 395 408
<< pmos >>
rect 138 714 438 874
<< ndiff >>
rect 301 344 369 408
rect 301 312 315 344
rect 347 312 369 344
rect 97 276 165 290
rect 97 244 111 276
rect 143 244 165 276
rect 97 230 165 244
rect 191 276 259 290
rect 191 244 213 276
rect 245 244 259 276
rect 191 230 259 244
rect 301 276 369 312
rect 301 244 315 276
rect 347 244 369 276
rect 301 96 369 244
rect 395 346 463 408
rect 395 314 417 346
rect 449 314 463 346
rect 395 278 463 314
rect 395 246 417 278
rect 449 246 463 278
rect 395 210 463 246
rect 395 178 417 210
rect 449 178 463 210
rect 395 142 463 178
rect 395 110 417 142
rect 449 110 463 142
rect 395 96 463 110
<< pdiff >>
rect 21 828 138 874
rect 21 796 84 828
rect 116 796 138 828
rect 21 760 138 796
rect 21 728 84 760
rect 116 728 138 760
rect 21 714 138 728
rect 438 828 555 874
rect 438 796 460 828
rect 492 796 555 828
rect 438 760 555 796
rect 438 728 460 760
rect 492 728 555 760
rect 438 714 555 728
<< ndiffc >>
rect 315 312 347 344
rect 111 244 143 276
rect 213 244 245 276
rect 315 244 347 276
rect 417 314 449 346
rect 417 246 449 278
rect 417 178 449 210
rect 417 110 449 142
<< pdiffc >>
rect 84 796 116 828
rect 84 728 116 760
rect 460 796 492 828
rect 460 728 492 760
<< psubdiff >>
rect -30 590 606 604
rect -30 558 32 590
rect 64 558 320 590
rect 352 558 416 590
rect 448 558 512 590
rect 544 558 606 590
rect -30 544 606 558
rect -30 30 30 544
rect 546 30 606 544
rect -30 16 606 30
rect -30 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 606 16
rect -30 -30 606 -16
<< nsubdiff >>
rect 0 1024 576 1038
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 576 1024
rect 0 978 576 992
<< psubdiffcont >>
rect 32 558 64 590
rect 320 558 352 590
rect 416 558 448 590
rect 512 558 544 590
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
<< nsubdiffcont >>
rect 32 992 64 1024
rect 128 992 160 1024
rect 224 992 256 1024
rect 320 992 352 1024
rect 416 992 448 1024
rect 512 992 544 1024
<< poly >>
rect 138 874 438 910
rect 138 686 438 714
rect 138 654 312 686
rect 344 654 438 686
rect 138 640 438 654
rect 117 492 177 506
rect 352 492 412 506
rect 117 460 131 492
rect 163 460 191 492
rect 117 446 191 460
rect 352 460 366 492
rect 398 460 412 492
rect 352 446 412 460
rect 165 290 191 446
rect 369 408 395 446
rect 165 194 191 230
rect 369 60 395 96
<< polycont >>
rect 312 654 344 686
rect 131 460 163 492
rect 366 460 398 492
<< metal1 >>
rect 0 1024 576 1052
rect 0 992 32 1024
rect 64 992 128 1024
rect 160 992 224 1024
rect 256 992 320 1024
rect 352 992 416 1024
rect 448 992 512 1024
rect 544 992 576 1024
rect 0 964 576 992
rect 84 828 116 838
rect 84 760 116 796
rect 84 672 116 728
rect 460 828 492 964
rect 460 760 492 796
rect 460 718 492 728
rect 298 690 358 700
rect 79 640 262 672
rect 298 650 308 690
rect 348 650 358 690
rect 298 640 358 650
rect 18 590 78 604
rect 18 558 32 590
rect 64 558 78 590
rect 18 544 78 558
rect 126 591 168 640
rect 126 551 127 591
rect 167 551 168 591
rect 126 542 168 551
rect 220 591 262 640
rect 220 551 221 591
rect 261 551 262 591
rect 220 542 262 551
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
rect 115 496 177 506
rect 115 456 124 496
rect 167 456 177 496
rect 115 446 177 456
rect 307 496 412 506
rect 307 456 316 496
rect 356 492 412 496
rect 356 460 366 492
rect 398 460 412 492
rect 356 456 412 460
rect 307 446 412 456
rect 111 276 149 446
rect 302 409 360 410
rect 302 369 311 409
rect 351 369 360 409
rect 302 368 360 369
rect 315 344 347 368
rect 143 244 149 276
rect 111 234 149 244
rect 213 276 245 286
rect 213 198 245 244
rect 315 276 347 312
rect 315 234 347 244
rect 417 346 449 356
rect 417 278 449 314
rect 417 210 449 246
rect 0 178 417 198
rect 449 178 576 198
rect 0 142 576 178
rect 0 138 417 142
rect 449 138 576 142
rect 417 100 449 110
rect 0 16 576 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 576 16
rect 0 -44 576 -16
<< via1 >>
rect 308 686 348 690
rect 308 654 312 686
rect 312 654 344 686
rect 344 654 348 686
rect 308 650 348 654
rect 127 551 167 591
rect 221 551 261 591
rect 124 492 167 496
rect 124 460 131 492
rect 131 460 163 492
rect 163 460 167 492
rect 124 456 167 460
rect 316 456 356 496
rect 311 369 351 409
<< metal2 >>
rect 0 690 576 698
rect 0 650 308 690
rect 348 650 576 690
rect 0 642 576 650
rect 127 591 167 600
rect 115 551 127 575
rect 221 591 261 600
rect 167 551 173 575
rect 115 496 173 551
rect 115 456 124 496
rect 167 456 176 496
rect 221 409 261 551
rect 307 496 365 575
rect 307 456 316 496
rect 356 456 365 496
rect 212 369 311 409
rect 351 369 360 409
<< labels >>
rlabel metal2 115 456 173 575 0 Y
port 1 nsew signal output
rlabel metal2 307 456 365 575 0 A
port 2 nsew signal input
rlabel metal1 0 964 576 1052 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 138 576 198 0 GND
port 4 nsew ground bidirectional
rlabel metal1 0 -44 576 44 0 SUB
port 5 nsew ground bidirectional
rlabel metal2 0 642 576 698 0 VBP
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 576 1008
string generated_by synth/skelvo.tcl from cells/csl_inv_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
