magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 2544 1086
<< nmos >>
rect 140 96 192 408
rect 370 230 422 290
rect 600 96 652 408
rect 728 96 780 408
rect 958 170 1010 290
<< pmos >>
rect 91 714 391 874
rect 467 714 767 874
rect 945 714 1245 874
rect 1321 714 1621 874
rect 1697 714 1997 874
rect 2073 714 2373 874
<< ndiff >>
rect 72 346 140 408
rect 72 314 86 346
rect 118 314 140 346
rect 72 278 140 314
rect 72 246 86 278
rect 118 246 140 278
rect 72 210 140 246
rect 72 178 86 210
rect 118 178 140 210
rect 72 142 140 178
rect 72 110 86 142
rect 118 110 140 142
rect 72 96 140 110
rect 192 344 260 408
rect 192 312 214 344
rect 246 312 260 344
rect 192 276 260 312
rect 532 344 600 408
rect 532 312 546 344
rect 578 312 600 344
rect 192 244 214 276
rect 246 244 260 276
rect 192 96 260 244
rect 302 276 370 290
rect 302 244 316 276
rect 348 244 370 276
rect 302 230 370 244
rect 422 276 490 290
rect 422 244 444 276
rect 476 244 490 276
rect 422 230 490 244
rect 532 276 600 312
rect 532 244 546 276
rect 578 244 600 276
rect 532 96 600 244
rect 652 142 728 408
rect 652 110 674 142
rect 706 110 728 142
rect 652 96 728 110
rect 780 344 848 408
rect 780 312 802 344
rect 834 312 848 344
rect 780 276 848 312
rect 780 244 802 276
rect 834 244 848 276
rect 780 96 848 244
rect 890 276 958 290
rect 890 244 904 276
rect 936 244 958 276
rect 890 170 958 244
rect 1010 216 1078 290
rect 1010 184 1032 216
rect 1064 184 1078 216
rect 1010 170 1078 184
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
rect 1621 828 1697 874
rect 1621 796 1643 828
rect 1675 796 1697 828
rect 1621 760 1697 796
rect 1621 728 1643 760
rect 1675 728 1697 760
rect 1621 714 1697 728
rect 1997 828 2073 874
rect 1997 796 2019 828
rect 2051 796 2073 828
rect 1997 760 2073 796
rect 1997 728 2019 760
rect 2051 728 2073 760
rect 1997 714 2073 728
rect 2373 828 2475 874
rect 2373 796 2395 828
rect 2427 796 2475 828
rect 2373 760 2475 796
rect 2373 728 2395 760
rect 2427 728 2475 760
rect 2373 714 2475 728
<< ndiffc >>
rect 86 314 118 346
rect 86 246 118 278
rect 86 178 118 210
rect 86 110 118 142
rect 214 312 246 344
rect 546 312 578 344
rect 214 244 246 276
rect 316 244 348 276
rect 444 244 476 276
rect 546 244 578 276
rect 674 110 706 142
rect 802 312 834 344
rect 802 244 834 276
rect 904 244 936 276
rect 1032 184 1064 216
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
rect 2019 796 2051 828
rect 2019 728 2051 760
rect 2395 796 2427 828
rect 2395 728 2427 760
<< psubdiff >>
rect -30 590 2526 604
rect -30 558 32 590
rect 64 558 224 590
rect 256 558 512 590
rect 544 558 608 590
rect 640 558 704 590
rect 736 558 800 590
rect 832 558 1088 590
rect 1120 558 1184 590
rect 1216 558 1280 590
rect 1312 558 1376 590
rect 1408 558 1472 590
rect 1504 558 1664 590
rect 1696 558 1760 590
rect 1792 558 1856 590
rect 1888 558 1952 590
rect 1984 558 2048 590
rect 2080 558 2144 590
rect 2176 558 2240 590
rect 2272 558 2336 590
rect 2368 558 2432 590
rect 2464 558 2526 590
rect -30 544 2526 558
rect -30 30 30 544
rect 2466 30 2526 544
rect -30 16 2526 30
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
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2526 16
rect -30 -30 2526 -16
<< nsubdiff >>
rect 0 1024 2496 1038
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
rect 1696 992 1760 1024
rect 1792 992 1856 1024
rect 1888 992 1952 1024
rect 1984 992 2048 1024
rect 2080 992 2144 1024
rect 2176 992 2240 1024
rect 2272 992 2336 1024
rect 2368 992 2432 1024
rect 2464 992 2496 1024
rect 0 978 2496 992
<< psubdiffcont >>
rect 32 558 64 590
rect 224 558 256 590
rect 512 558 544 590
rect 608 558 640 590
rect 704 558 736 590
rect 800 558 832 590
rect 1088 558 1120 590
rect 1184 558 1216 590
rect 1280 558 1312 590
rect 1376 558 1408 590
rect 1472 558 1504 590
rect 1664 558 1696 590
rect 1760 558 1792 590
rect 1856 558 1888 590
rect 1952 558 1984 590
rect 2048 558 2080 590
rect 2144 558 2176 590
rect 2240 558 2272 590
rect 2336 558 2368 590
rect 2432 558 2464 590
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
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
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
rect 1760 992 1792 1024
rect 1856 992 1888 1024
rect 1952 992 1984 1024
rect 2048 992 2080 1024
rect 2144 992 2176 1024
rect 2240 992 2272 1024
rect 2336 992 2368 1024
rect 2432 992 2464 1024
<< poly >>
rect 91 874 391 910
rect 467 874 767 910
rect 945 874 1245 910
rect 1321 874 1621 910
rect 1697 874 1997 910
rect 2073 874 2373 910
rect 91 700 391 714
rect 467 700 767 714
rect 91 686 767 700
rect 91 654 115 686
rect 147 654 767 686
rect 91 640 767 654
rect 945 700 1245 714
rect 1321 700 1621 714
rect 1697 700 1997 714
rect 2073 700 2373 714
rect 945 686 2373 700
rect 945 654 2107 686
rect 2139 654 2373 686
rect 945 640 2373 654
rect 136 492 196 506
rect 136 460 150 492
rect 182 460 196 492
rect 136 446 196 460
rect 348 492 408 506
rect 596 492 656 506
rect 348 460 362 492
rect 394 460 422 492
rect 348 446 422 460
rect 596 460 610 492
rect 642 460 656 492
rect 596 446 656 460
rect 724 492 784 506
rect 724 460 738 492
rect 770 460 784 492
rect 724 446 784 460
rect 936 492 996 506
rect 936 460 950 492
rect 982 460 1010 492
rect 936 446 1010 460
rect 140 408 192 446
rect 370 290 422 446
rect 600 408 652 446
rect 728 408 780 446
rect 370 194 422 230
rect 958 290 1010 446
rect 958 134 1010 170
rect 140 60 192 96
rect 600 60 652 96
rect 728 60 780 96
<< polycont >>
rect 115 654 147 686
rect 2107 654 2139 686
rect 150 460 182 492
rect 362 460 394 492
rect 610 460 642 492
rect 738 460 770 492
rect 950 460 982 492
<< metal1 >>
rect 0 1024 2496 1052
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
rect 1696 992 1760 1024
rect 1792 992 1856 1024
rect 1888 992 1952 1024
rect 1984 992 2048 1024
rect 2080 992 2144 1024
rect 2176 992 2240 1024
rect 2272 992 2336 1024
rect 2368 992 2432 1024
rect 2464 992 2496 1024
rect 0 964 2496 992
rect 37 828 69 964
rect 37 760 69 796
rect 37 718 69 728
rect 413 828 445 838
rect 413 760 445 796
rect 101 690 161 700
rect 101 650 111 690
rect 151 650 161 690
rect 413 672 445 728
rect 789 828 821 964
rect 789 760 821 796
rect 789 718 821 728
rect 891 828 923 964
rect 891 760 923 796
rect 891 718 923 728
rect 1267 828 1299 838
rect 1267 760 1299 796
rect 1267 672 1299 728
rect 1643 828 1675 964
rect 1643 760 1675 796
rect 1643 718 1675 728
rect 2019 828 2051 838
rect 2019 760 2051 796
rect 2019 672 2051 728
rect 2395 828 2427 964
rect 2395 760 2427 796
rect 2395 718 2427 728
rect 2093 690 2153 700
rect 101 640 161 650
rect 357 640 450 672
rect 945 640 2056 672
rect 2093 650 2103 690
rect 2143 650 2153 690
rect 2093 640 2153 650
rect 18 590 78 604
rect 18 558 32 590
rect 64 558 78 590
rect 183 558 224 590
rect 256 558 297 590
rect 18 544 78 558
rect 362 506 394 640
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
rect 950 506 982 640
rect 1650 590 1710 604
rect 1047 558 1088 590
rect 1120 558 1184 590
rect 1216 558 1280 590
rect 1312 558 1376 590
rect 1408 558 1472 590
rect 1504 558 1545 590
rect 1650 558 1664 590
rect 1696 558 1710 590
rect 1650 544 1710 558
rect 1746 590 1806 604
rect 1746 558 1760 590
rect 1792 558 1806 590
rect 1746 544 1806 558
rect 1842 590 1902 604
rect 1842 558 1856 590
rect 1888 558 1902 590
rect 1842 544 1902 558
rect 1938 590 1998 604
rect 1938 558 1952 590
rect 1984 558 1998 590
rect 1938 544 1998 558
rect 2034 590 2094 604
rect 2034 558 2048 590
rect 2080 558 2094 590
rect 2034 544 2094 558
rect 2130 590 2190 604
rect 2130 558 2144 590
rect 2176 558 2190 590
rect 2130 544 2190 558
rect 2226 590 2286 604
rect 2226 558 2240 590
rect 2272 558 2286 590
rect 2226 544 2286 558
rect 2322 590 2382 604
rect 2322 558 2336 590
rect 2368 558 2382 590
rect 2322 544 2382 558
rect 2418 590 2478 604
rect 2418 558 2432 590
rect 2464 558 2478 590
rect 2418 544 2478 558
rect 115 496 196 506
rect 115 456 124 496
rect 164 492 196 496
rect 182 460 196 492
rect 164 456 196 460
rect 115 446 196 456
rect 348 492 784 506
rect 348 460 362 492
rect 394 460 610 492
rect 642 460 738 492
rect 770 460 784 492
rect 348 446 784 460
rect 883 496 996 506
rect 883 456 892 496
rect 932 492 996 496
rect 932 460 950 492
rect 982 460 996 492
rect 932 456 996 460
rect 883 446 996 456
rect 86 346 118 356
rect 86 278 118 314
rect 86 210 118 246
rect 214 344 246 354
rect 214 276 246 312
rect 316 276 380 446
rect 546 344 578 354
rect 246 244 316 266
rect 348 244 380 276
rect 214 234 380 244
rect 444 276 476 286
rect 0 178 86 198
rect 444 198 476 244
rect 546 276 578 312
rect 802 344 834 354
rect 802 276 834 312
rect 578 244 802 266
rect 904 276 968 446
rect 834 244 904 266
rect 936 244 968 276
rect 546 234 968 244
rect 1032 216 1064 226
rect 118 184 1032 198
rect 1064 184 2496 198
rect 118 178 2496 184
rect 0 142 2496 178
rect 0 138 86 142
rect 118 138 674 142
rect 86 100 118 110
rect 706 138 2496 142
rect 674 100 706 110
rect 0 16 2496 44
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
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2496 16
rect 0 -44 2496 -16
<< via1 >>
rect 111 686 151 690
rect 111 654 115 686
rect 115 654 147 686
rect 147 654 151 686
rect 111 650 151 654
rect 2103 686 2143 690
rect 2103 654 2107 686
rect 2107 654 2139 686
rect 2139 654 2143 686
rect 2103 650 2143 654
rect 124 492 164 496
rect 124 460 150 492
rect 150 460 164 492
rect 124 456 164 460
rect 892 456 932 496
<< metal2 >>
rect 0 690 2496 698
rect 0 650 111 690
rect 151 650 2103 690
rect 2143 650 2496 690
rect 0 642 2496 650
rect 115 496 173 504
rect 115 456 124 496
rect 164 456 173 496
rect 115 404 173 456
rect 883 496 941 504
rect 883 456 892 496
rect 932 456 941 496
rect 883 404 941 456
<< labels >>
rlabel metal2 883 404 941 504 0 X
port 1 nsew signal output
rlabel metal2 115 404 173 504 0 A
port 2 nsew signal input
rlabel metal1 0 964 2496 1052 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 138 2496 198 0 GND
port 4 nsew ground bidirectional
rlabel metal1 0 -44 2496 44 0 SUB
port 5 nsew ground bidirectional
rlabel metal2 0 642 2496 698 0 VBP
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 2496 1008
string generated_by synth/skelvo.tcl from cells/csl_buf_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
