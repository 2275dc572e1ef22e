VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ifpac_12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 4.08 ;
END ifpac_12t

MACRO ifpac_12t__buf_1
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__buf_1 0.0 0.0 ;
  SIZE 2.3 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.105 0.435 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.48 1.695 2.73 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 2.3 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 2.3 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 2.3 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 2.3 0.085 ;
      RECT 0.175 0.085 0.345 0.81 ;
      RECT 1.955 0.085 2.125 0.81 ;
      RECT 0.605 0.48 0.775 1.105 ;
      RECT 0.605 1.105 1.09 1.275 ;
      RECT 0.605 1.275 0.775 2.73 ;
      RECT 0.175 2.06 0.345 3.995 ;
      RECT 1.955 2.06 2.125 3.995 ;
      RECT 0.0 3.995 2.3 4.165 ;
  END
END ifpac_12t__buf_1

MACRO ifpac_12t__buf_12
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__buf_12 0.0 0.0 ;
  SIZE 5.52 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.785 0.435 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.415 0.34 2.585 1.785 ;
        RECT 3.275 0.34 3.445 1.785 ;
        RECT 4.135 0.34 4.305 1.785 ;
        RECT 4.995 0.34 5.165 1.785 ;
        RECT 2.415 1.785 5.165 1.955 ;
        RECT 2.415 1.955 2.585 3.55 ;
        RECT 3.275 1.955 3.445 3.55 ;
        RECT 4.135 1.955 4.305 3.55 ;
        RECT 4.995 1.955 5.165 3.55 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 5.52 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 5.52 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 5.52 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 5.52 0.085 ;
      RECT 0.175 0.085 0.345 1.305 ;
      RECT 1.035 0.085 1.205 1.305 ;
      RECT 1.985 0.085 2.155 1.35 ;
      RECT 2.845 0.085 3.015 1.35 ;
      RECT 3.705 0.085 3.875 1.35 ;
      RECT 4.565 0.085 4.735 1.35 ;
      RECT 0.605 0.635 0.775 1.785 ;
      RECT 1.465 0.635 1.635 1.785 ;
      RECT 0.605 1.785 1.95 1.955 ;
      RECT 0.605 1.955 0.775 3.23 ;
      RECT 1.465 1.955 1.635 3.23 ;
      RECT 1.985 2.2 2.155 3.995 ;
      RECT 2.845 2.2 3.015 3.995 ;
      RECT 3.705 2.2 3.875 3.995 ;
      RECT 4.565 2.2 4.735 3.995 ;
      RECT 0.175 2.22 0.345 3.995 ;
      RECT 1.035 2.22 1.205 3.995 ;
      RECT 0.0 3.995 5.52 4.165 ;
  END
END ifpac_12t__buf_12

MACRO ifpac_12t__buf_16
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__buf_16 0.0 0.0 ;
  SIZE 6.9 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.475 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.115 0.465 3.285 1.785 ;
        RECT 3.975 0.465 4.145 1.785 ;
        RECT 4.835 0.465 5.005 1.785 ;
        RECT 5.695 0.465 5.865 1.785 ;
        RECT 6.555 0.465 6.725 1.785 ;
        RECT 3.115 1.785 6.725 1.955 ;
        RECT 3.115 1.955 3.285 3.575 ;
        RECT 3.975 1.955 4.145 3.575 ;
        RECT 4.835 1.955 5.005 3.575 ;
        RECT 5.695 1.955 5.865 3.575 ;
        RECT 6.555 1.955 6.725 3.575 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 6.9 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 6.9 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 6.9 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 6.9 0.085 ;
      RECT 0.215 0.085 0.385 1.565 ;
      RECT 1.075 0.085 1.245 1.565 ;
      RECT 1.935 0.085 2.105 1.565 ;
      RECT 2.685 0.085 2.855 1.475 ;
      RECT 3.545 0.085 3.715 1.475 ;
      RECT 4.405 0.085 4.575 1.475 ;
      RECT 5.265 0.085 5.435 1.475 ;
      RECT 6.125 0.085 6.295 1.475 ;
      RECT 0.645 0.555 0.815 1.785 ;
      RECT 1.505 0.555 1.675 1.785 ;
      RECT 0.645 1.785 2.42 1.955 ;
      RECT 0.645 1.955 0.815 3.295 ;
      RECT 1.505 1.955 1.675 3.295 ;
      RECT 2.685 2.225 2.855 3.995 ;
      RECT 3.545 2.225 3.715 3.995 ;
      RECT 4.405 2.225 4.575 3.995 ;
      RECT 5.265 2.225 5.435 3.995 ;
      RECT 6.125 2.225 6.295 3.995 ;
      RECT 0.215 2.285 0.385 3.995 ;
      RECT 1.075 2.285 1.245 3.995 ;
      RECT 1.935 2.285 2.105 3.995 ;
      RECT 0.0 3.995 6.9 4.165 ;
  END
