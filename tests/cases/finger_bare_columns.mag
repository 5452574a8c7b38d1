magic
tech sky130A
magscale 1 2
timestamp 1797816806
<< checkpaint >>
rect -1372 -1446 2184 1734
<< nmoslvt >>
rect 56 0 126 200
rect 182 0 252 200
rect 308 0 378 200
rect 434 0 504 200
rect 560 0 630 200
rect 686 0 756 200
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
rect 126 185 182 200
rect 126 151 137 185
rect 171 151 182 185
rect 126 117 182 151
rect 126 83 137 117
rect 171 83 182 117
rect 126 49 182 83
rect 126 15 137 49
rect 171 15 182 49
rect 126 0 182 15
rect 252 185 308 200
rect 252 151 263 185
rect 297 151 308 185
rect 252 117 308 151
rect 252 83 263 117
rect 297 83 308 117
rect 252 49 308 83
rect 252 15 263 49
rect 297 15 308 49
rect 252 0 308 15
rect 378 185 434 200
rect 378 151 389 185
rect 423 151 434 185
rect 378 117 434 151
rect 378 83 389 117
rect 423 83 434 117
rect 378 49 434 83
rect 378 15 389 49
rect 423 15 434 49
rect 378 0 434 15
rect 504 185 560 200
rect 504 151 515 185
rect 549 151 560 185
rect 504 117 560 151
rect 504 83 515 117
rect 549 83 560 117
rect 504 49 560 83
rect 504 15 515 49
rect 549 15 560 49
rect 504 0 560 15
rect 630 185 686 200
rect 630 151 641 185
rect 675 151 686 185
rect 630 117 686 151
rect 630 83 641 117
rect 675 83 686 117
rect 630 49 686 83
rect 630 15 641 49
rect 675 15 686 49
rect 630 0 686 15
rect 756 185 812 200
rect 756 151 767 185
rect 801 151 812 185
rect 756 117 812 151
rect 756 83 767 117
rect 801 83 812 117
rect 756 49 812 83
rect 756 15 767 49
rect 801 15 812 49
rect 756 0 812 15
<< ndiffc >>
rect 11 151 45 185
rect 11 83 45 117
rect 11 15 45 49
rect 137 151 171 185
rect 137 83 171 117
rect 137 15 171 49
rect 263 151 297 185
rect 263 83 297 117
rect 263 15 297 49
rect 389 151 423 185
rect 389 83 423 117
rect 389 15 423 49
rect 515 151 549 185
rect 515 83 549 117
rect 515 15 549 49
rect 641 151 675 185
rect 641 83 675 117
rect 641 15 675 49
rect 767 151 801 185
rect 767 83 801 117
rect 767 15 801 49
<< psubdiff >>
rect -112 462 924 474
rect -112 428 -87 462
rect -53 428 -19 462
rect 15 428 49 462
rect 83 428 117 462
rect 151 428 185 462
rect 219 428 253 462
rect 287 428 321 462
rect 355 428 389 462
rect 423 428 457 462
rect 491 428 525 462
rect 559 428 593 462
rect 627 428 661 462
rect 695 428 729 462
rect 763 428 797 462
rect 831 428 865 462
rect 899 428 924 462
rect -112 416 924 428
rect -112 -128 -54 416
rect 866 -128 924 416
rect -112 -140 924 -128
rect -112 -174 -87 -140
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
rect 899 -174 924 -140
rect -112 -186 924 -174
<< psubdiffcont >>
rect -87 428 -53 462
rect -19 428 15 462
rect 49 428 83 462
rect 117 428 151 462
rect 185 428 219 462
rect 253 428 287 462
rect 321 428 355 462
rect 389 428 423 462
rect 457 428 491 462
rect 525 428 559 462
rect 593 428 627 462
rect 661 428 695 462
rect 729 428 763 462
rect 797 428 831 462
rect 865 428 899 462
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
<< poly >>
rect 182 290 630 306
rect 182 256 219 290
rect 253 256 287 290
rect 321 256 355 290
rect 389 256 423 290
rect 457 256 491 290
rect 525 256 559 290
rect 593 256 630 290
rect 182 240 630 256
rect 56 200 126 226
rect 182 200 252 240
rect 308 200 378 240
rect 434 200 504 240
rect 560 200 630 240
rect 686 200 756 226
rect 56 -47 126 0
rect 182 -26 252 0
rect 308 -26 378 0
rect 434 -26 504 0
rect 560 -26 630 0
rect 56 -81 74 -47
rect 108 -81 126 -47
rect 56 -91 126 -81
rect 686 -47 756 0
rect 686 -81 704 -47
rect 738 -81 756 -47
rect 686 -91 756 -81
<< polycont >>
rect 219 256 253 290
rect 287 256 321 290
rect 355 256 389 290
rect 423 256 457 290
rect 491 256 525 290
rect 559 256 593 290
rect 74 -81 108 -47
rect 704 -81 738 -47
<< locali >>
rect -112 462 924 474
rect -112 428 -87 462
rect -45 428 -19 462
rect 27 428 49 462
rect 99 428 117 462
rect 171 428 185 462
rect 243 428 253 462
rect 315 428 321 462
rect 387 428 389 462
rect 423 428 425 462
rect 491 428 497 462
rect 559 428 569 462
rect 627 428 641 462
rect 695 428 713 462
rect 763 428 785 462
rect 831 428 857 462
rect 899 428 924 462
rect -112 416 924 428
rect -112 377 -54 416
rect -112 343 -100 377
rect -66 343 -54 377
rect -112 305 -54 343
rect -112 271 -100 305
rect -66 271 -54 305
rect 866 377 924 416
rect 866 343 878 377
rect 912 343 924 377
rect 866 305 924 343
rect -112 233 -54 271
rect 171 256 219 290
rect 253 256 287 290
rect 321 256 355 290
rect 389 256 423 290
rect 457 256 491 290
rect 525 256 559 290
rect 593 256 609 290
rect 866 271 878 305
rect 912 271 924 305
rect -112 199 -100 233
rect -66 199 -54 233
rect 866 233 924 271
rect -112 161 -54 199
rect -112 127 -100 161
rect -66 127 -54 161
rect -112 89 -54 127
rect -112 55 -100 89
rect -66 55 -54 89
rect -112 17 -54 55
rect -112 -17 -100 17
rect -66 -17 -54 17
rect 11 189 45 201
rect 11 117 45 151
rect 11 49 45 83
rect 11 -1 45 11
rect 137 189 171 201
rect 137 117 171 151
rect 137 49 171 83
rect 137 -1 171 11
rect 263 189 297 201
rect 263 117 297 151
rect 263 49 297 83
rect 263 -1 297 11
rect 389 189 423 201
rect 389 117 423 151
rect 389 49 423 83
rect 389 -1 423 11
rect 515 189 549 201
rect 515 117 549 151
rect 515 49 549 83
rect 515 -1 549 11
rect 641 189 675 201
rect 641 117 675 151
rect 641 49 675 83
rect 641 -1 675 11
rect 767 189 801 201
rect 767 117 801 151
rect 767 49 801 83
rect 767 -1 801 11
rect 866 199 878 233
rect 912 199 924 233
rect 866 161 924 199
rect 866 127 878 161
rect 912 127 924 161
rect 866 89 924 127
rect 866 55 878 89
rect 912 55 924 89
rect 866 17 924 55
rect -112 -47 -54 -17
rect 866 -17 878 17
rect 912 -17 924 17
rect 866 -47 924 -17
rect -112 -55 74 -47
rect -112 -89 -100 -55
rect -66 -81 74 -55
rect 108 -81 124 -47
rect 688 -81 704 -47
rect 738 -55 924 -47
rect 738 -81 878 -55
rect -66 -89 -54 -81
rect -112 -128 -54 -89
rect 866 -89 878 -81
rect 912 -89 924 -55
rect 866 -128 924 -89
rect -112 -140 924 -128
rect -112 -174 -87 -140
rect -45 -174 -19 -140
rect 27 -174 49 -140
rect 99 -174 117 -140
rect 171 -174 185 -140
rect 243 -174 253 -140
rect 315 -174 321 -140
rect 387 -174 389 -140
rect 423 -174 425 -140
rect 491 -174 497 -140
rect 559 -174 569 -140
rect 627 -174 641 -140
rect 695 -174 713 -140
rect 763 -174 785 -140
rect 831 -174 857 -140
rect 899 -174 924 -140
rect -112 -186 924 -174
<< viali >>
rect -79 428 -53 462
rect -53 428 -45 462
rect -7 428 15 462
rect 15 428 27 462
rect 65 428 83 462
rect 83 428 99 462
rect 137 428 151 462
rect 151 428 171 462
rect 209 428 219 462
rect 219 428 243 462
rect 281 428 287 462
rect 287 428 315 462
rect 353 428 355 462
rect 355 428 387 462
rect 425 428 457 462
rect 457 428 459 462
rect 497 428 525 462
rect 525 428 531 462
rect 569 428 593 462
rect 593 428 603 462
rect 641 428 661 462
rect 661 428 675 462
rect 713 428 729 462
rect 729 428 747 462
rect 785 428 797 462
rect 797 428 819 462
rect 857 428 865 462
rect 865 428 891 462
rect -100 343 -66 377
rect -100 271 -66 305
rect 878 343 912 377
rect 137 256 171 290
rect 878 271 912 305
rect -100 199 -66 233
rect -100 127 -66 161
rect -100 55 -66 89
rect -100 -17 -66 17
rect 11 185 45 189
rect 11 155 45 185
rect 11 83 45 117
rect 11 15 45 45
rect 11 11 45 15
rect 137 185 171 189
rect 137 155 171 185
rect 137 83 171 117
rect 137 15 171 45
rect 137 11 171 15
rect 263 185 297 189
rect 263 155 297 185
rect 263 83 297 117
rect 263 15 297 45
rect 263 11 297 15
rect 389 185 423 189
rect 389 155 423 185
rect 389 83 423 117
rect 389 15 423 45
rect 389 11 423 15
rect 515 185 549 189
rect 515 155 549 185
rect 515 83 549 117
rect 515 15 549 45
rect 515 11 549 15
rect 641 185 675 189
rect 641 155 675 185
rect 641 83 675 117
rect 641 15 675 45
rect 641 11 675 15
rect 767 185 801 189
rect 767 155 801 185
rect 767 83 801 117
rect 767 15 801 45
rect 767 11 801 15
rect 878 199 912 233
rect 878 127 912 161
rect 878 55 912 89
rect 878 -17 912 17
rect -100 -89 -66 -55
rect 878 -89 912 -55
rect -79 -174 -53 -140
rect -53 -174 -45 -140
rect -7 -174 15 -140
rect 15 -174 27 -140
rect 65 -174 83 -140
rect 83 -174 99 -140
rect 137 -174 151 -140
rect 151 -174 171 -140
rect 209 -174 219 -140
rect 219 -174 243 -140
rect 281 -174 287 -140
rect 287 -174 315 -140
rect 353 -174 355 -140
rect 355 -174 387 -140
rect 425 -174 457 -140
rect 457 -174 459 -140
rect 497 -174 525 -140
rect 525 -174 531 -140
rect 569 -174 593 -140
rect 593 -174 603 -140
rect 641 -174 661 -140
rect 661 -174 675 -140
rect 713 -174 729 -140
rect 729 -174 747 -140
rect 785 -174 797 -140
rect 797 -174 819 -140
rect 857 -174 865 -140
rect 865 -174 891 -140
<< metal1 >>
rect -106 462 918 468
rect -106 428 -79 462
rect -45 428 -7 462
rect 27 428 65 462
rect 99 428 137 462
rect 171 428 209 462
rect 243 428 281 462
rect 315 428 353 462
rect 387 428 425 462
rect 459 428 497 462
rect 531 428 569 462
rect 603 428 641 462
rect 675 428 713 462
rect 747 428 785 462
rect 819 428 857 462
rect 891 428 918 462
rect -106 422 918 428
rect -106 377 -60 422
rect -106 343 -100 377
rect -66 343 -60 377
rect -106 305 -60 343
rect 254 388 306 394
rect 254 330 306 336
rect 506 388 558 394
rect 506 330 558 336
rect 872 377 918 422
rect 872 343 878 377
rect 912 343 918 377
rect -106 271 -100 305
rect -66 271 -60 305
rect -106 233 -60 271
rect 125 290 183 302
rect 125 256 137 290
rect 171 256 183 290
rect 125 244 183 256
rect -106 199 -100 233
rect -66 199 -60 233
rect -106 161 -60 199
rect -106 127 -100 161
rect -66 127 -60 161
rect -106 89 -60 127
rect -106 55 -100 89
rect -66 55 -60 89
rect -106 17 -60 55
rect -106 -17 -100 17
rect -66 -17 -60 17
rect -106 -55 -60 -17
rect -106 -89 -100 -55
rect -66 -89 -60 -55
rect -106 -134 -60 -89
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
rect 131 189 177 201
rect 131 155 137 189
rect 171 155 177 189
rect 131 117 177 155
rect 131 83 137 117
rect 171 83 177 117
rect 131 45 177 83
rect 131 11 137 45
rect 171 11 177 45
rect 131 -44 177 11
rect 257 189 303 330
rect 257 155 263 189
rect 297 155 303 189
rect 257 117 303 155
rect 257 83 263 117
rect 297 83 303 117
rect 257 45 303 83
rect 257 11 263 45
rect 297 11 303 45
rect 257 -1 303 11
rect 383 189 429 201
rect 383 155 389 189
rect 423 155 429 189
rect 383 117 429 155
rect 383 83 389 117
rect 423 83 429 117
rect 383 45 429 83
rect 383 11 389 45
rect 423 11 429 45
rect 383 -44 429 11
rect 509 189 555 330
rect 872 305 918 343
rect 872 271 878 305
rect 912 271 918 305
rect 872 233 918 271
rect 509 155 515 189
rect 549 155 555 189
rect 509 117 555 155
rect 509 83 515 117
rect 549 83 555 117
rect 509 45 555 83
rect 509 11 515 45
rect 549 11 555 45
rect 509 -1 555 11
rect 635 189 681 201
rect 635 155 641 189
rect 675 155 681 189
rect 635 117 681 155
rect 635 83 641 117
rect 675 83 681 117
rect 635 45 681 83
rect 635 11 641 45
rect 675 11 681 45
rect 635 -44 681 11
rect 761 189 807 201
rect 761 155 767 189
rect 801 155 807 189
rect 761 117 807 155
rect 761 83 767 117
rect 801 83 807 117
rect 761 45 807 83
rect 761 11 767 45
rect 801 11 807 45
rect 761 -44 807 11
rect 5 -102 807 -44
rect 872 199 878 233
rect 912 199 918 233
rect 872 161 918 199
rect 872 127 878 161
rect 912 127 918 161
rect 872 89 918 127
rect 872 55 878 89
rect 912 55 918 89
rect 872 17 918 55
rect 872 -17 878 17
rect 912 -17 918 17
rect 872 -55 918 -17
rect 872 -89 878 -55
rect 912 -89 918 -55
rect 872 -134 918 -89
rect -106 -140 918 -134
rect -106 -174 -79 -140
rect -45 -174 -7 -140
rect 27 -174 65 -140
rect 99 -174 137 -140
rect 171 -174 209 -140
rect 243 -174 281 -140
rect 315 -174 353 -140
rect 387 -174 425 -140
rect 459 -174 497 -140
rect 531 -174 569 -140
rect 603 -174 641 -140
rect 675 -174 713 -140
rect 747 -174 785 -140
rect 819 -174 857 -140
rect 891 -174 918 -140
rect -106 -180 918 -174
<< via1 >>
rect 254 336 306 388
rect 506 336 558 388
<< metal2 >>
rect 248 336 254 388
rect 306 336 506 388
rect 558 336 564 388
<< labels >>
rlabel metal2 248 336 564 388 0 D
port 1 nsew
rlabel metal1 125 244 183 302 0 G
port 2 nsew
rlabel metal1 5 -102 807 -44 0 S
port 3 nsew
rlabel metal1 -106 -180 -60 -134 0 B
port 4 nsew
<< end >>
