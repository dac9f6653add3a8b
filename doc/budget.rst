.. Written by make budget through benches/budget_record.py from build/budget, and included by doc/design_review.rst. Edit the generator, not this file.

Each setting was moved by one step from the tester's in both modes on 022c726, every block extracted (the headroom bench on the schematic, whose operating point is the extracted one's), and each figure's change is given per nA or per fF of the setting. The steps: IB_KRUM +2 nA, IB_DISC +5 nA, IB_PRE -10 nA, Cf +1 fF, tail capacitance +5 fF.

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
     - 188.9
     - -5.35
     - -0.52
     - -0.12
     - +15.14
     - -0.66
   * - ENC, ss_hot (e-)
     - 175.0
     - +1.30
     - -0.00
     - -0.23
     - +2.06
     - +0.38
   * - CSA phase margin, ff_hot (deg)
     - 63.9
     - -1.25
     - -0.01
     - +0.28
     - +7.69
     - +0.67
   * - CSA phase margin, ff_cold (deg)
     - 66.7
     - -1.23
     - -0.02
     - +0.30
     - +7.59
     - +0.72
   * - power, tt (uW)
     - 8.356
     - +0.0052
     - +0.0284
     - +0.0496
     - +0.0000
     - +0.0000
   * - least margin in the pulse, ss_cold (mV)
     - 54.3
     - -1.01
     - +0.00
     - -0.33
     - +0.05
     - +0.00
   * - tail margin in the pulse, ss_cold (mV)
     - 62.3
     - -2.58
     - +0.00
     - +0.00
     - -0.01
     - +0.00
   * - M2 Vds in the pulse, ss_cold (mV)
     - 352.5
     - -1.30
     - +0.00
     - -0.05
     - +6.53
     - +0.35
   * - return past the baseline, tt (%)
     - 22.8
     - +1.11
     - +0.00
     - -0.14
     - -5.63
     - +1.26
   * - tail_slew_ratio, tt
     - 1.030
     - +0.0215
     - -0.0001
     - +0.0014
     - -0.1814
     - +0.0512

By these slopes, Cf -0.29 fF and IB_KRUM -1.03 nA put the CSA phase margin at ff_hot at 63 deg and ToT at 190 ns, and ENC at ss_hot then reaches 173.1 e- (180 e- at most, 171 e- the target) with the phase margin at ff_cold at 65.7 deg.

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
     - 194.4
     - -5.20
     - -0.54
     - +0.02
     - +14.55
     - +0.08
   * - ENC, ss_hot (e-)
     - 176.8
     - +1.18
     - +0.01
     - -0.24
     - +1.89
     - +0.33
   * - CSA phase margin, ff_hot (deg)
     - 61.5
     - -1.15
     - +0.01
     - +0.27
     - +7.53
     - +0.66
   * - CSA phase margin, ff_cold (deg)
     - 63.3
     - -1.15
     - +0.01
     - +0.29
     - +7.64
     - +0.71
   * - power, tt (uW)
     - 8.713
     - +0.0055
     - +0.0283
     - +0.0496
     - +0.0000
     - +0.0000
   * - least margin in the pulse, ss_cold (mV)
     - 55.7
     - -2.19
     - -0.00
     - -0.03
     - +0.10
     - +0.00
   * - tail margin in the pulse, ss_cold (mV)
     - 56.0
     - -2.35
     - -0.00
     - +0.00
     - +0.70
     - +0.14
   * - M2 Vds in the pulse, ss_cold (mV)
     - 383.6
     - -1.69
     - +0.00
     - -0.00
     - -0.01
     - +0.00
   * - return past the baseline, tt (%)
     - 16.3
     - +0.95
     - +0.01
     - -0.14
     - -4.74
     - +0.83

By these slopes, Cf +0.56 fF and IB_KRUM +2.43 nA put the CSA phase margin at ff_hot at 63 deg and ToT at 190 ns, and ENC at ss_hot then reaches 180.8 e- (180 e- at most, 171 e- the target) with the phase margin at ff_cold at 64.8 deg.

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
     - 95.9
     - 102.8
     - 102.5
     - 102.5
   * - M2 Vds, LO less the tail
     - 404.2
     - 352.5
     - 394.5
     - 383.7
     - 383.6
     - 381.8
   * - M2 margin beyond Vdsat
     - 362.7
     - 307.5
     - 353.7
     - 341.8
     - 341.7
     - 339.6
   * - M1 margin beyond Vdsat
     - 424.8
     - 376.1
     - 416.8
     - 411.2
     - 411.9
     - 409.3
   * - tail margin beyond Vdsat (upper device)
     - 62.4
     - 62.3
     - 57.8
     - 72.4
     - 56.0
     - 69.5
   * - input cascode margin beyond Vdsat
     - 201.3
     - 198.0
     - 182.0
     - 221.2
     - 125.9
     - 220.7
