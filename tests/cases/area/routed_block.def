VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN agas_sequencer ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 47320 47320 ) ;
ROW ROW_0 unithd 5520 10880 FS DO 79 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - _11_ sky130_fd_sc_hd__nand2_1 + PLACED ( 20700 24480 ) N ;
    - clkbuf_0_clk_g sky130_fd_sc_hd__clkbuf_8 + PLACED ( 19780 21760 ) FS ;
    - FILLER_0_10 sky130_fd_sc_hd__fill_1 + PLACED ( 10120 10880 ) FS ;
END COMPONENTS
END DESIGN
