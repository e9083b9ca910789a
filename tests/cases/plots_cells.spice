* The cells of bench inl
* gadroop_core, extracted by Magic
.subckt gadroop_core vddd vss
X1 a b c vss sg13_lv_nmos w=2u l=10u
.ends
* gadroop_bias
.subckt gadroop_bias vdda vss
.ends
* gadroop_comp
.subckt gadroop_comp vdda vss
.ends
