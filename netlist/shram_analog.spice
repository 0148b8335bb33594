* SHRAM analog macro: bias, V-to-I, ramp core, track-and-hold and comparator, with estimated
* inter-block wire loads.  Hand-written.
* CMP = 1 when VRAMP > VH, decided on each rising edge of SCLK (the controller's gated strobe).
* Wire loads: about 0.1 fF/um of metal-2/3 plus 2 fF per via stack, lengths from the floor plan
* estimate (ramp core and comparator side by side, T/H beside the comparator, bias at one end).
.subckt shram_analog VDDA VSSA VIN VFS VZ VREF SCLK EN SMP SELFS RST MODE8
+ TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP
xbias VDDA VSSA EN ib_vi ib_aux ib_pre shram_bias
xvi   VDDA VSSA EN VREF vr pg ib_vi shram_vi
xramp VDDA VSSA EN pg vr VZ ib_aux RST MODE8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+     vramp shram_ramp
xth   VDDA VSSA VIN VFS SMP SELFS vh shram_th
xcmp  VDDA VSSA vramp vh SCLK ib_pre CMP shram_cmp
* estimated wire loads between the blocks
cw_pg     pg     VSSA 8f    ; V-to-I output to the M0 array, ~60 um
cw_vr     vr     VSSA 8f    ; M0 drain / resistor / op-amp input, ~60 um
cw_vramp  vramp  VSSA 22f   ; ramp core to comparator INP, ~200 um
cw_vh     vh     VSSA 12f   ; hold cap to comparator INM, ~100 um
cw_ibvi   ib_vi  VSSA 10f   ; bias to V-to-I, ~80 um
cw_ibaux  ib_aux VSSA 14f   ; bias to the ramp core's aux amp, ~120 um
cw_ibpre  ib_pre VSSA 14f   ; bias to the preamp, ~120 um
.ends shram_analog
