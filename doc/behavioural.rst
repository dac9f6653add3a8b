Behavioural view of the channel and the island
==============================================

The behavioural view is a SystemVerilog model of one channel (behavioural/egrix_channel.sv) and
of the 2x2 island (behavioural/egrix_island.sv), written for the chip's digital simulation. It
has the schematic's pins and evaluates the channel's model at one corner: the threshold through
the trim DAC's recorded steps, the time over threshold, HIT's rising delay and the polarity that
POL selects. Its numbers come from behavioural/egrix_parameters.svh, which ``make behavioural``
generates from the model bench's records at the five corners. The view is for simulation only.
It uses real-valued ports and delays and holds no synthesizable logic.

Operation
---------

A charge reaches the channel in one of three ways:

- the task ``deposit(electrons)``,
- a step of the real input IN, which carries the electrons that have entered IN,
- a move of CAL, which follows VCAL_LO while INJ and INJ_EN are both high and VCAL_HI
  otherwise, as the injection switch's select does. A fall of CAL by dV gives dV / 55.63 uV
  electrons, the tester's injection scale at tt, at every corner.

Charges are counted in electrons, and holes are negative. With POL low the channel collects
electrons and with POL high holes, so a charge of the other sign never fires. A charge of the
mode's carriers fires when it exceeds the threshold, which is THRESHOLD_E plus the pixel's
``offset_e`` plus the DAC's shift at the trim code. The shift adds the recorded weight of every
set bit of the code's magnitude, from the row of negative codes or from that of positive ones.

HIT then rises after the discriminator's rising delay at the pulse's peak overdrive, and stays
high for the model's time over threshold: the charge beyond the trip level returned at the
return current, plus the trailing delay at the crossing slope, less the rising delay. The four
tables (peak and crossing slope against charge, rising delay against overdrive, trailing delay
against slope) are interpolated in the logarithm of their abscissa and held at their ends, as
the model does. Pulses that overlap merge into one.

A threshold whose trip level lies at or past OUT's baseline holds HIT high. With the committed
parameters this happens below 270 to 386 carriers, depending on corner and mode, so at the
1000-carrier target and no offset the lowest codes hold HIT high. The
model population of the trim search takes 0 e- as that bound instead. An unknown POL or trim bit
makes HIT unknown.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Type
     - Use
   * - IN
     - real in
     - electrons that have entered IN (holes negative), a hit at each step
   * - HIT
     - logic out
     - the discriminator's output
   * - INJ, INJ_EN
     - logic in
     - injection, CAL at VCAL_LO while both are high
   * - VCAL_HI, VCAL_LO
     - real in
     - injection levels in volts
   * - TRIM0 to TRIM3, TRIM_SIGN
     - logic in
     - trim code, magnitude and sign (high for codes at or above zero)
   * - POL
     - logic in
     - high to collect holes
   * - VTH
     - wire
     - not modelled, the threshold at code 0 is THRESHOLD_E
   * - VREF_KRUM, IB_PRE, IB_KRUM, IB_DISC
     - wire
     - not modelled, the view holds the model bench's settings
   * - IB_TRIM
     - wire
     - not modelled, the DAC steps are those at 11 nA, the ceiling
   * - VDD, VSS
     - wire
     - not modelled

The island's pins are those of egrix_island: IN0 to IN3, HIT0 to HIT3, INJ_EN0 to INJ_EN3 and
TRIM0_p to TRIM3_p and TRIM_SIGN_p for each pixel p, with INJ, the VCAL levels, POL, VTH, the
bias lines and the supplies shared. Its four pixels (pixel0 to pixel3) are channel views,
because the shared bias block is not modelled.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Setting
     - Use
   * - CORNER
     - parameter, one of tt, ss_cold, ss_hot, ff_cold and ff_hot; any other ends the simulation
   * - THRESHOLD_E
     - parameter, the threshold at code 0 in the mode's carriers, 1000 by default
   * - offset_e
     - variable of each channel, its own threshold offset in the mode's carriers
   * - deposit(electrons)
     - task of each channel, one hit

What the view leaves out
------------------------

