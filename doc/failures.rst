Design failures
===============

Each failure met while the channel was built is kept here with its cause, its fix and the
bench or test that now covers it. The figures come from ``signoff sim`` runs of the named
benches, on the schematic unless an entry says extracted.

Bias lines stuck after a supply ramp
------------------------------------

The first bias block filtered each line with a series MOS resistor and a MOS capacitor. The
PMOS resistor on PB_LOAD had its gate on VSS and its body on VDD, so with its source near 0.8 V
it sat in weak inversion at gigaohms. The line's capacitor to VDD pulled PB_LOAD up with the
supply ramp, and 0.5 ms later it was still 165 mV high. The load current was too small, OUT
sat 70 mV below its baseline, and the channel bench missed five of seven hits at tt, while
every bench that starts from an operating point passed.

The series resistors were removed. Each bench current now enters its diode directly, the
diode's gate is the bias line, and the line's capacitor filters the diode's noise with the
diode's own gm. The channel bench at tt then gave no error. The channel bench, which starts
from a supply ramp at every corner, covers it.

ENC over the limit at ss_hot
----------------------------

The preamplifier alone gave 175 e- at ss_hot, but the assembled channel gave 182.6 e-, against
180 e-. The discriminator's input pair and the wire estimate moved the loop, and the output's
noise bandwidth was wider than the signal needed. A smaller input pair made it worse (185 e-). A
10 fF MIM on OUT brought it to 175 e-, and the stability bench then gave 63.8 deg of CSA
phase margin at ff_hot. The noise and stability benches at every corner cover it.

Trim search walked down on a held-high pixel
--------------------------------------------

In the mismatch run a pixel whose threshold at code 0 was already near its baseline ended the
search at code -15. At each lower code HIT stayed high, the capture flop saw no rising edge, and
the logic dropped every bit. The logic now also counts HIT's level at the start of the window,
and the Icarus testbench has held-high cases that fail on the old logic.

Search decisions disagreed with the settled thresholds
------------------------------------------------------

In the mismatch run the trimmed thresholds spread from 910 to 1097 e-, outside the one-LSB window
below the search charge. One sample fired at code +4 during the search with HIT reaching 0.91 V,
while the same pixel held at code +4 had a threshold 60 e- above the search charge. The comparator
had not settled 2 us after the code change: with 5, 10 and 20 us the same injection gave a HIT peak
of 0.79, 0.71 and 0.69 V. The search now waits 10 us after each code change. The trim_mc
bench's dispersion rows cover it.

Untrimmed spread too wide for the DAC
-------------------------------------

The first mismatch run gave 478 e- rms before trim, so codes reached 15 and one sample could not
be trimmed. A regression of each sample's threshold on its OUT baseline and its comparator trip
point left 27 e- unexplained, so those two were the whole story. The Krummenacher tail and its
half-current load were single 0.5 um wide devices whose 6 % ratio error moved the pair's balance
by 4 mV, and the comparator's pair (4/0.5) and loads (0.42/3) gave 4.4 mV. Longer and wider
mirrors and a longer pair and loads brought the spread to 370 e-. Enlarging the Krummenacher pair
as well cost too much phase margin and was dropped. The trim_mc bench's untrimmed and
trim_range rows cover it.

Bias line capacitors wired off
------------------------------

The MOS capacitors of NB_KRUM, NB_DISC and NB_TRIM had their gates on VSS and the line on a
drain, so each line carried a junction of a few aF. Every capacitor now has its gate on its line
(0.8 to 1.0 pF at tt from a small-signal run of each device at its line's voltage). With that
alone ToT for 6000 e- at ss_hot fell from 194 to 190 ns. The tot and noise benches cover it.

A noise analysis at a failed operating point
--------------------------------------------

Once HIT was loaded by the kit's flop netlists, the noise bench gave 3.6 e- at ff_cold. The
noise analysis solves its own operating point, its gmin and source stepping failed, and it went
on silently from the last iterate, where the preamplifier had almost no gain. The transient that
measures the gain converged, so nothing else looked wrong. A 1 Tohm shunt on every node
(``rshunt``) lets the operating point converge at every corner, and the noise bench now prints
no ENC unless the noise analysis's gain at 1 MHz agrees with that of an ac run within 1 %. With
the shunt removed the check gave a gain error of 0.999 at ff_cold and withheld the ENC.

Phase margin lost to a smaller Cf
---------------------------------

A smaller Cf shortens ToT and lowers the ENC, but the Krummenacher pair's current into IN then
weighs more against Cf's at the loop's crossover, and its lag grows. At ff_hot Cf of 1.55 um gave
60.5 deg and 1.4 um gave 48 deg. A larger pair or a larger Cshape added load on OUT and lost
margin too. Cf stays at 1.65 um (68 deg at ff_hot on the schematic, 69.4 deg with the drawn
block), with IB_KRUM lowered to 20 nA, which weakens the pair's path. The stability bench at
every corner covers it.

A push-pull discriminator with too wide an offset
-------------------------------------------------

A two-stage discriminator was built to replace the first cut's class-A stage: an NMOS pair of
2/2 with a PMOS mirror load, a first-stage node held near its trip point by clamp devices driven
from a diode reference, a push-pull second stage whose pull-up and pull-down are both driven
from the first stage, and an inverter chain to HIT. In the channel with the extracted
preamplifier (25 load units, IB_KRUM 22 nA) it gave 163 ns of ToT and 25 ns of walk at ss_hot,
121 ns of ToT at ff_cold, no error in the channel bench at ss_cold and ff_hot, and 8.0 uW at tt.
Its 30-sample trim_mc run gave an untrimmed spread of 481 e- rms, and one pixel sat at -387 e-,
so its search ended at +15 with out_of_range set, and the trimmed spread was 81 e- rms against
the limit of 40 e-. The first stage's smaller pair and shorter loads, and the second stage's trip
point over a first stage whose gain the clamp limits, carry the offset. That stage was set aside.

Push-pull discriminators that were too slow or too wide
-------------------------------------------------------

Four more second stages were built on the same first stage and simulated with ``signoff sim``
on the schematic, the discriminator bench (benches/disc.sp) and the offset bench
(benches/offset.py, 30 samples at tt) beside the channel's tot, walk and power benches:

- A current comparator after Traff: an inverter from TRIM_A to DEC, current-limited by a bias
  unit, with an NMOS and a PMOS follower from DEC back onto TRIM_A. TRIM_A stayed within about
  100 mV during a 6000 e- hit, but DEC had to slew across Vgs_n + Vsg_p, about 1.1 V, on the
  limit current of 50 nA, and at 1.62 V the PMOS follower's Vsg left a dead zone of its own. The
  bench gave 46 ns of rising delay at 30 mV and 86 ns of trailing delay at tt; a limit boosted
  during the hit brought them to 22 and 56 ns, and each inverter still idled at its limit.
- A class-AB clamp: TRIM_A held between a diode and a follower that both carry a reference
  current at balance, with XNO and XPO copying the two clamp currents onto DEC. TRIM_A then is a
  low-impedance node (1.7 mV per mV of input in a DC sweep), so DEC is driven by the first
  stage's imbalance times the mirror ratio, the linear push-pull that R28 rules out: VTH had to
  sit only 3 mV above the baseline to fire at 1000 e-, and ToT was 181 ns and walk 51 ns at
  ss_hot.
- The stage that was taken, a high-impedance TRIM_A driving XNO against a limited pull-up, with
  a diode clamp at idle and a follower clamp during a hit whose current XPO adds to the pull-up.
  Its speed follows the pull-up: at 75 nA the rising delay at 30 mV was 52 ns and walk 52 ns at
  ss_hot; at 236 nA walk was 34 ns but the idle current was the first cut's; at 65 nA ToT is
  165 ns and walk 47 ns at ss_hot on the schematic, with 65 nA of pull-up and 36 nA of bias at
  idle.
- Larger devices on TRIM_A (XNO, XFC and their references 1/1) and mirror loads of 1/8 cut the
  static discriminator offset from 4.3 to 3.3 mV rms, but gave 200 ns of ToT at ss_hot; loads of
  1/8 alone gave 3.1 mV and 191 ns. TRIM_A's capacitance and the mirror's pole set the trailing
  edge, so the devices on TRIM_A stay minimal and only the bias devices off it were enlarged.

With that stage in the channel the 30-sample trim_mc run at tt (extracted preamplifier) gave
461 e- rms untrimmed, against 402 e- with the first cut's stage: the offset bench puts 4.7 mV rms
in the OUT baseline and 3.5 mV in the discriminator, whose second stage and loads add to the
pair. At the LSB that IB_TRIM of 8.5 nA gave (100 e- at tt) one sample needed code -14,
beyond the trim_range limit of 12. IB_TRIM is now 10 nA: the dac bench gives 119 e- a code and
1707 e- on the smaller side at tt, and the same run gives codes up to 12, a trimmed spread of
33.0 e- rms and a mean of 1016 e-. The trim_mc run covers it.

Headroom of the booster's load at ss_cold
-----------------------------------------

The headroom deck (``make headroom``) gives every signal-path device at least 62 mV above
Vdsat at ss_cold and ff_hot with the DAC at -15, 0 and +15, except the booster's load
XMbooster_load at ss_cold: 0.6 mV. BO sits one cascode Vgs above the input device's drain,
about 1.2 V, and the load is a 0.5/20 unit of the PB_LOAD line, whose Vdsat at 125 nA is about
0.4 V. A wider cascode or booster lowers BO by tens of millivolts, and the preamplifier was
redrawn for it (see below).

Margins on the schematic not reached
------------------------------------

Four states of the channel were recorded with ``signoff sim`` at ss_hot and ff_hot, the last
two with the drawn block extracted as well:

- 27 load units, Cf 1.65 um, IB_KRUM 20 nA: ENC 153.9 e- extracted at ss_hot and 70.4 deg at
  ff_hot, but 217 ns of ToT at ss_hot with the first cut's discriminator and 9.1 uW at tt.
- The same with the first push-pull discriminator above, 25 load units and IB_KRUM 22 nA: ENC
  159 e-, 65.7 deg, ToT 163 ns and 8.0 uW, met every target but the mismatch run.
- 25 load units and IB_KRUM 24 nA with the first cut's discriminator: ENC 160.6 e- at ss_hot,
  63.9 deg at ff_hot, ToT 192 ns at ss_hot and 8.7 uW at tt, extracted.
- The same preamplifier with the push-pull discriminator that was taken, the channel as it
  stands: on the schematic ENC 162.7 e- at ss_hot, 63.2 deg at ff_hot, ToT 165 ns at ss_hot;
  extracted ENC 161.7 e-, 64.1 deg, ToT 179 ns, walk 57 ns at ss_cold, 8.26 uW at tt with the
  DAC at full code, and 33.0 e- rms after trim.

So the targets of ToT at most 170 ns and walk at most 60 ns are met on the schematic, and ENC at
most 160 e-, 65 deg of CSA phase margin, 8.0 uW at tt and 30 e- rms after trim are missed, by
2.7 e-, 1.8 deg, 0.26 uW and 3.0 e-, while every limit of the specification holds. The DAC's
range covers 3.7 sigma of the untrimmed spread at tt (1707 e- on the smaller side against
461 e- rms), short of four. The preamplifier's ENC and phase margin trade against each other
through Cf and the Krummenacher current (see above), and the trimmed spread against the range
through the LSB, so none of them moves without another; the untrimmed spread, 4.7 mV rms of it
in the OUT baseline from the Krummenacher pair, is the lever that is left.

Model population short of the in-range goal
-------------------------------------------

The model bench's population of 10,000 pixels, drawn with its own spreads and trimmed by the
search in Verilator, ends 99.80 % in range at tt and 99.63 % at ff_cold, against the 99.99 %
aimed at; every other corner gives 100 %. The model's offset spread (510 e- rms at tt, against
461 e- from trim_mc on transistors) comes from the kit's own Vth mismatch expression, whose
geometry factor for narrow NMOS is up to 2.2, and its LSB (98 e- at tt, against 119 e- from the
dac bench) converts volts to electrons at the pulse's peak, so the model's DAC covers 2.9 sigma
where the transistors' covers 3.7. The 100,000-pixel run of ``make population`` with the tt
spreads gives 99.70 % in range and 36.0 e- rms after trim (doc/records/population.rst). The model bench
at every corner covers it.

