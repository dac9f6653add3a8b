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

* KRUMMENACHER QUARTER CURRENT, line PB_KRUM
* One tail unit sinks IB_KRUM from four load units in parallel, so each carries a quarter.
XMhalf1 PB_KRUM IB_KRUM half_stack VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhalf2 half_stack IB_KRUM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_a1 q_a1 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_a2 q_a2 PB_KRUM q_a1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_a3 q_a3 PB_KRUM q_a2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_a4 PB_KRUM PB_KRUM q_a3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_b1 q_b1 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_b2 q_b2 PB_KRUM q_b1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_b3 q_b3 PB_KRUM q_b2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_b4 PB_KRUM PB_KRUM q_b3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_c1 q_c1 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_c2 q_c2 PB_KRUM q_c1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_c3 q_c3 PB_KRUM q_c2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_c4 PB_KRUM PB_KRUM q_c3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_d1 q_d1 PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_d2 q_d2 PB_KRUM q_d1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_d3 q_d3 PB_KRUM q_d2 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq_d4 PB_KRUM PB_KRUM q_d3 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XChalf VDD PB_KRUM VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.81 pF at tt

* DISCRIMINATOR, 52 nA, line NB_DISC
* Four parallel strings of four tail units keep one unit's W/L and cut the Vth spread that every
* copy shares about four times. The units are separate instances, because copies made with m
* share one mismatch draw. The stacked array sits a few mV below one unit at the same current,
* so IB_DISC is 52 nA where one unit took 50 nA, to keep the tail and pull-up copies' current.
XMdisc_a1 IB_DISC IB_DISC disc_a1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 x 4 of the tail and pull-up unit
XMdisc_a2 disc_a1 IB_DISC disc_a2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_a3 disc_a2 IB_DISC disc_a3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_a4 disc_a3 IB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_b1 IB_DISC IB_DISC disc_b1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_b2 disc_b1 IB_DISC disc_b2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_b3 disc_b2 IB_DISC disc_b3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_b4 disc_b3 IB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_c1 IB_DISC IB_DISC disc_c1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_c2 disc_c1 IB_DISC disc_c2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_c3 disc_c2 IB_DISC disc_c3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_c4 disc_c3 IB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_d1 IB_DISC IB_DISC disc_d1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_d2 disc_d1 IB_DISC disc_d2 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_d3 disc_d2 IB_DISC disc_d3 VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisc_d4 disc_d3 IB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCdisc VSS IB_DISC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.85 pF at tt

* TRIM DAC, 9.5 nA, line NB_TRIM
* Two parallel strings of two DAC units, one unit's W/L at half its Vth spread.
XMtrim_a1 IB_TRIM IB_TRIM trim_a1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 x 2 of the DAC unit
XMtrim_a2 trim_a1 IB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim_b1 IB_TRIM IB_TRIM trim_b1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtrim_b2 trim_b1 IB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCtrim VSS IB_TRIM VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.81 pF at tt
.ends egrix_bias
