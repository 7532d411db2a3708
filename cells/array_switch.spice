* =============================================================================
* array_switch.spice  Array rail header, footer and retention clamps
* =============================================================================

.subckt array_switch SLEEP SLEEP_B VDDA VSSA VDD VSS

* header and footer, on while awake
XMPH VDDA SLEEP   VDD VDD sg13_lv_pmos w=4.0u  l=0.13u   ; write at ss_hot 0.60 ns, 0.51 ns with 16 um
XMNF VSSA SLEEP_B VSS VSS sg13_lv_nmos w=4.0u  l=0.13u   ; with the header, rails within 30 mV in 2.7 ns at fs 1.08 V 125 C

* retention clamps
* Both clamps are long devices. At L 0.13 um the pMOS clamp carries a tenth
* of its ff_hot current at fs 1.08 V 125 C and the nMOS clamp 1/16000 of it at
* ss_cold, so clamps that left VDDA - VSSA at 0.80 V at ff_hot already gave
* 0.57 V (fs) and 0.59 V (ss_cold). At L 1 um and 12 um those ratios are a
* quarter and 1/70, and ff_hot compresses to 0.60 V.
XMPC VDDA VDDA    VDD VDD sg13_lv_pmos w=4.0u  l=1.0u    ; VDDA 0.25 V below VDD at ff_hot and 0.26 V at fs 1.08 V 125 C
XMNC VSSA VSSA    VSS VSS sg13_lv_nmos w=0.15u l=12.0u   ; VSSA 0.46 V at ff_hot, 0.28 V at fs; 1.8 um2 for 3 mV of offset

.ends array_switch
