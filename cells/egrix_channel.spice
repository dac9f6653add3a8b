.subckt egrix_channel IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN
+ VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS

* BIAS
* each bench current's pin is also its bias line
Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS egrix_bias

* SIGNAL PATH
Xinject INJ INJ_EN VCAL_HI VCAL_LO CAL VDD VSS egrix_inject
* the preamplifier is drawn with its three loops open, and they close here
Xpreamp IN OUT OUT BO BO LO LO CAL VREF_KRUM IB_KRUM IB_PRE PB_KRUM VDD VSS egrix_preamp
Xdisc OUT VTH TRIM_A TRIM_B IB_DISC HIT VDD VSS egrix_disc
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN IB_TRIM VTH TRIM_A TRIM_B VDD VSS egrix_trimdac

* WIRE ESTIMATES between the blocks, removed once the channel is drawn
* The DAC is placed beside the discriminator, because every femtofarad on TRIM_A adds to the
* trailing-edge delay.
Cwire_out OUT VSS 5f
Cwire_trim_a TRIM_A VSS 0.5f
Cwire_trim_b TRIM_B VSS 0.5f
.ends egrix_channel
