magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 1094 704
<< pwell >>
rect 0 0 1056 332
<< nmos >>
rect 81 74 111 158
rect 177 74 207 158
rect 373 74 403 158
rect 469 74 499 158
rect 605 74 635 158
rect 741 74 771 158
rect 937 74 967 158
<< pmos >>
rect 937 368 967 592
rect 81 424 111 592
rect 177 424 207 592
rect 373 464 403 592
rect 469 464 499 592
rect 605 508 635 592
rect 741 508 771 592
<< ndiff >>
rect 27 74 81 99
rect 111 74 177 99
rect 207 74 261 99
rect 315 74 373 99
rect 403 74 469 99
rect 499 74 605 99
rect 635 74 741 99
rect 771 74 825 99
rect 879 74 937 99
rect 967 74 1021 99
rect 27 99 35 133
rect 69 99 81 158
rect 111 99 127 133
rect 161 99 177 158
rect 207 99 219 133
rect 253 99 261 158
rect 315 99 323 133
rect 357 99 373 158
rect 403 99 419 133
rect 453 99 469 158
rect 499 99 535 133
rect 569 99 605 158
rect 635 99 671 133
rect 705 99 741 158
rect 771 99 783 133
rect 817 99 825 158
rect 879 99 887 133
rect 921 99 937 158
rect 967 99 979 133
rect 1013 99 1021 158
rect 27 133 69 158
rect 111 133 161 158
rect 207 133 253 158
rect 315 133 357 158
rect 403 133 453 158
rect 499 133 569 158
rect 635 133 705 158
rect 771 133 817 158
rect 879 133 921 158
rect 967 133 1013 158
<< pdiff >>
rect 879 368 937 395
rect 967 368 1021 395
rect 879 395 887 429
rect 921 395 937 565
rect 967 395 979 429
rect 1013 395 1021 565
rect 27 424 81 457
rect 111 424 177 457
rect 207 424 261 457
rect 879 429 921 463
rect 967 429 1013 463
rect 27 457 35 491
rect 69 457 81 592
rect 111 457 127 491
rect 161 457 177 592
rect 207 457 219 491
rect 253 457 261 592
rect 879 463 887 497
rect 967 463 979 497
rect 315 464 373 477
rect 403 464 469 477
rect 499 464 569 533
rect 315 477 323 511
rect 357 477 373 579
rect 403 477 419 511
rect 453 477 469 579
rect 27 491 69 525
rect 111 491 161 525
rect 207 491 253 525
rect 879 497 921 531
rect 967 497 1013 531
rect 569 508 605 567
rect 635 508 741 533
rect 771 508 825 533
rect 315 511 357 545
rect 403 511 453 545
rect 27 525 35 559
rect 111 525 127 559
rect 207 525 219 559
rect 879 531 887 565
rect 967 531 979 565
rect 499 533 535 567
rect 635 533 671 567
rect 705 533 741 592
rect 771 533 783 567
rect 817 533 825 592
rect 315 545 323 579
rect 403 545 419 579
rect 27 559 69 592
rect 111 559 161 592
rect 207 559 253 592
rect 879 565 937 592
rect 967 565 1021 592
rect 499 567 605 592
rect 635 567 705 592
rect 771 567 817 592
rect 315 579 373 592
rect 403 579 469 592
<< ndiffc >>
rect 35 99 69 133
rect 127 99 161 133
rect 219 99 253 133
rect 323 99 357 133
rect 419 99 453 133
rect 535 99 569 133
rect 671 99 705 133
rect 783 99 817 133
rect 887 99 921 133
rect 979 99 1013 133
<< pdiffc >>
rect 887 395 921 429
rect 979 395 1013 429
rect 35 457 69 491
rect 127 457 161 491
rect 219 457 253 491
rect 887 463 921 497
rect 979 463 1013 497
rect 323 477 357 511
rect 419 477 453 511
rect 35 525 69 559
rect 127 525 161 559
rect 219 525 253 559
rect 887 531 921 565
rect 979 531 1013 565
rect 535 533 569 567
rect 671 533 705 567
rect 783 533 817 567
rect 323 545 357 579
rect 419 545 453 579
<< poly >>
rect 81 48 111 74
rect 177 48 207 74
rect 373 48 403 74
rect 469 48 499 74
rect 605 48 635 74
rect 741 48 771 74
rect 937 48 967 74
rect 81 158 111 183
rect 177 158 207 263
rect 373 158 403 251
rect 469 158 499 183
rect 605 158 635 189
rect 741 158 771 183
rect 937 158 967 257
rect 69 183 123 199
rect 457 183 511 199
rect 729 183 783 199
rect 587 189 653 199
rect 69 199 79 233
rect 113 199 123 249
rect 457 199 467 233
rect 501 199 511 288
rect 587 199 603 233
rect 637 199 653 233
rect 729 199 739 233
rect 773 199 783 249
rect 69 233 113 249
rect 457 233 501 318
rect 587 233 653 243
rect 729 233 773 249
rect 81 249 111 424
rect 741 249 771 508
rect 361 251 415 267
rect 879 257 967 267
rect 165 263 219 279
rect 361 267 371 301
rect 405 267 415 317
rect 879 267 895 301
rect 929 267 967 301
rect 165 279 175 313
rect 209 279 219 329
rect 501 288 605 318
rect 605 288 635 508
rect 361 301 405 317
rect 879 301 967 311
rect 937 311 967 368
rect 165 313 209 329
rect 373 317 403 464
rect 177 329 207 424
rect 451 361 517 371
rect 451 371 467 405
rect 501 371 517 405
rect 451 405 517 415
rect 469 415 499 464
rect 81 592 111 618
rect 177 592 207 618
rect 373 592 403 618
rect 469 592 499 618
rect 605 592 635 618
rect 741 592 771 618
rect 937 592 967 618
<< polycont >>
rect 79 199 113 233
rect 467 199 501 233
rect 603 199 637 233
rect 739 199 773 233
rect 371 267 405 301
rect 895 267 929 301
rect 175 279 209 313
rect 467 371 501 405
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
rect 1025 -17 1056 17
rect 127 17 161 99
rect 323 17 357 99
rect 783 17 817 99
rect 887 17 921 99
rect 35 83 69 99
rect 219 83 253 99
rect 419 83 453 99
rect 535 83 569 99
rect 671 83 705 99
rect 979 83 1013 99
rect 35 133 69 149
rect 127 133 161 149
rect 219 133 253 149
rect 323 133 357 149
rect 419 133 453 149
rect 535 133 569 149
rect 671 133 705 533
rect 783 133 817 149
rect 887 133 921 149
rect 979 133 1013 395
rect 79 183 113 199
rect 467 183 501 199
rect 603 183 637 199
rect 739 183 773 199
rect 253 199 467 233
rect 535 199 603 233
rect 773 199 979 233
rect 79 233 113 249
rect 467 233 501 249
rect 535 233 569 371
rect 603 233 637 249
rect 739 233 773 249
rect 355 267 371 301
rect 405 267 421 301
rect 879 267 895 301
rect 929 267 945 301
rect 159 279 175 313
rect 209 279 225 313
rect 175 313 209 371
rect 467 355 501 371
rect 69 371 467 405
rect 501 371 569 405
rect 887 379 921 395
rect 467 405 501 421
rect 887 429 921 463
rect 979 429 1013 463
rect 35 441 69 457
rect 127 441 161 457
rect 219 441 253 457
rect 323 461 357 477
rect 419 461 453 477
rect 35 491 69 525
rect 127 491 161 525
rect 219 491 253 525
rect 887 497 921 531
rect 979 497 1013 531
rect 323 511 357 545
rect 419 511 453 545
rect 535 517 569 533
rect 783 517 817 533
rect 35 559 69 575
rect 127 559 161 649
rect 219 559 253 575
rect 887 565 921 649
rect 979 565 1013 581
rect 535 567 569 583
rect 671 567 705 583
rect 783 567 817 649
rect 323 579 357 649
rect 419 579 453 595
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
rect 1025 649 1056 683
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
rect 35 99 69 133
rect 219 99 253 133
rect 419 99 453 133
rect 535 99 569 133
rect 219 199 253 233
rect 895 267 929 301
rect 35 371 69 405
rect 35 457 69 491
rect 219 457 253 491
rect 419 477 453 511
rect 535 533 569 567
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
<< metal1 >>
rect 0 -49 1056 -17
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
rect 1025 -17 1056 49
rect 0 17 1025 49
rect 23 93 81 99
rect 207 93 265 99
rect 407 93 465 99
rect 523 93 581 99
rect 23 99 35 133
rect 69 99 81 133
rect 207 99 219 133
rect 253 99 265 133
rect 407 99 419 133
rect 453 99 465 133
rect 523 99 535 133
rect 569 99 581 133
rect 23 133 81 139
rect 207 133 265 139
rect 407 133 465 139
rect 523 133 581 139
rect 38 139 66 359
rect 222 139 250 187
rect 422 139 450 471
rect 538 139 566 270
rect 213 187 259 199
rect 213 199 219 233
rect 253 199 259 245
rect 213 233 253 245
rect 222 245 250 451
rect 883 261 941 267
rect 883 267 895 301
rect 929 267 941 301
rect 538 270 883 298
rect 538 298 566 527
rect 883 301 941 307
rect 29 359 75 371
rect 29 371 35 405
rect 69 371 75 417
rect 29 405 69 417
rect 38 417 66 451
rect 23 451 81 457
rect 207 451 265 457
rect 23 457 35 491
rect 69 457 81 491
rect 207 457 219 491
rect 253 457 265 491
rect 407 471 465 477
rect 407 477 419 511
rect 453 477 465 511
rect 23 491 81 497
rect 207 491 265 497
rect 407 511 465 517
rect 523 527 581 533
rect 523 533 535 567
rect 569 533 581 567
rect 523 567 581 573
rect 0 617 1056 649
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
rect 1025 649 1056 715
rect 0 683 1025 715
<< labels >>
flabel locali s 355 267 421 301 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 79 183 113 249 0 FreeSans 200 0 0 0 GATE
port 2 nsew signal input
flabel metal1 s 0 -49 1056 49 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 0 0 96 332 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 0 332 96 704 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 617 1056 715 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 979 320 1013 380 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1056 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1056 332
string MASKHINTS_PSDM 0 332 1056 704
string MASKHINTS_STDCELL 0 0 1056 666
<< end >>
