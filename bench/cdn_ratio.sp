* cdn_ratio: division ratio of the charge-division network by itself

* Supplies, references and the held nodes, each through a source impedance
vdd vdda 0 {vdd}
vrp vrp0 0 1.3
rrp vrp0 vrefp 50
vrn vrn0 0 0.3
rrn vrn0 vrefn 50
vcm vcm0 0 0.8
rcm vcm0 vcm 50
vsm vsm0 0 0.35
rsm vsm0 vsum 50

* The opamp's place: summing nodes held at vsum, outputs at vcm
rsp vsm0 sump 100
rsn vsm0 sumn 100
rop vcm0 outp 100
ron vcm0 outn 100
vip vip0 0 0.9
vin vin0 0 0.7
rip vip0 vinp 1k
rin vin0 vinn 1k

* Phases at vdda levels with 0.3 ns edges through 200 ohm, as from clkgen's line drivers.
* Track from 20 ns to 200 ns, then three cycles of 100 ns: c2r, top and tc1, sh, then a straight
* accumulation that empties C2.
.param e=0.3n
vtrk trk0 0 pwl(0 0 20n 0 {20n+e} {vdd} 200n {vdd} {200n+e} 0)
vtrkb trkb0 0 pwl(0 {vdd} 20n {vdd} {20n+e} 0 200n 0 {200n+e} {vdd})
vrst rst0 0 pwl(0 0 20n 0 {20n+e} {vdd} 196n {vdd} {196n+e} 0)
vrstb rstb0 0 pwl(0 {vdd} 20n {vdd} {20n+e} 0 196n 0 {196n+e} {vdd})
vhd hold0 0 pwl(0 0 204n 0 {204n+e} {vdd})
vhdb holdb0 0 pwl(0 {vdd} 204n {vdd} {204n+e} 0)
vtc1 tc10 0 pwl(0 0 20n 0 {20n+e} {vdd} 202n {vdd} {202n+e} 0 206n 0 {206n+e} {vdd} 250n {vdd}
+ {250n+e} 0 306n 0 {306n+e} {vdd} 350n {vdd} {350n+e} 0 406n 0 {406n+e} {vdd} 450n {vdd} {450n+e} 0)
vtc1b tc1b0 0 pwl(0 {vdd} 20n {vdd} {20n+e} 0 202n 0 {202n+e} {vdd} 206n {vdd} {206n+e} 0 250n 0
+ {250n+e} {vdd} 306n {vdd} {306n+e} 0 350n 0 {350n+e} {vdd} 406n {vdd} {406n+e} 0 450n 0 {450n+e} {vdd})
vtop top0 0 pwl(0 0 206n 0 {206n+e} {vdd} 250n {vdd} {250n+e} 0 306n 0 {306n+e} {vdd} 350n {vdd}
+ {350n+e} 0 406n 0 {406n+e} {vdd} 450n {vdd} {450n+e} 0)
vtopb topb0 0 pwl(0 {vdd} 206n {vdd} {206n+e} 0 250n 0 {250n+e} {vdd} 306n {vdd} {306n+e} 0 350n 0
+ {350n+e} {vdd} 406n {vdd} {406n+e} 0 450n 0 {450n+e} {vdd})
vc2r c2r0 0 pwl(0 0 202n 0 {202n+e} {vdd} 204n {vdd} {204n+e} 0 302n 0 {302n+e} {vdd} 304n {vdd}
+ {304n+e} 0 402n 0 {402n+e} {vdd} 404n {vdd} {404n+e} 0)
vc2rb c2rb0 0 pwl(0 {vdd} 202n {vdd} {202n+e} 0 204n 0 {204n+e} {vdd} 302n {vdd} {302n+e} 0 304n 0
+ {304n+e} {vdd} 402n {vdd} {402n+e} 0 404n 0 {404n+e} {vdd})
vsh sh0 0 pwl(0 0 208n 0 {208n+e} {vdd} 252n {vdd} {252n+e} 0 308n 0 {308n+e} {vdd} 352n {vdd}
+ {352n+e} 0 408n 0 {408n+e} {vdd} 452n {vdd} {452n+e} 0)
vshb shb0 0 pwl(0 {vdd} 208n {vdd} {208n+e} 0 252n 0 {252n+e} {vdd} 308n {vdd} {308n+e} 0 352n 0
+ {352n+e} {vdd} 408n {vdd} {408n+e} 0 452n 0 {452n+e} {vdd})
vas as0 0 pwl(0 0 20n 0 {20n+e} {vdd} 196n {vdd} {196n+e} 0 260n 0 {260n+e} {vdd} 300n {vdd}
+ {300n+e} 0 360n 0 {360n+e} {vdd} 400n {vdd} {400n+e} 0)
vasb asb0 0 pwl(0 {vdd} 20n {vdd} {20n+e} 0 196n 0 {196n+e} {vdd} 260n {vdd} {260n+e} 0 300n 0
+ {300n+e} {vdd} 360n {vdd} {360n+e} 0 400n 0 {400n+e} {vdd})
vax ax0 0 0
vaxb axb0 0 {vdd}
rtrk trk0 trk 200
rtrkb trkb0 trk_b 200
rrst rst0 rst 200
rrstb rstb0 rst_b 200
rhd hold0 hold 200
rhdb holdb0 hold_b 200
rtc1 tc10 tc1 200
rtc1b tc1b0 tc1_b 200
rtop top0 top 200
rtopb topb0 top_b 200
rc2r c2r0 c2r 200
rc2rb c2rb0 c2r_b 200
rsh sh0 sh 200
rshb shb0 sh_b 200
ras as0 as 200
rasb asb0 as_b 200
rax ax0 ax 200
raxb axb0 ax_b 200

