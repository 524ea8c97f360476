cmp_trim: comparator trip from the latch's decisions, at the trimmed code and at the reset code

* supplies, reference, clock, power-down and reset
vdd vdda 0 {vdd}
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vclk clk0 0 pulse(0 {vccd} 25n 0.5n 0.5n 49.5n 100n)
rclk clk0 clk 50
vpd pd0 0 pwl(0 {vccd} 5n {vccd} 5.5n 0)
rpd pd0 pd 50
vrst rstn 0 pwl(0 0 30n 0 30.5n {vccd})

* comparator and its bias
xbias pd_a pd_a_b vrefp vrefn vcm vsum ib_ota ib_pre ib_trim bias_ok vdda 0 bias
xpre inp inn pop pon vcm calp calp_b tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b
+ ib_pre ib_trim pd_a vdda 0 preamp
xlat pop pon strobe q q_b vdda 0 latch
* the opamp's bias pin: its 80/0.5 diode, and its mirrors' 524 um of gate at L 0.5
xmo1 ib_ota ib_ota vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmo2 vdda ib_ota vdda vdda sky130_fd_pr__pfet_01v8 w=524 l=0.5 ad=152 as=152 pd=1049 ps=1049

* clkgen's strobe, capture and preamp lines, from its own cells
* signoff brings in a block's netlist only for a deck that instantiates the block, so the cells come
* from the file itself (signoff drops its clkgen subcircuit). The network's phase lines are left
* out: they act only on the network, and the preamp's inputs come from the bench below.
.include ../netlist/clkgen.spice
xipd pd pdb vdda 0 clkgen_inv
xipd2 pdb pdi vdda 0 clkgen_inv
xck1 clk pdb ckn vdda 0 clkgen_nand2
xck2 ckn ck vdda 0 clkgen_inv
xtr1 trk trn vdda 0 clkgen_inv
xtr2 trn tri vdda 0 clkgen_inv
xdc1 ck ckd1 vdda 0 clkgen_gap
xdc2 ckd1 ckd2 vdda 0 clkgen_gap
xdc3 ckd2 ckd3 vdda 0 clkgen_gap
xst1 pdi ck stn vdda 0 clkgen_nor2
xst2 stn sti vdda 0 clkgen_inv
xst3 sti strobe vdda 0 clkgen_inv_x4
xcp1 ckd3 capc vdda 0 clkgen_inv
xff q capc sgni vdda 0 clkgen_dff
xqb q_b qbl vdda 0 clkgen_inv
xsg1 sgni sgnn vdda 0 clkgen_inv
xsg2 sgnn sgn vdda 0 clkgen_inv
xcl1 cal tri ctn vdda 0 clkgen_nor2
xcl2 pdi ctn cli vdda 0 clkgen_nor2
xcld cli calp calp_b vdda 0 clkgen_drv
xt0a t0 tp0_b vdda 0 clkgen_inv
xt0b tp0_b tp0 vdda 0 clkgen_inv
xt1a t1 tp1_b vdda 0 clkgen_inv
xt1b tp1_b tp1 vdda 0 clkgen_inv
xt2a t2 tp2_b vdda 0 clkgen_inv
xt2b tp2_b tp2 vdda 0 clkgen_inv
xt3a t3 tp3_b vdda 0 clkgen_inv
xt3b tp3_b tp3 vdda 0 clkgen_inv
xt4a t4 tp4_b vdda 0 clkgen_inv
xt4b tp4_b tp4 vdda 0 clkgen_inv
xrd1 bias_ok rdn vdda 0 clkgen_inv
xrd2 rdn rdy vdda 0 clkgen_inv
xpa1 pdi pd_a_b vdda 0 clkgen_inv_x4
xpa2 pd_a_b pd_a vdda 0 clkgen_inv_x4

* controller
abin [rdy sgn pd rstn clk] [drdy dsgn dpd drstn dclk] in_br
.model in_br adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=0.1n fall_delay=0.1n)
actrl [drdy dsgn dpd drstn dclk]
+ [dsmp dready dvalid ddsub dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dt4 dt3 dt2 dt1 dt0 dcal dconv dtrk] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/gaydiv_ctrl_cosim.so"
about [dtrk dconv dcal dt0 dt1 dt2 dt3 dt4] [trk0 conv0 cal0 ct0 ct1 ct2 ct3 ct4] out_br
.model out_br dac_bridge(out_low=0 out_high={vccd} t_rise=0.3n t_fall=0.3n)
rtrk trk0 trk 200
rcal cal0 cal 200

