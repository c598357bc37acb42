VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO DRP_AND2_1
  CLASS CORE ;
  FOREIGN DRP_AND2_1 ;
  ORIGIN 0 0 ;
  SIZE 14.26 BY 2.72 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 3.595 0.765 3.765 1.095 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 10.495 0.765 10.665 1.095 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.58 3.995 1.91 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.58 4.915 1.91 ;
    END
  END B_F
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.882000 ;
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
        RECT 0 -0.24 14.26 0.24 ;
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
        RECT 0 2.48 14.26 2.96 ;
    END
  END VPWR
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.247800 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.415 1.005 2.285 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.247800 ;
    PORT
      LAYER li1 ;
        RECT 13.255 0.415 13.425 2.285 ;
    END
  END Y_F
  OBS
    LAYER li1 ;
      RECT 0 -0.085 14.26 0.085 ;
      RECT 0 2.635 14.26 2.805 ;
      RECT 0.375 0 0.545 0.585 ;
      RECT 0.375 1.16 0.545 1.49 ;
      RECT 0.375 1.255 0.545 1.425 ;
      RECT 0.375 2.135 0.545 2.72 ;
      RECT 0.835 0.255 1.005 0.415 ;
      RECT 0.835 2.285 1.005 2.465 ;
      RECT 1.005 1.66 1.695 1.83 ;
      RECT 1.295 2.135 1.465 2.72 ;
      RECT 1.525 1.58 1.695 1.91 ;
      RECT 1.755 2.115 1.925 2.285 ;
      RECT 1.755 2.135 1.925 2.465 ;
      RECT 1.985 0.255 2.155 0.585 ;
      RECT 1.985 0.41 2.155 0.58 ;
      RECT 2.215 0.765 2.385 1.095 ;
      RECT 2.215 0.765 3.075 0.935 ;
      RECT 2.445 0.255 2.615 0.585 ;
      RECT 2.445 0.41 2.615 0.58 ;
      RECT 2.445 1.275 2.615 1.445 ;
      RECT 2.445 1.275 2.615 2.285 ;
      RECT 2.445 2.135 2.615 2.465 ;
      RECT 2.905 0 3.075 0.585 ;
      RECT 2.905 0.415 3.075 0.935 ;
      RECT 2.905 2.135 3.075 2.72 ;
      RECT 3.365 0.255 3.535 0.585 ;
      RECT 3.365 0.41 3.535 0.58 ;
      RECT 3.365 2.115 3.535 2.285 ;
      RECT 3.365 2.135 3.535 2.465 ;
      RECT 3.595 1.095 3.765 1.405 ;
      RECT 3.595 1.235 3.765 1.405 ;
      RECT 3.825 0.255 3.995 0.585 ;
      RECT 3.825 0.41 3.995 0.58 ;
      RECT 4.285 0.255 4.455 0.585 ;
      RECT 4.285 0.415 4.455 2.285 ;
      RECT 4.285 2.115 4.455 2.285 ;
      RECT 4.745 0.255 4.915 0.585 ;
      RECT 4.745 0.41 4.915 0.58 ;
      RECT 4.975 0.765 5.145 1.095 ;
      RECT 4.975 0.765 5.375 0.935 ;
      RECT 5.205 0.255 5.375 0.585 ;
      RECT 5.205 0.41 5.375 0.58 ;
      RECT 5.205 0.415 5.375 0.935 ;
      RECT 5.205 2.115 5.375 2.285 ;
      RECT 5.205 2.135 5.375 2.465 ;
      RECT 5.435 1.58 5.605 1.91 ;
      RECT 5.435 1.66 5.605 1.83 ;
      RECT 5.665 0 5.835 0.585 ;
      RECT 5.665 0.765 5.835 1.095 ;
      RECT 5.665 0.845 5.835 1.405 ;
      RECT 5.665 1.235 5.835 1.405 ;
      RECT 5.665 2.135 5.835 2.72 ;
      RECT 6.125 0.255 6.295 0.585 ;
      RECT 6.125 0.41 6.295 0.58 ;
      RECT 6.125 0.415 6.295 0.935 ;
      RECT 6.125 0.765 6.525 0.935 ;
      RECT 6.125 1.275 6.295 1.445 ;
      RECT 6.125 1.275 6.295 2.285 ;
      RECT 6.125 2.135 6.295 2.465 ;
      RECT 6.355 0.765 6.525 1.095 ;
      RECT 6.585 0.255 6.755 0.585 ;
      RECT 6.585 0.41 6.755 0.58 ;
      RECT 6.585 1.66 6.755 1.83 ;
      RECT 6.585 1.66 7.675 1.83 ;
      RECT 7.045 0.765 7.905 0.935 ;
      RECT 7.045 0.845 7.215 1.015 ;
      RECT 7.505 0.255 7.675 0.585 ;
      RECT 7.505 0.41 7.675 0.58 ;
      RECT 7.505 1.66 7.675 2.285 ;
      RECT 7.505 2.115 7.675 2.285 ;
      RECT 7.735 0.765 7.905 1.095 ;
      RECT 7.965 0.255 8.135 0.585 ;
      RECT 7.965 0.41 8.135 0.58 ;
      RECT 7.965 1.275 8.135 1.445 ;
      RECT 7.965 1.275 8.135 2.285 ;
      RECT 7.965 2.135 8.135 2.465 ;
      RECT 8.425 0 8.595 0.585 ;
      RECT 8.425 0.765 8.595 1.095 ;
      RECT 8.425 0.845 8.595 1.405 ;
      RECT 8.425 1.235 8.595 1.405 ;
      RECT 8.425 2.135 8.595 2.72 ;
      RECT 8.655 1.58 8.825 1.91 ;
      RECT 8.655 1.66 8.825 1.83 ;
      RECT 8.885 0.255 9.055 0.585 ;
      RECT 8.885 0.41 9.055 0.58 ;
      RECT 8.885 2.115 9.055 2.285 ;
      RECT 8.885 2.135 9.055 2.465 ;
      RECT 9.115 0.765 9.285 1.095 ;
      RECT 9.115 0.845 9.285 1.405 ;
      RECT 9.115 1.235 9.285 1.405 ;
      RECT 9.345 0.255 9.515 0.585 ;
      RECT 9.345 0.41 9.515 0.58 ;
      RECT 9.345 1.58 9.515 1.91 ;
      RECT 9.345 1.66 9.515 1.83 ;
      RECT 9.805 0.255 9.975 0.585 ;
      RECT 9.805 0.415 9.975 2.285 ;
      RECT 9.805 2.115 9.975 2.285 ;
      RECT 10.265 0.255 10.435 0.585 ;
      RECT 10.265 0.41 10.435 0.58 ;
      RECT 10.265 1.58 10.435 1.91 ;
      RECT 10.265 1.66 10.435 1.83 ;
      RECT 10.495 1.095 10.665 1.405 ;
      RECT 10.495 1.235 10.665 1.405 ;
      RECT 10.725 0.255 10.895 0.585 ;
      RECT 10.725 0.41 10.895 0.58 ;
      RECT 10.725 2.115 10.895 2.285 ;
      RECT 10.725 2.135 10.895 2.465 ;
      RECT 11.185 0 11.355 0.585 ;
      RECT 11.185 0.415 11.355 0.935 ;
      RECT 11.185 0.765 12.045 0.935 ;
      RECT 11.185 1.58 11.355 1.91 ;
      RECT 11.185 1.66 11.355 1.83 ;
      RECT 11.185 2.135 11.355 2.72 ;
      RECT 11.645 0.255 11.815 0.585 ;
      RECT 11.645 0.41 11.815 0.58 ;
      RECT 11.645 1.275 11.815 1.445 ;
      RECT 11.645 1.275 11.815 2.285 ;
      RECT 11.645 2.135 11.815 2.465 ;
      RECT 11.875 0.765 12.045 1.095 ;
      RECT 12.105 0.255 12.275 0.585 ;
      RECT 12.105 0.41 12.275 0.58 ;
      RECT 12.335 2.115 12.505 2.285 ;
      RECT 12.335 2.135 12.505 2.465 ;
      RECT 12.565 1.58 12.735 1.91 ;
      RECT 12.565 1.66 13.255 1.83 ;
      RECT 12.795 2.135 12.965 2.72 ;
      RECT 13.255 0.255 13.425 0.415 ;
      RECT 13.255 2.285 13.425 2.465 ;
      RECT 13.715 0 13.885 0.585 ;
      RECT 13.715 1.16 13.885 1.49 ;
      RECT 13.715 1.255 13.885 1.425 ;
      RECT 13.715 2.135 13.885 2.72 ;
    LAYER met1 ;
      RECT 0.315 1.225 0.605 1.455 ;
      RECT 0.345 1.225 0.575 2.315 ;
      RECT 0.345 2.085 5.405 2.315 ;
      RECT 1.695 2.085 1.985 2.315 ;
      RECT 1.925 0.38 2.215 0.61 ;
      RECT 1.955 0.38 2.185 1.045 ;
      RECT 1.955 0.815 4.025 1.045 ;
      RECT 2.385 0.38 2.675 0.61 ;
      RECT 2.385 1.245 2.675 1.475 ;
      RECT 2.415 0.38 3.565 0.61 ;
      RECT 2.46 0.86 2.6 1.43 ;
      RECT 2.845 1.63 3.135 1.86 ;
      RECT 2.875 1.63 3.565 1.86 ;
      RECT 3.29 1.615 3.61 1.875 ;
      RECT 3.305 0.38 3.595 0.61 ;
      RECT 3.305 2.085 3.595 2.315 ;
      RECT 3.535 1.205 3.825 1.435 ;
      RECT 3.565 1.205 3.795 1.455 ;
      RECT 3.565 1.225 4.485 1.455 ;
      RECT 3.75 1.615 4.07 1.875 ;
      RECT 3.765 0.38 4.055 0.61 ;
      RECT 3.765 1.63 4.055 1.86 ;
      RECT 3.795 0.38 4.025 1.045 ;
      RECT 4.21 0.8 4.53 1.06 ;
      RECT 4.225 2.085 4.515 2.315 ;
      RECT 4.255 0.815 4.485 1.455 ;
      RECT 4.67 1.21 4.99 1.47 ;
      RECT 4.685 0.38 4.975 0.61 ;
      RECT 4.685 1.63 4.975 1.86 ;
      RECT 4.715 0.38 4.945 1.045 ;
      RECT 4.715 0.815 6.785 1.045 ;
      RECT 4.715 1.225 5.865 1.455 ;
      RECT 4.715 1.63 5.175 1.86 ;
      RECT 4.9 1.615 5.22 1.875 ;
      RECT 5.145 0.38 5.435 0.61 ;
      RECT 5.145 2.085 5.435 2.315 ;
      RECT 5.175 0.38 6.325 0.61 ;
      RECT 5.175 2.085 7.245 2.315 ;
      RECT 5.375 1.63 5.665 1.86 ;
      RECT 5.405 1.63 6.785 1.86 ;
      RECT 5.59 1.21 5.91 1.47 ;
      RECT 5.605 1.205 5.895 1.435 ;
      RECT 5.635 1.205 5.865 1.455 ;
      RECT 6.065 0.38 6.355 0.61 ;
      RECT 6.065 1.245 6.355 1.475 ;
      RECT 6.14 0.86 6.28 1.43 ;
      RECT 6.51 1.21 6.83 1.47 ;
      RECT 6.525 0.38 6.815 0.61 ;
      RECT 6.525 1.63 6.815 1.86 ;
      RECT 6.555 0.38 6.785 1.045 ;
      RECT 6.555 1.225 7.705 1.455 ;
      RECT 6.97 0.8 7.29 1.06 ;
      RECT 6.985 0.815 7.275 1.045 ;
      RECT 7.015 1.63 7.245 2.315 ;
      RECT 7.015 1.63 8.855 1.86 ;
      RECT 7.43 1.21 7.75 1.47 ;
      RECT 7.445 0.38 7.735 0.61 ;
      RECT 7.445 2.085 7.735 2.315 ;
      RECT 7.475 0.38 7.705 1.045 ;
      RECT 7.475 0.815 9.545 1.045 ;
      RECT 7.475 2.085 9.085 2.315 ;
      RECT 7.905 0.38 8.195 0.61 ;
      RECT 7.905 1.245 8.195 1.475 ;
      RECT 7.935 0.38 9.085 0.61 ;
      RECT 7.98 0.86 8.12 1.43 ;
      RECT 8.35 1.21 8.67 1.47 ;
      RECT 8.365 1.205 8.655 1.435 ;
      RECT 8.395 1.205 8.625 1.455 ;
      RECT 8.595 1.63 8.885 1.86 ;
      RECT 8.825 0.38 9.115 0.61 ;
      RECT 8.825 2.085 9.115 2.315 ;
      RECT 8.855 2.085 13.915 2.315 ;
      RECT 9.04 1.615 9.36 1.875 ;
      RECT 9.055 1.205 9.345 1.435 ;
      RECT 9.085 1.205 9.315 1.455 ;
      RECT 9.085 1.225 10.695 1.455 ;
      RECT 9.085 1.63 9.545 1.86 ;
      RECT 9.285 0.38 9.575 0.61 ;
      RECT 9.285 1.63 9.575 1.86 ;
      RECT 9.315 0.38 9.545 1.045 ;
      RECT 9.73 1.615 10.05 1.875 ;
      RECT 9.745 2.085 10.035 2.315 ;
      RECT 9.775 1.63 10.465 1.86 ;
      RECT 10.205 0.38 10.495 0.61 ;
      RECT 10.205 1.63 10.495 1.86 ;
      RECT 10.235 0.38 10.465 1.045 ;
      RECT 10.235 0.815 12.305 1.045 ;
      RECT 10.435 1.205 10.725 1.435 ;
      RECT 10.465 1.205 10.695 1.455 ;
      RECT 10.665 0.38 10.955 0.61 ;
      RECT 10.665 2.085 10.955 2.315 ;
      RECT 10.695 0.38 11.845 0.61 ;
      RECT 10.88 1.21 11.2 1.47 ;
      RECT 10.925 1.225 11.155 1.86 ;
      RECT 10.925 1.63 11.385 1.86 ;
      RECT 11.125 1.63 11.415 1.86 ;
      RECT 11.585 0.38 11.875 0.61 ;
      RECT 11.585 1.245 11.875 1.475 ;
      RECT 11.66 0.86 11.8 1.43 ;
      RECT 12.045 0.38 12.335 0.61 ;
      RECT 12.075 0.38 12.305 1.045 ;
      RECT 12.275 2.085 12.565 2.315 ;
      RECT 13.655 1.225 13.945 1.455 ;
      RECT 13.685 1.225 13.915 2.315 ;
    LAYER met2 ;
      RECT 2.92 1.27 3.06 2.62 ;
      RECT 2.92 1.27 3.98 1.41 ;
      RECT 2.92 2.48 9.96 2.62 ;
      RECT 3.29 1.615 3.61 1.875 ;
      RECT 3.32 1.615 3.58 2.33 ;
      RECT 3.32 2.07 4.73 2.33 ;
      RECT 3.75 1.615 4.07 1.875 ;
      RECT 3.84 1.27 3.98 1.815 ;
      RECT 4.21 0.8 4.53 1.06 ;
      RECT 4.24 0.8 7.26 1.06 ;
      RECT 4.47 1.21 4.73 2.33 ;
      RECT 4.47 1.21 4.96 1.47 ;
      RECT 4.67 1.21 4.99 1.47 ;
      RECT 4.9 1.615 5.22 1.875 ;
      RECT 4.93 1.615 9.33 1.875 ;
      RECT 5.59 1.21 5.91 1.47 ;
      RECT 5.62 1.21 6.8 1.47 ;
      RECT 6.51 1.21 6.83 1.47 ;
      RECT 6.97 0.8 7.29 1.06 ;
      RECT 7.43 1.21 7.75 1.47 ;
      RECT 7.46 1.21 8.64 1.47 ;
      RECT 8.35 1.21 8.67 1.47 ;
      RECT 8.38 1.21 11.17 1.47 ;
      RECT 9.04 1.615 9.36 1.875 ;
      RECT 9.73 1.615 10.05 1.875 ;
      RECT 9.82 1.675 9.96 2.62 ;
      RECT 10.88 1.21 11.2 1.47 ;
  END
END DRP_AND2_1
END LIBRARY
