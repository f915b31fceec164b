VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_buf_2
    CLASS CORE  ;
    FOREIGN ke12_buf_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.485 1.445 0.775 1.775 ;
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
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.295 0.265 1.465 0.935 ;
                RECT 1.295 2.115 1.465 3.805 ;
                RECT 1.405 0.265 1.575 3.805 ;
                RECT 1.405 1.445 1.695 1.615 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ;
            RECT 0 3.995 2.3 4.165 ;
            RECT 0.145 0.265 0.315 3.805 ;
            RECT 0.145 0.265 0.545 0.935 ;
            RECT 0.145 1.105 1.235 1.275 ;
            RECT 0.145 2.115 0.545 3.805 ;
            RECT 0.375 0.265 0.545 0.935 ;
            RECT 0.375 2.115 0.545 3.805 ;
            RECT 0.835 0 1.005 0.935 ;
            RECT 0.835 0.265 1.005 0.935 ;
            RECT 0.835 2.115 1.005 3.805 ;
            RECT 0.835 2.115 1.005 4.08 ;
            RECT 1.065 1.105 1.235 1.435 ;
            RECT 1.755 0 1.925 0.935 ;
            RECT 1.755 0.265 1.925 0.935 ;
            RECT 1.755 2.115 1.925 3.805 ;
            RECT 1.755 2.115 1.925 4.08 ;
    END
END ke12_buf_2
END LIBRARY

