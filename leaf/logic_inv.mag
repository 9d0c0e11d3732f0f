magic
tech sky130A
magscale 1 2
timestamp 1798018549
<< checkpaint >>
rect -1296 -1260 1666 2736
<< nwell >>
rect -36 520 406 1476
<< pmoslvt >>
rect 85 1000 285 1300
<< nmoslvt >>
rect 150 140 220 340
<< ndiff >>
rect 92 328 150 340
rect 92 152 104 328
rect 138 152 150 328
rect 92 140 150 152
rect 220 328 278 340
rect 220 152 232 328
rect 266 152 278 328
rect 220 140 278 152
<< pdiff >>
rect 27 1288 85 1300
rect 27 1012 39 1288
rect 73 1012 85 1288
rect 27 1000 85 1012
rect 285 1288 343 1300
rect 285 1012 297 1288
rect 331 1012 343 1288
rect 285 1000 343 1012
<< ndiffc >>
rect 104 152 138 328
rect 232 152 266 328
<< pdiffc >>
rect 39 1012 73 1288
rect 297 1012 331 1288
<< psubdiff >>
rect 0 58 370 82
rect 0 24 24 58
rect 346 24 370 58
rect 0 0 370 24
<< nsubdiff >>
rect 0 1416 370 1440
rect 0 1382 24 1416
rect 346 1382 370 1416
rect 0 1358 370 1382
<< psubdiffcont >>
rect 24 24 346 58
<< nsubdiffcont >>
rect 24 1382 346 1416
<< poly >>
rect 85 1300 285 1326
rect 85 974 285 1000
rect 150 417 220 974
rect 150 383 168 417
rect 202 383 220 417
rect 150 340 220 383
rect 150 114 220 140
<< polycont >>
rect 168 383 202 417
<< locali >>
rect 0 1416 370 1440
rect 0 1382 24 1416
rect 346 1382 370 1416
rect 0 1358 370 1382
rect 39 1288 73 1304
rect 39 996 73 1012
rect 297 1288 331 1304
rect 297 996 331 1012
rect 209 451 232 485
rect 266 451 308 485
rect 342 451 354 485
rect 65 383 88 417
rect 122 383 168 417
rect 202 383 225 417
rect 104 328 138 344
rect 104 136 138 152
rect 232 328 266 344
rect 232 136 266 152
rect 0 58 370 82
rect 0 24 24 58
rect 346 24 370 58
rect 0 0 370 24
<< viali >>
rect 24 1382 346 1416
rect 39 1012 73 1288
rect 297 1012 331 1288
rect 232 451 266 485
rect 308 451 342 485
rect 88 383 122 417
rect 104 152 138 328
rect 232 152 266 328
rect 24 24 346 58
<< metal1 >>
rect 0 1416 370 1440
rect 0 1382 24 1416
rect 346 1382 370 1416
rect 0 1358 370 1382
rect 33 1288 79 1358
rect 33 1012 39 1288
rect 73 1012 79 1288
rect 33 1000 79 1012
rect 291 1288 337 1300
rect 291 1012 297 1288
rect 331 1012 337 1288
rect 291 1010 337 1012
rect 291 1000 348 1010
rect 302 500 348 1000
rect 248 497 348 500
rect 226 494 348 497
rect 226 485 254 494
rect 306 485 348 494
rect 226 451 232 485
rect 306 451 308 485
rect 342 451 348 485
rect 226 442 254 451
rect 306 442 348 451
rect 226 439 348 442
rect 226 436 312 439
rect 73 426 137 432
rect 73 374 79 426
rect 131 374 137 426
rect 73 368 137 374
rect 98 328 144 340
rect 98 152 104 328
rect 138 152 144 328
rect 98 82 144 152
rect 226 328 272 436
rect 226 152 232 328
rect 266 152 272 328
rect 226 140 272 152
rect 0 58 370 82
rect 0 24 24 58
rect 346 24 370 58
rect 0 0 370 24
<< via1 >>
rect 254 485 306 494
rect 254 451 266 485
rect 266 451 306 485
rect 254 442 306 451
rect 79 417 131 426
rect 79 383 88 417
rect 88 383 122 417
rect 122 383 131 417
rect 79 374 131 383
<< metal2 >>
rect 65 426 145 1440
rect 65 374 79 426
rect 131 374 145 426
rect 65 0 145 374
rect 240 494 320 1440
rect 240 442 254 494
rect 306 442 320 494
rect 240 0 320 442
<< labels >>
rlabel metal2 65 0 145 1440 0 A
rlabel metal2 240 0 320 1440 0 Y
rlabel metal1 0 0 370 82 0 AVSS
rlabel metal1 0 1358 370 1440 0 AVDD
<< properties >>
string FIXED_BBOX 0 0 370 1440
<< end >>
