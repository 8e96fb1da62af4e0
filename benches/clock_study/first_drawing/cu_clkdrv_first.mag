magic
tech ihp-sg13g2
timestamp 1797707900
<< nwell >>
rect -24 175 264 417
<< nmos >>
rect 86 110 99 140
rect 140 76 153 140
<< pmos >>
rect 86 210 99 255
rect 140 210 153 310
<< ndiff >>
rect 52 110 86 140
rect 99 110 140 140
rect 106 76 140 110
rect 153 76 187 140
<< pdiff >>
rect 52 210 86 255
rect 99 210 140 255
rect 106 255 140 310
rect 153 210 187 310
<< ndiffc >>
rect 59 117 75 133
rect 113 83 129 99
rect 113 117 129 133
rect 164 83 180 99
rect 164 117 180 133
<< pdiffc >>
rect 59 217 75 233
rect 113 217 129 233
rect 113 251 129 267
rect 113 285 129 301
rect 164 217 180 233
rect 164 251 180 267
rect 164 285 180 301
<< psubdiff >>
rect 0 -15 240 15
<< nsubdiff >>
rect 0 363 240 393
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
<< poly >>
rect 63 55 99 85
rect 86 85 99 110
rect 86 140 99 210
rect 86 255 99 273
rect 140 58 153 76
rect 140 140 153 160
rect 117 160 153 190
rect 140 190 153 210
rect 140 310 153 328
<< polycont >>
rect 70 62 86 78
rect 124 167 140 183
<< metal1 >>
rect 0 -22 240 22
rect 0 356 240 400
rect 63 57 93 89
rect 113 78 129 138
rect 121 22 137 99
rect 59 112 75 238
rect 59 162 140 188
rect 110 212 132 337
rect 161 78 183 306
<< via1 >>
rect 68 58 88 78
rect 162 158 182 178
rect 111 312 131 332
<< metal2 >>
rect 63 31 93 81
rect 157 157 225 179
rect 91 311 151 336
<< via2 >>
rect 68 32 88 52
rect 162 158 182 178
rect 111 315 131 335
<< metal3 >>
rect 0 32 240 52
rect 157 158 240 178
rect 0 314 240 358
<< labels >>
flabel metal3 0 32 240 52 0 FreeSans 80 0 0 0 CK
port 1 nsew clock input
flabel metal3 157 158 240 178 0 FreeSans 80 0 0 0 LCK
port 2 nsew clock output
flabel metal3 0 314 240 358 0 FreeSans 80 0 0 0 VDDC
port 3 nsew power bidirectional
flabel metal1 0 356 240 400 0 FreeSans 80 0 0 0 VDD
port 4 nsew power bidirectional
flabel metal1 0 -22 240 22 0 FreeSans 80 0 0 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 240 378
string LEFclass BLOCK
string LEFsymmetry X Y
string MASKHINTS_PSD -7 -18 247 18 -7 176 247 360
<< end >>
