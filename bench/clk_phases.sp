clk_phases: the end of track with the controller's lines 0, 3 and 5 ns late

* supplies, clock and power-down
vdd vdda 0 {vdd}
vclk clk0 0 pulse(0 {vccd} 25n 0.5n 0.5n 49.5n 100n)
rclk clk0 clk 50
vpd pd0 0 pwl(0 {vccd} 10n {vccd} 10.5n 0)
rpd pd0 pd 50

* controller's lines, each edge late by the block's delay
* 0 ns: track from 125 ns (cal high), sampling cycle 225..325 ns, conversion cycles 1 and 2
* 3 ns: back to back, sampling cycle 525..625 ns, cycles 1 and 2
* 5 ns: track from 825 ns, sampling cycle 925..1025 ns, cycles 1 and 2
vtrk trk0 0 pwl(0 0 125n 0 125.3n {vccd} 325n {vccd} 325.3n 0 528n 0 528.3n {vccd} 628n {vccd}
+ 628.3n 0 830n 0 830.3n {vccd} 1030n {vccd} 1030.3n 0)
rtrk trk0 trk 200
vsmp smp0 0 pwl(0 0 225n 0 225.3n {vccd} 325n {vccd} 325.3n 0 528n 0 528.3n {vccd} 628n {vccd}
+ 628.3n 0 930n 0 930.3n {vccd} 1030n {vccd} 1030.3n 0)
rsmp smp0 smp 200
vconv conv0 0 pwl(0 0 325n 0 325.3n {vccd} 528n {vccd} 528.3n 0 628n 0 628.3n {vccd} 830n {vccd}
+ 830.3n 0 1030n 0 1030.3n {vccd})
rconv conv0 conv 200
vcal cal0 0 pwl(0 0 125n 0 125.3n {vccd} 225n {vccd} 225.3n 0)
rcal cal0 cal 200
vt4 t40 0 {vccd}
rt4 t40 t4 200
vt0 t00 0 0
rt0 t00 t0 200
rt1 t00 t1 200
rt2 t00 t2 200
rt3 t00 t3 200

* latch decision: q changes 1 ns after every other fall, so accumulations take as and ax in turn
vq q0 0 pulse(0 {vdd} 76n 0.3n 0.3n 99.7n 200n)
rq q0 q 1k
vqb qb0 0 pulse({vdd} 0 76n 0.3n 0.3n 99.7n 200n)
rqb qb0 q_b 1k
vok ok0 0 {vdd}
rok ok0 bias_ok 1k

xcg clk pd trk conv cal smp t0 t1 t2 t3 t4 q q_b bias_ok az az_b rst rst_b trkp trkp_b sh sh_b
+ tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b c1 c1_b c2 c2_b strobe calp calp_b
+ tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b sgn rdy pd_a pd_a_b vdda 0 clkgen

* ---- phase-line loads: estimates ----------------------------------------------------------------
* Each is the receivers' gate capacitance, the extracted network's own wiring on that port, and the
* route from clkgen as netlist/gaydiv.spice estimates it (15 fF to the network, 10 fF to the opamp).
* network: two W 2 um switches (7 fF) and 16 fF of wiring
clrst rst 0 38f
clrstb rst_b 0 15f
* input boosters and reference switches: 4 / 7 fF of gates, 48 / 43 fF of wiring
cltrk trkp 0 67f
cltrkb trkp_b 0 65f
* two boosters: 3 / 5 fF of gates, 22..28 fF of wiring
clhold hold 0 40f
clholdb hold_b 0 44f
clc2r c2r 0 46f
clc2rb c2r_b 0 44f
clsh sh 0 40f
clshb sh_b 0 43f
* one booster: 2 / 3 fF of gates, 16..19 fF of wiring
cltop top 0 36f
cltopb top_b 0 34f
cltc1 tc1 0 36f
cltc1b tc1_b 0 34f
* four W 2 um switches (14 fF) and 20 fF of wiring; the complements carry wiring only
clas as 0 50f
clasb as_b 0 16f
clax ax 0 49f
claxb ax_b 0 16f
* opamp: the auto-zero switches and the CMFB's switches and boosters
claz az 0 12f
clazb az_b 0 10f
clc1 c1 0 15f
clc1b c1_b 0 20f
clc2 c2 0 17f
clc2b c2_b 0 23f
* latch, preamp and the power-down fan-out
clstb strobe 0 17f
clcal calp 0 12f
clcalb calp_b 0 12f
clt0 tp0 0 7f
clt1 tp1 0 7f
clt2 tp2 0 7f
clt3 tp3 0 7f
clt4 tp4 0 7f
clt0b tp0_b 0 7f
clt1b tp1_b 0 7f
clt2b tp2_b 0 7f
clt3b tp3_b 0 7f
clt4b tp4_b 0 7f
clsgn sgn 0 5f
clrdy rdy 0 5f
clpda pd_a 0 30f
clpdab pd_a_b 0 30f

