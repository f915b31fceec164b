VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_made_up_1
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 0.92 BY