- VTH, the bias currents, VREF_KRUM and the supplies. A chip trimmed at the rule's IB_TRIM has
  DAC steps smaller than the view's by the ratio of the currents.
- Noise. Every injection of the same charge decides the same way.
- OUT's own rise to the trip level. The model times HIT from OUT's crossing of the trip level,
  so the view's walk is the discriminator's part alone, 16 to 20 ns shorter than the walk row
  on transistors (table below).
- Pile-up beyond merging pulses, the return's undershoot and leakage.

Checks
------

The RTL bench (tests/rtl/egrix_behavioural_tb.sv in benches/rtl.sh) runs the view at every corner
in both modes. For each of the codes -15, -8, -4, -2, -1, 0, +1, +2, +4, +8 and +15 it compares
the view with the model's own figures, which the parameter file holds:

- a held code must hold HIT high through a 6000-carrier charge,
- otherwise the charge from which HIT rises, found by bisection of deposited charge, must lie
  within 1 carrier of the model's threshold,
- at 1200, 6000 and 20000 carriers HIT must fire as the model says, with its ToT and rising
  delay within 1 % of the model's, and at code 0 the walk from 1200 to 6000 carriers within
  1 % of the 1200-carrier delay.

At code 0 a step of IN, INJ's rise and INJ_EN's rise under INJ must give the task's ToT within
1 %, charge of the other sign must not fire, and INJ's fall with the levels exchanged must. The
bench then runs egrix_trim_search on a channel view and egrix_island_search on an island view,
through INJ, INJ_EN and VCAL_LO, at 13 offsets of both signs and two islands of four, in and
beyond the DAC's range and with HIT held high at code 0. The expected code follows the search's
own decisions on the view's thresholds, and a result in range must fire at its code and not at
the next code up.

The bench at the commit that added the view checked 636 items at the five corners and found 0
failures, and 633 items with 0 failures in the CI run of ce0331f, on the parameters after hole
mode's split. Altered copies of the view each gave failures: the ToT 2 % long, the threshold 1.5
carriers high, the DAC's rows or bits exchanged, two trim pins swapped, the overdrive 5 % high,
the tables interpolated in the charge itself, the injection 2 % low, and POL or INJ_EN ignored.
So did the search's planted end-check fault.

The view's own figures at code 0 and no offset, beside the tot and walk rows of the same CI run
on transistors (the worst of codes -15, 0 and +15 with VTH tuned for 1000 carriers at each):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - ToT at 6000, view (ns)
     - tot row (ns)
     - Walk, view (ns)
     - walk row (ns)
   * - tt
     - electrons
     - 149.72
     - 148.75
     - 37.14
     - 55.73
   * - ss_cold
     - electrons
     - 159.41
     - 157.65
     - 49.64
     - 65.88
   * - ss_hot
     - electrons
     - 177.29
     - 179.38
     - 38.50
     - 58.57
   * - ff_cold
     - electrons
     - 135.45
     - 133.87
     - 30.55
     - 49.84
   * - ff_hot
     - electrons
     - 140.33
     - 141.83
     - 22.87
     - 42.23
   * - tt
     - holes
     - 143.80
     - 146.28
     - 35.05
     - 55.45
   * - ss_cold
     - holes
     - 175.36
     - 175.96
     - 55.44
     - 73.85
   * - ss_hot
     - holes
     - 179.17
     - 183.65
     - 39.99
     - 61.18
   * - ff_cold
     - holes
     - 123.07
     - 124.80
     - 27.52
     - 48.69
   * - ff_hot
     - holes
     - 132.01
     - 133.86
     - 25.22
     - 44.96

Parameter file
--------------

``make behavioural`` runs the model bench at the five corners on five workers (about 2.3 GB
each), then records/behavioural_parameters.py, which builds the model's parameters of both modes
from each record and writes the file with the check values computed by the model itself. The
generator fails on a missing corner, a record that does not load, a record without hole mode, a
record of another corner, and a check point that would fire with no time over threshold.

The committed file was written by ``make behavioural`` on commit 457926a, after hole mode's split,
every block extracted. The view's figures above are those that the RTL bench printed in the CI
run of commit ce0331f, which holds that file, and the tot and walk rows are from the same run.