END ifpac_12t__buf_16

MACRO ifpac_12t__buf_2
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__buf_2 0.0 0.0 ;
  SIZE 2.76 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.895 1.445 2.225 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.27 0.775 2.815 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 2.76 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 2.76 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 2.76 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 2.76 0.085 ;
      RECT 0.175 0.085 0.345 0.94 ;
      RECT 1.035 0.085 1.205 0.94 ;
      RECT 1.985 0.085 2.155 0.89 ;
      RECT 1.555 0.56 1.725 1.445 ;
      RECT 1.24 1.445 1.725 1.615 ;
      RECT 1.555 1.615 1.725 2.5 ;
      RECT 0.175 2.145 0.345 3.995 ;
      RECT 1.035 2.145 1.205 3.995 ;
      RECT 1.985 2.17 2.155 3.995 ;
      RECT 0.0 3.995 2.76 4.165 ;
  END
END ifpac_12t__buf_2

MACRO ifpac_12t__buf_4
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__buf_4 0.0 0.0 ;
  SIZE 2.76 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.445 2.655 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.38 0.345 1.445 ;
        RECT 1.035 0.38 1.205 1.445 ;
        RECT 0.175 1.445 1.205 1.615 ;
        RECT 0.175 1.615 0.345 3.12 ;
        RECT 1.035 1.615 1.205 3.12 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 2.76 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 2.76 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 2.76 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 2.76 0.085 ;
      RECT 0.605 0.085 0.775 1.05 ;
      RECT 1.465 0.085 1.635 1.05 ;
      RECT 2.415 0.085 2.585 1.16 ;
      RECT 1.985 0.49 2.155 1.445 ;
      RECT 1.67 1.445 2.155 1.615 ;
      RECT 1.985 1.615 2.155 2.815 ;
      RECT 0.605 2.11 0.775 3.995 ;
      RECT 1.465 2.11 1.635 3.995 ;
      RECT 2.415 2.145 2.585 3.995 ;
      RECT 0.0 3.995 2.76 4.165 ;
  END
END ifpac_12t__buf_4

MACRO ifpac_12t__buf_8
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__buf_8 0.0 0.0 ;
  SIZE 4.14 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.785 0.435 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.3 2.155 1.785 ;
        RECT 2.845 0.3 3.015 1.785 ;
        RECT 3.705 0.3 3.875 1.785 ;
        RECT 1.985 1.785 3.875 1.955 ;
        RECT 1.985 1.955 2.155 3.335 ;
        RECT 2.845 1.955 3.015 3.335 ;
        RECT 3.705 1.955 3.875 3.335 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 4.14 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 4.14 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 4.14 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 4.14 0.085 ;
      RECT 0.175 0.085 0.345 1.345 ;
      RECT 1.035 0.085 1.205 1.345 ;
      RECT 1.555 0.085 1.725 1.31 ;
      RECT 2.415 0.085 2.585 1.31 ;
      RECT 3.275 0.085 3.445 1.31 ;
      RECT 0.605 0.335 0.775 1.785 ;
      RECT 0.605 1.785 1.52 1.955 ;
      RECT 0.605 1.955 0.775 3.295 ;
      RECT 0.175 2.285 0.345 3.995 ;
      RECT 1.035 2.285 1.205 3.995 ;
      RECT 1.555 2.325 1.725 3.995 ;
      RECT 2.415 2.325 2.585 3.995 ;
      RECT 3.275 2.325 3.445 3.995 ;
      RECT 0.0 3.995 4.14 4.165 ;
  END
END ifpac_12t__buf_8

