# agave__buf_2 written by agave from cells/buf_2.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agave__buf_2
  CLASS CORE ;
  FOREIGN agave__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.995000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.095 0.805 1.305 ;
        RECT 0.635 1.305 0.985 1.635 ;
        RECT 0.635 1.635 0.805 2.090 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 3.360 0.170 ;
        RECT 1.205 0.170 1.375 0.925 ;
        RECT 2.765 0.170 2.935 0.925 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
        RECT 3.035 -0.085 3.205 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 3.360 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 3.550 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.205 2.260 1.375 3.900 ;
        RECT 2.765 2.260 2.935 3.900 ;
        RECT 0.000 3.900 3.360 4.240 ;
      LAYER mcon ;
        RECT 0.155 3.985 0.325 4.155 ;
        RECT 0.635 3.985 0.805 4.155 ;
        RECT 1.115 3.985 1.285 4.155 ;
        RECT 1.595 3.985 1.765 4.155 ;
        RECT 2.075 3.985 2.245 4.155 ;
        RECT 2.555 3.985 2.725 4.155 ;
        RECT 3.035 3.985 3.205 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 3.360 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.557200 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.595 2.155 0.755 ;
        RECT 1.985 0.755 2.490 0.925 ;
        RECT 2.320 0.925 2.490 1.135 ;
        RECT 3.035 1.095 3.205 1.210 ;
        RECT 2.715 1.210 3.205 1.380 ;
        RECT 3.035 1.380 3.205 1.920 ;
        RECT 1.985 1.920 3.205 2.090 ;
        RECT 1.985 2.090 2.155 3.610 ;
      LAYER mcon ;
        RECT 2.320 0.965 2.490 1.135 ;
        RECT 2.715 1.210 2.885 1.380 ;
      LAYER met1 ;
        RECT 2.290 0.905 2.520 1.180 ;
        RECT 2.290 1.180 2.945 1.195 ;
        RECT 2.335 1.195 2.945 1.365 ;
        RECT 2.655 1.365 2.945 1.410 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.425 0.595 0.595 0.755 ;
        RECT 0.295 0.755 0.595 0.925 ;
        RECT 0.295 0.925 0.465 2.260 ;
        RECT 1.155 1.210 1.765 1.380 ;
        RECT 2.375 1.305 2.545 1.465 ;
        RECT 1.595 1.380 1.765 1.465 ;
        RECT 1.595 1.465 2.545 1.635 ;
        RECT 0.295 2.260 0.595 2.430 ;
        RECT 0.425 2.430 0.595 3.610 ;
      LAYER mcon ;
        RECT 0.295 1.210 0.465 1.380 ;
        RECT 1.155 1.210 1.325 1.380 ;
      LAYER met1 ;
        RECT 0.235 1.180 0.525 1.225 ;
        RECT 1.095 1.180 1.385 1.225 ;
        RECT 0.235 1.225 1.385 1.365 ;
        RECT 0.235 1.365 0.525 1.410 ;
        RECT 1.095 1.365 1.385 1.410 ;
  END
END agave__buf_2
END LIBRARY
