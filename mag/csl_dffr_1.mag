magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 6576 1086
<< nmos >>
rect 140 96 192 408
rect 268 96 320 408
rect 498 230 550 290
rect 863 230 915 290
rect 1093 96 1145 408
rect 1215 96 1267 408
rect 1343 96 1395 408
rect 1465 96 1517 408
rect 1593 96 1645 408
rect 1715 96 1767 408
rect 1843 96 1895 408
rect 1965 96 2017 408
rect 2093 96 2145 408
rect 2215 96 2267 408
rect 2343 96 2395 408
rect 2465 96 2517 408
rect 2695 96 2747 408
rect 2925 230 2977 290
rect 3155 96 3207 408
rect 3277 96 3329 408
rect 3405 96 3457 408
rect 3527 96 3579 408
rect 3655 96 3707 408
rect 3777 96 3829 408
rect 3905 96 3957 408
rect 4027 96 4079 408
rect 4155 96 4207 408
rect 4277 96 4329 408
rect 4405 96 4457 408
rect 4527 96 4579 408
rect 4757 230 4809 290
rect 4987 230 5039 290
rect 5217 96 5269 408
rect 5345 96 5397 408
rect 5671 230 5723 290
rect 5901 96 5953 408
<< pmos >>
rect 91 714 391 874
rect 467 714 767 874
rect 945 714 1245 874
rect 1321 714 1621 874
rect 2189 714 2489 874
rect 2565 714 2865 874
rect 3043 714 3843 874
rect 4021 714 4321 874
rect 4397 714 4697 874
rect 4875 714 5175 874
rect 5251 714 5551 874
rect 5729 714 6029 874
rect 6105 714 6405 874
<< ndiff >>
rect 72 344 140 408
rect 72 312 86 344
rect 118 312 140 344
rect 72 276 140 312
rect 72 244 86 276
rect 118 244 140 276
rect 72 96 140 244
rect 192 142 268 408
rect 192 110 214 142
rect 246 110 268 142
rect 192 96 268 110
rect 320 344 388 408
rect 320 312 342 344
rect 374 312 388 344
rect 320 276 388 312
rect 1025 344 1093 408
rect 1025 312 1039 344
rect 1071 312 1093 344
rect 320 244 342 276
rect 374 244 388 276
rect 320 96 388 244
rect 430 276 498 290
rect 430 244 444 276
rect 476 244 498 276
rect 430 230 498 244
rect 550 276 618 290
rect 550 244 572 276
rect 604 244 618 276
rect 550 230 618 244
rect 795 276 863 290
rect 795 244 809 276
rect 841 244 863 276
rect 795 230 863 244
rect 915 276 983 290
rect 915 244 937 276
rect 969 244 983 276
rect 915 230 983 244
rect 1025 276 1093 312
rect 1025 244 1039 276
rect 1071 244 1093 276
rect 1025 96 1093 244
rect 1145 96 1215 408
rect 1267 142 1343 408
rect 1267 110 1289 142
rect 1321 110 1343 142
rect 1267 96 1343 110
rect 1395 96 1465 408
rect 1517 344 1593 408
rect 1517 312 1539 344
rect 1571 312 1593 344
rect 1517 276 1593 312
rect 1517 244 1539 276
rect 1571 244 1593 276
rect 1517 96 1593 244
rect 1645 96 1715 408
rect 1767 142 1843 408
rect 1767 110 1789 142
rect 1821 110 1843 142
rect 1767 96 1843 110
rect 1895 96 1965 408
rect 2017 344 2093 408
rect 2017 312 2039 344
rect 2071 312 2093 344
rect 2017 276 2093 312
rect 2017 244 2039 276
rect 2071 244 2093 276
rect 2017 96 2093 244
rect 2145 96 2215 408
rect 2267 142 2343 408
rect 2267 110 2289 142
rect 2321 110 2343 142
rect 2267 96 2343 110
rect 2395 96 2465 408
rect 2517 344 2585 408
rect 2517 312 2539 344
rect 2571 312 2585 344
rect 2517 276 2585 312
rect 2517 244 2539 276
rect 2571 244 2585 276
rect 2517 96 2585 244
rect 2627 346 2695 408
rect 2627 314 2641 346
rect 2673 314 2695 346
rect 2627 278 2695 314
rect 2627 246 2641 278
rect 2673 246 2695 278
rect 2627 210 2695 246
rect 2627 178 2641 210
rect 2673 178 2695 210
rect 2627 142 2695 178
rect 2627 110 2641 142
rect 2673 110 2695 142
rect 2627 96 2695 110
rect 2747 344 2815 408
rect 2747 312 2769 344
rect 2801 312 2815 344
rect 2747 276 2815 312
rect 3087 344 3155 408
rect 3087 312 3101 344
rect 3133 312 3155 344
rect 2747 244 2769 276
rect 2801 244 2815 276
rect 2747 96 2815 244
rect 2857 276 2925 290
rect 2857 244 2871 276
rect 2903 244 2925 276
rect 2857 230 2925 244
rect 2977 276 3045 290
rect 2977 244 2999 276
rect 3031 244 3045 276
rect 2977 230 3045 244
rect 3087 276 3155 312
rect 3087 244 3101 276
rect 3133 244 3155 276
rect 3087 96 3155 244
rect 3207 96 3277 408
rect 3329 142 3405 408
rect 3329 110 3351 142
rect 3383 110 3405 142
rect 3329 96 3405 110
rect 3457 96 3527 408
rect 3579 344 3655 408
rect 3579 312 3601 344
rect 3633 312 3655 344
rect 3579 276 3655 312
rect 3579 244 3601 276
rect 3633 244 3655 276
rect 3579 96 3655 244
rect 3707 96 3777 408
rect 3829 142 3905 408
rect 3829 110 3851 142
rect 3883 110 3905 142
rect 3829 96 3905 110
rect 3957 96 4027 408
rect 4079 344 4155 408
rect 4079 312 4101 344
rect 4133 312 4155 344
rect 4079 276 4155 312
rect 4079 244 4101 276
rect 4133 244 4155 276
rect 4079 96 4155 244
rect 4207 96 4277 408
rect 4329 142 4405 408
rect 4329 110 4351 142
rect 4383 110 4405 142
rect 4329 96 4405 110
rect 4457 96 4527 408
rect 4579 344 4647 408
rect 4579 312 4601 344
rect 4633 312 4647 344
rect 4579 276 4647 312
rect 5149 344 5217 408
rect 5149 312 5163 344
rect 5195 312 5217 344
rect 4579 244 4601 276
rect 4633 244 4647 276
rect 4579 96 4647 244
rect 4689 276 4757 290
rect 4689 244 4703 276
rect 4735 244 4757 276
rect 4689 230 4757 244
rect 4809 276 4877 290
rect 4809 244 4831 276
rect 4863 244 4877 276
rect 4809 230 4877 244
rect 4919 276 4987 290
rect 4919 244 4933 276
rect 4965 244 4987 276
rect 4919 230 4987 244
rect 5039 276 5107 290
rect 5039 244 5061 276
rect 5093 244 5107 276
rect 5039 230 5107 244
rect 5149 276 5217 312
rect 5149 244 5163 276
rect 5195 244 5217 276
rect 5149 96 5217 244
rect 5269 142 5345 408
rect 5269 110 5291 142
rect 5323 110 5345 142
rect 5269 96 5345 110
rect 5397 344 5465 408
rect 5397 312 5419 344
rect 5451 312 5465 344
rect 5397 276 5465 312
rect 5833 344 5901 408
rect 5833 312 5847 344
rect 5879 312 5901 344
rect 5397 244 5419 276
rect 5451 244 5465 276
rect 5397 96 5465 244
rect 5603 276 5671 290
rect 5603 244 5617 276
rect 5649 244 5671 276
rect 5603 230 5671 244
rect 5723 276 5791 290
rect 5723 244 5745 276
rect 5777 244 5791 276
rect 5723 230 5791 244
rect 5833 276 5901 312
rect 5833 244 5847 276
rect 5879 244 5901 276
rect 5833 96 5901 244
rect 5953 346 6021 408
rect 5953 314 5975 346
rect 6007 314 6021 346
rect 5953 278 6021 314
rect 5953 246 5975 278
rect 6007 246 6021 278
rect 5953 210 6021 246
rect 5953 178 5975 210
rect 6007 178 6021 210
rect 5953 142 6021 178
rect 5953 110 5975 142
rect 6007 110 6021 142
rect 5953 96 6021 110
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
rect 1621 828 1689 874
rect 1621 796 1643 828
rect 1675 796 1689 828
rect 1621 760 1689 796
rect 1621 728 1643 760
rect 1675 728 1689 760
rect 1621 714 1689 728
rect 2121 828 2189 874
rect 2121 796 2135 828
rect 2167 796 2189 828
rect 2121 760 2189 796
rect 2121 728 2135 760
rect 2167 728 2189 760
rect 2121 714 2189 728
rect 2489 828 2565 874
rect 2489 796 2511 828
rect 2543 796 2565 828
rect 2489 760 2565 796
rect 2489 728 2511 760
rect 2543 728 2565 760
rect 2489 714 2565 728
rect 2865 828 2933 874
rect 2865 796 2887 828
rect 2919 796 2933 828
rect 2865 760 2933 796
rect 2865 728 2887 760
rect 2919 728 2933 760
rect 2865 714 2933 728
rect 2975 828 3043 874
rect 2975 796 2989 828
rect 3021 796 3043 828
rect 2975 760 3043 796
rect 2975 728 2989 760
rect 3021 728 3043 760
rect 2975 714 3043 728
rect 3843 828 3911 874
rect 3843 796 3865 828
rect 3897 796 3911 828
rect 3843 760 3911 796
rect 3843 728 3865 760
rect 3897 728 3911 760
rect 3843 714 3911 728
rect 3953 828 4021 874
rect 3953 796 3967 828
rect 3999 796 4021 828
rect 3953 760 4021 796
rect 3953 728 3967 760
rect 3999 728 4021 760
rect 3953 714 4021 728
rect 4321 828 4397 874
rect 4321 796 4343 828
rect 4375 796 4397 828
rect 4321 760 4397 796
rect 4321 728 4343 760
rect 4375 728 4397 760
rect 4321 714 4397 728
rect 4697 828 4765 874
rect 4697 796 4719 828
rect 4751 796 4765 828
rect 4697 760 4765 796
rect 4697 728 4719 760
rect 4751 728 4765 760
rect 4697 714 4765 728
rect 4807 828 4875 874
rect 4807 796 4821 828
rect 4853 796 4875 828
rect 4807 760 4875 796
rect 4807 728 4821 760
rect 4853 728 4875 760
rect 4807 714 4875 728
rect 5175 828 5251 874
rect 5175 796 5197 828
rect 5229 796 5251 828
rect 5175 760 5251 796
rect 5175 728 5197 760
rect 5229 728 5251 760
rect 5175 714 5251 728
rect 5551 828 5619 874
rect 5551 796 5573 828
rect 5605 796 5619 828
rect 5551 760 5619 796
rect 5551 728 5573 760
rect 5605 728 5619 760
rect 5551 714 5619 728
rect 5661 828 5729 874
rect 5661 796 5675 828
rect 5707 796 5729 828
rect 5661 760 5729 796
rect 5661 728 5675 760
rect 5707 728 5729 760
rect 5661 714 5729 728
rect 6029 828 6105 874
rect 6029 796 6051 828
rect 6083 796 6105 828
rect 6029 760 6105 796
rect 6029 728 6051 760
rect 6083 728 6105 760
rect 6029 714 6105 728
rect 6405 828 6507 874
rect 6405 796 6427 828
rect 6459 796 6507 828
rect 6405 760 6507 796
rect 6405 728 6427 760
rect 6459 728 6507 760
rect 6405 714 6507 728
<< ndiffc >>
rect 86 312 118 344
rect 86 244 118 276
rect 214 110 246 142
rect 342 312 374 344
rect 1039 312 1071 344
rect 342 244 374 276
rect 444 244 476 276
rect 572 244 604 276
rect 809 244 841 276
rect 937 244 969 276
rect 1039 244 1071 276
rect 1289 110 1321 142
rect 1539 312 1571 344
rect 1539 244 1571 276
rect 1789 110 1821 142
rect 2039 312 2071 344
rect 2039 244 2071 276
rect 2289 110 2321 142
rect 2539 312 2571 344
rect 2539 244 2571 276
rect 2641 314 2673 346
rect 2641 246 2673 278
rect 2641 178 2673 210
rect 2641 110 2673 142
rect 2769 312 2801 344
rect 3101 312 3133 344
rect 2769 244 2801 276
rect 2871 244 2903 276
rect 2999 244 3031 276
rect 3101 244 3133 276
rect 3351 110 3383 142
rect 3601 312 3633 344
rect 3601 244 3633 276
rect 3851 110 3883 142
rect 4101 312 4133 344
rect 4101 244 4133 276
rect 4351 110 4383 142
rect 4601 312 4633 344
rect 5163 312 5195 344
rect 4601 244 4633 276
rect 4703 244 4735 276
rect 4831 244 4863 276
rect 4933 244 4965 276
rect 5061 244 5093 276
rect 5163 244 5195 276
rect 5291 110 5323 142
rect 5419 312 5451 344
rect 5847 312 5879 344
rect 5419 244 5451 276
rect 5617 244 5649 276
rect 5745 244 5777 276
rect 5847 244 5879 276
rect 5975 314 6007 346
rect 5975 246 6007 278
rect 5975 178 6007 210
rect 5975 110 6007 142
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
rect 2135 796 2167 828
rect 2135 728 2167 760
rect 2511 796 2543 828
rect 2511 728 2543 760
rect 2887 796 2919 828
rect 2887 728 2919 760
rect 2989 796 3021 828
rect 2989 728 3021 760
rect 3865 796 3897 828
rect 3865 728 3897 760
rect 3967 796 3999 828
rect 3967 728 3999 760
rect 4343 796 4375 828
rect 4343 728 4375 760
rect 4719 796 4751 828
rect 4719 728 4751 760
rect 4821 796 4853 828
rect 4821 728 4853 760
rect 5197 796 5229 828
rect 5197 728 5229 760
rect 5573 796 5605 828
rect 5573 728 5605 760
rect 5675 796 5707 828
rect 5675 728 5707 760
rect 6051 796 6083 828
rect 6051 728 6083 760
rect 6427 796 6459 828
rect 6427 728 6459 760
<< psubdiff >>
rect -30 590 6558 604
rect -30 558 32 590
rect 64 558 128 590
rect 160 558 608 590
rect 640 558 704 590
rect 736 558 992 590
rect 1024 558 1088 590
rect 1120 558 1184 590
rect 1216 558 1568 590
rect 1600 558 1664 590
rect 1696 558 1760 590
rect 1792 558 1856 590
rect 1888 558 1952 590
rect 1984 558 2048 590
rect 2080 558 2144 590
rect 2176 558 2240 590
rect 2272 558 2336 590
rect 2368 558 2432 590
rect 2464 558 2528 590
rect 2560 558 2720 590
rect 2752 558 4256 590
rect 4288 558 4352 590
rect 4384 558 4448 590
rect 4480 558 4640 590
rect 4672 558 4832 590
rect 4864 558 4928 590
rect 4960 558 5120 590
rect 5152 558 5216 590
rect 5248 558 5312 590
rect 5344 558 5408 590
rect 5440 558 5504 590
rect 5536 558 5600 590
rect 5632 558 5888 590
rect 5920 558 6080 590
rect 6112 558 6368 590
rect 6400 558 6464 590
rect 6496 558 6558 590
rect -30 544 6558 558
rect -30 30 30 544
rect 6498 30 6558 544
rect -30 16 6558 30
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
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6558 16
rect -30 -30 6558 -16
<< nsubdiff >>
rect 0 1024 6528 1038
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
rect 5152 992 5216 1024
rect 5248 992 5312 1024
rect 5344 992 5408 1024
rect 5440 992 5504 1024
rect 5536 992 5600 1024
rect 5632 992 5696 1024
rect 5728 992 5792 1024
rect 5824 992 5888 1024
rect 5920 992 5984 1024
rect 6016 992 6080 1024
rect 6112 992 6176 1024
rect 6208 992 6272 1024
rect 6304 992 6368 1024
rect 6400 992 6464 1024
rect 6496 992 6528 1024
rect 0 978 6528 992
<< psubdiffcont >>
rect 32 558 64 590
rect 128 558 160 590
rect 608 558 640 590
rect 704 558 736 590
rect 992 558 1024 590
rect 1088 558 1120 590
rect 1184 558 1216 590
rect 1568 558 1600 590
rect 1664 558 1696 590
rect 1760 558 1792 590
rect 1856 558 1888 590
rect 1952 558 1984 590
rect 2048 558 2080 590
rect 2144 558 2176 590
rect 2240 558 2272 590
rect 2336 558 2368 590
rect 2432 558 2464 590
rect 2528 558 2560 590
rect 2720 558 2752 590
rect 4256 558 4288 590
rect 4352 558 4384 590
rect 4448 558 4480 590
rect 4640 558 4672 590
rect 4832 558 4864 590
rect 4928 558 4960 590
rect 5120 558 5152 590
rect 5216 558 5248 590
rect 5312 558 5344 590
rect 5408 558 5440 590
rect 5504 558 5536 590
rect 5600 558 5632 590
rect 5888 558 5920 590
rect 6080 558 6112 590
rect 6368 558 6400 590
rect 6464 558 6496 590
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
rect 5216 -16 5248 16
rect 5312 -16 5344 16
rect 5408 -16 5440 16
rect 5504 -16 5536 16
rect 5600 -16 5632 16
rect 5696 -16 5728 16
rect 5792 -16 5824 16
rect 5888 -16 5920 16
rect 5984 -16 6016 16
rect 6080 -16 6112 16
rect 6176 -16 6208 16
rect 6272 -16 6304 16
rect 6368 -16 6400 16
rect 6464 -16 6496 16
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
rect 5216 992 5248 1024
rect 5312 992 5344 1024
rect 5408 992 5440 1024
rect 5504 992 5536 1024
rect 5600 992 5632 1024
rect 5696 992 5728 1024
rect 5792 992 5824 1024
rect 5888 992 5920 1024
rect 5984 992 6016 1024
rect 6080 992 6112 1024
rect 6176 992 6208 1024
rect 6272 992 6304 1024
rect 6368 992 6400 1024
rect 6464 992 6496 1024
<< poly >>
rect 91 874 391 910
rect 467 874 767 910
rect 945 874 1245 910
rect 1321 874 1621 910
rect 2189 874 2489 910
rect 2565 874 2865 910
rect 3043 874 3843 910
rect 4021 874 4321 910
rect 4397 874 4697 910
rect 4875 874 5175 910
rect 5251 874 5551 910
rect 5729 874 6029 910
rect 6105 874 6405 910
rect 91 700 391 714
rect 467 700 767 714
rect 91 686 767 700
rect 91 654 115 686
rect 147 654 767 686
rect 91 640 767 654
rect 945 700 1245 714
rect 1321 700 1621 714
rect 945 686 1621 700
rect 945 654 1355 686
rect 1387 654 1621 686
rect 945 640 1621 654
rect 2189 700 2489 714
rect 2565 700 2865 714
rect 2189 686 2865 700
rect 2189 654 2213 686
rect 2245 654 2865 686
rect 2189 640 2865 654
rect 3043 686 3843 714
rect 3043 654 3427 686
rect 3459 654 3843 686
rect 3043 640 3843 654
rect 4021 700 4321 714
rect 4397 700 4697 714
rect 4021 686 4697 700
rect 4021 654 4045 686
rect 4077 654 4697 686
rect 4021 640 4697 654
rect 4875 700 5175 714
rect 5251 700 5551 714
rect 4875 686 5551 700
rect 4875 654 4899 686
rect 4931 654 5551 686
rect 4875 640 5551 654
rect 5729 700 6029 714
rect 6105 700 6405 714
rect 5729 686 6405 700
rect 5729 654 6139 686
rect 6171 654 6405 686
rect 5729 640 6405 654
rect 136 492 196 506
rect 136 460 150 492
rect 182 460 196 492
rect 136 446 196 460
rect 264 492 324 506
rect 264 460 278 492
rect 310 460 324 492
rect 264 446 324 460
rect 476 492 536 506
rect 877 492 937 506
rect 476 460 490 492
rect 522 460 550 492
rect 476 446 550 460
rect 140 408 192 446
rect 268 408 320 446
rect 498 290 550 446
rect 863 460 891 492
rect 923 460 937 492
rect 863 446 937 460
rect 1089 492 1149 506
rect 1089 460 1103 492
rect 1135 460 1149 492
rect 1089 446 1149 460
rect 1211 492 1271 506
rect 1211 460 1225 492
rect 1257 460 1271 492
rect 1211 446 1271 460
rect 1339 492 1399 506
rect 1339 460 1353 492
rect 1385 460 1399 492
rect 1339 446 1399 460
rect 1461 492 1521 506
rect 1461 460 1475 492
rect 1507 460 1521 492
rect 1461 446 1521 460
rect 1589 492 1649 506
rect 1589 460 1603 492
rect 1635 460 1649 492
rect 1589 446 1649 460
rect 1711 492 1771 506
rect 1711 460 1725 492
rect 1757 460 1771 492
rect 1711 446 1771 460
rect 1839 492 1899 506
rect 1839 460 1853 492
rect 1885 460 1899 492
rect 1839 446 1899 460
rect 1961 492 2021 506
rect 1961 460 1975 492
rect 2007 460 2021 492
rect 1961 446 2021 460
rect 2089 492 2149 506
rect 2089 460 2103 492
rect 2135 460 2149 492
rect 2089 446 2149 460
rect 2211 492 2271 506
rect 2211 460 2225 492
rect 2257 460 2271 492
rect 2211 446 2271 460
rect 2339 492 2399 506
rect 2339 460 2353 492
rect 2385 460 2399 492
rect 2339 446 2399 460
rect 2461 492 2521 506
rect 2461 460 2475 492
rect 2507 460 2521 492
rect 2461 446 2521 460
rect 2691 492 2751 506
rect 2691 460 2705 492
rect 2737 460 2751 492
rect 2691 446 2751 460
rect 2903 492 2963 506
rect 3151 492 3211 506
rect 2903 460 2917 492
rect 2949 460 2977 492
rect 2903 446 2977 460
rect 3151 460 3165 492
rect 3197 460 3211 492
rect 3151 446 3211 460
rect 3273 492 3333 506
rect 3273 460 3287 492
rect 3319 460 3333 492
rect 3273 446 3333 460
rect 3401 492 3461 506
rect 3401 460 3415 492
rect 3447 460 3461 492
rect 3401 446 3461 460
rect 3523 492 3583 506
rect 3523 460 3537 492
rect 3569 460 3583 492
rect 3523 446 3583 460
rect 3651 492 3711 506
rect 3651 460 3665 492
rect 3697 460 3711 492
rect 3651 446 3711 460
rect 3773 492 3833 506
rect 3773 460 3787 492
rect 3819 460 3833 492
rect 3773 446 3833 460
rect 3901 492 3961 506
rect 3901 460 3915 492
rect 3947 460 3961 492
rect 3901 446 3961 460
rect 4023 492 4083 506
rect 4023 460 4037 492
rect 4069 460 4083 492
rect 4023 446 4083 460
rect 4151 492 4211 506
rect 4151 460 4165 492
rect 4197 460 4211 492
rect 4151 446 4211 460
rect 4273 492 4333 506
rect 4273 460 4287 492
rect 4319 460 4333 492
rect 4273 446 4333 460
rect 4401 492 4461 506
rect 4401 460 4415 492
rect 4447 460 4461 492
rect 4401 446 4461 460
rect 4523 492 4583 506
rect 4523 460 4537 492
rect 4569 460 4583 492
rect 4523 446 4583 460
rect 4735 492 4795 506
rect 5001 492 5061 506
rect 4735 460 4749 492
rect 4781 460 4809 492
rect 4735 446 4809 460
rect 863 290 915 446
rect 1093 408 1145 446
rect 1215 408 1267 446
rect 1343 408 1395 446
rect 1465 408 1517 446
rect 1593 408 1645 446
rect 1715 408 1767 446
rect 1843 408 1895 446
rect 1965 408 2017 446
rect 2093 408 2145 446
rect 2215 408 2267 446
rect 2343 408 2395 446
rect 2465 408 2517 446
rect 2695 408 2747 446
rect 498 194 550 230
rect 863 194 915 230
rect 2925 290 2977 446
rect 3155 408 3207 446
rect 3277 408 3329 446
rect 3405 408 3457 446
rect 3527 408 3579 446
rect 3655 408 3707 446
rect 3777 408 3829 446
rect 3905 408 3957 446
rect 4027 408 4079 446
rect 4155 408 4207 446
rect 4277 408 4329 446
rect 4405 408 4457 446
rect 4527 408 4579 446
rect 2925 194 2977 230
rect 4757 290 4809 446
rect 4987 460 5015 492
rect 5047 460 5061 492
rect 4987 446 5061 460
rect 5213 492 5273 506
rect 5213 460 5227 492
rect 5259 460 5273 492
rect 5213 446 5273 460
rect 5341 492 5401 506
rect 5685 492 5745 506
rect 5341 460 5355 492
rect 5387 460 5401 492
rect 5341 446 5401 460
rect 5671 460 5699 492
rect 5731 460 5745 492
rect 5671 446 5745 460
rect 5897 492 5957 506
rect 5897 460 5911 492
rect 5943 460 5957 492
rect 5897 446 5957 460
rect 4987 290 5039 446
rect 5217 408 5269 446
rect 5345 408 5397 446
rect 4757 194 4809 230
rect 4987 194 5039 230
rect 5671 290 5723 446
rect 5901 408 5953 446
rect 5671 194 5723 230
rect 140 60 192 96
rect 268 60 320 96
rect 1093 60 1145 96
rect 1215 60 1267 96
rect 1343 60 1395 96
rect 1465 60 1517 96
rect 1593 60 1645 96
rect 1715 60 1767 96
rect 1843 60 1895 96
rect 1965 60 2017 96
rect 2093 60 2145 96
rect 2215 60 2267 96
rect 2343 60 2395 96
rect 2465 60 2517 96
rect 2695 60 2747 96
rect 3155 60 3207 96
rect 3277 60 3329 96
rect 3405 60 3457 96
rect 3527 60 3579 96
rect 3655 60 3707 96
rect 3777 60 3829 96
rect 3905 60 3957 96
rect 4027 60 4079 96
rect 4155 60 4207 96
rect 4277 60 4329 96
rect 4405 60 4457 96
rect 4527 60 4579 96
rect 5217 60 5269 96
rect 5345 60 5397 96
rect 5901 60 5953 96
<< polycont >>
rect 115 654 147 686
rect 1355 654 1387 686
rect 2213 654 2245 686
rect 3427 654 3459 686
rect 4045 654 4077 686
rect 4899 654 4931 686
rect 6139 654 6171 686
rect 150 460 182 492
rect 278 460 310 492
rect 490 460 522 492
rect 891 460 923 492
rect 1103 460 1135 492
rect 1225 460 1257 492
rect 1353 460 1385 492
rect 1475 460 1507 492
rect 1603 460 1635 492
rect 1725 460 1757 492
rect 1853 460 1885 492
rect 1975 460 2007 492
rect 2103 460 2135 492
rect 2225 460 2257 492
rect 2353 460 2385 492
rect 2475 460 2507 492
rect 2705 460 2737 492
rect 2917 460 2949 492
rect 3165 460 3197 492
rect 3287 460 3319 492
rect 3415 460 3447 492
rect 3537 460 3569 492
rect 3665 460 3697 492
rect 3787 460 3819 492
rect 3915 460 3947 492
rect 4037 460 4069 492
rect 4165 460 4197 492
rect 4287 460 4319 492
rect 4415 460 4447 492
rect 4537 460 4569 492
rect 4749 460 4781 492
rect 5015 460 5047 492
rect 5227 460 5259 492
rect 5355 460 5387 492
rect 5699 460 5731 492
rect 5911 460 5943 492
<< metal1 >>
rect 0 1024 6528 1052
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
rect 5152 992 5216 1024
rect 5248 992 5312 1024
rect 5344 992 5408 1024
rect 5440 992 5504 1024
rect 5536 992 5600 1024
rect 5632 992 5696 1024
rect 5728 992 5792 1024
rect 5824 992 5888 1024
rect 5920 992 5984 1024
rect 6016 992 6080 1024
rect 6112 992 6176 1024
rect 6208 992 6272 1024
rect 6304 992 6368 1024
rect 6400 992 6464 1024
rect 6496 992 6528 1024
rect 0 964 6528 992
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
rect 789 828 821 964
rect 789 760 821 796
rect 789 718 821 728
rect 891 828 923 964
rect 891 760 923 796
rect 891 718 923 728
rect 1267 828 1299 838
rect 1267 760 1299 796
rect 1643 828 1675 964
rect 1267 672 1299 728
rect 1437 780 1479 789
rect 1437 740 1438 780
rect 1478 740 1479 780
rect 1341 690 1401 700
rect 408 640 527 672
rect 886 640 1304 672
rect 1341 650 1351 690
rect 1391 650 1401 690
rect 1341 640 1401 650
rect 114 544 174 558
rect 264 546 326 588
rect 136 496 196 506
rect 136 456 146 496
rect 186 456 196 496
rect 136 446 196 456
rect 264 492 324 546
rect 490 506 522 640
rect 567 558 608 590
rect 640 558 704 590
rect 736 558 777 590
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
rect 1437 588 1479 740
rect 1643 760 1675 796
rect 1643 718 1675 728
rect 2135 828 2167 964
rect 2135 760 2167 796
rect 2135 718 2167 728
rect 2511 828 2543 838
rect 2511 760 2543 796
rect 2199 690 2259 700
rect 2199 650 2209 690
rect 2249 650 2259 690
rect 2511 672 2543 728
rect 2887 828 2919 964
rect 2887 760 2919 796
rect 2887 718 2919 728
rect 2989 828 3021 964
rect 2989 760 3021 796
rect 2989 718 3021 728
rect 3865 828 3897 964
rect 3865 760 3897 796
rect 3865 718 3897 728
rect 3967 828 3999 964
rect 3967 760 3999 796
rect 4343 828 4375 838
rect 3967 718 3999 728
rect 4127 780 4169 789
rect 4127 740 4128 780
rect 4168 740 4169 780
rect 3413 690 3473 700
rect 2199 640 2259 650
rect 2506 640 2954 672
rect 3413 650 3423 690
rect 3463 650 3473 690
rect 3413 640 3473 650
rect 4031 690 4091 700
rect 4031 650 4041 690
rect 4081 650 4091 690
rect 4031 640 4091 650
rect 1554 590 1614 604
rect 1170 544 1230 558
rect 1339 546 1488 588
rect 1554 558 1568 590
rect 1600 558 1614 590
rect 1339 506 1399 546
rect 1554 544 1614 558
rect 1650 590 1710 604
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
rect 2514 590 2574 604
rect 2514 558 2528 590
rect 2560 558 2574 590
rect 2679 558 2720 590
rect 2752 558 2793 590
rect 2917 588 2949 640
rect 4127 588 4169 740
rect 4343 760 4375 796
rect 4343 672 4375 728
rect 4719 828 4751 964
rect 4719 760 4751 796
rect 4719 718 4751 728
rect 4821 828 4853 964
rect 4821 760 4853 796
rect 4821 718 4853 728
rect 5197 828 5229 838
rect 5197 760 5229 796
rect 4885 690 4945 700
rect 4338 640 4786 672
rect 4885 650 4895 690
rect 4935 650 4945 690
rect 5197 672 5229 728
rect 5573 828 5605 964
rect 5573 760 5605 796
rect 5573 718 5605 728
rect 5675 828 5707 964
rect 6221 862 6263 871
rect 5675 760 5707 796
rect 5675 718 5707 728
rect 6051 828 6083 838
rect 6051 760 6083 796
rect 6051 672 6083 728
rect 6221 822 6222 862
rect 6262 822 6263 862
rect 6125 690 6185 700
rect 4885 640 4945 650
rect 5010 640 5234 672
rect 5694 640 6088 672
rect 6125 650 6135 690
rect 6175 650 6185 690
rect 6125 640 6185 650
rect 4242 590 4302 604
rect 2514 544 2574 558
rect 2903 546 3333 588
rect 264 460 278 492
rect 310 460 324 492
rect 264 446 324 460
rect 403 496 536 506
rect 403 456 412 496
rect 452 492 536 496
rect 452 460 490 492
rect 522 460 536 492
rect 452 456 536 460
rect 403 446 536 456
rect 877 496 937 506
rect 877 456 887 496
rect 927 456 937 496
rect 877 446 937 456
rect 1089 496 1149 506
rect 1089 456 1099 496
rect 1139 456 1149 496
rect 1089 446 1149 456
rect 1211 492 1399 506
rect 1211 460 1225 492
rect 1257 460 1353 492
rect 1385 460 1399 492
rect 1211 446 1399 460
rect 1461 496 1649 506
rect 1461 456 1471 496
rect 1511 456 1599 496
rect 1639 456 1649 496
rect 1461 446 1649 456
rect 1711 496 1899 506
rect 1711 492 1849 496
rect 1711 460 1725 492
rect 1757 460 1849 492
rect 1711 456 1849 460
rect 1889 456 1899 496
rect 1711 446 1899 456
rect 1961 496 2021 506
rect 1961 456 1971 496
rect 2011 456 2021 496
rect 1961 446 2021 456
rect 2089 496 2149 506
rect 2089 456 2099 496
rect 2139 456 2149 496
rect 2089 446 2149 456
rect 2211 496 2399 506
rect 2211 492 2236 496
rect 2211 460 2225 492
rect 2211 456 2236 460
rect 2276 456 2349 496
rect 2389 456 2399 496
rect 2211 446 2399 456
rect 2461 496 2521 506
rect 2461 456 2471 496
rect 2511 456 2521 496
rect 2461 446 2521 456
rect 2691 496 2751 506
rect 2691 456 2701 496
rect 2741 456 2751 496
rect 2691 446 2751 456
rect 2903 492 2963 546
rect 3273 506 3333 546
rect 3401 546 4178 588
rect 4242 558 4256 590
rect 4288 558 4302 590
rect 3401 506 3461 546
rect 4242 544 4302 558
rect 4338 590 4398 604
rect 4338 558 4352 590
rect 4384 558 4398 590
rect 4338 544 4398 558
rect 4434 590 4494 604
rect 4434 558 4448 590
rect 4480 558 4494 590
rect 4599 558 4640 590
rect 4672 558 4713 590
rect 4434 544 4494 558
rect 4749 506 4781 640
rect 4818 590 4878 604
rect 4818 558 4832 590
rect 4864 558 4878 590
rect 4818 544 4878 558
rect 4914 590 4974 604
rect 4914 558 4928 590
rect 4960 558 4974 590
rect 4914 544 4974 558
rect 5015 506 5047 640
rect 5106 590 5166 604
rect 5106 558 5120 590
rect 5152 558 5166 590
rect 5106 544 5166 558
rect 5202 590 5262 604
rect 5202 558 5216 590
rect 5248 558 5262 590
rect 5202 544 5262 558
rect 5298 590 5358 604
rect 5298 558 5312 590
rect 5344 558 5358 590
rect 5298 544 5358 558
rect 5394 590 5454 604
rect 5394 558 5408 590
rect 5440 558 5454 590
rect 5394 544 5454 558
rect 5490 590 5550 604
rect 5490 558 5504 590
rect 5536 558 5550 590
rect 5490 544 5550 558
rect 5586 590 5646 604
rect 5586 558 5600 590
rect 5632 558 5646 590
rect 5586 544 5646 558
rect 5699 506 5731 640
rect 6066 590 6126 604
rect 5847 558 5888 590
rect 5920 558 5961 590
rect 6066 558 6080 590
rect 6112 558 6126 590
rect 6221 588 6263 822
rect 6427 828 6459 964
rect 6427 760 6459 796
rect 6427 718 6459 728
rect 6354 590 6414 604
rect 6066 544 6126 558
rect 6213 587 6271 588
rect 6213 547 6222 587
rect 6262 547 6271 587
rect 6213 546 6271 547
rect 6354 558 6368 590
rect 6400 558 6414 590
rect 6354 544 6414 558
rect 6450 590 6510 604
rect 6450 558 6464 590
rect 6496 558 6510 590
rect 6450 544 6510 558
rect 2903 460 2917 492
rect 2949 460 2963 492
rect 2903 446 2963 460
rect 3091 496 3211 506
rect 3091 456 3100 496
rect 3140 492 3211 496
rect 3140 460 3165 492
rect 3197 460 3211 492
rect 3140 456 3211 460
rect 3091 446 3211 456
rect 3273 492 3461 506
rect 3273 460 3287 492
rect 3319 460 3415 492
rect 3447 460 3461 492
rect 3273 446 3461 460
rect 3523 496 3711 506
rect 3523 456 3533 496
rect 3573 456 3661 496
rect 3701 456 3711 496
rect 3523 446 3711 456
rect 3773 496 3961 506
rect 3773 456 3783 496
rect 3823 456 3911 496
rect 3951 456 3961 496
rect 3773 446 3961 456
rect 4023 496 4083 506
rect 4023 456 4033 496
rect 4073 456 4083 496
rect 4023 446 4083 456
rect 4151 496 4211 506
rect 4151 456 4161 496
rect 4201 456 4211 496
rect 4151 446 4211 456
rect 4273 496 4461 506
rect 4273 456 4283 496
rect 4323 492 4461 496
rect 4323 460 4415 492
rect 4447 460 4461 492
rect 4323 456 4461 460
rect 4273 446 4461 456
rect 4523 496 4583 506
rect 4523 456 4533 496
rect 4573 456 4583 496
rect 4523 446 4583 456
rect 4735 496 4795 506
rect 4735 456 4745 496
rect 4785 456 4795 496
rect 4735 446 4795 456
rect 5001 496 5061 506
rect 5001 456 5011 496
rect 5051 456 5061 496
rect 5001 446 5061 456
rect 5213 496 5273 506
rect 5213 456 5223 496
rect 5263 456 5273 496
rect 5213 446 5273 456
rect 5341 496 5745 506
rect 5341 492 5695 496
rect 5341 460 5355 492
rect 5387 460 5695 492
rect 5341 456 5695 460
rect 5735 456 5745 496
rect 5341 446 5745 456
rect 5875 496 5957 506
rect 5875 456 5884 496
rect 5924 492 5957 496
rect 5943 460 5957 492
rect 5924 456 5957 460
rect 5875 446 5957 456
rect 86 344 118 354
rect 86 276 118 312
rect 342 344 374 354
rect 342 276 374 312
rect 118 244 342 266
rect 444 276 508 446
rect 374 244 444 266
rect 476 244 508 276
rect 86 234 508 244
rect 572 276 604 286
rect 572 198 604 244
rect 809 276 841 286
rect 809 198 841 244
rect 905 276 969 446
rect 905 244 937 276
rect 1039 344 1071 354
rect 1039 276 1071 312
rect 969 244 1039 266
rect 1539 344 1571 354
rect 1539 276 1571 312
rect 1071 244 1539 266
rect 2039 344 2071 354
rect 2039 276 2071 312
rect 1571 244 2039 266
rect 2539 344 2571 354
rect 2539 276 2571 312
rect 2071 244 2539 266
rect 905 234 2571 244
rect 2641 346 2673 356
rect 2641 278 2673 314
rect 2641 210 2673 246
rect 2769 344 2801 354
rect 2769 276 2801 312
rect 2871 276 2935 446
rect 3101 344 3133 354
rect 2801 244 2871 266
rect 2903 244 2935 276
rect 2769 234 2935 244
rect 2999 276 3031 286
rect 0 178 2641 198
rect 2999 198 3031 244
rect 3101 276 3133 312
rect 3601 344 3633 354
rect 3601 276 3633 312
rect 3133 244 3601 266
rect 4101 344 4133 354
rect 4101 276 4133 312
rect 3633 244 4101 266
rect 4601 344 4633 354
rect 4601 276 4633 312
rect 4133 244 4601 266
rect 4703 276 4767 446
rect 4633 244 4703 266
rect 4735 244 4767 276
rect 3101 234 4767 244
rect 4831 276 4863 286
rect 4831 198 4863 244
rect 4933 276 4965 286
rect 4933 198 4965 244
rect 5029 276 5093 446
rect 5029 244 5061 276
rect 5163 344 5195 354
rect 5163 276 5195 312
rect 5093 244 5163 266
rect 5419 344 5451 354
rect 5419 276 5451 312
rect 5195 244 5419 266
rect 5029 234 5451 244
rect 5617 276 5649 286
rect 5617 198 5649 244
rect 5713 276 5777 446
rect 5713 244 5745 276
rect 5847 344 5879 354
rect 5847 276 5879 312
rect 5777 244 5847 266
rect 5713 234 5879 244
rect 5975 346 6007 356
rect 5975 278 6007 314
rect 5975 210 6007 246
rect 2673 178 5975 198
rect 6007 178 6528 198
rect 0 142 6528 178
rect 0 138 214 142
rect 246 138 1289 142
rect 214 100 246 110
rect 1321 138 1789 142
rect 1289 100 1321 110
rect 1821 138 2289 142
rect 1789 100 1821 110
rect 2321 138 2641 142
rect 2289 100 2321 110
rect 2673 138 3351 142
rect 2641 100 2673 110
rect 3383 138 3851 142
rect 3351 100 3383 110
rect 3883 138 4351 142
rect 3851 100 3883 110
rect 4383 138 5291 142
rect 4351 100 4383 110
rect 5323 138 5975 142
rect 5291 100 5323 110
rect 6007 138 6528 142
rect 5975 100 6007 110
rect 0 16 6528 44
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
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6528 16
rect 0 -44 6528 -16
<< via1 >>
rect 276 822 316 862
rect 111 686 151 690
rect 111 654 115 686
rect 115 654 147 686
rect 147 654 151 686
rect 111 650 151 654
rect 1438 740 1478 780
rect 1351 686 1391 690
rect 1351 654 1355 686
rect 1355 654 1387 686
rect 1387 654 1391 686
rect 1351 650 1391 654
rect 146 492 186 496
rect 146 460 150 492
rect 150 460 182 492
rect 182 460 186 492
rect 146 456 186 460
rect 2209 686 2249 690
rect 2209 654 2213 686
rect 2213 654 2245 686
rect 2245 654 2249 686
rect 2209 650 2249 654
rect 4128 740 4168 780
rect 3423 686 3463 690
rect 3423 654 3427 686
rect 3427 654 3459 686
rect 3459 654 3463 686
rect 3423 650 3463 654
rect 4041 686 4081 690
rect 4041 654 4045 686
rect 4045 654 4077 686
rect 4077 654 4081 686
rect 4041 650 4081 654
rect 4895 686 4935 690
rect 4895 654 4899 686
rect 4899 654 4931 686
rect 4931 654 4935 686
rect 4895 650 4935 654
rect 6222 822 6262 862
rect 6135 686 6175 690
rect 6135 654 6139 686
rect 6139 654 6171 686
rect 6171 654 6175 686
rect 6135 650 6175 654
rect 412 456 452 496
rect 887 492 927 496
rect 887 460 891 492
rect 891 460 923 492
rect 923 460 927 492
rect 887 456 927 460
rect 1099 492 1139 496
rect 1099 460 1103 492
rect 1103 460 1135 492
rect 1135 460 1139 492
rect 1099 456 1139 460
rect 1471 492 1511 496
rect 1471 460 1475 492
rect 1475 460 1507 492
rect 1507 460 1511 492
rect 1471 456 1511 460
rect 1599 492 1639 496
rect 1599 460 1603 492
rect 1603 460 1635 492
rect 1635 460 1639 492
rect 1599 456 1639 460
rect 1849 492 1889 496
rect 1849 460 1853 492
rect 1853 460 1885 492
rect 1885 460 1889 492
rect 1849 456 1889 460
rect 1971 492 2011 496
rect 1971 460 1975 492
rect 1975 460 2007 492
rect 2007 460 2011 492
rect 1971 456 2011 460
rect 2099 492 2139 496
rect 2099 460 2103 492
rect 2103 460 2135 492
rect 2135 460 2139 492
rect 2099 456 2139 460
rect 2236 492 2276 496
rect 2236 460 2257 492
rect 2257 460 2276 492
rect 2236 456 2276 460
rect 2349 492 2389 496
rect 2349 460 2353 492
rect 2353 460 2385 492
rect 2385 460 2389 492
rect 2349 456 2389 460
rect 2471 492 2511 496
rect 2471 460 2475 492
rect 2475 460 2507 492
rect 2507 460 2511 492
rect 2471 456 2511 460
rect 2701 492 2741 496
rect 2701 460 2705 492
rect 2705 460 2737 492
rect 2737 460 2741 492
rect 2701 456 2741 460
rect 6222 547 6262 587
rect 3100 456 3140 496
rect 3533 492 3573 496
rect 3533 460 3537 492
rect 3537 460 3569 492
rect 3569 460 3573 492
rect 3533 456 3573 460
rect 3661 492 3701 496
rect 3661 460 3665 492
rect 3665 460 3697 492
rect 3697 460 3701 492
rect 3661 456 3701 460
rect 3783 492 3823 496
rect 3783 460 3787 492
rect 3787 460 3819 492
rect 3819 460 3823 492
rect 3783 456 3823 460
rect 3911 492 3951 496
rect 3911 460 3915 492
rect 3915 460 3947 492
rect 3947 460 3951 492
rect 3911 456 3951 460
rect 4033 492 4073 496
rect 4033 460 4037 492
rect 4037 460 4069 492
rect 4069 460 4073 492
rect 4033 456 4073 460
rect 4161 492 4201 496
rect 4161 460 4165 492
rect 4165 460 4197 492
rect 4197 460 4201 492
rect 4161 456 4201 460
rect 4283 492 4323 496
rect 4283 460 4287 492
rect 4287 460 4319 492
rect 4319 460 4323 492
rect 4283 456 4323 460
rect 4533 492 4573 496
rect 4533 460 4537 492
rect 4537 460 4569 492
rect 4569 460 4573 492
rect 4533 456 4573 460
rect 4745 492 4785 496
rect 4745 460 4749 492
rect 4749 460 4781 492
rect 4781 460 4785 492
rect 4745 456 4785 460
rect 5011 492 5051 496
rect 5011 460 5015 492
rect 5015 460 5047 492
rect 5047 460 5051 492
rect 5011 456 5051 460
rect 5223 492 5263 496
rect 5223 460 5227 492
rect 5227 460 5259 492
rect 5259 460 5263 492
rect 5223 456 5263 460
rect 5695 492 5735 496
rect 5695 460 5699 492
rect 5699 460 5731 492
rect 5731 460 5735 492
rect 5695 456 5735 460
rect 5884 492 5924 496
rect 5884 460 5911 492
rect 5911 460 5924 492
rect 5884 456 5924 460
<< metal2 >>
rect 267 822 276 862
rect 316 822 6222 862
rect 6262 822 6271 862
rect 1429 740 1438 780
rect 1478 740 4128 780
rect 4168 740 4177 780
rect 0 690 6528 698
rect 0 650 111 690
rect 151 650 1351 690
rect 1391 650 2209 690
rect 2249 650 3423 690
rect 3463 650 4041 690
rect 4081 650 4895 690
rect 4935 650 6135 690
rect 6175 650 6528 690
rect 0 642 6528 650
rect 137 547 936 587
rect 1590 547 2020 587
rect 2090 547 3832 587
rect 3902 547 5060 587
rect 5686 547 6222 587
rect 6262 547 6271 587
rect 146 496 186 547
rect 412 504 452 505
rect 146 447 186 456
rect 403 496 461 504
rect 403 456 412 496
rect 452 456 461 496
rect 403 404 461 456
rect 887 496 927 547
rect 887 447 927 456
rect 1099 496 1139 505
rect 412 362 452 404
rect 1099 362 1139 456
rect 1471 496 1511 505
rect 1471 362 1511 456
rect 1599 496 1639 547
rect 1599 447 1639 456
rect 1849 496 1889 505
rect 1849 362 1889 456
rect 1971 496 2011 547
rect 1971 447 2011 456
rect 2099 496 2139 547
rect 2099 362 2139 456
rect 2227 496 2285 504
rect 2227 456 2236 496
rect 2276 456 2285 496
rect 2227 404 2285 456
rect 2349 496 2389 505
rect 2349 362 2389 456
rect 2471 496 2511 547
rect 2471 447 2511 456
rect 2701 496 2741 505
rect 3100 504 3140 505
rect 2701 362 2741 456
rect 3091 496 3149 504
rect 3091 456 3100 496
rect 3140 456 3149 496
rect 3091 404 3149 456
rect 3533 496 3573 505
rect 3100 362 3140 404
rect 3533 362 3573 456
rect 3661 496 3701 505
rect 3661 362 3701 456
rect 3783 496 3823 547
rect 3783 447 3823 456
rect 3911 496 3951 547
rect 3911 447 3951 456
rect 4033 496 4073 505
rect 4033 362 4073 456
rect 4161 496 4201 547
rect 4161 447 4201 456
rect 4283 496 4323 505
rect 403 322 1520 362
rect 1840 322 2148 362
rect 2340 322 2750 362
rect 3091 322 3582 362
rect 3652 322 4082 362
rect 2701 280 2741 322
rect 4283 280 4323 456
rect 4533 496 4573 547
rect 4533 447 4573 456
rect 4745 496 4785 505
rect 4745 362 4785 456
rect 5011 496 5051 547
rect 5011 447 5051 456
rect 5223 496 5263 505
rect 5223 362 5263 456
rect 5695 496 5735 547
rect 5695 447 5735 456
rect 5875 496 5933 504
rect 5875 456 5884 496
rect 5924 456 5933 496
rect 5875 404 5933 456
rect 4736 322 5272 362
rect 2692 240 4332 280
<< labels >>
rlabel metal2 403 404 461 504 0 Q
port 1 nsew signal output
rlabel metal2 2227 404 2285 504 0 CLK
port 2 nsew signal input
rlabel metal2 3091 404 3149 504 0 D
port 3 nsew signal input
rlabel metal2 5875 404 5933 504 0 RESET_B
port 4 nsew signal input
rlabel metal1 0 964 6528 1052 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 138 6528 198 0 GND
port 6 nsew ground bidirectional
rlabel metal1 0 -44 6528 44 0 SUB
port 7 nsew ground bidirectional
rlabel metal2 0 642 6528 698 0 VBP
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 6528 1008
string generated_by synth/skelvo.tcl from cells/csl_dffr_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
