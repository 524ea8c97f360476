* adc_pd: vdda current of the whole Gaydiv circuit in power-down, from a transient
*
* The analog top and the controller (d_cosim) with pd held high and the clock running at its pins:
* clkgen gates the clock, the controller holds every line low, bias, opamp and preamp are off. The
* current is vdda's average over 1..2 us (an operating point is not used: a failed one silently
* becomes a transient one and can leave latches undecided). Inputs at mid-scale through 1 kohm,
* reference applied (vcm's divider draws from it, not from vdda).
* Prints current_ua, plus the reference's current (iref_ua) for the datasheet.

.include ../netlist/gaydiv.spice

vdd vdda 0 {vdd}
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vclk clk0 0 pulse(0 {vccd} 25n 0.5n 0.5n 49.5n 100n)
rclk clk0 clk 50
vpd pd0 0 {vccd}
rpd pd0 pd 50
vrst rstn 0 pwl(0 0 50n 0 50.5n {vccd})
vip vip0 0 0.8
rip vip0 vinp 1k
rin vip0 vinn 1k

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

.control
set num_threads=1
save i(vdd) i(vrp)
tran 0.5n 2u 0 0.5n
meas tran idd avg i(vdd) from=1u to=2u
meas tran irp avg i(vrp) from=1u to=2u
let current_ua = abs(idd) * 1e6
let iref_ua = abs(irp) * 1e6
print current_ua iref_ua
.endc
.end
