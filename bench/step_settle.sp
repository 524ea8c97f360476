step_settle: settling, division ratios and step sizes of two conversions in the whole converter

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

* Controller lines 3 ns after the rising edge, as the co-simulated controller's bridges give them.
* Track until the edge at 1225 ns (the opamp's CM servo settles within about 1.2 us of the wake);
* conversion A in cycles 1..9 (1225..2125 ns); one track cycle; conversion B from the edge at
* 2225 ns. smp marks each sampling cycle.
vtrk trk0 0 pwl(0 0 20n 0 20.3n {vccd} 1228n {vccd} 1228.3n 0 2128n 0 2128.3n {vccd} 2228n {vccd}
+ 2228.3n 0)
rtrk trk0 trk 200
vconv conv0 0 pwl(0 0 1228n 0 1228.3n {vccd} 2128n {vccd} 2128.3n 0 2228n 0 2228.3n {vccd})
rconv conv0 conv 200
vsmp smp0 0 pwl(0 0 1128n 0 1128.3n {vccd} 1228n {vccd} 1228.3n 0 2128n 0 2128.3n {vccd} 2228n
+ {vccd} 2228.3n 0)
rsmp smp0 smp 200
vcal cal0 0 0
rcal cal0 cal 200
vt4 t40 0 {vccd}
rt4 t40 t4 200
vt0 t00 0 0
rt0 t00 t0 200
rt1 t00 t1 200
rt2 t00 t2 200
rt3 t00 t3 200

* Input through 1 kohm: +200 mV for A (code 153: steps 6..8 straight, straight, crossed), then
* -200 mV for B (code 102: crossed, crossed, straight), changed while A converts
vip vip0 0 pwl(0 0.9 1700n 0.9 1705n 0.7)
vin vin0 0 pwl(0 0.7 1700n 0.7 1705n 0.9)
rip vip0 vinp 1k
rin vin0 vinn 1k

xadc vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda 0 gaydiv

.control
set num_threads=1
save v(xadc.outp) v(xadc.outn) v(xadc.hold) v(xadc.sh) v(xadc.ax) v(xadc.as)
+ v(xadc.xcdn.c1bp) v(xadc.xcdn.c1tp) v(xadc.xcdn.c1bn) v(xadc.xcdn.c1tn)
+ v(xadc.xcdn.c2bp) v(xadc.xcdn.c2tp) v(xadc.xcdn.c2bn) v(xadc.xcdn.c2tn)
tran 0.1n 3.051u 0 0.1n
echo "step_settle: transient done"

let r = v(xadc.outp) - v(xadc.outn)
let c1d = v(xadc.xcdn.c1bp) - v(xadc.xcdn.c1tp) - v(xadc.xcdn.c1bn) + v(xadc.xcdn.c1tn)
let c2d = v(xadc.xcdn.c2bp) - v(xadc.xcdn.c2tp) - v(xadc.xcdn.c2bn) + v(xadc.xcdn.c2tn)

* Held instants of conversion A, whose cycle k begins at 1225 + 100 (k - 1) ns. r(k - 1) is held
* through cycle k's high phase (C2 off the summing nodes), and C2's division from the fall, when
* its top opens, until C2 joins a summing node five gaps later. r0 is taken at the strobe: the
* comparator's kick moves the outputs for a few ns after the fall. The charge that C2 carries into
* an accumulation is set when its top opens: the division ratios take C2's voltage just before.
let ta = 1225e-9
let tb = 2225e-9

* ---- flip: hold closes in cycle 1 -> r0 at the strobe --------------------------------------------
meas tran th when v(xadc.hold)=0.8 rise=1
let t0h = ta + 49.5e-9
meas tran r0a find r at=$&t0h
let dev = abs(r - r0a)
let tend = ta + 50e-9
meas tran tfl when dev=1.953125e-3 fall=last from=$&th to=$&tend
let t_flip_ns = (tfl - th) * 1e9

* ---- divisions 1..3 of A: C2's voltage as its top opens, C1's before the first share -----------
meas tran ts1 when v(xadc.sh)=0.8 rise=1 from=$&ta
let tc1s = ts1 - 0.5e-9
meas tran c1_sampled find c1d at=$&tc1s
let tq = ta - 0.5e-9
meas tran c1_tracked find c1d at=$&tq
let td1 = ta + 49.5e-9
let td2 = ta + 149.5e-9
let td3 = ta + 249.5e-9
meas tran d1a find c2d at=$&td1
meas tran d2a find c2d at=$&td2
meas tran d3a find c2d at=$&td3
* division 1 settles against C2's voltage held 5 ns after the fall
let td1 = ta + 55e-9
meas tran d1h find c2d at=$&td1
let dev = abs(c2d - d1h)
let tend = ta + 50e-9
meas tran tdv when dev=1.953125e-3 fall=last from=$&ts1 to=$&tend
let t_div_ns = (tdv - ts1) * 1e9

* ---- accumulation 1 of A (crossed): from ax's rise; r1 held 25 ns into cycle 2 --------------------
let tfrom = ta + 50e-9
meas tran tax when v(xadc.ax)=0.8 rise=1 from=$&tfrom
let t1h = ta + 125e-9
meas tran r1a find r at=$&t1h
let dev = abs(r - r1a)
let tend = ta + 100e-9
meas tran tsx when dev=1.953125e-3 fall=last from=$&tax to=$&tend
let t_acc_x_ns = (tsx - tax) * 1e9

* ---- conversion B: the same instants, 1 us later; accumulation 1 straight -----------------------
let t0h = tb + 49.5e-9
meas tran r0b find r at=$&t0h
meas tran ts1b when v(xadc.sh)=0.8 rise=1 from=$&tb
let tc1s = ts1b - 0.5e-9
meas tran c1_sampled_b find c1d at=$&tc1s
let td1 = tb + 49.5e-9
let td2 = tb + 149.5e-9
let td3 = tb + 249.5e-9
meas tran d1b find c2d at=$&td1
meas tran d2b find c2d at=$&td2
meas tran d3b find c2d at=$&td3
let tfrom = tb + 50e-9
meas tran tas when v(xadc.as)=0.8 rise=1 from=$&tfrom
let t1h = tb + 125e-9
meas tran r1b find r at=$&t1h
let dev = abs(r - r1b)
let tend = tb + 100e-9
meas tran tss when dev=1.953125e-3 fall=last from=$&tas to=$&tend
let t_acc_s_ns = (tss - tas) * 1e9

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

* ---- division ratios: the first against what C1 holds once its reference switches opened -------
let e1a = abs(d1a / c1_sampled / 0.5 - 1) * 100
let e2a = abs(d2a / d1a / 0.5 - 1) * 100
let e3a = abs(d3a / d2a / 0.5 - 1) * 100
let e1b = abs(d1b / c1_sampled_b / 0.5 - 1) * 100
let e2b = abs(d2b / d1b / 0.5 - 1) * 100
let e3b = abs(d3b / d2b / 0.5 - 1) * 100
let division_in_converter_pct = e1a
if e2a > division_in_converter_pct
  let division_in_converter_pct = e2a
end
if e3a > division_in_converter_pct
  let division_in_converter_pct = e3a
end
if e1b > division_in_converter_pct
  let division_in_converter_pct = e1b
end
if e2b > division_in_converter_pct
  let division_in_converter_pct = e2b
end
if e3b > division_in_converter_pct
  let division_in_converter_pct = e3b
end
* the reference switches' charge as they open: a gain of the whole reference, printed apart
let reference_gain_pct = (c1_sampled / c1_tracked - 1) * 100

* ---- steps 6..8 of both conversions: size against C2's own division -----------------------------
* Step k moves r by C2's held voltage after division k (C2 = CA). What is left over is charge that
* no division explains: the error that follows the decision (failure F39).
let t5 = ta + 525e-9
let t6 = ta + 625e-9
let t7 = ta + 725e-9
let t8 = ta + 825e-9
meas tran a5 find r at=$&t5
meas tran a6 find r at=$&t6
meas tran a7 find r at=$&t7
meas tran a8 find r at=$&t8
let tk = ta + 549.5e-9
meas tran da6 find c2d at=$&tk
let tk = ta + 649.5e-9
meas tran da7 find c2d at=$&tk
let tk = ta + 749.5e-9
meas tran da8 find c2d at=$&tk
let t5 = tb + 525e-9
let t6 = tb + 625e-9
let t7 = tb + 725e-9
let t8 = tb + 825e-9
meas tran b5 find r at=$&t5
meas tran b6 find r at=$&t6
meas tran b7 find r at=$&t7
meas tran b8 find r at=$&t8
let tk = tb + 549.5e-9
meas tran db6 find c2d at=$&tk
let tk = tb + 649.5e-9
meas tran db7 find c2d at=$&tk
let tk = tb + 749.5e-9
meas tran db8 find c2d at=$&tk
* Size errors in mV, |step| - |division|, for steps 6..8 of A and of B. A charge that follows the
* decision changes every step's size alike (f); an offset of the summing nodes moves r the same way
* whatever the decision (o), which ota_offset judges. A rising step's error is f + o and a falling
* one's f - o, so f is the mean of the two signs' mean errors and o half their difference. Which
* sign each step takes follows the untrimmed comparator's decisions; six steps of one sign cannot
* be told apart: 10 mV, a miss.
let pa6 = a6 - a5
let pa7 = a7 - a6
let pa8 = a8 - a7
let pb6 = b6 - b5
let pb7 = b7 - b6
let pb8 = b8 - b7
let epa6 = (abs(pa6) - abs(da6)) * 1e3
let epa7 = (abs(pa7) - abs(da7)) * 1e3
let epa8 = (abs(pa8) - abs(da8)) * 1e3
let epb6 = (abs(pb6) - abs(db6)) * 1e3
let epb7 = (abs(pb7) - abs(db7)) * 1e3
let epb8 = (abs(pb8) - abs(db8)) * 1e3
let rising = 0
let falling = 0
let sum_rising = 0
let sum_falling = 0
foreach step pa6 pa7 pa8 pb6 pb7 pb8
  let p = $step
  let e = e$step
  if p > 0
    let rising = rising + 1
    let sum_rising = sum_rising + e
  else
    let falling = falling + 1
    let sum_falling = sum_falling + e
  end
  echo "step $step: $&p V, size error $&e mV"
end
let step_sign_error_mv = 10
let step_offset_mv = 0
if rising > 0
  if falling > 0
    let mean_rising = sum_rising / rising
    let mean_falling = sum_falling / falling
    let step_sign_error_mv = abs(mean_rising + mean_falling) / 2
    let step_offset_mv = (mean_rising - mean_falling) / 2
  end
end
if step_sign_error_mv > 9
  echo "step_settle: steps 6..8 took one sign in both conversions"
end
let step_x_mv = (r1a - r0a) * 1e3
let step_s_mv = (r1b - r0b) * 1e3

print settle_ns t_flip_ns t_div_ns t_acc_x_ns t_acc_s_ns step_x_mv step_s_mv r0a r0b
print division_in_converter_pct e1a e2a e3a e1b e2b e3b reference_gain_pct c1_tracked c1_sampled
print d1a d2a d3a d1b d2b d3b c1_sampled_b
print step_sign_error_mv step_offset_mv rising falling
.endc
.end
