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
        RECT 1.525 2.385 1.695 2.715 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.115 0.345 2.465 ;
        RECT 0.145 2.465 0.345 2.635 ;
        RECT 0.175 2.635 0.345 3.555 ;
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
      RECT 0.605 0.085 0.775 1.445 ;
      RECT 1.615 0.085 1.785 1.455 ;
      RECT 1.185 1.125 1.355 2.465 ;
      RECT 0.845 2.385 1.015 2.465 ;
      RECT 0.845 2.465 1.355 2.635 ;
      RECT 0.845 2.635 1.015 2.715 ;
      RECT 1.185 2.635 1.355 3.555 ;
      RECT 0.605 2.885 0.775 3.995 ;
      RECT 1.615 2.885 1.785 3.995 ;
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
        RECT 5.115 1.705 5.285 1.785 ;
        RECT 5.115 1.785 5.375 1.955 ;
        RECT 5.115 1.955 5.285 2.035 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.325 0.44 0.495 1.785 ;
        RECT 1.185 0.44 1.355 1.785 ;
        RECT 2.045 0.44 2.215 1.785 ;
        RECT 2.905 0.44 3.075 1.785 ;
        RECT 0.325 1.785 3.075 1.955 ;
        RECT 0.325 1.955 0.495 3.585 ;
        RECT 1.185 1.955 1.355 3.585 ;
        RECT 2.045 1.955 2.215 3.585 ;
        RECT 2.905 1.955 3.075 3.585 ;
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
      RECT 0.755 0.085 0.925 1.45 ;
      RECT 1.615 0.085 1.785 1.45 ;
      RECT 2.475 0.085 2.645 1.45 ;
      RECT 3.335 0.085 3.505 1.45 ;
      RECT 4.285 0.085 4.455 1.405 ;
      RECT 5.145 0.085 5.315 1.405 ;
      RECT 3.855 0.735 4.025 1.785 ;
      RECT 4.715 0.735 4.885 1.785 ;
      RECT 3.515 1.705 3.685 1.785 ;
      RECT 3.515 1.785 4.885 1.955 ;
      RECT 3.515 1.955 3.685 2.035 ;
      RECT 3.855 1.955 4.025 3.265 ;
      RECT 4.715 1.955 4.885 3.265 ;
      RECT 0.755 2.235 0.925 3.995 ;
      RECT 1.615 2.235 1.785 3.995 ;
      RECT 2.475 2.235 2.645 3.995 ;
      RECT 3.335 2.235 3.505 3.995 ;
      RECT 4.285 2.255 4.455 3.995 ;
      RECT 5.145 2.255 5.315 3.995 ;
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
        RECT 6.495 1.705 6.665 1.785 ;
        RECT 6.495 1.785 6.755 1.955 ;
        RECT 6.495 1.955 6.665 2.035 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.36 0.345 1.785 ;
        RECT 1.035 0.36 1.205 1.785 ;
        RECT 1.895 0.36 2.065 1.785 ;
        RECT 2.755 0.36 2.925 1.785 ;
        RECT 3.615 0.36 3.785 1.785 ;
        RECT 0.175 1.785 3.785 1.955 ;
        RECT 0.175 1.955 0.345 3.765 ;
        RECT 1.035 1.955 1.205 3.765 ;
        RECT 1.895 1.955 2.065 3.765 ;
        RECT 2.755 1.955 2.925 3.765 ;
        RECT 3.615 1.955 3.785 3.765 ;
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
      RECT 0.605 0.085 0.775 1.37 ;
      RECT 1.465 0.085 1.635 1.37 ;
      RECT 2.325 0.085 2.495 1.37 ;
      RECT 3.185 0.085 3.355 1.37 ;
      RECT 4.045 0.085 4.215 1.37 ;
      RECT 4.835 0.085 5.005 1.46 ;
      RECT 5.695 0.085 5.865 1.46 ;
      RECT 6.555 0.085 6.725 1.46 ;
      RECT 5.265 0.45 5.435 1.785 ;
      RECT 6.125 0.45 6.295 1.785 ;
      RECT 4.6 1.705 4.77 1.785 ;
      RECT 4.6 1.785 6.295 1.955 ;
      RECT 4.6 1.955 4.77 2.035 ;
      RECT 5.265 1.955 5.435 3.485 ;
      RECT 6.125 1.955 6.295 3.485 ;
      RECT 0.605 2.415 0.775 3.995 ;
      RECT 1.465 2.415 1.635 3.995 ;
      RECT 2.325 2.415 2.495 3.995 ;
      RECT 3.185 2.415 3.355 3.995 ;
      RECT 4.045 2.415 4.215 3.995 ;
      RECT 4.835 2.475 5.005 3.995 ;
      RECT 5.695 2.475 5.865 3.995 ;
      RECT 6.555 2.475 6.725 3.995 ;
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
        RECT 0.605 2.385 0.775 2.715 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.27 2.155 3.64 ;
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
      RECT 0.515 0.085 0.685 0.89 ;
      RECT 1.555 0.085 1.725 0.94 ;
      RECT 2.415 0.085 2.585 0.94 ;
      RECT 0.945 0.56 1.115 2.465 ;
      RECT 1.285 2.385 1.455 2.465 ;
      RECT 0.945 2.465 1.455 2.635 ;
      RECT 0.945 2.635 1.115 3.325 ;
      RECT 1.285 2.635 1.455 2.715 ;
      RECT 1.555 2.97 1.725 3.995 ;
      RECT 2.415 2.97 2.585 3.995 ;
      RECT 0.515 2.995 0.685 3.995 ;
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
        RECT 0.235 1.365 0.405 1.445 ;
        RECT 0.145 1.445 0.405 1.615 ;
        RECT 0.235 1.615 0.405 1.695 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.38 1.725 1.445 ;
        RECT 2.415 0.38 2.585 1.445 ;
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
      RECT 0.175 0.085 0.345 1.16 ;
      RECT 1.125 0.085 1.295 1.05 ;
      RECT 1.985 0.085 2.155 1.05 ;
      RECT 0.605 0.49 0.775 1.445 ;
      RECT 0.945 1.365 1.115 1.445 ;
      RECT 0.605 1.445 1.115 1.615 ;
      RECT 0.605 1.615 0.775 2.815 ;
      RECT 0.945 1.615 1.115 1.695 ;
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
        RECT 0.235 1.705 0.405 1.785 ;
        RECT 0.145 1.785 0.405 1.955 ;
        RECT 0.235 1.955 0.405 2.035 ;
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
        RECT 1.985 1.955 2.155 3.67 ;
        RECT 2.845 1.955 3.015 3.67 ;
        RECT 3.705 1.955 3.875 3.67 ;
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
      RECT 1.27 1.705 1.44 1.785 ;
      RECT 0.605 1.785 1.44 1.955 ;
      RECT 0.605 1.955 0.775 3.63 ;
      RECT 1.27 1.955 1.44 2.035 ;
      RECT 0.175 2.62 0.345 3.995 ;
      RECT 1.035 2.62 1.205 3.995 ;
      RECT 1.555 2.66 1.725 3.995 ;
      RECT 2.415 2.66 2.585 3.995 ;
      RECT 3.275 2.66 3.445 3.995 ;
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
        RECT 0.235 1.365 0.405 1.445 ;
        RECT 0.145 1.445 0.405 1.615 ;
        RECT 0.235 1.615 0.405 1.695 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.415 0.495 2.585 1.445 ;
        RECT 3.275 0.495 3.445 1.445 ;
        RECT 4.135 0.495 4.305 1.445 ;
        RECT 4.995 0.495 5.165 1.445 ;
        RECT 5.855 0.495 6.025 1.445 ;
        RECT 2.415 1.445 6.025 1.615 ;
        RECT 2.415 1.615 2.585 3.66 ;
        RECT 3.275 1.615 3.445 3.66 ;
        RECT 4.135 1.615 4.305 3.66 ;
        RECT 4.995 1.615 5.165 3.66 ;
        RECT 5.855 1.615 6.025 3.66 ;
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
      RECT 0.175 0.085 0.345 1.05 ;
      RECT 1.035 0.085 1.205 1.05 ;
      RECT 1.985 0.085 2.155 1.165 ;
      RECT 2.845 0.085 3.015 1.165 ;
      RECT 3.705 0.085 3.875 1.165 ;
      RECT 4.565 0.085 4.735 1.165 ;
      RECT 5.425 0.085 5.595 1.165 ;
      RECT 6.285 0.085 6.455 1.165 ;
      RECT 0.605 0.72 0.775 1.445 ;
      RECT 1.465 0.72 1.635 1.445 ;
      RECT 1.805 1.365 1.975 1.445 ;
      RECT 0.605 1.445 1.975 1.615 ;
      RECT 0.605 1.615 0.775 3.53 ;
      RECT 1.465 1.615 1.635 3.53 ;
      RECT 1.805 1.615 1.975 1.695 ;
      RECT 0.175 2.18 0.345 3.995 ;
      RECT 1.035 2.18 1.205 3.995 ;
      RECT 1.985 2.31 2.155 3.995 ;
      RECT 2.845 2.31 3.015 3.995 ;
      RECT 3.705 2.31 3.875 3.995 ;
      RECT 4.565 2.31 4.735 3.995 ;
      RECT 5.425 2.31 5.595 3.995 ;
      RECT 6.285 2.31 6.455 3.995 ;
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
        RECT 0.605 1.705 0.775 2.035 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.135 2.155 3.245 ;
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
      RECT 0.515 0.085 0.685 1.465 ;
      RECT 1.555 0.085 1.725 1.465 ;
      RECT 2.415 0.085 2.585 1.465 ;
      RECT 0.945 1.135 1.115 1.785 ;
      RECT 1.285 1.705 1.455 1.785 ;
      RECT 0.945 1.785 1.455 1.955 ;
      RECT 0.945 1.955 1.115 3.245 ;
      RECT 1.285 1.955 1.455 2.035 ;
      RECT 0.515 2.235 0.685 3.995 ;
      RECT 1.555 2.235 1.725 3.995 ;
      RECT 2.415 2.235 2.585 3.995 ;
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
        RECT 0.235 1.365 0.405 1.445 ;
        RECT 0.145 1.445 0.405 1.615 ;
        RECT 0.235 1.615 0.405 1.695 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.71 1.725 1.445 ;
        RECT 2.415 0.71 2.585 1.445 ;
        RECT 1.555 1.445 2.585 1.615 ;
        RECT 1.555 1.615 1.725 3.445 ;
        RECT 2.415 1.615 2.585 3.445 ;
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
      RECT 0.175 0.085 0.345 1.125 ;
      RECT 1.125 0.085 1.295 1.04 ;
      RECT 1.985 0.085 2.155 1.04 ;
      RECT 0.605 0.795 0.775 1.445 ;
      RECT 0.945 1.365 1.115 1.445 ;
      RECT 0.605 1.445 1.115 1.615 ;
      RECT 0.605 1.615 0.775 3.1 ;
      RECT 0.945 1.615 1.115 1.695 ;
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
        RECT 0.235 1.365 0.405 1.445 ;
        RECT 0.145 1.445 0.405 1.615 ;
        RECT 0.235 1.615 0.405 1.695 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.645 0.495 1.815 1.445 ;
        RECT 2.505 0.495 2.675 1.445 ;
        RECT 3.365 0.495 3.535 1.445 ;
        RECT 1.645 1.445 3.535 1.615 ;
        RECT 1.645 1.615 1.815 3.825 ;
        RECT 2.505 1.615 2.675 3.825 ;
        RECT 3.365 1.615 3.535 3.825 ;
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
      RECT 0.21 0.085 0.38 1.125 ;
      RECT 1.07 0.085 1.24 1.125 ;
      RECT 2.075 0.085 2.245 1.165 ;
      RECT 2.935 0.085 3.105 1.165 ;
      RECT 3.795 0.085 3.965 1.165 ;
      RECT 0.64 0.795 0.81 1.445 ;
      RECT 1.305 1.365 1.475 1.445 ;
      RECT 0.64 1.445 1.475 1.615 ;
      RECT 0.64 1.615 0.81 3.175 ;
      RECT 1.305 1.615 1.475 1.695 ;
      RECT 2.075 2.135 2.245 3.995 ;
      RECT 2.935 2.135 3.105 3.995 ;
      RECT 3.795 2.135 3.965 3.995 ;
      RECT 0.21 2.165 0.38 3.995 ;
      RECT 1.07 2.165 1.24 3.995 ;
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
        RECT 0.235 2.045 0.405 2.125 ;
        RECT 0.145 2.125 0.405 2.295 ;
        RECT 0.235 2.295 0.405 2.375 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.345 0.775 3.67 ;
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
      RECT 0.175 2.66 0.345 3.995 ;
      RECT 1.035 2.66 1.205 3.995 ;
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
        RECT 0.235 1.365 0.405 1.445 ;
        RECT 0.145 1.445 0.405 1.615 ;
        RECT 0.235 1.615 0.405 1.695 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.525 0.775 1.445 ;
        RECT 1.465 0.525 1.635 1.445 ;
        RECT 0.605 1.445 1.635 1.615 ;
        RECT 0.605 1.615 0.775 3.56 ;
        RECT 1.465 1.615 1.635 3.56 ;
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
      RECT 0.175 0.085 0.345 1.195 ;
      RECT 1.035 0.085 1.205 1.195 ;
      RECT 0.175 2.21 0.345 3.995 ;
      RECT 1.035 2.21 1.205 3.995 ;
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
        RECT 2.815 1.365 2.985 1.445 ;
        RECT 2.815 1.445 3.075 1.615 ;
        RECT 2.815 1.615 2.985 1.695 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.525 0.775 1.445 ;
        RECT 1.465 0.525 1.635 1.445 ;
        RECT 2.325 0.525 2.495 1.445 ;
        RECT 0.605 1.445 2.495 1.615 ;
        RECT 0.605 1.615 0.775 3.555 ;
        RECT 1.465 1.615 1.635 3.555 ;
        RECT 2.325 1.615 2.495 3.555 ;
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
      RECT 0.175 0.085 0.345 1.195 ;
      RECT 1.035 0.085 1.205 1.195 ;
      RECT 1.895 0.085 2.065 1.195 ;
      RECT 2.755 0.085 2.925 1.195 ;
      RECT 0.175 2.205 0.345 3.995 ;
      RECT 1.035 2.205 1.205 3.995 ;
      RECT 1.895 2.205 2.065 3.995 ;
      RECT 2.755 2.205 2.925 3.995 ;
      RECT 0.0 3.995 3.22 4.165 ;
  END
