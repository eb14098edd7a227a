* stand-in of an extracted unit array
.subckt ladder_n_array vss iin out1 out2
C0 out1 out2 10f
C1 out2 out1 5f
C2 out1 vss 2p
C3 iin sub 500a
C4 out2 out2 1f
X0 out1 iin vss vss sg13_hv_nmos w=3u l=10u
.ends
