* stand-in of an extracted mirror_n_cascode, with inner nets of its own and channel ends in both orders
.subckt mirror_n_cascode vss iin ibias out1 out2 out3
X0 vss iin na vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X1 iin ibias na vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X2 nb iin vss vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X3 nb ibias out1 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X4 vss iin nc vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X5 out2 ibias nc vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X6 vss vss vss vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X7 ibias ibias m0 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X8 b1 ibias m0 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X9 b1 ibias m1 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X10 b2 ibias m1 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X11 b2 ibias m2 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
X12 vss ibias m2 vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=10u pre_layout=0
Cw0 out1 vss 2f
.ends mirror_n_cascode
