ota_loop: opamp differential and CMFB loop gain in the accumulate and the clock-high phase

.param vb = {0.8 + 0.85*vdd}

vdd vdda 0 {vdd}
* the bias block, awake: vcm and vsum from its buffers, ib, ib_pre and ib_trim from its mirrors;
* bias_ok drives one logic input
xbias pd pd_b vrefp vrefn vcm vsum ib ib_pre ib_trim bias_ok vdda 0 bias
xok okl bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rok vdda okl 100k
vrp vrps 0 1.3
vrn vrns 0 0.3
rrp vrps vrefp 50
rrn vrns vrefn 50
* inputs at the common mode through the 1 kohm source (their switches are open)
vin vins 0 0.8
rinp vins vinp 1k
rinn vins vinn 1k

* phase lines through 1 kohm: fixed ones from hi and 0; those that differ between the two
* configurations from vacc (high in the accumulate phase) and vhld (high in the clock-high phase)
vhi hi 0 {vdd}
vacc acc 0 {vdd}
vhld hld 0 0
rh1 hi hold 1k
rh3 hi rst_b 1k
rh4 hi trk_b 1k
rh8 hi ax_b 1k
rh11 hi c2r_b 1k
rh12 hi az_b 1k
rh13 hi pd_b 1k
rl1 0 hold_b 1k
rl3 0 rst 1k
rl4 0 trk 1k
rl8 0 ax 1k
rl11 0 pd 1k
rl12 0 c2r 1k
rl13 0 az 1k
* accumulate: as and the CMFB's c2 high; clock-high: the tops, the share switch and c1 high
ra1 acc as 1k
ra2 acc c2 1k
ra3 acc c1_b 1k
ra4 acc tc1_b 1k
ra5 acc top_b 1k
ra6 acc sh_b 1k
rb1 hld as_b 1k
rb2 hld c2_b 1k
rb3 hld c1 1k
rb4 hld tc1 1k
rb5 hld top 1k
rb6 hld sh 1k
* preamp controls: cal low, code 15 (t4 = 0, t3..t0 = 1)
rp1 0 cal 1k
rp2 hi cal_b 1k
rp3 hi t0 1k
rp4 hi t1 1k
rp5 hi t2 1k
rp6 hi t3 1k
rp7 0 t4 1k
rp8 0 t0_b 1k
rp9 0 t1_b 1k
rp10 0 t2_b 1k
rp11 0 t3_b 1k
rp12 hi t4_b 1k

xota sump sumn oap oan vcm ib az az_b c1 c1_b c2 c2_b pd vdda 0 ota
* probes: vz in series (+ on the network side), iz into the network side
vzp outp oap dc 0 ac 0.5
vzn outn oan dc 0 ac -0.5
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0
xcdn vinp vinn vrefp vrefn vcm vsum sump sumn outp outn rst rst_b trk trk_b sh sh_b
+ tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b vdda 0 cdn
xpre outp outn pop pon vcm cal cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b ib_pre ib_trim pd
+ vdda 0 preamp

* The 1 TH inductors below fix a node's DC level and are open in the AC analyses. They hold the
* nodes that only charge defines: the summing nodes, the outputs, the CMFB's ctrl, the nulling gates
* and every boosted gate that is on.
* summing nodes at vsum
lsp sump vsum 1T
lsn sumn vsum 1T
* outputs at vcm, through a copy of it so that the output stage's DC current, which the held CMFB
* does not null, stays off the bias block's buffer
evcm vcmc 0 vcm 0 1
lop outp vcmc 1T
lon outn vcmc 1T
lct xota.ctrl xota.vbr 1T
* the nulling gates hold their track level: each at its follower's output
lzp xota.nzp xota.fsp 1T
lzn xota.nzn xota.fsn 1T
* boosted gates at their lift while on: hold's in both phases, the CMFB's c2 switches in the
* accumulate phase (vgacc), the tops', the share switch's and the CMFB's c1 switch in the clock-high
* phase (vghld, vghsn); each source goes to 0 V while its switches are off
vbst vbst 0 {vb}
vgacc vgacc 0 {vb}
vghld vghld 0 0
vghsn vghsn 0 0
lhp xcdn.ghd_p vbst 1T
lhn xcdn.ghd_n vbst 1T
lgp xota.gop vgacc 1T
lgn xota.gon vgacc 1T
lgv xota.gv1 vghld 1T
ltc xcdn.gtc1 vghld 1T
ltp xcdn.gtop vghld 1T
lsh xcdn.gshp vghld 1T
* the share switch's n side has the lower lift
lsn2 xcdn.gshn vghsn 1T