With the conversion of R37, the narrower spread and every block drawn, the model bench's 10,000
pixels end 100 % in range at every corner, and ``make population`` on the tree of the README's
records trims 100,000 pixels to 99.9990 % in range (one pixel at +15) and 42.8 e- rms, 35.7 e-
of it noise-free (doc/records/population.rst). The goal is met.

A clock tree on HIT
-------------------

The stock flow builds a tree on every clock of the SDC, so its first run put two clkbuf_16
inputs (15 fF) on hit and hung the level synchroniser's D pin off a clock buffer. The flow's
CTS_ARGS now name clk alone, so HIT drives the capture flop's clock pin and the synchroniser's
D pin directly (8.3 fF routed, see signoff/pending). The flow bench covers it.

Model edge delays from synthetic pulses
---------------------------------------

The model first took its discriminator delays from the discriminator bench's pulses, an
exponential rise and a 0.4 mV/ns ramp through the preamplifier's output impedance. The trailing
delay came out about 15 ns longer than in the channel (58 against 43 ns at tt) and the model's
ToT was 16 % off. The crossing slope at 6000 e- is about 1.1 mV/ns, and the extracted pulse
undershoots its baseline, so neither the ramp nor the tanh law of the return current fits it.
The model bench now replays the preamplifier's own pulses into the same circuit and takes the
return current from the charge against the time OUT spends above the trip level. The model_tot
row at every corner covers it.

Two signs for the DAC's weights
-------------------------------

The model took the DAC's weights as magnitudes, one (2, 4) record a corner, and the population
code as signed weights, one record a pixel, so seven population tests failed when the two were
put together. Both now take magnitudes with an optional pixel axis in egrix/model.py, and only
the harness's input file carries the sign of the negative row. The same merge found the
population file written with numpy's repr of a number, which the harness refused. The
population tests and the model bench cover both.

The DAC bench's search window
-----------------------------

With one code at 119 e- or more, a 1000 e- pulse at code +15 fires only with VTH below the OUT
baseline, outside the window that the threshold search used, so the dac bench failed at ss_hot.
The DAC's benches now search VTH from 60 mV below to 150 mV above VREF_KRUM (DAC_SPAN in
egrix/bench.py). The dac, datasheet and headroom benches cover it.

The DAC's set bits on TRIM_A
----------------------------

At negative codes the sign switch joined SUM and every set bit's node to TRIM_A, about 0.75 fF
a unit, so a pixel trimmed to -15 had 212.2 ns of ToT for 6000 e- at ss_hot against 174.6 ns at
code 0 (the tot bench with VTH tuned again at each code, extracted preamplifier, the rest
schematic). A cascode XC now sits between SUM and the steering switches, its gate on VTH, so
TRIM_A and TRIM_B each see only the small node STEER at every code. The same bench then gave
182.2, 174.7 and 170.9 ns at codes -15, 0 and +15 at ss_hot. tot and walk now report the worst
of codes -15, 0 and +15, and the trim DAC's steps bench covers the cascode's headroom.

A measurement floor in the offset budget
----------------------------------------

The model bench's first per-device budget gave eight minimum-size switches and inverters of the
DAC and the discriminator's output 131 e- each, more than half of the 510 e- total. Each device
was shifted by 1 mV and the trip point read from a DC sweep with a 30 uV step, so every device
showed about 45 uV of shift from the sweep's grain alone, and the kit gives a 0.42/0.15 device
55 mV of Vth sigma. Each device is now shifted by its own sigma, which puts the grain far below
any part that matters. The same bench converted trip shifts into electrons with the pulse's
peak gain (19.1 uV/e at tt), while a threshold moves with VTH along the threshold's own slope
(15.5 uV/e). Both the DAC's weights and the offset now use that slope, taken from the same
threshold search as the dac bench. At tt the model then gives 400 e- of offset spread and a
114.8 e- LSB against the search's 116.7 e-.

A larger Krummenacher pair or discriminator pair
------------------------------------------------

