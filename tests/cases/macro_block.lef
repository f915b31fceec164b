VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_made_up_block
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    SIZE 1.84 BY 4.08 ;
    SYMMETRY X Y ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.755 0.15 1.085 3.93 ;
        END
    END A
END ke12_made_up_block
END LIBRARY
