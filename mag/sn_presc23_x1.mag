magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1200 1162
<< nmos >>
rect 100 96 126 180
rect 304 96 330 180
rect 406 96 432 180
rect 508 96 534 180
rect 712 96 738 276
rect 774 96 800 276
rect 916 96 942 216
rect 1018 96 1044 216
rect 100 1332 126 1416
rect 406 1332 432 1416
rect 508 1332 534 1416
rect 752 1236 778 1416
rect 814 1236 840 1416
rect 916 1296 942 1416
rect 1018 1296 1044 1416
<< pmos >>
rect 100 532 126 660
rect 304 520 330 660
rect 406 520 432 660
rect 508 520 534 660
rect 712 520 738 660
rect 916 420 942 660
rect 1018 480 1044 660
rect 100 856 126 984
rect 406 856 432 984
rect 508 856 534 996
rect 570 856 596 996
rect 916 856 942 1096
rect 1018 856 1044 1036
<< ndiff >>
rect 32 96 100 180
rect 126 96 194 180
rect 236 96 304 180
rect 330 96 406 180
rect 432 96 508 180
rect 534 96 602 180
rect 644 96 712 276
rect 738 96 774 276
rect 800 96 846 276
rect 846 96 916 216
rect 942 96 1018 216
rect 1044 96 1112 216
rect 32 1332 100 1416
rect 126 1332 194 1416
rect 338 1332 406 1416
rect 432 1332 508 1416
rect 534 1332 602 1416
rect 684 1236 752 1416
rect 778 1236 814 1416
rect 840 1236 886 1416
rect 886 1296 916 1416
rect 942 1296 1018 1416
rect 1044 1296 1112 1416
<< pdiff >>
rect 32 532 100 660
rect 126 532 194 660
rect 236 520 304 660
rect 330 520 406 660
rect 432 520 508 660
rect 534 520 712 660
rect 738 520 806 660
rect 848 420 916 660
rect 942 420 988 660
rect 988 480 1018 660
rect 1044 480 1112 660
rect 32 856 100 984
rect 126 856 194 984
rect 338 856 406 984
rect 432 856 462 984
rect 462 856 508 996
rect 534 856 570 996
rect 596 856 664 996
rect 848 856 916 1096
rect 942 856 988 1096
rect 988 856 1018 1036
rect 1044 856 1112 1036
<< ndiffc >>
rect 46 110 78 166
rect 148 110 180 166
rect 250 110 282 166
rect 352 110 384 166
rect 454 110 486 166
rect 556 110 588 166
rect 658 110 690 216
rect 822 110 854 180
rect 1066 110 1098 170
rect 46 1346 78 1402
rect 148 1346 180 1402
rect 352 1346 384 1402
rect 454 1346 486 1402
rect 556 1346 588 1402
rect 698 1270 730 1402
rect 862 1330 894 1402
rect 1066 1330 1098 1402
<< pdiffc >>
rect 46 546 78 646
rect 148 546 180 646
rect 250 534 282 646
rect 454 534 486 646
rect 556 534 588 646
rect 760 534 792 646
rect 862 434 894 646
rect 964 494 996 646
rect 1066 494 1098 646
rect 46 870 78 970
rect 148 870 180 970
rect 352 870 384 970
rect 454 870 486 970
rect 618 870 650 970
rect 862 870 894 1030
rect 964 870 996 1022
rect 1066 870 1098 1022
<< psubdiff >>
rect 0 -30 1152 30
rect 0 1482 1152 1542
<< nsubdiff >>
rect 0 726 392 786
rect 548 726 698 786
rect 752 726 1004 786
rect 1058 726 1152 786
<< psubdiffcont >>
rect 32 -16 64 16
rect 32 1496 64 1528
rect 128 -16 160 16
rect 128 1496 160 1528
rect 224 -16 256 16
rect 224 1496 256 1528
rect 320 -16 352 16
rect 320 1496 352 1528
rect 416 -16 448 16
rect 416 1496 448 1528
rect 512 -16 544 16
rect 512 1496 544 1528
rect 608 -16 640 16
rect 608 1496 640 1528
rect 704 -16 736 16
rect 704 1496 736 1528
rect 800 -16 832 16
rect 800 1496 832 1528
rect 896 -16 928 16
rect 896 1496 928 1528
rect 992 -16 1024 16
rect 992 1496 1024 1528
rect 1088 -16 1120 16
rect 1088 1496 1120 1528
<< nsubdiffcont >>
rect 46 740 78 772
rect 142 740 174 772
rect 238 740 270 772
rect 334 740 366 772
rect 606 740 638 772
rect 800 740 832 772
rect 896 740 928 772
rect 1090 740 1122 772
<< poly >>
rect 100 60 126 696
rect 100 820 126 1452
rect 304 60 330 696
rect 406 60 432 1452
rect 508 60 534 1452
rect 712 60 738 1194
rect 774 60 800 370
rect 916 60 942 696
rect 916 820 942 1452
rect 1018 60 1044 1452
rect 570 820 596 1086
rect 752 1160 778 1452
rect 814 1162 840 1452
rect 287 282 347 342
rect 100 350 170 410
rect 491 350 551 410
rect 774 310 834 370
rect 899 290 959 350
rect 166 1140 226 1200
rect 166 1150 432 1190
rect 50 1110 126 1170
rect 570 1046 738 1086
rect 695 1078 755 1194
rect 712 1160 778 1194
rect 984 1110 1044 1170
rect 814 1162 874 1222
rect 916 1222 976 1282
<< polycont >>
rect 301 296 333 328
rect 124 364 156 396
rect 505 364 537 396
rect 788 324 820 356
rect 913 304 945 336
rect 180 1154 212 1186
rect 64 1124 96 1156
rect 709 1092 741 1124
rect 998 1124 1030 1156
rect 828 1176 860 1208
rect 930 1236 962 1268
<< metal1 >>
rect 46 100 78 176
rect 148 100 180 176
rect 250 100 282 176
rect 352 100 384 176
rect 454 100 486 176
rect 556 100 588 176
rect 658 100 690 226
rect 822 100 854 190
rect 1066 100 1098 180
rect 46 536 78 656
rect 148 536 180 656
rect 250 524 282 656
rect 454 524 486 656
rect 556 524 588 656
rect 760 524 792 656
rect 862 424 894 656
rect 964 484 996 656
rect 1066 484 1098 656
rect 46 860 78 980
rect 148 860 180 980
rect 352 860 384 980
rect 454 860 486 980
rect 618 860 650 980
rect 862 860 894 1040
rect 964 860 996 1032
rect 1066 860 1098 1032
rect 46 1336 78 1412
rect 148 1336 180 1412
rect 352 1336 384 1412
rect 454 1336 486 1412
rect 556 1336 588 1412
rect 698 1260 730 1412
rect 862 1320 894 1412
rect 1066 1320 1098 1412
rect 0 -44 1152 44
rect 0 712 1152 800
rect 0 1468 1152 1556
rect 148 0 180 100
rect 352 0 384 100
rect 822 0 854 100
rect 148 656 180 712
rect 454 656 486 712
rect 964 656 996 712
rect 46 800 78 860
rect 454 800 486 860
rect 964 800 996 860
rect 46 1412 78 1468
rect 454 1412 486 1468
rect 862 1412 894 1468
rect 250 176 282 244
rect 454 176 486 244
rect 250 212 486 244
rect 250 438 282 524
rect 556 438 588 524
rect 250 438 588 470
rect 46 176 78 536
rect 46 296 343 328
rect 114 364 360 396
rect 114 364 200 500
rect 410 364 547 396
rect 410 359 470 401
rect 857 570 899 630
rect 1061 115 1103 175
rect 1061 100 1103 186
rect 556 176 588 328
rect 556 296 792 328
rect 760 296 792 524
rect 760 324 830 356
rect 658 226 1098 258
rect 1066 226 1098 484
rect 913 226 945 346
rect 148 980 180 1336
rect 148 1154 222 1186
rect 352 980 384 1336
rect 352 1084 582 1116
rect 50 1119 110 1161
rect 50 1110 110 1170
rect 857 920 899 980
rect 1061 1340 1103 1400
rect 1061 1320 1103 1412
rect 699 1092 1030 1124
rect 998 1092 1030 1166
rect 618 980 650 1208
rect 618 1176 870 1208
rect 556 1176 650 1208
rect 556 1176 588 1336
rect 698 1244 1098 1276
rect 1066 1032 1098 1276
rect 920 1236 972 1268
<< via1 >>
rect 420 360 460 400
rect 858 580 898 620
rect 1062 125 1102 165
rect 60 1120 100 1160
rect 858 930 898 970
rect 1062 1350 1102 1390
<< metal2 >>
rect 419 350 461 410
rect 420 350 460 620
rect 420 580 1102 620
rect 1062 115 1102 620
rect 848 579 908 621
rect 1061 115 1103 175
rect 59 1110 101 1170
rect 60 930 100 1160
rect 60 930 1102 970
rect 1062 930 1102 1400
rect 848 929 908 971
rect 1061 1340 1103 1400
<< labels >>
flabel metal1 699 1092 1030 1124 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 114 364 200 500 0 FreeSans 160 0 0 0 MC
port 2 nsew signal input
flabel metal1 352 1084 582 1116 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel metal1 0 712 1152 800 0 FreeSans 160 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -44 1152 44 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional
flabel metal1 0 1468 1152 1556 0 FreeSans 160 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 1512
string LEFclass CORE
string LEFsite sn13_dh
string LEFsymmetry X Y
string MASKHINTS_PSD -14 -36 1166 36 -14 352 1166 720 -14 792 1166 1160 -14 1476 1166 1548
<< end >>