The budget puts two thirds of the offset spread in the Krummenacher pair (its four 0.5/2 fingers
each carry the kit's narrow-device sigma of 5.3 mV), 17 % in the discriminator's pair and 8 % in
its mirror loads. Each attempt to enlarge a pair was run on the schematic (stability at ff_hot,
noise and tot at ss_hot):

- Both Krummenacher devices 2/4: CSA phase margin 15 deg. M2's gate is on FB, and its larger
  gate capacitance feeds OUT into the tail, which M1 passes into IN as a lagging second path
  beside Cf.
- M1 alone 2/4 (the same W/L as M2, so no systematic offset): 76.5 deg at ff_hot, but the pulse
  rang at ss_hot (two HIT pulses for 6000 e-) and the ENC rose to 202 e-, because the tail node
  got slower.
- M1 4/2 and M2 2/1: 16 deg.
- Both 2/1, the same gate area as now: 62.1 deg and 164.1 e-, for a pair sigma 0.93 times that
  of one 1/2 device.
- The discriminator's pair 4/2 instead of 4/1: 55.0 deg, below the 60 deg limit, and 56.1 deg
  with Cshape cut from 10 to 7.5 fF to make room for its gate.

So the pair keeps its sizes, and the Krummenacher devices are drawn as one 1/2 finger each
(3.0 mV of sigma against 3.7 mV for two 0.5 um fingers), which changes no node's capacitance.

The booster's load at ss_cold, mended
-------------------------------------

BO sits a cascode Vgs above the input device's drain, which the booster's Vgs sets, so the
booster's 0.5/20 load had 0.6 mV above Vdsat at ss_cold. Six pairs of sizes were run on the
schematic (headroom at ss_cold, stability at ff_hot and ff_cold):

- Booster 16/0.5: 31.6 mV, CSA 62.5 deg.
- Booster 16/0.3: 26.3 mV.
- Booster 24/0.5: 49.2 mV, booster loop 49.6 deg at ff_hot.
- Booster 16/0.5 and cascode 8/0.3: 67.8 mV, but CSA 59.3 deg, because the cascode's drain is
  OUT.
- Booster 16/0.5 and cascode 6/0.3: 54.3 mV, CSA 60.8 deg.
- Booster 20/0.5 and cascode 5/0.3: 54.4 mV, CSA 61.3 deg, booster loop 49.3 deg at ff_cold.

The last is taken. ``make headroom`` covers it.

Drawing the trim DAC
--------------------

The first dummies of the unit array had their gates on the NB_TRIM strap and their source and
drain on VSS, so netgen merged them into one more NMOS and LVS counted 13 devices against 12.
Each dummy now has every terminal on NB_TRIM and is dropped as shorted. The first DRC runs also
found a poly spacing between a switch's strap pad and the next gate's end cap, an 80 nm nsdm gap
between the two switch islands, contact clashes where a vertical tap crossed the row taps and a
psdm gap at the edge tap; each was mended in the script. The cascode commit had moved the
switches' source from SUM to STEER without updating the steering fault's patch, which then no
longer applied; the patch now changes the schematic and the script together. The trimdac
configuration's drc, lvs and faults checks cover these.

Drawing the discriminator
-------------------------

DEC first ran across the mirror with 2.4 fF of wiring, and walk at tt rose from 46.7 ns on the
schematic to 63.7 ns. The pull-ups and the output inverters now sit in an n-well pocket right
over the clamp row (DEC 1.41 fF, 54.3 ns). TRIM_A first coupled 1.75 fF to nodes that move with
the signal (DEC, OUT, PD), and ToT at ss_hot was 185.9 ns. The pair's middle strip is now
contacted only on its upper part, the XNO and XNC gate contact sits beside the riser, the
mirror's gate bar is at the top, VTH's gates are joined on met3 and the riser is narrower
(1.36 fF, 184.4 ns with the earlier preamplifier). OUT on met2 beside the tail bar put 1.45 fF on
TAIL, so OUT now drops on met3. A tap whose length was no multiple of 10 nm put its cuts off the
5 nm grid (85 contact errors), so the tap's end is snapped. The disc configuration's walk row and
the channel's tot and walk rows cover these.

Redrawing the preamplifier
--------------------------

The preamplifier's ENC bench had a node set for the old booster (BO 1.2 V, LO 0.8 V). With the
new booster ff_hot fell back to a transient start, the noise analysis's gain was 97.7 % off the ac
run's and no ENC was printed, so the node set was removed and every corner converges. The
single-finger Krummenacher pair raised the ENC at ss_hot from 161.7 to 167.0 e-, because the kit's
1/2 device has more channel noise than two 0.5/2 fingers (XM1 alone 1.20 mV rms at OUT against
1.05 mV), and the 20 um pad took it to 172.4 e- (12 um gave 170.6 e-). It stays, because the pair
sets two thirds of the offset spread, and the limit of 180 e- holds. The booster's 5 um fingers
put its gate contact 0.07 um from the input drain's via, so the two are joined on met1. The enc
rows of both configurations cover these.

The LSB set again
-----------------

With the discriminator drawn, the threshold's slope fell from 15.5 to 14.1 uV/e at tt, so the
same DAC current moves the threshold by more electrons: the dac bench gives 122.9 e- a code at
tt at IB_TRIM = 9.5 nA, against 111.3 e- with the discriminator's schematic. The target was an
LSB of at most 104 e- with the DAC's range, the smaller side, at least four times the untrimmed
sigma at every corner. Three currents were run (trim_mc at tt over 30 samples, the model bench
for the range and the sigma at each corner):

- 10 nA, discriminator schematic: 117 e- at tt, 34.9 e- rms after trim, 7 codes at most.
- 9.5 nA, every block drawn: 122.9 e- at tt, 35.0 e- rms after trim, 7 codes at most; the range
  is 4.4 sigma at ff_cold and ss_cold, the smallest.
- 8.7 nA, every block drawn: 112.2 e- at tt (the model bench's search), 37.7 e- rms after trim,
  7 codes at most; the range is 4.00 sigma at ff_cold (1366 e- against 342 e-) and at ss_cold
  (1928 e- against 482 e-).

The range falls with the LSB at ff_cold and ss_cold faster than the spread does, so 104 e- at tt
(about 8.0 nA) would leave 3.7 sigma there, and the smaller LSB did not lower the trimmed spread
of 30 samples, whose own scatter is about 13 %. IB_TRIM stays 9.5 nA, and the tester's LSB is
123 e-. The LSB and the trimmed spread targets stay in signoff/pending with these figures.

Benches too slow for CI
-----------------------

With all three blocks extracted, a clean clone's ``.ci/run`` took 29 min 59 s and then, with the
configurations run side by side, 30 min 12 s, against 30 minutes on 8 cores. The threshold
searches were most of it: a fire-or-not run of 400 ns at the 2 ns step took 0.8 s of CPU, and
trim_mc tuned the nominal pixel at twice the target in every sample. Fire decisions now run at
a 5 ns step (thresholds within 1 e- of the 2 ns step's at tt, ss_hot and ff_hot, codes 0 and -15),
a channel is calibrated once for each charge, a threshold after a tune is looked for first within
40 e- of the target, code +15 is tuned first near the mirror of code -15, and trim_mc tunes the
nominal pixel at twice the target only for a pixel that fires below 20 e-. The tot bench at tt
went from 90 to 70 short runs. The CI time in the README covers it.

Walk at ss_cold and the discriminator's current
-----------------------------------------------

Walk is worst at ss_cold at code -15, where the 1200 e- pulse gives the first stage the least
overdrive: 69.5 ns against the 65 ns aimed at (CI run of the README). The drawn discriminator
first had 2.4 fF on DEC (63.7 ns at tt, see above); with DEC in its pocket the channel gives
55.1 ns at tt and 69.5 ns at ss_cold. A third run raised IB_DISC from 50 to 55 nA (``signoff
sim`` of walk at ss_cold, power at tt and dac at ff_cold, all three blocks extracted): walk
65.2 ns at ss_cold and 8.34 uW at tt, but the larger first-stage gm cut the LSB at ff_cold from
100.8 to 89.2 e- and the range there to 1326 e-, 3.9 sigma of the model's 342 e-, so IB_TRIM
would have to rise to about 9.9 nA with it, and walk would still be 0.2 ns over. IB_DISC stays
50 nA; the walk target stays in signoff/pending with 69.5 ns.

Targets of the drawn channel
----------------------------

The design targets of the drawn channel, with their best figures, each from the CI run that the
README names unless it says otherwise:

- Met: untrimmed spread 343 e- rms over 30 samples (346 e- at most), codes used 7 (10 at most),
  the DAC's range at least 4.4 sigma at every corner, ToT 177.5 ns at ss_hot at the worst code
  (185 ns), CSA phase margin 65.8 deg at ff_hot (62 deg), power 8.20 uW at tt (8.5 uW), the
  model population 100 % in range at every corner (10,000 pixels; doc/records/population.rst for
  100,000 at tt).
- Missed, with three recorded attempts each: the LSB, 122.9 e- at tt (104 e-), and the trimmed
  spread, 34.7 e- rms (33 e-), both in "The LSB set again"; walk, 69.5 ns at ss_cold (65 ns),
  above.
- Missed: ENC 172.4 e- at ss_hot with the 20 um pad (168 e-). The recorded states are the
  two-finger Krummenacher pair without a pad (161.7 e-), the single-finger pair that the offset
  budget needs (167.0 e-), and that pair with a 12 um pad (170.6 e-) and with the 20 um pad
  (172.4 e-); the limit of 180 e- holds.
- The model population's trimmed spread is 42.9 e- rms at tt with 64 injections a decision,
  where the transistor run's noise-free search gives 34.7 e-: the search's own noise adds to the
  LSB's floor. It is a figure of the production procedure, not a row; more injections a decision
  narrow it.

Overload kick on the shared load line
-------------------------------------

In the first island every pixel's 25 load units and booster load took their gates from one
shared PB_LOAD. A 50000 e- overload drives OUT to about 1.5 V, the units leave saturation and
their gates draw charge from the line, and the step reached every neighbour's loads. The island
bench on the schematic island (the preamplifier, discriminator and DAC extracted, ``signoff
sim`` of benches/island.py) found the neighbours' OUT moving by the equivalent of 650 e- at tt
and 730 e- at ss_cold, against a quarter of the 1000 e- threshold, with no extra hit yet.

Each preamplifier now has its own PMOS load diode, drawn in the load sheet between the units,
and its own 1 pF line capacitor, fed by an NMOS sink that copies the shared NMOS line NB_LOAD.
The bench current now enters an NMOS diode in the bias block. On the same schematic island the
disturbance fell to 40.0 e- at tt and 50.7 e- at ss_cold, and NB_LOAD moved 0.07 mV. What is left
comes from IB_DISC (1.0 mV) and IB_KRUM (0.6 mV), which no pixel's swinging drain loads. The
island row prints the disturbance on the extracted island at every corner.

ENC raised by the local load bias
---------------------------------

With the local diode, ENC at ss_hot rose from 172.4 to 172.9 e- on the drawn preamplifier alone
and to 172.8 e- in the channel. The sink's drain sits one PMOS Vsg below VDD (0.33 V at ss_hot,
0.28 V at ss_cold) while its reference in egrix_bias has its drain at its own Vgs of 0.70 V, so
the sink carries 1.2 % less than the bench's 125 nA at ss_hot and 1.8 % less at ss_cold. The
input device's gm falls by the same 1.2 %, and the pulse peaks 0.17 % lower and 0.3 ns later.
The new devices' own noise adds about 0.06 e-. Units of 1, 2 and 4 um at L = 20 um are all 1.1 to
1.3 % short at ss_hot. A sink 2 % wider than its reference restores the current, but the two
would no longer be one matched unit, so the matched unit was kept and the 0.4 e- accepted (the
limit is 180 e-). A third try stacked two units in series in both the sink and its reference,
as the Krummenacher tail is, to make the pair longer: on the schematic it took ENC at ss_hot
only from 165.01 to 164.94 e- and at ss_cold from 146.15 to 146.03 e- (``signoff sim`` of the
noise bench with ``--schematic`` on copies of 7f950d6), for twice the area, so it was not
drawn. The noise bench at ss_hot covers it.

Implant slots in the injection switch and the bias block
---------------------------------------------------------

The first DRC of the injection switch failed nsdm.1 and psdm.1 (0.38 um) in the kit's KLayout
deck: each MOS drawn with its own implant left 0.02 um slots between the NAND and the inverter
and 0.25 um slots between the stacked switches. The bias block failed psdm.1 the same way
between the two PMOS units of each half-current row, which stand 0.27 um apart so that each
keeps its own diffusion like its copies. One implant box over each row fixed both.

Charge offset in the injection bench
------------------------------------

The first run of the injection bench gave every INJ edge, with INJ_EN high or low, about 0.75 e-
more than expected. The run's rshunt of 1e12 ohm draws 0.6 pA from the held node over each
200 ns window. The bench now subtracts the steady current measured just before each edge. The
charge from the integrated current also depends on the maximum step (5.4 e- of error at 50 ps,
0.10 e- at 10 ps at tt), so the bench runs at 10 ps.

Straps of the first island
--------------------------

The first island script failed KLayout's DRC and LVS in ways that each block alone could not
show:

- Via pads of 0.32 um on met1 and 0.5 um on met3 and met4 sat 0.11 to 0.25 um from the DAC's
  tap row and from the neighbouring taps, where the 0.23 um and 0.4 um wires alone had room.
  The taps now keep 0.8 um between centres, and the supply lines lie 0.35 um clear of the
  pads on the neighbouring signal lines.
- A via2 placed on the injection switch's VCAL pins overlapped the block's own via2 and made
  one via 0.35 um long (via2.1a). The taps now start from the block's met3.
- LVS found TRIM2 shorted to TRIM3, where one pin's riser crossed the other's exit, and
  VREF_KRUM to IB_KRUM, where both risers shared one column on met2 and met3.
- The first route of OUT ran on met4 along the bump pad's edge and added 0.53 fF between IN and
  OUT, 8 % of Cf. OUT now turns round the far side of the Krummenacher pair, and the island adds
  0.14 fF (IN to OUT 0.76 fF against the preamplifier's own 0.62 fF).
- HIT first rose straight over the DAC's unit array and coupled 0.94 fF into NB_TRIM, a line that
  every pixel's DAC shares. It now rises beside the DAC and couples 0.01 fF into NB_TRIM.

Each was found by ``signoff run signoff/island.toml --only drc,lvs,pex``, which now passes.

Model bench sensitivities against another sweep
-----------------------------------------------

The model bench compared each device's shifted trip point with a nominal one taken on a wider
and coarser DC sweep. The discriminator's trip in a DC sweep depends on the sweep's window and
step by about 40 uV at tt, so every device of the discriminator's deck carried a common part:
about 3 e- of offset each (some 1 e- of the 394 e- budget), 0.69 % of step change each when
the full-scale step was first measured, which summed to a false 5.8 % of pixel-wide step
spread, and a DAC unit mismatch of 4.7 % where ngspice alone gives 3.7 % (code 1's trip moves
40 uV of its 1.56 mV for a 1 mV shift of the bit-0 unit, whose sigma is 1.44 mV). Every
shifted trip is now compared with a nominal trip on the same sweep, and the bias devices that
the discriminator's deck does not reach are left out of that loop. The model bench prints the
budgets at every corner.

Stacked bias diodes carry a different current
---------------------------------------------

The NB_DISC and NB_TRIM diodes were each one unit, and their Vth spread scaled every DAC step
of a pixel alike: 6.4 % and 3.5 % of step a sigma at tt, 88 % of the step's pixel-wide variance
(model bench). Each became a series-parallel array of its copies' unit (four strings of four
tail units, two strings of two DAC units), which keeps the unit's W/L and cut the pixel-wide
spread to 3.6 %. In the kit's models the stacked arrays sit a few mV below one unit at the
same current, so each copy carried less: 3.9 % in the discriminator's tail and 7.8 % in a DAC
unit at tt. With IB_DISC unchanged, walk at ss_cold rose from 69.9 to 71.1 ns. IB_DISC is now
52 nA, which gives 69.2 ns at ss_cold, ToT 178.1 ns at ss_hot and 8.36 uW at tt (``signoff
sim`` of walk, tot and power on a copy of the tree). The DAC's lower current is taken up by the
chip's IB_TRIM rule, which asks for at most 9.31 nA at any corner.

Trim search decisions before the DAC settles
--------------------------------------------

Over 100 trim_mc samples at tt at 9.5 nA (``make dispersion`` on the tree of f02fc51) the
trimmed spread was 40.0 e- rms, and four pixels ended more than one LSB below the search
charge. Two of them sat only 58 and 105 e- above the baseline at code 0 and ended at +7 where
+8 fires statically. A code change sets or clears DAC units at once, and the first stage
recovers from that kick for tens of microseconds: emulated on the nominal pixel with VTH moved
for the same offset, the threshold at +8 after a change from code 0 was 27 e- above its final
value 10 us later at ss_cold, 5 e- after 20 us and settled after 40 us, and at tt the search
kept +8 only with 20 us. The production search now waits 40 us after each code change (0.2 ms
more a pixel) and the transistor runs at tt wait 20 us. The other two pixels ended at -3 with
a large step between -2 and -3, which is the step's own spread.

Time reversal in the island's cosimulation
------------------------------------------

``make island-trim`` ran the island's search on the extracted island at tt twice, once with
2 us and once with 20 us after each injection. Both times the search ran to its end, all four
codes agreed with the threshold sweeps and the bench counted no error, but Icarus's shim in
ngspice's d_cosim printed "Error: time reversal" as pixel 0 handed over to pixel 1 (at 133.17
and 241.17 us, 9 and 5 ns back), and signoff voids a run that prints it. d_cosim has no way to
take back a time step that the analog solver abandons after the logic has run ahead. It
appeared at no code change in the 100 samples of ``make dispersion`` or in CI's 30, only at the
island's hand-over, where INJ_EN of two pixels, CHECK and VCAL_LO switch within a few cycles.
The island's search now runs in Verilator through d_cosim, from a shared library that ngspice's
vlnggen builds from rtl/egrix_island_search_cosim.sv. Verilator's shim keeps no time of its own,
so it has no time to reverse. In the first such run d_cosim printed "XSPICE time is behind
vtime" four times, once at the end of each pixel's turn (133.17, 265.27, 397.37 and 529.47 us).
Each time the analog solver was 9.2 ns behind the logic, the same step back that Icarus had
reported at the first hand-over.

Verilator would also take a clock edge delivered a second time after such a step, and would
print nothing. The bench therefore checks every edge of inject, check, INJ_EN and done against
the tester's schedule in clock cycles from pixel 0's INJ_EN rise, within 5 ns, and it still
replays each decision against HIT. ``make island-trim`` on 3c3429e with these changes put no
edge off the schedule. It gave 20 injections, 4 of 4 codes agreeing with the threshold sweeps and
0 errors on the island extracted whole (doc/records/island_trim.rst). The step back itself comes from
d_cosim, which cannot take back a time step that the analog solver abandons after the logic has
run ahead.

Decision noise from a count of crossings
----------------------------------------

The first model of the S-curve took Rice's rate of upcrossings of the level that the
threshold's pulse reaches, moving with the pulse, and fired with probability one less the
exponential of the expected count. For noise that is slow against the pulse there is at most
one crossing, so the probability is the count itself, and the exponential put the 50 % point
high: at the threshold the model fired 39 % of injections, and its width came out three times
the ENC on the densities of the scurve bench at tt.

The model now filters the noise and the threshold's pulse through the decision's one pole, and
takes one Gaussian draw at the filtered pulse's peak. A first choice of that filter, the first
stage's own response at idle (an 8 MHz corner with the idle clamp), put the width 14 % below the
transistors' 150 e-. The pole of the rising delay at the least overdrive, 1.59 MHz at tt, gives
148.8 e- against 150.5 e- and 149.9 e-, and is what egrix/model.py takes (doc/design_review.rst,
N4).

Discriminator noise at another threshold
----------------------------------------

The model bench first took its noise densities with VTH at the bench's default 0.74 V, before it
tuned VTH for the 1000 e- threshold. The discriminator's first stage then sat in another state
of its idle clamp, and its unity gain from VTH fell at 12.6 MHz against 17.8 MHz in the scurve
bench. The model bench now takes the densities after the ToT run, with VTH at the threshold, as
the scurve bench does.

A noise-free train that was not quite a step
--------------------------------------------

The first ``make scurve`` stopped at ss_cold because the scurve bench refused its noise-free
train: the train missed at 1004.2 e- above a hit at 1003.8 e-. The history of the train and the
20 ns step move a noise-free threshold by a fraction of an electron, so the highest miss and the
lowest hit may cross. The bench now accepts an overlap of up to 2 e- and takes the middle of it
(egrix/scurve.py, step_point, with a test of a 0.4 e- overlap and of a 50 e- one that is still
refused), and ``make scurve`` then ran at every corner.

Targets of the production trim
------------------------------

The targets of the production trim, each from the run named:

- Met: the trimmed spread over 100 samples of ``make dispersion`` at tt, 32.4 e- rms (28.5 to
  37.6 e-) against 35 e- and 33 e- aimed (the run of 3c332aa; 31.2 e- on 2bc52bd,
  doc/records/dispersion.rst); the model population as
  production runs it, 31.97 e- rms at tt over 100,000 pixels (37 e-, 35 e- aimed) with
  99.991 % in range, and at most 38.2 e- at any corner over 10,000 (40 e-), every corner 100 %
  in range and 99.9942 % by integration (doc/records/population.rst, the model bench of the README's
  CI run); the model's noise-free spread at tt, 30.26 e-, within 3 e- of the transistors'
  32.4 e-; the rule's LSB at tt, 104.5 e- (about 113 e-); the time of a pixel, 39.8 ms (40 ms),
  and of an island, 159.4 ms (160 ms).
- Met in the CI run of 7f950d6: the trimmed spread over CI's 30 samples, 23.6 e- rms (35 e-);
  codes used, 10 (10 at most); ToT 178.1 ns at ss_hot, walk 69.2 ns at ss_cold, power 8.36 uW
  at tt, all no worse than before; CI itself took 18 min 2 s on 8 cores (30 minutes). The
  landing run of b1e2db8 had taken 31 min 55 s, and in the session before it the model bench
  took 380 to 550 s of CPU a corner against 220 to 245 s in this run.
- Missed: ENC at ss_hot is 172.8 e- against the aim of no worse than 172.4 e-, the 0.4 e- that
  each preamplifier's local load diode added in the island's work (I1); the model's pixel step
  still leaves out the threshold slope's own spread (doc/design_review.rst, P4).
- The untrimmed spread target of the drawn channel (346 e-) was judged on CI's 30 samples
  (343 e-). On the records it is 381 e- over the 200 samples of doc/records/mismatch.rst (347 to
  423 e-, on the tree of 7e56a99) and 375 e- over the 100 of doc/records/dispersion.rst (329 to
  435 e-, on 2bc52bd; 381 e- on 3c332aa), so that target is missed; the model's budget is 394.8 e-.

Boosted discharge that rings in its boosted state
-------------------------------------------------

We built the plan's boosted discharge on the schematic preamplifier and bias block of 40c4488,
with the discriminator, the DAC and the injection switch extracted. The study's netlists were
not committed. A second Krummenacher network at IB_BOOST (pair W=1 L=2 like M1 and M2, tail of
two W=1 L=20 units, a four-unit source into IN and a four-unit load on LO from a PB_BOOST line)
was always on, and each of its four drain currents was steered at the drain by a pair of W=2
L=0.15 switches biased in saturation, so the conducting side acted as the source's cascode and
the dump side went to a rail. The NMOS pairs' gates swung between VSS and VSW_N, a rail made in
the bias block as VREF_KRUM moved up by the difference of two gate voltages (it left the boost
pair 124 to 134 mV of drain room at tt, ss_cold and ff_hot), and the PMOS pairs' gates between
VSW_P, a half-current unit's gate voltage below VDD, and VDD. Three tries, each judged on
transients of the channel bench's sources at 6000 e- with VTH 19 mV above VREF_KRUM and a 2 ns
step, in a study outside the benches:

- IB_KRUM 4 nA and IB_BOOST 32 nA. ENC fell to 111.7 e- at tt, 132.4 e- at ss_hot and 107.2 e-
  at ff_hot, against 146.1 e- and 167.0 e- with the same devices at 24 nA and no boost. ToT at
  ss_hot was 128 ns (HIT 155.1 to 283.2 ns). But OUT undershot 72 mV after a 115 mV peak at
  ss_hot (62 %) and 117 mV after 189 mV at ff_cold. The steering charge into IN held near its
  operating level was -28 to +63 e- at HIT's fall but 219 to 1233 e- at its rise, because the
  steered node sits 45 to 71 mV apart in the two states (tt and ff_hot) with the dump side's
  drain at a rail, and that node's charge is drawn from IN when the current comes back.
- Less boost: IB_KRUM 8 nA with IB_BOOST 16 nA gave ENC 120.5 e- at tt and 141.3 e- at ss_hot,
  with undershoots of 42 % at ss_hot and 45 % at ff_cold. IB_KRUM 12 nA with 12 nA gave 37 % and
  40 %.
- Damping in the pairs. Both pairs at W=0.42 L=1, a lighter tail node, brought today's setting
  to 10.4 % at ff_cold but left the boosted state at 26 % (8 and 16 nA) to 42 % (4 and 32 nA),
  and by area it would raise the pair's offset about 2.2 times, which sets the baseline and most
  of the untrimmed spread. A 5 to 20 fF capacitor from FB to each tail (a zero in the pair's
  path) left the boosted state at 31 to 45 %.

The stability bench, run on the same netlists with the preamplifier's HIT held high so that the
boost is steered in, then found the binding row broken. The CSA phase margin fell to 27.2 deg at
ff_cold, 29.2 deg at ff_hot, 43.3 deg at tt and 57.0 deg at ss_hot at 4 and 32 nA, against 60
deg (83.5 to 85.7 deg with the boost steered out). With less boost it was 50.6 deg (8 and 16 nA)
and 55.7 deg (12 and 12 nA) at ff_cold, and with the zero 13.8 to 20.1 deg. Only the lighter
pair at W=0.42 L=0.5 with 8 and 16 nA kept 73.1 deg, at about three times the pair's offset by
area. Power at tt was 8.60 uW at 4 and 32 nA, against the 8.5 uW aimed, with the two steering
rails and the boost's lines in the bias block.

We read the cause as the loop that makes today's return ring (R62). The boost's pair senses OUT,
which lags the charge at IN by the amplifier's rise, and with both pairs in the loop the network
carries 18 nA a side against today's 12 nA. HIT also rises 50 ns after OUT crosses VTH and falls
46 ns after it crosses back at ss_hot, so the boost acts late at both ends. Because a binding
row fails in the boosted state after three tries, the preamplifier keeps today's circuit, with
no device of the boost left in it. The boost was not drawn and none of its rows were judged on
the extracted channel, and its figures stay in signoff/pending. A next try would hold each dump
at its node's level, so that the switch's drain does not move between states, and take the boost
out before OUT reaches the baseline.

A zero in today's Krummenacher pair
-----------------------------------

The same study, on 40c4488's schematic preamplifier, judged damping for today's setting. A MIM
capacitor from FB to the pair's tail makes the tail follow OUT and brings the undershoot of the
schematic preamplifier under 10 % at every corner with a 3 x 3 um capacitor, about 20 fF (0.3 to
7.6 %, and ENC 156.1 e- at ss_hot against 164.8 e- without it, which we did not split by
device). It fails twice, though. We read the longer ToT as the capacitor drawing its current
from the tail during the discharge, so that M1 turns on and takes back part of the discharge
(ToT 257 ns at ss_hot at 3 x 3 um, 181.5 ns at 1.2 x 1.2 um, against 200 ns), and the
amplifier's loop through Cf then sees the feed-forward path (csa phase margin 46.7 deg at ff_hot
at 3 x 3 um and 58.2 deg at 1.2 x 1.2 um, against 60 deg). The lighter pair was not judged on
ToT or phase margin, and it raises the offset, as above. The return's aims stay unmet on today's
circuit, and the damping bench prints its figures at every corner (signoff/pending, damping).

