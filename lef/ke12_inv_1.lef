VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_inv_1
    CLASS CORE  ;
    FOREIGN ke12_inv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.365 0.775 1.695 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 1.38 0.24 ;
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
                RECT 0 3.84 1.38 4.32 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.835 0.295 1.005 0.965 ;
                RECT 0.835 0.795 1.235 0.965 ;
                RECT 0.835 2.12 1.005 3.81 ;
                RECT 0.835 2.12 1.235 2.29 ;
                RECT 1.065 0.795 1.235 2.29 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 3.995 1.38 4.165 ;
            RECT 0.375 0 0.545 0.965 ;
            RECT 0.375 0.295 0.545 0.965 ;
            RECT 0.375 2.12 0.545 3.81 ;
            RECT 0.375 2.12 0.545 4.08 ;
    END
END ke12_inv_1
END LIBRARY

