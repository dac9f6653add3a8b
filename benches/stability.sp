Egrix loop gains of the preamplifier in .ac, by Tian's method, with the channel's loads
.param pol=0
* VTH far from the signal's side holds the discriminator idle in either mode
.param vref_krum={tester_vref_krum} vth={vref_krum+0.18*(1-2*pol)} vcal_hi={tester_vcal_hi} vcal_lo={tester_vcal_lo} ileak=0 inj_en=0 inj_level=0 ib_trim={ib_trim_ceiling}
.param trim0=0 trim1=0 trim2=0 trim3=0 trim_sign=0
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 1
.include benches/fixture/sources.spice
.include benches/fixture/drivers.spice
Vq q_src 0 1.2

* CHANNEL with the preamplifier's loops opened at three gates
.include cells/egrix_preamp.spice
Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD 0 egrix_bias
Xinject INJ INJ_EN VCAL_HI VCAL_LO CAL VDD 0 egrix_inject
Xpreamp IN OUT FB BO BI LO LI CAL VREF_KRUM IB_KRUM IB_PRE PB_KRUM POL VDD 0 egrix_preamp
Xdisc OUT VTH POL TRIM_A TRIM_B IB_DISC HIT VDD 0 egrix_disc
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN IB_TRIM VTH TRIM_A TRIM_B VDD 0 egrix_trimdac
Cwire_out OUT 0 5f
Cwire_trim_a TRIM_A 0 0.8f
Cwire_trim_b TRIM_B 0 0.8f

* SENSITIVITY BUDGET, as in benches/fixture/dut.spice
.param extra_cf=0 extra_tail=0 extra_out=0
Cextra_cf IN FB {extra_cf}
Cextra_tail xpreamp.tail 0 {extra_tail}
Cextra_out OUT 0 {extra_out}

* PROBES, driver side first: a 0 V source in series and a current into the driver side
* (one probe at a time carries an AC stimulus, so the other loops stay closed)
Vcsa OUT FB dc 0 ac 0
Icsa 0 OUT dc 0 ac 0
Vboost BO BI dc 0 ac 0
Iboost 0 BO dc 0 ac 0
Vslow LO LI dc 0 ac 0
Islow 0 LO dc 0 ac 0

.control
op

* CSA LOOP
alter vcsa acmag = 1
ac dec 40 10 10g
let v1 = v(out)
let i1 = i(vcsa)
alter vcsa acmag = 0
alter icsa acmag = 1
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac1.i1*v(out) - ac1.v1*i(vcsa)) + ac1.v1 + i(vcsa)))
let gain = mag(t)
let phase = 180/pi*ph(t)
meas ac csa_fc when gain=1 fall=last
meas ac csa_phase find phase at=csa_fc
let csa_pm = 180 - abs(csa_phase)
* the loop's curve for the datasheet, headed by the POL level that the circuit ran at
let gain_db = db(t)
let phase_deg = phase
let pol_level = @vpol[dc] / @vdd[dc]
echo "# pol $&pol_level" > csa_loop.txt
set wr_singlescale
set wr_vecnames
set appendwrite
wrdata csa_loop.txt gain_db phase_deg
unset appendwrite
alter icsa acmag = 0

* BOOSTER LOOP
alter vboost acmag = 1
ac dec 40 10 10g
let v1 = v(bo)
let i1 = i(vboost)
alter vboost acmag = 0
alter iboost acmag = 1
ac dec 40 10 10g
let t = -1/(1-1/(2*(ac3.i1*v(bo) - ac3.v1*i(vboost)) + ac3.v1 + i(vboost)))
let gain = mag(t)
let phase = 180/pi*ph(t)
meas ac booster_fc when gain=1 fall=last
meas ac booster_phase find phase at=booster_fc
let booster_pm = 180 - abs(booster_phase)
alter iboost acmag = 0

* SLOW LEAKAGE LOOP
alter vslow acmag = 1
ac dec 40 1 1g
let v1 = v(lo)
let i1 = i(vslow)
alter vslow acmag = 0
alter islow acmag = 1
ac dec 40 1 1g
let t = -1/(1-1/(2*(ac5.i1*v(lo) - ac5.v1*i(vslow)) + ac5.v1 + i(vslow)))
let gain = mag(t)
let phase = 180/pi*ph(t)
meas ac leakage_fc when gain=1 fall=last
meas ac leakage_phase find phase at=leakage_fc
let leakage_pm = 180 - abs(leakage_phase)

let csa_mhz = ac2.csa_fc / 1e6
echo "csa_fc_mhz = $&csa_mhz"
echo "csa_pm_deg = $&ac2.csa_pm"
let booster_mhz = ac4.booster_fc / 1e6
echo "booster_fc_mhz = $&booster_mhz"
echo "booster_pm_deg = $&ac4.booster_pm"
let leakage_khz = ac6.leakage_fc / 1e3
echo "leakage_fc_khz = $&leakage_khz"
echo "leakage_pm_deg = $&ac6.leakage_pm"
.endc
.end