.control
set num_threads=1
save v(vdda) v(az) v(rst) v(trkp) v(hold) v(c2r) v(as) v(ax)
tran 0.1n 1200n 0 0.1n
meas tran supply find v(vdda) at=1n
let vh = supply / 2

* edges that end the three sampling cycles
compose edge values 325n 625n 1025n
let az_ns = vector(3)
let rst_ns = vector(3)
let trkp_ns = vector(3)
let hold_ns = vector(3)
let c2r1_ns = vector(3)
let c2r2_ns = vector(3)
let overlap_ns = vector(3)
let hazards = 0

* sample index ranges for counting rises
let n1 = length(time) - 1
let n2 = length(time) - 2
let later = time[1,n1]

let i = 0
while i < 3
  let e1 = edge[i]
  let t_from = e1 - 80n
  let t_until = e1 + 45n

  * opening times after the edge (hold closes)
  meas tran t_az when v(az)=$&vh fall=1 from=$&t_from
  meas tran t_rst when v(rst)=$&vh fall=1 from=$&t_from
  meas tran t_trkp when v(trkp)=$&vh fall=1 from=$&t_from
  meas tran t_hold when v(hold)=$&vh rise=1 from=$&t_from
  let az_ns[i] = (t_az - e1) * 1e9
  let rst_ns[i] = (t_rst - e1) * 1e9
  let trkp_ns[i] = (t_trkp - e1) * 1e9
  let hold_ns[i] = (t_hold - e1) * 1e9

  * count az, rst and as closing again after they opened, up to the middle of cycle 1
  foreach line az rst as
    meas tran t_open when v($line)=$&vh fall=1 from=$&t_from
    let high = v($line) gt vh
    let rises = (high[1,n1] gt high[0,n2]) * (later gt t_open) * (later lt t_until)
    let count = mean(rises) * length(rises)
    if count > 0
      echo "$line closes again after opening, edge $&i: $&count times"
    end
    let hazards = hazards + count
  end

  * c2r's width in cycles 1 and 2, from its area over the supply
  let c1a = e1 + 0.5n
  let c1b = e1 + 25n
  let c2a = e1 + 100.5n
  let c2b = e1 + 125n
  meas tran area1 integ v(c2r) from=$&c1a to=$&c1b
  meas tran area2 integ v(c2r) from=$&c2a to=$&c2b
  let c2r1_ns[i] = area1 / supply * 1e9
  let c2r2_ns[i] = area2 / supply * 1e9
  if c2r1_ns[i] < 0.9 * c2r2_ns[i]
    echo "c2r in cycle 1 narrower than 90 % of cycle 2, edge $&i"
    let hazards = hazards + 1
  end

  * time c2r spends above half the supply together with as or ax in cycle 1
  let both = (v(c2r) gt vh) * ((v(as) gt vh) + (v(ax) gt vh))
  meas tran area3 integ both from=$&c1a to=$&c1b
  let overlap_ns[i] = area3 * 1e9

  let i = i + 1
end

let az_ns_0 = az_ns[0]
let az_ns_3 = az_ns[1]
let az_ns_5 = az_ns[2]
let rst_ns_0 = rst_ns[0]
let rst_ns_3 = rst_ns[1]
let rst_ns_5 = rst_ns[2]
let trkp_ns_0 = trkp_ns[0]
let trkp_ns_3 = trkp_ns[1]
let trkp_ns_5 = trkp_ns[2]
let hold_ns_0 = hold_ns[0]
let hold_ns_3 = hold_ns[1]
let hold_ns_5 = hold_ns[2]
let c2r1_ns_0 = c2r1_ns[0]
let c2r1_ns_3 = c2r1_ns[1]
let c2r1_ns_5 = c2r1_ns[2]
let c2r2_ns_0 = c2r2_ns[0]
let c2r2_ns_3 = c2r2_ns[1]
let c2r2_ns_5 = c2r2_ns[2]
let c2r_overlap_ns = vecmax(overlap_ns)
print az_ns_0 az_ns_3 az_ns_5 rst_ns_0 rst_ns_3 rst_ns_5
print trkp_ns_0 trkp_ns_3 trkp_ns_5 hold_ns_0 hold_ns_3 hold_ns_5
print c2r1_ns_0 c2r1_ns_3 c2r1_ns_5 c2r2_ns_0 c2r2_ns_3 c2r2_ns_5
print c2r_overlap_ns hazards
.endc
.end
