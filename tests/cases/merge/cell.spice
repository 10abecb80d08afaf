* Merge test cell

.subckt merge_leg a b vss
xr1 a mid vss rppd w=2u l=20u
xr2 mid b vss rppd w=2u l=20u
.ends merge_leg

.subckt merge_cell in out bias vdd vss
xpair out in tail vss sg13_hv_nmos w=8u l=1u ng=2
xtail tail bias vss vss sg13_hv_nmos w=4u l=2u
xload out out vdd vdd sg13_hv_pmos w=2u l=0.5u
xleg out in vss merge_leg
xcap out vss cap_cmim w=5u l=5u
.ends merge_cell