END ifpac_12t__clkinv_8

MACRO ifpac_12t__decap_4
  CLASS CORE SPACER ;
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
      RECT 0.485 0.085 0.655 0.675 ;
      RECT 0.175 2.1 0.345 3.995 ;
      RECT 1.495 2.1 1.665 3.995 ;
      RECT 0.0 3.995 1.84 4.165 ;
  END
END ifpac_12t__decap_4

MACRO ifpac_12t__decap_8
  CLASS CORE SPACER ;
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
      RECT 0.485 0.085 0.655 0.675 ;
      RECT 0.175 2.1 0.345 3.995 ;
      RECT 3.335 2.1 3.505 3.995 ;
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
        RECT 0.605 2.385 0.775 2.715 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.89 1.205 2.465 ;
        RECT 1.035 2.465 1.235 2.635 ;
        RECT 1.035 2.635 1.205 3.64 ;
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
      RECT 0.605 0.085 0.775 1.56 ;
      RECT 0.605 2.97 0.775 3.995 ;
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
        RECT 0.235 1.705 0.405 1.785 ;
        RECT 0.145 1.785 0.405 1.955 ;
        RECT 0.235 1.955 0.405 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.34 0.775 1.785 ;
        RECT 1.465 0.34 1.635 1.785 ;
        RECT 2.325 0.34 2.495 1.785 ;
        RECT 3.185 0.34 3.355 1.785 ;
        RECT 0.605 1.785 3.355 1.955 ;
        RECT 0.605 1.955 0.775 3.79 ;
        RECT 1.465 1.955 1.635 3.79 ;
        RECT 2.325 1.955 2.495 3.79 ;
        RECT 3.185 1.955 3.355 3.79 ;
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
      RECT 0.175 0.085 0.345 1.35 ;
      RECT 1.035 0.085 1.205 1.35 ;
      RECT 1.895 0.085 2.065 1.35 ;
      RECT 2.755 0.085 2.925 1.35 ;
      RECT 0.175 2.44 0.345 3.995 ;
      RECT 1.035 2.44 1.205 3.995 ;
      RECT 1.895 2.44 2.065 3.995 ;
      RECT 2.755 2.44 2.925 3.995 ;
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
        RECT 4.195 1.705 4.365 1.785 ;
        RECT 4.195 1.785 4.455 1.955 ;
        RECT 4.195 1.955 4.365 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.42 0.345 1.785 ;
        RECT 1.035 0.42 1.205 1.785 ;
        RECT 1.895 0.42 2.065 1.785 ;
        RECT 2.755 0.42 2.925 1.785 ;
        RECT 3.615 0.42 3.785 1.785 ;
        RECT 0.175 1.785 3.785 1.955 ;
        RECT 0.175 1.955 0.345 3.765 ;
        RECT 1.035 1.955 1.205 3.765 ;
        RECT 1.895 1.955 2.065 3.765 ;
        RECT 2.755 1.955 2.925 3.765 ;
        RECT 3.615 1.955 3.785 3.765 ;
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
      RECT 0.605 0.085 0.775 1.43 ;
      RECT 1.465 0.085 1.635 1.43 ;
      RECT 2.325 0.085 2.495 1.43 ;
      RECT 3.185 0.085 3.355 1.43 ;
      RECT 4.045 0.085 4.215 1.43 ;
      RECT 0.605 2.415 0.775 3.995 ;
      RECT 1.465 2.415 1.635 3.995 ;
      RECT 2.325 2.415 2.495 3.995 ;
      RECT 3.185 2.415 3.355 3.995 ;
      RECT 4.045 2.415 4.215 3.995 ;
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
        RECT 0.235 2.385 0.405 2.465 ;
        RECT 0.145 2.465 0.405 2.635 ;
        RECT 0.235 2.635 0.405 2.715 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.27 0.775 3.64 ;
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
      RECT 0.175 2.97 0.345 3.995 ;
      RECT 1.035 2.97 1.205 3.995 ;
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
        RECT 1.435 2.045 1.605 2.125 ;
        RECT 1.435 2.125 1.695 2.295 ;
        RECT 1.435 2.295 1.605 2.375 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.38 0.375 2.125 ;
        RECT 1.065 0.38 1.235 2.125 ;
        RECT 0.205 2.125 1.235 2.295 ;
        RECT 0.205 2.295 0.375 3.775 ;
        RECT 1.065 2.295 1.235 3.775 ;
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
      RECT 0.635 0.085 0.805 1.05 ;
      RECT 1.495 0.085 1.665 1.05 ;
      RECT 0.635 2.765 0.805 3.995 ;
      RECT 1.495 2.765 1.665 3.995 ;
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
        RECT 2.355 1.705 2.525 1.785 ;
        RECT 2.355 1.785 2.615 1.955 ;
        RECT 2.355 1.955 2.525 2.035 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.265 0.3 0.435 1.785 ;
        RECT 1.125 0.3 1.295 1.785 ;
        RECT 1.985 0.3 2.155 1.785 ;
        RECT 0.265 1.785 2.155 1.955 ;
        RECT 0.265 1.955 0.435 3.37 ;
        RECT 1.125 1.955 1.295 3.37 ;
        RECT 1.985 1.955 2.155 3.37 ;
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
      RECT 0.695 0.085 0.865 1.31 ;
      RECT 1.555 0.085 1.725 1.31 ;
      RECT 2.415 0.085 2.585 1.31 ;
      RECT 0.695 2.36 0.865 3.995 ;
      RECT 1.555 2.36 1.725 3.995 ;
      RECT 2.415 2.36 2.585 3.995 ;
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
      RECT 0.135 0.085 0.305 0.875 ;
      RECT 0.135 3.2 0.305 3.995 ;
      RECT 0.0 3.995 0.46 4.165 ;
  END
END ifpac_12t__tap_1

MACRO ifpac_12t__tiehi_1
  CLASS CORE TIEHIGH ;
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
        RECT 0.605 3.04 0.775 3.37 ;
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
      RECT 0.175 0.085 0.345 1.515 ;
      RECT 0.605 1.185 0.775 2.715 ;
      RECT 0.175 3.04 0.345 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__tiehi_1

MACRO ifpac_12t__tielo_1
  CLASS CORE TIELOW ;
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
        RECT 0.605 1.185 0.775 1.515 ;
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
      RECT 0.175 0.085 0.345 1.515 ;
      RECT 0.605 2.725 0.775 3.62 ;
      RECT 0.175 3.29 0.345 3.995 ;
      RECT 0.0 3.995 1.38 4.165 ;
  END
END ifpac_12t__tielo_1

END LIBRARY
