Design review
=============

The channel plan was reviewed against the specification before any transistor was drawn.
Each finding below names the case that fails, its severity, the fix taken into the design,
and the bench or run that covers it. Findings R1 to R12 come from that review. R13 to R19 were
met while the first cut was built and simulated, and R20 to R34 come from a review of the first
cut's netlists and waveforms and of the changed plan. The plan's figures that the simulations
moved are listed after the table. Every figure from R13 on comes from a ``signoff sim`` run of
the named bench, at the corner or over the samples named, on the schematic unless it says
extracted; the signed-off figures are those of doc/results.rst.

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
     - The plan called for a diode-loaded first stage and a class-AB second stage. The first
       cut was built with a mirror-loaded first stage whose output was clamped to HIT and a
       class-A output against a fixed 216 nA pull-up. The discriminator now keeps TRIM_A, the
       mirror's output, within a few n U_T of its trip point by two clamps and drives a
       push-pull output from it (R21), and its trailing-edge delay is part of the ToT budget.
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
     - wall time of the signoff run, in doc/ci_runs.rst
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
     - The model takes both edge delays from the discriminator, trim DAC and bias simulated alone
       in the model bench, the rising delay against overdrive and the trailing delay against
       slope. Its ToT is within 1.9 % of the transistors' at every corner.
     - model_tot row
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
       analog block. The 185 us record of the cosim bench's search, with the kit's flops on HIT,
       then takes 17.5 s of CPU at tt (``signoff sim`` of cosim on 61aa526).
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
     - IB_TRIM was 8.5 nA for 82 e- a code with the first cut's discriminator. With the
       push-pull discriminator's ten-unit tail it is 10 nA: the dac bench on the nominal pixel
       gives 119 e- a code and 1707 e- on the smaller side at tt, because one code at 99 e-
       left a sample at code 14 (doc/failures.rst).
     - trim_range and dispersion rows, dac bench
   * - R19
     - serious
     - The untrimmed spread was 478 e- rms against the 270 e- planned, so codes reached 15 and
       one sample fell outside the DAC's range. The OUT baseline and the comparator's trip
       point carried it, and the baseline came mostly from the ratio of the Krummenacher tail
       to its half-current load, because a weak-inversion pair converts a current ratio into
       about 67 mV per unit of ratio.
     - The tail and half-current mirrors are stacks of W = 1 um units, the discriminator pair
       is 4/1 and its loads were 0.42/6 (1/4 since R23). A larger Krummenacher pair (4/2) put a pole at its source
       node and cost too much phase margin, so it was not taken.
     - untrimmed, trim_range and dispersion rows
   * - R20
     - serious
     - The MOS capacitors of NB_KRUM, NB_DISC and NB_TRIM had their gates on VSS, so the
       lines carried a few aF.
     - Every line capacitor has its gate on its line. A small-signal run of each device at its
       line's voltage gives 0.8 to 1.0 pF at tt, and 1.8 pF for each half of C_LP.
     - enc, tot (ToT at ss_hot fell from 194 to 190 ns with the fix alone)
   * - R21
     - serious
     - The discriminator's output is class A, not push-pull, and draws 1.32 uA at idle.
     - TRIM_A drives XNO, the pull-down of DEC, against a pull-up limited to 65 nA at tt; a
       follower that clamps TRIM_A during a hit supplies the imbalance through a PMOS diode
       whose copy XPO adds to the pull-up, so both are driven from TRIM_A and the idle current
       is set by the limit. The discriminator bench gives 661 nA at idle at tt, 0.46 uA of it
       the pair's tail, against 939 nA for the first cut on the same bench; power at tt is 8.26
       uW with the DAC at full code (8.69 uW before). A first push-pull stage, a Traff current comparator and a class-AB clamp were built before it, and it was simulated with three pull-up currents and with larger devices (doc/failures.rst).
     - discriminator bench (idle current), power
   * - R22
     - serious
     - TRIM_A rails during a hit and takes 62 ns to recover, which adds to ToT.
     - A diode from TRIM_A into DEC holds it at idle and a follower from a reference stack
       holds it during a hit, so TRIM_A spans 0.37 to 0.63 V at tt in a DC sweep from 18 mV
       below to 40 mV above the trip point and never rails. ToT at ss_hot is 165 ns on the
       schematic and 179 ns extracted (192 ns before).
     - tot at every corner, the discriminator bench
   * - R23
     - moderate
     - XM2 has 21 mV above Vdsat at ss_cold with the DAC at +15.
     - Mirror loads of 1/4 (1.18 V of Vsg at ss_cold) in place of 0.42/6. ``make headroom``
       runs benches/headroom.py at ss_cold and ff_hot with VTH tuned for 1000 e- at each code;
       its table is below. XM2 keeps 252 mV at ss_cold with the DAC at +15. The booster's load
       keeps only 0.6 mV at ss_cold, which is recorded in doc/failures.rst and stays pending.
     - ``make headroom``, recorded below
   * - R24
     - serious
     - ENC at ss_hot was 174 e-, and 10 fF more on IN gave 180 e-.
     - 25 load units of L = 20 um (3.1 uA), Cf of 1.65 um and the drawn IN net at 3.6 fF of
       wiring. ENC at ss_hot is 161.7 e- with the extracted preamplifier in the channel,
       and 161.7 e- in the preamplifier's own configuration, 1.7 e- over the 160 e- aimed at
       (see doc/failures.rst).
     - enc in both configurations
   * - R25
     - moderate
     - HIT was loaded by a minimum inverter and 2 fF.
     - Every bench loads HIT with the clock pin of one sky130_fd_sc_hd__dfrtp_1 and the D pin
       of another, as the kit's transistor netlists, and 3 fF of wire. Their operating point
       needed a 1 Tohm shunt on every node (see doc/failures.rst).
     - every bench with HIT
   * - R26
     - minor
     - No testbench pixel had its baseline at 0 e- with a real idle HIT level.
     - Icarus cases at -1200, -1000 and +1100 e- (in range) and -1400, +1400 and -3000 e-
       (beyond it), at N = 1 and at N = 64 with noise. The cosim bench searches a pixel with
       VTH lowered by 1200 e- in a process of its own and compares the code with a sweep over
       every code (both +13 at tt).
     - rtl_bench, function_tt
   * - R27
     - moderate
     - s_curve accepted a NaN charge, and nine single changes of the measurement and replay
       code passed the tests.
     - Finite checks on every input, and a test that fails on each of the nine changes. Each
       change was applied to a scratch copy and seen to fail pytest, with 33 others.
     - pytest
   * - R28
     - serious
     - A linear push-pull stage cannot fire within 40 ns at 3 mV with HIT's load.
     - The gain is in TRIM_A's voltage, not in copied currents: a class-AB clamp whose currents
       were copied onto DEC was built and needed VTH only 3 mV above the baseline to fire at
       1000 e- (doc/failures.rst). The stage taken fires on 3 mV of peak overdrive above its
       static trip point in 98 ns at tt and 110 ns at ss_hot on the discriminator bench, so the
       40 ns aimed at is missed; walk, which the specification bounds, is 57 ns at ss_cold
       extracted, against 100 ns.
     - walk and tot at every corner, the discriminator bench at 3 mV
   * - R29
     - serious
     - The population's spreads have no source in the model bench.
     - The model bench takes the offset spread from each matched device's effect on the trip
       point and on the OUT baseline for a 1 mV gate shift, times that device's Vth sigma from
       the kit's own mismatch expression, and the DAC unit mismatch from one unit. At tt it
       prints 510 e- rms beside trim_mc's 461 e- on transistors.
     - model bench output
   * - R30
     - serious
     - Production timing makes the population run far too long.
     - The harness runs the search with SPACING 35 and SETTLE 1 in Verilator, built by make
       before signoff runs. 10,000 pixels take 1.1e8 cycles and about 10 s of CPU at each corner
       of the model bench.
     - CI wall time in doc/ci_runs.rst
   * - R31
     - moderate
     - Rice's rate from the spectrum at OUT does not converge.
     - The model weights the spectrum at OUT by the discriminator's transfer to DEC, linearised
       at the static trip point. At tt the rate is 1.2677 MHz for sweeps ending at 0.1, 1 and
       10 GHz, where OUT alone gives 14.6, 41.6 and 194 MHz. A CR-RC^2 spectrum of known rate is
       tested.
     - model tests, noise_hits
   * - R32
     - moderate
     - HIT's edge is far slower than the flop pins allow.
     - An inverter pair after DEC drives HIT: the discriminator bench gives HIT 10-90 % edges of
       0.49 ns rising and 0.25 ns falling at tt, at most 0.94 ns (ff_hot), and the search's flow
       takes that edge as set_input_transition on hit.
     - the discriminator bench (HIT edges); the flow's SDC sets a 0.95 ns transition on hit, above the 0.94 ns measured
   * - R33
     - minor
     - The tail and Ikrum/2 units cannot share one common-centroid row.
     - The layout draws the Krummenacher pair with shorted dummies at both ends and one gate
       orientation (one 1/2 finger a device since R45), and the tail and Ikrum/2 stacks as
       units of their references' size and orientation.
     - lvs of signoff/preamp.toml, trim_mc with the extracted preamplifier
   * - R34
     - minor
     - The trailing edge is a ramp, not a step.
     - The model takes the trailing delay against the slope at which OUT crosses the trip level,
       measured on the preamplifier's own pulses replayed into the discriminator. At 6000 e- the
       crossing slope is about 1.1 mV/ns at tt, steeper than the 0.4 mV/ns of the first cut.
     - model_tot at every corner

Review of the signed-off channel
--------------------------------

