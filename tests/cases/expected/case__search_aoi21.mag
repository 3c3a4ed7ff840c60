magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -38 318 1286 894
<< pwell >>
rect 0 73 1248 269
<< mvnmos >>
rect 170 110 270 210
rect 335 110 435 220
rect 491 110 591 220
rect 656 110 756 210
rect 821 110 921 218
<< mvpmos >>
rect 170 384 270 746
rect 656 384 756 746
rect 335 386 435 746
rect 491 386 591 746
rect 821 506 921 746
rect 977 506 1077 746
<< mvndiff >>
rect 117 110 170 143
rect 270 110 335 143
rect 435 110 491 148
rect 591 110 656 143
rect 756 110 821 143
rect 921 110 974 147
rect 117 143 125 177
rect 159 143 170 177
rect 270 143 285 177
rect 319 143 335 177
rect 591 143 606 177
rect 640 143 656 177
rect 756 143 771 177
rect 805 143 821 177
rect 921 147 932 181
rect 966 147 974 181
rect 435 148 446 182
rect 480 148 491 182
rect 117 177 170 210
rect 270 177 335 210
rect 591 177 656 210
rect 756 177 821 210
rect 921 181 974 218
rect 435 182 491 220
rect 285 210 335 220
rect 591 210 641 220
rect 771 210 821 218
<< mvpdiff >>
rect 117 384 170 410
rect 270 384 320 386
rect 606 384 656 386
rect 756 384 806 506
rect 270 386 335 411
rect 435 386 491 411
rect 591 386 656 411
rect 117 410 125 444
rect 159 410 170 444
rect 270 411 285 445
rect 319 411 335 445
rect 435 411 446 445
rect 480 411 491 445
rect 591 411 606 445
rect 640 411 656 445
rect 117 444 170 478
rect 270 445 335 479
rect 435 445 491 479
rect 591 445 656 479
rect 117 478 125 512
rect 159 478 170 512
rect 270 479 285 513
rect 319 479 335 513
rect 435 479 446 513
rect 480 479 491 513
rect 591 479 606 513
rect 640 479 656 513
rect 756 506 821 539
rect 921 506 977 539
rect 1077 506 1130 539
rect 117 512 170 546
rect 270 513 335 547
rect 435 513 491 547
rect 591 513 656 547
rect 756 539 771 573
rect 805 539 821 573
rect 921 539 932 573
rect 966 539 977 573
rect 1077 539 1088 573
rect 1122 539 1130 573
rect 117 546 125 580
rect 159 546 170 580
rect 270 547 285 581
rect 319 547 335 581
rect 435 547 446 581
rect 480 547 491 581
rect 591 547 606 581
rect 640 547 656 581
rect 756 573 821 607
rect 921 573 977 607
rect 1077 573 1130 607
rect 117 580 170 614
rect 270 581 335 615
rect 435 581 491 615
rect 591 581 656 615
rect 756 607 771 641
rect 805 607 821 641
rect 921 607 932 641
rect 966 607 977 641
rect 1077 607 1088 641
rect 1122 607 1130 641
rect 117 614 125 648
rect 159 614 170 648
rect 270 615 285 649
rect 319 615 335 649
rect 435 615 446 649
rect 480 615 491 649
rect 591 615 606 649
rect 640 615 656 649
rect 756 641 821 675
rect 921 641 977 675
rect 1077 641 1130 675
rect 117 648 170 682
rect 270 649 335 683
rect 435 649 491 683
rect 591 649 656 683
rect 756 675 771 709
rect 805 675 821 709
rect 921 675 932 709
rect 966 675 977 709
rect 1077 675 1088 709
rect 1122 675 1130 709
rect 117 682 125 716
rect 159 682 170 716
rect 270 683 285 717
rect 319 683 335 717
rect 435 683 446 717
rect 480 683 491 717
rect 591 683 606 717
rect 640 683 656 717
rect 756 709 821 746
rect 921 709 977 746
rect 1077 709 1130 746
rect 117 716 170 746
rect 270 717 335 746
rect 435 717 491 746
rect 591 717 656 746
<< mvndiffc >>
rect 125 143 159 177
rect 285 143 319 177
rect 606 143 640 177
rect 771 143 805 177
rect 932 147 966 181
rect 446 148 480 182
<< mvpdiffc >>
rect 125 410 159 444
rect 285 411 319 445
rect 446 411 480 445
rect 606 411 640 445
rect 125 478 159 512
rect 285 479 319 513
rect 446 479 480 513
rect 606 479 640 513
rect 771 539 805 573
rect 932 539 966 573
rect 1088 539 1122 573
rect 125 546 159 580
rect 285 547 319 581
rect 446 547 480 581
rect 606 547 640 581
rect 771 607 805 641
rect 932 607 966 641
rect 1088 607 1122 641
rect 125 614 159 648
rect 285 615 319 649
rect 446 615 480 649
rect 606 615 640 649
rect 771 675 805 709
rect 932 675 966 709
rect 1088 675 1122 709
rect 125 682 159 716
rect 285 683 319 717
rect 446 683 480 717
rect 606 683 640 717
<< poly >>
rect 170 84 270 110
rect 335 84 435 110
rect 491 84 591 110
rect 656 84 756 110
rect 821 84 921 110
rect 170 210 270 277
rect 656 210 756 277
rect 821 218 921 277
rect 335 220 435 277
rect 491 220 591 277
rect 977 267 1077 277
rect 170 277 203 311
rect 237 277 270 311
rect 335 277 368 311
rect 402 277 435 311
rect 491 277 524 311
rect 558 277 591 311
rect 656 277 689 311
rect 723 277 756 311
rect 821 277 854 311
rect 888 277 921 311
rect 977 277 1010 311
rect 1044 277 1077 311
rect 170 311 270 384
rect 335 311 435 386
rect 491 311 591 386
rect 656 311 756 384
rect 821 311 921 506
rect 977 311 1077 506
rect 170 746 270 772
rect 335 746 435 772
rect 491 746 591 772
rect 656 746 756 772
rect 821 746 921 772
rect 977 746 1077 772
<< polycont >>
rect 203 277 237 311
rect 368 277 402 311
rect 524 277 558 311
rect 689 277 723 311
rect 854 277 888 311
rect 1010 277 1044 311
<< locali >>
rect 0 -34 1248 -17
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
rect 1121 -17 1183 17
rect 1217 -17 1248 17
rect 0 17 1248 34
rect 125 34 159 143
rect 771 34 805 143
rect 446 88 538 122
rect 446 122 480 148
rect 285 127 319 143
rect 606 127 640 143
rect 932 131 966 147
rect 319 159 381 168
rect 514 159 606 168
rect 966 163 1112 181
rect 319 168 347 177
rect 548 168 606 177
rect 873 168 932 181
rect 125 177 159 193
rect 285 177 347 193
rect 548 177 640 193
rect 771 177 805 193
rect 873 181 1112 197
rect 446 182 480 198
rect 873 197 966 202
rect 1078 197 1112 455
rect 223 232 257 261
rect 415 232 449 261
rect 607 232 612 266
rect 895 240 929 261
rect 203 261 257 277
rect 368 261 449 277
rect 524 261 558 277
rect 689 261 723 277
rect 854 261 929 277
rect 1010 261 1044 277
rect 607 266 641 360
rect 237 277 257 311
rect 402 277 449 293
rect 888 277 929 293
rect 402 293 524 311
rect 888 293 1010 311
rect 203 311 257 327
rect 368 311 558 327
rect 689 311 723 390
rect 854 311 1044 327
rect 217 327 257 360
rect 415 327 449 360
rect 895 327 929 454
rect 217 360 251 390
rect 125 394 159 410
rect 285 395 319 411
rect 446 395 480 411
rect 606 395 640 411
rect 125 444 159 478
rect 285 445 319 479
rect 446 445 480 479
rect 606 445 640 479
rect 963 455 1112 489
rect 963 489 997 523
rect 125 512 159 546
rect 285 513 319 547
rect 446 513 480 547
rect 606 513 640 547
rect 771 523 805 539
rect 932 523 997 539
rect 1088 523 1122 539
rect 966 539 997 557
rect 771 573 805 607
rect 932 573 966 607
rect 1088 573 1122 607
rect 125 580 159 614
rect 285 581 319 615
rect 446 581 480 615
rect 606 581 640 615
rect 771 641 805 675
rect 932 641 966 675
rect 1088 641 1122 675
rect 125 648 159 682
rect 285 649 319 683
rect 446 649 480 683
rect 606 649 640 683
rect 159 686 217 716
rect 387 686 446 717
rect 480 686 538 717
rect 708 686 771 709
rect 805 686 864 709
rect 1034 686 1088 709
rect 708 709 864 720
rect 932 709 966 725
rect 1034 709 1122 720
rect 125 716 217 720
rect 285 717 319 780
rect 387 717 538 720
rect 606 717 640 780
rect 125 720 159 732
rect 446 720 480 733
rect 771 720 805 725
rect 1088 720 1122 725
rect 0 780 1248 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1248 831
rect 0 831 1248 848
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
rect 1183 -17 1217 17
rect 538 88 572 122
rect 347 168 381 202
rect 514 168 548 202
rect 839 168 873 202
rect 612 232 646 266
rect 217 390 251 424
rect 689 390 723 424
rect 217 686 251 720
rect 353 686 387 720
rect 538 686 572 720
rect 674 686 708 720
rect 864 686 898 720
rect 1000 686 1034 720
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 1183 797 1217 831
<< metal1 >>
rect 0 -48 1248 -17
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
rect 1121 -17 1183 17
rect 1217 -17 1248 17
rect 0 17 1248 48
rect 532 76 578 88
rect 532 88 538 122
rect 572 88 578 97
rect 572 97 643 122
rect 532 122 643 125
rect 532 125 578 134
rect 615 125 643 171
rect 335 162 393 168
rect 502 162 560 168
rect 827 162 885 168
rect 335 168 347 202
rect 381 168 393 171
rect 502 168 514 171
rect 548 168 560 202
rect 827 168 839 171
rect 873 168 885 202
rect 381 171 514 199
rect 615 171 839 199
rect 381 199 393 202
rect 502 199 514 202
rect 615 199 652 220
rect 827 199 839 202
rect 335 202 393 208
rect 502 202 560 208
rect 827 202 885 208
rect 606 220 652 232
rect 606 232 612 266
rect 646 232 652 266
rect 606 266 652 278
rect 205 384 263 390
rect 677 384 735 390
rect 205 390 217 424
rect 251 390 263 393
rect 677 390 689 393
rect 723 390 735 424
rect 251 393 689 421
rect 251 421 263 424
rect 677 421 689 424
rect 205 424 263 430
rect 677 424 735 430
rect 205 680 263 686
rect 341 680 399 686
rect 526 680 584 686
rect 662 680 720 686
rect 852 680 910 686
rect 988 680 1046 686
rect 205 686 217 720
rect 251 686 263 689
rect 341 686 353 689
rect 387 686 399 720
rect 526 686 538 720
rect 572 686 584 689
rect 662 686 674 689
rect 708 686 720 720
rect 852 686 864 720
rect 898 686 910 689
rect 988 686 1000 689
rect 1034 686 1046 720
rect 251 689 353 717
rect 572 689 674 717
rect 898 689 1000 717
rect 251 717 263 720
rect 341 717 353 720
rect 572 717 584 720
rect 662 717 674 720
rect 898 717 910 720
rect 988 717 1000 720
rect 205 720 263 726
rect 341 720 399 726
rect 526 720 584 726
rect 662 720 720 726
rect 852 720 910 726
rect 988 720 1046 726
rect 0 766 1248 797
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1248 831
rect 0 831 1248 862
<< labels >>
flabel metal1 s 31 -17 65 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel metal1 s 31 797 65 831 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel pwell s 31 154 65 188 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 31 797 65 831 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel locali s 415 232 449 360 0 FreeSans 200 0 0 0 A1
port 1 nsew signal input
flabel locali s 223 232 257 360 0 FreeSans 200 0 0 0 A2
port 2 nsew signal input
flabel locali s 895 240 929 454 0 FreeSans 200 0 0 0 B1
port 3 nsew signal input
flabel locali s 607 232 641 360 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1248 814
string LEFclass CORE
string LEFsite agave_site
string LEFsymmetry X Y
string MASKHINTS_HVI -38 -80 1286 894
string MASKHINTS_HVNTM -38 73 1286 269
string MASKHINTS_NSDM 0 73 1248 257
string MASKHINTS_PSDM 0 341 1248 775
<< end >>
