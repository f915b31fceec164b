VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_dlytrim_1
    CLASS CORE  ;
    FOREIGN ke12_dlytrim_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.9 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.665 1.705 5.835 2.035 ;
        END
    END A
    PIN T0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.525 1.565 0.855 1.735 ;
                RECT 0.525 1.565 4.075 1.735 ;
                RECT 1.525 1.445 1.695 1.735 ;
                RECT 3.745 1.565 4.075 1.735 ;
        END
    END T0
    PIN T1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.365 1.225 2.695 1.395 ;
                RECT 2.365 1.225 4.765 1.395 ;
                RECT 4.285 1.31 4.455 1.615 ;
                RECT 4.435 1.225 4.765 1.395 ;
        END
    END T1
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 6.9 0.24 ;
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
                RECT 0 3.84 6.9 4.32 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.055 0.32 4.225 0.65 ;
                RECT 4.055 0.885 4.225 1.055 ;
                RECT 4.055 3.04 4.225 3.71 ;
                RECT 4.14 0.885 5.98 1.055 ;
                RECT 4.975 0.32 5.145 0.65 ;
                RECT 4.975 0.32 5.145 3.76 ;
                RECT 4.975 0.885 5.375 1.275 ;
                RECT 4.975 2.75 5.145 3.76 ;
                RECT 5.895 0.32 6.065 0.65 ;
                RECT 5.895 0.885 6.065 1.055 ;
                RECT 5.895 2.75 6.065 3.76 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 6.9 0.085 ;
            RECT 0 3.995 6.9 4.165 ;
            RECT 0.375 0.32 0.545 0.65 ;
            RECT 0.375 2.245 0.545 2.415 ;
            RECT 0.375 3.43 0.545 3.76 ;
            RECT 0.46 2.245 4.075 2.415 ;
            RECT 0.835 0 1.005 0.65 ;
            RECT 0.835 0.32 1.005 0.65 ;
            RECT 0.835 3.43 1.005 3.76 ;
            RECT 0.835 3.43 1.005 4.08 ;
            RECT 0.985 2.585 1.315 2.755 ;
            RECT 0.985 2.585 4.6 2.755 ;
            RECT 1.295 0 1.465 0.65 ;
            RECT 1.295 0.32 1.465 0.65 ;
            RECT 1.295 3.43 1.465 3.76 ;
            RECT 1.295 3.43 1.465 4.08 ;
            RECT 1.525 0.835 1.695 1.165 ;
            RECT 1.525 0.885 3.68 1.055 ;
            RECT 1.755 0 1.925 0.65 ;
            RECT 1.755 0.32 1.925 0.65 ;
            RECT 1.755 3.43 1.925 3.76 ;
            RECT 1.755 3.43 1.925 4.08 ;
            RECT 1.905 2.585 2.235 2.755 ;
            RECT 2.215 0 2.385 0.65 ;
            RECT 2.215 0.32 2.385 0.65 ;
            RECT 2.215 3.43 2.385 3.76 ;
            RECT 2.215 3.43 2.385 4.08 ;
            RECT 2.675 0.32 2.845 0.65 ;
            RECT 2.675 1.905 2.845 2.075 ;
            RECT 2.675 3.43 2.845 3.76 ;
            RECT 2.76 1.905 4.765 2.075 ;
            RECT 3.595 0.32 3.765 0.65 ;
            RECT 3.595 0.885 3.765 1.055 ;
            RECT 3.595 3.04 3.765 3.71 ;
            RECT 3.745 2.245 4.075 2.415 ;
            RECT 4.435 1.905 4.765 2.075 ;
            RECT 4.515 0.32 4.685 0.65 ;
            RECT 4.515 2.585 4.685 2.755 ;
            RECT 4.515 3.04 4.685 3.71 ;
            RECT 5.435 0 5.605 0.65 ;
            RECT 5.435 0.32 5.605 0.65 ;
            RECT 5.435 2.75 5.605 3.76 ;
            RECT 5.435 2.75 5.605 4.08 ;
            RECT 6.355 0 6.525 0.65 ;
            RECT 6.355 0.32 6.525 0.65 ;
            RECT 6.355 2.75 6.525 3.76 ;
            RECT 6.355 2.75 6.525 4.08 ;
        LAYER met1 ;
            RECT 0.345 0.385 0.575 3.695 ;
            RECT 2.645 0.385 2.875 3.695 ;
            RECT 3.565 0.385 3.795 3.695 ;
            RECT 3.935 0.97 4.115 3.55 ;
            RECT 4.025 0.385 4.255 1.115 ;
            RECT 4.025 3.405 4.255 3.695 ;
            RECT 4.485 0.385 4.715 0.675 ;
            RECT 4.485 2.525 4.715 3.695 ;
            RECT 4.625 0.53 4.805 2.67 ;
            RECT 5.865 0.385 6.095 1.115 ;
            RECT 5.865 3.405 6.095 3.695 ;
            RECT 6.005 0.97 6.185 3.55 ;
    END
END ke12_dlytrim_1
END LIBRARY

