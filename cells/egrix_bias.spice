.subckt egrix_bias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS
* Each bench current enters the diode whose gate is its bias line, and the line's own MOS
* capacitor filters the diode's noise with the diode's gm.

* PREAMPLIFIER LOAD, 125 nA, line NB_LOAD
* Each pixel copies this NMOS line into a PMOS diode of its own, so no shared line carries the
* gate of a load whose drain swings with OUT.
XMpre IB_PRE IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the load sink in each pixel
XCpre VSS IB_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.0 pF at tt

* KRUMMENACHER TAIL, 24 nA, line NB_KRUM
XMkrum1 IB_KRUM IB_KRUM krum_stack VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the tail, two in series
XMkrum2 krum_stack IB_KRUM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCkrum VSS IB_KRUM VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.96 pF at tt

* KRUMMENACHER HALF CURRENT, line PB_KRUM
* One tail unit sinks 24 nA from two load units in parallel, so each carries exactly half.
XMhalf1 PB_KRUM IB_KRUM half_stack VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf2 half_stack IB_KRUM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_a1 half_a1 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_a2 half_a2 PB_KRUM half_a1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_a3 half_a3 PB_KRUM half_a2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_a4 PB_KRUM PB_KRUM half_a3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_b1 half_b1 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_b2 half_b2 PB_KRUM half_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_b3 half_b3 PB_KRUM half_b2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf_b4 PB_KRUM PB_KRUM half_b3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XChalf VDD PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.81 pF at tt

* DISCRIMINATOR, 50 nA, line NB_DISC
XMdisc IB_DISC IB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the tail and pull-up bias
XCdisc VSS IB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.86 pF at tt

* TRIM DAC, 9.5 nA, line NB_TRIM
XMtrim IB_TRIM IB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the DAC
XCtrim VSS IB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.82 pF at tt
.ends egrix_bias
