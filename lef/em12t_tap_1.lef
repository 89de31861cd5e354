VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO em12t_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN em12t_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.145 0.085 0.315 0.690 ;
        RECT 0.145 3.390 0.315 3.995 ;
        RECT 0.000 3.995 0.460 4.165 ;
  END
END em12t_tap_1

END LIBRARY
