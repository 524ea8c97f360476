track_flip: the first decision after a track-state output of the other sign (A3)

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

* input: +-1 mV differential through 1 kohm (set in each run)
vip vip0 0 dc 0.8
vin vin0 0 dc 0.8
rip vip0 vinp 1k
rin vin0 vinn 1k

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

.control
set num_threads=1
save v(xadc.outp) v(xadc.outn) v(xadc.pop) v(xadc.pon) v(sgn) v(conv)

* run a: the opamp's load nfet on the sump side 8 mV low (track output about -50 mV), r0 = +1 mV
alter @m.xadc.xota.xm7a.msky130_fd_pr__nfet_01v8[delvto] = -0.008
alter vip dc = 0.8005
alter vin dc = 0.7995
tran 0.2n 2.5u 0 0.2n
let r = v(xadc.outp) - v(xadc.outn)
let p = v(xadc.pop) - v(xadc.pon)
meas tran tconv_a when v(conv)=0.81 rise=1
let ttrk = tconv_a - 10e-9
let tr0 = tconv_a + 45e-9
let tsg = tconv_a + 85e-9
meas tran trk_a find r at=$&ttrk
meas tran r0_a find r at=$&tr0
meas tran p_a find p at=$&tr0
meas tran sgn_a find v(sgn) at=$&tsg
* keep run a's figures: the next tran starts a new plot
set trk_a_mv = "$&trk_a"
set r0_a_mv = "$&r0_a"
set p_a_mv = "$&p_a"
set sgn_a = "$&sgn_a"

* run b: the same nfet 8 mV high (track output about +50 mV), r0 = -1 mV
alter @m.xadc.xota.xm7a.msky130_fd_pr__nfet_01v8[delvto] = 0.008
alter vip dc = 0.7995
alter vin dc = 0.8005
tran 0.2n 2.5u 0 0.2n
let r = v(xadc.outp) - v(xadc.outn)
let p = v(xadc.pop) - v(xadc.pon)
meas tran tconv_b when v(conv)=0.81 rise=1
let ttrk = tconv_b - 10e-9
let tr0 = tconv_b + 45e-9
let tsg = tconv_b + 85e-9
meas tran trk_b find r at=$&ttrk
meas tran r0_b find r at=$&tr0
meas tran p_b find p at=$&tr0
meas tran sgn_b find v(sgn) at=$&tsg
let trk_b_mv = trk_b * 1e3
let r0_b_mv = r0_b * 1e3
let p_b_mv = p_b * 1e3

let trk_a_mv = $trk_a_mv * 1e3
let r0_a_mv = $r0_a_mv * 1e3
let p_a_mv = $p_a_mv * 1e3
let sgn_a = $sgn_a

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
