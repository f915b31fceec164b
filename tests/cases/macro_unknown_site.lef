VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_made_up_1
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 0.92 BY 4.08 ;
    SYMMETRY X Y ;
    SITE nokitsite ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.785 0.315 1.955 ;
        END
    END A
END ke12_made_up_1
END LIBRARY
