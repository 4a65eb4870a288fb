magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 5232 1086
<< nmos >>
rect 140 96 166 408
rect 242 96 268 408
rect 446 230 472 290
rect 698 230 724 290
rect 902 96 928 408
rect 998 96 1024 408
rect 1100 96 1126 408
rect 1196 96 1222 408
rect 1298 96 1324 408
rect 1394 96 1420 408
rect 1496 96 1522 408
rect 1592 96 1618 408
rect 1694 96 1720 408
rect 1790 96 1816 408
rect 1892 96 1918 408
rect 1988 96 2014 408
rect 2240 96 2266 408
rect 2444 230 2470 290
rect 2696 96 2722 408
rect 2792 96 2818 408
rect 2894 96 2920 408
rect 2990 96 3016 408
rect 3092 96 3118 408
rect 3188 96 3214 408
rect 3290 96 3316 408
rect 3386 96 3412 408
rect 3488 96 3514 408
rect 3584 96 3610 408
rect 3686 96 3712 408
rect 3782 96 3808 408
rect 3986 230 4012 290
rect 4238 230 4264 290
rect 4442 96 4468 408
rect 4544 96 4570 408
rect 4796 230 4822 290
rect 5000 96 5026 408
<< pmos >>
rect 91 714 391 874
rect 569 714 869 874
rect 2058 714 2358 874
rect 3600 714 3900 874
rect 4078 714 4378 874
rect 4556 714 4856 874
<< ndiff >>
rect 72 344 140 408
rect 72 312 86 344
rect 118 312 140 344
rect 72 276 140 312
rect 72 244 86 276
rect 118 244 140 276
rect 72 96 140 244
rect 166 142 242 408
rect 166 110 188 142
rect 220 110 242 142
rect 166 96 242 110
rect 268 344 336 408
rect 268 312 290 344
rect 322 312 336 344
rect 268 276 336 312
rect 834 344 902 408
rect 834 312 848 344
rect 880 312 902 344
rect 268 244 290 276
rect 322 244 336 276
rect 268 96 336 244
rect 378 276 446 290
rect 378 244 392 276
rect 424 244 446 276
rect 378 230 446 244
rect 472 276 540 290
rect 472 244 494 276
rect 526 244 540 276
rect 472 230 540 244
rect 630 276 698 290
rect 630 244 644 276
rect 676 244 698 276
rect 630 230 698 244
rect 724 276 792 290
rect 724 244 746 276
rect 778 244 792 276
rect 724 230 792 244
rect 834 276 902 312
rect 834 244 848 276
rect 880 244 902 276
rect 834 96 902 244
rect 928 96 998 408
rect 1024 142 1100 408
rect 1024 110 1046 142
rect 1078 110 1100 142
rect 1024 96 1100 110
rect 1126 96 1196 408
rect 1222 344 1298 408
rect 1222 312 1244 344
rect 1276 312 1298 344
rect 1222 276 1298 312
rect 1222 244 1244 276
rect 1276 244 1298 276
rect 1222 96 1298 244
rect 1324 96 1394 408
rect 1420 142 1496 408
rect 1420 110 1442 142
rect 1474 110 1496 142
rect 1420 96 1496 110
rect 1522 96 1592 408
rect 1618 344 1694 408
rect 1618 312 1640 344
rect 1672 312 1694 344
rect 1618 276 1694 312
rect 1618 244 1640 276
rect 1672 244 1694 276
rect 1618 96 1694 244
rect 1720 96 1790 408
rect 1816 142 1892 408
rect 1816 110 1838 142
rect 1870 110 1892 142
rect 1816 96 1892 110
rect 1918 96 1988 408
rect 2014 344 2082 408
rect 2014 312 2036 344
rect 2068 312 2082 344
rect 2014 276 2082 312
rect 2014 244 2036 276
rect 2068 244 2082 276
rect 2014 96 2082 244
rect 2172 346 2240 408
rect 2172 314 2186 346
rect 2218 314 2240 346
rect 2172 278 2240 314
rect 2172 246 2186 278
rect 2218 246 2240 278
rect 2172 210 2240 246
rect 2172 178 2186 210
rect 2218 178 2240 210
rect 2172 142 2240 178
rect 2172 110 2186 142
rect 2218 110 2240 142
rect 2172 96 2240 110
rect 2266 344 2334 408
rect 2266 312 2288 344
rect 2320 312 2334 344
rect 2266 276 2334 312
rect 2628 344 2696 408
rect 2628 312 2642 344
rect 2674 312 2696 344
rect 2266 244 2288 276
rect 2320 244 2334 276
rect 2266 96 2334 244
rect 2376 276 2444 290
rect 2376 244 2390 276
rect 2422 244 2444 276
rect 2376 230 2444 244
rect 2470 276 2538 290
rect 2470 244 2492 276
rect 2524 244 2538 276
rect 2470 230 2538 244
rect 2628 276 2696 312
rect 2628 244 2642 276
rect 2674 244 2696 276
rect 2628 96 2696 244
rect 2722 96 2792 408
rect 2818 142 2894 408
rect 2818 110 2840 142
rect 2872 110 2894 142
rect 2818 96 2894 110
rect 2920 96 2990 408
rect 3016 344 3092 408
rect 3016 312 3038 344
rect 3070 312 3092 344
rect 3016 276 3092 312
rect 3016 244 3038 276
rect 3070 244 3092 276
rect 3016 96 3092 244
rect 3118 96 3188 408
rect 3214 142 3290 408
rect 3214 110 3236 142
rect 3268 110 3290 142
rect 3214 96 3290 110
rect 3316 96 3386 408
rect 3412 344 3488 408
rect 3412 312 3434 344
rect 3466 312 3488 344
rect 3412 276 3488 312
rect 3412 244 3434 276
rect 3466 244 3488 276
rect 3412 96 3488 244
rect 3514 96 3584 408
rect 3610 142 3686 408
rect 3610 110 3632 142
rect 3664 110 3686 142
rect 3610 96 3686 110
rect 3712 96 3782 408
rect 3808 344 3876 408
rect 3808 312 3830 344
rect 3862 312 3876 344
rect 3808 276 3876 312
rect 4374 344 4442 408
rect 4374 312 4388 344
rect 4420 312 4442 344
rect 3808 244 3830 276
rect 3862 244 3876 276
rect 3808 96 3876 244
rect 3918 276 3986 290
rect 3918 244 3932 276
rect 3964 244 3986 276
rect 3918 230 3986 244
rect 4012 276 4080 290
rect 4012 244 4034 276
rect 4066 244 4080 276
rect 4012 230 4080 244
rect 4170 276 4238 290
rect 4170 244 4184 276
rect 4216 244 4238 276
rect 4170 230 4238 244
rect 4264 276 4332 290
rect 4264 244 4286 276
rect 4318 244 4332 276
rect 4264 230 4332 244
rect 4374 276 4442 312
rect 4374 244 4388 276
rect 4420 244 4442 276
rect 4374 96 4442 244
rect 4468 142 4544 408
rect 4468 110 4490 142
rect 4522 110 4544 142
rect 4468 96 4544 110
rect 4570 344 4638 408
rect 4570 312 4592 344
rect 4624 312 4638 344
rect 4570 276 4638 312
rect 4932 344 5000 408
rect 4932 312 4946 344
rect 4978 312 5000 344
rect 4570 244 4592 276
rect 4624 244 4638 276
rect 4570 96 4638 244
rect 4728 276 4796 290
rect 4728 244 4742 276
rect 4774 244 4796 276
rect 4728 230 4796 244
rect 4822 276 4890 290
rect 4822 244 4844 276
rect 4876 244 4890 276
rect 4822 230 4890 244
rect 4932 276 5000 312
rect 4932 244 4946 276
rect 4978 244 5000 276
rect 4932 96 5000 244
rect 5026 346 5094 408
rect 5026 314 5048 346
rect 5080 314 5094 346
rect 5026 278 5094 314
rect 5026 246 5048 278
rect 5080 246 5094 278
rect 5026 210 5094 246
rect 5026 178 5048 210
rect 5080 178 5094 210
rect 5026 142 5094 178
rect 5026 110 5048 142
rect 5080 110 5094 142
rect 5026 96 5094 110
<< pdiff >>
rect 21 828 91 874
rect 21 796 37 828
rect 69 796 91 828
rect 21 760 91 796
rect 21 728 37 760
rect 69 728 91 760
rect 21 714 91 728
rect 391 828 459 874
rect 391 796 413 828
rect 445 796 459 828
rect 391 760 459 796
rect 391 728 413 760
rect 445 728 459 760
rect 391 714 459 728
rect 501 828 569 874
rect 501 796 515 828
rect 547 796 569 828
rect 501 760 569 796
rect 501 728 515 760
rect 547 728 569 760
rect 501 714 569 728
rect 869 828 937 874
rect 869 796 891 828
rect 923 796 937 828
rect 869 760 937 796
rect 869 728 891 760
rect 923 728 937 760
rect 869 714 937 728
rect 1990 828 2058 874
rect 1990 796 2004 828
rect 2036 796 2058 828
rect 1990 760 2058 796
rect 1990 728 2004 760
rect 2036 728 2058 760
rect 1990 714 2058 728
rect 2358 828 2426 874
rect 2358 796 2380 828
rect 2412 796 2426 828
rect 2358 760 2426 796
rect 2358 728 2380 760
rect 2412 728 2426 760
rect 2358 714 2426 728
rect 3532 828 3600 874
rect 3532 796 3546 828
rect 3578 796 3600 828
rect 3532 760 3600 796
rect 3532 728 3546 760
rect 3578 728 3600 760
rect 3532 714 3600 728
rect 3900 828 3968 874
rect 3900 796 3922 828
rect 3954 796 3968 828
rect 3900 760 3968 796
rect 3900 728 3922 760
rect 3954 728 3968 760
rect 3900 714 3968 728
rect 4010 828 4078 874
rect 4010 796 4024 828
rect 4056 796 4078 828
rect 4010 760 4078 796
rect 4010 728 4024 760
rect 4056 728 4078 760
rect 4010 714 4078 728
rect 4378 828 4446 874
rect 4378 796 4400 828
rect 4432 796 4446 828
rect 4378 760 4446 796
rect 4378 728 4400 760
rect 4432 728 4446 760
rect 4378 714 4446 728
rect 4488 828 4556 874
rect 4488 796 4502 828
rect 4534 796 4556 828
rect 4488 760 4556 796
rect 4488 728 4502 760
rect 4534 728 4556 760
rect 4488 714 4556 728
rect 4856 828 5163 874
rect 4856 796 4878 828
rect 4910 796 5163 828
rect 4856 760 5163 796
rect 4856 728 4878 760
rect 4910 728 5163 760
rect 4856 714 5163 728
<< ndiffc >>
rect 86 312 118 344
rect 86 244 118 276
rect 188 110 220 142
rect 290 312 322 344
rect 848 312 880 344
rect 290 244 322 276
rect 392 244 424 276
rect 494 244 526 276
rect 644 244 676 276
rect 746 244 778 276
rect 848 244 880 276
rect 1046 110 1078 142
rect 1244 312 1276 344
rect 1244 244 1276 276
rect 1442 110 1474 142
rect 1640 312 1672 344
rect 1640 244 1672 276
rect 1838 110 1870 142
rect 2036 312 2068 344
rect 2036 244 2068 276
rect 2186 314 2218 346
rect 2186 246 2218 278
rect 2186 178 2218 210
rect 2186 110 2218 142
rect 2288 312 2320 344
rect 2642 312 2674 344
rect 2288 244 2320 276
rect 2390 244 2422 276
rect 2492 244 2524 276
rect 2642 244 2674 276
rect 2840 110 2872 142
rect 3038 312 3070 344
rect 3038 244 3070 276
rect 3236 110 3268 142
rect 3434 312 3466 344
rect 3434 244 3466 276
rect 3632 110 3664 142
rect 3830 312 3862 344
rect 4388 312 4420 344
rect 3830 244 3862 276
rect 3932 244 3964 276
rect 4034 244 4066 276
rect 4184 244 4216 276
rect 4286 244 4318 276
rect 4388 244 4420 276
rect 4490 110 4522 142
rect 4592 312 4624 344
rect 4946 312 4978 344
rect 4592 244 4624 276
rect 4742 244 4774 276
rect 4844 244 4876 276
rect 4946 244 4978 276
rect 5048 314 5080 346
rect 5048 246 5080 278
rect 5048 178 5080 210
rect 5048 110 5080 142
<< pdiffc >>
rect 37 796 69 828
rect 37 728 69 760
rect 413 796 445 828
rect 413 728 445 760
rect 515 796 547 828
rect 515 728 547 760
rect 891 796 923 828
rect 891 728 923 760
rect 2004 796 2036 828
rect 2004 728 2036 760
rect 2380 796 2412 828
rect 2380 728 2412 760
rect 3546 796 3578 828
rect 3546 728 3578 760
rect 3922 796 3954 828
rect 3922 728 3954 760
rect 4024 796 4056 828
rect 4024 728 4056 760
rect 4400 796 4432 828
rect 4400 728 4432 760
rect 4502 796 4534 828
rect 4502 728 4534 760
rect 4878 796 4910 828
rect 4878 728 4910 760
<< psubdiff >>
rect -30 590 5214 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 608 590
rect 640 558 896 590
rect 928 558 992 590
rect 1024 558 2528 590
rect 2560 558 3104 590
rect 3136 558 3200 590
rect 3232 558 3296 590
rect 3328 558 3392 590
rect 3424 558 3488 590
rect 3520 558 3584 590
rect 3616 558 4064 590
rect 4096 558 4448 590
rect 4480 558 4640 590
rect 4672 558 4928 590
rect 4960 558 5024 590
rect 5056 558 5120 590
rect 5152 558 5214 590
rect -30 544 5214 558
rect -30 30 30 544
rect 5154 30 5214 544
rect -30 16 5214 30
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
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5214 16
rect -30 -30 5214 -16
<< nsubdiff >>
rect 0 1024 5184 1038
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
rect 2464 992 2528 1024
rect 2560 992 2624 1024
rect 2656 992 2720 1024
rect 2752 992 2816 1024
rect 2848 992 2912 1024
rect 2944 992 3008 1024
rect 3040 992 3104 1024
rect 3136 992 3200 1024
rect 3232 992 3296 1024
rect 3328 992 3392 1024
rect 3424 992 3488 1024
rect 3520 992 3584 1024
rect 3616 992 3680 1024
rect 3712 992 3776 1024
rect 3808 992 3872 1024
rect 3904 992 3968 1024
rect 4000 992 4064 1024
rect 4096 992 4160 1024
rect 4192 992 4256 1024
rect 4288 992 4352 1024
rect 4384 992 4448 1024
rect 4480 992 4544 1024
rect 4576 992 4640 1024
rect 4672 992 4736 1024
rect 4768 992 4832 1024
rect 4864 992 4928 1024
rect 4960 992 5024 1024
rect 5056 992 5120 1024
rect 5152 992 5184 1024
rect 0 978 5184 992
<< psubdiffcont >>
rect 32 558 64 590
rect 128 558 160 590
rect 608 558 640 590
rect 896 558 928 590
rect 992 558 1024 590
rect 2528 558 2560 590
rect 3104 558 3136 590
rect 3200 558 3232 590
rect 3296 558 3328 590
rect 3392 558 3424 590
rect 3488 558 3520 590
rect 3584 558 3616 590
rect 4064 558 4096 590
rect 4448 558 4480 590
rect 4640 558 4672 590
rect 4928 558 4960 590
rect 5024 558 5056 590
rect 5120 558 5152 590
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
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
rect 4160 -16 4192 16
rect 4256 -16 4288 16
rect 4352 -16 4384 16
rect 4448 -16 4480 16
rect 4544 -16 4576 16
rect 4640 -16 4672 16
rect 4736 -16 4768 16
rect 4832 -16 4864 16
rect 4928 -16 4960 16
rect 5024 -16 5056 16
rect 5120 -16 5152 16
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
rect 2528 992 2560 1024
rect 2624 992 2656 1024
rect 2720 992 2752 1024
rect 2816 992 2848 1024
rect 2912 992 2944 1024
rect 3008 992 3040 1024
rect 3104 992 3136 1024
rect 3200 992 3232 1024
rect 3296 992 3328 1024
rect 3392 992 3424 1024
rect 3488 992 3520 1024
rect 3584 992 3616 1024
rect 3680 992 3712 1024
rect 3776 992 3808 1024
rect 3872 992 3904 1024
rect 3968 992 4000 1024
rect 4064 992 4096 1024
rect 4160 992 4192 1024
rect 4256 992 4288 1024
rect 4352 992 4384 1024
rect 4448 992 4480 1024
rect 4544 992 4576 1024
rect 4640 992 4672 1024
rect 4736 992 4768 1024
rect 4832 992 4864 1024
rect 4928 992 4960 1024
rect 5024 992 5056 1024
rect 5120 992 5152 1024
<< poly >>
rect 91 874 391 910
rect 569 874 869 910
rect 2058 874 2358 910
rect 3600 874 3900 910
rect 4078 874 4378 910
rect 4556 874 4856 910
rect 91 686 391 714
rect 91 654 115 686
rect 147 654 391 686
rect 91 640 391 654
rect 569 686 869 714
rect 569 654 593 686
rect 625 654 869 686
rect 569 640 869 654
rect 2058 686 2358 714
rect 2058 654 2082 686
rect 2114 654 2358 686
rect 2058 640 2358 654
rect 3600 686 3900 714
rect 3600 654 3624 686
rect 3656 654 3900 686
rect 3600 640 3900 654
rect 4078 686 4378 714
rect 4078 654 4102 686
rect 4134 654 4378 686
rect 4078 640 4378 654
rect 4556 686 4856 714
rect 4556 654 4580 686
rect 4612 654 4856 686
rect 4556 640 4856 654
rect 123 492 183 506
rect 123 460 137 492
rect 169 460 183 492
rect 123 446 183 460
rect 225 492 285 506
rect 225 460 239 492
rect 271 460 285 492
rect 225 446 285 460
rect 398 492 458 506
rect 712 492 772 506
rect 398 460 412 492
rect 444 460 472 492
rect 398 446 472 460
rect 140 408 166 446
rect 242 408 268 446
rect 446 290 472 446
rect 698 460 726 492
rect 758 460 772 492
rect 698 446 772 460
rect 885 492 945 506
rect 885 460 899 492
rect 931 460 945 492
rect 885 446 945 460
rect 981 492 1041 506
rect 981 460 995 492
rect 1027 460 1041 492
rect 981 446 1041 460
rect 1083 492 1143 506
rect 1083 460 1097 492
rect 1129 460 1143 492
rect 1083 446 1143 460
rect 1179 492 1239 506
rect 1179 460 1193 492
rect 1225 460 1239 492
rect 1179 446 1239 460
rect 1281 492 1341 506
rect 1281 460 1295 492
rect 1327 460 1341 492
rect 1281 446 1341 460
rect 1377 492 1437 506
rect 1377 460 1391 492
rect 1423 460 1437 492
rect 1377 446 1437 460
rect 1479 492 1539 506
rect 1479 460 1493 492
rect 1525 460 1539 492
rect 1479 446 1539 460
rect 1575 492 1635 506
rect 1575 460 1589 492
rect 1621 460 1635 492
rect 1575 446 1635 460
rect 1677 492 1737 506
rect 1677 460 1691 492
rect 1723 460 1737 492
rect 1677 446 1737 460
rect 1773 492 1833 506
rect 1773 460 1787 492
rect 1819 460 1833 492
rect 1773 446 1833 460
rect 1875 492 1935 506
rect 1875 460 1889 492
rect 1921 460 1935 492
rect 1875 446 1935 460
rect 1971 492 2031 506
rect 1971 460 1985 492
rect 2017 460 2031 492
rect 1971 446 2031 460
rect 2223 492 2283 506
rect 2223 460 2237 492
rect 2269 460 2283 492
rect 2223 446 2283 460
rect 2396 492 2456 506
rect 2679 492 2739 506
rect 2396 460 2410 492
rect 2442 460 2470 492
rect 2396 446 2470 460
rect 2679 460 2693 492
rect 2725 460 2739 492
rect 2679 446 2739 460
rect 2775 492 2835 506
rect 2775 460 2789 492
rect 2821 460 2835 492
rect 2775 446 2835 460
rect 2877 492 2937 506
rect 2877 460 2891 492
rect 2923 460 2937 492
rect 2877 446 2937 460
rect 2973 492 3033 506
rect 2973 460 2987 492
rect 3019 460 3033 492
rect 2973 446 3033 460
rect 3075 492 3135 506
rect 3075 460 3089 492
rect 3121 460 3135 492
rect 3075 446 3135 460
rect 3171 492 3231 506
rect 3171 460 3185 492
rect 3217 460 3231 492
rect 3171 446 3231 460
rect 3273 492 3333 506
rect 3273 460 3287 492
rect 3319 460 3333 492
rect 3273 446 3333 460
rect 3369 492 3429 506
rect 3369 460 3383 492
rect 3415 460 3429 492
rect 3369 446 3429 460
rect 3471 492 3531 506
rect 3471 460 3485 492
rect 3517 460 3531 492
rect 3471 446 3531 460
rect 3567 492 3627 506
rect 3567 460 3581 492
rect 3613 460 3627 492
rect 3567 446 3627 460
rect 3669 492 3729 506
rect 3669 460 3683 492
rect 3715 460 3729 492
rect 3669 446 3729 460
rect 3765 492 3825 506
rect 3765 460 3779 492
rect 3811 460 3825 492
rect 3765 446 3825 460
rect 3938 492 3998 506
rect 4252 492 4312 506
rect 3938 460 3952 492
rect 3984 460 4012 492
rect 3938 446 4012 460
rect 698 290 724 446
rect 902 408 928 446
rect 998 408 1024 446
rect 1100 408 1126 446
rect 1196 408 1222 446
rect 1298 408 1324 446
rect 1394 408 1420 446
rect 1496 408 1522 446
rect 1592 408 1618 446
rect 1694 408 1720 446
rect 1790 408 1816 446
rect 1892 408 1918 446
rect 1988 408 2014 446
rect 2240 408 2266 446
rect 446 194 472 230
rect 698 194 724 230
rect 2444 290 2470 446
rect 2696 408 2722 446
rect 2792 408 2818 446
rect 2894 408 2920 446
rect 2990 408 3016 446
rect 3092 408 3118 446
rect 3188 408 3214 446
rect 3290 408 3316 446
rect 3386 408 3412 446
rect 3488 408 3514 446
rect 3584 408 3610 446
rect 3686 408 3712 446
rect 3782 408 3808 446
rect 2444 194 2470 230
rect 3986 290 4012 446
rect 4238 460 4266 492
rect 4298 460 4312 492
rect 4238 446 4312 460
rect 4425 492 4485 506
rect 4425 460 4439 492
rect 4471 460 4485 492
rect 4425 446 4485 460
rect 4527 492 4587 506
rect 4810 492 4870 506
rect 4527 460 4541 492
rect 4573 460 4587 492
rect 4527 446 4587 460
rect 4796 460 4824 492
rect 4856 460 4870 492
rect 4796 446 4870 460
rect 4983 492 5043 506
rect 4983 460 4997 492
rect 5029 460 5043 492
rect 4983 446 5043 460
rect 4238 290 4264 446
rect 4442 408 4468 446
rect 4544 408 4570 446
rect 3986 194 4012 230
rect 4238 194 4264 230
rect 4796 290 4822 446
rect 5000 408 5026 446
rect 4796 194 4822 230
rect 140 60 166 96
rect 242 60 268 96
rect 902 60 928 96
rect 998 60 1024 96
rect 1100 60 1126 96
rect 1196 60 1222 96
rect 1298 60 1324 96
rect 1394 60 1420 96
rect 1496 60 1522 96
rect 1592 60 1618 96
rect 1694 60 1720 96
rect 1790 60 1816 96
rect 1892 60 1918 96
rect 1988 60 2014 96
rect 2240 60 2266 96
rect 2696 60 2722 96
rect 2792 60 2818 96
rect 2894 60 2920 96
rect 2990 60 3016 96
rect 3092 60 3118 96
rect 3188 60 3214 96
rect 3290 60 3316 96
rect 3386 60 3412 96
rect 3488 60 3514 96
rect 3584 60 3610 96
rect 3686 60 3712 96
rect 3782 60 3808 96
rect 4442 60 4468 96
rect 4544 60 4570 96
rect 5000 60 5026 96
<< polycont >>
rect 115 654 147 686
rect 593 654 625 686
rect 2082 654 2114 686
rect 3624 654 3656 686
rect 4102 654 4134 686
rect 4580 654 4612 686
rect 137 460 169 492
rect 239 460 271 492
rect 412 460 444 492
rect 726 460 758 492
rect 899 460 931 492
rect 995 460 1027 492
rect 1097 460 1129 492
rect 1193 460 1225 492
rect 1295 460 1327 492
rect 1391 460 1423 492
rect 1493 460 1525 492
rect 1589 460 1621 492
rect 1691 460 1723 492
rect 1787 460 1819 492
rect 1889 460 1921 492
rect 1985 460 2017 492
rect 2237 460 2269 492
rect 2410 460 2442 492
rect 2693 460 2725 492
rect 2789 460 2821 492
rect 2891 460 2923 492
rect 2987 460 3019 492
rect 3089 460 3121 492
rect 3185 460 3217 492
rect 3287 460 3319 492
rect 3383 460 3415 492
rect 3485 460 3517 492
rect 3581 460 3613 492
rect 3683 460 3715 492
rect 3779 460 3811 492
rect 3952 460 3984 492
rect 4266 460 4298 492
rect 4439 460 4471 492
rect 4541 460 4573 492
rect 4824 460 4856 492
rect 4997 460 5029 492
<< metal1 >>
rect 0 1024 5184 1052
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
rect 2464 992 2528 1024
rect 2560 992 2624 1024
rect 2656 992 2720 1024
rect 2752 992 2816 1024
rect 2848 992 2912 1024
rect 2944 992 3008 1024
rect 3040 992 3104 1024
rect 3136 992 3200 1024
rect 3232 992 3296 1024
rect 3328 992 3392 1024
rect 3424 992 3488 1024
rect 3520 992 3584 1024
rect 3616 992 3680 1024
rect 3712 992 3776 1024
rect 3808 992 3872 1024
rect 3904 992 3968 1024
rect 4000 992 4064 1024
rect 4096 992 4160 1024
rect 4192 992 4256 1024
rect 4288 992 4352 1024
rect 4384 992 4448 1024
rect 4480 992 4544 1024
rect 4576 992 4640 1024
rect 4672 992 4736 1024
rect 4768 992 4832 1024
rect 4864 992 4928 1024
rect 4960 992 5024 1024
rect 5056 992 5120 1024
rect 5152 992 5184 1024
rect 0 964 5184 992
rect 37 828 69 964
rect 37 760 69 796
rect 37 718 69 728
rect 275 862 317 871
rect 275 822 276 862
rect 316 822 317 862
rect 101 690 161 700
rect 101 650 111 690
rect 151 650 161 690
rect 101 640 161 650
rect 18 590 78 604
rect 18 558 32 590
rect 64 558 78 590
rect 18 544 78 558
rect 114 590 174 604
rect 114 558 128 590
rect 160 558 174 590
rect 275 588 317 822
rect 413 828 445 838
rect 413 760 445 796
rect 413 672 445 728
rect 515 828 547 964
rect 515 760 547 796
rect 515 718 547 728
rect 891 828 923 838
rect 891 760 923 796
rect 579 690 639 700
rect 407 640 450 672
rect 579 650 589 690
rect 629 650 639 690
rect 891 672 923 728
rect 2004 828 2036 964
rect 2004 760 2036 796
rect 2380 828 2412 838
rect 2004 718 2036 728
rect 2242 780 2284 789
rect 2242 740 2243 780
rect 2283 740 2284 780
rect 2068 690 2128 700
rect 579 640 639 650
rect 721 640 928 672
rect 2068 650 2078 690
rect 2118 650 2128 690
rect 2068 640 2128 650
rect 114 544 174 558
rect 225 546 326 588
rect 123 496 183 506
rect 123 456 133 496
rect 173 456 183 496
rect 123 446 183 456
rect 225 492 285 546
rect 412 506 444 640
rect 567 558 608 590
rect 640 558 681 590
rect 726 506 758 640
rect 882 590 942 604
rect 882 558 896 590
rect 928 558 942 590
rect 882 544 942 558
rect 978 590 1038 604
rect 978 558 992 590
rect 1024 558 1038 590
rect 2242 588 2284 740
rect 2380 760 2412 796
rect 2380 672 2412 728
rect 3546 828 3578 964
rect 3546 760 3578 796
rect 3922 828 3954 838
rect 3546 718 3578 728
rect 3706 780 3748 789
rect 3706 740 3707 780
rect 3747 740 3748 780
rect 3610 690 3670 700
rect 2375 640 2447 672
rect 3610 650 3620 690
rect 3660 650 3670 690
rect 3610 640 3670 650
rect 978 544 1038 558
rect 1083 587 1737 588
rect 1083 547 1687 587
rect 1727 547 1737 587
rect 1083 546 1737 547
rect 1875 546 2293 588
rect 1083 506 1143 546
rect 1875 506 1935 546
rect 225 460 239 492
rect 271 460 285 492
rect 225 446 285 460
rect 398 496 461 506
rect 398 456 412 496
rect 452 456 461 496
rect 398 446 461 456
rect 712 496 772 506
rect 712 456 722 496
rect 762 456 772 496
rect 712 446 772 456
rect 885 496 945 506
rect 885 456 895 496
rect 935 456 945 496
rect 885 446 945 456
rect 981 492 1143 506
rect 981 460 995 492
rect 1027 460 1097 492
rect 1129 460 1143 492
rect 981 446 1143 460
rect 1179 496 1341 506
rect 1179 456 1189 496
rect 1229 456 1291 496
rect 1331 456 1341 496
rect 1179 446 1341 456
rect 1377 496 1539 506
rect 1377 492 1489 496
rect 1377 460 1391 492
rect 1423 460 1489 492
rect 1377 456 1489 460
rect 1529 456 1539 496
rect 1377 446 1539 456
rect 1575 496 1635 506
rect 1575 456 1585 496
rect 1625 456 1635 496
rect 1575 446 1635 456
rect 1677 496 1737 506
rect 1677 456 1687 496
rect 1727 456 1737 496
rect 1677 446 1737 456
rect 1773 496 1935 506
rect 1773 492 1852 496
rect 1892 492 1935 496
rect 1773 460 1787 492
rect 1819 460 1852 492
rect 1921 460 1935 492
rect 1773 456 1852 460
rect 1892 456 1935 460
rect 1773 446 1935 456
rect 1971 496 2031 506
rect 1971 456 1981 496
rect 2021 456 2031 496
rect 1971 446 2031 456
rect 2223 492 2283 546
rect 2410 506 2442 640
rect 3090 590 3150 604
rect 2487 558 2528 590
rect 2560 558 2601 590
rect 2679 546 3033 588
rect 2679 506 2739 546
rect 2973 506 3033 546
rect 3090 558 3104 590
rect 3136 558 3150 590
rect 3090 544 3150 558
rect 3186 590 3246 604
rect 3186 558 3200 590
rect 3232 558 3246 590
rect 3186 544 3246 558
rect 3282 590 3342 604
rect 3282 558 3296 590
rect 3328 558 3342 590
rect 3282 544 3342 558
rect 3378 590 3438 604
rect 3378 558 3392 590
rect 3424 558 3438 590
rect 3378 544 3438 558
rect 3474 590 3534 604
rect 3474 558 3488 590
rect 3520 558 3534 590
rect 3474 544 3534 558
rect 3570 590 3630 604
rect 3570 558 3584 590
rect 3616 558 3630 590
rect 3706 588 3748 740
rect 3922 760 3954 796
rect 3922 672 3954 728
rect 4024 828 4056 964
rect 4024 760 4056 796
rect 4024 718 4056 728
rect 4400 828 4432 838
rect 4400 760 4432 796
rect 4088 690 4148 700
rect 3917 640 3989 672
rect 4088 650 4098 690
rect 4138 650 4148 690
rect 4400 672 4432 728
rect 4502 828 4534 964
rect 4502 760 4534 796
rect 4502 718 4534 728
rect 4740 862 4782 871
rect 4740 822 4741 862
rect 4781 822 4782 862
rect 4566 690 4626 700
rect 4088 640 4148 650
rect 4261 640 4437 672
rect 4566 650 4576 690
rect 4616 650 4626 690
rect 4566 640 4626 650
rect 3570 544 3630 558
rect 3669 546 3757 588
rect 3669 506 3729 546
rect 3952 506 3984 640
rect 4023 558 4064 590
rect 4096 558 4137 590
rect 4266 506 4298 640
rect 4626 590 4686 604
rect 4407 558 4448 590
rect 4480 558 4521 590
rect 4626 558 4640 590
rect 4672 558 4686 590
rect 4740 588 4782 822
rect 4878 828 4910 838
rect 4878 760 4910 796
rect 4878 672 4910 728
rect 4819 640 4915 672
rect 4824 588 4856 640
rect 4914 590 4974 604
rect 4626 544 4686 558
rect 4731 546 4870 588
rect 4810 506 4870 546
rect 4914 558 4928 590
rect 4960 558 4974 590
rect 4914 544 4974 558
rect 5010 590 5070 604
rect 5010 558 5024 590
rect 5056 558 5070 590
rect 5010 544 5070 558
rect 5106 590 5166 604
rect 5106 558 5120 590
rect 5152 558 5166 590
rect 5106 544 5166 558
rect 2223 460 2237 492
rect 2269 460 2283 492
rect 2223 446 2283 460
rect 2396 496 2456 506
rect 2396 456 2406 496
rect 2446 456 2456 496
rect 2396 446 2456 456
rect 2611 496 2739 506
rect 2611 456 2620 496
rect 2660 492 2739 496
rect 2660 460 2693 492
rect 2725 460 2739 492
rect 2660 456 2739 460
rect 2611 446 2739 456
rect 2775 496 2937 506
rect 2775 456 2785 496
rect 2825 492 2937 496
rect 2825 460 2891 492
rect 2923 460 2937 492
rect 2825 456 2937 460
rect 2775 446 2937 456
rect 2973 496 3135 506
rect 2973 492 3085 496
rect 2973 460 2987 492
rect 3019 460 3085 492
rect 2973 456 3085 460
rect 3125 456 3135 496
rect 2973 446 3135 456
rect 3171 496 3333 506
rect 3171 456 3181 496
rect 3221 456 3283 496
rect 3323 456 3333 496
rect 3171 446 3333 456
rect 3369 496 3429 506
rect 3369 456 3379 496
rect 3419 456 3429 496
rect 3369 446 3429 456
rect 3471 496 3531 506
rect 3471 456 3481 496
rect 3521 456 3531 496
rect 3471 446 3531 456
rect 3567 492 3729 506
rect 3567 460 3581 492
rect 3613 460 3683 492
rect 3715 460 3729 492
rect 3567 446 3729 460
rect 3765 496 3825 506
rect 3765 456 3775 496
rect 3815 456 3825 496
rect 3765 446 3825 456
rect 3938 496 3998 506
rect 3938 456 3948 496
rect 3988 456 3998 496
rect 3938 446 3998 456
rect 4252 496 4312 506
rect 4252 456 4262 496
rect 4302 456 4312 496
rect 4252 446 4312 456
rect 4425 496 4485 506
rect 4425 456 4435 496
rect 4475 456 4485 496
rect 4425 446 4485 456
rect 4527 492 4870 506
rect 4527 460 4541 492
rect 4573 460 4824 492
rect 4856 460 4870 492
rect 4527 446 4870 460
rect 4915 496 5043 506
rect 4915 456 4924 496
rect 4964 492 5043 496
rect 4964 460 4997 492
rect 5029 460 5043 492
rect 4964 456 5043 460
rect 4915 446 5043 456
rect 86 344 118 354
rect 86 276 118 312
rect 290 344 322 354
rect 290 276 322 312
rect 118 244 290 266
rect 392 276 430 446
rect 322 244 392 266
rect 424 244 430 276
rect 86 234 430 244
rect 494 276 526 286
rect 494 198 526 244
rect 644 276 676 286
rect 644 198 676 244
rect 740 276 778 446
rect 740 244 746 276
rect 848 344 880 354
rect 848 276 880 312
rect 778 244 848 266
rect 1244 344 1276 354
rect 1244 276 1276 312
rect 880 244 1244 266
rect 1640 344 1672 354
rect 1640 276 1672 312
rect 1276 244 1640 266
rect 2036 344 2068 354
rect 2036 276 2068 312
rect 1672 244 2036 266
rect 740 234 2068 244
rect 2186 346 2218 356
rect 2186 278 2218 314
rect 2186 210 2218 246
rect 2288 344 2320 354
rect 2288 276 2320 312
rect 2390 276 2428 446
rect 2642 344 2674 354
rect 2320 244 2390 266
rect 2422 244 2428 276
rect 2288 234 2428 244
rect 2492 276 2524 286
rect 0 178 2186 198
rect 2492 198 2524 244
rect 2642 276 2674 312
rect 3038 344 3070 354
rect 3038 276 3070 312
rect 2674 244 3038 266
rect 3434 344 3466 354
rect 3434 276 3466 312
rect 3070 244 3434 266
rect 3830 344 3862 354
rect 3830 276 3862 312
rect 3466 244 3830 266
rect 3932 276 3970 446
rect 3862 244 3932 266
rect 3964 244 3970 276
rect 2642 234 3970 244
rect 4034 276 4066 286
rect 4034 198 4066 244
rect 4184 276 4216 286
rect 4184 198 4216 244
rect 4280 276 4318 446
rect 4280 244 4286 276
rect 4388 344 4420 354
rect 4388 276 4420 312
rect 4318 244 4388 266
rect 4592 344 4624 354
rect 4592 276 4624 312
rect 4420 244 4592 266
rect 4280 234 4624 244
rect 4742 276 4774 286
rect 4742 198 4774 244
rect 4838 276 4876 446
rect 4838 244 4844 276
rect 4946 344 4978 354
rect 4946 276 4978 312
rect 4876 244 4946 266
rect 4838 234 4978 244
rect 5048 346 5080 356
rect 5048 278 5080 314
rect 5048 210 5080 246
rect 2218 178 5048 198
rect 5080 178 5184 198
rect 0 142 5184 178
rect 0 138 188 142
rect 220 138 1046 142
rect 188 100 220 110
rect 1078 138 1442 142
rect 1046 100 1078 110
rect 1474 138 1838 142
rect 1442 100 1474 110
rect 1870 138 2186 142
rect 1838 100 1870 110
rect 2218 138 2840 142
rect 2186 100 2218 110
rect 2872 138 3236 142
rect 2840 100 2872 110
rect 3268 138 3632 142
rect 3236 100 3268 110
rect 3664 138 4490 142
rect 3632 100 3664 110
rect 4522 138 5048 142
rect 4490 100 4522 110
rect 5080 138 5184 142
rect 5048 100 5080 110
rect 0 16 5184 44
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
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5184 16
rect 0 -44 5184 -16
<< via1 >>
rect 276 822 316 862
rect 111 686 151 690
rect 111 654 115 686
rect 115 654 147 686
rect 147 654 151 686
rect 111 650 151 654
rect 589 686 629 690
rect 589 654 593 686
rect 593 654 625 686
rect 625 654 629 686
rect 589 650 629 654
rect 2243 740 2283 780
rect 2078 686 2118 690
rect 2078 654 2082 686
rect 2082 654 2114 686
rect 2114 654 2118 686
rect 2078 650 2118 654
rect 133 492 173 496
rect 133 460 137 492
rect 137 460 169 492
rect 169 460 173 492
rect 133 456 173 460
rect 3707 740 3747 780
rect 3620 686 3660 690
rect 3620 654 3624 686
rect 3624 654 3656 686
rect 3656 654 3660 686
rect 3620 650 3660 654
rect 1687 547 1727 587
rect 412 492 452 496
rect 412 460 444 492
rect 444 460 452 492
rect 412 456 452 460
rect 722 492 762 496
rect 722 460 726 492
rect 726 460 758 492
rect 758 460 762 492
rect 722 456 762 460
rect 895 492 935 496
rect 895 460 899 492
rect 899 460 931 492
rect 931 460 935 492
rect 895 456 935 460
rect 1189 492 1229 496
rect 1189 460 1193 492
rect 1193 460 1225 492
rect 1225 460 1229 492
rect 1189 456 1229 460
rect 1291 492 1331 496
rect 1291 460 1295 492
rect 1295 460 1327 492
rect 1327 460 1331 492
rect 1291 456 1331 460
rect 1489 492 1529 496
rect 1489 460 1493 492
rect 1493 460 1525 492
rect 1525 460 1529 492
rect 1489 456 1529 460
rect 1585 492 1625 496
rect 1585 460 1589 492
rect 1589 460 1621 492
rect 1621 460 1625 492
rect 1585 456 1625 460
rect 1687 492 1727 496
rect 1687 460 1691 492
rect 1691 460 1723 492
rect 1723 460 1727 492
rect 1687 456 1727 460
rect 1852 492 1892 496
rect 1852 460 1889 492
rect 1889 460 1892 492
rect 1852 456 1892 460
rect 1981 492 2021 496
rect 1981 460 1985 492
rect 1985 460 2017 492
rect 2017 460 2021 492
rect 1981 456 2021 460
rect 4098 686 4138 690
rect 4098 654 4102 686
rect 4102 654 4134 686
rect 4134 654 4138 686
rect 4098 650 4138 654
rect 4741 822 4781 862
rect 4576 686 4616 690
rect 4576 654 4580 686
rect 4580 654 4612 686
rect 4612 654 4616 686
rect 4576 650 4616 654
rect 2406 492 2446 496
rect 2406 460 2410 492
rect 2410 460 2442 492
rect 2442 460 2446 492
rect 2406 456 2446 460
rect 2620 456 2660 496
rect 2785 492 2825 496
rect 2785 460 2789 492
rect 2789 460 2821 492
rect 2821 460 2825 492
rect 2785 456 2825 460
rect 3085 492 3125 496
rect 3085 460 3089 492
rect 3089 460 3121 492
rect 3121 460 3125 492
rect 3085 456 3125 460
rect 3181 492 3221 496
rect 3181 460 3185 492
rect 3185 460 3217 492
rect 3217 460 3221 492
rect 3181 456 3221 460
rect 3283 492 3323 496
rect 3283 460 3287 492
rect 3287 460 3319 492
rect 3319 460 3323 492
rect 3283 456 3323 460
rect 3379 492 3419 496
rect 3379 460 3383 492
rect 3383 460 3415 492
rect 3415 460 3419 492
rect 3379 456 3419 460
rect 3481 492 3521 496
rect 3481 460 3485 492
rect 3485 460 3517 492
rect 3517 460 3521 492
rect 3481 456 3521 460
rect 3775 492 3815 496
rect 3775 460 3779 492
rect 3779 460 3811 492
rect 3811 460 3815 492
rect 3775 456 3815 460
rect 3948 492 3988 496
rect 3948 460 3952 492
rect 3952 460 3984 492
rect 3984 460 3988 492
rect 3948 456 3988 460
rect 4262 492 4302 496
rect 4262 460 4266 492
rect 4266 460 4298 492
rect 4298 460 4302 492
rect 4262 456 4302 460
rect 4435 492 4475 496
rect 4435 460 4439 492
rect 4439 460 4471 492
rect 4471 460 4475 492
rect 4435 456 4475 460
rect 4924 456 4964 496
<< metal2 >>
rect 267 822 276 862
rect 316 822 4741 862
rect 4781 822 4790 862
rect 2234 740 2243 780
rect 2283 740 3707 780
rect 3747 740 3756 780
rect 0 690 5184 698
rect 0 650 111 690
rect 151 650 589 690
rect 629 650 2078 690
rect 2118 650 3620 690
rect 3660 650 4098 690
rect 4138 650 4576 690
rect 4616 650 5184 690
rect 0 642 5184 650
rect 124 547 771 587
rect 1282 547 1634 587
rect 1678 547 1687 587
rect 1727 547 2834 587
rect 3076 547 3428 587
rect 3939 547 4484 587
rect 133 496 173 547
rect 412 504 452 505
rect 133 447 173 456
rect 403 496 461 504
rect 403 456 412 496
rect 452 456 461 496
rect 403 404 461 456
rect 722 496 762 547
rect 722 447 762 456
rect 895 496 935 505
rect 412 362 452 404
rect 895 362 935 456
rect 1189 496 1229 505
rect 1189 362 1229 456
rect 1291 496 1331 547
rect 1291 447 1331 456
rect 1489 496 1529 505
rect 1489 362 1529 456
rect 1585 496 1625 547
rect 1585 447 1625 456
rect 1687 496 1727 505
rect 1687 362 1727 456
rect 1843 496 1901 504
rect 1843 456 1852 496
rect 1892 456 1901 496
rect 1843 404 1901 456
rect 1981 496 2021 505
rect 1981 362 2021 456
rect 2406 496 2446 547
rect 2406 447 2446 456
rect 2611 496 2669 504
rect 2611 456 2620 496
rect 2660 456 2669 496
rect 2611 404 2669 456
rect 2785 496 2825 547
rect 2785 447 2825 456
rect 3085 496 3125 547
rect 3085 447 3125 456
rect 3181 496 3221 505
rect 3181 362 3221 456
rect 3283 496 3323 505
rect 3283 362 3323 456
rect 3379 496 3419 547
rect 3379 447 3419 456
rect 3481 496 3521 505
rect 3481 362 3521 456
rect 3775 496 3815 505
rect 3775 362 3815 456
rect 3948 496 3988 547
rect 3948 447 3988 456
rect 4262 496 4302 505
rect 4262 362 4302 456
rect 4435 496 4475 547
rect 4435 447 4475 456
rect 4915 496 4973 504
rect 4915 456 4924 496
rect 4964 456 4973 496
rect 4915 404 4973 456
rect 403 322 1238 362
rect 1480 322 3230 362
rect 3274 322 4311 362
<< labels >>
rlabel metal2 403 404 461 504 0 Q
port 1 nsew signal output
rlabel metal2 1843 404 1901 504 0 CLK
port 2 nsew signal input
rlabel metal2 2611 404 2669 504 0 D
port 3 nsew signal input
rlabel metal2 4915 404 4973 504 0 RESET_B
port 4 nsew signal input
rlabel metal1 0 964 5184 1052 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 138 5184 198 0 GND
port 6 nsew ground bidirectional
rlabel metal1 0 -44 5184 44 0 SUB
port 7 nsew ground bidirectional
rlabel metal2 0 642 5184 698 0 VBP
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 5184 1008
string generated_by synth/skelvo.tcl from cells/csl_dffr_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
