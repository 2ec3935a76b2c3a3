* walker case: two levels, LV and HV devices, a port tied to ground
.subckt inner a b en vboost vdd vss
XMN a en mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP a en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMH mid vboost b vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC1 a vss cap_cmim w=5e-6 l=5e-6 m=1
.ends
.subckt outer in out en vboost vdd vss
XA in x en vboost vdd vss inner
XB x out en vboost vdd vss inner
XMS out
+ en in vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
