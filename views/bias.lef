VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 109.720 BY 193.445 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 53.210 192.880 53.510 193.445 ;
    END
  END vdd
  PIN gnd
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 38.210 0.000 38.510 0.680 ;
    END
  END gnd
  PIN ilna
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 123.380 0.510 123.680 ;
    END
  END ilna
  PIN isq
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 109.210 122.880 109.720 123.180 ;
    END
  END isq
  PIN iint
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 109.210 133.380 109.720 133.680 ;
    END
  END iint
  OBS
    LAYER Metal1 ;
      RECT 54.730 5.630 54.990 11.275 ;
      POLYGON 46.400 11.645 46.400 11.905 54.730 11.905 54.730 12.145 54.990 12.145 54.990 11.905 63.320 11.905 63.320 11.645 ;
      RECT 54.730 13.145 54.990 18.790 ;
      POLYGON 46.400 19.160 46.400 19.420 54.730 19.420 54.730 19.660 54.990 19.660 54.990 19.420 63.320 19.420 63.320 19.160 ;
      POLYGON 53.570 27.175 53.570 27.435 58.670 27.435 58.670 28.175 58.930 28.175 58.930 27.435 64.030 27.435 64.030 27.175 ;
      POLYGON 4.050 4.050 4.050 30.755 105.670 30.755 105.670 4.050 ;
      RECT 53.250 33.975 56.030 34.275 ;
      POLYGON 35.960 34.075 35.960 74.655 35.945 74.655 35.945 75.455 35.960 75.455 35.960 115.985 36.220 115.985 36.220 115.960 37.710 115.960 37.710 115.700 36.220 115.700 36.220 75.455 36.235 75.455 36.235 74.655 36.220 74.655 36.220 34.335 38.880 34.335 38.880 34.075 ;
      POLYGON 42.930 33.975 42.930 34.275 44.940 34.275 44.940 38.985 42.930 38.985 42.930 39.285 44.940 39.285 44.940 74.655 44.925 74.655 44.925 75.455 44.940 75.455 44.940 115.985 45.200 115.985 45.200 75.455 45.215 75.455 45.215 74.655 45.200 74.655 45.200 33.975 ;
      RECT 54.730 122.260 54.990 129.425 ;
      POLYGON 52.690 129.775 52.690 130.035 54.730 130.035 54.730 130.275 54.990 130.275 54.990 130.035 57.030 130.035 57.030 129.775 ;
      RECT 54.730 133.275 54.990 139.940 ;
      POLYGON 52.690 140.290 52.690 140.550 54.730 140.550 54.730 140.790 54.990 140.790 54.990 140.550 57.030 140.550 57.030 140.290 ;
      POLYGON 39.940 143.605 39.940 143.865 54.730 143.865 54.730 144.105 54.990 144.105 54.990 143.865 69.780 143.865 69.780 143.605 ;
      POLYGON 19.510 119.180 19.510 145.685 90.210 145.685 90.210 119.180 ;
      RECT 69.010 123.260 69.270 129.425 ;
      RECT 71.390 120.760 71.650 129.425 ;
      RECT 73.770 122.260 74.030 129.425 ;
      RECT 76.150 120.760 76.410 129.425 ;
      RECT 78.530 122.760 78.790 129.425 ;
      RECT 80.910 120.760 81.170 129.425 ;
      RECT 83.290 123.260 83.550 129.425 ;
      RECT 85.670 120.760 85.930 129.425 ;
      POLYGON 88.050 120.760 88.050 129.775 86.010 129.775 86.010 130.035 88.310 130.035 88.310 120.760 ;
      RECT 57.110 120.760 57.370 129.425 ;
      POLYGON 66.970 129.775 66.970 130.035 76.150 130.035 76.150 130.275 76.410 130.275 76.410 130.035 85.590 130.035 85.590 129.775 ;
      POLYGON 57.450 129.775 57.450 130.035 61.870 130.035 61.870 130.775 62.130 130.775 62.130 130.035 66.550 130.035 66.550 129.775 ;
      RECT 59.490 121.260 59.750 129.425 ;
      RECT 57.110 131.775 57.370 139.940 ;
      RECT 59.490 132.275 59.750 139.940 ;
      RECT 61.870 131.775 62.130 139.940 ;
      RECT 64.250 133.775 64.510 139.940 ;
      RECT 66.630 131.775 66.890 139.940 ;
      RECT 69.010 132.775 69.270 139.940 ;
      RECT 71.390 131.775 71.650 139.940 ;
      RECT 73.770 133.275 74.030 139.940 ;
      RECT 76.150 131.775 76.410 139.940 ;
      RECT 78.530 133.775 78.790 139.940 ;
      RECT 80.910 131.775 81.170 139.940 ;
      RECT 83.290 133.775 83.550 139.940 ;
      RECT 85.670 131.775 85.930 139.940 ;
      POLYGON 88.050 131.775 88.050 140.290 86.010 140.290 86.010 140.550 88.310 140.550 88.310 131.775 ;
      RECT 61.870 120.760 62.130 129.425 ;
      POLYGON 62.210 140.290 62.210 140.550 73.770 140.550 73.770 140.790 74.030 140.790 74.030 140.550 85.590 140.550 85.590 140.290 ;
      POLYGON 57.450 140.290 57.450 140.550 59.490 140.550 59.490 141.290 59.750 141.290 59.750 140.550 61.790 140.550 61.790 140.290 ;
      RECT 69.920 142.790 70.180 143.385 ;
      RECT 64.250 121.760 64.510 129.425 ;
      RECT 66.630 120.760 66.890 129.425 ;
      RECT 33.310 131.775 33.570 139.940 ;
      RECT 35.690 133.275 35.950 139.940 ;
      RECT 38.070 131.775 38.330 139.940 ;
      RECT 40.450 132.775 40.710 139.940 ;
      RECT 42.830 131.775 43.090 139.940 ;
      RECT 45.210 133.775 45.470 139.940 ;
      RECT 47.590 131.775 47.850 139.940 ;
      RECT 49.970 132.275 50.230 139.940 ;
      RECT 52.350 131.775 52.610 139.940 ;
      RECT 30.930 122.760 31.190 129.425 ;
      RECT 33.310 120.760 33.570 129.425 ;
      RECT 35.690 122.260 35.950 129.425 ;
      RECT 38.070 120.760 38.330 129.425 ;
      RECT 40.450 123.260 40.710 129.425 ;
      RECT 42.830 120.760 43.090 129.425 ;
      RECT 45.210 121.760 45.470 129.425 ;
      RECT 47.590 120.760 47.850 129.425 ;
      RECT 49.970 121.260 50.230 129.425 ;
      RECT 52.350 120.760 52.610 129.425 ;
      POLYGON 21.410 120.760 21.410 130.035 23.710 130.035 23.710 129.775 21.670 129.775 21.670 120.760 ;
      RECT 38.420 115.700 40.050 115.960 ;
      POLYGON 24.130 129.775 24.130 130.035 33.310 130.035 33.310 130.275 33.570 130.275 33.570 130.035 42.750 130.035 42.750 129.775 ;
      RECT 23.790 120.760 24.050 129.425 ;
      POLYGON 21.410 131.775 21.410 140.550 23.710 140.550 23.710 140.290 21.670 140.290 21.670 131.775 ;
      RECT 26.170 123.260 26.430 129.425 ;
      POLYGON 24.130 140.290 24.130 140.550 35.690 140.550 35.690 140.790 35.950 140.790 35.950 140.550 47.510 140.550 47.510 140.290 ;
      POLYGON 43.170 129.775 43.170 130.035 47.590 130.035 47.590 130.775 47.850 130.775 47.850 130.035 52.270 130.035 52.270 129.775 ;
      RECT 28.550 120.760 28.810 129.425 ;
      POLYGON 47.930 140.290 47.930 140.550 49.970 140.550 49.970 141.290 50.230 141.290 50.230 140.550 52.270 140.550 52.270 140.290 ;
      RECT 23.790 131.775 24.050 139.940 ;
      RECT 39.540 142.290 39.800 143.385 ;
      RECT 26.170 133.775 26.430 139.940 ;
      RECT 28.550 131.775 28.810 139.940 ;
      RECT 30.930 133.775 31.190 139.940 ;
      RECT 53.150 20.660 53.410 26.805 ;
      RECT 54.530 21.660 54.790 26.805 ;
      POLYGON 41.630 27.175 41.630 27.435 46.730 27.435 46.730 27.675 46.990 27.675 46.990 27.435 52.090 27.435 52.090 27.175 ;
      RECT 27.550 7.130 27.810 11.275 ;
      RECT 31.930 6.630 32.190 11.275 ;
      RECT 51.430 33.975 52.390 34.275 ;
      RECT 36.310 7.130 36.570 11.275 ;
      POLYGON 40.050 33.975 40.050 34.075 39.590 34.075 39.590 34.335 41.110 34.335 41.110 34.275 42.070 34.275 42.070 33.975 ;
      RECT 41.110 38.985 42.070 39.285 ;
      POLYGON 48.300 33.975 48.300 40.400 48.285 40.400 48.285 41.200 48.300 41.200 48.300 47.625 50.570 47.625 50.570 47.325 48.560 47.325 48.560 41.200 48.575 41.200 48.575 40.400 48.560 40.400 48.560 34.275 50.570 34.275 50.570 33.975 ;
      RECT 51.430 47.325 54.210 47.625 ;
      RECT 40.690 6.630 40.950 11.275 ;
      RECT 45.070 7.130 45.330 11.275 ;
      RECT 45.970 5.630 46.230 11.275 ;
      RECT 50.350 6.130 50.610 11.275 ;
      RECT 10.030 7.130 10.290 11.275 ;
      POLYGON 5.650 5.630 5.650 11.905 9.800 11.905 9.800 11.645 5.910 11.645 5.910 5.630 ;
      POLYGON 10.380 11.645 10.380 11.905 27.550 11.905 27.550 12.145 27.810 12.145 27.810 11.905 44.980 11.905 44.980 11.645 ;
      RECT 14.410 6.630 14.670 11.275 ;
      RECT 10.030 14.645 10.290 18.790 ;
      RECT 14.410 14.145 14.670 18.790 ;
      RECT 18.790 14.645 19.050 18.790 ;
      RECT 23.170 14.145 23.430 18.790 ;
      RECT 27.550 14.645 27.810 18.790 ;
      RECT 31.930 14.145 32.190 18.790 ;
      RECT 36.310 14.645 36.570 18.790 ;
      RECT 40.690 14.145 40.950 18.790 ;
      RECT 45.070 14.645 45.330 18.790 ;
      RECT 45.970 13.145 46.230 18.790 ;
      RECT 50.350 13.645 50.610 18.790 ;
      RECT 18.790 7.130 19.050 11.275 ;
      POLYGON 5.650 13.145 5.650 19.420 9.800 19.420 9.800 19.160 5.910 19.160 5.910 13.145 ;
      POLYGON 10.380 19.160 10.380 19.420 27.550 19.420 27.550 19.660 27.810 19.660 27.810 19.420 44.980 19.420 44.980 19.160 ;
      RECT 23.170 6.630 23.430 11.275 ;
      RECT 41.210 22.660 41.470 26.805 ;
      RECT 42.590 22.160 42.850 26.805 ;
      RECT 43.970 22.660 44.230 26.805 ;
      RECT 45.350 22.160 45.610 26.805 ;
      RECT 46.730 22.660 46.990 26.805 ;
      RECT 48.110 22.160 48.370 26.805 ;
      RECT 49.490 22.660 49.750 26.805 ;
      RECT 50.870 22.160 51.130 26.805 ;
      RECT 52.250 22.660 52.510 26.805 ;
      RECT 67.370 20.660 67.630 26.955 ;
      RECT 68.250 22.160 68.510 26.955 ;
      RECT 63.490 13.145 63.750 18.790 ;
      RECT 64.390 14.645 64.650 18.790 ;
      POLYGON 65.440 27.175 65.440 27.435 65.780 27.435 65.780 28.675 66.040 28.675 66.040 27.435 66.380 27.435 66.380 27.175 ;
      RECT 67.810 27.175 68.070 29.175 ;
      RECT 68.770 14.145 69.030 18.790 ;
      RECT 73.150 14.645 73.410 18.790 ;
      RECT 77.530 14.145 77.790 18.790 ;
      RECT 56.890 33.975 57.850 34.275 ;
      RECT 66.710 33.975 67.170 34.275 ;
      RECT 68.030 33.975 69.810 34.275 ;
      RECT 70.670 33.975 71.130 34.275 ;
      RECT 81.910 14.645 82.170 18.790 ;
      RECT 86.290 14.145 86.550 18.790 ;
      POLYGON 64.080 33.975 64.080 38.735 64.065 38.735 64.065 39.535 64.080 39.535 64.080 44.295 65.850 44.295 65.850 43.995 64.340 43.995 64.340 39.535 64.355 39.535 64.355 38.735 64.340 38.735 64.340 34.275 65.850 34.275 65.850 33.975 ;
      RECT 66.710 43.995 68.490 44.295 ;
      RECT 69.350 43.995 71.130 44.295 ;
      POLYGON 71.990 33.975 71.990 34.275 73.500 34.275 73.500 38.735 73.485 38.735 73.485 39.535 73.500 39.535 73.500 43.995 71.990 43.995 71.990 44.295 73.760 44.295 73.760 39.535 73.775 39.535 73.775 38.735 73.760 38.735 73.760 33.975 ;
      RECT 90.670 14.645 90.930 18.790 ;
      RECT 95.050 14.145 95.310 18.790 ;
      RECT 55.070 47.325 57.850 47.625 ;
      POLYGON 58.710 33.975 58.710 34.275 60.720 34.275 60.720 40.400 60.705 40.400 60.705 41.200 60.720 41.200 60.720 47.325 58.710 47.325 58.710 47.625 60.980 47.625 60.980 41.200 60.995 41.200 60.995 40.400 60.980 40.400 60.980 33.975 ;
      RECT 99.430 14.645 99.690 18.790 ;
      POLYGON 64.740 11.645 64.740 11.905 81.910 11.905 81.910 12.145 82.170 12.145 82.170 11.905 99.340 11.905 99.340 11.645 ;
      POLYGON 103.810 13.145 103.810 19.160 99.920 19.160 99.920 19.420 104.070 19.420 104.070 13.145 ;
      RECT 68.770 6.630 69.030 11.275 ;
      RECT 73.150 7.130 73.410 11.275 ;
      POLYGON 64.740 19.160 64.740 19.420 81.910 19.420 81.910 19.660 82.170 19.660 82.170 19.420 99.340 19.420 99.340 19.160 ;
      RECT 77.530 6.630 77.790 11.275 ;
      RECT 81.910 7.130 82.170 11.275 ;
      RECT 86.290 6.630 86.550 11.275 ;
      RECT 90.670 7.130 90.930 11.275 ;
      RECT 95.050 6.630 95.310 11.275 ;
      RECT 99.430 7.130 99.690 11.275 ;
      RECT 59.110 6.130 59.370 11.275 ;
      POLYGON 103.810 5.630 103.810 11.645 99.920 11.645 99.920 11.905 104.070 11.905 104.070 5.630 ;
      RECT 63.490 5.630 63.750 11.275 ;
      RECT 64.390 7.130 64.650 11.275 ;
      RECT 59.110 13.645 59.370 18.790 ;
      RECT 55.910 20.660 56.170 26.805 ;
      RECT 57.290 21.660 57.550 26.805 ;
      RECT 58.670 20.660 58.930 26.805 ;
      RECT 60.050 21.660 60.310 26.805 ;
      RECT 61.430 20.660 61.690 26.805 ;
      RECT 62.810 21.660 63.070 26.805 ;
      RECT 64.190 20.660 64.450 26.805 ;
      RECT 65.090 20.660 65.350 26.955 ;
      RECT 66.470 21.160 66.730 26.955 ;
    LAYER Metal2 ;
      RECT 5.635 5.655 104.085 5.895 ;
      RECT 50.335 6.155 59.385 6.395 ;
      RECT 14.395 6.655 95.325 6.895 ;
      RECT 10.015 7.155 99.705 7.395 ;
      RECT 27.535 11.880 82.185 12.120 ;
      RECT 5.635 13.170 104.085 13.410 ;
      RECT 50.335 13.670 59.385 13.910 ;
      RECT 14.395 14.170 95.325 14.410 ;
      RECT 10.015 14.670 99.705 14.910 ;
      RECT 27.535 19.395 82.185 19.635 ;
      RECT 53.135 20.685 67.645 20.925 ;
      RECT 66.300 21.185 66.900 21.425 ;
      RECT 54.515 21.685 63.085 21.925 ;
      RECT 42.575 22.185 68.525 22.425 ;
      RECT 41.195 22.685 52.525 22.925 ;
      RECT 46.560 27.410 47.160 27.650 ;
      RECT 58.500 27.910 59.100 28.150 ;
      RECT 65.610 28.410 66.210 28.650 ;
      RECT 67.640 28.910 68.240 29.150 ;
      POLYGON 4.050 4.050 4.050 30.755 105.670 30.755 105.670 4.050 ;
      RECT 51.430 33.975 52.390 34.275 ;
      RECT 56.890 33.975 57.850 34.275 ;
      RECT 66.700 33.975 67.180 34.275 ;
      RECT 70.660 33.975 71.140 34.275 ;
      RECT 41.110 38.985 42.070 39.285 ;
      RECT 64.065 38.735 64.355 39.535 ;
      RECT 73.485 38.735 73.775 39.535 ;
      RECT 48.285 40.400 48.575 41.200 ;
      RECT 60.705 40.400 60.995 41.200 ;
      RECT 35.945 74.655 36.235 75.455 ;
      RECT 44.925 74.655 45.215 75.455 ;
      RECT 21.395 120.785 88.325 121.025 ;
      RECT 49.955 121.285 59.765 121.525 ;
      RECT 45.195 121.785 64.525 122.025 ;
      RECT 35.675 122.285 74.045 122.525 ;
      RECT 30.915 122.785 78.805 123.025 ;
      RECT 26.155 123.285 83.565 123.525 ;
      RECT 33.295 130.010 76.425 130.250 ;
      RECT 47.575 130.510 62.145 130.750 ;
      RECT 21.395 131.800 88.325 132.040 ;
      RECT 49.955 132.300 59.765 132.540 ;
      RECT 40.435 132.800 69.285 133.040 ;
      RECT 35.675 133.300 74.045 133.540 ;
      RECT 26.155 133.800 83.565 134.040 ;
      RECT 35.675 140.525 74.045 140.765 ;
      RECT 49.955 141.025 59.765 141.265 ;
      RECT 39.370 142.315 39.970 142.555 ;
      RECT 69.750 142.815 70.350 143.055 ;
      RECT 54.560 143.840 55.160 144.080 ;
      POLYGON 19.510 119.180 19.510 145.685 90.210 145.685 90.210 119.180 ;
    LAYER Metal3 ;
      RECT 69.360 6.795 70.455 8.030 ;
      RECT 69.360 14.310 70.455 15.530 ;
      POLYGON 51.660 6.595 51.660 6.995 51.710 6.995 51.710 14.070 51.660 14.070 51.660 14.470 51.710 14.470 51.710 18.680 52.010 18.680 52.010 14.470 52.060 14.470 52.060 14.070 52.010 14.070 52.010 6.995 52.060 6.995 52.060 6.595 ;
      POLYGON 39.265 6.530 39.265 7.755 39.360 7.755 39.360 14.030 38.860 14.030 38.860 15.270 40.555 15.270 40.555 15.030 40.860 15.030 40.860 19.530 41.860 19.530 41.860 15.530 49.360 15.530 49.360 14.530 41.860 14.530 41.860 14.030 40.360 14.030 40.360 7.755 40.860 7.755 40.860 6.530 ;
      POLYGON 50.280 6.095 50.280 6.145 50.210 6.145 50.210 11.820 50.160 11.820 50.160 12.220 50.210 12.220 50.210 19.330 50.160 19.330 50.160 19.730 50.560 19.730 50.560 19.680 62.010 19.680 62.010 19.380 50.560 19.380 50.560 19.330 50.510 19.330 50.510 13.970 50.680 13.970 50.680 13.570 50.630 13.570 50.630 13.380 50.510 13.380 50.510 12.220 50.560 12.220 50.560 11.820 50.510 11.820 50.510 6.680 50.630 6.680 50.630 6.495 50.680 6.495 50.680 6.095 ;
      POLYGON 51.710 22.380 51.710 22.585 51.660 22.585 51.660 22.985 52.060 22.985 52.060 22.585 52.010 22.585 52.010 22.380 ;
      POLYGON 46.660 27.330 46.660 27.730 47.060 27.730 47.060 27.680 47.510 27.680 47.510 27.380 47.060 27.380 47.060 27.330 ;
      RECT 65.660 28.330 66.060 28.730 ;
      POLYGON 51.375 33.875 51.375 33.880 51.210 33.880 51.210 34.225 51.375 34.225 51.375 34.275 51.775 34.275 51.775 33.875 ;
      POLYGON 58.660 21.625 58.660 22.025 58.710 22.025 58.710 27.830 58.660 27.830 58.660 27.880 57.710 27.880 57.710 33.875 57.505 33.875 57.505 34.275 57.905 34.275 57.905 34.225 58.010 34.225 58.010 28.180 58.660 28.180 58.660 28.230 59.060 28.230 59.060 27.830 59.010 27.830 59.010 22.025 59.060 22.025 59.060 21.625 ;
      RECT 40.860 38.530 41.860 39.585 ;
      POLYGON 66.660 22.125 66.660 22.525 66.710 22.525 66.710 33.875 66.660 33.875 66.660 33.880 63.210 33.880 63.210 39.680 63.510 39.680 63.510 34.180 66.660 34.180 66.660 34.275 67.060 34.275 67.060 33.875 67.010 33.875 67.010 22.525 67.060 22.525 67.060 22.125 ;
      POLYGON 73.385 39.190 73.385 39.240 73.210 39.240 73.210 39.680 73.735 39.680 73.735 39.590 73.785 39.590 73.785 39.190 ;
      POLYGON 64.160 121.725 64.160 122.125 64.210 122.125 64.210 122.180 64.510 122.180 64.510 122.125 64.560 122.125 64.560 121.725 ;
      POLYGON 43.660 131.740 43.660 132.140 43.710 132.140 43.710 132.180 44.010 132.180 44.010 132.140 44.060 132.140 44.060 131.740 ;
      RECT 19.660 131.830 20.060 132.230 ;
      POLYGON 51.160 132.240 51.160 132.640 51.210 132.640 51.210 132.680 51.510 132.680 51.510 132.640 51.560 132.640 51.560 132.240 ;
      POLYGON 40.160 122.225 40.160 122.625 40.210 122.625 40.210 133.180 40.730 133.180 40.730 133.140 40.780 133.140 40.780 132.740 40.510 132.740 40.510 123.180 59.010 123.180 59.010 122.880 40.510 122.880 40.510 122.625 40.560 122.625 40.560 122.225 ;
      POLYGON 36.660 122.725 36.660 123.125 36.710 123.125 36.710 133.240 36.660 133.240 36.660 133.640 36.710 133.640 36.710 133.680 39.510 133.680 39.510 133.380 37.060 133.380 37.060 133.240 37.010 133.240 37.010 123.125 37.060 123.125 37.060 122.725 ;
      POLYGON 43.160 119.330 43.160 119.730 43.210 119.730 43.210 120.725 43.160 120.725 43.160 120.880 39.210 120.880 39.210 131.740 39.160 131.740 39.160 132.140 39.210 132.140 39.210 132.180 39.510 132.180 39.510 132.140 39.560 132.140 39.560 131.740 39.510 131.740 39.510 121.180 44.010 121.180 44.010 121.125 44.060 121.125 44.060 120.680 66.160 120.680 66.160 121.125 66.210 121.125 66.210 131.740 66.160 131.740 66.160 132.140 66.210 132.140 66.210 132.180 68.710 132.180 68.710 134.680 69.010 134.680 69.010 131.880 66.560 131.880 66.560 131.740 66.510 131.740 66.510 121.125 66.560 121.125 66.560 120.725 66.510 120.725 66.510 120.380 43.510 120.380 43.510 119.730 43.560 119.730 43.560 119.330 ;
      RECT 89.660 134.330 90.060 134.730 ;
      POLYGON 59.420 121.225 59.420 121.625 59.470 121.625 59.470 121.680 59.710 121.680 59.710 130.410 59.660 130.410 59.660 130.810 59.710 130.810 59.710 140.880 59.470 140.880 59.470 140.925 59.420 140.925 59.420 141.325 59.820 141.325 59.820 141.275 60.010 141.275 60.010 130.810 60.060 130.810 60.060 130.410 60.010 130.410 60.010 121.275 59.820 121.275 59.820 121.225 ;
      POLYGON 39.315 142.255 39.315 142.305 39.210 142.305 39.210 142.680 39.665 142.680 39.665 142.655 39.715 142.655 39.715 142.255 ;
      POLYGON 66.555 21.125 66.555 21.525 66.605 21.525 66.605 21.680 67.710 21.680 67.710 28.830 67.660 28.830 67.660 29.230 68.060 29.230 68.060 29.180 69.710 29.180 69.710 142.755 69.695 142.755 69.695 143.155 69.710 143.155 69.710 143.180 70.045 143.180 70.045 143.155 70.095 143.155 70.095 142.755 70.010 142.755 70.010 28.880 68.060 28.880 68.060 28.830 68.010 28.830 68.010 21.380 67.010 21.380 67.010 21.175 66.955 21.175 66.955 21.125 ;
      POLYGON 39.210 144.880 39.210 145.025 39.160 145.025 39.160 145.425 39.560 145.425 39.560 145.025 39.510 145.025 39.510 144.880 ;
      POLYGON 38.210 0.380 38.210 4.310 38.160 4.310 38.160 4.710 38.210 4.710 38.210 5.380 38.155 5.380 38.155 5.555 38.105 5.555 38.105 5.955 38.210 5.955 38.210 12.880 4.560 12.880 4.560 12.830 4.160 12.830 4.160 13.230 4.560 13.230 4.560 13.180 37.660 13.180 37.660 13.470 37.710 13.470 37.710 30.330 37.660 30.330 37.660 30.730 38.060 30.730 38.060 30.330 38.010 30.330 38.010 20.680 48.210 20.680 48.210 40.345 48.185 40.345 48.185 40.380 45.210 40.380 45.210 74.830 44.915 74.830 44.915 74.880 36.335 74.880 36.335 74.830 35.935 74.830 35.935 74.880 34.710 74.880 34.710 149.180 35.010 149.180 35.010 144.180 55.060 144.180 55.060 143.780 54.660 143.780 54.660 143.880 35.010 143.880 35.010 75.180 35.935 75.180 35.935 75.230 36.335 75.230 36.335 75.180 44.915 75.180 44.915 75.230 45.315 75.230 45.315 75.180 45.510 75.180 45.510 40.680 48.185 40.680 48.185 40.745 48.585 40.745 48.585 40.680 60.660 40.680 60.660 40.745 61.060 40.745 61.060 40.680 64.510 40.680 64.510 39.680 69.010 39.680 69.010 39.380 64.510 39.380 64.510 39.240 64.455 39.240 64.455 39.190 64.055 39.190 64.055 39.590 64.105 39.590 64.105 39.680 64.210 39.680 64.210 40.380 61.060 40.380 61.060 40.345 60.660 40.345 60.660 40.380 48.585 40.380 48.585 40.345 48.510 40.345 48.510 20.680 53.160 20.680 53.160 20.985 53.560 20.985 53.560 20.680 57.710 20.680 57.710 20.935 57.915 20.935 57.915 20.985 58.315 20.985 58.315 20.680 62.710 20.680 62.710 20.935 62.755 20.935 62.755 20.985 63.155 20.985 63.155 20.585 63.105 20.585 63.105 20.380 63.010 20.380 63.010 13.680 71.565 13.680 71.565 13.510 71.615 13.510 71.615 13.110 71.510 13.110 71.510 6.180 105.160 6.180 105.160 6.230 105.560 6.230 105.560 5.830 105.160 5.830 105.160 5.880 71.615 5.880 71.615 5.595 71.215 5.595 71.215 5.645 71.210 5.645 71.210 13.380 62.710 13.380 62.710 20.380 38.010 20.380 38.010 13.470 38.060 13.470 38.060 13.420 38.395 13.420 38.395 13.470 38.795 13.470 38.795 13.070 38.745 13.070 38.745 12.880 38.510 12.880 38.510 5.955 39.060 5.955 39.060 5.555 39.010 5.555 39.010 5.380 38.510 5.380 38.510 4.710 38.560 4.710 38.560 4.310 38.510 4.310 38.510 0.380 ;
      POLYGON 26.160 123.225 26.160 123.380 0.210 123.380 0.210 123.680 14.710 123.680 14.710 188.180 33.510 188.180 33.510 187.880 15.010 187.880 15.010 123.680 26.210 123.680 26.210 133.740 26.160 133.740 26.160 134.140 26.210 134.140 26.210 134.180 26.510 134.180 26.510 134.140 26.560 134.140 26.560 133.740 26.510 133.740 26.510 123.625 26.560 123.625 26.560 123.225 ;
      POLYGON 70.660 33.875 70.660 34.275 70.710 34.275 70.710 143.880 56.510 143.880 56.510 140.380 36.010 140.380 36.010 130.310 36.060 130.310 36.060 129.910 36.010 129.910 36.010 129.880 35.710 129.880 35.710 129.910 35.660 129.910 35.660 130.310 35.710 130.310 35.710 140.425 35.660 140.425 35.660 140.825 36.060 140.825 36.060 140.680 56.210 140.680 56.210 187.680 74.710 187.680 74.710 188.180 75.010 188.180 75.010 187.380 56.510 187.380 56.510 144.180 71.010 144.180 71.010 34.275 71.060 34.275 71.060 33.875 ;
    LAYER Metal4 ;
      POLYGON 69.360 7.030 69.360 14.530 48.360 14.530 48.360 15.530 70.360 15.530 70.360 7.030 ;
      RECT 51.710 18.380 52.010 22.680 ;
      RECT 40.860 18.530 41.860 39.530 ;
      RECT 68.710 39.380 73.510 39.680 ;
      POLYGON 59.710 39.380 59.710 121.680 60.010 121.680 60.010 39.680 63.510 39.680 63.510 39.380 ;
      POLYGON 61.710 19.380 61.710 19.680 65.710 19.680 65.710 28.380 64.210 28.380 64.210 122.180 64.510 122.180 64.510 28.680 66.010 28.680 66.010 19.380 ;
      RECT 58.710 122.880 109.210 123.180 ;
      POLYGON 47.210 27.380 47.210 27.680 51.210 27.680 51.210 132.680 51.510 132.680 51.510 27.380 ;
      RECT 39.210 133.380 109.210 133.680 ;
      POLYGON 33.030 148.705 33.030 149.705 35.030 149.705 35.030 149.230 35.060 149.230 35.060 148.830 35.030 148.830 35.030 148.705 ;
      POLYGON 68.710 134.380 68.710 134.680 74.710 134.680 74.710 148.705 74.690 148.705 74.690 148.830 74.660 148.830 74.660 149.230 74.690 149.230 74.690 149.705 76.690 149.705 76.690 148.705 75.010 148.705 75.010 134.680 90.010 134.680 90.010 134.380 ;
      POLYGON 33.210 187.805 33.210 187.830 33.160 187.830 33.160 188.230 33.210 188.230 33.210 189.445 34.850 189.445 34.850 187.805 ;
      POLYGON 74.870 187.805 74.870 187.830 74.820 187.830 74.820 187.880 74.710 187.880 74.710 188.180 74.820 188.180 74.820 188.230 74.870 188.230 74.870 189.445 76.510 189.445 76.510 187.805 ;
      POLYGON 19.710 131.880 19.710 132.180 38.210 132.180 38.210 134.680 39.210 134.680 39.210 145.180 53.210 145.180 53.210 192.880 53.510 192.880 53.510 144.880 39.510 144.880 39.510 134.380 38.510 134.380 38.510 132.180 44.010 132.180 44.010 131.880 ;
    LAYER Metal5 ;
      RECT 15.200 148.705 52.860 187.365 ;
      RECT 56.860 148.705 94.520 187.365 ;
      RECT 33.210 187.805 34.850 189.445 ;
      RECT 74.870 187.805 76.510 189.445 ;
    LAYER TopMetal1 ;
      POLYGON 15.760 150.265 15.760 186.805 33.210 186.805 33.210 189.445 34.850 189.445 34.850 186.805 52.300 186.805 52.300 150.265 ;
      POLYGON 57.420 150.265 57.420 186.805 74.870 186.805 74.870 189.445 76.510 189.445 76.510 186.805 93.960 186.805 93.960 150.265 ;
  END
END bias

END LIBRARY
