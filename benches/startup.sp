startup bench: power-up settling and supply power, both modes
* ----------------------------------------------------------------------------
* startup.sp    supply and reference ramp together in 1 us
* ----------------------------------------------------------------------------
* The reference source draws from the board supply, so the supply current
* holds IREF too. The 0.5 ns steps resolve settling, not RF ringing.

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

* Each mode powers up twice. A coarse 15 us run, at steps up to 20 ns, gives
* the final current and the supply current after the fine run stops; past the
* ramp it follows the fine run well within 0.1 % of the final current. The fine
* run, at 0.5 ns steps, gives the settling time. It is paused by point count and
* never by time, because a stop at a time sets a breakpoint that moves the
* steps, so its steps are those of a whole 15 us run. It is left 0.1 us after
* the last point outside 1 % of the final current in either run, and the post
* script checks the coarse run from there on.
.control
save i(vsupply)
set wr_singlescale
set wr_vecnames
set pass = 0

foreach mode hg lg
  * high linearity: MODE tied to the supply, so it follows the ramp
  if $pass > 0
    alter rmodelo = 1e12
    alter rmodehi = 1k
  end
  set pass = 1

  * final current
  tran 0.5n 15u 0 20n
  wrdata startup_{$mode}_coarse.dat i(vsupply)
  let current = abs(i(vsupply))
  let tail = time ge (time[length(time) - 1] - 0.5u)
  let final = mean(current * tail) / mean(tail)
  let leave = vecmax(time * (abs(current - final) gt (0.01 * final)))
  set final = "$&final"
  set leave = "$&leave"

  * settling, 1 us to the first pause, then 50 ns between checks
  stop after 2000
  tran 0.5n 15u 0 0.5n
  let done = 0
  while done < 1
    let now = time[length(time) - 1]
    let last = vecmax(time * (abs(abs(i(vsupply)) - $final) gt (0.01 * $final)))
    if (now ge ($leave + 0.1u)) * (now ge (last + 0.1u)) + (now ge 14.999u) > 0
      let done = 1
    else
      delete all
      let next = length(time) + 100
      stop after $&next
      resume
    end
  end
  delete all
  wrdata startup_{$mode}.dat i(vsupply)
end
.endc
.end
