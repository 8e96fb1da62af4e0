magic
tech ihp-sg13g2
timestamp 1797707900
<< nwell >>
rect -24 175 168 417
<< nmos >>
rect 62 50 75 114
<< pmos >>
rect 62 210 75 310
<< ndiff >>
rect 28 107 62 114
rect 28 91 35 107
rect 51 91 62 107
rect 28 73 62 91
rect 28 57 35 73
rect 51 57 62 73
rect 28 50 62 57
rect 75 107 109 114
rect 75 91 86 107
rect 102 91 109 107
rect 75 73 109 91
rect 75 57 86 73
rect 102 57 109 73
rect 75 50 109 57
<< pdiff >>
rect 28 301 62 310
rect 28 285 35 301
rect 51 285 62 301
rect 28 267 62 285
rect 28 251 35 267
rect 51 251 62 267
rect 28 233 62 251
rect 28 217 35 233
rect 51 217 62 233
rect 28 210 62 217
rect 75 301 109 310
rect 75 285 86 301
rect 102 285 109 301
rect 75 267 109 285
rect 75 251 86 267
rect 102 251 109 267
rect 75 233 109 251
rect 75 217 86 233
rect 102 217 109 233
rect 75 210 109 217
<< ndiffc >>
rect 35 91 51 107
rect 35 57 51 73
rect 86 91 102 107
rect 86 57 102 73
<< pdiffc >>
rect 35 285 51 301
rect 35 251 51 267
rect 35 217 51 233
rect 86 285 102 301
rect 86 251 102 267
rect 86 217 102 233
<< psubdiff >>
rect 0 8 144 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -15 144 -8
<< nsubdiff >>
rect 0 386 144 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 144 386
rect 0 363 144 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
<< poly >>
rect 62 310 75 328
rect 62 173 75 210
rect 33 166 75 173
rect 33 150 40 166
rect 56 150 75 166
rect 33 143 75 150
rect 62 114 75 143
rect 62 32 75 50
<< polycont >>
rect 40 150 56 166
<< metal1 >>
rect 0 386 144 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 144 386
rect 0 356 144 370
rect 35 301 51 356
rect 35 267 51 285
rect 35 233 51 251
rect 35 212 51 217
rect 84 301 108 306
rect 84 285 86 301
rect 102 285 108 301
rect 84 267 108 285
rect 84 251 86 267
rect 102 251 108 267
rect 84 233 108 251
rect 84 217 86 233
rect 102 217 108 233
rect 33 166 61 186
rect 33 150 40 166
rect 56 150 61 166
rect 33 138 61 150
rect 35 107 51 112
rect 35 73 51 91
rect 35 22 51 57
rect 84 107 108 217
rect 84 91 86 107
rect 102 91 108 107
rect 84 73 108 91
rect 84 57 86 73
rect 102 57 108 73
rect 84 52 108 57
rect 0 8 144 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -22 144 -8
<< labels >>
flabel metal1 33 138 61 186 0 FreeSans 80 0 0 0 A
port 1 nsew signal input
flabel metal1 84 160 108 200 0 FreeSans 80 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 356 144 400 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 144 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 -18 151 18 -7 176 151 360
<< end >>
