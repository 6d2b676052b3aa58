magic
tech ihp-sg13g2
timestamp 1798055239
<< checkpaint >>
rect -1015 -1023 1743 1310
<< nwell >>
rect -15 110 749 310
<< nmos >>
rect 45 36 61 72
rect 102 36 115 51
rect 159 36 172 51
rect 213 36 229 72
rect 321 36 334 51
rect 429 45 521 62
rect 539 45 631 62
<< pmos >>
rect 55 165 115 180
rect 159 165 219 180
rect 321 165 334 180
<< ndiff >>
rect 11 59 45 72
rect 11 43 18 59
rect 34 43 45 59
rect 11 36 45 43
rect 61 59 95 72
rect 61 43 72 59
rect 88 51 95 59
rect 122 59 152 66
rect 122 51 129 59
rect 88 43 102 51
rect 61 36 102 43
rect 115 43 129 51
rect 145 51 152 59
rect 179 59 213 72
rect 179 51 186 59
rect 145 43 159 51
rect 115 36 159 43
rect 172 43 186 51
rect 202 43 213 59
rect 172 36 213 43
rect 229 59 263 72
rect 229 43 240 59
rect 256 43 263 59
rect 229 36 263 43
rect 284 59 314 66
rect 284 43 291 59
rect 307 51 314 59
rect 392 68 422 75
rect 341 59 371 66
rect 341 51 348 59
rect 307 43 321 51
rect 284 36 321 43
rect 334 43 348 51
rect 364 43 371 59
rect 392 52 399 68
rect 415 62 422 68
rect 638 68 668 75
rect 638 62 645 68
rect 415 52 429 62
rect 392 45 429 52
rect 521 45 539 62
rect 631 52 645 62
rect 661 52 668 68
rect 631 45 668 52
rect 334 36 371 43
<< pdiff >>
rect 18 188 48 195
rect 18 172 25 188
rect 41 180 48 188
rect 122 188 152 195
rect 122 180 129 188
rect 41 172 55 180
rect 18 165 55 172
rect 115 172 129 180
rect 145 180 152 188
rect 226 188 256 195
rect 226 180 233 188
rect 145 172 159 180
rect 115 165 159 172
rect 219 172 233 180
rect 249 172 256 188
rect 219 165 256 172
rect 284 188 314 195
rect 284 172 291 188
rect 307 180 314 188
rect 341 188 371 195
rect 341 180 348 188
rect 307 172 321 180
rect 284 165 321 172
rect 334 172 348 180
rect 364 172 371 188
rect 334 165 371 172
<< ndiffc >>
rect 18 43 34 59
rect 72 43 88 59
rect 129 43 145 59
rect 186 43 202 59
rect 240 43 256 59
rect 291 43 307 59
rect 348 43 364 59
rect 399 52 415 68
rect 645 52 661 68
<< pdiffc >>
rect 25 172 41 188
rect 129 172 145 188
rect 233 172 249 188
rect 291 172 307 188
rect 348 172 364 188
<< psubdiff >>
rect 681 8 727 23
rect 681 -8 696 8
rect 712 -8 727 8
rect 681 -23 727 -8
<< nsubdiff >>
rect 683 278 725 285
rect 683 262 696 278
rect 712 262 725 278
rect 683 255 725 262
<< psubdiffcont >>
rect 696 -8 712 8
<< nsubdiffcont >>
rect 696 262 712 278
<< poly >>
rect 69 229 99 236
rect 69 213 76 229
rect 92 213 99 229
rect 69 198 99 213
rect 411 229 442 236
rect 411 213 418 229
rect 434 213 442 229
rect 411 206 442 213
rect 55 180 115 198
rect 159 180 219 198
rect 321 180 334 198
rect 55 147 115 165
rect 159 149 219 165
rect 321 158 334 165
rect 25 103 61 110
rect 25 87 32 103
rect 48 87 61 103
rect 25 80 61 87
rect 45 72 61 80
rect 102 51 115 147
rect 141 147 219 149
rect 302 151 334 158
rect 141 142 172 147
rect 141 126 148 142
rect 164 126 172 142
rect 302 135 309 151
rect 325 135 334 151
rect 302 128 334 135
rect 141 119 172 126
rect 159 51 172 119
rect 213 103 249 110
rect 213 87 226 103
rect 242 87 249 103
rect 213 80 249 87
rect 213 72 229 80
rect 321 51 334 128
rect 429 80 442 206
rect 539 188 569 195
rect 539 172 546 188
rect 562 172 569 188
rect 539 165 569 172
rect 539 80 552 165
rect 429 62 521 80
rect 539 62 631 80
rect 45 18 61 36
rect 102 18 115 36
rect 159 18 172 36
rect 213 18 229 36
rect 321 18 334 36
rect 429 27 521 45
rect 539 27 631 45
<< polycont >>
rect 76 213 92 229
rect 418 213 434 229
rect 32 87 48 103
rect 148 126 164 142
rect 309 135 325 151
rect 226 87 242 103
rect 546 172 562 188
<< metal1 >>
rect 0 278 717 286
rect 0 262 696 278
rect 712 262 717 278
rect 0 254 717 262
rect 71 213 76 229
rect 92 213 202 229
rect 121 190 153 195
rect 20 172 25 188
rect 41 172 88 188
rect 72 142 88 172
rect 121 170 127 190
rect 147 170 153 190
rect 121 165 153 170
rect 186 188 202 213
rect 291 188 307 254
rect 401 231 443 232
rect 401 211 416 231
rect 436 211 443 231
rect 401 210 443 211
rect 348 188 364 193
rect 186 172 233 188
rect 249 172 254 188
rect 286 172 291 188
rect 307 172 312 188
rect 364 172 546 188
rect 562 172 567 188
rect 186 151 202 172
rect 148 142 164 147
rect 72 126 148 142
rect 12 105 51 110
rect 12 85 30 105
rect 50 85 51 105
rect 12 80 51 85
rect 11 61 44 62
rect 11 41 16 61
rect 36 41 44 61
rect 11 34 44 41
rect 72 59 88 126
rect 148 121 164 126
rect 186 135 309 151
rect 325 135 330 151
rect 72 38 88 43
rect 129 59 145 64
rect 129 16 145 43
rect 186 59 202 135
rect 223 105 262 110
rect 223 85 224 105
rect 244 85 262 105
rect 223 80 262 85
rect 186 38 202 43
rect 230 61 263 62
rect 230 41 238 61
rect 258 41 263 61
rect 230 34 263 41
rect 291 59 307 64
rect 291 16 307 43
rect 348 59 364 172
rect 348 38 364 43
rect 389 68 425 73
rect 389 61 399 68
rect 415 61 425 68
rect 389 41 397 61
rect 417 41 425 61
rect 389 34 425 41
rect 636 68 670 73
rect 636 61 645 68
rect 661 61 670 68
rect 636 41 643 61
rect 663 41 670 61
rect 636 34 670 41
rect 0 8 717 16
rect 0 -8 696 8
rect 712 -8 717 8
rect 0 -16 717 -8
<< via1 >>
rect 127 188 147 190
rect 127 172 129 188
rect 129 172 145 188
rect 145 172 147 188
rect 127 170 147 172
rect 416 229 436 231
rect 416 213 418 229
rect 418 213 434 229
rect 434 213 436 229
rect 416 211 436 213
rect 30 103 50 105
rect 30 87 32 103
rect 32 87 48 103
rect 48 87 50 103
rect 30 85 50 87
rect 16 59 36 61
rect 16 43 18 59
rect 18 43 34 59
rect 34 43 36 59
rect 16 41 36 43
rect 224 103 244 105
rect 224 87 226 103
rect 226 87 242 103
rect 242 87 244 103
rect 224 85 244 87
rect 238 59 258 61
rect 238 43 240 59
rect 240 43 256 59
rect 256 43 258 59
rect 238 41 258 43
rect 397 52 399 61
rect 399 52 415 61
rect 415 52 417 61
rect 397 41 417 52
rect 643 52 645 61
rect 645 52 661 61
rect 661 52 663 61
rect 643 41 663 52
<< metal2 >>
rect 0 211 416 231
rect 436 211 704 231
rect 99 170 127 190
rect 147 170 175 190
rect 0 85 30 105
rect 50 85 224 105
rect 244 85 704 105
rect 11 61 65 64
rect 11 41 16 61
rect 36 41 40 61
rect 60 41 65 61
rect 11 34 65 41
rect 233 41 238 61
rect 258 41 263 61
rect 233 11 263 41
rect 392 41 397 61
rect 417 41 422 61
rect 392 11 422 41
rect 638 41 643 61
rect 663 41 668 61
rect 638 11 668 41
<< via2 >>
rect 127 170 147 190
rect 40 41 60 61
rect 238 41 258 61
rect 397 41 417 61
rect 643 41 663 61
<< metal3 >>
rect 40 61 60 270
rect 127 254 147 259
rect 127 190 147 234
rect 127 165 147 170
rect 40 0 60 41
rect 238 61 258 270
rect 238 0 258 41
rect 397 61 417 270
rect 397 0 417 41
rect 638 41 643 61
rect 663 41 668 61
rect 638 11 668 41
<< via3 >>
rect 127 234 147 254
rect 643 41 663 61
<< metal4 >>
rect 0 234 127 254
rect 147 234 704 254
rect 0 41 643 61
rect 663 41 704 61
<< labels >>
rlabel metal3 50 140 50 140 0 wbl
port 1 nsew default bidirectional
rlabel metal3 248 140 248 140 0 wblb
port 2 nsew default bidirectional
rlabel metal2 286 95 286 95 0 wwl
port 3 nsew default bidirectional
rlabel metal3 407 140 407 140 0 rbl
port 4 nsew default bidirectional
rlabel metal2 286 221 286 221 0 rwl
port 5 nsew default bidirectional
rlabel metal4 286 51 286 51 0 foot
port 6 nsew default bidirectional
rlabel metal4 286 244 286 244 0 vvdd
port 7 nsew default bidirectional
rlabel metal1 186 270 186 270 0 vdda
port 8 nsew power bidirectional
rlabel metal1 186 0 186 0 0 vss
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 704 270
string GENERATOR written by layout/draw_bitcell.tcl
<< end >>
