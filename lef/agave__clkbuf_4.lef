# agave__clkbuf_4 written by agave from cells/clkbuf_4.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agave__clkbuf_4
  CLASS CORE ;
  FOREIGN agave__clkbuf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.995000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.300 0.325 1.465 ;
        RECT 0.755 1.305 0.925 1.465 ;
        RECT 0.155 1.465 0.925 1.635 ;
        RECT 0.155 1.635 0.325 1.640 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 4.800 0.170 ;
        RECT 1.145 0.170 1.315 0.925 ;
        RECT 2.705 0.170 2.875 0.925 ;
        RECT 4.265 0.170 4.435 0.925 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
        RECT 3.035 -0.085 3.205 0.085 ;
        RECT 3.515 -0.085 3.685 0.085 ;
        RECT 3.995 -0.085 4.165 0.085 ;
        RECT 4.475 -0.085 4.645 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 4.800 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 4.990 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.145 2.260 1.315 3.900 ;
        RECT 2.705 2.260 2.875 3.900 ;
        RECT 4.265 2.260 4.435 3.900 ;
        RECT 0.000 3.900 4.800 4.240 ;
      LAYER mcon ;
        RECT 0.155 3.985 0.325 4.155 ;
        RECT 0.635 3.985 0.805 4.155 ;
        RECT 1.115 3.985 1.285 4.155 ;
        RECT 1.595 3.985 1.765 4.155 ;
        RECT 2.075 3.985 2.245 4.155 ;
        RECT 2.555 3.985 2.725 4.155 ;
        RECT 3.035 3.985 3.205 4.155 ;
        RECT 3.515 3.985 3.685 4.155 ;
        RECT 3.995 3.985 4.165 4.155 ;
        RECT 4.475 3.985 4.645 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 4.800 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.114400 ;
    PORT
      LAYER li1 ;
        RECT 1.925 0.595 2.095 0.755 ;
        RECT 3.485 0.595 3.655 0.755 ;
        RECT 1.925 0.755 2.135 0.925 ;
        RECT 3.485 0.755 3.685 0.925 ;
        RECT 1.965 0.925 2.135 1.010 ;
        RECT 3.515 0.925 3.685 1.805 ;
        RECT 1.925 1.805 3.685 1.975 ;
        RECT 1.925 1.975 2.095 3.610 ;
        RECT 3.515 1.975 3.685 2.260 ;
        RECT 3.485 2.260 3.685 2.430 ;
        RECT 3.485 2.430 3.655 3.610 ;
      LAYER mcon ;
        RECT 1.965 0.840 2.135 1.010 ;
        RECT 1.950 1.805 2.120 1.975 ;
      LAYER met1 ;
        RECT 1.905 0.810 2.195 1.040 ;
        RECT 1.965 1.040 2.105 1.745 ;
        RECT 1.920 1.745 2.150 2.035 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.365 0.595 0.535 0.840 ;
        RECT 0.365 0.840 0.975 1.010 ;
        RECT 1.535 0.840 1.705 1.465 ;
        RECT 3.095 0.840 3.265 1.465 ;
        RECT 3.875 0.840 4.045 1.635 ;
        RECT 2.315 1.305 2.485 1.465 ;
        RECT 1.535 1.465 3.265 1.635 ;
        RECT 1.535 1.635 1.705 1.810 ;
        RECT 0.365 1.810 1.705 1.980 ;
        RECT 0.365 1.980 0.535 3.610 ;
      LAYER mcon ;
        RECT 0.805 0.840 0.975 1.010 ;
        RECT 1.535 0.840 1.705 1.010 ;
        RECT 3.095 0.840 3.265 1.010 ;
        RECT 3.875 0.840 4.045 1.010 ;
      LAYER met1 ;
        RECT 0.745 0.810 1.035 0.855 ;
        RECT 1.475 0.810 1.765 0.855 ;
        RECT 3.035 0.810 3.325 0.855 ;
        RECT 3.815 0.810 4.105 0.855 ;
        RECT 0.745 0.855 1.765 0.995 ;
        RECT 3.035 0.855 4.105 0.995 ;
        RECT 0.745 0.995 1.035 1.040 ;
        RECT 1.475 0.995 1.765 1.040 ;
        RECT 3.035 0.995 3.325 1.040 ;
        RECT 3.815 0.995 4.105 1.040 ;
  END
END agave__clkbuf_4
END LIBRARY
