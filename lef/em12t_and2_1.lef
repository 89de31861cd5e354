VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO em12t_and2_1
  CLASS CORE ;
  FOREIGN em12t_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.445 1.695 2.125 ;
        RECT 1.985 1.445 2.155 2.125 ;
        RECT 1.445 2.125 2.155 2.295 ;
        RECT 1.985 2.295 2.155 2.635 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.445 1.315 1.615 ;
        RECT 1.065 1.615 1.235 2.295 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.410 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.410 2.490 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 0.260 0.545 0.425 ;
        RECT 0.145 0.425 0.545 0.935 ;
        RECT 0.145 0.935 0.315 2.805 ;
        RECT 0.145 2.805 0.545 3.655 ;
        RECT 0.375 3.655 0.545 3.820 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.835 0.085 1.005 0.935 ;
        RECT 1.755 0.260 1.925 1.105 ;
        RECT 0.605 1.105 1.925 1.275 ;
        RECT 0.605 1.275 0.775 2.125 ;
        RECT 0.525 2.125 0.855 2.295 ;
        RECT 0.605 2.295 0.775 2.465 ;
        RECT 0.605 2.465 1.465 2.635 ;
        RECT 1.295 2.635 1.465 3.820 ;
        RECT 0.835 2.805 1.005 3.995 ;
        RECT 1.755 2.805 1.925 3.995 ;
        RECT 0.000 3.995 2.300 4.165 ;
  END
END em12t_and2_1

END LIBRARY
