adc_pd: current in power-down entered mid-conversion after a wake, then the code after a re-wake

.include ../netlist/gaydiv.spice

vdd vdda 0 {vdd}
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vclk clk0 0 pulse(0 {vccd} 25n 0.5n 0.5n 49.5n 100n)
rclk clk0 clk 50
* released at 0.2 us, raised at 4.35 us (inside the second or third conversion), released at 6.35 us
vpd pd0 0 pwl(0 {vccd} 200n {vccd} 200.5n 0 4350n 0 4350.5n {vccd} 6350n {vccd} 6350.5n 0)
rpd pd0 pd 50
vrst rstn 0 pwl(0 0 50n 0 50.5n {vccd})
* +200 mV differential: code 153
vip vip0 0 0.9
vin vin0 0 0.7
rip vip0 vinp 1k
rin vin0 vinn 1k

xadc vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda 0 gaydiv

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

* ---- what the bench reads: code and valid as 0/1 V levels ----------------------------------------
ameas [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dvalid] [m0 m1 m2 m3 m4 m5 m6 m7 mvalid] meas_br
.model meas_br dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
bcode code 0 v = v(m0) + 2*v(m1) + 4*v(m2) + 8*v(m3) + 16*v(m4) + 32*v(m5) + 64*v(m6) + 128*v(m7)

.control
set num_threads=1
save i(vdd) i(vrp) i(vrn) v(pd) v(mvalid) v(code)
tran 0.5n 9.6u 0 0.5n

* current from vdda, vrefp and vrefn in the second microsecond of power-down
meas tran idd avg i(vdd) from=5.35u to=6.35u
meas tran irp avg i(vrp) from=5.35u to=6.35u
meas tran irn avg i(vrn) from=5.35u to=6.35u
let current_ua = (abs(idd) + abs(irp) + abs(irn)) * 1e6
let ivdd_ua = abs(idd) * 1e6
let iref_ua = (abs(irp) + abs(irn)) * 1e6

* first code after the wake, and first code after the re-wake
meas tran code_first find v(code) when v(mvalid)=0.5 fall=1
meas tran tpd2 when v(pd)=0.81 fall=2
meas tran tv_re when v(mvalid)=0.5 rise=1 td=6.35u
meas tran code_re find v(code) when v(mvalid)=0.5 fall=1 td=6.35u
let first_error_lsb = abs(code_first - 153)
let pd_mid_error_lsb = abs(code_re - 153)
let rewake_us = (tv_re - tpd2) * 1e6
print current_ua ivdd_ua iref_ua code_first first_error_lsb code_re pd_mid_error_lsb rewake_us
.endc
.end
