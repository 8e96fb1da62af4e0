magic
tech ihp-sg13g2
timestamp 1797839617
<< nwell >>
rect -24 175 1368 417
<< nmos >>
rect 45 48 58 144
rect 205 48 218 78
rect 256 48 269 138
rect 307 48 320 98
rect 361 48 401 63
rect 442 48 455 78
rect 505 48 518 112
rect 559 48 572 63
rect 590 48 603 63
rect 647 48 660 63
rect 828 48 841 63
rect 885 48 898 63
rect 916 48 929 63
rect 970 48 983 112
rect 1033 48 1046 78
rect 1087 48 1127 63
rect 1168 48 1181 98
rect 1219 48 1232 138
rect 1270 48 1283 78
<< pmos >>
rect 45 217 58 317
rect 205 287 218 317
rect 256 257 269 317
rect 307 257 320 317
rect 361 302 401 317
rect 442 247 455 317
rect 505 217 518 317
rect 559 302 572 317
rect 590 302 603 317
rect 647 302 660 317
rect 828 302 841 317
rect 885 302 898 317
rect 916 302 929 317
rect 970 217 983 317
rect 1033 247 1046 317
rect 1087 302 1127 317
rect 1168 257 1181 317
rect 1219 257 1232 317
rect 1270 287 1283 317
<< ndiff >>
rect 11 71 45 144
rect 11 55 18 71
rect 34 55 45 71
rect 11 48 45 55
rect 58 105 92 144
rect 58 89 69 105
rect 85 89 92 105
rect 58 71 92 89
rect 225 78 256 138
rect 58 55 69 71
rect 85 55 92 71
rect 58 48 92 55
rect 171 71 205 78
rect 171 55 178 71
rect 194 55 205 71
rect 171 48 205 55
rect 218 71 256 78
rect 218 55 229 71
rect 245 55 256 71
rect 218 48 256 55
rect 269 98 293 138
rect 269 71 307 98
rect 269 55 280 71
rect 296 55 307 71
rect 269 48 307 55
rect 320 71 354 98
rect 320 55 331 71
rect 347 63 354 71
rect 482 98 505 112
rect 462 78 505 98
rect 408 71 442 78
rect 408 63 415 71
rect 347 55 361 63
rect 320 48 361 55
rect 401 55 415 63
rect 431 55 442 71
rect 401 48 442 55
rect 455 71 505 78
rect 455 55 478 71
rect 494 55 505 71
rect 455 48 505 55
rect 518 98 541 112
rect 518 71 552 98
rect 518 55 529 71
rect 545 63 552 71
rect 610 71 640 78
rect 610 63 617 71
rect 545 55 559 63
rect 518 48 559 55
rect 572 48 590 63
rect 603 55 617 63
rect 633 63 640 71
rect 667 71 697 78
rect 667 63 674 71
rect 633 55 647 63
rect 603 48 647 55
rect 660 55 674 63
rect 690 55 697 71
rect 660 48 697 55
rect 791 71 821 78
rect 791 55 798 71
rect 814 63 821 71
rect 848 71 878 78
rect 848 63 855 71
rect 814 55 828 63
rect 791 48 828 55
rect 841 55 855 63
rect 871 63 878 71
rect 947 98 970 112
rect 936 71 970 98
rect 936 63 943 71
rect 871 55 885 63
rect 841 48 885 55
rect 898 48 916 63
rect 929 55 943 63
rect 959 55 970 71
rect 929 48 970 55
rect 983 98 1006 112
rect 983 78 1026 98
rect 983 71 1033 78
rect 983 55 994 71
rect 1010 55 1033 71
rect 983 48 1033 55
rect 1046 71 1080 78
rect 1046 55 1057 71
rect 1073 63 1080 71
rect 1195 98 1219 138
rect 1134 71 1168 98
rect 1134 63 1141 71
rect 1073 55 1087 63
rect 1046 48 1087 55
rect 1127 55 1141 63
rect 1157 55 1168 71
rect 1127 48 1168 55
rect 1181 71 1219 98
rect 1181 55 1192 71
rect 1208 55 1219 71
rect 1181 48 1219 55
rect 1232 78 1263 138
rect 1232 71 1270 78
rect 1232 55 1243 71
rect 1259 55 1270 71
rect 1232 48 1270 55
rect 1283 71 1317 78
rect 1283 55 1294 71
rect 1310 55 1317 71
rect 1283 48 1317 55
<< pdiff >>
rect 11 310 45 317
rect 11 294 18 310
rect 34 294 45 310
rect 11 276 45 294
rect 11 260 18 276
rect 34 260 45 276
rect 11 242 45 260
rect 11 226 18 242
rect 34 226 45 242
rect 11 217 45 226
rect 58 310 92 317
rect 58 294 69 310
rect 85 294 92 310
rect 58 276 92 294
rect 171 310 205 317
rect 171 294 178 310
rect 194 294 205 310
rect 171 287 205 294
rect 218 310 256 317
rect 218 294 229 310
rect 245 294 256 310
rect 218 287 256 294
rect 58 260 69 276
rect 85 260 92 276
rect 58 242 92 260
rect 58 226 69 242
rect 85 226 92 242
rect 58 217 92 226
rect 225 257 256 287
rect 269 310 307 317
rect 269 294 280 310
rect 296 294 307 310
rect 269 257 307 294
rect 320 310 361 317
rect 320 294 331 310
rect 347 302 361 310
rect 401 310 442 317
rect 401 302 415 310
rect 347 294 354 302
rect 320 257 354 294
rect 408 294 415 302
rect 431 294 442 310
rect 408 247 442 294
rect 455 310 505 317
rect 455 294 478 310
rect 494 294 505 310
rect 455 247 505 294
rect 467 217 505 247
rect 518 310 559 317
rect 518 294 529 310
rect 545 302 559 310
rect 572 302 590 317
rect 603 310 647 317
rect 603 302 617 310
rect 545 294 552 302
rect 518 217 552 294
rect 610 294 617 302
rect 633 302 647 310
rect 660 310 697 317
rect 660 302 674 310
rect 633 294 640 302
rect 610 287 640 294
rect 667 294 674 302
rect 690 294 697 310
rect 667 287 697 294
rect 791 310 828 317
rect 791 294 798 310
rect 814 302 828 310
rect 841 310 885 317
rect 841 302 855 310
rect 814 294 821 302
rect 791 287 821 294
rect 848 294 855 302
rect 871 302 885 310
rect 898 302 916 317
rect 929 310 970 317
rect 929 302 943 310
rect 871 294 878 302
rect 848 287 878 294
rect 936 294 943 302
rect 959 294 970 310
rect 936 217 970 294
rect 983 310 1033 317
rect 983 294 994 310
rect 1010 294 1033 310
rect 983 247 1033 294
rect 1046 310 1087 317
rect 1046 294 1057 310
rect 1073 302 1087 310
rect 1127 310 1168 317
rect 1127 302 1141 310
rect 1073 294 1080 302
rect 1046 247 1080 294
rect 983 217 1021 247
rect 1134 294 1141 302
rect 1157 294 1168 310
rect 1134 257 1168 294
rect 1181 310 1219 317
rect 1181 294 1192 310
rect 1208 294 1219 310
rect 1181 257 1219 294
rect 1232 310 1270 317
rect 1232 294 1243 310
rect 1259 294 1270 310
rect 1232 287 1270 294
rect 1283 310 1317 317
rect 1283 294 1294 310
rect 1310 294 1317 310
rect 1283 287 1317 294
rect 1232 257 1263 287
<< ndiffc >>
rect 18 55 34 71
rect 69 89 85 105
rect 69 55 85 71
rect 178 55 194 71
rect 229 55 245 71
rect 280 55 296 71
rect 331 55 347 71
rect 415 55 431 71
rect 478 55 494 71
rect 529 55 545 71
rect 617 55 633 71
rect 674 55 690 71
rect 798 55 814 71
rect 855 55 871 71
rect 943 55 959 71
rect 994 55 1010 71
rect 1057 55 1073 71
rect 1141 55 1157 71
rect 1192 55 1208 71
rect 1243 55 1259 71
rect 1294 55 1310 71
<< pdiffc >>
rect 18 294 34 310
rect 18 260 34 276
rect 18 226 34 242
rect 69 294 85 310
rect 178 294 194 310
rect 229 294 245 310
rect 69 260 85 276
rect 69 226 85 242
rect 280 294 296 310
rect 331 294 347 310
rect 415 294 431 310
rect 478 294 494 310
rect 529 294 545 310
rect 617 294 633 310
rect 674 294 690 310
rect 798 294 814 310
rect 855 294 871 310
rect 943 294 959 310
rect 994 294 1010 310
rect 1057 294 1073 310
rect 1141 294 1157 310
rect 1192 294 1208 310
rect 1243 294 1259 310
rect 1294 294 1310 310
<< psubdiff >>
rect 0 8 1344 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 640 8
rect 656 -8 688 8
rect 704 -8 736 8
rect 752 -8 784 8
rect 800 -8 832 8
rect 848 -8 880 8
rect 896 -8 928 8
rect 944 -8 976 8
rect 992 -8 1024 8
rect 1040 -8 1072 8
rect 1088 -8 1120 8
rect 1136 -8 1168 8
rect 1184 -8 1216 8
rect 1232 -8 1264 8
rect 1280 -8 1312 8
rect 1328 -8 1344 8
rect 0 -15 1344 -8
<< nsubdiff >>
rect 0 386 1344 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 640 386
rect 656 370 688 386
rect 704 370 736 386
rect 752 370 784 386
rect 800 370 832 386
rect 848 370 880 386
rect 896 370 928 386
rect 944 370 976 386
rect 992 370 1024 386
rect 1040 370 1072 386
rect 1088 370 1120 386
rect 1136 370 1168 386
rect 1184 370 1216 386
rect 1232 370 1264 386
rect 1280 370 1312 386
rect 1328 370 1344 386
rect 0 363 1344 370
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
<< poly >>
rect 45 317 58 335
rect 205 317 218 335
rect 256 317 269 335
rect 307 317 320 335
rect 361 317 401 335
rect 442 317 455 335
rect 505 317 518 335
rect 559 317 572 335
rect 590 317 603 335
rect 647 317 660 335
rect 828 317 841 335
rect 885 317 898 335
rect 916 317 929 335
rect 970 317 983 335
rect 1033 317 1046 335
rect 1087 317 1127 335
rect 1168 317 1181 335
rect 1219 317 1232 335
rect 1270 317 1283 335
rect 45 181 58 217
rect 11 174 58 181
rect 11 158 18 174
rect 34 158 58 174
rect 11 151 58 158
rect 45 144 58 151
rect 205 178 218 287
rect 256 178 269 257
rect 307 235 320 257
rect 298 228 328 235
rect 298 212 305 228
rect 321 212 328 228
rect 298 205 328 212
rect 307 178 320 205
rect 205 165 320 178
rect 205 78 218 165
rect 256 138 269 165
rect 307 135 320 165
rect 361 186 401 302
rect 442 220 455 247
rect 430 213 460 220
rect 430 197 437 213
rect 453 197 460 213
rect 430 190 460 197
rect 505 210 518 217
rect 505 203 535 210
rect 361 170 373 186
rect 389 170 401 186
rect 505 187 512 203
rect 528 187 535 203
rect 505 180 535 187
rect 300 128 330 135
rect 300 112 307 128
rect 323 112 330 128
rect 300 105 330 112
rect 307 98 320 105
rect 361 63 401 170
rect 430 165 460 172
rect 430 149 437 165
rect 453 149 460 165
rect 430 142 460 149
rect 442 78 455 142
rect 505 112 518 180
rect 559 149 572 302
rect 590 226 603 302
rect 647 270 660 302
rect 828 270 841 302
rect 647 257 841 270
rect 590 213 660 226
rect 542 142 572 149
rect 542 126 549 142
rect 565 126 572 142
rect 542 119 572 126
rect 559 63 572 119
rect 590 174 620 181
rect 590 158 597 174
rect 613 158 620 174
rect 590 151 620 158
rect 590 63 603 151
rect 647 98 660 213
rect 760 188 773 257
rect 885 226 898 302
rect 828 213 898 226
rect 751 181 781 188
rect 751 165 758 181
rect 774 165 781 181
rect 751 158 781 165
rect 705 121 735 128
rect 705 105 712 121
rect 728 105 735 121
rect 705 98 735 105
rect 828 98 841 213
rect 868 174 898 181
rect 868 158 875 174
rect 891 158 898 174
rect 868 151 898 158
rect 647 85 841 98
rect 647 63 660 85
rect 828 63 841 85
rect 885 63 898 151
rect 916 149 929 302
rect 1033 220 1046 247
rect 970 210 983 217
rect 953 203 983 210
rect 953 187 960 203
rect 976 187 983 203
rect 1028 213 1058 220
rect 1028 197 1035 213
rect 1051 197 1058 213
rect 1028 190 1058 197
rect 953 180 983 187
rect 916 142 946 149
rect 916 126 923 142
rect 939 126 946 142
rect 916 119 946 126
rect 916 63 929 119
rect 970 112 983 180
rect 1087 186 1127 302
rect 1168 235 1181 257
rect 1160 228 1190 235
rect 1160 212 1167 228
rect 1183 212 1190 228
rect 1160 205 1190 212
rect 1028 165 1058 172
rect 1028 149 1035 165
rect 1051 149 1058 165
rect 1028 142 1058 149
rect 1087 170 1099 186
rect 1115 170 1127 186
rect 1033 78 1046 142
rect 1087 63 1127 170
rect 1168 178 1181 205
rect 1219 178 1232 257
rect 1270 178 1283 287
rect 1168 165 1283 178
rect 1168 135 1181 165
rect 1219 138 1232 165
rect 1158 128 1188 135
rect 1158 112 1165 128
rect 1181 112 1188 128
rect 1158 105 1188 112
rect 1168 98 1181 105
rect 1270 78 1283 165
rect 45 30 58 48
rect 205 30 218 48
rect 256 30 269 48
rect 307 30 320 48
rect 361 30 401 48
rect 442 30 455 48
rect 505 30 518 48
rect 559 30 572 48
rect 590 30 603 48
rect 647 30 660 48
rect 828 30 841 48
rect 885 30 898 48
rect 916 30 929 48
rect 970 30 983 48
rect 1033 30 1046 48
rect 1087 30 1127 48
rect 1168 30 1181 48
rect 1219 30 1232 48
rect 1270 30 1283 48
<< polycont >>
rect 18 158 34 174
rect 305 212 321 228
rect 437 197 453 213
rect 373 170 389 186
rect 512 187 528 203
rect 307 112 323 128
rect 437 149 453 165
rect 549 126 565 142
rect 597 158 613 174
rect 758 165 774 181
rect 712 105 728 121
rect 875 158 891 174
rect 960 187 976 203
rect 1035 197 1051 213
rect 923 126 939 142
rect 1167 212 1183 228
rect 1035 149 1051 165
rect 1099 170 1115 186
rect 1165 112 1181 128
<< metal1 >>
rect 0 386 1344 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 400 386
rect 416 370 448 386
rect 464 370 496 386
rect 512 370 544 386
rect 560 370 592 386
rect 608 370 640 386
rect 656 370 688 386
rect 704 370 736 386
rect 752 370 784 386
rect 800 370 832 386
rect 848 370 880 386
rect 896 370 928 386
rect 944 370 976 386
rect 992 370 1024 386
rect 1040 370 1072 386
rect 1088 370 1120 386
rect 1136 370 1168 386
rect 1184 370 1216 386
rect 1232 370 1264 386
rect 1280 370 1312 386
rect 1328 370 1344 386
rect 0 356 1344 370
rect 13 315 39 320
rect 13 295 16 315
rect 36 295 39 315
rect 13 294 18 295
rect 34 294 39 295
rect 13 276 39 294
rect 13 260 18 276
rect 34 260 39 276
rect 13 242 39 260
rect 13 226 18 242
rect 34 226 39 242
rect 13 221 39 226
rect 64 310 90 315
rect 64 294 69 310
rect 85 294 90 310
rect 64 276 90 294
rect 64 260 69 276
rect 85 260 90 276
rect 64 242 90 260
rect 64 240 69 242
rect 85 240 90 242
rect 64 220 67 240
rect 87 220 90 240
rect 11 174 41 178
rect 11 158 18 174
rect 34 158 41 174
rect 11 144 41 158
rect 11 124 16 144
rect 36 124 41 144
rect 11 121 41 124
rect 64 105 90 220
rect 64 89 69 105
rect 85 89 90 105
rect 18 71 34 76
rect 18 22 34 55
rect 64 71 90 89
rect 64 55 69 71
rect 85 55 90 71
rect 64 50 90 55
rect 178 310 194 315
rect 178 186 194 294
rect 229 310 245 356
rect 229 289 245 294
rect 273 313 303 321
rect 273 293 278 313
rect 298 293 303 313
rect 273 291 303 293
rect 331 310 347 356
rect 331 289 347 294
rect 415 310 431 315
rect 415 269 431 294
rect 305 253 431 269
rect 478 310 494 315
rect 305 228 321 253
rect 305 207 321 212
rect 430 230 460 235
rect 430 210 435 230
rect 455 210 460 230
rect 430 197 437 210
rect 453 197 460 210
rect 430 195 460 197
rect 178 170 373 186
rect 389 170 394 186
rect 178 71 194 170
rect 430 167 460 176
rect 430 147 435 167
rect 455 147 460 167
rect 430 146 460 147
rect 478 149 494 294
rect 529 310 545 356
rect 529 289 545 294
rect 617 310 633 315
rect 617 221 633 294
rect 657 313 694 321
rect 657 293 662 313
rect 682 310 694 313
rect 690 294 694 310
rect 682 293 694 294
rect 657 288 694 293
rect 794 313 831 321
rect 794 310 806 313
rect 794 294 798 310
rect 794 293 806 294
rect 826 293 831 313
rect 794 288 831 293
rect 855 310 871 315
rect 855 221 871 294
rect 943 310 959 356
rect 943 289 959 294
rect 994 310 1010 315
rect 512 205 676 221
rect 512 203 528 205
rect 512 182 528 187
rect 590 176 620 181
rect 590 156 595 176
rect 615 156 620 176
rect 590 151 620 156
rect 478 142 566 149
rect 302 112 307 128
rect 323 112 431 128
rect 178 50 194 55
rect 229 71 245 76
rect 229 22 245 55
rect 273 71 303 73
rect 273 51 278 71
rect 298 51 303 71
rect 273 43 303 51
rect 331 71 347 76
rect 331 22 347 55
rect 415 71 431 112
rect 415 50 431 55
rect 478 126 549 142
rect 565 126 566 142
rect 660 133 676 205
rect 812 205 976 221
rect 751 183 781 188
rect 751 163 756 183
rect 776 163 781 183
rect 751 158 781 163
rect 478 119 566 126
rect 478 71 494 119
rect 617 117 676 133
rect 812 133 828 205
rect 960 203 976 205
rect 960 182 976 187
rect 868 176 898 181
rect 868 156 873 176
rect 893 156 898 176
rect 868 151 898 156
rect 994 149 1010 294
rect 1057 310 1073 315
rect 1057 269 1073 294
rect 1141 310 1157 356
rect 1141 289 1157 294
rect 1185 313 1215 321
rect 1185 293 1190 313
rect 1210 293 1215 313
rect 1185 291 1215 293
rect 1243 310 1259 356
rect 1243 289 1259 294
rect 1294 310 1310 315
rect 1057 253 1183 269
rect 1028 230 1058 235
rect 1028 210 1033 230
rect 1053 210 1058 230
rect 1028 197 1035 210
rect 1051 197 1058 210
rect 1167 228 1183 253
rect 1167 207 1183 212
rect 1028 195 1058 197
rect 1294 186 1310 294
rect 922 142 1010 149
rect 1028 167 1058 176
rect 1094 170 1099 186
rect 1115 170 1310 186
rect 1028 147 1033 167
rect 1053 147 1058 167
rect 1028 146 1058 147
rect 705 123 735 128
rect 478 50 494 55
rect 529 71 545 76
rect 529 22 545 55
rect 617 71 633 117
rect 705 103 710 123
rect 730 103 735 123
rect 812 117 871 133
rect 922 126 923 142
rect 939 126 1010 142
rect 922 119 1010 126
rect 705 98 735 103
rect 617 50 633 55
rect 657 73 694 76
rect 657 51 662 73
rect 682 71 694 73
rect 690 55 694 71
rect 682 51 694 55
rect 657 43 694 51
rect 794 73 831 76
rect 794 71 806 73
rect 794 55 798 71
rect 794 51 806 55
rect 826 51 831 73
rect 794 43 831 51
rect 855 71 871 117
rect 855 50 871 55
rect 943 71 959 76
rect 943 22 959 55
rect 994 71 1010 119
rect 994 50 1010 55
rect 1057 112 1165 128
rect 1181 112 1186 128
rect 1057 71 1073 112
rect 1057 50 1073 55
rect 1141 71 1157 76
rect 1141 22 1157 55
rect 1185 71 1215 73
rect 1185 51 1190 71
rect 1210 51 1215 71
rect 1185 43 1215 51
rect 1243 71 1259 76
rect 1243 22 1259 55
rect 1294 71 1310 170
rect 1294 50 1310 55
rect 0 8 1344 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 496 8
rect 512 -8 544 8
rect 560 -8 592 8
rect 608 -8 640 8
rect 656 -8 688 8
rect 704 -8 736 8
rect 752 -8 784 8
rect 800 -8 832 8
rect 848 -8 880 8
rect 896 -8 928 8
rect 944 -8 976 8
rect 992 -8 1024 8
rect 1040 -8 1072 8
rect 1088 -8 1120 8
rect 1136 -8 1168 8
rect 1184 -8 1216 8
rect 1232 -8 1264 8
rect 1280 -8 1312 8
rect 1328 -8 1344 8
rect 0 -22 1344 -8
<< via1 >>
rect 16 310 36 315
rect 16 295 18 310
rect 18 295 34 310
rect 34 295 36 310
rect 67 226 69 240
rect 69 226 85 240
rect 85 226 87 240
rect 67 220 87 226
rect 16 124 36 144
rect 278 310 298 313
rect 278 294 280 310
rect 280 294 296 310
rect 296 294 298 310
rect 278 293 298 294
rect 435 213 455 230
rect 435 210 437 213
rect 437 210 453 213
rect 453 210 455 213
rect 435 165 455 167
rect 435 149 437 165
rect 437 149 453 165
rect 453 149 455 165
rect 435 147 455 149
rect 662 310 682 313
rect 662 294 674 310
rect 674 294 682 310
rect 662 293 682 294
rect 806 310 826 313
rect 806 294 814 310
rect 814 294 826 310
rect 806 293 826 294
rect 595 174 615 176
rect 595 158 597 174
rect 597 158 613 174
rect 613 158 615 174
rect 595 156 615 158
rect 278 55 280 71
rect 280 55 296 71
rect 296 55 298 71
rect 278 51 298 55
rect 756 181 776 183
rect 756 165 758 181
rect 758 165 774 181
rect 774 165 776 181
rect 756 163 776 165
rect 873 174 893 176
rect 873 158 875 174
rect 875 158 891 174
rect 891 158 893 174
rect 873 156 893 158
rect 1190 310 1210 313
rect 1190 294 1192 310
rect 1192 294 1208 310
rect 1208 294 1210 310
rect 1190 293 1210 294
rect 1033 213 1053 230
rect 1033 210 1035 213
rect 1035 210 1051 213
rect 1051 210 1053 213
rect 1033 165 1053 167
rect 1033 149 1035 165
rect 1035 149 1051 165
rect 1051 149 1053 165
rect 1033 147 1053 149
rect 710 121 730 123
rect 710 105 712 121
rect 712 105 728 121
rect 728 105 730 121
rect 710 103 730 105
rect 662 71 682 73
rect 662 55 674 71
rect 674 55 682 71
rect 662 51 682 55
rect 806 71 826 73
rect 806 55 814 71
rect 814 55 826 71
rect 806 51 826 55
rect 1190 55 1192 71
rect 1192 55 1208 71
rect 1208 55 1210 71
rect 1190 51 1210 55
<< metal2 >>
rect 13 346 39 351
rect 13 326 16 346
rect 36 326 39 346
rect 13 315 39 326
rect 13 295 16 315
rect 36 295 39 315
rect 13 290 39 295
rect 278 313 298 318
rect 64 262 90 272
rect 64 242 67 262
rect 87 242 90 262
rect 64 240 90 242
rect 64 220 67 240
rect 87 220 90 240
rect 64 212 90 220
rect 13 178 39 183
rect 13 158 16 178
rect 36 158 39 178
rect 13 144 39 158
rect 13 124 16 144
rect 36 124 39 144
rect 13 119 39 124
rect 278 71 298 293
rect 662 313 682 378
rect 435 262 455 280
rect 435 230 455 242
rect 435 205 455 210
rect 402 178 455 183
rect 402 158 407 178
rect 427 167 455 178
rect 427 158 435 167
rect 402 147 435 158
rect 586 178 624 185
rect 586 156 595 178
rect 615 156 624 178
rect 586 147 624 156
rect 402 142 455 147
rect 278 0 298 51
rect 662 73 682 293
rect 806 313 826 378
rect 710 262 730 267
rect 710 123 730 242
rect 756 183 776 202
rect 756 130 776 158
rect 710 85 730 103
rect 662 46 682 51
rect 806 73 826 293
rect 1190 313 1210 318
rect 1033 262 1053 280
rect 1033 230 1053 242
rect 1033 205 1053 210
rect 864 178 902 185
rect 864 156 873 178
rect 893 156 902 178
rect 864 147 902 156
rect 1033 178 1086 183
rect 1033 167 1061 178
rect 1053 158 1061 167
rect 1081 158 1086 178
rect 1053 147 1086 158
rect 1033 142 1086 147
rect 806 46 826 51
rect 1190 71 1210 293
rect 1190 0 1210 51
<< via2 >>
rect 16 326 36 346
rect 67 242 87 262
rect 16 158 36 178
rect 435 242 455 262
rect 407 158 427 178
rect 595 176 615 178
rect 595 158 615 176
rect 710 242 730 262
rect 756 163 776 178
rect 756 158 776 163
rect 1033 242 1053 262
rect 873 176 893 178
rect 873 158 893 176
rect 1061 158 1081 178
<< metal3 >>
rect 0 346 1344 358
rect 0 326 16 346
rect 36 326 1344 346
rect 0 314 1344 326
rect 62 242 67 262
rect 87 242 435 262
rect 455 242 710 262
rect 730 242 1033 262
rect 1053 242 1058 262
rect 0 158 16 178
rect 36 158 407 178
rect 427 158 595 178
rect 615 158 756 178
rect 776 158 873 178
rect 893 158 1061 178
rect 1081 158 1086 178
rect 0 32 1344 52
<< labels >>
flabel metal3 0 32 1344 52 0 FreeSans 80 0 0 0 CK
port 1 nsew clock input
flabel metal3 0 158 1086 178 0 FreeSans 80 0 0 0 LCK
port 2 nsew clock input
flabel metal3 0 314 1344 358 0 FreeSans 80 0 0 0 VDDC
port 3 nsew power bidirectional
flabel metal2 662 300 682 378 0 FreeSans 80 0 0 0 D0
port 4 nsew signal input
flabel metal2 806 300 826 378 0 FreeSans 80 0 0 0 D1
port 5 nsew signal input
flabel metal2 278 0 298 78 0 FreeSans 80 0 0 0 Q0
port 6 nsew signal output
flabel metal2 1190 0 1210 78 0 FreeSans 80 0 0 0 Q1
port 7 nsew signal output
flabel metal1 0 356 1344 400 0 FreeSans 80 0 0 0 VDD
port 8 nsew power bidirectional
flabel metal1 0 -22 1344 22 0 FreeSans 80 0 0 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 378
string LEFclass BLOCK
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 1351 360 -7 -18 1351 18
<< end >>
