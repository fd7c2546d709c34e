startup bench: power-up settling and supply power, both modes
* ----------------------------------------------------------------------------
* startup.sp    supply and reference ramp together in 1 us
* ----------------------------------------------------------------------------
* The reference source draws from the board supply, so the supply current
* holds IREF too. Coarse 0.5 ns steps resolve settling, not RF ringing.

.include benches/core.spice

vsupply supply   0        dc 0 pwl(0 0 1u {vdd})
lvdd    supply   vdd_wire 1n
rvdd    vdd_wire vdd_pin  0.314
lvss    0        vss_wire 1n
rvss    vss_wire vss_pin  0.314
iref    supply   iref_pin dc 0 pwl(0 0 1u 100u)
rmodelo mode     0        1k
rmodehi mode     supply   1e12

rsrc   rfin   0       75
rload  rfout  vss_pin 75
cload  rfout  vss_pin 0.3p

.control
save i(vsupply)
set wr_singlescale
set wr_vecnames

* high gain
tran 0.5n 15u 0 0.5n
wrdata startup_hg.dat i(vsupply)

* high linearity: MODE tied to the supply, so it follows the ramp
alter rmodelo = 1e12
alter rmodehi = 1k
tran 0.5n 15u 0 0.5n
wrdata startup_lg.dat i(vsupply)
.endc
.end
