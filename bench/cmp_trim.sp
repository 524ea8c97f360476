cmp_trim: comparator trip from the latch's decisions, at the trimmed code and at the reset code

* supplies, reference, clock, power-down and reset
vdd vdda 0 {vdd}
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vclk clk0 0 pulse(0 {vccd} 25n 0.5n 0.5n 49.5n 100n)
rclk clk0 clk 50
vpd pd0 0 pwl(0 {vccd} 20n {vccd} 20.5n 0)
rpd pd0 pd 50
vrst rstn 0 pwl(0 0 50n 0 50.5n {vccd})

* comparator and its neighbours
xbias pd_a pd_a_b vrefp vrefn vcm vsum ib_ota ib_pre ib_trim bias_ok vdda 0 bias
xpre inp inn pop pon vcm calp calp_b tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b
+ ib_pre ib_trim pd_a vdda 0 preamp
xlat pop pon strobe q q_b vdda 0 latch
xcg clk pd trk conv cal smp t0 t1 t2 t3 t4 q q_b bias_ok az az_b rst rst_b trkp trkp_b sh sh_b
+ tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b c1 c1_b c2 c2_b strobe calp calp_b
+ tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b sgn rdy pd_a pd_a_b vdda 0 clkgen
cwpp pop 0 3f
cwpn pon 0 3f
cwvcm vcm 0 30f
cwvsm vsum 0 30f

* opamp held in track
* The preamp's trip moves with its input common mode, so the trip is found at the common mode
* that the opamp's CMFB gives in this draw. The opamp stays in track for the whole run: az held
* on by the bench, both summing nodes on vsum through the reset switch's ~400 ohm, with CA and C2
* on each. Its outputs are read for their common mode only.
xota sump sumn oop oon vcm ib_ota azh azh_b c1 c1_b c2 c2_b pd_a vdda 0 ota
vaz azs 0 {vdd}
raz azs azh 200
vazb azbs 0 0
razb azbs azh_b 200
rsp sump vsum 400
rsn sumn vsum 400
csp sump 0 1p
csn sumn 0 1p
* wire, the network's hold switch and the preamp's open input switch
cop oop 0 30f
con oon 0 30f

* network phase lines: a few switch gates and boosters each
cl1 az 0 30f
cl2 az_b 0 30f
cl3 rst 0 30f
cl4 rst_b 0 30f
cl5 trkp 0 60f
cl6 trkp_b 0 60f
cl7 sh 0 20f
cl8 sh_b 0 20f
cl9 tc1 0 20f
cl10 tc1_b 0 20f
cl11 top 0 20f
cl12 top_b 0 20f
cl13 c2r 0 20f
cl14 c2r_b 0 20f
cl15 as 0 40f
cl16 as_b 0 40f
cl17 ax 0 40f
cl18 ax_b 0 40f
cl19 hold 0 20f
cl20 hold_b 0 20f

* controller
abin [rdy sgn pd rstn clk] [drdy dsgn dpd drstn dclk] in_br
.model in_br adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=0.1n fall_delay=0.1n)
actrl [drdy dsgn dpd drstn dclk]
+ [dsmp dready dvalid ddsub dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dt4 dt3 dt2 dt1 dt0 dcal dconv dtrk] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/gaydiv_ctrl_cosim.so"
about [dtrk dconv dcal dsmp dt0 dt1 dt2 dt3 dt4] [trk0 conv0 cal0 smp0 ct0 ct1 ct2 ct3 ct4] out_br
.model out_br dac_bridge(out_low=0 out_high={vccd} t_rise=0.3n t_fall=0.3n)
rtrk trk0 trk 200
rconv conv0 conv 200
rcal cal0 cal 200
rsmp smp0 smp 200
bcode code 0 v = (v(ct0) + 2*v(ct1) + 4*v(ct2) + 8*v(ct3) + 16*v(ct4)) / {vccd}

