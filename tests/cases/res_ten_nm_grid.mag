magic
tech sky130A
timestamp 1797782791
<< checkpaint >>
rect -707 -707 1226 2710
<< psubdiff >>
rect -77 2074 596 2080
rect -77 2057 -55 2074
rect -38 2057 -21 2074
rect -4 2057 13 2074
rect 30 2057 47 2074
rect 64 2057 81 2074
rect 98 2057 115 2074
rect 132 2057 149 2074
rect 166 2057 183 2074
rect 200 2057 217 2074
rect 234 2057 251 2074
rect 268 2057 285 2074
rect 302 2057 319 2074
rect 336 2057 353 2074
rect 370 2057 387 2074
rect 404 2057 421 2074
rect 438 2057 455 2074
rect 472 2057 489 2074
rect 506 2057 523 2074
rect 540 2057 557 2074
rect 574 2057 596 2074
rect -77 2051 596 2057
rect -77 2030 -48 2051
rect -77 2013 -71 2030
rect -54 2013 -48 2030
rect -77 1996 -48 2013
rect 567 2030 596 2051
rect 567 2013 573 2030
rect 590 2013 596 2030
rect -77 1979 -71 1996
rect -54 1979 -48 1996
rect -77 1962 -48 1979
rect -77 1945 -71 1962
rect -54 1945 -48 1962
rect -77 1928 -48 1945
rect -77 1911 -71 1928
rect -54 1911 -48 1928
rect -77 1894 -48 1911
rect -77 1877 -71 1894
rect -54 1877 -48 1894
rect -77 1860 -48 1877
rect -77 1843 -71 1860
rect -54 1843 -48 1860
rect -77 1826 -48 1843
rect -77 1809 -71 1826
rect -54 1809 -48 1826
rect -77 1792 -48 1809
rect -77 1775 -71 1792
rect -54 1775 -48 1792
rect -77 1758 -48 1775
rect -77 1741 -71 1758
rect -54 1741 -48 1758
rect -77 1724 -48 1741
rect -77 1707 -71 1724
rect -54 1707 -48 1724
rect -77 1690 -48 1707
rect -77 1673 -71 1690
rect -54 1673 -48 1690
rect -77 1656 -48 1673
rect -77 1639 -71 1656
rect -54 1639 -48 1656
rect -77 1622 -48 1639
rect -77 1605 -71 1622
rect -54 1605 -48 1622
rect -77 1588 -48 1605
rect -77 1571 -71 1588
rect -54 1571 -48 1588
rect -77 1554 -48 1571
rect -77 1537 -71 1554
rect -54 1537 -48 1554
rect -77 1520 -48 1537
rect -77 1503 -71 1520
rect -54 1503 -48 1520
rect -77 1486 -48 1503
rect -77 1469 -71 1486
rect -54 1469 -48 1486
rect -77 1452 -48 1469
rect -77 1435 -71 1452
rect -54 1435 -48 1452
rect -77 1418 -48 1435
rect -77 1401 -71 1418
rect -54 1401 -48 1418
rect -77 1384 -48 1401
rect -77 1367 -71 1384
rect -54 1367 -48 1384
rect -77 1350 -48 1367
rect -77 1333 -71 1350
rect -54 1333 -48 1350
rect -77 1316 -48 1333
rect -77 1299 -71 1316
rect -54 1299 -48 1316
rect -77 1282 -48 1299
rect -77 1265 -71 1282
rect -54 1265 -48 1282
rect -77 1248 -48 1265
rect -77 1231 -71 1248
rect -54 1231 -48 1248
rect -77 1214 -48 1231
rect -77 1197 -71 1214
rect -54 1197 -48 1214
rect -77 1180 -48 1197
rect -77 1163 -71 1180
rect -54 1163 -48 1180
rect -77 1146 -48 1163
rect -77 1129 -71 1146
rect -54 1129 -48 1146
rect -77 1112 -48 1129
rect -77 1095 -71 1112
rect -54 1095 -48 1112
rect -77 1078 -48 1095
rect -77 1061 -71 1078
rect -54 1061 -48 1078
rect -77 1044 -48 1061
rect -77 1027 -71 1044
rect -54 1027 -48 1044
rect -77 1010 -48 1027
rect -77 993 -71 1010
rect -54 993 -48 1010
rect -77 976 -48 993
rect -77 959 -71 976
rect -54 959 -48 976
rect -77 942 -48 959
rect -77 925 -71 942
rect -54 925 -48 942
rect -77 908 -48 925
rect -77 891 -71 908
rect -54 891 -48 908
rect -77 874 -48 891
rect -77 857 -71 874
rect -54 857 -48 874
rect -77 840 -48 857
rect -77 823 -71 840
rect -54 823 -48 840
rect -77 806 -48 823
rect -77 789 -71 806
rect -54 789 -48 806
rect -77 772 -48 789
rect -77 755 -71 772
rect -54 755 -48 772
rect -77 738 -48 755
rect -77 721 -71 738
rect -54 721 -48 738
rect -77 704 -48 721
rect -77 687 -71 704
rect -54 687 -48 704
rect -77 670 -48 687
rect -77 653 -71 670
rect -54 653 -48 670
rect -77 636 -48 653
rect -77 619 -71 636
rect -54 619 -48 636
rect -77 602 -48 619
rect -77 585 -71 602
rect -54 585 -48 602
rect -77 568 -48 585
rect -77 551 -71 568
rect -54 551 -48 568
rect -77 534 -48 551
rect -77 517 -71 534
rect -54 517 -48 534
rect -77 500 -48 517
rect -77 483 -71 500
rect -54 483 -48 500
rect -77 466 -48 483
rect -77 449 -71 466
rect -54 449 -48 466
rect -77 432 -48 449
rect -77 415 -71 432
rect -54 415 -48 432
rect -77 398 -48 415
rect -77 381 -71 398
rect -54 381 -48 398
rect -77 364 -48 381
rect -77 347 -71 364
rect -54 347 -48 364
rect -77 330 -48 347
rect -77 313 -71 330
rect -54 313 -48 330
rect -77 296 -48 313
rect -77 279 -71 296
rect -54 279 -48 296
rect -77 262 -48 279
rect -77 245 -71 262
rect -54 245 -48 262
rect -77 228 -48 245
rect -77 211 -71 228
rect -54 211 -48 228
rect -77 194 -48 211
rect -77 177 -71 194
rect -54 177 -48 194
rect -77 160 -48 177
rect -77 143 -71 160
rect -54 143 -48 160
rect -77 126 -48 143
rect -77 109 -71 126
rect -54 109 -48 126
rect -77 92 -48 109
rect -77 75 -71 92
rect -54 75 -48 92
rect -77 58 -48 75
rect -77 41 -71 58
rect -54 41 -48 58
rect -77 24 -48 41
rect -77 7 -71 24
rect -54 7 -48 24
rect -77 -10 -48 7
rect 567 1996 596 2013
rect 567 1979 573 1996
rect 590 1979 596 1996
rect 567 1962 596 1979
rect 567 1945 573 1962
rect 590 1945 596 1962
rect 567 1928 596 1945
rect 567 1911 573 1928
rect 590 1911 596 1928
rect 567 1894 596 1911
rect 567 1877 573 1894
rect 590 1877 596 1894
rect 567 1860 596 1877
rect 567 1843 573 1860
rect 590 1843 596 1860
rect 567 1826 596 1843
rect 567 1809 573 1826
rect 590 1809 596 1826
rect 567 1792 596 1809
rect 567 1775 573 1792
rect 590 1775 596 1792
rect 567 1758 596 1775
rect 567 1741 573 1758
rect 590 1741 596 1758
rect 567 1724 596 1741
rect 567 1707 573 1724
rect 590 1707 596 1724
rect 567 1690 596 1707
rect 567 1673 573 1690
rect 590 1673 596 1690
rect 567 1656 596 1673
rect 567 1639 573 1656
rect 590 1639 596 1656
rect 567 1622 596 1639
rect 567 1605 573 1622
rect 590 1605 596 1622
rect 567 1588 596 1605
rect 567 1571 573 1588
rect 590 1571 596 1588
rect 567 1554 596 1571
rect 567 1537 573 1554
rect 590 1537 596 1554
rect 567 1520 596 1537
rect 567 1503 573 1520
rect 590 1503 596 1520
rect 567 1486 596 1503
rect 567 1469 573 1486
rect 590 1469 596 1486
rect 567 1452 596 1469
rect 567 1435 573 1452
rect 590 1435 596 1452
rect 567 1418 596 1435
rect 567 1401 573 1418
rect 590 1401 596 1418
rect 567 1384 596 1401
rect 567 1367 573 1384
rect 590 1367 596 1384
rect 567 1350 596 1367
rect 567 1333 573 1350
rect 590 1333 596 1350
rect 567 1316 596 1333
rect 567 1299 573 1316
rect 590 1299 596 1316
rect 567 1282 596 1299
rect 567 1265 573 1282
rect 590 1265 596 1282
rect 567 1248 596 1265
rect 567 1231 573 1248
rect 590 1231 596 1248
rect 567 1214 596 1231
rect 567 1197 573 1214
rect 590 1197 596 1214
rect 567 1180 596 1197
rect 567 1163 573 1180
rect 590 1163 596 1180
rect 567 1146 596 1163
rect 567 1129 573 1146
rect 590 1129 596 1146
rect 567 1112 596 1129
rect 567 1095 573 1112
rect 590 1095 596 1112
rect 567 1078 596 1095
rect 567 1061 573 1078
rect 590 1061 596 1078
rect 567 1044 596 1061
rect 567 1027 573 1044
rect 590 1027 596 1044
rect 567 1010 596 1027
rect 567 993 573 1010
rect 590 993 596 1010
rect 567 976 596 993
rect 567 959 573 976
rect 590 959 596 976
rect 567 942 596 959
rect 567 925 573 942
rect 590 925 596 942
rect 567 908 596 925
rect 567 891 573 908
rect 590 891 596 908
rect 567 874 596 891
rect 567 857 573 874
rect 590 857 596 874
rect 567 840 596 857
rect 567 823 573 840
rect 590 823 596 840
rect 567 806 596 823
rect 567 789 573 806
rect 590 789 596 806
rect 567 772 596 789
rect 567 755 573 772
rect 590 755 596 772
rect 567 738 596 755
rect 567 721 573 738
rect 590 721 596 738
rect 567 704 596 721
rect 567 687 573 704
rect 590 687 596 704
rect 567 670 596 687
rect 567 653 573 670
rect 590 653 596 670
rect 567 636 596 653
rect 567 619 573 636
rect 590 619 596 636
rect 567 602 596 619
rect 567 585 573 602
rect 590 585 596 602
rect 567 568 596 585
rect 567 551 573 568
rect 590 551 596 568
rect 567 534 596 551
rect 567 517 573 534
rect 590 517 596 534
rect 567 500 596 517
rect 567 483 573 500
rect 590 483 596 500
rect 567 466 596 483
rect 567 449 573 466
rect 590 449 596 466
rect 567 432 596 449
rect 567 415 573 432
rect 590 415 596 432
rect 567 398 596 415
rect 567 381 573 398
rect 590 381 596 398
rect 567 364 596 381
rect 567 347 573 364
rect 590 347 596 364
rect 567 330 596 347
rect 567 313 573 330
rect 590 313 596 330
rect 567 296 596 313
rect 567 279 573 296
rect 590 279 596 296
rect 567 262 596 279
rect 567 245 573 262
rect 590 245 596 262
rect 567 228 596 245
rect 567 211 573 228
rect 590 211 596 228
rect 567 194 596 211
rect 567 177 573 194
rect 590 177 596 194
rect 567 160 596 177
rect 567 143 573 160
rect 590 143 596 160
rect 567 126 596 143
rect 567 109 573 126
rect 590 109 596 126
rect 567 92 596 109
rect 567 75 573 92
rect 590 75 596 92
rect 567 58 596 75
rect 567 41 573 58
rect 590 41 596 58
rect 567 24 596 41
rect 567 7 573 24
rect 590 7 596 24
rect -77 -27 -71 -10
rect -54 -27 -48 -10
rect -77 -48 -48 -27
rect 567 -10 596 7
rect 567 -27 573 -10
rect 590 -27 596 -10
rect 567 -48 596 -27
rect -77 -54 596 -48
rect -77 -71 -55 -54
rect -38 -71 -21 -54
rect -4 -71 13 -54
rect 30 -71 47 -54
rect 64 -71 81 -54
rect 98 -71 115 -54
rect 132 -71 149 -54
rect 166 -71 183 -54
rect 200 -71 217 -54
rect 234 -71 251 -54
rect 268 -71 285 -54
rect 302 -71 319 -54
rect 336 -71 353 -54
rect 370 -71 387 -54
rect 404 -71 421 -54
rect 438 -71 455 -54
rect 472 -71 489 -54
rect 506 -71 523 -54
rect 540 -71 557 -54
rect 574 -71 596 -54
rect -77 -77 596 -71
<< psubdiffcont >>
rect -55 2057 -38 2074
rect -21 2057 -4 2074
rect 13 2057 30 2074
rect 47 2057 64 2074
rect 81 2057 98 2074
rect 115 2057 132 2074
rect 149 2057 166 2074
rect 183 2057 200 2074
rect 217 2057 234 2074
rect 251 2057 268 2074
rect 285 2057 302 2074
rect 319 2057 336 2074
rect 353 2057 370 2074
rect 387 2057 404 2074
rect 421 2057 438 2074
rect 455 2057 472 2074
rect 489 2057 506 2074
rect 523 2057 540 2074
rect 557 2057 574 2074
rect -71 2013 -54 2030
rect 573 2013 590 2030
rect -71 1979 -54 1996
rect -71 1945 -54 1962
rect -71 1911 -54 1928
rect -71 1877 -54 1894
rect -71 1843 -54 1860
rect -71 1809 -54 1826
rect -71 1775 -54 1792
rect -71 1741 -54 1758
rect -71 1707 -54 1724
rect -71 1673 -54 1690
rect -71 1639 -54 1656
rect -71 1605 -54 1622
rect -71 1571 -54 1588
rect -71 1537 -54 1554
rect -71 1503 -54 1520
rect -71 1469 -54 1486
rect -71 1435 -54 1452
rect -71 1401 -54 1418
rect -71 1367 -54 1384
rect -71 1333 -54 1350
rect -71 1299 -54 1316
rect -71 1265 -54 1282
rect -71 1231 -54 1248
rect -71 1197 -54 1214
rect -71 1163 -54 1180
rect -71 1129 -54 1146
rect -71 1095 -54 1112
rect -71 1061 -54 1078
rect -71 1027 -54 1044
rect -71 993 -54 1010
rect -71 959 -54 976
rect -71 925 -54 942
rect -71 891 -54 908
rect -71 857 -54 874
rect -71 823 -54 840
rect -71 789 -54 806
rect -71 755 -54 772
rect -71 721 -54 738
rect -71 687 -54 704
rect -71 653 -54 670
rect -71 619 -54 636
rect -71 585 -54 602
rect -71 551 -54 568
rect -71 517 -54 534
rect -71 483 -54 500
rect -71 449 -54 466
rect -71 415 -54 432
rect -71 381 -54 398
rect -71 347 -54 364
rect -71 313 -54 330
rect -71 279 -54 296
rect -71 245 -54 262
rect -71 211 -54 228
rect -71 177 -54 194
rect -71 143 -54 160
rect -71 109 -54 126
rect -71 75 -54 92
rect -71 41 -54 58
rect -71 7 -54 24
rect 573 1979 590 1996
rect 573 1945 590 1962
rect 573 1911 590 1928
rect 573 1877 590 1894
rect 573 1843 590 1860
rect 573 1809 590 1826
rect 573 1775 590 1792
rect 573 1741 590 1758
rect 573 1707 590 1724
rect 573 1673 590 1690
rect 573 1639 590 1656
rect 573 1605 590 1622
rect 573 1571 590 1588
rect 573 1537 590 1554
rect 573 1503 590 1520
rect 573 1469 590 1486
rect 573 1435 590 1452
rect 573 1401 590 1418
rect 573 1367 590 1384
rect 573 1333 590 1350
rect 573 1299 590 1316
rect 573 1265 590 1282
rect 573 1231 590 1248
rect 573 1197 590 1214
rect 573 1163 590 1180
rect 573 1129 590 1146
rect 573 1095 590 1112
rect 573 1061 590 1078
rect 573 1027 590 1044
rect 573 993 590 1010
rect 573 959 590 976
rect 573 925 590 942
rect 573 891 590 908
rect 573 857 590 874
rect 573 823 590 840
rect 573 789 590 806
rect 573 755 590 772
rect 573 721 590 738
rect 573 687 590 704
rect 573 653 590 670
rect 573 619 590 636
rect 573 585 590 602
rect 573 551 590 568
rect 573 517 590 534
rect 573 483 590 500
rect 573 449 590 466
rect 573 415 590 432
rect 573 381 590 398
rect 573 347 590 364
rect 573 313 590 330
rect 573 279 590 296
rect 573 245 590 262
rect 573 211 590 228
rect 573 177 590 194
rect 573 143 590 160
rect 573 109 590 126
rect 573 75 590 92
rect 573 41 590 58
rect 573 7 590 24
rect -71 -27 -54 -10
rect 573 -27 590 -10
rect -55 -71 -38 -54
rect -21 -71 -4 -54
rect 13 -71 30 -54
rect 47 -71 64 -54
rect 81 -71 98 -54
rect 115 -71 132 -54
rect 149 -71 166 -54
rect 183 -71 200 -54
rect 217 -71 234 -54
rect 251 -71 268 -54
rect 285 -71 302 -54
rect 319 -71 336 -54
rect 353 -71 370 -54
rect 387 -71 404 -54
rect 421 -71 438 -54
rect 455 -71 472 -54
rect 489 -71 506 -54
rect 523 -71 540 -54
rect 557 -71 574 -54
<< xpolycontact >>
rect 0 1787 69 2003
rect 0 0 69 216
rect 90 1787 159 2003
rect 90 0 159 216
rect 180 1787 249 2003
rect 180 0 249 216
rect 270 1787 339 2003
rect 270 0 339 216
rect 360 1787 429 2003
rect 360 0 429 216
rect 450 1787 519 2003
rect 450 0 519 216
<< ppolyres >>
rect 0 216 69 1787
rect 90 216 159 1787
rect 180 216 249 1787
rect 270 216 339 1787
rect 360 216 429 1787
rect 450 216 519 1787
<< locali >>
rect -77 2074 596 2080
rect -77 2057 -55 2074
rect -38 2057 -21 2074
rect -2 2057 13 2074
rect 34 2057 47 2074
rect 70 2057 81 2074
rect 106 2057 115 2074
rect 142 2057 149 2074
rect 178 2057 183 2074
rect 214 2057 217 2074
rect 250 2057 251 2074
rect 268 2057 269 2074
rect 302 2057 305 2074
rect 336 2057 341 2074
rect 370 2057 377 2074
rect 404 2057 413 2074
rect 438 2057 449 2074
rect 472 2057 485 2074
rect 506 2057 521 2074
rect 540 2057 557 2074
rect 574 2057 596 2074
rect -77 2051 596 2057
rect -77 2036 -48 2051
rect -77 2013 -71 2036
rect -54 2013 -48 2036
rect -77 2003 -48 2013
rect 567 2036 596 2051
rect 567 2013 573 2036
rect 590 2013 596 2036
rect 567 2003 596 2013
rect -77 2000 0 2003
rect -77 1979 -71 2000
rect -54 1979 0 2000
rect -77 1964 0 1979
rect -77 1945 -71 1964
rect -54 1945 0 1964
rect -77 1928 0 1945
rect -77 1911 -71 1928
rect -54 1911 0 1928
rect -77 1894 0 1911
rect -77 1875 -71 1894
rect -54 1875 0 1894
rect -77 1860 0 1875
rect -77 1839 -71 1860
rect -54 1839 0 1860
rect -77 1826 0 1839
rect -77 1803 -71 1826
rect -54 1803 0 1826
rect -77 1792 0 1803
rect -77 1767 -71 1792
rect -54 1787 0 1792
rect 159 1787 180 2003
rect 339 1787 360 2003
rect 519 2000 596 2003
rect 519 1979 573 2000
rect 590 1979 596 2000
rect 519 1964 596 1979
rect 519 1945 573 1964
rect 590 1945 596 1964
rect 519 1928 596 1945
rect 519 1911 573 1928
rect 590 1911 596 1928
rect 519 1894 596 1911
rect 519 1875 573 1894
rect 590 1875 596 1894
rect 519 1860 596 1875
rect 519 1839 573 1860
rect 590 1839 596 1860
rect 519 1826 596 1839
rect 519 1803 573 1826
rect 590 1803 596 1826
rect 519 1792 596 1803
rect 519 1787 573 1792
rect -54 1767 -48 1787
rect -77 1758 -48 1767
rect -77 1731 -71 1758
rect -54 1731 -48 1758
rect -77 1724 -48 1731
rect -77 1695 -71 1724
rect -54 1695 -48 1724
rect -77 1690 -48 1695
rect -77 1659 -71 1690
rect -54 1659 -48 1690
rect -77 1656 -48 1659
rect -77 1623 -71 1656
rect -54 1623 -48 1656
rect -77 1622 -48 1623
rect -77 1605 -71 1622
rect -54 1605 -48 1622
rect -77 1604 -48 1605
rect -77 1571 -71 1604
rect -54 1571 -48 1604
rect -77 1568 -48 1571
rect -77 1537 -71 1568
rect -54 1537 -48 1568
rect -77 1532 -48 1537
rect -77 1503 -71 1532
rect -54 1503 -48 1532
rect -77 1496 -48 1503
rect -77 1469 -71 1496
rect -54 1469 -48 1496
rect -77 1460 -48 1469
rect -77 1435 -71 1460
rect -54 1435 -48 1460
rect -77 1424 -48 1435
rect -77 1401 -71 1424
rect -54 1401 -48 1424
rect -77 1388 -48 1401
rect -77 1367 -71 1388
rect -54 1367 -48 1388
rect -77 1352 -48 1367
rect -77 1333 -71 1352
rect -54 1333 -48 1352
rect -77 1316 -48 1333
rect -77 1299 -71 1316
rect -54 1299 -48 1316
rect -77 1282 -48 1299
rect -77 1263 -71 1282
rect -54 1263 -48 1282
rect -77 1248 -48 1263
rect -77 1227 -71 1248
rect -54 1227 -48 1248
rect -77 1214 -48 1227
rect -77 1191 -71 1214
rect -54 1191 -48 1214
rect -77 1180 -48 1191
rect -77 1155 -71 1180
rect -54 1155 -48 1180
rect -77 1146 -48 1155
rect -77 1119 -71 1146
rect -54 1119 -48 1146
rect -77 1112 -48 1119
rect -77 1083 -71 1112
rect -54 1083 -48 1112
rect -77 1078 -48 1083
rect -77 1047 -71 1078
rect -54 1047 -48 1078
rect -77 1044 -48 1047
rect -77 1011 -71 1044
rect -54 1011 -48 1044
rect -77 1010 -48 1011
rect -77 993 -71 1010
rect -54 993 -48 1010
rect -77 992 -48 993
rect -77 959 -71 992
rect -54 959 -48 992
rect -77 956 -48 959
rect -77 925 -71 956
rect -54 925 -48 956
rect -77 920 -48 925
rect -77 891 -71 920
rect -54 891 -48 920
rect -77 884 -48 891
rect -77 857 -71 884
rect -54 857 -48 884
rect -77 848 -48 857
rect -77 823 -71 848
rect -54 823 -48 848
rect -77 812 -48 823
rect -77 789 -71 812
rect -54 789 -48 812
rect -77 776 -48 789
rect -77 755 -71 776
rect -54 755 -48 776
rect -77 740 -48 755
rect -77 721 -71 740
rect -54 721 -48 740
rect -77 704 -48 721
rect -77 687 -71 704
rect -54 687 -48 704
rect -77 670 -48 687
rect -77 651 -71 670
rect -54 651 -48 670
rect -77 636 -48 651
rect -77 615 -71 636
rect -54 615 -48 636
rect -77 602 -48 615
rect -77 579 -71 602
rect -54 579 -48 602
rect -77 568 -48 579
rect -77 543 -71 568
rect -54 543 -48 568
rect -77 534 -48 543
rect -77 507 -71 534
rect -54 507 -48 534
rect -77 500 -48 507
rect -77 471 -71 500
rect -54 471 -48 500
rect -77 466 -48 471
rect -77 435 -71 466
rect -54 435 -48 466
rect -77 432 -48 435
rect -77 399 -71 432
rect -54 399 -48 432
rect -77 398 -48 399
rect -77 381 -71 398
rect -54 381 -48 398
rect -77 380 -48 381
rect -77 347 -71 380
rect -54 347 -48 380
rect -77 344 -48 347
rect -77 313 -71 344
rect -54 313 -48 344
rect -77 308 -48 313
rect -77 279 -71 308
rect -54 279 -48 308
rect -77 272 -48 279
rect -77 245 -71 272
rect -54 245 -48 272
rect -77 236 -48 245
rect -77 211 -71 236
rect -54 216 -48 236
rect 567 1767 573 1787
rect 590 1767 596 1792
rect 567 1758 596 1767
rect 567 1731 573 1758
rect 590 1731 596 1758
rect 567 1724 596 1731
rect 567 1695 573 1724
rect 590 1695 596 1724
rect 567 1690 596 1695
rect 567 1659 573 1690
rect 590 1659 596 1690
rect 567 1656 596 1659
rect 567 1623 573 1656
rect 590 1623 596 1656
rect 567 1622 596 1623
rect 567 1605 573 1622
rect 590 1605 596 1622
rect 567 1604 596 1605
rect 567 1571 573 1604
rect 590 1571 596 1604
rect 567 1568 596 1571
rect 567 1537 573 1568
rect 590 1537 596 1568
rect 567 1532 596 1537
rect 567 1503 573 1532
rect 590 1503 596 1532
rect 567 1496 596 1503
rect 567 1469 573 1496
rect 590 1469 596 1496
rect 567 1460 596 1469
rect 567 1435 573 1460
rect 590 1435 596 1460
rect 567 1424 596 1435
rect 567 1401 573 1424
rect 590 1401 596 1424
rect 567 1388 596 1401
rect 567 1367 573 1388
rect 590 1367 596 1388
rect 567 1352 596 1367
rect 567 1333 573 1352
rect 590 1333 596 1352
rect 567 1316 596 1333
rect 567 1299 573 1316
rect 590 1299 596 1316
rect 567 1282 596 1299
rect 567 1263 573 1282
rect 590 1263 596 1282
rect 567 1248 596 1263
rect 567 1227 573 1248
rect 590 1227 596 1248
rect 567 1214 596 1227
rect 567 1191 573 1214
rect 590 1191 596 1214
rect 567 1180 596 1191
rect 567 1155 573 1180
rect 590 1155 596 1180
rect 567 1146 596 1155
rect 567 1119 573 1146
rect 590 1119 596 1146
rect 567 1112 596 1119
rect 567 1083 573 1112
rect 590 1083 596 1112
rect 567 1078 596 1083
rect 567 1047 573 1078
rect 590 1047 596 1078
rect 567 1044 596 1047
rect 567 1011 573 1044
rect 590 1011 596 1044
rect 567 1010 596 1011
rect 567 993 573 1010
rect 590 993 596 1010
rect 567 992 596 993
rect 567 959 573 992
rect 590 959 596 992
rect 567 956 596 959
rect 567 925 573 956
rect 590 925 596 956
rect 567 920 596 925
rect 567 891 573 920
rect 590 891 596 920
rect 567 884 596 891
rect 567 857 573 884
rect 590 857 596 884
rect 567 848 596 857
rect 567 823 573 848
rect 590 823 596 848
rect 567 812 596 823
rect 567 789 573 812
rect 590 789 596 812
rect 567 776 596 789
rect 567 755 573 776
rect 590 755 596 776
rect 567 740 596 755
rect 567 721 573 740
rect 590 721 596 740
rect 567 704 596 721
rect 567 687 573 704
rect 590 687 596 704
rect 567 670 596 687
rect 567 651 573 670
rect 590 651 596 670
rect 567 636 596 651
rect 567 615 573 636
rect 590 615 596 636
rect 567 602 596 615
rect 567 579 573 602
rect 590 579 596 602
rect 567 568 596 579
rect 567 543 573 568
rect 590 543 596 568
rect 567 534 596 543
rect 567 507 573 534
rect 590 507 596 534
rect 567 500 596 507
rect 567 471 573 500
rect 590 471 596 500
rect 567 466 596 471
rect 567 435 573 466
rect 590 435 596 466
rect 567 432 596 435
rect 567 399 573 432
rect 590 399 596 432
rect 567 398 596 399
rect 567 381 573 398
rect 590 381 596 398
rect 567 380 596 381
rect 567 347 573 380
rect 590 347 596 380
rect 567 344 596 347
rect 567 313 573 344
rect 590 313 596 344
rect 567 308 596 313
rect 567 279 573 308
rect 590 279 596 308
rect 567 272 596 279
rect 567 245 573 272
rect 590 245 596 272
rect 567 236 596 245
rect 567 216 573 236
rect -54 211 0 216
rect -77 200 0 211
rect -77 177 -71 200
rect -54 177 0 200
rect -77 164 0 177
rect -77 143 -71 164
rect -54 143 0 164
rect -77 128 0 143
rect -77 109 -71 128
rect -54 109 0 128
rect -77 92 0 109
rect -77 75 -71 92
rect -54 75 0 92
rect -77 58 0 75
rect -77 39 -71 58
rect -54 39 0 58
rect -77 24 0 39
rect -77 3 -71 24
rect -54 3 0 24
rect -77 0 0 3
rect 249 0 270 216
rect 519 211 573 216
rect 590 211 596 236
rect 519 200 596 211
rect 519 177 573 200
rect 590 177 596 200
rect 519 164 596 177
rect 519 143 573 164
rect 590 143 596 164
rect 519 128 596 143
rect 519 109 573 128
rect 590 109 596 128
rect 519 92 596 109
rect 519 75 573 92
rect 590 75 596 92
rect 519 58 596 75
rect 519 39 573 58
rect 590 39 596 58
rect 519 24 596 39
rect 519 3 573 24
rect 590 3 596 24
rect 519 0 596 3
rect -77 -10 -48 0
rect -77 -33 -71 -10
rect -54 -33 -48 -10
rect 567 -10 596 0
rect -77 -48 -48 -33
rect 567 -33 573 -10
rect 590 -33 596 -10
rect 567 -48 596 -33
rect -77 -54 596 -48
rect -77 -71 -55 -54
rect -38 -71 -21 -54
rect -2 -71 13 -54
rect 34 -71 47 -54
rect 70 -71 81 -54
rect 106 -71 115 -54
rect 142 -71 149 -54
rect 178 -71 183 -54
rect 214 -71 217 -54
rect 250 -71 251 -54
rect 268 -71 269 -54
rect 302 -71 305 -54
rect 336 -71 341 -54
rect 370 -71 377 -54
rect 404 -71 413 -54
rect 438 -71 449 -54
rect 472 -71 485 -54
rect 506 -71 521 -54
rect 540 -71 557 -54
rect 574 -71 596 -54
rect -77 -77 596 -71
<< viali >>
rect -55 2057 -38 2074
rect -19 2057 -4 2074
rect -4 2057 -2 2074
rect 17 2057 30 2074
rect 30 2057 34 2074
rect 53 2057 64 2074
rect 64 2057 70 2074
rect 89 2057 98 2074
rect 98 2057 106 2074
rect 125 2057 132 2074
rect 132 2057 142 2074
rect 161 2057 166 2074
rect 166 2057 178 2074
rect 197 2057 200 2074
rect 200 2057 214 2074
rect 233 2057 234 2074
rect 234 2057 250 2074
rect 269 2057 285 2074
rect 285 2057 286 2074
rect 305 2057 319 2074
rect 319 2057 322 2074
rect 341 2057 353 2074
rect 353 2057 358 2074
rect 377 2057 387 2074
rect 387 2057 394 2074
rect 413 2057 421 2074
rect 421 2057 430 2074
rect 449 2057 455 2074
rect 455 2057 466 2074
rect 485 2057 489 2074
rect 489 2057 502 2074
rect 521 2057 523 2074
rect 523 2057 538 2074
rect 557 2057 574 2074
rect -71 2030 -54 2036
rect -71 2019 -54 2030
rect 573 2030 590 2036
rect 573 2019 590 2030
rect -71 1996 -54 2000
rect -71 1983 -54 1996
rect -71 1962 -54 1964
rect -71 1947 -54 1962
rect -71 1911 -54 1928
rect -71 1877 -54 1892
rect -71 1875 -54 1877
rect -71 1843 -54 1856
rect -71 1839 -54 1843
rect -71 1809 -54 1820
rect -71 1803 -54 1809
rect 573 1996 590 2000
rect 573 1983 590 1996
rect 573 1962 590 1964
rect 573 1947 590 1962
rect 573 1911 590 1928
rect 573 1877 590 1892
rect 573 1875 590 1877
rect 573 1843 590 1856
rect 573 1839 590 1843
rect 573 1809 590 1820
rect 573 1803 590 1809
rect -71 1775 -54 1784
rect -71 1767 -54 1775
rect -71 1741 -54 1748
rect -71 1731 -54 1741
rect -71 1707 -54 1712
rect -71 1695 -54 1707
rect -71 1673 -54 1676
rect -71 1659 -54 1673
rect -71 1639 -54 1640
rect -71 1623 -54 1639
rect -71 1588 -54 1604
rect -71 1587 -54 1588
rect -71 1554 -54 1568
rect -71 1551 -54 1554
rect -71 1520 -54 1532
rect -71 1515 -54 1520
rect -71 1486 -54 1496
rect -71 1479 -54 1486
rect -71 1452 -54 1460
rect -71 1443 -54 1452
rect -71 1418 -54 1424
rect -71 1407 -54 1418
rect -71 1384 -54 1388
rect -71 1371 -54 1384
rect -71 1350 -54 1352
rect -71 1335 -54 1350
rect -71 1299 -54 1316
rect -71 1265 -54 1280
rect -71 1263 -54 1265
rect -71 1231 -54 1244
rect -71 1227 -54 1231
rect -71 1197 -54 1208
rect -71 1191 -54 1197
rect -71 1163 -54 1172
rect -71 1155 -54 1163
rect -71 1129 -54 1136
rect -71 1119 -54 1129
rect -71 1095 -54 1100
rect -71 1083 -54 1095
rect -71 1061 -54 1064
rect -71 1047 -54 1061
rect -71 1027 -54 1028
rect -71 1011 -54 1027
rect -71 976 -54 992
rect -71 975 -54 976
rect -71 942 -54 956
rect -71 939 -54 942
rect -71 908 -54 920
rect -71 903 -54 908
rect -71 874 -54 884
rect -71 867 -54 874
rect -71 840 -54 848
rect -71 831 -54 840
rect -71 806 -54 812
rect -71 795 -54 806
rect -71 772 -54 776
rect -71 759 -54 772
rect -71 738 -54 740
rect -71 723 -54 738
rect -71 687 -54 704
rect -71 653 -54 668
rect -71 651 -54 653
rect -71 619 -54 632
rect -71 615 -54 619
rect -71 585 -54 596
rect -71 579 -54 585
rect -71 551 -54 560
rect -71 543 -54 551
rect -71 517 -54 524
rect -71 507 -54 517
rect -71 483 -54 488
rect -71 471 -54 483
rect -71 449 -54 452
rect -71 435 -54 449
rect -71 415 -54 416
rect -71 399 -54 415
rect -71 364 -54 380
rect -71 363 -54 364
rect -71 330 -54 344
rect -71 327 -54 330
rect -71 296 -54 308
rect -71 291 -54 296
rect -71 262 -54 272
rect -71 255 -54 262
rect -71 228 -54 236
rect -71 219 -54 228
rect 573 1775 590 1784
rect 573 1767 590 1775
rect 573 1741 590 1748
rect 573 1731 590 1741
rect 573 1707 590 1712
rect 573 1695 590 1707
rect 573 1673 590 1676
rect 573 1659 590 1673
rect 573 1639 590 1640
rect 573 1623 590 1639
rect 573 1588 590 1604
rect 573 1587 590 1588
rect 573 1554 590 1568
rect 573 1551 590 1554
rect 573 1520 590 1532
rect 573 1515 590 1520
rect 573 1486 590 1496
rect 573 1479 590 1486
rect 573 1452 590 1460
rect 573 1443 590 1452
rect 573 1418 590 1424
rect 573 1407 590 1418
rect 573 1384 590 1388
rect 573 1371 590 1384
rect 573 1350 590 1352
rect 573 1335 590 1350
rect 573 1299 590 1316
rect 573 1265 590 1280
rect 573 1263 590 1265
rect 573 1231 590 1244
rect 573 1227 590 1231
rect 573 1197 590 1208
rect 573 1191 590 1197
rect 573 1163 590 1172
rect 573 1155 590 1163
rect 573 1129 590 1136
rect 573 1119 590 1129
rect 573 1095 590 1100
rect 573 1083 590 1095
rect 573 1061 590 1064
rect 573 1047 590 1061
rect 573 1027 590 1028
rect 573 1011 590 1027
rect 573 976 590 992
rect 573 975 590 976
rect 573 942 590 956
rect 573 939 590 942
rect 573 908 590 920
rect 573 903 590 908
rect 573 874 590 884
rect 573 867 590 874
rect 573 840 590 848
rect 573 831 590 840
rect 573 806 590 812
rect 573 795 590 806
rect 573 772 590 776
rect 573 759 590 772
rect 573 738 590 740
rect 573 723 590 738
rect 573 687 590 704
rect 573 653 590 668
rect 573 651 590 653
rect 573 619 590 632
rect 573 615 590 619
rect 573 585 590 596
rect 573 579 590 585
rect 573 551 590 560
rect 573 543 590 551
rect 573 517 590 524
rect 573 507 590 517
rect 573 483 590 488
rect 573 471 590 483
rect 573 449 590 452
rect 573 435 590 449
rect 573 415 590 416
rect 573 399 590 415
rect 573 364 590 380
rect 573 363 590 364
rect 573 330 590 344
rect 573 327 590 330
rect 573 296 590 308
rect 573 291 590 296
rect 573 262 590 272
rect 573 255 590 262
rect 573 228 590 236
rect 573 219 590 228
rect -71 194 -54 200
rect -71 183 -54 194
rect -71 160 -54 164
rect -71 147 -54 160
rect -71 126 -54 128
rect -71 111 -54 126
rect -71 75 -54 92
rect -71 41 -54 56
rect -71 39 -54 41
rect -71 7 -54 20
rect -71 3 -54 7
rect 573 194 590 200
rect 573 183 590 194
rect 573 160 590 164
rect 573 147 590 160
rect 573 126 590 128
rect 573 111 590 126
rect 573 75 590 92
rect 573 41 590 56
rect 573 39 590 41
rect 573 7 590 20
rect 573 3 590 7
rect -71 -27 -54 -16
rect -71 -33 -54 -27
rect 116 -17 133 0
rect 386 -17 403 0
rect 573 -27 590 -16
rect 573 -33 590 -27
rect -55 -71 -38 -54
rect -19 -71 -4 -54
rect -4 -71 -2 -54
rect 17 -71 30 -54
rect 30 -71 34 -54
rect 53 -71 64 -54
rect 64 -71 70 -54
rect 89 -71 98 -54
rect 98 -71 106 -54
rect 125 -71 132 -54
rect 132 -71 142 -54
rect 161 -71 166 -54
rect 166 -71 178 -54
rect 197 -71 200 -54
rect 200 -71 214 -54
rect 233 -71 234 -54
rect 234 -71 250 -54
rect 269 -71 285 -54
rect 285 -71 286 -54
rect 305 -71 319 -54
rect 319 -71 322 -54
rect 341 -71 353 -54
rect 353 -71 358 -54
rect 377 -71 387 -54
rect 387 -71 394 -54
rect 413 -71 421 -54
rect 421 -71 430 -54
rect 449 -71 455 -54
rect 455 -71 466 -54
rect 485 -71 489 -54
rect 489 -71 502 -54
rect 521 -71 523 -54
rect 523 -71 538 -54
rect 557 -71 574 -54
<< metal1 >>
rect -74 2074 593 2077
rect -74 2057 -55 2074
rect -38 2057 -19 2074
rect -2 2057 17 2074
rect 34 2057 53 2074
rect 70 2057 89 2074
rect 106 2057 125 2074
rect 142 2057 161 2074
rect 178 2057 197 2074
rect 214 2057 233 2074
rect 250 2057 269 2074
rect 286 2057 305 2074
rect 322 2057 341 2074
rect 358 2057 377 2074
rect 394 2057 413 2074
rect 430 2057 449 2074
rect 466 2057 485 2074
rect 502 2057 521 2074
rect 538 2057 557 2074
rect 574 2057 593 2074
rect -74 2054 593 2057
rect -74 2036 -51 2054
rect -74 2019 -71 2036
rect -54 2019 -51 2036
rect -74 2000 -51 2019
rect -74 1983 -71 2000
rect -54 1983 -51 2000
rect -74 1964 -51 1983
rect -74 1947 -71 1964
rect -54 1947 -51 1964
rect -74 1928 -51 1947
rect -74 1911 -71 1928
rect -54 1911 -51 1928
rect -74 1892 -51 1911
rect -74 1875 -71 1892
rect -54 1875 -51 1892
rect -74 1856 -51 1875
rect -74 1839 -71 1856
rect -54 1839 -51 1856
rect -74 1820 -51 1839
rect -74 1803 -71 1820
rect -54 1803 -51 1820
rect -74 1784 -51 1803
rect -74 1767 -71 1784
rect -54 1767 -51 1784
rect -74 1748 -51 1767
rect -74 1731 -71 1748
rect -54 1731 -51 1748
rect -74 1712 -51 1731
rect -74 1695 -71 1712
rect -54 1695 -51 1712
rect -74 1676 -51 1695
rect -74 1659 -71 1676
rect -54 1659 -51 1676
rect -74 1640 -51 1659
rect -74 1623 -71 1640
rect -54 1623 -51 1640
rect -74 1604 -51 1623
rect -74 1587 -71 1604
rect -54 1587 -51 1604
rect -74 1568 -51 1587
rect -74 1551 -71 1568
rect -54 1551 -51 1568
rect -74 1532 -51 1551
rect -74 1515 -71 1532
rect -54 1515 -51 1532
rect -74 1496 -51 1515
rect -74 1479 -71 1496
rect -54 1479 -51 1496
rect -74 1460 -51 1479
rect -74 1443 -71 1460
rect -54 1443 -51 1460
rect -74 1424 -51 1443
rect -74 1407 -71 1424
rect -54 1407 -51 1424
rect -74 1388 -51 1407
rect -74 1371 -71 1388
rect -54 1371 -51 1388
rect -74 1352 -51 1371
rect -74 1335 -71 1352
rect -54 1335 -51 1352
rect -74 1316 -51 1335
rect -74 1299 -71 1316
rect -54 1299 -51 1316
rect -74 1280 -51 1299
rect -74 1263 -71 1280
rect -54 1263 -51 1280
rect -74 1244 -51 1263
rect -74 1227 -71 1244
rect -54 1227 -51 1244
rect -74 1208 -51 1227
rect -74 1191 -71 1208
rect -54 1191 -51 1208
rect -74 1172 -51 1191
rect -74 1155 -71 1172
rect -54 1155 -51 1172
rect -74 1136 -51 1155
rect -74 1119 -71 1136
rect -54 1119 -51 1136
rect -74 1100 -51 1119
rect -74 1083 -71 1100
rect -54 1083 -51 1100
rect -74 1064 -51 1083
rect -74 1047 -71 1064
rect -54 1047 -51 1064
rect -74 1028 -51 1047
rect -74 1011 -71 1028
rect -54 1011 -51 1028
rect -74 992 -51 1011
rect -74 975 -71 992
rect -54 975 -51 992
rect -74 956 -51 975
rect -74 939 -71 956
rect -54 939 -51 956
rect -74 920 -51 939
rect -74 903 -71 920
rect -54 903 -51 920
rect -74 884 -51 903
rect -74 867 -71 884
rect -54 867 -51 884
rect -74 848 -51 867
rect -74 831 -71 848
rect -54 831 -51 848
rect -74 812 -51 831
rect -74 795 -71 812
rect -54 795 -51 812
rect -74 776 -51 795
rect -74 759 -71 776
rect -54 759 -51 776
rect -74 740 -51 759
rect -74 723 -71 740
rect -54 723 -51 740
rect -74 704 -51 723
rect -74 687 -71 704
rect -54 687 -51 704
rect -74 668 -51 687
rect -74 651 -71 668
rect -54 651 -51 668
rect -74 632 -51 651
rect -74 615 -71 632
rect -54 615 -51 632
rect -74 596 -51 615
rect -74 579 -71 596
rect -54 579 -51 596
rect -74 560 -51 579
rect -74 543 -71 560
rect -54 543 -51 560
rect -74 524 -51 543
rect -74 507 -71 524
rect -54 507 -51 524
rect -74 488 -51 507
rect -74 471 -71 488
rect -54 471 -51 488
rect -74 452 -51 471
rect -74 435 -71 452
rect -54 435 -51 452
rect -74 416 -51 435
rect -74 399 -71 416
rect -54 399 -51 416
rect -74 380 -51 399
rect -74 363 -71 380
rect -54 363 -51 380
rect -74 344 -51 363
rect -74 327 -71 344
rect -54 327 -51 344
rect -74 308 -51 327
rect -74 291 -71 308
rect -54 291 -51 308
rect -74 272 -51 291
rect -74 255 -71 272
rect -54 255 -51 272
rect -74 236 -51 255
rect -74 219 -71 236
rect -54 219 -51 236
rect -74 200 -51 219
rect -74 183 -71 200
rect -54 183 -51 200
rect -74 164 -51 183
rect -74 147 -71 164
rect -54 147 -51 164
rect -74 128 -51 147
rect -74 111 -71 128
rect -54 111 -51 128
rect -74 92 -51 111
rect -74 75 -71 92
rect -54 75 -51 92
rect -74 56 -51 75
rect -74 39 -71 56
rect -54 39 -51 56
rect -74 20 -51 39
rect -74 3 -71 20
rect -54 3 -51 20
rect 570 2036 593 2054
rect 570 2019 573 2036
rect 590 2019 593 2036
rect 570 2000 593 2019
rect 570 1983 573 2000
rect 590 1983 593 2000
rect 570 1964 593 1983
rect 570 1947 573 1964
rect 590 1947 593 1964
rect 570 1928 593 1947
rect 570 1911 573 1928
rect 590 1911 593 1928
rect 570 1892 593 1911
rect 570 1875 573 1892
rect 590 1875 593 1892
rect 570 1856 593 1875
rect 570 1839 573 1856
rect 590 1839 593 1856
rect 570 1820 593 1839
rect 570 1803 573 1820
rect 590 1803 593 1820
rect 570 1784 593 1803
rect 570 1767 573 1784
rect 590 1767 593 1784
rect 570 1748 593 1767
rect 570 1731 573 1748
rect 590 1731 593 1748
rect 570 1712 593 1731
rect 570 1695 573 1712
rect 590 1695 593 1712
rect 570 1676 593 1695
rect 570 1659 573 1676
rect 590 1659 593 1676
rect 570 1640 593 1659
rect 570 1623 573 1640
rect 590 1623 593 1640
rect 570 1604 593 1623
rect 570 1587 573 1604
rect 590 1587 593 1604
rect 570 1568 593 1587
rect 570 1551 573 1568
rect 590 1551 593 1568
rect 570 1532 593 1551
rect 570 1515 573 1532
rect 590 1515 593 1532
rect 570 1496 593 1515
rect 570 1479 573 1496
rect 590 1479 593 1496
rect 570 1460 593 1479
rect 570 1443 573 1460
rect 590 1443 593 1460
rect 570 1424 593 1443
rect 570 1407 573 1424
rect 590 1407 593 1424
rect 570 1388 593 1407
rect 570 1371 573 1388
rect 590 1371 593 1388
rect 570 1352 593 1371
rect 570 1335 573 1352
rect 590 1335 593 1352
rect 570 1316 593 1335
rect 570 1299 573 1316
rect 590 1299 593 1316
rect 570 1280 593 1299
rect 570 1263 573 1280
rect 590 1263 593 1280
rect 570 1244 593 1263
rect 570 1227 573 1244
rect 590 1227 593 1244
rect 570 1208 593 1227
rect 570 1191 573 1208
rect 590 1191 593 1208
rect 570 1172 593 1191
rect 570 1155 573 1172
rect 590 1155 593 1172
rect 570 1136 593 1155
rect 570 1119 573 1136
rect 590 1119 593 1136
rect 570 1100 593 1119
rect 570 1083 573 1100
rect 590 1083 593 1100
rect 570 1064 593 1083
rect 570 1047 573 1064
rect 590 1047 593 1064
rect 570 1028 593 1047
rect 570 1011 573 1028
rect 590 1011 593 1028
rect 570 992 593 1011
rect 570 975 573 992
rect 590 975 593 992
rect 570 956 593 975
rect 570 939 573 956
rect 590 939 593 956
rect 570 920 593 939
rect 570 903 573 920
rect 590 903 593 920
rect 570 884 593 903
rect 570 867 573 884
rect 590 867 593 884
rect 570 848 593 867
rect 570 831 573 848
rect 590 831 593 848
rect 570 812 593 831
rect 570 795 573 812
rect 590 795 593 812
rect 570 776 593 795
rect 570 759 573 776
rect 590 759 593 776
rect 570 740 593 759
rect 570 723 573 740
rect 590 723 593 740
rect 570 704 593 723
rect 570 687 573 704
rect 590 687 593 704
rect 570 668 593 687
rect 570 651 573 668
rect 590 651 593 668
rect 570 632 593 651
rect 570 615 573 632
rect 590 615 593 632
rect 570 596 593 615
rect 570 579 573 596
rect 590 579 593 596
rect 570 560 593 579
rect 570 543 573 560
rect 590 543 593 560
rect 570 524 593 543
rect 570 507 573 524
rect 590 507 593 524
rect 570 488 593 507
rect 570 471 573 488
rect 590 471 593 488
rect 570 452 593 471
rect 570 435 573 452
rect 590 435 593 452
rect 570 416 593 435
rect 570 399 573 416
rect 590 399 593 416
rect 570 380 593 399
rect 570 363 573 380
rect 590 363 593 380
rect 570 344 593 363
rect 570 327 573 344
rect 590 327 593 344
rect 570 308 593 327
rect 570 291 573 308
rect 590 291 593 308
rect 570 272 593 291
rect 570 255 573 272
rect 590 255 593 272
rect 570 236 593 255
rect 570 219 573 236
rect 590 219 593 236
rect 570 200 593 219
rect 570 183 573 200
rect 590 183 593 200
rect 570 164 593 183
rect 570 147 573 164
rect 590 147 593 164
rect 570 128 593 147
rect 570 111 573 128
rect 590 111 593 128
rect 570 92 593 111
rect 570 75 573 92
rect 590 75 593 92
rect 570 56 593 75
rect 570 39 573 56
rect 590 39 593 56
rect 570 20 593 39
rect -74 -16 -51 3
rect -74 -33 -71 -16
rect -54 -33 -51 -16
rect 110 0 139 6
rect 110 -17 116 0
rect 133 -17 139 0
rect 110 -23 139 -17
rect 380 0 409 6
rect 380 -17 386 0
rect 403 -17 409 0
rect 380 -23 409 -17
rect 570 3 573 20
rect 590 3 593 20
rect 570 -16 593 3
rect -74 -51 -51 -33
rect 570 -33 573 -16
rect 590 -33 593 -16
rect 570 -51 593 -33
rect -74 -54 593 -51
rect -74 -71 -55 -54
rect -38 -71 -19 -54
rect -2 -71 17 -54
rect 34 -71 53 -54
rect 70 -71 89 -54
rect 106 -71 125 -54
rect 142 -71 161 -54
rect 178 -71 197 -54
rect 214 -71 233 -54
rect 250 -71 269 -54
rect 286 -71 305 -54
rect 322 -71 341 -54
rect 358 -71 377 -54
rect 394 -71 413 -54
rect 430 -71 449 -54
rect 466 -71 485 -54
rect 502 -71 521 -54
rect 538 -71 557 -54
rect 574 -71 593 -54
rect -74 -74 593 -71
<< labels >>
rlabel metal1 110 -23 139 6 0 PLUS
port 1 nsew
rlabel metal1 380 -23 409 6 0 MINUS
port 2 nsew
rlabel metal1 -74 -74 -51 -51 0 B
port 3 nsew
<< end >>