MACRO ifpac_12t__clkbuf_16
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__clkbuf_16 0.0 0.0 ;
  SIZE 6.9 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.445 0.435 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.415 0.575 2.585 1.445 ;
        RECT 3.275 0.575 3.445 1.445 ;
        RECT 4.135 0.575 4.305 1.445 ;
        RECT 4.995 0.575 5.165 1.445 ;
        RECT 5.855 0.575 6.025 1.445 ;
        RECT 2.415 1.445 6.025 1.615 ;
        RECT 2.415 1.615 2.585 3.575 ;
        RECT 3.275 1.615 3.445 3.575 ;
        RECT 4.135 1.615 4.305 3.575 ;
        RECT 4.995 1.615 5.165 3.575 ;
        RECT 5.855 1.615 6.025 3.575 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 6.9 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 6.9 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 6.9 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 6.9 0.085 ;
      RECT 0.175 0.085 0.345 1.13 ;
      RECT 1.035 0.085 1.205 1.13 ;
      RECT 1.985 0.085 2.155 1.245 ;
      RECT 2.845 0.085 3.015 1.245 ;
      RECT 3.705 0.085 3.875 1.245 ;
      RECT 4.565 0.085 4.735 1.245 ;
      RECT 5.425 0.085 5.595 1.245 ;
      RECT 6.285 0.085 6.455 1.245 ;
      RECT 0.605 0.8 0.775 1.445 ;
      RECT 1.465 0.8 1.635 1.445 ;
      RECT 0.605 1.445 1.95 1.615 ;
      RECT 0.605 1.615 0.775 3.445 ;
      RECT 1.465 1.615 1.635 3.445 ;
      RECT 0.175 2.095 0.345 3.995 ;
      RECT 1.035 2.095 1.205 3.995 ;
      RECT 1.985 2.225 2.155 3.995 ;
      RECT 2.845 2.225 3.015 3.995 ;
      RECT 3.705 2.225 3.875 3.995 ;
      RECT 4.565 2.225 4.735 3.995 ;
      RECT 5.425 2.225 5.595 3.995 ;
      RECT 6.285 2.225 6.455 3.995 ;
      RECT 0.0 3.995 6.9 4.165 ;
  END
END ifpac_12t__clkbuf_16

MACRO ifpac_12t__clkbuf_2
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__clkbuf_2 0.0 0.0 ;
  SIZE 2.76 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.535 1.105 0.865 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.535 2.155 3.1 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 2.76 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 2.76 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 2.76 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 2.76 0.085 ;
      RECT 0.605 0.085 0.775 0.865 ;
      RECT 1.555 0.085 1.725 0.865 ;
      RECT 2.415 0.085 2.585 0.865 ;
      RECT 1.035 0.535 1.205 1.105 ;
      RECT 1.035 1.105 1.52 1.275 ;
      RECT 1.035 1.275 1.205 3.1 ;
      RECT 0.605 2.09 0.775 3.995 ;
      RECT 1.555 2.09 1.725 3.995 ;
      RECT 2.415 2.09 2.585 3.995 ;
      RECT 0.0 3.995 2.76 4.165 ;
  END
END ifpac_12t__clkbuf_2

MACRO ifpac_12t__clkbuf_4
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__clkbuf_4 0.0 0.0 ;
  SIZE 2.76 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.105 2.655 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.395 0.345 1.105 ;
        RECT 1.035 0.395 1.205 1.105 ;
        RECT 0.175 1.105 1.205 1.275 ;
        RECT 0.175 1.275 0.345 3.445 ;
        RECT 1.035 1.275 1.205 3.445 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 2.76 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 2.76 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 2.76 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 2.76 0.085 ;
      RECT 0.605 0.085 0.775 0.725 ;
      RECT 1.465 0.085 1.635 0.725 ;
      RECT 2.415 0.085 2.585 0.8 ;
      RECT 1.985 0.47 2.155 1.105 ;
      RECT 1.67 1.105 2.155 1.275 ;
      RECT 1.985 1.275 2.155 3.1 ;
      RECT 2.415 2.09 2.585 3.995 ;
      RECT 0.605 2.095 0.775 3.995 ;
      RECT 1.465 2.095 1.635 3.995 ;
      RECT 0.0 3.995 2.76 4.165 ;
  END
END ifpac_12t__clkbuf_4

