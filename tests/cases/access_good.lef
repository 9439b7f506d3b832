# A cell of our own writing for the pin-access tests: two li1 pins, each a 0.17 um
# column centred on a met2 track (x = 0.23 + 0.46 k) and crossing several met1 tracks
# (y = 0.17 + 0.34 k), so OpenROAD finds via access points on track crossings.
# tests/test_routability.py damages copies of it (OBS over a pin, pin moved / shrunk).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE slewlab_tall
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END slewlab_tall

MACRO acc_buf
  CLASS CORE ;
  FOREIGN acc_buf ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE slewlab_tall ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.020 0.315 2.380 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.850 1.235 4.250 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.605 0.850 0.775 4.250 ;
  END
END acc_buf

END LIBRARY
