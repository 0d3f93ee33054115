# LEF abstract of tia, written by olaprimkit.lef from build/tia.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tia
  CLASS BLOCK ;
  FOREIGN tia 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 118.560 BY 262.930 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 46.260 260.930 48.260 262.930 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 48.760 260.930 50.760 262.930 ;
    END
  END VSS
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 63.760 166.890 64.260 168.890 ;
    END
  END IN
  PIN FB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 55.260 260.930 55.760 262.930 ;
    END
  END FB
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 54.260 260.930 54.760 262.930 ;
    END
  END OUT
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 118.560 262.930 ;
    LAYER met1 ;
      RECT 0.000 0.000 118.560 262.930 ;
    LAYER met2 ;
      RECT 0.000 0.000 118.560 262.930 ;
    LAYER met3 ;
      RECT 46.260 0.180 48.260 260.930 ;
      RECT 58.260 3.750 58.760 61.085 ;
      RECT 48.760 4.450 50.760 260.930 ;
      RECT 56.260 8.775 56.760 60.385 ;
      RECT 55.260 12.115 55.760 66.955 ;
      RECT 66.560 16.750 67.560 72.410 ;
      RECT 57.260 17.285 57.760 31.315 ;
      RECT 67.560 18.350 117.760 72.410 ;
      RECT 66.130 19.350 66.560 71.410 ;
      RECT 117.760 19.350 118.190 71.410 ;
      RECT 51.260 61.385 51.760 255.840 ;
      RECT 59.260 65.855 59.760 94.180 ;
      RECT 66.560 88.350 67.560 90.950 ;
      RECT 67.560 89.950 97.760 90.950 ;
      RECT 66.130 90.950 98.190 106.810 ;
      RECT 62.760 93.080 63.260 111.390 ;
      RECT 66.560 106.810 97.760 107.810 ;
      RECT 52.260 110.180 52.760 256.540 ;
      RECT 57.260 164.030 57.760 192.045 ;
      RECT 58.260 164.730 58.760 204.055 ;
      RECT 60.260 165.430 62.260 170.355 ;
      RECT 63.760 165.430 64.260 166.890 ;
      RECT 63.760 168.890 64.260 170.355 ;
      RECT 66.560 169.420 67.560 172.020 ;
      RECT 55.260 170.655 55.760 260.930 ;
      RECT 67.560 171.020 94.805 172.020 ;
      RECT 66.130 172.020 95.235 191.310 ;
      RECT 66.560 191.310 94.805 192.310 ;
      RECT 59.260 191.510 59.760 257.240 ;
      RECT 66.560 196.280 67.560 217.740 ;
      RECT 67.560 197.880 83.560 217.740 ;
      RECT 66.130 198.880 66.560 216.740 ;
      RECT 83.560 198.880 83.990 216.740 ;
      RECT 54.260 207.925 54.760 260.930 ;
      RECT 53.260 238.075 53.760 257.940 ;
    LAYER met4 ;
      RECT 46.260 16.750 67.560 17.350 ;
      RECT 65.760 18.350 66.160 31.780 ;
      RECT 118.160 18.350 118.560 72.410 ;
      RECT 78.460 19.780 79.660 31.680 ;
      RECT 104.660 19.780 105.860 31.680 ;
      RECT 66.560 31.680 91.560 31.780 ;
      RECT 92.760 31.680 117.760 31.780 ;
      RECT 65.760 31.780 118.160 32.780 ;
      RECT 65.760 32.780 66.160 57.980 ;
      RECT 66.560 32.780 91.560 32.880 ;
      RECT 92.760 32.780 117.760 32.880 ;
      RECT 78.460 32.880 79.660 44.780 ;
      RECT 104.660 32.880 105.860 44.780 ;
      RECT 78.560 44.780 79.560 45.980 ;
      RECT 104.760 44.780 105.760 45.980 ;
      RECT 78.460 45.980 79.660 57.880 ;
      RECT 104.660 45.980 105.860 57.880 ;
      RECT 66.560 57.880 91.560 57.980 ;
      RECT 92.760 57.880 117.760 57.980 ;
      RECT 65.760 57.980 118.160 58.980 ;
      RECT 65.760 58.980 66.160 72.410 ;
      RECT 66.560 58.980 91.560 59.080 ;
      RECT 92.760 58.980 117.760 59.080 ;
      RECT 78.460 59.080 79.660 70.980 ;
      RECT 104.660 59.080 105.860 70.980 ;
      RECT 59.260 71.610 65.760 72.210 ;
      RECT 48.760 88.350 67.560 88.950 ;
      RECT 65.760 89.950 66.160 98.380 ;
      RECT 98.160 89.950 98.560 107.810 ;
      RECT 73.460 91.380 74.660 98.280 ;
      RECT 89.660 91.380 90.860 98.280 ;
      RECT 66.560 98.280 81.560 98.380 ;
      RECT 82.760 98.280 97.760 98.380 ;
      RECT 65.760 98.380 98.160 99.380 ;
      RECT 65.760 99.380 66.160 107.810 ;
      RECT 66.560 99.380 81.560 99.480 ;
      RECT 82.760 99.380 97.760 99.480 ;
      RECT 73.460 99.480 74.660 106.380 ;
      RECT 89.660 99.480 90.860 106.380 ;
      RECT 62.760 107.010 65.760 107.610 ;
      RECT 48.760 165.430 62.260 166.030 ;
      RECT 63.760 169.420 67.560 170.020 ;
      RECT 48.760 169.755 62.260 170.355 ;
      RECT 65.760 171.020 66.160 176.255 ;
      RECT 95.205 171.020 95.605 192.310 ;
      RECT 70.265 172.450 71.465 176.155 ;
      RECT 80.080 172.450 81.280 176.155 ;
      RECT 89.895 172.450 91.095 176.155 ;
      RECT 66.560 176.155 75.175 176.255 ;
      RECT 76.375 176.155 84.990 176.255 ;
      RECT 86.190 176.155 94.805 176.255 ;
      RECT 65.760 176.255 95.205 177.255 ;
      RECT 65.760 177.255 66.160 186.070 ;
      RECT 66.560 177.255 75.175 177.355 ;
      RECT 76.375 177.255 84.990 177.355 ;
      RECT 86.190 177.255 94.805 177.355 ;
      RECT 70.265 177.355 71.465 181.065 ;
      RECT 80.080 177.355 81.280 181.065 ;
      RECT 89.895 177.355 91.095 181.065 ;
      RECT 70.365 181.065 71.365 182.265 ;
      RECT 80.180 181.065 81.180 182.265 ;
      RECT 89.995 181.065 90.995 182.265 ;
      RECT 70.265 182.265 71.465 185.970 ;
      RECT 80.080 182.265 81.280 185.970 ;
      RECT 89.895 182.265 91.095 185.970 ;
      RECT 66.560 185.970 75.175 186.070 ;
      RECT 76.375 185.970 84.990 186.070 ;
      RECT 86.190 185.970 94.805 186.070 ;
      RECT 65.760 186.070 95.205 187.070 ;
      RECT 65.760 187.070 66.160 192.310 ;
      RECT 66.560 187.070 75.175 187.170 ;
      RECT 76.375 187.070 84.990 187.170 ;
      RECT 86.190 187.070 94.805 187.170 ;
      RECT 70.265 187.170 71.465 190.880 ;
      RECT 80.080 187.170 81.280 190.880 ;
      RECT 89.895 187.170 91.095 190.880 ;
      RECT 59.260 191.510 65.760 192.110 ;
      RECT 58.260 196.280 67.560 196.880 ;
      RECT 65.760 197.880 66.160 207.310 ;
      RECT 83.960 197.880 84.360 217.740 ;
      RECT 74.460 199.310 75.660 207.210 ;
      RECT 66.560 207.210 83.560 207.310 ;
      RECT 65.760 207.310 83.960 208.310 ;
      RECT 65.760 208.310 66.160 217.740 ;
      RECT 66.560 208.310 83.560 208.410 ;
      RECT 74.460 208.410 75.660 216.310 ;
      RECT 59.260 216.940 65.760 217.540 ;
    LAYER met5 ;
      RECT 66.560 19.780 91.560 44.780 ;
      RECT 92.760 19.780 117.760 44.780 ;
      RECT 66.560 45.980 91.560 70.980 ;
      RECT 92.760 45.980 117.760 70.980 ;
      RECT 66.560 91.380 81.560 106.380 ;
      RECT 82.760 91.380 97.760 106.380 ;
      RECT 66.560 172.450 75.175 181.065 ;
      RECT 76.375 172.450 84.990 181.065 ;
      RECT 86.190 172.450 94.805 181.065 ;
      RECT 66.560 182.265 75.175 190.880 ;
      RECT 76.375 182.265 84.990 190.880 ;
      RECT 86.190 182.265 94.805 190.880 ;
      RECT 66.560 199.310 83.560 216.310 ;
  END
END tia

END LIBRARY