Extra pin in the island's abstract
----------------------------------

The first LEF of the island, with every label made a port, had a pin PB_KRUM, which the island
labels for its benches but which is no port of its schematic, and signoff's lef check failed on
it. layout/write_lef.tcl now makes a pin of each port of the schematic's .subckt line only, reads
the abstract back, and fails when a port is missing or a pin is extra. Every block's and the
island's lef check passes (the CI run of 54fb819).

Charge read through the step source's standing current
------------------------------------------------------

The hole-mode tot bench at tt first set its threshold at 980.7 e- against the row's 980 to 1020
e-, where electron mode gave 1001.4 e-. The simulator option rshunt=1e12 puts a resistor from
every node to ground, and those at the step source's two nodes, both at 1.2 V at rest, draw
2.4 pA through the source. The benches integrated the source's whole current, so every
charge read 2.4 pA times the record's length off: 15 e- over the calibration's 1.1 us and 13 e-
over the noise deck's 0.9 us. In electron mode this made the channel's injected charge about
1.5 % larger than the benches said, and the noise deck's gain 2.2 % high, so its ENC read low.
Hole mode flips the charge but not the standing current, so the same error took the other sign.

The standing current before the step is now taken off: Channel.injected subtracts the mean
current of the rest before the step, and the noise decks subtract it from their integral. On
c7057ae's circuit with only this change, ENC at ss_hot reads 176.0 e- where the CI run of
de09793 printed 172.8 e-, and ToT at ss_hot 177.9 ns where it printed 178.1 ns (signoff sim
noise tot at ss_hot on that tree). Every figure of the README and the datasheet is from a run
with the correction.

