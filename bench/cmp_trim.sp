* cmp_trim: the comparator's offset before and after the controller's trim search (one mismatch draw)
*
* The whole analog top and the controller (d_cosim), as in the ADC: pd falls at 20 ns, WAKE holds
* the network in track (outputs shorted near vcm, CMFB clocked) with the reset code 16, CALIBRATE
* runs the midpoint search (cal ties the preamp's gates to vcm: design review R4, R5), then the
* first conversion samples +6 mV and the second -6 mV (the input steps at the first `valid`).
* Trip point: the latch decides on the preamp's output, so the comparator trips where the preamp's
* differential output vpo is zero. vpo and the residue r = outp - outn (the preamp's input) are read
* just before the strobe that ends cycle 1 of each conversion (r ~ +6 and -6 mV, both 49 ns after a
* flip, so the two points share their settling state), and the trip is where the line through them
* crosses vpo = 0. The latch's own offset, divided by the preamp's gain, is not in this figure
* (budget: at most 2 mV / gain, architecture section 5).
* Untrimmed (the reset code 16): vpo and r just before the last WAKE strobe (outputs shorted,
* r ~ 0), referred through the same gain; a track-state point, so it is the rougher figure.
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
vpd pd0 0 pwl(0 {vccd} 20n {vccd} 20.5n 0)
rpd pd0 pd 50
vrst rstn 0 pwl(0 0 50n 0 50.5n {vccd})
* input: +6 mV until the first valid, then -6 mV (a one-bit counter of the bench on valid)
acnt dcn dvalid NULL NULL dc dcn cnt_ff
.model cnt_ff d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n)
asel [dc] [sel] sel_br
.model sel_br dac_bridge(out_low=0 out_high=1 t_rise=5n t_fall=5n)
bvip vip0 0 v = 0.803 - 0.006*v(sel)
bvin vin0 0 v = 0.797 + 0.006*v(sel)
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
avd [dconv] [mconv] meas_br
.model meas_br dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)
btrim trim 0 v = v(mt0) + 2*v(mt1) + 4*v(mt2) + 8*v(mt3) + 16*v(mt4)

.control
set num_threads=1
save v(cal) v(mconv) v(trim) v(xadc.outp) v(xadc.outn) v(xadc.pop) v(xadc.pon) v(xadc.vcm)
tran 0.2n 2.9u 0 0.2n
let r = v(xadc.outp) - v(xadc.outn)
let vpo = v(xadc.pop) - v(xadc.pon)
meas tran tcal when v(cal)=0.81 rise=1
meas tran tc1 when v(mconv)=0.5 rise=1
meas tran tc2 when v(mconv)=0.5 rise=2
let tw = tcal - 51e-9
let ta = tc1 + 49e-9
let tb = tc2 + 49e-9
meas tran r_w find r at=$&tw
meas tran po_w find vpo at=$&tw
meas tran r_a find r at=$&ta
meas tran po_a find vpo at=$&ta
meas tran r_b find r at=$&tb
meas tran po_b find vpo at=$&tb
meas tran trim_code find v(trim) at=$&ta
let gain = (po_a - po_b) / (r_a - r_b)
let vos_trimmed_mv = (r_a - po_a / gain) * 1e3
let vos_untrimmed_mv = (r_w - po_w / gain) * 1e3
let offset_trimmed_mv = abs(vos_trimmed_mv)
let offset_untrimmed_mv = abs(vos_untrimmed_mv)
let tsearch = tcal + 190e-9
meas tran vcm_search find v(xadc.vcm) at=$&tsearch
let ocm = (v(xadc.outp) + v(xadc.outn)) / 2
meas tran ocm_search find ocm at=$&tsearch
print offset_trimmed_mv offset_untrimmed_mv vos_trimmed_mv vos_untrimmed_mv trim_code gain
print r_a r_b po_a po_b vcm_search ocm_search
.endc
.end