MACRO ifpac_12t__clkbuf_8
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__clkbuf_8 0.0 0.0 ;
  SIZE 4.14 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.445 0.435 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.575 2.155 1.445 ;
        RECT 2.845 0.575 3.015 1.445 ;
        RECT 3.705 0.575 3.875 1.445 ;
        RECT 1.985 1.445 3.875 1.615 ;
        RECT 1.985 1.615 2.155 3.75 ;
        RECT 2.845 1.615 3.015 3.75 ;
        RECT 3.705 1.615 3.875 3.75 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 4.14 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 4.14 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 4.14 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 4.14 0.085 ;
      RECT 0.175 0.085 0.345 1.205 ;
      RECT 1.035 0.085 1.205 1.205 ;
      RECT 1.555 0.085 1.725 1.245 ;
      RECT 2.415 0.085 2.585 1.245 ;
      RECT 3.275 0.085 3.445 1.245 ;
      RECT 0.605 0.875 0.775 1.445 ;
      RECT 0.605 1.445 1.52 1.615 ;
      RECT 0.605 1.615 0.775 3.1 ;
      RECT 1.555 2.06 1.725 3.995 ;
      RECT 2.415 2.06 2.585 3.995 ;
      RECT 3.275 2.06 3.445 3.995 ;
      RECT 0.175 2.09 0.345 3.995 ;
      RECT 1.035 2.09 1.205 3.995 ;
      RECT 0.0 3.995 4.14 4.165 ;
  END
END ifpac_12t__clkbuf_8

MACRO ifpac_12t__clkinv_2
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__clkinv_2 0.0 0.0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.105 0.435 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.345 0.775 3.185 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.38 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.38 0.085 ;
      RECT 0.175 0.085 0.345 0.675 ;
      RECT 1.035 0.085 1.205 0.675 ;
      RECT 0.175 2.175 0.345 3.995 ;
      RECT 1.035 2.175 1.205 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__clkinv_2

MACRO ifpac_12t__clkinv_4
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__clkinv_4 0.0 0.0 ;
  SIZE 1.84 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.405 1.785 1.735 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.91 0.375 1.785 ;
        RECT 1.065 0.91 1.235 1.785 ;
        RECT 0.205 1.785 1.235 1.955 ;
        RECT 0.205 1.955 0.375 3.67 ;
        RECT 1.065 1.955 1.235 3.67 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.84 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.84 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.84 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.84 0.085 ;
      RECT 0.635 0.085 0.805 1.58 ;
      RECT 1.495 0.085 1.665 1.58 ;
      RECT 0.635 2.32 0.805 3.995 ;
      RECT 1.495 2.32 1.665 3.995 ;
      RECT 0.0 3.995 1.84 4.165 ;
  END
END ifpac_12t__clkinv_4

MACRO ifpac_12t__clkinv_8
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__clkinv_8 0.0 0.0 ;
  SIZE 3.22 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.785 1.785 3.115 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.725 0.91 0.895 1.785 ;
        RECT 1.585 0.91 1.755 1.785 ;
        RECT 2.445 0.91 2.615 1.785 ;
        RECT 0.725 1.785 2.615 1.955 ;
        RECT 0.725 1.955 0.895 3.665 ;
        RECT 1.585 1.955 1.755 3.665 ;
        RECT 2.445 1.955 2.615 3.665 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 3.22 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 3.22 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 3.22 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 3.22 0.085 ;
      RECT 0.295 0.085 0.465 1.58 ;
      RECT 1.155 0.085 1.325 1.58 ;
      RECT 2.015 0.085 2.185 1.58 ;
      RECT 2.875 0.085 3.045 1.58 ;
      RECT 0.295 2.315 0.465 3.995 ;
      RECT 1.155 2.315 1.325 3.995 ;
      RECT 2.015 2.315 2.185 3.995 ;
      RECT 2.875 2.315 3.045 3.995 ;
      RECT 0.0 3.995 3.22 4.165 ;
  END
END ifpac_12t__clkinv_8

MACRO ifpac_12t__decap_4
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__decap_4 0.0 0.0 ;
  SIZE 1.84 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.84 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.84 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.84 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.84 0.085 ;
      RECT 0.405 0.085 0.735 0.255 ;
      RECT 0.175 2.095 0.345 3.995 ;
      RECT 1.495 2.095 1.665 3.995 ;
      RECT 0.0 3.995 1.84 4.165 ;
  END
END ifpac_12t__decap_4

