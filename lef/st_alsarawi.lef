# =============================================================================
# st_alsarawi.lef    Written by lumen_hyst/lef.py from the layout; do not edit
# =============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO st_alsarawi
    CLASS PAD ;
    ORIGIN 0.000 0.000 ;
    FOREIGN st_alsarawi 0.000 0.000 ;
    SIZE 20.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.255 116.805 4.545 180.000 ;
      LAYER Metal3 ;
        RECT 4.150 179.710 4.650 180.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.355 116.855 12.645 180.000 ;
      LAYER Metal3 ;
        RECT 12.250 179.710 12.750 180.000 ;
    END
  END Y
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 20.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 20.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 20.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 20.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 20.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 20.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 20.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 20.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 20.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 20.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 20.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 20.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 20.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 20.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 20.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 20.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 20.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 20.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 20.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 20.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 20.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 20.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 20.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 20.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 20.000 132.500 ;
    END
  END iovss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 20.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 20.000 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 20.000 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 20.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 20.000 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 20.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 20.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 20.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 6.000 2.500 33.000 ;
      RECT 17.500 6.000 20.000 33.000 ;
      RECT 0.000 34.000 2.500 61.000 ;
      RECT 17.500 34.000 20.000 61.000 ;
      RECT 0.000 65.000 2.500 140.170 ;
      RECT 17.500 65.000 20.000 140.170 ;
      RECT 12.210 100.155 13.395 100.545 ;
      RECT 4.955 101.250 5.345 109.250 ;
      RECT 5.870 101.250 13.395 133.350 ;
      RECT 14.080 104.780 14.920 105.720 ;
      RECT 4.205 116.805 4.595 117.195 ;
      RECT 4.955 125.350 5.345 133.350 ;
      RECT 14.080 128.880 14.920 129.820 ;
      RECT 12.210 134.055 13.395 134.445 ;
      RECT 0.000 148.305 2.500 148.695 ;
      RECT 17.500 148.305 20.000 148.695 ;
      RECT 0.000 156.805 2.500 157.195 ;
      RECT 17.500 156.805 20.000 157.195 ;
      RECT 0.000 166.805 2.500 167.195 ;
      RECT 17.500 166.805 20.000 167.195 ;
    LAYER Metal2 ;
      RECT 0.405 19.555 0.795 130.195 ;
      RECT 19.205 19.555 19.595 130.195 ;
      RECT 1.000 60.505 1.500 66.695 ;
      RECT 18.500 60.505 19.000 66.695 ;
      RECT 1.055 78.555 1.445 106.445 ;
      RECT 18.555 78.555 18.945 106.445 ;
      RECT 13.005 100.155 13.395 134.445 ;
      RECT 4.955 105.055 5.345 105.445 ;
      RECT 6.615 105.055 7.005 105.445 ;
      RECT 8.275 105.055 8.665 105.445 ;
      RECT 9.935 105.055 10.325 105.445 ;
      RECT 11.595 105.055 11.985 105.445 ;
      RECT 14.305 105.055 14.695 105.445 ;
      RECT 4.205 116.805 4.255 117.195 ;
      RECT 4.545 116.805 4.595 117.195 ;
      RECT 6.585 116.805 12.355 117.195 ;
      RECT 1.850 118.305 2.350 148.695 ;
      RECT 17.650 118.305 18.150 148.695 ;
      RECT 4.955 129.155 5.345 129.545 ;
      RECT 6.615 129.155 7.005 129.545 ;
      RECT 8.275 129.155 8.665 129.545 ;
      RECT 9.935 129.155 10.325 129.545 ;
      RECT 11.595 129.155 11.985 129.545 ;
      RECT 14.305 129.155 14.695 129.545 ;
      RECT 0.405 156.805 0.795 157.195 ;
      RECT 19.205 156.805 19.595 157.195 ;
      RECT 0.405 166.805 0.795 167.195 ;
      RECT 19.205 166.805 19.595 167.195 ;
    LAYER Metal4 ;
      RECT 15.000 155.800 17.000 161.700 ;
      RECT 3.000 156.300 5.000 162.200 ;
    LAYER Via1 ;
      RECT 1.155 60.605 1.345 60.795 ;
      RECT 18.655 60.605 18.845 60.795 ;
      RECT 13.105 100.255 13.295 100.445 ;
      RECT 5.055 105.155 5.245 105.345 ;
      RECT 6.715 105.155 6.905 105.345 ;
      RECT 8.375 105.155 8.565 105.345 ;
      RECT 10.035 105.155 10.225 105.345 ;
      RECT 11.695 105.155 11.885 105.345 ;
      RECT 14.405 105.155 14.595 105.345 ;
      RECT 4.305 116.905 4.495 117.095 ;
      RECT 6.685 116.905 6.875 117.095 ;
      RECT 13.105 116.905 13.295 117.095 ;
      RECT 5.055 129.255 5.245 129.445 ;
      RECT 6.715 129.255 6.905 129.445 ;
      RECT 8.375 129.255 8.565 129.445 ;
      RECT 10.035 129.255 10.225 129.445 ;
      RECT 11.695 129.255 11.885 129.445 ;
      RECT 14.405 129.255 14.595 129.445 ;
      RECT 0.505 129.905 0.695 130.095 ;
      RECT 19.305 129.905 19.495 130.095 ;
      RECT 13.105 134.155 13.295 134.345 ;
      RECT 2.005 148.405 2.195 148.595 ;
      RECT 17.805 148.405 17.995 148.595 ;
      RECT 0.505 156.905 0.695 157.095 ;
      RECT 19.305 156.905 19.495 157.095 ;
      RECT 0.505 166.905 0.695 167.095 ;
      RECT 19.305 166.905 19.495 167.095 ;
    LAYER Via2 ;
      RECT 0.505 19.655 0.695 19.845 ;
      RECT 19.305 19.655 19.495 19.845 ;
      RECT 0.505 47.155 0.695 47.345 ;
      RECT 19.305 47.155 19.495 47.345 ;
      RECT 1.155 66.405 1.345 66.595 ;
      RECT 18.655 66.405 18.845 66.595 ;
      RECT 1.155 78.655 1.345 78.845 ;
      RECT 18.655 78.655 18.845 78.845 ;
      RECT 5.055 105.155 5.245 105.345 ;
      RECT 6.715 105.155 6.905 105.345 ;
      RECT 8.375 105.155 8.565 105.345 ;
      RECT 10.035 105.155 10.225 105.345 ;
      RECT 11.695 105.155 11.885 105.345 ;
      RECT 14.405 105.155 14.595 105.345 ;
      RECT 1.155 106.155 1.345 106.345 ;
      RECT 18.655 106.155 18.845 106.345 ;
      RECT 2.005 118.405 2.195 118.595 ;
      RECT 17.805 118.405 17.995 118.595 ;
      RECT 5.055 129.255 5.245 129.445 ;
      RECT 6.715 129.255 6.905 129.445 ;
      RECT 8.375 129.255 8.565 129.445 ;
      RECT 10.035 129.255 10.225 129.445 ;
      RECT 11.695 129.255 11.885 129.445 ;
      RECT 14.405 129.255 14.595 129.445 ;
      RECT 0.505 129.905 0.695 130.095 ;
      RECT 19.305 129.905 19.495 130.095 ;
      RECT 0.505 156.905 0.695 157.095 ;
      RECT 19.305 156.905 19.495 157.095 ;
      RECT 0.505 166.905 0.695 167.095 ;
      RECT 19.305 166.905 19.495 167.095 ;
      RECT 4.305 179.760 4.495 179.950 ;
      RECT 12.405 179.760 12.595 179.950 ;
  END
END st_alsarawi

END LIBRARY
