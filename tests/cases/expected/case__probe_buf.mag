magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 300 614 894
<< pwell >>
rect 0 73 576 269
<< mvnmos >>
rect 105 110 205 220
rect 371 110 471 220
<< mvpmos >>
rect 105 446 205 746
rect 371 446 471 746
<< mvndiff >>
rect 52 110 105 148
rect 205 110 258 148
rect 318 110 371 148
rect 471 110 524 148
rect 52 148 60 182
rect 94 148 105 182
rect 205 148 216 182
rect 250 148 258 182
rect 318 148 326 182
rect 360 148 371 182
rect 471 148 482 182
rect 516 148 524 182
rect 52 182 105 220
rect 205 182 258 220
rect 318 182 371 220
rect 471 182 524 220
<< mvpdiff >>
rect 52 446 105 477
rect 205 446 258 477
rect 318 446 371 477
rect 471 446 524 477
rect 52 477 60 511
rect 94 477 105 511
rect 205 477 216 511
rect 250 477 258 511
rect 318 477 326 511
rect 360 477 371 511
rect 471 477 482 511
rect 516 477 524 511
rect 52 511 105 545
rect 205 511 258 545
rect 318 511 371 545
rect 471 511 524 545
rect 52 545 60 579
rect 94 545 105 579
rect 205 545 216 579
rect 250 545 258 579
rect 318 545 326 579
rect 360 545 371 579
rect 471 545 482 579
rect 516 545 524 579
rect 52 579 105 613
rect 205 579 258 613
rect 318 579 371 613
rect 471 579 524 613
rect 52 613 60 647
rect 94 613 105 647
rect 205 613 216 647
rect 250 613 258 647
rect 318 613 326 647
rect 360 613 371 647
rect 471 613 482 647
rect 516 613 524 647
rect 52 647 105 681
rect 205 647 258 681
rect 318 647 371 681
rect 471 647 524 681
rect 52 681 60 715
rect 94 681 105 715
rect 205 681 216 715
rect 250 681 258 715
rect 318 681 326 715
rect 360 681 371 715
rect 471 681 482 715
rect 516 681 524 715
rect 52 715 105 746
rect 205 715 258 746
rect 318 715 371 746
rect 471 715 524 746
<< mvndiffc >>
rect 60 148 94 182
rect 216 148 250 182
rect 326 148 360 182
rect 482 148 516 182
<< mvpdiffc >>
rect 60 477 94 511
rect 216 477 250 511
rect 326 477 360 511
rect 482 477 516 511
rect 60 545 94 579
rect 216 545 250 579
rect 326 545 360 579
rect 482 545 516 579
rect 60 613 94 647
rect 216 613 250 647
rect 326 613 360 647
rect 482 613 516 647
rect 60 681 94 715
rect 216 681 250 715
rect 326 681 360 715
rect 482 681 516 715
<< poly >>
rect 105 84 205 110
rect 371 84 471 110
rect 105 220 205 277
rect 371 220 471 277
rect 105 277 138 311
rect 172 277 205 311
rect 371 277 404 311
rect 438 277 471 311
rect 105 311 205 446
rect 371 311 471 446
rect 105 746 205 772
rect 371 746 471 772
<< polycont >>
rect 138 277 172 311
rect 404 277 438 311
<< locali >>
rect 0 -34 576 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 17
rect 0 17 576 34
rect 60 34 94 148
rect 326 34 360 148
rect 216 132 250 148
rect 482 132 516 148
rect 250 164 292 182
rect 516 164 545 182
rect 60 182 94 198
rect 216 182 292 198
rect 326 182 360 198
rect 482 182 545 198
rect 258 198 292 232
rect 511 198 545 461
rect 258 232 438 266
rect 127 240 161 261
rect 127 261 172 277
rect 258 266 292 461
rect 404 266 438 277
rect 127 277 138 311
rect 127 311 172 327
rect 404 311 438 327
rect 127 327 161 380
rect 60 461 94 477
rect 216 461 292 477
rect 326 461 360 477
rect 482 461 545 477
rect 250 477 292 495
rect 516 477 545 495
rect 60 511 94 545
rect 216 511 250 545
rect 326 511 360 545
rect 482 511 516 545
rect 60 579 94 613
rect 216 579 250 613
rect 326 579 360 613
rect 482 579 516 613
rect 60 647 94 681
rect 216 647 250 681
rect 326 647 360 681
rect 482 647 516 681
rect 60 715 94 780
rect 216 715 250 731
rect 326 715 360 780
rect 482 715 516 731
rect 0 780 576 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 576 831
rect 0 831 576 848
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
<< metal1 >>
rect 0 -48 576 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 576 17
rect 0 17 576 48
rect 0 766 576 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 576 831
rect 0 831 576 862
<< labels >>
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel pwell s 31 154 65 188 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel locali s 127 240 161 380 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 511 240 545 454 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
flabel locali s 216 132 250 198 0 FreeSans 200 0 0 0 mid
<< properties >>
string FIXED_BBOX 0 0 576 814
string LEFclass CORE
string LEFsite agave_site
string LEFsymmetry X Y
string MASKHINTS_HVI -38 -80 614 894
string MASKHINTS_HVNTM 0 73 576 269
string MASKHINTS_NSDM 0 73 576 257
string MASKHINTS_PSDM 0 341 576 775
<< end >>
