magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1296 1162
<< nmos >>
rect 214 96 240 180
rect 602 96 628 186
rect 704 96 730 186
rect 806 96 832 186
rect 908 96 934 186
rect 228 1332 254 1416
rect 608 1356 634 1416
rect 710 1356 736 1416
rect 812 1356 838 1416
rect 914 1356 940 1416
<< pmos >>
rect 282 494 308 594
rect 344 494 370 594
rect 732 494 758 584
rect 834 494 860 584
rect 282 890 308 1018
rect 542 898 568 1018
rect 644 898 670 1018
<< ndiff >>
rect 146 96 214 180
rect 240 96 308 180
rect 534 96 602 186
rect 628 96 704 186
rect 730 96 806 186
rect 832 96 908 186
rect 934 96 1002 186
rect 160 1332 228 1416
rect 254 1332 322 1416
rect 540 1356 608 1416
rect 634 1356 710 1416
rect 736 1356 812 1416
rect 838 1356 914 1416
rect 940 1356 1008 1416
<< pdiff >>
rect 214 494 282 594
rect 308 494 344 594
rect 370 494 438 594
rect 664 494 732 584
rect 758 494 834 584
rect 860 494 928 584
rect 214 890 282 1018
rect 308 890 376 1018
rect 474 898 542 1018
rect 568 898 644 1018
rect 670 898 738 1018
<< ndiffc >>
rect 160 110 192 142
rect 262 110 294 142
rect 548 124 580 156
rect 650 124 682 156
rect 752 124 784 156
rect 854 124 886 156
rect 956 124 988 156
rect 174 1370 206 1402
rect 276 1370 308 1402
rect 554 1370 586 1402
rect 656 1370 688 1402
rect 758 1370 790 1402
rect 860 1370 892 1402
rect 962 1370 994 1402
<< pdiffc >>
rect 228 528 260 560
rect 392 528 424 560
rect 678 522 710 554
rect 780 522 812 554
rect 882 522 914 554
rect 228 938 260 970
rect 330 938 362 970
rect 488 942 520 974
rect 590 942 622 974
rect 692 942 724 974
<< psubdiff >>
rect 0 -30 1248 30
rect 0 1482 1248 1542
rect 72 30 102 272
rect 1146 30 1176 272
rect 72 272 1176 302
rect 72 1210 1176 1240
rect 72 1240 102 1482
rect 1146 1240 1176 1482
<< nsubdiff >>
rect 0 726 268 786
rect 322 726 896 786
rect 1044 726 1248 786
rect 122 398 1126 428
rect 122 428 152 726
rect 1096 428 1126 726
rect 122 786 152 1084
rect 1096 786 1126 1084
rect 122 1084 1126 1114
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
rect 1184 -16 1216 16
rect 1184 1496 1216 1528
<< nsubdiffcont >>
rect 80 740 112 772
rect 148 740 180 772
rect 354 740 386 772
rect 450 740 482 772
rect 546 740 578 772
rect 642 740 674 772
rect 738 740 770 772
rect 822 740 854 772
rect 1060 740 1092 772
rect 1136 740 1168 772
<< poly >>
rect 214 60 240 194
rect 214 194 280 254
rect 602 60 628 200
rect 704 60 730 200
rect 806 60 832 200
rect 908 60 934 200
rect 428 200 730 258
rect 428 198 488 258
rect 806 200 1076 258
rect 1016 198 1076 258
rect 282 458 308 1054
rect 248 608 308 668
rect 344 442 370 630
rect 732 442 758 620
rect 834 442 860 620
rect 344 442 1048 480
rect 988 442 1048 502
rect 1004 502 1030 830
rect 896 598 956 658
rect 910 658 936 830
rect 308 830 400 876
rect 400 830 460 890
rect 542 800 568 1054
rect 644 800 670 1054
rect 542 800 936 884
rect 774 830 834 890
rect 988 830 1048 890
rect 228 1254 254 1452
rect 234 1254 294 1314
rect 608 1254 634 1452
rect 710 1254 736 1452
rect 812 1254 838 1452
rect 914 1254 940 1452
rect 466 1254 736 1314
rect 812 1254 1108 1314
<< polycont >>
rect 234 208 266 240
rect 442 212 474 244
rect 1030 212 1062 244
rect 262 622 294 654
rect 1002 456 1034 488
rect 910 612 942 644
rect 414 844 446 876
rect 788 844 820 876
rect 1002 844 1034 876
rect 248 1268 280 1300
rect 480 1268 512 1300
rect 1062 1268 1094 1300
<< metal1 >>
rect 0 -44 1248 44
rect 0 712 1248 800
rect 0 1468 1248 1556
rect 262 44 294 152
rect 650 44 682 166
rect 160 100 192 460
rect 160 420 260 460
rect 228 420 260 570
rect 160 316 484 348
rect 432 212 484 348
rect 229 195 295 253
rect 257 609 323 667
rect 543 98 585 184
rect 747 98 789 184
rect 951 98 993 184
rect 854 114 886 426
rect 678 394 914 426
rect 678 394 710 564
rect 882 394 914 564
rect 882 532 942 564
rect 910 532 942 654
rect 1020 212 1072 392
rect 992 360 1072 392
rect 992 360 1044 488
rect 392 518 424 712
rect 780 512 812 712
rect 330 800 362 980
rect 590 800 622 984
rect 228 928 260 1162
rect 174 1102 206 1412
rect 128 1102 392 1162
rect 404 844 525 876
rect 483 844 525 987
rect 687 929 753 987
rect 687 929 729 1066
rect 243 1255 309 1313
rect 651 1255 693 1412
rect 480 1024 932 1066
rect 775 839 868 881
rect 1057 1255 1123 1313
rect 992 844 1044 1162
rect 480 1102 1044 1162
rect 480 1102 512 1310
rect 549 1344 591 1430
rect 753 1344 795 1430
rect 957 1344 999 1430
rect 276 1360 308 1468
rect 860 1360 892 1468
<< via1 >>
rect 230 204 270 244
rect 258 618 298 658
rect 544 120 584 160
rect 748 120 788 160
rect 952 120 992 160
rect 484 938 524 978
rect 688 938 728 978
rect 244 1264 284 1304
rect 652 1264 692 1304
rect 784 840 824 880
rect 1058 1264 1098 1304
rect 550 1366 590 1406
rect 754 1366 794 1406
rect 958 1366 998 1406
<< metal2 >>
rect 229 195 271 442
rect 229 400 299 442
rect 257 400 299 667
rect 535 120 1001 160
rect 408 938 737 978
rect 408 938 448 1304
rect 235 1264 701 1304
rect 775 840 1148 880
rect 1108 840 1148 1304
rect 1049 1264 1148 1304
rect 541 1366 1007 1406
<< labels >>
flabel metal1 480 1102 1044 1162 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 128 1102 392 1162 0 FreeSans 160 0 0 0 Q
port 2 nsew signal output
flabel metal1 0 712 1248 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 1248 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 1468 1248 1556 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1248 1512
string LEFclass CORE
string LEFsite sn13_dh
string LEFsymmetry X Y
string MASKHINTS_PSD -14 -36 1262 36 -14 1476 1262 1548 -14 352 68 720 1180 352 1262 720 -14 792 68 1160 1180 792 1262 1160 -14 352 110 414 1138 352 1262 414 -14 1098 110 1160 1138 1098 1262 1160 48 266 1200 352 48 0 110 352 1138 0 1200 352 48 1160 1200 1246 48 1160 110 1512 1138 1160 1200 1512
<< end >>
