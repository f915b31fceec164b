VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_tap_1
    CLASS CORE WELLTAP ;
    FOREIGN ke12_tap_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.46 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 0.46 0.24 ;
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
                RECT 0 3.84 0.46 4.32 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0 -0.085 0.46 0.085 ;
            RECT 0 3.995 0.46 4.165 ;
            RECT 0.145 0 0.315 1.025 ;
            RECT 0.145 3.055 0.315 4.08 ;
    END
END ke12_tap_1
END LIBRARY

