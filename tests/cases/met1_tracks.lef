VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO em12t_tracks
  CLASS CORE ;
  FOREIGN em12t_tracks ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 1.275 ;
      LAYER met1 ;
        RECT 0.085 0.720 0.375 0.980 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 0.775 1.415 1.065 1.645 ;
        RECT 0.850 1.645 0.990 2.095 ;
        RECT 0.775 2.095 1.065 2.325 ;
  END
END em12t_tracks

END LIBRARY
