# agave__dfxtp_1 written by agave from cells/dfxtp_1.toml
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO agave__dfxtp_1
  CLASS CORE ;
  FOREIGN agave__dfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE agave_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.710000 ;
    PORT
      LAYER li1 ;
        RECT 10.715 1.200 10.885 1.305 ;
        RECT 10.715 1.305 11.115 1.635 ;
        RECT 10.715 1.635 10.885 2.270 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.222600 ;
    PORT
      LAYER li1 ;
        RECT 9.225 0.595 9.395 0.755 ;
        RECT 9.225 0.755 9.445 0.925 ;
        RECT 9.275 0.925 9.445 2.565 ;
        RECT 9.275 2.565 9.520 2.735 ;
        RECT 9.225 3.345 9.520 3.515 ;
        RECT 9.225 3.515 9.395 3.675 ;
      LAYER mcon ;
        RECT 9.350 2.565 9.520 2.735 ;
        RECT 9.350 3.345 9.520 3.515 ;
      LAYER met1 ;
        RECT 9.320 2.505 9.550 2.795 ;
        RECT 9.365 2.795 9.505 3.285 ;
        RECT 9.320 3.285 9.550 3.575 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 12.480 0.170 ;
        RECT 2.025 0.170 2.195 0.925 ;
        RECT 3.630 0.170 3.800 0.925 ;
        RECT 6.860 0.170 7.030 0.925 ;
        RECT 10.555 0.170 10.725 0.925 ;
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
        RECT 6.875 -0.085 7.045 0.085 ;
        RECT 7.355 -0.085 7.525 0.085 ;
        RECT 7.835 -0.085 8.005 0.085 ;
        RECT 8.315 -0.085 8.485 0.085 ;
        RECT 8.795 -0.085 8.965 0.085 ;
        RECT 9.275 -0.085 9.445 0.085 ;
        RECT 9.755 -0.085 9.925 0.085 ;
        RECT 10.235 -0.085 10.405 0.085 ;
        RECT 10.715 -0.085 10.885 0.085 ;
        RECT 11.195 -0.085 11.365 0.085 ;
        RECT 11.675 -0.085 11.845 0.085 ;
        RECT 12.155 -0.085 12.325 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.480 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.365 12.480 1.345 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.590 12.670 4.470 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.750 2.345 1.920 3.900 ;
        RECT 10.555 2.715 10.725 3.900 ;
        RECT 3.355 3.345 3.525 3.900 ;
        RECT 6.860 3.345 7.030 3.900 ;
        RECT 0.000 3.900 12.480 4.240 ;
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
        RECT 6.875 3.985 7.045 4.155 ;
        RECT 7.355 3.985 7.525 4.155 ;
        RECT 7.835 3.985 8.005 4.155 ;
        RECT 8.315 3.985 8.485 4.155 ;
        RECT 8.795 3.985 8.965 4.155 ;
        RECT 9.275 3.985 9.445 4.155 ;
        RECT 9.755 3.985 9.925 4.155 ;
        RECT 10.235 3.985 10.405 4.155 ;
        RECT 10.715 3.985 10.885 4.155 ;
        RECT 11.195 3.985 11.365 4.155 ;
        RECT 11.675 3.985 11.845 4.155 ;
        RECT 12.155 3.985 12.325 4.155 ;
      LAYER met1 ;
        RECT 0.000 3.830 12.480 4.310 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.532650 ;
    PORT
      LAYER li1 ;
        RECT 0.970 0.690 1.140 0.850 ;
        RECT 0.635 0.850 1.140 1.020 ;
        RECT 0.635 1.020 0.805 2.345 ;
        RECT 0.635 2.345 1.140 2.515 ;
        RECT 0.970 2.515 1.140 3.695 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 8.240 0.440 8.615 0.610 ;
        RECT 3.290 0.470 3.460 0.595 ;
        RECT 4.020 0.470 4.190 2.715 ;
        RECT 6.450 0.470 6.620 1.465 ;
        RECT 3.080 0.595 3.460 0.765 ;
        RECT 4.410 0.595 4.580 0.755 ;
        RECT 5.210 0.595 5.380 0.755 ;
        RECT 6.035 0.595 6.205 0.755 ;
        RECT 7.665 0.595 7.835 0.755 ;
        RECT 9.775 0.595 9.945 0.755 ;
        RECT 11.335 0.595 11.505 1.210 ;
        RECT 8.445 0.610 8.615 0.925 ;
        RECT 4.380 0.755 4.580 0.925 ;
        RECT 4.910 0.755 5.380 0.925 ;
        RECT 6.020 0.755 6.205 0.925 ;
        RECT 7.615 0.755 7.835 0.925 ;
        RECT 9.720 0.755 9.945 0.925 ;
        RECT 3.080 0.765 3.250 0.925 ;
        RECT 7.275 0.840 7.445 1.635 ;
        RECT 8.105 0.840 8.275 1.160 ;
        RECT 4.380 0.925 4.550 3.345 ;
        RECT 7.615 0.925 7.785 2.185 ;
        RECT 4.720 1.160 5.050 1.330 ;
        RECT 5.545 1.160 5.875 1.330 ;
        RECT 7.975 1.160 8.305 1.330 ;
        RECT 8.755 1.160 9.085 1.380 ;
        RECT 2.690 1.210 3.850 1.380 ;
        RECT 6.845 1.210 7.015 1.805 ;
        RECT 9.615 1.210 10.545 1.380 ;
        RECT 11.285 1.210 11.505 1.380 ;
        RECT 1.360 1.305 1.530 1.465 ;
        RECT 4.880 1.330 5.050 2.525 ;
        RECT 5.650 1.330 5.820 1.805 ;
        RECT 2.690 1.380 2.860 1.465 ;
        RECT 8.755 1.380 8.925 1.500 ;
        RECT 10.165 1.380 10.335 1.635 ;
        RECT 11.335 1.380 11.505 3.725 ;
        RECT 1.360 1.465 2.860 1.635 ;
        RECT 6.390 1.465 6.620 1.635 ;
        RECT 8.135 1.500 8.925 1.670 ;
        RECT 8.135 1.670 8.305 2.525 ;
        RECT 5.650 1.805 7.015 1.975 ;
        RECT 8.475 1.950 8.925 2.120 ;
        RECT 5.650 1.975 5.820 2.355 ;
        RECT 8.755 2.120 8.925 2.905 ;
        RECT 7.500 2.185 7.785 2.355 ;
        RECT 4.880 2.525 8.305 2.695 ;
        RECT 8.135 2.695 8.305 2.905 ;
        RECT 2.300 2.715 4.190 2.885 ;
        RECT 9.775 2.715 9.945 2.905 ;
        RECT 6.390 2.865 6.690 3.035 ;
        RECT 7.500 2.865 7.670 3.345 ;
        RECT 2.300 2.885 2.470 3.725 ;
        RECT 4.720 2.905 5.820 3.075 ;
        RECT 7.975 2.905 8.305 3.075 ;
        RECT 8.755 2.905 9.945 3.075 ;
        RECT 6.035 2.985 6.205 3.335 ;
        RECT 6.520 3.035 6.690 3.600 ;
        RECT 9.775 3.075 9.945 3.725 ;
        RECT 6.020 3.335 6.205 3.505 ;
        RECT 4.380 3.345 4.580 3.515 ;
        RECT 4.910 3.345 5.380 3.515 ;
        RECT 7.500 3.345 7.835 3.515 ;
        RECT 8.445 3.345 8.615 3.430 ;
        RECT 8.005 3.430 8.615 3.600 ;
        RECT 6.035 3.505 6.205 3.655 ;
        RECT 4.410 3.515 4.580 3.675 ;
        RECT 5.210 3.515 5.380 3.675 ;
        RECT 7.665 3.515 7.835 3.675 ;
        RECT 8.445 3.600 8.615 3.675 ;
      LAYER mcon ;
        RECT 8.240 0.440 8.410 0.610 ;
        RECT 3.290 0.470 3.460 0.640 ;
        RECT 4.020 0.470 4.190 0.640 ;
        RECT 6.450 0.470 6.620 0.640 ;
        RECT 4.910 0.755 5.080 0.925 ;
        RECT 6.020 0.755 6.190 0.925 ;
        RECT 9.720 0.755 9.890 0.925 ;
        RECT 7.275 0.840 7.445 1.010 ;
        RECT 8.105 0.840 8.275 1.010 ;
        RECT 3.680 1.210 3.850 1.380 ;
        RECT 6.845 1.210 7.015 1.380 ;
        RECT 8.915 1.210 9.085 1.380 ;
        RECT 9.615 1.210 9.785 1.380 ;
        RECT 10.375 1.210 10.545 1.380 ;
        RECT 11.285 1.210 11.455 1.380 ;
        RECT 6.390 1.465 6.560 1.635 ;
        RECT 8.475 1.950 8.645 2.120 ;
        RECT 5.650 2.185 5.820 2.355 ;
        RECT 7.500 2.185 7.670 2.355 ;
        RECT 6.390 2.865 6.560 3.035 ;
        RECT 7.500 2.865 7.670 3.035 ;
        RECT 5.650 2.905 5.820 3.075 ;
        RECT 6.020 3.335 6.190 3.505 ;
        RECT 4.910 3.345 5.080 3.515 ;
        RECT 6.520 3.430 6.690 3.600 ;
        RECT 8.005 3.430 8.175 3.600 ;
      LAYER met1 ;
        RECT 8.210 0.380 8.440 0.485 ;
        RECT 3.230 0.440 3.520 0.485 ;
        RECT 3.960 0.440 4.250 0.485 ;
        RECT 6.390 0.440 6.680 0.485 ;
        RECT 3.230 0.485 4.250 0.625 ;
        RECT 6.390 0.485 8.440 0.625 ;
        RECT 3.230 0.625 3.520 0.670 ;
        RECT 3.960 0.625 4.250 0.670 ;
        RECT 6.390 0.625 6.680 0.670 ;
        RECT 8.210 0.625 8.440 0.670 ;
        RECT 4.880 0.695 5.110 0.985 ;
        RECT 5.990 0.695 6.220 0.855 ;
        RECT 9.690 0.695 9.920 0.855 ;
        RECT 7.215 0.810 7.505 0.855 ;
        RECT 8.045 0.810 8.335 0.855 ;
        RECT 5.990 0.855 7.505 0.985 ;
        RECT 8.045 0.855 9.920 0.985 ;
        RECT 4.925 0.985 5.065 1.225 ;
        RECT 6.035 0.985 7.505 0.995 ;
        RECT 8.045 0.985 9.875 0.995 ;
        RECT 6.035 0.995 6.175 3.275 ;
        RECT 7.215 0.995 7.505 1.040 ;
        RECT 8.045 0.995 8.395 1.040 ;
        RECT 8.255 1.040 8.395 1.225 ;
        RECT 3.620 1.180 3.910 1.225 ;
        RECT 6.785 1.180 7.075 1.225 ;
        RECT 8.855 1.180 9.145 1.225 ;
        RECT 9.555 1.180 9.845 1.225 ;
        RECT 10.315 1.180 10.605 1.225 ;
        RECT 11.225 1.180 11.515 1.225 ;
        RECT 3.620 1.225 5.065 1.365 ;
        RECT 6.785 1.225 8.395 1.365 ;
        RECT 8.855 1.225 9.845 1.365 ;
        RECT 10.315 1.225 11.515 1.365 ;
        RECT 3.620 1.365 3.910 1.410 ;
        RECT 4.925 1.365 5.065 3.285 ;
        RECT 6.785 1.365 7.075 1.410 ;
        RECT 8.255 1.365 8.395 1.920 ;
        RECT 8.855 1.365 9.145 1.410 ;
        RECT 9.555 1.365 9.845 1.410 ;
        RECT 10.315 1.365 10.605 1.410 ;
        RECT 11.225 1.365 11.515 1.410 ;
        RECT 6.360 1.405 6.590 1.695 ;
        RECT 6.405 1.695 6.545 2.805 ;
        RECT 8.255 1.920 8.705 2.105 ;
        RECT 8.415 2.105 8.705 2.150 ;
        RECT 5.620 2.125 5.850 2.415 ;
        RECT 7.470 2.125 7.700 2.415 ;
        RECT 5.665 2.415 5.805 2.845 ;
        RECT 7.515 2.415 7.655 2.805 ;
        RECT 6.360 2.805 6.590 3.095 ;
        RECT 7.470 2.805 7.700 3.095 ;
        RECT 5.620 2.845 5.850 3.135 ;
        RECT 5.990 3.275 6.220 3.565 ;
        RECT 4.880 3.285 5.110 3.575 ;
        RECT 6.460 3.400 6.750 3.445 ;
        RECT 7.945 3.400 8.235 3.445 ;
        RECT 6.460 3.445 8.235 3.585 ;
        RECT 6.460 3.585 6.750 3.630 ;
        RECT 7.945 3.585 8.235 3.630 ;
  END
END agave__dfxtp_1
END LIBRARY
