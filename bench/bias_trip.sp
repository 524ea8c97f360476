bias_trip: the vdda at which bias_ok rises on a slow supply ramp, and where it falls again

.include bias_loads.spice

* ---- supply: up to 1.40 V in 2 us with pd low, where the core starts; then 0.1 V/us up to
* 1.70 V and back down to 1.45 V; last, to the corner's supply in 0.5 us, held there ----
vs   vs 0 pwl(0 0 2u 1.40 5u 1.70 7.5u 1.45 8u {vdd} 9u {vdd})
vmb  vs vdda 0
rpd  0 pd 1k
rpdb vs pd_b 1k
vrp  vrpsrc 0 1.3
vrn  vrnsrc 0 0.3
rrp  vrpsrc vrefp 50
rrn  vrnsrc vrefn 50
xb pd pd_b vrefp vrefn vcm vsum ota pre trim ok vdda 0 bias
xro rota pd_b vs rxota
vio rota ota 0
xrp pre trim pd_b vs rxpre
* bias_ok drives clkgen and the controller's bridge: one logic input
xlok okl ok 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rlok vs okl 100k

.option method=gear

.control
set num_threads=1
save v(vs) v(ok) i(vio)
tran 1n 9u 0 5n

* Levels are read from the samples, never from a failing meas: the first sample past a level.
* rise: vdda where bias_ok first passes half of vdda on the way up (the ramp's top, 1.70 V, with
* rose = 0, if it never does); fall: the same on the way down (1.45 V, fell = 0, if it never does)
let mk = (time ge 2u) and (time le 5u) and (v(ok) gt 0.5*v(vs))
let trise = vecmin(time + 1*(1 - mk))
let rise_vdda = 1.70
let rose = 0
if trise < 5u
  meas tran rise_vdda find v(vs) at=$&trise
  let rose = 1
end
let mk = (time gt trise) and (time le 7.5u) and (v(ok) lt 0.5*v(vs))
let tfall = vecmin(time + 1*(1 - mk))
let fall_vdda = 1.45
let fell = 0
if tfall < 7.5u
  meas tran fall_vdda find v(vs) at=$&tfall
  let fell = 1
end
* the two differ by the hysteresis and by the comparator's lag on this ramp, both ways
let hysteresis_mv = (rise_vdda - fall_vdda)*1e3

* a false 'ok' below the range: the highest bias_ok over vdda 1.0..1.45 V on the way up
let ok_low_v = vecmax(v(ok)*((v(vs) gt 1.0) and (v(vs) lt 1.45) and (time lt 5u)))
meas tran iota avg i(vio) from=4.9u to=5u
let ib_ota_ua = iota*1e6

* bias_ok at the corner's supply, 1 us after the third ramp began: 1 is high
meas tran okv avg v(ok) from=8.9u to=9u
meas tran vend avg v(vs) from=8.9u to=9u
let ok_at_vdd = okv/vend

print rise_vdda rose fall_vdda fell hysteresis_mv ok_low_v ib_ota_ua ok_at_vdd
.endc
.end
