sparam bench: S11 in both modes, high-gain S21 and the gain step
* ----------------------------------------------------------------------------
* sparam.sp    S11, S21 and gain step, both modes
* ----------------------------------------------------------------------------
* The source EMF is 2 V, so S11 = v(rfin) - 1 and S21 is the voltage across
* the load, v(rfout) - v(vss_pin), into the 75 ohm reference. The source
* returns to the board ground and the load, the tuner splitter's 75 ohm ||
* 0.3 pF, to the IP's VSS pin.

.include benches/amplifier.spice

vsig   sig    0       dc 0 ac 2
rsrc   sig    rfin    75      noisy=0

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
.endc
.end