* trim lines: the controller's code, then the reset code 16 after the seventh decision
bu u 0 v = max(0, min(1, 2 * v(cnt) - 12.5))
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
* The latch decides at the clock's fall and clkgen captures sgn at ckd3's fall. In a conversion
* cycle the bench then moves the input one step against that decision and counts it (window wa,
* until the rise); from ckd3's rise to the fall (window wh) the held copies follow. Every move
* settles exponentially (4 ns) onto its target, so the windows come from clkgen's own lines and
* add no breakpoints. conv reaches wa through a copy taken in wh (en): conv itself changes at the
* rise, while ck is still rising, and gave wa a glitch that moved the input by 4 % of a step.
* s and the code limits saturate, so that the trapezoidal rule's ringing on sgn (15 mV for tens of
* nanoseconds after it switches) and the counters' residue move no step. The step halves every decision: 4 mV down to 62.5 uV at the trimmed code
* (vdt, reach 8 mV), then 16 mV down to 62.5 uV at code 16 (vdu, reach 32 mV).
ben 0 en i = 0.25m * v(wh) * (v(conv0) / {vccd} - v(en))
bwa wa 0 v = v(en) * (1 - v(ck) / {vdd}) * (1 - v(ckd3) / {vdd})
bwh wh 0 v = v(ck) / {vdd} * v(ckd3) / {vdd}
bsg s 0 v = max(-1, min(1, 4 * v(sgn) / {vdd} - 2))
bcn 0 cnt i = 0.25m * v(wa) * (v(cnth) + 1 - v(cnt))
bch 0 cnth i = 0.25m * v(wh) * (v(cnt) - v(cnth))
bst step 0 v = v(cnth) < 6.5 ? 4m * pow(0.5, floor(v(cnth) + 0.5)) : 16m * pow(0.5, floor(v(cnth) + 0.5) - 7)
buh uh 0 v = v(cnth) > 6.5 ? 1 : 0
bvt 0 vdt i = 0.25m * v(wa) * (1 - v(uh)) * (v(vdth) - v(step) * v(s) - v(vdt))
bvth 0 vdth i = 0.25m * v(wh) * (v(vdt) - v(vdth))
bvu 0 vdu i = 0.25m * v(wa) * v(uh) * (v(vduh) - v(step) * v(s) - v(vdu))
bvuh 0 vduh i = 0.25m * v(wh) * (v(vdu) - v(vduh))
cen en 0 1p
ccn cnt 0 1p
cch cnth 0 1p
cvt vdt 0 1p
cvth vdth 0 1p
cvu vdu 0 1p
cvuh vduh 0 1p

* opamp outputs as the preamp sees them: vd about vcm
* The opamp is left out: its output CM stays within 8 mV of vcm in conversion (adc), and the
* preamp's trip moves by a few microvolts over vcm -10..+10 mV (trim_sweep). Each side's 2.2 kohm
* stands for the opamp's output and its route; it errs high, since the second stage's 1/gm alone
* is under 1 kohm and the loop lowers it further.
bvp inps 0 v = v(vcm) + 0.5 * (v(vdt) * (1 - v(u)) + v(vdu) * v(u))
bvn inns 0 v = v(vcm) - 0.5 * (v(vdt) * (1 - v(u)) + v(vdu) * v(u))
xrop inps inp 0 sky130_fd_pr__res_high_po w=1.41 l=8.7
xron inns inn 0 sky130_fd_pr__res_high_po w=1.41 l=8.7
.ic v(en)=0 v(vdt)=0 v(vdth)=0 v(vdu)=0 v(vduh)=0 v(cnt)=0 v(cnth)=0

.control
set num_threads=1
save v(vdt) v(vdu) v(cnt) v(cal) v(ct0) v(ct1) v(ct2) v(ct3) v(ct4) v(bias_ok)
echo "cmp_trim: wake, trim search, 7 decisions at the trimmed code, 9 at code 16"
* Stop once the sixteenth decision is counted: the wake's length is the controller's and bias_ok's
stop when v(cnt) > 15.99
tran 5n 8u
echo "cmp_trim: stopped at the last decision"
meas tran tok when v(bias_ok)=0.81 rise=1
meas tran tcal when v(cal)=0.81 fall=1
meas tran tdone when v(cnt)=15.99 rise=1
let tc = tcal + 50n
meas tran c0 find v(ct0) at=$&tc
meas tran c1 find v(ct1) at=$&tc
meas tran c2 find v(ct2) at=$&tc
meas tran c3 find v(ct3) at=$&tc
meas tran c4 find v(ct4) at=$&tc
let trim_code = (c0 gt 0.81) + 2*(c1 gt 0.81) + 4*(c2 gt 0.81) + 8*(c3 gt 0.81) + 16*(c4 gt 0.81)
meas tran vtr find v(vdt) at=$&tdone
meas tran vun find v(vdu) at=$&tdone
let trip_trimmed_mv = 1000 * vtr
let trip_untrimmed_mv = 1000 * vun
let offset_trimmed_mv = abs(trip_trimmed_mv)
let offset_untrimmed_mv = abs(trip_untrimmed_mv)
let in_reach = (offset_trimmed_mv lt 7.9) * (offset_untrimmed_mv lt 31.9)
print offset_trimmed_mv offset_untrimmed_mv trip_trimmed_mv trip_untrimmed_mv trim_code in_reach
.endc
.end
