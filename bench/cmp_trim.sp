* cmp_trim: the comparator's offset before and after the controller's trim search (one mismatch draw)
*
* The whole analog top and the controller (d_cosim), as in the ADC: pd falls at 200 ns, WAKE holds
* the network in track (outputs shorted near vcm, CMFB clocked) with the reset code 16, CALIBRATE
* runs the midpoint search (cal ties the preamp's gates to vcm: design review R4, R5), then the
* first conversion samples +6 mV.
* Trip point: the latch decides on the preamp's output, so the comparator trips where the preamp's
* differential output is zero. It is read at three strobes, just before clk's fall, with the
* residue r = outp - outn (the preamp's input) probed at the same instant:
*   last WAKE cycle (code 16, r ~ 0), conversion cycle 0 (final code, r ~ 0), cycle 1 (r ~ +6 mV).
* The gain A comes from cycles 0 and 1; each trip point is r - vpo / A. The latch's own offset,
* divided by A, is not in this figure (budget: at most 2 mV / A, architecture section 5).
* Prints offset_trimmed_mv and offset_untrimmed_mv (magnitudes), the signed values, the trim code,
* the preamp's gain, and vcm and the opamp's output common mode during the search.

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
vip vip0 0 0.803
vin vin0 0 0.797
rip vip0 vinp 1k
rin vin0 vinn 1k

xadc vinp vinn vrefp vrefn clk pd trk conv cal t0 t1 t2 t3 t4 sgn rdy vdda 0 gaydiv

abin [rdy sgn pd rstn clk] [drdy dsgn dpd drstn dclk] in_br
.model in_br adc_bridge(in_low=0.81 in_high=0.81 rise_delay=0.1n fall_delay=0.1n)
actrl [drdy dsgn dpd drstn dclk]
+ [dready dvalid ddsub dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dt4 dt3 dt2 dt1 dt0 dcal dconv dtrk] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/gaydiv_ctrl_cosim.so"
about [dtrk dconv dcal dt0 dt1 dt2 dt3 dt4] [trk0 conv0 cal0 t00 t10 t20 t30 t40] out_br
.model out_br dac_bridge(out_low=0 out_high={vccd} t_rise=0.3n t_fall=0.3n)
rtrk trk0 trk 200
rconv conv0 conv 200
rcal cal0 cal 200
rt0 t00 t0 200
rt1 t10 t1 200
rt2 t20 t2 200
rt3 t30 t3 200
rt4 t40 t4 200
atm [dt0 dt1 dt2 dt3 dt4] [mt0 mt1 mt2 mt3 mt4] meas_br
.model meas_br dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
btrim trim 0 v = v(mt0) + 2*v(mt1) + 4*v(mt2) + 8*v(mt3) + 16*v(mt4)

.control
set num_threads=1
save v(cal) v(conv) v(trim) v(xadc.outp) v(xadc.outn) v(xadc.pop) v(xadc.pon) v(xadc.vcm)
tran 0.2n 2.25u 0 0.2n
let r = v(xadc.outp) - v(xadc.outn)
let vpo = v(xadc.pop) - v(xadc.pon)
meas tran tcal when v(cal)=0.81 rise=1
meas tran tconv when v(conv)=0.81 rise=1
let tw = tcal - 51e-9
let ta = tconv - 51e-9
let tb = tconv + 49e-9
meas tran r_w find r at=$&tw
meas tran po_w find vpo at=$&tw
meas tran r_a find r at=$&ta
meas tran po_a find vpo at=$&ta
meas tran r_b find r at=$&tb
meas tran po_b find vpo at=$&tb
meas tran trim_code find v(trim) at=$&ta
let gain = (po_b - po_a) / (r_b - r_a)
let vos_trimmed_mv = (r_a - po_a / gain) * 1e3
let vos_untrimmed_mv = (r_w - po_w / gain) * 1e3
let offset_trimmed_mv = abs(vos_trimmed_mv)
let offset_untrimmed_mv = abs(vos_untrimmed_mv)
let tsearch = tcal + 190e-9
meas tran vcm_search find v(xadc.vcm) at=$&tsearch
let ocm = (v(xadc.outp) + v(xadc.outn)) / 2
meas tran ocm_search find ocm at=$&tsearch
print offset_trimmed_mv offset_untrimmed_mv vos_trimmed_mv vos_untrimmed_mv trim_code gain
print r_a r_b vcm_search ocm_search
.endc
.end
