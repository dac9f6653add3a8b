.subckt egrix_disc OUT VTH POL TRIM_A TRIM_B NB_DISC HIT VDD VSS
* Two stages. The input pair's imbalance current flows into TRIM_A, the mirror's output, a
* high-impedance node that drives XNO. DEC is pulled up by a limited bias current and down by
* XNO, so it flips where XNO carries that current. Two clamps keep TRIM_A within a few n U_T of
* that trip point: at idle the diode XNC passes the imbalance into DEC, which XNO holds low, and
* during a hit the follower XFC supplies the imbalance from XPD, whose copy XPO adds to the
* pull-up. Between the clamps only TRIM_A's own capacitance is charged. The output is push-pull,
* XNO and XPO both driven from TRIM_A, and its idle current is the limited pull-up. An inverter
* pair squares DEC up for HIT. Figures in the comments are from the discriminator bench at tt,
* with OUT 18 mV below the trip point.
* POL exchanges the pair's two inputs and nothing else: low, G1 takes OUT and G2 VTH (electron
* collection, OUT rises); high, G1 takes VTH and G2 OUT (hole collection, OUT falls). The DAC
* acts on TRIM_A and TRIM_B after the pair, so a set code raises the overdrive that the pair
* needs in either mode and TRIM_SIGN keeps its meaning.

* POLARITY EXCHANGE, four transmission gates of minimum size, so that each adds only two small
* diffusions to OUT or VTH. At ss_cold both devices pass 0.72 V near their threshold, and the
* gates add 14 ns to the rise at 3 mV of overdrive (the discriminator bench)
* POL is static: its gates' charge injection at a mode change falls outside any measurement
XSA_N G1 POLB OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OUT to G1, electron mode
XSA_P G1 POL OUT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB_N G2 POLB VTH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VTH to G2, electron mode
XSB_P G2 POL VTH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC_N G1 POL VTH VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VTH to G1, hole mode
XSC_P G1 POLB VTH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD_N G2 POL OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OUT to G2, hole mode
XSD_P G2 POLB OUT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* POL's complement for the gates, a minimum inverter with no static current
XPIN POLB POL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIP POLB POL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
XM1 TRIM_A G1 TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2 for offset, weak inversion at 0.23 uA a side
XM2 TRIM_B G2 TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL, 10 BIAS UNITS, 0.46 uA
* ten rather than twelve: the lower gm1 makes each DAC code a larger step at the same I_LSB
XT1 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of one unit of the NB_DISC array
XT2 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT9 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT10 TAIL NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS MIRROR LOAD
* TRIM_B is the diode, TRIM_A the output that carries the imbalance into the second stage.
XLB TRIM_B TRIM_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um2 for offset; 1.13 V of Vsg at tt, 1.18 V at ss_cold
XLA TRIM_A TRIM_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND STAGE BIAS
* XNB sets PBIAS at 18 nA; the pull-up XPU, short, carries 65 nA, and XPR 18 nA into the stack
* that sets the follower's gate, so XFC stays off until TRIM_A has passed the trip point
XNB PBIAS NB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPU DEC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the limited pull-up, the output's idle current
XPR VB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2 VB VB VM VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ larger than XFC and XNO, for matching
XR1 VM VM VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PULL-DOWN AND CLAMPS OF TRIM_A, each small because TRIM_A is the node that the signal charges
XNO DEC TRIM_A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds DEC at 41 mV, 158 nA: the pull-up and the clamp's
XNC TRIM_A TRIM_A DEC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries the 93 nA idle imbalance
XFC PD VB TRIM_A VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.1 nA at idle
XPD PD PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO DEC PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the follower's current onto DEC

* OUTPUT INVERTER PAIR, HIT's edges within the flop's max_transition
XO1N DEC_B DEC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1P DEC_B DEC VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2N HIT DEC_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO2P HIT DEC_B VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
