VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO blat_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN blat_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 1.26 0.6 2.1 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.78 0.5 1.04 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.32 2.33 0.48 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.32 0.22 0.48 0.92 ;
    END
  END VSS
END blat_inv_1

MACRO blat_tgmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN blat_tgmux2_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.44 0.82 5.7 2.58 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.42 0.82 4.68 2.58 ;
    END
  END B
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.41 0.44 1.67 1.76 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5421 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.02 0.57 7.28 3.12 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.78 2.37 1.04 3.56 ;
        RECT 1.8 2.37 2.06 3.56 ;
        RECT 3.33 2.37 3.59 3.56 ;
        RECT 6.51 2.32 6.67 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.78 0.22 1.04 1.03 ;
        RECT 2.31 0.22 2.57 1.03 ;
        RECT 3.33 0.22 3.59 1.03 ;
        RECT 6.51 0.22 6.67 1.08 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.13 0.44 0.48 0.6 ;
      RECT 0.32 0.6 0.48 2.58 ;
      RECT 0.66 1.89 0.82 1.94 ;
      RECT 0.66 1.94 1.85 2.1 ;
      RECT 0.66 2.1 0.82 2.15 ;
      RECT 1.34 2.1 1.5 2.58 ;
      RECT 1.85 0.82 2.01 2.1 ;
      RECT 2.36 1.6 3.55 1.76 ;
      RECT 2.36 1.76 2.52 2.58 ;
      RECT 2.87 0.82 3.03 1.6 ;
      RECT 3.55 1.55 3.71 1.81 ;
      RECT 3.89 0.82 4.05 2.58 ;
      RECT 4.05 1.94 4.24 2.1 ;
      RECT 4.98 0.44 6.33 0.6 ;
      RECT 4.98 0.6 5.14 2.58 ;
      RECT 6 0.82 6.16 1.6 ;
      RECT 6 1.6 6.68 1.76 ;
      RECT 6 1.76 6.16 2.58 ;
      RECT 6.68 1.55 6.84 1.81 ;
  END
END blat_tgmux2_1

MACRO blat_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN blat_dlhq_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    ANTENNADIFFAREA 0.1020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 0.87 0.53 3.155 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 0.4 0.95 0.69 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.86 0.5 4.12 3.28 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 1.29 2.37 1.55 3.56 ;
        RECT 3.3 2.37 3.56 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.29 0.22 1.55 1.03 ;
        RECT 3.3 0.22 3.56 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.78 0.87 1.04 1.03 ;
      RECT 0.83 1.03 0.99 1.26 ;
      RECT 0.83 1.26 1.51 1.42 ;
      RECT 0.83 1.42 0.99 2.58 ;
      RECT 1.17 1.87 1.33 1.92 ;
      RECT 1.17 1.92 1.85 2.08 ;
      RECT 1.17 2.08 1.33 2.13 ;
      RECT 1.51 1.21 1.67 1.47 ;
      RECT 1.85 0.82 2.01 2.58 ;
      RECT 2.01 1.55 2.15 1.81 ;
      RECT 2.36 0.82 2.52 2.58 ;
      RECT 2.7 1.55 2.86 1.6 ;
      RECT 2.7 1.6 3.52 1.76 ;
      RECT 2.7 1.76 2.86 1.81 ;
      RECT 3.52 1.55 3.68 1.81 ;
  END
END blat_dlhq_1

