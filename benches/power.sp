Egrix supply power at idle with the trim DAC at full code, every bench current drawn from VDD
.include cells/egrix_channel.spice
.param pol=0
.param vref_krum={tester_vref_krum} vth={vref_krum+0.04*(1-2*pol)} vcal_hi={tester_vcal_hi} vcal_lo={tester_vcal_lo} ileak=0 inj_en=0 inj_level=0 ib_trim={ib_trim_ceiling}
.param trim0=1 trim1=1 trim2=1 trim3=1 trim_sign=1 qstep=0
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 1
.include benches/fixture/sources.spice
.include benches/fixture/drivers.spice
.include benches/fixture/dut.spice
Vq q_src 0 1.2

.control
* VTH 40 mV from OUT's baseline on the signal's side, so the discriminator idles in either mode.
* The baseline is read at the operating point, because with holes it sits well above VREF_KRUM.
save vdd#branch vdd_src xdut.out
op
let side = 1 - 2 * @vpol[dc] / @vdd[dc]
let level = v(xdut.out) + 0.04 * side
alter vth dc = $&level
let baseline_mv = v(xdut.out) * 1e3
let vth_mv = level * 1e3
echo "baseline_mv = $&baseline_mv"
echo "vth_mv = $&vth_mv"
tran 1n 4u
meas tran current avg vdd#branch from=2u to=4u
meas tran supply avg v(vdd_src) from=2u to=4u
let power = -current * supply * 1e6
echo "power_uw = $&power"
.endc
.end
