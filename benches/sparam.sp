sparam bench: S11, S21, S22 and S12 in both modes, and the gain step
* ----------------------------------------------------------------------------
* sparam.sp    S-parameters and gain step, both modes
* ----------------------------------------------------------------------------
* The source EMF is 2 V, so S11 = v(rfin) - 1 and S21 is the voltage across
* the load, v(rfout) - v(vss_pin), into the 75 ohm reference. The source
* returns to the board ground and the load, the tuner splitter's 75 ohm ||
* 0.3 pF, to the IP's VSS pin.
*
* For S22 and S12 the input source is turned off and idrive, a 1 A current
* across the 75 ohm load, stands for a 75 V EMF behind 75 ohm (its Norton
* form), so S22 = v(rfout) - v(vss_pin) over 37.5, less 1, and S12 = v(rfin)
* over 37.5. The 0.3 pF stays on the output, as in the stability bench.

.include benches/amplifier.spice

vsig   sig    0       dc 0 ac 2
rsrc   sig    rfin    75      noisy=0
idrive vss_pin rfout  dc 0 ac 0

.csparam mode_high = {vdd}

.control
save v(rfin) v(rfout) v(vss_pin)

* high gain
ac lin 116 50e6 1.2e9
let s11_db = db(v(rfin) - 1)
let s21_db = db(v(rfout) - v(vss_pin))
meas ac s11_hg_db max s11_db
meas ac s21_hg_db min s21_db
meas ac s21_hg_peak_db max s21_db
meas ac s21_hg_500_db find s21_db at=500e6
echo "s11_hg_db = $&s11_hg_db"
echo "s21_hg_db = $&s21_hg_db"
echo "s21_hg_peak_db = $&s21_hg_peak_db"
let flatness = s21_hg_peak_db - s21_hg_db
echo "flatness_hg_db = $&flatness"
set hg_500 = "$&s21_hg_500_db"

* high linearity
alter vmode dc = mode_high
ac lin 116 50e6 1.2e9
let s11_db = db(v(rfin) - 1)
let s21_db = db(v(rfout) - v(vss_pin))
meas ac s11_lg_db max s11_db
meas ac s21_lg_db min s21_db
meas ac s21_lg_500_db find s21_db at=500e6
echo "s11_lg_db = $&s11_lg_db"
echo "s21_lg_db = $&s21_lg_db"
let gain_step = $hg_500 - s21_lg_500_db
echo "gain_step_db = $&gain_step"

* MODE left open: the pull-down must select high gain
alter vmode dc = mode_high
alter rmode = 1e12
ac lin 116 50e6 1.2e9
let s21_db = db(v(rfout) - v(vss_pin))
meas ac s21_open_db min s21_db
meas ac s21_open_500_db find s21_db at=500e6
let open_error = s21_open_500_db - $hg_500
echo "s21_open_db = $&s21_open_db"
echo "s21_open_error_db = $&open_error"

* output driven, high gain
alter rmode = 1e3
alter vmode dc = 0
alter vsig ac = 0
alter idrive ac = 1
ac lin 116 50e6 1.2e9
let s22_db = db((v(rfout) - v(vss_pin)) / 37.5 - 1)
let s12_db = db(v(rfin) / 37.5)
meas ac s22_hg_db max s22_db
meas ac s12_hg_db max s12_db
echo "s22_hg_db = $&s22_hg_db"
echo "s12_hg_db = $&s12_hg_db"

* output driven, high linearity
alter vmode dc = mode_high
ac lin 116 50e6 1.2e9
let s22_db = db((v(rfout) - v(vss_pin)) / 37.5 - 1)
let s12_db = db(v(rfin) / 37.5)
meas ac s22_lg_db max s22_db
meas ac s12_lg_db max s12_db
echo "s22_lg_db = $&s22_lg_db"
echo "s12_lg_db = $&s12_lg_db"
.endc
.end
