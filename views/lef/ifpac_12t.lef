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
        RECT 1.865 1.105 2.195 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.575 0.48 0.745 1.105 ;
        RECT 0.145 1.105 0.745 1.275 ;
        RECT 0.575 1.275 0.745 2.73 ;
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
      RECT 1.005 0.085 1.175 0.81 ;
      RECT 1.955 0.085 2.125 0.81 ;
      RECT 1.525 0.48 1.695 1.105 ;
      RECT 1.21 1.105 1.695 1.275 ;
      RECT 1.525 1.275 1.695 2.73 ;
      RECT 1.005 2.06 1.175 3.995 ;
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
        RECT 5.085 1.785 5.415 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.65 0.34 0.82 1.785 ;
        RECT 1.51 0.34 1.68 1.785 ;
        RECT 2.37 0.34 2.54 1.785 ;
        RECT 3.23 0.34 3.4 1.785 ;
        RECT 0.65 1.785 3.4 1.955 ;
        RECT 0.65 1.955 0.82 3.55 ;
        RECT 1.51 1.955 1.68 3.55 ;
        RECT 2.37 1.955 2.54 3.55 ;
        RECT 3.23 1.955 3.4 3.55 ;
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
      RECT 0.22 0.085 0.39 1.35 ;
      RECT 1.08 0.085 1.25 1.35 ;
      RECT 1.94 0.085 2.11 1.35 ;
      RECT 2.8 0.085 2.97 1.35 ;
      RECT 4.315 0.085 4.485 1.305 ;
      RECT 5.175 0.085 5.345 1.305 ;
      RECT 3.885 0.635 4.055 1.785 ;
      RECT 4.745 0.635 4.915 1.785 ;
      RECT 3.57 1.785 4.915 1.955 ;
      RECT 3.885 1.955 4.055 3.23 ;
      RECT 4.745 1.955 4.915 3.23 ;
      RECT 0.22 2.2 0.39 3.995 ;
      RECT 1.08 2.2 1.25 3.995 ;
      RECT 1.94 2.2 2.11 3.995 ;
      RECT 2.8 2.2 2.97 3.995 ;
      RECT 4.315 2.22 4.485 3.995 ;
      RECT 5.175 2.22 5.345 3.995 ;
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
        RECT 0.105 1.785 0.435 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.55 0.36 2.72 1.785 ;
        RECT 3.41 0.36 3.58 1.785 ;
        RECT 4.27 0.36 4.44 1.785 ;
        RECT 5.13 0.36 5.3 1.785 ;
        RECT 5.99 0.36 6.16 1.785 ;
        RECT 2.55 1.785 6.295 1.955 ;
        RECT 2.55 1.955 2.72 3.575 ;
        RECT 3.41 1.955 3.58 3.575 ;
        RECT 4.27 1.955 4.44 3.575 ;
        RECT 5.13 1.955 5.3 3.575 ;
        RECT 5.99 1.955 6.16 3.575 ;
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
      RECT 0.175 0.085 0.345 1.46 ;
      RECT 1.035 0.085 1.205 1.46 ;
      RECT 1.895 0.085 2.065 1.46 ;
      RECT 2.98 0.085 3.15 1.37 ;
      RECT 3.84 0.085 4.01 1.37 ;
      RECT 4.7 0.085 4.87 1.37 ;
      RECT 5.56 0.085 5.73 1.37 ;
      RECT 6.42 0.085 6.59 1.37 ;
      RECT 0.605 0.45 0.775 1.785 ;
      RECT 1.465 0.45 1.635 1.785 ;
      RECT 0.605 1.785 2.38 1.955 ;
      RECT 0.605 1.955 0.775 3.295 ;
      RECT 1.465 1.955 1.635 3.295 ;
      RECT 2.98 2.225 3.15 3.995 ;
      RECT 3.84 2.225 4.01 3.995 ;
      RECT 4.7 2.225 4.87 3.995 ;
      RECT 5.56 2.225 5.73 3.995 ;
      RECT 6.42 2.225 6.59 3.995 ;
      RECT 0.175 2.285 0.345 3.995 ;
      RECT 1.035 2.285 1.205 3.995 ;
      RECT 1.895 2.285 2.065 3.995 ;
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
        RECT 0.105 1.445 0.435 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.26 0.585 1.43 1.445 ;
        RECT 2.12 0.585 2.29 1.445 ;
        RECT 1.26 1.445 2.29 1.615 ;
        RECT 1.26 1.615 1.43 2.815 ;
        RECT 2.12 1.615 2.29 2.815 ;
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
      RECT 0.175 0.085 0.345 1.205 ;
      RECT 1.69 0.085 1.86 1.255 ;
      RECT 0.605 0.875 0.775 1.445 ;
      RECT 0.605 1.445 1.09 1.615 ;
      RECT 0.605 1.615 0.775 2.5 ;
      RECT 1.69 2.145 1.86 3.995 ;
      RECT 0.175 2.17 0.345 3.995 ;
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
        RECT 0.105 1.445 0.435 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.475 1.725 1.445 ;
        RECT 2.415 0.475 2.585 1.445 ;
        RECT 1.555 1.445 2.585 1.615 ;
        RECT 1.555 1.615 1.725 3.12 ;
        RECT 2.415 1.615 2.585 3.12 ;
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
      RECT 0.175 0.085 0.345 1.255 ;
      RECT 1.125 0.085 1.295 1.145 ;
      RECT 1.985 0.085 2.155 1.145 ;
      RECT 0.605 0.585 0.775 1.445 ;
      RECT 0.605 1.445 1.385 1.615 ;
      RECT 0.605 1.615 0.775 2.815 ;
      RECT 1.125 2.11 1.295 3.995 ;
      RECT 1.985 2.11 2.155 3.995 ;
      RECT 0.175 2.145 0.345 3.995 ;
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
        RECT 3.615 1.785 3.995 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.52 0.345 1.785 ;
        RECT 1.035 0.52 1.205 1.785 ;
        RECT 1.895 0.52 2.065 1.785 ;
        RECT 0.175 1.785 2.065 1.955 ;
        RECT 0.175 1.955 0.345 3.335 ;
        RECT 1.035 1.955 1.205 3.335 ;
        RECT 1.895 1.955 2.065 3.335 ;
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
      RECT 0.605 0.085 0.775 1.53 ;
      RECT 1.465 0.085 1.635 1.53 ;
      RECT 2.325 0.085 2.495 1.53 ;
      RECT 2.845 0.085 3.015 1.565 ;
      RECT 3.705 0.085 3.875 1.565 ;
      RECT 3.275 0.555 3.445 1.785 ;
      RECT 2.53 1.785 3.445 1.955 ;
      RECT 3.275 1.955 3.445 3.295 ;
      RECT 2.845 2.285 3.015 3.995 ;
      RECT 3.705 2.285 3.875 3.995 ;
      RECT 0.605 2.325 0.775 3.995 ;
      RECT 1.465 2.325 1.635 3.995 ;
      RECT 2.325 2.325 2.495 3.995 ;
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
        RECT 2.12 0.575 2.29 1.445 ;
        RECT 2.98 0.575 3.15 1.445 ;
        RECT 3.84 0.575 4.01 1.445 ;
        RECT 4.7 0.575 4.87 1.445 ;
        RECT 5.56 0.575 5.73 1.445 ;
        RECT 6.42 0.575 6.59 1.445 ;
        RECT 2.12 1.445 6.59 1.615 ;
        RECT 2.12 1.615 2.29 3.575 ;
        RECT 2.98 1.615 3.15 3.575 ;
        RECT 3.84 1.615 4.01 3.575 ;
        RECT 4.7 1.615 4.87 3.575 ;
        RECT 5.56 1.615 5.73 3.575 ;
        RECT 6.42 1.615 6.59 3.575 ;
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
      RECT 2.55 0.085 2.72 1.245 ;
      RECT 3.41 0.085 3.58 1.245 ;
      RECT 4.27 0.085 4.44 1.245 ;
      RECT 5.13 0.085 5.3 1.245 ;
      RECT 5.99 0.085 6.16 1.245 ;
      RECT 0.605 0.8 0.775 1.445 ;
      RECT 1.465 0.8 1.635 1.445 ;
      RECT 0.605 1.445 1.95 1.615 ;
      RECT 0.605 1.615 0.775 3.445 ;
      RECT 1.465 1.615 1.635 3.445 ;
      RECT 0.175 2.095 0.345 3.995 ;
      RECT 1.035 2.095 1.205 3.995 ;
      RECT 2.55 2.225 2.72 3.995 ;
      RECT 3.41 2.225 3.58 3.995 ;
      RECT 4.27 2.225 4.44 3.995 ;
      RECT 5.13 2.225 5.3 3.995 ;
      RECT 5.99 2.225 6.16 3.995 ;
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
        RECT 2.325 1.105 2.655 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.535 0.775 3.1 ;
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
      RECT 0.175 0.085 0.345 0.865 ;
      RECT 1.035 0.085 1.205 0.865 ;
      RECT 1.555 0.085 1.725 0.865 ;
      RECT 1.985 0.535 2.155 1.105 ;
      RECT 0.945 1.105 2.155 1.275 ;
      RECT 1.985 1.275 2.155 3.1 ;
      RECT 0.175 2.09 0.345 3.995 ;
      RECT 1.035 2.09 1.205 3.995 ;
      RECT 1.555 2.09 1.725 3.995 ;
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
        RECT 0.105 1.105 0.435 1.275 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.46 1.725 1.105 ;
        RECT 2.415 0.46 2.585 1.105 ;
        RECT 1.555 1.105 2.585 1.275 ;
        RECT 1.555 1.275 1.725 3.445 ;
        RECT 2.415 1.275 2.585 3.445 ;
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
      RECT 0.175 0.085 0.345 0.865 ;
      RECT 1.125 0.085 1.295 0.79 ;
      RECT 1.985 0.085 2.155 0.79 ;
      RECT 0.605 0.535 0.775 1.105 ;
      RECT 0.605 1.105 1.385 1.275 ;
      RECT 0.605 1.275 0.775 3.1 ;
      RECT 0.175 2.09 0.345 3.995 ;
      RECT 1.125 2.095 1.295 3.995 ;
      RECT 1.985 2.095 2.155 3.995 ;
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
        RECT 3.615 1.445 3.995 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.285 0.345 1.445 ;
        RECT 1.035 0.285 1.205 1.445 ;
        RECT 1.895 0.285 2.065 1.445 ;
        RECT 0.175 1.445 2.065 1.615 ;
        RECT 0.175 1.615 0.345 3.75 ;
        RECT 1.035 1.615 1.205 3.75 ;
        RECT 1.895 1.615 2.065 3.75 ;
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
      RECT 0.605 0.085 0.775 0.955 ;
      RECT 1.465 0.085 1.635 0.955 ;
      RECT 2.325 0.085 2.495 0.955 ;
      RECT 2.845 0.085 3.015 0.915 ;
      RECT 3.705 0.085 3.875 0.915 ;
      RECT 3.275 0.585 3.445 1.445 ;
      RECT 2.235 1.445 3.445 1.615 ;
      RECT 3.275 1.615 3.445 3.1 ;
      RECT 0.605 2.06 0.775 3.995 ;
      RECT 1.465 2.06 1.635 3.995 ;
      RECT 2.325 2.06 2.495 3.995 ;
      RECT 2.845 2.09 3.015 3.995 ;
      RECT 3.705 2.09 3.875 3.995 ;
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
        RECT 0.945 1.105 1.275 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.515 0.775 3.185 ;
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
      RECT 0.175 0.085 0.345 0.845 ;
      RECT 1.035 0.085 1.205 0.845 ;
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
        RECT 1.405 1.105 1.735 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.265 0.375 1.105 ;
        RECT 1.065 0.265 1.235 1.105 ;
        RECT 0.205 1.105 1.235 1.275 ;
        RECT 0.205 1.275 0.375 3.56 ;
        RECT 1.065 1.275 1.235 3.56 ;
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
      RECT 0.635 0.085 0.805 0.935 ;
      RECT 1.495 0.085 1.665 0.935 ;
      RECT 0.635 2.21 0.805 3.995 ;
      RECT 1.495 2.21 1.665 3.995 ;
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
        RECT 2.785 1.105 3.115 1.275 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.265 0.775 1.105 ;
        RECT 1.465 0.265 1.635 1.105 ;
        RECT 2.325 0.265 2.495 1.105 ;
        RECT 0.085 1.105 2.615 1.275 ;
        RECT 0.605 1.275 0.775 3.555 ;
        RECT 1.465 1.275 1.635 3.555 ;
        RECT 2.325 1.275 2.495 3.555 ;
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
      RECT 0.175 0.085 0.345 0.935 ;
      RECT 1.035 0.085 1.205 0.935 ;
      RECT 1.895 0.085 2.065 0.935 ;
      RECT 2.755 0.085 2.925 0.935 ;
      RECT 0.175 2.205 0.345 3.995 ;
      RECT 1.035 2.205 1.205 3.995 ;
      RECT 1.895 2.205 2.065 3.995 ;
      RECT 2.755 2.205 2.925 3.995 ;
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
      RECT 0.085 -0.255 0.73 -0.085 ;
      RECT 0.0 -0.085 1.84 0.085 ;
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
      RECT 0.085 -0.255 0.73 -0.085 ;
      RECT 0.0 -0.085 3.68 0.085 ;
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
        RECT 0.085 1.445 0.435 1.615 ;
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
      RECT 1.035 0.085 1.205 1.255 ;
      RECT 1.035 2.145 1.205 3.995 ;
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
        RECT 3.245 1.785 3.575 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.325 0.34 0.495 1.785 ;
        RECT 1.185 0.34 1.355 1.785 ;
        RECT 2.045 0.34 2.215 1.785 ;
        RECT 2.905 0.34 3.075 1.785 ;
        RECT 0.145 1.785 3.075 1.955 ;
        RECT 0.325 1.955 0.495 3.55 ;
        RECT 1.185 1.955 1.355 3.55 ;
        RECT 2.045 1.955 2.215 3.55 ;
        RECT 2.905 1.955 3.075 3.55 ;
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
      RECT 0.755 0.085 0.925 1.35 ;
      RECT 1.615 0.085 1.785 1.35 ;
      RECT 2.475 0.085 2.645 1.35 ;
      RECT 3.335 0.085 3.505 1.35 ;
      RECT 0.755 2.2 0.925 3.995 ;
      RECT 1.615 2.2 1.785 3.995 ;
      RECT 2.475 2.2 2.645 3.995 ;
      RECT 3.335 2.2 3.505 3.995 ;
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
        RECT 4.165 1.785 4.495 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.385 0.465 0.555 1.785 ;
        RECT 1.245 0.465 1.415 1.785 ;
        RECT 2.105 0.465 2.275 1.785 ;
        RECT 2.965 0.465 3.135 1.785 ;
        RECT 3.825 0.465 3.995 1.785 ;
        RECT 0.145 1.785 3.995 1.955 ;
        RECT 0.385 1.955 0.555 3.575 ;
        RECT 1.245 1.955 1.415 3.575 ;
        RECT 2.105 1.955 2.275 3.575 ;
        RECT 2.965 1.955 3.135 3.575 ;
        RECT 3.825 1.955 3.995 3.575 ;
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
      RECT 0.815 0.085 0.985 1.475 ;
      RECT 1.675 0.085 1.845 1.475 ;
      RECT 2.535 0.085 2.705 1.475 ;
      RECT 3.395 0.085 3.565 1.475 ;
      RECT 4.255 0.085 4.425 1.475 ;
      RECT 0.815 2.225 0.985 3.995 ;
      RECT 1.675 2.225 1.845 3.995 ;
      RECT 2.535 2.225 2.705 3.995 ;
      RECT 3.395 2.225 3.565 3.995 ;
      RECT 4.255 2.225 4.425 3.995 ;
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
      RECT 1.035 0.085 1.205 1.255 ;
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
        RECT 1.405 1.445 1.735 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.475 0.375 1.445 ;
        RECT 1.065 0.475 1.235 1.445 ;
        RECT 0.205 1.445 1.235 1.615 ;
        RECT 0.205 1.615 0.375 3.12 ;
        RECT 1.065 1.615 1.235 3.12 ;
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
      RECT 0.635 0.085 0.805 1.145 ;
      RECT 1.495 0.085 1.665 1.145 ;
      RECT 0.635 2.11 0.805 3.995 ;
      RECT 1.495 2.11 1.665 3.995 ;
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
        RECT 2.325 1.785 2.655 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.52 0.435 1.785 ;
        RECT 1.125 0.52 1.295 1.785 ;
        RECT 1.985 0.52 2.155 1.785 ;
        RECT 0.265 1.785 2.155 1.955 ;
        RECT 0.265 1.955 0.435 3.335 ;
        RECT 1.125 1.955 1.295 3.335 ;
        RECT 1.985 1.955 2.155 3.335 ;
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
      RECT 0.695 0.085 0.865 1.53 ;
      RECT 1.555 0.085 1.725 1.53 ;
      RECT 2.415 0.085 2.585 1.53 ;
      RECT 0.695 2.325 0.865 3.995 ;
      RECT 1.555 2.325 1.725 3.995 ;
      RECT 2.415 2.325 2.585 3.995 ;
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
      RECT 1.035 0.085 1.205 0.87 ;
      RECT 0.605 0.54 0.775 1.105 ;
      RECT 0.085 1.105 0.98 1.275 ;
      RECT 1.035 2.215 1.205 3.995 ;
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
      RECT 1.035 0.085 1.205 0.87 ;
      RECT 0.085 1.105 0.98 1.275 ;
      RECT 0.605 1.275 0.775 2.455 ;
      RECT 1.035 2.125 1.205 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__tielo_1

END LIBRARY
