* =============================================================================
* sense_filler.spice  Sense column beside a row of cell pairs
* =============================================================================
* Carries the sense amplifiers' control lines and supply straps from one
* row's amplifier to the next. It holds no device.

.subckt sense_filler MLEN_B MLOFF MLRST SLEEP_B VDD VSS
.ends sense_filler