.control
set num_threads=1
* the references and the opamp's bias as the bias block delivers them
op
let vcm_op = v(vcm)
let vsum_op = v(vsum)
let ib_pin = v(ib)
let vhigh = v(hi)
let vlift = v(vbst)
let vlift_sn = 0.8 + 0.70 * vhigh
set vhigh = $&vhigh
set vlift = $&vlift
set vlift_sn = $&vlift_sn
save v(outp) v(outn) v(oap) v(oan) v(sump) v(sumn) v(xota.ctrl) i(vzp) i(vzn)

* accumulate phase, run 1: DM voltage injection
ac dec 20 100 10G
let vb_dm = v(outp) - v(outn)
let va_dm = v(oap) - v(oan)
let tv = -va_dm / vb_dm
let a_ol = -va_dm / (v(sump) - v(sumn))
let gmp = @m.xota.xm11a.msky130_fd_pr__pfet_01v8[gm]
* run 2: DM current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 20 100 10G
let idrv = i(vzp) - i(vzn)
let ti = idrv / (1 - idrv)
* run 3: CM current injection, 0.5 A into each output
alter @izn[acmag] = 0.5
ac dec 20 100 10G
let gmq = ac1.gmp
let icm = gmq * v(xota.ctrl)
let tcm = icm / (0.5 - icm)
let ff = frequency
* DM loop gain
let t = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let tmag = db(t)
let tph = cph(t) * 180 / pi
meas ac ugf when tmag=0 fall=1
meas ac phugf find tph when tmag=0 fall=1
let pm_deg = 180 + phugf
let ugf_mhz = ugf / 1e6
let t0db = tmag[0]
meas ac tm180 find tmag when tph=-180 cross=1
let gain_margin_db = -tm180
let amag = db(ac1.a_ol)
let dc_gain_db = amag[0]
* CM loop gain
let cmag = db(tcm)
let cph_deg = cph(tcm) * 180 / pi
meas ac cm_ugf when cmag=0 fall=1
meas ac cm_ph find cph_deg when cmag=0 fall=1
let cm_pm_deg = 180 + cm_ph
let cm_ugf_mhz = cm_ugf / 1e6
meas ac cm_t1m find cmag at=1e6
print pm_deg ugf_mhz gain_margin_db t0db dc_gain_db cm_pm_deg cm_ugf_mhz cm_t1m

* clock-high phase, as the flip and each division see it: C2 off the summing nodes, C1's and C2's
* tops and the share switch on, the CMFB in c1
alter @vacc[dc] = 0
alter @vhld[dc] = $vhigh
alter @vgacc[dc] = 0
alter @vghld[dc] = $vlift
alter @vghsn[dc] = $vlift_sn
* run 4: DM voltage injection
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
ac dec 20 100 10G
let tv = -(v(oap) - v(oan)) / (v(outp) - v(outn))
let gmp = @m.xota.xm11a.msky130_fd_pr__pfet_01v8[gm]
* run 5: DM current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 20 100 10G
let idrv = i(vzp) - i(vzn)
let ti = idrv / (1 - idrv)
* run 6: CM current injection
alter @izn[acmag] = 0.5
ac dec 20 100 10G
let icm = ac4.gmp * v(xota.ctrl)
let tcm = icm / (0.5 - icm)
let t = (ac4.tv * ac5.ti - 1) / (ac4.tv + ac5.ti + 2)
let tmag = db(t)
let tph = cph(t) * 180 / pi
meas ac ugf_h when tmag=0 fall=1
meas ac phugf_h find tph when tmag=0 fall=1
let pm_hold_deg = 180 + phugf_h
let ugf_hold_mhz = ugf_h / 1e6
meas ac tm180_h find tmag when tph=-180 cross=1
let gain_margin_hold_db = -tm180_h
let cmag = db(tcm)
let cph_deg = cph(tcm) * 180 / pi
meas ac cm_ugf_h when cmag=0 fall=1
meas ac cm_ph_h find cph_deg when cmag=0 fall=1
let cm_pm_hold_deg = 180 + cm_ph_h
print pm_hold_deg ugf_hold_mhz gain_margin_hold_db cm_pm_hold_deg

let vcm_op = op1.vcm_op
let vsum_op = op1.vsum_op
let ib_pin = op1.ib_pin
print vcm_op vsum_op ib_pin
.endc
.end
