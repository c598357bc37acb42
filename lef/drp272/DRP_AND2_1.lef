VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO DRP_AND2_1
  CLASS CORE ;
  FOREIGN DRP_AND2_1 ;
  ORIGIN 0 0 ;
  SIZE 6.44 BY 2.72 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.16 2.615 1.49 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.16 3.995 1.49 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.58 2.155 1.91 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.58 4.455 1.91 ;
    END
  END B_F
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.58 3.075 1.91 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 6.44 0.24 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0 2.48 6.44 2.96 ;
    END
  END VPWR
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.415 0.315 2.305 ;
        RECT 0.145 0.415 0.545 0.585 ;
        RECT 0.145 1.66 1.235 1.83 ;
        RECT 0.145 2.135 0.545 2.305 ;
        RECT 0.375 0.255 0.545 0.585 ;
        RECT 0.375 2.135 0.545 2.465 ;
        RECT 1.065 1.58 1.235 1.91 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.58 5.375 1.91 ;
        RECT 5.205 1.66 6.295 1.83 ;
        RECT 5.895 0.255 6.065 0.585 ;
        RECT 5.895 0.415 6.295 0.585 ;
        RECT 5.895 2.135 6.065 2.465 ;
        RECT 5.895 2.135 6.295 2.305 ;
        RECT 6.125 0.415 6.295 2.305 ;
    END
  END Y_F
  OBS
    LAYER li1 ;
      RECT 0 -0.085 6.44 0.085 ;
      RECT 0 2.635 6.44 2.805 ;
      RECT 0.605 1.16 0.775 1.49 ;
      RECT 0.605 1.24 0.775 1.41 ;
      RECT 0.835 0 1.005 0.585 ;
      RECT 0.835 2.135 1.005 2.72 ;
      RECT 1.295 2.135 1.465 2.465 ;
      RECT 1.295 2.14 1.465 2.31 ;
      RECT 1.525 0.765 1.695 1.095 ;
      RECT 1.525 0.845 1.695 1.015 ;
      RECT 1.755 0.255 1.925 0.585 ;
      RECT 1.755 0.41 1.925 0.58 ;
      RECT 1.755 2.135 1.925 2.72 ;
      RECT 2.215 0.255 2.385 0.585 ;
      RECT 2.215 0.335 2.385 0.925 ;
      RECT 2.215 0.755 4.685 0.925 ;
      RECT 2.675 0.255 2.845 0.585 ;
      RECT 2.675 0.41 2.845 0.58 ;
      RECT 2.675 2.135 2.845 2.465 ;
      RECT 2.675 2.14 2.845 2.31 ;
      RECT 3.135 0 3.305 0.585 ;
      RECT 3.135 2.135 3.305 2.72 ;
      RECT 3.595 0.255 3.765 0.585 ;
      RECT 3.595 0.41 3.765 0.58 ;
      RECT 3.595 2.135 3.765 2.465 ;
      RECT 3.595 2.14 3.765 2.31 ;
      RECT 4.055 0.255 4.225 0.585 ;
      RECT 4.055 0.41 4.225 0.58 ;
      RECT 4.515 0.255 4.685 0.585 ;
      RECT 4.515 0.335 4.685 0.925 ;
      RECT 4.515 2.135 4.685 2.72 ;
      RECT 4.745 1.16 4.915 1.49 ;
      RECT 4.745 1.24 4.915 1.41 ;
      RECT 4.975 2.135 5.145 2.465 ;
      RECT 4.975 2.14 5.145 2.31 ;
      RECT 5.435 0 5.605 0.585 ;
      RECT 5.435 2.135 5.605 2.72 ;
      RECT 5.665 1.16 5.835 1.49 ;
      RECT 5.665 1.24 5.835 1.41 ;
    LAYER met1 ;
      RECT 0.575 1.18 0.805 1.47 ;
      RECT 0.575 2.11 2.875 2.34 ;
      RECT 0.62 1.255 0.76 2.295 ;
      RECT 1.035 0.38 1.955 0.61 ;
      RECT 1.035 1.21 4.945 1.44 ;
      RECT 1.08 0.425 1.22 2.295 ;
      RECT 1.235 2.11 1.525 2.34 ;
      RECT 1.465 0.815 1.755 1.045 ;
      RECT 1.495 0.815 5.405 1.045 ;
      RECT 1.695 0.38 1.985 0.61 ;
      RECT 2.615 0.38 2.905 0.61 ;
      RECT 2.615 2.11 2.905 2.34 ;
      RECT 2.645 0.38 3.795 0.61 ;
      RECT 3.535 0.38 3.825 0.61 ;
      RECT 3.535 2.11 3.825 2.34 ;
      RECT 3.565 2.11 5.865 2.34 ;
      RECT 3.995 0.38 4.285 0.61 ;
      RECT 4.07 0.425 4.21 1 ;
      RECT 4.685 1.21 4.975 1.44 ;
      RECT 4.915 2.11 5.205 2.34 ;
      RECT 5.22 0.86 5.36 2.295 ;
      RECT 5.635 1.18 5.865 1.47 ;
      RECT 5.68 1.255 5.82 2.295 ;
  END
END DRP_AND2_1
END LIBRARY
