* ---------------------------------------------------------------------------
* spice/dac_driver_held.spice   DAC driver held at vcm, plate devices only
* ---------------------------------------------------------------------------
* Hand-written. A driver whose step is never enabled after sampling keeps its
* plate on the vcm switch, with the vref and ground switches off. Only those
* three switches, at their held gate levels, and the capture devices that load
* hi and lo are kept, at the sizes of xschem/dac_driver.sch. For benches in
* which no step but the shift group moves (window search, sfdr).

.subckt dac_driver_held bot hi lo en trk shift vref vcm vboost vdd vss

* ------------------------------------------------------------ plate switches
xmref  bot  vdd    vref vdd sg13_lv_pmos w=10.0u l=0.13u ng=4 m=1
xmgnd  bot  vss    vss  vss sg13_lv_nmos w=4.0u  l=0.13u ng=2 m=1
xmvcm  bot  vboost vcm  vss sg13_hv_nmos w=12.0u l=0.45u ng=4 m=1

* ------------------------------------------------------------ capture inputs
* The set nodes sit cleared at vdd and the enable is low.
xmh1   vdd  hi     nh1  vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1
xmh2   nh1  vss    vss  vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1
xml1   vdd  lo     nl1  vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1
xml2   nl1  vss    vss  vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1

* ------------------------------------------------------------ wire estimate
xwbot  bot  vss    cparasitic C=2.0f

.ends dac_driver_held
