switch_ron: on-resistance of each switch class

vdd vdda 0 {vdd}
vph ph0 0 pwl(0 0 20n 0 20.3n {vdd})
rph ph0 on 100
vphb phb0 0 pwl(0 {vdd} 20n {vdd} 20.3n 0)
rphb phb0 on_b 100
vcm vcm 0 0.8

.subckt sw_trk node on on_b vdda vss
vn node0 vss 0
xb node g on on_b vdda vss cdn_boost
xm node g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ib b vss 10u
.ends sw_trk
.subckt sw_vcm node on on_b vcm vdda vss
xb vcm g on on_b vdda vss cdn_boost
xm node g b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
ib b vss 10u
.ends sw_vcm
.subckt sw_low node on vss
xm node on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ib b vss 10u
.ends sw_low
.subckt sw_high node on_b vdda vss
xm node on_b b vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ib b vss 10u
.ends sw_high

vt1 nt1 0 0.3
vt2 nt2 0 0.55
vt3 nt3 0 0.8
vt4 nt4 0 1.05
vt5 nt5 0 1.3
xt1 nt1 on on_b vdda 0 sw_trk
xt2 nt2 on on_b vdda 0 sw_trk
xt3 nt3 on on_b vdda 0 sw_trk
xt4 nt4 on on_b vdda 0 sw_trk
xt5 nt5 on on_b vdda 0 sw_trk
vv1 nv1 0 0.55
vv2 nv2 0 0.8
vv3 nv3 0 1.05
xv1 nv1 on on_b vcm vdda 0 sw_vcm
xv2 nv2 on on_b vcm vdda 0 sw_vcm
xv3 nv3 on on_b vcm vdda 0 sw_vcm
vl1 nl1 0 0.2
vl2 nl2 0 0.3
vl3 nl3 0 0.45
xl1 nl1 on 0 sw_low
xl2 nl2 on 0 sw_low
xl3 nl3 on 0 sw_low
vh1 nh1 0 1.25
vh2 nh2 0 1.3
vh3 nh3 0 1.35
xh1 nh1 on_b vdda 0 sw_high
xh2 nh2 on_b vdda 0 sw_high
xh3 nh3 on_b vdda 0 sw_high

* the idle network (all phases low), for its file
xidle nt3 nt3 nh2 nl2 vcm nl1 is1 is2 io1 io2 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ 0 vdda 0 vdda vdda 0 cdn
cis1 is1 0 1f
cis2 is2 0 1f
cio1 io1 0 1f
cio2 io2 0 1f

.control
set num_threads=1
tran 0.1n 80n
let d_trk_0p3 = (v(nt1) - v(xt1.b)) / 10e-6
meas tran ron_trk_0p3_ohm find d_trk_0p3 at=79n
let d_trk_0p55 = (v(nt2) - v(xt2.b)) / 10e-6
meas tran ron_trk_0p55_ohm find d_trk_0p55 at=79n
let d_trk_0p8 = (v(nt3) - v(xt3.b)) / 10e-6
meas tran ron_trk_0p8_ohm find d_trk_0p8 at=79n
let d_trk_1p05 = (v(nt4) - v(xt4.b)) / 10e-6
meas tran ron_trk_1p05_ohm find d_trk_1p05 at=79n
let d_trk_1p3 = (v(nt5) - v(xt5.b)) / 10e-6
meas tran ron_trk_1p3_ohm find d_trk_1p3 at=79n
let ron_trk_max_ohm = ron_trk_0p3_ohm
if ron_trk_0p55_ohm > ron_trk_max_ohm
  let ron_trk_max_ohm = ron_trk_0p55_ohm
end
if ron_trk_0p8_ohm > ron_trk_max_ohm
  let ron_trk_max_ohm = ron_trk_0p8_ohm
end
if ron_trk_1p05_ohm > ron_trk_max_ohm
  let ron_trk_max_ohm = ron_trk_1p05_ohm
end
if ron_trk_1p3_ohm > ron_trk_max_ohm
  let ron_trk_max_ohm = ron_trk_1p3_ohm
end
print ron_trk_max_ohm
let d_vcm_0p55 = (v(nv1) - v(xv1.b)) / 10e-6
meas tran ron_vcm_0p55_ohm find d_vcm_0p55 at=79n
let d_vcm_0p8 = (v(nv2) - v(xv2.b)) / 10e-6
meas tran ron_vcm_0p8_ohm find d_vcm_0p8 at=79n
let d_vcm_1p05 = (v(nv3) - v(xv3.b)) / 10e-6
meas tran ron_vcm_1p05_ohm find d_vcm_1p05 at=79n
let ron_vcm_max_ohm = ron_vcm_0p55_ohm
if ron_vcm_0p8_ohm > ron_vcm_max_ohm
  let ron_vcm_max_ohm = ron_vcm_0p8_ohm
end
if ron_vcm_1p05_ohm > ron_vcm_max_ohm
  let ron_vcm_max_ohm = ron_vcm_1p05_ohm
end
print ron_vcm_max_ohm
let d_low_0p2 = (v(nl1) - v(xl1.b)) / 10e-6
meas tran ron_low_0p2_ohm find d_low_0p2 at=79n
let d_low_0p3 = (v(nl2) - v(xl2.b)) / 10e-6
meas tran ron_low_0p3_ohm find d_low_0p3 at=79n
let d_low_0p45 = (v(nl3) - v(xl3.b)) / 10e-6
meas tran ron_low_0p45_ohm find d_low_0p45 at=79n
let ron_low_max_ohm = ron_low_0p2_ohm
if ron_low_0p3_ohm > ron_low_max_ohm
  let ron_low_max_ohm = ron_low_0p3_ohm
end
if ron_low_0p45_ohm > ron_low_max_ohm
  let ron_low_max_ohm = ron_low_0p45_ohm
end
print ron_low_max_ohm
let d_high_1p25 = (v(nh1) - v(xh1.b)) / 10e-6
meas tran ron_high_1p25_ohm find d_high_1p25 at=79n
let d_high_1p3 = (v(nh2) - v(xh2.b)) / 10e-6
meas tran ron_high_1p3_ohm find d_high_1p3 at=79n
let d_high_1p35 = (v(nh3) - v(xh3.b)) / 10e-6
meas tran ron_high_1p35_ohm find d_high_1p35 at=79n
let ron_high_max_ohm = ron_high_1p25_ohm
if ron_high_1p3_ohm > ron_high_max_ohm
  let ron_high_max_ohm = ron_high_1p3_ohm
end
if ron_high_1p35_ohm > ron_high_max_ohm
  let ron_high_max_ohm = ron_high_1p35_ohm
end
print ron_high_max_ohm
.endc
.end