Hole mode's ToT over the limit at ss_hot
----------------------------------------

With the exchange drawn and the electrons' settings, ToT for 6000 holes at a 1000-hole threshold
was 210.2 ns at ss_hot at code -15, against 200 ns, where electrons gave 179.3 ns (tot bench,
extracted). Between half and a fifth of the peak OUT returned at 661 mV/us against 851 mV/us
for electrons, and HIT fell 28 ns after OUT crossed the level against 18 ns, because OUT then
drives the pair's diode side and reaches TRIM_A through the mirror. At the peak the
Krummenacher pair's off side carried 2.3 nA in hole mode and 2.8 nA in electron mode, but further
down the return the off side carried more in hole mode (5.0 against 4.0 nA 60 mV from the
baseline at ss_hot on the schematic), and the net discharge of IN there was 6.5 against 7.8 nA.

Hole mode now has its own settings, which the tester sets with POL: IB_KRUM 26 nA and IB_DISC
62 nA. Tries at ss_hot and code -15: IB_DISC 62 nA alone gave 204.7 ns, IB_KRUM 26 nA alone
198.5 ns with ENC 179.6 e-, 25 and 62 nA 198.8 ns, 25 and 70 nA 195.9 ns with 8.85 uW at tt,
and 26 and 62 nA 193.4 ns. With VREF_KRUM at 0.74 V (below) it is 191.0 ns, with ENC 178.1 e-
and 8.71 uW at tt. The tot_holes, enc_holes and power_holes rows cover it.

