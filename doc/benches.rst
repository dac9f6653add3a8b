Benches, make targets and planted faults
========================================

The sensor is a bench model: 100 fF of kit MIM, 10 fF of which is driven by a step with a 1 ns
edge through 50 ohm, and a leakage source of 0 or 1 nA. Charge is the integral of the step
source's current, less the 2.4 pA that the simulator's rshunt draws through it at rest. HIT is loaded by the clock pin of one sky130_fd_sc_hd__dfrtp_1 and the D pin
of another, as the kit's transistor netlists held in reset, and 5 fF of wire: the routed trim
search puts exactly these pins and 4.81 fF of wire on hit. The cosim bench and trim_mc run the
logic through d_cosim with Icarus, and the island's search (island_trim) runs it with
Verilator, from a library that ngspice's vlnggen builds.

.. list-table::
   :header-rows: 1

   * - Bench
     - File
     - Figures
   * - noise
     - benches/noise.sp, with benches/noise_groups.py after it
     - enc_e, and each device group's share of ENC squared (noise_share_*_pct) from ngspice's device totals
   * - power
     - benches/power.sp
     - power_uw (idle, trim DAC at full code, VTH 40 mV from OUT's baseline on the signal's side), with that baseline_mv and vth_mv from the operating point
   * - stability
     - benches/stability.sp
     - each loop's crossover beside its phase margin (csa_fc_mhz and csa_pm_deg, booster_fc_mhz and booster_pm_deg, leakage_fc_khz and leakage_pm_deg, Tian's method), and the CSA loop's gain in dB and phase in degrees against frequency in csa_loop.txt in the run folder, under a line that gives the POL level
   * - tot
     - benches/tot.py
     - threshold_e, tot_ns, the worst of codes -15, 0 and +15 with VTH tuned again at each
   * - walk
     - benches/walk.py
     - threshold_e, walk_ns, the worst of codes -15, 0 and +15
   * - leakage
     - benches/leakage.py
     - threshold_e, shift_e (0 to 1 nA) and the shifts at 5 and 10 nA; in hole mode, with leakage into IN, the shifts at 2, 4, 5 and 6 nA, up to M1's idle current, and range_na, the leakage that moves OUT's baseline by 5 mV; a swept current whose threshold is not found is printed and has no figure
   * - dac
     - benches/dac.py
     - lsb_e, range_e and both end shifts at the 11 nA ceiling, the LSB and range at 8.5 and 7.5 nA, and the LSB's deviation from proportional and from linear in IB_TRIM (no row)
   * - disc
     - benches/disc.sp
     - the discriminator and DAC alone: static trip point, rising delay at 3 and 30 mV of peak overdrive, trailing delay on a 0.4 mV/ns ramp and on a step, HIT's 10-90 % edges, idle current (no row)
   * - headroom
     - benches/headroom.py, ``make headroom``
     - \|Vds\| - \|Vdsat\| of the signal-path devices at ss_cold and ff_hot, DAC at -15, 0 and +15, then the least over a 6000 e- pulse, and the Krummenacher table (VREF_KRUM, M_N's overdrive, M2's Vds and margin, M1's, the tail's, the tail cascode's and the input cascode's margins) idle, in the pulse and past the baseline; in hole mode at ss_cold in ``make headroom``, ``make holes`` and ``make budget``, with LO's third load stack, which carries current only with POL high (no row, schematic names)
   * - offset
     - benches/offset.py
     - static threshold offset of a mismatch sample in either mode (offset_mv), split into the OUT baseline's move (baseline_mv) and the discriminator's part (disc_mv); HIT falls through the VTH sweep with electrons and rises with holes (no row, ``make mismatch``)
   * - channel
     - benches/channel.py
     - errors over the hit train from a supply ramp, vth_mv, and settle_us, the time from the ramp's end until OUT stays within 1 mV of its level before the train
   * - damping
     - benches/damping.py
     - OUT's return after 1500, 6000 and 50000 carriers with VTH at the 1000-carrier threshold, each pulse measured on its own side (OUT rises for electrons and falls for holes): each peak, the return past the baseline and its time, and the second lobe on the pulse's side in mV; each charge's return over its own peak (undershoot_1500e_pct, undershoot_6000e_pct) and second lobe over a 1000-carrier threshold's height (lobe_1500e_pct, lobe_6000e_pct); undershoot_pct and second_lobe_pct (the worse of the two), undershoot_e (the larger return over the gain a carrier), gain_uv_per_e and undershoot_overload_mv, in both modes; the waves, with the Krummenacher tail node, go to damping_waves.npz in the run folder
   * - tail
     - benches/tail.py
     - the Krummenacher tail node's moving capacitance part by part (the tail cascode's drain, its six fingers taken as one device, M1's and M2's sources, any dummy on the tail, the junctions, the wiring to fixed nets, among them the cascode's source) from the extracted preamplifier's devices and wiring at the operating point, the tail current (the sum of the fingers' currents), OUT's mean return slope between 80 % and 20 % of the peak after 6000 e-, slew_ratio (their product over the tail current) and coupling ((Cgs2 + Cw) / (Cgs2 + Cw + C)); electron mode
   * - cosim
     - benches/cosim.py
     - errors of the trim search on transistors at tt, with a second pixel whose HIT idles high and a third that needs +15, each in its own process
   * - trim_mc
     - benches/trim_mc.py
     - threshold_e, untrimmed_e, code_magnitude over 30 mismatch samples, at the IB_TRIM and LSB of the chip's rule at tt in the run's mode (``make holes`` with POL high)
   * - scurve
     - benches/noisy_scurve.py, ``make scurve``
     - the S-curve through the discriminator on transistors with seeded noise records from .noise: width_e and its standard error, offset_e (50 % point less that of the same train noise-free), width_over_enc, and the noise hits with no charge at 350 e- (quiet_hits, quiet_rate_hz with its 95 % interval); six workers, 1400 injections
   * - rate
     - benches/rate.py, ``make rate``
     - the double-pulse resolution (resolution_ns: the interval after a 6000 e- hit beyond which a second hit's threshold stays within 10 % of a single hit's, with the threshold at each interval) and the count rate at 10 % loss of Poisson trains of 6000 e- hits (rate_10pct_mhz), with the dead times of the paralysable and non-paralysable models; three workers, no row
   * - model
     - benches/model_parameters.py
     - the model's parameters from block simulations at the corner in both modes (the hole-mode figures carry _holes), with the offset budget of each mode (budget and budget_holes lines) and the step budget, tot_error_pct against the transistors' ToT, the decision noise (decision_width_e, noise_hit_rate_quiet_hz at 350 e-, one_hz_threshold_e), the chip's IB_TRIM rule from its spreads and from emulated scans, and in hole mode from its spreads, beside the IB_TRIM and LSB typed into trim_mc, the population trimmed in Verilator at the rule's LSB and 330 injections a decision with the S-curve width on each, noise_hit_rate_hz of its trimmed pixels, injections_needed, the search's time a pixel, an island and a chip
   * - rtl
     - benches/rtl.sh
     - failures, reset_unknowns (Icarus), and decided_right_percent, the share of noisy decisions kept right a quarter LSB below the charge (no bar); failures include the behavioural view's checks against the model and the two searches run against the view (Behavioural view of the channel and the island)
   * - flow
     - benches/flow.py, flow/
     - route_violations, setup and hold slack at the slow and fast corners, derate_pct, period_ns (OpenROAD)
   * - datasheet
     - benches/datasheet.py
     - ToT against charge and the DAC's transfer on transistors at tt, for the plots (no row)
   * - preamp noise
     - benches/preamp_noise.sp, in signoff/preamp.toml
     - enc_e of the drawn preamplifier alone; the configuration sets itl1 to 5000, because the operating point at ff_cold takes more than 1000 iterations since the tail cascode
   * - disc walk
     - benches/disc_walk.py, in signoff/disc.toml
     - walk_ns of the drawn discriminator and DAC alone, on the preamplifier's recorded pulses (tests/cases/, ``make pulses``)
   * - steps
     - benches/trimdac_steps.py, in signoff/trimdac.toml
     - errors (steps under half an LSB), lsb_na and each bit's weight, the drawn DAC alone at the discriminator's load voltages
   * - pulses, zout
     - benches/pulses.py, benches/zout.sp
     - the preamplifier's pulses at OUT and its output capacitance, which ``make pulses`` records for the disc walk bench, and the recorded baseline and 6000 e- peak beside the fresh ones, which goals compare at tt; electron mode only, and the pulses bench refuses POL high, because tests/cases and the walk bench that replays it hold electron pulses
   * - disc_idle
     - benches/disc_idle.sp
     - TRIM_A and TRIM_B at the discriminator's trip point, the steps bench's levels (no row)
   * - inject
     - benches/inject.py, in signoff/inject.toml
     - errors of the drawn injection switch alone: the charge of every INJ edge into a held node through a Cinj-sized MIM, against Cinj (VCAL_HI - VCAL_LO) with the MIM's capacitance measured in the same run, at the tester's VCAL levels, and with INJ_EN low; errors_holes the same with the levels exchanged
   * - startup
     - benches/startup.py, in signoff/bias.toml
     - errors of the drawn bias block alone from a 20 us supply ramp, its lines loaded by four pixels' schematics in electron mode, every POL tied low (benches/fixture/bias_load.spice): lines not within 1 % of their operating point 0.5 ms later, each line's settling time
   * - island
     - benches/island.py, in signoff/island.toml
     - errors of the drawn island, extracted whole: each pixel hit in turn with 6000 e- and 50000 e- after a supply ramp, missed or extra hits in the pixel hit and any hit in a neighbour; the largest disturbance at a neighbour's OUT in electrons, each shared line's largest movement, the island's power and the bench's time
   * - island_trim
     - benches/island_trim.py, in signoff/island.toml, ``make island-trim``
     - the island's search in Verilator through d_cosim on the extracted island at tt against a threshold sweep of each pixel, with every edge of the logic checked against the tester's schedule (no row)


In hole mode a row's ``at = {pol = 1}`` sets the deck parameter pol, or SIGNOFF_POL for a bench
script. The bench fixture then drives POL high, steps holes into the sensor, exchanges the tester's
VCAL levels and takes hole mode's settings (VREF_KRUM 0.88 V, IB_KRUM 26 nA, IB_DISC 52 nA, the
IB_TRIM ceiling at 11 nA, VTH 0.905 V until a bench tunes it); the leakage source then pushes
current into IN. The model bench and the inject bench take both modes in one session.

