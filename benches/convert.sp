* convert: one DC input through the whole modulator, 128 clocks after one reset clock

.include $ROOT/benches/sources.spice
.include $ROOT/benches/clock.spice
.include $ROOT/benches/conversion.spice
.end
