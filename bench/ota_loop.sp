ota_loop: opamp differential and CMFB loop gain in accumulation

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

* phase lines at their accumulate levels through 1 kohm
vhi hi 0 {vdd}
rh1 hi hold 1k
rh2 hi as 1k
rh3 hi rst_b 1k
rh4 hi trk_b 1k
rh5 hi sh_b 1k
rh6 hi tc1_b 1k
rh7 hi top_b 1k
rh8 hi ax_b 1k
rh9 hi c2 1k
rh10 hi c1_b 1k
rh11 hi c2r_b 1k
rl1 0 hold_b 1k
rl2 0 as_b 1k
rl3 0 rst 1k
rl4 0 trk 1k
rl5 0 sh 1k
rl6 0 tc1 1k
rl7 0 top 1k
rl8 0 ax 1k
rl9 0 c2_b 1k
rl10 0 c1 1k
rl11 0 pd 1k
rh13 hi pd_b 1k
rl12 0 c2r 1k
rl13 0 az 1k
rh12 hi az_b 1k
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

* DC only: summing nodes at vsum
lsp sump vsum 1T
lsn sumn vsum 1T
* DC only: outputs at vcm, through a copy of it so that the output stage's DC current, which the
* held CMFB does not null, stays off the bias block's buffer
evcm vcmc 0 vcm 0 1
lop outp vcmc 1T
lon outn vcmc 1T
* DC only: charge-held nodes (see the title comment)
vbst vbst 0 {vb}
lct xota.ctrl xota.vbr 1T
lgp xota.gop vbst 1T
lgn xota.gon vbst 1T
lhp xcdn.ghd_p vbst 1T
lhn xcdn.ghd_n vbst 1T
* the nulling gates hold their track level: each at its follower's output
lzp xota.nzp xota.fsp 1T
lzn xota.nzn xota.fsn 1T

.control
set num_threads=1
* the references and the opamp's bias as the bias block delivers them
op
let vcm_op = v(vcm)
let vsum_op = v(vsum)
let ib_pin = v(ib)
save v(outp) v(outn) v(oap) v(oan) v(sump) v(sumn) v(xota.ctrl) i(vzp) i(vzn)
ac dec 20 100 10G
* run 1: DM voltage injection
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
let vcm_op = op1.vcm_op
let vsum_op = op1.vsum_op
let ib_pin = op1.ib_pin
print vcm_op vsum_op ib_pin
.endc
.end
