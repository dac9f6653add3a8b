.include egrix_pixel.spice

.subckt egrix_channel IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN
+ POL VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS

* BIAS
* each bench current's pin is also its bias line
Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS egrix_bias

Xpixel IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN
+ POL VTH VREF_KRUM IB_PRE IB_KRUM PB_KRUM IB_DISC IB_TRIM OUT TRIM_A TRIM_B VDD VSS egrix_pixel

* WIRE ESTIMATES between the pixel's blocks
* Each is at least what the drawn island adds to that net in its worst pixel, beyond the blocks'
* own extracted wiring (signoff/island.toml's pex): IN 0.05 fF, OUT 3.75 fF, TRIM_A
* 0.80 fF, TRIM_B 0.76 fF and HIT 3.99 fF, the strap from the discriminator to the island's edge.
Cwire_in IN VSS 0.1f
Cwire_out OUT VSS 5f
Cwire_trim_a TRIM_A VSS 0.8f
Cwire_trim_b TRIM_B VSS 0.8f
Cwire_hit HIT VSS 4f
.ends egrix_channel
