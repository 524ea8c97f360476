* Gaydiv analog top

.subckt gaydiv vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda vss
xcdn vinp vinn vrefp vrefn vcm vsum sump sumn outp outn rst rst_b trkp trkp_b sh sh_b
+ tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b vdda vss cdn
xota sump sumn outp outn vcm ib_ota az az_b c1 c1_b c2 c2_b pd_a vdda vss ota
xpre outp outn pop pon vcm calp calp_b tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b
+ ib_pre ib_trim pd_a vdda vss preamp
xlat pop pon strobe q q_b vdda vss latch
xbias pd_a pd_a_b vrefp vrefn vcm vsum ib_ota ib_pre ib_trim bias_ok vdda vss bias
xcg clk pd trk conv cal smp t0 t1 t2 t3 t4 q q_b bias_ok az az_b rst rst_b trkp trkp_b sh sh_b tc1 tc1_b
+ top top_b c2r c2r_b as as_b ax ax_b hold hold_b c1 c1_b c2 c2_b strobe calp calp_b
+ tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b sgn rdy pd_a pd_a_b vdda vss clkgen

* ---- estimated wire loads (removed once drawn) -------------------------------------------------
* opamp outputs to the preamp and the network: about 100 um of metal each, 10 fF
cwop outp vss 10f
cwon outn vss 10f
* preamp to latch: 30 um, 3 fF
cwpp pop vss 3f
cwpn pon vss 3f
* vcm and vsum run to every block: about 300 um of metal, 30 fF
cwvcm vcm vss 30f
cwvsm vsum vss 30f
* phase lines from clkgen to the network: about 150 um each, 15 fF
cwrst rst vss 15f
cwrstb rst_b vss 15f
cwtrk trkp vss 15f
cwtrkb trkp_b vss 15f
cwsh sh vss 15f
cwshb sh_b vss 15f
cwtc1 tc1 vss 15f
cwtc1b tc1_b vss 15f
cwtop top vss 15f
cwtopb top_b vss 15f
cwc2r c2r vss 15f
cwc2rb c2r_b vss 15f
cwas as vss 15f
cwasb as_b vss 15f
cwax ax vss 15f
cwaxb ax_b vss 15f
cwhold hold vss 15f
cwholdb hold_b vss 15f
* phase lines to the opamp: about 100 um each, 10 fF
cwaz az vss 10f
cwazb az_b vss 10f
cwc1 c1 vss 10f
cwc1b c1_b vss 10f
cwc2 c2 vss 10f
cwc2b c2_b vss 10f
* preamp's calibration and trim lines, about 50 um each, and the strobe, 30 um
cwcal calp vss 5f
cwcalb calp_b vss 5f
cwt0 tp0 vss 5f
cwt1 tp1 vss 5f
cwt2 tp2 vss 5f
cwt3 tp3 vss 5f
cwt4 tp4 vss 5f
cwt0b tp0_b vss 5f
cwt1b tp1_b vss 5f
cwt2b tp2_b vss 5f
cwt3b tp3_b vss 5f
cwt4b tp4_b vss 5f
cwstb strobe vss 3f
.ends gaydiv
