* merge_cell, extracted by Magic
.subckt merge_cell in out bias vdd vss
X0 vdd out out vdd sg13_hv_pmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=0.5u pre_layout=0
X1 tail in out vss sg13_hv_nmos ad=0.4p pd=2.5u as=0.6p ps=3.5u w=4u l=1u pre_layout=0
X2 net_7_1 in vss rppd l=20u w=2u b=0
X3 out in tail vss sg13_hv_nmos ad=0.3p pd=2u as=0.6p ps=3.5u w=4u l=1u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=1u pre_layout=0
X5 vdd vdd vdd vss sg13_hv_nmos ad=0.2p pd=1u as=0 ps=0 w=1u l=1u pre_layout=0
X6 tail bias vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u pre_layout=0
X7 out vss cap_cmim l=5u w=5u
X8 out net_7_1 vss rppd l=20u w=2u b=0
Rfloat0 net_9_0 0 1e15
Cw0 out in 1.5e-15
Cw1 tail vss 2.25e-15
.ends
