cmp_trim: comparator offset after the controller's trim search, and at the reset code, from the latch's decisions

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

* ---- the comparator and what it needs: bias, preamp, latch, clkgen -----------------------------
xbias pd_a pd_a_b vrefp vrefn vcm vsum ib_ota ib_pre ib_trim bias_ok vdda 0 bias
xpre inp inn pop pon vcm calp calp_b tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b
+ ib_pre ib_trim pd_a vdda 0 preamp
xlat pop pon strobe q q_b vdda 0 latch
xcg clk pd trk conv cal smp t0 t1 t2 t3 t4 q q_b bias_ok az az_b rst rst_b trkp trkp_b sh sh_b
+ tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b c1 c1_b c2 c2_b strobe calp calp_b
+ tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b sgn rdy pd_a pd_a_b vdda 0 clkgen

* ---- the loads the opamp and the network would be --------------------------------------------
* the opamp's bias receiver: its pfet diode
xmib ib_ota ib_ota vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* the network's phase lines: a few switch gates and boosters each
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
cl21 c1 0 30f
cl22 c1_b 0 30f
cl23 c2 0 30f
cl24 c2_b 0 30f
* vsum's load: the network's summing-node reset
cl25 vsum 0 1p

* ---- the controller (d_cosim); the trim lines can be forced to the reset code 16 ---------------
abin [rdy sgn pd rstn clk] [drdy dsgn dpd drstn dclk] in_br
.model in_br adc_bridge(in_low=0.81 in_high=0.81 rise_delay=0.1n fall_delay=0.1n)
actrl [drdy dsgn dpd drstn dclk]
+ [dsmp dready dvalid ddsub dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dt4 dt3 dt2 dt1 dt0 dcal dconv dtrk] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/gaydiv_ctrl_cosim.so"
about [dtrk dconv dcal dsmp dt0 dt1 dt2 dt3 dt4] [trk0 conv0 cal0 smp0 ct0 ct1 ct2 ct3 ct4] out_br
.model out_br dac_bridge(out_low=0 out_high={vccd} t_rise=0.3n t_fall=0.3n)
rtrk trk0 trk 200
rconv conv0 conv 200
rcal cal0 cal 200
rsmp smp0 smp 200
* the controller's code while the search and the first tracking run; code 16 after step NT
.param nt = 10
.param nu = 12
bt0 t00 0 v = v(cnt) < {nt} + 0.5 ? v(ct0) : 0
bt1 t10 0 v = v(cnt) < {nt} + 0.5 ? v(ct1) : 0
bt2 t20 0 v = v(cnt) < {nt} + 0.5 ? v(ct2) : 0
bt3 t30 0 v = v(cnt) < {nt} + 0.5 ? v(ct3) : 0
bt4 t40 0 v = v(cnt) < {nt} + 0.5 ? v(ct4) : {vccd}
rt0 t00 t0 200
rt1 t10 t1 200
rt2 t20 t2 200
rt3 t30 t3 200
rt4 t40 t4 200

* ---- the input tracker: a successive approximation driven by the latch's own decisions ---------
* In each conversion cycle the decision sgn (captured after the strobe at the clock's fall) moves
* vd by one step against itself, from clk fall + 20 ns to + 45 ns; the step halves each cycle from
* 4 mV (trimmed: NT steps) and from 32 mV (at code 16: NU steps), down to 30 uV. The cycle-0
* decisions are skipped (conv low: the preamp rests on vcm there). cnt counts the steps.
vwin win 0 pulse(0 1 95n 0.1n 0.1n 24.8n 100n)
vwic wic 0 pulse(0 1 121n 0.1n 0.1n 2.8n 100n)
ben en 0 v = v(conv) > {vccd}/2 ? 1 : 0
bdl step 0 v = v(cnt) < {nt} + 0.5 ? max(4m * pow(0.5, floor(v(cnt) + 0.5)), 30u)
+ : max(32m * pow(0.5, floor(v(cnt) + 0.5) - {nt}), 30u)
bvd 0 vd i = 1p * v(step) * (v(sgn) > {vdd}/2 ? -1 : 1) * v(en) * v(win) / 25n
cvd vd 0 1p
bcn 0 cnt i = 1p * v(en) * v(wic) / 3n
ccn cnt 0 1p
* the opamp's outputs as the preamp sees them: vd about vcm, through its output resistance
binp inps 0 v = v(vcm) + v(vd) / 2
binn inns 0 v = v(vcm) - v(vd) / 2
rinp inps inp 100
rinn inns inn 100
.ic v(vd)=0 v(cnt)=0

.control
set num_threads=1
save v(vd) v(cnt) v(cal) v(vcm) v(ct0) v(ct1) v(ct2) v(ct3) v(ct4)
tran 0.2n 4.6u 0 0.5n
* trimmed: vd after NT steps; at code 16: vd after NT + NU steps
let tnt = 10.7
let tnu = 22.7
meas tran ta when v(cnt)=$&tnt rise=1
meas tran tb when v(cnt)=$&tnu rise=1
meas tran vos_t find v(vd) at=$&ta
meas tran vos_u find v(vd) at=$&tb
let code = (v(ct0) + 2*v(ct1) + 4*v(ct2) + 8*v(ct3) + 16*v(ct4)) / {vccd}
meas tran trim_code find code at=$&ta
let vos_trimmed_mv = vos_t * 1e3
let vos_untrimmed_mv = vos_u * 1e3
let offset_trimmed_mv = abs(vos_trimmed_mv)
let offset_untrimmed_mv = abs(vos_untrimmed_mv)
meas tran tcal when v(cal)=0.81 rise=1
let tsearch = tcal + 190e-9
meas tran vcm_search find v(vcm) at=$&tsearch
print offset_trimmed_mv offset_untrimmed_mv vos_trimmed_mv vos_untrimmed_mv trim_code vcm_search
.endc
.end
