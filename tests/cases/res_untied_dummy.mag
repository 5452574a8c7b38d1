magic
tech sky130A
magscale 1 2
timestamp 1797787583
<< checkpaint >>
rect -1414 -1414 2452 5418
<< psubdiff >>
rect -154 4146 1192 4158
rect -154 4112 -110 4146
rect -76 4112 -42 4146
rect -8 4112 26 4146
rect 60 4112 94 4146
rect 128 4112 162 4146
rect 196 4112 230 4146
rect 264 4112 298 4146
rect 332 4112 366 4146
rect 400 4112 434 4146
rect 468 4112 502 4146
rect 536 4112 570 4146
rect 604 4112 638 4146
rect 672 4112 706 4146
rect 740 4112 774 4146
rect 808 4112 842 4146
rect 876 4112 910 4146
rect 944 4112 978 4146
rect 1012 4112 1046 4146
rect 1080 4112 1114 4146
rect 1148 4112 1192 4146
rect -154 4100 1192 4112
rect -154 4059 -96 4100
rect -154 4025 -142 4059
rect -108 4025 -96 4059
rect -154 3991 -96 4025
rect 1134 4059 1192 4100
rect 1134 4025 1146 4059
rect 1180 4025 1192 4059
rect -154 3957 -142 3991
rect -108 3957 -96 3991
rect -154 3923 -96 3957
rect -154 3889 -142 3923
rect -108 3889 -96 3923
rect -154 3855 -96 3889
rect -154 3821 -142 3855
rect -108 3821 -96 3855
rect -154 3787 -96 3821
rect -154 3753 -142 3787
rect -108 3753 -96 3787
rect -154 3719 -96 3753
rect -154 3685 -142 3719
rect -108 3685 -96 3719
rect -154 3651 -96 3685
rect -154 3617 -142 3651
rect -108 3617 -96 3651
rect -154 3583 -96 3617
rect -154 3549 -142 3583
rect -108 3549 -96 3583
rect -154 3515 -96 3549
rect -154 3481 -142 3515
rect -108 3481 -96 3515
rect -154 3447 -96 3481
rect -154 3413 -142 3447
rect -108 3413 -96 3447
rect -154 3379 -96 3413
rect -154 3345 -142 3379
rect -108 3345 -96 3379
rect -154 3311 -96 3345
rect -154 3277 -142 3311
rect -108 3277 -96 3311
rect -154 3243 -96 3277
rect -154 3209 -142 3243
rect -108 3209 -96 3243
rect -154 3175 -96 3209
rect -154 3141 -142 3175
rect -108 3141 -96 3175
rect -154 3107 -96 3141
rect -154 3073 -142 3107
rect -108 3073 -96 3107
rect -154 3039 -96 3073
rect -154 3005 -142 3039
rect -108 3005 -96 3039
rect -154 2971 -96 3005
rect -154 2937 -142 2971
rect -108 2937 -96 2971
rect -154 2903 -96 2937
rect -154 2869 -142 2903
rect -108 2869 -96 2903
rect -154 2835 -96 2869
rect -154 2801 -142 2835
rect -108 2801 -96 2835
rect -154 2767 -96 2801
rect -154 2733 -142 2767
rect -108 2733 -96 2767
rect -154 2699 -96 2733
rect -154 2665 -142 2699
rect -108 2665 -96 2699
rect -154 2631 -96 2665
rect -154 2597 -142 2631
rect -108 2597 -96 2631
rect -154 2563 -96 2597
rect -154 2529 -142 2563
rect -108 2529 -96 2563
rect -154 2495 -96 2529
rect -154 2461 -142 2495
rect -108 2461 -96 2495
rect -154 2427 -96 2461
rect -154 2393 -142 2427
rect -108 2393 -96 2427
rect -154 2359 -96 2393
rect -154 2325 -142 2359
rect -108 2325 -96 2359
rect -154 2291 -96 2325
rect -154 2257 -142 2291
rect -108 2257 -96 2291
rect -154 2223 -96 2257
rect -154 2189 -142 2223
rect -108 2189 -96 2223
rect -154 2155 -96 2189
rect -154 2121 -142 2155
rect -108 2121 -96 2155
rect -154 2087 -96 2121
rect -154 2053 -142 2087
rect -108 2053 -96 2087
rect -154 2019 -96 2053
rect -154 1985 -142 2019
rect -108 1985 -96 2019
rect -154 1951 -96 1985
rect -154 1917 -142 1951
rect -108 1917 -96 1951
rect -154 1883 -96 1917
rect -154 1849 -142 1883
rect -108 1849 -96 1883
rect -154 1815 -96 1849
rect -154 1781 -142 1815
rect -108 1781 -96 1815
rect -154 1747 -96 1781
rect -154 1713 -142 1747
rect -108 1713 -96 1747
rect -154 1679 -96 1713
rect -154 1645 -142 1679
rect -108 1645 -96 1679
rect -154 1611 -96 1645
rect -154 1577 -142 1611
rect -108 1577 -96 1611
rect -154 1543 -96 1577
rect -154 1509 -142 1543
rect -108 1509 -96 1543
rect -154 1475 -96 1509
rect -154 1441 -142 1475
rect -108 1441 -96 1475
rect -154 1407 -96 1441
rect -154 1373 -142 1407
rect -108 1373 -96 1407
rect -154 1339 -96 1373
rect -154 1305 -142 1339
rect -108 1305 -96 1339
rect -154 1271 -96 1305
rect -154 1237 -142 1271
rect -108 1237 -96 1271
rect -154 1203 -96 1237
rect -154 1169 -142 1203
rect -108 1169 -96 1203
rect -154 1135 -96 1169
rect -154 1101 -142 1135
rect -108 1101 -96 1135
rect -154 1067 -96 1101
rect -154 1033 -142 1067
rect -108 1033 -96 1067
rect -154 999 -96 1033
rect -154 965 -142 999
rect -108 965 -96 999
rect -154 931 -96 965
rect -154 897 -142 931
rect -108 897 -96 931
rect -154 863 -96 897
rect -154 829 -142 863
rect -108 829 -96 863
rect -154 795 -96 829
rect -154 761 -142 795
rect -108 761 -96 795
rect -154 727 -96 761
rect -154 693 -142 727
rect -108 693 -96 727
rect -154 659 -96 693
rect -154 625 -142 659
rect -108 625 -96 659
rect -154 591 -96 625
rect -154 557 -142 591
rect -108 557 -96 591
rect -154 523 -96 557
rect -154 489 -142 523
rect -108 489 -96 523
rect -154 455 -96 489
rect -154 421 -142 455
rect -108 421 -96 455
rect -154 387 -96 421
rect -154 353 -142 387
rect -108 353 -96 387
rect -154 319 -96 353
rect -154 285 -142 319
rect -108 285 -96 319
rect -154 251 -96 285
rect -154 217 -142 251
rect -108 217 -96 251
rect -154 183 -96 217
rect -154 149 -142 183
rect -108 149 -96 183
rect -154 115 -96 149
rect -154 81 -142 115
rect -108 81 -96 115
rect -154 47 -96 81
rect -154 13 -142 47
rect -108 13 -96 47
rect -154 -21 -96 13
rect 1134 3991 1192 4025
rect 1134 3957 1146 3991
rect 1180 3957 1192 3991
rect 1134 3923 1192 3957
rect 1134 3889 1146 3923
rect 1180 3889 1192 3923
rect 1134 3855 1192 3889
rect 1134 3821 1146 3855
rect 1180 3821 1192 3855
rect 1134 3787 1192 3821
rect 1134 3753 1146 3787
rect 1180 3753 1192 3787
rect 1134 3719 1192 3753
rect 1134 3685 1146 3719
rect 1180 3685 1192 3719
rect 1134 3651 1192 3685
rect 1134 3617 1146 3651
rect 1180 3617 1192 3651
rect 1134 3583 1192 3617
rect 1134 3549 1146 3583
rect 1180 3549 1192 3583
rect 1134 3515 1192 3549
rect 1134 3481 1146 3515
rect 1180 3481 1192 3515
rect 1134 3447 1192 3481
rect 1134 3413 1146 3447
rect 1180 3413 1192 3447
rect 1134 3379 1192 3413
rect 1134 3345 1146 3379
rect 1180 3345 1192 3379
rect 1134 3311 1192 3345
rect 1134 3277 1146 3311
rect 1180 3277 1192 3311
rect 1134 3243 1192 3277
rect 1134 3209 1146 3243
rect 1180 3209 1192 3243
rect 1134 3175 1192 3209
rect 1134 3141 1146 3175
rect 1180 3141 1192 3175
rect 1134 3107 1192 3141
rect 1134 3073 1146 3107
rect 1180 3073 1192 3107
rect 1134 3039 1192 3073
rect 1134 3005 1146 3039
rect 1180 3005 1192 3039
rect 1134 2971 1192 3005
rect 1134 2937 1146 2971
rect 1180 2937 1192 2971
rect 1134 2903 1192 2937
rect 1134 2869 1146 2903
rect 1180 2869 1192 2903
rect 1134 2835 1192 2869
rect 1134 2801 1146 2835
rect 1180 2801 1192 2835
rect 1134 2767 1192 2801
rect 1134 2733 1146 2767
rect 1180 2733 1192 2767
rect 1134 2699 1192 2733
rect 1134 2665 1146 2699
rect 1180 2665 1192 2699
rect 1134 2631 1192 2665
rect 1134 2597 1146 2631
rect 1180 2597 1192 2631
rect 1134 2563 1192 2597
rect 1134 2529 1146 2563
rect 1180 2529 1192 2563
rect 1134 2495 1192 2529
rect 1134 2461 1146 2495
rect 1180 2461 1192 2495
rect 1134 2427 1192 2461
rect 1134 2393 1146 2427
rect 1180 2393 1192 2427
rect 1134 2359 1192 2393
rect 1134 2325 1146 2359
rect 1180 2325 1192 2359
rect 1134 2291 1192 2325
rect 1134 2257 1146 2291
rect 1180 2257 1192 2291
rect 1134 2223 1192 2257
rect 1134 2189 1146 2223
rect 1180 2189 1192 2223
rect 1134 2155 1192 2189
rect 1134 2121 1146 2155
rect 1180 2121 1192 2155
rect 1134 2087 1192 2121
rect 1134 2053 1146 2087
rect 1180 2053 1192 2087
rect 1134 2019 1192 2053
rect 1134 1985 1146 2019
rect 1180 1985 1192 2019
rect 1134 1951 1192 1985
rect 1134 1917 1146 1951
rect 1180 1917 1192 1951
rect 1134 1883 1192 1917
rect 1134 1849 1146 1883
rect 1180 1849 1192 1883
rect 1134 1815 1192 1849
rect 1134 1781 1146 1815
rect 1180 1781 1192 1815
rect 1134 1747 1192 1781
rect 1134 1713 1146 1747
rect 1180 1713 1192 1747
rect 1134 1679 1192 1713
rect 1134 1645 1146 1679
rect 1180 1645 1192 1679
rect 1134 1611 1192 1645
rect 1134 1577 1146 1611
rect 1180 1577 1192 1611
rect 1134 1543 1192 1577
rect 1134 1509 1146 1543
rect 1180 1509 1192 1543
rect 1134 1475 1192 1509
rect 1134 1441 1146 1475
rect 1180 1441 1192 1475
rect 1134 1407 1192 1441
rect 1134 1373 1146 1407
rect 1180 1373 1192 1407
rect 1134 1339 1192 1373
rect 1134 1305 1146 1339
rect 1180 1305 1192 1339
rect 1134 1271 1192 1305
rect 1134 1237 1146 1271
rect 1180 1237 1192 1271
rect 1134 1203 1192 1237
rect 1134 1169 1146 1203
rect 1180 1169 1192 1203
rect 1134 1135 1192 1169
rect 1134 1101 1146 1135
rect 1180 1101 1192 1135
rect 1134 1067 1192 1101
rect 1134 1033 1146 1067
rect 1180 1033 1192 1067
rect 1134 999 1192 1033
rect 1134 965 1146 999
rect 1180 965 1192 999
rect 1134 931 1192 965
rect 1134 897 1146 931
rect 1180 897 1192 931
rect 1134 863 1192 897
rect 1134 829 1146 863
rect 1180 829 1192 863
rect 1134 795 1192 829
rect 1134 761 1146 795
rect 1180 761 1192 795
rect 1134 727 1192 761
rect 1134 693 1146 727
rect 1180 693 1192 727
rect 1134 659 1192 693
rect 1134 625 1146 659
rect 1180 625 1192 659
rect 1134 591 1192 625
rect 1134 557 1146 591
rect 1180 557 1192 591
rect 1134 523 1192 557
rect 1134 489 1146 523
rect 1180 489 1192 523
rect 1134 455 1192 489
rect 1134 421 1146 455
rect 1180 421 1192 455
rect 1134 387 1192 421
rect 1134 353 1146 387
rect 1180 353 1192 387
rect 1134 319 1192 353
rect 1134 285 1146 319
rect 1180 285 1192 319
rect 1134 251 1192 285
rect 1134 217 1146 251
rect 1180 217 1192 251
rect 1134 183 1192 217
rect 1134 149 1146 183
rect 1180 149 1192 183
rect 1134 115 1192 149
rect 1134 81 1146 115
rect 1180 81 1192 115
rect 1134 47 1192 81
rect 1134 13 1146 47
rect 1180 13 1192 47
rect -154 -55 -142 -21
rect -108 -55 -96 -21
rect -154 -96 -96 -55
rect 1134 -21 1192 13
rect 1134 -55 1146 -21
rect 1180 -55 1192 -21
rect 1134 -96 1192 -55
rect -154 -108 1192 -96
rect -154 -142 -110 -108
rect -76 -142 -42 -108
rect -8 -142 26 -108
rect 60 -142 94 -108
rect 128 -142 162 -108
rect 196 -142 230 -108
rect 264 -142 298 -108
rect 332 -142 366 -108
rect 400 -142 434 -108
rect 468 -142 502 -108
rect 536 -142 570 -108
rect 604 -142 638 -108
rect 672 -142 706 -108
rect 740 -142 774 -108
rect 808 -142 842 -108
rect 876 -142 910 -108
rect 944 -142 978 -108
rect 1012 -142 1046 -108
rect 1080 -142 1114 -108
rect 1148 -142 1192 -108
rect -154 -154 1192 -142
<< psubdiffcont >>
rect -110 4112 -76 4146
rect -42 4112 -8 4146
rect 26 4112 60 4146
rect 94 4112 128 4146
rect 162 4112 196 4146
rect 230 4112 264 4146
rect 298 4112 332 4146
rect 366 4112 400 4146
rect 434 4112 468 4146
rect 502 4112 536 4146
rect 570 4112 604 4146
rect 638 4112 672 4146
rect 706 4112 740 4146
rect 774 4112 808 4146
rect 842 4112 876 4146
rect 910 4112 944 4146
rect 978 4112 1012 4146
rect 1046 4112 1080 4146
rect 1114 4112 1148 4146
rect -142 4025 -108 4059
rect 1146 4025 1180 4059
rect -142 3957 -108 3991
rect -142 3889 -108 3923
rect -142 3821 -108 3855
rect -142 3753 -108 3787
rect -142 3685 -108 3719
rect -142 3617 -108 3651
rect -142 3549 -108 3583
rect -142 3481 -108 3515
rect -142 3413 -108 3447
rect -142 3345 -108 3379
rect -142 3277 -108 3311
rect -142 3209 -108 3243
rect -142 3141 -108 3175
rect -142 3073 -108 3107
rect -142 3005 -108 3039
rect -142 2937 -108 2971
rect -142 2869 -108 2903
rect -142 2801 -108 2835
rect -142 2733 -108 2767
rect -142 2665 -108 2699
rect -142 2597 -108 2631
rect -142 2529 -108 2563
rect -142 2461 -108 2495
rect -142 2393 -108 2427
rect -142 2325 -108 2359
rect -142 2257 -108 2291
rect -142 2189 -108 2223
rect -142 2121 -108 2155
rect -142 2053 -108 2087
rect -142 1985 -108 2019
rect -142 1917 -108 1951
rect -142 1849 -108 1883
rect -142 1781 -108 1815
rect -142 1713 -108 1747
rect -142 1645 -108 1679
rect -142 1577 -108 1611
rect -142 1509 -108 1543
rect -142 1441 -108 1475
rect -142 1373 -108 1407
rect -142 1305 -108 1339
rect -142 1237 -108 1271
rect -142 1169 -108 1203
rect -142 1101 -108 1135
rect -142 1033 -108 1067
rect -142 965 -108 999
rect -142 897 -108 931
rect -142 829 -108 863
rect -142 761 -108 795
rect -142 693 -108 727
rect -142 625 -108 659
rect -142 557 -108 591
rect -142 489 -108 523
rect -142 421 -108 455
rect -142 353 -108 387
rect -142 285 -108 319
rect -142 217 -108 251
rect -142 149 -108 183
rect -142 81 -108 115
rect -142 13 -108 47
rect 1146 3957 1180 3991
rect 1146 3889 1180 3923
rect 1146 3821 1180 3855
rect 1146 3753 1180 3787
rect 1146 3685 1180 3719
rect 1146 3617 1180 3651
rect 1146 3549 1180 3583
rect 1146 3481 1180 3515
rect 1146 3413 1180 3447
rect 1146 3345 1180 3379
rect 1146 3277 1180 3311
rect 1146 3209 1180 3243
rect 1146 3141 1180 3175
rect 1146 3073 1180 3107
rect 1146 3005 1180 3039
rect 1146 2937 1180 2971
rect 1146 2869 1180 2903
rect 1146 2801 1180 2835
rect 1146 2733 1180 2767
rect 1146 2665 1180 2699
rect 1146 2597 1180 2631
rect 1146 2529 1180 2563
rect 1146 2461 1180 2495
rect 1146 2393 1180 2427
rect 1146 2325 1180 2359
rect 1146 2257 1180 2291
rect 1146 2189 1180 2223
rect 1146 2121 1180 2155
rect 1146 2053 1180 2087
rect 1146 1985 1180 2019
rect 1146 1917 1180 1951
rect 1146 1849 1180 1883
rect 1146 1781 1180 1815
rect 1146 1713 1180 1747
rect 1146 1645 1180 1679
rect 1146 1577 1180 1611
rect 1146 1509 1180 1543
rect 1146 1441 1180 1475
rect 1146 1373 1180 1407
rect 1146 1305 1180 1339
rect 1146 1237 1180 1271
rect 1146 1169 1180 1203
rect 1146 1101 1180 1135
rect 1146 1033 1180 1067
rect 1146 965 1180 999
rect 1146 897 1180 931
rect 1146 829 1180 863
rect 1146 761 1180 795
rect 1146 693 1180 727
rect 1146 625 1180 659
rect 1146 557 1180 591
rect 1146 489 1180 523
rect 1146 421 1180 455
rect 1146 353 1180 387
rect 1146 285 1180 319
rect 1146 217 1180 251
rect 1146 149 1180 183
rect 1146 81 1180 115
rect 1146 13 1180 47
rect -142 -55 -108 -21
rect 1146 -55 1180 -21
rect -110 -142 -76 -108
rect -42 -142 -8 -108
rect 26 -142 60 -108
rect 94 -142 128 -108
rect 162 -142 196 -108
rect 230 -142 264 -108
rect 298 -142 332 -108
rect 366 -142 400 -108
rect 434 -142 468 -108
rect 502 -142 536 -108
rect 570 -142 604 -108
rect 638 -142 672 -108
rect 706 -142 740 -108
rect 774 -142 808 -108
rect 842 -142 876 -108
rect 910 -142 944 -108
rect 978 -142 1012 -108
rect 1046 -142 1080 -108
rect 1114 -142 1148 -108
<< xpolycontact >>
rect 0 3572 138 4004
rect 0 0 138 432
rect 180 3572 318 4004
rect 180 0 318 432
rect 360 3572 498 4004
rect 360 0 498 432
rect 540 3572 678 4004
rect 540 0 678 432
rect 720 3572 858 4004
rect 720 0 858 432
rect 900 3572 1038 4004
rect 900 0 1038 432
<< ppolyres >>
rect 0 432 138 3572
rect 180 432 318 3572
rect 360 432 498 3572
rect 540 432 678 3572
rect 720 432 858 3572
rect 900 432 1038 3572
<< locali >>
rect -154 4146 1192 4158
rect -154 4112 -110 4146
rect -76 4112 -42 4146
rect -4 4112 26 4146
rect 68 4112 94 4146
rect 140 4112 162 4146
rect 212 4112 230 4146
rect 284 4112 298 4146
rect 356 4112 366 4146
rect 428 4112 434 4146
rect 500 4112 502 4146
rect 536 4112 538 4146
rect 604 4112 610 4146
rect 672 4112 682 4146
rect 740 4112 754 4146
rect 808 4112 826 4146
rect 876 4112 898 4146
rect 944 4112 970 4146
rect 1012 4112 1042 4146
rect 1080 4112 1114 4146
rect 1148 4112 1192 4146
rect -154 4100 1192 4112
rect -154 4071 -96 4100
rect -154 4025 -142 4071
rect -108 4025 -96 4071
rect -154 4004 -96 4025
rect 1134 4071 1192 4100
rect 1134 4025 1146 4071
rect 1180 4025 1192 4071
rect 1134 4004 1192 4025
rect -154 3999 0 4004
rect -154 3957 -142 3999
rect -108 3957 0 3999
rect -154 3927 0 3957
rect -154 3889 -142 3927
rect -108 3889 0 3927
rect -154 3855 0 3889
rect -154 3821 -142 3855
rect -108 3821 0 3855
rect -154 3787 0 3821
rect -154 3749 -142 3787
rect -108 3749 0 3787
rect -154 3719 0 3749
rect -154 3677 -142 3719
rect -108 3677 0 3719
rect -154 3651 0 3677
rect -154 3605 -142 3651
rect -108 3605 0 3651
rect -154 3583 0 3605
rect -154 3533 -142 3583
rect -108 3572 0 3583
rect 318 3572 360 4004
rect 678 3572 720 4004
rect 1038 3999 1192 4004
rect 1038 3957 1146 3999
rect 1180 3957 1192 3999
rect 1038 3927 1192 3957
rect 1038 3889 1146 3927
rect 1180 3889 1192 3927
rect 1038 3855 1192 3889
rect 1038 3821 1146 3855
rect 1180 3821 1192 3855
rect 1038 3787 1192 3821
rect 1038 3749 1146 3787
rect 1180 3749 1192 3787
rect 1038 3719 1192 3749
rect 1038 3677 1146 3719
rect 1180 3677 1192 3719
rect 1038 3651 1192 3677
rect 1038 3605 1146 3651
rect 1180 3605 1192 3651
rect 1038 3583 1192 3605
rect 1038 3572 1146 3583
rect -108 3533 -96 3572
rect -154 3515 -96 3533
rect -154 3461 -142 3515
rect -108 3461 -96 3515
rect -154 3447 -96 3461
rect -154 3389 -142 3447
rect -108 3389 -96 3447
rect -154 3379 -96 3389
rect -154 3317 -142 3379
rect -108 3317 -96 3379
rect -154 3311 -96 3317
rect -154 3245 -142 3311
rect -108 3245 -96 3311
rect -154 3243 -96 3245
rect -154 3209 -142 3243
rect -108 3209 -96 3243
rect -154 3207 -96 3209
rect -154 3141 -142 3207
rect -108 3141 -96 3207
rect -154 3135 -96 3141
rect -154 3073 -142 3135
rect -108 3073 -96 3135
rect -154 3063 -96 3073
rect -154 3005 -142 3063
rect -108 3005 -96 3063
rect -154 2991 -96 3005
rect -154 2937 -142 2991
rect -108 2937 -96 2991
rect -154 2919 -96 2937
rect -154 2869 -142 2919
rect -108 2869 -96 2919
rect -154 2847 -96 2869
rect -154 2801 -142 2847
rect -108 2801 -96 2847
rect -154 2775 -96 2801
rect -154 2733 -142 2775
rect -108 2733 -96 2775
rect -154 2703 -96 2733
rect -154 2665 -142 2703
rect -108 2665 -96 2703
rect -154 2631 -96 2665
rect -154 2597 -142 2631
rect -108 2597 -96 2631
rect -154 2563 -96 2597
rect -154 2525 -142 2563
rect -108 2525 -96 2563
rect -154 2495 -96 2525
rect -154 2453 -142 2495
rect -108 2453 -96 2495
rect -154 2427 -96 2453
rect -154 2381 -142 2427
rect -108 2381 -96 2427
rect -154 2359 -96 2381
rect -154 2309 -142 2359
rect -108 2309 -96 2359
rect -154 2291 -96 2309
rect -154 2237 -142 2291
rect -108 2237 -96 2291
rect -154 2223 -96 2237
rect -154 2165 -142 2223
rect -108 2165 -96 2223
rect -154 2155 -96 2165
rect -154 2093 -142 2155
rect -108 2093 -96 2155
rect -154 2087 -96 2093
rect -154 2021 -142 2087
rect -108 2021 -96 2087
rect -154 2019 -96 2021
rect -154 1985 -142 2019
rect -108 1985 -96 2019
rect -154 1983 -96 1985
rect -154 1917 -142 1983
rect -108 1917 -96 1983
rect -154 1911 -96 1917
rect -154 1849 -142 1911
rect -108 1849 -96 1911
rect -154 1839 -96 1849
rect -154 1781 -142 1839
rect -108 1781 -96 1839
rect -154 1767 -96 1781
rect -154 1713 -142 1767
rect -108 1713 -96 1767
rect -154 1695 -96 1713
rect -154 1645 -142 1695
rect -108 1645 -96 1695
rect -154 1623 -96 1645
rect -154 1577 -142 1623
rect -108 1577 -96 1623
rect -154 1551 -96 1577
rect -154 1509 -142 1551
rect -108 1509 -96 1551
rect -154 1479 -96 1509
rect -154 1441 -142 1479
rect -108 1441 -96 1479
rect -154 1407 -96 1441
rect -154 1373 -142 1407
rect -108 1373 -96 1407
rect -154 1339 -96 1373
rect -154 1301 -142 1339
rect -108 1301 -96 1339
rect -154 1271 -96 1301
rect -154 1229 -142 1271
rect -108 1229 -96 1271
rect -154 1203 -96 1229
rect -154 1157 -142 1203
rect -108 1157 -96 1203
rect -154 1135 -96 1157
rect -154 1085 -142 1135
rect -108 1085 -96 1135
rect -154 1067 -96 1085
rect -154 1013 -142 1067
rect -108 1013 -96 1067
rect -154 999 -96 1013
rect -154 941 -142 999
rect -108 941 -96 999
rect -154 931 -96 941
rect -154 869 -142 931
rect -108 869 -96 931
rect -154 863 -96 869
rect -154 797 -142 863
rect -108 797 -96 863
rect -154 795 -96 797
rect -154 761 -142 795
rect -108 761 -96 795
rect -154 759 -96 761
rect -154 693 -142 759
rect -108 693 -96 759
rect -154 687 -96 693
rect -154 625 -142 687
rect -108 625 -96 687
rect -154 615 -96 625
rect -154 557 -142 615
rect -108 557 -96 615
rect -154 543 -96 557
rect -154 489 -142 543
rect -108 489 -96 543
rect -154 471 -96 489
rect -154 421 -142 471
rect -108 432 -96 471
rect 1134 3533 1146 3572
rect 1180 3533 1192 3583
rect 1134 3515 1192 3533
rect 1134 3461 1146 3515
rect 1180 3461 1192 3515
rect 1134 3447 1192 3461
rect 1134 3389 1146 3447
rect 1180 3389 1192 3447
rect 1134 3379 1192 3389
rect 1134 3317 1146 3379
rect 1180 3317 1192 3379
rect 1134 3311 1192 3317
rect 1134 3245 1146 3311
rect 1180 3245 1192 3311
rect 1134 3243 1192 3245
rect 1134 3209 1146 3243
rect 1180 3209 1192 3243
rect 1134 3207 1192 3209
rect 1134 3141 1146 3207
rect 1180 3141 1192 3207
rect 1134 3135 1192 3141
rect 1134 3073 1146 3135
rect 1180 3073 1192 3135
rect 1134 3063 1192 3073
rect 1134 3005 1146 3063
rect 1180 3005 1192 3063
rect 1134 2991 1192 3005
rect 1134 2937 1146 2991
rect 1180 2937 1192 2991
rect 1134 2919 1192 2937
rect 1134 2869 1146 2919
rect 1180 2869 1192 2919
rect 1134 2847 1192 2869
rect 1134 2801 1146 2847
rect 1180 2801 1192 2847
rect 1134 2775 1192 2801
rect 1134 2733 1146 2775
rect 1180 2733 1192 2775
rect 1134 2703 1192 2733
rect 1134 2665 1146 2703
rect 1180 2665 1192 2703
rect 1134 2631 1192 2665
rect 1134 2597 1146 2631
rect 1180 2597 1192 2631
rect 1134 2563 1192 2597
rect 1134 2525 1146 2563
rect 1180 2525 1192 2563
rect 1134 2495 1192 2525
rect 1134 2453 1146 2495
rect 1180 2453 1192 2495
rect 1134 2427 1192 2453
rect 1134 2381 1146 2427
rect 1180 2381 1192 2427
rect 1134 2359 1192 2381
rect 1134 2309 1146 2359
rect 1180 2309 1192 2359
rect 1134 2291 1192 2309
rect 1134 2237 1146 2291
rect 1180 2237 1192 2291
rect 1134 2223 1192 2237
rect 1134 2165 1146 2223
rect 1180 2165 1192 2223
rect 1134 2155 1192 2165
rect 1134 2093 1146 2155
rect 1180 2093 1192 2155
rect 1134 2087 1192 2093
rect 1134 2021 1146 2087
rect 1180 2021 1192 2087
rect 1134 2019 1192 2021
rect 1134 1985 1146 2019
rect 1180 1985 1192 2019
rect 1134 1983 1192 1985
rect 1134 1917 1146 1983
rect 1180 1917 1192 1983
rect 1134 1911 1192 1917
rect 1134 1849 1146 1911
rect 1180 1849 1192 1911
rect 1134 1839 1192 1849
rect 1134 1781 1146 1839
rect 1180 1781 1192 1839
rect 1134 1767 1192 1781
rect 1134 1713 1146 1767
rect 1180 1713 1192 1767
rect 1134 1695 1192 1713
rect 1134 1645 1146 1695
rect 1180 1645 1192 1695
rect 1134 1623 1192 1645
rect 1134 1577 1146 1623
rect 1180 1577 1192 1623
rect 1134 1551 1192 1577
rect 1134 1509 1146 1551
rect 1180 1509 1192 1551
rect 1134 1479 1192 1509
rect 1134 1441 1146 1479
rect 1180 1441 1192 1479
rect 1134 1407 1192 1441
rect 1134 1373 1146 1407
rect 1180 1373 1192 1407
rect 1134 1339 1192 1373
rect 1134 1301 1146 1339
rect 1180 1301 1192 1339
rect 1134 1271 1192 1301
rect 1134 1229 1146 1271
rect 1180 1229 1192 1271
rect 1134 1203 1192 1229
rect 1134 1157 1146 1203
rect 1180 1157 1192 1203
rect 1134 1135 1192 1157
rect 1134 1085 1146 1135
rect 1180 1085 1192 1135
rect 1134 1067 1192 1085
rect 1134 1013 1146 1067
rect 1180 1013 1192 1067
rect 1134 999 1192 1013
rect 1134 941 1146 999
rect 1180 941 1192 999
rect 1134 931 1192 941
rect 1134 869 1146 931
rect 1180 869 1192 931
rect 1134 863 1192 869
rect 1134 797 1146 863
rect 1180 797 1192 863
rect 1134 795 1192 797
rect 1134 761 1146 795
rect 1180 761 1192 795
rect 1134 759 1192 761
rect 1134 693 1146 759
rect 1180 693 1192 759
rect 1134 687 1192 693
rect 1134 625 1146 687
rect 1180 625 1192 687
rect 1134 615 1192 625
rect 1134 557 1146 615
rect 1180 557 1192 615
rect 1134 543 1192 557
rect 1134 489 1146 543
rect 1180 489 1192 543
rect 1134 471 1192 489
rect 1134 432 1146 471
rect -108 421 -60 432
rect -154 399 -60 421
rect -154 353 -142 399
rect -108 353 -60 399
rect -154 327 -60 353
rect -154 285 -142 327
rect -108 285 -60 327
rect -154 255 -60 285
rect -154 217 -142 255
rect -108 217 -60 255
rect -154 183 -60 217
rect -154 149 -142 183
rect -108 149 -60 183
rect -154 115 -60 149
rect -154 77 -142 115
rect -108 77 -60 115
rect -154 47 -60 77
rect -154 5 -142 47
rect -108 5 -60 47
rect -154 0 -60 5
rect -20 0 0 432
rect 498 0 540 432
rect 1038 421 1146 432
rect 1180 421 1192 471
rect 1038 399 1192 421
rect 1038 353 1146 399
rect 1180 353 1192 399
rect 1038 327 1192 353
rect 1038 285 1146 327
rect 1180 285 1192 327
rect 1038 255 1192 285
rect 1038 217 1146 255
rect 1180 217 1192 255
rect 1038 183 1192 217
rect 1038 149 1146 183
rect 1180 149 1192 183
rect 1038 115 1192 149
rect 1038 77 1146 115
rect 1180 77 1192 115
rect 1038 47 1192 77
rect 1038 5 1146 47
rect 1180 5 1192 47
rect 1038 0 1192 5
rect -154 -21 -96 0
rect -154 -67 -142 -21
rect -108 -67 -96 -21
rect 1134 -21 1192 0
rect -154 -96 -96 -67
rect 1134 -67 1146 -21
rect 1180 -67 1192 -21
rect 1134 -96 1192 -67
rect -154 -108 1192 -96
rect -154 -142 -110 -108
rect -76 -142 -42 -108
rect -4 -142 26 -108
rect 68 -142 94 -108
rect 140 -142 162 -108
rect 212 -142 230 -108
rect 284 -142 298 -108
rect 356 -142 366 -108
rect 428 -142 434 -108
rect 500 -142 502 -108
rect 536 -142 538 -108
rect 604 -142 610 -108
rect 672 -142 682 -108
rect 740 -142 754 -108
rect 808 -142 826 -108
rect 876 -142 898 -108
rect 944 -142 970 -108
rect 1012 -142 1042 -108
rect 1080 -142 1114 -108
rect 1148 -142 1192 -108
rect -154 -154 1192 -142
<< viali >>
rect -110 4112 -76 4146
rect -38 4112 -8 4146
rect -8 4112 -4 4146
rect 34 4112 60 4146
rect 60 4112 68 4146
rect 106 4112 128 4146
rect 128 4112 140 4146
rect 178 4112 196 4146
rect 196 4112 212 4146
rect 250 4112 264 4146
rect 264 4112 284 4146
rect 322 4112 332 4146
rect 332 4112 356 4146
rect 394 4112 400 4146
rect 400 4112 428 4146
rect 466 4112 468 4146
rect 468 4112 500 4146
rect 538 4112 570 4146
rect 570 4112 572 4146
rect 610 4112 638 4146
rect 638 4112 644 4146
rect 682 4112 706 4146
rect 706 4112 716 4146
rect 754 4112 774 4146
rect 774 4112 788 4146
rect 826 4112 842 4146
rect 842 4112 860 4146
rect 898 4112 910 4146
rect 910 4112 932 4146
rect 970 4112 978 4146
rect 978 4112 1004 4146
rect 1042 4112 1046 4146
rect 1046 4112 1076 4146
rect 1114 4112 1148 4146
rect -142 4059 -108 4071
rect -142 4037 -108 4059
rect 1146 4059 1180 4071
rect 1146 4037 1180 4059
rect -142 3991 -108 3999
rect -142 3965 -108 3991
rect -142 3923 -108 3927
rect -142 3893 -108 3923
rect -142 3821 -108 3855
rect -142 3753 -108 3783
rect -142 3749 -108 3753
rect -142 3685 -108 3711
rect -142 3677 -108 3685
rect -142 3617 -108 3639
rect -142 3605 -108 3617
rect 1146 3991 1180 3999
rect 1146 3965 1180 3991
rect 1146 3923 1180 3927
rect 1146 3893 1180 3923
rect 1146 3821 1180 3855
rect 1146 3753 1180 3783
rect 1146 3749 1180 3753
rect 1146 3685 1180 3711
rect 1146 3677 1180 3685
rect 1146 3617 1180 3639
rect 1146 3605 1180 3617
rect -142 3549 -108 3567
rect -142 3533 -108 3549
rect -142 3481 -108 3495
rect -142 3461 -108 3481
rect -142 3413 -108 3423
rect -142 3389 -108 3413
rect -142 3345 -108 3351
rect -142 3317 -108 3345
rect -142 3277 -108 3279
rect -142 3245 -108 3277
rect -142 3175 -108 3207
rect -142 3173 -108 3175
rect -142 3107 -108 3135
rect -142 3101 -108 3107
rect -142 3039 -108 3063
rect -142 3029 -108 3039
rect -142 2971 -108 2991
rect -142 2957 -108 2971
rect -142 2903 -108 2919
rect -142 2885 -108 2903
rect -142 2835 -108 2847
rect -142 2813 -108 2835
rect -142 2767 -108 2775
rect -142 2741 -108 2767
rect -142 2699 -108 2703
rect -142 2669 -108 2699
rect -142 2597 -108 2631
rect -142 2529 -108 2559
rect -142 2525 -108 2529
rect -142 2461 -108 2487
rect -142 2453 -108 2461
rect -142 2393 -108 2415
rect -142 2381 -108 2393
rect -142 2325 -108 2343
rect -142 2309 -108 2325
rect -142 2257 -108 2271
rect -142 2237 -108 2257
rect -142 2189 -108 2199
rect -142 2165 -108 2189
rect -142 2121 -108 2127
rect -142 2093 -108 2121
rect -142 2053 -108 2055
rect -142 2021 -108 2053
rect -142 1951 -108 1983
rect -142 1949 -108 1951
rect -142 1883 -108 1911
rect -142 1877 -108 1883
rect -142 1815 -108 1839
rect -142 1805 -108 1815
rect -142 1747 -108 1767
rect -142 1733 -108 1747
rect -142 1679 -108 1695
rect -142 1661 -108 1679
rect -142 1611 -108 1623
rect -142 1589 -108 1611
rect -142 1543 -108 1551
rect -142 1517 -108 1543
rect -142 1475 -108 1479
rect -142 1445 -108 1475
rect -142 1373 -108 1407
rect -142 1305 -108 1335
rect -142 1301 -108 1305
rect -142 1237 -108 1263
rect -142 1229 -108 1237
rect -142 1169 -108 1191
rect -142 1157 -108 1169
rect -142 1101 -108 1119
rect -142 1085 -108 1101
rect -142 1033 -108 1047
rect -142 1013 -108 1033
rect -142 965 -108 975
rect -142 941 -108 965
rect -142 897 -108 903
rect -142 869 -108 897
rect -142 829 -108 831
rect -142 797 -108 829
rect -142 727 -108 759
rect -142 725 -108 727
rect -142 659 -108 687
rect -142 653 -108 659
rect -142 591 -108 615
rect -142 581 -108 591
rect -142 523 -108 543
rect -142 509 -108 523
rect -142 455 -108 471
rect -142 437 -108 455
rect 1146 3549 1180 3567
rect 1146 3533 1180 3549
rect 1146 3481 1180 3495
rect 1146 3461 1180 3481
rect 1146 3413 1180 3423
rect 1146 3389 1180 3413
rect 1146 3345 1180 3351
rect 1146 3317 1180 3345
rect 1146 3277 1180 3279
rect 1146 3245 1180 3277
rect 1146 3175 1180 3207
rect 1146 3173 1180 3175
rect 1146 3107 1180 3135
rect 1146 3101 1180 3107
rect 1146 3039 1180 3063
rect 1146 3029 1180 3039
rect 1146 2971 1180 2991
rect 1146 2957 1180 2971
rect 1146 2903 1180 2919
rect 1146 2885 1180 2903
rect 1146 2835 1180 2847
rect 1146 2813 1180 2835
rect 1146 2767 1180 2775
rect 1146 2741 1180 2767
rect 1146 2699 1180 2703
rect 1146 2669 1180 2699
rect 1146 2597 1180 2631
rect 1146 2529 1180 2559
rect 1146 2525 1180 2529
rect 1146 2461 1180 2487
rect 1146 2453 1180 2461
rect 1146 2393 1180 2415
rect 1146 2381 1180 2393
rect 1146 2325 1180 2343
rect 1146 2309 1180 2325
rect 1146 2257 1180 2271
rect 1146 2237 1180 2257
rect 1146 2189 1180 2199
rect 1146 2165 1180 2189
rect 1146 2121 1180 2127
rect 1146 2093 1180 2121
rect 1146 2053 1180 2055
rect 1146 2021 1180 2053
rect 1146 1951 1180 1983
rect 1146 1949 1180 1951
rect 1146 1883 1180 1911
rect 1146 1877 1180 1883
rect 1146 1815 1180 1839
rect 1146 1805 1180 1815
rect 1146 1747 1180 1767
rect 1146 1733 1180 1747
rect 1146 1679 1180 1695
rect 1146 1661 1180 1679
rect 1146 1611 1180 1623
rect 1146 1589 1180 1611
rect 1146 1543 1180 1551
rect 1146 1517 1180 1543
rect 1146 1475 1180 1479
rect 1146 1445 1180 1475
rect 1146 1373 1180 1407
rect 1146 1305 1180 1335
rect 1146 1301 1180 1305
rect 1146 1237 1180 1263
rect 1146 1229 1180 1237
rect 1146 1169 1180 1191
rect 1146 1157 1180 1169
rect 1146 1101 1180 1119
rect 1146 1085 1180 1101
rect 1146 1033 1180 1047
rect 1146 1013 1180 1033
rect 1146 965 1180 975
rect 1146 941 1180 965
rect 1146 897 1180 903
rect 1146 869 1180 897
rect 1146 829 1180 831
rect 1146 797 1180 829
rect 1146 727 1180 759
rect 1146 725 1180 727
rect 1146 659 1180 687
rect 1146 653 1180 659
rect 1146 591 1180 615
rect 1146 581 1180 591
rect 1146 523 1180 543
rect 1146 509 1180 523
rect 1146 455 1180 471
rect 1146 437 1180 455
rect -142 387 -108 399
rect -142 365 -108 387
rect -142 319 -108 327
rect -142 293 -108 319
rect -142 251 -108 255
rect -142 221 -108 251
rect -142 149 -108 183
rect -142 81 -108 111
rect -142 77 -108 81
rect -142 13 -108 39
rect -142 5 -108 13
rect 1146 387 1180 399
rect 1146 365 1180 387
rect 1146 319 1180 327
rect 1146 293 1180 319
rect 1146 251 1180 255
rect 1146 221 1180 251
rect 1146 149 1180 183
rect 1146 81 1180 111
rect 1146 77 1180 81
rect 1146 13 1180 39
rect 1146 5 1180 13
rect -142 -55 -108 -33
rect -142 -67 -108 -55
rect 232 -34 266 0
rect 772 -34 806 0
rect 1146 -55 1180 -33
rect 1146 -67 1180 -55
rect -110 -142 -76 -108
rect -38 -142 -8 -108
rect -8 -142 -4 -108
rect 34 -142 60 -108
rect 60 -142 68 -108
rect 106 -142 128 -108
rect 128 -142 140 -108
rect 178 -142 196 -108
rect 196 -142 212 -108
rect 250 -142 264 -108
rect 264 -142 284 -108
rect 322 -142 332 -108
rect 332 -142 356 -108
rect 394 -142 400 -108
rect 400 -142 428 -108
rect 466 -142 468 -108
rect 468 -142 500 -108
rect 538 -142 570 -108
rect 570 -142 572 -108
rect 610 -142 638 -108
rect 638 -142 644 -108
rect 682 -142 706 -108
rect 706 -142 716 -108
rect 754 -142 774 -108
rect 774 -142 788 -108
rect 826 -142 842 -108
rect 842 -142 860 -108
rect 898 -142 910 -108
rect 910 -142 932 -108
rect 970 -142 978 -108
rect 978 -142 1004 -108
rect 1042 -142 1046 -108
rect 1046 -142 1076 -108
rect 1114 -142 1148 -108
<< metal1 >>
rect -148 4146 1186 4152
rect -148 4112 -110 4146
rect -76 4112 -38 4146
rect -4 4112 34 4146
rect 68 4112 106 4146
rect 140 4112 178 4146
rect 212 4112 250 4146
rect 284 4112 322 4146
rect 356 4112 394 4146
rect 428 4112 466 4146
rect 500 4112 538 4146
rect 572 4112 610 4146
rect 644 4112 682 4146
rect 716 4112 754 4146
rect 788 4112 826 4146
rect 860 4112 898 4146
rect 932 4112 970 4146
rect 1004 4112 1042 4146
rect 1076 4112 1114 4146
rect 1148 4112 1186 4146
rect -148 4106 1186 4112
rect -148 4071 -102 4106
rect -148 4037 -142 4071
rect -108 4037 -102 4071
rect -148 3999 -102 4037
rect -148 3965 -142 3999
rect -108 3965 -102 3999
rect -148 3927 -102 3965
rect -148 3893 -142 3927
rect -108 3893 -102 3927
rect -148 3855 -102 3893
rect -148 3821 -142 3855
rect -108 3821 -102 3855
rect -148 3783 -102 3821
rect -148 3749 -142 3783
rect -108 3749 -102 3783
rect -148 3711 -102 3749
rect -148 3677 -142 3711
rect -108 3677 -102 3711
rect -148 3639 -102 3677
rect -148 3605 -142 3639
rect -108 3605 -102 3639
rect -148 3567 -102 3605
rect -148 3533 -142 3567
rect -108 3533 -102 3567
rect -148 3495 -102 3533
rect -148 3461 -142 3495
rect -108 3461 -102 3495
rect -148 3423 -102 3461
rect -148 3389 -142 3423
rect -108 3389 -102 3423
rect -148 3351 -102 3389
rect -148 3317 -142 3351
rect -108 3317 -102 3351
rect -148 3279 -102 3317
rect -148 3245 -142 3279
rect -108 3245 -102 3279
rect -148 3207 -102 3245
rect -148 3173 -142 3207
rect -108 3173 -102 3207
rect -148 3135 -102 3173
rect -148 3101 -142 3135
rect -108 3101 -102 3135
rect -148 3063 -102 3101
rect -148 3029 -142 3063
rect -108 3029 -102 3063
rect -148 2991 -102 3029
rect -148 2957 -142 2991
rect -108 2957 -102 2991
rect -148 2919 -102 2957
rect -148 2885 -142 2919
rect -108 2885 -102 2919
rect -148 2847 -102 2885
rect -148 2813 -142 2847
rect -108 2813 -102 2847
rect -148 2775 -102 2813
rect -148 2741 -142 2775
rect -108 2741 -102 2775
rect -148 2703 -102 2741
rect -148 2669 -142 2703
rect -108 2669 -102 2703
rect -148 2631 -102 2669
rect -148 2597 -142 2631
rect -108 2597 -102 2631
rect -148 2559 -102 2597
rect -148 2525 -142 2559
rect -108 2525 -102 2559
rect -148 2487 -102 2525
rect -148 2453 -142 2487
rect -108 2453 -102 2487
rect -148 2415 -102 2453
rect -148 2381 -142 2415
rect -108 2381 -102 2415
rect -148 2343 -102 2381
rect -148 2309 -142 2343
rect -108 2309 -102 2343
rect -148 2271 -102 2309
rect -148 2237 -142 2271
rect -108 2237 -102 2271
rect -148 2199 -102 2237
rect -148 2165 -142 2199
rect -108 2165 -102 2199
rect -148 2127 -102 2165
rect -148 2093 -142 2127
rect -108 2093 -102 2127
rect -148 2055 -102 2093
rect -148 2021 -142 2055
rect -108 2021 -102 2055
rect -148 1983 -102 2021
rect -148 1949 -142 1983
rect -108 1949 -102 1983
rect -148 1911 -102 1949
rect -148 1877 -142 1911
rect -108 1877 -102 1911
rect -148 1839 -102 1877
rect -148 1805 -142 1839
rect -108 1805 -102 1839
rect -148 1767 -102 1805
rect -148 1733 -142 1767
rect -108 1733 -102 1767
rect -148 1695 -102 1733
rect -148 1661 -142 1695
rect -108 1661 -102 1695
rect -148 1623 -102 1661
rect -148 1589 -142 1623
rect -108 1589 -102 1623
rect -148 1551 -102 1589
rect -148 1517 -142 1551
rect -108 1517 -102 1551
rect -148 1479 -102 1517
rect -148 1445 -142 1479
rect -108 1445 -102 1479
rect -148 1407 -102 1445
rect -148 1373 -142 1407
rect -108 1373 -102 1407
rect -148 1335 -102 1373
rect -148 1301 -142 1335
rect -108 1301 -102 1335
rect -148 1263 -102 1301
rect -148 1229 -142 1263
rect -108 1229 -102 1263
rect -148 1191 -102 1229
rect -148 1157 -142 1191
rect -108 1157 -102 1191
rect -148 1119 -102 1157
rect -148 1085 -142 1119
rect -108 1085 -102 1119
rect -148 1047 -102 1085
rect -148 1013 -142 1047
rect -108 1013 -102 1047
rect -148 975 -102 1013
rect -148 941 -142 975
rect -108 941 -102 975
rect -148 903 -102 941
rect -148 869 -142 903
rect -108 869 -102 903
rect -148 831 -102 869
rect -148 797 -142 831
rect -108 797 -102 831
rect -148 759 -102 797
rect -148 725 -142 759
rect -108 725 -102 759
rect -148 687 -102 725
rect -148 653 -142 687
rect -108 653 -102 687
rect -148 615 -102 653
rect -148 581 -142 615
rect -108 581 -102 615
rect -148 543 -102 581
rect -148 509 -142 543
rect -108 509 -102 543
rect -148 471 -102 509
rect -148 437 -142 471
rect -108 437 -102 471
rect -148 399 -102 437
rect -148 365 -142 399
rect -108 365 -102 399
rect -148 327 -102 365
rect -148 293 -142 327
rect -108 293 -102 327
rect -148 255 -102 293
rect -148 221 -142 255
rect -108 221 -102 255
rect -148 183 -102 221
rect -148 149 -142 183
rect -108 149 -102 183
rect -148 111 -102 149
rect -148 77 -142 111
rect -108 77 -102 111
rect -148 39 -102 77
rect -148 5 -142 39
rect -108 5 -102 39
rect 1140 4071 1186 4106
rect 1140 4037 1146 4071
rect 1180 4037 1186 4071
rect 1140 3999 1186 4037
rect 1140 3965 1146 3999
rect 1180 3965 1186 3999
rect 1140 3927 1186 3965
rect 1140 3893 1146 3927
rect 1180 3893 1186 3927
rect 1140 3855 1186 3893
rect 1140 3821 1146 3855
rect 1180 3821 1186 3855
rect 1140 3783 1186 3821
rect 1140 3749 1146 3783
rect 1180 3749 1186 3783
rect 1140 3711 1186 3749
rect 1140 3677 1146 3711
rect 1180 3677 1186 3711
rect 1140 3639 1186 3677
rect 1140 3605 1146 3639
rect 1180 3605 1186 3639
rect 1140 3567 1186 3605
rect 1140 3533 1146 3567
rect 1180 3533 1186 3567
rect 1140 3495 1186 3533
rect 1140 3461 1146 3495
rect 1180 3461 1186 3495
rect 1140 3423 1186 3461
rect 1140 3389 1146 3423
rect 1180 3389 1186 3423
rect 1140 3351 1186 3389
rect 1140 3317 1146 3351
rect 1180 3317 1186 3351
rect 1140 3279 1186 3317
rect 1140 3245 1146 3279
rect 1180 3245 1186 3279
rect 1140 3207 1186 3245
rect 1140 3173 1146 3207
rect 1180 3173 1186 3207
rect 1140 3135 1186 3173
rect 1140 3101 1146 3135
rect 1180 3101 1186 3135
rect 1140 3063 1186 3101
rect 1140 3029 1146 3063
rect 1180 3029 1186 3063
rect 1140 2991 1186 3029
rect 1140 2957 1146 2991
rect 1180 2957 1186 2991
rect 1140 2919 1186 2957
rect 1140 2885 1146 2919
rect 1180 2885 1186 2919
rect 1140 2847 1186 2885
rect 1140 2813 1146 2847
rect 1180 2813 1186 2847
rect 1140 2775 1186 2813
rect 1140 2741 1146 2775
rect 1180 2741 1186 2775
rect 1140 2703 1186 2741
rect 1140 2669 1146 2703
rect 1180 2669 1186 2703
rect 1140 2631 1186 2669
rect 1140 2597 1146 2631
rect 1180 2597 1186 2631
rect 1140 2559 1186 2597
rect 1140 2525 1146 2559
rect 1180 2525 1186 2559
rect 1140 2487 1186 2525
rect 1140 2453 1146 2487
rect 1180 2453 1186 2487
rect 1140 2415 1186 2453
rect 1140 2381 1146 2415
rect 1180 2381 1186 2415
rect 1140 2343 1186 2381
rect 1140 2309 1146 2343
rect 1180 2309 1186 2343
rect 1140 2271 1186 2309
rect 1140 2237 1146 2271
rect 1180 2237 1186 2271
rect 1140 2199 1186 2237
rect 1140 2165 1146 2199
rect 1180 2165 1186 2199
rect 1140 2127 1186 2165
rect 1140 2093 1146 2127
rect 1180 2093 1186 2127
rect 1140 2055 1186 2093
rect 1140 2021 1146 2055
rect 1180 2021 1186 2055
rect 1140 1983 1186 2021
rect 1140 1949 1146 1983
rect 1180 1949 1186 1983
rect 1140 1911 1186 1949
rect 1140 1877 1146 1911
rect 1180 1877 1186 1911
rect 1140 1839 1186 1877
rect 1140 1805 1146 1839
rect 1180 1805 1186 1839
rect 1140 1767 1186 1805
rect 1140 1733 1146 1767
rect 1180 1733 1186 1767
rect 1140 1695 1186 1733
rect 1140 1661 1146 1695
rect 1180 1661 1186 1695
rect 1140 1623 1186 1661
rect 1140 1589 1146 1623
rect 1180 1589 1186 1623
rect 1140 1551 1186 1589
rect 1140 1517 1146 1551
rect 1180 1517 1186 1551
rect 1140 1479 1186 1517
rect 1140 1445 1146 1479
rect 1180 1445 1186 1479
rect 1140 1407 1186 1445
rect 1140 1373 1146 1407
rect 1180 1373 1186 1407
rect 1140 1335 1186 1373
rect 1140 1301 1146 1335
rect 1180 1301 1186 1335
rect 1140 1263 1186 1301
rect 1140 1229 1146 1263
rect 1180 1229 1186 1263
rect 1140 1191 1186 1229
rect 1140 1157 1146 1191
rect 1180 1157 1186 1191
rect 1140 1119 1186 1157
rect 1140 1085 1146 1119
rect 1180 1085 1186 1119
rect 1140 1047 1186 1085
rect 1140 1013 1146 1047
rect 1180 1013 1186 1047
rect 1140 975 1186 1013
rect 1140 941 1146 975
rect 1180 941 1186 975
rect 1140 903 1186 941
rect 1140 869 1146 903
rect 1180 869 1186 903
rect 1140 831 1186 869
rect 1140 797 1146 831
rect 1180 797 1186 831
rect 1140 759 1186 797
rect 1140 725 1146 759
rect 1180 725 1186 759
rect 1140 687 1186 725
rect 1140 653 1146 687
rect 1180 653 1186 687
rect 1140 615 1186 653
rect 1140 581 1146 615
rect 1180 581 1186 615
rect 1140 543 1186 581
rect 1140 509 1146 543
rect 1180 509 1186 543
rect 1140 471 1186 509
rect 1140 437 1146 471
rect 1180 437 1186 471
rect 1140 399 1186 437
rect 1140 365 1146 399
rect 1180 365 1186 399
rect 1140 327 1186 365
rect 1140 293 1146 327
rect 1180 293 1186 327
rect 1140 255 1186 293
rect 1140 221 1146 255
rect 1180 221 1186 255
rect 1140 183 1186 221
rect 1140 149 1146 183
rect 1180 149 1186 183
rect 1140 111 1186 149
rect 1140 77 1146 111
rect 1180 77 1186 111
rect 1140 39 1186 77
rect -148 -33 -102 5
rect -148 -67 -142 -33
rect -108 -67 -102 -33
rect 220 0 278 12
rect 220 -34 232 0
rect 266 -34 278 0
rect 220 -46 278 -34
rect 760 0 818 12
rect 760 -34 772 0
rect 806 -34 818 0
rect 760 -46 818 -34
rect 1140 5 1146 39
rect 1180 5 1186 39
rect 1140 -33 1186 5
rect -148 -102 -102 -67
rect 1140 -67 1146 -33
rect 1180 -67 1186 -33
rect 1140 -102 1186 -67
rect -148 -108 1186 -102
rect -148 -142 -110 -108
rect -76 -142 -38 -108
rect -4 -142 34 -108
rect 68 -142 106 -108
rect 140 -142 178 -108
rect 212 -142 250 -108
rect 284 -142 322 -108
rect 356 -142 394 -108
rect 428 -142 466 -108
rect 500 -142 538 -108
rect 572 -142 610 -108
rect 644 -142 682 -108
rect 716 -142 754 -108
rect 788 -142 826 -108
rect 860 -142 898 -108
rect 932 -142 970 -108
rect 1004 -142 1042 -108
rect 1076 -142 1114 -108
rect 1148 -142 1186 -108
rect -148 -148 1186 -142
<< labels >>
rlabel metal1 220 -46 278 12 0 PLUS
port 1 nsew
rlabel metal1 760 -46 818 12 0 MINUS
port 2 nsew
rlabel metal1 -148 -148 -102 -102 0 B
port 3 nsew
<< end >>
