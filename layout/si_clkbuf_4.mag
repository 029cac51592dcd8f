magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 710 704
<< pwell >>
rect 0 0 672 332
<< nmos >>
rect 81 74 111 162
rect 273 74 303 158
rect 369 74 399 158
rect 465 74 495 158
rect 561 74 591 158
<< pmos >>
rect 81 368 111 592
rect 273 368 303 592
rect 369 368 399 592
rect 465 368 495 592
rect 561 368 591 592
<< ndiff >>
rect 27 74 81 101
rect 111 74 165 101
rect 219 74 273 99
rect 303 74 369 99
rect 399 74 465 99
rect 495 74 561 99
rect 591 74 645 99
rect 219 99 227 133
rect 261 99 273 158
rect 303 99 319 133
rect 353 99 369 158
rect 399 99 415 133
rect 449 99 465 158
rect 495 99 511 133
rect 545 99 561 158
rect 591 99 603 133
rect 637 99 645 158
rect 27 101 35 135
rect 69 101 81 162
rect 111 101 123 135
rect 157 101 165 162
rect 219 133 261 158
rect 303 133 353 158
rect 399 133 449 158
rect 495 133 545 158
rect 591 133 637 158
rect 27 135 69 162
rect 111 135 157 162
<< pdiff >>
rect 27 368 81 395
rect 111 368 165 395
rect 219 368 273 395
rect 303 368 369 395
rect 399 368 465 395
rect 495 368 561 395
rect 591 368 645 395
rect 27 395 35 429
rect 69 395 81 565
rect 111 395 123 429
rect 157 395 165 565
rect 219 395 227 429
rect 261 395 273 565
rect 303 395 319 429
rect 353 395 369 565
rect 399 395 415 429
rect 449 395 465 565
rect 495 395 511 429
rect 545 395 561 565
rect 591 395 603 429
rect 637 395 645 565
rect 27 429 69 463
rect 111 429 157 463
rect 219 429 261 463
rect 303 429 353 463
rect 399 429 449 463
rect 495 429 545 463
rect 591 429 637 463
rect 27 463 35 497
rect 111 463 123 497
rect 219 463 227 497
rect 303 463 319 497
rect 399 463 415 497
rect 495 463 511 497
rect 591 463 603 497
rect 27 497 69 531
rect 111 497 157 531
rect 219 497 261 531
rect 303 497 353 531
rect 399 497 449 531
rect 495 497 545 531
rect 591 497 637 531
rect 27 531 35 565
rect 111 531 123 565
rect 219 531 227 565
rect 303 531 319 565
rect 399 531 415 565
rect 495 531 511 565
rect 591 531 603 565
rect 27 565 81 592
rect 111 565 165 592
rect 219 565 273 592
rect 303 565 369 592
rect 399 565 465 592
rect 495 565 561 592
rect 591 565 645 592
<< ndiffc >>
rect 227 99 261 133
rect 319 99 353 133
rect 415 99 449 133
rect 511 99 545 133
rect 603 99 637 133
rect 35 101 69 135
rect 123 101 157 135
<< pdiffc >>
rect 35 395 69 429
rect 123 395 157 429
rect 227 395 261 429
rect 319 395 353 429
rect 415 395 449 429
rect 511 395 545 429
rect 603 395 637 429
rect 35 463 69 497
rect 123 463 157 497
rect 227 463 261 497
rect 319 463 353 497
rect 415 463 449 497
rect 511 463 545 497
rect 603 463 637 497
rect 35 531 69 565
rect 123 531 157 565
rect 227 531 261 565
rect 319 531 353 565
rect 415 531 449 565
rect 511 531 545 565
rect 603 531 637 565
<< poly >>
rect 81 48 111 74
rect 273 48 303 74
rect 369 48 399 74
rect 465 48 495 74
rect 561 48 591 74
rect 273 158 303 270
rect 369 158 399 288
rect 465 158 495 288
rect 561 158 591 368
rect 81 162 111 202
rect 111 186 147 202
rect 81 202 103 236
rect 137 202 147 252
rect 81 236 111 368
rect 111 236 137 252
rect 189 270 233 286
rect 233 270 303 288
rect 189 286 199 320
rect 233 288 561 318
rect 233 318 273 336
rect 273 318 303 368
rect 369 318 399 368
rect 465 318 495 368
rect 189 320 233 336
rect 81 592 111 618
rect 273 592 303 618
rect 369 592 399 618
rect 465 592 495 618
rect 561 592 591 618
<< polycont >>
rect 103 202 137 236
rect 199 286 233 320
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 123 17 157 101
rect 227 17 261 99
rect 415 17 449 99
rect 603 17 637 99
rect 35 83 69 101
rect 319 83 353 99
rect 511 83 545 99
rect 227 133 261 149
rect 319 133 353 196
rect 415 133 449 149
rect 511 133 545 395
rect 603 133 637 149
rect 35 135 69 395
rect 123 135 157 151
rect 103 186 137 202
rect 319 196 511 230
rect 319 230 353 395
rect 103 236 137 252
rect 69 286 199 320
rect 233 286 249 320
rect 123 379 157 395
rect 227 379 261 395
rect 415 379 449 395
rect 603 379 637 395
rect 35 429 69 463
rect 123 429 157 463
rect 227 429 261 463
rect 319 429 353 463
rect 415 429 449 463
rect 511 429 545 463
rect 603 429 637 463
rect 35 497 69 531
rect 123 497 157 531
rect 227 497 261 531
rect 319 497 353 531
rect 415 497 449 531
rect 511 497 545 531
rect 603 497 637 531
rect 35 565 69 581
rect 123 565 157 649
rect 227 565 261 649
rect 319 565 353 581
rect 415 565 449 649
rect 511 565 545 581
rect 603 565 637 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 672 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
<< metal1 >>
rect 0 -49 672 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 49
rect 0 17 641 49
rect 0 617 672 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 672 715
rect 0 683 641 715
<< labels >>
flabel locali s 103 186 137 252 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -49 672 49 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 0 0 96 332 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 0 332 96 704 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 617 672 715 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 319 196 353 230 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 672 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 672 332
string MASKHINTS_PSDM 0 332 672 704
string MASKHINTS_STDCELL 0 0 672 666
<< end >>
