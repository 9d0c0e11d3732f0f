magic
tech sky130A
magscale 1 2
timestamp 1798018550
<< checkpaint >>
rect -1296 -1260 5983 2736
<< nwell >>
rect -36 520 4723 1476
<< pmoslvt >>
rect 3457 1216 3657 1300
rect 3827 700 4027 1300
rect 4197 700 4397 1300
<< nmoslvt >>
rect 3522 140 3592 340
rect 3892 140 3962 224
rect 4262 140 4332 224
<< ndiff >>
rect 3464 328 3522 340
rect 3464 152 3476 328
rect 3510 152 3522 328
rect 3464 140 3522 152
rect 3592 328 3650 340
rect 3592 152 3604 328
rect 3638 152 3650 328
rect 3592 140 3650 152
rect 3834 212 3892 224
rect 3834 152 3846 212
rect 3880 152 3892 212
rect 3834 140 3892 152
rect 3962 212 4020 224
rect 3962 152 3974 212
rect 4008 152 4020 212
rect 3962 140 4020 152
rect 4204 212 4262 224
rect 4204 152 4216 212
rect 4250 152 4262 212
rect 4204 140 4262 152
rect 4332 212 4390 224
rect 4332 152 4344 212
rect 4378 152 4390 212
rect 4332 140 4390 152
<< pdiff >>
rect 3399 1288 3457 1300
rect 3399 1228 3411 1288
rect 3445 1228 3457 1288
rect 3399 1216 3457 1228
rect 3657 1288 3715 1300
rect 3657 1228 3669 1288
rect 3703 1228 3715 1288
rect 3657 1216 3715 1228
rect 3769 1288 3827 1300
rect 3769 712 3781 1288
rect 3815 712 3827 1288
rect 3769 700 3827 712
rect 4027 1288 4085 1300
rect 4027 712 4039 1288
rect 4073 712 4085 1288
rect 4027 700 4085 712
rect 4139 1288 4197 1300
rect 4139 712 4151 1288
rect 4185 712 4197 1288
rect 4139 700 4197 712
rect 4397 1288 4455 1300
rect 4397 712 4409 1288
rect 4443 712 4455 1288
rect 4397 700 4455 712
<< ndiffc >>
rect 3476 152 3510 328
rect 3604 152 3638 328
rect 3846 152 3880 212
rect 3974 152 4008 212
rect 4216 152 4250 212
rect 4344 152 4378 212
<< pdiffc >>
rect 3411 1228 3445 1288
rect 3669 1228 3703 1288
rect 3781 712 3815 1288
rect 4039 712 4073 1288
rect 4151 712 4185 1288
rect 4409 712 4443 1288
<< psubdiff >>
rect 0 58 4687 82
rect 0 24 24 58
rect 4663 24 4687 58
rect 0 0 4687 24
<< nsubdiff >>
rect 0 1416 4687 1440
rect 0 1382 24 1416
rect 4663 1382 4687 1416
rect 0 1358 4687 1382
<< psubdiffcont >>
rect 24 24 4663 58
<< nsubdiffcont >>
rect 24 1382 4663 1416
<< poly >>
rect 3457 1300 3657 1326
rect 3827 1300 4027 1326
rect 4197 1300 4397 1326
rect 3457 1190 3657 1216
rect 3522 485 3592 1190
rect 3827 674 4027 700
rect 4197 674 4397 700
rect 3522 451 3540 485
rect 3574 451 3592 485
rect 3522 340 3592 451
rect 3892 553 3962 674
rect 3892 519 3910 553
rect 3944 519 3962 553
rect 3892 224 3962 519
rect 4262 417 4332 674
rect 4262 383 4280 417
rect 4314 383 4332 417
rect 4262 224 4332 383
rect 3522 114 3592 140
rect 3892 114 3962 140
rect 4262 114 4332 140
<< polycont >>
rect 3540 451 3574 485
rect 3910 519 3944 553
rect 4280 383 4314 417
<< locali >>
rect 0 1416 4687 1440
rect 0 1382 24 1416
rect 4663 1382 4687 1416
rect 0 1358 4687 1382
rect 3411 1288 3445 1304
rect 3411 1212 3445 1228
rect 3669 1288 3703 1304
rect 3669 1212 3703 1228
rect 3781 1288 3815 1304
rect 3781 696 3815 712
rect 4039 1288 4073 1304
rect 4039 696 4073 712
rect 4151 1288 4185 1304
rect 4151 696 4185 712
rect 4409 1288 4443 1304
rect 4409 696 4443 712
rect 3807 519 3830 553
rect 3864 519 3910 553
rect 3944 519 3967 553
rect 1682 451 1705 485
rect 1739 451 3540 485
rect 3574 451 4216 485
rect 4250 451 4420 485
rect 4454 451 4477 485
rect 1502 383 1525 417
rect 1559 383 3604 417
rect 3638 383 3680 417
rect 3714 383 4280 417
rect 4314 383 4580 417
rect 4614 383 4637 417
rect 3476 328 3510 344
rect 3476 136 3510 152
rect 3604 328 3638 344
rect 3604 136 3638 152
rect 3846 212 3880 228
rect 3846 136 3880 152
rect 3974 212 4008 228
rect 3974 136 4008 152
rect 4216 212 4250 228
rect 4216 136 4250 152
rect 4344 212 4378 228
rect 4344 136 4378 152
rect 0 58 4687 82
rect 0 24 24 58
rect 4663 24 4687 58
rect 0 0 4687 24
<< viali >>
rect 24 1382 4663 1416
rect 3411 1228 3445 1288
rect 3669 1228 3703 1288
rect 3781 712 3815 1288
rect 4039 712 4073 1288
rect 4151 712 4185 1288
rect 4409 712 4443 1288
rect 3830 519 3864 553
rect 1705 451 1739 485
rect 4216 451 4250 485
rect 4420 451 4454 485
rect 1525 383 1559 417
rect 3604 383 3638 417
rect 3680 383 3714 417
rect 4580 383 4614 417
rect 3476 152 3510 328
rect 3604 152 3638 328
rect 3846 152 3880 212
rect 3974 152 4008 212
rect 4216 152 4250 212
rect 4344 152 4378 212
rect 24 24 4663 58
<< metal1 >>
rect 0 1425 4687 1440
rect 0 1416 3160 1425
rect 3212 1416 3280 1425
rect 3332 1416 4687 1425
rect 0 1382 24 1416
rect 4663 1382 4687 1416
rect 0 1373 3160 1382
rect 3212 1373 3280 1382
rect 3332 1373 4687 1382
rect 0 1358 4687 1373
rect 3405 1288 3451 1358
rect 3405 1228 3411 1288
rect 3445 1228 3451 1288
rect 3405 1216 3451 1228
rect 3663 1288 3709 1300
rect 3663 1228 3669 1288
rect 3703 1228 3709 1288
rect 3663 1226 3709 1228
rect 3775 1288 3821 1358
rect 3663 1216 3720 1226
rect 1690 494 1754 500
rect 1690 442 1696 494
rect 1748 442 1754 494
rect 1690 436 1754 442
rect 1510 426 1574 432
rect 1510 374 1516 426
rect 1568 374 1574 426
rect 1510 368 1574 374
rect 3598 417 3644 429
rect 3598 383 3604 417
rect 3638 383 3644 417
rect 3470 328 3516 340
rect 3470 152 3476 328
rect 3510 152 3516 328
rect 3470 82 3516 152
rect 3598 328 3644 383
rect 3674 417 3720 1216
rect 3775 712 3781 1288
rect 3815 712 3821 1288
rect 3775 700 3821 712
rect 4033 1288 4191 1300
rect 4033 712 4039 1288
rect 4073 712 4151 1288
rect 4185 712 4191 1288
rect 4033 700 4191 712
rect 4403 1288 4449 1300
rect 4403 712 4409 1288
rect 4443 712 4449 1288
rect 4403 710 4449 712
rect 4403 700 4460 710
rect 3815 562 3879 568
rect 3815 510 3821 562
rect 3873 510 3879 562
rect 3815 504 3879 510
rect 4414 500 4460 700
rect 3674 383 3680 417
rect 3714 383 3720 417
rect 3674 371 3720 383
rect 4210 485 4256 497
rect 4210 451 4216 485
rect 4250 451 4256 485
rect 3598 152 3604 328
rect 3638 152 3644 328
rect 4210 224 4256 451
rect 4405 494 4469 500
rect 4405 442 4411 494
rect 4463 442 4469 494
rect 4405 436 4469 442
rect 4565 426 4629 432
rect 4565 374 4571 426
rect 4623 374 4629 426
rect 4565 368 4629 374
rect 3598 140 3644 152
rect 3840 212 3886 224
rect 3840 152 3846 212
rect 3880 152 3886 212
rect 3840 82 3886 152
rect 3968 212 4256 224
rect 3968 152 3974 212
rect 4008 152 4216 212
rect 4250 152 4256 212
rect 3968 140 4256 152
rect 4338 212 4384 224
rect 4338 152 4344 212
rect 4378 152 4384 212
rect 4338 82 4384 152
rect 0 67 4687 82
rect 0 58 1200 67
rect 1252 58 1320 67
rect 1372 58 4687 67
rect 0 24 24 58
rect 4663 24 4687 58
rect 0 15 1200 24
rect 1252 15 1320 24
rect 1372 15 4687 24
rect 0 0 4687 15
<< via1 >>
rect 3160 1416 3212 1425
rect 3280 1416 3332 1425
rect 3160 1382 3212 1416
rect 3280 1382 3332 1416
rect 3160 1373 3212 1382
rect 3280 1373 3332 1382
rect 1696 485 1748 494
rect 1696 451 1705 485
rect 1705 451 1739 485
rect 1739 451 1748 485
rect 1696 442 1748 451
rect 1516 417 1568 426
rect 1516 383 1525 417
rect 1525 383 1559 417
rect 1559 383 1568 417
rect 1516 374 1568 383
rect 3821 553 3873 562
rect 3821 519 3830 553
rect 3830 519 3864 553
rect 3864 519 3873 553
rect 3821 510 3873 519
rect 4411 485 4463 494
rect 4411 451 4420 485
rect 4420 451 4454 485
rect 4454 451 4463 485
rect 4411 442 4463 451
rect 4571 417 4623 426
rect 4571 383 4580 417
rect 4580 383 4614 417
rect 4614 383 4623 417
rect 4571 374 4623 383
rect 1200 58 1252 67
rect 1320 58 1372 67
rect 1200 24 1252 58
rect 1320 24 1372 58
rect 1200 15 1252 24
rect 1320 15 1372 24
<< metal2 >>
rect 3149 1427 3223 1436
rect 3149 1371 3158 1427
rect 3214 1371 3223 1427
rect 3149 1362 3223 1371
rect 3269 1427 3343 1436
rect 3269 1371 3278 1427
rect 3334 1371 3343 1427
rect 3269 1362 3343 1371
rect 3807 562 3887 1440
rect 3807 510 3821 562
rect 3873 510 3887 562
rect 1685 496 1759 505
rect 1685 440 1694 496
rect 1750 440 1759 496
rect 1505 428 1579 437
rect 1685 431 1759 440
rect 1505 372 1514 428
rect 1570 372 1579 428
rect 1505 363 1579 372
rect 1189 69 1263 78
rect 1189 13 1198 69
rect 1254 13 1263 69
rect 1189 4 1263 13
rect 1309 69 1383 78
rect 1309 13 1318 69
rect 1374 13 1383 69
rect 1309 4 1383 13
rect 3807 0 3887 510
rect 4397 494 4477 1440
rect 4397 442 4411 494
rect 4463 442 4477 494
rect 4397 0 4477 442
rect 4557 426 4637 1440
rect 4557 374 4571 426
rect 4623 374 4637 426
rect 4557 0 4637 374
<< via2 >>
rect 3158 1425 3214 1427
rect 3158 1373 3160 1425
rect 3160 1373 3212 1425
rect 3212 1373 3214 1425
rect 3158 1371 3214 1373
rect 3278 1425 3334 1427
rect 3278 1373 3280 1425
rect 3280 1373 3332 1425
rect 3332 1373 3334 1425
rect 3278 1371 3334 1373
rect 1694 494 1750 496
rect 1694 442 1696 494
rect 1696 442 1748 494
rect 1748 442 1750 494
rect 1694 440 1750 442
rect 1514 426 1570 428
rect 1514 374 1516 426
rect 1516 374 1568 426
rect 1568 374 1570 426
rect 1514 372 1570 374
rect 1198 67 1254 69
rect 1198 15 1200 67
rect 1200 15 1252 67
rect 1252 15 1254 67
rect 1198 13 1254 15
rect 1318 67 1374 69
rect 1318 15 1320 67
rect 1320 15 1372 67
rect 1372 15 1374 67
rect 1318 13 1374 15
<< metal3 >>
rect 2000 1427 3372 1440
rect 2000 1371 3158 1427
rect 3214 1371 3278 1427
rect 3334 1371 3372 1427
rect 40 69 1412 1080
rect 1672 500 1772 518
rect 1492 432 1592 450
rect 1492 368 1510 432
rect 1574 368 1592 432
rect 1672 436 1690 500
rect 1754 436 1772 500
rect 1672 418 1772 436
rect 1492 350 1592 368
rect 2000 360 3372 1371
rect 40 13 1198 69
rect 1254 13 1318 69
rect 1374 13 1412 69
rect 40 0 1412 13
<< via3 >>
rect 1510 428 1574 432
rect 1510 372 1514 428
rect 1514 372 1570 428
rect 1570 372 1574 428
rect 1510 368 1574 372
rect 1690 496 1754 500
rect 1690 440 1694 496
rect 1694 440 1750 496
rect 1750 440 1754 496
rect 1690 436 1754 440
<< mimcap >>
rect 2040 1360 3040 1400
rect 80 1000 1080 1040
rect 80 80 120 1000
rect 1040 80 1080 1000
rect 2040 440 2080 1360
rect 3000 440 3040 1360
rect 2040 400 3040 440
rect 80 40 1080 80
<< mimcapcontact >>
rect 120 80 1040 1000
rect 2080 440 3000 1360
<< metal4 >>
rect 2079 1360 3001 1361
rect 119 1000 1041 1001
rect 119 80 120 1000
rect 1040 450 1041 1000
rect 2079 518 2080 1360
rect 1672 500 2080 518
rect 1040 432 1592 450
rect 1040 368 1510 432
rect 1574 368 1592 432
rect 1672 436 1690 500
rect 1754 440 2080 500
rect 3000 440 3001 1360
rect 1754 439 3001 440
rect 1754 436 2156 439
rect 1672 418 2156 436
rect 1040 350 1592 368
rect 1040 80 1041 350
rect 119 79 1041 80
<< labels >>
rlabel metal2 3807 0 3887 1440 0 RST
rlabel metal2 4397 0 4477 1440 0 DA
rlabel metal2 4557 0 4637 1440 0 DAB
rlabel metal1 0 0 1200 82 0 AVSS
rlabel metal1 0 1358 3160 1440 0 AVDD
<< properties >>
string FIXED_BBOX 0 0 4687 1440
<< end >>
