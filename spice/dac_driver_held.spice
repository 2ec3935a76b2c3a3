* ---------------------------------------------------------------------------
* spice/dac_driver_held.spice   DAC driver held at vcm, plate devices only
* ---------------------------------------------------------------------------
* Hand-written. A driver whose step is never enabled after sampling keeps its
* plate on the vcm switch, with the vref and ground switches off. Only those
* three switches, at their held gate levels, and the devices that load hi and
* lo are kept, with the widths of xschem/dac_driver.sch. For benches in which
* no step but the shift group moves (window search, sfdr).

.subckt dac_driver_held bot hi lo en trk shift vref vcm vboost vdd vss units=1

* ------------------------------------------------------------ plate switches
xmref  bot  vdd     vref  vdd  sg13_lv_pmos  w='max(0.67u,2.2*max(0.15u,units*0.059u))'   l=0.13u  ng='max(1,floor(units/8))'   m=1  $ as MREF, gate at vdd
xmgnd  bot  vss     vss   vss  sg13_lv_nmos  w='max(0.15u,units*0.059u)'                  l=0.13u  ng='max(1,floor(units/8))'   m=1  $ as MGND, gate at ground
xmvcm  bot  vboost  vcm   vss  sg13_hv_nmos  w='max(0.3u,units*0.1875u)'                  l=0.45u  ng='max(1,floor(units/16))'  m=1  $ as MVCM, gate at vboost

* ------------------------------------------------------------ capture and release inputs
* The state nodes and mon sit at vdd and the enable is low.
xmh1   vdd  hi      nh1   vss  sg13_lv_nmos  w=1u                                         l=0.13u  ng=1                         m=1  $ as MH1, loads hi
xmh2   nh1  vss     vss   vss  sg13_lv_nmos  w=1u                                         l=0.13u  ng=1                         m=1  $ as MH2, enable low
xml1   vdd  lo      nl1   vss  sg13_lv_nmos  w=1u                                         l=0.13u  ng=1                         m=1  $ as ML1, loads lo
xml2   nl1  vss     vss   vss  sg13_lv_nmos  w=1u                                         l=0.13u  ng=1                         m=1  $ as ML2, enable low
xmdh   vdd  hi      nd    vss  sg13_lv_nmos  w='max(1u,units*0.08u)'                      l=0.13u  ng=1                         m=1  $ as MDH, loads hi
xmdl   vdd  lo      nd    vss  sg13_lv_nmos  w='max(1u,units*0.08u)'                      l=0.13u  ng=1                         m=1  $ as MDL, loads lo
xmde   nd   vss     vss   vss  sg13_lv_nmos  w='max(1.5u,units*0.12u)'                    l=0.13u  ng=1                         m=1  $ as MDE, enable low

.ends dac_driver_held
