* stand-in of an extracted input array
.subckt ladder_p_input vdd iin out1
C0 out1 vdd 1.5e-15
C1 iin out1 3f
.ends
