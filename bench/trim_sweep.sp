trim_sweep: preamp trip at each forced trim code

vdd vdda 0 {vdd}
* the latch on its own supply: a DC op may leave its SR latch at the metastable point, whose
* crowbar current is no part of the preamp's idd_ua
vddl vddl 0 {vdd}
* the bias block, awake, on its own supply: ib_pre, ib_trim and vcm from it as in the converter
* (the opamp, which takes ib_ota, is not in this bench); bias_ok drives one logic input
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vpdb pdbs 0 {vdd}
rpdb pdbs pd_b 1k
vddb vddb 0 {vdd}
xbias pd pd_b vrefp vrefn vcm vsum ib_ota ib_pre ib_trim bias_ok vddb 0 bias
xok okl bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rok vddb okl 100k
* differential input vd split symmetrically about 0.8 V by two equal resistors, then 1 kohm a pin
vc cmi 0 0.8
ra inps cmi 1k
rb inns cmi 1k
* vd = the window's start (vdo, set per run) + the triangle (vdr, set per run)
vdo inps ind 0
vdr ind inns pwl(0 0 150n 0 300n 0.012 450n 0)
rsp inps inp 1k
rsn inns inn 1k
* control lines through 1 kohm: code bits (set by alter in .control), cal high until 20 ns, pd low;
* strobe low (latch in reset, its input pair loads the outputs)
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt0b t0bs 0 {vdd}
vt1b t1bs 0 {vdd}
vt2b t2bs 0 {vdd}
vt3b t3bs 0 {vdd}
vt4b t4bs 0 {vdd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt0b t0bs t0_b 1k
rt1b t1bs t1_b 1k
rt2b t2bs t2_b 1k
rt3b t3bs t3_b 1k
rt4b t4bs t4_b 1k
vcal cals 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vcalb calbs 0 pwl(0 0 20n 0 20.5n {vdd})
rcal cals cal 1k
rcalb calbs cal_b 1k
vpd pds 0 0
rpd pds pd 1k
vstr strobe 0 0

* the cal switches' booster has no defined charge in the operating point either, and left the
* pair's gates near 0.15 V at ss_cold: the pair off, the trim DAC in triode, and its 5 pF gate line
* (pgu) settling for 400 ns once the pair came on. Starting the gates at vcm avoids that (pgu within
* 0.2 mV of its final value by 150 ns at ss_cold, scratch run 2026-12-24)
.ic v(xpre.gp)=0.8 v(xpre.gn)=0.8
xpre inp inn outp outn vcm cal cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b ib_pre ib_trim pd vdda 0 preamp
xlat outp outn strobe q q_b vddl 0 latch

.control
set num_threads=1
save v(outp) v(outn) i(vdd) v(inps) v(inns) v(inp) v(inn) v(xpre.gp) v(xpre.gn) v(vcm)
let swerr = 0
let trips = vector(32)
let gains = vector(32)
let cms = vector(32)
let idds = vector(32)
let vh = @vdd[dc]
* carried from one transient to the next: made before the first, so they stay in the const plot
let code = 0
let est = 0
let vcmv = 0
let cmk = 0
let cmtrips = vector(3)
* Steps of at most 2 ns keep the run near its budget with the bias block in: at 1 ns every trip,
* step and the gain came out the same to 0.1 uV (scratch runs at tt, 2026-12-24).
* coarse run, code 0 (all bits low, as set above): -150 mV up to +50 mV and back
alter vdo dc = -0.15
alter @vdr[pwl] = [ 0 0 150n 0 300n 0.2 450n 0 ]
tran 0.5n 450n 0 2n
let dif = v(outp) - v(outn)
let vdv = v(inps) - v(inns)
meas tran tu when dif=0 rise=1 from=150n
meas tran td when dif=0 fall=1 from=300n
meas tran vu find vdv at=$&tu
meas tran vdn find vdv at=$&td
let est = (vu + vdn)/2
alter @vdr[pwl] = [ 0 0 150n 0 300n 0.012 450n 0 ]
while code lt 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  alter vt0 dc = $&vh*b0
  alter vt1 dc = $&vh*b1
  alter vt2 dc = $&vh*b2
  alter vt3 dc = $&vh*b3
  alter vt4 dc = $&vh*b4
  alter vt0b dc = $&vh*(1-b0)
  alter vt1b dc = $&vh*(1-b1)
  alter vt2b dc = $&vh*(1-b2)
  alter vt3b dc = $&vh*(1-b3)
  alter vt4b dc = $&vh*(1-b4)
  let lo = est - 0.006
  alter vdo dc = $&lo
  tran 0.5n 450n 0 2n
  let dif = v(outp) - v(outn)
  let vdv = v(inps) - v(inns)
  let gd = deriv(dif)/(0.012/150n)
  let cmo = (v(outp) + v(outn))/2
  let idd = -i(vdd)
  let egp = v(xpre.gp) - v(inp)
  let egn = v(xpre.gn) - v(inn)
  meas tran tu when dif=0 rise=1 from=150n
  meas tran td when dif=0 fall=1 from=300n
  meas tran vu find vdv at=$&tu
  meas tran vdn find vdv at=$&td
  meas tran gtr find gd at=$&tu
  meas tran cmtr find cmo at=$&tu
  meas tran itr find idd at=$&tu
  meas tran eptr find egp at=$&tu
  meas tran entr find egn at=$&tu
  let e1 = abs(eptr)
  let e2 = abs(entr)
  let swerr = (e1 gt swerr)*e1 + (e1 le swerr)*swerr
  let swerr = (e2 gt swerr)*e2 + (e2 le swerr)*swerr
  let tr = (vu + vdn)/2
  let gains[code] = gtr
  let cms[code] = cmtr
  let idds[code] = itr
  let trips[code] = tr
  if code eq 0
    let est = tr + 0.0025
  else
    let est = 2*tr - trips[code-1]
  end
  let code = code + 1
end

* move the input common mode to vcm, then -10 and +10 mV about it, at code 16, the reset code
meas tran vcm_op avg v(vcm) from=150n to=450n
let vcmv = vcm_op
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&vh
alter vt0b dc = $&vh
alter vt1b dc = $&vh
alter vt2b dc = $&vh
alter vt3b dc = $&vh
alter vt4b dc = 0
let lo = trips[16] - 0.006
alter vdo dc = $&lo
while cmk lt 3
  let cmi = vcmv + 0.01*(cmk gt 0)*(2*cmk - 3)
  alter vc dc = $&cmi
  tran 0.5n 450n 0 2n
  let dif = v(outp) - v(outn)
  let vdv = v(inps) - v(inns)
  meas tran tu when dif=0 rise=1 from=150n
  meas tran td when dif=0 fall=1 from=300n
  meas tran vu find vdv at=$&tu
  meas tran vdn find vdv at=$&td
  let cmtrips[cmk] = (vu + vdn)/2
  let cmk = cmk + 1
end
let cm_lo = abs(cmtrips[1] - cmtrips[0])
let cm_hi = abs(cmtrips[2] - cmtrips[0])
let trip_cm_move_mv = 1000*((cm_lo gt cm_hi)*cm_lo + (cm_lo le cm_hi)*cm_hi)
* trip(c) = -Vtrim(c) = (c - 15.5) x step: rises with the code
let mid = (trips[15] + trips[16])/2
let up = abs(trips[31] - mid)
let dn = abs(mid - trips[0])
let range_mv = 1000*((up lt dn)*up + (up ge dn)*dn)
let step_mv = 1000*(trips[31] - trips[0])/31
let trip_untrimmed_mv = 1000*mid
let gain = (gains[15] + gains[16])/2
let step_mid_mv = 1000*(trips[16] - trips[15])
let step_end0_mv = 1000*(trips[1] - trips[0])
let step_end31_mv = 1000*(trips[31] - trips[30])
let step_msb_mv = 1000*(trips[16] - trips[15])
let out_cm_v = (cms[15] + cms[16])/2
let idd_ua = 1e6*(idds[15] + idds[16])/2
let step_min_mv = 1000*(trips[1] - trips[0])
let step_max_mv = step_min_mv
let k = 1
while k lt 31
  let s = 1000*(trips[k+1] - trips[k])
  let step_min_mv = (s lt step_min_mv)*s + (s ge step_min_mv)*step_min_mv
  let step_max_mv = (s gt step_max_mv)*s + (s le step_max_mv)*step_max_mv
  let k = k + 1
end
echo "range_mv = $&range_mv"
echo "step_mv = $&step_mv"
echo "trip_untrimmed_mv = $&trip_untrimmed_mv"
echo "gain = $&gain"
echo "step_mid_mv = $&step_mid_mv"
echo "step_end0_mv = $&step_end0_mv"
echo "step_end31_mv = $&step_end31_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
let up_mv = 1000*up
echo "range_up_mv = $&up_mv"
echo "out_cm_v = $&out_cm_v"
echo "idd_ua = $&idd_ua"
let swerr_uv = 1e6*swerr
echo "switch_err_uv = $&swerr_uv"
echo "trip_cm_move_mv = $&trip_cm_move_mv"
.endc
.end
