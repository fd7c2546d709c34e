gmid sweeps of nfet_01v8 and pfet_01v8 for the sizing tables
* ----------------------------------------------------------------------------
* gmid.sp    device sweeps for sizing tables
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.temp 27

* ----------------------------------------------------------------------------
* Sweep sources
* ----------------------------------------------------------------------------
* Each device is 10 um in two 5 um fingers with 0.29 um drain and source strips.
* The pfet gate follows vdd less the nfet gate voltage, so one sweep gives both.
vgs    ng     0      0
vsup   vdd    0      1.8
epg    pg     vdd    ng     0      -1

* ----------------------------------------------------------------------------
* Devices at |VDS| = 0.9 V
* ----------------------------------------------------------------------------
vdn015 dn015  0      0.9
xn015  dn015  ng     0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdp015 dp015  0      0.9
xp015  dp015  pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdn018 dn018  0      0.9
xn018  dn018  ng     0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdp018 dp018  0      0.9
xp018  dp018  pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdn030 dn030  0      0.9
xn030  dn030  ng     0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.3  nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdp030 dp030  0      0.9
xp030  dp030  pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.3  nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdn050 dn050  0      0.9
xn050  dn050  ng     0      0      sky130_fd_pr__nfet_01v8 w=10 l=0.5  nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdp050 dp050  0      0.9
xp050  dp050  pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=0.5  nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdn100 dn100  0      0.9
xn100  dn100  ng     0      0      sky130_fd_pr__nfet_01v8 w=10 l=1    nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
vdp100 dp100  0      0.9
xp100  dp100  pg     vdd    vdd    sky130_fd_pr__pfet_01v8 w=10 l=1    nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
* gm, gds, cgg, vth and vdsat of every device, then the drain currents
save @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[gds] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[vth] @m.xn015.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[gds] @m.xp015.msky130_fd_pr__pfet_01v8[cgg] @m.xp015.msky130_fd_pr__pfet_01v8[vth] @m.xp015.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xn018.msky130_fd_pr__nfet_01v8[gm] @m.xn018.msky130_fd_pr__nfet_01v8[gds] @m.xn018.msky130_fd_pr__nfet_01v8[cgg] @m.xn018.msky130_fd_pr__nfet_01v8[vth] @m.xn018.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xp018.msky130_fd_pr__pfet_01v8[gm] @m.xp018.msky130_fd_pr__pfet_01v8[gds] @m.xp018.msky130_fd_pr__pfet_01v8[cgg] @m.xp018.msky130_fd_pr__pfet_01v8[vth] @m.xp018.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xn030.msky130_fd_pr__nfet_01v8[gm] @m.xn030.msky130_fd_pr__nfet_01v8[gds] @m.xn030.msky130_fd_pr__nfet_01v8[cgg] @m.xn030.msky130_fd_pr__nfet_01v8[vth] @m.xn030.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xp030.msky130_fd_pr__pfet_01v8[gm] @m.xp030.msky130_fd_pr__pfet_01v8[gds] @m.xp030.msky130_fd_pr__pfet_01v8[cgg] @m.xp030.msky130_fd_pr__pfet_01v8[vth] @m.xp030.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[gds] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[vth] @m.xn050.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[gds] @m.xp050.msky130_fd_pr__pfet_01v8[cgg] @m.xp050.msky130_fd_pr__pfet_01v8[vth] @m.xp050.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[gds] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[vth] @m.xn100.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[gds] @m.xp100.msky130_fd_pr__pfet_01v8[cgg] @m.xp100.msky130_fd_pr__pfet_01v8[vth] @m.xp100.msky130_fd_pr__pfet_01v8[vdsat]
save vdn015#branch vdp015#branch vdn018#branch vdp018#branch vdn030#branch vdp030#branch vdn050#branch vdp050#branch vdn100#branch vdp100#branch
dc vgs 0 1.8 0.01
set wr_singlescale
set wr_vecnames
wrdata build/devices/gmid.dat all
.endc
.end
