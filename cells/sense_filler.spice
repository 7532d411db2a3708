* =============================================================================
* sense_filler.spice  Sense column beside a row of cell pairs
* =============================================================================
* Carries the sense amplifiers' control lines and supply straps from one
* row's amplifier to the next, with a little decoupling of the feeds'
* supply next to the amplifier below it.

.subckt sense_filler MLEN_B MLOFF MLRST SLEEP_B VDD VSS

XMC VDD VSS VDD VDD sg13_lv_pmos w=2.0u l=1.0u   ; 25 fF; its gate leaks about 1 nA at ff_hot, in sleep too

.ends sense_filler
