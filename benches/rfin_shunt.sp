rfin_shunt bench: worst S11 in both modes against extra shunt capacitance at RFIN
* ----------------------------------------------------------------------------
* rfin_shunt.sp    S11 against extra RFIN shunt capacitance
* ----------------------------------------------------------------------------
* cpad stands for the pad and ESD capacitance that a user adds at RFIN. It
* returns to the board ground, as the source does. The grid is the sparam
* bench's, so the first row repeats its S11 figures. allband.rfin_shunt reads
* rfin_shunt.dat and finds where S11 crosses the limit.

.include benches/amplifier.spice

vsig   sig    0       dc 0 ac 2
rsrc   sig    rfin    75      noisy=0
cpad   rfin   0       0

.csparam mode_high = {vdd}

.control
save v(rfin)
echo "c_shunt_ff s11_hg_db s11_lg_db" > rfin_shunt.dat

foreach femtofarads 0 50 100 150 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500
  let farads = $femtofarads * 1e-15
  alter cpad c = $&farads

  * high gain
  alter vmode dc = 0
  ac lin 116 50e6 1.2e9
  let s11_db = db(v(rfin) - 1)
  let worst_hg = vecmax(s11_db)
  set hg = "$&worst_hg"

  * high linearity
  alter vmode dc = mode_high
  ac lin 116 50e6 1.2e9
  let s11_db = db(v(rfin) - 1)
  let worst_lg = vecmax(s11_db)
  echo "$femtofarads $hg $&worst_lg" >> rfin_shunt.dat
end
.endc
.end
