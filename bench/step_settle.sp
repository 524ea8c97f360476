step_settle: settling of the flip, a division and both accumulations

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
* track until the edge at 1025 ns; conversion A in 1025..1925 ns; track; conversion B from 2025 ns
vtrk trk0 0 pwl(0 0 20n 0 20.5n {vccd} 1026n {vccd} 1026.3n 0 1926n 0 1926.3n {vccd} 2026n {vccd}
+ 2026.3n 0)
rtrk trk0 trk 200
vconv conv0 0 pwl(0 0 1026n 0 1026.3n {vccd} 1926n {vccd} 1926.3n 0 2026n 0 2026.3n {vccd})
rconv conv0 conv 200
* smp: the track cycle that ends each conversion's sampling
vsmp smp0 0 pwl(0 0 926n 0 926.3n {vccd} 1026n {vccd} 1026.3n 0 1926n 0 1926.3n {vccd} 2026n {vccd}
+ 2026.3n 0)
rsmp smp0 smp 200
vcal cal0 0 pwl(0 0 300n 0 300.3n {vccd} 500n {vccd} 500.3n 0)
rcal cal0 cal 200
vt4 t40 0 {vccd}
rt4 t40 t4 200
vt0 t00 0 0
rt0 t00 t0 200
rt1 t00 t1 200
rt2 t00 t2 200
rt3 t00 t3 200
* input: +200 mV, then -200 mV from 1.5 us (after conversion A's sampling), through 1 kohm
vip vip0 0 pwl(0 0.9 1500n 0.9 1505n 0.7)
vin vin0 0 pwl(0 0.7 1500n 0.7 1505n 0.9)
rip vip0 vinp 1k
rin vin0 vinn 1k

xadc vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda 0 gaydiv

.control
set num_threads=1
save v(xadc.outp) v(xadc.outn) v(xadc.xcdn.c2bp) v(xadc.xcdn.c2bn) v(xadc.hold) v(xadc.sh) v(xadc.top)
+ v(xadc.ax) v(xadc.as) v(clk)
tran 0.1n 2.13u 0 0.1n
let r = v(xadc.outp) - v(xadc.outn)
let c2d = v(xadc.xcdn.c2bp) - v(xadc.xcdn.c2bn)
* conversion A: flip (hold rises) to the strobe at 1075 ns
meas tran th when v(xadc.hold)=0.9 rise=1
meas tran r0a find r at=1074n
let dev = abs(r - r0a)
meas tran tfl when dev=1.95e-3 fall=last from=$&th to=1074n
let t_flip_ns = (tfl - th) * 1e9
* division 1 (sh rises in 1025..1075 ns; tops open at the fall, 1075 ns)
meas tran ts1 when v(xadc.sh)=0.9 rise=1 from=1025n
meas tran d1 find c2d at=1074n
let dev = abs(c2d - d1)
meas tran tdv when dev=1.95e-3 fall=last from=$&ts1 to=1074n
let t_div_ns = (tdv - ts1) * 1e9
* accumulation 1 of A: crossed, from ax's rise to the next rise at 1125 ns
meas tran tax when v(xadc.ax)=0.9 rise=1 from=1075n
meas tran r1a find r at=1124n
let dev = abs(r - r1a)
meas tran tsx when dev=1.95e-3 fall=last from=$&tax to=1124n
let t_acc_x_ns = (tsx - tax) * 1e9
let step_x_mv = (r1a - r0a) * 1e3
* division 2 of A: C2's voltage at the end of division 2 against division 1
meas tran d2 find c2d at=1174n
let div_ratio = d2 / d1
let div_err_pct = (div_ratio - 0.5) / 0.5 * 100
* conversion B: accumulation 1 is straight, from as's rise after 2075 ns to the rise at 2125 ns
meas tran r0b find r at=2074n
meas tran tas when v(xadc.as)=0.9 rise=1 from=2076n
meas tran r1b find r at=2124n
let dev = abs(r - r1b)
meas tran tss when dev=1.95e-3 fall=last from=$&tas to=2124n
let t_acc_s_ns = (tss - tas) * 1e9
let step_s_mv = (r1b - r0b) * 1e3
let settle_ns = t_flip_ns
if t_div_ns > settle_ns
  let settle_ns = t_div_ns
end
if t_acc_x_ns > settle_ns
  let settle_ns = t_acc_x_ns
end
if t_acc_s_ns > settle_ns
  let settle_ns = t_acc_s_ns
end
print settle_ns t_flip_ns t_div_ns t_acc_x_ns t_acc_s_ns
print step_x_mv step_s_mv r0a r0b div_ratio div_err_pct
.endc
.end
