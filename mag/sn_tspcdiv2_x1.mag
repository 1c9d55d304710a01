magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 720 1162
<< nmos >>
rect 94 1332 120 1416
rect 202 1296 228 1416
rect 264 1296 290 1416
rect 382 96 408 276
rect 444 96 470 276
rect 552 96 578 180
<< pmos >>
rect 94 852 120 980
rect 202 852 228 1092
rect 382 480 408 660
rect 490 520 516 660
rect 552 520 578 660
<< ndiff >>
rect 26 1402 94 1416
rect 26 1346 40 1402
rect 72 1346 94 1402
rect 26 1332 94 1346
rect 120 1402 202 1416
rect 120 1332 148 1402
rect 134 1320 148 1332
rect 180 1320 202 1402
rect 134 1296 202 1320
rect 228 1296 264 1416
rect 290 1402 358 1416
rect 290 1310 312 1402
rect 344 1310 358 1402
rect 290 1296 358 1310
rect 314 262 382 276
rect 314 110 328 262
rect 360 110 382 262
rect 314 96 382 110
rect 408 96 444 276
rect 470 252 538 276
rect 470 120 492 252
rect 524 180 538 252
rect 524 120 552 180
rect 470 96 552 120
rect 578 166 646 180
rect 578 110 600 166
rect 632 110 646 166
rect 578 96 646 110
<< pdiff >>
rect 134 1058 202 1092
rect 134 980 148 1058
rect 26 966 94 980
rect 26 866 40 966
rect 72 866 94 966
rect 26 852 94 866
rect 120 866 148 980
rect 180 866 202 1058
rect 120 852 202 866
rect 228 1078 296 1092
rect 228 866 250 1078
rect 282 866 296 1078
rect 228 852 296 866
rect 314 646 382 660
rect 314 494 328 646
rect 360 494 382 646
rect 314 480 382 494
rect 408 646 490 660
rect 408 504 430 646
rect 462 520 490 646
rect 516 520 552 660
rect 578 646 646 660
rect 578 534 600 646
rect 632 534 646 646
rect 578 520 646 534
rect 462 504 476 520
rect 408 480 476 504
<< ndiffc >>
rect 40 1346 72 1402
rect 148 1320 180 1402
rect 312 1310 344 1402
rect 328 110 360 262
rect 492 120 524 252
rect 600 110 632 166
<< pdiffc >>
rect 40 866 72 966
rect 148 866 180 1058
rect 250 866 282 1078
rect 328 494 360 646
rect 430 504 462 646
rect 600 534 632 646
<< psubdiff >>
rect 0 1528 672 1542
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 672 1528
rect 0 1482 672 1496
rect 0 16 672 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 672 16
rect 0 -30 672 -16
<< nsubdiff >>
rect 0 772 672 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 672 772
rect 0 726 672 740
<< psubdiffcont >>
rect 32 1496 64 1528
rect 128 1496 160 1528
rect 224 1496 256 1528
rect 320 1496 352 1528
rect 416 1496 448 1528
rect 512 1496 544 1528
rect 608 1496 640 1528
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
<< poly >>
rect 94 1416 120 1452
rect 202 1416 228 1452
rect 264 1416 290 1452
rect 94 1166 120 1332
rect 202 1266 228 1296
rect 168 1252 228 1266
rect 168 1220 182 1252
rect 214 1220 228 1252
rect 264 1256 290 1296
rect 390 1256 450 1266
rect 264 1252 450 1256
rect 264 1220 404 1252
rect 436 1220 450 1252
rect 168 1206 228 1220
rect 390 1206 450 1220
rect 94 1152 154 1166
rect 94 1120 108 1152
rect 140 1120 154 1152
rect 94 1106 154 1120
rect 94 980 120 1106
rect 202 1092 228 1206
rect 94 816 120 852
rect 202 816 228 852
rect 382 674 516 712
rect 382 660 408 674
rect 490 660 516 674
rect 552 660 578 696
rect 490 484 516 520
rect 382 446 408 480
rect 552 446 578 520
rect 382 432 450 446
rect 382 400 404 432
rect 436 400 450 432
rect 382 386 450 400
rect 518 432 578 446
rect 518 400 532 432
rect 564 400 578 432
rect 518 386 578 400
rect 220 330 280 340
rect 382 330 408 386
rect 220 326 408 330
rect 220 294 234 326
rect 266 294 408 326
rect 220 290 408 294
rect 220 280 280 290
rect 382 276 408 290
rect 444 336 504 350
rect 444 304 458 336
rect 490 304 504 336
rect 444 290 504 304
rect 444 276 470 290
rect 552 180 578 386
rect 382 60 408 96
rect 444 60 470 96
rect 552 60 578 96
<< polycont >>
rect 182 1220 214 1252
rect 404 1220 436 1252
rect 108 1120 140 1152
rect 404 400 436 432
rect 532 400 564 432
rect 234 294 266 326
rect 458 304 490 336
<< metal1 >>
rect 0 1528 672 1556
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 672 1528
rect 0 1468 672 1496
rect 40 1402 72 1412
rect 40 966 72 1346
rect 148 1402 180 1468
rect 148 1310 180 1320
rect 312 1402 344 1412
rect 176 1256 260 1266
rect 176 1216 178 1256
rect 218 1216 260 1256
rect 176 1206 260 1216
rect 108 1152 140 1162
rect 312 1152 344 1310
rect 380 1256 452 1266
rect 380 1252 410 1256
rect 380 1220 404 1252
rect 380 1216 410 1220
rect 450 1216 452 1256
rect 380 1206 452 1216
rect 520 1156 564 1166
rect 520 1152 522 1156
rect 140 1120 522 1152
rect 108 1110 140 1120
rect 250 1078 282 1120
rect 520 1116 522 1120
rect 562 1116 564 1156
rect 520 1106 564 1116
rect 34 920 40 930
rect 148 1058 180 1068
rect 72 920 78 930
rect 34 880 36 920
rect 76 880 78 920
rect 34 870 40 880
rect 72 870 78 880
rect 40 856 72 866
rect 148 800 180 866
rect 250 856 282 866
rect 0 772 672 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 672 772
rect 0 712 672 740
rect 328 646 360 656
rect 34 630 78 640
rect 34 590 36 630
rect 76 590 78 630
rect 34 480 78 590
rect 322 630 328 640
rect 430 646 462 712
rect 360 630 366 640
rect 322 590 324 630
rect 364 590 366 630
rect 322 580 328 590
rect 360 580 366 590
rect 430 494 462 504
rect 600 646 632 656
rect 24 420 290 480
rect 24 326 276 340
rect 24 294 234 326
rect 266 294 276 326
rect 24 280 276 294
rect 328 262 360 494
rect 404 436 452 458
rect 404 432 410 436
rect 404 396 410 400
rect 450 396 452 436
rect 404 372 452 396
rect 520 436 564 460
rect 520 396 522 436
rect 562 432 564 436
rect 562 396 564 400
rect 520 372 564 396
rect 600 336 632 534
rect 448 304 458 336
rect 490 304 632 336
rect 328 100 360 110
rect 492 252 524 262
rect 492 44 524 120
rect 600 166 632 304
rect 600 100 632 110
rect 0 16 672 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 672 16
rect 0 -44 672 -16
<< via1 >>
rect 178 1252 218 1256
rect 178 1220 182 1252
rect 182 1220 214 1252
rect 214 1220 218 1252
rect 178 1216 218 1220
rect 410 1252 450 1256
rect 410 1220 436 1252
rect 436 1220 450 1252
rect 410 1216 450 1220
rect 522 1116 562 1156
rect 36 880 40 920
rect 40 880 72 920
rect 72 880 76 920
rect 36 590 76 630
rect 324 590 328 630
rect 328 590 360 630
rect 360 590 364 630
rect 410 432 450 436
rect 410 400 436 432
rect 436 400 450 432
rect 410 396 450 400
rect 522 432 562 436
rect 522 400 532 432
rect 532 400 562 432
rect 522 396 562 400
<< metal2 >>
rect 178 1256 218 1266
rect 36 920 76 929
rect 36 630 76 880
rect 178 710 218 1216
rect 410 1256 450 1265
rect 178 670 364 710
rect 36 581 76 590
rect 324 630 364 670
rect 324 581 364 590
rect 410 436 450 1216
rect 410 387 450 396
rect 522 1156 562 1165
rect 522 436 562 1116
rect 522 387 562 396
<< labels >>
flabel metal1 24 280 276 340 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 24 420 290 480 0 FreeSans 160 0 0 0 Q
port 2 nsew signal output
flabel metal1 0 712 672 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 672 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 1468 672 1556 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 1512
string LEFclass CORE
string LEFsite sn13_dh
string LEFsymmetry X Y
string MASKHINTS_PSD -14 -36 686 36 -14 352 686 720 -14 792 686 1160 -14 1476 686 1548
<< end >>