Hole mode's tails short of headroom at ss_cold
----------------------------------------------

At hole mode's bias with VREF_KRUM at 0.72 V, the headroom bench at ss_cold left the
Krummenacher tail 41.1 mV beyond Vdsat while 6000 holes took OUT down, the discriminator's tail
44.0 mV, and the DAC's units 41.0 mV at code -15, where VTH sat at 686 mV, against the bench's
aim of 50 mV. In hole mode the pulse and VTH both lie below the baseline, so the pair's common
source and the DAC's cascode gate sit lower than in electron mode. Hole mode's VREF_KRUM is now
0.74 V, and every margin is 55.6 mV or more (make holes, doc/records/holes.rst).

CI past the machine's memory
----------------------------

The first CI run with hole mode was stopped by the kernel's out-of-memory killer, which took three
of the five model bench processes. Each had grown to 2.3 GB, because ngspice keeps every circuit
that a session has sourced and the model bench, taking both modes in one session, sources a
dozen copies of the extracted channel and the discriminator's fixture. Five of them beside the
island's five runs and the S-curve bench's workers took the machine past its 23 GB. The model
bench now removes each circuit before sourcing the next (Session.replace): at ss_hot its process
peaked at 360 MB, and its 164 figures came out equal to those of a run that kept every circuit.
The second run then lost an island process the same way: three copies of the extracted island
took 2.4 GB each, and with the removal the island bench peaked at 846 MB at tt in hole mode with
its 19 figures equal to those of make holes. A run of the cosim bench with the removal was
then seen to end its hole-mode pixel at +15 one code low, but that did not happen again, and
every bench now removes its circuits (the next note).

The +15 pixel with its circuits removed
---------------------------------------

The note above records that the cosim bench's hole-mode pixel at +15 ended one code low once
its circuits were removed, so at first only the model and island benches removed them. We could
not make that happen again. ``signoff sim`` of cosim at tt with POL high on a7c56e8, extracted,
printed the same 18 figures with every circuit kept and with each one removed before the next
(top_vth_mv 752.203, top_sweep_code and top_code +15, top_check_charge_e 943.2, held_code +12,
errors 0). Every deck of its three processes was the same text in both runs, and the ngspice
logs differed only in CPU times and in the progress lines that ngspice prints on a timer. On
c23b229, the tree that the note above was written on, the run gave top_vth_mv 752.21 and
top_code +15 with errors 0 with the circuits kept, with the removal set in the Channel
constructor, and with it set after the constructor as the model bench first had it.

We then tested each way in which an earlier circuit could reach the pixel at +15, on a7c56e8 at
tt in hole mode:

- The pixel's search record (HIT, the logic's outputs and both VCAL levels, 10865 points) was
  bit-identical with the circuits before kept, with them removed, and with its search deck
  sourced as the first circuit of a new session. The .nodeset lines, the options and d_cosim's
  Icarus logic therefore carry nothing over from another circuit.
- The tuned VTH was 752.2031996 mV with the circuits kept and removed, so the calibration and
  the near bracket of the tune ran the same way.
- The bench makes every setting with alter and never re-parses, so no alterparam or reset
  reaches another circuit.
- With mismatch on (tt_mm, seed 7), the fingerprint of a reloaded channel was the same to 1 nV
  with the first circuit kept or removed, because the seed option is read again at every source.
- The pixel sits far from a decision edge. For the injected charge its threshold is 999.8 h+ at
  code +15 and 886.1 h+ at code +14, so the search charge of 1056.8 h+ fires with 57 h+ to spare
  and the end check's 943.2 h+ stays 56.6 h+ below the threshold. Ending at +14 would take a
  shift of 0.84 mV in VTH. In electron mode the thresholds are 999.8 e- and 880.3 e-.

The same holds on 083d2f9, the commit that added the removal, with the removal switched on
for every bench in a copy: cosim at tt with POL high printed top_vth_mv 752.205, top_code +15,
top_check_charge_e 938.5, held_code +12 and errors 0, the same 15 figures as with the circuits
kept. No log was kept of the run behind the old note, so what else differed in it is not known. The
right result is +15 in range in both modes, because that is what the pixel's own thresholds at
codes +15 and +14 give. Session.load now removes every circuit before it sources the next deck,
and the replace flag is gone (703dcb5). On that commit at tt, extracted, tot, walk, leakage,
channel and damping in both modes, pulses, the headroom bench on the schematic in both modes
and the discriminator's walk bench printed the same 140 figures as on a7c56e8, and cosim printed
the same 18 figures in each mode. Its largest process peaked at 297 MB in hole mode, against
795 MB with its circuits kept.

Hole mode's search LSB measured at the wrong IB_TRIM
----------------------------------------------------

The first model bench run with hole mode's 11 nA ceiling gave a search LSB at the rule's IB_TRIM
of 116.9 h+ at tt, where the run before gave 98.2 h+. The channel had switched to hole mode's
ceiling when it changed polarity, so the search measured the DAC at 11 nA, while the rule
scales steps measured at 9.5 nA. The model bench now sets IB_TRIM back to 9.5 nA after the
switch, and gives 100.25 h+ at tt (the model bench on 175746c), which trim_mc takes for its
hole-mode samples.

The return misread with POL high
--------------------------------

The damping bench took OUT's largest rise as the pulse. With POL high OUT falls, so it read the
return's overshoot above the baseline (14.1 mV at tt after 6000 holes) as the pulse and the dip
after it as the undershoot, and printed 23.3 % at tt where the return overshoots 13.0 % of a
108.9 mV pulse. The bench now measures each pulse on its own side (egrix/measure.py,
``pulse_return``), with tests on a synthetic pulse of each sign. Its electron-mode figures at
tt and ff_cold are bit-identical to the old reading. With holes the 1500-hole pulse returns
furthest against its peak, 23.6 % at tt and 28.9 % at ff_cold.

The tail's moving capacitance read from the wrong entries
---------------------------------------------------------

The first reading of the Krummenacher tail gave 28.3 fF at tt, from the magnitudes of BSIM4's
cgs, cgd, cgb, cbs and cbd entries of the devices on the tail. Those are the charges of the
gate and the body, and the matrix is not reciprocal. The charge that the tail node itself
supplies lies in the rows of the devices' own terminals on the tail (css, csd, csg, csb or the
drain's row), summed with their signs. cbs and cbd are the channel's body terms, so the
junctions (capbs, capbd, about 4.2 fF at tt) were left out, and the gate overlaps are in none of
these entries. The tail bench sums the terminal rows and adds the junctions and the overlaps
from the model's cgso, cgdo and cf. A probe with an ac source on a spare device's source and
drain at tt agreed within 0.1 fF. The bench gives 26.3 fF and a slewing ratio of 1.48 at tt.

Preamplifier pulses recorded before the charge reading and the exchange
-----------------------------------------------------------------------

The pulses in tests/cases, which the discriminator's walk bench replays, came from a run before
the charge was read without the step source's standing current and before POL's gates were put
on OUT. The recorded 6000 e- pulse peaked at 118.59 mV at tt, where a fresh run of the pulses
bench on ddd4e88's circuit gives 115.36 mV, and its delivered charge read 6069.7 e-. Nothing
failed, because no row compared the two. ``make pulses`` regenerated them, and goals on the
pulses bench's baseline and peak at tt now fail when they drift apart again.

Search LSB typed from an older bench
------------------------------------

The cosimulation's search and check charges came from an LSB of 123 e- typed into egrix/search.py
from the dac bench before the DAC's cascode and the stacked bias diodes, and the inject bench
typed its scale as 56.5 mV per 1000 e-. The model bench's own search now gives 113.6 e- at 9.5 nA
at tt and the cosimulation measures 55.63 mV, so the search ran at 1061.5 e- where the tester
would use 1056.8 e-. Nothing failed, because no row compared the typed values with the benches
that measure them. Both are typed again from those benches, the inject bench takes its levels
from them, and goals in signoff/egrix.toml compare each with a fresh run at tt.

