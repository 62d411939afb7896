* three-finger device, a longer device on the same nets, a series pair and a capacitor
.subckt cell out in src vss
X0 out in src vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=1u pre_layout=0
X1 src in out vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
X2 out in src vss sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=2u l=1u pre_layout=0
X3 out in src vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=2u pre_layout=0
X4 out in mid vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
X5 mid in src vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=2u l=1u pre_layout=0
Cw0 out vss 1.5e-15
.ends cell
