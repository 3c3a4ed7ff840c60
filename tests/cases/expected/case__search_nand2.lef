# case__search_nand2 written by agave from tests/cases/search_nand2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case__search_nand2
  CLASS CORE ;
  FOREIGN case__search_nand2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.205000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.190 0.805 1.305 ;
        RECT 0.635 1.305 0.870 1.635 ;
        RECT 0.635 1.635 0.805 1.805 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.955000 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.200 1.765 1.305 ;
        RECT 1.525 1.305 1.765 1.635 ;
        RECT 1.595 1.635 1.765 2.270 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 2.400 0.170 ;
        RECT 0.310 0.170 0.480 1.020 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 2.400 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 2.590 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.310 1.975 0.480 3.900 ;
        RECT 1.915 2.565 2.085 3.900 ;
        RECT 0.000 3.900 2.400 4.240 ;
      LAYER mcon ;
        RECT 0.155 3.985 0.325 4.155 ;
        RECT 0.635 3.985 0.805 4.155 ;
        RECT 1.115 3.985 1.285 4.155 ;
        RECT 1.595 3.985 1.765 4.155 ;
        RECT 2.075 3.985 2.245 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 2.400 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.709150 ;
    PORT
      LAYER li1 ;
        RECT 1.915 0.690 2.085 0.850 ;
        RECT 1.115 0.850 2.085 1.020 ;
        RECT 1.115 1.020 1.285 2.565 ;
        RECT 1.110 2.565 1.285 2.735 ;
        RECT 1.110 2.735 1.280 3.575 ;
    END
  END Y
END case__search_nand2
END LIBRARY
