Configurations
==============


.. list-table::
   :header-rows: 1

   * - Configuration
     - What it judges
     - Extracted
     - Verdict and figures of that run
   * - signoff/egrix.toml
     - the whole channel: every row of the first table of doc/results.rst but the last three, the hole-mode rows of its second marked CI, the goals on the S-curve and on the snapshots, five planted faults
     - all five blocks
     - SIGNOFF PASS; 40 of 40 rows met, 13 of 13 goal items, its five planted faults caught
   * - signoff/preamp.toml
     - the drawn preamplifier alone: drc (the kit's KLayout deck and Magic's full rules), lvs, pex, lef, its enc row with the discriminator's input as load, one layout fault
     - egrix_preamp
     - SIGNOFF PASS; 2607 um2 (44.6 x 58.5 um with implants); ENC 155.7 e- at tt and 176.7 e- at ss_hot
   * - signoff/disc.toml
     - the drawn discriminator and DAC: drc, lvs, pex, lef, the walk row on the preamplifier's recorded pulses (tests/cases/, ``make pulses``)
     - egrix_disc, egrix_trimdac
     - SIGNOFF PASS; walk 55.9 ns at tt and 67.4 ns at ss_cold on the pulses that ``make pulses`` recorded on f2bf54f (55.5 and 67.0 ns on the stale pulses before); egrix_disc 340.99 um2 (30.0 x 11.4 um)
   * - signoff/trimdac.toml
     - the drawn DAC alone: drc, lvs, pex, lef, monotonic over 30 mismatch samples at tt and monotonic_nominal at every corner, one fault
     - egrix_trimdac
     - SIGNOFF PASS; 557.45 um2; 0 errors in every sample and at every corner
   * - signoff/inject.toml
     - the drawn injection switch alone: drc, lvs, pex, lef, its function row as charge into a held node at the tester's VCAL levels, and function_holes with the levels exchanged
     - egrix_inject
     - SIGNOFF PASS; 54.9 um2; worst charge error 0.30 e- (ss_hot) and 0.48 e- with the levels exchanged (ff_hot) against 12 e-, 0.01 e- with INJ_EN low against 10 e-
   * - signoff/bias.toml
     - the drawn bias block alone: drc, lvs, pex, lef, its startup row with four pixels' loads
     - egrix_bias
     - SIGNOFF PASS; 1823 um2
   * - signoff/island.toml
     - the drawn 2x2 island, extracted whole: drc, lvs, pex, lef, its function row
     - egrix_island
     - SIGNOFF PASS; 33027 um2; largest neighbour disturbance 55.8 e- at tt, 73.6 e- at ss_cold; island power 29.2 uW at tt (7.31 uW a pixel)


Every configuration's lef check passed on the abstracts that ``make lef`` writes. The extracted
wiring of the discriminator, each net's capacitance to every other net in its extracted netlist
of that run: TRIM_A 1.35 fF, TRIM_B 8.17 fF, DEC 1.42 fF, OUT 0.72 fF, G1 3.36 fF and G2 3.38 fF
(the pair's gates behind the exchange), VTH 6.06 fF and POL 5.76 fF. The preamplifier, the DAC and
the injection switch are as drawn before: IN 10.97 fF (3.67 fF of it without the 20 um pad), OUT
7.73 fF, FB 4.39 fF, NB_LOAD 8.03 fF and PB_LOAD 35.8 fF in the preamplifier; TRIM_A 0.235 fF,
TRIM_B 0.236 fF, SUM 1.33 fF and STEER 0.60 fF in the DAC; CAL 1.66 fF in the injection switch.
The island adds IN 0.05 fF, OUT 3.75 fF, TRIM_A 0.80 fF, TRIM_B 0.76 fF and HIT 3.99 fF to each
pixel beyond its blocks' own wiring, within egrix_channel's estimates (the run of c23b229). In the
island extracted in the run of 55661b8 each pixel's nets carry IN 11.03 fF, OUT 16.59 fF, TRIM_A
2.38 fF, TRIM_B 9.18 fF and HIT 4.60 fF in all, no pixel's IN, OUT or HIT couples to another
pixel's, and no IN couples to HIT, INJ or a trim line.

