magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 318 614 894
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
rect 52 446 105 475
rect 205 446 258 475
rect 318 446 371 475
rect 471 446 524 475
rect 52 475 60 509
rect 94 475 105 509
rect 205 475 216 509
rect 250 475 258 509
rect 318 475 326 509
rect 360 475 371 509
rect 471 475 482 509
rect 516 475 524 509
rect 52 509 105 543
rect 205 509 258 543
rect 318 509 371 543
rect 471 509 524 543
rect 52 543 60 577
rect 94 543 105 577
rect 205 543 216 577
rect 250 543 258 577
rect 318 543 326 577
rect 360 543 371 577
rect 471 543 482 577
rect 516 543 524 577
rect 52 577 105 611
rect 205 577 258 611
rect 318 577 371 611
rect 471 577 524 611
rect 52 611 60 645
rect 94 611 105 645
rect 205 611 216 645
rect 250 611 258 645
rect 318 611 326 645
rect 360 611 371 645
rect 471 611 482 645
rect 516 611 524 645
rect 52 645 105 679
rect 205 645 258 679
rect 318 645 371 679
rect 471 645 524 679
rect 52 679 60 713
rect 94 679 105 713
rect 205 679 216 713
rect 250 679 258 713
rect 318 679 326 713
rect 360 679 371 713
rect 471 679 482 713
rect 516 679 524 713
rect 52 713 105 746
rect 205 713 258 746
rect 318 713 371 746
rect 471 713 524 746
<< mvndiffc >>
rect 60 148 94 182
rect 216 148 250 182
rect 326 148 360 182
rect 482 148 516 182
<< mvpdiffc >>
rect 60 475 94 509
rect 216 475 250 509
rect 326 475 360 509
rect 482 475 516 509
rect 60 543 94 577
rect 216 543 250 577
rect 326 543 360 577
rect 482 543 516 577
rect 60 611 94 645
rect 216 611 250 645
rect 326 611 360 645
rect 482 611 516 645
rect 60 679 94 713
rect 216 679 250 713
rect 326 679 360 713
rect 482 679 516 713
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
rect 516 164 545 182
rect 60 182 94 198
rect 216 182 250 293
rect 326 182 360 198
rect 482 182 545 198
rect 511 198 545 459
rect 127 240 161 261
rect 127 261 172 277
rect 404 261 438 277
rect 127 277 138 311
rect 216 293 404 311
rect 127 311 172 327
rect 216 311 438 327
rect 127 327 161 380
rect 216 327 250 475
rect 60 459 94 475
rect 326 459 360 475
rect 482 459 545 475
rect 516 475 545 493
rect 60 509 94 543
rect 216 509 250 543
rect 326 509 360 543
rect 482 509 516 543
rect 60 577 94 611
rect 216 577 250 611
rect 326 577 360 611
rect 482 577 516 611
rect 60 645 94 679
rect 216 645 250 679
rect 326 645 360 679
rect 482 645 516 679
rect 60 713 94 780
rect 216 713 250 729
rect 326 713 360 780
rect 482 713 516 729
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
string MASKHINTS_HVNTM -38 73 614 269
string MASKHINTS_NSDM 0 73 576 257
string MASKHINTS_PSDM 0 341 576 775
<< end >>
