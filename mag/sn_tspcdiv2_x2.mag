magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 816 1162
<< nmos >>
rect 154 1332 180 1416
rect 256 1332 282 1416
rect 412 1276 438 1416
rect 474 1276 500 1416
rect 474 96 500 276
rect 536 96 562 276
rect 644 96 670 180
<< pmos >>
rect 154 856 180 984
rect 256 856 282 984
rect 366 856 392 1096
rect 474 480 500 660
rect 582 520 608 660
rect 644 520 670 660
<< ndiff >>
rect 86 1332 154 1416
rect 180 1332 256 1416
rect 282 1332 412 1416
rect 296 1276 412 1332
rect 438 1276 474 1416
rect 500 1276 568 1416
rect 406 96 474 276
rect 500 96 536 276
rect 562 96 630 276
rect 630 96 644 180
rect 670 96 738 180
<< pdiff >>
rect 86 856 154 984
rect 180 856 256 984
rect 282 856 366 984
rect 296 984 366 1096
rect 392 856 460 1096
rect 406 480 474 660
rect 500 480 568 660
rect 568 520 582 660
rect 608 520 644 660
rect 670 520 738 660
<< ndiffc >>
rect 100 1346 132 1402
rect 202 1346 234 1402
rect 332 1310 364 1402
rect 522 1290 554 1402
rect 420 110 452 262
rect 584 120 616 252
rect 692 110 724 166
<< pdiffc >>
rect 100 870 132 970
rect 202 870 234 970
rect 312 870 344 1034
rect 414 870 446 1082
rect 420 494 452 646
rect 522 504 554 646
rect 692 534 724 646
<< psubdiff >>
rect 0 1482 768 1542
rect 0 -30 768 30
<< nsubdiff >>
rect 0 726 352 786
rect 514 726 630 786
rect 684 726 768 786
<< psubdiffcont >>
rect 32 1496 64 1528
rect 128 1496 160 1528
rect 224 1496 256 1528
rect 320 1496 352 1528
rect 416 1496 448 1528
rect 512 1496 544 1528
rect 608 1496 640 1528
rect 704 1496 736 1528
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 306 740 338 772
rect 556 740 588 772
rect 704 740 736 772
<< poly >>
rect 154 820 180 856
rect 154 984 180 1332
rect 154 1416 180 1452
rect 154 1192 256 1224
rect 256 820 282 856
rect 256 984 282 1332
rect 256 1416 282 1452
rect 256 1178 326 1238
rect 366 1096 392 1136
rect 366 1110 438 1136
rect 412 1136 438 1276
rect 412 1416 438 1452
rect 474 712 500 1276
rect 474 1416 500 1452
rect 474 1110 538 1170
rect 620 1178 680 1238
rect 627 886 687 946
rect 474 60 500 96
rect 536 60 562 96
rect 644 60 670 96
rect 474 276 500 480
rect 474 660 500 674
rect 582 484 608 520
rect 582 660 608 674
rect 474 674 608 712
rect 644 180 670 520
rect 644 660 670 1178
rect 536 276 562 290
rect 536 290 596 350
rect 312 280 372 340
rect 358 290 500 330
rect 332 376 392 436
rect 366 436 392 856
<< polycont >>
rect 280 1192 312 1224
rect 634 1192 666 1224
rect 641 900 673 932
rect 492 1124 524 1156
rect 550 304 582 336
rect 326 294 358 326
rect 346 390 378 422
<< metal1 >>
rect 0 1468 768 1556
rect 0 712 768 800
rect 0 -44 768 44
rect 100 800 132 980
rect 100 1336 132 1468
rect 202 860 234 1412
rect 24 1080 378 1140
rect 312 800 344 1044
rect 332 1300 364 1468
rect 414 860 446 1224
rect 270 1192 676 1224
rect 522 1192 554 1412
rect 482 1124 744 1156
rect 482 840 514 1124
rect 550 900 683 932
rect 550 932 582 1088
rect 712 1156 744 1292
rect 590 1260 712 1292
rect 590 1292 622 1412
rect 24 280 368 340
rect 420 100 452 262
rect 420 262 452 390
rect 420 390 452 656
rect 336 390 420 422
rect 522 494 554 712
rect 584 44 616 262
rect 692 100 724 656
rect 540 304 692 336
<< labels >>
flabel metal1 24 280 368 340 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 24 1080 378 1140 0 FreeSans 160 0 0 0 Q
port 2 nsew signal output
flabel metal1 0 712 768 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 768 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 1468 768 1556 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 768 1512
string LEFclass CORE
string LEFsite sn13_dh
string LEFsymmetry X Y
string MASKHINTS_PSD -14 -36 782 36 -14 352 782 720 -14 792 782 1160 -14 1476 782 1548
<< end >>