Every threshold search is centred on OUT's baseline, which ``Channel.baseline`` reads at rest on
the same circuit and settings before the search, because with holes the baseline sits about
45 mV above VREF_KRUM. A search span is counted from that baseline, away from the signal's side
and toward it, and an end of the span that does not bracket the threshold is an error. The power
deck reads the baseline at its operating point and sets VTH 40 mV from it on the signal's side.

``make budget`` gives the benches six more parameters in the same way: delta_ib_pre,
delta_ib_krum and delta_ib_disc move the bench currents (benches/fixture/bench_currents.spice),
and extra_cf, extra_tail and extra_out add capacitance across Cf, from the Krummenacher tail to
VSS and from OUT to VSS (benches/fixture/dut.spice, benches/stability.sp). All six are zero in
every row. A step's charge that comes during an earlier hit's recovery is read against a run of
the same train without that step (``Channel.injected_at``), because the earlier hit's return
through the charge capacitor is in the step source's current.

The benches that search for a threshold drive one ngspice session through its shared library
(``egrix/spice.py``), with the threshold searches in ``egrix/bench.py`` and the measurements in
``egrix/measure.py``. ``tests/`` holds their tests with known answers.

Planted faults
--------------

Planted faults, each a patch that signoff applies to a copy:

.. list-table::
   :header-rows: 1

   * - Patch
     - What it breaks
     - Caught by
   * - tests/faults/trim_sign_steering_swapped.patch
     - the DAC's steering switches exchanged, in the schematic and the layout script
     - function_tt
   * - tests/faults/trimdac_bit3_seven_units.patch
     - bit 3 of the DAC drawn with seven units, schematic and script
     - monotonic of the trim DAC
   * - tests/faults/layout_cf_cinj_swapped.patch
     - Cf and Cinj drawn at each other's size, Cf as a 1 um unit and Cinj as Cf's 1.73 um plate
     - lvs of the preamplifier
   * - tests/faults/logic_end_check_inverted.patch
     - the search's end check taken with the wrong sense
     - rtl_bench
   * - tests/faults/pol_gate_wrong_phase.patch
     - the exchange's gate XSA, OUT to G1 in electron mode, driven by the wrong phase of POL, in the schematic and the layout script, so OUT meets VTH in hole mode
     - enc_holes
   * - tests/faults/krum_reference_one_unit.patch
     - the Krummenacher reference diode drawn as one unit of a two-unit stack, in the schematic and the layout script, so the return current falls
     - tot, a figure the model computes from the return current
   * - tests/faults/tail_cascode_one_finger.patch
     - the Krummenacher tail cascode drawn with one finger of its six, in the schematic and in the layout script, which the fault's build runs, so the tail unit below it leaves saturation at ss_cold
     - tot: 218.0 ns at ss_cold in the CI run of 4c5581d