* trim lines: the controller's code, then the reset code 16 after the seventh decision
bu u 0 v = max(0, min(1, v(cnt) - 6))
bt0 t00 0 v = v(ct0) * (1 - v(u))
bt1 t10 0 v = v(ct1) * (1 - v(u))
bt2 t20 0 v = v(ct2) * (1 - v(u))
bt3 t30 0 v = v(ct3) * (1 - v(u))
bt4 t40 0 v = v(ct4) * (1 - v(u)) + {vccd} * v(u)
rt0 t00 t0 200
rt1 t10 t1 200
rt2 t20 t2 200
rt3 t30 t3 200
rt4 t40 t4 200

* bisection on the preamp's differential input
* In each conversion cycle the latch decides at the clock's fall and clkgen captures sgn a few
* gaps later; 24.5 ns after the fall the bench moves the input one step against that decision
* (window wa), then counts the step (wb). The step halves every decision: 4 mV down to 62.5 uV
* at the trimmed code (vdt, reach 8 mV), then 16 mV down to 62.5 uV at code 16 (vdu, reach
* 32 mV). Track cycles are skipped.
vwa wa 0 pulse(0 1 100n 1n 1n 8n 100n)
vwb wb 0 pulse(0 1 112n 1n 1n 2n 100n)
ben en 0 v = v(conv) / {vccd}
bsg s 0 v = 2 * v(sgn) / {vdd} - 1
bcn 0 cnt i = 1p * v(en) * v(wb) / 3n
ccn cnt 0 1p
bst step 0 v = v(cnt) < 6.5 ? 4m * pow(0.5, floor(v(cnt) + 0.5)) : 16m * pow(0.5, floor(v(cnt) + 0.5) - 7)
bvt 0 vdt i = -1p * v(step) * v(s) * (1 - v(u)) * v(en) * v(wa) / 9n
cvt vdt 0 1p
bvu 0 vdu i = -1p * v(step) * v(s) * v(u) * (v(cnt) < 15.5 ? 1 : 0) * v(en) * v(wa) / 9n
cvu vdu 0 1p
bvd vd 0 v = v(vdt) * (1 - v(u)) + v(vdu) * v(u)

* opamp outputs as the preamp sees them: the bench's vd about the opamp's own common mode
bocm ocm 0 v = 0.5 * (v(oop) + v(oon))
bvp inps 0 v = v(ocm) + 0.5 * v(vd)
bvn inns 0 v = v(ocm) - 0.5 * v(vd)
rop inps inp 2k
ron inns inn 2k
.ic v(vdt)=0 v(vdu)=0 v(cnt)=0

.control
set num_threads=1
save v(vdt) v(vdu) v(cnt) v(cal) v(code) v(ocm) v(vcm)
echo "cmp_trim: wake, trim search, 7 decisions at the trimmed code, 9 at code 16"
* Stop once the sixteenth decision is counted: the wake's length is the controller's and bias_ok's
stop when v(cnt) > 15.9
tran 5n 8u
echo "cmp_trim: stopped at the last decision"
meas tran tcal when v(cal)=0.81 fall=1
meas tran tdone when v(cnt)=15.5 rise=1
let tc = tcal + 50n
meas tran trim_code find v(code) at=$&tc
meas tran vtr find v(vdt) at=$&tdone
meas tran vun find v(vdu) at=$&tdone
meas tran ocm_t avg v(ocm) from=$&tc to=$&tdone
meas tran vcm_t avg v(vcm) from=$&tc to=$&tdone
let trip_trimmed_mv = 1000 * vtr
let trip_untrimmed_mv = 1000 * vun
let offset_trimmed_mv = abs(trip_trimmed_mv)
let offset_untrimmed_mv = abs(trip_untrimmed_mv)
let opamp_cm_mv = 1000 * (ocm_t - vcm_t)
let in_reach = (offset_trimmed_mv lt 7.9) * (offset_untrimmed_mv lt 31.9)
print offset_trimmed_mv offset_untrimmed_mv trip_trimmed_mv trip_untrimmed_mv trim_code opamp_cm_mv in_reach
.endc
.end
