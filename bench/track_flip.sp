track_flip: the first decision after a track-state output of the other sign (A3)

.include ../netlist/gaydiv.spice

vdd vdda 0 {vdd}
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vclk clk0 0 pulse(0 {vccd} 25n 0.5n 0.5n 49.5n 100n)
rclk clk0 clk 50
vpd pd0 0 pwl(0 {vccd} 10n {vccd} 10.5n 0)
rpd pd0 pd 50

* track until the edge at 1025 ns, then cycle 1 of a conversion
vtrk trk0 0 pwl(0 0 20n 0 20.5n {vccd} 1026n {vccd} 1026.3n 0)
rtrk trk0 trk 200
vsmp smp0 0 pwl(0 0 926n 0 926.3n {vccd} 1026n {vccd} 1026.3n 0)
rsmp smp0 smp 200
vconv conv0 0 pwl(0 0 1026n 0 1026.3n {vccd})
rconv conv0 conv 200
vcal cal0 0 pwl(0 0 300n 0 300.3n {vccd} 500n {vccd} 500.3n 0)
rcal cal0 cal 200
vt4 t40 0 {vccd}
rt4 t40 t4 200
vt0 t00 0 0
rt0 t00 t0 200
rt1 t00 t1 200
rt2 t00 t2 200
rt3 t00 t3 200

* input: +-1 mV differential through 1 kohm (set in the runs)
vip vip0 0 dc 0.8
vin vin0 0 dc 0.8
rip vip0 vinp 1k
rin vin0 vinn 1k

xadc vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda 0 gaydiv

.control
set num_threads=1
save v(xadc.outp) v(xadc.outn) v(xadc.pop) v(xadc.pon) v(sgn)

* run a: the opamp's load nfet on the sump side 8 mV low (track output about -50 mV), r0 = +1 mV
alter @m.xadc.xota.xm7a.msky130_fd_pr__nfet_01v8[delvto] = -0.008
alter vip dc = 0.8005
alter vin dc = 0.7995
tran 0.1n 1.12u 0 0.1n
let r = v(xadc.outp) - v(xadc.outn)
let p = v(xadc.pop) - v(xadc.pon)
meas tran trk_a find r at=1020n
meas tran r0_a find r at=1074n
meas tran sgn_a find v(sgn) at=1110n
meas tran p_a find p at=1074n
let p_a_mv = p_a * 1e3
let trk_a_mv = trk_a * 1e3
let r0_a_mv = r0_a * 1e3

* run b: the same nfet 8 mV high (track output about +50 mV), r0 = -1 mV
alter @m.xadc.xota.xm7a.msky130_fd_pr__nfet_01v8[delvto] = 0.008
alter vip dc = 0.7995
alter vin dc = 0.8005
tran 0.1n 1.12u 0 0.1n
let r = v(xadc.outp) - v(xadc.outn)
let p = v(xadc.pop) - v(xadc.pon)
meas tran trk_b find r at=1020n
meas tran r0_b find r at=1074n
meas tran sgn_b find v(sgn) at=1110n
meas tran p_b find p at=1074n
let p_b_mv = p_b * 1e3
let trk_b_mv = trk_b * 1e3
let r0_b_mv = r0_b * 1e3

* count the wrong decisions: sgn high for r0 > 0
let wrong_decisions = 0
if sgn_a < 0.8
  let wrong_decisions = wrong_decisions + 1
end
if sgn_b > 0.8
  let wrong_decisions = wrong_decisions + 1
end
print wrong_decisions trk_a_mv r0_a_mv p_a_mv sgn_a trk_b_mv r0_b_mv p_b_mv sgn_b
.endc
.end