MACRO ifpac_12t__decap_8
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__decap_8 0.0 0.0 ;
  SIZE 3.68 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 3.68 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 3.68 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 3.68 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 3.68 0.085 ;
      RECT 0.405 0.085 0.735 0.255 ;
      RECT 0.175 2.095 0.345 3.995 ;
      RECT 3.335 2.095 3.505 3.995 ;
      RECT 0.0 3.995 3.68 4.165 ;
  END
END ifpac_12t__decap_8

MACRO ifpac_12t__fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__fill_1 0.0 0.0 ;
  SIZE 0.46 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 0.46 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 0.46 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 0.46 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 0.46 0.085 ;
      RECT 0.0 3.995 0.46 4.165 ;
  END
END ifpac_12t__fill_1

MACRO ifpac_12t__fill_2
  CLASS CORE SPACER ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__fill_2 0.0 0.0 ;
  SIZE 0.92 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 0.92 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 0.92 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 0.92 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 0.92 0.085 ;
      RECT 0.0 3.995 0.92 4.165 ;
  END
END ifpac_12t__fill_2

MACRO ifpac_12t__fill_4
  CLASS CORE SPACER ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__fill_4 0.0 0.0 ;
  SIZE 1.84 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.84 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.84 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.84 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.84 0.085 ;
      RECT 0.0 3.995 1.84 4.165 ;
  END
END ifpac_12t__fill_4

MACRO ifpac_12t__fill_8
  CLASS CORE SPACER ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__fill_8 0.0 0.0 ;
  SIZE 3.68 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 3.68 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 3.68 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 3.68 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 3.68 0.085 ;
      RECT 0.0 3.995 3.68 4.165 ;
  END
END ifpac_12t__fill_8

MACRO ifpac_12t__inv_1
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__inv_1 0.0 0.0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 1.445 1.275 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.585 0.775 2.815 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.38 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.38 0.085 ;
      RECT 0.175 0.085 0.345 1.255 ;
      RECT 0.175 2.145 0.345 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__inv_1

MACRO ifpac_12t__inv_12
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__inv_12 0.0 0.0 ;
  SIZE 3.68 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.785 0.435 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.34 0.925 1.785 ;
        RECT 1.615 0.34 1.785 1.785 ;
        RECT 2.475 0.34 2.645 1.785 ;
        RECT 3.335 0.34 3.505 1.785 ;
        RECT 0.755 1.785 3.505 1.955 ;
        RECT 0.755 1.955 0.925 3.55 ;
        RECT 1.615 1.955 1.785 3.55 ;
        RECT 2.475 1.955 2.645 3.55 ;
        RECT 3.335 1.955 3.505 3.55 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 3.68 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 3.68 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 3.68 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 3.68 0.085 ;
      RECT 0.325 0.085 0.495 1.35 ;
      RECT 1.185 0.085 1.355 1.35 ;
      RECT 2.045 0.085 2.215 1.35 ;
      RECT 2.905 0.085 3.075 1.35 ;
      RECT 0.325 2.2 0.495 3.995 ;
      RECT 1.185 2.2 1.355 3.995 ;
      RECT 2.045 2.2 2.215 3.995 ;
      RECT 2.905 2.2 3.075 3.995 ;
      RECT 0.0 3.995 3.68 4.165 ;
  END
END ifpac_12t__inv_12

MACRO ifpac_12t__inv_16
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__inv_16 0.0 0.0 ;
  SIZE 4.6 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.785 0.435 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.465 0.775 1.785 ;
        RECT 1.465 0.465 1.635 1.785 ;
        RECT 2.325 0.465 2.495 1.785 ;
        RECT 3.185 0.465 3.355 1.785 ;
        RECT 4.045 0.465 4.215 1.785 ;
        RECT 0.605 1.785 4.215 1.955 ;
        RECT 0.605 1.955 0.775 3.575 ;
        RECT 1.465 1.955 1.635 3.575 ;
        RECT 2.325 1.955 2.495 3.575 ;
        RECT 3.185 1.955 3.355 3.575 ;
        RECT 4.045 1.955 4.215 3.575 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 4.6 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 4.6 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 4.6 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 4.6 0.085 ;
      RECT 0.175 0.085 0.345 1.475 ;
      RECT 1.035 0.085 1.205 1.475 ;
      RECT 1.895 0.085 2.065 1.475 ;
      RECT 2.755 0.085 2.925 1.475 ;
      RECT 3.615 0.085 3.785 1.475 ;
      RECT 0.175 2.225 0.345 3.995 ;
      RECT 1.035 2.225 1.205 3.995 ;
      RECT 1.895 2.225 2.065 3.995 ;
      RECT 2.755 2.225 2.925 3.995 ;
      RECT 3.615 2.225 3.785 3.995 ;
      RECT 0.0 3.995 4.6 4.165 ;
  END