M_N in stronger inversion
-------------------------

The noise budget asked for M_N with more overdrive, since a current source in strong inversion
pays for its current with less noise. One longer device is not possible, because the kit's
continuous models that signoff loads stop at L = 20.2 um for pfet_01v8 (ngspice found no model
for L = 40 and 80 um). A stack of W = 0.5 L = 20 units was worse. Two units gave 174.0 e- at
ss_hot (175.5 e- with holes) and four gave 173.9 e- against 168.8 e- for the single device, all
from ``signoff sim`` of the noise bench on the schematic of 1fa030f, with M_N's share up from
9.8 % to 15.3 %. Above about 0.7 MHz the inner node
is held by the units' gate capacitance, so the top unit alone sets the noise at its own higher
gm. M_N stays one W = 0.5 L = 20 device.

A single tail device
--------------------

The tail's share of ENC squared is almost all its upper unit, for the same reason as the stacked
M_N. One W = 0.5 L = 20 device of the same W/L gave 167.3 e- at ss_hot on the schematic of
1fa030f (169.1 e- with holes), 1.5 e- less, but it also took the stack's inner node off the tail and
cost 4.6 deg of CSA phase margin (55.1 deg at ff_hot, 53.4 deg with holes). The tail stays a
stack.

Power from the local load diode
-------------------------------

The pixel's PB_LOAD diode and its sink carry 125 nA each, one load unit's current. Stacking
two units in each halved that branch and saved 0.26 uW at tt on the schematic of 1fa030f
(8.09 uW, 8.45 uW with holes), but the stacked diode and sink also set the loads about 2.7 % low. The input
device then lost gm, and the CSA phase margin fell 0.9 deg at ff_hot with ENC up 1.0 e- at
ss_hot. Halving the booster's load as well saved another 0.11 uW and cost 2.2 deg more. The
0.11 uW that the branch itself carries is worth less than what the loads' error costs, so the
branch keeps one unit's current.

The lighter tail costs ToT and the trimmed spread
-------------------------------------------------

Tying M1's edge dummy and its contact strip off the tail took the moving capacitance from 26.3
to 19.9 fF at tt (the tail bench), 3.6 fF of it the dummy and 0.9 fF the strip's wiring. The budget's slope for added tail capacitance,
0.68 deg a fF, was bought back with Cf at 1.71 um, 0.44 fF more. On the extracted channel
(``signoff sim`` on 181c01c) ENC fell to 175.0 e- at ss_hot (176.5 e- with holes), the phase
margin came to 63.9 deg at ff_hot (61.9 deg with holes), and the electrons' undershoot at
ff_cold fell from 42.6 to 30.3 %. ToT at ss_hot rose from 179.3 to 188.9 ns, and from 191.0 to
196.1 ns with holes. Cf gives about 5 ns of it in each mode. The other 4.4 ns in electron mode
is the lag that the lighter tail no longer lends the discharge at the threshold, which the
budget's slope for added capacitance (0.03 ns a fF) did not show. Hole mode's IB_KRUM at
26.3 nA gave 194.4 ns and 61.5 deg.

