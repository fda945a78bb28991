# =============================================================================
# out_core.lef    Written by lumen_hyst/lef.py from the layout; do not edit
# =============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO out_core
    CLASS PAD ;
    ORIGIN 0.000 0.000 ;
    FOREIGN out_core 0.000 0.000 ;
    SIZE 20.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.255 117.030 4.545 180.000 ;
      LAYER Metal3 ;
        RECT 4.150 179.710 4.650 180.000 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.395 143.805 11.685 180.000 ;
      LAYER Metal3 ;
        RECT 11.290 179.710 11.790 180.000 ;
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
      RECT 4.955 104.000 5.345 107.500 ;
      RECT 5.785 104.000 6.175 125.000 ;
      RECT 7.210 104.030 8.050 104.970 ;
      RECT 4.205 117.030 4.595 117.420 ;
      RECT 4.955 124.000 5.345 127.795 ;
      RECT 7.210 127.130 8.050 128.070 ;
      RECT 6.570 136.805 13.610 159.195 ;
      RECT 5.785 143.805 6.175 144.195 ;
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
      RECT 7.435 104.305 7.825 104.695 ;
      RECT 4.955 105.555 5.345 105.945 ;
      RECT 4.205 117.030 4.255 117.420 ;
      RECT 4.545 117.030 4.595 117.420 ;
      RECT 1.850 118.305 2.350 148.695 ;
      RECT 17.650 118.305 18.150 148.695 ;
      RECT 5.785 120.305 6.175 144.195 ;
      RECT 4.955 127.405 5.345 127.795 ;
      RECT 7.435 127.405 7.825 127.795 ;
      RECT 12.995 136.805 13.385 137.195 ;
      RECT 11.345 143.805 11.395 144.195 ;
      RECT 11.685 143.805 11.735 144.195 ;
      RECT 0.405 156.805 0.795 157.195 ;
      RECT 19.205 156.805 19.595 157.195 ;
      RECT 12.995 158.805 13.385 159.195 ;
      RECT 0.405 166.805 0.795 167.195 ;
      RECT 19.205 166.805 19.595 167.195 ;
    LAYER Metal3 ;
      RECT 12.995 136.805 13.385 137.195 ;
      RECT 12.995 158.805 13.385 159.195 ;
    LAYER Metal4 ;
      RECT 12.995 136.805 13.385 140.000 ;
      RECT 15.000 155.800 17.000 161.700 ;
      RECT 3.000 156.300 5.000 162.200 ;
      RECT 12.995 158.805 13.385 162.200 ;
    LAYER Via1 ;
      RECT 1.155 60.605 1.345 60.795 ;
      RECT 18.655 60.605 18.845 60.795 ;
      RECT 7.535 104.405 7.725 104.595 ;
      RECT 5.055 105.655 5.245 105.845 ;
      RECT 4.305 117.130 4.495 117.320 ;
      RECT 5.885 120.405 6.075 120.595 ;
      RECT 5.055 127.505 5.245 127.695 ;
      RECT 7.535 127.505 7.725 127.695 ;
      RECT 0.505 129.905 0.695 130.095 ;
      RECT 19.305 129.905 19.495 130.095 ;
      RECT 13.095 136.905 13.285 137.095 ;
      RECT 5.885 143.905 6.075 144.095 ;
      RECT 11.445 143.905 11.635 144.095 ;
      RECT 2.005 148.405 2.195 148.595 ;
      RECT 17.805 148.405 17.995 148.595 ;
      RECT 0.505 156.905 0.695 157.095 ;
      RECT 19.305 156.905 19.495 157.095 ;
      RECT 13.095 158.905 13.285 159.095 ;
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
      RECT 7.535 104.405 7.725 104.595 ;
      RECT 5.055 105.655 5.245 105.845 ;
      RECT 1.155 106.155 1.345 106.345 ;
      RECT 18.655 106.155 18.845 106.345 ;
      RECT 2.005 118.405 2.195 118.595 ;
      RECT 17.805 118.405 17.995 118.595 ;
      RECT 5.055 127.505 5.245 127.695 ;
      RECT 7.535 127.505 7.725 127.695 ;
      RECT 0.505 129.905 0.695 130.095 ;
      RECT 19.305 129.905 19.495 130.095 ;
      RECT 13.095 136.905 13.285 137.095 ;
      RECT 0.505 156.905 0.695 157.095 ;
      RECT 19.305 156.905 19.495 157.095 ;
      RECT 13.095 158.905 13.285 159.095 ;
      RECT 0.505 166.905 0.695 167.095 ;
      RECT 19.305 166.905 19.495 167.095 ;
      RECT 4.305 179.760 4.495 179.950 ;
      RECT 11.445 179.760 11.635 179.950 ;
  END
END out_core

END LIBRARY
