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
xmref  bot  vdd    vref vdd sg13_lv_pmos w='3.06*max(0.15u,units*0.05u)' l=0.13u ng='max(1,floor(units/16))' m=1
xmgnd  bot  vss    vss  vss sg13_lv_nmos w='max(0.15u,units*0.05u)'      l=0.13u ng='max(1,floor(units/16))' m=1
xmvcm  bot  vboost vcm  vss sg13_hv_nmos w='max(0.3u,units*0.1875u)'     l=0.45u ng='max(1,floor(units/16))' m=1

* ------------------------------------------------------------ capture and release inputs
* The state nodes and mon sit at vdd and the enable is low.
xmh1   vdd  hi     nh1  vss sg13_lv_nmos w=1u                        l=0.13u ng=1 m=1
xmh2   nh1  vss    vss  vss sg13_lv_nmos w=1u                        l=0.13u ng=1 m=1
xml1   vdd  lo     nl1  vss sg13_lv_nmos w=1u                        l=0.13u ng=1 m=1
xml2   nl1  vss    vss  vss sg13_lv_nmos w=1u                        l=0.13u ng=1 m=1
xmdh   vdd  hi     nd   vss sg13_lv_nmos w='max(0.3u,units*0.04u)'   l=0.13u ng=1 m=1
xmdl   vdd  lo     nd   vss sg13_lv_nmos w='max(0.3u,units*0.04u)'   l=0.13u ng=1 m=1
xmde   nd   vss    vss  vss sg13_lv_nmos w='max(0.3u,units*0.06u)'   l=0.13u ng=1 m=1

.ends dac_driver_held
