* walker case: main switch in an isolated p-well tied to its own port
.subckt well_switch vin vout g well vss
XMS vout g vin well sg13_lv_nmos w=32u l=0.13u ng=8 m=1
XDW well vss vss isolbox l=12u w=8u
.ends
