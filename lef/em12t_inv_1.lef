VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO em12t_inv_1
  CLASS CORE ;
  FOREIGN em12t_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.445 ;
        RECT 0.145 1.445 0.855 1.615 ;
        RECT 0.145 1.615 0.315 2.635 ;
        RECT 0.605 1.615 0.775 2.295 ;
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
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.410 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.410 1.570 4.270 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.260 1.005 0.425 ;
        RECT 0.835 0.425 1.235 0.595 ;
        RECT 0.835 0.595 1.005 0.765 ;
        RECT 0.605 0.765 1.235 0.935 ;
        RECT 0.605 0.935 1.005 1.105 ;
        RECT 0.605 1.105 1.235 1.275 ;
        RECT 1.065 1.275 1.235 2.465 ;
        RECT 0.605 2.465 1.235 2.635 ;
        RECT 0.835 2.635 1.005 2.805 ;
        RECT 0.835 2.805 1.235 2.975 ;
        RECT 0.835 2.975 1.005 3.145 ;
        RECT 0.835 3.145 1.235 3.315 ;
        RECT 0.835 3.315 1.005 3.485 ;
        RECT 0.835 3.485 1.235 3.655 ;
        RECT 0.835 3.655 1.005 3.820 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.375 0.085 0.545 0.595 ;
        RECT 0.375 2.805 0.545 3.995 ;
        RECT 0.000 3.995 1.380 4.165 ;
  END
END em12t_inv_1

END LIBRARY