The channel signed off at e5ccfe3 was run whole on a clean clone, its netlists and pending
list were read, the leakage bench was swept to 20 nA, and the set-up was tried on a machine
whose python3 is the operating system's own (R35 to R43). The plan for the drawn channel was
then read against those runs (R44 onward; R46, R49 and R51 concern the island and its
injection and bias blocks). Figures come from ``signoff sim`` runs on the extracted
preamplifier and trim DAC with the discriminator's schematic unless they say otherwise; those of
R35, R37 and R44 come from the CI run that the README names, with all three blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R35
     - serious
     - The 30-sample run used 12 codes (sample 9) against the trim_range limit of 12, so any
       redraw of a matched device could fail a met row.
     - The untrimmed spread narrowed to 343 e- (R36, R45) and IB_TRIM is 9.5 nA (R44): the
       30-sample run now uses 7 codes at most.
     - trim_range (trim_mc)
   * - R36
     - serious
     - The trimmed spread sits on its LSB/sqrt(12) floor (33.0 e- against 34 e- at 119 e- a
       code), and the DAC covered only 3.7 sigma of 461 e- untrimmed.
     - Area spent where the budget of R42 says, within the phase margin and ToT (R45).
     - trim_mc rows, ``make mismatch``, the model population
   * - R37
     - moderate
     - The model converted the DAC's trip shifts at the pulse's peak gain (19.1 uV/e at tt)
       and gave 98 e- a code against 119 e- from the dac bench.
     - Weights and offset converted with the threshold slope from the dac bench's own search
       (15.5 uV/e at tt); the model bench prints lsb_e, search_lsb_e and their difference.
     - model bench at every corner (1.3 % at tt, 2.0 % at ff_cold, the most)
   * - R38
     - moderate
     - The routed search puts 4.81 fF of wire on hit beside its two flop pins; the benches
       carried 3 fF.
     - HIT loaded by the same two flop pins and 5 fF in benches/fixture/hit_load.spice.
     - every bench with HIT
   * - R39
     - moderate
     - The booster's load had 0.6 mV above Vdsat at ss_cold.
     - Booster 20/0.5 and cascode 5/0.3, redrawn: 54.4 mV at ss_cold (doc/failures.rst).
     - ``make headroom``
   * - R40
     - moderate
     - With the operating system's own python3 and an empty HOME, pip refused to install
       (PEP 668) and .ci/run stopped after 1.4 s.
     - ``make venv`` builds build/venv from requirements.txt (python3-venv installed where
       missing), and .ci/run puts its python3 first on PATH.
     - .ci/run with either python3
   * - R41
     - minor
     - signoff/pending's margins row named its targets after a work item.
     - The row lists the design targets by figure.
     - signoff/pending
   * - R42
     - moderate
     - The model bench printed one offset figure and no budget, so the devices to enlarge
       could not be seen.
     - It prints every matched device's trip and baseline shift, sigma, part and share at
       every corner. A 1 mV probe had put the sweep's 30 uV grain times 55 mV of sigma into
       eight minimum switches (131 e- each); each device is now shifted by its own sigma.
     - model bench; tt's table below
   * - R43
     - minor
     - Nothing recorded the threshold beyond 1 nA of leakage.
     - The leakage bench prints the shift at 5 and 10 nA at every corner, and the datasheet
       tabulates them.
     - leakage bench, doc/datasheet.rst
   * - R44
     - serious
     - Codes used grow with sigma/LSB, so a narrower spread and a smaller LSB together free
       no codes.
     - IB_TRIM = 9.5 nA: 123 e- a code at tt with every block drawn, so sigma/LSB is 2.8 at
       343 e-, and the range is at least 4.4 sigma at every corner (model bench). 8.7 nA gave
       112 e- a code, 4.0 sigma at ff_cold and ss_cold and no smaller trimmed spread
       (doc/failures.rst).
     - trim_range, the dac bench at every corner, the model population
   * - R45
     - serious
     - Three times the area on every baseline device, a 4x Krummenacher pair or 1/8
       discriminator loads each cost phase margin or ToT.
     - Budget first. The Krummenacher pair, two thirds of the spread, is drawn as one 1/2
       finger a device (3.0 mV of sigma against 3.7 mV for two 0.5 um fingers); every larger
       pair was tried and lost phase margin (doc/failures.rst).
     - trim_mc untrimmed, tot, csa_phase_margin
   * - R47
     - serious
     - No pad on IN, and at negative codes the DAC's set bits hung on TRIM_A: 212.2 ns of ToT
       at code -15 at ss_hot.
     - A 20 um met5 pad with its opening over C_LP inside the preamplifier (IN 11.0 fF
       extracted, 3.7 fF of it before the pad); a cascode between SUM and the steering
       switches; tot and walk report the worst of codes -15, 0 and +15.
     - enc, preamp enc, tot, walk
   * - R48
     - serious
     - A patch to a drawn block's schematic alone never reaches a simulation.
     - The steering fault and the DAC's bit-3 fault patch cells/egrix_trimdac.spice and
       layout/egrix_trimdac.py together, with the script as their build.
     - faults of signoff/egrix.toml and signoff/trimdac.toml
   * - R50
     - moderate
     - 0.09 fF from a rail-to-rail net to IN is 1000 e-.
     - Under the pad lie only VDD, LO and LI; no logic net crosses the preamplifier.
     - the island's row (next step)

Review of the island
--------------------

The injection switch and the bias block were drawn, and four pixels were tiled into a 2x2 island
that shares one bias block and one trim search. R46 and R48 to R51 of the plan are taken into
the design as below, and I1 to I5 were met while the island was drawn and simulated. Figures
come from ``signoff run signoff/island.toml``, ``signoff/inject.toml`` and ``signoff/bias.toml``
on commit 74306b7, where the island is extracted whole, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R46
     - serious
     - With one PB_LOAD for the island, a 50000 e- overload moved the neighbours' OUT by the
       equivalent of 650 e- at tt and 730 e- at ss_cold (schematic island, the three signal
       blocks extracted).
     - Each preamplifier has its own PB_LOAD diode in its load sheet and a 1 pF line capacitor,
       fed by an NMOS sink from the shared NB_LOAD; IB_PRE enters an NMOS diode. The extracted
       island gives 53.9 e- at tt and 68.6 e- at ss_cold, against 250 e-.
     - the island's function row, which prints the disturbance at every corner
   * - R48
     - serious
     - The Krummenacher reference fault patched only the bias block's schematic.
     - It patches cells/egrix_bias.spice and layout/egrix_bias.py together, with the script as
       its build. ToT at tt goes from 148 to 247 ns with it (``signoff sim`` of tot on a patched
       copy with the drawn bias block).
     - faults of signoff/egrix.toml
   * - R49
     - moderate
     - A settling check cannot fail on a drawn switch.
     - The injection row judges charge from a Cinj-sized MIM into a held node at the tester's
       levels (1000 e-, the search charge, one LSB below it, and a 100 mV step). Its worst
       error is 0.30 e- at ss_hot against 12 e-, and an INJ edge with INJ_EN low moves at most
       0.01 e-.
     - the injection switch's function row
   * - R50
     - moderate
     - 0.09 fF from a rail-to-rail net to IN is 1000 e-.
     - In the extracted island no IN couples to HIT, INJ, INJ_EN, any trim line or any
       neighbour's net (none in the netlist). IN to its own OUT is 0.76 fF against the
       preamplifier's own 0.62 fF.
     - the island's pex and its function row
   * - R51
     - moderate
     - A routed search in every pixel does not fit a 100 um pitch.
     - One search serves the island's four pixels in turn (rtl/egrix_island_search.sv), with a
       register for each pixel's code; 5648 um2 of cells, 6477 um2 after routing, on a
       121 um square die (``make island-flow``).
     - rtl_bench and rtl_reset, which include the wrapper's testbench and reset test
   * - I1
     - minor
     - The local sink's drain sits 0.28 to 0.33 V from VDD at ss, against its reference's
       0.70 V, so it carries 1.2 to 1.8 % less and ENC at ss_hot rises 0.4 e-.
     - The matched unit was kept (doc/failures.rst); ENC stays under its limit.
     - enc
   * - I2
     - moderate
     - The first island route of OUT ran along the bump pad's edge (0.53 fF more from IN to OUT),
       and HIT crossed the DAC's array (0.94 fF into NB_TRIM, shared by every pixel).
     - OUT turns round the far side of the Krummenacher pair and HIT rises beside the DAC; HIT
       couples 0.01 fF into NB_TRIM.
     - the island's pex and function row
   * - I3
     - minor
     - The channel's wire estimates between blocks were lighter than the drawn island on TRIM_A,
       TRIM_B and HIT.
     - egrix_channel carries at least the island's own addition in its worst pixel: IN 0.1 fF,
       OUT 5 fF, TRIM_A and TRIM_B 0.8 fF, HIT 4 fF; the discriminator's fixture and the decks
       that place the blocks directly carry the same.
     - every row of signoff/egrix.toml and signoff/disc.toml
   * - I4
     - minor
     - The bench currents of the start-up row are ideal sources from VDD, so IB_PRE and IB_TRIM
       sit at their operating point before the supply has risen; PB_KRUM, IB_KRUM and IB_DISC
       settle in 84, 20 and 13 us at tt.
     - Recorded; a ramped current source would test the NMOS lines too.
     - the bias block's startup row
   * - I5
     - minor
     - The island's search lets the searched pixel's register follow the search, one cycle late,
       so a pixel sees SETTLE - 1 cycles (9.975 us) after a code change where the single search
       gives SETTLE.
     - Recorded. The testbench checks that every pixel gets at least SETTLE - 1 cycles, and
       ``make island-trim`` runs the island's search on transistors at tt.
     - rtl_bench, ``make island-trim``
   * - I6
     - moderate
     - ``make island-trim`` agrees with each pixel's threshold sweep on 4 of 4 pixels at tt
       (doc/records/island_trim.rst), but in one mismatch draw on the schematic island (``signoff sim``
       of the same bench with ``--at MC_MM_SWITCH=1``) pixel 1 kept code -8, whose static
       threshold is 1076.9 e-, above the 1061.5 e- search charge (the sweep gives -9). A
       1.5 us record of the static decision at -8 does not fire either, so the 300 ns decision
       window is not the cause; the 10 us of settling after the code change and the logic run's
       20 ns step are suspected and not yet checked. Code +0 (sign set, the search's start)
       also sits 18.5 e- below -0, where VTH is tuned. The settling is now 20 us, and
       ``make island-trim`` with it on 61aa526 gave 4 of 4 codes and 0 errors, as did a run with
       20 us after each injection, but in both Icarus's shim printed a time reversal at the
       hand-over to pixel 1, which voids the run (doc/failures.rst). The logic now runs in
       Verilator, whose shim keeps no time, with every edge checked against the tester's
       schedule: ``make island-trim`` on 3c3429e with that change gave 4 of 4 codes, no edge
       off the schedule and 0 errors at tt, a valid record.
     - Open, in signoff/pending, for the mismatch draw, which was not rerun; the single
       channel's trim_mc and cosim rows pass.
     - ``make island-trim``

Review of the production trim
-----------------------------

The trim was made to meet the specification as a tester runs it: with the noise of every
injection, one schedule for the whole chip, and IB_TRIM set from each chip's own scans. R52 to
R60 of the plan are taken into the design as below, and P1 to P5 were met on the way. Figures
come from the runs that each entry names; "model bench at every corner" is ``signoff sim
signoff/egrix.toml model`` at the five corners on the working tree that became 9409375, with
every drawn block extracted, and the CI run of 7f950d6, which the README names, gives the same
figures at all five.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R52
     - serious
     - The dispersion row stood at its limit over 100 samples: ``make dispersion`` at 9.5 nA on
       the tree of f02fc51 gave 40.0 e- rms (35.1 to 46.5 e-), eight pixels outside half an LSB
       of the target and a residual below the search charge from -14 to 183 e-.
     - The chip's rule sets IB_TRIM (R57, R58), the bias diodes that scale every step of a
       pixel were stacked (P2), and the search waits for the DAC to settle (P3). The same 100
       samples on the tree of 2bc52bd: 31.2 e- rms (27.4 to 36.3 e-), nine pixels outside
       half an LSB of the target and a residual from 5 to 135 e-, with the trimmed mean at
       983.6 e- (999.7 e- on 3c332aa's tree, before the charge was read without the step
       source's standing current, a change of 15 e- in the calibration's charge,
       doc/failures.rst; how much of the 16 e- that change makes was not measured).
     - the dispersion rows, ``make dispersion`` (doc/records/dispersion.rst)
   * - R53
     - serious
     - 64 injections a decision at a fixed 9.5 nA left the model population at 42.9 e- at tt.
     - 330 injections a decision at the rule's IB_TRIM. The model population as production
       runs it ends at 32.0 e- at tt over 100,000 pixels (doc/records/population.rst) and at 38.2,
       37.3, 27.8 and 26.7 e- at ss_cold, ss_hot, ff_cold and ff_hot over 10,000 (model bench
       at every corner), all below 40 e-.
     - the model bench's population at every corner, ``make population``
   * - R54
     - moderate
     - The untrimmed spread was judged on one favourable 30-sample draw.
     - The README, the datasheet and doc/failures.rst quote it from the 200-sample record
       (381 e-, 347 to 423 e-, doc/records/mismatch.rst, on the tree of 7e56a99) and from the 100
       samples of ``make dispersion`` (375 e-, 329 to 435 e-, on 2bc52bd), each with its interval,
       beside CI's 30.
     - ``make mismatch``, ``make dispersion``
   * - R55
     - moderate
     - Nothing printed where ENC came from.
     - The noise bench prints each device group's share of ENC squared at every corner (table
       below). ENC is unchanged, 152.1 e- at tt and 172.8 e- at ss_hot.
     - the noise bench at every corner
   * - R56
     - serious
     - Only the last decision had many injections, but every bit errs alike.
     - Every decision takes N = 330 injections, at least (pi/2) ENC squared over (12 e-)
       squared at ss_hot (326). A slot takes 6.64 ms with 40 us of settling, a pixel 39.8 ms
       and an island 159.4 ms. A behavioural pixel a quarter LSB below the search charge kept
       its bit in 200 of 200 noisy decisions at ENC 152 e- and N = 330 (about 99.7 % expected).
     - rtl_bench, which prints that share without a bar
   * - R57
     - serious
     - A charge scan cannot measure the offsets and shifts that the rule needs.
     - doc/procedure.rst sets IB_TRIM from VTH scans at a fixed 1000 e- injection at codes 0,
       +15 and -15, with sigmas from the 16th and 84th percentiles. The model bench emulates the
       scans on 10,000 pixels at every corner: 8.74 nA at tt against 8.79 nA from its spreads.
       The step is proportional to IB_TRIM within 1.0 % and linear within 0.07 % over 7.5 to
       9.5 nA at tt, ss_cold and ff_cold (the dac bench on the tree of bd3f68d).
     - the model bench at every corner, the dac bench
   * - R58
     - serious
     - A nominal step underrates the range that 99.99 % of pixels need.
     - Each model pixel carries its own gain and first stage beside its units. The rule
       integrates a Gaussian offset over each pixel's own full-scale shift (3.8 % rms at tt),
       which needs 3.93 sigmas: 8.79 nA and an LSB of 103.5 e- at tt, 8.04 to 9.31 nA over the
       corners, so 9.5 nA stays the ceiling at which tot, walk and power are judged. By
       integration 99.9942 % of pixels end in range; 100,000 model pixels at tt give 99.991 %
       (9 out), and 10,000 at each corner give 100 %.
     - the model bench at every corner, ``make population``, the model tests
   * - R59
     - serious
     - One island's end check lowered the charge under another island's first decision.
     - Every pixel's search takes six slots, the sixth with check high and an injection only at
       k = 31, and the tester takes one LSB less charge in every sixth slot. Two island wrappers that share
       one charge stay in step edge by edge with out-of-range pixels in either.
     - rtl_bench
   * - R60
     - serious
     - In the planned hole mode INJ's rise still injects electrons.
     - The tester exchanges VCAL_HI and VCAL_LO in hole mode (Review of the hole-collection
       mode below).
     - cosim and inject in hole mode
   * - P1
     - moderate
     - The model bench's shifted trips were compared with nominal trips of another DC sweep,
       which put a common 0.69 % on every device's step and 4.7 % on the DAC unit (3.7 % in
       truth).
     - Every shifted trip is compared on the same sweep (doc/failures.rst).
     - the model bench's budgets
   * - P2
     - moderate
     - The NB_DISC and NB_TRIM diodes, one unit each, set 88 % of the pixel-wide step spread
       (7.8 % at tt).
     - Four strings of four tail units and two strings of two DAC units, at the same block
       outline; IB_DISC 52 nA keeps the tail's current. The spread is 3.6 % at tt, and the
       rule's LSB fell from 107.6 to 103.5 e-.
     - the model bench, the bias block's configuration
   * - P3
     - serious
     - Ten microseconds after a code change from 0 to +8 the threshold was still 27 e- high at
       ss_cold, and the search on transistors dropped bits.
     - 40 us of settling in production and 20 us on transistors at tt (doc/failures.rst).
     - function_tt, the dispersion rows, ``make dispersion``
   * - P4
     - moderate
     - The model's pixel step leaves out the threshold slope's own spread through the
       discriminator's response: its pull-up XPU, XNB, XPB and XNO change the VTH per electron
       of a pixel. On the extracted channel the slope spread 5.8 % rms over 30 samples at tt
       and the LSB 11.7 % (``signoff sim`` of the dac bench with ``--samples 30``, and a gate-shift
       budget that predicts 5.9 % and 11.5 %, both before the bias diodes were stacked).
     - Open, in signoff/pending. With a 5.8 % slope spread added, the rule would need 4.04
       sigmas, 9.02 nA and an LSB of 106.3 e- at tt, and the present rule's 8.79 nA still keeps
       99.9912 % in range by integration (egrix/model.py). Taking the slope into the model bench
       needs a channel transient for each discriminator device.
     - the model bench, when it measures the slope
   * - P5
     - moderate
     - With one injection a decision the search on transistors waited out a whole 20 us
       spacing after each injection before the next code change, so 108 us of its 250 us
       transient only repeated the settling that follows.
     - The single channel's cosimulation wrapper changes the code 2 us after its injection, and
       the next injection still comes 21 us after inject falls (19 us between production's
       injections). Over the 100 samples of ``make dispersion`` every code and trimmed threshold
       was the same as with 20 us (the record of ``make dispersion`` committed in 61aa526 against that of 3c332aa), and the
       search transient fell from 26.5 to 15.5 s of CPU a sample. The island's wrapper takes
       the same 2 us (its time reversal, doc/failures.rst, came with 20 us too). Every bench
       takes the slot's length from egrix/search.py.
     - trim_mc, function_tt, ``make dispersion``

