quiet bench: output ripple with no input after a current kick, both modes
* ----------------------------------------------------------------------------
* quiet.sp    300 ns after a 1 mA, 0.5 ns kick
* ----------------------------------------------------------------------------
* The kick enters at RFIN. An oscillation keeps the output moving in the last
* 100 ns, where the peak-to-peak value is taken.
*
* The ripple is about 1 uV, near ngspice's default vntol, so under the default
* tolerances its last digits follow the step sequence. Tight tolerances make it
* converge, so ngspice chooses the steps, up to 100 ps, and the run stays
* within the run time of the plan.

.include benches/amplifier.spice

rsrc   rfin   0       75
ikick  0      rfin    dc 0 pulse(0 1m 5n 50p 50p 0.5n 1)

.csparam mode_high = {vdd}
.option reltol=1e-5 vntol=1e-8

.control
save v(rfout)

* high gain
tran 10p 300n 0 100p
meas tran ripple_hg pp v(rfout) from=200n to=300n
let ripple_hg_mv = ripple_hg * 1000
echo "ripple_hg_mv = $&ripple_hg_mv"
set hg_mv = "$&ripple_hg_mv"

* high linearity
alter vmode dc = mode_high
tran 10p 300n 0 100p
meas tran ripple_lg pp v(rfout) from=200n to=300n
let ripple_lg_mv = ripple_lg * 1000
echo "ripple_lg_mv = $&ripple_lg_mv"

* worse mode
let ripple_mv = ripple_lg_mv
if $hg_mv > ripple_lg_mv
  let ripple_mv = $hg_mv
end
echo "ripple_mv = $&ripple_mv"
.endc
.end
