* ramp_bow_core: the ramp bow of the drawn ramp core alone (signoff/shram_ramp.toml): the bench of
* benches/ramp_bow.sp, with the V-to-I, the bias and the preamp load as their schematic netlists
* (they are not cells of that configuration; the ramp core is its one cell, extracted).
.include $ROOT/build/kitcells.spice
.include $ROOT/build/xschem/shram_bias.spice
.include $ROOT/build/xschem/shram_vi.spice
.include $ROOT/build/xschem/shram_preamp.spice
.include $ROOT/benches/ramp_bow.inc
.end
