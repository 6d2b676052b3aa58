magic
tech ihp-sg13g2
timestamp 1797987680
<< checkpaint >>
rect -1000 -1023 1585 1310
<< nwell >>
rect 0 110 585 310
<< nmos >>
rect 45 36 58 72
rect 99 36 112 51
rect 156 36 169 51
rect 210 36 223 72
rect 315 36 328 51
rect 420 36 433 66
rect 451 36 464 66
<< pmos >>
rect 99 165 112 180
rect 156 165 169 180
rect 315 165 328 180
<< ndiff >>
rect 11 59 45 72
rect 11 43 18 59
rect 34 43 45 59
rect 11 36 45 43
rect 58 59 92 72
rect 58 43 69 59
rect 85 51 92 59
rect 119 59 149 66
rect 119 51 126 59
rect 85 43 99 51
rect 58 36 99 43
rect 112 43 126 51
rect 142 51 149 59
rect 176 59 210 72
rect 176 51 183 59
rect 142 43 156 51
rect 112 36 156 43
rect 169 43 183 51
rect 199 43 210 59
rect 169 36 210 43
rect 223 59 257 72
rect 223 43 234 59
rect 250 43 257 59
rect 223 36 257 43
rect 278 59 308 66
rect 278 43 285 59
rect 301 51 308 59
rect 335 59 365 66
rect 335 51 342 59
rect 301 43 315 51
rect 278 36 315 43
rect 328 43 342 51
rect 358 43 365 59
rect 328 36 365 43
rect 386 59 420 66
rect 386 43 393 59
rect 409 43 420 59
rect 386 36 420 43
rect 433 36 451 66
rect 464 59 498 66
rect 464 43 475 59
rect 491 43 498 59
rect 464 36 498 43
<< pdiff >>
rect 62 188 92 195
rect 62 172 69 188
rect 85 180 92 188
rect 119 188 149 195
rect 119 180 126 188
rect 85 172 99 180
rect 62 165 99 172
rect 112 172 126 180
rect 142 180 149 188
rect 176 188 206 195
rect 176 180 183 188
rect 142 172 156 180
rect 112 165 156 172
rect 169 172 183 180
rect 199 172 206 188
rect 169 165 206 172
rect 278 188 308 195
rect 278 172 285 188
rect 301 180 308 188
rect 335 188 365 195
rect 335 180 342 188
rect 301 172 315 180
rect 278 165 315 172
rect 328 172 342 180
rect 358 172 365 188
rect 328 165 365 172
<< ndiffc >>
rect 18 43 34 59
rect 69 43 85 59
rect 126 43 142 59
rect 183 43 199 59
rect 234 43 250 59
rect 285 43 301 59
rect 342 43 358 59
rect 393 43 409 59
rect 475 43 491 59
<< pdiffc >>
rect 69 172 85 188
rect 126 172 142 188
rect 183 172 199 188
rect 285 172 301 188
rect 342 172 358 188
<< psubdiff >>
rect 517 8 563 23
rect 517 -8 532 8
rect 548 -8 563 8
rect 517 -23 563 -8
<< nsubdiff >>
rect 519 278 561 285
rect 519 262 532 278
rect 548 262 561 278
rect 519 255 561 262
<< psubdiffcont >>
rect 532 -8 548 8
<< nsubdiffcont >>
rect 532 262 548 278
<< poly >>
rect 405 229 435 236
rect 405 213 412 229
rect 428 213 435 229
rect 405 206 435 213
rect 99 180 112 198
rect 156 180 169 198
rect 315 180 328 198
rect 99 110 112 165
rect 156 149 169 165
rect 315 158 328 165
rect 296 151 328 158
rect 142 142 172 149
rect 142 126 149 142
rect 165 126 172 142
rect 296 135 303 151
rect 319 135 328 151
rect 296 128 328 135
rect 142 119 172 126
rect 25 103 58 110
rect 25 87 32 103
rect 48 87 58 103
rect 25 80 58 87
rect 96 103 126 110
rect 96 87 103 103
rect 119 87 126 103
rect 96 80 126 87
rect 45 72 58 80
rect 99 51 112 80
rect 156 51 169 119
rect 210 103 243 110
rect 210 87 220 103
rect 236 87 243 103
rect 210 80 243 87
rect 210 72 223 80
rect 315 51 328 128
rect 420 66 433 206
rect 451 188 484 195
rect 451 172 461 188
rect 477 172 484 188
rect 451 165 484 172
rect 451 66 464 165
rect 45 18 58 36
rect 99 18 112 36
rect 156 18 169 36
rect 210 18 223 36
rect 315 18 328 36
rect 420 18 433 36
rect 451 18 464 36
<< polycont >>
rect 412 213 428 229
rect 149 126 165 142
rect 303 135 319 151
rect 32 87 48 103
rect 103 87 119 103
rect 220 87 236 103
rect 461 172 477 188
<< metal1 >>
rect 0 278 553 286
rect 0 262 532 278
rect 548 262 553 278
rect 0 254 553 262
rect 69 188 85 193
rect 69 142 85 172
rect 123 190 145 207
rect 123 170 124 190
rect 144 170 145 190
rect 123 165 145 170
rect 183 188 199 193
rect 285 188 301 254
rect 395 231 437 232
rect 395 211 410 231
rect 430 211 437 231
rect 395 210 437 211
rect 342 188 358 193
rect 280 172 285 188
rect 301 172 306 188
rect 358 172 461 188
rect 477 172 482 188
rect 183 151 199 172
rect 149 142 165 147
rect 69 126 149 142
rect 12 105 51 110
rect 12 85 30 105
rect 50 85 51 105
rect 12 80 51 85
rect 11 61 44 62
rect 11 41 16 61
rect 36 41 44 61
rect 11 34 44 41
rect 69 59 85 126
rect 149 121 165 126
rect 183 135 303 151
rect 319 135 324 151
rect 103 103 119 108
rect 183 103 199 135
rect 119 87 199 103
rect 103 82 119 87
rect 69 38 85 43
rect 126 59 142 64
rect 126 16 142 43
rect 183 59 199 87
rect 217 105 256 110
rect 217 85 218 105
rect 238 85 256 105
rect 217 80 256 85
rect 183 38 199 43
rect 224 61 257 62
rect 224 41 232 61
rect 252 41 257 61
rect 224 34 257 41
rect 285 59 301 64
rect 285 16 301 43
rect 342 59 358 172
rect 342 38 358 43
rect 383 61 419 62
rect 383 41 391 61
rect 411 41 419 61
rect 383 34 419 41
rect 466 61 500 62
rect 466 41 473 61
rect 493 41 500 61
rect 466 34 500 41
rect 0 8 553 16
rect 0 -8 532 8
rect 548 -8 553 8
rect 0 -16 553 -8
<< via1 >>
rect 124 188 144 190
rect 124 172 126 188
rect 126 172 142 188
rect 142 172 144 188
rect 124 170 144 172
rect 410 229 430 231
rect 410 213 412 229
rect 412 213 428 229
rect 428 213 430 229
rect 410 211 430 213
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
rect 218 103 238 105
rect 218 87 220 103
rect 220 87 236 103
rect 236 87 238 103
rect 218 85 238 87
rect 232 59 252 61
rect 232 43 234 59
rect 234 43 250 59
rect 250 43 252 59
rect 232 41 252 43
rect 391 59 411 61
rect 391 43 393 59
rect 393 43 409 59
rect 409 43 411 59
rect 391 41 411 43
rect 473 59 493 61
rect 473 43 475 59
rect 475 43 491 59
rect 491 43 493 59
rect 473 41 493 43
<< metal2 >>
rect 0 211 410 231
rect 430 211 540 231
rect 96 170 124 190
rect 144 170 172 190
rect 0 85 30 105
rect 50 85 218 105
rect 238 85 540 105
rect 11 61 65 64
rect 11 41 16 61
rect 36 41 40 61
rect 60 41 65 61
rect 11 34 65 41
rect 227 41 232 61
rect 252 41 257 61
rect 227 11 257 41
rect 386 41 391 61
rect 411 41 416 61
rect 386 11 416 41
rect 468 41 473 61
rect 493 41 498 61
rect 468 11 498 41
<< via2 >>
rect 124 170 144 190
rect 40 41 60 61
rect 232 41 252 61
rect 391 41 411 61
rect 473 41 493 61
<< metal3 >>
rect 40 61 60 270
rect 96 170 124 190
rect 144 170 172 190
rect 40 0 60 41
rect 232 61 252 270
rect 232 0 252 41
rect 391 61 411 270
rect 391 0 411 41
rect 468 41 473 61
rect 493 41 498 61
rect 468 11 498 41
<< via3 >>
rect 124 170 144 190
rect 473 41 493 61
<< metal4 >>
rect 0 170 124 190
rect 144 170 540 190
rect 0 41 473 61
rect 493 41 540 61
<< labels >>
rlabel metal3 50 140 50 140 0 wbl
port 1 nsew default bidirectional
rlabel metal3 242 140 242 140 0 wblb
port 2 nsew default bidirectional
rlabel metal2 286 95 286 95 0 wwl
port 3 nsew default bidirectional
rlabel metal3 401 140 401 140 0 rbl
port 4 nsew default bidirectional
rlabel metal2 286 221 286 221 0 rwl
port 5 nsew default bidirectional
rlabel metal4 286 51 286 51 0 foot
port 6 nsew default bidirectional
rlabel metal4 286 180 286 180 0 vvdd
port 7 nsew default bidirectional
rlabel metal1 186 270 186 270 0 vdda
port 8 nsew power bidirectional
rlabel metal1 186 0 186 0 0 vss
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 540 270
string GENERATOR written by layout/draw_bitcell.tcl
<< end >>