Blocks and the bench's inputs
-----------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Ports
   * - egrix_preamp
     - cells/egrix_preamp.spice, layout/egrix_preamp.py
     - IN OUT FB BO BI LO LI CAL VREF_KRUM NB_KRUM NB_LOAD PB_KRUM POL VDD VSS
   * - egrix_disc
     - cells/egrix_disc.spice, layout/egrix_disc.py
     - OUT VTH POL TRIM_A TRIM_B NB_DISC HIT VDD VSS
   * - egrix_trimdac
     - cells/egrix_trimdac.spice, layout/egrix_trimdac.py
     - TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN NB_TRIM VCAS TRIM_A TRIM_B VDD VSS
   * - egrix_inject
     - cells/egrix_inject.spice, layout/egrix_inject.py
     - INJ INJ_EN VCAL_HI VCAL_LO CAL VDD VSS
   * - egrix_bias
     - cells/egrix_bias.spice, layout/egrix_bias.py
     - IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD VSS
   * - egrix_pixel
     - cells/egrix_pixel.spice
     - IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0..3 TRIM_SIGN POL VTH VREF_KRUM NB_LOAD NB_KRUM PB_KRUM NB_DISC NB_TRIM OUT TRIM_A TRIM_B VDD VSS
   * - egrix_channel
     - cells/egrix_channel.spice
     - IN HIT INJ INJ_EN VCAL_HI VCAL_LO TRIM0..3 TRIM_SIGN POL VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS
   * - egrix_island
     - cells/egrix_island.spice, layout/egrix_island.py
     - IN0..3 HIT0..3 INJ INJ_EN0..3 VCAL_HI VCAL_LO TRIM0_p..TRIM3_p TRIM_SIGN_p for each pixel p POL VTH VREF_KRUM IB_PRE IB_KRUM IB_DISC IB_TRIM VDD VSS
   * - egrix_trim_search
     - rtl/egrix_trim_search.sv
     - clk rst_n start hit inject check trim_sign trim_mag[3:0] done out_of_range
   * - egrix_island_search
     - rtl/egrix_island_search.sv
     - clk rst_n start hit[3:0] inject check inj_en[3:0] trim_sign[3:0] trim_mag[3:0][3:0] done out_of_range[3:0]
   * - egrix_channel, egrix_island (behavioural views)
     - behavioural/egrix_channel.sv, behavioural/egrix_island.sv, behavioural/egrix_parameters.svh
     - the schematic's pins, for digital simulation only (Behavioural view of the channel and the island)


