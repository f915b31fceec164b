VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_pnor8en_1
    CLASS CORE  ;
    FOREIGN ke12_pnor8en_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.98 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.985 1.785 1.315 1.955 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.525 2.385 1.695 2.715 ;
        END
    END A1
    PIN A2
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.905 1.785 2.235 1.955 ;
        END
    END A2
    PIN A3
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 2.385 2.615 2.715 ;
        END
    END A3
    PIN A4
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.825 1.785 3.155 1.955 ;
        END
    END A4
    PIN A5
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.365 2.385 3.535 2.715 ;
        END
    END A5
    PIN A6
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 3.745 1.785 4.075 1.955 ;
        END
    END A6
    PIN A7
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 2.385 4.455 2.715 ;
        END
    END A7
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 2.385 0.775 2.715 ;
        END
    END EN
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 5.98 0.24 ;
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
                RECT 0 3.84 5.98 4.32 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.295 0.265 1.465 1.275 ;
                RECT 1.295 0.265 1.465 1.615 ;
                RECT 1.295 1.445 5.835 1.615 ;
                RECT 2.215 0.265 2.385 1.275 ;
                RECT 2.215 0.265 2.385 1.615 ;
                RECT 3.135 0.265 3.305 1.275 ;
                RECT 3.135 0.265 3.305 1.615 ;
                RECT 4.055 0.265 4.225 1.275 ;
                RECT 4.055 0.265 4.225 1.615 ;
                RECT 5.435 0.265 5.605 1.275 ;
                RECT 5.435 0.265 5.605 1.615 ;
                RECT 5.435 3.43 5.605 3.76 ;
                RECT 5.435 3.43 5.835 3.6 ;
                RECT 5.665 1.445 5.835 3.6 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 5.98 0.085 ;
            RECT 0 3.995 5.98 4.165 ;
            RECT 0.145 1.105 0.315 3.6 ;
            RECT 0.145 1.105 0.545 1.275 ;
            RECT 0.145 2.885 4.805 3.055 ;
            RECT 0.145 3.43 0.545 3.6 ;
            RECT 0.375 0.265 0.545 1.275 ;
            RECT 0.375 3.43 0.545 3.76 ;
            RECT 0.835 0 1.005 1.275 ;
            RECT 0.835 0.265 1.005 1.275 ;
            RECT 0.835 3.43 1.005 3.76 ;
            RECT 0.835 3.43 1.005 4.08 ;
            RECT 1.755 0 1.925 1.275 ;
            RECT 1.755 0.265 1.925 1.275 ;
            RECT 2.675 0 2.845 1.275 ;
            RECT 2.675 0.265 2.845 1.275 ;
            RECT 3.595 0 3.765 1.275 ;
            RECT 3.595 0.265 3.765 1.275 ;
            RECT 4.515 0 4.685 1.275 ;
            RECT 4.515 0.265 4.685 1.275 ;
            RECT 4.635 1.865 4.805 3.055 ;
            RECT 4.635 1.865 5.375 2.035 ;
            RECT 4.975 0 5.145 1.275 ;
            RECT 4.975 0.265 5.145 1.275 ;
            RECT 4.975 3.43 5.145 3.76 ;
            RECT 4.975 3.43 5.145 4.08 ;
            RECT 5.205 1.785 5.375 2.115 ;
    END
END ke12_pnor8en_1
END LIBRARY

