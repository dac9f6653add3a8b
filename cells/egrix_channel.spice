.include egrix_pixel.spice

.subckt egrix_channel IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN
+ VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS

* BIAS
* each bench current's pin is also its bias line
Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS egrix_bias

Xpixel IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN
+ VTH VREF_KRUM IB_PRE IB_KRUM PB_KRUM IB_DISC IB_TRIM OUT TRIM_A TRIM_B VDD VSS egrix_pixel

* WIRE ESTIMATES between the pixel's blocks
* The DAC is placed beside the discriminator, because every femtofarad on TRIM_A adds to the
* trailing-edge delay.
Cwire_out OUT VSS 5f
Cwire_trim_a TRIM_A VSS 0.5f
Cwire_trim_b TRIM_B VSS 0.5f
.ends egrix_channel
