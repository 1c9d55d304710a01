magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 350 1200 1162
<< nmos >>
rect 166 96 192 180
rect 554 96 580 186
rect 656 96 682 186
rect 758 96 784 186
rect 860 96 886 186
rect 180 1332 206 1416
rect 560 1356 586 1416
rect 662 1356 688 1416
rect 764 1356 790 1416
rect 866 1356 892 1416
<< pmos >>
rect 234 494 260 594
rect 296 494 322 594
rect 684 494 710 584
rect 786 494 812 584
rect 234 890 260 1018
rect 494 898 520 1018
rect 596 898 622 1018
<< ndiff >>
rect 98 96 166 180
rect 192 96 260 180
rect 486 96 554 186
rect 580 96 656 186
rect 682 96 758 186
rect 784 96 860 186
rect 886 96 954 186
rect 112 1332 180 1416
rect 206 1332 274 1416
rect 492 1356 560 1416
rect 586 1356 662 1416
rect 688 1356 764 1416
rect 790 1356 866 1416
rect 892 1356 960 1416
<< pdiff >>
rect 166 494 234 594
rect 260 494 296 594
rect 322 494 390 594
rect 616 494 684 584
rect 710 494 786 584
rect 812 494 880 584
rect 166 890 234 1018
rect 260 890 328 1018
rect 426 898 494 1018
rect 520 898 596 1018
rect 622 898 690 1018
<< ndiffc >>
rect 112 110 144 142
rect 214 110 246 142
rect 500 124 532 156
rect 602 124 634 156
rect 704 124 736 156
rect 806 124 838 156
rect 908 124 940 156
rect 126 1370 158 1402
rect 228 1370 260 1402
rect 506 1370 538 1402
rect 608 1370 640 1402
rect 710 1370 742 1402
rect 812 1370 844 1402
rect 914 1370 946 1402
<< pdiffc >>
rect 180 528 212 560
rect 344 528 376 560
rect 630 522 662 554
rect 732 522 764 554
rect 834 522 866 554
rect 180 938 212 970
rect 282 938 314 970
rect 440 942 472 974
rect 542 942 574 974
rect 644 942 676 974
<< psubdiff >>
rect 0 -30 1152 30
rect 0 1482 1152 1542
rect 24 30 54 272
rect 1098 30 1128 272
rect 24 272 1128 302
rect 24 1210 1128 1240
rect 24 1240 54 1482
rect 1098 1240 1128 1482
<< nsubdiff >>
rect 0 726 220 786
rect 274 726 848 786
rect 996 726 1152 786
rect 74 398 1078 428
rect 74 428 104 726
rect 1048 428 1078 726
rect 74 786 104 1084
rect 1048 786 1078 1084
rect 74 1084 1078 1114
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
rect 32 740 64 772
rect 100 740 132 772
rect 306 740 338 772
rect 402 740 434 772
rect 498 740 530 772
rect 594 740 626 772
rect 690 740 722 772
rect 774 740 806 772
rect 1012 740 1044 772
rect 1088 740 1120 772
<< poly >>
rect 166 60 192 194
rect 166 194 232 254
rect 554 60 580 200
rect 656 60 682 200
rect 758 60 784 200
rect 860 60 886 200
rect 380 200 682 258
rect 380 198 440 258
rect 758 200 1028 258
rect 968 198 1028 258
rect 234 458 260 1054
rect 200 608 260 668
rect 296 442 322 630
rect 684 442 710 620
rect 786 442 812 620
rect 296 442 1000 480
rect 940 442 1000 502
rect 956 502 982 830
rect 848 598 908 658
rect 862 658 888 830
rect 260 830 352 876
rect 352 830 412 890
rect 494 800 520 1054
rect 596 800 622 1054
rect 494 800 888 884
rect 726 830 786 890
rect 940 830 1000 890
rect 180 1254 206 1452
rect 186 1254 246 1314
rect 560 1254 586 1452
rect 662 1254 688 1452
rect 764 1254 790 1452
rect 866 1254 892 1452
rect 418 1254 688 1314
rect 764 1254 1060 1314
<< polycont >>
rect 186 208 218 240
rect 394 212 426 244
rect 982 212 1014 244
rect 214 622 246 654
rect 954 456 986 488
rect 862 612 894 644
rect 366 844 398 876
rect 740 844 772 876
rect 954 844 986 876
rect 200 1268 232 1300
rect 432 1268 464 1300
rect 1014 1268 1046 1300
<< metal1 >>
rect 0 -44 1152 44
rect 0 712 1152 800
rect 0 1468 1152 1556
rect 214 44 246 152
rect 602 44 634 166
rect 112 100 144 460
rect 112 420 212 460
rect 180 420 212 570
rect 112 316 436 348
rect 384 212 436 348
rect 181 195 247 253
rect 209 609 275 667
rect 495 98 537 184
rect 699 98 741 184
rect 903 98 945 184
rect 806 114 838 426
rect 630 394 866 426
rect 630 394 662 564
rect 834 394 866 564
rect 834 532 894 564
rect 862 532 894 654
rect 972 212 1024 392
rect 944 360 1024 392
rect 944 360 996 488
rect 344 518 376 712
rect 732 512 764 712
rect 282 800 314 980
rect 542 800 574 984
rect 180 928 212 1162
rect 126 1102 158 1412
rect 80 1102 344 1162
rect 356 844 477 876
rect 435 844 477 987
rect 639 929 705 987
rect 639 929 681 1066
rect 195 1255 261 1313
rect 603 1255 645 1412
rect 432 1024 884 1066
rect 727 839 820 881
rect 1009 1255 1075 1313
rect 944 844 996 1162
rect 432 1102 996 1162
rect 432 1102 464 1310
rect 501 1344 543 1430
rect 705 1344 747 1430
rect 909 1344 951 1430
rect 228 1360 260 1468
rect 812 1360 844 1468
<< via1 >>
rect 182 204 222 244
rect 210 618 250 658
rect 496 120 536 160
rect 700 120 740 160
rect 904 120 944 160
rect 436 938 476 978
rect 640 938 680 978
rect 196 1264 236 1304
rect 604 1264 644 1304
rect 736 840 776 880
rect 1010 1264 1050 1304
rect 502 1366 542 1406
rect 706 1366 746 1406
rect 910 1366 950 1406
<< metal2 >>
rect 181 195 223 442
rect 181 400 251 442
rect 209 400 251 667
rect 487 120 953 160
rect 360 938 689 978
rect 360 938 400 1304
rect 187 1264 653 1304
rect 727 840 1100 880
rect 1060 840 1100 1304
rect 1001 1264 1100 1304
rect 493 1366 959 1406
<< labels >>
flabel metal1 432 1102 996 1162 0 FreeSans 160 0 0 0 CLK
port 1 nsew signal input
flabel metal1 80 1102 344 1162 0 FreeSans 160 0 0 0 Q
port 2 nsew signal output
flabel metal1 0 712 1152 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 1152 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 1468 1152 1556 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 1512
string LEFclass CORE
string LEFsite sn13_dh
string LEFsymmetry X Y
string MASKHINTS_PSD -14 -36 1166 36 -14 1476 1166 1548 -14 352 68 720 1084 352 1166 720 -14 792 68 1160 1084 792 1166 1160 0 266 1152 352 0 0 62 352 1090 0 1152 352 0 1160 1152 1246 0 1160 62 1512 1090 1160 1152 1512
<< end >>
