# agave__inv_2 written by agave from cells/inv_2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agave__inv_2
  CLASS CORE ;
  FOREIGN agave__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.200 0.805 1.210 ;
        RECT 0.635 1.210 0.945 1.380 ;
        RECT 1.505 1.210 1.675 1.635 ;
        RECT 0.635 1.380 0.895 1.635 ;
        RECT 0.635 1.635 0.805 1.900 ;
      LAYER mcon ;
        RECT 0.775 1.210 0.945 1.380 ;
        RECT 1.505 1.210 1.675 1.380 ;
      LAYER met1 ;
        RECT 0.715 1.180 1.005 1.225 ;
        RECT 1.445 1.180 1.735 1.225 ;
        RECT 0.715 1.225 1.735 1.365 ;
        RECT 0.715 1.365 1.005 1.410 ;
        RECT 1.445 1.365 1.735 1.410 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 2.400 0.170 ;
        RECT 0.335 0.170 0.505 0.925 ;
        RECT 1.895 0.170 2.065 0.925 ;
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
        RECT 0.335 2.260 0.505 3.900 ;
        RECT 1.895 2.260 2.065 3.900 ;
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
    ANTENNADIFFAREA 0.557200 ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.595 1.285 3.610 ;
    END
  END Y
END agave__inv_2
END LIBRARY