Noise budget
~~~~~~~~~~~~

Shares of ENC squared in percent, from ngspice's device totals of the noise bench mapped onto
the preamplifier's schematic (``signoff sim`` of the noise bench at every corner on the tree
of 9d83816, before the bias diodes were stacked; their share is in the rest):

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - ss_hot
   * - Input device, channel noise
     - 27.6
     - 29.4
   * - Input device, flicker noise
     - 12.0
     - 11.8
   * - Krummenacher M1
     - 20.8
     - 19.1
   * - Krummenacher M2
     - 5.5
     - 5.9
   * - Krummenacher tail
     - 13.8
     - 13.9
   * - M_N
     - 11.3
     - 10.8
   * - Loads
     - 4.3
     - 4.4
   * - Cascode
     - 1.8
     - 1.9
   * - Booster
     - 2.9
     - 2.7
   * - The rest
     - 0.1
     - 0.2
   * - ENC (e- rms)
     - 152.1
     - 172.8

The Krummenacher M1, its tail and M_N carry the parallel noise of Ikrum/2 into IN, 45.9 % of
ENC squared at tt, and that current also sets ToT's discharge, so ENC and ToT trade through
Ikrum. Almost all of the tail's share comes from its upper device.

Step budget at tt
~~~~~~~~~~~~~~~~~

Each device's part of the pixel-wide step spread, from the model bench at tt (one sigma of
each device's Vth, the relative change of the full-scale shift at code +15):

- before the diodes were stacked: the NB_DISC diode 6.4 %, the NB_TRIM diode 3.5 %, each of the
  discriminator's mirror loads 0.9 %, each tail unit 0.6 %, 7.8 % in all;
- after: each of the four NB_TRIM units 0.8 to 0.9 %, each mirror load 0.9 to 1.0 %, each tail
  unit 0.5 %, no NB_DISC unit among the largest twenty, 3.6 % in all. The gain adds 0.65 %.


Review of the tester's noise
----------------------------

A tester sees a pixel's noise as the width of its S-curve and as hits with no charge, both
through the discriminator's large-signal decision. R61 and V3 to V6 of the plan are taken into
the design as below, and N1 to N4 were met on the way. The figures come from ``make scurve`` on
2bc52bd, before hole mode's split (1400 injections at every corner on six workers, the model bench
beside it; doc/records/scurve.rst now holds the run on the split at tt and ss_hot), from two earlier ``signoff sim`` runs of the scurve bench at tt with 1300 injections on
eight workers on the working tree that became f9a6a6d, and from the probes named in each entry,
all on the channel with every drawn block extracted. Every noise figure is an estimate from
.noise.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R61
     - serious
     - The model's two noise figures disagreed: the decisions used the ENC at OUT (152 e- at
       tt), and the noise-hit rate used OUT's density weighted by the discriminator's transfer
       to DEC normalised at 1 kHz (0.387 mV, about 28 e-), which gave 9e-164 Hz a pixel.
     - One decision noise in egrix/model.py: OUT's density and the discriminator's own,
       referred to OUT below the first stage's unity gain, through one pole at 1/(2 pi) of the
       rising delay at the least overdrive that fires (1.59 MHz at tt). The threshold's own
       pulse passes the same pole. The width is sigma over the filtered peak gain, and Rice's
       rate at the threshold's level gives the noise hits (3.1e-3 Hz a trimmed pixel at tt,
       1 Hz at 833 e-). Over the five corners the model's width lies within -3.6 % to +2.9 %
       of the transistors' (141.4 to 175.0 e-), and its rate 0.78 to 1.53 times the counts at
       2.5 and 3 ENC (67 to 144 hits each).
     - scurve bench and its goals at tt, ``make scurve``
   * - V3
     - serious
     - A one-way train of charge steps lowers OUT's baseline through the slow loop, so the
       S-curve's 50 % point reads high.
     - Each injection goes back 0.5 us later, and the next comes 1.4 us after it. The offset is
       taken against the same train with the noise records left out: -6.9 to -12.7 e- at the
       five corners, each +- 7.5 to 9.3 e-, and +14.0 and -13.7 e- in the two runs at tt with 1300
       injections. The model takes no offset (egrix/model.py), which these runs do not
       contradict one by one, though their mean is about -10 e-.
     - scurve_offset, ``make scurve``
   * - V4
     - moderate
     - With the S-curve only at tt in CI, the model's noise at the other corners would come
       from a record that CI never makes.
     - The model bench takes every density and response from its own .noise and .ac at its
       corner, with VTH at the 1000 e- threshold, as the scurve bench does, through the same
       code (egrix/bench.py, noise_densities).
     - model bench at every corner, goals at tt, ``make scurve``
   * - V5
     - moderate
     - 1000 injections over 11 charges give the width a standard error of about 5.8 %.
     - 80 % of the injections at 1.6 ENC either side of the threshold, 10 % at the threshold
       and 10 % at 3 ENC, each jittered by a quarter ENC so that the noise-free train finds its
       own 50 % point. 1300 injections gave 3.96 % at tt, so the bench takes 1400, which gave
       3.80 to 3.82 % at the five corners. The width must agree within 12 % and the rate within
       a factor of 2.
     - goals width_agreement and hit_rate_ratio
   * - V6
     - moderate
     - doc/procedure.rst told the tester to lower VCAL_LO by one LSB for the end check, which
       adds an LSB.
     - The end check is one LSB less charge, so VCAL_LO moves one LSB up toward VCAL_HI, as the
       cosimulation's tester already does.
     - doc/procedure.rst, the cosim bench's tester lines
   * - N1
     - moderate
     - A record at 2 ns, as the plan had it, took 49 s of CPU for 10 us of the channel against
       2.5 to 3.1 s at 10 ns, so 1300 injections would have cost about 4 CPU-hours.
     - Records at 10 ns up to 25 MHz, raised by the loss of linear interpolation, and a largest
       step of 10 ns. On 150 injections with the same white sequence, 0 decisions differed
       between these and 5 ns records up to 50 MHz, and 0 between a 10 ns and a 5 ns step.
     - the probes, recorded here
   * - N2
     - moderate
     - Referred to VTH, the discriminator's own density rises as 1/\|H\| above the first stage's
       unity gain (17.8 MHz at tt, gain 2.8 below 3 MHz with the idle clamp), to tens of
       microvolts a root hertz, which no input of the discriminator carries.
     - The model adds it only below the unity gain; the records stop at 25 MHz.
     - model bench (stage_unity_mhz), the probes
   * - N3
     - minor
     - The noise-free train at the noisy train's 5 ns step cost nearly as much as the noisy one.
     - The noise-free train takes a 20 ns step: over 100 charges within 30 e- of the threshold
       its 50 % point was 998.1 e- at 5 ns, 997.0 e- at 10 ns and 998.8 e- at 20 ns.
     - scurve_offset
   * - N4
     - moderate
     - Rice's rate of OUT's own noise in the records' band at 350 e- is 315 to 367 kHz, and OUT
       crosses that level 340 kHz in the transient, but HIT rises only 132 to 150 kHz: the
       first stage integrates the overdrive, so a short noise excursion needs more height than
       the threshold's pulse. A model without the decision's pole overstates the count about
       2.4 times, and one with the first stage's idle response (8 MHz) put the width 14 % low.
     - The decision's pole, applied to the noise and to the threshold's pulse alike, keeps the
       width within 1.1 % at tt and brings the rate within 1.5 times the count.
     - goals at tt, ``make scurve``

