VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_dff_1
    CLASS CORE  ;
    FOREIGN ke12_dff_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 8.74 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.705 0.775 2.035 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.985 1.785 2.615 1.955 ;
                RECT 2.445 1.705 2.615 2.035 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 6.815 0.255 6.985 3.825 ;
                RECT 6.815 0.255 7.445 0.61 ;
                RECT 6.815 2.125 8.135 2.295 ;
                RECT 6.815 3.47 7.445 3.825 ;
                RECT 7.275 0.255 7.445 0.61 ;
                RECT 7.275 3.47 7.445 3.825 ;
                RECT 7.965 2.045 8.135 2.375 ;
        END
    END Q
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.195 0.255 8.365 0.61 ;
                RECT 8.195 0.255 8.595 0.61 ;
                RECT 8.195 3.47 8.365 3.825 ;
                RECT 8.195 3.47 8.595 3.825 ;
                RECT 8.425 0.255 8.595 3.825 ;
        END
    END Q_N
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 8.74 0.24 ;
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
                RECT 0.145 3.995 0.315 4.165 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 3.84 8.74 4.32 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0 -0.085 8.74 0.085 ;
            RECT 0 3.995 8.74 4.165 ;
            RECT 0.145 0.255 0.315 3.825 ;
            RECT 0.145 0.255 0.545 0.61 ;
            RECT 0.145 0.78 5.375 0.95 ;
            RECT 0.145 3.47 0.545 3.825 ;
            RECT 0.375 0.255 0.545 0.61 ;
            RECT 0.375 3.47 0.545 3.825 ;
            RECT 0.835 0 1.005 0.585 ;
            RECT 0.835 3.495 1.005 4.08 ;
            RECT 1.065 0.78 1.235 1.45 ;
            RECT 1.065 1.12 1.235 1.45 ;
            RECT 1.295 0.255 1.465 0.61 ;
            RECT 1.295 3.13 1.465 3.825 ;
            RECT 1.295 3.13 5.385 3.3 ;
            RECT 1.295 3.47 1.465 3.825 ;
            RECT 2.215 0 2.385 0.585 ;
            RECT 2.215 3.495 2.385 4.08 ;
            RECT 2.675 0.255 2.845 0.61 ;
            RECT 2.675 3.47 2.845 3.825 ;
            RECT 2.895 2.36 3.065 2.69 ;
            RECT 2.895 2.36 3.065 3.3 ;
            RECT 2.905 0.78 3.075 1.45 ;
            RECT 2.905 1.12 3.075 1.45 ;
            RECT 3.135 0.255 3.305 0.61 ;
            RECT 3.135 3.47 3.305 3.825 ;
            RECT 3.375 0.78 3.545 2.35 ;
            RECT 3.375 2.02 3.545 2.35 ;
            RECT 3.825 1.365 3.995 1.695 ;
            RECT 3.825 1.445 3.995 1.615 ;
            RECT 4.055 0 4.225 0.585 ;
            RECT 4.055 2.1 4.225 2.27 ;
            RECT 4.055 2.1 4.425 2.27 ;
            RECT 4.055 3.495 4.225 4.08 ;
            RECT 4.255 2.02 4.425 2.35 ;
            RECT 4.515 0.255 4.685 0.61 ;
            RECT 4.515 3.47 4.685 3.825 ;
            RECT 4.735 0.78 4.905 2.35 ;
            RECT 4.735 2.02 4.905 2.35 ;
            RECT 4.975 0.255 5.145 0.61 ;
            RECT 4.975 3.47 5.145 3.825 ;
            RECT 5.205 0.78 5.375 1.45 ;
            RECT 5.205 1.12 5.375 1.45 ;
            RECT 5.215 2.36 5.385 2.69 ;
            RECT 5.215 2.36 5.385 3.3 ;
            RECT 5.665 1.705 5.835 2.035 ;
            RECT 5.665 1.785 5.835 1.955 ;
            RECT 5.895 0 6.065 0.585 ;
            RECT 5.895 2.44 6.065 2.61 ;
            RECT 5.895 2.44 6.295 2.61 ;
            RECT 5.895 3.495 6.065 4.08 ;
            RECT 6.125 2.36 6.295 2.69 ;
            RECT 6.355 0.255 6.525 0.61 ;
            RECT 6.355 3.47 6.525 3.825 ;
            RECT 7.505 1.365 7.675 1.695 ;
            RECT 7.505 1.445 7.675 1.615 ;
            RECT 7.735 0 7.905 0.585 ;
            RECT 7.735 3.495 7.905 4.08 ;
        LAYER met1 ;
            RECT 1.265 0.38 1.495 0.67 ;
            RECT 1.265 3.41 1.495 3.7 ;
            RECT 1.31 0.525 1.45 3.555 ;
            RECT 2.645 0.38 2.875 0.67 ;
            RECT 2.645 3.41 2.875 3.7 ;
            RECT 2.69 0.525 2.83 3.555 ;
            RECT 3.105 0.38 3.335 0.67 ;
            RECT 3.105 3.41 3.335 3.7 ;
            RECT 3.15 0.525 3.29 3.555 ;
            RECT 3.22 2.115 4.14 2.255 ;
            RECT 3.765 1.415 4.055 1.645 ;
            RECT 3.91 1.46 4.6 1.6 ;
            RECT 3.995 2.07 4.285 2.3 ;
            RECT 4.485 0.38 4.715 0.67 ;
            RECT 4.485 3.41 4.715 3.7 ;
            RECT 4.53 0.525 4.67 3.555 ;
            RECT 4.945 0.38 5.175 0.67 ;
            RECT 4.945 3.41 5.175 3.7 ;
            RECT 4.99 0.525 5.13 3.555 ;
            RECT 5.06 2.455 5.98 2.595 ;
            RECT 5.605 1.755 5.895 1.985 ;
            RECT 5.75 1.8 6.44 1.94 ;
            RECT 5.835 2.41 6.125 2.64 ;
            RECT 6.325 0.38 6.555 0.67 ;
            RECT 6.325 3.41 6.555 3.7 ;
            RECT 6.37 0.525 6.51 3.555 ;
            RECT 6.44 1.46 7.59 1.6 ;
            RECT 7.445 1.415 7.735 1.645 ;
    END
END ke12_dff_1
END LIBRARY

