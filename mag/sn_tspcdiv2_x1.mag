magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 720 1162
<< nmos >>
rect 160 1332 186 1416
rect 316 1296 342 1416
rect 378 1296 404 1416
rect 378 96 404 276
rect 440 96 466 276
rect 548 96 574 180
<< pmos >>
rect 160 856 186 984
rect 270 856 296 1096
rect 378 480 404 660
rect 486 560 512 660
rect 548 560 574 660
<< ndiff >>
rect 92 1332 160 1416
rect 186 1332 316 1416
rect 200 1296 316 1332
rect 342 1296 378 1416
rect 404 1296 472 1416
rect 310 96 378 276
rect 404 96 440 276
rect 466 96 534 276
rect 534 96 548 180
rect 574 96 642 180
<< pdiff >>
rect 92 856 160 984
rect 186 856 270 984
rect 200 984 270 1096
rect 296 856 364 1096
rect 310 480 378 660
rect 404 480 472 660
rect 472 560 486 660
rect 512 560 548 660
rect 574 560 642 660
<< ndiffc >>
rect 106 1346 138 1402
rect 236 1310 268 1402
rect 426 1310 458 1402
rect 324 110 356 262
rect 488 120 520 252
rect 596 110 628 166
<< pdiffc >>
rect 106 870 138 970
rect 216 870 248 1034
rect 318 870 350 1082
rect 324 494 356 646
rect 426 504 458 646
rect 596 574 628 646
<< psubdiff >>
rect 0 1482 672 1542
rect 0 -30 672 30
<< nsubdiff >>
rect 0 726 256 786
rect 418 726 534 786
rect 588 726 672 786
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
rect 210 740 242 772
rect 460 740 492 772
rect 608 740 640 772
<< poly >>
rect 160 820 186 856
rect 160 984 186 1332
rect 160 1416 186 1452
rect 160 1178 230 1238
rect 270 1096 296 1136
rect 270 1110 342 1136
rect 316 1136 342 1296
rect 316 1416 342 1452
rect 378 712 404 1296
rect 378 1416 404 1452
rect 378 1110 442 1170
rect 524 1178 584 1238
rect 378 60 404 96
rect 440 60 466 96
rect 548 60 574 96
rect 378 276 404 480
rect 378 660 404 674
rect 486 524 512 560
rect 486 660 512 674
rect 378 674 512 712
rect 548 180 574 560
rect 548 660 574 1178
rect 440 276 466 290
rect 440 290 500 350
rect 216 280 276 340
rect 262 290 404 330
rect 236 376 296 436
rect 270 436 296 856
<< polycont >>
rect 184 1192 216 1224
rect 538 1192 570 1224
rect 396 1124 428 1156
rect 454 304 486 336
rect 230 294 262 326
rect 250 390 282 422
<< metal1 >>
rect 0 1468 672 1556
rect 0 712 672 800
rect 0 -44 672 44
rect 106 860 138 1412
rect 24 1080 282 1140
rect 216 800 248 1044
rect 236 1300 268 1468
rect 318 860 350 1224
rect 174 1192 580 1224
rect 426 1192 458 1412
rect 386 1124 648 1156
rect 616 1156 648 1292
rect 494 1260 616 1292
rect 494 1292 526 1412
rect 24 280 272 340
rect 324 100 356 262
rect 324 262 356 390
rect 324 390 356 656
rect 240 390 324 422
rect 426 494 458 712
rect 488 44 520 262
rect 596 100 628 656
rect 444 304 596 336
<< labels >>
flabel metal1 24 280 272 340 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 24 1080 282 1140 0 FreeSans 160 0 0 0 Q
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
