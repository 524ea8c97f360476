stress: oxide and channel stress of every MOS over a wake, an over-range and a normal conversion

.include ../netlist/gaydiv.spice

* supply, reference, clock, power-down and reset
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

* input: +1.3 V differential through the wake and the first conversion, -0.2 V from its valid on
* The over-range value puts the pins at 1.45 and 0.15 V, past the 0.30..1.30 V span, so that the
* outputs swing to their limits and the normal conversion's track starts far from vcm. A -1.3 V
* conversion in its place gave the same worst device and the same devices above 1.98 V (scratch run,
* ff_hot, 2026-12-24), so it is left out to keep the run near its time budget.
acnt0 dc0n dvalid NULL NULL dc0 dc0n cnt_ff
acnt1 dc1n dc0n NULL NULL dc1 dc1n cnt_ff
.model cnt_ff d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n)
asel [dc0 dc1] [sel0 sel1] sel_br
.model sel_br dac_bridge(out_low=0 out_high=1 t_rise=5n t_fall=5n)
bvd vd 0 v = -0.2 + 1.5*(1 - v(sel0))*(1 - v(sel1))
bvip vip0 0 v = 0.8 + 0.5*v(vd)
bvin vin0 0 v = 0.8 - 0.5*v(vd)
rip vip0 vinp 1k
rin vin0 vinn 1k

* the IP
xadc vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda 0 gaydiv

* the controller, 3 ns late at the macro, through 200 ohm
abin [rdy sgn pd rstn clk] [drdy dsgn dpd drstn dclk] in_br
.model in_br adc_bridge(in_low=0.81 in_high=0.81 rise_delay=0.1n fall_delay=0.1n)
actrl [drdy dsgn dpd drstn dclk]
+ [dsmp dready dvalid ddsub dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dt4 dt3 dt2 dt1 dt0 dcal dconv dtrk] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/gaydiv_ctrl_cosim.so"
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

* code and valid as 0/1 V levels
ameas [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dvalid] [m0 m1 m2 m3 m4 m5 m6 m7 mvalid] meas_br
.model meas_br dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
bcode code 0 v = v(m0) + 2*v(m1) + 4*v(m2) + 8*v(m3) + 16*v(m4) + 32*v(m5) + 64*v(m6) + 128*v(m7)

.control
set num_threads=1

* record every node, and write the devices and the waveforms for scripts/stress.py
* Steps of at most 0.5 ns: 0.2 and 0.1 ns gave the same worst device, figure (within 0.4 mV) and set
* of devices above 1.98 V in 1.4 and 1.9 times the run time (scratch runs, ff_hot, 2026-12-24).
* Peaks of single fast edges scatter by up to 75 mV at any of the three steps.
save all
tran 0.2n 4.15u 0 0.5n
listing e > stress_devices.txt
set filetype=binary
write stress.raw

* check that both conversions took place
meas tran code_over find v(code) when v(mvalid)=0.5 fall=1
meas tran t_normal when v(mvalid)=0.5 rise=2
let t_code = t_normal + 20e-9
meas tran code_normal find v(code) at=$&t_code
let t_normal_us = t_normal * 1e6
print code_over code_normal t_normal_us

.endc
.end
