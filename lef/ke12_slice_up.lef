VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO ke12_slice_up
    CLASS BLOCK  ;
    FOREIGN ke12_slice_up 0 0 ;
    ORIGIN 0 0 ;
    SIZE 18.4 BY 4.08 ;
    SYMMETRY X Y ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 4.665 0 4.995 2.035 ;
        END
    END A
    PIN BIT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 17.085 0 17.415 1.695 ;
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
                RECT 16.165 3.065 16.495 4.08 ;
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
                RECT 6.965 1.025 7.295 4.08 ;
        END
    END TAP
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 18.4 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 3.84 18.4 4.32 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0 -0.085 6.9 0.085 ;
            RECT 0 3.995 6.9 4.165 ;
            RECT 0.375 0.32 0.545 0.65 ;
            RECT 0.375 2.245 0.545 2.415 ;
            RECT 0.375 3.43 0.545 3.76 ;
            RECT 0.46 2.245 4.075 2.415 ;
            RECT 0.525 1.565 0.855 1.735 ;
            RECT 0.525 1.565 4.075 1.735 ;
            RECT 0.835 0 1.005 0.65 ;
            RECT 0.835 0.32 1.005 0.65 ;
            RECT 0.835 3.43 1.005 3.76 ;
            RECT 0.835 3.43 1.005 4.08 ;
            RECT 0.985 2.585 1.315 2.755 ;
            RECT 0.985 2.585 4.6 2.755 ;
            RECT 1.295 0 1.465 0.65 ;
            RECT 1.295 0.32 1.465 0.65 ;
            RECT 1.295 3.43 1.465 3.76 ;
            RECT 1.295 3.43 1.465 4.08 ;
            RECT 1.525 0.835 1.695 1.165 ;
            RECT 1.525 0.885 3.68 1.055 ;
            RECT 1.525 1.445 1.695 1.735 ;
            RECT 1.755 0 1.925 0.65 ;
            RECT 1.755 0.32 1.925 0.65 ;
            RECT 1.755 3.43 1.925 3.76 ;
            RECT 1.755 3.43 1.925 4.08 ;
            RECT 1.905 2.585 2.235 2.755 ;
            RECT 2.215 0 2.385 0.65 ;
            RECT 2.215 0.32 2.385 0.65 ;
            RECT 2.215 3.43 2.385 3.76 ;
            RECT 2.215 3.43 2.385 4.08 ;
            RECT 2.365 1.225 2.695 1.395 ;
            RECT 2.365 1.225 4.765 1.395 ;
            RECT 2.675 0.32 2.845 0.65 ;
            RECT 2.675 1.905 2.845 2.075 ;
            RECT 2.675 3.43 2.845 3.76 ;
            RECT 2.76 1.905 4.765 2.075 ;
            RECT 3.595 0.32 3.765 0.65 ;
            RECT 3.595 0.885 3.765 1.055 ;
            RECT 3.595 3.04 3.765 3.71 ;
            RECT 3.745 1.565 4.075 1.735 ;
            RECT 3.745 2.245 4.075 2.415 ;
            RECT 4.055 0.32 4.225 0.65 ;
            RECT 4.055 0.885 4.225 1.055 ;
            RECT 4.055 3.04 4.225 3.71 ;
            RECT 4.14 0.885 5.98 1.055 ;
            RECT 4.285 1.31 4.455 1.615 ;
            RECT 4.435 1.225 4.765 1.395 ;
            RECT 4.435 1.905 4.765 2.075 ;
            RECT 4.515 0.32 4.685 0.65 ;
            RECT 4.515 2.585 4.685 2.755 ;
            RECT 4.515 3.04 4.685 3.71 ;
            RECT 4.975 0.32 5.145 0.65 ;
            RECT 4.975 0.32 5.145 3.76 ;
            RECT 4.975 0.885 5.375 1.275 ;
            RECT 4.975 2.75 5.145 3.76 ;
            RECT 5.435 0 5.605 0.65 ;
            RECT 5.435 0.32 5.605 0.65 ;
            RECT 5.435 2.75 5.605 3.76 ;
            RECT 5.435 2.75 5.605 4.08 ;
            RECT 5.665 1.705 5.835 2.035 ;
            RECT 5.895 0.32 6.065 0.65 ;
            RECT 5.895 0.885 6.065 1.055 ;
            RECT 5.895 2.75 6.065 3.76 ;
            RECT 6.355 0 6.525 0.65 ;
            RECT 6.355 0.32 6.525 0.65 ;
            RECT 6.355 2.75 6.525 3.76 ;
            RECT 6.355 2.75 6.525 4.08 ;
            RECT 6.9 -0.085 7.36 0.085 ;
            RECT 6.9 3.995 7.36 4.165 ;
            RECT 7.045 0 7.215 1.025 ;
            RECT 7.045 3.055 7.215 4.08 ;
            RECT 7.36 -0.085 16.1 0.085 ;
            RECT 7.36 3.995 16.1 4.165 ;
            RECT 7.505 0.255 7.675 3.825 ;
            RECT 7.505 0.255 7.905 0.61 ;
            RECT 7.505 0.78 12.735 0.95 ;
            RECT 7.505 3.47 7.905 3.825 ;
            RECT 7.735 0.255 7.905 0.61 ;
            RECT 7.735 3.47 7.905 3.825 ;
            RECT 7.965 1.705 8.135 2.035 ;
            RECT 8.195 0 8.365 0.585 ;
            RECT 8.195 3.495 8.365 4.08 ;
            RECT 8.425 0.78 8.595 1.45 ;
            RECT 8.425 1.12 8.595 1.45 ;
            RECT 8.655 0.255 8.825 0.61 ;
            RECT 8.655 3.13 8.825 3.825 ;
            RECT 8.655 3.13 12.745 3.3 ;
            RECT 8.655 3.47 8.825 3.825 ;
            RECT 9.345 1.785 9.975 1.955 ;
            RECT 9.575 0 9.745 0.585 ;
            RECT 9.575 3.495 9.745 4.08 ;
            RECT 9.805 1.705 9.975 2.035 ;
            RECT 10.035 0.255 10.205 0.61 ;
            RECT 10.035 3.47 10.205 3.825 ;
            RECT 10.255 2.36 10.425 2.69 ;
            RECT 10.255 2.36 10.425 3.3 ;
            RECT 10.265 0.78 10.435 1.45 ;
            RECT 10.265 1.12 10.435 1.45 ;
            RECT 10.495 0.255 10.665 0.61 ;
            RECT 10.495 3.47 10.665 3.825 ;
            RECT 10.735 0.78 10.905 2.35 ;
            RECT 10.735 2.02 10.905 2.35 ;
            RECT 11.185 1.365 11.355 1.695 ;
            RECT 11.185 1.445 11.355 1.615 ;
            RECT 11.415 0 11.585 0.585 ;
            RECT 11.415 2.1 11.585 2.27 ;
            RECT 11.415 2.1 11.785 2.27 ;
            RECT 11.415 3.495 11.585 4.08 ;
            RECT 11.615 2.02 11.785 2.35 ;
            RECT 11.875 0.255 12.045 0.61 ;
            RECT 11.875 3.47 12.045 3.825 ;
            RECT 12.095 0.78 12.265 2.35 ;
            RECT 12.095 2.02 12.265 2.35 ;
            RECT 12.335 0.255 12.505 0.61 ;
            RECT 12.335 3.47 12.505 3.825 ;
            RECT 12.565 0.78 12.735 1.45 ;
            RECT 12.565 1.12 12.735 1.45 ;
            RECT 12.575 2.36 12.745 2.69 ;
            RECT 12.575 2.36 12.745 3.3 ;
            RECT 13.025 1.705 13.195 2.035 ;
            RECT 13.025 1.785 13.195 1.955 ;
            RECT 13.255 0 13.425 0.585 ;
            RECT 13.255 2.44 13.425 2.61 ;
            RECT 13.255 2.44 13.655 2.61 ;
            RECT 13.255 3.495 13.425 4.08 ;
            RECT 13.485 2.36 13.655 2.69 ;
            RECT 13.715 0.255 13.885 0.61 ;
            RECT 13.715 3.47 13.885 3.825 ;
            RECT 14.175 0.255 14.345 3.825 ;
            RECT 14.175 0.255 14.805 0.61 ;
            RECT 14.175 2.125 15.495 2.295 ;
            RECT 14.175 3.47 14.805 3.825 ;
            RECT 14.635 0.255 14.805 0.61 ;
            RECT 14.635 3.47 14.805 3.825 ;
            RECT 14.865 1.365 15.035 1.695 ;
            RECT 14.865 1.445 15.035 1.615 ;
            RECT 15.095 0 15.265 0.585 ;
            RECT 15.095 3.495 15.265 4.08 ;
            RECT 15.325 2.045 15.495 2.375 ;
            RECT 15.555 0.255 15.725 0.61 ;
            RECT 15.555 0.255 15.955 0.61 ;
            RECT 15.555 3.47 15.725 3.825 ;
            RECT 15.555 3.47 15.955 3.825 ;
            RECT 15.785 0.255 15.955 3.825 ;
            RECT 16.1 -0.085 18.4 0.085 ;
            RECT 16.1 3.995 18.4 4.165 ;
            RECT 16.245 1.105 16.415 2.84 ;
            RECT 16.245 1.105 17.105 1.275 ;
            RECT 16.245 2.67 16.645 2.84 ;
            RECT 16.475 0 16.645 0.935 ;
            RECT 16.475 0.265 16.645 0.935 ;
            RECT 16.475 2.67 16.645 3.68 ;
            RECT 16.705 1.445 16.875 1.775 ;
            RECT 16.935 0.265 17.105 0.935 ;
            RECT 16.935 0.265 17.105 1.275 ;
            RECT 17.085 1.965 18.185 2.135 ;
            RECT 17.395 0 17.565 0.935 ;
            RECT 17.395 0.265 17.565 0.935 ;
            RECT 17.395 2.67 17.565 3.68 ;
            RECT 17.395 2.67 17.565 4.08 ;
            RECT 17.625 1.445 17.795 1.775 ;
            RECT 17.855 0.265 18.025 0.935 ;
            RECT 17.855 0.765 18.185 0.935 ;
            RECT 17.855 2.67 18.025 3.68 ;
            RECT 17.855 2.67 18.185 2.84 ;
            RECT 18.015 0.765 18.185 2.84 ;
        LAYER met1 ;
            RECT 0.345 0.385 0.575 3.695 ;
            RECT 1.45 1.4 1.77 1.66 ;
            RECT 2.645 0.385 2.875 3.695 ;
            RECT 3.09 1.03 3.35 1.455 ;
            RECT 3.565 0.385 3.795 3.695 ;
            RECT 3.935 0.97 4.115 3.55 ;
            RECT 4.025 0.385 4.255 1.115 ;
            RECT 4.025 3.405 4.255 3.695 ;
            RECT 4.485 0.385 4.715 0.675 ;
            RECT 4.485 2.525 4.715 3.695 ;
            RECT 4.625 0.53 4.805 2.67 ;
            RECT 5.13 1.06 5.45 1.32 ;
            RECT 5.36 1.725 5.865 2.015 ;
            RECT 5.865 0.385 6.095 1.115 ;
            RECT 5.865 3.405 6.095 3.695 ;
            RECT 6.005 0.97 6.185 3.55 ;
            RECT 7.92 1.725 8.18 2.71 ;
            RECT 8.625 0.38 8.855 0.67 ;
            RECT 8.625 3.41 8.855 3.7 ;
            RECT 8.67 0.525 8.81 3.555 ;
            RECT 9.27 1.74 9.59 2 ;
            RECT 10.005 0.38 10.235 0.67 ;
            RECT 10.005 3.41 10.235 3.7 ;
            RECT 10.05 0.525 10.19 3.555 ;
            RECT 10.465 0.38 10.695 0.67 ;
            RECT 10.465 3.41 10.695 3.7 ;
            RECT 10.51 0.525 10.65 3.555 ;
            RECT 10.58 2.115 11.5 2.255 ;
            RECT 11.125 1.415 11.415 1.645 ;
            RECT 11.27 1.46 11.96 1.6 ;
            RECT 11.355 2.07 11.645 2.3 ;
            RECT 11.845 0.38 12.075 0.67 ;
            RECT 11.845 3.41 12.075 3.7 ;
            RECT 11.89 0.525 12.03 3.555 ;
            RECT 12.305 0.38 12.535 0.67 ;
            RECT 12.305 3.41 12.535 3.7 ;
            RECT 12.35 0.525 12.49 3.555 ;
            RECT 12.42 2.455 13.34 2.595 ;
            RECT 12.965 1.755 13.255 1.985 ;
            RECT 13.11 1.8 13.8 1.94 ;
            RECT 13.195 2.41 13.485 2.64 ;
            RECT 13.685 0.38 13.915 0.67 ;
            RECT 13.685 3.41 13.915 3.7 ;
            RECT 13.73 0.525 13.87 3.555 ;
            RECT 13.8 1.46 14.95 1.6 ;
            RECT 14.805 1.415 15.095 1.645 ;
            RECT 15.28 1.37 15.54 2.355 ;
            RECT 16.17 2.08 16.49 2.34 ;
            RECT 16.66 1.465 16.92 3.39 ;
            RECT 17.58 0.69 17.84 1.675 ;
        LAYER met2 ;
            RECT 0.965 1.39 1.77 1.67 ;
            RECT 3.06 1.05 3.635 1.33 ;
            RECT 4.645 1.73 5.68 2.01 ;
            RECT 5.13 1.05 7.315 1.33 ;
            RECT 6.945 1.73 9.59 2.01 ;
            RECT 7.89 2.41 8.695 2.69 ;
            RECT 15.225 2.07 16.49 2.35 ;
            RECT 15.25 1.39 17.435 1.67 ;
            RECT 16.145 3.09 16.95 3.37 ;
            RECT 17.065 0.71 17.87 0.99 ;
    END
END ke12_slice_up
END LIBRARY

