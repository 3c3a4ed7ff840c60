# agave__aoi21_1 written by agave from cells/aoi21_1.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agave__aoi21_1
  CLASS CORE ;
  FOREIGN agave__aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.350000 ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.300 2.725 1.305 ;
        RECT 2.470 1.305 2.725 1.465 ;
        RECT 3.250 1.305 3.420 1.465 ;
        RECT 2.470 1.465 3.420 1.635 ;
        RECT 2.555 1.635 2.725 1.640 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.405000 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.300 1.765 1.305 ;
        RECT 0.865 1.305 1.035 1.465 ;
        RECT 1.595 1.305 1.815 1.465 ;
        RECT 4.075 1.305 4.245 1.950 ;
        RECT 0.865 1.465 1.815 1.635 ;
        RECT 1.595 1.635 1.815 1.640 ;
        RECT 1.645 1.640 1.815 1.950 ;
        RECT 1.645 1.950 2.690 2.120 ;
        RECT 3.200 1.950 4.245 2.120 ;
      LAYER mcon ;
        RECT 2.520 1.950 2.690 2.120 ;
        RECT 3.200 1.950 3.370 2.120 ;
      LAYER met1 ;
        RECT 2.460 1.920 2.750 1.965 ;
        RECT 3.140 1.920 3.430 1.965 ;
        RECT 2.460 1.965 3.430 2.105 ;
        RECT 2.460 2.105 2.750 2.150 ;
        RECT 3.140 2.105 3.430 2.150 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.470000 ;
    PORT
      LAYER li1 ;
        RECT 4.955 1.300 5.125 1.305 ;
        RECT 4.900 1.305 5.125 1.465 ;
        RECT 5.680 1.305 5.850 1.465 ;
        RECT 4.900 1.465 5.850 1.635 ;
        RECT 4.955 1.635 5.125 1.640 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 6.720 0.170 ;
        RECT 1.255 0.170 1.425 0.965 ;
        RECT 4.485 0.170 4.655 0.965 ;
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
        RECT 6.395 -0.085 6.565 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.720 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 6.720 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 6.910 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.475 2.580 0.645 3.900 ;
        RECT 2.055 2.580 2.225 3.900 ;
        RECT 3.660 2.580 3.830 3.900 ;
        RECT 0.000 3.900 6.720 4.240 ;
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
        RECT 6.395 3.985 6.565 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 6.720 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.633100 ;
    PORT
      LAYER li1 ;
        RECT 5.290 0.655 5.460 0.815 ;
        RECT 2.860 0.660 3.030 0.820 ;
        RECT 5.290 0.815 6.190 0.985 ;
        RECT 2.860 0.820 3.230 0.990 ;
        RECT 6.020 0.985 6.190 1.810 ;
        RECT 4.475 1.200 4.645 1.210 ;
        RECT 4.415 1.210 4.645 1.380 ;
        RECT 4.475 1.380 4.645 1.810 ;
        RECT 4.475 1.810 6.190 1.980 ;
        RECT 4.475 1.980 4.645 2.270 ;
        RECT 5.650 1.980 5.820 2.105 ;
        RECT 5.290 2.615 5.820 2.785 ;
        RECT 5.290 2.785 5.460 3.625 ;
      LAYER mcon ;
        RECT 3.060 0.820 3.230 0.990 ;
        RECT 4.415 1.210 4.585 1.380 ;
        RECT 5.650 1.935 5.820 2.105 ;
        RECT 5.650 2.615 5.820 2.785 ;
      LAYER met1 ;
        RECT 3.030 0.760 3.260 1.050 ;
        RECT 3.075 1.050 3.215 1.225 ;
        RECT 4.355 1.180 4.645 1.225 ;
        RECT 3.075 1.225 4.645 1.365 ;
        RECT 4.355 1.365 4.645 1.410 ;
        RECT 5.620 1.875 5.850 2.165 ;
        RECT 5.665 2.165 5.805 2.555 ;
        RECT 5.620 2.555 5.850 2.845 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 2.055 0.635 2.225 1.750 ;
        RECT 3.660 0.635 3.830 1.750 ;
        RECT 2.860 1.975 3.030 3.060 ;
        RECT 4.950 2.275 6.240 2.445 ;
        RECT 4.950 2.445 5.120 2.615 ;
        RECT 6.070 2.445 6.240 3.625 ;
        RECT 1.255 2.580 1.425 3.060 ;
        RECT 4.485 2.615 5.120 2.785 ;
        RECT 4.485 2.785 4.655 3.060 ;
        RECT 1.255 3.060 1.885 3.230 ;
        RECT 2.395 3.060 3.490 3.230 ;
        RECT 4.000 3.060 4.655 3.230 ;
        RECT 1.255 3.230 1.425 3.590 ;
        RECT 2.860 3.230 3.030 3.665 ;
        RECT 4.485 3.230 4.655 3.625 ;
      LAYER mcon ;
        RECT 2.055 1.580 2.225 1.750 ;
        RECT 3.660 1.580 3.830 1.750 ;
        RECT 1.715 3.060 1.885 3.230 ;
        RECT 2.395 3.060 2.565 3.230 ;
        RECT 3.320 3.060 3.490 3.230 ;
        RECT 4.000 3.060 4.170 3.230 ;
      LAYER met1 ;
        RECT 1.995 1.550 2.285 1.595 ;
        RECT 3.600 1.550 3.890 1.595 ;
        RECT 1.995 1.595 3.890 1.735 ;
        RECT 1.995 1.735 2.285 1.780 ;
        RECT 3.600 1.735 3.890 1.780 ;
        RECT 1.655 3.030 1.945 3.075 ;
        RECT 2.335 3.030 2.625 3.075 ;
        RECT 3.260 3.030 3.550 3.075 ;
        RECT 3.940 3.030 4.230 3.075 ;
        RECT 1.655 3.075 2.625 3.215 ;
        RECT 3.260 3.075 4.230 3.215 ;
        RECT 1.655 3.215 1.945 3.260 ;
        RECT 2.335 3.215 2.625 3.260 ;
        RECT 3.260 3.215 3.550 3.260 ;
        RECT 3.940 3.215 4.230 3.260 ;
  END
END agave__aoi21_1
END LIBRARY
