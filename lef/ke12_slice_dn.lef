VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_slice_dn
    CLASS BLOCK  ;
    FOREIGN ke12_slice_dn 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.4 BY 4.08 ;
    SYMMETRY X Y ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 6.965 0 7.295 2.375 ;
        END
    END A
    PIN BIT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 16.165 0 16.495 2.715 ;
        END
    END BIT
    PIN HOT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 15.245 0.15 15.575 3.93 ;
        END
    END HOT
    PIN NEXT
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 17.085 3.065 17.415 4.08 ;
        END
    END NEXT
    PIN STOP
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 8.345 0 8.675 4.08 ;
        END
    END STOP
    PIN T0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.985 0 1.315 4.08 ;
        END
    END T0
    PIN T1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 3.285 0 3.615 4.08 ;
        END
    END T1
    PIN TAP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 4.665 2.045 4.995 4.08 ;
        END
    END TAP
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 3.84 18.4 4.32 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 18.4 0.24 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0 -0.085 6.9 0.085 ;
            RECT 0 3.995 6.9 4.165 ;
            RECT 0.375 0.32 0.545 0.65 ;
            RECT 0.375 1.665 0.545 1.835 ;
            RECT 0.375 3.43 0.545 3.76 ;
            RECT 0.46 1.665 4.075 1.835 ;
            RECT 0.525 2.345 0.855 2.515 ;
            RECT 0.525 2.345 4.075 2.515 ;
            RECT 0.835 0 1.005 0.65 ;
            RECT 0.835 0.32 1.005 0.65 ;
            RECT 0.835 3.43 1.005 3.76 ;
            RECT 0.835 3.43 1.005 4.08 ;
            RECT 0.985 1.325 1.315 1.495 ;
            RECT 0.985 1.325 4.6 1.495 ;
            RECT 1.295 0 1.465 0.65 ;
            RECT 1.295 0.32 1.465 0.65 ;
            RECT 1.295 3.43 1.465 3.76 ;
            RECT 1.295 3.43 1.465 4.08 ;
            RECT 1.525 2.345 1.695 2.635 ;
            RECT 1.525 2.915 1.695 3.245 ;
            RECT 1.525 3.025 3.68 3.195 ;
            RECT 1.755 0 1.925 0.65 ;
            RECT 1.755 0.32 1.925 0.65 ;
            RECT 1.755 3.43 1.925 3.76 ;
            RECT 1.755 3.43 1.925 4.08 ;
            RECT 1.905 1.325 2.235 1.495 ;
            RECT 2.215 0 2.385 0.65 ;
            RECT 2.215 0.32 2.385 0.65 ;
            RECT 2.215 3.43 2.385 3.76 ;
            RECT 2.215 3.43 2.385 4.08 ;
            RECT 2.365 2.685 2.695 2.855 ;
            RECT 2.365 2.685 4.765 2.855 ;
            RECT 2.675 0.32 2.845 0.65 ;
            RECT 2.675 2.005 2.845 2.175 ;
            RECT 2.675 3.43 2.845 3.76 ;
            RECT 2.76 2.005 4.765 2.175 ;
            RECT 3.595 0.37 3.765 1.04 ;
            RECT 3.595 3.025 3.765 3.195 ;
            RECT 3.595 3.43 3.765 3.76 ;
            RECT 3.745 1.665 4.075 1.835 ;
            RECT 3.745 2.345 4.075 2.515 ;
            RECT 4.055 0.37 4.225 1.04 ;
            RECT 4.055 3.025 4.225 3.195 ;
            RECT 4.055 3.43 4.225 3.76 ;
            RECT 4.14 3.025 5.98 3.195 ;
            RECT 4.285 2.465 4.455 2.77 ;
            RECT 4.435 2.005 4.765 2.175 ;
            RECT 4.435 2.685 4.765 2.855 ;
            RECT 4.515 0.37 4.685 1.04 ;
            RECT 4.515 1.325 4.685 1.495 ;
            RECT 4.515 3.43 4.685 3.76 ;
            RECT 4.975 0.32 5.145 1.33 ;
            RECT 4.975 0.32 5.145 3.76 ;
            RECT 4.975 2.805 5.375 3.195 ;
            RECT 4.975 3.43 5.145 3.76 ;
            RECT 5.435 0 5.605 1.33 ;
            RECT 5.435 0.32 5.605 1.33 ;
            RECT 5.435 3.43 5.605 3.76 ;
            RECT 5.435 3.43 5.605 4.08 ;
            RECT 5.665 2.045 5.835 2.375 ;
            RECT 5.895 0.32 6.065 1.33 ;
            RECT 5.895 3.025 6.065 3.195 ;
            RECT 5.895 3.43 6.065 3.76 ;
            RECT 6.355 0 6.525 1.33 ;
            RECT 6.355 0.32 6.525 1.33 ;
            RECT 6.355 3.43 6.525 3.76 ;
            RECT 6.355 3.43 6.525 4.08 ;
            RECT 6.9 -0.085 7.36 0.085 ;
            RECT 6.9 3.995 7.36 4.165 ;
            RECT 7.045 0 7.215 1.025 ;
            RECT 7.045 3.055 7.215 4.08 ;
            RECT 7.36 -0.085 16.1 0.085 ;
            RECT 7.36 3.995 16.1 4.165 ;
            RECT 7.505 0.255 7.675 3.825 ;
            RECT 7.505 0.255 7.905 0.61 ;
            RECT 7.505 3.13 12.735 3.3 ;
            RECT 7.505 3.47 7.905 3.825 ;
            RECT 7.735 0.255 7.905 0.61 ;
            RECT 7.735 3.47 7.905 3.825 ;
            RECT 7.965 2.045 8.135 2.375 ;
            RECT 8.195 0 8.365 0.585 ;
            RECT 8.195 3.495 8.365 4.08 ;
            RECT 8.425 2.63 8.595 2.96 ;
            RECT 8.425 2.63 8.595 3.3 ;
            RECT 8.655 0.255 8.825 0.61 ;
            RECT 8.655 0.255 8.825 0.95 ;
            RECT 8.655 0.78 12.745 0.95 ;
            RECT 8.655 3.47 8.825 3.825 ;
            RECT 9.345 2.125 9.975 2.295 ;
            RECT 9.575 0 9.745 0.585 ;
            RECT 9.575 3.495 9.745 4.08 ;
            RECT 9.805 2.045 9.975 2.375 ;
            RECT 10.035 0.255 10.205 0.61 ;
            RECT 10.035 3.47 10.205 3.825 ;
            RECT 10.255 0.78 10.425 1.72 ;
            RECT 10.255 1.39 10.425 1.72 ;
            RECT 10.265 2.63 10.435 2.96 ;
            RECT 10.265 2.63 10.435 3.3 ;
            RECT 10.495 0.255 10.665 0.61 ;
            RECT 10.495 3.47 10.665 3.825 ;
            RECT 10.735 1.73 10.905 2.06 ;
            RECT 10.735 1.73 10.905 3.3 ;
            RECT 11.185 2.385 11.355 2.715 ;
            RECT 11.185 2.465 11.355 2.635 ;
            RECT 11.415 0 11.585 0.585 ;
            RECT 11.415 1.81 11.585 1.98 ;
            RECT 11.415 1.81 11.785 1.98 ;
            RECT 11.415 3.495 11.585 4.08 ;
            RECT 11.615 1.73 11.785 2.06 ;
            RECT 11.875 0.255 12.045 0.61 ;
            RECT 11.875 3.47 12.045 3.825 ;
            RECT 12.095 1.73 12.265 2.06 ;
            RECT 12.095 1.73 12.265 3.3 ;
            RECT 12.335 0.255 12.505 0.61 ;
            RECT 12.335 3.47 12.505 3.825 ;
            RECT 12.565 2.63 12.735 2.96 ;
            RECT 12.565 2.63 12.735 3.3 ;
            RECT 12.575 0.78 12.745 1.72 ;
            RECT 12.575 1.39 12.745 1.72 ;
            RECT 13.025 2.045 13.195 2.375 ;
            RECT 13.025 2.125 13.195 2.295 ;
            RECT 13.255 0 13.425 0.585 ;
            RECT 13.255 1.47 13.425 1.64 ;
            RECT 13.255 1.47 13.655 1.64 ;
            RECT 13.255 3.495 13.425 4.08 ;
            RECT 13.485 1.39 13.655 1.72 ;
            RECT 13.715 0.255 13.885 0.61 ;
            RECT 13.715 3.47 13.885 3.825 ;
            RECT 14.175 0.255 14.345 3.825 ;
            RECT 14.175 0.255 14.805 0.61 ;
            RECT 14.175 1.785 15.495 1.955 ;
            RECT 14.175 3.47 14.805 3.825 ;
            RECT 14.635 0.255 14.805 0.61 ;
            RECT 14.635 3.47 14.805 3.825 ;
            RECT 14.865 2.385 15.035 2.715 ;
            RECT 14.865 2.465 15.035 2.635 ;
            RECT 15.095 0 15.265 0.585 ;
            RECT 15.095 3.495 15.265 4.08 ;
            RECT 15.325 1.705 15.495 2.035 ;
            RECT 15.555 0.255 15.725 0.61 ;
            RECT 15.555 0.255 15.955 0.61 ;
            RECT 15.555 3.47 15.725 3.825 ;
            RECT 15.555 3.47 15.955 3.825 ;
            RECT 15.785 0.255 15.955 3.825 ;
            RECT 16.1 -0.085 18.4 0.085 ;
            RECT 16.1 3.995 18.4 4.165 ;
            RECT 16.245 1.24 16.415 2.975 ;
            RECT 16.245 1.24 16.645 1.41 ;
            RECT 16.245 2.805 17.105 2.975 ;
            RECT 16.475 0.4 16.645 1.41 ;
            RECT 16.475 3.145 16.645 3.815 ;
            RECT 16.475 3.145 16.645 4.08 ;
            RECT 16.705 2.305 16.875 2.635 ;
            RECT 16.935 2.805 17.105 3.815 ;
            RECT 16.935 3.145 17.105 3.815 ;
            RECT 17.085 1.945 18.185 2.115 ;
            RECT 17.395 0 17.565 1.41 ;
            RECT 17.395 0.4 17.565 1.41 ;
            RECT 17.395 3.145 17.565 3.815 ;
            RECT 17.395 3.145 17.565 4.08 ;
            RECT 17.625 2.305 17.795 2.635 ;
            RECT 17.855 0.4 18.025 1.41 ;
            RECT 17.855 1.24 18.185 1.41 ;
            RECT 17.855 3.145 18.025 3.815 ;
            RECT 17.855 3.145 18.185 3.315 ;
            RECT 18.015 1.24 18.185 3.315 ;
        LAYER met1 ;
            RECT 0.345 0.385 0.575 3.695 ;
            RECT 1.45 2.42 1.77 2.68 ;
            RECT 2.645 0.385 2.875 3.695 ;
            RECT 3.09 2.625 3.35 3.05 ;
            RECT 3.565 0.385 3.795 3.695 ;
            RECT 3.935 0.53 4.115 3.11 ;
            RECT 4.025 0.385 4.255 0.675 ;
            RECT 4.025 2.965 4.255 3.695 ;
            RECT 4.485 0.385 4.715 1.555 ;
            RECT 4.485 3.405 4.715 3.695 ;
            RECT 4.625 1.41 4.805 3.55 ;
            RECT 5.13 2.76 5.45 3.02 ;
            RECT 5.36 2.065 5.865 2.355 ;
            RECT 5.865 0.385 6.095 0.675 ;
            RECT 5.865 2.965 6.095 3.695 ;
            RECT 6.005 0.53 6.185 3.11 ;
            RECT 7.92 1.37 8.18 2.355 ;
            RECT 8.625 0.38 8.855 0.67 ;
            RECT 8.625 3.41 8.855 3.7 ;
            RECT 8.67 0.525 8.81 3.555 ;
            RECT 9.27 2.095 9.59 3.7 ;
            RECT 10.005 0.38 10.235 0.67 ;
            RECT 10.005 3.41 10.235 3.7 ;
            RECT 10.05 0.525 10.19 3.555 ;
            RECT 10.465 0.38 10.695 0.67 ;
            RECT 10.465 3.41 10.695 3.7 ;
            RECT 10.51 0.525 10.65 3.555 ;
            RECT 10.58 1.825 11.5 1.965 ;
            RECT 11.125 2.435 11.415 2.665 ;
            RECT 11.27 2.48 11.96 2.62 ;
            RECT 11.355 1.78 11.645 2.01 ;
            RECT 11.845 0.38 12.075 0.67 ;
            RECT 11.845 3.41 12.075 3.7 ;
            RECT 11.89 0.525 12.03 3.555 ;
            RECT 12.305 0.38 12.535 0.67 ;
            RECT 12.305 3.41 12.535 3.7 ;
            RECT 12.35 0.525 12.49 3.555 ;
            RECT 12.42 1.485 13.34 1.625 ;
            RECT 12.965 2.095 13.255 2.325 ;
            RECT 13.11 2.14 13.8 2.28 ;
            RECT 13.195 1.44 13.485 1.67 ;
            RECT 13.685 0.38 13.915 0.67 ;
            RECT 13.685 3.41 13.915 3.7 ;
            RECT 13.73 0.525 13.87 3.555 ;
            RECT 13.8 2.48 14.95 2.62 ;
            RECT 14.805 2.435 15.095 2.665 ;
            RECT 15.71 1.74 16.03 2 ;
            RECT 16.2 1.03 16.46 1.47 ;
            RECT 16.66 2.405 16.92 3.39 ;
            RECT 17.55 2.42 17.87 2.68 ;
        LAYER met2 ;
            RECT 0.965 2.41 1.77 2.69 ;
            RECT 3.06 2.75 3.635 3.03 ;
            RECT 4.645 2.75 5.45 3.03 ;
            RECT 4.645 3.43 9.59 3.71 ;
            RECT 5.36 2.07 7.315 2.35 ;
            RECT 7.89 1.39 8.695 1.67 ;
            RECT 15.225 1.05 16.49 1.33 ;
            RECT 15.71 1.73 16.515 2.01 ;
            RECT 16.145 2.41 17.87 2.69 ;
            RECT 16.63 3.09 17.435 3.37 ;
    END
END ke12_slice_dn
END LIBRARY

