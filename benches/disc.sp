Egrix discriminator and trim DAC alone: edge delays against overdrive and slope, HIT edges, idle current
* OUT is driven through the preamplifier's closed-loop output impedance with its node capacitance
* (benches/fixture/discriminator.spice), in pulses shaped like the preamplifier's: an exponential
* rise that settles at the peak, a hold, then a linear fall. A slow DC sweep first finds the
* static trip point, the OUT level at which HIT flips with VTH fixed, and every level below is
* taken from it: the idle level 18 mV under it, as a trimmed pixel idles, and the overdrives
* above it. The DAC is at code 0. With tau = 2 ns at the source, OUT rises 10-90 % in about
* 22 ns, against 18 ns for 1200 e- in the channel.
.include cells/egrix_channel.spice
.param pol=0 vth={tester_vth} ib_trim={ib_trim_ceiling} idle=-18m tau=2n slope=0.4e6
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 1
.include benches/fixture/discriminator.spice
Vth VTH 0 {vth}

* OUT: one pulse a microsecond
*   1 us  3 mV of peak overdrive, then the ramp
*   3 us  30 mV of peak overdrive, then the ramp
*   5 us  30 mV held, then a step back to the idle level
.func bump(t0, a, hold, s) {max(0, min(a*(1 - exp(-max(time - t0, 0)/tau)), a - s*(time - t0 - hold)))}
Vbase base 0 {vth + idle}
Bout out_src base V = bump(1u, 3m - idle, 150n, slope) + bump(3u, 30m - idle, 150n, slope)
+ + bump(5u, 30m - idle, 150n, 1e9)

.control
save hit out vth vdd_src vddd#branch
* STATIC TRIP POINT, the pulses off
dc vbase 0.70 0.78 0.05m
let supply = v(vdd_src)[0]
let half = 0.5 * supply
meas dc level when v(hit)=$&half rise=1
let trip_mv = (level - v(vth)[0]) * 1e3
echo "trip_mv = $&trip_mv"
let base_level = level - 18m
set trip_level = "$&level"
alter vbase dc = $&base_level
* PULSES
tran 0.2n 6u
let level = $trip_level
let supply = v(vdd_src)[0]
let half = 0.5 * supply
* idle current, before the first pulse
meas tran idle_a avg vddd#branch from=0.5u to=0.95u
let idle_na = -idle_a * 1e9
echo "idle_na = $&idle_na"
* rising delays: OUT up through VTH to HIT up through half the supply
meas tran peak3 max v(hit) from=0.9u to=2.9u
if peak3 > half
  meas tran in3 when v(out)=$&level rise=1 td=0.9u
  meas tran hit3 when v(hit)=$&half rise=1 td=0.9u
  let rise_3mv_ns = (hit3 - in3) * 1e9
  echo "rise_3mv_ns = $&rise_3mv_ns"
else
  echo "the 3 mV pulse did not fire"
end
meas tran in30 when v(out)=$&level rise=1 td=2.9u
meas tran hit30 when v(hit)=$&half rise=1 td=2.9u
let rise_30mv_ns = (hit30 - in30) * 1e9
echo "rise_30mv_ns = $&rise_30mv_ns"
* trailing delays: OUT down through VTH to HIT down through half the supply
meas tran out_ramp when v(out)=$&level fall=1 td=2.9u
meas tran hit_ramp when v(hit)=$&half fall=1 td=2.9u
let fall_ramp_ns = (hit_ramp - out_ramp) * 1e9
echo "fall_ramp_ns = $&fall_ramp_ns"
meas tran out_step when v(out)=$&level fall=1 td=4.9u
meas tran hit_step when v(hit)=$&half fall=1 td=4.9u
let fall_step_ns = (hit_step - out_step) * 1e9
echo "fall_step_ns = $&fall_step_ns"
* HIT edges, 10 to 90 %, on the 30 mV pulse
let lo = 0.1 * supply
let hi = 0.9 * supply
meas tran r10 when v(hit)=$&lo rise=1 td=2.9u
meas tran r90 when v(hit)=$&hi rise=1 td=2.9u
meas tran f90 when v(hit)=$&hi fall=1 td=2.9u
meas tran f10 when v(hit)=$&lo fall=1 td=2.9u
let hit_rise_ns = (r90 - r10) * 1e9
let hit_fall_ns = (f10 - f90) * 1e9
echo "hit_rise_ns = $&hit_rise_ns"
echo "hit_fall_ns = $&hit_fall_ns"
.endc
.end
