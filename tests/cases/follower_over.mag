magic
tech sky130A
magscale 1 2
timestamp 1797754715
<< checkpaint >>
rect -1392 -1446 3632 2134
<< nnmos >>
rect 56 0 156 200
rect 220 0 320 200
rect 368 0 468 200
rect 524 0 624 200
rect 680 0 780 200
rect 836 0 936 200
rect 992 0 1092 200
rect 1148 0 1248 200
rect 1304 0 1404 200
rect 1460 0 1560 200
rect 1616 0 1716 200
rect 1772 0 1872 200
rect 1928 0 2028 200
rect 2084 0 2184 200
<< mvndiff >>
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
rect 156 185 220 200
rect 156 151 167 185
rect 201 151 220 185
rect 156 117 220 151
rect 156 83 167 117
rect 201 83 220 117
rect 156 49 220 83
rect 156 15 167 49
rect 201 15 220 49
rect 156 0 220 15
rect 320 185 368 200
rect 320 151 323 185
rect 357 151 368 185
rect 320 117 368 151
rect 320 83 323 117
rect 357 83 368 117
rect 320 49 368 83
rect 320 15 323 49
rect 357 15 368 49
rect 320 0 368 15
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
rect 1716 185 1772 200
rect 1716 151 1727 185
rect 1761 151 1772 185
rect 1716 117 1772 151
rect 1716 83 1727 117
rect 1761 83 1772 117
rect 1716 49 1772 83
rect 1716 15 1727 49
rect 1761 15 1772 49
rect 1716 0 1772 15
rect 1872 185 1928 200
rect 1872 151 1883 185
rect 1917 151 1928 185
rect 1872 117 1928 151
rect 1872 83 1883 117
rect 1917 83 1928 117
rect 1872 49 1928 83
rect 1872 15 1883 49
rect 1917 15 1928 49
rect 1872 0 1928 15
rect 2028 185 2084 200
rect 2028 151 2039 185
rect 2073 151 2084 185
rect 2028 117 2084 151
rect 2028 83 2039 117
rect 2073 83 2084 117
rect 2028 49 2084 83
rect 2028 15 2039 49
rect 2073 15 2084 49
rect 2028 0 2084 15
rect 2184 185 2240 200
rect 2184 151 2195 185
rect 2229 151 2240 185
rect 2184 117 2240 151
rect 2184 83 2195 117
rect 2229 83 2240 117
rect 2184 49 2240 83
rect 2184 15 2195 49
rect 2229 15 2240 49
rect 2184 0 2240 15
<< mvndiffc >>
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
rect 1727 151 1761 185
rect 1727 83 1761 117
rect 1727 15 1761 49
rect 1883 151 1917 185
rect 1883 83 1917 117
rect 1883 15 1917 49
rect 2039 151 2073 185
rect 2039 83 2073 117
rect 2039 15 2073 49
rect 2195 151 2229 185
rect 2195 83 2229 117
rect 2195 15 2229 49
<< mvpsubdiff >>
rect -132 862 2372 874
rect -132 828 -87 862
rect -53 828 -19 862
rect 15 828 49 862
rect 83 828 117 862
rect 151 828 185 862
rect 219 828 253 862
rect 287 828 321 862
rect 355 828 389 862
rect 423 828 457 862
rect 491 828 525 862
rect 559 828 593 862
rect 627 828 661 862
rect 695 828 729 862
rect 763 828 797 862
rect 831 828 865 862
rect 899 828 933 862
rect 967 828 1001 862
rect 1035 828 1069 862
rect 1103 828 1137 862
rect 1171 828 1205 862
rect 1239 828 1273 862
rect 1307 828 1341 862
rect 1375 828 1409 862
rect 1443 828 1477 862
rect 1511 828 1545 862
rect 1579 828 1613 862
rect 1647 828 1681 862
rect 1715 828 1749 862
rect 1783 828 1817 862
rect 1851 828 1885 862
rect 1919 828 1953 862
rect 1987 828 2021 862
rect 2055 828 2089 862
rect 2123 828 2157 862
rect 2191 828 2225 862
rect 2259 828 2293 862
rect 2327 828 2372 862
rect -132 816 2372 828
rect -132 769 -74 816
rect -132 735 -120 769
rect -86 735 -74 769
rect -132 701 -74 735
rect -132 667 -120 701
rect -86 667 -74 701
rect -132 633 -74 667
rect -132 599 -120 633
rect -86 599 -74 633
rect -132 565 -74 599
rect -132 531 -120 565
rect -86 531 -74 565
rect -132 497 -74 531
rect -132 463 -120 497
rect -86 463 -74 497
rect -132 429 -74 463
rect -132 395 -120 429
rect -86 395 -74 429
rect -132 361 -74 395
rect -132 327 -120 361
rect -86 327 -74 361
rect -132 293 -74 327
rect 2314 769 2372 816
rect 2314 735 2326 769
rect 2360 735 2372 769
rect 2314 701 2372 735
rect 2314 667 2326 701
rect 2360 667 2372 701
rect 2314 633 2372 667
rect 2314 599 2326 633
rect 2360 599 2372 633
rect 2314 565 2372 599
rect 2314 531 2326 565
rect 2360 531 2372 565
rect 2314 497 2372 531
rect 2314 463 2326 497
rect 2360 463 2372 497
rect 2314 429 2372 463
rect 2314 395 2326 429
rect 2360 395 2372 429
rect 2314 361 2372 395
rect 2314 327 2326 361
rect 2360 327 2372 361
rect -132 259 -120 293
rect -86 259 -74 293
rect -132 225 -74 259
rect -132 191 -120 225
rect -86 191 -74 225
rect 2314 293 2372 327
rect 2314 259 2326 293
rect 2360 259 2372 293
rect 2314 225 2372 259
rect -132 157 -74 191
rect -132 123 -120 157
rect -86 123 -74 157
rect -132 89 -74 123
rect -132 55 -120 89
rect -86 55 -74 89
rect -132 21 -74 55
rect -132 -13 -120 21
rect -86 -13 -74 21
rect 2314 191 2326 225
rect 2360 191 2372 225
rect 2314 157 2372 191
rect 2314 123 2326 157
rect 2360 123 2372 157
rect 2314 89 2372 123
rect 2314 55 2326 89
rect 2360 55 2372 89
rect 2314 21 2372 55
rect -132 -47 -74 -13
rect -132 -81 -120 -47
rect -86 -81 -74 -47
rect -132 -128 -74 -81
rect 2314 -13 2326 21
rect 2360 -13 2372 21
rect 2314 -47 2372 -13
rect 2314 -81 2326 -47
rect 2360 -81 2372 -47
rect 2314 -128 2372 -81
rect -132 -140 2372 -128
rect -132 -174 -87 -140
rect -53 -174 -19 -140
rect 15 -174 49 -140
rect 83 -174 117 -140
rect 151 -174 185 -140
rect 219 -174 253 -140
rect 287 -174 321 -140
rect 355 -174 389 -140
rect 423 -174 457 -140
rect 491 -174 525 -140
rect 559 -174 593 -140
rect 627 -174 661 -140
rect 695 -174 729 -140
rect 763 -174 797 -140
rect 831 -174 865 -140
rect 899 -174 933 -140
rect 967 -174 1001 -140
rect 1035 -174 1069 -140
rect 1103 -174 1137 -140
rect 1171 -174 1205 -140
rect 1239 -174 1273 -140
rect 1307 -174 1341 -140
rect 1375 -174 1409 -140
rect 1443 -174 1477 -140
rect 1511 -174 1545 -140
rect 1579 -174 1613 -140
rect 1647 -174 1681 -140
rect 1715 -174 1749 -140
rect 1783 -174 1817 -140
rect 1851 -174 1885 -140
rect 1919 -174 1953 -140
rect 1987 -174 2021 -140
rect 2055 -174 2089 -140
rect 2123 -174 2157 -140
rect 2191 -174 2225 -140
rect 2259 -174 2293 -140
rect 2327 -174 2372 -140
rect -132 -186 2372 -174
<< mvpsubdiffcont >>
rect -87 828 -53 862
rect -19 828 15 862
rect 49 828 83 862
rect 117 828 151 862
rect 185 828 219 862
rect 253 828 287 862
rect 321 828 355 862
rect 389 828 423 862
rect 457 828 491 862
rect 525 828 559 862
rect 593 828 627 862
rect 661 828 695 862
rect 729 828 763 862
rect 797 828 831 862
rect 865 828 899 862
rect 933 828 967 862
rect 1001 828 1035 862
rect 1069 828 1103 862
rect 1137 828 1171 862
rect 1205 828 1239 862
rect 1273 828 1307 862
rect 1341 828 1375 862
rect 1409 828 1443 862
rect 1477 828 1511 862
rect 1545 828 1579 862
rect 1613 828 1647 862
rect 1681 828 1715 862
rect 1749 828 1783 862
rect 1817 828 1851 862
rect 1885 828 1919 862
rect 1953 828 1987 862
rect 2021 828 2055 862
rect 2089 828 2123 862
rect 2157 828 2191 862
rect 2225 828 2259 862
rect 2293 828 2327 862
rect -120 735 -86 769
rect -120 667 -86 701
rect -120 599 -86 633
rect -120 531 -86 565
rect -120 463 -86 497
rect -120 395 -86 429
rect -120 327 -86 361
rect 2326 735 2360 769
rect 2326 667 2360 701
rect 2326 599 2360 633
rect 2326 531 2360 565
rect 2326 463 2360 497
rect 2326 395 2360 429
rect 2326 327 2360 361
rect -120 259 -86 293
rect -120 191 -86 225
rect 2326 259 2360 293
rect -120 123 -86 157
rect -120 55 -86 89
rect -120 -13 -86 21
rect 2326 191 2360 225
rect 2326 123 2360 157
rect 2326 55 2360 89
rect -120 -81 -86 -47
rect 2326 -13 2360 21
rect 2326 -81 2360 -47
rect -87 -174 -53 -140
rect -19 -174 15 -140
rect 49 -174 83 -140
rect 117 -174 151 -140
rect 185 -174 219 -140
rect 253 -174 287 -140
rect 321 -174 355 -140
rect 389 -174 423 -140
rect 457 -174 491 -140
rect 525 -174 559 -140
rect 593 -174 627 -140
rect 661 -174 695 -140
rect 729 -174 763 -140
rect 797 -174 831 -140
rect 865 -174 899 -140
rect 933 -174 967 -140
rect 1001 -174 1035 -140
rect 1069 -174 1103 -140
rect 1137 -174 1171 -140
rect 1205 -174 1239 -140
rect 1273 -174 1307 -140
rect 1341 -174 1375 -140
rect 1409 -174 1443 -140
rect 1477 -174 1511 -140
rect 1545 -174 1579 -140
rect 1613 -174 1647 -140
rect 1681 -174 1715 -140
rect 1749 -174 1783 -140
rect 1817 -174 1851 -140
rect 1885 -174 1919 -140
rect 1953 -174 1987 -140
rect 2021 -174 2055 -140
rect 2089 -174 2123 -140
rect 2157 -174 2191 -140
rect 2225 -174 2259 -140
rect 2293 -174 2327 -140
<< poly >>
rect 212 290 312 306
rect 212 256 245 290
rect 279 256 312 290
rect 56 200 156 226
rect 212 200 312 256
rect 368 290 468 306
rect 368 256 401 290
rect 435 256 468 290
rect 368 200 468 256
rect 524 290 624 306
rect 524 256 557 290
rect 591 256 624 290
rect 524 200 624 256
rect 680 290 780 306
rect 680 256 713 290
rect 747 256 780 290
rect 680 200 780 256
rect 836 290 936 306
rect 836 256 869 290
rect 903 256 936 290
rect 836 200 936 256
rect 992 290 1092 306
rect 992 256 1025 290
rect 1059 256 1092 290
rect 992 200 1092 256
rect 1148 290 1248 306
rect 1148 256 1181 290
rect 1215 256 1248 290
rect 1148 200 1248 256
rect 1304 290 1404 306
rect 1304 256 1337 290
rect 1371 256 1404 290
rect 1304 200 1404 256
rect 1460 290 1560 306
rect 1460 256 1493 290
rect 1527 256 1560 290
rect 1460 200 1560 256
rect 1616 290 1716 306
rect 1616 256 1649 290
rect 1683 256 1716 290
rect 1616 200 1716 256
rect 1772 290 1872 306
rect 1772 256 1805 290
rect 1839 256 1872 290
rect 1772 200 1872 256
rect 1928 290 2028 306
rect 1928 256 1961 290
rect 1995 256 2028 290
rect 1928 200 2028 256
rect 2084 200 2184 226
rect 56 -47 156 0
rect 212 -26 312 0
rect 368 -26 468 0
rect 524 -26 624 0
rect 680 -26 780 0
rect 836 -26 936 0
rect 992 -26 1092 0
rect 1148 -26 1248 0
rect 1304 -26 1404 0
rect 1460 -26 1560 0
rect 1616 -26 1716 0
rect 1772 -26 1872 0
rect 1928 -26 2028 0
rect 56 -81 89 -47
rect 123 -81 156 -47
rect 56 -91 156 -81
rect 2084 -47 2184 0
rect 2084 -81 2117 -47
rect 2151 -81 2184 -47
rect 2084 -91 2184 -81
<< polycont >>
rect 245 256 279 290
rect 401 256 435 290
rect 557 256 591 290
rect 713 256 747 290
rect 869 256 903 290
rect 1025 256 1059 290
rect 1181 256 1215 290
rect 1337 256 1371 290
rect 1493 256 1527 290
rect 1649 256 1683 290
rect 1805 256 1839 290
rect 1961 256 1995 290
rect 89 -81 123 -47
rect 2117 -81 2151 -47
<< locali >>
rect -132 862 2372 874
rect -132 828 -87 862
rect -51 828 -19 862
rect 21 828 49 862
rect 93 828 117 862
rect 165 828 185 862
rect 237 828 253 862
rect 309 828 321 862
rect 381 828 389 862
rect 453 828 457 862
rect 559 828 563 862
rect 627 828 635 862
rect 695 828 707 862
rect 763 828 779 862
rect 831 828 851 862
rect 899 828 923 862
rect 967 828 995 862
rect 1035 828 1067 862
rect 1103 828 1137 862
rect 1173 828 1205 862
rect 1245 828 1273 862
rect 1317 828 1341 862
rect 1389 828 1409 862
rect 1461 828 1477 862
rect 1533 828 1545 862
rect 1605 828 1613 862
rect 1677 828 1681 862
rect 1783 828 1787 862
rect 1851 828 1859 862
rect 1919 828 1931 862
rect 1987 828 2003 862
rect 2055 828 2075 862
rect 2123 828 2147 862
rect 2191 828 2219 862
rect 2259 828 2291 862
rect 2327 828 2372 862
rect -132 816 2372 828
rect -132 769 -74 816
rect -132 723 -120 769
rect -86 723 -74 769
rect -132 701 -74 723
rect -132 651 -120 701
rect -86 651 -74 701
rect -132 633 -74 651
rect -132 579 -120 633
rect -86 579 -74 633
rect -132 565 -74 579
rect -132 507 -120 565
rect -86 507 -74 565
rect -132 497 -74 507
rect -132 435 -120 497
rect -86 435 -74 497
rect -132 429 -74 435
rect -132 363 -120 429
rect -86 363 -74 429
rect -132 361 -74 363
rect -132 327 -120 361
rect -86 327 -74 361
rect -132 325 -74 327
rect -132 259 -120 325
rect -86 259 -74 325
rect 2314 769 2372 816
rect 2314 723 2326 769
rect 2360 723 2372 769
rect 2314 701 2372 723
rect 2314 651 2326 701
rect 2360 651 2372 701
rect 2314 633 2372 651
rect 2314 579 2326 633
rect 2360 579 2372 633
rect 2314 565 2372 579
rect 2314 507 2326 565
rect 2360 507 2372 565
rect 2314 497 2372 507
rect 2314 435 2326 497
rect 2360 435 2372 497
rect 2314 429 2372 435
rect 2314 363 2326 429
rect 2360 363 2372 429
rect 2314 361 2372 363
rect 2314 327 2326 361
rect 2360 327 2372 361
rect 2314 325 2372 327
rect -132 253 -74 259
rect 229 256 245 290
rect 279 256 295 290
rect 385 256 401 290
rect 435 256 451 290
rect 541 256 557 290
rect 591 256 607 290
rect 697 256 713 290
rect 747 256 763 290
rect 853 256 869 290
rect 903 256 919 290
rect 1009 256 1025 290
rect 1059 256 1075 290
rect 1165 256 1181 290
rect 1215 256 1231 290
rect 1321 256 1337 290
rect 1371 256 1387 290
rect 1477 256 1493 290
rect 1527 256 1543 290
rect 1633 256 1649 290
rect 1683 256 1699 290
rect 1789 256 1805 290
rect 1839 256 1855 290
rect 1945 256 1961 290
rect 1995 256 2011 290
rect 2314 259 2326 325
rect 2360 259 2372 325
rect -132 191 -120 253
rect -86 191 -74 253
rect 2314 253 2372 259
rect -132 181 -74 191
rect -132 123 -120 181
rect -86 123 -74 181
rect -132 109 -74 123
rect -132 55 -120 109
rect -86 55 -74 109
rect -132 37 -74 55
rect -132 -13 -120 37
rect -86 -13 -74 37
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
rect 1727 189 1761 201
rect 1727 117 1761 151
rect 1727 49 1761 83
rect 1727 -1 1761 11
rect 1883 189 1917 201
rect 1883 117 1917 151
rect 1883 49 1917 83
rect 1883 -1 1917 11
rect 2039 189 2073 201
rect 2039 117 2073 151
rect 2039 49 2073 83
rect 2039 -1 2073 11
rect 2195 189 2229 201
rect 2195 117 2229 151
rect 2195 49 2229 83
rect 2195 -1 2229 11
rect 2314 191 2326 253
rect 2360 191 2372 253
rect 2314 181 2372 191
rect 2314 123 2326 181
rect 2360 123 2372 181
rect 2314 109 2372 123
rect 2314 55 2326 109
rect 2360 55 2372 109
rect 2314 37 2372 55
rect -132 -35 -74 -13
rect -132 -81 -120 -35
rect -86 -47 -74 -35
rect 2314 -13 2326 37
rect 2360 -13 2372 37
rect 2314 -35 2372 -13
rect 2314 -47 2326 -35
rect -86 -81 89 -47
rect 123 -81 139 -47
rect 2101 -81 2117 -47
rect 2151 -81 2326 -47
rect 2360 -81 2372 -35
rect -132 -128 -74 -81
rect 2314 -128 2372 -81
rect -132 -140 2372 -128
rect -132 -174 -87 -140
rect -51 -174 -19 -140
rect 21 -174 49 -140
rect 93 -174 117 -140
rect 165 -174 185 -140
rect 237 -174 253 -140
rect 309 -174 321 -140
rect 381 -174 389 -140
rect 453 -174 457 -140
rect 559 -174 563 -140
rect 627 -174 635 -140
rect 695 -174 707 -140
rect 763 -174 779 -140
rect 831 -174 851 -140
rect 899 -174 923 -140
rect 967 -174 995 -140
rect 1035 -174 1067 -140
rect 1103 -174 1137 -140
rect 1173 -174 1205 -140
rect 1245 -174 1273 -140
rect 1317 -174 1341 -140
rect 1389 -174 1409 -140
rect 1461 -174 1477 -140
rect 1533 -174 1545 -140
rect 1605 -174 1613 -140
rect 1677 -174 1681 -140
rect 1783 -174 1787 -140
rect 1851 -174 1859 -140
rect 1919 -174 1931 -140
rect 1987 -174 2003 -140
rect 2055 -174 2075 -140
rect 2123 -174 2147 -140
rect 2191 -174 2219 -140
rect 2259 -174 2291 -140
rect 2327 -174 2372 -140
rect -132 -186 2372 -174
<< viali >>
rect -85 828 -53 862
rect -53 828 -51 862
rect -13 828 15 862
rect 15 828 21 862
rect 59 828 83 862
rect 83 828 93 862
rect 131 828 151 862
rect 151 828 165 862
rect 203 828 219 862
rect 219 828 237 862
rect 275 828 287 862
rect 287 828 309 862
rect 347 828 355 862
rect 355 828 381 862
rect 419 828 423 862
rect 423 828 453 862
rect 491 828 525 862
rect 563 828 593 862
rect 593 828 597 862
rect 635 828 661 862
rect 661 828 669 862
rect 707 828 729 862
rect 729 828 741 862
rect 779 828 797 862
rect 797 828 813 862
rect 851 828 865 862
rect 865 828 885 862
rect 923 828 933 862
rect 933 828 957 862
rect 995 828 1001 862
rect 1001 828 1029 862
rect 1067 828 1069 862
rect 1069 828 1101 862
rect 1139 828 1171 862
rect 1171 828 1173 862
rect 1211 828 1239 862
rect 1239 828 1245 862
rect 1283 828 1307 862
rect 1307 828 1317 862
rect 1355 828 1375 862
rect 1375 828 1389 862
rect 1427 828 1443 862
rect 1443 828 1461 862
rect 1499 828 1511 862
rect 1511 828 1533 862
rect 1571 828 1579 862
rect 1579 828 1605 862
rect 1643 828 1647 862
rect 1647 828 1677 862
rect 1715 828 1749 862
rect 1787 828 1817 862
rect 1817 828 1821 862
rect 1859 828 1885 862
rect 1885 828 1893 862
rect 1931 828 1953 862
rect 1953 828 1965 862
rect 2003 828 2021 862
rect 2021 828 2037 862
rect 2075 828 2089 862
rect 2089 828 2109 862
rect 2147 828 2157 862
rect 2157 828 2181 862
rect 2219 828 2225 862
rect 2225 828 2253 862
rect 2291 828 2293 862
rect 2293 828 2325 862
rect -120 735 -86 757
rect -120 723 -86 735
rect -120 667 -86 685
rect -120 651 -86 667
rect -120 599 -86 613
rect -120 579 -86 599
rect -120 531 -86 541
rect -120 507 -86 531
rect -120 463 -86 469
rect -120 435 -86 463
rect -120 395 -86 397
rect -120 363 -86 395
rect -120 293 -86 325
rect -120 291 -86 293
rect 2326 735 2360 757
rect 2326 723 2360 735
rect 2326 667 2360 685
rect 2326 651 2360 667
rect 2326 599 2360 613
rect 2326 579 2360 599
rect 2326 531 2360 541
rect 2326 507 2360 531
rect 2326 463 2360 469
rect 2326 435 2360 463
rect 2326 395 2360 397
rect 2326 363 2360 395
rect 245 256 279 290
rect 401 256 435 290
rect 557 256 591 290
rect 713 256 747 290
rect 869 256 903 290
rect 1025 256 1059 290
rect 1181 256 1215 290
rect 1337 256 1371 290
rect 1493 256 1527 290
rect 1649 256 1683 290
rect 1805 256 1839 290
rect 1961 256 1995 290
rect 2326 293 2360 325
rect 2326 291 2360 293
rect -120 225 -86 253
rect -120 219 -86 225
rect -120 157 -86 181
rect -120 147 -86 157
rect -120 89 -86 109
rect -120 75 -86 89
rect -120 21 -86 37
rect -120 3 -86 21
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
rect 1727 185 1761 189
rect 1727 155 1761 185
rect 1727 83 1761 117
rect 1727 15 1761 45
rect 1727 11 1761 15
rect 1883 185 1917 189
rect 1883 155 1917 185
rect 1883 83 1917 117
rect 1883 15 1917 45
rect 1883 11 1917 15
rect 2039 185 2073 189
rect 2039 155 2073 185
rect 2039 83 2073 117
rect 2039 15 2073 45
rect 2039 11 2073 15
rect 2195 185 2229 189
rect 2195 155 2229 185
rect 2195 83 2229 117
rect 2195 15 2229 45
rect 2195 11 2229 15
rect 2326 225 2360 253
rect 2326 219 2360 225
rect 2326 157 2360 181
rect 2326 147 2360 157
rect 2326 89 2360 109
rect 2326 75 2360 89
rect -120 -47 -86 -35
rect 2326 21 2360 37
rect 2326 3 2360 21
rect 2326 -47 2360 -35
rect -120 -69 -86 -47
rect 2326 -69 2360 -47
rect -85 -174 -53 -140
rect -53 -174 -51 -140
rect -13 -174 15 -140
rect 15 -174 21 -140
rect 59 -174 83 -140
rect 83 -174 93 -140
rect 131 -174 151 -140
rect 151 -174 165 -140
rect 203 -174 219 -140
rect 219 -174 237 -140
rect 275 -174 287 -140
rect 287 -174 309 -140
rect 347 -174 355 -140
rect 355 -174 381 -140
rect 419 -174 423 -140
rect 423 -174 453 -140
rect 491 -174 525 -140
rect 563 -174 593 -140
rect 593 -174 597 -140
rect 635 -174 661 -140
rect 661 -174 669 -140
rect 707 -174 729 -140
rect 729 -174 741 -140
rect 779 -174 797 -140
rect 797 -174 813 -140
rect 851 -174 865 -140
rect 865 -174 885 -140
rect 923 -174 933 -140
rect 933 -174 957 -140
rect 995 -174 1001 -140
rect 1001 -174 1029 -140
rect 1067 -174 1069 -140
rect 1069 -174 1101 -140
rect 1139 -174 1171 -140
rect 1171 -174 1173 -140
rect 1211 -174 1239 -140
rect 1239 -174 1245 -140
rect 1283 -174 1307 -140
rect 1307 -174 1317 -140
rect 1355 -174 1375 -140
rect 1375 -174 1389 -140
rect 1427 -174 1443 -140
rect 1443 -174 1461 -140
rect 1499 -174 1511 -140
rect 1511 -174 1533 -140
rect 1571 -174 1579 -140
rect 1579 -174 1605 -140
rect 1643 -174 1647 -140
rect 1647 -174 1677 -140
rect 1715 -174 1749 -140
rect 1787 -174 1817 -140
rect 1817 -174 1821 -140
rect 1859 -174 1885 -140
rect 1885 -174 1893 -140
rect 1931 -174 1953 -140
rect 1953 -174 1965 -140
rect 2003 -174 2021 -140
rect 2021 -174 2037 -140
rect 2075 -174 2089 -140
rect 2089 -174 2109 -140
rect 2147 -174 2157 -140
rect 2157 -174 2181 -140
rect 2219 -174 2225 -140
rect 2225 -174 2253 -140
rect 2291 -174 2293 -140
rect 2293 -174 2325 -140
<< metal1 >>
rect -126 862 2366 868
rect -126 828 -85 862
rect -51 828 -13 862
rect 21 828 59 862
rect 93 828 131 862
rect 165 828 203 862
rect 237 828 275 862
rect 309 828 347 862
rect 381 828 419 862
rect 453 828 491 862
rect 525 828 563 862
rect 597 828 635 862
rect 669 828 707 862
rect 741 828 779 862
rect 813 828 851 862
rect 885 828 923 862
rect 957 828 995 862
rect 1029 828 1067 862
rect 1101 828 1139 862
rect 1173 828 1211 862
rect 1245 828 1283 862
rect 1317 828 1355 862
rect 1389 828 1427 862
rect 1461 828 1499 862
rect 1533 828 1571 862
rect 1605 828 1643 862
rect 1677 828 1715 862
rect 1749 828 1787 862
rect 1821 828 1859 862
rect 1893 828 1931 862
rect 1965 828 2003 862
rect 2037 828 2075 862
rect 2109 828 2147 862
rect 2181 828 2219 862
rect 2253 828 2291 862
rect 2325 828 2366 862
rect -126 822 2366 828
rect -126 757 -80 822
rect -126 723 -120 757
rect -86 723 -80 757
rect 860 788 912 794
rect 860 730 912 736
rect 1016 788 1068 794
rect 1016 730 1068 736
rect 1172 788 1224 794
rect 1172 730 1224 736
rect 1328 788 1380 794
rect 1328 730 1380 736
rect 2320 757 2366 822
rect -126 685 -80 723
rect -126 651 -120 685
rect -86 651 -80 685
rect -126 613 -80 651
rect 548 708 600 714
rect 548 650 600 656
rect 704 708 756 714
rect 704 650 756 656
rect -126 579 -120 613
rect -86 579 -80 613
rect -126 541 -80 579
rect 236 628 288 634
rect 236 570 288 576
rect 392 628 444 634
rect 392 570 444 576
rect -126 507 -120 541
rect -86 507 -80 541
rect -126 469 -80 507
rect -126 435 -120 469
rect -86 435 -80 469
rect -126 397 -80 435
rect -126 363 -120 397
rect -86 363 -80 397
rect -126 325 -80 363
rect -126 291 -120 325
rect -86 291 -80 325
rect -126 253 -80 291
rect -126 219 -120 253
rect -86 219 -80 253
rect 239 290 285 570
rect 314 388 366 394
rect 314 330 366 336
rect 239 256 245 290
rect 279 256 285 290
rect 239 244 285 256
rect -126 181 -80 219
rect -126 147 -120 181
rect -86 147 -80 181
rect -126 109 -80 147
rect -126 75 -120 109
rect -86 75 -80 109
rect -126 37 -80 75
rect -126 3 -120 37
rect -86 3 -80 37
rect -126 -35 -80 3
rect -126 -69 -120 -35
rect -86 -69 -80 -35
rect -126 -134 -80 -69
rect 5 189 51 201
rect 5 155 11 189
rect 45 155 51 189
rect 5 117 51 155
rect 5 83 11 117
rect 45 83 51 117
rect 5 45 51 83
rect 5 11 11 45
rect 45 11 51 45
rect 5 -44 51 11
rect 161 189 207 201
rect 161 155 167 189
rect 201 155 207 189
rect 161 117 207 155
rect 161 83 167 117
rect 201 83 207 117
rect 161 45 207 83
rect 161 11 167 45
rect 201 11 207 45
rect 161 -44 207 11
rect 317 189 363 330
rect 395 290 441 570
rect 395 256 401 290
rect 435 256 441 290
rect 395 244 441 256
rect 551 290 597 650
rect 626 468 678 474
rect 626 410 678 416
rect 551 256 557 290
rect 591 256 597 290
rect 551 244 597 256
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
rect 473 -44 519 11
rect 629 189 675 410
rect 707 290 753 650
rect 707 256 713 290
rect 747 256 753 290
rect 707 244 753 256
rect 863 290 909 730
rect 938 548 990 554
rect 938 490 990 496
rect 863 256 869 290
rect 903 256 909 290
rect 863 244 909 256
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
rect 785 -44 831 11
rect 941 189 987 490
rect 1019 290 1065 730
rect 1019 256 1025 290
rect 1059 256 1065 290
rect 1019 244 1065 256
rect 1175 290 1221 730
rect 1250 548 1302 554
rect 1250 490 1302 496
rect 1175 256 1181 290
rect 1215 256 1221 290
rect 1175 244 1221 256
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
rect 1097 -44 1143 11
rect 1253 189 1299 490
rect 1331 290 1377 730
rect 2320 723 2326 757
rect 2360 723 2366 757
rect 1484 708 1536 714
rect 1484 650 1536 656
rect 1640 708 1692 714
rect 1640 650 1692 656
rect 2320 685 2366 723
rect 2320 651 2326 685
rect 2360 651 2366 685
rect 1331 256 1337 290
rect 1371 256 1377 290
rect 1331 244 1377 256
rect 1487 290 1533 650
rect 1562 468 1614 474
rect 1562 410 1614 416
rect 1487 256 1493 290
rect 1527 256 1533 290
rect 1487 244 1533 256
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
rect 1409 -44 1455 11
rect 1565 189 1611 410
rect 1643 290 1689 650
rect 1796 628 1848 634
rect 1796 570 1848 576
rect 1952 628 2004 634
rect 1952 570 2004 576
rect 2320 613 2366 651
rect 2320 579 2326 613
rect 2360 579 2366 613
rect 1643 256 1649 290
rect 1683 256 1689 290
rect 1643 244 1689 256
rect 1799 290 1845 570
rect 1874 388 1926 394
rect 1874 330 1926 336
rect 1799 256 1805 290
rect 1839 256 1845 290
rect 1799 244 1845 256
rect 1565 155 1571 189
rect 1605 155 1611 189
rect 1565 117 1611 155
rect 1565 83 1571 117
rect 1605 83 1611 117
rect 1565 45 1611 83
rect 1565 11 1571 45
rect 1605 11 1611 45
rect 1565 -1 1611 11
rect 1721 189 1767 201
rect 1721 155 1727 189
rect 1761 155 1767 189
rect 1721 117 1767 155
rect 1721 83 1727 117
rect 1761 83 1767 117
rect 1721 45 1767 83
rect 1721 11 1727 45
rect 1761 11 1767 45
rect 1721 -44 1767 11
rect 1877 189 1923 330
rect 1955 290 2001 570
rect 1955 256 1961 290
rect 1995 256 2001 290
rect 1955 244 2001 256
rect 2320 541 2366 579
rect 2320 507 2326 541
rect 2360 507 2366 541
rect 2320 469 2366 507
rect 2320 435 2326 469
rect 2360 435 2366 469
rect 2320 397 2366 435
rect 2320 363 2326 397
rect 2360 363 2366 397
rect 2320 325 2366 363
rect 2320 291 2326 325
rect 2360 291 2366 325
rect 2320 253 2366 291
rect 2320 219 2326 253
rect 2360 219 2366 253
rect 1877 155 1883 189
rect 1917 155 1923 189
rect 1877 117 1923 155
rect 1877 83 1883 117
rect 1917 83 1923 117
rect 1877 45 1923 83
rect 1877 11 1883 45
rect 1917 11 1923 45
rect 1877 -1 1923 11
rect 2033 189 2079 201
rect 2033 155 2039 189
rect 2073 155 2079 189
rect 2033 117 2079 155
rect 2033 83 2039 117
rect 2073 83 2079 117
rect 2033 45 2079 83
rect 2033 11 2039 45
rect 2073 11 2079 45
rect 2033 -44 2079 11
rect 2189 189 2235 201
rect 2189 155 2195 189
rect 2229 155 2235 189
rect 2189 117 2235 155
rect 2189 83 2195 117
rect 2229 83 2235 117
rect 2189 45 2235 83
rect 2189 11 2195 45
rect 2229 11 2235 45
rect 2189 -44 2235 11
rect 5 -102 2235 -44
rect 2320 181 2366 219
rect 2320 147 2326 181
rect 2360 147 2366 181
rect 2320 109 2366 147
rect 2320 75 2326 109
rect 2360 75 2366 109
rect 2320 37 2366 75
rect 2320 3 2326 37
rect 2360 3 2366 37
rect 2320 -35 2366 3
rect 2320 -69 2326 -35
rect 2360 -69 2366 -35
rect 2320 -134 2366 -69
rect -126 -140 2366 -134
rect -126 -174 -85 -140
rect -51 -174 -13 -140
rect 21 -174 59 -140
rect 93 -174 131 -140
rect 165 -174 203 -140
rect 237 -174 275 -140
rect 309 -174 347 -140
rect 381 -174 419 -140
rect 453 -174 491 -140
rect 525 -174 563 -140
rect 597 -174 635 -140
rect 669 -174 707 -140
rect 741 -174 779 -140
rect 813 -174 851 -140
rect 885 -174 923 -140
rect 957 -174 995 -140
rect 1029 -174 1067 -140
rect 1101 -174 1139 -140
rect 1173 -174 1211 -140
rect 1245 -174 1283 -140
rect 1317 -174 1355 -140
rect 1389 -174 1427 -140
rect 1461 -174 1499 -140
rect 1533 -174 1571 -140
rect 1605 -174 1643 -140
rect 1677 -174 1715 -140
rect 1749 -174 1787 -140
rect 1821 -174 1859 -140
rect 1893 -174 1931 -140
rect 1965 -174 2003 -140
rect 2037 -174 2075 -140
rect 2109 -174 2147 -140
rect 2181 -174 2219 -140
rect 2253 -174 2291 -140
rect 2325 -174 2366 -140
rect -126 -180 2366 -174
<< via1 >>
rect 860 736 912 788
rect 1016 736 1068 788
rect 1172 736 1224 788
rect 1328 736 1380 788
rect 548 656 600 708
rect 704 656 756 708
rect 236 576 288 628
rect 392 576 444 628
rect 314 336 366 388
rect 626 416 678 468
rect 938 496 990 548
rect 1250 496 1302 548
rect 1484 656 1536 708
rect 1640 656 1692 708
rect 1562 416 1614 468
rect 1796 576 1848 628
rect 1952 576 2004 628
rect 1874 336 1926 388
<< metal2 >>
rect 854 736 860 788
rect 912 736 1016 788
rect 1068 736 1172 788
rect 1224 736 1328 788
rect 1380 736 1386 788
rect 542 656 548 708
rect 600 656 704 708
rect 756 656 1484 708
rect 1536 656 1640 708
rect 1692 656 1698 708
rect 230 576 236 628
rect 288 576 392 628
rect 444 576 1796 628
rect 1848 576 1952 628
rect 2004 576 2010 628
rect 932 496 938 548
rect 990 496 1250 548
rect 1302 496 1308 548
rect 620 416 626 468
rect 678 416 1562 468
rect 1614 416 1620 468
rect 308 336 314 388
rect 366 336 1874 388
rect 1926 336 1932 388
<< labels >>
rlabel metal2 308 336 1932 388 0 S1
port 1 nsew
rlabel metal2 620 416 1620 468 0 S2
port 2 nsew
rlabel metal2 932 496 1308 548 0 S3
port 3 nsew
rlabel metal2 230 576 2010 628 0 G1
port 4 nsew
rlabel metal2 542 656 1698 708 0 G2
port 5 nsew
rlabel metal2 854 736 1386 788 0 G3
port 6 nsew
rlabel metal1 5 -102 2235 -44 0 D
port 7 nsew
rlabel metal1 -126 -180 -80 -134 0 B
port 8 nsew
<< end >>
