* ---------------------------------------------------------------------------
* spice/dac_driver_held.spice   DAC drivers held at vcm, plate devices only
* ---------------------------------------------------------------------------
* Hand-written. A driver whose step is never enabled after sampling keeps its
* plate on the vcm switch, with the vref and ground switches off. Only those
* three switches, at their held gate levels, and the devices that load hi and
* lo are kept. For benches in which no step but the shift group moves (window
* search, sfdr).
*
* One instance stands for all the held groups of a side: their bottom plates
* share one node, and each device's width and finger count are the sums of
* the groups' own, from the expressions of xschem/dac_driver.sch (summed by
* scripts/gen_cdac.py). The groups' switches give equal RC, so their plates
* move together in hold and sharing the node changes no top-plate voltage.

.subckt dac_driver_held bot hi lo en trk shift vref vcm vboost vdd vss
+ wref=0.67u ngref=1 wgnd=0.15u nggnd=1 wvcm=0.3u ngvcm=1 win=1u wdec=1u wden=1.5u

* ------------------------------------------------------------ plate switches
xmref  bot  vdd     vref  vdd  sg13_lv_pmos  w=wref  l=0.13u  ng=ngref  m=1  $ MREF of each group, gate at vdd
xmgnd  bot  vss     vss   vss  sg13_lv_nmos  w=wgnd  l=0.13u  ng=nggnd  m=1  $ MGND of each group, gate at ground
xmvcm  bot  vboost  vcm   vss  sg13_hv_nmos  w=wvcm  l=0.45u  ng=ngvcm  m=1  $ MVCM of each group, gate at vboost

* ------------------------------------------------------------ capture and release inputs
* The state nodes and mon sit at vdd and the enable is low.
xmh1   vdd  hi      nh1   vss  sg13_lv_nmos  w=win   l=0.13u  ng=1      m=1  $ MH1 of each group, loads hi
xmh2   nh1  vss     vss   vss  sg13_lv_nmos  w=win   l=0.13u  ng=1      m=1  $ MH2 of each group, enable low
xml1   vdd  lo      nl1   vss  sg13_lv_nmos  w=win   l=0.13u  ng=1      m=1  $ ML1 of each group, loads lo
xml2   nl1  vss     vss   vss  sg13_lv_nmos  w=win   l=0.13u  ng=1      m=1  $ ML2 of each group, enable low
xmdh   vdd  hi      nd    vss  sg13_lv_nmos  w=wdec  l=0.13u  ng=1      m=1  $ MDH of each group, loads hi
xmdl   vdd  lo      nd    vss  sg13_lv_nmos  w=wdec  l=0.13u  ng=1      m=1  $ MDL of each group, loads lo
xmde   nd   vss     vss   vss  sg13_lv_nmos  w=wden  l=0.13u  ng=1      m=1  $ MDE of each group, enable low

.ends dac_driver_held
