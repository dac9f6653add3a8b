.. Written by make budget through benches/budget_record.py from build/budget, and included by doc/design_review.rst. Edit the generator, not this file.

Each setting was moved by one step from the tester's in both modes on f14902c, every block extracted (the headroom bench on the schematic, whose operating point is the extracted one's), and each figure's change is given per nA or per fF of the setting. The steps: IB_KRUM +2 nA, IB_DISC +5 nA, IB_PRE -10 nA, Cf +1 fF, tail capacitance +5 fF.

**Electrons**

.. list-table::
   :header-rows: 1

   * - Figure
     - Tester's setting
     - per nA of IB_KRUM
     - per nA of IB_DISC
     - per nA of IB_PRE
     - per fF of Cf
     - per fF of tail capacitance
   * - ToT, code -15, ss_hot (ns)
     - 179.3
     - -4.89
     - -0.35
     - -0.19
     - +11.78
     - +0.03
   * - ENC, ss_hot (e-)
     - 176.8
     - +1.47
     - +0.00
     - -0.25
     - +1.26
     - +0.45
   * - CSA phase margin, ff_hot (deg)
     - 63.3
     - -1.66
     - -0.02
     - +0.37
     - +9.87
     - +0.68
   * - CSA phase margin, ff_cold (deg)
     - 66.3
     - -1.63
     - -0.02
     - +0.39
     - +9.35
     - +0.71
   * - power, tt (uW)
     - 8.356
     - +0.0052
     - +0.0284
     - +0.0496
     - +0.0000
     - +0.0000
   * - least margin in the pulse, ss_cold (mV)
     - 54.3
     - -1.26
     - -0.01
     - -0.28
     - +0.05
     - +0.00
   * - tail margin in the pulse, ss_cold (mV)
     - 62.3
     - -2.58
     - -0.00
     - +0.00
     - -0.01
     - +0.00
   * - M2 Vds in the pulse, ss_cold (mV)
     - 348.1
     - -1.23
     - -0.18
     - -0.06
     - +7.48
     - +0.39
   * - return past the baseline, tt (%)
     - 34.7
     - +1.15
     - -0.00
     - -0.12
     - -7.67
     - +1.68
   * - tail_slew_ratio, tt
     - 1.483
     - +0.0197
     - -0.0002
     - +0.0022
     - -0.2594
     - +0.0533

By these slopes, Cf -0.67 fF and IB_KRUM -3.81 nA put the CSA phase margin at ff_hot at 63 deg and ToT at 190 ns, and ENC at ss_hot then reaches 170.4 e- (180 e- at most, 171 e- the target) with the phase margin at ff_cold at 66.3 deg.

**Holes (POL high)**

.. list-table::
   :header-rows: 1

   * - Figure
     - Tester's setting
     - per nA of IB_KRUM
     - per nA of IB_DISC
     - per nA of IB_PRE
     - per fF of Cf
     - per fF of tail capacitance
   * - ToT, code -15, ss_hot (ns)
     - 191.0
     - -4.96
     - -0.41
     - -0.03
     - +12.20
     - +0.66
   * - ENC, ss_hot (e-)
     - 178.1
     - +1.34
     - +0.01
     - -0.27
     - +1.14
     - +0.42
   * - CSA phase margin, ff_hot (deg)
     - 61.4
     - -1.53
     - +0.01
     - +0.35
     - +9.63
     - +0.68
   * - CSA phase margin, ff_cold (deg)
     - 63.3
     - -1.52
     - +0.01
     - +0.37
     - +9.42
     - +0.71
   * - power, tt (uW)
     - 8.711
     - +0.0055
     - +0.0283
     - +0.0496
     - +0.0000
     - +0.0000
   * - least margin in the pulse, ss_cold (mV)
     - 55.6
     - -2.08
     - -0.14
     - -0.05
     - +0.11
     - +0.00
   * - tail margin in the pulse, ss_cold (mV)
     - 56.1
     - -2.35
     - -0.00
     - +0.00
     - +0.75
     - +0.16
   * - M2 Vds in the pulse, ss_cold (mV)
     - 384.1
     - -1.70
     - +0.00
     - -0.00
     - -0.01
     - +0.00
   * - return past the baseline, tt (%)
     - 23.6
     - +0.99
     - +0.01
     - -0.16
     - -5.65
     - +0.68

By these slopes, Cf +0.33 fF and IB_KRUM +1.02 nA put the CSA phase margin at ff_hot at 63 deg and ToT at 190 ns, and ENC at ss_hot then reaches 179.9 e- (180 e- at most, 171 e- the target) with the phase margin at ff_cold at 64.9 deg.

**Krummenacher headroom.** The headroom bench of the base case follows each device through a 6000-carrier pulse at code 0, with VTH tuned for 1000 carriers. Each figure is the idle value and the least in the pulse (OUT on the signal's side of its baseline) and past the baseline (the return's undershoot, or its overshoot with holes).

.. list-table::
   :header-rows: 1

   * - mV at ss_cold, 1.62 V
     - Electrons: idle
     - in the pulse
     - past the baseline
     - Holes: idle
     - in the pulse
     - past the baseline
   * - VREF_KRUM
     - 720
     - 
     - 
     - 740
     - 
     - 
   * - M_N overdrive, abs(Vgs) - abs(Vth)
     - 95.6
     - 95.6
     - 95.8
     - 102.0
     - 101.7
     - 101.7
   * - M2 Vds, LO less the tail
     - 404.2
     - 348.1
     - 394.3
     - 384.2
     - 384.1
     - 382.0
   * - M2 margin beyond Vdsat
     - 362.7
     - 303.0
     - 353.6
     - 342.4
     - 342.3
     - 339.8
   * - M1 margin beyond Vdsat
     - 424.8
     - 371.7
     - 416.7
     - 410.9
     - 411.6
     - 408.7
   * - tail margin beyond Vdsat (upper device)
     - 62.4
     - 62.3
     - 57.3
     - 73.2
     - 56.1
     - 70.2
   * - input cascode margin beyond Vdsat
     - 201.3
     - 198.1
     - 179.7
     - 221.2
     - 121.3
     - 220.5
