Egrix output impedance at OUT, the discriminator's input replaced by the baseline
* An ac current into OUT with the channel's loads otherwise in place. The discriminator's OUT pin
* is held apart, so the capacitance read at high frequency is the preamplifier's side.
.param pol=0
.param vref_krum={tester_vref_krum} vth={tester_vth} vcal_hi={tester_vcal_hi} vcal_lo={tester_vcal_lo} ileak=0 inj_en=0 inj_level=0 ib_trim={ib_trim_ceiling}
.param trim0=0 trim1=0 trim2=0 trim3=0 trim_sign=0
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 1
.include benches/fixture/sources.spice
.include benches/fixture/drivers.spice
Vq q_src 0 1.2
.include cells/egrix_preamp.spice
Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD 0 egrix_bias
Xinject INJ INJ_EN VCAL_HI VCAL_LO CAL VDD 0 egrix_inject
Xpreamp IN OUT OUT BO BO LO LO CAL VREF_KRUM IB_KRUM IB_PRE PB_KRUM POL VDD 0 egrix_preamp
Xdisc DISC_IN VTH POL TRIM_A TRIM_B IB_DISC HIT VDD 0 egrix_disc
* The pin sits on the far side of VTH from the signal, so HIT stays low: on VREF_KRUM with
* electrons, and with holes 20 mV above VTH, near hole mode's baseline, which lies above both.
Vdisc_in DISC_IN 0 {pol > 0.5 ? vth + 0.02 : vref_krum}
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN IB_TRIM VTH TRIM_A TRIM_B VDD 0 egrix_trimdac
Cwire_out OUT 0 5f
Cwire_trim_a TRIM_A 0 0.8f
Cwire_trim_b TRIM_B 0 0.8f
Iprobe 0 OUT dc 0 ac 1

.control
op
ac dec 20 1k 3g
let z = mag(v(out))
meas ac z10 find z at=10meg
meas ac z300 find z at=300meg
let z10_kohm = z10 / 1e3
let c300_ff = 1e15 / (2 * pi * 300e6 * z300)
echo "z10_kohm = $&z10_kohm"
echo "c300_ff = $&c300_ff"
.endc
.end
