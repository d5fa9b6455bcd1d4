* a cut-down extracted core for the grouping of noise by element
.subckt alrim_core rf_in out fb b3 b2 b1 b0 fast vbp vdd vss
X1 out gate vss vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u
X2 vss gate out vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u
X3 out gp vdd vdd sg13_lv_pmos ad=1.2673p pd=7.05u as=1.2673p ps=7.05u
+ w=6.67u l=0.13u
X4 fb gate vss rppd l=26u w=0.5u
X5 gp vbp vss rhigh l=9.9u w=0.5u
X6 rf_in g3 mid3 vss sg13_lv_nmos w=7.5u l=0.13u
X7 gate mid3 cap_cmim l=12u w=12u
Rfloat0 net_1 0 1e15
Cw0 gate vss 1.2e-15
.ends alrim_core
.subckt alrim_buffer in out vbn vdd vss
XMF vdd gate out vss sg13_lv_nmos w=60u l=0.13u ng=8 m=1
.ends
