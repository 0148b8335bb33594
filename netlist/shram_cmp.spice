* shram_cmp: the SHRAM comparator.  CMP = 1 when INP > INM (INP is VRAMP, INM the held input VH).
* One preamp (lvt PMOS input, gain 11-16, output CM about 0.25-0.3 V from VDDA/6) feeds two PMOS-input
* StrongARM latches: XL1 evaluates while CLK is high and gives CMP from the rising edge; XL2 evaluates while
* CLK is low (its clock from a kit inverter on VDDA) and gives CMPF from the falling edge, for the
* half-count resolution of the calibration.  The kit cell sky130_fd_sc_hd__clkinv_1 is included by
* the deck (build/kitcells.spice), not here.
.subckt shram_cmp VDDA VSSA INP INM CLK IB_PRE CMP CMPF
XPRE VDDA VSSA INP INM PO MO IB_PRE shram_preamp
XL1 VDDA VSSA PO MO CLK CMP shram_latch
XCKN CLK VSSA VSSA VDDA VDDA CLKN sky130_fd_sc_hd__clkinv_1
XL2 VDDA VSSA PO MO CLKN CMPF shram_latch
* estimated wire loads: preamp outputs to both latches (about 30 um of metal 1 each)
Cw_po PO VSSA 4f
Cw_mo MO VSSA 4f
* inverted clock to the second latch (about 10 um)
Cw_clkn CLKN VSSA 1.5f
.ends shram_cmp