END ifpac_12t__inv_16

MACRO ifpac_12t__inv_2
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__inv_2 0.0 0.0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 1.445 0.435 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.27 0.775 2.815 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.38 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.38 0.085 ;
      RECT 0.175 0.085 0.345 0.94 ;
      RECT 1.035 0.085 1.205 0.94 ;
      RECT 0.175 2.145 0.345 3.995 ;
      RECT 1.035 2.145 1.205 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__inv_2

MACRO ifpac_12t__inv_4
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__inv_4 0.0 0.0 ;
  SIZE 1.84 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.135 1.445 0.465 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.38 0.805 1.445 ;
        RECT 1.495 0.38 1.665 1.445 ;
        RECT 0.635 1.445 1.665 1.615 ;
        RECT 0.635 1.615 0.805 3.12 ;
        RECT 1.495 1.615 1.665 3.12 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.84 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.84 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.84 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.84 0.085 ;
      RECT 0.205 0.085 0.375 1.05 ;
      RECT 1.065 0.085 1.235 1.05 ;
      RECT 0.205 2.11 0.375 3.995 ;
      RECT 1.065 2.11 1.235 3.995 ;
      RECT 0.0 3.995 1.84 4.165 ;
  END
END ifpac_12t__inv_4

MACRO ifpac_12t__inv_8
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__inv_8 0.0 0.0 ;
  SIZE 2.76 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.475 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.695 0.3 0.865 1.785 ;
        RECT 1.555 0.3 1.725 1.785 ;
        RECT 2.415 0.3 2.585 1.785 ;
        RECT 0.695 1.785 2.585 1.955 ;
        RECT 0.695 1.955 0.865 3.335 ;
        RECT 1.555 1.955 1.725 3.335 ;
        RECT 2.415 1.955 2.585 3.335 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 2.76 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 2.76 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 2.76 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 2.76 0.085 ;
      RECT 0.265 0.085 0.435 1.31 ;
      RECT 1.125 0.085 1.295 1.31 ;
      RECT 1.985 0.085 2.155 1.31 ;
      RECT 0.265 2.325 0.435 3.995 ;
      RECT 1.125 2.325 1.295 3.995 ;
      RECT 1.985 2.325 2.155 3.995 ;
      RECT 0.0 3.995 2.76 4.165 ;
  END
END ifpac_12t__inv_8

MACRO ifpac_12t__tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__tap_1 0.0 0.0 ;
  SIZE 0.46 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 0.46 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 0.46 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 0.46 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 0.46 0.085 ;
      RECT 0.135 0.085 0.305 0.505 ;
      RECT 0.135 3.57 0.305 3.995 ;
      RECT 0.0 3.995 0.46 4.165 ;
  END
END ifpac_12t__tap_1

MACRO ifpac_12t__tiehi_1
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__tiehi_1 0.0 0.0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.215 0.775 2.545 ;
    END
  END HI
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.38 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.38 0.085 ;
      RECT 0.175 0.085 0.345 0.87 ;
      RECT 0.605 0.54 0.775 1.105 ;
      RECT 0.605 1.105 0.935 1.275 ;
      RECT 0.175 2.215 0.345 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__tiehi_1

MACRO ifpac_12t__tielo_1
  CLASS CORE ;
  ORIGIN 0.0 0.0 ;
  FOREIGN ifpac_12t__tielo_1 0.0 0.0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ifpac_12t ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.54 0.775 0.87 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.0 1.9 1.38 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.21 0.0 0.25 0.04 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.0 -0.085 1.38 0.085 ;
      RECT 0.175 0.085 0.345 0.87 ;
      RECT 0.605 1.105 0.935 1.275 ;
      RECT 0.605 1.275 0.775 2.455 ;
      RECT 0.175 2.125 0.345 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__tielo_1

END LIBRARY
