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
        RECT 0.145 1.0 0.7 1.17 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.375 1.695 2.73 ;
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
      RECT 0.44 0.085 0.61 0.705 ;
      RECT 1.955 0.085 2.125 0.705 ;
      RECT 0.87 0.375 1.04 1.0 ;
      RECT 0.87 1.0 1.355 1.17 ;
      RECT 0.87 1.17 1.04 2.73 ;
      RECT 0.44 2.06 0.61 3.995 ;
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
        RECT 5.085 1.605 5.415 1.775 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.65 0.34 0.82 1.605 ;
        RECT 1.51 0.34 1.68 1.605 ;
        RECT 2.37 0.34 2.54 1.605 ;
        RECT 3.23 0.34 3.4 1.605 ;
        RECT 0.65 1.605 3.4 1.775 ;
        RECT 0.65 1.775 0.82 3.44 ;
        RECT 1.51 1.775 1.68 3.44 ;
        RECT 2.37 1.775 2.54 3.44 ;
        RECT 3.23 1.775 3.4 3.44 ;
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
      RECT 3.885 0.635 4.055 1.605 ;
      RECT 4.745 0.635 4.915 1.605 ;
      RECT 3.57 1.605 4.915 1.775 ;
      RECT 3.885 1.775 4.055 3.12 ;
      RECT 4.745 1.775 4.915 3.12 ;
      RECT 0.22 2.09 0.39 3.995 ;
      RECT 1.08 2.09 1.25 3.995 ;
      RECT 1.94 2.09 2.11 3.995 ;
      RECT 2.8 2.09 2.97 3.995 ;
      RECT 4.315 2.11 4.485 3.995 ;
      RECT 5.175 2.11 5.345 3.995 ;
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
        RECT 0.105 1.645 0.435 1.815 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.55 0.36 2.72 1.645 ;
        RECT 3.41 0.36 3.58 1.645 ;
        RECT 4.27 0.36 4.44 1.645 ;
        RECT 5.13 0.36 5.3 1.645 ;
        RECT 5.99 0.36 6.16 1.645 ;
        RECT 2.55 1.645 6.16 1.815 ;
        RECT 2.55 1.815 2.72 3.465 ;
        RECT 3.41 1.815 3.58 3.465 ;
        RECT 4.27 1.815 4.44 3.465 ;
        RECT 5.13 1.815 5.3 3.465 ;
        RECT 5.99 1.815 6.16 3.465 ;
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
      RECT 0.605 0.45 0.775 1.645 ;
      RECT 1.465 0.45 1.635 1.645 ;
      RECT 0.605 1.645 2.38 1.815 ;
      RECT 0.605 1.815 0.775 3.185 ;
      RECT 1.465 1.815 1.635 3.185 ;
      RECT 2.98 2.115 3.15 3.995 ;
      RECT 3.84 2.115 4.01 3.995 ;
      RECT 4.7 2.115 4.87 3.995 ;
      RECT 5.56 2.115 5.73 3.995 ;
      RECT 6.42 2.115 6.59 3.995 ;
      RECT 0.175 2.175 0.345 3.995 ;
      RECT 1.035 2.175 1.205 3.995 ;
      RECT 1.895 2.175 2.065 3.995 ;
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
        RECT 2.325 1.13 2.655 1.3 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.27 1.205 1.13 ;
        RECT 0.605 1.13 1.205 1.3 ;
        RECT 1.035 1.3 1.205 2.815 ;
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
      RECT 0.605 0.085 0.775 0.94 ;
      RECT 1.465 0.085 1.635 0.94 ;
      RECT 2.415 0.085 2.585 0.89 ;
      RECT 1.985 0.56 2.155 1.13 ;
      RECT 1.375 1.13 2.155 1.3 ;
      RECT 1.985 1.3 2.155 2.5 ;
      RECT 0.605 2.145 0.775 3.995 ;
      RECT 1.465 2.145 1.635 3.995 ;
      RECT 2.415 2.17 2.585 3.995 ;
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
        RECT 0.085 1.35 0.435 1.52 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.38 1.725 1.35 ;
        RECT 2.415 0.38 2.585 1.35 ;
        RECT 1.555 1.35 2.585 1.52 ;
        RECT 1.555 1.52 1.725 3.12 ;
        RECT 2.415 1.52 2.585 3.12 ;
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
      RECT 0.175 0.085 0.345 1.16 ;
      RECT 1.125 0.085 1.295 1.05 ;
      RECT 1.985 0.085 2.155 1.05 ;
      RECT 0.605 0.49 0.775 1.35 ;
      RECT 0.605 1.35 1.385 1.52 ;
      RECT 0.605 1.52 0.775 2.815 ;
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
        RECT 3.705 1.53 4.035 1.7 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.3 0.435 1.53 ;
        RECT 1.125 0.3 1.295 1.53 ;
        RECT 1.985 0.3 2.155 1.53 ;
        RECT 0.265 1.53 2.155 1.7 ;
        RECT 0.265 1.7 0.435 3.225 ;
        RECT 1.125 1.7 1.295 3.225 ;
        RECT 1.985 1.7 2.155 3.225 ;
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
      RECT 0.695 0.085 0.865 1.31 ;
      RECT 1.555 0.085 1.725 1.31 ;
      RECT 2.415 0.085 2.585 1.31 ;
      RECT 2.935 0.085 3.105 1.345 ;
      RECT 3.795 0.085 3.965 1.345 ;
      RECT 3.365 0.335 3.535 1.53 ;
      RECT 2.325 1.53 3.535 1.7 ;
      RECT 3.365 1.7 3.535 3.185 ;
      RECT 2.935 2.175 3.105 3.995 ;
      RECT 3.795 2.175 3.965 3.995 ;
      RECT 0.695 2.215 0.865 3.995 ;
      RECT 1.555 2.215 1.725 3.995 ;
      RECT 2.415 2.215 2.585 3.995 ;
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
        RECT 0.105 1.155 0.435 1.325 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.12 0.285 2.29 1.155 ;
        RECT 2.98 0.285 3.15 1.155 ;
        RECT 3.84 0.285 4.01 1.155 ;
        RECT 4.7 0.285 4.87 1.155 ;
        RECT 5.56 0.285 5.73 1.155 ;
        RECT 6.42 0.285 6.59 1.155 ;
        RECT 2.12 1.155 6.59 1.325 ;
        RECT 2.12 1.325 2.29 3.575 ;
        RECT 2.98 1.325 3.15 3.575 ;
        RECT 3.84 1.325 4.01 3.575 ;
        RECT 4.7 1.325 4.87 3.575 ;
        RECT 5.56 1.325 5.73 3.575 ;
        RECT 6.42 1.325 6.59 3.575 ;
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
      RECT 0.175 0.085 0.345 0.84 ;
      RECT 1.035 0.085 1.205 0.84 ;
      RECT 2.55 0.085 2.72 0.955 ;
      RECT 3.41 0.085 3.58 0.955 ;
      RECT 4.27 0.085 4.44 0.955 ;
      RECT 5.13 0.085 5.3 0.955 ;
      RECT 5.99 0.085 6.16 0.955 ;
      RECT 0.605 0.51 0.775 1.155 ;
      RECT 1.465 0.51 1.635 1.155 ;
      RECT 0.605 1.155 1.95 1.325 ;
      RECT 0.605 1.325 0.775 3.445 ;
      RECT 1.465 1.325 1.635 3.445 ;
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
        RECT 2.325 0.895 2.655 1.065 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.325 0.775 3.1 ;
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
      RECT 0.175 0.085 0.345 0.655 ;
      RECT 1.035 0.085 1.205 0.655 ;
      RECT 1.555 0.085 1.725 0.655 ;
      RECT 1.985 0.325 2.155 0.895 ;
      RECT 0.945 0.895 2.155 1.065 ;
      RECT 1.985 1.065 2.155 3.1 ;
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
        RECT 0.085 1.04 0.435 1.21 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.395 1.725 1.04 ;
        RECT 2.415 0.395 2.585 1.04 ;
        RECT 1.555 1.04 2.585 1.21 ;
        RECT 1.555 1.21 1.725 3.445 ;
        RECT 2.415 1.21 2.585 3.445 ;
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
      RECT 0.175 0.085 0.345 0.8 ;
      RECT 1.125 0.085 1.295 0.725 ;
      RECT 1.985 0.085 2.155 0.725 ;
      RECT 0.605 0.47 0.775 1.04 ;
      RECT 0.605 1.04 1.385 1.21 ;
      RECT 0.605 1.21 0.775 3.1 ;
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
        RECT 0.085 1.155 0.435 1.325 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.285 2.245 1.155 ;
        RECT 2.935 0.285 3.105 1.155 ;
        RECT 3.795 0.285 3.965 1.155 ;
        RECT 1.985 1.155 3.965 1.325 ;
        RECT 2.075 1.325 2.245 3.75 ;
        RECT 2.935 1.325 3.105 3.75 ;
        RECT 3.795 1.325 3.965 3.75 ;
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
      RECT 0.175 0.085 0.345 0.915 ;
      RECT 1.035 0.085 1.205 0.915 ;
      RECT 1.645 0.085 1.815 0.955 ;
      RECT 2.505 0.085 2.675 0.955 ;
      RECT 3.365 0.085 3.535 0.955 ;
      RECT 0.605 0.585 0.775 1.155 ;
      RECT 0.605 1.155 1.52 1.325 ;
      RECT 0.605 1.325 0.775 3.1 ;
      RECT 1.645 2.06 1.815 3.995 ;
      RECT 2.505 2.06 2.675 3.995 ;
      RECT 3.365 2.06 3.535 3.995 ;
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
        RECT 0.945 0.935 1.275 1.105 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.345 0.775 0.935 ;
        RECT 0.085 0.935 0.775 1.105 ;
        RECT 0.605 1.105 0.775 3.185 ;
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
        RECT 1.375 1.095 1.705 1.265 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.255 0.345 1.095 ;
        RECT 1.035 0.255 1.205 1.095 ;
        RECT 0.085 1.095 1.205 1.265 ;
        RECT 0.175 1.265 0.345 3.56 ;
        RECT 1.035 1.265 1.205 3.56 ;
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
      RECT 0.605 0.085 0.775 0.925 ;
      RECT 1.465 0.085 1.635 0.925 ;
      RECT 0.605 2.21 0.775 3.995 ;
      RECT 1.465 2.21 1.635 3.995 ;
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
        RECT 0.085 1.095 0.435 1.265 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.255 0.775 1.095 ;
        RECT 1.465 0.255 1.635 1.095 ;
        RECT 2.325 0.255 2.495 1.095 ;
        RECT 0.605 1.095 2.495 1.265 ;
        RECT 0.605 1.265 0.775 3.555 ;
        RECT 1.465 1.265 1.635 3.555 ;
        RECT 2.325 1.265 2.495 3.555 ;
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
      RECT 0.175 0.085 0.345 0.925 ;
      RECT 1.035 0.085 1.205 0.925 ;
      RECT 1.895 0.085 2.065 0.925 ;
      RECT 2.755 0.085 2.925 0.925 ;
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
      RECT 0.0 -0.085 1.84 0.085 ;
      RECT 0.085 0.085 1.44 0.17 ;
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
      RECT 0.085 0.085 3.28 0.17 ;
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
        RECT 0.085 1.13 0.435 1.3 ;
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
      RECT 1.035 0.085 1.205 0.94 ;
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
        RECT 3.095 1.605 3.535 1.775 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.34 0.345 1.605 ;
        RECT 1.035 0.34 1.205 1.605 ;
        RECT 1.895 0.34 2.065 1.605 ;
        RECT 2.755 0.34 2.925 1.605 ;
        RECT 0.085 1.605 2.925 1.775 ;
        RECT 0.175 1.775 0.345 3.44 ;
        RECT 1.035 1.775 1.205 3.44 ;
        RECT 1.895 1.775 2.065 3.44 ;
        RECT 2.755 1.775 2.925 3.44 ;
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
      RECT 0.605 0.085 0.775 1.35 ;
      RECT 1.465 0.085 1.635 1.35 ;
      RECT 2.325 0.085 2.495 1.35 ;
      RECT 3.185 0.085 3.355 1.35 ;
      RECT 0.605 2.09 0.775 3.995 ;
      RECT 1.465 2.09 1.635 3.995 ;
      RECT 2.325 2.09 2.495 3.995 ;
      RECT 3.185 2.09 3.355 3.995 ;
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
        RECT 3.955 1.645 4.455 1.815 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.36 0.345 1.645 ;
        RECT 1.035 0.36 1.205 1.645 ;
        RECT 1.895 0.36 2.065 1.645 ;
        RECT 2.755 0.36 2.925 1.645 ;
        RECT 3.615 0.36 3.785 1.645 ;
        RECT 0.085 1.645 3.785 1.815 ;
        RECT 0.175 1.815 0.345 3.465 ;
        RECT 1.035 1.815 1.205 3.465 ;
        RECT 1.895 1.815 2.065 3.465 ;
        RECT 2.755 1.815 2.925 3.465 ;
        RECT 3.615 1.815 3.785 3.465 ;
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
      RECT 0.605 0.085 0.775 1.37 ;
      RECT 1.465 0.085 1.635 1.37 ;
      RECT 2.325 0.085 2.495 1.37 ;
      RECT 3.185 0.085 3.355 1.37 ;
      RECT 4.045 0.085 4.215 1.37 ;
      RECT 0.605 2.115 0.775 3.995 ;
      RECT 1.465 2.115 1.635 3.995 ;
      RECT 2.325 2.115 2.495 3.995 ;
      RECT 3.185 2.115 3.355 3.995 ;
      RECT 4.045 2.115 4.215 3.995 ;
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
        RECT 0.945 1.13 1.275 1.3 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.27 0.775 1.13 ;
        RECT 0.085 1.13 0.775 1.3 ;
        RECT 0.605 1.3 0.775 2.815 ;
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
        RECT 1.375 1.35 1.705 1.52 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.38 0.345 1.35 ;
        RECT 1.035 0.38 1.205 1.35 ;
        RECT 0.085 1.35 1.205 1.52 ;
        RECT 0.175 1.52 0.345 3.12 ;
        RECT 1.035 1.52 1.205 3.12 ;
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
      RECT 0.605 0.085 0.775 1.05 ;
      RECT 1.465 0.085 1.635 1.05 ;
      RECT 0.605 2.11 0.775 3.995 ;
      RECT 1.465 2.11 1.635 3.995 ;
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
        RECT 2.235 1.53 2.615 1.7 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.3 0.345 1.53 ;
        RECT 1.035 0.3 1.205 1.53 ;
        RECT 1.895 0.3 2.065 1.53 ;
        RECT 0.085 1.53 2.065 1.7 ;
        RECT 0.175 1.7 0.345 3.225 ;
        RECT 1.035 1.7 1.205 3.225 ;
        RECT 1.895 1.7 2.065 3.225 ;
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
      RECT 0.605 0.085 0.775 1.31 ;
      RECT 1.465 0.085 1.635 1.31 ;
      RECT 2.325 0.085 2.495 1.31 ;
      RECT 0.605 2.215 0.775 3.995 ;
      RECT 1.465 2.215 1.635 3.995 ;
      RECT 2.325 2.215 2.495 3.995 ;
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
      RECT 1.035 0.085 1.205 0.65 ;
      RECT 0.605 0.32 0.775 0.885 ;
      RECT 0.085 0.885 0.98 1.055 ;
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
        RECT 0.605 0.32 0.775 0.65 ;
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
      RECT 1.035 0.085 1.205 0.65 ;
      RECT 0.085 0.885 0.98 1.055 ;
      RECT 0.605 1.055 0.775 2.455 ;
      RECT 1.035 2.125 1.205 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__tielo_1

END LIBRARY
