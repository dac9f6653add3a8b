Design review
=============

The channel plan was reviewed against the specification before any transistor was drawn.
Each finding below names the case that fails, its severity, the fix taken into the design,
and the bench or run that covers it. Findings R1 to R12 come from that review. Findings from
R13 on were met while the first cut was built and simulated, and the plan's figures that the
simulations moved are listed after the table. Every figure from R13 on, and in the
paragraph after the table, comes from a ``signoff sim`` run of the named bench on the
schematic, at the corner or over the samples named; the signed-off figures are the README's.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A search rule that depends on the sign keeps every bit for a pixel 300 e- above the
       target (code -15, about 445 e-) and none for one 500 e- above.
     - Offset-binary successive approximation on k = code + 16 with one rule. k = 0 is out of
       range. At k = 31 an end check with the charge one LSB lower is made while CHECK is high.
     - Icarus testbench (both signs, exactly +15 and -15, beyond each end); cosim bench, whose
       errors (function_tt) count every decision replayed from the waveforms
   * - R2
     - serious
     - A residual spread over plus or minus one LSB gives LSB/sqrt(3), about 33 e-, and a
       biased mean.
     - One rule leaves a one-sided residual (LSB/sqrt(12)). The search charge is the target
       plus half an LSB.
     - dispersion and dispersion_mean rows (trim_mc)
   * - R3
     - serious
     - A railed first-stage node cannot be charged by the 0.6 fC that 1200 e- delivers above a
       1000 e- threshold.
     - Diode-loaded first stage with a gain of about 3 and class-AB second stage, sized by
       charge. Trailing-edge delay is part of the ToT budget.
     - walk, tot and their threshold rows at every corner
   * - R4
     - serious
     - A PMOS input stack leaves no headroom at ss_cold (pfet_01v8 needs 0.93 V of Vsg).
     - Electron collection with an all-NMOS signal path, VREF_KRUM = 0.72 V.
     - function row at every corner, stability rows, the supply ramp in the channel bench
   * - R5
     - serious
     - The slow loop raises the next threshold after each hit, by about 700 e- after a
       50000 e- overload if tau_slow is 4 us.
     - tau_slow = C_LP / gm_N of at least 20 us.
     - channel bench: 1500 e- 2 us after 15000 e-, and 1500 e- 50 us after 50000 e-, at
       every corner
   * - R6
     - serious
     - ToT(6000 e-) reaches 216 ns at ss_hot with cap_high, a hot U_T and the trailing delay.
     - Ikrum = 24 nA, ToT budgeted with the tanh discharge and the trailing-edge delay.
     - tot row at every corner
   * - R7
     - serious
     - Injections 2 us apart shift the baseline by about 33 e-.
     - Injections 20 us apart. The thresholds that trim_mc reports come from single sensor hits
       on a settled channel, and the search's own hits are spaced 20 us.
     - dispersion_mean row, function_tt row
   * - R8
     - serious
     - CI time undercounted: a trim_mc sample of a search plus two bisections, every transient
       starting from power-up.
     - One ngspice session a sample, benches start from an operating point, only the channel
       bench ramps the supply, faults on short rows. See R14 for the logic's clock.
     - wall time of the signoff run, in the README
   * - R9
     - minor
     - From a supply ramp LP slews at Ikrum/2 into C_LP, so OUT stays railed for up to 170 us.
     - The channel bench waits 0.5 ms after the ramp. The production procedure, which is not
       written yet, must wait at least as long before the first injection.
     - function row
   * - R10
     - minor
     - A leakage shift or model error that comes out negative fails a lone max.
     - Benches print magnitudes.
     - leakage_shift row
   * - R11
     - minor
     - The search and the threshold bisections in two decks can draw different mismatch.
     - One ngspice session a sample. See R13.
     - trim_mc
   * - R12
     - minor
     - A model that takes ToT where OUT crosses the threshold misses the discriminator's edge
       delays by about 23 %.
     - The model takes both edge delays from the discriminator bench.
     - model_tot row (the model is not built yet, so this row is pending)
   * - R13
     - serious
     - d_cosim cannot run a second transient in one session: the second ``tran`` hangs, with or
       without ``reset``, so one deck cannot hold both the search and the bisections.
     - The logic runs in its own deck inside the sample's session. Reloading the same channel
       netlist draws the same mismatch from the sample's seed, and the bench compares the
       operating point of eight channel nodes before and after and fails the sample if any moves
       by more than 50 uV (another draw moves them by millivolts).
     - trim_mc (the same-draw check on every sample)
   * - R14
     - serious
     - The 40 MHz clock as an analog pulse through a bridge took 175 s of CPU for the 175 us
       search, because every edge cuts the time step.
     - The tester's clock is a digital oscillator straight into the logic. It never enters an
       analog block. The 230 us record of the cosim bench's search, with the kit's flops on HIT,
       then takes about 21 s of CPU at tt.
     - cosim and trim_mc CPU time in their logs
   * - R15
     - serious
     - With the discriminator and wires on OUT, ENC at ss_hot was 182.6 e- against 180 e-.
       Smaller discriminator input devices raised it, because the output's noise bandwidth
       grew faster than its gain.
     - A 10 fF MIM on OUT slows the rise, so noise falls faster than the peak: ENC at ss_hot
       175 e-, CSA phase margin at least 66 deg at every corner (before the R19 changes, which
       left 63.8 deg at ff_hot in the signed-off run).
     - enc and csa_phase_margin rows at every corner
   * - R16
     - serious
     - A pixel trimmed below its baseline holds HIT high, so no edge reaches the capture flop
       and the search drops every bit (a pixel that needs code -2 ended at -15).
     - The logic also counts a decision as fired when the synchronised HIT is high as the
       injection starts. The replay in the benches does the same.
     - Icarus testbench (held-high cases at N = 1 and N = 64, and pixels with the baseline at
       0 e- from R26); cosim bench (a pixel whose HIT idles high, function_tt)
   * - R17
     - serious
     - The comparator settles slowly after a code change. With the search's 2 us between a
       code change and its injection, a pixel fired at a code whose settled threshold was 60 e-
       above the search charge, so trimmed thresholds spread to 910 and 1097 e-.
     - 10 us between a code change and its injection (SETTLE = 400 cycles at 40 MHz), so a
       decision takes 30 us and a search with N = 1 about 150 us.
     - trim_mc dispersion rows
   * - R18
     - minor
     - The trim LSB was 125 e- at the planned 13 nA, because the discriminator pair's gm is
       lower than planned.
     - IB_TRIM is 8.5 nA, which gives 75 to 90 e- a code at tt.
     - trim_range and dispersion rows
   * - R19
     - serious
     - The untrimmed spread was 478 e- rms against the 270 e- planned, so codes reached 15 and
       one sample fell outside the DAC's range. A fit over 30 samples put it all on the OUT
       baseline (5.6 mV rms) and the comparator's trip point (4.4 mV rms), at 65 e- per mV.
       The baseline came mostly from the ratio of the Krummenacher tail to its half-current
       load: a 6 % ratio error moves the pair's balance by 4 mV, because a weak-inversion pair
       at 12 nA converts a current ratio into 67 mV per unit.
     - The tail and half-current mirrors are twice the width and twice the length (stacks of
       W = 1 um units), the discriminator pair is 4/1 and its loads 0.42/6. Baseline 4.0 mV and
       trip 3.5 mV rms, untrimmed 370 e- rms (a 30-sample run of the same fit). A larger
       Krummenacher pair (4/2) halved the baseline spread but put a pole at its source node
       and left 25 deg of phase margin, so it was not taken.
     - untrimmed, trim_range and dispersion rows

The simulations moved these figures of the plan. Cf is 7.2 fF (1.75 um square) because the
input device's gm is 57 uS rather than 74 uS and OUT carries about 40 fF, so 5 fF left 39 deg of
phase margin at ff_hot. The input device is 10/0.3, with 22 load units of 125 nA (2.75 uA), and
the booster takes one unit. M_N is a single 0.5/20 device and C_LP about 4 pF, because a stack of
M_N added 4 e- of noise. The discriminator's first stage has one diode load and its mirror as the
output, held off the rail by a clamp to HIT, in place of two diode loads, because the two-diode
version with a second pair mismatched by 14 mV. The bias block has no series filter resistors
(see doc/failures.rst): each bench current enters the diode that is its own bias line.