Review of the boosted discharge and the return
----------------------------------------------

The plan's boosted discharge was built on the schematic preamplifier and bias block of 40c4488,
with the other blocks extracted, and judged in a study whose netlists were not committed (doc/failures.rst, the boost
that rings). It gave the ENC margin that the plan expected, but in its boosted state the CSA phase
margin fell below its row and the return rang harder than today's, so the preamplifier keeps
today's circuit and nothing of the boost is drawn.
The return itself is now measured by the damping bench at every corner on the extracted channel
(c7e3b21). Each case below says what was run for it, and what was not.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - What was run
     - Covered by
   * - B1
     - serious
     - The boost starts when HIT rises, so a boosted discharge of 12 nA takes ToT past 200 ns.
     - At IB_KRUM 4 nA and IB_BOOST 32 nA (18 nA of boosted discharge) HIT was 128 ns wide for
       6000 e- at ss_hot on the schematic, at one VTH and code 0; the tot bench at codes -15, 0
       and +15 was not run. The stability bench with the boost steered in gave a CSA phase
       margin of 27.2 deg at ff_cold (60 deg at least), and 50.6 to 55.7 deg with less boost.
     - the stability bench on the study's netlists; signoff/pending, boost
   * - B2
     - serious
     - Switching the pair's tail moves its common source and takes 740 to 850 e- out of IN.
     - The study's boost had its own always-on tail, and nothing in the main pair switched.
     - not covered on the extracted channel
   * - B3
     - serious
     - After the supply ramp the slow loop would settle at the idle current in about 1 ms.
     - Not run: the channel bench's start-up order was not changed, because the boost was not
       kept.
     - not covered
   * - B4
     - serious
     - The boost's steering puts charge into IN at each HIT edge.
     - Into IN held near its operating level, -28 to +63 e- at HIT's fall and 219 to 1233 e- at
       its rise over the five corners, with the dump sides at the rails. A dump held at IN's
       level was not tried.
     - not covered; signoff/pending, boost
   * - B5
     - serious
     - A switched gate on a bias line dips it for every pixel of the island.
     - The study switched no gate on a mirror line. Its steering rails VSW_N and VSW_P were
       separate lines with their own capacitors, and their dips were not measured.
     - not covered
   * - R62
     - serious
     - The Krummenacher return is underdamped, and the phase-margin rows do not see it.
     - The damping bench on the extracted channel: the undershoot is 26 to 41 % of the peak and
       the second lobe 19 to 45 % of a 1000 e- threshold's height over the five corners (aims
       10 % and 25 %). Three damping tries on the schematic (a lighter pair, a zero from FB to
       the tail, less current in the boosted state) each failed a row or an aim
       (doc/failures.rst). The double-pulse resolution (434 ns) and the count rate at 10 % loss
       (0.69 MHz) at tt are recorded by ``make rate`` (doc/records/rate.rst).
     - return_undershoot, return_lobe, ``make rate``; signoff/pending, damping

Review of the hole-collection mode
----------------------------------

One static bit, POL, exchanges OUT and VTH at the discriminator's pair through four minimum
transmission gates and an inverter, drawn in egrix_disc beside the pair's dummies, and the island
carries POL to its four pixels as a shared line. Every row that the polarity changes runs again
with POL high, as binding rows of signoff/egrix.toml and signoff/inject.toml at the
specification's limits, on the extracted channel at every corner where the row runs in electron
mode. The trimmed spread's 30 samples and the island's row in hole mode do not fit in CI's time
and are recorded by ``make holes`` (doc/records/holes.rst). R60, V1, V2 and V6 of the plan are taken into
the design as below, and E1 and H1 to H4 were met on the way. Figures without a run named come from
``signoff sim`` of the named benches with POL high at the five corners on 402c74e, every drawn
block extracted; the README's CI run gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - What was run
     - Covered by
   * - R60
     - serious
     - In hole mode INJ's rise still injects electrons, so the capture window sees no hit and
       every pixel ends out of range.
     - The tester exchanges VCAL_HI and VCAL_LO. The inject bench judges the switch in both
       orders, and with VCAL_LO above VCAL_HI every charge lies within 0.49 e- of
       Cinj (VCAL_HI - VCAL_LO) over the corners (ff_hot the worst). The cosimulation in hole mode puts the search charge on the
       exchanged levels and makes no error.
     - inject's function_holes, function_tt_holes
   * - V1
     - serious
     - If POL exchanged the DAC's sign too, the trim would run backwards in hole mode.
     - POL exchanges OUT and VTH only. The Icarus trim testbench gains 76 cases, among them
       seven pixels searched in both modes, a sweep of 55 offsets in hole mode and noisy cases,
       and the island testbench two hole-mode islands. Its pixel takes the pair's offset with
       its sign and the baseline's with the other sign in hole mode, and a model that composes
       the offset alike in both modes fails 13 cases. On transistors, the cosimulation's hole-mode pixel
       ends at code 0 and its held-high pixel at the code of its own sweep.
     - rtl_bench, function_tt_holes, ``make holes``
   * - V2
     - serious
     - A hole-mode copy of every bench would take CI past 30 minutes on 8 cores.
     - doc/ci_runs.rst gives the CPU time of each bench in each mode from its CI run. Only
       the rows that the polarity changes run again, and the model bench and the inject bench
       take both modes in one session. The trimmed spread's 30 samples and the island's row in
       hole mode run in ``make holes``, whose record is committed.
     - the CPU table of doc/ci_runs.rst, doc/records/holes.rst
   * - V6
     - moderate
     - Lowering VCAL_LO for the end check adds an LSB in electron mode.
     - The end check takes one LSB less charge in both modes: VCAL_LO moves toward VCAL_HI, up
       for electrons and down for holes. A pixel that needs +15 ends there in range in both
       modes on transistors, its end check at 938.5 against the search's 1061.5 carriers.
     - function_tt, function_tt_holes, doc/procedure.rst
   * - E1
     - serious
     - The exchange's gates load OUT and could raise electron mode's ENC and ToT.
     - Minimum gates, with G1 and G2 drawn to within 0.6 % of each other's capacitance; OUT
       with G1 hangs 0.65 fF heavier in the island's pixel. At ss_hot, extracted, ENC is
       176.8 e- and ToT 179.3 ns, 0.5 % and 0.8 % above 176.0 e- and 177.9 ns on c7057ae's
       circuit with the same charge reading (``signoff sim`` of noise and tot on both trees).
       At ss_cold both devices of a gate pass 0.72 V near their threshold, and the gates'
       resistance slows the discriminator bench's rising delay at 3 mV of overdrive from 137
       to 150.6 ns and at 30 mV from 69.1 to 80.9 ns (benches/disc.sp on 175746c against
       7f950d6); wider or low-threshold gates were not tried.
     - enc, tot, walk
   * - H1
     - serious
     - Hole mode's return is slower than the electrons': at IB_KRUM 24 nA and IB_DISC 52 nA ToT
       for 6000 holes was 210.2 ns at ss_hot at code -15, against 179.3 ns for electrons.
     - OUT's return fell at 661 against 851 mV/us between half and a fifth of the peak, and
       HIT fell 28 ns after OUT crossed the level against 18 ns, because OUT then reaches the
       pair through its mirror. Tries at ss_hot, code -15: IB_DISC 62 nA gave 204.7 ns, IB_KRUM
       26 nA 198.5 ns with ENC 179.6 e-, 25 and 62 nA 198.8 ns, 25 and 70 nA 195.9 ns with
       8.85 uW at tt. Hole mode now takes IB_KRUM 26 nA and IB_DISC 62 nA, with VREF_KRUM at
       0.74 V (H3) and the IB_TRIM ceiling at 11 nA: ToT 191.0 ns and ENC 178.1 e- at
       ss_hot, 8.71 uW at tt. The electron mode's settings are unchanged.
     - tot_holes, enc_holes, power_holes
   * - H2
     - serious
     - The rshunt option's 2.4 pA through the step source at rest read as charge, with the
       opposite sign in hole mode, so the hole-mode threshold first read 980.7 e-.
     - The standing current is taken off every charge read (doc/failures.rst).
     - the threshold rows in both modes
   * - H3
     - moderate
     - OUT falls in hole mode, toward the input cascode's edge.
     - The headroom bench at ss_cold in hole mode on the schematic, at hole mode's bias with
       VREF_KRUM at 0.72 V: OUT fell 100.7 mV for 6000 holes with 99.7 mV left on the input
       cascode, but the Krummenacher tail kept 41.1 mV beyond Vdsat over the pulse, the
       discriminator's tail 44.0 mV and the DAC's units 41.0 mV at code -15 (VTH at 686 mV),
       against the bench's aim of 50 mV. At 0.74 V every margin is 55.6 mV or more (0.76 V gave
       56.0 mV), so hole mode's tester sets VREF_KRUM 0.74 V. Electron mode keeps 0.72 V and is
       not judged again for it. A 50000-hole overload at ss_cold takes OUT to 0.14 V, and HIT
       falls 0.73 us later, OUT returning 16 mV past its baseline, away from VTH, with no hit
       after it; the channel bench finds no error at any corner.
     - ``make holes``, function_holes
   * - H4
     - moderate
     - A transmission gate driven by the wrong phase of POL.
     - XSA driven by POL's complement, patched in the schematic and the layout script: in hole
       mode it joins OUT to VTH, and ENC in hole mode rose to 166 to 268 e- on the schematic and to
       453 to 7562 e- on the extracted channel in the CI run of c23b229.
     - the planted fault, caught by enc_holes

Review of the margins and the return
------------------------------------

