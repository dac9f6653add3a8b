Egrix preamplifier ENC with 100 fF and no leakage, the block alone with its loops closed and the discriminator as its load
.include cells/egrix_bias.spice
.include cells/egrix_inject.spice
.include cells/egrix_disc.spice
.include cells/egrix_trimdac.spice
.param pol=0
* VTH far from the signal's side holds the discriminator idle in either mode
.param vref_krum={tester_vref_krum} vth={vref_krum+0.18*(1-2*pol)} vcal_hi={tester_vcal_hi} vcal_lo={tester_vcal_lo} ileak=0 inj_en=0 inj_level=0 ib_trim={ib_trim_ceiling}
.param trim0=0 trim1=0 trim2=0 trim3=0 trim_sign=0 qstep=-0.01
Vdd vdd_src 0 {vdd}
Rdd vdd_src VDD 1
.include benches/fixture/sources.spice
.include benches/fixture/drivers.spice
Vq q_src 0 PWL(0 1.2 100n 1.2 101n {1.2+qstep}) ac 1

* BLOCKS, the preamplifier's loops closed at its pins
Xbias IB_PRE IB_KRUM IB_DISC IB_TRIM PB_KRUM VDD 0 egrix_bias
Xinject INJ INJ_EN VCAL_HI VCAL_LO CAL VDD 0 egrix_inject
Xpreamp IN OUT OUT BO BO LO LO CAL VREF_KRUM IB_KRUM IB_PRE PB_KRUM POL VDD 0 egrix_preamp
Xdisc OUT VTH POL TRIM_A TRIM_B IB_DISC HIT VDD 0 egrix_disc
Xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM_SIGN IB_TRIM VTH TRIM_A TRIM_B VDD 0 egrix_trimdac

* CHANNEL WIRE ESTIMATES
Cwire_out OUT 0 5f
Cwire_trim_a TRIM_A 0 0.8f
Cwire_trim_b TRIM_B 0 0.8f

.control
* OUTPUT NOISE
noise v(out) vq dec 20 1k 10g
setplot noise1
let noise_gain = onoise_spectrum[60] / inoise_spectrum[60]
set noise_gain = "$&noise_gain"
setplot noise2
let rms = onoise_total
setplot const

* SAME OPERATING POINT
* .noise solves its own operating point and goes on silently when that fails, so its gain
* at 1 MHz must agree with that of an .ac run
ac lin 1 1meg 1meg
let ac_gain = mag(v(out))
set ac_gain = "$&ac_gain"

* GAIN PER ELECTRON from a small step
save out vq#branch
tran 0.1n 1u
meas tran baseline avg v(out) from=50n to=99n
meas tran peak max v(out) from=100n to=1u
meas tran qin_gross integ vq#branch from=99n to=1u
* rshunt draws 2.4 pA through the step source at rest, 13 e- over the record
meas tran standing avg vq#branch from=50n to=99n
let qin = qin_gross - standing * (1u - 99n)
let electrons = qin / 1.602176634e-19
let gain = (peak - baseline) / electrons
let enc = noise2.rms / gain
let gain_uv = gain * 1e6
let rms_uv = noise2.rms * 1e6
echo "gain_uv_per_e = $&gain_uv"
echo "noise_uv = $&rms_uv"
let gain_error = abs($noise_gain / $ac_gain - 1)
echo "noise_gain_error = $&gain_error"
if gain_error < 0.01
  echo "enc_e = $&enc"
else
  echo "no ENC: the noise analysis ran at another operating point"
end
.endc
.end
