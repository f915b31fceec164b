VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_inv_4
    CLASS CORE  ;
    FOREIGN ke12_inv_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.445 0.625 1.615 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 2.3 0.24 ;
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
                RECT 0 3.84 2.3 4.32 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.835 0.32 1.005 0.99 ;
                RECT 0.835 0.32 1.005 3.74 ;
                RECT 0.835 1.445 1.925 1.615 ;
                RECT 0.835 2.05 1.005 3.74 ;
                RECT 1.755 0.32 1.925 0.99 ;
                RECT 1.755 0.32 1.925 3.74 ;
                RECT 1.755 2.05 1.925 3.74 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ;
            RECT 0 3.995 2.3 4.165 ;
            RECT 0.375 0 0.545 0.99 ;
            RECT 0.375 0.32 0.545 0.99 ;
            RECT 0.375 2.05 0.545 3.74 ;
            RECT 0.375 2.05 0.545 4.08 ;
            RECT 1.295 0 1.465 0.99 ;
            RECT 1.295 0.32 1.465 0.99 ;
            RECT 1.295 2.05 1.465 3.74 ;
            RECT 1.295 2.05 1.465 4.08 ;
    END
END ke12_inv_4
END LIBRARY

