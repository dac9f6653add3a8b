.subckt egrix_pixel IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN
+ POL VTH VREF_KRUM NB_LOAD NB_KRUM PB_KRUM NB_DISC NB_TRIM OUT TRIM_A TRIM_B VDD VSS
* OUT, TRIM_A and TRIM_B are the pixel's own nets, brought out so that the level above can load
* them with its wire estimates

Xinject INJ INJ_EN VCAL_HI VCAL_LO CAL VDD VSS egrix_inject
* the preamplifier is drawn with its three loops open, and they close here
Xpreamp IN OUT OUT BO BO LO LO CAL VREF_KRUM NB_KRUM NB_LOAD PB_KRUM POL VDD VSS egrix_preamp
Xdisc OUT VTH POL TRIM_A TRIM_B NB_DISC HIT VDD VSS egrix_disc
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN NB_TRIM VTH TRIM_A TRIM_B VDD VSS egrix_trimdac
.ends egrix_pixel
