VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_boxed_1
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 4.08 ;
    SYMMETRY X Y ;
    SITE ke12site ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.785 0.775 1.955 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 3.145 1.235 3.315 ;
        END
    END Y
    OBS
        LAYER met1 ;
            RECT 0.29 1.47 1.09 1.67 ;
            RECT 0.29 2.07 1.09 2.27 ;
            RECT 0.29 1.47 0.49 2.27 ;
            RECT 0.89 1.47 1.09 2.27 ;
    END
END ke12_boxed_1
END LIBRARY
