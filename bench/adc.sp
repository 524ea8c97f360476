adc: wake, trim and four conversions of the whole circuit

.include ../netlist/gaydiv.spice

vdd vdda 0 {vdd}
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vclk clk0 0 pulse(0 {vccd} 25n 0.5n 0.5n 49.5n 100n)
rclk clk0 clk 50
vpd pd0 0 pwl(0 {vccd} 200n {vccd} 200.5n 0)
rpd pd0 pd 50
vrst rstn 0 pwl(0 0 50n 0 50.5n {vccd})

* ---- input: -0.6 + 0.4 x (conversions done so far) volts, differential, about 0.8 V -------------
acnt0 dc0n dvalid NULL NULL dc0 dc0n cnt_ff
acnt1 dc1n dc0n NULL NULL dc1 dc1n cnt_ff
.model cnt_ff d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n)
asel [dc0 dc1] [sel0 sel1] sel_br
.model sel_br dac_bridge(out_low=0 out_high=1 t_rise=5n t_fall=5n)
bvip vip0 0 v = 0.8 + 0.5*(-0.6 + 0.4*(v(sel0) + 2*v(sel1)))
bvin vin0 0 v = 0.8 - 0.5*(-0.6 + 0.4*(v(sel0) + 2*v(sel1)))
rip vip0 vinp 1k
rin vin0 vinn 1k

* ---- the IP -----------------------------------------------------------------------------------------
xadc vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda 0 gaydiv

* ---- the controller: one input vector and one output vector, each listed MSB first ---------------
abin [rdy sgn pd rstn clk] [drdy dsgn dpd drstn dclk] in_br
.model in_br adc_bridge(in_low=0.81 in_high=0.81 rise_delay=0.1n fall_delay=0.1n)
actrl [drdy dsgn dpd drstn dclk]
+ [dsmp dready dvalid ddsub dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dt4 dt3 dt2 dt1 dt0 dcal dconv dtrk] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/gaydiv_ctrl_cosim.so"
* the controller's lines reach the macro 3 ns late (design review D8)
adly_trk dtrk etrk ctrl_dly
adly_conv dconv econv ctrl_dly
adly_cal dcal ecal ctrl_dly
adly_smp dsmp esmp ctrl_dly
adly_t0 dt0 et0 ctrl_dly
adly_t1 dt1 et1 ctrl_dly
adly_t2 dt2 et2 ctrl_dly
adly_t3 dt3 et3 ctrl_dly
adly_t4 dt4 et4 ctrl_dly
.model ctrl_dly d_buffer(rise_delay=3n fall_delay=3n)
about [etrk econv ecal esmp et0 et1 et2 et3 et4] [trk0 conv0 cal0 smp0 t00 t10 t20 t30 t40] out_br
.model out_br dac_bridge(out_low=0 out_high={vccd} t_rise=0.3n t_fall=0.3n)
rtrk trk0 trk 200
rconv conv0 conv 200
rcal cal0 cal 200
rsmp smp0 smp 200
rt0 t00 t0 200
rt1 t10 t1 200
rt2 t20 t2 200
rt3 t30 t3 200
rt4 t40 t4 200

* ---- what the bench reads: code, trim code and valid as 0/1 V levels ------------------------------
ameas [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dvalid dt0 dt1 dt2 dt3 dt4]
+ [m0 m1 m2 m3 m4 m5 m6 m7 mvalid mt0 mt1 mt2 mt3 mt4] meas_br
.model meas_br dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
bcode code 0 v = v(m0) + 2*v(m1) + 4*v(m2) + 8*v(m3) + 16*v(m4) + 32*v(m5) + 64*v(m6) + 128*v(m7)
btrim trim 0 v = v(mt0) + 2*v(mt1) + 4*v(mt2) + 8*v(mt3) + 16*v(mt4)

.control
set num_threads=1
save v(pd) v(cal) v(conv) v(mvalid) v(code) v(trim) i(vdd) v(vdda) v(xadc.vcm) v(xadc.vsum)
+ v(xadc.outp) v(xadc.outn) v(xadc.sump) v(xadc.sumn) i(vrp) i(vrn) v(xadc.xpre.gsp)
tran 0.2n 6.4u 0 0.2n
meas tran tpd when v(pd)=0.81 fall=1
meas tran tv1 when v(mvalid)=0.5 rise=1
meas tran tv2 when v(mvalid)=0.5 rise=2
meas tran tv3 when v(mvalid)=0.5 rise=3
meas tran tv4 when v(mvalid)=0.5 rise=4
meas tran code1 find v(code) when v(mvalid)=0.5 fall=1
meas tran code2 find v(code) when v(mvalid)=0.5 fall=2
meas tran code3 find v(code) when v(mvalid)=0.5 fall=3
meas tran code4 find v(code) when v(mvalid)=0.5 fall=4
meas tran trim_code find v(trim) when v(mvalid)=0.5 fall=1
let e1 = abs(code1 - 51)
let e2 = abs(code2 - 102)
let e3 = abs(code3 - 153)
let e4 = abs(code4 - 204)
let code_error_lsb = e1
if e2 > code_error_lsb
  let code_error_lsb = e2
end
if e3 > code_error_lsb
  let code_error_lsb = e3
end
if e4 > code_error_lsb
  let code_error_lsb = e4
end
let wake_us = (tv1 - tpd) * 1e6
* power: vdda and the reference, over the third conversion
let pvdd = -i(vdd) * v(vdda)
let pref = -i(vrp) * 1.3 - i(vrn) * 0.3
meas tran pavg avg pvdd from=$&tv2 to=$&tv3
meas tran prefavg avg pref from=$&tv2 to=$&tv3
let pvdda_mw = pavg * 1e3
let pref_mw = prefavg * 1e3
let power_mw = pvdda_mw + pref_mw
* the preamp's boosted input gate over its node, mid-way through the first and the fourth conversion
let gboost = v(xadc.xpre.gsp) - v(xadc.outp)
let tb1 = tv1 - 0.45e-6
let tb4 = tv4 - 0.45e-6
meas tran boost_first_v find gboost at=$&tb1
meas tran boost_last_v find gboost at=$&tb4
let boost_droop_mv = (boost_first_v - boost_last_v) * 1e3
* the first search trial: one cycle after cal rises
meas tran tcal when v(cal)=0.81 rise=1
let tcal1 = tcal + 190e-9
meas tran vcm_cal find v(xadc.vcm) at=$&tcal1
meas tran vsum_cal find v(xadc.vsum) at=$&tcal1
let ocm = (v(xadc.outp) + v(xadc.outn)) / 2
meas tran ocm_cal find ocm at=$&tcal1
* summing nodes' common mode late in cycle 1 and in cycle 9 of the first conversion
let scm = (v(xadc.sump) + v(xadc.sumn)) / 2
meas tran tconv when v(conv)=0.81 rise=1
let tc1 = tconv + 90e-9
let tc9 = tconv + 890e-9
meas tran sum_cm_c1 find scm at=$&tc1
meas tran sum_cm_c9 find scm at=$&tc9
print code1 code2 code3 code4 code_error_lsb wake_us power_mw pvdda_mw pref_mw trim_code
print boost_first_v boost_last_v boost_droop_mv
print vcm_cal vsum_cal ocm_cal sum_cm_c1 sum_cm_c9
.endc
.end
