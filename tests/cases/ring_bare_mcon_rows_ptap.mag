magic
tech sky130A
magscale 1 2
timestamp 1797816794
<< checkpaint >>
rect -1318 -1318 1718 1718
<< psubdiff >>
rect -58 446 458 458
rect -58 412 -21 446
rect 13 412 47 446
rect 81 412 115 446
rect 149 412 183 446
rect 217 412 251 446
rect 285 412 319 446
rect 353 412 387 446
rect 421 412 458 446
rect -58 400 458 412
rect -58 353 0 400
rect -58 319 -46 353
rect -12 319 0 353
rect -58 285 0 319
rect -58 251 -46 285
rect -12 251 0 285
rect -58 217 0 251
rect -58 183 -46 217
rect -12 183 0 217
rect -58 149 0 183
rect -58 115 -46 149
rect -12 115 0 149
rect -58 81 0 115
rect -58 47 -46 81
rect -12 47 0 81
rect -58 0 0 47
rect 400 353 458 400
rect 400 319 412 353
rect 446 319 458 353
rect 400 285 458 319
rect 400 251 412 285
rect 446 251 458 285
rect 400 217 458 251
rect 400 183 412 217
rect 446 183 458 217
rect 400 149 458 183
rect 400 115 412 149
rect 446 115 458 149
rect 400 81 458 115
rect 400 47 412 81
rect 446 47 458 81
rect 400 0 458 47
rect -58 -12 458 0
rect -58 -46 -21 -12
rect 13 -46 47 -12
rect 81 -46 115 -12
rect 149 -46 183 -12
rect 217 -46 251 -12
rect 285 -46 319 -12
rect 353 -46 387 -12
rect 421 -46 458 -12
rect -58 -58 458 -46
<< psubdiffcont >>
rect -21 412 13 446
rect 47 412 81 446
rect 115 412 149 446
rect 183 412 217 446
rect 251 412 285 446
rect 319 412 353 446
rect 387 412 421 446
rect -46 319 -12 353
rect -46 251 -12 285
rect -46 183 -12 217
rect -46 115 -12 149
rect -46 47 -12 81
rect 412 319 446 353
rect 412 251 446 285
rect 412 183 446 217
rect 412 115 446 149
rect 412 47 446 81
rect -21 -46 13 -12
rect 47 -46 81 -12
rect 115 -46 149 -12
rect 183 -46 217 -12
rect 251 -46 285 -12
rect 319 -46 353 -12
rect 387 -46 421 -12
<< locali >>
rect -58 446 458 458
rect -58 412 -21 446
rect 13 412 47 446
rect 81 412 115 446
rect 149 412 183 446
rect 217 412 251 446
rect 285 412 319 446
rect 353 412 387 446
rect 421 412 458 446
rect -58 400 458 412
rect -58 361 0 400
rect -58 319 -46 361
rect -12 319 0 361
rect -58 289 0 319
rect -58 251 -46 289
rect -12 251 0 289
rect -58 217 0 251
rect -58 183 -46 217
rect -12 183 0 217
rect -58 149 0 183
rect -58 111 -46 149
rect -12 111 0 149
rect -58 81 0 111
rect -58 39 -46 81
rect -12 39 0 81
rect -58 0 0 39
rect 400 361 458 400
rect 400 319 412 361
rect 446 319 458 361
rect 400 289 458 319
rect 400 251 412 289
rect 446 251 458 289
rect 400 217 458 251
rect 400 183 412 217
rect 446 183 458 217
rect 400 149 458 183
rect 400 111 412 149
rect 446 111 458 149
rect 400 81 458 111
rect 400 39 412 81
rect 446 39 458 81
rect 400 0 458 39
rect -58 -12 458 0
rect -58 -46 -21 -12
rect 13 -46 47 -12
rect 81 -46 115 -12
rect 149 -46 183 -12
rect 217 -46 251 -12
rect 285 -46 319 -12
rect 353 -46 387 -12
rect 421 -46 458 -12
rect -58 -58 458 -46
<< viali >>
rect -46 353 -12 361
rect -46 327 -12 353
rect -46 285 -12 289
rect -46 255 -12 285
rect -46 183 -12 217
rect -46 115 -12 145
rect -46 111 -12 115
rect -46 47 -12 73
rect -46 39 -12 47
rect 412 353 446 361
rect 412 327 446 353
rect 412 285 446 289
rect 412 255 446 285
rect 412 183 446 217
rect 412 115 446 145
rect 412 111 446 115
rect 412 47 446 73
rect 412 39 446 47
<< metal1 >>
rect -52 406 452 452
rect -52 361 -6 406
rect -52 327 -46 361
rect -12 327 -6 361
rect -52 289 -6 327
rect -52 255 -46 289
rect -12 255 -6 289
rect -52 217 -6 255
rect -52 183 -46 217
rect -12 183 -6 217
rect -52 145 -6 183
rect -52 111 -46 145
rect -12 111 -6 145
rect -52 73 -6 111
rect -52 39 -46 73
rect -12 39 -6 73
rect -52 -6 -6 39
rect 406 361 452 406
rect 406 327 412 361
rect 446 327 452 361
rect 406 289 452 327
rect 406 255 412 289
rect 446 255 452 289
rect 406 217 452 255
rect 406 183 412 217
rect 446 183 452 217
rect 406 145 452 183
rect 406 111 412 145
rect 446 111 452 145
rect 406 73 452 111
rect 406 39 412 73
rect 446 39 452 73
rect 406 -6 452 39
rect -52 -52 452 -6
<< labels >>
rlabel metal1 -52 -52 -6 -6 0 B
port 1 nsew
<< end >>
