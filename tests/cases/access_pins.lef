VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO em12t_access_pins
  CLASS CORE ;
  FOREIGN em12t_access_pins ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 1.275 ;
      LAYER met1 ;
        RECT 1.980 2.125 2.160 2.265 ;
        RECT 2.460 1.500 2.600 2.300 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.775 0.850 ;
        RECT 0.605 0.850 0.775 0.935 ;
        RECT 0.605 1.110 0.775 1.275 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.085 2.700 0.835 2.840 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 2.615 1.955 ;
      LAYER met1 ;
        RECT 0.085 1.755 0.835 1.985 ;
    END
  END Y
  OBS
      LAYER met1 ;
        RECT 1.310 1.500 1.450 2.300 ;
  END
END em12t_access_pins

MACRO em12t_access_two
  CLASS CORE ;
  FOREIGN em12t_access_two ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 0.935 ;
    END
  END P
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.425 0.775 1.615 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
END em12t_access_two

MACRO em12t_access_three
  CLASS CORE ;
  FOREIGN em12t_access_three ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
END em12t_access_three

MACRO em12t_access_strap
  CLASS CORE ;
  FOREIGN em12t_access_strap ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE em12t_unit ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.145 1.120 2.615 1.260 ;
    END
  END S
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.010 1.415 1.300 1.645 ;
    END
  END T
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
END em12t_access_strap

END LIBRARY
