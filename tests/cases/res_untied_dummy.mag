magic
tech sky130A
magscale 1 2
timestamp 1797754715
<< checkpaint >>
rect -1414 -1414 2452 3278
<< psubdiff >>
rect -154 2006 1192 2018
rect -154 1972 -110 2006
rect -76 1972 -42 2006
rect -8 1972 26 2006
rect 60 1972 94 2006
rect 128 1972 162 2006
rect 196 1972 230 2006
rect 264 1972 298 2006
rect 332 1972 366 2006
rect 400 1972 434 2006
rect 468 1972 502 2006
rect 536 1972 570 2006
rect 604 1972 638 2006
rect 672 1972 706 2006
rect 740 1972 774 2006
rect 808 1972 842 2006
rect 876 1972 910 2006
rect 944 1972 978 2006
rect 1012 1972 1046 2006
rect 1080 1972 1114 2006
rect 1148 1972 1192 2006
rect -154 1960 1192 1972
rect -154 1935 -96 1960
rect -154 1901 -142 1935
rect -108 1901 -96 1935
rect -154 1867 -96 1901
rect -154 1833 -142 1867
rect -108 1833 -96 1867
rect 1134 1935 1192 1960
rect 1134 1901 1146 1935
rect 1180 1901 1192 1935
rect 1134 1867 1192 1901
rect -154 1799 -96 1833
rect -154 1765 -142 1799
rect -108 1765 -96 1799
rect -154 1731 -96 1765
rect -154 1697 -142 1731
rect -108 1697 -96 1731
rect -154 1663 -96 1697
rect -154 1629 -142 1663
rect -108 1629 -96 1663
rect -154 1595 -96 1629
rect -154 1561 -142 1595
rect -108 1561 -96 1595
rect -154 1527 -96 1561
rect -154 1493 -142 1527
rect -108 1493 -96 1527
rect -154 1459 -96 1493
rect -154 1425 -142 1459
rect -108 1425 -96 1459
rect -154 1391 -96 1425
rect -154 1357 -142 1391
rect -108 1357 -96 1391
rect -154 1323 -96 1357
rect -154 1289 -142 1323
rect -108 1289 -96 1323
rect -154 1255 -96 1289
rect -154 1221 -142 1255
rect -108 1221 -96 1255
rect -154 1187 -96 1221
rect -154 1153 -142 1187
rect -108 1153 -96 1187
rect -154 1119 -96 1153
rect -154 1085 -142 1119
rect -108 1085 -96 1119
rect -154 1051 -96 1085
rect -154 1017 -142 1051
rect -108 1017 -96 1051
rect -154 983 -96 1017
rect -154 949 -142 983
rect -108 949 -96 983
rect -154 915 -96 949
rect -154 881 -142 915
rect -108 881 -96 915
rect -154 847 -96 881
rect -154 813 -142 847
rect -108 813 -96 847
rect -154 779 -96 813
rect -154 745 -142 779
rect -108 745 -96 779
rect -154 711 -96 745
rect -154 677 -142 711
rect -108 677 -96 711
rect -154 643 -96 677
rect -154 609 -142 643
rect -108 609 -96 643
rect -154 575 -96 609
rect -154 541 -142 575
rect -108 541 -96 575
rect -154 507 -96 541
rect -154 473 -142 507
rect -108 473 -96 507
rect -154 439 -96 473
rect -154 405 -142 439
rect -108 405 -96 439
rect -154 371 -96 405
rect -154 337 -142 371
rect -108 337 -96 371
rect -154 303 -96 337
rect -154 269 -142 303
rect -108 269 -96 303
rect -154 235 -96 269
rect -154 201 -142 235
rect -108 201 -96 235
rect -154 167 -96 201
rect -154 133 -142 167
rect -108 133 -96 167
rect -154 99 -96 133
rect -154 65 -142 99
rect -108 65 -96 99
rect -154 31 -96 65
rect -154 -3 -142 31
rect -108 -3 -96 31
rect 1134 1833 1146 1867
rect 1180 1833 1192 1867
rect 1134 1799 1192 1833
rect 1134 1765 1146 1799
rect 1180 1765 1192 1799
rect 1134 1731 1192 1765
rect 1134 1697 1146 1731
rect 1180 1697 1192 1731
rect 1134 1663 1192 1697
rect 1134 1629 1146 1663
rect 1180 1629 1192 1663
rect 1134 1595 1192 1629
rect 1134 1561 1146 1595
rect 1180 1561 1192 1595
rect 1134 1527 1192 1561
rect 1134 1493 1146 1527
rect 1180 1493 1192 1527
rect 1134 1459 1192 1493
rect 1134 1425 1146 1459
rect 1180 1425 1192 1459
rect 1134 1391 1192 1425
rect 1134 1357 1146 1391
rect 1180 1357 1192 1391
rect 1134 1323 1192 1357
rect 1134 1289 1146 1323
rect 1180 1289 1192 1323
rect 1134 1255 1192 1289
rect 1134 1221 1146 1255
rect 1180 1221 1192 1255
rect 1134 1187 1192 1221
rect 1134 1153 1146 1187
rect 1180 1153 1192 1187
rect 1134 1119 1192 1153
rect 1134 1085 1146 1119
rect 1180 1085 1192 1119
rect 1134 1051 1192 1085
rect 1134 1017 1146 1051
rect 1180 1017 1192 1051
rect 1134 983 1192 1017
rect 1134 949 1146 983
rect 1180 949 1192 983
rect 1134 915 1192 949
rect 1134 881 1146 915
rect 1180 881 1192 915
rect 1134 847 1192 881
rect 1134 813 1146 847
rect 1180 813 1192 847
rect 1134 779 1192 813
rect 1134 745 1146 779
rect 1180 745 1192 779
rect 1134 711 1192 745
rect 1134 677 1146 711
rect 1180 677 1192 711
rect 1134 643 1192 677
rect 1134 609 1146 643
rect 1180 609 1192 643
rect 1134 575 1192 609
rect 1134 541 1146 575
rect 1180 541 1192 575
rect 1134 507 1192 541
rect 1134 473 1146 507
rect 1180 473 1192 507
rect 1134 439 1192 473
rect 1134 405 1146 439
rect 1180 405 1192 439
rect 1134 371 1192 405
rect 1134 337 1146 371
rect 1180 337 1192 371
rect 1134 303 1192 337
rect 1134 269 1146 303
rect 1180 269 1192 303
rect 1134 235 1192 269
rect 1134 201 1146 235
rect 1180 201 1192 235
rect 1134 167 1192 201
rect 1134 133 1146 167
rect 1180 133 1192 167
rect 1134 99 1192 133
rect 1134 65 1146 99
rect 1180 65 1192 99
rect 1134 31 1192 65
rect -154 -37 -96 -3
rect -154 -71 -142 -37
rect -108 -71 -96 -37
rect -154 -96 -96 -71
rect 1134 -3 1146 31
rect 1180 -3 1192 31
rect 1134 -37 1192 -3
rect 1134 -71 1146 -37
rect 1180 -71 1192 -37
rect 1134 -96 1192 -71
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
rect -110 1972 -76 2006
rect -42 1972 -8 2006
rect 26 1972 60 2006
rect 94 1972 128 2006
rect 162 1972 196 2006
rect 230 1972 264 2006
rect 298 1972 332 2006
rect 366 1972 400 2006
rect 434 1972 468 2006
rect 502 1972 536 2006
rect 570 1972 604 2006
rect 638 1972 672 2006
rect 706 1972 740 2006
rect 774 1972 808 2006
rect 842 1972 876 2006
rect 910 1972 944 2006
rect 978 1972 1012 2006
rect 1046 1972 1080 2006
rect 1114 1972 1148 2006
rect -142 1901 -108 1935
rect -142 1833 -108 1867
rect 1146 1901 1180 1935
rect -142 1765 -108 1799
rect -142 1697 -108 1731
rect -142 1629 -108 1663
rect -142 1561 -108 1595
rect -142 1493 -108 1527
rect -142 1425 -108 1459
rect -142 1357 -108 1391
rect -142 1289 -108 1323
rect -142 1221 -108 1255
rect -142 1153 -108 1187
rect -142 1085 -108 1119
rect -142 1017 -108 1051
rect -142 949 -108 983
rect -142 881 -108 915
rect -142 813 -108 847
rect -142 745 -108 779
rect -142 677 -108 711
rect -142 609 -108 643
rect -142 541 -108 575
rect -142 473 -108 507
rect -142 405 -108 439
rect -142 337 -108 371
rect -142 269 -108 303
rect -142 201 -108 235
rect -142 133 -108 167
rect -142 65 -108 99
rect -142 -3 -108 31
rect 1146 1833 1180 1867
rect 1146 1765 1180 1799
rect 1146 1697 1180 1731
rect 1146 1629 1180 1663
rect 1146 1561 1180 1595
rect 1146 1493 1180 1527
rect 1146 1425 1180 1459
rect 1146 1357 1180 1391
rect 1146 1289 1180 1323
rect 1146 1221 1180 1255
rect 1146 1153 1180 1187
rect 1146 1085 1180 1119
rect 1146 1017 1180 1051
rect 1146 949 1180 983
rect 1146 881 1180 915
rect 1146 813 1180 847
rect 1146 745 1180 779
rect 1146 677 1180 711
rect 1146 609 1180 643
rect 1146 541 1180 575
rect 1146 473 1180 507
rect 1146 405 1180 439
rect 1146 337 1180 371
rect 1146 269 1180 303
rect 1146 201 1180 235
rect 1146 133 1180 167
rect 1146 65 1180 99
rect -142 -71 -108 -37
rect 1146 -3 1180 31
rect 1146 -71 1180 -37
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
rect 0 1432 138 1864
rect 0 0 138 432
rect 180 1432 318 1864
rect 180 0 318 432
rect 360 1432 498 1864
rect 360 0 498 432
rect 540 1432 678 1864
rect 540 0 678 432
rect 720 1432 858 1864
rect 720 0 858 432
rect 900 1432 1038 1864
rect 900 0 1038 432
<< ppolyres >>
rect 0 432 138 1432
rect 180 432 318 1432
rect 360 432 498 1432
rect 540 432 678 1432
rect 720 432 858 1432
rect 900 432 1038 1432
<< locali >>
rect -154 2006 1192 2018
rect -154 1972 -110 2006
rect -76 1972 -42 2006
rect -4 1972 26 2006
rect 68 1972 94 2006
rect 140 1972 162 2006
rect 212 1972 230 2006
rect 284 1972 298 2006
rect 356 1972 366 2006
rect 428 1972 434 2006
rect 500 1972 502 2006
rect 536 1972 538 2006
rect 604 1972 610 2006
rect 672 1972 682 2006
rect 740 1972 754 2006
rect 808 1972 826 2006
rect 876 1972 898 2006
rect 944 1972 970 2006
rect 1012 1972 1042 2006
rect 1080 1972 1114 2006
rect 1148 1972 1192 2006
rect -154 1960 1192 1972
rect -154 1935 -96 1960
rect -154 1887 -142 1935
rect -108 1887 -96 1935
rect -154 1867 -96 1887
rect -154 1815 -142 1867
rect -108 1864 -96 1867
rect 1134 1935 1192 1960
rect 1134 1887 1146 1935
rect 1180 1887 1192 1935
rect 1134 1867 1192 1887
rect 1134 1864 1146 1867
rect -108 1815 0 1864
rect -154 1799 0 1815
rect -154 1743 -142 1799
rect -108 1743 0 1799
rect -154 1731 0 1743
rect -154 1671 -142 1731
rect -108 1671 0 1731
rect -154 1663 0 1671
rect -154 1599 -142 1663
rect -108 1599 0 1663
rect -154 1595 0 1599
rect -154 1493 -142 1595
rect -108 1493 0 1595
rect -154 1489 0 1493
rect -154 1425 -142 1489
rect -108 1432 0 1489
rect 318 1432 360 1864
rect 678 1432 720 1864
rect 1038 1815 1146 1864
rect 1180 1815 1192 1867
rect 1038 1799 1192 1815
rect 1038 1743 1146 1799
rect 1180 1743 1192 1799
rect 1038 1731 1192 1743
rect 1038 1671 1146 1731
rect 1180 1671 1192 1731
rect 1038 1663 1192 1671
rect 1038 1599 1146 1663
rect 1180 1599 1192 1663
rect 1038 1595 1192 1599
rect 1038 1493 1146 1595
rect 1180 1493 1192 1595
rect 1038 1489 1192 1493
rect 1038 1432 1146 1489
rect -108 1425 -96 1432
rect -154 1417 -96 1425
rect -154 1357 -142 1417
rect -108 1357 -96 1417
rect -154 1345 -96 1357
rect -154 1289 -142 1345
rect -108 1289 -96 1345
rect -154 1273 -96 1289
rect -154 1221 -142 1273
rect -108 1221 -96 1273
rect -154 1201 -96 1221
rect -154 1153 -142 1201
rect -108 1153 -96 1201
rect -154 1129 -96 1153
rect -154 1085 -142 1129
rect -108 1085 -96 1129
rect -154 1057 -96 1085
rect -154 1017 -142 1057
rect -108 1017 -96 1057
rect -154 985 -96 1017
rect -154 949 -142 985
rect -108 949 -96 985
rect -154 915 -96 949
rect -154 879 -142 915
rect -108 879 -96 915
rect -154 847 -96 879
rect -154 807 -142 847
rect -108 807 -96 847
rect -154 779 -96 807
rect -154 735 -142 779
rect -108 735 -96 779
rect -154 711 -96 735
rect -154 663 -142 711
rect -108 663 -96 711
rect -154 643 -96 663
rect -154 591 -142 643
rect -108 591 -96 643
rect -154 575 -96 591
rect -154 519 -142 575
rect -108 519 -96 575
rect -154 507 -96 519
rect -154 447 -142 507
rect -108 447 -96 507
rect -154 439 -96 447
rect -154 375 -142 439
rect -108 432 -96 439
rect 1134 1425 1146 1432
rect 1180 1425 1192 1489
rect 1134 1417 1192 1425
rect 1134 1357 1146 1417
rect 1180 1357 1192 1417
rect 1134 1345 1192 1357
rect 1134 1289 1146 1345
rect 1180 1289 1192 1345
rect 1134 1273 1192 1289
rect 1134 1221 1146 1273
rect 1180 1221 1192 1273
rect 1134 1201 1192 1221
rect 1134 1153 1146 1201
rect 1180 1153 1192 1201
rect 1134 1129 1192 1153
rect 1134 1085 1146 1129
rect 1180 1085 1192 1129
rect 1134 1057 1192 1085
rect 1134 1017 1146 1057
rect 1180 1017 1192 1057
rect 1134 985 1192 1017
rect 1134 949 1146 985
rect 1180 949 1192 985
rect 1134 915 1192 949
rect 1134 879 1146 915
rect 1180 879 1192 915
rect 1134 847 1192 879
rect 1134 807 1146 847
rect 1180 807 1192 847
rect 1134 779 1192 807
rect 1134 735 1146 779
rect 1180 735 1192 779
rect 1134 711 1192 735
rect 1134 663 1146 711
rect 1180 663 1192 711
rect 1134 643 1192 663
rect 1134 591 1146 643
rect 1180 591 1192 643
rect 1134 575 1192 591
rect 1134 519 1146 575
rect 1180 519 1192 575
rect 1134 507 1192 519
rect 1134 447 1146 507
rect 1180 447 1192 507
rect 1134 439 1192 447
rect 1134 432 1146 439
rect -108 375 -60 432
rect -154 371 -60 375
rect -154 269 -142 371
rect -108 269 -60 371
rect -154 265 -60 269
rect -154 201 -142 265
rect -108 201 -60 265
rect -154 193 -60 201
rect -154 133 -142 193
rect -108 133 -60 193
rect -154 121 -60 133
rect -154 65 -142 121
rect -108 65 -60 121
rect -154 49 -60 65
rect -154 -3 -142 49
rect -108 0 -60 49
rect -20 0 0 432
rect 498 0 540 432
rect 1038 375 1146 432
rect 1180 375 1192 439
rect 1038 371 1192 375
rect 1038 269 1146 371
rect 1180 269 1192 371
rect 1038 265 1192 269
rect 1038 201 1146 265
rect 1180 201 1192 265
rect 1038 193 1192 201
rect 1038 133 1146 193
rect 1180 133 1192 193
rect 1038 121 1192 133
rect 1038 65 1146 121
rect 1180 65 1192 121
rect 1038 49 1192 65
rect 1038 0 1146 49
rect -108 -3 -96 0
rect -154 -23 -96 -3
rect -154 -71 -142 -23
rect -108 -71 -96 -23
rect 1134 -3 1146 0
rect 1180 -3 1192 49
rect 1134 -23 1192 -3
rect -154 -96 -96 -71
rect 1134 -71 1146 -23
rect 1180 -71 1192 -23
rect 1134 -96 1192 -71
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
rect -110 1972 -76 2006
rect -38 1972 -8 2006
rect -8 1972 -4 2006
rect 34 1972 60 2006
rect 60 1972 68 2006
rect 106 1972 128 2006
rect 128 1972 140 2006
rect 178 1972 196 2006
rect 196 1972 212 2006
rect 250 1972 264 2006
rect 264 1972 284 2006
rect 322 1972 332 2006
rect 332 1972 356 2006
rect 394 1972 400 2006
rect 400 1972 428 2006
rect 466 1972 468 2006
rect 468 1972 500 2006
rect 538 1972 570 2006
rect 570 1972 572 2006
rect 610 1972 638 2006
rect 638 1972 644 2006
rect 682 1972 706 2006
rect 706 1972 716 2006
rect 754 1972 774 2006
rect 774 1972 788 2006
rect 826 1972 842 2006
rect 842 1972 860 2006
rect 898 1972 910 2006
rect 910 1972 932 2006
rect 970 1972 978 2006
rect 978 1972 1004 2006
rect 1042 1972 1046 2006
rect 1046 1972 1076 2006
rect 1114 1972 1148 2006
rect -142 1901 -108 1921
rect -142 1887 -108 1901
rect 1146 1901 1180 1921
rect 1146 1887 1180 1901
rect -142 1833 -108 1849
rect -142 1815 -108 1833
rect -142 1765 -108 1777
rect -142 1743 -108 1765
rect -142 1697 -108 1705
rect -142 1671 -108 1697
rect -142 1629 -108 1633
rect -142 1599 -108 1629
rect -142 1527 -108 1561
rect -142 1459 -108 1489
rect -142 1455 -108 1459
rect 1146 1833 1180 1849
rect 1146 1815 1180 1833
rect 1146 1765 1180 1777
rect 1146 1743 1180 1765
rect 1146 1697 1180 1705
rect 1146 1671 1180 1697
rect 1146 1629 1180 1633
rect 1146 1599 1180 1629
rect 1146 1527 1180 1561
rect 1146 1459 1180 1489
rect 1146 1455 1180 1459
rect -142 1391 -108 1417
rect -142 1383 -108 1391
rect -142 1323 -108 1345
rect -142 1311 -108 1323
rect -142 1255 -108 1273
rect -142 1239 -108 1255
rect -142 1187 -108 1201
rect -142 1167 -108 1187
rect -142 1119 -108 1129
rect -142 1095 -108 1119
rect -142 1051 -108 1057
rect -142 1023 -108 1051
rect -142 983 -108 985
rect -142 951 -108 983
rect -142 881 -108 913
rect -142 879 -108 881
rect -142 813 -108 841
rect -142 807 -108 813
rect -142 745 -108 769
rect -142 735 -108 745
rect -142 677 -108 697
rect -142 663 -108 677
rect -142 609 -108 625
rect -142 591 -108 609
rect -142 541 -108 553
rect -142 519 -108 541
rect -142 473 -108 481
rect -142 447 -108 473
rect 1146 1391 1180 1417
rect 1146 1383 1180 1391
rect 1146 1323 1180 1345
rect 1146 1311 1180 1323
rect 1146 1255 1180 1273
rect 1146 1239 1180 1255
rect 1146 1187 1180 1201
rect 1146 1167 1180 1187
rect 1146 1119 1180 1129
rect 1146 1095 1180 1119
rect 1146 1051 1180 1057
rect 1146 1023 1180 1051
rect 1146 983 1180 985
rect 1146 951 1180 983
rect 1146 881 1180 913
rect 1146 879 1180 881
rect 1146 813 1180 841
rect 1146 807 1180 813
rect 1146 745 1180 769
rect 1146 735 1180 745
rect 1146 677 1180 697
rect 1146 663 1180 677
rect 1146 609 1180 625
rect 1146 591 1180 609
rect 1146 541 1180 553
rect 1146 519 1180 541
rect 1146 473 1180 481
rect 1146 447 1180 473
rect -142 405 -108 409
rect -142 375 -108 405
rect -142 303 -108 337
rect -142 235 -108 265
rect -142 231 -108 235
rect -142 167 -108 193
rect -142 159 -108 167
rect -142 99 -108 121
rect -142 87 -108 99
rect -142 31 -108 49
rect -142 15 -108 31
rect 1146 405 1180 409
rect 1146 375 1180 405
rect 1146 303 1180 337
rect 1146 235 1180 265
rect 1146 231 1180 235
rect 1146 167 1180 193
rect 1146 159 1180 167
rect 1146 99 1180 121
rect 1146 87 1180 99
rect 1146 31 1180 49
rect 1146 15 1180 31
rect -142 -37 -108 -23
rect -142 -57 -108 -37
rect 232 -34 266 0
rect 772 -34 806 0
rect 1146 -37 1180 -23
rect 1146 -57 1180 -37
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
rect -148 2006 1186 2012
rect -148 1972 -110 2006
rect -76 1972 -38 2006
rect -4 1972 34 2006
rect 68 1972 106 2006
rect 140 1972 178 2006
rect 212 1972 250 2006
rect 284 1972 322 2006
rect 356 1972 394 2006
rect 428 1972 466 2006
rect 500 1972 538 2006
rect 572 1972 610 2006
rect 644 1972 682 2006
rect 716 1972 754 2006
rect 788 1972 826 2006
rect 860 1972 898 2006
rect 932 1972 970 2006
rect 1004 1972 1042 2006
rect 1076 1972 1114 2006
rect 1148 1972 1186 2006
rect -148 1966 1186 1972
rect -148 1921 -102 1966
rect -148 1887 -142 1921
rect -108 1887 -102 1921
rect -148 1849 -102 1887
rect -148 1815 -142 1849
rect -108 1815 -102 1849
rect -148 1777 -102 1815
rect -148 1743 -142 1777
rect -108 1743 -102 1777
rect -148 1705 -102 1743
rect -148 1671 -142 1705
rect -108 1671 -102 1705
rect -148 1633 -102 1671
rect -148 1599 -142 1633
rect -108 1599 -102 1633
rect -148 1561 -102 1599
rect -148 1527 -142 1561
rect -108 1527 -102 1561
rect -148 1489 -102 1527
rect -148 1455 -142 1489
rect -108 1455 -102 1489
rect -148 1417 -102 1455
rect -148 1383 -142 1417
rect -108 1383 -102 1417
rect -148 1345 -102 1383
rect -148 1311 -142 1345
rect -108 1311 -102 1345
rect -148 1273 -102 1311
rect -148 1239 -142 1273
rect -108 1239 -102 1273
rect -148 1201 -102 1239
rect -148 1167 -142 1201
rect -108 1167 -102 1201
rect -148 1129 -102 1167
rect -148 1095 -142 1129
rect -108 1095 -102 1129
rect -148 1057 -102 1095
rect -148 1023 -142 1057
rect -108 1023 -102 1057
rect -148 985 -102 1023
rect -148 951 -142 985
rect -108 951 -102 985
rect -148 913 -102 951
rect -148 879 -142 913
rect -108 879 -102 913
rect -148 841 -102 879
rect -148 807 -142 841
rect -108 807 -102 841
rect -148 769 -102 807
rect -148 735 -142 769
rect -108 735 -102 769
rect -148 697 -102 735
rect -148 663 -142 697
rect -108 663 -102 697
rect -148 625 -102 663
rect -148 591 -142 625
rect -108 591 -102 625
rect -148 553 -102 591
rect -148 519 -142 553
rect -108 519 -102 553
rect -148 481 -102 519
rect -148 447 -142 481
rect -108 447 -102 481
rect -148 409 -102 447
rect -148 375 -142 409
rect -108 375 -102 409
rect -148 337 -102 375
rect -148 303 -142 337
rect -108 303 -102 337
rect -148 265 -102 303
rect -148 231 -142 265
rect -108 231 -102 265
rect -148 193 -102 231
rect -148 159 -142 193
rect -108 159 -102 193
rect -148 121 -102 159
rect -148 87 -142 121
rect -108 87 -102 121
rect -148 49 -102 87
rect -148 15 -142 49
rect -108 15 -102 49
rect -148 -23 -102 15
rect 1140 1921 1186 1966
rect 1140 1887 1146 1921
rect 1180 1887 1186 1921
rect 1140 1849 1186 1887
rect 1140 1815 1146 1849
rect 1180 1815 1186 1849
rect 1140 1777 1186 1815
rect 1140 1743 1146 1777
rect 1180 1743 1186 1777
rect 1140 1705 1186 1743
rect 1140 1671 1146 1705
rect 1180 1671 1186 1705
rect 1140 1633 1186 1671
rect 1140 1599 1146 1633
rect 1180 1599 1186 1633
rect 1140 1561 1186 1599
rect 1140 1527 1146 1561
rect 1180 1527 1186 1561
rect 1140 1489 1186 1527
rect 1140 1455 1146 1489
rect 1180 1455 1186 1489
rect 1140 1417 1186 1455
rect 1140 1383 1146 1417
rect 1180 1383 1186 1417
rect 1140 1345 1186 1383
rect 1140 1311 1146 1345
rect 1180 1311 1186 1345
rect 1140 1273 1186 1311
rect 1140 1239 1146 1273
rect 1180 1239 1186 1273
rect 1140 1201 1186 1239
rect 1140 1167 1146 1201
rect 1180 1167 1186 1201
rect 1140 1129 1186 1167
rect 1140 1095 1146 1129
rect 1180 1095 1186 1129
rect 1140 1057 1186 1095
rect 1140 1023 1146 1057
rect 1180 1023 1186 1057
rect 1140 985 1186 1023
rect 1140 951 1146 985
rect 1180 951 1186 985
rect 1140 913 1186 951
rect 1140 879 1146 913
rect 1180 879 1186 913
rect 1140 841 1186 879
rect 1140 807 1146 841
rect 1180 807 1186 841
rect 1140 769 1186 807
rect 1140 735 1146 769
rect 1180 735 1186 769
rect 1140 697 1186 735
rect 1140 663 1146 697
rect 1180 663 1186 697
rect 1140 625 1186 663
rect 1140 591 1146 625
rect 1180 591 1186 625
rect 1140 553 1186 591
rect 1140 519 1146 553
rect 1180 519 1186 553
rect 1140 481 1186 519
rect 1140 447 1146 481
rect 1180 447 1186 481
rect 1140 409 1186 447
rect 1140 375 1146 409
rect 1180 375 1186 409
rect 1140 337 1186 375
rect 1140 303 1146 337
rect 1180 303 1186 337
rect 1140 265 1186 303
rect 1140 231 1146 265
rect 1180 231 1186 265
rect 1140 193 1186 231
rect 1140 159 1146 193
rect 1180 159 1186 193
rect 1140 121 1186 159
rect 1140 87 1146 121
rect 1180 87 1186 121
rect 1140 49 1186 87
rect 1140 15 1146 49
rect 1180 15 1186 49
rect -148 -57 -142 -23
rect -108 -57 -102 -23
rect 220 0 278 12
rect 220 -34 232 0
rect 266 -34 278 0
rect 220 -46 278 -34
rect 760 0 818 12
rect 760 -34 772 0
rect 806 -34 818 0
rect 760 -46 818 -34
rect 1140 -23 1186 15
rect -148 -102 -102 -57
rect 1140 -57 1146 -23
rect 1180 -57 1186 -23
rect 1140 -102 1186 -57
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
