magic
tech sky130A
magscale 1 2
timestamp 1797753299
<< checkpaint >>
rect -1372 -1556 2988 1842
<< nmoslvt >>
rect 56 0 156 200
rect 216 0 316 200
rect 368 0 468 200
rect 524 0 624 200
rect 680 0 780 200
rect 836 0 936 200
rect 992 0 1092 200
rect 1148 0 1248 200
rect 1304 0 1404 200
rect 1460 0 1560 200
<< ndiff >>
rect 0 185 56 200
rect 0 151 11 185
rect 45 151 56 185
rect 0 117 56 151
rect 0 83 11 117
rect 45 83 56 117
rect 0 49 56 83
rect 0 15 11 49
rect 45 15 56 49
rect 0 0 56 15
rect 156 185 216 200
rect 156 151 167 185
rect 201 151 216 185
rect 156 117 216 151
rect 156 83 167 117
rect 201 83 216 117
rect 156 49 216 83
rect 156 15 167 49
rect 201 15 216 49
rect 156 0 216 15
rect 316 185 368 200
rect 316 151 323 185
rect 357 151 368 185
rect 316 117 368 151
rect 316 83 323 117
rect 357 83 368 117
rect 316 49 368 83
rect 316 15 323 49
rect 357 15 368 49
rect 316 0 368 15
rect 468 185 524 200
rect 468 151 479 185
rect 513 151 524 185
rect 468 117 524 151
rect 468 83 479 117
rect 513 83 524 117
rect 468 49 524 83
rect 468 15 479 49
rect 513 15 524 49
rect 468 0 524 15
rect 624 185 680 200
rect 624 151 635 185
rect 669 151 680 185
rect 624 117 680 151
rect 624 83 635 117
rect 669 83 680 117
rect 624 49 680 83
rect 624 15 635 49
rect 669 15 680 49
rect 624 0 680 15
rect 780 185 836 200
rect 780 151 791 185
rect 825 151 836 185
rect 780 117 836 151
rect 780 83 791 117
rect 825 83 836 117
rect 780 49 836 83
rect 780 15 791 49
rect 825 15 836 49
rect 780 0 836 15
rect 936 185 992 200
rect 936 151 947 185
rect 981 151 992 185
rect 936 117 992 151
rect 936 83 947 117
rect 981 83 992 117
rect 936 49 992 83
rect 936 15 947 49
rect 981 15 992 49
rect 936 0 992 15
rect 1092 185 1148 200
rect 1092 151 1103 185
rect 1137 151 1148 185
rect 1092 117 1148 151
rect 1092 83 1103 117
rect 1137 83 1148 117
rect 1092 49 1148 83
rect 1092 15 1103 49
rect 1137 15 1148 49
rect 1092 0 1148 15
rect 1248 185 1304 200
rect 1248 151 1259 185
rect 1293 151 1304 185
rect 1248 117 1304 151
rect 1248 83 1259 117
rect 1293 83 1304 117
rect 1248 49 1304 83
rect 1248 15 1259 49
rect 1293 15 1304 49
rect 1248 0 1304 15
rect 1404 185 1460 200
rect 1404 151 1415 185
rect 1449 151 1460 185
rect 1404 117 1460 151
rect 1404 83 1415 117
rect 1449 83 1460 117
rect 1404 49 1460 83
rect 1404 15 1415 49
rect 1449 15 1460 49
rect 1404 0 1460 15
rect 1560 185 1616 200
rect 1560 151 1571 185
rect 1605 151 1616 185
rect 1560 117 1616 151
rect 1560 83 1571 117
rect 1605 83 1616 117
rect 1560 49 1616 83
rect 1560 15 1571 49
rect 1605 15 1616 49
rect 1560 0 1616 15
<< ndiffc >>
rect 11 151 45 185
rect 11 83 45 117
rect 11 15 45 49
rect 167 151 201 185
rect 167 83 201 117
rect 167 15 201 49
rect 323 151 357 185
rect 323 83 357 117
rect 323 15 357 49
rect 479 151 513 185
rect 479 83 513 117
rect 479 15 513 49
rect 635 151 669 185
rect 635 83 669 117
rect 635 15 669 49
rect 791 151 825 185
rect 791 83 825 117
rect 791 15 825 49
rect 947 151 981 185
rect 947 83 981 117
rect 947 15 981 49
rect 1103 151 1137 185
rect 1103 83 1137 117
rect 1103 15 1137 49
rect 1259 151 1293 185
rect 1259 83 1293 117
rect 1259 15 1293 49
rect 1415 151 1449 185
rect 1415 83 1449 117
rect 1415 15 1449 49
rect 1571 151 1605 185
rect 1571 83 1605 117
rect 1571 15 1605 49
<< psubdiff >>
rect -112 570 1728 582
rect -112 536 -59 570
rect -25 536 9 570
rect 43 536 77 570
rect 111 536 145 570
rect 179 536 213 570
rect 247 536 281 570
rect 315 536 349 570
rect 383 536 417 570
rect 451 536 485 570
rect 519 536 553 570
rect 587 536 621 570
rect 655 536 689 570
rect 723 536 757 570
rect 791 536 825 570
rect 859 536 893 570
rect 927 536 961 570
rect 995 536 1029 570
rect 1063 536 1097 570
rect 1131 536 1165 570
rect 1199 536 1233 570
rect 1267 536 1301 570
rect 1335 536 1369 570
rect 1403 536 1437 570
rect 1471 536 1505 570
rect 1539 536 1573 570
rect 1607 536 1641 570
rect 1675 536 1728 570
rect -112 524 1728 536
rect -112 500 -54 524
rect -112 466 -100 500
rect -66 466 -54 500
rect -112 432 -54 466
rect -112 398 -100 432
rect -66 398 -54 432
rect -112 364 -54 398
rect -112 330 -100 364
rect -66 330 -54 364
rect 1670 500 1728 524
rect 1670 466 1682 500
rect 1716 466 1728 500
rect 1670 432 1728 466
rect 1670 398 1682 432
rect 1716 398 1728 432
rect 1670 364 1728 398
rect -112 296 -54 330
rect -112 262 -100 296
rect -66 262 -54 296
rect -112 228 -54 262
rect -112 194 -100 228
rect -66 194 -54 228
rect 1670 330 1682 364
rect 1716 330 1728 364
rect 1670 296 1728 330
rect 1670 262 1682 296
rect 1716 262 1728 296
rect 1670 228 1728 262
rect -112 160 -54 194
rect -112 126 -100 160
rect -66 126 -54 160
rect -112 92 -54 126
rect -112 58 -100 92
rect -66 58 -54 92
rect -112 24 -54 58
rect -112 -10 -100 24
rect -66 -10 -54 24
rect 1670 194 1682 228
rect 1716 194 1728 228
rect 1670 160 1728 194
rect 1670 126 1682 160
rect 1716 126 1728 160
rect 1670 92 1728 126
rect 1670 58 1682 92
rect 1716 58 1728 92
rect 1670 24 1728 58
rect -112 -44 -54 -10
rect -112 -78 -100 -44
rect -66 -78 -54 -44
rect -112 -112 -54 -78
rect -112 -146 -100 -112
rect -66 -146 -54 -112
rect 1670 -10 1682 24
rect 1716 -10 1728 24
rect 1670 -44 1728 -10
rect 1670 -78 1682 -44
rect 1716 -78 1728 -44
rect 1670 -112 1728 -78
rect -112 -180 -54 -146
rect -112 -214 -100 -180
rect -66 -214 -54 -180
rect -112 -238 -54 -214
rect 1670 -146 1682 -112
rect 1716 -146 1728 -112
rect 1670 -180 1728 -146
rect 1670 -214 1682 -180
rect 1716 -214 1728 -180
rect 1670 -238 1728 -214
rect -112 -250 1728 -238
rect -112 -284 -59 -250
rect -25 -284 9 -250
rect 43 -284 77 -250
rect 111 -284 145 -250
rect 179 -284 213 -250
rect 247 -284 281 -250
rect 315 -284 349 -250
rect 383 -284 417 -250
rect 451 -284 485 -250
rect 519 -284 553 -250
rect 587 -284 621 -250
rect 655 -284 689 -250
rect 723 -284 757 -250
rect 791 -284 825 -250
rect 859 -284 893 -250
rect 927 -284 961 -250
rect 995 -284 1029 -250
rect 1063 -284 1097 -250
rect 1131 -284 1165 -250
rect 1199 -284 1233 -250
rect 1267 -284 1301 -250
rect 1335 -284 1369 -250
rect 1403 -284 1437 -250
rect 1471 -284 1505 -250
rect 1539 -284 1573 -250
rect 1607 -284 1641 -250
rect 1675 -284 1728 -250
rect -112 -296 1728 -284
<< psubdiffcont >>
rect -59 536 -25 570
rect 9 536 43 570
rect 77 536 111 570
rect 145 536 179 570
rect 213 536 247 570
rect 281 536 315 570
rect 349 536 383 570
rect 417 536 451 570
rect 485 536 519 570
rect 553 536 587 570
rect 621 536 655 570
rect 689 536 723 570
rect 757 536 791 570
rect 825 536 859 570
rect 893 536 927 570
rect 961 536 995 570
rect 1029 536 1063 570
rect 1097 536 1131 570
rect 1165 536 1199 570
rect 1233 536 1267 570
rect 1301 536 1335 570
rect 1369 536 1403 570
rect 1437 536 1471 570
rect 1505 536 1539 570
rect 1573 536 1607 570
rect 1641 536 1675 570
rect -100 466 -66 500
rect -100 398 -66 432
rect -100 330 -66 364
rect 1682 466 1716 500
rect 1682 398 1716 432
rect -100 262 -66 296
rect -100 194 -66 228
rect 1682 330 1716 364
rect 1682 262 1716 296
rect -100 126 -66 160
rect -100 58 -66 92
rect -100 -10 -66 24
rect 1682 194 1716 228
rect 1682 126 1716 160
rect 1682 58 1716 92
rect -100 -78 -66 -44
rect -100 -146 -66 -112
rect 1682 -10 1716 24
rect 1682 -78 1716 -44
rect -100 -214 -66 -180
rect 1682 -146 1716 -112
rect 1682 -214 1716 -180
rect -59 -284 -25 -250
rect 9 -284 43 -250
rect 77 -284 111 -250
rect 145 -284 179 -250
rect 213 -284 247 -250
rect 281 -284 315 -250
rect 349 -284 383 -250
rect 417 -284 451 -250
rect 485 -284 519 -250
rect 553 -284 587 -250
rect 621 -284 655 -250
rect 689 -284 723 -250
rect 757 -284 791 -250
rect 825 -284 859 -250
rect 893 -284 927 -250
rect 961 -284 995 -250
rect 1029 -284 1063 -250
rect 1097 -284 1131 -250
rect 1165 -284 1199 -250
rect 1233 -284 1267 -250
rect 1301 -284 1335 -250
rect 1369 -284 1403 -250
rect 1437 -284 1471 -250
rect 1505 -284 1539 -250
rect 1573 -284 1607 -250
rect 1641 -284 1675 -250
<< poly >>
rect 212 318 1404 334
rect 212 284 247 318
rect 281 284 315 318
rect 349 284 383 318
rect 417 284 451 318
rect 485 284 519 318
rect 553 284 587 318
rect 621 284 655 318
rect 689 284 723 318
rect 757 284 791 318
rect 825 284 859 318
rect 893 284 927 318
rect 961 284 995 318
rect 1029 284 1063 318
rect 1097 284 1131 318
rect 1165 284 1199 318
rect 1233 284 1267 318
rect 1301 284 1335 318
rect 1369 284 1404 318
rect 212 268 1404 284
rect 56 200 156 226
rect 212 200 312 268
rect 368 200 468 268
rect 524 200 624 226
rect 680 200 780 226
rect 836 200 936 226
rect 992 200 1092 226
rect 1148 200 1248 268
rect 1304 200 1404 268
rect 1460 200 1560 226
rect 56 -47 156 0
rect 212 -26 312 0
rect 368 -26 468 0
rect 56 -81 89 -47
rect 123 -81 156 -47
rect 56 -91 156 -81
rect 524 -68 624 0
rect 680 -68 780 0
rect 836 -68 936 0
rect 992 -68 1092 0
rect 1148 -26 1248 0
rect 1304 -26 1404 0
rect 524 -84 1092 -68
rect 524 -118 553 -84
rect 587 -118 621 -84
rect 655 -118 689 -84
rect 723 -118 757 -84
rect 791 -118 825 -84
rect 859 -118 893 -84
rect 927 -118 961 -84
rect 995 -118 1029 -84
rect 1063 -118 1092 -84
rect 1460 -47 1560 0
rect 1460 -81 1493 -47
rect 1527 -81 1560 -47
rect 1460 -91 1560 -81
rect 524 -134 1092 -118
<< polycont >>
rect 247 284 281 318
rect 315 284 349 318
rect 383 284 417 318
rect 451 284 485 318
rect 519 284 553 318
rect 587 284 621 318
rect 655 284 689 318
rect 723 284 757 318
rect 791 284 825 318
rect 859 284 893 318
rect 927 284 961 318
rect 995 284 1029 318
rect 1063 284 1097 318
rect 1131 284 1165 318
rect 1199 284 1233 318
rect 1267 284 1301 318
rect 1335 284 1369 318
rect 89 -81 123 -47
rect 553 -118 587 -84
rect 621 -118 655 -84
rect 689 -118 723 -84
rect 757 -118 791 -84
rect 825 -118 859 -84
rect 893 -118 927 -84
rect 961 -118 995 -84
rect 1029 -118 1063 -84
rect 1493 -81 1527 -47
<< locali >>
rect -112 570 1728 582
rect -112 536 -73 570
rect -25 536 -1 570
rect 43 536 71 570
rect 111 536 143 570
rect 179 536 213 570
rect 249 536 281 570
rect 321 536 349 570
rect 393 536 417 570
rect 465 536 485 570
rect 537 536 553 570
rect 609 536 621 570
rect 681 536 689 570
rect 753 536 757 570
rect 859 536 863 570
rect 927 536 935 570
rect 995 536 1007 570
rect 1063 536 1079 570
rect 1131 536 1151 570
rect 1199 536 1223 570
rect 1267 536 1295 570
rect 1335 536 1367 570
rect 1403 536 1437 570
rect 1473 536 1505 570
rect 1545 536 1573 570
rect 1617 536 1641 570
rect 1689 536 1728 570
rect -112 524 1728 536
rect -112 500 -54 524
rect -112 450 -100 500
rect -66 450 -54 500
rect -112 432 -54 450
rect -112 378 -100 432
rect -66 378 -54 432
rect -112 364 -54 378
rect -112 306 -100 364
rect -66 306 -54 364
rect 1670 500 1728 524
rect 1670 450 1682 500
rect 1716 450 1728 500
rect 1670 432 1728 450
rect 1670 378 1682 432
rect 1716 378 1728 432
rect 1670 364 1728 378
rect -112 296 -54 306
rect -112 234 -100 296
rect -66 234 -54 296
rect 201 284 247 318
rect 281 284 315 318
rect 349 284 383 318
rect 417 284 451 318
rect 485 284 519 318
rect 553 284 587 318
rect 621 284 655 318
rect 689 284 723 318
rect 757 284 791 318
rect 825 284 859 318
rect 893 284 927 318
rect 961 284 995 318
rect 1029 284 1063 318
rect 1097 284 1131 318
rect 1165 284 1199 318
rect 1233 284 1267 318
rect 1301 284 1335 318
rect 1369 284 1385 318
rect 1670 306 1682 364
rect 1716 306 1728 364
rect 1670 296 1728 306
rect -112 228 -54 234
rect -112 162 -100 228
rect -66 162 -54 228
rect 1670 234 1682 296
rect 1716 234 1728 296
rect 1670 228 1728 234
rect -112 160 -54 162
rect -112 126 -100 160
rect -66 126 -54 160
rect -112 124 -54 126
rect -112 58 -100 124
rect -66 58 -54 124
rect -112 52 -54 58
rect -112 -10 -100 52
rect -66 -10 -54 52
rect 11 189 45 201
rect 11 117 45 151
rect 11 49 45 83
rect 11 -1 45 11
rect 167 189 201 201
rect 167 117 201 151
rect 167 49 201 83
rect 167 -1 201 11
rect 323 189 357 201
rect 323 117 357 151
rect 323 49 357 83
rect 323 -1 357 11
rect 479 189 513 201
rect 479 117 513 151
rect 479 49 513 83
rect 479 -1 513 11
rect 635 189 669 201
rect 635 117 669 151
rect 635 49 669 83
rect 635 -1 669 11
rect 791 189 825 201
rect 791 117 825 151
rect 791 49 825 83
rect 791 -1 825 11
rect 947 189 981 201
rect 947 117 981 151
rect 947 49 981 83
rect 947 -1 981 11
rect 1103 189 1137 201
rect 1103 117 1137 151
rect 1103 49 1137 83
rect 1103 -1 1137 11
rect 1259 189 1293 201
rect 1259 117 1293 151
rect 1259 49 1293 83
rect 1259 -1 1293 11
rect 1415 189 1449 201
rect 1415 117 1449 151
rect 1415 49 1449 83
rect 1415 -1 1449 11
rect 1571 189 1605 201
rect 1571 117 1605 151
rect 1571 49 1605 83
rect 1571 -1 1605 11
rect 1670 162 1682 228
rect 1716 162 1728 228
rect 1670 160 1728 162
rect 1670 126 1682 160
rect 1716 126 1728 160
rect 1670 124 1728 126
rect 1670 58 1682 124
rect 1716 58 1728 124
rect 1670 52 1728 58
rect -112 -20 -54 -10
rect -112 -78 -100 -20
rect -66 -47 -54 -20
rect 1670 -10 1682 52
rect 1716 -10 1728 52
rect 1670 -20 1728 -10
rect 1670 -47 1682 -20
rect -66 -78 89 -47
rect -112 -81 89 -78
rect 123 -81 139 -47
rect 1477 -81 1493 -47
rect 1527 -78 1682 -47
rect 1716 -78 1728 -20
rect 1527 -81 1728 -78
rect -112 -92 -54 -81
rect -112 -146 -100 -92
rect -66 -146 -54 -92
rect 537 -118 553 -84
rect 587 -118 621 -84
rect 669 -118 689 -84
rect 723 -118 757 -84
rect 791 -118 825 -84
rect 859 -118 893 -84
rect 927 -118 961 -84
rect 995 -118 1029 -84
rect 1063 -118 1079 -84
rect 1670 -92 1728 -81
rect -112 -164 -54 -146
rect -112 -214 -100 -164
rect -66 -214 -54 -164
rect -112 -238 -54 -214
rect 1670 -146 1682 -92
rect 1716 -146 1728 -92
rect 1670 -164 1728 -146
rect 1670 -214 1682 -164
rect 1716 -214 1728 -164
rect 1670 -238 1728 -214
rect -112 -250 1728 -238
rect -112 -284 -73 -250
rect -25 -284 -1 -250
rect 43 -284 71 -250
rect 111 -284 143 -250
rect 179 -284 213 -250
rect 249 -284 281 -250
rect 321 -284 349 -250
rect 393 -284 417 -250
rect 465 -284 485 -250
rect 537 -284 553 -250
rect 609 -284 621 -250
rect 681 -284 689 -250
rect 753 -284 757 -250
rect 859 -284 863 -250
rect 927 -284 935 -250
rect 995 -284 1007 -250
rect 1063 -284 1079 -250
rect 1131 -284 1151 -250
rect 1199 -284 1223 -250
rect 1267 -284 1295 -250
rect 1335 -284 1367 -250
rect 1403 -284 1437 -250
rect 1473 -284 1505 -250
rect 1545 -284 1573 -250
rect 1617 -284 1641 -250
rect 1689 -284 1728 -250
rect -112 -296 1728 -284
<< viali >>
rect -73 536 -59 570
rect -59 536 -39 570
rect -1 536 9 570
rect 9 536 33 570
rect 71 536 77 570
rect 77 536 105 570
rect 143 536 145 570
rect 145 536 177 570
rect 215 536 247 570
rect 247 536 249 570
rect 287 536 315 570
rect 315 536 321 570
rect 359 536 383 570
rect 383 536 393 570
rect 431 536 451 570
rect 451 536 465 570
rect 503 536 519 570
rect 519 536 537 570
rect 575 536 587 570
rect 587 536 609 570
rect 647 536 655 570
rect 655 536 681 570
rect 719 536 723 570
rect 723 536 753 570
rect 791 536 825 570
rect 863 536 893 570
rect 893 536 897 570
rect 935 536 961 570
rect 961 536 969 570
rect 1007 536 1029 570
rect 1029 536 1041 570
rect 1079 536 1097 570
rect 1097 536 1113 570
rect 1151 536 1165 570
rect 1165 536 1185 570
rect 1223 536 1233 570
rect 1233 536 1257 570
rect 1295 536 1301 570
rect 1301 536 1329 570
rect 1367 536 1369 570
rect 1369 536 1401 570
rect 1439 536 1471 570
rect 1471 536 1473 570
rect 1511 536 1539 570
rect 1539 536 1545 570
rect 1583 536 1607 570
rect 1607 536 1617 570
rect 1655 536 1675 570
rect 1675 536 1689 570
rect -100 466 -66 484
rect -100 450 -66 466
rect -100 398 -66 412
rect -100 378 -66 398
rect -100 330 -66 340
rect -100 306 -66 330
rect 1682 466 1716 484
rect 1682 450 1716 466
rect 1682 398 1716 412
rect 1682 378 1716 398
rect -100 262 -66 268
rect -100 234 -66 262
rect 167 284 201 318
rect 1682 330 1716 340
rect 1682 306 1716 330
rect -100 194 -66 196
rect -100 162 -66 194
rect 1682 262 1716 268
rect 1682 234 1716 262
rect -100 92 -66 124
rect -100 90 -66 92
rect -100 24 -66 52
rect -100 18 -66 24
rect 11 185 45 189
rect 11 155 45 185
rect 11 83 45 117
rect 11 15 45 45
rect 11 11 45 15
rect 167 185 201 189
rect 167 155 201 185
rect 167 83 201 117
rect 167 15 201 45
rect 167 11 201 15
rect 323 185 357 189
rect 323 155 357 185
rect 323 83 357 117
rect 323 15 357 45
rect 323 11 357 15
rect 479 185 513 189
rect 479 155 513 185
rect 479 83 513 117
rect 479 15 513 45
rect 479 11 513 15
rect 635 185 669 189
rect 635 155 669 185
rect 635 83 669 117
rect 635 15 669 45
rect 635 11 669 15
rect 791 185 825 189
rect 791 155 825 185
rect 791 83 825 117
rect 791 15 825 45
rect 791 11 825 15
rect 947 185 981 189
rect 947 155 981 185
rect 947 83 981 117
rect 947 15 981 45
rect 947 11 981 15
rect 1103 185 1137 189
rect 1103 155 1137 185
rect 1103 83 1137 117
rect 1103 15 1137 45
rect 1103 11 1137 15
rect 1259 185 1293 189
rect 1259 155 1293 185
rect 1259 83 1293 117
rect 1259 15 1293 45
rect 1259 11 1293 15
rect 1415 185 1449 189
rect 1415 155 1449 185
rect 1415 83 1449 117
rect 1415 15 1449 45
rect 1415 11 1449 15
rect 1571 185 1605 189
rect 1571 155 1605 185
rect 1571 83 1605 117
rect 1571 15 1605 45
rect 1571 11 1605 15
rect 1682 194 1716 196
rect 1682 162 1716 194
rect 1682 92 1716 124
rect 1682 90 1716 92
rect -100 -44 -66 -20
rect -100 -54 -66 -44
rect 1682 24 1716 52
rect 1682 18 1716 24
rect 1682 -44 1716 -20
rect 1682 -54 1716 -44
rect -100 -112 -66 -92
rect -100 -126 -66 -112
rect 635 -118 655 -84
rect 655 -118 669 -84
rect -100 -180 -66 -164
rect -100 -198 -66 -180
rect 1682 -112 1716 -92
rect 1682 -126 1716 -112
rect 1682 -180 1716 -164
rect 1682 -198 1716 -180
rect -73 -284 -59 -250
rect -59 -284 -39 -250
rect -1 -284 9 -250
rect 9 -284 33 -250
rect 71 -284 77 -250
rect 77 -284 105 -250
rect 143 -284 145 -250
rect 145 -284 177 -250
rect 215 -284 247 -250
rect 247 -284 249 -250
rect 287 -284 315 -250
rect 315 -284 321 -250
rect 359 -284 383 -250
rect 383 -284 393 -250
rect 431 -284 451 -250
rect 451 -284 465 -250
rect 503 -284 519 -250
rect 519 -284 537 -250
rect 575 -284 587 -250
rect 587 -284 609 -250
rect 647 -284 655 -250
rect 655 -284 681 -250
rect 719 -284 723 -250
rect 723 -284 753 -250
rect 791 -284 825 -250
rect 863 -284 893 -250
rect 893 -284 897 -250
rect 935 -284 961 -250
rect 961 -284 969 -250
rect 1007 -284 1029 -250
rect 1029 -284 1041 -250
rect 1079 -284 1097 -250
rect 1097 -284 1113 -250
rect 1151 -284 1165 -250
rect 1165 -284 1185 -250
rect 1223 -284 1233 -250
rect 1233 -284 1257 -250
rect 1295 -284 1301 -250
rect 1301 -284 1329 -250
rect 1367 -284 1369 -250
rect 1369 -284 1401 -250
rect 1439 -284 1471 -250
rect 1471 -284 1473 -250
rect 1511 -284 1539 -250
rect 1539 -284 1545 -250
rect 1583 -284 1607 -250
rect 1607 -284 1617 -250
rect 1655 -284 1675 -250
rect 1675 -284 1689 -250
<< metal1 >>
rect -106 570 1722 576
rect -106 536 -73 570
rect -39 536 -1 570
rect 33 536 71 570
rect 105 536 143 570
rect 177 536 215 570
rect 249 536 287 570
rect 321 536 359 570
rect 393 536 431 570
rect 465 536 503 570
rect 537 536 575 570
rect 609 536 647 570
rect 681 536 719 570
rect 753 536 791 570
rect 825 536 863 570
rect 897 536 935 570
rect 969 536 1007 570
rect 1041 536 1079 570
rect 1113 536 1151 570
rect 1185 536 1223 570
rect 1257 536 1295 570
rect 1329 536 1367 570
rect 1401 536 1439 570
rect 1473 536 1511 570
rect 1545 536 1583 570
rect 1617 536 1655 570
rect 1689 536 1722 570
rect -106 530 1722 536
rect -106 484 -60 530
rect -106 450 -100 484
rect -66 450 -60 484
rect -106 412 -60 450
rect 626 496 678 502
rect 626 438 678 444
rect 938 496 990 502
rect 938 438 990 444
rect 1676 484 1722 530
rect 1676 450 1682 484
rect 1716 450 1722 484
rect -106 378 -100 412
rect -66 378 -60 412
rect -106 340 -60 378
rect 314 416 366 422
rect 314 358 366 364
rect -106 306 -100 340
rect -66 306 -60 340
rect -106 268 -60 306
rect 155 318 213 330
rect 155 284 167 318
rect 201 284 213 318
rect 155 272 213 284
rect -106 234 -100 268
rect -66 234 -60 268
rect -106 196 -60 234
rect -106 162 -100 196
rect -66 162 -60 196
rect -106 124 -60 162
rect -106 90 -100 124
rect -66 90 -60 124
rect -106 52 -60 90
rect -106 18 -100 52
rect -66 18 -60 52
rect -106 -20 -60 18
rect -106 -54 -100 -20
rect -66 -54 -60 -20
rect -106 -92 -60 -54
rect -106 -126 -100 -92
rect -66 -126 -60 -92
rect -106 -164 -60 -126
rect -106 -198 -100 -164
rect -66 -198 -60 -164
rect -106 -244 -60 -198
rect 5 189 51 201
rect 5 155 11 189
rect 45 155 51 189
rect 5 117 51 155
rect 5 83 11 117
rect 45 83 51 117
rect 5 45 51 83
rect 5 11 11 45
rect 45 11 51 45
rect 5 -158 51 11
rect 161 189 207 201
rect 161 155 167 189
rect 201 155 207 189
rect 161 117 207 155
rect 161 83 167 117
rect 201 83 207 117
rect 161 45 207 83
rect 161 11 167 45
rect 201 11 207 45
rect 161 -158 207 11
rect 317 189 363 358
rect 317 155 323 189
rect 357 155 363 189
rect 317 117 363 155
rect 317 83 323 117
rect 357 83 363 117
rect 317 45 363 83
rect 317 11 323 45
rect 357 11 363 45
rect 317 -1 363 11
rect 473 189 519 201
rect 473 155 479 189
rect 513 155 519 189
rect 473 117 519 155
rect 473 83 479 117
rect 513 83 519 117
rect 473 45 519 83
rect 473 11 479 45
rect 513 11 519 45
rect 473 -158 519 11
rect 629 189 675 438
rect 629 155 635 189
rect 669 155 675 189
rect 629 117 675 155
rect 629 83 635 117
rect 669 83 675 117
rect 629 45 675 83
rect 629 11 635 45
rect 669 11 675 45
rect 629 -1 675 11
rect 785 189 831 201
rect 785 155 791 189
rect 825 155 831 189
rect 785 117 831 155
rect 785 83 791 117
rect 825 83 831 117
rect 785 45 831 83
rect 785 11 791 45
rect 825 11 831 45
rect 623 -84 681 -72
rect 623 -118 635 -84
rect 669 -118 681 -84
rect 623 -130 681 -118
rect 785 -158 831 11
rect 941 189 987 438
rect 1250 416 1302 422
rect 1250 358 1302 364
rect 1676 412 1722 450
rect 1676 378 1682 412
rect 1716 378 1722 412
rect 941 155 947 189
rect 981 155 987 189
rect 941 117 987 155
rect 941 83 947 117
rect 981 83 987 117
rect 941 45 987 83
rect 941 11 947 45
rect 981 11 987 45
rect 941 -1 987 11
rect 1097 189 1143 201
rect 1097 155 1103 189
rect 1137 155 1143 189
rect 1097 117 1143 155
rect 1097 83 1103 117
rect 1137 83 1143 117
rect 1097 45 1143 83
rect 1097 11 1103 45
rect 1137 11 1143 45
rect 1097 -158 1143 11
rect 1253 189 1299 358
rect 1676 340 1722 378
rect 1676 306 1682 340
rect 1716 306 1722 340
rect 1676 268 1722 306
rect 1676 234 1682 268
rect 1716 234 1722 268
rect 1253 155 1259 189
rect 1293 155 1299 189
rect 1253 117 1299 155
rect 1253 83 1259 117
rect 1293 83 1299 117
rect 1253 45 1299 83
rect 1253 11 1259 45
rect 1293 11 1299 45
rect 1253 -1 1299 11
rect 1409 189 1455 201
rect 1409 155 1415 189
rect 1449 155 1455 189
rect 1409 117 1455 155
rect 1409 83 1415 117
rect 1449 83 1455 117
rect 1409 45 1455 83
rect 1409 11 1415 45
rect 1449 11 1455 45
rect 1409 -158 1455 11
rect 1565 189 1611 201
rect 1565 155 1571 189
rect 1605 155 1611 189
rect 1565 117 1611 155
rect 1565 83 1571 117
rect 1605 83 1611 117
rect 1565 45 1611 83
rect 1565 11 1571 45
rect 1605 11 1611 45
rect 1565 -158 1611 11
rect 5 -216 1611 -158
rect 1676 196 1722 234
rect 1676 162 1682 196
rect 1716 162 1722 196
rect 1676 124 1722 162
rect 1676 90 1682 124
rect 1716 90 1722 124
rect 1676 52 1722 90
rect 1676 18 1682 52
rect 1716 18 1722 52
rect 1676 -20 1722 18
rect 1676 -54 1682 -20
rect 1716 -54 1722 -20
rect 1676 -92 1722 -54
rect 1676 -126 1682 -92
rect 1716 -126 1722 -92
rect 1676 -164 1722 -126
rect 1676 -198 1682 -164
rect 1716 -198 1722 -164
rect 1676 -244 1722 -198
rect -106 -250 1722 -244
rect -106 -284 -73 -250
rect -39 -284 -1 -250
rect 33 -284 71 -250
rect 105 -284 143 -250
rect 177 -284 215 -250
rect 249 -284 287 -250
rect 321 -284 359 -250
rect 393 -284 431 -250
rect 465 -284 503 -250
rect 537 -284 575 -250
rect 609 -284 647 -250
rect 681 -284 719 -250
rect 753 -284 791 -250
rect 825 -284 863 -250
rect 897 -284 935 -250
rect 969 -284 1007 -250
rect 1041 -284 1079 -250
rect 1113 -284 1151 -250
rect 1185 -284 1223 -250
rect 1257 -284 1295 -250
rect 1329 -284 1367 -250
rect 1401 -284 1439 -250
rect 1473 -284 1511 -250
rect 1545 -284 1583 -250
rect 1617 -284 1655 -250
rect 1689 -284 1722 -250
rect -106 -290 1722 -284
<< via1 >>
rect 626 444 678 496
rect 938 444 990 496
rect 314 364 366 416
rect 1250 364 1302 416
<< metal2 >>
rect 620 444 626 496
rect 678 444 938 496
rect 990 444 996 496
rect 308 364 314 416
rect 366 364 1250 416
rect 1302 364 1308 416
<< labels >>
rlabel metal2 308 364 1308 416 0 DA
port 1 nsew
rlabel metal2 620 444 996 496 0 DB
port 2 nsew
rlabel metal1 155 272 213 330 0 GA
port 3 nsew
rlabel metal1 623 -130 681 -72 0 GB
port 4 nsew
rlabel metal1 5 -216 1611 -158 0 S
port 5 nsew
rlabel metal1 -106 -290 -60 -244 0 B
port 6 nsew
<< end >>
