magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2001 2001
<< nwell >>
rect -48 652 7440 1086
<< nmos >>
rect 236 96 262 432
rect 440 330 466 414
rect 1379 96 1405 432
rect 1481 96 1507 432
rect 1685 330 1711 414
rect 2801 96 2827 432
rect 2903 96 2929 432
rect 3107 330 3133 414
rect 3699 330 3725 414
rect 3903 96 3929 432
rect 3999 96 4025 432
rect 4101 96 4127 432
rect 4197 96 4223 432
rect 4299 96 4325 432
rect 4395 96 4421 432
rect 4497 96 4523 432
rect 4593 96 4619 432
rect 4695 96 4721 432
rect 4791 96 4817 432
rect 4893 96 4919 432
rect 4989 96 5015 432
rect 5193 330 5219 414
rect 5397 96 5423 432
rect 5493 96 5519 432
rect 5595 96 5621 432
rect 5691 96 5717 432
rect 5793 96 5819 432
rect 5889 96 5915 432
rect 5991 96 6017 432
rect 6087 96 6113 432
rect 6189 96 6215 432
rect 6285 96 6311 432
rect 6387 96 6413 432
rect 6483 96 6509 432
rect 6687 330 6713 414
rect 6891 96 6917 432
<< pmos >>
rect 91 714 391 874
rect 467 714 767 874
rect 843 714 1143 874
rect 1321 714 1621 874
rect 1697 714 1997 874
rect 2073 714 2373 874
rect 2551 714 2851 874
rect 2927 714 3227 874
rect 3303 714 3603 874
rect 3781 714 4081 874
rect 4157 714 4457 874
rect 4533 714 4833 874
rect 5011 714 5311 874
rect 5387 714 5687 874
rect 5763 714 6063 874
rect 6241 714 6541 874
rect 6617 714 6917 874
rect 6993 714 7293 874
<< ndiff >>
rect 168 346 236 432
rect 168 314 182 346
rect 214 314 236 346
rect 168 278 236 314
rect 168 246 182 278
rect 214 246 236 278
rect 168 210 236 246
rect 168 178 182 210
rect 214 178 236 210
rect 168 142 236 178
rect 168 110 182 142
rect 214 110 236 142
rect 168 96 236 110
rect 262 344 330 432
rect 262 312 284 344
rect 316 312 330 344
rect 372 376 440 414
rect 372 344 386 376
rect 418 344 440 376
rect 372 330 440 344
rect 466 376 534 414
rect 466 344 488 376
rect 520 344 534 376
rect 466 330 534 344
rect 1311 344 1379 432
rect 262 276 330 312
rect 1311 312 1325 344
rect 1357 312 1379 344
rect 262 244 284 276
rect 316 244 330 276
rect 262 96 330 244
rect 1311 276 1379 312
rect 1311 244 1325 276
rect 1357 244 1379 276
rect 1311 96 1379 244
rect 1405 142 1481 432
rect 1405 110 1427 142
rect 1459 110 1481 142
rect 1405 96 1481 110
rect 1507 344 1575 432
rect 1507 312 1529 344
rect 1561 312 1575 344
rect 1617 376 1685 414
rect 1617 344 1631 376
rect 1663 344 1685 376
rect 1617 330 1685 344
rect 1711 376 1779 414
rect 1711 344 1733 376
rect 1765 344 1779 376
rect 1711 330 1779 344
rect 2733 344 2801 432
rect 1507 276 1575 312
rect 2733 312 2747 344
rect 2779 312 2801 344
rect 1507 244 1529 276
rect 1561 244 1575 276
rect 1507 96 1575 244
rect 2733 276 2801 312
rect 2733 244 2747 276
rect 2779 244 2801 276
rect 2733 96 2801 244
rect 2827 142 2903 432
rect 2827 110 2849 142
rect 2881 110 2903 142
rect 2827 96 2903 110
rect 2929 344 2997 432
rect 2929 312 2951 344
rect 2983 312 2997 344
rect 3039 376 3107 414
rect 3039 344 3053 376
rect 3085 344 3107 376
rect 3039 330 3107 344
rect 3133 376 3201 414
rect 3133 344 3155 376
rect 3187 344 3201 376
rect 3133 330 3201 344
rect 3631 376 3699 414
rect 3631 344 3645 376
rect 3677 344 3699 376
rect 3631 330 3699 344
rect 3725 376 3793 414
rect 3725 344 3747 376
rect 3779 344 3793 376
rect 3725 330 3793 344
rect 3835 344 3903 432
rect 2929 276 2997 312
rect 3835 312 3849 344
rect 3881 312 3903 344
rect 2929 244 2951 276
rect 2983 244 2997 276
rect 2929 96 2997 244
rect 3835 276 3903 312
rect 3835 244 3849 276
rect 3881 244 3903 276
rect 3835 96 3903 244
rect 3929 96 3999 432
rect 4025 142 4101 432
rect 4025 110 4047 142
rect 4079 110 4101 142
rect 4025 96 4101 110
rect 4127 96 4197 432
rect 4223 344 4299 432
rect 4223 312 4245 344
rect 4277 312 4299 344
rect 4223 276 4299 312
rect 4223 244 4245 276
rect 4277 244 4299 276
rect 4223 96 4299 244
rect 4325 96 4395 432
rect 4421 142 4497 432
rect 4421 110 4443 142
rect 4475 110 4497 142
rect 4421 96 4497 110
rect 4523 96 4593 432
rect 4619 344 4695 432
rect 4619 312 4641 344
rect 4673 312 4695 344
rect 4619 276 4695 312
rect 4619 244 4641 276
rect 4673 244 4695 276
rect 4619 96 4695 244
rect 4721 96 4791 432
rect 4817 142 4893 432
rect 4817 110 4839 142
rect 4871 110 4893 142
rect 4817 96 4893 110
rect 4919 96 4989 432
rect 5015 344 5083 432
rect 5015 312 5037 344
rect 5069 312 5083 344
rect 5125 376 5193 414
rect 5125 344 5139 376
rect 5171 344 5193 376
rect 5125 330 5193 344
rect 5219 376 5287 414
rect 5219 344 5241 376
rect 5273 344 5287 376
rect 5219 330 5287 344
rect 5329 344 5397 432
rect 5015 276 5083 312
rect 5329 312 5343 344
rect 5375 312 5397 344
rect 5015 244 5037 276
rect 5069 244 5083 276
rect 5015 96 5083 244
rect 5329 276 5397 312
rect 5329 244 5343 276
rect 5375 244 5397 276
rect 5329 96 5397 244
rect 5423 96 5493 432
rect 5519 142 5595 432
rect 5519 110 5541 142
rect 5573 110 5595 142
rect 5519 96 5595 110
rect 5621 96 5691 432
rect 5717 344 5793 432
rect 5717 312 5739 344
rect 5771 312 5793 344
rect 5717 276 5793 312
rect 5717 244 5739 276
rect 5771 244 5793 276
rect 5717 96 5793 244
rect 5819 96 5889 432
rect 5915 142 5991 432
rect 5915 110 5937 142
rect 5969 110 5991 142
rect 5915 96 5991 110
rect 6017 96 6087 432
rect 6113 344 6189 432
rect 6113 312 6135 344
rect 6167 312 6189 344
rect 6113 276 6189 312
rect 6113 244 6135 276
rect 6167 244 6189 276
rect 6113 96 6189 244
rect 6215 96 6285 432
rect 6311 142 6387 432
rect 6311 110 6333 142
rect 6365 110 6387 142
rect 6311 96 6387 110
rect 6413 96 6483 432
rect 6509 344 6577 432
rect 6509 312 6531 344
rect 6563 312 6577 344
rect 6619 376 6687 414
rect 6619 344 6633 376
rect 6665 344 6687 376
rect 6619 330 6687 344
rect 6713 376 6781 414
rect 6713 344 6735 376
rect 6767 344 6781 376
rect 6713 330 6781 344
rect 6823 344 6891 432
rect 6509 276 6577 312
rect 6823 312 6837 344
rect 6869 312 6891 344
rect 6509 244 6531 276
rect 6563 244 6577 276
rect 6509 96 6577 244
rect 6823 276 6891 312
rect 6823 244 6837 276
rect 6869 244 6891 276
rect 6823 96 6891 244
rect 6917 346 6985 432
rect 6917 314 6939 346
rect 6971 314 6985 346
rect 6917 278 6985 314
rect 6917 246 6939 278
rect 6971 246 6985 278
rect 6917 210 6985 246
rect 6917 178 6939 210
rect 6971 178 6985 210
rect 6917 142 6985 178
rect 6917 110 6939 142
rect 6971 110 6985 142
rect 6917 96 6985 110
<< pdiff >>
rect 23 828 91 874
rect 23 796 37 828
rect 69 796 91 828
rect 23 760 91 796
rect 23 728 37 760
rect 69 728 91 760
rect 23 714 91 728
rect 391 828 467 874
rect 391 796 413 828
rect 445 796 467 828
rect 391 760 467 796
rect 391 728 413 760
rect 445 728 467 760
rect 391 714 467 728
rect 767 828 843 874
rect 767 796 789 828
rect 821 796 843 828
rect 767 760 843 796
rect 767 728 789 760
rect 821 728 843 760
rect 767 714 843 728
rect 1143 828 1211 874
rect 1143 796 1165 828
rect 1197 796 1211 828
rect 1143 760 1211 796
rect 1143 728 1165 760
rect 1197 728 1211 760
rect 1143 714 1211 728
rect 1253 828 1321 874
rect 1253 796 1267 828
rect 1299 796 1321 828
rect 1253 760 1321 796
rect 1253 728 1267 760
rect 1299 728 1321 760
rect 1253 714 1321 728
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
rect 2373 828 2441 874
rect 2373 796 2395 828
rect 2427 796 2441 828
rect 2373 760 2441 796
rect 2373 728 2395 760
rect 2427 728 2441 760
rect 2373 714 2441 728
rect 2483 828 2551 874
rect 2483 796 2497 828
rect 2529 796 2551 828
rect 2483 760 2551 796
rect 2483 728 2497 760
rect 2529 728 2551 760
rect 2483 714 2551 728
rect 2851 828 2927 874
rect 2851 796 2873 828
rect 2905 796 2927 828
rect 2851 760 2927 796
rect 2851 728 2873 760
rect 2905 728 2927 760
rect 2851 714 2927 728
rect 3227 828 3303 874
rect 3227 796 3249 828
rect 3281 796 3303 828
rect 3227 760 3303 796
rect 3227 728 3249 760
rect 3281 728 3303 760
rect 3227 714 3303 728
rect 3603 828 3671 874
rect 3603 796 3625 828
rect 3657 796 3671 828
rect 3603 760 3671 796
rect 3603 728 3625 760
rect 3657 728 3671 760
rect 3603 714 3671 728
rect 3713 828 3781 874
rect 3713 796 3727 828
rect 3759 796 3781 828
rect 3713 760 3781 796
rect 3713 728 3727 760
rect 3759 728 3781 760
rect 3713 714 3781 728
rect 4081 828 4157 874
rect 4081 796 4103 828
rect 4135 796 4157 828
rect 4081 760 4157 796
rect 4081 728 4103 760
rect 4135 728 4157 760
rect 4081 714 4157 728
rect 4457 828 4533 874
rect 4457 796 4479 828
rect 4511 796 4533 828
rect 4457 760 4533 796
rect 4457 728 4479 760
rect 4511 728 4533 760
rect 4457 714 4533 728
rect 4833 828 4901 874
rect 4833 796 4855 828
rect 4887 796 4901 828
rect 4833 760 4901 796
rect 4833 728 4855 760
rect 4887 728 4901 760
rect 4833 714 4901 728
rect 4943 828 5011 874
rect 4943 796 4957 828
rect 4989 796 5011 828
rect 4943 760 5011 796
rect 4943 728 4957 760
rect 4989 728 5011 760
rect 4943 714 5011 728
rect 5311 828 5387 874
rect 5311 796 5333 828
rect 5365 796 5387 828
rect 5311 760 5387 796
rect 5311 728 5333 760
rect 5365 728 5387 760
rect 5311 714 5387 728
rect 5687 828 5763 874
rect 5687 796 5709 828
rect 5741 796 5763 828
rect 5687 760 5763 796
rect 5687 728 5709 760
rect 5741 728 5763 760
rect 5687 714 5763 728
rect 6063 828 6131 874
rect 6063 796 6085 828
rect 6117 796 6131 828
rect 6063 760 6131 796
rect 6063 728 6085 760
rect 6117 728 6131 760
rect 6063 714 6131 728
rect 6173 828 6241 874
rect 6173 796 6187 828
rect 6219 796 6241 828
rect 6173 760 6241 796
rect 6173 728 6187 760
rect 6219 728 6241 760
rect 6173 714 6241 728
rect 6541 828 6617 874
rect 6541 796 6563 828
rect 6595 796 6617 828
rect 6541 760 6617 796
rect 6541 728 6563 760
rect 6595 728 6617 760
rect 6541 714 6617 728
rect 6917 828 6993 874
rect 6917 796 6939 828
rect 6971 796 6993 828
rect 6917 760 6993 796
rect 6917 728 6939 760
rect 6971 728 6993 760
rect 6917 714 6993 728
rect 7293 828 7361 874
rect 7293 796 7315 828
rect 7347 796 7361 828
rect 7293 760 7361 796
rect 7293 728 7315 760
rect 7347 728 7361 760
rect 7293 714 7361 728
<< ndiffc >>
rect 182 314 214 346
rect 182 246 214 278
rect 182 178 214 210
rect 182 110 214 142
rect 284 312 316 344
rect 386 344 418 376
rect 488 344 520 376
rect 1325 312 1357 344
rect 284 244 316 276
rect 1325 244 1357 276
rect 1427 110 1459 142
rect 1529 312 1561 344
rect 1631 344 1663 376
rect 1733 344 1765 376
rect 2747 312 2779 344
rect 1529 244 1561 276
rect 2747 244 2779 276
rect 2849 110 2881 142
rect 2951 312 2983 344
rect 3053 344 3085 376
rect 3155 344 3187 376
rect 3645 344 3677 376
rect 3747 344 3779 376
rect 3849 312 3881 344
rect 2951 244 2983 276
rect 3849 244 3881 276
rect 4047 110 4079 142
rect 4245 312 4277 344
rect 4245 244 4277 276
rect 4443 110 4475 142
rect 4641 312 4673 344
rect 4641 244 4673 276
rect 4839 110 4871 142
rect 5037 312 5069 344
rect 5139 344 5171 376
rect 5241 344 5273 376
rect 5343 312 5375 344
rect 5037 244 5069 276
rect 5343 244 5375 276
rect 5541 110 5573 142
rect 5739 312 5771 344
rect 5739 244 5771 276
rect 5937 110 5969 142
rect 6135 312 6167 344
rect 6135 244 6167 276
rect 6333 110 6365 142
rect 6531 312 6563 344
rect 6633 344 6665 376
rect 6735 344 6767 376
rect 6837 312 6869 344
rect 6531 244 6563 276
rect 6837 244 6869 276
rect 6939 314 6971 346
rect 6939 246 6971 278
rect 6939 178 6971 210
rect 6939 110 6971 142
<< pdiffc >>
rect 37 796 69 828
rect 37 728 69 760
rect 413 796 445 828
rect 413 728 445 760
rect 789 796 821 828
rect 789 728 821 760
rect 1165 796 1197 828
rect 1165 728 1197 760
rect 1267 796 1299 828
rect 1267 728 1299 760
rect 1643 796 1675 828
rect 1643 728 1675 760
rect 2019 796 2051 828
rect 2019 728 2051 760
rect 2395 796 2427 828
rect 2395 728 2427 760
rect 2497 796 2529 828
rect 2497 728 2529 760
rect 2873 796 2905 828
rect 2873 728 2905 760
rect 3249 796 3281 828
rect 3249 728 3281 760
rect 3625 796 3657 828
rect 3625 728 3657 760
rect 3727 796 3759 828
rect 3727 728 3759 760
rect 4103 796 4135 828
rect 4103 728 4135 760
rect 4479 796 4511 828
rect 4479 728 4511 760
rect 4855 796 4887 828
rect 4855 728 4887 760
rect 4957 796 4989 828
rect 4957 728 4989 760
rect 5333 796 5365 828
rect 5333 728 5365 760
rect 5709 796 5741 828
rect 5709 728 5741 760
rect 6085 796 6117 828
rect 6085 728 6117 760
rect 6187 796 6219 828
rect 6187 728 6219 760
rect 6563 796 6595 828
rect 6563 728 6595 760
rect 6939 796 6971 828
rect 6939 728 6971 760
rect 7315 796 7347 828
rect 7315 728 7347 760
<< psubdiff >>
rect -30 590 7422 604
rect -30 558 32 590
rect 64 558 224 590
rect 256 558 512 590
rect 544 558 608 590
rect 640 558 704 590
rect 736 558 800 590
rect 832 558 896 590
rect 928 558 992 590
rect 1024 558 1088 590
rect 1120 558 1184 590
rect 1216 558 1280 590
rect 1312 558 1568 590
rect 1600 558 1760 590
rect 1792 558 1952 590
rect 1984 558 2048 590
rect 2080 558 2144 590
rect 2176 558 2240 590
rect 2272 558 2336 590
rect 2368 558 2432 590
rect 2464 558 2528 590
rect 2560 558 2624 590
rect 2656 558 2720 590
rect 2752 558 2816 590
rect 2848 558 2912 590
rect 2944 558 3200 590
rect 3232 558 3392 590
rect 3424 558 3584 590
rect 3616 558 3872 590
rect 3904 558 4832 590
rect 4864 558 4928 590
rect 4960 558 5024 590
rect 5056 558 5408 590
rect 5440 558 6848 590
rect 6880 558 7040 590
rect 7072 558 7136 590
rect 7168 558 7232 590
rect 7264 558 7328 590
rect 7360 558 7422 590
rect -30 544 7422 558
rect -30 30 30 544
rect 7362 30 7422 544
rect -30 16 7422 30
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
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7422 16
rect -30 -30 7422 -16
<< nsubdiff >>
rect 0 1024 7392 1038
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
rect 6496 992 6560 1024
rect 6592 992 6656 1024
rect 6688 992 6752 1024
rect 6784 992 6848 1024
rect 6880 992 6944 1024
rect 6976 992 7040 1024
rect 7072 992 7136 1024
rect 7168 992 7232 1024
rect 7264 992 7328 1024
rect 7360 992 7392 1024
rect 0 978 7392 992
<< psubdiffcont >>
rect 32 558 64 590
rect 224 558 256 590
rect 512 558 544 590
rect 608 558 640 590
rect 704 558 736 590
rect 800 558 832 590
rect 896 558 928 590
rect 992 558 1024 590
rect 1088 558 1120 590
rect 1184 558 1216 590
rect 1280 558 1312 590
rect 1568 558 1600 590
rect 1760 558 1792 590
rect 1952 558 1984 590
rect 2048 558 2080 590
rect 2144 558 2176 590
rect 2240 558 2272 590
rect 2336 558 2368 590
rect 2432 558 2464 590
rect 2528 558 2560 590
rect 2624 558 2656 590
rect 2720 558 2752 590
rect 2816 558 2848 590
rect 2912 558 2944 590
rect 3200 558 3232 590
rect 3392 558 3424 590
rect 3584 558 3616 590
rect 3872 558 3904 590
rect 4832 558 4864 590
rect 4928 558 4960 590
rect 5024 558 5056 590
rect 5408 558 5440 590
rect 6848 558 6880 590
rect 7040 558 7072 590
rect 7136 558 7168 590
rect 7232 558 7264 590
rect 7328 558 7360 590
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
rect 6560 -16 6592 16
rect 6656 -16 6688 16
rect 6752 -16 6784 16
rect 6848 -16 6880 16
rect 6944 -16 6976 16
rect 7040 -16 7072 16
rect 7136 -16 7168 16
rect 7232 -16 7264 16
rect 7328 -16 7360 16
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
rect 6560 992 6592 1024
rect 6656 992 6688 1024
rect 6752 992 6784 1024
rect 6848 992 6880 1024
rect 6944 992 6976 1024
rect 7040 992 7072 1024
rect 7136 992 7168 1024
rect 7232 992 7264 1024
rect 7328 992 7360 1024
<< poly >>
rect 91 874 391 910
rect 467 874 767 910
rect 843 874 1143 910
rect 1321 874 1621 910
rect 1697 874 1997 910
rect 2073 874 2373 910
rect 2551 874 2851 910
rect 2927 874 3227 910
rect 3303 874 3603 910
rect 3781 874 4081 910
rect 4157 874 4457 910
rect 4533 874 4833 910
rect 5011 874 5311 910
rect 5387 874 5687 910
rect 5763 874 6063 910
rect 6241 874 6541 910
rect 6617 874 6917 910
rect 6993 874 7293 910
rect 91 700 391 714
rect 467 700 767 714
rect 843 700 1143 714
rect 91 686 1143 700
rect 91 654 115 686
rect 147 654 1143 686
rect 91 640 1143 654
rect 1321 700 1621 714
rect 1697 700 1997 714
rect 2073 700 2373 714
rect 1321 686 2373 700
rect 1321 654 1345 686
rect 1377 654 2373 686
rect 1321 640 2373 654
rect 2551 700 2851 714
rect 2927 700 3227 714
rect 3303 700 3603 714
rect 2551 686 3603 700
rect 2551 654 2575 686
rect 2607 654 3603 686
rect 2551 640 3603 654
rect 3781 700 4081 714
rect 4157 700 4457 714
rect 4533 700 4833 714
rect 3781 686 4833 700
rect 3781 654 4567 686
rect 4599 654 4833 686
rect 3781 640 4833 654
rect 5011 700 5311 714
rect 5387 700 5687 714
rect 5763 700 6063 714
rect 5011 686 6063 700
rect 5011 654 5035 686
rect 5067 654 6063 686
rect 5011 640 6063 654
rect 6241 700 6541 714
rect 6617 700 6917 714
rect 6993 700 7293 714
rect 6241 686 7293 700
rect 6241 654 6265 686
rect 6297 654 7293 686
rect 6241 640 7293 654
rect 219 492 279 506
rect 219 460 233 492
rect 265 460 279 492
rect 219 446 279 460
rect 392 492 452 506
rect 1362 492 1422 506
rect 392 460 406 492
rect 438 460 466 492
rect 392 446 466 460
rect 1362 460 1376 492
rect 1408 460 1422 492
rect 1362 446 1422 460
rect 1464 492 1524 506
rect 1464 460 1478 492
rect 1510 460 1524 492
rect 1464 446 1524 460
rect 1637 492 1697 506
rect 2784 492 2844 506
rect 1637 460 1651 492
rect 1683 460 1711 492
rect 1637 446 1711 460
rect 2784 460 2798 492
rect 2830 460 2844 492
rect 2784 446 2844 460
rect 2886 492 2946 506
rect 2886 460 2900 492
rect 2932 460 2946 492
rect 2886 446 2946 460
rect 3059 492 3119 506
rect 3713 492 3773 506
rect 3059 460 3073 492
rect 3105 460 3133 492
rect 3059 446 3133 460
rect 236 432 262 446
rect 440 414 466 446
rect 1379 432 1405 446
rect 1481 432 1507 446
rect 440 294 466 330
rect 1685 414 1711 446
rect 2801 432 2827 446
rect 2903 432 2929 446
rect 1685 294 1711 330
rect 3107 414 3133 446
rect 3699 460 3727 492
rect 3759 460 3773 492
rect 3699 446 3773 460
rect 3886 492 3946 506
rect 3886 460 3900 492
rect 3932 460 3946 492
rect 3886 446 3946 460
rect 3982 492 4042 506
rect 3982 460 3996 492
rect 4028 460 4042 492
rect 3982 446 4042 460
rect 4084 492 4144 506
rect 4084 460 4098 492
rect 4130 460 4144 492
rect 4084 446 4144 460
rect 4180 492 4240 506
rect 4180 460 4194 492
rect 4226 460 4240 492
rect 4180 446 4240 460
rect 4282 492 4342 506
rect 4282 460 4296 492
rect 4328 460 4342 492
rect 4282 446 4342 460
rect 4378 492 4438 506
rect 4378 460 4392 492
rect 4424 460 4438 492
rect 4378 446 4438 460
rect 4480 492 4540 506
rect 4480 460 4494 492
rect 4526 460 4540 492
rect 4480 446 4540 460
rect 4576 492 4636 506
rect 4576 460 4590 492
rect 4622 460 4636 492
rect 4576 446 4636 460
rect 4678 492 4738 506
rect 4678 460 4692 492
rect 4724 460 4738 492
rect 4678 446 4738 460
rect 4774 492 4834 506
rect 4774 460 4788 492
rect 4820 460 4834 492
rect 4774 446 4834 460
rect 4876 492 4936 506
rect 4876 460 4890 492
rect 4922 460 4936 492
rect 4876 446 4936 460
rect 4972 492 5032 506
rect 5207 492 5267 506
rect 4972 460 4986 492
rect 5018 460 5032 492
rect 4972 446 5032 460
rect 5193 460 5221 492
rect 5253 460 5267 492
rect 5193 446 5267 460
rect 5380 492 5440 506
rect 5380 460 5394 492
rect 5426 460 5440 492
rect 5380 446 5440 460
rect 5476 492 5536 506
rect 5476 460 5490 492
rect 5522 460 5536 492
rect 5476 446 5536 460
rect 5578 492 5638 506
rect 5578 460 5592 492
rect 5624 460 5638 492
rect 5578 446 5638 460
rect 5674 492 5734 506
rect 5674 460 5688 492
rect 5720 460 5734 492
rect 5674 446 5734 460
rect 5776 492 5836 506
rect 5776 460 5790 492
rect 5822 460 5836 492
rect 5776 446 5836 460
rect 5872 492 5932 506
rect 5872 460 5886 492
rect 5918 460 5932 492
rect 5872 446 5932 460
rect 5974 492 6034 506
rect 5974 460 5988 492
rect 6020 460 6034 492
rect 5974 446 6034 460
rect 6070 492 6130 506
rect 6070 460 6084 492
rect 6116 460 6130 492
rect 6070 446 6130 460
rect 6172 492 6232 506
rect 6172 460 6186 492
rect 6218 460 6232 492
rect 6172 446 6232 460
rect 6268 492 6328 506
rect 6268 460 6282 492
rect 6314 460 6328 492
rect 6268 446 6328 460
rect 6370 492 6430 506
rect 6370 460 6384 492
rect 6416 460 6430 492
rect 6370 446 6430 460
rect 6466 492 6526 506
rect 6701 492 6761 506
rect 6466 460 6480 492
rect 6512 460 6526 492
rect 6466 446 6526 460
rect 6687 460 6715 492
rect 6747 460 6761 492
rect 6687 446 6761 460
rect 6874 492 6934 506
rect 6874 460 6888 492
rect 6920 460 6934 492
rect 6874 446 6934 460
rect 3699 414 3725 446
rect 3903 432 3929 446
rect 3999 432 4025 446
rect 4101 432 4127 446
rect 4197 432 4223 446
rect 4299 432 4325 446
rect 4395 432 4421 446
rect 4497 432 4523 446
rect 4593 432 4619 446
rect 4695 432 4721 446
rect 4791 432 4817 446
rect 4893 432 4919 446
rect 4989 432 5015 446
rect 3107 294 3133 330
rect 3699 294 3725 330
rect 5193 414 5219 446
rect 5397 432 5423 446
rect 5493 432 5519 446
rect 5595 432 5621 446
rect 5691 432 5717 446
rect 5793 432 5819 446
rect 5889 432 5915 446
rect 5991 432 6017 446
rect 6087 432 6113 446
rect 6189 432 6215 446
rect 6285 432 6311 446
rect 6387 432 6413 446
rect 6483 432 6509 446
rect 5193 294 5219 330
rect 6687 414 6713 446
rect 6891 432 6917 446
rect 6687 294 6713 330
rect 236 60 262 96
rect 1379 60 1405 96
rect 1481 60 1507 96
rect 2801 60 2827 96
rect 2903 60 2929 96
rect 3903 60 3929 96
rect 3999 60 4025 96
rect 4101 60 4127 96
rect 4197 60 4223 96
rect 4299 60 4325 96
rect 4395 60 4421 96
rect 4497 60 4523 96
rect 4593 60 4619 96
rect 4695 60 4721 96
rect 4791 60 4817 96
rect 4893 60 4919 96
rect 4989 60 5015 96
rect 5397 60 5423 96
rect 5493 60 5519 96
rect 5595 60 5621 96
rect 5691 60 5717 96
rect 5793 60 5819 96
rect 5889 60 5915 96
rect 5991 60 6017 96
rect 6087 60 6113 96
rect 6189 60 6215 96
rect 6285 60 6311 96
rect 6387 60 6413 96
rect 6483 60 6509 96
rect 6891 60 6917 96
<< polycont >>
rect 115 654 147 686
rect 1345 654 1377 686
rect 2575 654 2607 686
rect 4567 654 4599 686
rect 5035 654 5067 686
rect 6265 654 6297 686
rect 233 460 265 492
rect 406 460 438 492
rect 1376 460 1408 492
rect 1478 460 1510 492
rect 1651 460 1683 492
rect 2798 460 2830 492
rect 2900 460 2932 492
rect 3073 460 3105 492
rect 3727 460 3759 492
rect 3900 460 3932 492
rect 3996 460 4028 492
rect 4098 460 4130 492
rect 4194 460 4226 492
rect 4296 460 4328 492
rect 4392 460 4424 492
rect 4494 460 4526 492
rect 4590 460 4622 492
rect 4692 460 4724 492
rect 4788 460 4820 492
rect 4890 460 4922 492
rect 4986 460 5018 492
rect 5221 460 5253 492
rect 5394 460 5426 492
rect 5490 460 5522 492
rect 5592 460 5624 492
rect 5688 460 5720 492
rect 5790 460 5822 492
rect 5886 460 5918 492
rect 5988 460 6020 492
rect 6084 460 6116 492
rect 6186 460 6218 492
rect 6282 460 6314 492
rect 6384 460 6416 492
rect 6480 460 6512 492
rect 6715 460 6747 492
rect 6888 460 6920 492
<< metal1 >>
rect 0 1024 7392 1052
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
rect 6496 992 6560 1024
rect 6592 992 6656 1024
rect 6688 992 6752 1024
rect 6784 992 6848 1024
rect 6880 992 6944 1024
rect 6976 992 7040 1024
rect 7072 992 7136 1024
rect 7168 992 7232 1024
rect 7264 992 7328 1024
rect 7360 992 7392 1024
rect 0 964 7392 992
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
rect 1165 828 1197 838
rect 1165 760 1197 796
rect 1165 672 1197 728
rect 1267 828 1299 964
rect 1267 760 1299 796
rect 1267 718 1299 728
rect 1427 862 1469 871
rect 1427 822 1428 862
rect 1468 822 1469 862
rect 1331 690 1391 700
rect 101 640 161 650
rect 401 640 1202 672
rect 1331 650 1341 690
rect 1381 650 1391 690
rect 1331 640 1391 650
rect 18 590 78 604
rect 18 558 32 590
rect 64 558 78 590
rect 183 558 224 590
rect 256 558 297 590
rect 18 544 78 558
rect 406 506 438 640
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
rect 882 590 942 604
rect 882 558 896 590
rect 928 558 942 590
rect 882 544 942 558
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
rect 1427 588 1469 822
rect 1643 828 1675 838
rect 1643 760 1675 796
rect 1643 672 1675 728
rect 2019 828 2051 964
rect 2019 760 2051 796
rect 2019 718 2051 728
rect 2395 828 2427 838
rect 2395 760 2427 796
rect 2395 672 2427 728
rect 2497 828 2529 964
rect 2497 760 2529 796
rect 2497 718 2529 728
rect 2873 828 2905 838
rect 2873 760 2905 796
rect 2561 690 2621 700
rect 1638 640 2432 672
rect 2561 650 2571 690
rect 2611 650 2621 690
rect 2873 672 2905 728
rect 3249 828 3281 964
rect 3249 760 3281 796
rect 3249 718 3281 728
rect 3625 828 3657 838
rect 3625 760 3657 796
rect 3625 672 3657 728
rect 3727 828 3759 838
rect 3727 760 3759 796
rect 3727 672 3759 728
rect 4103 828 4135 964
rect 4103 760 4135 796
rect 4103 718 4135 728
rect 4479 828 4511 838
rect 4479 760 4511 796
rect 4855 828 4887 964
rect 4479 672 4511 728
rect 4649 780 4691 789
rect 4649 740 4650 780
rect 4690 740 4691 780
rect 4553 690 4613 700
rect 2561 640 2621 650
rect 2868 640 3662 672
rect 3722 640 4516 672
rect 4553 650 4563 690
rect 4603 650 4613 690
rect 4553 640 4613 650
rect 1554 590 1614 604
rect 1266 544 1326 558
rect 1362 546 1478 588
rect 1554 558 1568 590
rect 1600 558 1614 590
rect 219 492 279 506
rect 219 460 233 492
rect 265 460 279 492
rect 219 446 279 460
rect 392 496 452 506
rect 392 456 402 496
rect 442 456 452 496
rect 392 446 452 456
rect 1362 492 1422 546
rect 1554 544 1614 558
rect 1651 506 1683 640
rect 1938 590 1998 604
rect 1719 558 1760 590
rect 1792 558 1833 590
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
rect 2514 544 2574 558
rect 2610 590 2670 604
rect 2610 558 2624 590
rect 2656 558 2670 590
rect 2610 544 2670 558
rect 2706 590 2766 604
rect 2706 558 2720 590
rect 2752 558 2766 590
rect 2706 544 2766 558
rect 2802 590 2862 604
rect 2802 558 2816 590
rect 2848 558 2862 590
rect 2802 544 2862 558
rect 2898 590 2958 604
rect 2898 558 2912 590
rect 2944 558 2958 590
rect 2898 544 2958 558
rect 3073 506 3105 640
rect 3378 590 3438 604
rect 3159 558 3200 590
rect 3232 558 3273 590
rect 3378 558 3392 590
rect 3424 558 3438 590
rect 3543 558 3584 590
rect 3616 558 3657 590
rect 3378 544 3438 558
rect 3727 506 3759 640
rect 3831 558 3872 590
rect 3904 558 3945 590
rect 4649 588 4691 740
rect 4855 760 4887 796
rect 4855 718 4887 728
rect 4957 828 4989 964
rect 4957 760 4989 796
rect 4957 718 4989 728
rect 5195 862 5237 871
rect 5195 822 5196 862
rect 5236 822 5237 862
rect 5021 690 5081 700
rect 5021 650 5031 690
rect 5071 650 5081 690
rect 5021 640 5081 650
rect 5195 672 5237 822
rect 5333 828 5365 838
rect 5333 760 5365 796
rect 5333 672 5365 728
rect 5709 828 5741 964
rect 5709 760 5741 796
rect 5709 718 5741 728
rect 6085 828 6117 838
rect 6085 760 6117 796
rect 6085 672 6117 728
rect 6187 828 6219 964
rect 6187 760 6219 796
rect 6563 828 6595 838
rect 6187 718 6219 728
rect 6425 780 6467 789
rect 6425 740 6426 780
rect 6466 740 6467 780
rect 6251 690 6311 700
rect 5195 640 6122 672
rect 6251 650 6261 690
rect 6301 650 6311 690
rect 6251 640 6311 650
rect 4818 590 4878 604
rect 4084 546 4700 588
rect 4818 558 4832 590
rect 4864 558 4878 590
rect 4084 506 4144 546
rect 4818 544 4878 558
rect 4914 590 4974 604
rect 4914 558 4928 590
rect 4960 558 4974 590
rect 4914 544 4974 558
rect 5010 590 5070 604
rect 5010 558 5024 590
rect 5056 558 5070 590
rect 5195 588 5253 640
rect 5010 544 5070 558
rect 5186 546 5267 588
rect 5367 558 5408 590
rect 5440 558 5481 590
rect 6425 588 6467 740
rect 6563 760 6595 796
rect 6563 672 6595 728
rect 6939 828 6971 964
rect 6939 760 6971 796
rect 6939 718 6971 728
rect 7315 828 7347 838
rect 7315 760 7347 796
rect 7315 672 7347 728
rect 6558 640 7352 672
rect 6715 588 6747 640
rect 7026 590 7086 604
rect 1362 460 1376 492
rect 1408 460 1422 492
rect 1362 446 1422 460
rect 1464 496 1524 506
rect 1464 456 1474 496
rect 1514 456 1524 496
rect 1464 446 1524 456
rect 1637 496 1697 506
rect 1637 456 1647 496
rect 1687 456 1697 496
rect 1637 446 1697 456
rect 2784 496 2844 506
rect 2784 456 2794 496
rect 2834 456 2844 496
rect 2784 446 2844 456
rect 2886 496 2946 506
rect 2886 456 2896 496
rect 2936 456 2946 496
rect 2886 446 2946 456
rect 3059 496 3119 506
rect 3059 456 3069 496
rect 3109 456 3119 496
rect 3059 446 3119 456
rect 3713 496 3773 506
rect 3713 456 3723 496
rect 3763 456 3773 496
rect 3713 446 3773 456
rect 3886 496 3946 506
rect 3886 456 3896 496
rect 3936 456 3946 496
rect 3886 446 3946 456
rect 3982 492 4144 506
rect 3982 460 3996 492
rect 4028 460 4098 492
rect 4130 460 4144 492
rect 3982 446 4144 460
rect 4180 496 4342 506
rect 4180 456 4190 496
rect 4230 456 4292 496
rect 4332 456 4342 496
rect 4180 446 4342 456
rect 4378 496 4540 506
rect 4378 456 4388 496
rect 4428 456 4490 496
rect 4530 456 4540 496
rect 4378 446 4540 456
rect 4576 496 4636 506
rect 4576 456 4586 496
rect 4626 456 4636 496
rect 4576 446 4636 456
rect 4678 496 4738 506
rect 4678 456 4688 496
rect 4728 456 4738 496
rect 4678 446 4738 456
rect 4774 496 4936 506
rect 4774 492 4886 496
rect 4774 460 4788 492
rect 4820 460 4886 492
rect 4774 456 4886 460
rect 4926 456 4936 496
rect 4774 446 4936 456
rect 4972 496 5032 506
rect 4972 456 4982 496
rect 5022 456 5032 496
rect 4972 446 5032 456
rect 5207 492 5267 546
rect 5578 546 6761 588
rect 6807 558 6848 590
rect 6880 558 6921 590
rect 7026 558 7040 590
rect 7072 558 7086 590
rect 5578 506 5638 546
rect 5207 460 5221 492
rect 5253 460 5267 492
rect 5207 446 5267 460
rect 5380 496 5440 506
rect 5380 456 5390 496
rect 5430 456 5440 496
rect 5380 446 5440 456
rect 5476 492 5638 506
rect 5476 460 5490 492
rect 5522 460 5592 492
rect 5624 460 5638 492
rect 5476 446 5638 460
rect 5674 496 5836 506
rect 5674 456 5684 496
rect 5724 456 5786 496
rect 5826 456 5836 496
rect 5674 446 5836 456
rect 5872 496 6034 506
rect 5872 456 5882 496
rect 5922 456 5984 496
rect 6024 456 6034 496
rect 5872 446 6034 456
rect 6070 496 6130 506
rect 6070 456 6080 496
rect 6120 456 6130 496
rect 6070 446 6130 456
rect 6172 496 6232 506
rect 6172 456 6182 496
rect 6222 456 6232 496
rect 6172 446 6232 456
rect 6268 496 6430 506
rect 6268 456 6278 496
rect 6318 456 6380 496
rect 6420 456 6430 496
rect 6268 446 6430 456
rect 6466 496 6526 506
rect 6466 456 6476 496
rect 6516 456 6526 496
rect 6466 446 6526 456
rect 6701 492 6761 546
rect 7026 544 7086 558
rect 7122 590 7182 604
rect 7122 558 7136 590
rect 7168 558 7182 590
rect 7122 544 7182 558
rect 7218 590 7278 604
rect 7218 558 7232 590
rect 7264 558 7278 590
rect 7218 544 7278 558
rect 7314 590 7374 604
rect 7314 558 7328 590
rect 7360 558 7374 590
rect 7314 544 7374 558
rect 6701 460 6715 492
rect 6747 460 6761 492
rect 6701 446 6761 460
rect 6874 496 6934 506
rect 6874 456 6884 496
rect 6924 456 6934 496
rect 6874 446 6934 456
rect 386 376 424 446
rect 182 346 214 356
rect 182 278 214 314
rect 182 210 214 246
rect 284 344 316 354
rect 284 276 316 312
rect 418 344 424 376
rect 386 266 424 344
rect 316 244 424 266
rect 284 234 424 244
rect 488 376 520 386
rect 1631 376 1669 446
rect 0 178 182 198
rect 488 198 520 344
rect 1325 344 1357 354
rect 1325 276 1357 312
rect 1529 344 1561 354
rect 1529 276 1561 312
rect 1357 244 1529 266
rect 1663 344 1669 376
rect 1631 266 1669 344
rect 1561 244 1669 266
rect 1325 234 1669 244
rect 1733 376 1765 386
rect 3053 376 3091 446
rect 1733 198 1765 344
rect 2747 344 2779 354
rect 2747 276 2779 312
rect 2951 344 2983 354
rect 2951 276 2983 312
rect 2779 244 2951 266
rect 3085 344 3091 376
rect 3053 266 3091 344
rect 2983 244 3091 266
rect 2747 234 3091 244
rect 3155 376 3187 386
rect 3155 198 3187 344
rect 3645 376 3677 386
rect 3645 198 3677 344
rect 3741 376 3779 446
rect 3741 344 3747 376
rect 5139 376 5171 386
rect 3741 266 3779 344
rect 3849 344 3881 354
rect 3849 276 3881 312
rect 3741 244 3849 266
rect 4245 344 4277 354
rect 4245 276 4277 312
rect 3881 244 4245 266
rect 4641 344 4673 354
rect 4641 276 4673 312
rect 4277 244 4641 266
rect 5037 344 5069 354
rect 5037 276 5069 312
rect 4673 244 5037 266
rect 3741 234 5069 244
rect 5139 198 5171 344
rect 5235 376 5273 446
rect 5235 344 5241 376
rect 6633 376 6665 386
rect 5235 266 5273 344
rect 5343 344 5375 354
rect 5343 276 5375 312
rect 5235 244 5343 266
rect 5739 344 5771 354
rect 5739 276 5771 312
rect 5375 244 5739 266
rect 6135 344 6167 354
rect 6135 276 6167 312
rect 5771 244 6135 266
rect 6531 344 6563 354
rect 6531 276 6563 312
rect 6167 244 6531 266
rect 5235 234 6563 244
rect 6633 198 6665 344
rect 6729 376 6767 446
rect 6729 344 6735 376
rect 6729 266 6767 344
rect 6837 344 6869 354
rect 6837 276 6869 312
rect 6729 244 6837 266
rect 6729 234 6869 244
rect 6939 346 6971 356
rect 6939 278 6971 314
rect 6939 210 6971 246
rect 214 178 6939 198
rect 6971 178 7392 198
rect 0 142 7392 178
rect 0 138 182 142
rect 214 138 1427 142
rect 182 100 214 110
rect 1459 138 2849 142
rect 1427 100 1459 110
rect 2881 138 4047 142
rect 2849 100 2881 110
rect 4079 138 4443 142
rect 4047 100 4079 110
rect 4475 138 4839 142
rect 4443 100 4475 110
rect 4871 138 5541 142
rect 4839 100 4871 110
rect 5573 138 5937 142
rect 5541 100 5573 110
rect 5969 138 6333 142
rect 5937 100 5969 110
rect 6365 138 6939 142
rect 6333 100 6365 110
rect 6971 138 7392 142
rect 6939 100 6971 110
rect 0 16 7392 44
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
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7392 16
rect 0 -44 7392 -16
<< via1 >>
rect 111 686 151 690
rect 111 654 115 686
rect 115 654 147 686
rect 147 654 151 686
rect 111 650 151 654
rect 1428 822 1468 862
rect 1341 686 1381 690
rect 1341 654 1345 686
rect 1345 654 1377 686
rect 1377 654 1381 686
rect 1341 650 1381 654
rect 2571 686 2611 690
rect 2571 654 2575 686
rect 2575 654 2607 686
rect 2607 654 2611 686
rect 2571 650 2611 654
rect 4650 740 4690 780
rect 4563 686 4603 690
rect 4563 654 4567 686
rect 4567 654 4599 686
rect 4599 654 4603 686
rect 4563 650 4603 654
rect 402 492 442 496
rect 402 460 406 492
rect 406 460 438 492
rect 438 460 442 492
rect 402 456 442 460
rect 5196 822 5236 862
rect 5031 686 5071 690
rect 5031 654 5035 686
rect 5035 654 5067 686
rect 5067 654 5071 686
rect 5031 650 5071 654
rect 6426 740 6466 780
rect 6261 686 6301 690
rect 6261 654 6265 686
rect 6265 654 6297 686
rect 6297 654 6301 686
rect 6261 650 6301 654
rect 1474 492 1514 496
rect 1474 460 1478 492
rect 1478 460 1510 492
rect 1510 460 1514 492
rect 1474 456 1514 460
rect 1647 492 1687 496
rect 1647 460 1651 492
rect 1651 460 1683 492
rect 1683 460 1687 492
rect 1647 456 1687 460
rect 2794 492 2834 496
rect 2794 460 2798 492
rect 2798 460 2830 492
rect 2830 460 2834 492
rect 2794 456 2834 460
rect 2896 492 2936 496
rect 2896 460 2900 492
rect 2900 460 2932 492
rect 2932 460 2936 492
rect 2896 456 2936 460
rect 3069 492 3109 496
rect 3069 460 3073 492
rect 3073 460 3105 492
rect 3105 460 3109 492
rect 3069 456 3109 460
rect 3723 492 3763 496
rect 3723 460 3727 492
rect 3727 460 3759 492
rect 3759 460 3763 492
rect 3723 456 3763 460
rect 3896 492 3936 496
rect 3896 460 3900 492
rect 3900 460 3932 492
rect 3932 460 3936 492
rect 3896 456 3936 460
rect 4190 492 4230 496
rect 4190 460 4194 492
rect 4194 460 4226 492
rect 4226 460 4230 492
rect 4190 456 4230 460
rect 4292 492 4332 496
rect 4292 460 4296 492
rect 4296 460 4328 492
rect 4328 460 4332 492
rect 4292 456 4332 460
rect 4388 492 4428 496
rect 4388 460 4392 492
rect 4392 460 4424 492
rect 4424 460 4428 492
rect 4388 456 4428 460
rect 4490 492 4530 496
rect 4490 460 4494 492
rect 4494 460 4526 492
rect 4526 460 4530 492
rect 4490 456 4530 460
rect 4586 492 4626 496
rect 4586 460 4590 492
rect 4590 460 4622 492
rect 4622 460 4626 492
rect 4586 456 4626 460
rect 4688 492 4728 496
rect 4688 460 4692 492
rect 4692 460 4724 492
rect 4724 460 4728 492
rect 4688 456 4728 460
rect 4886 492 4926 496
rect 4886 460 4890 492
rect 4890 460 4922 492
rect 4922 460 4926 492
rect 4886 456 4926 460
rect 4982 492 5022 496
rect 4982 460 4986 492
rect 4986 460 5018 492
rect 5018 460 5022 492
rect 4982 456 5022 460
rect 5390 492 5430 496
rect 5390 460 5394 492
rect 5394 460 5426 492
rect 5426 460 5430 492
rect 5390 456 5430 460
rect 5684 492 5724 496
rect 5684 460 5688 492
rect 5688 460 5720 492
rect 5720 460 5724 492
rect 5684 456 5724 460
rect 5786 492 5826 496
rect 5786 460 5790 492
rect 5790 460 5822 492
rect 5822 460 5826 492
rect 5786 456 5826 460
rect 5882 492 5922 496
rect 5882 460 5886 492
rect 5886 460 5918 492
rect 5918 460 5922 492
rect 5882 456 5922 460
rect 5984 492 6024 496
rect 5984 460 5988 492
rect 5988 460 6020 492
rect 6020 460 6024 492
rect 5984 456 6024 460
rect 6080 492 6120 496
rect 6080 460 6084 492
rect 6084 460 6116 492
rect 6116 460 6120 492
rect 6080 456 6120 460
rect 6182 492 6222 496
rect 6182 460 6186 492
rect 6186 460 6218 492
rect 6218 460 6222 492
rect 6182 456 6222 460
rect 6278 492 6318 496
rect 6278 460 6282 492
rect 6282 460 6314 492
rect 6314 460 6318 492
rect 6278 456 6318 460
rect 6380 492 6420 496
rect 6380 460 6384 492
rect 6384 460 6416 492
rect 6416 460 6420 492
rect 6380 456 6420 460
rect 6476 492 6516 496
rect 6476 460 6480 492
rect 6480 460 6512 492
rect 6512 460 6516 492
rect 6476 456 6516 460
rect 6884 492 6924 496
rect 6884 460 6888 492
rect 6888 460 6920 492
rect 6920 460 6924 492
rect 6884 456 6924 460
<< metal2 >>
rect 1419 822 1428 862
rect 1468 822 5196 862
rect 5236 822 5245 862
rect 4641 740 4650 780
rect 4690 740 6426 780
rect 6466 740 6475 780
rect 0 690 7392 698
rect 0 650 111 690
rect 151 650 1341 690
rect 1381 650 2571 690
rect 2611 650 4563 690
rect 4603 650 5031 690
rect 5071 650 6261 690
rect 6301 650 7392 690
rect 0 642 7392 650
rect 1465 547 2945 587
rect 3060 547 4239 587
rect 4283 547 4635 587
rect 4679 547 5931 587
rect 5975 547 6525 587
rect 402 496 442 505
rect 402 362 442 456
rect 1474 496 1514 547
rect 1474 362 1514 456
rect 1647 496 1687 505
rect 393 322 1523 362
rect 1647 280 1687 456
rect 2794 496 2834 505
rect 2794 362 2834 456
rect 2896 496 2936 547
rect 2896 447 2936 456
rect 3069 496 3109 547
rect 3069 447 3109 456
rect 3723 496 3763 505
rect 3723 362 3763 456
rect 3896 496 3936 547
rect 3896 447 3936 456
rect 4190 496 4230 547
rect 4190 447 4230 456
rect 4292 496 4332 547
rect 4292 447 4332 456
rect 4388 496 4428 505
rect 2785 322 3772 362
rect 4388 280 4428 456
rect 4490 496 4530 505
rect 4490 362 4530 456
rect 4586 496 4626 547
rect 4586 447 4626 456
rect 4688 496 4728 547
rect 4688 362 4728 456
rect 4886 496 4926 505
rect 4481 322 4737 362
rect 4886 280 4926 456
rect 4982 496 5022 547
rect 4982 447 5022 456
rect 5390 496 5430 505
rect 5390 362 5430 456
rect 5684 496 5724 505
rect 5684 362 5724 456
rect 5786 496 5826 505
rect 5786 362 5826 456
rect 5882 496 5922 547
rect 5882 447 5922 456
rect 5984 496 6024 547
rect 5984 447 6024 456
rect 6080 496 6120 505
rect 6080 362 6120 456
rect 6182 496 6222 547
rect 6182 447 6222 456
rect 6278 496 6318 505
rect 5381 322 5733 362
rect 5777 322 6129 362
rect 6278 280 6318 456
rect 6380 496 6420 505
rect 6380 362 6420 456
rect 6476 496 6516 547
rect 6476 447 6516 456
rect 6884 496 6924 505
rect 6884 362 6924 456
rect 6371 322 6933 362
rect 1638 240 4437 280
rect 4877 240 6327 280
<< labels >>
rlabel via1 3089 476 3089 476 0 Q
port 1 nsew signal output
rlabel polycont 4804 476 4804 476 0 CLK
port 2 nsew signal input
rlabel via1 5410 476 5410 476 0 D
port 3 nsew signal input
rlabel polycont 249 476 249 476 0 RESET_B
port 4 nsew signal input
rlabel nsubdiffcont 3696 1008 3696 1008 0 VDD
port 5 nsew power bidirectional
rlabel metal1 3696 168 3696 168 0 GND
port 6 nsew ground bidirectional
rlabel psubdiffcont 3696 0 3696 0 0 SUB
port 7 nsew ground bidirectional
rlabel metal2 3696 670 3696 670 0 VBP
port 8 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 7392 1008
string generated_by synth/skelvo.tcl from cells/csl_dffr_1.cdl
string LEFclass CORE
string LEFsite csl_site
string LEFsymmetry X Y
<< end >>
