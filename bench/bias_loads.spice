* Bias receivers

* Diodes and mirror gates as in the opamp and the preamp. The mirrors' drains go to vss, where
* they carry their copies from the bench supply; pdb pulls each pin up in power-down.
.subckt rxota ib pdb vd
xmb0 ib ib vd vd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmb1 0 ib vd vd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt 0 ib vd vd sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6
xmp1 ib pdb vd vd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rxota

.subckt rxpre ipre itrim pdb vd
xdpp1 ipre ipre vd vd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpp2 ipre ipre vd vd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpp1 0 ipre vd vd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpp2 0 ipre vd vd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpt1 itrim itrim vd vd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpt2 itrim itrim vd vd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpt 0 itrim vd vd sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
xpd1 ipre pdb vd vd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 itrim pdb vd vd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rxpre