xdut vinp vinn vrefp vrefn vcm vsum sump sumn outp outn rst rst_b trk trk_b sh sh_b
+ tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b vdda 0 cdn

.control
set num_threads=1
save v(xdut.c1bp) v(xdut.c1tp) v(xdut.c1bn) v(xdut.c1tn) v(xdut.c2bp) v(xdut.c2tp) v(xdut.c2bn)
+ v(xdut.c2tn)
tran 0.05n 470n 0 0.05n
echo "cdn_ratio: transient done"

* Take C1's differential voltage at the end of track and again once its reference switches have
* opened and its top is held again, just before the first share; and C2's at the end of each
* division, as its top opens: the charge it carries into the accumulation is set then
let c1d = v(xdut.c1bp) - v(xdut.c1tp) - v(xdut.c1bn) + v(xdut.c1tn)
let c2d = v(xdut.c2bp) - v(xdut.c2tp) - v(xdut.c2bn) + v(xdut.c2tn)
meas tran tracked find c1d at=199n
meas tran sampled find c1d at=207.5n
meas tran div1 find c2d at=249.5n
meas tran div2 find c2d at=349.5n
meas tran div3 find c2d at=449.5n

* Judge each division against what it divides: the first against the charge C1 holds, the others
* against the division before. The reference switches' charge as they open scales every division
* alike, a gain of the reference, and is printed apart.
let reference_gain_pct = (sampled / tracked - 1) * 100
let ratio_1 = div1 / sampled
let ratio_2 = div2 / div1
let ratio_3 = div3 / div2
let error_1 = abs(ratio_1 / 0.5 - 1) * 100
let error_2 = abs(ratio_2 / 0.5 - 1) * 100
let error_3 = abs(ratio_3 / 0.5 - 1) * 100
let ratio_error_pct = error_1
if error_2 > ratio_error_pct
  let ratio_error_pct = error_2
end
if error_3 > ratio_error_pct
  let ratio_error_pct = error_3
end
print tracked sampled reference_gain_pct div1 div2 div3 ratio_1 ratio_2 ratio_3
print error_1 error_2 error_3 ratio_error_pct
.endc
.end
