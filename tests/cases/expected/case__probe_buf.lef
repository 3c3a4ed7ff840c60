# case__probe_buf written by agave from tests/cases/probe_buf.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case__probe_buf
  CLASS CORE ;
  FOREIGN case__probe_buf ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.025000 ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.200 0.805 1.305 ;
        RECT 0.635 1.305 0.860 1.635 ;
        RECT 0.635 1.635 0.805 1.900 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 2.880 0.170 ;
        RECT 0.300 0.170 0.470 0.990 ;
        RECT 1.630 0.170 1.800 0.990 ;
      LAYER mcon ;
        RECT 0.155 -0.085 0.325 0.085 ;
        RECT 0.635 -0.085 0.805 0.085 ;
        RECT 1.115 -0.085 1.285 0.085 ;
        RECT 1.595 -0.085 1.765 0.085 ;
        RECT 2.075 -0.085 2.245 0.085 ;
        RECT 2.555 -0.085 2.725 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 2.880 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 3.070 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.300 2.295 0.470 3.900 ;
        RECT 1.630 2.295 1.800 3.900 ;
        RECT 0.000 3.900 2.880 4.240 ;
      LAYER mcon ;
        RECT 0.155 3.985 0.325 4.155 ;
        RECT 0.635 3.985 0.805 4.155 ;
        RECT 1.115 3.985 1.285 4.155 ;
        RECT 1.595 3.985 1.765 4.155 ;
        RECT 2.075 3.985 2.245 4.155 ;
        RECT 2.555 3.985 2.725 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 2.880 4.310 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.543250 ;
    PORT
      LAYER li1 ;
        RECT 2.410 0.660 2.580 0.820 ;
        RECT 2.410 0.820 2.725 0.990 ;
        RECT 2.555 0.990 2.725 2.295 ;
        RECT 2.410 2.295 2.725 2.465 ;
        RECT 2.410 2.465 2.580 3.645 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 1.080 0.660 1.250 1.465 ;
        RECT 2.020 1.305 2.190 1.465 ;
        RECT 1.080 1.465 2.190 1.635 ;
        RECT 1.080 1.635 1.250 3.645 ;
  END
END case__probe_buf
END LIBRARY
