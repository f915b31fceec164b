VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
SITE ke12site
    CLASS CORE;
    SYMMETRY Y ;
    SIZE 0.46 BY 4.08 ;
END ke12site
END LIBRARY
