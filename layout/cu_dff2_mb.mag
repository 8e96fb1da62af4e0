magic
tech ihp-sg13g2
timestamp 1797707900
<< nwell >>
rect -24 175 1656 417
<< nmos >>
rect 451 48 464 78
rect 502 48 515 78
rect 537 48 550 78
rect 588 48 601 78
rect 639 48 652 78
rect 690 48 703 78
rect 725 48 738 78
rect 776 48 789 78
rect 880 48 893 98
rect 931 48 944 98
rect 1075 48 1088 78
rect 1126 48 1139 78
rect 1161 48 1174 78
rect 1212 48 1225 78
rect 1263 48 1276 78
rect 1314 48 1327 78
rect 1349 48 1362 78
rect 1400 48 1413 78
rect 1504 48 1517 98
rect 1555 48 1568 98
rect 58 48 71 112
rect 109 48 122 112
rect 211 48 224 93
rect 262 48 275 93
rect 313 48 326 93
<< pmos >>
rect 451 287 464 317
rect 502 287 515 317
rect 537 287 550 317
rect 588 287 601 317
rect 639 287 652 317
rect 690 287 703 317
rect 725 287 738 317
rect 776 287 789 317
rect 880 242 893 317
rect 931 242 944 317
rect 1075 287 1088 317
rect 1126 287 1139 317
rect 1161 287 1174 317
rect 1212 287 1225 317
rect 1263 287 1276 317
rect 1314 287 1327 317
rect 1349 287 1362 317
rect 1400 287 1413 317
rect 1504 242 1517 317
rect 1555 242 1568 317
rect 58 217 71 317
rect 109 217 122 317
rect 211 247 224 317
rect 262 247 275 317
rect 313 247 326 317
<< ndiff >>
rect 417 48 451 78
rect 464 48 502 78
rect 515 48 537 78
rect 550 48 588 78
rect 601 48 639 78
rect 652 48 690 78
rect 703 48 725 78
rect 738 48 776 78
rect 789 48 823 78
rect 846 48 880 98
rect 893 48 931 98
rect 944 48 978 98
rect 1041 48 1075 78
rect 1088 48 1126 78
rect 1139 48 1161 78
rect 1174 48 1212 78
rect 1225 48 1263 78
rect 1276 48 1314 78
rect 1327 48 1349 78
rect 1362 48 1400 78
rect 1413 48 1447 78
rect 1470 48 1504 98
rect 1517 48 1555 98
rect 1568 48 1602 98
rect 24 48 58 112
rect 71 48 109 112
rect 122 48 156 112
rect 177 48 211 93
rect 224 48 262 93
rect 275 48 313 93
rect 326 48 360 93
<< pdiff >>
rect 417 287 451 317
rect 464 287 502 317
rect 515 287 537 317
rect 550 287 588 317
rect 601 287 639 317
rect 652 287 690 317
rect 703 287 725 317
rect 738 287 776 317
rect 789 287 823 317
rect 846 242 880 317
rect 893 242 931 317
rect 944 242 978 317
rect 1041 287 1075 317
rect 1088 287 1126 317
rect 1139 287 1161 317
rect 1174 287 1212 317
rect 1225 287 1263 317
rect 1276 287 1314 317
rect 1327 287 1349 317
rect 1362 287 1400 317
rect 1413 287 1447 317
rect 1470 242 1504 317
rect 1517 242 1555 317
rect 1568 242 1602 317
rect 24 217 58 317
rect 71 217 109 317
rect 122 217 156 317
rect 177 247 211 317
rect 224 247 262 317
rect 275 247 313 317
rect 326 247 360 317
<< ndiffc >>
rect 424 55 440 71
rect 475 55 491 71
rect 561 55 577 71
rect 612 55 628 71
rect 663 55 679 71
rect 749 55 765 71
rect 800 55 816 71
rect 853 55 869 71
rect 904 55 920 71
rect 955 55 971 71
rect 1048 55 1064 71
rect 1099 55 1115 71
rect 1185 55 1201 71
rect 1236 55 1252 71
rect 1287 55 1303 71
rect 1373 55 1389 71
rect 1424 55 1440 71
rect 1477 55 1493 71
rect 1528 55 1544 71
rect 1579 55 1595 71
rect 31 55 47 71
rect 31 89 47 105
rect 82 55 98 71
rect 82 89 98 105
rect 133 55 149 71
rect 133 89 149 105
rect 184 55 200 71
rect 235 55 251 71
rect 286 55 302 71
rect 337 55 353 71
<< pdiffc >>
rect 424 294 440 310
rect 475 294 491 310
rect 561 294 577 310
rect 612 294 628 310
rect 663 294 679 310
rect 749 294 765 310
rect 800 294 816 310
rect 853 294 869 310
rect 904 294 920 310
rect 955 294 971 310
rect 1048 294 1064 310
rect 1099 294 1115 310
rect 1185 294 1201 310
rect 1236 294 1252 310
rect 1287 294 1303 310
rect 1373 294 1389 310
rect 1424 294 1440 310
rect 1477 294 1493 310
rect 1528 294 1544 310
rect 1579 294 1595 310
rect 31 294 47 310
rect 31 260 47 276
rect 31 226 47 242
rect 82 294 98 310
rect 133 294 149 310
rect 184 294 200 310
rect 235 294 251 310
rect 286 294 302 310
rect 337 294 353 310
<< psubdiff >>
rect 0 -15 1632 15
<< nsubdiff >>
rect 0 363 1632 393
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
rect 496 -8 512 8
rect 544 -8 560 8
rect 592 -8 608 8
rect 640 -8 656 8
rect 688 -8 704 8
rect 736 -8 752 8
rect 784 -8 800 8
rect 832 -8 848 8
rect 880 -8 896 8
rect 928 -8 944 8
rect 976 -8 992 8
rect 1024 -8 1040 8
rect 1072 -8 1088 8
rect 1120 -8 1136 8
rect 1168 -8 1184 8
rect 1216 -8 1232 8
rect 1264 -8 1280 8
rect 1312 -8 1328 8
rect 1360 -8 1376 8
rect 1408 -8 1424 8
rect 1456 -8 1472 8
rect 1504 -8 1520 8
rect 1552 -8 1568 8
rect 1600 -8 1616 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
rect 400 370 416 386
rect 448 370 464 386
rect 496 370 512 386
rect 544 370 560 386
rect 592 370 608 386
rect 640 370 656 386
rect 688 370 704 386
rect 736 370 752 386
rect 784 370 800 386
rect 832 370 848 386
rect 880 370 896 386
rect 928 370 944 386
rect 976 370 992 386
rect 1024 370 1040 386
rect 1072 370 1088 386
rect 1120 370 1136 386
rect 1168 370 1184 386
rect 1216 370 1232 386
rect 1264 370 1280 386
rect 1312 370 1328 386
rect 1360 370 1376 386
rect 1408 370 1424 386
rect 1456 370 1472 386
rect 1504 370 1520 386
rect 1552 370 1568 386
rect 1600 370 1616 386
<< poly >>
rect 451 30 464 48
rect 451 78 464 160
rect 434 130 464 160
rect 451 204 464 287
rect 451 317 464 335
rect 434 204 464 234
rect 502 30 515 48
rect 502 78 515 287
rect 502 317 515 335
rect 485 167 515 197
rect 537 30 550 48
rect 537 78 550 115
rect 537 85 567 115
rect 537 250 550 287
rect 537 317 550 335
rect 537 250 567 280
rect 588 30 601 48
rect 588 78 601 287
rect 588 317 601 335
rect 588 167 618 197
rect 639 30 652 48
rect 639 78 652 115
rect 639 85 669 115
rect 639 250 652 287
rect 639 317 652 335
rect 639 250 669 280
rect 690 30 703 48
rect 690 78 703 287
rect 690 317 703 335
rect 673 167 703 197
rect 725 30 738 48
rect 725 78 738 160
rect 725 130 755 160
rect 725 204 738 287
rect 725 317 738 335
rect 725 204 755 234
rect 776 30 789 48
rect 776 78 789 287
rect 776 317 789 335
rect 776 167 806 197
rect 789 176 944 189
rect 880 30 893 48
rect 880 98 893 242
rect 880 317 893 335
rect 931 30 944 48
rect 931 98 944 242
rect 931 317 944 335
rect 1075 30 1088 48
rect 1075 78 1088 160
rect 1058 130 1088 160
rect 1075 204 1088 287
rect 1075 317 1088 335
rect 1058 204 1088 234
rect 1126 30 1139 48
rect 1126 78 1139 287
rect 1126 317 1139 335
rect 1109 167 1139 197
rect 1161 30 1174 48
rect 1161 78 1174 115
rect 1161 85 1191 115
rect 1161 250 1174 287
rect 1161 317 1174 335
rect 1161 250 1191 280
rect 1212 30 1225 48
rect 1212 78 1225 287
rect 1212 317 1225 335
rect 1212 167 1242 197
rect 1263 30 1276 48
rect 1263 78 1276 115
rect 1263 85 1293 115
rect 1263 250 1276 287
rect 1263 317 1276 335
rect 1263 250 1293 280
rect 1314 30 1327 48
rect 1314 78 1327 287
rect 1314 317 1327 335
rect 1297 167 1327 197
rect 1349 30 1362 48
rect 1349 78 1362 160
rect 1349 130 1379 160
rect 1349 204 1362 287
rect 1349 317 1362 335
rect 1349 204 1379 234
rect 1400 30 1413 48
rect 1400 78 1413 287
rect 1400 317 1413 335
rect 1400 167 1430 197
rect 1413 176 1568 189
rect 1504 30 1517 48
rect 1504 98 1517 242
rect 1504 317 1517 335
rect 1555 30 1568 48
rect 1555 98 1568 242
rect 1555 317 1568 335
rect 58 30 71 48
rect 58 112 71 217
rect 58 317 71 335
rect 109 30 122 48
rect 109 112 122 217
rect 109 317 122 335
rect 58 167 122 197
rect 211 30 224 48
rect 211 93 224 247
rect 211 317 224 335
rect 262 30 275 48
rect 262 93 275 247
rect 262 317 275 335
rect 313 30 326 48
rect 313 93 326 247
rect 313 317 326 335
rect 181 167 211 197
rect 181 176 326 189
<< polycont >>
rect 441 137 457 153
rect 441 211 457 227
rect 544 92 560 108
rect 544 257 560 273
rect 646 92 662 108
rect 646 257 662 273
rect 732 137 748 153
rect 732 211 748 227
rect 492 174 508 190
rect 595 174 611 190
rect 680 174 696 190
rect 783 174 799 190
rect 1065 137 1081 153
rect 1065 211 1081 227
rect 1168 92 1184 108
rect 1168 257 1184 273
rect 1270 92 1286 108
rect 1270 257 1286 273
rect 1356 137 1372 153
rect 1356 211 1372 227
rect 1116 174 1132 190
rect 1219 174 1235 190
rect 1304 174 1320 190
rect 1407 174 1423 190
rect 82 174 98 190
rect 188 174 204 190
<< metal1 >>
rect 417 43 447 73
rect 468 43 498 73
rect 556 22 582 73
rect 605 43 635 73
rect 656 43 686 73
rect 744 22 770 73
rect 793 43 823 73
rect 848 22 874 73
rect 897 43 927 73
rect 950 22 976 73
rect 417 291 447 321
rect 468 291 498 321
rect 556 291 582 356
rect 605 291 635 321
rect 656 291 686 321
rect 744 291 770 356
rect 793 291 823 321
rect 848 291 874 356
rect 897 291 927 321
rect 950 291 976 356
rect 487 171 539 193
rect 564 171 616 193
rect 675 171 727 193
rect 752 171 804 193
rect 1041 43 1071 73
rect 1092 43 1122 73
rect 1180 22 1206 73
rect 1229 43 1259 73
rect 1280 43 1310 73
rect 1368 22 1394 73
rect 1417 43 1447 73
rect 1472 22 1498 73
rect 1521 43 1551 73
rect 1574 22 1600 73
rect 1041 291 1071 321
rect 1092 291 1122 321
rect 1180 291 1206 356
rect 1229 291 1259 321
rect 1280 291 1310 321
rect 1368 291 1394 356
rect 1417 291 1447 321
rect 1472 291 1498 356
rect 1521 291 1551 321
rect 1574 291 1600 356
rect 1111 171 1163 193
rect 1188 171 1240 193
rect 1299 171 1351 193
rect 1376 171 1428 193
rect 26 43 52 321
rect 82 22 98 110
rect 75 291 105 338
rect 126 43 156 110
rect 126 291 156 321
rect 179 22 205 73
rect 281 22 307 73
rect 228 43 258 73
rect 330 43 360 73
rect 228 291 258 321
rect 330 291 360 321
rect 177 291 207 338
rect 279 291 309 338
rect 75 171 105 236
rect 126 171 209 193
rect 26 137 1382 153
rect 26 257 1296 273
rect 228 92 1296 108
rect 228 92 258 114
rect 330 92 360 114
rect 228 211 1382 227
rect 228 211 258 233
rect 330 211 360 233
rect 0 -22 1632 22
rect 0 356 1632 400
<< via1 >>
rect 422 51 442 71
rect 473 51 493 71
rect 610 51 630 71
rect 661 51 681 71
rect 798 51 818 71
rect 902 51 922 71
rect 422 293 442 313
rect 473 293 493 313
rect 610 293 630 313
rect 661 293 681 313
rect 798 293 818 313
rect 902 293 922 313
rect 514 172 534 192
rect 569 172 589 192
rect 702 172 722 192
rect 757 172 777 192
rect 1046 51 1066 71
rect 1097 51 1117 71
rect 1234 51 1254 71
rect 1285 51 1305 71
rect 1422 51 1442 71
rect 1526 51 1546 71
rect 1046 293 1066 313
rect 1097 293 1117 313
rect 1234 293 1254 313
rect 1285 293 1305 313
rect 1422 293 1442 313
rect 1526 293 1546 313
rect 1138 172 1158 192
rect 1193 172 1213 192
rect 1326 172 1346 192
rect 1381 172 1401 192
rect 131 51 151 71
rect 131 293 151 313
rect 131 172 151 192
rect 80 215 100 235
rect 233 51 253 71
rect 233 293 253 313
rect 233 93 253 113
rect 233 212 253 232
rect 335 51 355 71
rect 335 293 355 313
rect 335 93 355 113
rect 335 212 355 232
rect 80 316 100 336
rect 182 316 202 336
rect 284 316 304 336
<< metal2 >>
rect 422 46 442 378
rect 473 46 493 318
rect 610 46 630 318
rect 661 46 681 318
rect 798 46 818 318
rect 902 0 922 318
rect 514 167 534 240
rect 514 220 630 240
rect 569 125 589 197
rect 473 125 589 145
rect 702 167 722 240
rect 702 220 818 240
rect 757 125 777 197
rect 661 125 777 145
rect 1046 46 1066 378
rect 1097 46 1117 318
rect 1234 46 1254 318
rect 1285 46 1305 318
rect 1422 46 1442 318
rect 1526 0 1546 318
rect 1138 167 1158 240
rect 1138 220 1254 240
rect 1193 125 1213 197
rect 1097 125 1213 145
rect 1326 167 1346 240
rect 1326 220 1442 240
rect 1381 125 1401 197
rect 1285 125 1401 145
rect 131 46 151 318
rect 45 199 105 236
rect 233 46 253 318
rect 335 46 355 318
rect 75 285 105 337
rect 177 285 207 337
rect 279 285 309 337
<< via2 >>
rect 50 200 70 220
rect 80 290 100 310
rect 182 290 202 310
rect 284 290 304 310
<< metal3 >>
rect 0 158 1632 178
rect 0 200 1632 220
rect 0 272 1632 316
<< labels >>
flabel metal3 0 158 1632 178 0 FreeSans 80 0 0 0 CK
port 1 nsew clock input
flabel metal3 0 200 1632 220 0 FreeSans 80 0 0 0 LCK
port 2 nsew clock input
flabel metal3 0 272 1632 316 0 FreeSans 80 0 0 0 VDDC
port 3 nsew power bidirectional
flabel metal2 422 300 442 378 0 FreeSans 80 0 0 0 D0
port 4 nsew signal input
flabel metal2 1046 300 1066 378 0 FreeSans 80 0 0 0 D1
port 5 nsew signal input
flabel metal2 902 0 922 78 0 FreeSans 80 0 0 0 Q0
port 6 nsew signal output
flabel metal2 1526 0 1546 78 0 FreeSans 80 0 0 0 Q1
port 7 nsew signal output
flabel metal1 0 356 1632 400 0 FreeSans 80 0 0 0 VDD
port 8 nsew power bidirectional
flabel metal1 0 -22 1632 22 0 FreeSans 80 0 0 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1632 378
string LEFclass BLOCK
string LEFsymmetry X Y
string MASKHINTS_PSD -7 -18 1639 18 -7 176 1639 360
<< end >>