MACRO blat_lgcp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN blat_lgcp_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1495 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.05 1.92 2.4 2.18 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.14 1.47 5.64 1.73 ;
    END
  END GATE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.13 0.82 0.39 2.94 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.64 2.44 0.9 3.56 ;
        RECT 1.15 2.36 1.41 3.56 ;
        RECT 2.17 2.36 2.43 3.56 ;
        RECT 3.72 3.14 3.88 3.56 ;
        RECT 4.24 2.36 4.5 3.56 ;
        RECT 5.26 2.36 5.52 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.64 0.22 0.9 0.98 ;
        RECT 2.17 0.22 2.43 1.03 ;
        RECT 4.24 0.22 4.5 1.03 ;
        RECT 5.26 0.22 5.52 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.55 0.73 1.6 ;
      RECT 0.57 1.6 1.2 1.76 ;
      RECT 0.57 1.76 0.73 1.81 ;
      RECT 1.2 0.82 1.36 1.99 ;
      RECT 1.2 1.99 1.71 2.15 ;
      RECT 1.54 1.55 3.18 1.71 ;
      RECT 1.54 1.71 1.7 1.81 ;
      RECT 1.71 0.82 1.87 1.21 ;
      RECT 1.71 1.21 2.71 1.37 ;
      RECT 1.71 1.99 1.87 2.57 ;
      RECT 2.71 0.44 3.72 0.6 ;
      RECT 2.71 0.6 2.87 1.37 ;
      RECT 3.18 0.82 3.34 1.26 ;
      RECT 3.18 1.26 4.46 1.42 ;
      RECT 3.18 1.42 3.34 2.57 ;
      RECT 3.52 1.9 3.68 1.95 ;
      RECT 3.52 1.95 4.8 2.11 ;
      RECT 3.52 2.11 3.68 2.16 ;
      RECT 3.72 0.44 3.88 1.08 ;
      RECT 4.46 1.21 4.62 1.47 ;
      RECT 4.8 0.82 4.96 2.57 ;
      RECT 5.77 3.02 6.03 3.18 ;
      RECT 5.82 0.82 5.98 3.02 ;
  END
END blat_lgcp_1

MACRO blat_slgcp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN blat_slgcp_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1495 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.05 1.92 2.4 2.18 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.86 1.74 6.15 2.06 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.14 1.47 5.64 1.73 ;
    END
  END SCE
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.13 0.82 0.39 2.94 ;
    END
  END GCLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 0.64 2.44 0.9 3.56 ;
        RECT 1.15 2.36 1.41 3.56 ;
        RECT 2.17 2.36 2.43 3.56 ;
        RECT 3.72 3.14 3.88 3.56 ;
        RECT 4.24 2.36 4.5 3.56 ;
        RECT 5.26 2.36 5.52 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 0.64 0.22 0.9 0.98 ;
        RECT 2.17 0.22 2.43 1.03 ;
        RECT 4.24 0.22 4.5 1.03 ;
        RECT 5.26 0.22 5.52 1.03 ;
        RECT 6.28 0.22 6.54 1.03 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.55 0.73 1.6 ;
      RECT 0.57 1.6 1.2 1.76 ;
      RECT 0.57 1.76 0.73 1.81 ;
      RECT 1.2 0.82 1.36 1.99 ;
      RECT 1.2 1.99 1.71 2.15 ;
      RECT 1.54 1.55 3.18 1.71 ;
      RECT 1.54 1.71 1.7 1.81 ;
      RECT 1.71 0.82 1.87 1.21 ;
      RECT 1.71 1.21 2.71 1.37 ;
      RECT 1.71 1.99 1.87 2.57 ;
      RECT 2.71 0.44 3.72 0.6 ;
      RECT 2.71 0.6 2.87 1.37 ;
      RECT 3.18 0.82 3.34 1.26 ;
      RECT 3.18 1.26 4.46 1.42 ;
      RECT 3.18 1.42 3.34 2.57 ;
      RECT 3.52 1.9 3.68 1.95 ;
      RECT 3.52 1.95 4.8 2.11 ;
      RECT 3.52 2.11 3.68 2.16 ;
      RECT 3.72 0.44 3.88 1.08 ;
      RECT 4.46 1.21 4.62 1.47 ;
      RECT 4.8 0.82 4.96 2.57 ;
      RECT 5.82 0.82 5.98 1.42 ;
      RECT 5.98 1.26 6.49 1.42 ;
      RECT 6.28 3.02 6.54 3.18 ;
      RECT 6.33 1.42 6.49 3.02 ;
  END
END blat_slgcp_1

MACRO blat_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN blat_tap_1 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END blat_tap_1

END LIBRARY
