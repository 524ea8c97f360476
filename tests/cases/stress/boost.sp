boost: a bootstrapped nfet switch passing 0.3..1.3 V, gate lifted 1.7 V above the passed node

* a stand-in for the kit's nfet, named as the kit names its own, with a plain model
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b nch w=1u l=0.15u
.model nch nmos level=1 vto=0.5 kp=200u
.ends sky130_fd_pr__nfet_01v8

.subckt switch in out gate vss
xm in gate out vss sky130_fd_pr__nfet_01v8
.ends switch

* passed node ramps 0.3 to 1.3 V, so the gate reaches 3.0 V above the substrate
vin in 0 pwl(0 0.3 2n 0.3 12n 1.3 20n 1.3)
* boost: the gate sits 1.7 V above the passed node from 1 ns to 16 ns
vboost gate in pwl(0 0 1n 0 1.5n 1.7 16n 1.7 16.5n 0 20n 0)
* the far side dips 50 mV below the passed node at 6 ns: Vgs 1.75 V there, the case's worst
vdip out in pwl(0 0 5n 0 6n -0.05 7n 0 20n 0)
xsw in out gate 0 switch

.control
set num_threads=1
save all
tran 0.05n 20n 0 0.05n
listing e > stress_devices.txt
set filetype=binary
write stress.raw
.endc
.end
