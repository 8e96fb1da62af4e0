magic
tech ihp-sg13g2
timestamp 1797707900
<< nwell >>
rect -24 175 2616 417
<< nmos >>
rect 57 48 167 114
rect 205 48 315 114
rect 353 48 463 114
rect 501 48 611 114
rect 649 48 759 114
rect 797 48 907 114
rect 945 48 1055 114
rect 1093 48 1203 114
rect 1241 48 1351 114
rect 1389 48 1499 114
rect 1537 48 1647 114
rect 1685 48 1795 114
rect 1833 48 1943 114
rect 1981 48 2091 114
rect 2129 48 2239 114
rect 2277 48 2387 114
rect 2425 48 2535 114
<< pmos >>
rect 48 206 162 330
rect 200 206 314 330
rect 352 206 466 330
rect 504 206 618 330
rect 656 206 770 330
rect 808 206 922 330
rect 960 206 1074 330
rect 1112 206 1125 330
rect 1163 206 1277 330
rect 1315 206 1429 330
rect 1467 206 1480 330
rect 1518 206 1632 330
rect 1670 206 1784 330
rect 1822 206 1936 330
rect 1974 206 2088 330
rect 2126 206 2240 330
rect 2278 206 2392 330
rect 2430 206 2544 330
<< ndiff >>
rect 23 48 2569 114
<< pdiff >>
rect 14 206 2578 330
<< ndiffc >>
rect 30 55 46 71
rect 30 89 46 105
rect 178 55 194 71
rect 178 89 194 105
rect 326 55 342 71
rect 326 89 342 105
rect 474 55 490 71
rect 474 89 490 105
rect 622 55 638 71
rect 622 89 638 105
rect 770 55 786 71
rect 770 89 786 105
rect 918 55 934 71
rect 918 89 934 105
rect 1066 55 1082 71
rect 1066 89 1082 105
rect 1214 55 1230 71
rect 1214 89 1230 105
rect 1362 55 1378 71
rect 1362 89 1378 105
rect 1510 55 1526 71
rect 1510 89 1526 105
rect 1658 55 1674 71
rect 1658 89 1674 105
rect 1806 55 1822 71
rect 1806 89 1822 105
rect 1954 55 1970 71
rect 1954 89 1970 105
rect 2102 55 2118 71
rect 2102 89 2118 105
rect 2250 55 2266 71
rect 2250 89 2266 105
rect 2398 55 2414 71
rect 2398 89 2414 105
rect 2546 55 2562 71
rect 2546 89 2562 105
<< pdiffc >>
rect 21 213 37 229
rect 21 252 37 268
rect 21 291 37 307
rect 173 213 189 229
rect 173 252 189 268
rect 173 291 189 307
rect 325 213 341 229
rect 325 252 341 268
rect 325 291 341 307
rect 477 213 493 229
rect 477 252 493 268
rect 477 291 493 307
rect 629 213 645 229
rect 629 252 645 268
rect 629 291 645 307
rect 781 213 797 229
rect 781 252 797 268
rect 781 291 797 307
rect 933 213 949 229
rect 933 252 949 268
rect 933 291 949 307
rect 1085 213 1101 229
rect 1085 252 1101 268
rect 1085 291 1101 307
rect 1136 213 1152 229
rect 1136 252 1152 268
rect 1136 291 1152 307
rect 1288 213 1304 229
rect 1288 252 1304 268
rect 1288 291 1304 307
rect 1440 213 1456 229
rect 1440 252 1456 268
rect 1440 291 1456 307
rect 1491 213 1507 229
rect 1491 252 1507 268
rect 1491 291 1507 307
rect 1643 213 1659 229
rect 1643 252 1659 268
rect 1643 291 1659 307
rect 1795 213 1811 229
rect 1795 252 1811 268
rect 1795 291 1811 307
rect 1947 213 1963 229
rect 1947 252 1963 268
rect 1947 291 1963 307
rect 2099 213 2115 229
rect 2099 252 2115 268
rect 2099 291 2115 307
rect 2251 213 2267 229
rect 2251 252 2267 268
rect 2251 291 2267 307
rect 2403 213 2419 229
rect 2403 252 2419 268
rect 2403 291 2419 307
rect 2555 213 2571 229
rect 2555 252 2571 268
rect 2555 291 2571 307
<< psubdiff >>
rect 0 -15 2592 15
<< nsubdiff >>
rect 0 363 2592 393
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
rect 1648 -8 1664 8
rect 1696 -8 1712 8
rect 1744 -8 1760 8
rect 1792 -8 1808 8
rect 1840 -8 1856 8
rect 1888 -8 1904 8
rect 1936 -8 1952 8
rect 1984 -8 2000 8
rect 2032 -8 2048 8
rect 2080 -8 2096 8
rect 2128 -8 2144 8
rect 2176 -8 2192 8
rect 2224 -8 2240 8
rect 2272 -8 2288 8
rect 2320 -8 2336 8
rect 2368 -8 2384 8
rect 2416 -8 2432 8
rect 2464 -8 2480 8
rect 2512 -8 2528 8
rect 2560 -8 2576 8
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
rect 1648 370 1664 386
rect 1696 370 1712 386
rect 1744 370 1760 386
rect 1792 370 1808 386
rect 1840 370 1856 386
rect 1888 370 1904 386
rect 1936 370 1952 386
rect 1984 370 2000 386
rect 2032 370 2048 386
rect 2080 370 2096 386
rect 2128 370 2144 386
rect 2176 370 2192 386
rect 2224 370 2240 386
rect 2272 370 2288 386
rect 2320 370 2336 386
rect 2368 370 2384 386
rect 2416 370 2432 386
rect 2464 370 2480 386
rect 2512 370 2528 386
rect 2560 370 2576 386
<< poly >>
rect 57 30 167 48
rect 57 114 167 121
rect 205 30 315 48
rect 205 114 315 121
rect 353 30 463 48
rect 353 114 463 121
rect 501 30 611 48
rect 501 114 611 121
rect 649 30 759 48
rect 649 114 759 121
rect 797 30 907 48
rect 797 114 907 121
rect 945 30 1055 48
rect 945 114 1055 121
rect 1093 30 1203 48
rect 1093 114 1203 121
rect 1241 30 1351 48
rect 1241 114 1351 121
rect 1389 30 1499 48
rect 1389 114 1499 121
rect 1537 30 1647 48
rect 1537 114 1647 121
rect 1685 30 1795 48
rect 1685 114 1795 121
rect 1833 30 1943 48
rect 1833 114 1943 121
rect 1981 30 2091 48
rect 1981 114 2091 121
rect 2129 30 2239 48
rect 2129 114 2239 121
rect 2277 30 2387 48
rect 2277 114 2387 121
rect 2425 30 2535 48
rect 2425 114 2535 121
rect 57 121 2535 151
rect 48 199 162 206
rect 48 330 162 348
rect 200 199 314 206
rect 200 330 314 348
rect 352 199 466 206
rect 352 330 466 348
rect 504 199 618 206
rect 504 330 618 348
rect 656 199 770 206
rect 656 330 770 348
rect 808 199 922 206
rect 808 330 922 348
rect 960 199 1074 206
rect 960 330 1074 348
rect 1112 199 1125 206
rect 1112 330 1125 348
rect 1163 199 1277 206
rect 1163 330 1277 348
rect 1315 199 1429 206
rect 1315 330 1429 348
rect 1467 199 1480 206
rect 1467 330 1480 348
rect 1518 199 1632 206
rect 1518 330 1632 348
rect 1670 199 1784 206
rect 1670 330 1784 348
rect 1822 199 1936 206
rect 1822 330 1936 348
rect 1974 199 2088 206
rect 1974 330 2088 348
rect 2126 199 2240 206
rect 2126 330 2240 348
rect 2278 199 2392 206
rect 2278 330 2392 348
rect 2430 199 2544 206
rect 2430 330 2544 348
rect 48 169 2544 199
<< polycont >>
rect 69 128 85 144
rect 117 128 133 144
rect 165 128 181 144
rect 213 128 229 144
rect 261 128 277 144
rect 309 128 325 144
rect 357 128 373 144
rect 405 128 421 144
rect 453 128 469 144
rect 501 128 517 144
rect 549 128 565 144
rect 597 128 613 144
rect 645 128 661 144
rect 693 128 709 144
rect 741 128 757 144
rect 789 128 805 144
rect 837 128 853 144
rect 885 128 901 144
rect 933 128 949 144
rect 981 128 997 144
rect 1029 128 1045 144
rect 1077 128 1093 144
rect 1125 128 1141 144
rect 1173 128 1189 144
rect 1221 128 1237 144
rect 1269 128 1285 144
rect 1317 128 1333 144
rect 1365 128 1381 144
rect 1413 128 1429 144
rect 1461 128 1477 144
rect 1509 128 1525 144
rect 1557 128 1573 144
rect 1605 128 1621 144
rect 1653 128 1669 144
rect 1701 128 1717 144
rect 1749 128 1765 144
rect 1797 128 1813 144
rect 1845 128 1861 144
rect 1893 128 1909 144
rect 1941 128 1957 144
rect 1989 128 2005 144
rect 2037 128 2053 144
rect 2085 128 2101 144
rect 2133 128 2149 144
rect 2181 128 2197 144
rect 2229 128 2245 144
rect 2277 128 2293 144
rect 2325 128 2341 144
rect 2373 128 2389 144
rect 2421 128 2437 144
rect 2469 128 2485 144
rect 60 176 76 192
rect 108 176 124 192
rect 156 176 172 192
rect 204 176 220 192
rect 252 176 268 192
rect 300 176 316 192
rect 348 176 364 192
rect 396 176 412 192
rect 444 176 460 192
rect 492 176 508 192
rect 540 176 556 192
rect 588 176 604 192
rect 636 176 652 192
rect 684 176 700 192
rect 732 176 748 192
rect 780 176 796 192
rect 828 176 844 192
rect 876 176 892 192
rect 924 176 940 192
rect 972 176 988 192
rect 1020 176 1036 192
rect 1068 176 1084 192
rect 1116 176 1132 192
rect 1164 176 1180 192
rect 1212 176 1228 192
rect 1260 176 1276 192
rect 1308 176 1324 192
rect 1356 176 1372 192
rect 1404 176 1420 192
rect 1452 176 1468 192
rect 1500 176 1516 192
rect 1548 176 1564 192
rect 1596 176 1612 192
rect 1644 176 1660 192
rect 1692 176 1708 192
rect 1740 176 1756 192
rect 1788 176 1804 192
rect 1836 176 1852 192
rect 1884 176 1900 192
rect 1932 176 1948 192
rect 1980 176 1996 192
rect 2028 176 2044 192
rect 2076 176 2092 192
rect 2124 176 2140 192
rect 2172 176 2188 192
rect 2220 176 2236 192
rect 2268 176 2284 192
rect 2316 176 2332 192
rect 2364 176 2380 192
rect 2412 176 2428 192
rect 2460 176 2476 192
rect 2508 176 2524 192
<< metal1 >>
rect 0 -22 2592 22
rect 0 356 2592 400
rect 25 0 51 105
rect 173 0 199 105
rect 321 0 347 105
rect 469 0 495 105
rect 617 0 643 105
rect 765 0 791 105
rect 913 0 939 105
rect 1061 0 1087 105
rect 1209 0 1235 105
rect 1357 0 1383 105
rect 1505 0 1531 105
rect 1653 0 1679 105
rect 1801 0 1827 105
rect 1949 0 1975 105
rect 2097 0 2123 105
rect 2245 0 2271 105
rect 2393 0 2419 105
rect 2541 0 2567 105
rect 57 123 2535 149
rect 16 213 42 307
rect 168 213 194 307
rect 320 213 346 307
rect 472 213 498 307
rect 624 213 650 307
rect 776 213 802 307
rect 928 213 954 307
rect 1080 213 1106 307
rect 1131 213 1157 400
rect 1283 213 1309 400
rect 1435 213 1461 400
rect 1486 213 1512 307
rect 1638 213 1664 307
rect 1790 213 1816 307
rect 1942 213 1968 307
rect 2094 213 2120 307
rect 2246 213 2272 307
rect 2398 213 2424 307
rect 2550 213 2576 307
rect 48 176 2544 192
rect 242 172 272 198
rect 1205 172 1235 198
rect 2320 172 2350 198
<< via1 >>
rect 19 282 39 302
rect 171 282 191 302
rect 323 282 343 302
rect 475 282 495 302
rect 627 282 647 302
rect 779 282 799 302
rect 931 282 951 302
rect 1083 282 1103 302
rect 1489 282 1509 302
rect 1641 282 1661 302
rect 1793 282 1813 302
rect 1945 282 1965 302
rect 2097 282 2117 302
rect 2249 282 2269 302
rect 2401 282 2421 302
rect 2553 282 2573 302
rect 247 175 267 195
rect 247 -10 267 10
rect 1210 175 1230 195
rect 1210 -10 1230 10
rect 2325 175 2345 195
rect 2325 -10 2345 10
rect 703 126 723 146
rect 1869 126 1889 146
<< metal2 >>
rect 247 -15 267 200
rect 1210 -15 1230 200
rect 2325 -15 2345 200
rect 703 121 723 316
rect 1869 121 1889 316
rect 11 272 2581 358
<< via2 >>
rect 95 326 115 346
rect 247 326 267 346
rect 399 326 419 346
rect 551 326 571 346
rect 703 326 723 346
rect 855 326 875 346
rect 1007 326 1027 346
rect 1565 326 1585 346
rect 1717 326 1737 346
rect 1869 326 1889 346
rect 2021 326 2041 346
rect 2173 326 2193 346
rect 2325 326 2345 346
rect 2477 326 2497 346
<< metal3 >>
rect 0 32 2592 52
rect 0 314 2592 358
<< labels >>
flabel metal1 0 356 2592 400 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal3 0 314 2592 358 0 FreeSans 80 0 0 0 VDDC
port 2 nsew power bidirectional
flabel metal1 0 -22 2592 22 0 FreeSans 80 0 0 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2592 378
string LEFclass BLOCK
string LEFsymmetry X Y
string MASKHINTS_PSD -7 -18 2599 18 -7 176 2599 360
<< end >>