Cf also scales the offsets and the DAC's step in carriers. The rule's LSB at tt rose from 105.1
to 114.1 e-, and the clean-clone CI run of 220d6e8 trimmed CI's 30 samples to 42.0 e- against
the limit of 40 e- (36.8 e- over the 99 samples of ``make dispersion`` that signoff kept, 31.2 e-
on the kept circuit in the run of 2bc52bd). The added dummy also moved every later device's mismatch draw, so the
30 pixels differed from the earlier run's. The same run found the dummy's new via beside the
island's VSS tap (via.1a_b, a cut 0.165 um long where the two overlap), and the island's bench
did not finish in 45 minutes at any corner ("The island's benches starved at the lower
priority" below). The preamplifier went back to its circuit of 1fa030f.

Settings against the targets in hole mode
-----------------------------------------

On the tried circuit of 181c01c, hole mode's settings were moved in the direction the budget
gives, each on the extracted channel at its worst corner:

- IB_KRUM +1.15 nA, IB_DISC -6 nA and IB_PRE +6 nA gave 194.4 ns, 62.0 deg and 176.5 e-,
  at 8.85 uW.
- IB_KRUM -0.5 nA and IB_PRE +3 nA gave 63.2 deg, but 199.3 ns.
- IB_DISC -6 nA alone gave 8.54 uW and 200.5 ns, over the tot row's limit.
- IB_KRUM +2 nA gave 185.5 ns and 59.6 deg, under the phase-margin row.

No setting meets both 190 ns and 63 deg. By the budget's slopes Cf and IB_KRUM alone would need
Cf +0.33 fF and IB_KRUM +1.0 nA on the circuit before, where ENC reaches 179.9 e-.

The island's benches starved at the lower priority
--------------------------------------------------

``make signoff`` ran every configuration but the channel's at nice 10. In the CI runs of 220d6e8
and 7b899c4 the island's five benches then got about a tenth of a core each beside the channel's
eight, and in 220d6e8's run none finished within its 45-minute time-out. In 7b899c4's run, on the
kept circuit, they were as slow until they were reniced by hand to the channel's priority at
20 minutes, and they then finished at every corner with 0 errors. The island now runs at the
channel's priority (e94483b).

The layout fault's patch written for the old Cf
-----------------------------------------------

The planted layout fault swaps Cf's and Cinj's sizes by a patch of layout/egrix_preamp.py. When
Cf went to 1.71 um the patch's context no longer matched, so the first CI run of the tried
circuit (220d6e8's parent, 6af8a38, stopped after the preamplifier's run) ended with the faults
check in error. The patch was written again for the new size, then restored with the circuit.
A fault patch has to be checked with ``git apply --check`` after every change to the file that
it patches.

A dispersion sample voided by time reversal
-------------------------------------------

One of the 100 samples of ``make dispersion`` on the tried circuit printed d_cosim's "Error:
time reversal" at 45.07 us with Icarus's shim, and signoff voided it, so the target stopped
before its record. It is the island's time reversal above, seen here once in 100 samples of the
single channel. A record written from that run left the sample out, and was withdrawn with the
circuit. The change to the record's generator was not kept, because it judged the void itself
instead of taking signoff's verdict, so a voided sample still stops the target and the run has
to be made again.


The return's second lobe sets the double-pulse resolution
---------------------------------------------------------

``make rate`` on 2bc52bd gave a double-pulse resolution of 550 ns in electron mode, where the
run of 7f0d1e5 gave 434 ns. The second hit's threshold comes back within 10 % of the single
hit's at about 437 ns, but the return's second lobe then raises it by up to 11.5 % (at 525 ns),
past the tolerance, where it reached +9.6 % on 7f0d1e5. The cause is the ringing return of the
Krummenacher loop, whose tail node lags OUT (R63); which change since 7f0d1e5 raised the lobe
was not looked into. No fix is kept: the lighter tail that damped the return failed the trimmed
spread (above), so the lobe stays, and the resolution stands with the return's aims in
signoff/pending (damping). With POL high the lobe stays within the tolerance, and the
resolution is 369 ns.


Threshold searches about VREF_KRUM after the split
--------------------------------------------------

With LO's load at three quarters of the tail in hole mode, the tot bench stopped at ss_hot with
"does not fire at the high end 0.06": its VTH span was counted from VREF_KRUM, and OUT's baseline
now sits about 45 mV above it with holes, so at code -15 the threshold lay outside the span.
Every threshold search of the channel benches is now counted from OUT's baseline, read at rest
on the same circuit before the search (Channel.baseline), and an end that does not bracket the
threshold is still an error. The power deck had the same cause. Its VTH stood 40 mV from
VREF_KRUM, which is 80 mV from the hole-mode baseline, and power read 9.06 uW at tt against 9 uW.
The deck now sets VTH 40 mV from the baseline that it reads at its operating point, and gives
8.45 uW.

The offset bench in hole mode
-----------------------------

The offset bench had only run with electrons. With POL high it stopped on every sample with
"HIT did not fall across the sweep", because the exchanged discriminator raises HIT as VTH rises
past OUT. It now expects HIT to rise through the sweep with holes and to fall with electrons, and
its 200-sample hole-mode run is part of ``make mismatch``.

The hole return after the split
-------------------------------

The split did not damp the hole return; it made it larger. At ff_cold on the extracted channel
(the damping bench on 1c2b249), the 1500-hole pulse returns 31.8 % past its baseline against
28.9 % before, and the 6000-hole pulse's second lobe reaches 35.2 % of a 1000-hole threshold's
height against 25.8 %. The discharge during the return is 19.5 nA instead of 13 nA, and OUT's
overshoot past the baseline after 6000 holes grew from about 18 to 30 mV, while the tail node
still lags OUT by about 20 ns on the way back (R63). A lower IB_KRUM in hole mode would slow the
return but costs 5 ns of ToT a nA, and 25 nA already leaves ToT only 1.2 ns inside its target.
The larger return also lengthens hole mode's double-pulse resolution at tt from 369 to 401 ns
(``make rate`` on f9d7f6c), where electron mode's stays at 550 ns. The return's aims stay stretch
rows, with electron mode's return, in signoff/pending (damping).

A pixel at the DAC's end in make dispersion
-------------------------------------------

``make dispersion`` on f9d7f6c (100 samples on seed 20261) trimmed to 29.3 e- rms, but one pixel
needed code -15, beyond the trim_range row's 12, so signoff's run ended with that row missed and
the target stopped before its record. The pixel's untrimmed threshold was 2616 e-. Over its 100
pixels the untrimmed spread was 521 e- rms (457 to 605), where the 200 fixed-seed samples of
``make mismatch`` on the same circuit give 371 e- (338 to 411) and the model bench 396 e-. The
offset bench on the same 100 seeds gave 6.87 mV rms, against 5.16 mV over the default seeds and
5.28 mV over 100 samples of seed 20262, so the seed set itself draws a wider spread on
this netlist, and that pixel is its worst (-19.9 mV). The seeds were kept. The target now writes
its record when signoff's run ends with a row missed, the record counts the pixels beyond code 12,
and the target then fails with signoff's status. On the circuit with the tail cascode
``make dispersion`` on 948285b used codes up to 10 on the same seeds, and the pending row
dispersion_range was removed.

The noise shares on the split's extracted preamplifier
------------------------------------------------------

With LO's load drawn as three equal stacks, the noise bench's post step stopped at ss_hot with
"drawn device X3 ... matches no schematic device", so the enc rows had no value, although the
deck had printed ENC (``signoff sim`` on 1c2b249, extracted). LVS cannot tell equal parallel
stacks apart, so the extracted netlist leaves their inner nets unnamed, and the mapping matched
devices by net names. Nets that only one of the two netlists names are now inner nets, so the
devices of equal stacks match as a set (egrix/noise.py, map_roles), with a test of two such
stacks and of a device drawn on the wrong net.

The model population without its decision noise
-----------------------------------------------

The loop that takes hole mode's baseline parts of the offset in the model bench unpacked each
device's width into the name that held the S-curve width, so the bench's model population took
a width of 1 e- instead of about 152 e- at tt (the chip's rule took it too, but its IB_TRIM came
out the same in both runs below). The rows that read the population were met all the same: in the
CI run of ce0331f the trimmed spread with decision noise equalled the noise-free one (30.3 e- at
tt) and the noise-hit rates were low by 4 to 8 %. The loop
now discards the width it does not use (c3d6902), and in the CI run of f4a984a every row equals
ce0331f's but noise_hits, and the trimmed spread with decision noise is 32.0 e- at tt and 40.1 e-
at ss_cold. The datasheet's threshold plot was made again.

The complementary pair behind followers
---------------------------------------

The electron-mode PMOS pair was tried on the schematic behind two W2 L2 NMOS followers from OUT
and VREF_KRUM, with its tail from LO's three quarter stacks, a sink on LO and an NMOS leakage sink
M_Np from IN (Design review, Electron mode's return, for the figures). Its CSA phase margin rose
to 84 to 87 deg with electrons, but ToT at ss_hot was 287 ns, because the follower passes 0.69 of
OUT's swing and the pair never takes the whole tail into M1p. M_Np, an NMOS at IN, made a third of
ENC squared: in these models an NMOS current source in weak inversion makes about 1.8 times 2qI
of channel noise at ss_hot and a PMOS about 0.6 times. The stacks' drains on the tail node rang
the return harder than today's circuit (a 71 % lobe). The raised current, a cascoded PMOS tail, a
smaller share and followers tied to their sources each mended one figure and lost another, and
none reached ToT under 200 ns with ENC under 180 e-, so the candidate was not drawn.

The unbalanced pair costs ENC
-----------------------------

M1 at two thirds or three quarters of the tail in electron mode removed the ringing on the
schematic, but at equal ToT it cost about 10 e- of ENC at ss_hot against p = 1/2 (with the tail
cascode, 177.1 e- at 192.3 ns against 167.5 e- at 189.3 ns; without it 173.7 e- at 191.3 ns with
IB_KRUM 5.8 nA lower), because electrons discharge at M_N's idle current, p I_tail, and the
tail's noise reaches IN in proportion to p. It was not drawn.

The schematic understates the drawn return
------------------------------------------

The first cut of the tail cascode (W2 L0.5 with XCshape removed) met the undershoot aim on the
schematic at ff_cold (18.1 %), and drawn with W6 it undershot 35.5 % after 1500 e- and 38.7 %
after 6000 e- on the extracted preamplifier. Today's circuit shows the same gap, 32.0 % on the
schematic against 41.8 % extracted, and 8 fF on the schematic's tail gives 44.6 %: the drawn
tail carried the pair's dummy (3.9 fF, every terminal on the tail) and wiring that the schematic
lacks. The dummy was moved onto a diffusion of its own on VSS, and every later step was tried on
the extracted preamplifier with bench parameters before it was drawn.

The damped return slows the discriminator at ss_cold
----------------------------------------------------

With Cf drawn at 1.79 um and VREF_KRUM at 0.86 V, the electrons' return met the undershoot aim at
every corner (19.7 % at worst, ff_hot), but ToT at ss_cold and code -15 was 204.7 ns, over the tot
row's limit, against 157.7 ns for today's circuit (``signoff sim`` of tot on the extracted
preamplifier). Today's return dives 30 mV past the baseline and overdrives the discriminator as
OUT crosses VTH; the damped return comes back to the baseline slowly, and HIT falls about 130 ns
after OUT crosses VTH at ss_cold, against 60 ns. A higher VREF_KRUM and IB_DISC shorten the
release, but M1 leaves saturation at ff_hot above about 0.87 V and the power target allows about
5 nA of IB_DISC. Cf went back to 1.73 um, which keeps ToT at ss_cold inside its target and leaves
the undershoot 1 to 3 % over its aim.

The island's loop closure at fixed coordinates
----------------------------------------------

The island closes the preamplifier's OUT to FB with a met3 bar, and routes OUT from a turn point,
both at coordinates typed in the block's frame. The pair's dummies on their own diffusions moved
the input cascode, and so OUT and FB, 0.56 um to the right, and the island's LVS found OUT open
and its DRC met3 spacing errors at the bar. Removing XCshape had also taken OUT's via stack down
from met4, where the island's OUT route starts. The bar and the turn moved with the block, and
OUT's stack reaches met4 again.

The noise deck at ff_cold needed more iterations
------------------------------------------------

signoff/preamp.toml's noise deck printed no ENC at ff_cold on the cascoded preamplifier ("the
noise analysis ran at another operating point"), because ngspice's operating point took the
transient fallback within 1000 iterations. The configuration's itl1 went to 5000, which gave
the operating point and 133.7 e- in the same deck.

A planted fault that stopped the channel
----------------------------------------

The first fault planted for the tail cascode took its gate to VSS. The pair then had no tail
current, and every run of the tot row ended in an error ("does not fire at the high end"), which
signoff does not count as the row going from pass to fail, so the faults check failed in the
signoff run of ecf8985. The fault is now the cascode drawn with one finger of its six, in the
schematic and the layout script alike: the tail unit below it leaves saturation at ss_cold and
ToT at code -15 rises to 218.0 ns there, over the row's limit at two of the five corners (the
faults check of the CI run of 4c5581d).

The chip's rule above the electrons' IB_TRIM ceiling
----------------------------------------------------

With Cf at 1.73 um the model bench's rule asked for 9.78 nA at tt in electron mode, above the 9.5 nA
ceiling that the tester may set, because the offsets and the DAC's step in carriers grow with
Cf. The ceiling is now 11 nA in both modes, as it was in hole mode. The rows that run the DAC at
codes -15 and +15 take the ceiling, so electron mode's power at tt rose by about 0.09 uW, and with
IB_DISC at 57 nA it was 8.62 uW against the 8.55 uW target; IB_DISC went to 54 nA. The rule's
IB_TRIM and LSB that trim_mc types in follow IB_DISC as well (9.76 nA and 116.6 e- at 57 nA, 9.26
nA and 119.5 e- at 54 nA at tt), so they were typed again after the last change of IB_DISC. At
54 nA the rule asks for 8.48 to 9.78 nA over the corners, the most at ff_cold (make behavioural on
2b5eac6), so the 11 nA ceiling stays.

A noise-free train off a step at ff_cold
----------------------------------------

``make scurve`` on the kept circuit stopped at ff_cold: the scurve bench's noise-free train missed
1018.2 e- above a hit at 1015.6 e-, an overlap of 2.6 e- against the 2 e- that the bench accepts,
so the corner has no S-curve or noise-hit figures; ff_hot, run on its own after it, passed. The
record holds tt, ss_cold, ss_hot and ff_hot. The damped return comes back to the baseline more slowly than
before, so a charge's history 1.4 us later may move a noise-free threshold further than the
earlier circuit's did; that was not measured. The bench was left as it is, and the corner stands
in signoff/pending (records).

The pulses snapshot after OUT's via stack
-----------------------------------------

The first clean-clone CI run of the kept circuit, on 73329ff, failed one goal only,
pulses_peak_snapshot: the 6000 e- peak that tests/cases recorded lay 0.25 % from a fresh run,
where 0.2 % is allowed. make pulses had run before OUT's via stack was taken back up to met4 for
the island, which added a little capacitance on OUT. The pulses were recorded again (4c5581d),
and that CI run passed.
