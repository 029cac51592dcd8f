magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 1190 704
<< pwell >>
rect 0 0 1152 332
<< nmos >>
rect 81 74 111 158
rect 177 74 207 158
rect 373 74 403 158
rect 503 74 533 158
rect 639 74 669 158
rect 775 74 805 158
rect 971 74 1001 170
<< pmos >>
rect 373 368 403 592
rect 971 368 1001 592
rect 81 424 111 592
rect 177 424 207 592
rect 503 448 533 592
rect 639 508 669 592
rect 775 508 805 592
<< ndiff >>
rect 27 74 81 99
rect 111 74 177 99
rect 207 74 261 99
rect 315 74 373 99
rect 403 74 503 99
rect 533 74 639 99
rect 669 74 775 99
rect 805 74 859 99
rect 913 74 971 105
rect 1001 74 1055 105
rect 27 99 35 133
rect 69 99 81 158
rect 111 99 127 133
rect 161 99 177 158
rect 207 99 219 133
rect 253 99 261 158
rect 315 99 323 133
rect 357 99 373 158
rect 403 99 419 133
rect 453 99 503 133
rect 533 99 569 133
rect 603 99 639 158
rect 669 99 705 133
rect 739 99 775 158
rect 805 99 817 133
rect 851 99 859 158
rect 913 105 921 139
rect 955 105 971 170
rect 1001 105 1013 139
rect 1047 105 1055 170
rect 27 133 69 158
rect 111 133 161 158
rect 207 133 253 158
rect 315 133 357 158
rect 403 133 503 158
rect 533 133 603 158
rect 669 133 739 158
rect 805 133 851 158
rect 913 139 955 170
rect 1001 139 1047 170
<< pdiff >>
rect 315 368 373 465
rect 403 368 453 469
rect 913 368 971 395
rect 1001 368 1055 395
rect 913 395 921 429
rect 955 395 971 565
rect 1001 395 1013 429
rect 1047 395 1055 565
rect 27 424 81 457
rect 111 424 177 457
rect 207 424 261 457
rect 913 429 955 463
rect 1001 429 1047 463
rect 453 448 503 571
rect 533 448 603 533
rect 27 457 35 491
rect 69 457 81 592
rect 111 457 127 491
rect 161 457 177 592
rect 207 457 219 491
rect 253 457 261 592
rect 913 463 921 497
rect 1001 463 1013 497
rect 315 465 323 499
rect 357 465 373 567
rect 403 469 419 503
rect 27 491 69 525
rect 111 491 161 525
rect 207 491 253 525
rect 913 497 955 531
rect 1001 497 1047 531
rect 315 499 357 533
rect 403 503 453 537
rect 603 508 639 567
rect 669 508 775 533
rect 805 508 859 533
rect 27 525 35 559
rect 111 525 127 559
rect 207 525 219 559
rect 913 531 921 565
rect 1001 531 1013 565
rect 315 533 323 567
rect 533 533 569 567
rect 669 533 705 567
rect 739 533 775 592
rect 805 533 817 567
rect 851 533 859 592
rect 403 537 419 571
rect 27 559 69 592
rect 111 559 161 592
rect 207 559 253 592
rect 913 565 971 592
rect 1001 565 1055 592
rect 315 567 373 592
rect 533 567 639 592
rect 669 567 739 592
rect 805 567 851 592
rect 403 571 503 592
<< ndiffc >>
rect 35 99 69 133
rect 127 99 161 133
rect 219 99 253 133
rect 323 99 357 133
rect 419 99 453 133
rect 569 99 603 133
rect 705 99 739 133
rect 817 99 851 133
rect 921 105 955 139
rect 1013 105 1047 139
<< pdiffc >>
rect 921 395 955 429
rect 1013 395 1047 429
rect 35 457 69 491
rect 127 457 161 491
rect 219 457 253 491
rect 921 463 955 497
rect 1013 463 1047 497
rect 323 465 357 499
rect 419 469 453 503
rect 35 525 69 559
rect 127 525 161 559
rect 219 525 253 559
rect 921 531 955 565
rect 1013 531 1047 565
rect 323 533 357 567
rect 569 533 603 567
rect 705 533 739 567
rect 817 533 851 567
rect 419 537 453 571
<< poly >>
rect 81 48 111 74
rect 177 48 207 74
rect 373 48 403 74
rect 503 48 533 74
rect 639 48 669 74
rect 775 48 805 74
rect 971 48 1001 74
rect 81 158 111 183
rect 177 158 207 279
rect 373 158 403 251
rect 503 158 533 183
rect 639 158 669 189
rect 775 158 805 183
rect 971 170 1001 257
rect 69 183 123 199
rect 491 183 545 199
rect 763 183 817 199
rect 621 189 687 199
rect 69 199 79 233
rect 113 199 123 249
rect 491 199 501 233
rect 535 199 545 285
rect 621 199 637 233
rect 671 199 687 233
rect 763 199 773 233
rect 807 199 817 249
rect 69 233 113 249
rect 491 233 535 315
rect 621 233 687 243
rect 763 233 807 249
rect 81 249 111 424
rect 775 249 805 508
rect 361 251 415 267
rect 913 257 1001 267
rect 361 267 371 301
rect 405 267 415 317
rect 913 267 929 301
rect 963 267 1001 301
rect 165 279 219 295
rect 535 285 639 315
rect 639 285 669 508
rect 165 295 175 329
rect 209 295 219 345
rect 361 301 405 317
rect 913 301 1001 311
rect 971 311 1001 368
rect 373 317 403 368
rect 165 329 209 345
rect 177 345 207 424
rect 485 357 551 367
rect 485 367 501 401
rect 535 367 551 401
rect 485 401 551 411
rect 503 411 533 448
rect 81 592 111 618
rect 177 592 207 618
rect 373 592 403 618
rect 503 592 533 618
rect 639 592 669 618
rect 775 592 805 618
rect 971 592 1001 618
<< polycont >>
rect 79 199 113 233
rect 501 199 535 233
rect 637 199 671 233
rect 773 199 807 233
rect 371 267 405 301
rect 929 267 963 301
rect 175 295 209 329
rect 501 367 535 401
<< locali >>
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 17
rect 127 17 161 99
rect 323 17 357 99
rect 817 17 851 99
rect 921 17 955 105
rect 35 83 69 99
rect 219 83 253 99
rect 419 83 453 99
rect 569 83 603 99
rect 705 83 739 99
rect 1013 83 1047 105
rect 35 133 69 149
rect 127 133 161 149
rect 219 133 253 149
rect 323 133 357 149
rect 419 133 453 149
rect 569 133 603 149
rect 705 133 739 533
rect 817 133 851 149
rect 921 139 955 155
rect 1013 139 1047 395
rect 79 183 113 199
rect 501 183 535 199
rect 637 183 671 199
rect 773 183 807 199
rect 113 199 134 233
rect 253 199 501 233
rect 569 199 637 233
rect 807 199 1013 233
rect 79 233 113 249
rect 501 233 535 249
rect 569 233 603 367
rect 637 233 671 249
rect 773 233 807 249
rect 343 267 371 301
rect 405 267 421 301
rect 913 267 929 301
rect 963 267 979 301
rect 159 295 175 329
rect 209 295 225 329
rect 175 329 209 367
rect 501 351 535 367
rect 69 367 501 401
rect 535 367 603 401
rect 921 379 955 395
rect 501 401 535 417
rect 921 429 955 463
rect 1013 429 1047 463
rect 35 441 69 457
rect 127 441 161 457
rect 219 441 253 457
rect 323 449 357 465
rect 419 453 453 469
rect 35 491 69 525
rect 127 491 161 525
rect 219 491 253 525
rect 921 497 955 531
rect 1013 497 1047 531
rect 323 499 357 533
rect 419 503 453 537
rect 569 517 603 533
rect 817 517 851 533
rect 35 559 69 575
rect 127 559 161 649
rect 219 559 253 575
rect 921 565 955 649
rect 1013 565 1047 581
rect 323 567 357 649
rect 569 567 603 583
rect 705 567 739 583
rect 817 567 851 649
rect 419 571 453 587
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1152 683
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 35 99 69 133
rect 219 99 253 133
rect 419 99 453 133
rect 569 99 603 133
rect 219 199 253 233
rect 929 267 963 301
rect 35 367 69 401
rect 35 457 69 491
rect 219 457 253 491
rect 419 469 453 503
rect 569 533 603 567
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
<< metal1 >>
rect 0 -49 1152 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1152 49
rect 0 17 1121 49
rect 23 93 81 99
rect 207 93 265 99
rect 407 93 465 99
rect 557 93 615 99
rect 23 99 35 133
rect 69 99 81 133
rect 207 99 219 133
rect 253 99 265 133
rect 407 99 419 133
rect 453 99 465 133
rect 557 99 569 133
rect 603 99 615 133
rect 23 133 81 139
rect 207 133 265 139
rect 407 133 465 139
rect 557 133 615 139
rect 38 139 66 355
rect 222 139 250 187
rect 422 139 450 463
rect 572 139 600 270
rect 213 187 259 199
rect 213 199 219 233
rect 253 199 259 245
rect 213 233 253 245
rect 222 245 250 451
rect 917 261 975 267
rect 917 267 929 301
rect 963 267 975 301
rect 572 270 917 298
rect 572 298 600 527
rect 917 301 975 307
rect 29 355 75 367
rect 29 367 35 401
rect 69 367 75 413
rect 29 401 69 413
rect 38 413 66 451
rect 23 451 81 457
rect 207 451 265 457
rect 23 457 35 491
rect 69 457 81 491
rect 207 457 219 491
rect 253 457 265 491
rect 407 463 465 469
rect 407 469 419 503
rect 453 469 465 503
rect 23 491 81 497
rect 207 491 265 497
rect 407 503 465 509
rect 557 527 615 533
rect 557 533 569 567
rect 603 533 615 567
rect 557 567 615 573
rect 0 617 1152 649
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1152 715
rect 0 683 1121 715
<< labels >>
flabel locali s 355 267 421 301 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 79 183 113 249 0 FreeSans 200 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -49 1152 49 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 0 0 96 332 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 332 96 704 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 617 1152 715 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 1013 320 1047 380 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1152 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1152 332
string MASKHINTS_PSDM 0 332 1152 704
string MASKHINTS_STDCELL 0 0 1152 666
<< end >>
