Egrix discriminator load voltages on TRIM_A and TRIM_B at the static trip point, trim DAC at code 0
* The trim DAC's own bench holds its outputs at these levels.
.include cells/egrix_bias.spice
.include cells/egrix_disc.spice
.include cells/egrix_trimdac.spice
.param pol=0 vth={tester_vth} ib_trim={ib_trim_ceiling}
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 1
.include benches/fixture/discriminator.spice
Vth VTH 0 {vth}
Vout out_src 0 {vth}

.control
save hit trim_a trim_b vth vdd_src
* TRIP POINT, OUT swept slowly upwards with VTH fixed
dc vout 0.70 0.78 0.05m
let half = 0.5 * v(vdd_src)[0]
meas dc level when v(hit)=$&half rise=1
meas dc trim_a_v find v(trim_a) when v(hit)=$&half rise=1
meas dc trim_b_v find v(trim_b) when v(hit)=$&half rise=1
let trip_mv = (level - v(vth)[0]) * 1e3
echo "trip_mv = $&trip_mv"
echo "trim_a_v = $&trim_a_v"
echo "trim_b_v = $&trim_b_v"
.endc
.end
