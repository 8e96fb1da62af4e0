magic
tech ihp-sg13g2
timestamp 1797707900
<< nwell >>
rect -24 175 3288 417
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
rect 1699 48 1712 78
rect 1750 48 1763 78
rect 1785 48 1798 78
rect 1836 48 1849 78
rect 1887 48 1900 78
rect 1938 48 1951 78
rect 1973 48 1986 78
rect 2024 48 2037 78
rect 2128 48 2141 98
rect 2179 48 2192 98
rect 2323 48 2336 78
rect 2374 48 2387 78
rect 2409 48 2422 78
rect 2460 48 2473 78
rect 2511 48 2524 78
rect 2562 48 2575 78
rect 2597 48 2610 78
rect 2648 48 2661 78
rect 2752 48 2765 98
rect 2803 48 2816 98
rect 58 48 71 112
rect 3193 48 3206 112
rect 109 48 122 112
rect 3142 48 3155 112
rect 211 48 224 93
rect 3040 48 3053 93
rect 262 48 275 93
rect 2989 48 3002 93
rect 313 48 326 93
rect 2938 48 2951 93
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
rect 1699 287 1712 317
rect 1750 287 1763 317
rect 1785 287 1798 317
rect 1836 287 1849 317
rect 1887 287 1900 317
rect 1938 287 1951 317
rect 1973 287 1986 317
rect 2024 287 2037 317
rect 2128 242 2141 317
rect 2179 242 2192 317
rect 2323 287 2336 317
rect 2374 287 2387 317
rect 2409 287 2422 317
rect 2460 287 2473 317
rect 2511 287 2524 317
rect 2562 287 2575 317
rect 2597 287 2610 317
rect 2648 287 2661 317
rect 2752 242 2765 317
rect 2803 242 2816 317
rect 58 217 71 317
rect 3193 217 3206 317
rect 109 217 122 317
rect 3142 217 3155 317
rect 211 247 224 317
rect 3040 247 3053 317
rect 262 247 275 317
rect 2989 247 3002 317
rect 313 247 326 317
rect 2938 247 2951 317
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
rect 1665 48 1699 78
rect 1712 48 1750 78
rect 1763 48 1785 78
rect 1798 48 1836 78
rect 1849 48 1887 78
rect 1900 48 1938 78
rect 1951 48 1973 78
rect 1986 48 2024 78
rect 2037 48 2071 78
rect 2094 48 2128 98
rect 2141 48 2179 98
rect 2192 48 2226 98
rect 2289 48 2323 78
rect 2336 48 2374 78
rect 2387 48 2409 78
rect 2422 48 2460 78
rect 2473 48 2511 78
rect 2524 48 2562 78
rect 2575 48 2597 78
rect 2610 48 2648 78
rect 2661 48 2695 78
rect 2718 48 2752 98
rect 2765 48 2803 98
rect 2816 48 2850 98
rect 24 48 58 112
rect 3206 48 3240 112
rect 71 48 109 112
rect 3155 48 3193 112
rect 122 48 156 112
rect 3108 48 3142 112
rect 177 48 211 93
rect 3053 48 3087 93
rect 224 48 262 93
rect 3002 48 3040 93
rect 275 48 313 93
rect 2951 48 2989 93
rect 326 48 360 93
rect 2904 48 2938 93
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
rect 1665 287 1699 317
rect 1712 287 1750 317
rect 1763 287 1785 317
rect 1798 287 1836 317
rect 1849 287 1887 317
rect 1900 287 1938 317
rect 1951 287 1973 317
rect 1986 287 2024 317
rect 2037 287 2071 317
rect 2094 242 2128 317
rect 2141 242 2179 317
rect 2192 242 2226 317
rect 2289 287 2323 317
rect 2336 287 2374 317
rect 2387 287 2409 317
rect 2422 287 2460 317
rect 2473 287 2511 317
rect 2524 287 2562 317
rect 2575 287 2597 317
rect 2610 287 2648 317
rect 2661 287 2695 317
rect 2718 242 2752 317
rect 2765 242 2803 317
rect 2816 242 2850 317
rect 24 217 58 317
rect 3206 217 3240 317
rect 71 217 109 317
rect 3155 217 3193 317
rect 122 217 156 317
rect 3108 217 3142 317
rect 177 247 211 317
rect 3053 247 3087 317
rect 224 247 262 317
rect 3002 247 3040 317
rect 275 247 313 317
rect 2951 247 2989 317
rect 326 247 360 317
rect 2904 247 2938 317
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
rect 1672 55 1688 71
rect 1723 55 1739 71
rect 1809 55 1825 71
rect 1860 55 1876 71
rect 1911 55 1927 71
rect 1997 55 2013 71
rect 2048 55 2064 71
rect 2101 55 2117 71
rect 2152 55 2168 71
rect 2203 55 2219 71
rect 2296 55 2312 71
rect 2347 55 2363 71
rect 2433 55 2449 71
rect 2484 55 2500 71
rect 2535 55 2551 71
rect 2621 55 2637 71
rect 2672 55 2688 71
rect 2725 55 2741 71
rect 2776 55 2792 71
rect 2827 55 2843 71
rect 31 55 47 71
rect 3217 55 3233 71
rect 31 89 47 105
rect 3217 89 3233 105
rect 82 55 98 71
rect 3166 55 3182 71
rect 82 89 98 105
rect 3166 89 3182 105
rect 133 55 149 71
rect 3115 55 3131 71
rect 133 89 149 105
rect 3115 89 3131 105
rect 184 55 200 71
rect 3064 55 3080 71
rect 235 55 251 71
rect 3013 55 3029 71
rect 286 55 302 71
rect 2962 55 2978 71
rect 337 55 353 71
rect 2911 55 2927 71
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
rect 1672 294 1688 310
rect 1723 294 1739 310
rect 1809 294 1825 310
rect 1860 294 1876 310
rect 1911 294 1927 310
rect 1997 294 2013 310
rect 2048 294 2064 310
rect 2101 294 2117 310
rect 2152 294 2168 310
rect 2203 294 2219 310
rect 2296 294 2312 310
rect 2347 294 2363 310
rect 2433 294 2449 310
rect 2484 294 2500 310
rect 2535 294 2551 310
rect 2621 294 2637 310
rect 2672 294 2688 310
rect 2725 294 2741 310
rect 2776 294 2792 310
rect 2827 294 2843 310
rect 31 294 47 310
rect 3217 294 3233 310
rect 31 260 47 276
rect 3217 260 3233 276
rect 31 226 47 242
rect 3217 226 3233 242
rect 82 294 98 310
rect 3166 294 3182 310
rect 133 294 149 310
rect 3115 294 3131 310
rect 184 294 200 310
rect 3064 294 3080 310
rect 235 294 251 310
rect 3013 294 3029 310
rect 286 294 302 310
rect 2962 294 2978 310
rect 337 294 353 310
rect 2911 294 2927 310
<< psubdiff >>
rect 0 -15 3264 15
<< nsubdiff >>
rect 0 363 3264 393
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
rect 2608 -8 2624 8
rect 2656 -8 2672 8
rect 2704 -8 2720 8
rect 2752 -8 2768 8
rect 2800 -8 2816 8
rect 2848 -8 2864 8
rect 2896 -8 2912 8
rect 2944 -8 2960 8
rect 2992 -8 3008 8
rect 3040 -8 3056 8
rect 3088 -8 3104 8
rect 3136 -8 3152 8
rect 3184 -8 3200 8
rect 3232 -8 3248 8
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
rect 2608 370 2624 386
rect 2656 370 2672 386
rect 2704 370 2720 386
rect 2752 370 2768 386
rect 2800 370 2816 386
rect 2848 370 2864 386
rect 2896 370 2912 386
rect 2944 370 2960 386
rect 2992 370 3008 386
rect 3040 370 3056 386
rect 3088 370 3104 386
rect 3136 370 3152 386
rect 3184 370 3200 386
rect 3232 370 3248 386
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
rect 1699 30 1712 48
rect 1699 78 1712 160
rect 1682 130 1712 160
rect 1699 204 1712 287
rect 1699 317 1712 335
rect 1682 204 1712 234
rect 1750 30 1763 48
rect 1750 78 1763 287
rect 1750 317 1763 335
rect 1733 167 1763 197
rect 1785 30 1798 48
rect 1785 78 1798 115
rect 1785 85 1815 115
rect 1785 250 1798 287
rect 1785 317 1798 335
rect 1785 250 1815 280
rect 1836 30 1849 48
rect 1836 78 1849 287
rect 1836 317 1849 335
rect 1836 167 1866 197
rect 1887 30 1900 48
rect 1887 78 1900 115
rect 1887 85 1917 115
rect 1887 250 1900 287
rect 1887 317 1900 335
rect 1887 250 1917 280
rect 1938 30 1951 48
rect 1938 78 1951 287
rect 1938 317 1951 335
rect 1921 167 1951 197
rect 1973 30 1986 48
rect 1973 78 1986 160
rect 1973 130 2003 160
rect 1973 204 1986 287
rect 1973 317 1986 335
rect 1973 204 2003 234
rect 2024 30 2037 48
rect 2024 78 2037 287
rect 2024 317 2037 335
rect 2024 167 2054 197
rect 2037 176 2192 189
rect 2128 30 2141 48
rect 2128 98 2141 242
rect 2128 317 2141 335
rect 2179 30 2192 48
rect 2179 98 2192 242
rect 2179 317 2192 335
rect 2323 30 2336 48
rect 2323 78 2336 160
rect 2306 130 2336 160
rect 2323 204 2336 287
rect 2323 317 2336 335
rect 2306 204 2336 234
rect 2374 30 2387 48
rect 2374 78 2387 287
rect 2374 317 2387 335
rect 2357 167 2387 197
rect 2409 30 2422 48
rect 2409 78 2422 115
rect 2409 85 2439 115
rect 2409 250 2422 287
rect 2409 317 2422 335
rect 2409 250 2439 280
rect 2460 30 2473 48
rect 2460 78 2473 287
rect 2460 317 2473 335
rect 2460 167 2490 197
rect 2511 30 2524 48
rect 2511 78 2524 115
rect 2511 85 2541 115
rect 2511 250 2524 287
rect 2511 317 2524 335
rect 2511 250 2541 280
rect 2562 30 2575 48
rect 2562 78 2575 287
rect 2562 317 2575 335
rect 2545 167 2575 197
rect 2597 30 2610 48
rect 2597 78 2610 160
rect 2597 130 2627 160
rect 2597 204 2610 287
rect 2597 317 2610 335
rect 2597 204 2627 234
rect 2648 30 2661 48
rect 2648 78 2661 287
rect 2648 317 2661 335
rect 2648 167 2678 197
rect 2661 176 2816 189
rect 2752 30 2765 48
rect 2752 98 2765 242
rect 2752 317 2765 335
rect 2803 30 2816 48
rect 2803 98 2816 242
rect 2803 317 2816 335
rect 58 30 71 48
rect 3193 30 3206 48
rect 58 112 71 217
rect 3193 112 3206 217
rect 58 317 71 335
rect 3193 317 3206 335
rect 109 30 122 48
rect 3142 30 3155 48
rect 109 112 122 217
rect 3142 112 3155 217
rect 109 317 122 335
rect 3142 317 3155 335
rect 58 167 122 197
rect 3142 167 3206 197
rect 211 30 224 48
rect 3040 30 3053 48
rect 211 93 224 247
rect 3040 93 3053 247
rect 211 317 224 335
rect 3040 317 3053 335
rect 262 30 275 48
rect 2989 30 3002 48
rect 262 93 275 247
rect 2989 93 3002 247
rect 262 317 275 335
rect 2989 317 3002 335
rect 313 30 326 48
rect 2938 30 2951 48
rect 313 93 326 247
rect 2938 93 2951 247
rect 313 317 326 335
rect 2938 317 2951 335
rect 181 167 211 197
rect 3053 167 3083 197
rect 181 176 326 189
rect 2938 176 3083 189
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
rect 1689 137 1705 153
rect 1689 211 1705 227
rect 1792 92 1808 108
rect 1792 257 1808 273
rect 1894 92 1910 108
rect 1894 257 1910 273
rect 1980 137 1996 153
rect 1980 211 1996 227
rect 1740 174 1756 190
rect 1843 174 1859 190
rect 1928 174 1944 190
rect 2031 174 2047 190
rect 2313 137 2329 153
rect 2313 211 2329 227
rect 2416 92 2432 108
rect 2416 257 2432 273
rect 2518 92 2534 108
rect 2518 257 2534 273
rect 2604 137 2620 153
rect 2604 211 2620 227
rect 2364 174 2380 190
rect 2467 174 2483 190
rect 2552 174 2568 190
rect 2655 174 2671 190
rect 82 174 98 190
rect 3166 174 3182 190
rect 188 174 204 190
rect 3060 174 3076 190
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
rect 1665 43 1695 73
rect 1716 43 1746 73
rect 1804 22 1830 73
rect 1853 43 1883 73
rect 1904 43 1934 73
rect 1992 22 2018 73
rect 2041 43 2071 73
rect 2096 22 2122 73
rect 2145 43 2175 73
rect 2198 22 2224 73
rect 1665 291 1695 321
rect 1716 291 1746 321
rect 1804 291 1830 356
rect 1853 291 1883 321
rect 1904 291 1934 321
rect 1992 291 2018 356
rect 2041 291 2071 321
rect 2096 291 2122 356
rect 2145 291 2175 321
rect 2198 291 2224 356
rect 1735 171 1787 193
rect 1812 171 1864 193
rect 1923 171 1975 193
rect 2000 171 2052 193
rect 2289 43 2319 73
rect 2340 43 2370 73
rect 2428 22 2454 73
rect 2477 43 2507 73
rect 2528 43 2558 73
rect 2616 22 2642 73
rect 2665 43 2695 73
rect 2720 22 2746 73
rect 2769 43 2799 73
rect 2822 22 2848 73
rect 2289 291 2319 321
rect 2340 291 2370 321
rect 2428 291 2454 356
rect 2477 291 2507 321
rect 2528 291 2558 321
rect 2616 291 2642 356
rect 2665 291 2695 321
rect 2720 291 2746 356
rect 2769 291 2799 321
rect 2822 291 2848 356
rect 2359 171 2411 193
rect 2436 171 2488 193
rect 2547 171 2599 193
rect 2624 171 2676 193
rect 0 -22 3264 22
rect 0 356 3264 400
rect 26 43 52 321
rect 3212 43 3238 321
rect 82 22 98 110
rect 3166 22 3182 110
rect 75 291 105 338
rect 3159 291 3189 338
rect 126 43 156 110
rect 3108 43 3138 110
rect 126 291 156 321
rect 3108 291 3138 321
rect 179 22 205 73
rect 3059 22 3085 73
rect 281 22 307 73
rect 2957 22 2983 73
rect 228 43 258 73
rect 3006 43 3036 73
rect 330 43 360 73
rect 2904 43 2934 73
rect 228 291 258 321
rect 3006 291 3036 321
rect 330 291 360 321
rect 2904 291 2934 321
rect 177 291 207 338
rect 3057 291 3087 338
rect 279 291 309 338
rect 2955 291 2985 338
rect 75 171 105 236
rect 3159 171 3189 236
rect 126 171 209 193
rect 3055 171 3138 193
rect 228 92 258 114
rect 3006 92 3036 114
rect 330 92 360 114
rect 2904 92 2934 114
rect 228 211 258 233
rect 3006 211 3036 233
rect 330 211 360 233
rect 2904 211 2934 233
rect 26 137 3238 153
rect 26 257 3238 273
rect 228 92 3036 108
rect 228 211 3036 227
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
rect 1670 51 1690 71
rect 1721 51 1741 71
rect 1858 51 1878 71
rect 1909 51 1929 71
rect 2046 51 2066 71
rect 2150 51 2170 71
rect 1670 293 1690 313
rect 1721 293 1741 313
rect 1858 293 1878 313
rect 1909 293 1929 313
rect 2046 293 2066 313
rect 2150 293 2170 313
rect 1762 172 1782 192
rect 1817 172 1837 192
rect 1950 172 1970 192
rect 2005 172 2025 192
rect 2294 51 2314 71
rect 2345 51 2365 71
rect 2482 51 2502 71
rect 2533 51 2553 71
rect 2670 51 2690 71
rect 2774 51 2794 71
rect 2294 293 2314 313
rect 2345 293 2365 313
rect 2482 293 2502 313
rect 2533 293 2553 313
rect 2670 293 2690 313
rect 2774 293 2794 313
rect 2386 172 2406 192
rect 2441 172 2461 192
rect 2574 172 2594 192
rect 2629 172 2649 192
rect 131 51 151 71
rect 3113 51 3133 71
rect 131 293 151 313
rect 3113 293 3133 313
rect 131 172 151 192
rect 3113 172 3133 192
rect 80 215 100 235
rect 3164 215 3184 235
rect 233 51 253 71
rect 3011 51 3031 71
rect 233 293 253 313
rect 3011 293 3031 313
rect 233 93 253 113
rect 3011 93 3031 113
rect 233 212 253 232
rect 3011 212 3031 232
rect 335 51 355 71
rect 2909 51 2929 71
rect 335 293 355 313
rect 2909 293 2929 313
rect 335 93 355 113
rect 2909 93 2929 113
rect 335 212 355 232
rect 2909 212 2929 232
rect 80 316 100 336
rect 3164 316 3184 336
rect 182 316 202 336
rect 3062 316 3082 336
rect 284 316 304 336
rect 2960 316 2980 336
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
rect 1670 46 1690 378
rect 1721 46 1741 318
rect 1858 46 1878 318
rect 1909 46 1929 318
rect 2046 46 2066 318
rect 2150 0 2170 318
rect 1762 167 1782 240
rect 1762 220 1878 240
rect 1817 125 1837 197
rect 1721 125 1837 145
rect 1950 167 1970 240
rect 1950 220 2066 240
rect 2005 125 2025 197
rect 1909 125 2025 145
rect 2294 46 2314 378
rect 2345 46 2365 318
rect 2482 46 2502 318
rect 2533 46 2553 318
rect 2670 46 2690 318
rect 2774 0 2794 318
rect 2386 167 2406 240
rect 2386 220 2502 240
rect 2441 125 2461 197
rect 2345 125 2461 145
rect 2574 167 2594 240
rect 2574 220 2690 240
rect 2629 125 2649 197
rect 2533 125 2649 145
rect 131 46 151 318
rect 3113 46 3133 318
rect 45 199 105 236
rect 3159 199 3219 236
rect 233 46 253 318
rect 3011 46 3031 318
rect 335 46 355 318
rect 2909 46 2929 318
rect 75 285 105 337
rect 3159 285 3189 337
rect 177 285 207 337
rect 3057 285 3087 337
rect 279 285 309 337
rect 2955 285 2985 337
<< via2 >>
rect 50 200 70 220
rect 3194 200 3214 220
rect 80 290 100 310
rect 3164 290 3184 310
rect 182 290 202 310
rect 3062 290 3082 310
rect 284 290 304 310
rect 2960 290 2980 310
<< metal3 >>
rect 0 158 3264 178
rect 0 200 3264 220
rect 0 272 3264 316
<< labels >>
flabel metal3 0 158 3264 178 0 FreeSans 80 0 0 0 CK
port 1 nsew clock input
flabel metal3 0 200 3264 220 0 FreeSans 80 0 0 0 LCK
port 2 nsew clock input
flabel metal3 0 272 3264 316 0 FreeSans 80 0 0 0 VDDC
port 3 nsew power bidirectional
flabel metal2 422 300 442 378 0 FreeSans 80 0 0 0 D0
port 4 nsew signal input
flabel metal2 1046 300 1066 378 0 FreeSans 80 0 0 0 D1
port 5 nsew signal input
flabel metal2 1670 300 1690 378 0 FreeSans 80 0 0 0 D2
port 6 nsew signal input
flabel metal2 2294 300 2314 378 0 FreeSans 80 0 0 0 D3
port 7 nsew signal input
flabel metal2 902 0 922 78 0 FreeSans 80 0 0 0 Q0
port 8 nsew signal output
flabel metal2 1526 0 1546 78 0 FreeSans 80 0 0 0 Q1
port 9 nsew signal output
flabel metal2 2150 0 2170 78 0 FreeSans 80 0 0 0 Q2
port 10 nsew signal output
flabel metal2 2774 0 2794 78 0 FreeSans 80 0 0 0 Q3
port 11 nsew signal output
flabel metal1 0 356 3264 400 0 FreeSans 80 0 0 0 VDD
port 12 nsew power bidirectional
flabel metal1 0 -22 3264 22 0 FreeSans 80 0 0 0 VSS
port 13 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3264 378
string LEFclass BLOCK
string LEFsymmetry X Y
string MASKHINTS_PSD -7 -18 3271 18 -7 176 3271 360
<< end >>