The signed-off channel was read against its own return and its margins at the worst corner, on
a clean clone of ddd4e88. R63 to R66 come from that reading and T1 to T5 from the review of the
plan's sections on the return and the margins. This step measures and does not redesign: the
tail's criterion, the sensitivity budget and the headroom table below are what the next change
to the preamplifier is chosen from, and the 5 % targets stay in signoff/pending until then.
Figures without a run named come from ``signoff sim`` of the named bench on the working tree that
became f2bf54f, every drawn block extracted, and the CI run of 55661b8 gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - What was built or run
     - Covered by
   * - R63
     - serious
     - The return undershoots because the Krummenacher tail node cannot follow OUT back down on
       the tail current alone.
     - The tail bench reads the extracted preamplifier's devices and wiring on the tail and
       prints the moving capacitance part by part, OUT's mean return slope between 80 % and
       20 % of the peak after 6000 e-, and their product over the tail current. At tt the
       moving capacitance is 26.3 fF (the upper tail device's drain 9.7 fF, M1's source
       4.3 fF, the dummy 3.6 fF, the junctions 4.2 fF, wiring to fixed nets 3.7 fF, M2's
       source to fixed nets 0.8 fF), the slope 1.33 mV/ns and the tail 23.7 nA, so
       tail_slew_ratio is 1.48 (1.96 at ff_cold, 0.97 at ss_hot). When OUT crosses its
       baseline the tail is still 18.5 mV high at tt and M1 carries 6.5 nA against 11.6 nA at
       rest. The plan's 28 fF came from the gate's and body's entries of BSIM4's matrix, which
       are not the tail's own charge (doc/failures.rst). Even at ss_hot, at a ratio under 1,
       the tail lags, because its own time constant C over (gm1 + gm2), about 45 ns at tt, is
       as long as OUT's fall. The tail is not lightened in this step.
     - tail_slew_ratio and tail_coupling at every corner, the damping rows in both modes
   * - R64
     - moderate
     - With POL high the damping bench read the return's overshoot as the pulse.
     - The bench measures each pulse on its own side (egrix/measure.py, pulse_return), with
       tests on synthetic pulses of each sign, and runs at every corner in both modes. Its
       electron-mode figures are bit-identical to the old reading. With holes the 1500-hole
       pulse returns furthest against its peak: 23.6 % at tt and 28.9 % at ff_cold, where
       6000 holes return 13.0 % and 13.7 %.
     - return_undershoot_holes, return_lobe_holes, tests/test_damping.py
   * - R65
     - serious
     - The binding rows pass with 1.1 to 5.5 % at their worst corner in one mode.
     - The sensitivity budget below, in both modes, from ``make budget``. The targets of 5 %
       are not met by this step and stand in signoff/pending (margins).
     - ``make budget`` (doc/records/budget.rst)
   * - R66
     - moderate
     - Typed-in constants and document figures no longer matched the circuit.
     - egrix/search.py types the search's LSB at 9.5 nA as 113.6 e- (the model bench's
       search_lsb_e, 113.61 e- at tt, where lsb_e of 112.5 e- is the DAC weights' mean) and the
       injection scale as 55.63 mV per 1000 e- (the cosimulation's 55.63 mV), which the inject
       bench now takes, and goals compare both with the benches that measure them. The
       cosimulation's search charge moved from 1061.5 to 1056.8 e- and its end check from
       938.5 to 943.2 e-, with 0 errors in both modes. The procedure's IB_DISC, its IB_TRIM
       ceilings and the figures that named no run were corrected, and the datasheet's island
       figures were taken again from the CI run that the README names.
     - goals cosim_lsb_snapshot, typed_vcal_scale and typed_vcal_scale_holes, the documents
   * - T1
     - critical
     - A lighter tail node raises the coupling from OUT to the tail at the CSA's crossover and
       costs phase margin.
     - tail_coupling, (Cgs2 + Cw) / (Cgs2 + Cw + C) with Cw the tail's wiring to FB and OUT, is
       0.130 at tt and 0.105 to 0.155 over the corners, the most at ff_hot (Cgs2 3.5 fF at tt). The budget gives
       the CSA phase margin at ff_hot and ff_cold against added tail capacitance in both modes.
     - tail_coupling, the stability rows in the budget
   * - T2
     - serious
     - Damping lengthens ToT, and ToT, ENC, phase margin and power trade through the same
       settings.
     - The budget below gives each figure per nA of IB_KRUM, IB_DISC and IB_PRE and per fF of
       Cf and of the tail's capacitance, in both modes.
     - ``make budget``
   * - T3
     - serious
     - Whenever M1 carries the whole tail the tail sits lower, and a cascode needs room that
       VREF_KRUM takes out of M2's margin.
     - The headroom bench prints VREF_KRUM, M_N's overdrive, M2's Vds and margin, M1's, the
       tail's and the input cascode's margins, idle, in the pulse and past the baseline, in
       both modes at ss_cold and 1.62 V (the table below).
     - the headroom bench, ``make headroom``, ``make budget``
   * - T4
     - moderate
     - The plan gave a strong-inversion source's noise as (8/3) kT I / V_ov.
     - The plan uses (16/3) kT I / V_ov. The noise bench prints each device group's share of
       ENC squared at every corner in CI, and the budget's noise runs print it for each setting.
     - the noise bench's shares
   * - T5
     - serious
     - Benches replay snapshots that CI never regenerates.
     - Goals compare a fresh run at tt with the committed: the pulses bench's baseline and
       6000 e- peak against tests/cases, and the model bench's IB_TRIM and search LSB by the
       chip's rule against trim_mc's, in both modes. The pulses were stale, recorded before
       the charge reading and POL's gates (118.59 against 115.36 mV at tt), and ``make pulses``
       regenerated them; trim_mc's values agreed (8.79 against 8.788 nA and 105.09 against
       105.094 e- at tt). The discriminator decks' fixed VTH and the trim DAC steps bench's
       load voltages are not compared and stand in signoff/pending (snapshots).
     - goals pulses_baseline_snapshot_mv, pulses_peak_snapshot, ib_trim_snapshot,
       search_lsb_snapshot and their hole-mode twins

Sensitivity budget
~~~~~~~~~~~~~~~~~~

