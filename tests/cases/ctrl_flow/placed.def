VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN akagate_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 140000 140000 ) ;
COMPONENTS 13 ;
    - FILLER_0_0 sg13g2_fill_8 + SOURCE DIST + PLACED ( 20160 22680 ) N ;
    - FILLER_0_8 sg13g2_fill_2 + SOURCE DIST + PLACED ( 24000 22680 ) N ;
    - TIE_0 sg13g2_tielo + SOURCE DIST + PLACED ( 25000 22680 ) N ;
    - u1 sg13g2_inv_1 + PLACED ( 68640 22680 ) N ;
    - u2 sg13g2_nand2b_1 + PLACED ( 67680 64260 ) FS ;
    - u3 sg13g2_nand3b_1 + PLACED ( 66720 68040 ) N ;
    - u4 sg13g2_or2_2 + PLACED ( 94560 68040 ) N ;
    - u5 sg13g2_inv_4 + PLACED ( 97440 68040 ) N ;
    - u6 sg13g2_and2_2 + PLACED ( 71520 68040 ) N ;
    - u7 sg13g2_or2_1 + PLACED ( 81120 68040 ) N ;
    - u8 sg13g2_nand2_2 + PLACED ( 86400 68040 ) N ;
    - u9 sg13g2_inv_4 + PLACED ( 84000 71820 ) FS ;
    - u10 sg13g2_nor2_2 + PLACED ( 89280 68040 ) N ;
END COMPONENTS
PINS 13 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
    - bal + NET bal + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -150 -150 ) ( 150 150 )
        + PLACED ( 139850 75180 ) N ;
    - en + NET en + DIRECTION INPUT + USE SIGNAL ;
    - gr + NET gr + DIRECTION OUTPUT + USE SIGNAL ;
    - hold + NET hold + DIRECTION OUTPUT + USE SIGNAL ;
    - pd + NET pd + DIRECTION OUTPUT + USE SIGNAL ;
    - pr + NET pr + DIRECTION OUTPUT + USE SIGNAL ;
    - prb + NET prb + DIRECTION OUTPUT + USE SIGNAL ;
    - ps + NET ps + DIRECTION OUTPUT + USE SIGNAL ;
    - psb + NET psb + DIRECTION OUTPUT + USE SIGNAL ;
    - rdy + NET rdy + DIRECTION INPUT + USE SIGNAL ;
    - rst + NET rst + DIRECTION INPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND ;
END SPECIALNETS
NETS 13 ;
    - _1_ ( u10 A ) ( u7 A ) ( u6 A ) ( u4 A ) ( u3 Y ) + USE SIGNAL
      + ROUTED Metal1 ( 67810 68880 ) ( 68230 * )
      NEW Metal2 ( 68230 68880 ) ( * 70560 ) Via1_YX
      NEW Metal2 ( 89620 68880 ) ( * 70560 ) ;
    - _2_ ( u8 B ) ( u7 X ) + USE SIGNAL
      + ROUTED Metal2 ( 81600 69300 ) ( * 70980 ) Via1_YX ;
    - bal ( PIN bal ) ( u4 X ) + USE SIGNAL ;
    - en ( PIN en ) ( u3 B ) ( u2 B ) ( u1 A ) + USE SIGNAL ;
    - gr ( PIN gr ) ( u7 B ) ( u6 X ) + USE SIGNAL ;
    - hold ( PIN hold ) ( u2 Y ) + USE SIGNAL ;
    - pd ( PIN pd ) ( u1 Y ) + USE SIGNAL ;
    - pr ( PIN pr ) ( u10 B ) ( u9 Y ) ( u6 B ) + USE SIGNAL ;
    - prb ( PIN prb ) ( u9 A ) ( u8 Y ) + USE SIGNAL ;
    - ps ( PIN ps ) ( u10 Y ) ( u5 A ) + USE SIGNAL ;
    - psb ( PIN psb ) ( u8 A ) ( u5 Y ) ( u4 B ) + USE SIGNAL ;
    - rdy ( PIN rdy ) ( u3 C ) + USE SIGNAL ;
    - rst ( PIN rst ) ( u3 A_N ) ( u2 A_N ) + USE SIGNAL ;
END NETS
END DESIGN
