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
    SIZE 12.42 BY 4.08 ;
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
                RECT 2.445 1.365 2.615 1.695 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 11.875 0.265 12.045 0.935 ;
                RECT 11.875 0.265 12.275 0.935 ;
                RECT 11.875 2.8 12.045 3.81 ;
                RECT 11.875 2.8 12.275 3.81 ;
                RECT 12.105 0.265 12.275 3.81 ;
        END
    END Q
    PIN Q_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 10.725 0.265 10.895 3.81 ;
                RECT 10.725 0.265 11.125 0.935 ;
                RECT 10.725 2.8 11.125 3.81 ;
                RECT 10.955 0.265 11.125 0.935 ;
                RECT 10.955 2.8 11.125 3.81 ;
        END
    END Q_N
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 12.42 0.24 ;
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
                RECT 0 3.84 12.42 4.32 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0 -0.085 12.42 0.085 ;
            RECT 0 3.995 12.42 4.165 ;
            RECT 0.145 0.32 0.315 3.82 ;
            RECT 0.145 0.32 0.545 0.65 ;
            RECT 0.145 3.15 0.545 3.82 ;
            RECT 0.375 0.32 0.545 0.65 ;
            RECT 0.375 3.15 0.545 3.82 ;
            RECT 0.835 0 1.005 0.65 ;
            RECT 0.835 0.32 1.005 0.65 ;
            RECT 0.835 3.15 1.005 3.82 ;
            RECT 0.835 3.15 1.005 4.08 ;
            RECT 1.065 1.025 1.235 1.355 ;
            RECT 1.295 0.32 1.465 0.65 ;
            RECT 1.295 0.32 1.925 0.65 ;
            RECT 1.295 3.15 1.465 3.82 ;
            RECT 1.295 3.15 1.925 3.82 ;
            RECT 1.755 0.32 1.925 3.82 ;
            RECT 2.215 0 2.385 0.65 ;
            RECT 2.215 0.32 2.385 0.65 ;
            RECT 2.215 3.075 2.385 3.745 ;
            RECT 2.215 3.075 2.385 4.08 ;
            RECT 2.675 0.32 2.845 0.65 ;
            RECT 2.675 0.32 3.305 0.65 ;
            RECT 2.675 3.075 2.845 3.745 ;
            RECT 2.675 3.075 3.305 3.745 ;
            RECT 3.135 0.32 3.305 3.76 ;
            RECT 3.135 0.32 3.765 0.65 ;
            RECT 3.135 3.43 3.765 3.76 ;
            RECT 3.595 0.32 3.765 0.65 ;
            RECT 3.595 3.43 3.765 3.76 ;
            RECT 3.825 1.025 3.995 1.355 ;
            RECT 3.825 1.705 3.995 2.035 ;
            RECT 4.055 0.32 4.225 0.65 ;
            RECT 4.055 0.32 4.685 0.65 ;
            RECT 4.055 3.43 4.225 3.76 ;
            RECT 4.055 3.43 4.685 3.76 ;
            RECT 4.515 0.32 4.685 3.76 ;
            RECT 4.515 0.32 5.145 0.65 ;
            RECT 4.515 3.43 5.145 3.76 ;
            RECT 4.975 0.32 5.145 0.65 ;
            RECT 4.975 3.43 5.145 3.76 ;
            RECT 5.205 1.705 5.375 2.035 ;
            RECT 5.205 2.385 5.375 2.715 ;
            RECT 5.665 1.265 5.835 1.595 ;
            RECT 5.665 1.265 5.835 1.615 ;
            RECT 5.895 0 6.065 0.65 ;
            RECT 5.895 0.32 6.065 0.65 ;
            RECT 5.895 3.43 6.065 3.76 ;
            RECT 5.895 3.43 6.065 4.08 ;
            RECT 6.125 2.045 6.295 2.375 ;
            RECT 6.585 1.025 6.755 1.355 ;
            RECT 6.585 1.605 6.755 1.935 ;
            RECT 6.585 1.605 6.755 1.955 ;
            RECT 6.815 0.32 6.985 0.65 ;
            RECT 6.815 0.32 7.445 0.65 ;
            RECT 6.815 3.43 6.985 3.76 ;
            RECT 6.815 3.43 7.445 3.76 ;
            RECT 7.275 0.32 7.445 3.76 ;
            RECT 7.275 0.32 7.905 0.65 ;
            RECT 7.275 3.43 7.905 3.76 ;
            RECT 7.735 0.32 7.905 0.65 ;
            RECT 7.735 3.43 7.905 3.76 ;
            RECT 7.965 1.705 8.135 2.035 ;
            RECT 7.965 2.385 8.135 2.715 ;
            RECT 8.195 0.32 8.365 0.65 ;
            RECT 8.195 0.32 8.825 0.65 ;
            RECT 8.195 3.43 8.365 3.76 ;
            RECT 8.195 3.43 8.825 3.76 ;
            RECT 8.655 0.32 8.825 3.82 ;
            RECT 8.655 0.32 9.285 0.65 ;
            RECT 8.655 3.15 9.285 3.82 ;
            RECT 9.115 0.32 9.285 0.65 ;
            RECT 9.115 3.15 9.285 3.82 ;
            RECT 9.345 2.385 9.515 2.715 ;
            RECT 9.345 2.385 9.515 2.975 ;
            RECT 9.575 0 9.745 0.65 ;
            RECT 9.575 0.32 9.745 0.65 ;
            RECT 9.575 3.15 9.745 3.82 ;
            RECT 9.575 3.15 9.745 4.08 ;
            RECT 9.805 1.025 9.975 1.355 ;
            RECT 10.035 0.32 10.205 0.65 ;
            RECT 10.035 0.32 10.435 0.65 ;
            RECT 10.035 3.15 10.205 3.82 ;
            RECT 10.035 3.15 10.435 3.82 ;
            RECT 10.265 0.32 10.435 3.82 ;
            RECT 11.185 1.105 11.355 1.435 ;
            RECT 11.415 0 11.585 0.935 ;
            RECT 11.415 0.265 11.585 0.935 ;
            RECT 11.415 2.8 11.585 3.81 ;
            RECT 11.415 2.8 11.585 4.08 ;
            RECT 11.645 2.045 11.815 2.375 ;
        LAYER met1 ;
            RECT 0.085 1.075 0.375 1.305 ;
            RECT 0.085 2.435 0.375 2.665 ;
            RECT 0.23 1.12 6.67 1.26 ;
            RECT 0.23 2.48 8.05 2.62 ;
            RECT 1.005 1.075 1.295 1.305 ;
            RECT 1.695 1.755 1.985 1.985 ;
            RECT 1.84 1.8 8.05 1.94 ;
            RECT 3.765 1.075 4.055 1.305 ;
            RECT 3.765 1.755 4.055 1.985 ;
            RECT 4.455 2.775 4.745 3.005 ;
            RECT 4.6 2.82 9.43 2.96 ;
            RECT 5.145 1.755 5.435 1.985 ;
            RECT 5.145 2.435 5.435 2.665 ;
            RECT 5.605 1.415 5.895 1.645 ;
            RECT 5.75 1.46 8.74 1.6 ;
            RECT 6.065 2.095 6.355 2.325 ;
            RECT 6.21 2.14 11.73 2.28 ;
            RECT 6.525 1.075 6.815 1.305 ;
            RECT 6.525 1.755 6.815 1.985 ;
            RECT 7.215 1.075 7.505 1.305 ;
            RECT 7.36 1.12 11.27 1.26 ;
            RECT 7.905 1.755 8.195 1.985 ;
            RECT 7.905 2.435 8.195 2.665 ;
            RECT 8.595 1.415 8.885 1.645 ;
            RECT 9.285 2.775 9.575 3.005 ;
            RECT 9.745 1.075 10.035 1.305 ;
            RECT 10.205 2.095 10.495 2.325 ;
            RECT 11.125 1.075 11.415 1.305 ;
            RECT 11.585 2.095 11.875 2.325 ;
    END
END ke12_dff_1
END LIBRARY

