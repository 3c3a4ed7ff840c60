magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 300 518 894
<< pwell >>
rect 0 73 480 269
<< mvnmos >>
rect 112 110 212 220
rect 268 110 368 220
<< mvpmos >>
rect 112 446 212 746
rect 268 446 368 746
<< mvndiff >>
rect 59 110 112 148
rect 212 110 268 148
rect 368 110 421 148
rect 59 148 67 182
rect 101 148 112 182
rect 212 148 223 182
rect 257 148 268 182
rect 368 148 379 182
rect 413 148 421 182
rect 59 182 112 220
rect 212 182 268 220
rect 368 182 421 220
<< mvpdiff >>
rect 59 446 112 477
rect 212 446 268 477
rect 368 446 421 477
rect 59 477 67 511
rect 101 477 112 511
rect 212 477 223 511
rect 257 477 268 511
rect 368 477 379 511
rect 413 477 421 511
rect 59 511 112 545
rect 212 511 268 545
rect 368 511 421 545
rect 59 545 67 579
rect 101 545 112 579
rect 212 545 223 579
rect 257 545 268 579
rect 368 545 379 579
rect 413 545 421 579
rect 59 579 112 613
rect 212 579 268 613
rect 368 579 421 613
rect 59 613 67 647
rect 101 613 112 647
rect 212 613 223 647
rect 257 613 268 647
rect 368 613 379 647
rect 413 613 421 647
rect 59 647 112 681
rect 212 647 268 681
rect 368 647 421 681
rect 59 681 67 715
rect 101 681 112 715
rect 212 681 223 715
rect 257 681 268 715
rect 368 681 379 715
rect 413 681 421 715
rect 59 715 112 746
rect 212 715 268 746
rect 368 715 421 746
<< mvndiffc >>
rect 67 148 101 182
rect 223 148 257 182
rect 379 148 413 182
<< mvpdiffc >>
rect 67 477 101 511
rect 223 477 257 511
rect 379 477 413 511
rect 67 545 101 579
rect 223 545 257 579
rect 379 545 413 579
rect 67 613 101 647
rect 223 613 257 647
rect 379 613 413 647
rect 67 681 101 715
rect 223 681 257 715
rect 379 681 413 715
<< poly >>
rect 112 84 212 110
rect 268 84 368 110
rect 112 220 212 277
rect 268 220 368 277
rect 112 277 145 311
rect 179 277 212 311
rect 268 277 301 311
rect 335 277 368 311
rect 112 311 212 446
rect 268 311 368 446
rect 112 746 212 772
rect 268 746 368 772
<< polycont >>
rect 145 277 179 311
rect 301 277 335 311
<< locali >>
rect 0 -34 480 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 17 480 34
rect 67 34 101 148
rect 379 34 413 148
rect 223 132 257 148
rect 67 182 101 198
rect 223 182 257 477
rect 379 182 413 198
rect 127 240 161 242
rect 161 261 179 276
rect 325 261 335 276
rect 127 276 179 277
rect 291 276 335 277
rect 127 277 145 311
rect 291 277 301 295
rect 127 311 179 327
rect 301 311 335 327
rect 127 327 161 380
rect 67 461 101 477
rect 379 461 413 477
rect 67 511 101 545
rect 223 511 257 545
rect 379 511 413 545
rect 67 579 101 613
rect 223 579 257 613
rect 379 579 413 613
rect 67 647 101 681
rect 223 647 257 681
rect 379 647 413 681
rect 67 715 101 780
rect 223 715 257 731
rect 379 715 413 780
rect 0 780 480 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 831 480 848
<< viali >>
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 127 242 161 276
rect 291 242 325 276
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
<< metal1 >>
rect 0 -48 480 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 17 480 48
rect 115 236 173 242
rect 279 236 337 242
rect 115 242 127 276
rect 161 242 173 245
rect 279 242 291 245
rect 325 242 337 276
rect 161 245 291 273
rect 161 273 173 276
rect 279 273 291 276
rect 115 276 173 282
rect 279 276 337 282
rect 0 766 480 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 480 831
rect 0 831 480 862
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
flabel locali s 223 240 257 454 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite agave_site
string LEFsymmetry X Y
string MASKHINTS_HVI -38 -80 518 894
string MASKHINTS_HVNTM 0 73 480 269
string MASKHINTS_NSDM 0 73 480 257
string MASKHINTS_PSDM 0 341 480 775
<< end >>
