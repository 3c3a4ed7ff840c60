# case__search_aoi21 written by agave from tests/cases/search_aoi21.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case__search_aoi21
  CLASS CORE ;
  FOREIGN case__search_aoi21 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.350000 ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.160 2.245 1.305 ;
        RECT 1.840 1.305 2.245 1.465 ;
        RECT 2.620 1.305 2.790 1.465 ;
        RECT 1.840 1.465 2.790 1.635 ;
        RECT 2.075 1.635 2.245 1.800 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.310000 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.160 1.285 1.305 ;
        RECT 1.015 1.305 1.285 1.635 ;
        RECT 3.445 1.305 3.615 2.120 ;
        RECT 1.085 1.635 1.285 1.800 ;
        RECT 1.085 1.800 1.255 2.120 ;
      LAYER mcon ;
        RECT 1.085 1.950 1.255 2.120 ;
        RECT 3.445 1.950 3.615 2.120 ;
      LAYER met1 ;
        RECT 1.025 1.920 1.315 1.965 ;
        RECT 3.385 1.920 3.675 1.965 ;
        RECT 1.025 1.965 3.675 2.105 ;
        RECT 1.025 2.105 1.315 2.150 ;
        RECT 3.385 2.105 3.675 2.150 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.470000 ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.200 4.645 1.305 ;
        RECT 4.270 1.305 4.645 1.465 ;
        RECT 5.050 1.305 5.220 1.465 ;
        RECT 4.270 1.465 5.220 1.635 ;
        RECT 4.475 1.635 4.645 2.270 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 6.240 0.170 ;
        RECT 0.625 0.170 0.795 0.965 ;
        RECT 3.855 0.170 4.025 0.965 ;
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
        RECT 4.955 -0.085 5.125 0.085 ;
        RECT 5.435 -0.085 5.605 0.085 ;
        RECT 5.915 -0.085 6.085 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 6.240 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 6.430 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.425 1.975 1.595 3.900 ;
        RECT 3.030 1.975 3.200 3.900 ;
        RECT 0.000 3.900 6.240 4.240 ;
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
        RECT 4.955 3.985 5.125 4.155 ;
        RECT 5.435 3.985 5.605 4.155 ;
        RECT 5.915 3.985 6.085 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 6.240 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.633100 ;
    PORT
      LAYER li1 ;
        RECT 2.230 0.440 2.860 0.610 ;
        RECT 2.230 0.610 2.400 0.990 ;
        RECT 4.660 0.655 4.830 0.815 ;
        RECT 4.660 0.815 5.560 0.840 ;
        RECT 4.195 0.840 5.560 0.985 ;
        RECT 4.195 0.985 4.830 1.010 ;
        RECT 5.390 0.985 5.560 2.275 ;
        RECT 3.035 1.160 3.230 1.330 ;
        RECT 3.035 1.330 3.205 1.800 ;
        RECT 4.815 2.275 5.560 2.445 ;
        RECT 4.815 2.445 4.985 2.615 ;
        RECT 4.660 2.615 4.985 2.785 ;
        RECT 4.660 2.785 4.830 3.625 ;
      LAYER mcon ;
        RECT 2.690 0.440 2.860 0.610 ;
        RECT 4.195 0.840 4.365 1.010 ;
        RECT 3.060 1.160 3.230 1.330 ;
      LAYER met1 ;
        RECT 2.660 0.380 2.890 0.485 ;
        RECT 2.660 0.485 3.215 0.625 ;
        RECT 2.660 0.625 2.890 0.670 ;
        RECT 3.075 0.625 3.215 0.855 ;
        RECT 4.135 0.810 4.425 0.855 ;
        RECT 3.075 0.855 4.425 0.995 ;
        RECT 3.075 0.995 3.260 1.100 ;
        RECT 4.135 0.995 4.425 1.040 ;
        RECT 3.030 1.100 3.260 1.390 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 1.425 0.635 1.595 0.795 ;
        RECT 3.030 0.635 3.200 0.795 ;
        RECT 1.425 0.795 1.905 0.965 ;
        RECT 2.570 0.795 3.200 0.965 ;
        RECT 1.735 0.965 1.905 1.010 ;
        RECT 2.570 0.965 2.740 1.010 ;
        RECT 0.625 1.970 0.795 3.430 ;
        RECT 2.230 1.975 2.400 3.430 ;
        RECT 3.855 2.615 4.025 3.430 ;
        RECT 5.440 2.615 5.610 3.430 ;
        RECT 0.625 3.430 1.255 3.600 ;
        RECT 1.765 3.430 2.860 3.600 ;
        RECT 3.370 3.430 4.490 3.600 ;
        RECT 5.000 3.430 5.610 3.600 ;
        RECT 0.625 3.600 0.795 3.660 ;
        RECT 2.230 3.600 2.400 3.665 ;
        RECT 3.855 3.600 4.025 3.625 ;
        RECT 5.440 3.600 5.610 3.625 ;
      LAYER mcon ;
        RECT 1.735 0.840 1.905 1.010 ;
        RECT 2.570 0.840 2.740 1.010 ;
        RECT 1.085 3.430 1.255 3.600 ;
        RECT 1.765 3.430 1.935 3.600 ;
        RECT 2.690 3.430 2.860 3.600 ;
        RECT 3.370 3.430 3.540 3.600 ;
        RECT 4.320 3.430 4.490 3.600 ;
        RECT 5.000 3.430 5.170 3.600 ;
      LAYER met1 ;
        RECT 1.675 0.810 1.965 0.855 ;
        RECT 2.510 0.810 2.800 0.855 ;
        RECT 1.675 0.855 2.800 0.995 ;
        RECT 1.675 0.995 1.965 1.040 ;
        RECT 2.510 0.995 2.800 1.040 ;
        RECT 1.025 3.400 1.315 3.445 ;
        RECT 1.705 3.400 1.995 3.445 ;
        RECT 2.630 3.400 2.920 3.445 ;
        RECT 3.310 3.400 3.600 3.445 ;
        RECT 4.260 3.400 4.550 3.445 ;
        RECT 4.940 3.400 5.230 3.445 ;
        RECT 1.025 3.445 1.995 3.585 ;
        RECT 2.630 3.445 3.600 3.585 ;
        RECT 4.260 3.445 5.230 3.585 ;
        RECT 1.025 3.585 1.315 3.630 ;
        RECT 1.705 3.585 1.995 3.630 ;
        RECT 2.630 3.585 2.920 3.630 ;
        RECT 3.310 3.585 3.600 3.630 ;
        RECT 4.260 3.585 4.550 3.630 ;
        RECT 4.940 3.585 5.230 3.630 ;
  END
END case__search_aoi21
END LIBRARY
