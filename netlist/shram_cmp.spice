* shram_cmp: the SHRAM comparator.  CMP = 1 when INP > INM (INP is VRAMP, INM the held input VH).
* One preamp (lvt PMOS input, gain 11-16, output CM about 0.25-0.3 V from VDDA/6) feeds one PMOS-input
* StrongARM latch, strobed by SCLK, the controller's gated clock: it decides on each rising edge of
* SCLK and resets while SCLK is low; its SR latch holds CMP through the reset.  SCLK runs only while a
* conversion or a calibration frame needs decisions, so the latch draws current and kicks back on the
* preamp only then.  Hand-written.
.subckt shram_cmp VDDA VSSA INP INM SCLK IB_PRE CMP
XPRE VDDA VSSA INP INM PO MO IB_PRE shram_preamp
XL1 VDDA VSSA PO MO SCLK CMP shram_latch
* estimated wire loads: preamp outputs to the latch inputs (about 30 um of metal 1 each)
Cw_po PO VSSA 4f
Cw_mo MO VSSA 4f
.ends
