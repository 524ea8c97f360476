bias_start: bias start-up at pd release and on a slow vdda ramp, final currents, vcm, vsum, vsum dump recovery
* Case A (xa): vdda = {vdd}; pd held high to 0.2 us (power-down current), released with a 0.5 ns
* edge through 1 kohm; loads as in the ADC: a pfet diode from vdda on each bias pin (receiver of
* the opamp, the preamp tail and the trim DAC), vrefp/vrefn from sources through 50 ohm. At 3.5 us a
* bench capacitor of 1.07 pF precharged to 1.0 V is switched onto vsum (0.8 pC: two 0.5 pF
* bottom plates falling ~0.75 V, both sides of the network adding) through 500 ohm, the on
* resistance of the network's low-side switch.
* Case B (xb): its own supply ramps 0 -> {vdd} over 0..10 us with pd low (pd_b follows the ramp).

* ---- case A -------------------------------------------------------------------------------
va   va 0 {vdd}
vmba va vdda_a 0
vpa  pdsrc_a 0 pulse({vdd} 0 0.2u 0.5n 0.5n 1 2)
vpba pdbsrc_a 0 pulse(0 {vdd} 0.2u 0.5n 0.5n 1 2)
rpa  pdsrc_a pd_a 1k
rpba pdbsrc_a pd_b_a 1k
vrpa vrpsrc_a 0 1.3
vrna vrnsrc_a 0 0.3
rrpa vrpsrc_a vrefp_a 50
rrna vrnsrc_a vrefn_a 50
xa pd_a pd_b_a vrefp_a vrefn_a vcm_a vsum_a ota_a pre_a trim_a ok_a vdda_a 0 bias
* receivers: pfet diodes from vdda (pin ~ vdda - 1 V at tt); 0 V sources read the currents
xla1 rota_a rota_a va va sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xla2 rota_a rota_a va va sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vioa rota_a ota_a 0
xla3 rpre_a rpre_a va va sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vipa rpre_a pre_a 0
xla4 rtrim_a rtrim_a va va sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vita rtrim_a trim_a 0
* bias_ok drives clkgen and the controller's bridge: one logic input
xlok okl ok_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rlok va okl 100k
* charge dump onto vsum: precharge switch to 1.0 V until 3.4 us, dump switch from 3.5 us
vone one 0 1.0
vc1  c1src 0 pulse(1 0 3.4u 0.5n 0.5n 1 2)
vc2  c2src 0 pulse(0 1 3.5u 0.5n 0.5n 1 2)
rc1  c1src c1c 1k
rc2  c2src c2c 1k
cc1  c1c 0 10f
cc2  c2c 0 10f
s1   one dmp c1c 0 swm
s2   dmp vsum_a c2c 0 swm
cdmp dmp 0 1.07p
.model swm sw vt=0.5 vh=0.05 ron=500 roff=1e12

* ---- case B: slow supply ramp, pd low ---------------------------------------------------------
vb   vb 0 pwl(0 0 10u {vdd})
vmbb vb vdda_b 0
rpb  0 pd_b 1k
rpbb vb pd_b_b 1k
vrpb vrpsrc_b 0 1.3
vrnb vrnsrc_b 0 0.3
rrpb vrpsrc_b vrefp_b 50
rrnb vrnsrc_b vrefn_b 50
xb pd_b pd_b_b vrefp_b vrefn_b vcm_b vsum_b ota_b pre_b trim_b ok_b vdda_b 0 bias
xlb1 rota_b rota_b vb vb sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlb2 rota_b rota_b vb vb sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
viob rota_b ota_b 0
xlb3 pre_b pre_b vb vb sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xlb4 trim_b trim_b vb vb sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* gear: trapezoidal integration rings step to step on the 0 V current meters (seen: +-5%)
.option method=gear

