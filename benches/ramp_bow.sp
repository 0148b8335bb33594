* ramp_bow: ramp linearity of shram_ramp driven by shram_vi, trim code 128, range from mode8
* Ramp from VZ = 0.1 V past 0.6 V after RST opens, twice: with the comparator's other input (INM) at
* 0.6 V, the calibration point, where the preamp stays in the state every conversion sees before its
* trip (VRAMP below VH) over the whole window, and at 0.35 V (review F6).  ramp_bow_060.dat and
* ramp_bow_035.dat hold (t, v(vramp)); measure.py bow prints each and the worst.
* VRAMP is loaded as in the macro: the preamp's input and the ramp-to-comparator wire (22 fF, as in
* netlist/shram_analog.spice).  Probes and checks use labelled nets only (review F5).
.include $ROOT/build/kitcells.spice
.include $ROOT/benches/ramp_bow.inc
.end
