* walker case: an instance with one net too few for its subcircuit
.subckt inner a b en vdd vss
XMN a en b vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt outer in out en vdd vss
XA in out en vdd inner
.ends
