magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 318 518 894
<< pwell >>
rect 0 73 480 269
<< mvnmos >>
rect 107 110 207 232
rect 272 110 372 232
<< mvpmos >>
rect 107 386 207 746
rect 272 486 372 746
<< mvndiff >>
rect 54 110 107 154
rect 207 110 272 232
rect 372 110 425 154
rect 54 154 62 188
rect 96 154 107 188
rect 372 154 383 188
rect 417 154 425 188
rect 54 188 107 232
rect 372 188 425 232
<< mvpdiff >>
rect 54 386 107 411
rect 207 386 257 486
rect 54 411 62 445
rect 96 411 107 445
rect 54 445 107 479
rect 54 479 62 513
rect 96 479 107 513
rect 207 486 272 529
rect 372 486 425 529
rect 54 513 107 547
rect 207 529 222 563
rect 256 529 272 563
rect 372 529 383 563
rect 417 529 425 563
rect 54 547 62 581
rect 96 547 107 581
rect 207 563 272 597
rect 372 563 425 597
rect 54 581 107 615
rect 207 597 222 631
rect 256 597 272 631
rect 372 597 383 631
rect 417 597 425 631
rect 54 615 62 649
rect 96 615 107 649
rect 207 631 272 665
rect 372 631 425 665
rect 54 649 107 683
rect 207 665 222 699
rect 256 665 272 699
rect 372 665 383 699
rect 417 665 425 699
rect 54 683 62 717
rect 96 683 107 717
rect 207 699 272 746
rect 372 699 425 746
rect 54 717 107 746
<< mvndiffc >>
rect 62 154 96 188
rect 383 154 417 188
<< mvpdiffc >>
rect 62 411 96 445
rect 62 479 96 513
rect 222 529 256 563
rect 383 529 417 563
rect 62 547 96 581
rect 222 597 256 631
rect 383 597 417 631
rect 62 615 96 649
rect 222 665 256 699
rect 383 665 417 699
rect 62 683 96 717
<< poly >>
rect 107 84 207 110
rect 272 84 372 110
rect 107 232 207 277
rect 272 232 372 277
rect 107 277 140 311
rect 174 277 207 311
rect 272 277 305 311
rect 339 277 372 311
rect 107 311 207 386
rect 272 311 372 486
rect 107 746 207 772
rect 272 746 372 772
<< polycont >>
rect 140 277 174 311
rect 305 277 339 311
<< locali >>
rect 0 -34 480 -17
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 480 17
rect 0 17 480 34
rect 62 34 96 154
rect 383 138 417 154
rect 223 170 383 188
rect 62 188 96 204
rect 223 188 417 204
rect 223 204 257 513
rect 127 238 161 261
rect 319 240 353 261
rect 127 261 174 277
rect 305 261 353 277
rect 127 277 140 311
rect 339 277 353 311
rect 127 311 174 327
rect 305 311 353 327
rect 127 327 161 361
rect 319 327 353 454
rect 62 395 96 411
rect 62 445 96 479
rect 62 513 96 547
rect 222 513 257 529
rect 383 513 417 529
rect 256 529 257 547
rect 222 563 256 597
rect 383 563 417 597
rect 62 581 96 615
rect 222 631 256 665
rect 383 631 417 665
rect 62 649 96 683
rect 222 699 256 715
rect 383 699 417 780
rect 62 717 96 780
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
port 3 nsew ground bidirectional abutment
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel pwell s 31 154 65 188 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali s 127 238 161 361 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 319 240 353 454 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 223 240 257 454 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 480 814
string LEFclass CORE
string LEFsite agave_site
string LEFsymmetry X Y
string MASKHINTS_HVI -38 -80 518 894
string MASKHINTS_HVNTM -38 73 518 269
string MASKHINTS_NSDM 0 73 480 257
string MASKHINTS_PSDM 0 341 480 775
<< end >>
