# agave__inv_1 written by agave from cells/inv_1.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agave__inv_1
  CLASS CORE ;
  FOREIGN agave__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.995000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.200 0.805 2.270 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.440 0.170 ;
        RECT 0.245 0.170 0.415 0.925 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 1.440 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 1.630 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.245 2.260 0.415 3.900 ;
        RECT 0.000 3.900 1.440 4.240 ;
      LAYER mcon ;
        RECT 0.155 3.985 0.325 4.155 ;
        RECT 0.635 3.985 0.805 4.155 ;
        RECT 1.115 3.985 1.285 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 1.440 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.527350 ;
    PORT
      LAYER li1 ;
        RECT 1.025 0.595 1.195 0.755 ;
        RECT 1.025 0.755 1.285 0.925 ;
        RECT 1.115 0.925 1.285 2.260 ;
        RECT 1.025 2.260 1.285 2.430 ;
        RECT 1.025 2.430 1.195 3.610 ;
    END
  END Y
END agave__inv_1
END LIBRARY
