.subckt caltide VDDH VSS VBG trim0 trim1 trim2 trim3 trim4 trim5 trim6 CLK VDD12

* each pair of loop-access ports is joined here, so the stability benches can break a loop at a block port
xldo VDDH VBG VDD12 VDD12 VSS caltide_ldo
xtcgen VDD12 VSS icomp vbp refgate refgate caltide_tcgen
xtrimdac VDD12 VSS icomp vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
xrbias VDD12 VSS vbn vbp sinkgate sinkgate caltide_rbias
xring VDD12 VSS vbn vbp outp outn caltide_ring
xd2s VDD12 VSS outp outn CLK caltide_d2s

* wire loads between blocks
xwire_icomp icomp VSS cparasitic c=10f
xwire_vbn vbn VSS cparasitic c=25f
xwire_vbp vbp VSS cparasitic c=30f
xwire_outp outp VSS cparasitic c=15f
xwire_outn outn VSS cparasitic c=15f
xwire_clk CLK VSS cparasitic c=20f

.ends caltide
