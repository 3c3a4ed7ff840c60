# agave__tiehilo_1 written by agave from cells/tiehilo_1.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agave__tiehilo_1
  CLASS CORE ;
  FOREIGN agave__tiehilo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.920 0.170 ;
        RECT 0.485 0.170 0.655 0.925 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 1.920 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 2.110 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.485 3.345 0.655 3.900 ;
        RECT 0.000 3.900 1.920 4.240 ;
      LAYER mcon ;
        RECT 0.155 3.985 0.325 4.155 ;
        RECT 0.635 3.985 0.805 4.155 ;
        RECT 1.115 3.985 1.285 4.155 ;
        RECT 1.595 3.985 1.765 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.920 4.310 ;
    END
  END VPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210000 ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 0.795 1.160 1.285 1.330 ;
        RECT 1.115 1.330 1.285 2.565 ;
        RECT 1.115 2.565 1.380 2.735 ;
        RECT 1.210 3.345 1.435 3.515 ;
        RECT 1.265 3.515 1.435 3.675 ;
      LAYER mcon ;
        RECT 1.210 2.565 1.380 2.735 ;
        RECT 1.210 3.345 1.380 3.515 ;
      LAYER met1 ;
        RECT 1.180 2.505 1.410 2.795 ;
        RECT 1.225 2.795 1.365 3.285 ;
        RECT 1.180 3.285 1.410 3.575 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.210000 ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 1.265 0.595 1.435 0.755 ;
        RECT 1.265 0.755 1.765 0.925 ;
        RECT 1.595 0.925 1.765 2.905 ;
        RECT 0.795 2.905 1.765 3.075 ;
    END
  END LO
END agave__tiehilo_1
END LIBRARY