.control
set num_threads=1
save v(va) i(vmba) i(vioa) i(vipa) i(vita) v(vcm_a) v(vsum_a) v(ok_a) v(ota_a) i(viob) v(vsum_b) v(ok_b)
tran 1n 12.5u 0 2n
* Crossing times are read from the samples (never a failing meas): the first sample past a
* level, or the first sample after the last one outside a band, so each time is rounded up by at
* most one step (2 ns).
let vddv = mean(v(va))
* ---- case A: finals are means over 3.3..3.4 us, just before the dump ----
meas tran iota avg i(vioa) from=3.3u to=3.4u
meas tran ipre avg i(vipa) from=3.3u to=3.4u
meas tran itrim avg i(vita) from=3.3u to=3.4u
meas tran vcm avg v(vcm_a) from=3.3u to=3.4u
meas tran vsum0 avg v(vsum_a) from=3.3u to=3.4u
meas tran vota avg v(ota_a) from=3.3u to=3.4u
meas tran ivdd avg i(vmba) from=3.3u to=3.4u
meas tran ipd avg i(vmba) from=0.05u to=0.19u
let ib_ota_ua = iota*1e6
let ib_pre_ua = ipre*1e6
let ib_trim_ua = itrim*1e6
let ivdd_ua = abs(ivdd)*1e6
let pd_current_ua = abs(ipd)*1e6
let vsum = vsum0
let ota_pin = vota
* start: pd release (0.2 us) to 90% of the final ib_ota. A reference that never gets there, or
* ends below 5 uA (a quarter of its 20 uA), reads the window's length, 3.2 us.
let thr = 0.9*iota
let mk = (time gt 0.2u) and (time le 3.4u) and (i(vioa) ge thr)
let t90 = vecmin(time + 1*(1 - mk))
let start_us = (t90 - 0.2u)*1e6
if t90 > 3.4u
  let start_us = 3.2
end
if iota < 5u
  let start_us = 3.2
end
* bias_ok: release to bias_ok above vdda/2 (window length if it never rises)
let mk = (time gt 0.2u) and (time le 3.4u) and (v(ok_a) gt 0.5*vddv)
let tok = vecmin(time + 1*(1 - mk))
let bias_ok_us = (tok - 0.2u)*1e6
if tok > 3.4u
  let bias_ok_us = 3.2
end
* bias_ok's trip point: ib_ota at its rise, in % of the final; and the highest bias_ok while
* ib_ota is below half its final (a false 'ok' would show here); 0 if bias_ok never rises
let iok = 0
if tok < 3.4u
  meas tran iok find i(vioa) at=$&tok
end
let ok_trip_pct = 100*iok/iota
let ok_early_v = vecmax(v(ok_a)*((time gt 0.2u) and (i(vioa) lt 0.5*iota)))
* wake (review R6): release to the end of the last sample outside 1% of the final, for ib_ota
* and vsum
let mk = (time gt 0.2u) and (time le 3.4u) and (abs(i(vioa) - iota) gt 0.01*abs(iota))
let tlast = vecmax(time*mk)
let tnext = vecmin(time + 1*(time le tlast))
let ib_settle_us = (tnext - 0.2u)*1e6
let mk = (time gt 0.2u) and (time le 3.4u) and (abs(v(vsum_a) - vsum0) gt 0.01*abs(vsum0))
let tlast = vecmax(time*mk)
let tnext = vecmin(time + 1*(time le tlast))
let vsum_settle_us = (tnext - 0.2u)*1e6
* dump at 3.5 us: peak, and the end of the last sample more than 2 mV from the pre-dump level
meas tran vpre avg v(vsum_a) from=3.45u to=3.49u
meas tran vpk max v(vsum_a) from=3.5u to=3.8u
let vsum_peak_mv = (vpk - vpre)*1e3
let mk = (time gt 3.5u) and (time le 3.8u) and (abs(v(vsum_a) - vpre) gt 2m)
let tlast = vecmax(time*mk)
let tnext = vecmin(time + 1*(time le tlast))
let vsum_recover_ns = (tnext - 3.5u)*1e9
if tlast < 3.5u
  let vsum_recover_ns = 0
end
* ---- case B: ramp end (10 us) to 90% of the final ib_ota (negative: reached before the end) ----
meas tran iotb avg i(viob) from=12.3u to=12.4u
meas tran vsumb avg v(vsum_b) from=12.3u to=12.4u
meas tran okb avg v(ok_b) from=12.3u to=12.4u
let thrb = 0.9*iotb
let mk = (time le 12.4u) and (i(viob) ge thrb)
let tb90 = vecmin(time + 1*(1 - mk))
let start_ramp_us = (tb90 - 10u)*1e6
if tb90 > 12.4u
  let start_ramp_us = 2.4
end
if iotb < 5u
  let start_ramp_us = 2.4
end
let ib_ota_ramp_ua = iotb*1e6
let ok_early_ramp_v = vecmax(v(ok_b)*(i(viob) lt 0.5*iotb))
let vsum_ramp = vsumb
let bias_ok_ramp = okb
print start_us start_ramp_us bias_ok_us ib_ota_ua ib_pre_ua ib_trim_ua vcm vsum ota_pin
print ivdd_ua pd_current_ua ib_settle_us vsum_settle_us vsum_peak_mv vsum_recover_ns
print ok_trip_pct ok_early_v ib_ota_ramp_ua vsum_ramp bias_ok_ramp ok_early_ramp_v
.endc
.end
