magic
tech ihp-sg13g2
timestamp 1797707900
<< nwell >>
rect -24 175 264 417
<< nmos >>
rect 62 50 75 80
rect 172 50 185 114
<< pmos >>
rect 62 210 75 255
rect 172 210 185 310
<< ndiff >>
rect 28 50 62 80
rect 75 50 109 80
rect 138 50 172 114
rect 185 50 219 114
<< pdiff >>
rect 28 210 62 255
rect 75 210 109 255
rect 138 210 172 310
rect 185 210 219 310
<< ndiffc >>
rect 35 57 51 73
rect 86 57 102 73
rect 145 57 161 73
rect 145 91 161 107
rect 196 57 212 73
rect 196 91 212 107
<< pdiffc >>
rect 35 217 51 233
rect 86 217 102 233
rect 145 217 161 233
rect 145 251 161 267
rect 145 285 161 301
rect 196 217 212 233
rect 196 251 212 267
rect 196 285 212 301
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
rect 62 32 75 50
rect 62 80 75 210
rect 62 255 75 273
rect 33 116 62 146
rect 172 32 185 50
rect 172 114 185 210
rect 172 310 185 328
rect 143 130 172 160
<< polycont >>
rect 40 123 56 139
rect 150 137 166 153
<< metal1 >>
rect 0 -22 240 22
rect 0 356 240 400
rect 35 22 51 78
rect 35 212 51 279
rect 32 279 54 309
rect 33 116 63 194
rect 84 52 108 238
rect 84 130 168 160
rect 145 22 161 112
rect 145 212 161 279
rect 142 279 164 309
rect 194 52 218 306
<< via1 >>
rect 38 170 58 190
rect 33 284 53 304
rect 143 284 163 304
rect 196 200 216 220
<< metal2 >>
rect 33 157 95 191
rect 28 280 87 308
rect 138 280 197 308
rect 155 197 221 223
<< via2 >>
rect 70 158 90 178
rect 62 284 82 304
rect 172 284 192 304
rect 160 200 180 220
<< metal3 >>
rect 0 158 240 178
rect 150 200 240 220
rect 0 272 240 316
<< labels >>
flabel metal3 0 158 240 178 0 FreeSans 80 0 0 0 CK
port 1 nsew clock input
flabel metal3 150 200 240 220 0 FreeSans 80 0 0 0 LCK
port 2 nsew clock output
flabel metal3 0 272 240 316 0 FreeSans 80 0 0 0 VDDC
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