Each bench current's pin on egrix_bias is also its bias line (IB_PRE is NB_LOAD, IB_KRUM is
NB_KRUM, IB_DISC is NB_DISC, IB_TRIM is NB_TRIM). Each preamplifier copies NB_LOAD into a PMOS
diode of its own, PB_LOAD, which its 25 load units and its booster's load mirror, so no line
that pixels share carries the gate of a device whose drain swings with OUT. egrix_pixel is the
channel without its bias block; egrix_channel is one pixel and one bias block, and carries the
wire estimates between the pixel's blocks, no lighter than the drawn island's worst pixel. The preamplifier is drawn with its three
loops open: egrix_channel joins FB to OUT, BI to BO and LI to LO, and the stability bench opens
them at the drawn block's own pins. The trim DAC's cascode gate VCAS is tied to VTH.

The bench supplies these:

.. list-table::
   :header-rows: 1

   * - Input
     - Value
     - Source
   * - IB_PRE
     - 125 nA into an NMOS diode
     - current source with 10 Gohm
   * - IB_KRUM
     - 24 nA, 26 nA with POL high
     - current source with 10 Gohm
   * - IB_DISC
     - 54 nA, 52 nA with POL high
     - current source with 10 Gohm
   * - IB_TRIM
     - 11 nA, the ceiling of the chip's rule in both modes, in every bench but trim_mc, which runs at the rule's 9.26 nA at tt, 9.69 nA with POL high (the model bench at tt, which ``make population`` on 2b5eac6 confirms)
     - current source with 10 Gohm
   * - VREF_KRUM
     - 0.87 V, 0.88 V with POL high
     - 1 kohm and 10 pF
   * - VTH
     - tuned per corner for 1000 carriers from 0.89 V, 0.905 V with POL high: 878.3 mV at tt (8.3 mV above VREF_KRUM, 12.6 uV per electron), 916.6 mV with POL high (36.6 mV above VREF_KRUM and below OUT's baseline, 13.2 uV per hole); the cosim bench in the CI run of 4c5581d, extracted blocks
     - 1 kohm and 10 pF
   * - VCAL_HI, VCAL_LO
     - 1.0 V, and 55.6 mV lower for 1000 e- at tt, 55.6 mV higher for 1000 holes (the tester's scale, measured on the nominal pixel by the same cosim bench)
     - 1 kohm and 10 pF
   * - POL
     - 0 or VDD through 1 kohm, from the run's parameter pol
     - 1 kohm
   * - TRIM0 to TRIM3, TRIM_SIGN, INJ, INJ_EN
     - 0 or VDD, 1 ns edges
     - 1 kohm
   * - VDD
     - 1.62, 1.8 or 1.98 V
     - 1 ohm


The trim search runs at 40 MHz with one injection a decision on transistors, the code changing 2 us
after each injection and the next injection 20 us after each code change (40 us in production), and
every search takes six slots, so it ends 132 us after its start. The island's search on transistors
(``make island-trim``) has the same slots. Its injections use the channel's own LSB at the bench's
IB_TRIM. The cosim bench takes 142.0 e- in both modes (search charge 1071 e-), the model bench's
search LSB at the 11 nA ceiling at tt, which a goal compares. With POL high the channel's own
search measures 138.0 h+ at 11 nA at tt (the model bench in the CI run of 4c5581d), and no goal
compares the cosimulation's LSB in hole mode. The record of the island's search, made on 3c3429e
before the tail cascode, took 123 e- (1061.5 e-), the LSB typed then. trim_mc takes 119.55 e- at
9.26 nA (1059.8 e-), and 121.56 h+ at 9.69 nA with POL high. The channel bench ramps the supply in
20 us and waits 0.5 ms before its first hit.

Make targets
------------

On a fresh machine, from the project's root:

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make venv`` and ``export PATH="$PWD/build/venv/bin:$PATH"``
     - installs the Python packages into a virtual environment under build/ and puts its python3 first (an operating system's own python3 refuses pip; Debian's python3-venv provides venv; ``.ci/run`` does all of this and the system packages)
   * - ``make layout``
     - draws the preamplifier, the discriminator, the trim DAC, the injection switch, the bias block and the 2x2 island into build/gds/
   * - ``make lef``
     - writes a LEF abstract of every drawn block and of the island into build/lef/ with Magic's ``lef write`` (layout/write_lef.tcl): the schematic's ports become pins and every other shape an obstruction; each analog configuration's lef check judges them
   * - ``make sim``
     - builds the logic and the layout and simulates the whole channel at tt with the noise, power, stability, tot, walk, leakage, channel and cosim benches, in electron mode, and prints their figures
   * - ``make headroom``
     - prints the signal path's headroom at ss_cold and ff_hot with the DAC at -15, 0 and +15, then through a 6000 e- pulse, and the same in hole mode at ss_cold
   * - ``make population``
     - runs the model bench at tt, sets IB_TRIM by the chip's rule from its spreads, trims 100,000 model pixels with the search in Verilator at 330 injections a decision and records the result in doc/records/population.rst (trim_mc types its IB_TRIM and LSB from this record)
   * - ``make dispersion``
     - runs trim_mc over 100 samples at tt on a seed that CI does not use and records the trimmed and untrimmed spreads with their intervals, the codes, the pixels beyond code 12 and each pixel's step and residual in doc/records/dispersion.rst (about 4 CPU-hours); when signoff's run ends with a row missed, the target still writes the record and then fails with signoff's status
   * - ``make mismatch``
     - runs the offset bench over 200 fixed-seed samples at tt in each mode (POL low, then high), on three workers, and the model bench at tt, and records the untrimmed spread of each part with its 95 % interval in each mode, beside the model's, in doc/records/mismatch.rst, with the model's largest offset parts in hole mode beside the same devices' parts with electrons
   * - ``make pulses``
     - records the preamplifier's pulses and output capacitance at every corner into tests/cases/, for the discriminator's walk bench; rerun after any change to the preamplifier, because goals of signoff/egrix.toml compare the recorded baseline and 6000 e- peak at tt with a fresh run
   * - ``make budget``
     - moves IB_KRUM, IB_DISC and IB_PRE by one step each and adds capacitance across Cf, on the Krummenacher tail and on OUT, each as a parameter of the benches, and records ToT, ENC, the CSA phase margin, power, headroom, the return and tail_slew_ratio against each in both modes, with the Krummenacher headroom table, in doc/records/budget.rst (about 50 CPU-minutes on three workers); under each mode's table it solves for the Cf and IB_KRUM that meet 63 deg at ff_hot and 190 ns at ss_hot, and gives the ENC that costs
   * - ``make datasheet``
     - remakes the datasheet's plots in doc/records/ from the model bench and benches/datasheet.py at tt, and runs the stability bench at ff_hot in both modes for the CSA loop's gain and phase, with each crossover and phase margin marked (datasheet_loop_gain.png, records/loop_gain_plot.py)
   * - ``sh flow/run.sh``
     - takes the trim search through the stock OpenROAD flow on sky130hd into build/flow, on FLOW_CORES cores (4 unless set)
   * - ``make island-flow``
     - takes the island's search, with the single search inside, through the same flow into build/flow_island on two cores (a record)
   * - ``make island-trim``
     - runs the island's search in Verilator through d_cosim on the extracted island at tt, the four pixels in turn, and records the four codes against a threshold sweep in doc/records/island_trim.rst (a record; ngspice's vlnggen builds the library)
   * - ``make scurve``
     - runs the scurve bench at every corner with noise-hit counts at 2.5 and 3 ENC, and the model bench at the same corners, and records the widths, offsets and counts beside the model's in doc/records/scurve.rst with the datasheet's S-curve and noise-hit plots (377 CPU-minutes in the workers of the run on 2bc52bd at five corners, 70 at tt and ss_hot on 815af00); ``make scurve SCURVE_CORNERS="tt ss_hot"`` runs some corners, and the record names those it left out
   * - ``make holes``
     - runs the hole-mode rows that do not fit in CI's time, with POL high: trim_mc over CI's 30 seeds at tt at hole mode's rule, the island's row at every corner, and the headroom bench at ss_cold, and records them in doc/records/holes.rst (about 2 CPU-hours)
   * - ``make behavioural``
     - runs the model bench at every corner on five workers and writes behavioural/egrix_parameters.svh, the behavioural view's parameters and the model's check values, with records/behavioural_parameters.py
   * - ``make characteristics``
     - writes doc/records/datasheet_characteristics.rst, the datasheet's electrical characteristics in both modes, from the run folders of the last CI run (build/signoff) and of ``make holes`` (build/holes), naming the commit given as CI_COMMIT
   * - ``make cpu-table``
     - prints the CPU time of every bench in each mode from the run folders of the last ``signoff run`` commands
   * - ``make rate``
     - measures the double-pulse resolution and the count rate at 10 % loss on transistors at tt on three workers, with electrons and then with holes, and records them in doc/records/rate.rst and doc/records/rate_holes.rst with the datasheet's rate plots (31 CPU-minutes with electrons and 40 with holes in its workers on 2b5eac6); both records are from the runs on 2b5eac6
   * - ``bash .ci/run``
     - installs what the project uses, then builds everything and runs every test: the Python tests and ``signoff run`` on each configuration in ``signoff/``, side by side, each log printed in turn