``make budget`` on f14902c moved each setting by one step in a run of its own, as a parameter
of the benches (the bench currents' deltas and capacitors added across Cf and from the tail to
VSS in the benches' fixtures), and read each figure's change. The committed circuit was not
edited. The steps are small enough to read as slopes, and a pair of settings is not additive
where a figure is near a corner of its curve.

.. include:: records/budget.rst

What the budget says:

- Cf is the strongest lever on both the phase margin and the return. Each fF buys about 9.5 deg
  at ff_hot and ff_cold in both modes and takes about 7.7 (electrons) and 5.7 (holes) points off
  the return past the baseline, but costs about 12 ns of ToT at ss_hot and 1.2 e- of ENC.
  Hole mode's ToT (191.0 ns) leaves room for under 1 fF.
- IB_KRUM buys ToT at about 4.9 ns a nA in both modes, and pays 1.3 to 1.5 e- of ENC, 1.5 to
  1.7 deg of phase margin and 2.4 to 2.6 mV of the tail's headroom at ss_cold a nA. Two more
  nA take the CSA phase margin under 60 deg at ff_hot in both modes and hole mode's ENC over
  180 e-.
- IB_DISC shortens ToT by only 0.35 to 0.41 ns a nA and costs 0.028 uW a nA, so it is the
  dearest way to ToT and the cheapest place to look for power.
- IB_PRE costs 0.050 uW a nA. Ten nA less take 2.5 to 2.7 e- onto ENC at ss_hot, which puts hole
  mode over 180 e-, and 3.5 to 3.9 deg off the phase margin, so IB_PRE is not a power lever at
  today's operating point.
- The tail's moving capacitance moves the return by 1.7 (electrons) and 0.7 (holes) points a fF
  and tail_slew_ratio by 0.053 a fF, while each fF taken off costs about 0.7 deg of phase margin
  (T1) and saves 0.45 e- of ENC.
- The two-setting solve under each table gives the price of the ToT and phase-margin targets.
  Electron mode can meet both and lower ENC. Hole mode needs Cf +0.33 fF and IB_KRUM +1.0 nA,
  where ENC reaches 179.9 e-.

Operating point from the budget
-------------------------------

The budget was read in the order of precedence that the margins step set: every binding row in
both modes, then ToT at most 190 ns and the CSA phase margin at least 63 deg at ff_hot and
ff_cold, then power at most 8.55 uW and ENC at most 171 e-, then the return. Hole mode cannot
meet the second pair with ENC left under its limit (the solve under the budget's tables). So the
change tried was chosen to raise the least margin of each mode and to damp the return with what
that leaves:

- M1's edge dummy with its gate and outer end on VSS instead of every terminal on the tail. The
  tail's moving capacitance fell from 26.3 to 19.9 fF at tt (the dummy 3.9 to 0.25 fF, its
  strip's wiring 0.9 fF), and tail_slew_ratio from 1.48 to 1.03.
- Cf at 1.71 um (6.9 fF) instead of 1.65 um (6.5 fF), to buy back the phase margin that the
  lighter tail costs (T1).
- Hole mode's IB_KRUM at 26.3 nA instead of 26 nA, to share what is left between ToT and the
  phase margin.

The figures below come from ``signoff sim`` of each bench at its worst corner on 181c01c, every
block extracted, against the CI run of 55661b8. The tried circuit's trimmed spreads come from the
CI run of 220d6e8 (electrons) and ``make holes`` on 022c726 (holes), both on CI's 30 seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Electrons, kept circuit
     - Electrons, tried
     - Holes, kept circuit
     - Holes, tried
     - Target
   * - ENC, ss_hot
     - 176.8 e-
     - 175.0 e-
     - 178.1 h+
     - 176.8 h+
     - 171
   * - ToT, code -15, ss_hot
     - 179.3 ns
     - 188.9 ns
     - 191.0 ns
     - 194.4 ns
     - 190
   * - CSA phase margin, ff_hot
     - 63.3 deg
     - 63.9 deg
     - 61.4 deg
     - 61.5 deg
     - 63
   * - CSA phase margin, ff_cold
     - 66.3 deg
     - 66.7 deg
     - 63.3 deg
     - 63.3 deg
     - 63
   * - Power, tt
     - 8.36 uW
     - 8.36 uW
     - 8.71 uW
     - 8.71 uW
     - 8.55
   * - Return past the baseline, ff_cold
     - 42.6 %
     - 30.3 %
     - 28.9 %
     - 20.9 %
     - 10
   * - Trimmed spread, CI's 30 samples, tt
     - 32.3 e-
     - 42.0 e-
     - 29.3 h+
     - 32.8 h+
     - 40 (the limit)

The tried circuit raised the least margin of the four target figures in each mode (ENC at
ss_hot, from 1.8 to 2.8 % with electrons and from 1.1 to 1.8 % with holes), but it failed the
trimmed spread. Cf scales the offsets and the DAC's step in carriers, so the search's LSB at the
9.5 nA ceiling rose from 113.6 to 123.4 e- and the rule's LSB at tt from 105.1 to 114.1 e- (the
model bench at tt), and the clean-clone CI run of 220d6e8 trimmed CI's 30 samples to 42.0 e-
against the limit of 40 e-. The added dummy also moved every later device's mismatch draw, so
the 30 pixels were not the same as before (an untrimmed spread of 356 e- against 385 e-). Over
``make dispersion``'s 100 other samples the spread was 36.8 e- (32.3 to 42.8 e-, 99 samples)
against 31.2 e- on the kept circuit (``make dispersion`` on 2bc52bd). The same run put the island's new via beside the island's
own VSS tap, a via.1a_b error, and the island's bench did not finish within its 45 minutes at any
corner. The preamplifier therefore keeps the circuit of 1fa030f, and the targets and the return's
aims stay in signoff/pending with the kept circuit's figures. Its records were made again on the
tree of 2bc52bd: make pulses (the recorded pulses came out unchanged), make population, make
rate in both modes, make scurve at every corner, make holes, make dispersion, make headroom
(the table under Headroom below) and make datasheet, with the datasheet's table of
characteristics written again from the CI run of 7b899c4.

The electrons' ToT rose by 9.6 ns, more than Cf's 5 ns, because the lighter tail no longer lends
the discharge its lag at the threshold (doc/failures.rst). The kept circuit with IB_KRUM at
22 nA in electron mode gave 173.8 e- and 190.5 ns (``signoff sim`` on 1fa030f's circuit), so in
electron mode the lighter tail bought only the return. Any further lightening has to be paid
in phase margin by something other than Cf, or the trimmed spread has to gain margin first (a
smaller step spread, or an offset budget that lets the rule take a smaller LSB).

The noise budget was taken again on the tried circuit (T4), from ngspice's device totals of the
noise bench on the extracted channel (``signoff sim`` on 181c01c at ss_hot and 022c726 at tt,
and on 1fa030f for the kept circuit), in percent of ENC squared:

.. list-table::
   :header-rows: 1

   * - Group
     - Electrons, tt
     - Electrons, ss_hot
     - Holes, ss_hot
     - Electrons, ss_hot, kept circuit
   * - Input device, channel noise
     - 28.2
     - 29.9
     - 30.9
     - 28.4
   * - Input device, flicker noise
     - 11.8
     - 11.5
     - 11.3
     - 11.7
   * - Krummenacher M1
     - 18.0
     - 16.3
     - 15.5
     - 19.2
   * - Krummenacher M2
     - 6.1
     - 6.4
     - 6.4
     - 6.0
   * - Krummenacher tail
     - 15.2
     - 15.1
     - 15.4
     - 14.2
   * - M_N
     - 11.0
     - 10.5
     - 10.0
     - 11.0
   * - Loads
     - 4.4
     - 4.5
     - 4.7
     - 4.3
   * - Cascode and booster
     - 5.0
     - 5.3
     - 5.4
     - 4.7
   * - The rest
     - 0.3
     - 0.4
     - 0.5
     - 0.4
   * - ENC (e- rms)
     - 153.1
     - 175.0
     - 176.5
     - 176.8

As T4 expected, the lighter tail moved share from M1 toward the tail and M2, because with less
capacitance on the tail M1's own noise is partly taken back through M2 and the tail's reaches IN
through M1. M_N, the tail and M1 together still carry 42 % at ss_hot. M_N and the tail could not be
resized to a lower share within the kit's bins and the phase margin (doc/failures.rst), and M1
is half of the pair, whose area sets the offset.
The kept circuit's shares are those of the noise budget above.

The kept circuit's tail criterion stands as before. The tail bench of the clean-clone CI run of 7b899c4 prints, at every corner on the extracted channel
(the run of 8ef2fdf printed the same):

.. list-table::
   :header-rows: 1

   * - Corner
     - tail_slew_ratio
     - tail_coupling
   * - tt
     - 1.48
     - 0.130
   * - ss_cold
     - 1.43
     - 0.105
   * - ss_hot
     - 0.97
     - 0.127
   * - ff_cold
     - 1.96
     - 0.139
   * - ff_hot
     - 1.41
     - 0.155

The ratio is above 1 at every corner but ss_hot, the most at ff_cold, where the undershoot is
worst (42.6 %). The tail bench's waveforms at ff_cold in that run (a 6000 e- step at 100 ns)
show OUT peaking 143.6 mV above its baseline and undershooting to -61.6 mV at 300 ns. The tail
node peaks 82.6 mV above its rest, is still 24.9 mV high when OUT crosses its baseline at
235 ns, and falls 10.8 mV below its rest at 336 ns; OUT's second lobe is 11.0 mV at 454 ns, and
OUT stays within 1 mV of its baseline after 650 ns.

The attempts at each target that stays missed are in doc/failures.rst ("M_N in stronger
inversion", "A single tail device", "Power from the local load diode", "The lighter tail costs
ToT and the trimmed spread", "Settings against the targets in hole mode"), and the rows stand
in signoff/pending (margin_targets, damping).

Offset budget at tt
-------------------

The model bench's budget at tt in the CI run of ce0331f, on the channel with every drawn block
extracted (benches/model_parameters.py): each matched device shifted by its own Vth sigma, the
trip and baseline shifts per mV of Vth, and its part of the 395.8 e- rms offset spread, converted
with the threshold's slope of 13.97 uV/e. The extracted netlist splits a device into its fingers;
fingers of one device are added here, and the names are the schematic's. Devices of equal
stacks whose inner nets the extraction leaves unnamed are matched as a set, so a range is given
for each stack's four positions.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10

   * - Devices
     - W/L a finger (um)
     - Trip per mV
     - Baseline per mV
     - Sigma (mV)
     - Part (e-)
     - Share
   * - egrix_preamp XM1, XM2 (Krummenacher pair), one finger each
     - 1/2
     - 0
     - -0.99, 1.00
     - 3.02
     - 214.5, 216.1
     - 59.2 %
   * - egrix_disc XM1, XM2 (input pair), two fingers each
     - 2/1
     - 0.49, -0.49
     - 0
     - 2.80
     - 98.1, 97.3 a finger
     - 24.4 %
   * - egrix_disc XLA, XLB (mirror load), two fingers each
     - 0.5/4
     - 0.22, -0.21
     - 0
     - 4.14
     - 63.8, 62.9 a finger
     - 10.2 %
   * - egrix_preamp XMtail1, XMtail2 (Krummenacher tail stack)
     - 1/20
     - 0
     - 0.79, 0.48
     - 0.91
     - 51.1, 31.3
     - 2.3 %
   * - egrix_bias XMhalf1, XMhalf2 (the tail's copy in the PB_KRUM generator)
     - 1/20
     - 0
     - -0.78, -0.49
     - 0.91
     - 50.3, 32.0
     - 2.3 %
   * - egrix_preamp XMlo_a1 to XMlo_c4 (LO's load, three quarter-tail stacks)
     - 1/16
     - 0
     - 0.19 to 0.09, the third stack 0
     - 1.46
     - 19.9 to 9.4, the third stack 0
     - 1.0 %
   * - egrix_bias XMq_a1 to XMq_d4 (the generator's four quarter-current stacks)
     - 1/16
     - 0
     - -0.09 to -0.04
     - 1.46
     - 9.9 to 4.7
     - 0.5 %
   * - the other 170 devices
     -
     -
     -
     -
     - 15.7 or less each
     - 0.2 %

With POL high the same bench takes the baseline's parts again, where M1 idles at a quarter of the
tail and XSlo puts LO's third stack in the load, and keeps the electrons' trip parts, because the
model takes the pair to need the same imbalance to trip with its inputs exchanged. Its hole-mode
budget at tt in the same run comes to 390.6 h+ rms through the slope of 15.23 uV/h+:

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 15

   * - Devices
     - Baseline per mV
     - Part (h+)
     - Share
   * - egrix_preamp XM1, XM2 (Krummenacher pair)
     - -0.99, 1.00
     - 195.8, 198.3
     - 50.9 %
   * - egrix_disc XM1, XM2 (input pair), two fingers each
     - 0
     - 90.0, 89.2 a finger
     - 21.0 %
   * - egrix_disc XLA, XLB (mirror load), two fingers each
     - 0
     - 58.5, 57.7 a finger
     - 8.9 %
   * - egrix_preamp XMtail1, XMtail2 (Krummenacher tail stack)
     - 1.56, 0.95
     - 92.5, 56.2
     - 7.7 %
   * - egrix_bias XMhalf1, XMhalf2 (the tail's copy in the PB_KRUM generator)
     - -1.52, -0.96
     - 90.5, 57.1
     - 7.5 %
   * - egrix_preamp XMlo_a1 to XMlo_c4 (LO's load, all three stacks on)
     - 0.25 to 0.12
     - 24.3 to 11.2
     - 2.2 %
   * - egrix_bias XMq_a1 to XMq_d4 (the generator's four quarter-current stacks)
     - -0.19 to -0.09
     - 18.0 to 8.4
     - 1.6 %
   * - the other 170 devices
     -
     - 14.4 or less each
     - 0.2 %

Three fifths of the spread with electrons, and half with holes, is still the Krummenacher pair,
drawn as one 1/2 finger a device (R45), and about a fifth to a quarter the discriminator's pair,
whose larger sizes cost phase margin (Design failures, A larger Krummenacher pair or
discriminator pair). With holes the tail and its copy in the bias block move the baseline twice
as far per mV (1.56 and -1.52 against 0.79 and -0.78), as K2 expects at p = 1/4, and take 15.2 %
of the variance against 4.6 % with electrons. LO's load and the generator's stacks take 1.4 %
with electrons and 3.8 % with holes. The model's 395.8 e- and 390.6 h+ lie inside the 95 %
intervals of the 200 fixed-seed samples of ``make mismatch`` on 5187cb5 (371 e-, 338 to 411 e-,
and 415 h+, 378 to 460 h+), and below the 466 e- of CI's 30 samples (371 to 626 e-).

Headroom
--------

``make headroom`` on the circuit of commit 1c2b249 (benches/headroom.py on the schematic, whose
operating point the extracted blocks do not move) gives \|Vds\| - \|Vdsat\| in mV of every
signal-path device that should be saturated, with VTH tuned for a 1000-carrier threshold at each
code, in electron mode at ss_cold and ff_hot and with POL high at ss_cold, where OUT falls toward
the input cascode's edge. Of a series stack it lists the device at the drain end, and of a group
of equal units the smallest. LO's third load stack is listed with POL high only, where XSlo
joins it to LO.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold -15
     - ss_cold 0
     - ss_cold +15
     - ff_hot -15
     - ff_hot 0
     - ff_hot +15
     - ss_cold holes -15
     - ss_cold holes 0
     - ss_cold holes +15
   * - xpreamp.xminput
     - 422
     - 422
     - 422
     - 296
     - 296
     - 296
     - 422
     - 422
     - 422
   * - xpreamp.xmcascode
     - 201
     - 201
     - 201
     - 301
     - 301
     - 301
     - 263
     - 263
     - 263
   * - xpreamp.xmbooster
     - 1194
     - 1194
     - 1194
     - 964
     - 964
     - 964
     - 1193
     - 1193
     - 1193
   * - xpreamp.xmbooster_load
     - 58.7
     - 58.7
     - 58.7
     - 620
     - 620
     - 620
     - 60.0
     - 60.0
     - 60.0
   * - xpreamp.xm1
     - 425
     - 425
     - 425
     - 236
     - 236
     - 236
     - 391
     - 391
     - 391
   * - xpreamp.xm2
     - 363
     - 363
     - 363
     - 740
     - 740
     - 740
     - 369
     - 369
     - 369
   * - xpreamp.xmtail1
     - 62.4
     - 62.4
     - 62.4
     - 136
     - 136
     - 136
     - 94.6
     - 94.6
     - 94.6
   * - xpreamp.xmlo_a1, xmlo_b1
     - 921
     - 921
     - 921
     - 780
     - 780
     - 780
     - 875
     - 875
     - 875
   * - xpreamp.xmlo_c1
     - -
     - -
     - -
     - -
     - -
     - -
     - 875
     - 875
     - 875
   * - xpreamp.xmn
     - 874
     - 874
     - 874
     - 1312
     - 1312
     - 1312
     - 899
     - 899
     - 899
   * - xpreamp.xmload_diode
     - 1010
     - 1010
     - 1010
     - 885
     - 885
     - 885
     - 1010
     - 1010
     - 1010
   * - xpreamp.xmload_sink
     - 142
     - 142
     - 142
     - 586
     - 586
     - 586
     - 142
     - 142
     - 142
   * - xpreamp.xmload1 to 25
     - 568
     - 568
     - 568
     - 912
     - 912
     - 912
     - 506
     - 506
     - 506
   * - xdisc.xm1
     - 475
     - 489
     - 495
     - 282
     - 298
     - 307
     - 456
     - 451
     - 435
   * - xdisc.xm2
     - 230
     - 264
     - 253
     - 622
     - 660
     - 649
     - 205
     - 223
     - 189
   * - xdisc.xla
     - 778
     - 789
     - 774
     - 1227
     - 1239
     - 1224
     - 772
     - 786
     - 771
   * - xdisc.xlb
     - 1018
     - 1012
     - 1018
     - 882
     - 876
     - 883
     - 1019
     - 1013
     - 1019
   * - xdisc.xpu
     - 1508
     - 1509
     - 1508
     - 1832
     - 1834
     - 1834
     - 1508
     - 1509
     - 1508
   * - xdisc.xpr
     - 392
     - 392
     - 392
     - 976
     - 976
     - 976
     - 392
     - 392
     - 392
   * - xdisc.xnb
     - 600
     - 600
     - 600
     - 1083
     - 1083
     - 1083
     - 600
     - 600
     - 600
   * - xdisc.xt1 to 10
     - 100
     - 89.0
     - 80.2
     - 166
     - 152
     - 141
     - 120
     - 128
     - 139
   * - xtrim.xu, the units that are on
     - 104
     - off
     - 66.1
     - 179
     - off
     - 139
     - 87.1
     - off
     - 128

The smallest is the booster's load at ss_cold, 58.7 mV with electrons and 60.0 mV with holes
(Design failures, The booster's load at ss_cold, mended), so every device keeps at least 50 mV
at idle. With POL high at code -15 the units of the DAC's bit 3 keep 87.1 mV. The DAC's units
carry no current at code 0.

The same bench follows the devices through a 6000-carrier pulse at code 0. At ss_cold the least
margin in the pulse is 54.3 mV (the booster's load) with electrons and 56.5 mV with holes, where
OUT falls 102.2 mV. At ff_hot, where OUT swings 152.9 mV, the discriminator's input device XM1,
whose gate is OUT in electron mode, falls to -55.2 mV, out of saturation, at its least over the
pulse; at idle its margin is 298 mV at code 0. The bench prints only the least margin over the
pulse, so when XM1 leaves saturation and which of its nodes moves were not looked at. Of the
preamplifier's devices the least in that pulse is the tail's, 126.3 mV, past the baseline.

The simulations moved these figures of the plan. The input device is 10/0.3 at 3.1 uA, with 25
load units of 125 nA, and the booster takes one unit. Cf is 1.65 um square (6.5 fF at tt), the
smallest that keeps the CSA phase margin near 65 deg at ff_hot, because a smaller Cf lets the
Krummenacher pair's current lag Cf's at the crossover. M_N is a single 0.5/20 device, because
the kit's models end at L = 20.2 um and a stack is noisier, and C_LP is 3.6 pF at tt. IB_KRUM
stays at 24 nA, and 26 nA in hole mode. The discriminator's tail is ten bias units (0.46 uA at
tt) rather than the planned 0.6 uA, and IB_TRIM is set for each chip by the rule of R57 and R58, at most 9.5 nA, and IB_DISC is 52 nA (P2). The bias block has no series
filter resistors (see doc/failures.rst): each bench current enters the diode that is its own
bias line.

Hole mode's split
-----------------

The preamplifier's frequency plan (R67 to R70, read on a clean clone of a7c56e8) and one
reading of its first version (K1 to K5) led to the circuit below. With holes, the slow loop holds
M2 at LO's load current, so M1 idles at p = 1 - I_LO / I_tail of the tail, and it is M1's idle
current (with M_N's, equal to it) that sets the Krummenacher network's parallel noise, while the
discharge of a hole pulse is the tail less M_N's idle, (1 - p) I_tail. LO's load is now three
equal stacks of four 1/16 PMOS, each a quarter of the tail: two always on LO, and the third
through XSlo, an NMOS switch whose gate is POL. So p is 1/2 with electrons, as before, and 1/4
with holes. The bias block's PB_KRUM generator sinks one tail unit's IB_KRUM from four such stacks
in parallel, so every stack of the pixel is a copy of one of its own. The three stacks share a
centroid in one array with dummies at its ends (layout/primitives.py, stack_array), and the
generator's four stacks are the same array. POL is already an island line, so the island shares
no new line. Electron mode keeps its circuit: two quarter stacks carry what one half stack did.

The split's figures are those of the CI run of ce0331f, every drawn block extracted, wherever
that run gives them (ENC, ToT, the CSA phase margins and crossovers, power, the returns, range_na,
settle_us and OUT's baseline). The others come from ``signoff sim`` of the named bench on 1c2b249,
whose circuit ce0331f keeps, and the figures before the split from the CI run of 87ccd2f.

.. list-table::
   :header-rows: 1

   * - Figure
     - Electrons, before
     - Electrons, split
     - Holes, before
     - Holes, split
     - Target
   * - ENC, ss_hot
     - 176.8 e-
     - 176.7 e-
     - 178.1 h+
     - 153.6 h+
     - 160 (holes)
   * - ToT, code -15, ss_hot
     - 179.3 ns
     - 179.4 ns
     - 191.0 ns
     - 183.6 ns
     - 190
   * - CSA phase margin, ff_hot (crossover)
     - 63.3 deg
     - 63.3 deg (5.74 MHz)
     - 61.4 deg
     - 68.9 deg (5.78 MHz)
     - 63
   * - CSA phase margin, ff_cold (crossover)
     - 66.3 deg
     - 66.3 deg (6.74 MHz)
     - 63.3 deg
     - 70.7 deg (6.78 MHz)
     - 63
   * - power, tt
     - 8.36 uW
     - 8.36 uW
     - 8.71 uW
     - 8.45 uW
     - 8.55

Hole mode's settings are IB_KRUM 26 nA, as before, and IB_DISC 52 nA, the electrons' value instead
of 62 nA. By the idle currents the discharge is now three quarters of the tail, 19.5 nA, instead
of half, 13 nA, and the 10 nA of IB_DISC that hole mode needed for ToT went back to power. Tried on the extracted channel at ss_hot, ToT and ENC were
183.6 ns and 153.6 h+ at 26 and 52 nA, 182.2 ns and 153.6 h+ at 26 and 55 nA, 188.8 ns and
152.6 h+ at 25 and 52 nA, and 187.4 ns and 152.6 h+ at 25 and 55 nA. Each nA of IB_KRUM buys
about 5 ns of ToT for 1 h+ of ENC, so 26 nA keeps ToT 6.4 ns inside its target and ENC 6.4 h+
inside its. ENC misses the aim of 150 h+. Cf stays at 6.5 fF. Electron mode holds its phase-margin
target at ff_hot with 0.3 deg to spare, so a smaller Cf would miss it, and a larger one costs ToT
(11.8 ns a fF with electrons in the budget) and the trimmed spread, which the larger Cf tried
before failed (Operating point from the budget).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Id
     - Finding
     - What the split does with it
   * - R67
     - The CSA loop's phase falls to about -165 deg near 1 MHz in the Krummenacher network and
       recovers toward -100 deg at 10 to 20 MHz, where the crossover lies.
     - With holes, g_k falls with p (1 - p) I_tail from 6.5 to 4.9 nA's worth, and the margin at
       ff_hot rises from 61.4 to 68.9 deg at an unchanged crossover. The stability bench prints
       each loop's crossover beside its margin, and the datasheet carries the CSA loop's gain
       and phase at ff_hot in both modes. Electron mode's network is unchanged.
   * - R68
     - The return rings even in the pair's linear range.
     - The damping bench prints the 1500- and 6000-carrier returns in both modes at every
       corner. The split does not damp the hole return: at ff_cold the 1500-hole pulse returns
       31.8 % past its baseline (28.9 % before) and the 6000-hole pulse's second lobe is 35.2 %
       of a 1000-hole threshold's height (25.8 % before), because the faster discharge drives
       the same network harder and the tail lags OUT's return as before (R63). Electron mode's
       figures are unchanged (41.8 and 42.6 % return, 49.9 % lobe at ff_cold). The aims stay
       stretch rows.
   * - R69
     - OUT's capacitance is inside the loop and is the noise filter.
     - OUT's capacitance is a lever of ``make budget``, each fF added from OUT to VSS (the
       budget's table, doc/records/budget.rst). XCshape stays, because both modes share it and
       electron mode holds its ENC only with it.
   * - R70
     - Hole mode idles M1 at half the tail.
     - M1 idles at a quarter of the tail with holes, so ENC at ss_hot falls from 178.1 to
       153.6 h+ and ToT from 191.0 to 183.6 ns, with IB_DISC 10 nA lower. Leakage into IN is
       now compensated up to M1's idle current, 6.27 to 6.46 nA over the corners (the leakage
       bench's range_na in hole mode, the CI run of ce0331f), against 13 nA before and the
       specification's 1 nA.
   * - K1
     - An RC after OUT stays inside the loop.
     - No filter follows OUT; the shaping pole stays in the loop.
   * - K2
     - The split multiplies the ratio error between LO's load and the tail into the baseline by
       1/(2p), twice at p = 1/4.
     - Over the 200 fixed-seed samples a mode of ``make mismatch`` on 5187cb5 (doc/records/mismatch.rst,
       extracted), the hole-mode threshold offset spreads 415 h+ (378 to 460) and OUT's baseline
       4.98 mV, against 371 e- and 4.38 mV with electrons, and the 30 samples of ``make holes``
       on 1f8b635 give 403 h+ against 434 h+ before the split. The model bench's hole-mode
       budget, taken again in hole mode, gives 391 h+ against electron mode's 396 e-, and puts
       the tail at 7.7 % of the offset's variance and its copy in the bias block at 7.5 %
       (2.3 % each with electrons), LO's stacks at 2.2 % and the generator's stacks at 1.6 %. So
       the stacks were drawn in one common-centroid array, and the tail's area was not grown by
       (1/(2p)) squared: four times the tail's area would halve its part, about 3 % of the
       offset's sigma, but doubles the upper tail device's width, whose channel noise is almost
       all of the tail's 14 % of ENC squared at ss_hot with electrons, above 1 MHz where the
       stack's inner node is shorted.
   * - K3
     - A MOS resistor at OUT's level varies about seven times.
     - No MOS resistor is used in the signal path.
   * - K4
     - A 0.5 V electron baseline puts the DAC's SUM node and the discriminator's tail in triode.
     - Electron mode keeps its baseline and pair.
   * - K5
     - With M1 at p I_tail, LO is pulled from near VDD after the supply ramp by the tail less
       LO's load, a quarter of the tail with holes.
     - The channel bench prints settle_us, the time from the ramp's end until OUT stays within
       1 mV of its level before the train. On the extracted channel it is 224 us with holes and
       158 us with electrons at tt (214 and 150 us at ss_cold, and at most 239 us, at ss_hot
       with holes), against the bench's and the procedure's 0.5 ms wait, which therefore stays.

OUT's baseline now sits n U_T ln((1 - p)/p) above VREF_KRUM: 44.8 mV with holes at tt and 0.1 mV
with electrons, as the power deck reads it at its operating point. Every threshold search of the
benches is centred on OUT's baseline, which the channel reads at rest before it searches
(egrix/bench.py, Channel.baseline), and an end of a span that does not bracket the threshold
stays an error. The power deck sets VTH 40 mV from the measured baseline, and the tester's idle
VTH with holes is 0.765 V, 20 mV below the baseline. VREF_KRUM stays at 0.74 V with holes, which
the headroom table holds at ss_cold.

Electron mode's return
----------------------

With electrons the OUT-gated M2 carries the tail through the pulse, so the tail node rides OUT
and its capacitance sets how the return ends (R63), and the network's own damping is about 0.5
(R68). We tried the plan's three candidates on the schematic first (a complementary PMOS pair
behind NMOS followers, a cascode under the tail, an unbalanced pair), judged at ff_cold for the
return, ff_hot and ff_cold for the CSA phase margin and ss_hot for ToT and ENC. The cascode was
the one kept. It was then drawn and tried on the extracted preamplifier, where the return is
much worse than on the schematic: today's circuit undershoots 41.8 % after 1500 e- at ff_cold
extracted against 32.0 % on the schematic, and 8 fF added on the schematic's tail gives 44.6 %,
so most of the difference is the drawn tail's dummy and wiring. Every choice after the first cut
was therefore made on the extracted preamplifier, with ``signoff sim`` of one bench at one
corner and the budget's levers as bench parameters.

The circuit kept:

- **A cascode under the tail.** XMtail_cascode, W6 L0.5 in six fingers, sits between the tail
  node and the upper tail device, with its gate on NB_KRUM. It costs no current and no bias
  line. A wide device takes a small Vgs, so the two tail units below it keep their Vds. The tail
  node now carries the cascode's drain (1.6 fF) in place of the upper tail device's 12.7 fF.
- **The pair's dummies on diffusions of their own.** The dummy beside M1 shared M1's source
  diffusion with every terminal on the tail (3.9 fF). Each dummy now stands on its own
  diffusion, M1's tied whole to VSS and M2's to LO, so M1 and M2 both have a diffusion break on
  each side.
- **XCshape removed.** OUT is about 10 fF lighter, and the shaping pole stays in the loop (K1).
- **Cf 1.73 um** (7.0 fF at tt, from 6.5 fF). The return's damping rises with the square root of
  Cf over the tail's capacitance, and ToT at ss_cold sets how far Cf may go (below).
- **Tester settings.** VREF_KRUM 0.87 V with electrons and 0.88 V with holes (from 0.72 and 0.74
  V), VTH idle 0.89 and 0.905 V, IB_DISC 54 nA with electrons (52 before), and the electrons'
  IB_TRIM ceiling 11 nA (9.5 before), because since Cf grew the chip's rule asks for up to 9.78 nA
  over the corners (ff_cold; 9.26 nA at tt, make behavioural on 2b5eac6). IB_KRUM stays 24 and 26 nA.

In the CI run of 4c5581d the tail bench at tt gives a moving capacitance of 12.8 fF (26 to 28 fF
before): the cascode 1.6 fF, M1 4.2 fF, M2 0.7 fF, junctions 3.4 fF and wiring 3.0 fF, with no
dummy on the tail. tail_slew_ratio is 0.64 at tt and 0.40 to 0.91 over the corners (1.48 and 0.97
to 1.96 before).

Candidates on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

All on the schematic, with today's tester settings unless the row says otherwise. Undershoot is
after 1500 and 6000 carriers, the second lobe after 6000, both at ff_cold. The phase margin is at
ff_hot and ff_cold, ToT at ss_hot at codes -15, 0 and +15, ENC at ss_hot, and the hole return at
ff_cold too. Cells left blank were not run.

.. list-table::
   :header-rows: 1
   :widths: 24 10 7 12 10 14 7 9 7

   * - Candidate
     - Undershoot, e- (%)
     - Lobe, e- (%)
     - Return, h+: undershoot, lobe (%)
     - Phase margin, e- (deg)
     - ToT, e-, codes -15 / 0 / +15 (ns)
     - ENC, e-
     - Phase margin, h+ (deg)
     - ENC, h+
   * - Today's circuit
     - 32.0 / 23.0
     - 23.8
     - 25.8 / 16.8, 17.9
     - 59.7 / 62.9
     - 168.3 / 162.0 / 158.3
     - 168.7
     - 63.6 / 65.6
     - 148.8
   * - (a) PMOS pair W2 L2 behind W2 L2 NMOS followers, p = 1/3, M_Np W0.5 L20
     - 41.6 / 29.3
     - 70.9
     - 29.8 / 20.8, 25.5
     - 86.9 / 87.2
     - 287.2 / 280.1 / 277.3
     - 164.5
     - 57.8 / 58.8
     -
   * - (a) with M_Np W2 L20 and IB_KRUM +12 nA
     - 56.6 / 40.0
     - 122.5
     -
     - 85.1 (ff_hot)
     - 212.8 / 207.2 / 203.5
     - 178.0
     -
     -
   * - (a) with the PMOS tail's stacks behind a W0.5 L10 cascode
     - 33.9 / 25.4
     - 47.1
     -
     - 83.9 (ff_hot)
     - 293.5 / 285.9 / 283.3
     - 159.5
     -
     -
   * - (a) with p = 1/8 and IB_KRUM 48 nA
     - 58.2 / 67.8
     - 104.6
     -
     -
     - 198.8 / 193.6 / 189.6
     -
     -
     -
   * - (b) tail cascode W2 L0.5, gate on NB_KRUM
     - 20.9 (the worse)
     - 9.2
     - 18.9, 8.4
     - 58.5 / 58.8
     - 177.6 / 170.3 / 166.9
     - 161.6
     - 64.0 / 64.7
     - 145.1
   * - (b) the same without XCshape
     - 18.1 (the worse)
     - 5.1
     - 15.3, 4.5
     - 62.4 / 62.8
     - 177.4 / 169.5 / 166.2
     - 167.1
     - 68.5 / 69.2
     - 151.7
   * - (c) p = 3/4
     - 18.1 / 31.2
     - 0.6
     - as today's
     - 66.6 / 69.0
     - 161.2 / 154.1 / 150.3
     - 187.8
     - 63.6 / 65.6
     - 148.8
   * - (c) p = 2/3, IB_KRUM -7 nA
     - 15.4 / 19.9
     - 0.4
     -
     - 69.8 / 71.9
     - 201.7 / 193.7 / 190.5
     - 172.1
     -
     -
   * - (c) p = 2/3, IB_KRUM -5.8 nA
     -
     -
     -
     -
     - 191.3 / 183.7 / 180.3
     - 173.7
     -
     -

The headroom margins of (b) at ss_cold were 12 mV for the cascode and 12 mV for the tail unit
below it at VREF_KRUM 0.72 V.

What each candidate showed:

- **(a) The complementary pair.** Its followers' outputs sit 0.17 to 0.24 V, so the PMOS pair fits
  at today's baseline, and the CSA phase margin rises to 84 to 87 deg. But the pair switches
  softly: the NMOS follower's body effect passes 0.69 of OUT's swing (68 mV of a 99 mV pulse at
  ff_cold), and the PMOS pair's n is larger, so a 6000 e- pulse never takes the whole tail into
  M1p and the return runs in the pair's linear range. ToT at ss_hot is 287 ns at today's current
  and 213 ns at 36 nA. The leakage sink from IN must be an NMOS, and in these models an NMOS in
  weak inversion makes about 1.8 times 2qI of channel noise at ss_hot, against 0.6 times for a
  PMOS (single devices at 6 to 14 nA, 1 MHz, by .noise), so M_Np alone is 34 to 38 % of ENC
  squared. The PMOS tail's three stacks put their drains on the tail node, and the return rang
  worse than today's (a 71 % lobe). With an ideal current in place of the stacks it fell to 27.0
  and 17.8 % with a 24.1 % lobe, and behind a cascode to 33.9 and 25.4 %. Followers tied to their
  own sources, which a deep n-well would allow, gave 256 ns. The candidate was dropped: no
  setting gave ToT under 200 ns with ENC under 180 e-.
- **(c) The unbalanced pair.** M1 above half the tail removes the ringing, and ToT follows the
  discharge, which is M_N's idle current, p I_tail. At equal ToT, p = 2/3 cost about 10 e- of
  ENC against p = 1/2 (with the tail cascode and VREF_KRUM 0.82 V on the schematic, 177.1 e- at
  192.3 ns against 167.5 e- at 189.3 ns), because the tail's noise reaches IN in proportion to p.
  It was dropped on ENC.
- **(b) The cascode.** It removed the upper tail device's drain from the tail node without current
  or bias, and it was kept. On the schematic alone it missed the phase margin, which the lighter
  OUT restored, and the headroom at ss_cold, which VREF_KRUM restored.

On the extracted preamplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` on the drawn preamplifier, electron mode, with figures at ff_cold for the return
(ff_hot where it is worse), ff_hot for the margin, and ss_hot and ss_cold for ToT at code -15.

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 10 10 9

   * - Step
     - Undershoot (%)
     - Lobe (%)
     - Phase margin (deg)
     - ToT, ss_hot / ss_cold (ns)
     - ENC (e-)
   * - Today's circuit, extracted
     - 41.8 / 42.6
     - 49.9
     - 63.3
     - 179.4 / 157.7
     - 176.8
   * - Cascode W6, XCshape removed, VREF_KRUM 0.82 V
     - 35.5 / 38.7
     - 39.0
     - 67.6
     - 170.1 / -
     - 176.6
   * - and the tail's dummy off the tail
     - 25.9 / 23.2
     - 21.3
     - 62.6
     - 176.6 / -
     - 174.3
   * - and 0.8 fF across Cf (a bench capacitor)
     - 19.2 / 17.2 (ff_hot 18.8 / 20.6)
     - 11.1
     - 69.5
     - 190.5 / 209.6
     - 176.7
   * - Cascode W4, VREF_KRUM 0.84 V, 0.8 fF across Cf: ToT rises as the tail lightens
     - 16.4 / 17.3 (ff_hot)
     - 8.2
     - 68.2
     - 193.4 / -
     - 175.3
   * - Cf drawn 1.79 um, VREF_KRUM 0.86 V
     - 18.2 / 16.9 (ff_hot 18.1 / 19.7)
     - 10.8
     - 70.2
     - 192.8 / 204.7
     - 177.4
   * - Cf 1.73 um, VREF_KRUM 0.87 V, IB_DISC 57 nA
     - 21.5 / 20.0 (ff_hot 21.2 / 23.1)
     - 15.6
     - 67.2
     - 179.4 / 185.4
     - 175.4
   * - The same with IB_DISC 54 nA (kept; the CI run of 4c5581d)
     - 21.4 / 20.0 (ff_hot 21.1 / 23.0)
     - 15.6
     - 67.1
     - 180.2 / 188.1
     - 175.3

Two effects set the end point:

- **The damped return slows the discriminator at ss_cold.** Today's return undershoots past the
  baseline, which gives the discriminator a large overdrive as OUT crosses VTH on its way down.
  The damped return approaches the baseline slowly, the overdrive stays near the threshold's
  height, and HIT falls about 130 ns after OUT crosses VTH at ss_cold (60 ns today). ToT at
  ss_cold went from 157.7 to 204.7 ns with Cf at 1.79 um, over the tot row's limit. It falls with
  VREF_KRUM (196.1, 189.5 and 184.2 ns at 0.88, 0.90 and 0.92 V with Cf at 1.79 um) and with
  IB_DISC (5 nA: -5 ns).
- **VREF_KRUM's ceiling is M1's Vds at ff_hot.** VREF_KRUM lifts the tail node and the cascode's
  Vds, and it shortens ToT at ss_cold, but M1's drain is IN, so M1 keeps only 14 mV beyond Vdsat
  at ff_hot at 0.90 V. At 0.87 V it keeps about 44 mV, and the discriminator's VTH-side device
  keeps its margin with holes. The discriminator's OUT-side input device leaves saturation at the
  top of a 6000 e- pulse at ss_cold (-9 mV at 0.90 V), while HIT is high.

**Headroom.** ``make headroom`` on 2b5eac6 (the schematic at the kept settings) gives at idle and
every code at least 56.1 mV beyond Vdsat at ss_cold (the upper tail unit, 55.5 mV with holes),
90.7 mV for the tail cascode, and at ff_hot 74.2 mV for the tail unit and 112.4 mV for M1. In a
6000 e- pulse three devices drop below the 50 mV aim, each while HIT is high: M1 to 32.3 mV at
ff_hot, as the tail rides OUT up and M1 carries almost nothing, and the discriminator's OUT-side
input device to 7.5 mV at ss_cold and -87.3 mV at ff_hot at the top of the pulse, where its
source follows OUT toward its drain. The tot and walk rows pass at every corner with
it. The table under Headroom above is the circuit of 1c2b249.

So Cf was taken as far as ToT at ss_cold allows, and IB_DISC as far as the power target allows:
at 57 nA electron mode drew 8.62 uW at tt with the DAC at full code at the new 11 nA ceiling, and
at 54 nA 8.53 uW with ToT 188.1 ns at ss_cold. The undershoot aim is missed by 1 to 3 % at ff_hot
and ff_cold. The electrons' ENC target (171 e-) is missed as before:
the attempts here reached 174 e- with every other row met, and at fixed ToT the parallel noise
follows the discharge current whatever the candidate, because each nA of discharge brings the
pair's, the tail's and M_N's shot noise with it.
