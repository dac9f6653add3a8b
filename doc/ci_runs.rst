CI runs and CPU time
====================

The CI run of 4c5581d, on a clean clone with ``env -i`` and an empty HOME, passed: its 490 tests
passed and all seven ``signoff run`` commands ended SIGNOFF PASS, with 40 of 40 rows, 13 of 13
goals and all five planted faults in signoff/egrix.toml, in 29 min 35 s of wall with a memory peak
of 15.4 GB. ``make holes``, ``make scurve`` and ``make datasheet`` ran beside it at the lowest
priority. Every row of its values.csv equals the run of 73329ff below but pulses_recorded_peak,
which 4c5581d recorded again, so the pages cite the figures as the CI run of 4c5581d.

On a clean clone with ``env -i`` and an empty HOME, the CI run of 73329ff (``bash .ci/run``) is the
first on the tail cascode, with the pair's dummies on diffusions of their own, XCshape removed, Cf
at 1.73 um and the kept tester settings (Design review, Electron mode's return). Its 490 tests
passed, and it ended with rc 2 after 39 min 50 s of wall, with a memory peak of 20.8 GB. Six of the
seven ``signoff run`` commands ended SIGNOFF PASS (bias, disc, inject, island, preamp and trimdac).
signoff/egrix.toml ended SIGNOFF FAIL on one goal, pulses_peak_snapshot: the 6000 e- peak that
tests/cases records, 101.797 mV, lies 0.25 % from the fresh run's 101.539 mV, where 0.2 % is
allowed. Its other checks passed, among them the spec check (40 of 40 items), 12 of the 13 goals
and all five planted faults. The pulses were recorded again in 4c5581d.

Other benches shared the machine. ``make rate`` ran beside the run for its first 23 minutes and
``make holes`` after its first 32 minutes, and 1.6 GB was in use when it started, so its times and
its memory peak are not those of a quiet machine. The benches took 268.0 CPU-minutes in electron
mode and 26.6 in hole mode (``make cpu-table``), against 208.4 and 25.0 in the run of d2004ed. The
preamplifier's own noise bench, timed by wall, took 59.8 against 33.8 minutes, 10.7 to 12.9 a
corner against 6.5 to 7.0, and its deck's operating point may now take up to 5000 Newton iterations
(Design failures, The noise deck at ff_cold needed more iterations). The island took 33.7 against
20.0 minutes, 10.1 and 9.9 of them at ff_cold and ff_hot against 3.8 and 4.0, and the model bench
51.2 against 44.6. Whether the circuit or the shared machine caused these rises was not looked
into.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Mode
     - Runs
     - CPU-min
     - Timed by
   * - bias
     - startup
     - electrons
     - 5
     - 2.7
     - process CPU
   * - disc
     - walk
     - electrons
     - 5
     - 9.5
     - process CPU
   * - egrix
     - channel
     - electrons
     - 5
     - 7.4
     - process CPU
   * - egrix
     - channel
     - holes
     - 5
     - 5.2
     - process CPU
   * - egrix
     - cosim
     - electrons
     - 1
     - 3.6
     - process CPU
   * - egrix
     - cosim
     - holes
     - 1
     - 2.7
     - process CPU
   * - egrix
     - damping
     - electrons
     - 5
     - 2.2
     - process CPU
   * - egrix
     - damping
     - holes
     - 5
     - 2.1
     - process CPU
   * - egrix
     - flow
     - electrons
     - 1
     - 3.7
     - wall
   * - egrix
     - leakage
     - electrons
     - 5
     - 3.8
     - process CPU
   * - egrix
     - leakage
     - holes
     - 5
     - 4.8
     - process CPU
   * - egrix
     - model
     - electrons
     - 5
     - 51.2
     - process CPU
   * - egrix
     - noise
     - electrons
     - 5
     - 6.5
     - wall
   * - egrix
     - noise
     - holes
     - 5
     - 1.7
     - wall
   * - egrix
     - power
     - electrons
     - 1
     - 0.6
     - wall
   * - egrix
     - power
     - holes
     - 1
     - 0.2
     - wall
   * - egrix
     - pulses
     - electrons
     - 1
     - 0.7
     - process CPU
   * - egrix
     - rtl
     - electrons
     - 1
     - 0.8
     - wall
   * - egrix
     - scurve
     - electrons
     - 1
     - 24.3
     - process CPU
   * - egrix
     - stability
     - electrons
     - 5
     - 0.8
     - wall
   * - egrix
     - stability
     - holes
     - 5
     - 1.0
     - wall
   * - egrix
     - tail
     - electrons
     - 5
     - 0.8
     - process CPU
   * - egrix
     - tot
     - electrons
     - 5
     - 7.0
     - process CPU
   * - egrix
     - tot
     - holes
     - 5
     - 4.4
     - process CPU
   * - egrix
     - trim_mc
     - electrons
     - 30
     - 34.7
     - process CPU
   * - egrix
     - walk
     - electrons
     - 5
     - 6.8
     - process CPU
   * - egrix
     - walk
     - holes
     - 5
     - 4.5
     - process CPU
   * - inject
     - inject
     - electrons
     - 5
     - 6.9
     - process CPU
   * - island
     - island
     - electrons
     - 5
     - 33.7
     - process CPU
   * - preamp
     - noise
     - electrons
     - 5
     - 59.8
     - wall
   * - trimdac
     - steps
     - electrons
     - 35
     - 0.6
     - process CPU
   * - all
     - all
     - electrons
     - 
     - 268.0
     - 
   * - all
     - all
     - holes
     - 
     - 26.6
     - 

The ``bash .ci/run`` of d2004ed (records and documents since f4a984a), on a clean clone with
``env -i`` and an empty HOME and nothing else running, ended with all seven ``signoff run``
commands SIGNOFF PASS and 490 tests in 28 min 55 s of wall, with a memory peak of 14.0 GB. Every
row of its values.csv files equals that of the run of f4a984a. The benches took 208.4 CPU-minutes
in electron mode and 25.0 in hole mode (``make cpu-table``), against 152.1 and 24.0 in the run of
3506c57 before the split. The discriminator's own walk bench, whose circuit did not change, took
9.1 against 7.8 minutes, 17 % more, so part of the rise is the machine's. The model bench took
44.6 against 27.4 minutes. At tt its stage times give 116 s of CPU to the stage that loads the
channel again with POL high and takes the hole-mode baseline parts of the offset, one operating
point for each device of the preamplifier, the bias block and the injection switch, and 92 s to
the hole-mode threshold slope against 36 s to the electrons'.
trim_mc took 30.1 against 22.4 minutes and the island 20.0 against 14.4; where the rest of their
rise comes from (the added devices, or the third stack's inner nodes, which float with
electrons) was not looked into.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Mode
     - Runs
     - CPU-min
     - Timed by
   * - bias
     - startup
     - electrons
     - 5
     - 2.4
     - process CPU
   * - disc
     - walk
     - electrons
     - 5
     - 9.1
     - process CPU
   * - egrix
     - channel
     - electrons
     - 5
     - 6.1
     - process CPU
   * - egrix
     - channel
     - holes
     - 5
     - 4.7
     - process CPU
   * - egrix
     - cosim
     - electrons
     - 1
     - 2.7
     - process CPU
   * - egrix
     - cosim
     - holes
     - 1
     - 2.9
     - process CPU
   * - egrix
     - damping
     - electrons
     - 5
     - 2.1
     - process CPU
   * - egrix
     - damping
     - holes
     - 5
     - 2.5
     - process CPU
   * - egrix
     - flow
     - electrons
     - 1
     - 2.7
     - wall
   * - egrix
     - leakage
     - electrons
     - 5
     - 2.8
     - process CPU
   * - egrix
     - leakage
     - holes
     - 5
     - 4.6
     - process CPU
   * - egrix
     - model
     - electrons
     - 5
     - 44.6
     - process CPU
   * - egrix
     - noise
     - electrons
     - 5
     - 2.9
     - wall
   * - egrix
     - noise
     - holes
     - 5
     - 1.8
     - wall
   * - egrix
     - power
     - electrons
     - 1
     - 0.3
     - wall
   * - egrix
     - power
     - holes
     - 1
     - 0.2
     - wall
   * - egrix
     - pulses
     - electrons
     - 1
     - 0.8
     - process CPU
   * - egrix
     - rtl
     - electrons
     - 1
     - 0.6
     - wall
   * - egrix
     - scurve
     - electrons
     - 1
     - 28.2
     - process CPU
   * - egrix
     - stability
     - electrons
     - 5
     - 0.5
     - wall
   * - egrix
     - stability
     - holes
     - 5
     - 0.5
     - wall
   * - egrix
     - tail
     - electrons
     - 5
     - 1.1
     - process CPU
   * - egrix
     - tot
     - electrons
     - 5
     - 5.6
     - process CPU
   * - egrix
     - tot
     - holes
     - 5
     - 4.2
     - process CPU
   * - egrix
     - trim_mc
     - electrons
     - 30
     - 30.1
     - process CPU
   * - egrix
     - walk
     - electrons
     - 5
     - 5.4
     - process CPU
   * - egrix
     - walk
     - holes
     - 5
     - 3.6
     - process CPU
   * - inject
     - inject
     - electrons
     - 5
     - 6.3
     - process CPU
   * - island
     - island
     - electrons
     - 5
     - 20.0
     - process CPU
   * - preamp
     - noise
     - electrons
     - 5
     - 33.8
     - wall
   * - trimdac
     - steps
     - electrons
     - 35
     - 0.5
     - process CPU
   * - all
     - all
     - electrons
     - 
     - 208.4
     - 
   * - all
     - all
     - holes
     - 
     - 25.0
     - 

The ``bash .ci/run`` of f4a984a (the model bench's population given its S-curve width again, and
records and documents, since ce0331f), on a clean clone with ``env -i`` and an empty HOME, ended
with all seven ``signoff run`` commands SIGNOFF PASS and 490 tests in 32 min 16 s of wall, with a
memory peak of 14.6 GB. The model bench of the S-curve record ran beside it on two workers for
its first 15 minutes. Every row of its values.csv files equals that of the run of ce0331f but
noise_hits, whose model population now takes the S-curve width of 152 e- at tt where the run of
ce0331f took 1 e-. The benches took 219.4 CPU-minutes in electron mode and 27.2 in hole mode
(``make cpu-table``).


The ``bash .ci/run`` of ce0331f, after hole mode's split of the Krummenacher pair (LO's load
as three quarter-tail stacks, the third added by POL, and hole mode's IB_DISC at 52 nA), on a
clean clone with ``env -i`` and an empty HOME, ended with all seven ``signoff run`` commands
SIGNOFF PASS and 490 tests in 31 min 22 s of wall, with a memory peak of 14.2 GB. The model bench
at five corners, the datasheet bench and two 100-sample offset runs of its own records ran beside
it for most of its first 25 minutes, so its wall and CPU times are not those of a quiet machine.
Electron mode's ENC, ToT, phase margins and power are those of the run of 87ccd2f within 0.2 %.
The rows that take mismatch samples moved in both modes, because the added devices change every
sample's draw, and hole mode's other rows moved with the split (doc/design_review.rst, Hole
mode's split; doc/results.rst).

The ``bash .ci/run`` of 87ccd2f (the model bench's offset and step budgets moved into
egrix/mismatch.py since 1c8e3de), on a clean clone with ``env -i`` and an empty HOME, ended with
all seven ``signoff run`` commands SIGNOFF PASS and 428 tests in 20 min 20 s of wall, with a
memory peak of 13.0 GB. Every figure of its 151 bench logs, every row of its values.csv files and
every check item equals that of the run of 3506c57 below, CPU times and the island bench's own
wall time aside.

The ``bash .ci/run`` of 1c8e3de (docs only since 3506c57), on a clean clone with ``env -i`` and
an empty HOME, ended with all seven ``signoff run`` commands SIGNOFF PASS and 425 tests in
21 min 10 s of wall, with a memory peak of 13.4 GB. Every figure of its 151 bench logs equals that
of the run of a7c56e8, CPU times and the island bench's own wall time aside.

The ``bash .ci/run`` of 3506c57, after the moves between folders, the one file of tester
settings, the removal of every circuit before the next and the behavioural view, ran on a clean
clone beside ../shared with ``env -i``, so with the operating system's own python3, CI=true and
an empty HOME. All seven ``signoff run`` commands ended SIGNOFF PASS, with 425 tests, in 23 min
37 s of wall on 8 cores and a memory peak of 13.8 GB (free's used memory every 10 s), within the
30 minutes aimed at. Two cosim runs of an older commit ran beside it for its first 8 minutes. Every ``name = number`` line of the 151
bench logs equals that of the run of a7c56e8 below, except the CPU times and the island bench's
own wall time, and so does every row of each configuration's values.csv. Every check item of
the seven reports reads the same but one: the planted fault of the search's end check is caught
with 79 failures of rtl_bench instead of 49, because the RTL bench now also runs both searches
against the behavioural view. The benches took 152.1 CPU-minutes in electron mode and 24.0 in
hole mode (``make cpu-table``):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Mode
     - Runs
     - CPU-min
     - Timed by
   * - bias
     - startup
     - electrons
     - 5
     - 1.6
     - process CPU
   * - disc
     - walk
     - electrons
     - 5
     - 7.8
     - process CPU
   * - egrix
     - channel
     - electrons
     - 5
     - 5.5
     - process CPU
   * - egrix
     - channel
     - holes
     - 5
     - 5.9
     - process CPU
   * - egrix
     - cosim
     - electrons
     - 1
     - 2.3
     - process CPU
   * - egrix
     - cosim
     - holes
     - 1
     - 2.5
     - process CPU
   * - egrix
     - damping
     - electrons
     - 5
     - 1.7
     - process CPU
   * - egrix
     - damping
     - holes
     - 5
     - 1.7
     - process CPU
   * - egrix
     - flow
     - electrons
     - 1
     - 2.9
     - wall
   * - egrix
     - leakage
     - electrons
     - 5
     - 2.1
     - process CPU
   * - egrix
     - leakage
     - holes
     - 5
     - 3.1
     - process CPU
   * - egrix
     - model
     - electrons
     - 5
     - 27.4
     - process CPU
   * - egrix
     - noise
     - electrons
     - 5
     - 1.7
     - wall
   * - egrix
     - noise
     - holes
     - 5
     - 2.5
     - wall
   * - egrix
     - power
     - electrons
     - 1
     - 0.2
     - wall
   * - egrix
     - power
     - holes
     - 1
     - 0.1
     - wall
   * - egrix
     - pulses
     - electrons
     - 1
     - 0.7
     - process CPU
   * - egrix
     - rtl
     - electrons
     - 1
     - 0.7
     - wall
   * - egrix
     - scurve
     - electrons
     - 1
     - 21.4
     - process CPU
   * - egrix
     - stability
     - electrons
     - 5
     - 0.6
     - wall
   * - egrix
     - stability
     - holes
     - 5
     - 0.6
     - wall
   * - egrix
     - tail
     - electrons
     - 5
     - 0.7
     - process CPU
   * - egrix
     - tot
     - electrons
     - 5
     - 3.2
     - process CPU
   * - egrix
     - tot
     - holes
     - 5
     - 3.6
     - process CPU
   * - egrix
     - trim_mc
     - electrons
     - 30
     - 22.4
     - process CPU
   * - egrix
     - walk
     - electrons
     - 5
     - 3.2
     - process CPU
   * - egrix
     - walk
     - holes
     - 5
     - 4.1
     - process CPU
   * - inject
     - inject
     - electrons
     - 5
     - 5.5
     - process CPU
   * - island
     - island
     - electrons
     - 5
     - 14.4
     - process CPU
   * - preamp
     - noise
     - electrons
     - 5
     - 25.6
     - wall
   * - trimdac
     - steps
     - electrons
     - 35
     - 0.5
     - process CPU
   * - all
     - all
     - electrons
     - 
     - 152.1
     - 
   * - all
     - all
     - holes
     - 
     - 24.0
     - 

The ``bash .ci/run`` of a7c56e8, on a clean clone beside ../shared with CI=true, an empty HOME
and the machine's environment, took 26 min 37 s of wall on 8 cores and ended with all seven
``signoff run`` commands SIGNOFF PASS and 350 tests. The electron-mode rows of doc/results.rst's first
table from leakage to the flow were read against this run's and are equal to their printed
digit. The other tables were not compared with it. Each bench timed by its process's CPU took 2.1 to
2.8 times less CPU than in the run of 55661b8 (2.4 times on average), 144.5 CPU-minutes in
electron mode and 21.6 in hole mode by ``make cpu-table`` on its run folders, against 328.6 and
51.6. No count of injections, samples or corners changed between the two, so the difference is
the machine's. This run is the reference for the moves between
folders that followed it. Three helpers' simulations ran beside it, and its memory was not
logged.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Mode
     - Runs
     - CPU-min
     - Timed by
   * - bias
     - startup
     - electrons
     - 5
     - 1.4
     - process CPU
   * - disc
     - walk
     - electrons
     - 5
     - 7.4
     - process CPU
   * - egrix
     - channel
     - electrons
     - 5
     - 5.1
     - process CPU
   * - egrix
     - channel
     - holes
     - 5
     - 4.3
     - process CPU
   * - egrix
     - cosim
     - electrons
     - 1
     - 2.3
     - process CPU
   * - egrix
     - cosim
     - holes
     - 1
     - 2.1
     - process CPU
   * - egrix
     - damping
     - electrons
     - 5
     - 1.4
     - process CPU
   * - egrix
     - damping
     - holes
     - 5
     - 1.6
     - process CPU
   * - egrix
     - flow
     - electrons
     - 1
     - 3.4
     - wall
   * - egrix
     - leakage
     - electrons
     - 5
     - 1.9
     - process CPU
   * - egrix
     - leakage
     - holes
     - 5
     - 2.7
     - process CPU
   * - egrix
     - model
     - electrons
     - 5
     - 24.8
     - process CPU
   * - egrix
     - noise
     - electrons
     - 5
     - 2.2
     - wall
   * - egrix
     - noise
     - holes
     - 5
     - 3.8
     - wall
   * - egrix
     - power
     - electrons
     - 1
     - 0.2
     - wall
   * - egrix
     - power
     - holes
     - 1
     - 0.3
     - wall
   * - egrix
     - pulses
     - electrons
     - 1
     - 0.6
     - process CPU
   * - egrix
     - rtl
     - electrons
     - 1
     - 0.8
     - wall
   * - egrix
     - scurve
     - electrons
     - 1
     - 18.7
     - process CPU
   * - egrix
     - stability
     - electrons
     - 5
     - 0.6
     - wall
   * - egrix
     - stability
     - holes
     - 5
     - 0.7
     - wall
   * - egrix
     - tail
     - electrons
     - 5
     - 0.6
     - process CPU
   * - egrix
     - tot
     - electrons
     - 5
     - 3.2
     - process CPU
   * - egrix
     - tot
     - holes
     - 5
     - 3.0
     - process CPU
   * - egrix
     - trim_mc
     - electrons
     - 30
     - 21.6
     - process CPU
   * - egrix
     - walk
     - electrons
     - 5
     - 3.2
     - process CPU
   * - egrix
     - walk
     - holes
     - 5
     - 3.0
     - process CPU
   * - inject
     - inject
     - electrons
     - 5
     - 5.1
     - process CPU
   * - island
     - island
     - electrons
     - 5
     - 13.0
     - process CPU
   * - preamp
     - noise
     - electrons
     - 5
     - 26.5
     - wall
   * - trimdac
     - steps
     - electrons
     - 35
     - 0.5
     - process CPU
   * - all
     - all
     - electrons
     - 
     - 144.5
     - 
   * - all
     - all
     - holes
     - 
     - 21.6
     - 


The ``bash .ci/run`` of 8ef2fdf (the records of the kept preamplifier made again on 2bc52bd; no
circuit, bench or row changed since 7b899c4) ran on a clean clone with ``env -i``, so with the
operating system's own python3, and an empty HOME. It ended with all seven ``signoff run`` commands
SIGNOFF PASS and 350 tests, and every row's, goal's and fault's text equal to the run of
7b899c4's. It took 58 min 22 s of wall on 8 cores, 28 minutes past the 30 minutes aimed at, for
the reasons given for the run of 55661b8 below, with a memory peak of 17.5 GB (free's used
memory every 10 s). It is the first run here of the Makefile that starts the island's benches
at the channel's priority, and nothing was reniced by hand. The 350 tests are five fewer than
7b899c4's because 7f38088 removed the code that those five covered.

The ``bash .ci/run`` of 7b899c4 (the same circuit as 55661b8's, after the operating point tried for
the margins was withdrawn, doc/design_review.rst) ended with all seven ``signoff run`` commands SIGNOFF
PASS and 355 tests, and every row's figure equal to the run of 55661b8's. It took 56 min 13 s of
wall on 8 cores with a memory peak of 16.0 GB. At 20 minutes the island's benches, which that
tree's Makefile ran at the lower priority, were reniced by hand to the channel's priority, as
the Makefile of e94483b now starts them, because at a tenth of a core each they ran past their
45-minute time-out in the run of 220d6e8.

The ``bash .ci/run`` of 55661b8 took 47 min 11 s of wall on 8 cores, with nothing else on the
machine, 17 minutes past the 30 minutes aimed at. Its memory peaked at 17.4 GB of the machine's
23 GB (free's used memory every 10 s). The whole run's user CPU was not taken; the benches'
own CPU adds up to 380 CPU-minutes in the table below, against 221 in the run of c23b229. The
rows new in this run (the damping bench with POL high, the tail bench and the pulses bench at tt
for the snapshot goals) add 7.6 CPU-minutes of it. The rest is the same benches taking longer on
this machine: the damping bench's electron runs, whose code did not change, took 3.5 against 2.2
CPU-minutes, the model bench 59.8 against 36.4, trim_mc 48.2 against 26.8 and the island bench
32.6 against 19.9, about 1.6 to 1.8 times as long for each run. No count of injections, samples
or corners was cut to get under the aim. The table is `python3 records/cpu_table.py
build/signoff` on that run's folders: a bench that drives ngspice through egrix/spice.py logs
each process's CPU, and a plain deck is timed from its command line to its last file, which for
the configurations run at a lower priority beside the channel's (the preamplifier's noise deck)
counts the time it waited.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Mode
     - Runs
     - CPU-min
     - Timed by
   * - bias
     - startup
     - electrons
     - 5
     - 3.1
     - process CPU
   * - disc
     - walk
     - electrons
     - 5
     - 18.2
     - process CPU
   * - egrix
     - channel
     - electrons
     - 5
     - 12.0
     - process CPU
   * - egrix
     - channel
     - holes
     - 5
     - 10.7
     - process CPU
   * - egrix
     - cosim
     - electrons
     - 1
     - 5.2
     - process CPU
   * - egrix
     - cosim
     - holes
     - 1
     - 5.3
     - process CPU
   * - egrix
     - damping
     - electrons
     - 5
     - 3.5
     - process CPU
   * - egrix
     - damping
     - holes
     - 5
     - 4.5
     - process CPU
   * - egrix
     - flow
     - electrons
     - 1
     - 6.1
     - wall
   * - egrix
     - leakage
     - electrons
     - 5
     - 4.3
     - process CPU
   * - egrix
     - leakage
     - holes
     - 5
     - 6.4
     - process CPU
   * - egrix
     - model
     - electrons
     - 5
     - 59.8
     - process CPU
   * - egrix
     - noise
     - electrons
     - 5
     - 5.1
     - wall
   * - egrix
     - noise
     - holes
     - 5
     - 7.8
     - wall
   * - egrix
     - power
     - electrons
     - 1
     - 0.5
     - wall
   * - egrix
     - power
     - holes
     - 1
     - 0.4
     - wall
   * - egrix
     - pulses
     - electrons
     - 1
     - 1.6
     - process CPU
   * - egrix
     - rtl
     - electrons
     - 1
     - 1.4
     - wall
   * - egrix
     - scurve
     - electrons
     - 1
     - 50.4
     - process CPU
   * - egrix
     - stability
     - electrons
     - 5
     - 1.2
     - wall
   * - egrix
     - stability
     - holes
     - 5
     - 1.4
     - wall
   * - egrix
     - tail
     - electrons
     - 5
     - 1.5
     - process CPU
   * - egrix
     - tot
     - electrons
     - 5
     - 7.8
     - process CPU
   * - egrix
     - tot
     - holes
     - 5
     - 7.6
     - process CPU
   * - egrix
     - trim_mc
     - electrons
     - 30
     - 48.2
     - process CPU
   * - egrix
     - walk
     - electrons
     - 5
     - 7.9
     - process CPU
   * - egrix
     - walk
     - holes
     - 5
     - 7.5
     - process CPU
   * - inject
     - inject
     - electrons
     - 5
     - 10.5
     - process CPU
   * - island
     - island
     - electrons
     - 5
     - 32.6
     - process CPU
   * - preamp
     - noise
     - electrons
     - 5
     - 46.8
     - wall
   * - trimdac
     - steps
     - electrons
     - 35
     - 0.9
     - process CPU
   * - all
     - all
     - electrons
     - 
     - 328.6
     - 
   * - all
     - all
     - holes
     - 
     - 51.6
     - 


The same table for the run of c23b229 (28 min 46 s of wall, 209 CPU-minutes) gave 190.4
CPU-minutes in electron mode and 30.1 in hole mode, with no damping bench in hole mode and no tail
or pulses bench.

``make holes`` holds what did not fit: the 30 trim_mc samples in hole mode (25.2 CPU-minutes) and
the island's five corners in hole mode (14.9 CPU-minutes), with the headroom bench (0.5), by the
same table on its run folders; in CI they would have taken the run past 30 minutes. The
earlier runs:

.. list-table::
   :header-rows: 1

   * - Commit
     - PATH's python3
     - Wall
     - User CPU
   * - 8ef2fdf (records made again since 7b899c4), env -i
     - the operating system's own (3.13), empty HOME
     - 58 min 22 s
     - not taken; every row's figure equal to the run of 7b899c4, memory peak 17.5 GB
   * - 7b899c4
     - the normal PATH's (3.11), a new empty HOME
     - 56 min 13 s
     - not taken; the island reniced by hand at 20 min, memory peak 16.0 GB
   * - 5440369 (docs only since 55661b8), env -i
     - the operating system's own (3.13), empty HOME
     - 48 min 14 s
     - not taken; every row's figure equal to the run of 55661b8
   * - 55661b8
     - the normal PATH's (3.11), a new empty HOME
     - 47 min 11 s
     - not taken (380 CPU-minutes of benches), memory peak 17.4 GB
   * - c23b229
     - the normal PATH's (3.11), a new empty HOME
     - 28 min 46 s
     - 209 CPU-minutes, memory peak 16.3 GB
   * - e683610, env -i
     - the operating system's own (3.13), empty HOME
     - 28 min 24 s
     - 204 CPU-minutes, memory peak 15.9 GB
   * - e683610 (review since c23b229: cosim's reporting, the datasheet generator, comments, docs)
     - the normal PATH's (3.11), a new empty HOME
     - 28 min 18 s
     - 199 CPU-minutes, memory peak 17.2 GB
   * - 083d2f9, stopped after the kernel killed an island process
     - the normal PATH's (3.11), a new empty HOME
     - stopped after about 22 min
     - not taken
   * - 17370e0, stopped after the kernel killed three model processes
     - the normal PATH's (3.11), a new empty HOME
     - stopped after about 22 min
     - not taken
   * - de09793 (tests, docs and the rate bench's interval since 54fb819), env -i
     - the operating system's own (3.13), empty HOME
     - 20 min 35 s
     - 150 CPU-minutes
   * - de09793
     - the normal PATH's (3.11), a new empty HOME
     - 23 min 5 s
     - 167 CPU-minutes
   * - c98cdd1, env -i
     - the operating system's own (3.13), empty HOME
     - 19 min 36 s
     - 139 CPU-minutes
   * - d4e4bee (docs only since 3868b99), env -i
     - the operating system's own (3.13), empty HOME
     - 22 min 28 s
     - 157 CPU-minutes
   * - 3868b99
     - the normal PATH's (3.11), a new empty HOME
     - 22 min 42 s
     - 160 CPU-minutes
   * - 9de85ad
     - the operating system's own (3.13), empty HOME
     - 20 min 46 s
     - 150 CPU-minutes
   * - 9de85ad
     - the normal PATH's (3.11), a new temporary HOME
     - 19 min 33 s
     - 136 CPU-minutes
   * - 7f950d6
     - the operating system's own (3.13)
     - 18 min 2 s
     - 122 CPU-minutes
   * - b1e2db8, the landing run
     - not known
     - 31 min 55 s
     - not known
   * - c459e8e, with other runs on the machine
     - the operating system's own (3.13)
     - 47 min 0 s
     - 281 CPU-minutes
   * - e2faf29
     - the operating system's own (3.13)
     - 27 min 53 s
     - 176 CPU-minutes
   * - c5efeb0
     - the normal PATH's (3.11)
     - 30 min 51 s
     - 188 CPU-minutes
   * - 9c555b1, the configurations beside the channel's at a lower priority
     - the normal PATH's (3.11)
     - 29 min 5 s
     - 202 CPU-minutes


